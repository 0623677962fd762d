refbuf testbench: delay, output edges and power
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
.include ../circuits/wireload.sp
.include ../circuits/junction.sp
.include ../circuits/ldo.sp

.include ../circuits/refbuf.sp
.include ../circuits/injgen.sp
.include ../circuits/bbpd.sp

* SUPPLIES
Vdd_refbuf vdd_refbuf 0 {vdd}
Vdd vdd 0 {vdd}
Xldo 0 vdd_ring ldo_vref vdd_ring vdd 0 ldo
Ehalf half 0 vdd_ring 0 0.5

* SOURCE
Vref ref_src 0 pulse(0 {vdd} 500p 40p 40p 1210p 2500p)
Rref ref_src ref_in 500

* BLOCK AND ITS LOADS
Xrefbuf ref_in ref_clk vdd_refbuf 0 refbuf
Cw_ref_clk ref_clk 0 {cwire}
Xinjgen ref_clk vdd inj_pulse vdd_ring 0 injgen
Nn_ring_inj half inj_pulse half 0 nmos_slvt l=20n nfin=8 asej={8*jct_area_fin} adej={8*jct_area_fin} psej={8*jct_perim_fin} pdej={8*jct_perim_fin}
Xbbpd ref_clk 0 early 0 vdd vdd_ring vdd 0 bbpd

.option method=trap rshunt=1e9
.tran 1p 8n

.meas tran delay_rise trig v(ref_in) val='vdd/2' rise=2 targ v(ref_clk) val='vdd/2' rise=2
.meas tran delay_fall trig v(ref_in) val='vdd/2' fall=2 targ v(ref_clk) val='vdd/2' fall=2
.meas tran edge_rise_2080 trig v(ref_clk) val='0.2*vdd' rise=2 targ v(ref_clk) val='0.8*vdd' rise=2
.meas tran edge_fall_2080 trig v(ref_clk) val='0.8*vdd' fall=2 targ v(ref_clk) val='0.2*vdd' fall=2
.meas tran edge_rise_1090 trig v(ref_clk) val='0.1*vdd' rise=2 targ v(ref_clk) val='0.9*vdd' rise=2
.meas tran i_refbuf avg i(Vdd_refbuf) from=3n to=8n
.meas tran refbuf_power param='-i_refbuf*vdd'
.end
