// Bang-bang loop filter with a gear-shifted integral path and a sigma-delta fine code.

`timescale 1ps / 1ps

module loop_filter #(
  parameter int FRAC = 10,                               // fractional bits of the integrator
  parameter logic [6+FRAC-1:0] INTEG_RESET = 32 << FRAC  // mid-scale fine code
) (
  input  logic                       clk,
  input  logic                       rst_n,
  input  logic                       early,
  input  logic                       run,
  input  logic                       inject,
  input  logic                       gear,
  input  logic [2:0]                 kp_high,
  input  logic [2:0]                 kp_low,
  input  logic [$clog2(FRAC+1)-1:0]  ki_high,
  input  logic [$clog2(FRAC+1)-1:0]  ki_low,
  input  logic                       load,
  input  logic [6+FRAC-1:0]          load_value,
  output logic [5:0]                 fine_code,
  output logic [6+FRAC-1:0]          integ,
  output logic                       early_q,
  output logic                       at_low,
  output logic                       at_high,
  output logic                       at_min,
  output logic                       at_max
);

  localparam int WIDTH = 6 + FRAC;

  if (FRAC < 8) begin : g_frac_check
    $error("loop_filter needs FRAC of at least 8");
  end

  logic [FRAC-1:0] sd_acc;

  // GEAR SELECT
  logic [2:0]                kp;
  logic [$clog2(FRAC+1)-1:0] ki;
  logic [WIDTH-1:0]          step;

  assign kp   = gear ? kp_low : kp_high;
  assign ki   = gear ? ki_low : ki_high;
  assign step = (int'(ki) > FRAC) ? WIDTH'(1) << FRAC : WIDTH'(1) << ki;

  // INTEGRAL PATH
  logic [WIDTH:0]   raised;
  logic [WIDTH:0]   lowered;
  logic [WIDTH-1:0] raised_sat;
  logic [WIDTH-1:0] lowered_sat;
  logic [WIDTH-1:0] integ_next;

  assign raised      = {1'b0, integ} + {1'b0, step};
  assign lowered     = {1'b0, integ} - {1'b0, step};
  assign raised_sat  = raised[WIDTH] ? {WIDTH{1'b1}} : raised[WIDTH-1:0];
  assign lowered_sat = lowered[WIDTH] ? '0 : lowered[WIDTH-1:0];

  always_comb begin
    if (load)
      integ_next = load_value;
    else if (!run)
      integ_next = integ;
    else if (early)
      integ_next = raised_sat;
    else
      integ_next = lowered_sat;
  end

  // SIGMA-DELTA
  // The dither runs whenever the loop runs, not only in inject. With whole
  // codes in track the integral's fraction would be invisible, and it would
  // park up to one unit from the balance that inject then needs.
  logic          dither;
  logic [5:0]    whole;
  logic [FRAC:0] dither_sum;
  logic          carry;

  assign dither     = inject || run;
  assign whole      = integ_next[WIDTH-1:FRAC];
  assign dither_sum = {1'b0, sd_acc} + {1'b0, integ_next[FRAC-1:0]};
  assign carry      = dither && !load && dither_sum[FRAC];

  // CODE SELECT
  // One extra bit on each side holds the sum before it is clipped to 0..63.
  logic [7:0] code_wide;
  logic [5:0] code_next;

  always_comb begin
    code_wide = {2'b00, whole} + {7'b0, carry};
    if (run && !load && !inject) begin
      if (early)
        code_wide = code_wide + {5'b0, kp};
      else
        code_wide = code_wide - {5'b0, kp};
    end
  end

  assign code_next = code_wide[7] ? 6'd0 : code_wide[6] ? 6'd63 : code_wide[5:0];

  // STATE
  // Every register moves on the falling edge of ref_clk. The StrongARM decides
  // late near lock, so sampling early on the rising edge would race the latch.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ     <= INTEG_RESET;
      sd_acc    <= '0;
      fine_code <= INTEG_RESET[WIDTH-1:FRAC];
      early_q   <= 1'b0;
    end else begin
      integ     <= integ_next;
      sd_acc    <= dither && !load ? dither_sum[FRAC-1:0] : '0;
      fine_code <= code_next;
      early_q   <= early;
    end
  end

  // RANGE FLAGS
  assign at_low  = fine_code <= 6'd4;
  assign at_high = fine_code >= 6'd59;
  assign at_min  = fine_code == 6'd0;
  assign at_max  = fine_code == 6'd63;

endmodule
