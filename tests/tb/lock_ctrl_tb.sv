// Testbench that clocks the lock-run top with a balanced early pattern and prints its output vector.

`timescale 1ps / 1ps

// The top is elaborated as a second root, as d_cosim loads it, so that its
// -P parameters apply. Its input is driven by hierarchical name.
module lock_ctrl_tb;

  parameter int CYCLES = 1024;

  localparam int PERIOD = 2500;

  logic ref_clk = 1'b0;
  logic early = 1'b0;

  logic [73:0] out;

  assign lock_ctrl.in = {ref_clk, early};
  assign out = {lock_ctrl.out_high, lock_ctrl.out_middle, lock_ctrl.out_low};

  initial begin
    $strobe("TIME_ZERO %b", out);
    #1 $display("POWER_ON %b", out);
    #100 $display("RESET %b", out);

    for (int index = 0; index < CYCLES; index++) begin
      ref_clk = 1'b1;
      #100 early = ~early;
      #(PERIOD / 2 - 100) ref_clk = 1'b0;
      #(PERIOD / 2 - 100) $display("CYCLE %b", out);
      #100;
    end

    $display("DONE %0d", CYCLES);
    $finish;
  end

endmodule
