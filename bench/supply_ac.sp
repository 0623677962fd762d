Pavett regulator loop gain and supply rejection with the ring's fitted load

* CORNER
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 res_scale=1.0 cap_scale=1.0
.include ../circuits/wireload.sp
.include ../circuits/junction.sp
.include ../circuits/ldo.sp

* RING LOAD
* The ring's average current, incremental conductance and switched capacitance at ring_voltage,
* from the ring load runs.
.param ring_current=0.948m ring_conductance=5.96m ring_capacitance=0.49p ring_voltage=0.6

* LOAD
* The current source takes the conductance's share at ring_voltage, so the two together draw
* ring_current there.
.subckt ring_load out vss
Iload out vss {ring_current-ring_conductance*ring_voltage}
Rload out vss {1/ring_conductance}
Cload out vss {ring_capacitance}
.ends

* LOOP GAIN
* The loop is opened at the amplifier's gate input: out reaches sense at DC through the
* inductor and the test signal reaches it through the capacitor above a few Hz.
Vvdd_loop vdd_loop 0 {vdd}
Xloop fast_low sense_loop vref_loop out_loop vdd_loop 0 ldo
Lbreak out_loop sense_loop 1e6
Cbreak test sense_loop 1
Vtest test 0 dc 0 ac 1
Xload_loop out_loop 0 ring_load

* REJECTION WITH THE REFERENCE HELD
* The reference filter holds vref through a supply step, so the capacitor holds it here.
Vvdd_held vdd_held 0 dc {vdd} ac 1
Xheld fast_low out_held vref_held out_held vdd_held 0 ldo
Chold vref_held 0 1
Vsense_held out_held load_held 0
Xload_held load_held 0 ring_load

* REJECTION WITH THE FILTERED REFERENCE
Vvdd_free vdd_free 0 dc {vdd} ac 1
Xfree fast_low out_free vref_free out_free vdd_free 0 ldo
Xload_free out_free 0 ring_load

Vfast fast_low 0 0

.control
pre_osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
pre_set num_threads=1
op
let supply = v(vdd_held)
let out = v(out_held)
let vref = v(vref_held)
let supply_current = -i(vvdd_held)
let load_current = i(vsense_held)
echo supply_op supply $&supply
echo supply_op out $&out
echo supply_op vref $&vref
echo supply_op supply_current $&supply_current
echo supply_op load_current $&load_current
ac dec 40 10 10g
let loop_re = real(-v(out_loop)/v(sense_loop))
let loop_im = imag(-v(out_loop)/v(sense_loop))
let held_re = real(v(out_held)/v(vdd_held))
let held_im = imag(v(out_held)/v(vdd_held))
let free_re = real(v(out_free)/v(vdd_free))
let free_im = imag(v(out_free)/v(vdd_free))
let filter_re = real(v(vref_free)/v(vdd_free))
let filter_im = imag(v(vref_free)/v(vdd_free))
let hertz = real(frequency)
set wr_singlescale
set wr_vecnames
wrdata supply_ac.txt hertz loop_re loop_im held_re held_im free_re free_im filter_re filter_im
echo supply_ac_end
.endc

.end
