// Reset test of the control top: counts the outputs that are ever unknown during or after reset.

`timescale 1ps / 1ps

module ctrl_top_reset_tb;

  localparam int PERIOD = 2500;
  localparam int CYCLES = 300;
  localparam int PORTS  = 11;

  logic        ref_clk = 1'b1;
  logic        rst_n = 1'b1;
  logic        early = 1'b0;
  logic [9:0]  cnt = '0;
  logic [2:0]  bus_addr = '0;
  logic [15:0] bus_wdata = '0;
  logic        bus_write = 1'b0;
  logic [15:0] bus_rdata;
  logic [5:0]  band;
  logic [62:0] fine;
  logic        inj_en;
  logic [1:0]  n_sel;
  logic        div_rst;
  logic        cnt_en;
  logic        ref_fast;
  logic        lock;
  logic        lol;
  logic        cal_fail;

  ctrl_top dut (.*);

  string names [PORTS] = '{"bus_rdata", "band", "fine", "inj_en", "n_sel", "div_rst", "cnt_en",
                           "lock", "lol", "cal_fail", "ref_fast"};
  bit    unknown [PORTS];

  // OUTPUT CHECK
  // Every register address is read back at each check, so a register left
  // without a reset value shows as well.
  task automatic look();
    logic [2:0] kept;
    kept = bus_addr;
    if ($isunknown(bus_rdata)) unknown[0] = 1'b1;
    if ($isunknown(band))      unknown[1] = 1'b1;
    if ($isunknown(fine))      unknown[2] = 1'b1;
    if ($isunknown(inj_en))    unknown[3] = 1'b1;
    if ($isunknown(n_sel))     unknown[4] = 1'b1;
    if ($isunknown(div_rst))   unknown[5] = 1'b1;
    if ($isunknown(cnt_en))    unknown[6] = 1'b1;
    if ($isunknown(lock))      unknown[7] = 1'b1;
    if ($isunknown(lol))       unknown[8] = 1'b1;
    if ($isunknown(cal_fail))  unknown[9] = 1'b1;
    if ($isunknown(ref_fast))  unknown[10] = 1'b1;
    for (int address = 0; address < 8; address++) begin
      bus_addr = 3'(address);
      #1;
      if ($isunknown(bus_rdata)) unknown[0] = 1'b1;
    end
    bus_addr = kept;
    #1;
  endtask

  task automatic cycle();
    #(PERIOD / 2) ref_clk = 1'b0;
    #(PERIOD / 4);
    look();
    #(PERIOD / 4 - 9) ref_clk = 1'b1;
    #9;
  endtask

  int count;

  // The reset falls after time zero so that the flops see its edge, as they
  // would see a power-on reset.
  initial begin
    #1 rst_n = 1'b0;
    #10 look();
    repeat (3) cycle();
    rst_n = 1'b1;
    repeat (4) cycle();

    // ENABLED SEQUENCE
    bus_addr  = 3'd2;
    bus_wdata = 16'h0005;
    bus_write = 1'b1;
    cycle();
    bus_write = 1'b0;
    for (int index = 0; index < CYCLES; index++) begin
      early = index[2];
      if (cnt_en)
        cnt = cnt + 10'd8;
      cycle();
    end

    // A reset that is never released leaves every output known, so the enable write
    // must have been taken.
    bus_addr = 3'd2;
    #1;
    if (bus_rdata !== 16'h0005)
      $fatal(1, "the enable write was not taken, CONTROL reads %h", bus_rdata);

    count = 0;
    foreach (unknown[port]) begin
      if (unknown[port]) begin
        count++;
        $display("unknown output: %s", names[port]);
      end
    end
    $display("reset_unknowns = %0d", count);
    $display("DONE %0d", CYCLES);
    $finish;
  end

endmodule
