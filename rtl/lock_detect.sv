// Lock qualification and loss-of-lock detection from decisions and ring-pair counts.

`timescale 1ps / 1ps

module lock_detect #(
  parameter int RUN_LIMIT      = 48,
  parameter int QUALIFY_CYCLES = 64
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       watch,         // track or inject, loop closed
  input  logic       stay,          // still track or inject after this edge
  input  logic       qualify,       // the state in which lock may be set
  input  logic       fine_ok,       // fine code clear of both ends
  input  logic [3:0] ratio,
  input  logic       decision,      // early as sampled at the last edge
  input  logic       window_done,
  input  logic [8:0] window_count,
  output logic       lock,
  output logic       lost,
  output logic [7:0] run_length
);

  logic       previous;
  logic       count_off;
  logic       have_count;
  logic [6:0] qualified;
  logic [8:0] expected;
  logic [8:0] drift;

  // A locked ring gives exactly 16 N pairs a window, so that is the value at
  // lock. A window edge that sits on a pair edge reads 16 N - 1 or 16 N + 1
  // from one window to the next, so the count is held to 16 N and not to the
  // sample taken at lock. The check runs before lock too, because a ring that
  // slips steadily makes the decisions average out.
  assign expected = {1'b0, ratio, 4'd0};
  assign drift    = window_count > expected ? window_count - expected : expected - window_count;
  assign lost  = watch && (int'(run_length) > RUN_LIMIT || count_off);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock       <= 1'b0;
      run_length <= '0;
      previous   <= 1'b0;
      count_off  <= 1'b0;
      have_count <= 1'b0;
      qualified  <= '0;
    end else if (!watch || !stay || lost) begin
      lock       <= 1'b0;
      run_length <= '0;
      count_off  <= 1'b0;
      have_count <= 1'b0;
      qualified  <= '0;
    end else begin
      // RUN OF EQUAL DECISIONS
      previous <= decision;
      if (run_length == 8'd0 || decision != previous)
        run_length <= 8'd1;
      else if (run_length != 8'hff)
        run_length <= run_length + 8'd1;

      // WINDOW COUNT
      if (window_done)
        have_count <= 1'b1;
      if (window_done && drift > 9'd1)
        count_off <= 1'b1;

      // QUALIFICATION
      if (qualify && fine_ok && !lock) begin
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
