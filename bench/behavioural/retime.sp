.subckt retime div_raw clk div_clk vdd vss
aslice [div_raw clk] [data_d clk_d] slicer
aflop data_d clk_d null null q_d qb_d flop
adrive [q_d] [div_clk] driver
Rleak div_clk vss 1meg
.model slicer adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model flop d_dff clk_delay=20e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
.model driver dac_bridge out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12
.ends retime
