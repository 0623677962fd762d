// Start-up sequencer: reset, band search, acquire, track and inject, with band steps and failure handling.

`timescale 1ps / 1ps

module sequencer #(
  parameter int FRAC = 10
) (
  input  logic                clk,
  input  logic                rst_n,

  input  logic                enable,
  input  logic                manual,
  input  logic                inject_allowed,
  input  logic [2:0]          manual_state,
  input  logic                manual_lock,
  input  logic [5:0]          manual_band,
  input  logic [5:0]          manual_fine,
  input  logic [9:0]          fraction,
  input  logic                manual_written,
  input  logic                ratio_written,
  input  logic [2:0]          kp_high,
  input  logic [2:0]          kp_low,
  input  logic [3:0]          ki_high,
  input  logic [3:0]          ki_low,

  input  logic                search_busy,
  input  logic                search_done,
  input  logic [5:0]          search_band,
  input  logic                search_no_band,
  output logic                search_start,
  output logic                search_owns_band,

  input  logic                at_low,
  input  logic                at_high,
  input  logic [6+FRAC-1:0]   integ,
  input  logic                decision,
  output logic                filter_run,
  output logic                filter_inject,
  output logic                filter_gear,
  output logic [2:0]          filter_kp_low,
  output logic [3:0]          filter_ki_low,
  output logic                filter_load,
  output logic [6+FRAC-1:0]   filter_load_value,

  input  logic                lock,
  input  logic                lost,
  output logic                watch,
  output logic                keep,
  output logic                stay,
  output logic                qualify,
  output logic                preset_lock,

  output logic                window_run,
  output logic                window_chain,
  output logic                window_restart,

  output logic [2:0]          state,
  output logic [5:0]          band,
  output logic                inj_en,
  output logic                div_rst,
  output logic                ref_fast,
  output logic                lol,
  output logic                cal_fail,
  output logic [3:0]          handovers
);

  localparam logic [2:0] RESET   = 3'd0;
  localparam logic [2:0] SEARCH  = 3'd1;
  localparam logic [2:0] ACQUIRE = 3'd2;
  localparam logic [2:0] TRACK   = 3'd3;
  localparam logic [2:0] INJECT  = 3'd4;
  localparam logic [2:0] FAIL    = 3'd5;

  localparam int WIDTH = 6 + FRAC;

  // SLOTS, IN REFERENCE CYCLES
  localparam int RESET_CYCLES     = 8;
  localparam int PRECHARGE_CYCLES = 64;     // ref_fast high from reset, once after power-up
  localparam int DIV_RESET_CYCLES = 2;
  localparam int ACQUIRE_CYCLES   = 180;
  localparam int TRACK_CYCLES     = 50;
  localparam int SHIFT_CYCLES     = 6;      // cycles at each gear step in track
  localparam int PROVEN_CYCLES    = 256;    // a lock held this long clears the failure history

  // The fine range is three coarse units (Cf = 3 Cu), so one band is 63 / 3 = 21
  // fine units by design. The ring measures 17.6 to 24 over corners and bands,
  // which leaves a re-centring miss of at most about 3.4 units for the loop.
  localparam int BAND_UNITS = 21;

  localparam logic [WIDTH-1:0] MID_SCALE = WIDTH'(32) << FRAC;
  localparam logic [WIDTH-1:0] ONE_BAND  = WIDTH'(BAND_UNITS) << FRAC;

  logic [7:0] timer;
  logic [$clog2(PRECHARGE_CYCLES)-1:0] precharge_timer;
  logic [5:0] attempt_band;
  logic [1:0][5:0] history_band;    // bands of the last two failed attempts, [0] the latest
  logic [1:0]      history_valid;
  logic       changed;
  logic       decision_prev;
  logic       was_manual;
  logic       lock_due;         // lock preset waits for the held state
  logic [2:0] kp_now;
  logic [3:0] ki_now;
  logic [3:0] shift_timer;
  logic       shifted;
  logic       handing_over;     // acquire entered from inject, lock kept

  logic       closed;
  logic       at_end;
  logic       step_down;        // toward band 0, the faster end
  logic       end_band;         // no band beyond, toward the end the code is at
  logic       railed;           // band 0 or 63 with the integral at the end of the fine range
  logic       pinned;           // railed since the attempt began or lock rose
  logic [8:0] lock_age;         // cycles since lock rose, held at its top
  logic       proven;
  logic       lock_rose;
  logic       beyond;           // band 0 or 63 with its fine range used up
  logic       settled;
  logic       acquired;

  assign closed  = (state == ACQUIRE && int'(timer) >= DIV_RESET_CYCLES)
                   || state == TRACK || state == INJECT;
  assign at_end    = at_low || at_high;
  assign step_down = at_low;
  // In band 0 and band 63 an end code steps no band, and the fine code runs on to 0
  // or 63. A ring beyond that is caught by the loss rules: the decision stays
  // one-sided through acquire, or from track on the run of equal decisions grows, and
  // the failed attempts on the same band set cal_fail. A failure at the first end
  // code would also stop a legitimate pull-in near the end, because in the high
  // gear the proportional step is clipped at the end and drives the integral there.
  assign end_band  = step_down ? band == 6'd0 : band == 6'd63;
  // A loss with the whole fine range used up in band 0 or 63 is a band step past the
  // end, so it fails at once. The history would not catch it, because the injection
  // can hold a ring a few units beyond the range long enough to qualify lock, and
  // every lock clears the history. The integral is judged, not the code, because the
  // proportional step and the dither move the code off the end. Before lock the
  // judgement holds from the cycle the integral got there, because a ring past the
  // end slips, and the high gear follows the wrapped decisions away from the end
  // before the loss is seen. After lock the judgement holds from the cycle the integral
  // got there again, because a ring held a few units past the end by the injection
  // slips now and then, and the loss of lock is seen a window after the slip.
  assign railed    = (band == 6'd0 && integ == '0) || (band == 6'd63 && integ[WIDTH-1:FRAC] == 6'd63);
  assign beyond    = railed || pinned;
  assign lock_rose = lock && lock_age == '0;
  assign shifted   = kp_now == kp_low && ki_now == ki_low;
  assign settled   = int'(timer) >= TRACK_CYCLES - 1 && shifted;
  assign acquired  = int'(timer) >= ACQUIRE_CYCLES - 1;

  // LOOP FILTER CONTROL
  logic recentre;               // band step at this edge, integral moved back by one band

  // Track starts in the high gear and steps both gains down to the low gear,
  // so that the integral is close to its balance when injection starts and a
  // band step's re-centring miss is taken up quickly.
  assign filter_kp_low = state == TRACK && !(enable && manual) ? kp_now : kp_low;
  assign filter_ki_low = state == TRACK && !(enable && manual) ? ki_now : ki_low;

  always_comb begin
    filter_run        = closed;
    filter_inject     = state == INJECT;
    filter_gear       = state == TRACK || state == INJECT;
    filter_load       = 1'b0;
    filter_load_value = MID_SCALE;
    if (enable && manual) begin
      filter_load       = manual_written || !was_manual;
      filter_load_value = {manual_fine, fraction};
    end else if (state == RESET || state == SEARCH) begin
      filter_load = 1'b1;
    end else if (recentre) begin
      filter_load       = 1'b1;
      filter_load_value = step_down ? integ + ONE_BAND : integ - ONE_BAND;
    end
  end

  // A manual entry or write with MANUAL.lock set presets lock one edge after the
  // held state is in place, because the detector clears lock in any other state.
  // It is a single pulse, so the loss rules clear lock for good on a slip.
  assign preset_lock  = lock_due;

  assign watch        = state == TRACK || state == INJECT;
  assign keep         = watch || (state == ACQUIRE && handing_over);
  assign qualify      = state == INJECT || (state == TRACK && settled && !inject_allowed);
  // Windows run from the divider restart on, although acquire reads no count,
  // because the count chain's held state leaks away after about 17 ns at ss_hot.
  assign window_chain = closed;
  assign window_run   = enable && (manual ? (state == SEARCH || closed) : (search_busy || closed));
  assign search_owns_band = state == SEARCH && !(enable && manual);

  // NEXT STATE
  logic [2:0] state_next;
  logic [7:0] timer_next;
  logic [5:0] band_next;
  logic [5:0] attempt_next;
  logic [1:0][5:0] history_band_next;
  logic [1:0]      history_valid_next;
  logic [1:0]      remembered;
  logic [1:0][5:0] pushed_band;
  logic [1:0]      pushed_valid;
  logic       repeated;
  logic       changed_next;
  logic       lol_next;
  logic       cal_fail_next;
  logic [3:0] handovers_next;
  logic       handing_over_next;
  logic       start_next;
  logic       acquire_failed;

  assign stay = state_next == TRACK || state_next == INJECT
                || (state_next == ACQUIRE && handing_over_next);

  // A write of N or a new search starts at the same edge as the state change, so
  // a search about to end never hands its old band on, and no window spans it.
  assign search_start   = start_next;
  assign window_restart = start_next || ratio_written;

  // A failed attempt on a band that either of the last two failed on, with no
  // lock since, is final. Two bands that fail in turn are caught as well. A lock
  // counts only once it has held for PROVEN_CYCLES: a ring a little past the end of
  // the range slips steadily, which the pair count cannot see in the 64 cycles that
  // qualify lock, and its lock would otherwise clear the history every attempt.
  assign proven     = int'(lock_age) >= PROVEN_CYCLES;
  assign remembered = proven ? 2'b00 : history_valid;
  assign repeated   = (remembered[0] && history_band[0] == attempt_band)
                      || (remembered[1] && history_band[1] == attempt_band);
  assign pushed_band  = {history_band[0], attempt_band};
  assign pushed_valid = {remembered[0], 1'b1};

  always_comb begin
    state_next         = state;
    timer_next         = timer == 8'hff ? timer : timer + 8'd1;
    band_next          = band;
    attempt_next       = attempt_band;
    history_band_next  = history_band;
    history_valid_next = remembered;
    changed_next       = changed;
    lol_next           = lol;
    cal_fail_next      = cal_fail;
    handovers_next     = handovers;
    handing_over_next  = handing_over;
    start_next         = 1'b0;
    recentre           = 1'b0;
    acquire_failed     = 1'b0;

    if (!enable) begin
      state_next         = RESET;
      timer_next         = '0;
      band_next          = 6'd32;
      history_valid_next = '0;
      lol_next           = 1'b0;
      cal_fail_next      = 1'b0;
      handovers_next     = '0;

    end else if (manual) begin
      // No transition in manual mode: the held state runs with the manual codes.
      state_next        = manual_state > FAIL ? FAIL : manual_state;
      band_next         = manual_band;
      handing_over_next = 1'b0;
      if (state_next != state)
        timer_next = '0;
      if (lost && lock)
        lol_next = 1'b1;
      if (ratio_written) begin
        history_valid_next = '0;
        lol_next           = 1'b0;
        cal_fail_next      = 1'b0;
      end

    end else if (was_manual) begin
      state_next = RESET;
      timer_next = '0;
      band_next  = 6'd32;

    end else if (ratio_written) begin
      history_valid_next = '0;
      lol_next           = 1'b0;
      cal_fail_next      = 1'b0;
      // A write of N during the precharge leaves the sequencer in RESET, so that no
      // search counts a ring whose supply is still coming up.
      if (!ref_fast) begin
        state_next = SEARCH;
        timer_next = '0;
        start_next = 1'b1;
      end

    end else begin
      case (state)
        RESET: begin
          band_next = 6'd32;
          if (int'(timer) >= RESET_CYCLES - 1 && !ref_fast) begin
            state_next = SEARCH;
            timer_next = '0;
            start_next = 1'b1;
          end
        end

        SEARCH: begin
          if (search_done) begin
            timer_next = '0;
            if (search_no_band) begin
              state_next    = FAIL;
              cal_fail_next = 1'b1;
            end else begin
              state_next   = ACQUIRE;
              band_next    = search_band;
              attempt_next = search_band;
              changed_next = 1'b0;
            end
          end
        end

        ACQUIRE, TRACK, INJECT: begin
          // The first decision after the divider restart is compared with one
          // taken while it was held, so comparison starts a cycle later.
          if (state == ACQUIRE && decision != decision_prev && int'(timer) > DIV_RESET_CYCLES + 1)
            changed_next = 1'b1;
          acquire_failed = state == ACQUIRE && acquired && !changed_next;

          // A hand-over's acquire keeps lock, so its failure is a loss of lock.
          if ((lost || acquire_failed) && proven && !beyond) begin
            lol_next   = 1'b1;
            state_next = SEARCH;
            timer_next = '0;
            start_next = 1'b1;
          end else if (lost || acquire_failed) begin
            timer_next = '0;
            lol_next   = lol || lock;
            if (repeated || beyond) begin
              state_next    = FAIL;
              cal_fail_next = 1'b1;
            end else begin
              state_next         = SEARCH;
              start_next         = 1'b1;
              history_valid_next = pushed_valid;
              history_band_next  = pushed_band;
            end
          end else if (closed && at_end && !end_band) begin
            recentre  = 1'b1;
            band_next = step_down ? band - 6'd1 : band + 6'd1;
            if (state == INJECT) begin
              // Injection cannot hold the few units that the re-centring may miss,
              // and the low gear would take them up in a long one-sided run, so the
              // high gear pulls in without injection and the loop returns through
              // track as after a search. The divider keeps running: it is in step.
              state_next        = ACQUIRE;
              timer_next        = 8'(DIV_RESET_CYCLES);
              changed_next      = 1'b0;
              handing_over_next = 1'b1;
              if (handovers != 4'hf)
                handovers_next = handovers + 4'd1;
            end
          end else if (state == ACQUIRE && acquired) begin
            state_next = TRACK;
            timer_next = '0;
          end else if (state == TRACK && settled && inject_allowed) begin
            state_next = INJECT;
            timer_next = '0;
          end else if (state == INJECT && !inject_allowed) begin
            state_next = TRACK;
            timer_next = 8'(TRACK_CYCLES);
          end
        end

        FAIL: ;

        default: begin
          state_next    = FAIL;
          cal_fail_next = 1'b1;
        end
      endcase
    end
  end

  // STATE
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= RESET;
      timer         <= '0;
      band          <= 6'd32;
      attempt_band  <= 6'd32;
      history_band  <= '0;
      history_valid <= '0;
      changed       <= 1'b0;
      decision_prev <= 1'b0;
      was_manual    <= 1'b0;
      lock_due      <= 1'b0;
      inj_en        <= 1'b0;
      div_rst       <= 1'b1;
      ref_fast      <= 1'b1;
      precharge_timer <= '0;
      lol           <= 1'b0;
      cal_fail      <= 1'b0;
      handovers     <= '0;
      handing_over  <= 1'b0;
      pinned        <= 1'b0;
      lock_age      <= '0;
      kp_now        <= '0;
      ki_now        <= '0;
      shift_timer   <= '0;
    end else begin
      state         <= state_next;
      timer         <= timer_next;
      band          <= band_next;
      attempt_band  <= attempt_next;
      history_band  <= history_band_next;
      history_valid <= history_valid_next;
      changed       <= changed_next;
      decision_prev <= decision;
      was_manual    <= enable && manual;
      lock_due      <= enable && manual && manual_lock && (manual_written || !was_manual);
      inj_en        <= state_next == INJECT && inject_allowed;
      div_rst       <= state_next == RESET || (state_next == ACQUIRE && int'(timer_next) < DIV_RESET_CYCLES);
      lol           <= lol_next;
      cal_fail      <= cal_fail_next;
      handovers     <= handovers_next;
      handing_over  <= handing_over_next && state_next == ACQUIRE;
      pinned        <= (railed || (pinned && !lock_rose)) && closed && state_next != SEARCH;
      lock_age      <= !lock ? '0 : lock_age == 9'h1ff ? lock_age : lock_age + 9'd1;

      // REFERENCE PRECHARGE
      // Only a reset closes the bypass. A disable or a recalibration keeps it open,
      // because the filter is already charged and the bypass would pass supply noise
      // straight to the ring's reference.
      if (ref_fast) begin
        precharge_timer <= precharge_timer + 1'b1;
        ref_fast        <= int'(precharge_timer) != PRECHARGE_CYCLES - 1;
      end

      // GEAR SHIFT
      if (state_next == TRACK && state != TRACK) begin
        kp_now      <= kp_high;
        ki_now      <= ki_high;
        shift_timer <= '0;
      end else if (int'(shift_timer) == SHIFT_CYCLES - 1) begin
        shift_timer <= '0;
        if (kp_now != kp_low)
          kp_now <= kp_now > kp_low ? kp_now - 3'd1 : kp_now + 3'd1;
        if (ki_now != ki_low)
          ki_now <= ki_now > ki_low ? ki_now - 4'd1 : ki_now + 4'd1;
      end else begin
        shift_timer <= shift_timer + 4'd1;
      end
    end
  end

endmodule
