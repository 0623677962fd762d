// Register block of the control logic on the ref_clk bus.

`timescale 1ps / 1ps

module ctrl_regs #(
  parameter logic [15:0] GEARS_RESET = 16'h0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [2:0]  bus_addr,
  input  logic [15:0] bus_wdata,
  input  logic        bus_write,
  output logic [15:0] bus_rdata,

  input  logic [2:0]  state,
  input  logic        lock,
  input  logic        lol,
  input  logic        cal_fail,
  input  logic [3:0]  handovers,
  input  logic [5:0]  band,
  input  logic [5:0]  fine_code,
  input  logic [8:0]  count,

  output logic [3:0]  ratio,
  output logic [2:0]  kp_high,
  output logic [2:0]  kp_low,
  output logic [3:0]  ki_high,
  output logic [3:0]  ki_low,
  output logic        enable,
  output logic        manual,
  output logic        inject_allowed,
  output logic [5:0]  manual_band,
  output logic [5:0]  manual_fine,
  output logic [2:0]  manual_state,
  output logic        manual_lock,      // preset lock on entering the held state
  output logic [9:0]  fraction,
  output logic        ratio_written,    // valid write of RATIO, one cycle
  output logic        manual_written    // write of CONTROL, MANUAL or FRACTION, one cycle
);

  localparam logic [2:0] RATIO    = 3'd0;
  localparam logic [2:0] GEARS    = 3'd1;
  localparam logic [2:0] CONTROL  = 3'd2;
  localparam logic [2:0] MANUAL   = 3'd3;
  localparam logic [2:0] FRACTION = 3'd4;
  localparam logic [2:0] STATUS   = 3'd5;
  localparam logic [2:0] CODES    = 3'd6;
  localparam logic [2:0] COUNT    = 3'd7;

  logic [13:0] gears;
  logic [15:0] manual_word;
  logic        ratio_valid;
  logic        ratio_error;

  assign {ki_low, ki_high, kp_low, kp_high} = gears;
  assign {manual_lock, manual_state, manual_fine, manual_band} = manual_word;
  assign ratio_valid = bus_wdata[15:4] == '0 && bus_wdata[3:0] >= 4'd6 && bus_wdata[3:0] <= 4'd9;

  // WRITES
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ratio          <= 4'd8;
      gears          <= GEARS_RESET[13:0];
      enable         <= 1'b0;
      manual         <= 1'b0;
      inject_allowed <= 1'b1;
      manual_word    <= {1'b0, 3'd0, 6'd32, 6'd32};
      fraction       <= '0;
      ratio_error    <= 1'b0;
      ratio_written  <= 1'b0;
      manual_written <= 1'b0;
    end else begin
      ratio_written  <= 1'b0;
      manual_written <= 1'b0;
      if (bus_write) begin
        case (bus_addr)
          RATIO: begin
            // A refused ratio keeps the old one, so the loop never runs at an N the divider lacks.
            if (ratio_valid) begin
              ratio         <= bus_wdata[3:0];
              ratio_error   <= 1'b0;
              ratio_written <= 1'b1;
            end else begin
              ratio_error <= 1'b1;
            end
          end
          GEARS: gears <= bus_wdata[13:0];
          CONTROL: begin
            {inject_allowed, manual, enable} <= bus_wdata[2:0];
            manual_written <= 1'b1;
          end
          MANUAL: begin
            manual_word    <= bus_wdata;
            manual_written <= 1'b1;
          end
          FRACTION: begin
            fraction       <= bus_wdata[9:0];
            manual_written <= 1'b1;
          end
          default: ;
        endcase
      end
    end
  end

  // READS
  always_comb begin
    case (bus_addr)
      RATIO:    bus_rdata = {12'd0, ratio};
      GEARS:    bus_rdata = {2'd0, gears};
      CONTROL:  bus_rdata = {13'd0, inject_allowed, manual, enable};
      MANUAL:   bus_rdata = manual_word;
      FRACTION: bus_rdata = {6'd0, fraction};
      STATUS:   bus_rdata = {4'd0, handovers, 1'b0, ratio_error, cal_fail, lol, lock, state};
      CODES:    bus_rdata = {4'd0, fine_code, band};
      COUNT:    bus_rdata = {7'd0, count};
      default:  bus_rdata = '0;
    endcase
  end

endmodule
