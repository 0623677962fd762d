retime testbench: clock-to-Q and power at 3.2 GHz
.control
pre_osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
.endc
* tt
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7
.param res_scale=1.0
.param cap_scale=1.0
.param ring_supply={0.857*vdd} $ the regulator's set point, for the stand-in node only
.include ../circuits/wireload.sp
.include ../circuits/junction.sp
.include ../circuits/ldo.sp

.include ../circuits/retime.sp
.include ../circuits/ring.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_retime vdd_retime 0 {vdd}
Xldo 0 vdd_ring ldo_vref vdd_ring vdd 0 ldo
Ehalf half 0 vdd_ring 0 0.5

* CLOCK
* Stand-in for ring node neg0 (56 ps edges as at 3.2 GHz), the ring's own tap buffer and the divider clock input.
Vnode node_src 0 pulse({ring_supply} 0 500p 56p 56p 100.25p 312.5p)
Rnode node_src node 1k
Xtap node ph0 vdd_ring 0 ring_tap
Np_div div_load ph0 vdd vdd pmos_rvt l=20n nfin=4 asej={4*jct_area_fin} adej={4*jct_area_fin} psej={4*jct_perim_fin} pdej={4*jct_perim_fin}
Nn_div div_load ph0 0 0 nmos_rvt l=20n nfin=4 asej={4*jct_area_fin} adej={4*jct_area_fin} psej={4*jct_perim_fin} pdej={4*jct_perim_fin}
Cw_ph0 ph0 0 {cwire}
Cw_div_load div_load 0 {cwire}

* DATA
* Divider output for N = 8, one ring period wide, 80 ps after a ph0 edge.
Vdiv div_src 0 pulse(0 {vdd} 600p 20p 20p 292.5p 2500p)
Rdiv div_src div_raw 1k
Cw_div_raw div_raw 0 {cwire}

* BLOCK AND THE BBPD INPUT INVERTER
Xretime div_raw ph0 div_clk vdd_retime 0 retime
Cw_div_clk div_clk 0 {cwire}
Np_load div_b div_clk vdd vdd pmos_rvt l=20n nfin=12 asej={12*jct_area_fin} adej={12*jct_area_fin} psej={12*jct_perim_fin} pdej={12*jct_perim_fin}
Nn_load div_b div_clk 0 0 nmos_rvt l=20n nfin=12 asej={12*jct_area_fin} adej={12*jct_area_fin} psej={12*jct_perim_fin} pdej={12*jct_perim_fin}
Cw_div_b div_b 0 {cwire}

.option method=trap rshunt=1e9
.tran 1p 8.5n

.meas tran t_q_rise when v(div_clk)='vdd/2' rise=1 td=5.7n
.meas tran t_clk_rise when v(ph0)=v(half) rise=1 td=5.7n
.meas tran clock_to_q_rise param='t_q_rise-t_clk_rise'
.meas tran t_q_fall when v(div_clk)='vdd/2' fall=1 td=5.7n
.meas tran t_clk_next when v(ph0)=v(half) rise=2 td=5.7n
.meas tran clock_to_q_fall param='t_q_fall-t_clk_next'
.meas tran div_clk_high max v(div_clk) from=5n to=8.5n
.meas tran i_retime avg i(Vdd_retime) from=3n to=8n
.meas tran retime_power param='-i_retime*vdd'
.end
