Pavett regulator power-up with the ring's rated load

* CORNER
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 res_scale=1.0 cap_scale=1.0
.include ../circuits/wireload.sp
.include ../circuits/junction.sp
.include ../circuits/ldo.sp

* RUN
* vdd rises over ramp, and ref_fast follows it until the sequencer opens the bypass at hold.
* The ring stands in as a resistor and its switched capacitance, which draw nothing at 0 V.
.param ramp=10n hold=160n tstop=400n load_resistance=200 load_capacitance=1.5p

Vvdd vdd 0 pwl(0 0 {ramp} {vdd})
Vfast ref_fast 0 pwl(0 0 {ramp} {vdd} {hold} {vdd} {hold+0.1n} 0)
Xldo ref_fast out vref out vdd 0 ldo
Rload out 0 {load_resistance}
Cload out 0 {load_capacitance}

.option method=trap
.csparam stop_time={tstop}

.control
pre_osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
pre_set num_threads=1
tran 0.05n $&stop_time uic
let pavett_tend = vecmax(time)
echo pavett_tend = $&pavett_tend
let vdd_ring = v(out)
let reference = v(vref)
set wr_singlescale
set wr_vecnames
wrdata supply_startup.txt vdd_ring reference
echo supply_startup_end
.endc

.end
