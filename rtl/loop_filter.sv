// Bang-bang loop filter with gear-shifted proportional and integral paths and a sigma-delta fine code.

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
  // Both gears read kp on one scale, 2^(kp+FRAC-4) fraction LSBs, because the
  // track state's gear shift steps kp on the low gear's input from kp_high down.
  // kp 4 is one fine unit, kp 7 eight, and kp 0 turns the proportional path off.
  localparam int KP_UNIT = 4;

  logic [2:0]                kp;
  logic [$clog2(FRAC+1)-1:0] ki;
  logic [WIDTH-1:0]          step;
  logic [WIDTH-1:0]          proportional;
  logic [WIDTH:0]            reach;     // integral and proportional step together

  assign kp           = gear ? kp_low : kp_high;
  assign ki           = gear ? ki_low : ki_high;
  assign step         = (int'(ki) > FRAC) ? WIDTH'(1) << FRAC : WIDTH'(1) << ki;
  assign proportional = (inject || kp == 3'd0) ? '0 : WIDTH'(1) << (int'(kp) + FRAC - KP_UNIT);
  assign reach        = {1'b0, step} + {1'b0, proportional};

  // OUTCOMES
  // Every possible next state is worked out from the registers and the slow
  // controls, and early picks one of two at the flops. early arrives late in the
  // half cycle before the falling edge, so it must not enter the adders.
  typedef struct packed {
    logic [WIDTH-1:0] integ;
    logic [FRAC-1:0]  sd_acc;
    logic [5:0]       code;
  } outcome_t;

  // shown is the value that the sigma-delta takes, the stored value with the
  // proportional step added, signed and one bit wider each side.
  function automatic outcome_t outcome_of(logic [WIDTH-1:0] value, logic signed [WIDTH+1:0] shown,
                                          logic [FRAC-1:0] acc, logic dither);
    logic [FRAC:0]           sum;
    logic signed [WIDTH+1:0] wide;
    sum  = {1'b0, acc} + {1'b0, shown[FRAC-1:0]};
    wide = (shown >>> FRAC) + $signed({{(WIDTH+1){1'b0}}, dither && sum[FRAC]});
    outcome_of.integ  = value;
    outcome_of.sd_acc = dither ? sum[FRAC-1:0] : '0;
    outcome_of.code   = wide < 0 ? 6'd0 : wide > 63 ? 6'd63 : wide[5:0];
  endfunction

  // INTEGRAL CANDIDATES
  // The stored value saturates, and the adder's overflow picks the saturated or
  // the unsaturated one. The sigma-delta takes integ plus or minus reach from a
  // separate adder, so it does not wait for that carry, and beyond either rail the
  // code clips anyway.
  logic [WIDTH:0]          raised;
  logic [WIDTH:0]          lowered;
  logic signed [WIDTH+1:0] raised_shown;
  logic signed [WIDTH+1:0] lowered_shown;
  outcome_t                raise;
  outcome_t                lower;
  outcome_t                hold;
  outcome_t                reload;

  assign raised        = {1'b0, integ} + {1'b0, step};
  assign lowered       = {1'b0, integ} - {1'b0, step};
  assign raised_shown  = $signed({2'b00, integ}) + $signed({1'b0, reach});
  assign lowered_shown = $signed({2'b00, integ}) - $signed({1'b0, reach});

  // The dither runs whenever the loop runs, not only in inject. With whole
  // codes in track the integral's fraction would be invisible, and it would
  // park up to one unit from the balance that inject then needs.
  assign raise  = outcome_of(raised[WIDTH] ? {WIDTH{1'b1}} : raised[WIDTH-1:0], raised_shown,
                             sd_acc, 1'b1);
  assign lower  = outcome_of(lowered[WIDTH] ? '0 : lowered[WIDTH-1:0], lowered_shown, sd_acc, 1'b1);
  assign hold   = outcome_of(integ, $signed({2'b00, integ}), sd_acc, inject);
  assign reload = outcome_of(load_value, $signed({2'b00, load_value}), sd_acc, 1'b0);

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
      integ     <= INTEG_RESET;
      sd_acc    <= '0;
      fine_code <= INTEG_RESET[WIDTH-1:FRAC];
      early_q   <= 1'b0;
    end else begin
      integ     <= next.integ;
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
