.subckt bbpd ref_clk div_clk early n_sel0 n_sel1 vdd_rep vdd vss
* Ports as the transistor bbpd; the ratio select and vdd_rep are not read by the stand-in.
* The reference is delayed by the injection pulse centre, a tap buffer and a clock-to-Q,
* the delays of the stand-ins of injgen and retime and of the transistor tap buffer.
aslice [ref_clk div_clk] [ref_d div_d] slicer
areplica ref_d ref_rep_d replica
aflop div_d ref_rep_d null null early_d early_b flop
adrive [early_d] [early] driver
adrive_rep [ref_rep_d] [rep_edge] driver
Rleak early vss 1meg
Rleak_rep rep_edge vss 1meg
.model slicer adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model replica d_buffer rise_delay=62e-12 fall_delay=62e-12
.model flop d_dff clk_delay=20e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
.model driver dac_bridge out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12
.ends bbpd
