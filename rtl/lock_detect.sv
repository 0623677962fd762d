// Lock qualification and loss-of-lock detection from decisions, ring-pair counts and ring-cycle counts.

`timescale 1ps / 1ps

module lock_detect #(
  parameter int RUN_LIMIT      = 48,
  parameter int QUALIFY_CYCLES = 64,
  parameter int OPEN_RUN       = 64,                         // run that holds a window open
  parameter int RUN_BITS       = $clog2(RUN_LIMIT + 2)    // counts past the limit
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       watch,         // track or inject: the run and pair-count rules apply
  input  logic       keep,          // lock may stay set in this state
  input  logic       stay,          // and still may after this edge
  input  logic       inject,        // inject: the ring-cycle rule applies once locked
  input  logic       qualify,       // the state in which lock may be set
  input  logic       preset,        // set lock now, the first window counted
  input  logic       fine_ok,       // fine code clear of both ends
  input  logic [3:0] ratio,
  input  logic       decision,      // early as sampled at the last edge
  input  logic       window_done,
  input  logic [8:0] window_count,  // ring pairs
  input  logic [9:0] window_cycles, // single ring cycles
  input  logic [3:0] window_blocks, // 32-cycle spans in the window
  output logic       extend,        // hold the window in progress open
  output logic       lock,
  output logic       lost,
  output logic [RUN_BITS-1:0] run_length
);

  logic              previous;
  logic              count_off;
  logic              have_count;
  logic [6:0]        qualified;
  logic [7:0]        spans;         // N times the window's 32-cycle spans
  logic signed [8:0] drift;

  // A locked ring gives exactly 16 N pairs a 32-cycle span, so that is the value
  // at lock. A window edge that sits on a pair edge reads one pair more or less
  // from one window to the next, so the count is held to 16 N and not to the
  // sample taken at lock. The check runs before lock too, because a ring that
  // slips steadily makes the decisions average out.
  assign spans = 8'(ratio) * 8'(window_blocks);
  assign drift = $signed(window_count - 9'({spans, 4'd0}));

  // RING CYCLES SINCE LOCK
  // Each window adds its single-cycle count less 32 N. A window edge close to
  // a ring edge moves the total by one and the next window takes it back, while
  // a slip or a reference jump of a ring period leaves it off. The total is at
  // most one window's offset before each addition, so twelve bits never wrap.
  logic               armed;        // a window has closed since lock in inject
  logic signed [11:0] total;
  logic signed [11:0] total_next;
  logic signed [9:0]  offset;
  logic               slipped;

  assign offset     = $signed(window_cycles - 10'({spans, 5'd0}));
  assign total_next = total + 12'(offset);

  // WINDOW HELD OPEN
  // A slip whose lost edge falls between two windows leaves the total at zero, and
  // the ring then walks back with one long run of equal decisions. The edge that the
  // walk-back gains passes before the run ends, so while such a run lasts the window
  // in progress is held open and no gap can hide that edge as well. A slip that a
  // window did count has put the total off zero by then, so it is read as before.
  assign extend = inject && lock && armed && total == 0 && int'(run_length) > OPEN_RUN;

  assign lost = watch && (int'(run_length) > RUN_LIMIT || count_off || slipped);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock       <= 1'b0;
      run_length <= '0;
      previous   <= 1'b0;
      count_off  <= 1'b0;
      have_count <= 1'b0;
      qualified  <= '0;
      armed      <= 1'b0;
      total      <= '0;
      slipped    <= 1'b0;
    end else if (!keep || !stay || lost) begin
      lock       <= 1'b0;
      run_length <= '0;
      count_off  <= 1'b0;
      have_count <= 1'b0;
      qualified  <= '0;
      armed      <= 1'b0;
      total      <= '0;
      slipped    <= 1'b0;
    end else begin
      previous <= decision;

      // RUN OF EQUAL DECISIONS AND PAIR COUNT
      // A hand-over's acquire keeps lock but is judged by the sequencer alone.
      if (!watch) begin
        run_length <= '0;
        count_off  <= 1'b0;
        have_count <= 1'b0;
      end else begin
        if (run_length == '0 || decision != previous)
          run_length <= RUN_BITS'(1);
        else if (run_length != '1)
          run_length <= run_length + RUN_BITS'(1);

        if (window_done)
          have_count <= 1'b1;
        if (window_done && (drift > 9'sd1 || drift < -9'sd1))
          count_off <= 1'b1;
      end

      // RING-CYCLE TOTAL
      if (inject && lock) begin
        if (window_done) begin
          armed <= 1'b1;
          if (armed) begin
            total <= total_next;
            if (total_next != 0 && total != 0)
              slipped <= 1'b1;
          end
        end
      end else begin
        armed <= 1'b0;
        total <= '0;
      end

      // QUALIFICATION
      // A preset lock skips the entry rule only. The ring-cycle total takes its
      // reference at the first window after the preset, as after a qualified lock.
      if (preset && qualify && !lock) begin
        lock      <= 1'b1;
        qualified <= '0;
      end else if (qualify && fine_ok && !lock) begin
        if (int'(qualified) == QUALIFY_CYCLES - 1 && have_count) begin
          lock <= 1'b1;
        end else if (int'(qualified) < QUALIFY_CYCLES - 1) begin
          qualified <= qualified + 7'd1;
        end
      end else begin
        qualified <= '0;
      end
    end
  end

endmodule
