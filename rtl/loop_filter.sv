// Bang-bang loop filter with gear-shifted proportional and integral paths and a sigma-delta fine code.

`timescale 1ps / 1ps

module loop_filter #(
  parameter int FRAC   = 10,                             // fractional bits of the fine code
  parameter int HIDDEN = 6,                              // integrator bits below the fraction
  parameter logic [6+FRAC-1:0] INTEG_RESET = 32 << FRAC  // mid-scale fine code
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              early,
  input  logic              run,
  input  logic              inject,
  input  logic              gear,
  input  logic [2:0]        kp_high,
  input  logic [2:0]        kp_low,
  input  logic [3:0]        ki_high,
  input  logic [3:0]        ki_low,
  input  logic              load,
  input  logic [6+FRAC-1:0] load_value,
  output logic [5:0]        fine_code,
  output logic [6+FRAC-1:0] integ,
  output logic              early_q,
  output logic              at_low,
  output logic              at_high,
  output logic              at_min,
  output logic              at_max
);

  localparam int WIDTH = 6 + FRAC;
  localparam int FULL  = WIDTH + HIDDEN;
  localparam int UNIT  = FRAC + HIDDEN;     // one fine unit is 2^UNIT integrator LSBs

  if (FRAC < 8) begin : g_frac_check
    $error("loop_filter needs FRAC of at least 8");
  end

  if (HIDDEN < 1) begin : g_hidden_check
    $error("loop_filter needs at least one hidden bit");
  end

  logic [FULL-1:0] value;       // integrator, integ and the hidden bits below it
  logic [FRAC-1:0] sd_acc;

  assign integ = value[FULL-1:HIDDEN];

  // GEAR SELECT
  // Both gears read their fields on one pair of scales, because the track state's
  // gear shift steps kp and ki on the low gear's inputs from the high gear down.
  // Each code is two octaves: kp is 2^(2 kp - 11) fine units (kp 7 eight units,
  // kp 2 1/128, kp 0 off) and ki 2^(2 ki - 30) units a cycle (ki 15 one unit, ki 7
  // and under 2^-16). Stepping both together keeps the ratio of the two paths
  // from falling on the way down.
  localparam int KP_OFFSET = 11;
  localparam int KI_OFFSET = 30;

  // The inject state runs the integral alone, 2^INJECT_SHIFT times the low gear's
  // step, to follow supply and temperature drift while the low gear stays slow
  // enough for the tracking bandwidth. ki_low 7 gives 1/32 unit a cycle. The shift
  // comes before the clip, so ki_low under 7 still slows inject down.
  localparam int INJECT_SHIFT = 11;

  logic [2:0]      kp;
  logic [3:0]      ki;
  int              ki_exponent;   // of the step, in fine units
  logic [FULL-1:0] step;
  logic [FULL-1:0] proportional;
  logic [FULL:0]   reach;         // integral and proportional step together

  always_comb begin
    ki_exponent = 2 * int'(ki) - KI_OFFSET + (inject ? INJECT_SHIFT : 0);
    if (ki_exponent < -UNIT)
      ki_exponent = -UNIT;
    if (ki_exponent > 0)
      ki_exponent = 0;
  end

  assign kp           = gear ? kp_low : kp_high;
  assign ki           = gear ? ki_low : ki_high;
  assign step         = FULL'(1) << (ki_exponent + UNIT);
  assign proportional = (inject || kp == 3'd0) ? '0 : FULL'(1) << (2 * int'(kp) - KP_OFFSET + UNIT);
  assign reach        = {1'b0, step} + {1'b0, proportional};

  // OUTCOMES
  // Every possible next state is worked out from the registers and the slow
  // controls, and early picks one of two at the flops. early arrives late in the
  // half cycle before the falling edge, so it must not enter the adders.
  typedef struct packed {
    logic [FULL-1:0] value;
    logic [FRAC-1:0] sd_acc;
    logic [5:0]      code;
  } outcome_t;

  // shown is the value that the sigma-delta takes, the stored value with the
  // proportional step added, signed and one bit wider each side. The hidden
  // bits are dropped there.
  function automatic outcome_t outcome_of(logic [FULL-1:0] stored, logic signed [FULL+1:0] shown,
                                          logic [FRAC-1:0] acc, logic dither);
    logic [FRAC:0]          sum;
    logic signed [FULL+1:0] wide;
    sum  = {1'b0, acc} + {1'b0, shown[UNIT-1:HIDDEN]};
    wide = (shown >>> UNIT) + $signed({{(FULL+1){1'b0}}, dither && sum[FRAC]});
    outcome_of.value  = stored;
    outcome_of.sd_acc = dither ? sum[FRAC-1:0] : '0;
    outcome_of.code   = wide < 0 ? 6'd0 : wide > 63 ? 6'd63 : wide[5:0];
  endfunction

  // INTEGRAL CANDIDATES
  // The stored value saturates, and the adder's overflow picks the saturated or
  // the unsaturated one. The sigma-delta takes the value plus or minus reach from
  // a separate adder, so it does not wait for that carry, and beyond either rail
  // the code clips anyway.
  logic [FULL:0]          raised;
  logic [FULL:0]          lowered;
  logic signed [FULL+1:0] raised_shown;
  logic signed [FULL+1:0] lowered_shown;
  logic [FULL-1:0]        loaded;
  outcome_t               raise;
  outcome_t               lower;
  outcome_t               hold;
  outcome_t               reload;

  assign raised        = {1'b0, value} + {1'b0, step};
  assign lowered       = {1'b0, value} - {1'b0, step};
  assign raised_shown  = $signed({2'b00, value}) + $signed({1'b0, reach});
  assign lowered_shown = $signed({2'b00, value}) - $signed({1'b0, reach});
  assign loaded        = {load_value, {HIDDEN{1'b0}}};

  // The dither runs whenever the loop runs, not only in inject. With whole
  // codes in track the integral's fraction would be invisible, and it would
  // park up to one unit from the balance that inject then needs.
  assign raise  = outcome_of(raised[FULL] ? {FULL{1'b1}} : raised[FULL-1:0], raised_shown, sd_acc, 1'b1);
  assign lower  = outcome_of(lowered[FULL] ? '0 : lowered[FULL-1:0], lowered_shown, sd_acc, 1'b1);
  assign hold   = outcome_of(value, $signed({2'b00, value}), sd_acc, inject);
  assign reload = outcome_of(loaded, $signed({2'b00, loaded}), sd_acc, 1'b0);

  // NEXT STATE SELECT
  logic     moving;
  outcome_t still;
  outcome_t if_early;
  outcome_t if_late;
  outcome_t next;

  assign moving   = run && !load;
  assign still    = load ? reload : hold;
  assign if_early = moving ? raise : still;
  assign if_late  = moving ? lower : still;
  assign next     = early ? if_early : if_late;

  // STATE
  // Every register moves on the falling edge of ref_clk. The StrongARM decides
  // late near lock, so sampling early on the rising edge would race the latch.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      value     <= {INTEG_RESET, {HIDDEN{1'b0}}};
      sd_acc    <= '0;
      fine_code <= INTEG_RESET[WIDTH-1:FRAC];
      early_q   <= 1'b0;
    end else begin
      value     <= next.value;
      sd_acc    <= next.sd_acc;
      fine_code <= next.code;
      early_q   <= early;
    end
  end

  // RANGE FLAGS
  assign at_low  = fine_code <= 6'd4;
  assign at_high = fine_code >= 6'd59;
  assign at_min  = fine_code == 6'd0;
  assign at_max  = fine_code == 6'd63;

endmodule
