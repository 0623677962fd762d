// Stand-in control top for the transistor lock run until the sequencer exists.

`timescale 1ps / 1ps

module lock_ctrl #(
  parameter int          FRAC  = 10,
  parameter logic [5:0]  BAND  = 6'd32,
  parameter logic [1:0]  N_SEL = 2'd2,                        // N = 6 + N_SEL
  parameter int          KI    = 4,                           // low-gear integral step, 2^KI fraction LSBs
  parameter logic [6+FRAC-1:0] START = (6+FRAC)'(32 << FRAC), // integrator preset
  parameter int          DIV_RESET_PS = 2500                  // divider reset after power-on
) (
  input  logic [1:0]  in,
  output logic [31:0] out_high,    // out[73:42]
  output logic [31:0] out_middle,  // out[41:10]
  output logic [9:0]  out_low      // out[9:0]
);

  localparam int KI_WIDTH = $clog2(FRAC + 1);
  localparam int RESET_PS = 10;

  logic ref_clk;
  logic early;

  assign ref_clk = in[1];
  assign early   = in[0];

  // POWER-ON RESET
  // Reset falls after a zero delay so that the filter's process already
  // waits on the edge, which defines every output at time 0.
  logic rst_n;

  initial begin
    rst_n = 1'b1;
    #0 rst_n = 1'b0;
    #RESET_PS rst_n = 1'b1;
  end

  // DIVIDER RESET
  // The Johnson divider clears only by shifting zeros, so div_rst is held for
  // several ring cycles after power-on before the loop starts.
  logic div_rst;

  initial begin
    div_rst = 1'b1;
    #DIV_RESET_PS div_rst = 1'b0;
  end

  // LOOP FILTER
  logic [5:0]  fine_code;
  logic [62:0] fine;

  loop_filter #(
    .FRAC        (FRAC),
    .INTEG_RESET (START)
  ) filter (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .early      (early),
    .run        (1'b1),
    .inject     (1'b1),
    .gear       (1'b1),
    .kp_high    (3'd0),
    .kp_low     (3'd0),
    .ki_high    (KI_WIDTH'(KI)),
    .ki_low     (KI_WIDTH'(KI)),
    .load       (1'b0),
    .load_value (START),
    .fine_code  (fine_code),
    .integ      (),
    .early_q    (),
    .at_low     (),
    .at_high    (),
    .at_min     (),
    .at_max     ()
  );

  fine_decoder decoder (
    .code (fine_code),
    .fine (fine)
  );

  // OUTPUT VECTOR
  // The output is split into ports of at most 32 bits because the Icarus
  // shim of d_cosim handles one 32-bit word a port and hangs on a wider one.
  // Ports are mapped in declaration order, most significant bit first, so the
  // SPICE instance still lists out[73] (band[5]) first and out[0] last.
  logic [73:0] out;

  assign {out_high, out_middle, out_low} = out;

  assign out[73:68] = BAND;
  assign out[67:5]  = fine;
  assign out[4]     = 1'b1;   // inj_en
  assign out[3:2]   = N_SEL;
  assign out[1]     = div_rst;
  assign out[0]     = 1'b0;   // cnt_en

endmodule
