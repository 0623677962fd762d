// Control top of the clock multiplier: sequencer, band search, loop filter, lock detection and registers.

`timescale 1ps / 1ps

module ctrl_top (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic [9:0]  cnt,            // single ring cycles, cnt[9:1] the pair count
  input  logic [2:0]  bus_addr,
  input  logic [15:0] bus_wdata,
  input  logic        bus_write,
  output logic [15:0] bus_rdata,
  output logic [5:0]  band,
  output logic [62:0] fine,
  output logic        inj_en,
  output logic [1:0]  n_sel,
  output logic        div_rst,
  output logic        cnt_en,
  output logic        ref_fast,       // bypass of the ring regulator's reference filter
  output logic        lock,
  output logic        lol,
  output logic        cal_fail
);

  // RESET SYNCHRONISER
  // rst_n clears every register at once, and its release reaches them through two
  // flops on the falling edge, so no register leaves reset close to a clock edge.
  logic reset_stage;
  logic reset_n;

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_stage <= 1'b0;
      reset_n     <= 1'b0;
    end else begin
      reset_stage <= 1'b1;
      reset_n     <= reset_stage;
    end
  end

  localparam int FRAC  = 10;
  localparam int WIDTH = 6 + FRAC;

  // GEARS AT RESET
  localparam logic [2:0] KP_HIGH = 3'd7;
  localparam logic [2:0] KP_LOW  = 3'd2;
  localparam logic [3:0] KI_HIGH = 4'd15;
  localparam logic [3:0] KI_LOW  = 4'd7;

  // A ring step of 90% of the injection's hold range, from the loop's balance, is
  // held without a slip, but the inject integral takes it up in one long run of
  // equal decisions: up to 133 cycles at ff_cold, N = 6, on a slower ring, over the
  // corners, N and both directions in the model at 1/32 unit a cycle (ki_low = 7).
  // The limit is 1.25 times that run. The logic bench's case run_limit_from_hold_range
  // prints the runs and fails when the limit leaves 1.15 to 1.5 times the longest.
  localparam int RUN_LIMIT = 167;

  // REGISTERS
  logic [3:0] ratio;
  logic [2:0] kp_high;
  logic [2:0] kp_low;
  logic [3:0] ki_high;
  logic [3:0] ki_low;
  logic       enable;
  logic       manual;
  logic       inject_allowed;
  logic [5:0] manual_band;
  logic [5:0] manual_fine;
  logic [2:0] manual_state;
  logic       manual_lock;
  logic [9:0] fraction;
  logic       ratio_written;
  logic       manual_written;

  logic [2:0] state;
  logic [3:0] handovers;
  logic [5:0] fine_code;
  logic [8:0] count;

  ctrl_regs #(
    .GEARS_RESET ({2'd0, KI_LOW, KI_HIGH, KP_LOW, KP_HIGH})
  ) regs (
    .clk            (ref_clk),
    .rst_n          (reset_n),
    .bus_addr       (bus_addr),
    .bus_wdata      (bus_wdata),
    .bus_write      (bus_write),
    .bus_rdata      (bus_rdata),
    .state          (state),
    .lock           (lock),
    .lol            (lol),
    .cal_fail       (cal_fail),
    .handovers      (handovers),
    .band           (band),
    .fine_code      (fine_code),
    .count          (count),
    .ratio          (ratio),
    .kp_high        (kp_high),
    .kp_low         (kp_low),
    .ki_high        (ki_high),
    .ki_low         (ki_low),
    .enable         (enable),
    .manual         (manual),
    .inject_allowed (inject_allowed),
    .manual_band    (manual_band),
    .manual_fine    (manual_fine),
    .manual_state   (manual_state),
    .manual_lock    (manual_lock),
    .fraction       (fraction),
    .ratio_written  (ratio_written),
    .manual_written (manual_written)
  );

  assign n_sel = 2'(ratio - 4'd6);

  // COUNT WINDOWS
  logic       window_run;
  logic       window_restart;
  logic       window_chain;
  logic       window_done;
  logic       window_reading;
  logic [8:0] reading_count;
  logic [9:0] window_cycles;
  logic [3:0] window_blocks;
  logic       window_extend;

  count_window windows (
    .clk           (ref_clk),
    .rst_n         (reset_n),
    .run           (window_run),
    .restart       (window_restart),
    .chain         (window_chain),
    .extend        (window_extend),
    .cnt           (cnt),
    .cnt_en        (cnt_en),
    .reading       (window_reading),
    .reading_count (reading_count),
    .done          (window_done),
    .count         (count),
    .cycles        (window_cycles),
    .blocks        (window_blocks)
  );

  // BAND SEARCH
  logic       search_start;
  logic       search_busy;
  logic       search_done;
  logic       search_no_band;
  logic [5:0] search_band;

  band_search search (
    .clk          (ref_clk),
    .rst_n        (reset_n),
    .start        (search_start),
    .ratio        (ratio),
    .window_done  (window_reading),
    .window_count (reading_count),
    .busy         (search_busy),
    .band         (search_band),
    .done         (search_done),
    .no_band      (search_no_band)
  );

  // LOOP FILTER
  logic             filter_run;
  logic             filter_inject;
  logic             filter_gear;
  logic [2:0]       filter_kp_low;
  logic [3:0]       filter_ki_low;
  logic             filter_load;
  logic [WIDTH-1:0] filter_load_value;
  logic [WIDTH-1:0] integ;
  logic             early_q;
  logic             at_low;
  logic             at_high;

  loop_filter #(
    .FRAC (FRAC)
  ) filter (
    .clk        (ref_clk),
    .rst_n      (reset_n),
    .early      (early),
    .run        (filter_run),
    .inject     (filter_inject),
    .gear       (filter_gear),
    .kp_high    (kp_high),
    .kp_low     (filter_kp_low),
    .ki_high    (ki_high),
    .ki_low     (filter_ki_low),
    .load       (filter_load),
    .load_value (filter_load_value),
    .fine_code  (fine_code),
    .integ      (integ),
    .early_q    (early_q),
    .at_low     (at_low),
    .at_high    (at_high),
    .at_min     (),
    .at_max     ()
  );

  fine_decoder decoder (
    .code (fine_code),
    .fine (fine)
  );

  // LOCK DETECTION
  logic watch;
  logic keep;
  logic stay;
  logic qualify;
  logic preset_lock;
  logic lost;

  // Band 0 and band 63 have no band step beyond an end code, so lock may qualify
  // there with the fine code in its end range.
  lock_detect #(
    .RUN_LIMIT (RUN_LIMIT)
  ) detect (
    .clk           (ref_clk),
    .rst_n         (reset_n),
    .watch         (watch),
    .keep          (keep),
    .stay          (stay),
    .inject        (filter_inject),
    .qualify       (qualify),
    .preset        (preset_lock),
    .fine_ok       ((!at_low || band == 6'd0) && (!at_high || band == 6'd63)),
    .ratio         (ratio),
    .decision      (early_q),
    .window_done   (window_done),
    .window_count  (count),
    .window_cycles (window_cycles),
    .window_blocks (window_blocks),
    .extend        (window_extend),
    .lock          (lock),
    .lost          (lost),
    .run_length    ()
  );

  // SEQUENCER
  logic       search_owns_band;
  logic [5:0] sequencer_band;

  sequencer #(
    .FRAC (FRAC)
  ) control (
    .clk               (ref_clk),
    .rst_n             (reset_n),
    .enable            (enable),
    .manual            (manual),
    .inject_allowed    (inject_allowed),
    .manual_state      (manual_state),
    .manual_lock       (manual_lock),
    .manual_band       (manual_band),
    .manual_fine       (manual_fine),
    .fraction          (fraction),
    .manual_written    (manual_written),
    .ratio_written     (ratio_written),
    .kp_high           (kp_high),
    .kp_low            (kp_low),
    .ki_high           (ki_high),
    .ki_low            (ki_low),
    .search_busy       (search_busy),
    .search_done       (search_done),
    .search_band       (search_band),
    .search_no_band    (search_no_band),
    .search_start      (search_start),
    .search_owns_band  (search_owns_band),
    .at_low            (at_low),
    .at_high           (at_high),
    .integ             (integ),
    .decision          (early_q),
    .filter_run        (filter_run),
    .filter_inject     (filter_inject),
    .filter_gear       (filter_gear),
    .filter_kp_low     (filter_kp_low),
    .filter_ki_low     (filter_ki_low),
    .filter_load       (filter_load),
    .filter_load_value (filter_load_value),
    .lock              (lock),
    .lost              (lost),
    .watch             (watch),
    .keep              (keep),
    .stay              (stay),
    .qualify           (qualify),
    .preset_lock       (preset_lock),
    .window_run        (window_run),
    .window_chain      (window_chain),
    .window_restart    (window_restart),
    .state             (state),
    .band              (sequencer_band),
    .inj_en            (inj_en),
    .div_rst           (div_rst),
    .ref_fast          (ref_fast),
    .lol               (lol),
    .cal_fail          (cal_fail),
    .handovers         (handovers)
  );

  assign band = search_owns_band ? search_band : sequencer_band;

endmodule
