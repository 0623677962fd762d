Pavett regulator reference charged through the filter bypass

* CORNER
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 res_scale=1.0 cap_scale=1.0
.include ../circuits/wireload.sp
.include ../circuits/junction.sp
.include ../circuits/ldo.sp

* RUN
* ref_fast is held high for the sequencer's 64 reference cycles.
.param hold=160n load_current=1m

Vvdd vdd 0 {vdd}
Vfast ref_fast 0 0.7
Xldo ref_fast out vref out vdd 0 ldo
Iload out 0 {load_current}

* The reference starts discharged, as at the supply's arrival.
.ic v(vref)=0

.option method=trap
.csparam hold_time={hold}

.control
pre_osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
pre_set num_threads=1
tran 0.1n $&hold_time
let pavett_tend = vecmax(time)
echo pavett_tend = $&pavett_tend
meas tran vref_end find v(vref) at=$&hold_time
meas tran tap_end find v(xldo.tap) at=$&hold_time
let residual = abs(vref_end - tap_end)
echo supply_reference residual $&residual
echo supply_reference vref $&vref_end
echo supply_reference_end
.endc

.end
