injgen testbench: pulse width, centre delay, gating and power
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

* SUPPLIES
Vdd vdd 0 {vdd}
Xldo 0 vdd_ring ldo_vref vdd_ring vdd 0 ldo
Vdd_injgen vdd_injgen vdd_ring 0 $ injgen's current alone
Ehalf half 0 vdd_ring 0 0.5

* REFERENCE
Vref ref_src 0 pulse(0 {vdd} 200p 40p 40p 1210p 2500p)
Rref ref_src ref_in 500
Xrefbuf ref_in ref_clk vdd 0 refbuf
Cw_ref_clk ref_clk 0 {cwire}

* Injection stays off for the first reference cycle.
Ven en_src 0 pwl(0 0 2000p 0 2020p {vdd})
Ren en_src inj_en 1k

* BLOCK AND THE RING INJECTION GATE
Xinjgen ref_clk inj_en inj_pulse vdd_injgen 0 injgen
Nn_ring_inj half inj_pulse half 0 nmos_slvt l=20n nfin=8 asej={8*jct_area_fin} adej={8*jct_area_fin} psej={8*jct_perim_fin} pdej={8*jct_perim_fin}
Cw_inj_pulse inj_pulse 0 0.3f

.option method=trap rshunt=1e9
.tran 1p 7.7n

.meas tran peak_disabled max v(inj_pulse) from=0 to=2000p
.meas tran t_ref when v(ref_clk)='vdd/2' rise=2
.meas tran t_rise when v(inj_pulse)=v(half) rise=1
.meas tran t_fall when v(inj_pulse)=v(half) fall=1
.meas tran width param='t_fall-t_rise'
.meas tran centre_delay param='(t_rise+t_fall)/2-t_ref'
.meas tran peak max v(inj_pulse) from=2500p to=3500p
.meas tran i_injgen avg i(Vdd_injgen) from=2700p to=7700p
.meas tran ring_supply avg v(vdd_ring) from=2700p to=7700p
.meas tran injgen_power param='-i_injgen*ring_supply'
.end
