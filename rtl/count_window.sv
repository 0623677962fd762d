// Windowed ring-cycle and ring-pair counts from the divider's held counter.

`timescale 1ps / 1ps

module count_window #(
  parameter int HIGH_CYCLES   = 32,
  parameter int HOLD_CYCLES   = 2,
  parameter int SETTLE_CYCLES = 2
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       restart,   // drops the window in progress, a new one starts afresh
  input  logic       chain,     // next window starts at the read, base taken from it
  input  logic       extend,    // keeps cnt_en high for another HIGH_CYCLES at the window's end
  input  logic [9:0] cnt,       // single ring cycles, cnt[9:1] the pair count
  output logic       cnt_en,
  output logic       reading,   // the count is read at this edge
  output logic [8:0] reading_count,
  output logic       done,      // count and cycles hold a new window, one cycle
  output logic [8:0] count,     // ring pairs of the last window
  output logic [9:0] cycles,    // single ring cycles of the last window
  output logic [3:0] blocks     // HIGH_CYCLES spans in the last window
);

  typedef enum logic [1:0] {IDLE, WAIT, SETTLE, HIGH} phase_t;

  phase_t     phase;
  logic [5:0] timer;
  logic [9:0] base;
  logic       have_base;
  logic [9:0] reading_cycles;
  logic [3:0] span;

  assign reading        = run && phase == WAIT && timer == 6'(HOLD_CYCLES - 1) && have_base;
  assign reading_cycles = cnt - base;
  assign reading_count  = cnt[9:1] - base[9:1];

  // WINDOW SEQUENCE
  // The count chain's held value leaks away after about 17 ns at ss_hot, so it
  // is read HOLD_CYCLES after cnt_en falls and differenced modulo 1024 (pairs
  // modulo 512) with the value that opened the window. The divider is never
  // cleared for it. Without chaining the caller changes the band at the read,
  // and counting restarts SETTLE_CYCLES later from the value just read. A restart
  // at a new search or a write of N drops the window in progress, so no count
  // spans two bands or two N. An extended window runs on in whole spans of
  // HIGH_CYCLES, at most 15, so that its expected count is a multiple of one span's.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= IDLE;
      timer     <= '0;
      base      <= '0;
      have_base <= 1'b0;
      cnt_en    <= 1'b0;
      done      <= 1'b0;
      count     <= '0;
      cycles    <= '0;
      blocks    <= 4'd1;
      span      <= 4'd1;
    end else begin
      done <= 1'b0;
      if (!run || restart) begin
        phase     <= IDLE;
        timer     <= '0;
        have_base <= 1'b0;
        cnt_en    <= 1'b0;
      end else begin
        case (phase)
          IDLE: begin
            phase <= WAIT;
            timer <= '0;
          end

          WAIT: begin
            if (timer == 6'(HOLD_CYCLES - 1)) begin
              if (have_base) begin
                count  <= reading_count;
                cycles <= reading_cycles;
                blocks <= span;
                done   <= 1'b1;
              end
              base      <= cnt;
              have_base <= 1'b1;
              timer     <= '0;
              if (have_base && !chain) begin
                phase <= SETTLE;
              end else begin
                cnt_en <= 1'b1;
                phase  <= HIGH;
                span   <= 4'd1;
              end
            end else begin
              timer <= timer + 6'd1;
            end
          end

          SETTLE: begin
            if (timer == 6'(SETTLE_CYCLES - 1)) begin
              cnt_en <= 1'b1;
              phase  <= HIGH;
              timer  <= '0;
              span   <= 4'd1;
            end else begin
              timer <= timer + 6'd1;
            end
          end

          HIGH: begin
            if (timer == 6'(HIGH_CYCLES - 1) && extend && span != 4'd15) begin
              span  <= span + 4'd1;
              timer <= '0;
            end else if (timer == 6'(HIGH_CYCLES - 1)) begin
              cnt_en <= 1'b0;
              phase  <= WAIT;
              timer  <= '0;
            end else begin
              timer <= timer + 6'd1;
            end
          end

          default: phase <= IDLE;
        endcase
      end
    end
  end

endmodule
