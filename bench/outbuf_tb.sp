outbuf testbench: duty cycle, edges and power at 3.2 GHz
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
.param ring_supply={0.857*vdd} $ the regulator's set point, on which the ring's taps swing
.include ../circuits/wireload.sp
.include ../circuits/junction.sp

.include ../circuits/outbuf.sp

* SUPPLIES
Vdd_outbuf vdd_outbuf 0 {vdd}

* Ring phase stand-in, 50 % duty with 40 ps edges.
Vph ph_src 0 pulse(0 {ring_supply} 100p 40p 40p 116.25p 312.5p)
Rph ph_src ph 1k

* BLOCK AND LOAD
Xoutbuf ph clk_out vdd_outbuf 0 outbuf
Cload clk_out 0 20f

.option method=trap rshunt=1e9
.tran 1p 3.3n

.meas tran t_r1 when v(clk_out)='vdd/2' rise=3
.meas tran t_f1 when v(clk_out)='vdd/2' fall=4
.meas tran t_r2 when v(clk_out)='vdd/2' rise=4
.meas tran duty param='(t_f1-t_r1)/(t_r2-t_r1)'
.meas tran rise_2080 trig v(clk_out) val='0.2*vdd' rise=4 targ v(clk_out) val='0.8*vdd' rise=4
.meas tran fall_2080 trig v(clk_out) val='0.8*vdd' fall=4 targ v(clk_out) val='0.2*vdd' fall=4
.meas tran rise_1090 trig v(clk_out) val='0.1*vdd' rise=4 targ v(clk_out) val='0.9*vdd' rise=4
.meas tran fall_1090 trig v(clk_out) val='0.9*vdd' fall=4 targ v(clk_out) val='0.1*vdd' fall=4
.meas tran delay trig v(ph) val='ring_supply/2' rise=4 targ v(clk_out) val='vdd/2' fall=4
.meas tran i_outbuf avg i(Vdd_outbuf) from=0.9375n to=3.125n
.meas tran outbuf_power param='-i_outbuf*vdd'
.end
