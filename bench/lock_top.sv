// Control top in the transistor lock run, preset over its register bus.

`timescale 1ps / 1ps

module lock_top #(
  parameter logic [5:0] BAND     = 6'd32,
  parameter logic [5:0] FINE     = 6'd32,
  parameter int         FRACTION = 0,          // fraction of a fine unit, FRAC = 10 bits
  parameter int         N        = 8,
  parameter int         RELEASE_PS = 2500      // end of the divider reset
) (
  input  logic [11:0] in,          // {ref_clk, early, cnt[9:0]}
  output logic [31:0] out_high,    // out[75:44]
  output logic [31:0] out_middle,  // out[43:12]
  output logic [11:0] out_low      // out[11:0]
);

  localparam logic [2:0] INJECT   = 3'd4;
  localparam int         WRITE_PS = 300;

  localparam logic [2:0] RATIO_ADDR    = 3'd0;
  localparam logic [2:0] CONTROL_ADDR  = 3'd2;
  localparam logic [2:0] MANUAL_ADDR   = 3'd3;
  localparam logic [2:0] FRACTION_ADDR = 3'd4;

  logic       ref_clk;
  logic       early;
  logic [9:0] cnt;

  assign {ref_clk, early, cnt} = in;

  logic        clk;
  logic [5:0]  band;
  logic [62:0] fine;
  logic        inj_en;
  logic [1:0]  n_sel;
  logic        div_rst;
  logic        cnt_en;
  logic        lock;
  logic        lol;

  // PRESET WRITES
  // The control top moves on falling ref_clk edges, but the reference stays low until its
  // first edge well after the preset, so the writes get their own clock. The clock is handed
  // to ref_clk only while both are low, which leaves no spurious edge. Two idle clocks, four
  // writes and the clock that ends the divider reset fit in RELEASE_PS at WRITE_PS = 300.
  // GEARS is not written, so the run has the product's reset gears. MANUAL.lock presets the
  // lock qualifier, and the loss-of-lock rules judge every cycle from the first.
  logic        rst_n;
  logic        write_clk;
  logic        preset_done;
  logic [2:0]  bus_addr;
  logic [15:0] bus_wdata;
  logic        bus_write;

  task automatic write(input logic [2:0] address, input logic [15:0] data);
    bus_addr  = address;
    bus_wdata = data;
    bus_write = 1'b1;
    write_clk = 1'b1;
    #(WRITE_PS / 2) write_clk = 1'b0;
    #(WRITE_PS / 2) bus_write = 1'b0;
  endtask

  task automatic idle();
    write_clk = 1'b1;
    #(WRITE_PS / 2) write_clk = 1'b0;
    #(WRITE_PS / 2);
  endtask

  initial begin
    rst_n       = 1'b1;
    write_clk   = 1'b0;
    preset_done = 1'b0;
    bus_addr    = '0;
    bus_wdata   = '0;
    bus_write   = 1'b0;
    #0 rst_n = 1'b0;
    #10 rst_n = 1'b1;

    // The reset synchroniser lets the logic go at the second falling edge of its clock.
    idle();
    idle();
    write(RATIO_ADDR, 16'(N));
    write(MANUAL_ADDR, {1'b1, INJECT, FINE, BAND});
    write(FRACTION_ADDR, 16'(FRACTION));

    // The state follows the enable write one clock later, and only then does div_rst fall,
    // so the write comes one clock ahead of the release.
    #(RELEASE_PS - 3 * WRITE_PS / 2 - int'($time));
    write(CONTROL_ADDR, 16'b111);   // enable, manual, inject allowed
    for (int count = 0; count < 4 && div_rst; count++)
      idle();
    preset_done = 1'b1;
  end

  // CONTROL TOP
  assign clk = preset_done ? ref_clk : write_clk;

  ctrl_top control (
    .ref_clk   (clk),
    .rst_n     (rst_n),
    .early     (early),
    .cnt       (cnt),
    .bus_addr  (bus_addr),
    .bus_wdata (bus_wdata),
    .bus_write (bus_write),
    .bus_rdata (),
    .band      (band),
    .fine      (fine),
    .inj_en    (inj_en),
    .n_sel     (n_sel),
    .div_rst   (div_rst),
    .cnt_en    (cnt_en),
    .ref_fast  (),
    .lock      (lock),
    .lol       (lol),
    .cal_fail  ()
  );

  // OUTPUT VECTOR
  // Icarus under d_cosim hangs on a port wider than 32 bits, so the vector is split over
  // three ports, most significant first, in the order of the SPICE node list.
  assign {out_high, out_middle, out_low} = {band, fine, inj_en, n_sel, div_rst, cnt_en, lock, lol};

endmodule
