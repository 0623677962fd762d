.subckt outbuf ph clk_out vdd vss
aslice [ph] [ph_d] slicer
abuffer ph_d out_d delay
adrive [out_d] [clk_out] driver
Rleak clk_out vss 1meg
.model slicer adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model delay d_buffer rise_delay=20e-12 fall_delay=20e-12
.model driver dac_bridge out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12
.ends outbuf
