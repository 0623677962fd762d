.subckt refbuf ref_in ref_clk vdd vss
aslice [ref_in] [ref_d] slicer
abuffer ref_d ref_q delay
adrive [ref_q] [ref_clk] driver
Rleak ref_clk vss 1meg
.model slicer adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model delay d_buffer rise_delay=10e-12 fall_delay=10e-12
.model driver dac_bridge out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12
.ends refbuf
