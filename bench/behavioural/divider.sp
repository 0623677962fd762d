.subckt divider clk n_sel0 n_sel1 div_rst cnt_en div_raw cnt_ring cnt0 cnt1 cnt2 cnt3 cnt4
+ cnt5 cnt6 cnt7 cnt8 vdd vss
* Divides by 8 only, whatever n_sel holds, and gives no count.
aslice [clk] [clk_d] slicer
acount clk_d div_d by_eight
adrive [div_d] [div_raw] driver
Rleak div_raw vss 1meg
Rn0 n_sel0 vss 1meg
Rn1 n_sel1 vss 1meg
Rrst div_rst vss 1meg
Ren cnt_en vss 1meg
Rring cnt_ring vss 1meg
Rc0 cnt0 vss 1meg
Rc1 cnt1 vss 1meg
Rc2 cnt2 vss 1meg
Rc3 cnt3 vss 1meg
Rc4 cnt4 vss 1meg
Rc5 cnt5 vss 1meg
Rc6 cnt6 vss 1meg
Rc7 cnt7 vss 1meg
Rc8 cnt8 vss 1meg
.model slicer adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model by_eight d_fdiv div_factor=8 high_cycles=1 rise_delay=30e-12 fall_delay=30e-12
.model driver dac_bridge out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12
.ends divider
