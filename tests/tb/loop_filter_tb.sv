// Testbench that drives the loop filter one reference cycle per stimulus line and prints its outputs.

`timescale 1ps / 1ps

module loop_filter_tb;

  parameter int FRAC = 10;

  localparam int WIDTH    = 6 + FRAC;
  localparam int KI_WIDTH = 4;
  localparam int PERIOD   = 2500;
  localparam int SETTLE   = 100;

  logic                clk = 1'b0;
  logic                rst_n = 1'b1;
  logic                early = 1'b0;
  logic                run = 1'b0;
  logic                inject = 1'b0;
  logic                gear = 1'b0;
  logic [2:0]          kp_high = '0;
  logic [2:0]          kp_low = '0;
  logic [KI_WIDTH-1:0] ki_high = '0;
  logic [KI_WIDTH-1:0] ki_low = '0;
  logic                load = 1'b0;
  logic [WIDTH-1:0]    load_value = '0;
  logic [5:0]          fine_code;
  logic [WIDTH-1:0]    integ;
  logic                early_q;
  logic                at_low;
  logic                at_high;
  logic                at_min;
  logic                at_max;

  loop_filter #(.FRAC(FRAC)) dut (.*);

  // STIMULUS LINE
  // early_late is applied just after the falling edge and holds through the
  // next rising edge, so it is the value a rising-edge sampler would see.
  int run_in, inject_in, gear_in, kp_high_in, kp_low_in, ki_high_in, ki_low_in;
  int load_in, load_value_in, early_in, early_late_in;

  task automatic show(input string tag, input int index);
    $display("%s %0d %0d %0d %0d %0d %0d %0d %0d", tag, index, fine_code, integ, early_q,
             at_low, at_high, at_min, at_max);
  endtask

  string path;
  int    handle;
  int    cycles;
  int    fields;

  initial begin
    if (!$value$plusargs("stimulus=%s", path))
      $fatal(1, "no +stimulus file given");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "cannot open %s", path);
    if ($fscanf(handle, "%d\n", cycles) != 1)
      $fatal(1, "no cycle count in %s", path);

    // RESET
    #SETTLE rst_n = 1'b0;
    #SETTLE show("RESET", 0);
    rst_n = 1'b1;
    #SETTLE;

    // CYCLES
    for (int index = 0; index < cycles; index++) begin
      fields = $fscanf(handle, "%d %d %d %d %d %d %d %d %d %d %d\n", run_in, inject_in, gear_in,
                       kp_high_in, kp_low_in, ki_high_in, ki_low_in, load_in, load_value_in,
                       early_in, early_late_in);
      if (fields != 11)
        $fatal(1, "line %0d of %s holds %0d fields", index + 2, path, fields);

      clk = 1'b1;
      #SETTLE;
      run        = run_in[0];
      inject     = inject_in[0];
      gear       = gear_in[0];
      kp_high    = kp_high_in[2:0];
      kp_low     = kp_low_in[2:0];
      ki_high    = ki_high_in[KI_WIDTH-1:0];
      ki_low     = ki_low_in[KI_WIDTH-1:0];
      load       = load_in[0];
      load_value = load_value_in[WIDTH-1:0];
      early      = early_in[0];
      #(PERIOD / 2 - SETTLE);

      clk = 1'b0;
      #SETTLE;
      early = early_late_in[0];
      #(PERIOD / 2 - 2 * SETTLE);
      show("CYCLE", index);
      #SETTLE;
    end

    $display("DONE %0d", cycles);
    $finish;
  end

endmodule
