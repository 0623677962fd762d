.subckt injgen ref_clk inj_en inj_pulse vdd vss
aslice [ref_clk inj_en] [ref_d en_d] slicer
awidth ref_d late_b width
agate [ref_d late_b en_d] pulse_d gate
adrive [pulse_d] [inj_pulse] driver
Rleak inj_pulse vss 1meg
.model slicer adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model width d_inverter rise_delay=35e-12 fall_delay=35e-12
.model gate d_and rise_delay=10e-12 fall_delay=10e-12
.model driver dac_bridge out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12
.ends injgen
