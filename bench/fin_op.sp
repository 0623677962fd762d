Pavett fin operating points for the ring's regulator

* CORNER
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.temp 125
.param vdd=0.665

* BIAS
* Currents per fin. The pass device carries 1.5 to 3 mA, one side of the input pair 0.2 mA.
.param pass_fin1=0.5u pass_fin2=1u pass_fin3=2u pass_fin4=4u
.param pair_fin1=1u pair_fin2=2u pair_fin3=5u
.param load_fin1=2u load_fin2=5u load_fin3=10u
.param pair_vds=0.15

.option rshunt=1e12

Vvdd vdd 0 {vdd}
Vring vring 0 {0.857*vdd}
Vpair pair_drain 0 {pair_vds}

* Holds the gate where the current through the sense source meets itarget. sign is 1 for a
* pmos and -1 for an nmos, so that the gate always moves to lower the error.
.subckt servo gate sense_p sense_n itarget=1u sign=1
Vsense sense_p sense_n 0
Bset 0 gate I={sign*(i(Vsense)-itarget)}
Rset gate 0 1g
.ends

* PASS DEVICE CANDIDATES
* Source at vdd and drain at vdd_ring, one fin at each current.
Npass_slvt20_1 d_pass_slvt20_1 g_pass_slvt20_1 vdd vdd pmos_slvt l=20n nfin=1
Xpass_slvt20_1 g_pass_slvt20_1 d_pass_slvt20_1 vring servo itarget={pass_fin1} sign=1
Npass_slvt20_2 d_pass_slvt20_2 g_pass_slvt20_2 vdd vdd pmos_slvt l=20n nfin=1
Xpass_slvt20_2 g_pass_slvt20_2 d_pass_slvt20_2 vring servo itarget={pass_fin2} sign=1
Npass_slvt20_3 d_pass_slvt20_3 g_pass_slvt20_3 vdd vdd pmos_slvt l=20n nfin=1
Xpass_slvt20_3 g_pass_slvt20_3 d_pass_slvt20_3 vring servo itarget={pass_fin3} sign=1
Npass_slvt20_4 d_pass_slvt20_4 g_pass_slvt20_4 vdd vdd pmos_slvt l=20n nfin=1
Xpass_slvt20_4 g_pass_slvt20_4 d_pass_slvt20_4 vring servo itarget={pass_fin4} sign=1
Npass_lvt20_1 d_pass_lvt20_1 g_pass_lvt20_1 vdd vdd pmos_lvt l=20n nfin=1
Xpass_lvt20_1 g_pass_lvt20_1 d_pass_lvt20_1 vring servo itarget={pass_fin1} sign=1
Npass_lvt20_2 d_pass_lvt20_2 g_pass_lvt20_2 vdd vdd pmos_lvt l=20n nfin=1
Xpass_lvt20_2 g_pass_lvt20_2 d_pass_lvt20_2 vring servo itarget={pass_fin2} sign=1
Npass_lvt20_3 d_pass_lvt20_3 g_pass_lvt20_3 vdd vdd pmos_lvt l=20n nfin=1
Xpass_lvt20_3 g_pass_lvt20_3 d_pass_lvt20_3 vring servo itarget={pass_fin3} sign=1
Npass_lvt20_4 d_pass_lvt20_4 g_pass_lvt20_4 vdd vdd pmos_lvt l=20n nfin=1
Xpass_lvt20_4 g_pass_lvt20_4 d_pass_lvt20_4 vring servo itarget={pass_fin4} sign=1
Npass_rvt20_1 d_pass_rvt20_1 g_pass_rvt20_1 vdd vdd pmos_rvt l=20n nfin=1
Xpass_rvt20_1 g_pass_rvt20_1 d_pass_rvt20_1 vring servo itarget={pass_fin1} sign=1
Npass_rvt20_2 d_pass_rvt20_2 g_pass_rvt20_2 vdd vdd pmos_rvt l=20n nfin=1
Xpass_rvt20_2 g_pass_rvt20_2 d_pass_rvt20_2 vring servo itarget={pass_fin2} sign=1
Npass_rvt20_3 d_pass_rvt20_3 g_pass_rvt20_3 vdd vdd pmos_rvt l=20n nfin=1
Xpass_rvt20_3 g_pass_rvt20_3 d_pass_rvt20_3 vring servo itarget={pass_fin3} sign=1
Npass_rvt20_4 d_pass_rvt20_4 g_pass_rvt20_4 vdd vdd pmos_rvt l=20n nfin=1
Xpass_rvt20_4 g_pass_rvt20_4 d_pass_rvt20_4 vring servo itarget={pass_fin4} sign=1
Npass_slvt40_1 d_pass_slvt40_1 g_pass_slvt40_1 vdd vdd pmos_slvt l=40n nfin=1
Xpass_slvt40_1 g_pass_slvt40_1 d_pass_slvt40_1 vring servo itarget={pass_fin1} sign=1
Npass_slvt40_2 d_pass_slvt40_2 g_pass_slvt40_2 vdd vdd pmos_slvt l=40n nfin=1
Xpass_slvt40_2 g_pass_slvt40_2 d_pass_slvt40_2 vring servo itarget={pass_fin2} sign=1
Npass_slvt40_3 d_pass_slvt40_3 g_pass_slvt40_3 vdd vdd pmos_slvt l=40n nfin=1
Xpass_slvt40_3 g_pass_slvt40_3 d_pass_slvt40_3 vring servo itarget={pass_fin3} sign=1
Npass_slvt40_4 d_pass_slvt40_4 g_pass_slvt40_4 vdd vdd pmos_slvt l=40n nfin=1
Xpass_slvt40_4 g_pass_slvt40_4 d_pass_slvt40_4 vring servo itarget={pass_fin4} sign=1
Npass_lvt40_1 d_pass_lvt40_1 g_pass_lvt40_1 vdd vdd pmos_lvt l=40n nfin=1
Xpass_lvt40_1 g_pass_lvt40_1 d_pass_lvt40_1 vring servo itarget={pass_fin1} sign=1
Npass_lvt40_2 d_pass_lvt40_2 g_pass_lvt40_2 vdd vdd pmos_lvt l=40n nfin=1
Xpass_lvt40_2 g_pass_lvt40_2 d_pass_lvt40_2 vring servo itarget={pass_fin2} sign=1
Npass_lvt40_3 d_pass_lvt40_3 g_pass_lvt40_3 vdd vdd pmos_lvt l=40n nfin=1
Xpass_lvt40_3 g_pass_lvt40_3 d_pass_lvt40_3 vring servo itarget={pass_fin3} sign=1
Npass_lvt40_4 d_pass_lvt40_4 g_pass_lvt40_4 vdd vdd pmos_lvt l=40n nfin=1
Xpass_lvt40_4 g_pass_lvt40_4 d_pass_lvt40_4 vring servo itarget={pass_fin4} sign=1

* INPUT PAIR CANDIDATES
* Source at ground and drain at pair_vds, one fin.
Npair_slvt20_1 d_pair_slvt20_1 g_pair_slvt20_1 0 0 nmos_slvt l=20n nfin=1
Xpair_slvt20_1 g_pair_slvt20_1 pair_drain d_pair_slvt20_1 servo itarget={pair_fin1} sign=-1
Npair_slvt20_2 d_pair_slvt20_2 g_pair_slvt20_2 0 0 nmos_slvt l=20n nfin=1
Xpair_slvt20_2 g_pair_slvt20_2 pair_drain d_pair_slvt20_2 servo itarget={pair_fin2} sign=-1
Npair_slvt20_3 d_pair_slvt20_3 g_pair_slvt20_3 0 0 nmos_slvt l=20n nfin=1
Xpair_slvt20_3 g_pair_slvt20_3 pair_drain d_pair_slvt20_3 servo itarget={pair_fin3} sign=-1
Npair_lvt20_1 d_pair_lvt20_1 g_pair_lvt20_1 0 0 nmos_lvt l=20n nfin=1
Xpair_lvt20_1 g_pair_lvt20_1 pair_drain d_pair_lvt20_1 servo itarget={pair_fin1} sign=-1
Npair_lvt20_2 d_pair_lvt20_2 g_pair_lvt20_2 0 0 nmos_lvt l=20n nfin=1
Xpair_lvt20_2 g_pair_lvt20_2 pair_drain d_pair_lvt20_2 servo itarget={pair_fin2} sign=-1
Npair_lvt20_3 d_pair_lvt20_3 g_pair_lvt20_3 0 0 nmos_lvt l=20n nfin=1
Xpair_lvt20_3 g_pair_lvt20_3 pair_drain d_pair_lvt20_3 servo itarget={pair_fin3} sign=-1
Npair_rvt20_1 d_pair_rvt20_1 g_pair_rvt20_1 0 0 nmos_rvt l=20n nfin=1
Xpair_rvt20_1 g_pair_rvt20_1 pair_drain d_pair_rvt20_1 servo itarget={pair_fin1} sign=-1
Npair_rvt20_2 d_pair_rvt20_2 g_pair_rvt20_2 0 0 nmos_rvt l=20n nfin=1
Xpair_rvt20_2 g_pair_rvt20_2 pair_drain d_pair_rvt20_2 servo itarget={pair_fin2} sign=-1
Npair_rvt20_3 d_pair_rvt20_3 g_pair_rvt20_3 0 0 nmos_rvt l=20n nfin=1
Xpair_rvt20_3 g_pair_rvt20_3 pair_drain d_pair_rvt20_3 servo itarget={pair_fin3} sign=-1
Npair_lvt40_1 d_pair_lvt40_1 g_pair_lvt40_1 0 0 nmos_lvt l=40n nfin=1
Xpair_lvt40_1 g_pair_lvt40_1 pair_drain d_pair_lvt40_1 servo itarget={pair_fin1} sign=-1
Npair_lvt40_2 d_pair_lvt40_2 g_pair_lvt40_2 0 0 nmos_lvt l=40n nfin=1
Xpair_lvt40_2 g_pair_lvt40_2 pair_drain d_pair_lvt40_2 servo itarget={pair_fin2} sign=-1
Npair_lvt40_3 d_pair_lvt40_3 g_pair_lvt40_3 0 0 nmos_lvt l=40n nfin=1
Xpair_lvt40_3 g_pair_lvt40_3 pair_drain d_pair_lvt40_3 servo itarget={pair_fin3} sign=-1
Npair_rvt40_1 d_pair_rvt40_1 g_pair_rvt40_1 0 0 nmos_rvt l=40n nfin=1
Xpair_rvt40_1 g_pair_rvt40_1 pair_drain d_pair_rvt40_1 servo itarget={pair_fin1} sign=-1
Npair_rvt40_2 d_pair_rvt40_2 g_pair_rvt40_2 0 0 nmos_rvt l=40n nfin=1
Xpair_rvt40_2 g_pair_rvt40_2 pair_drain d_pair_rvt40_2 servo itarget={pair_fin2} sign=-1
Npair_rvt40_3 d_pair_rvt40_3 g_pair_rvt40_3 0 0 nmos_rvt l=40n nfin=1
Xpair_rvt40_3 g_pair_rvt40_3 pair_drain d_pair_rvt40_3 servo itarget={pair_fin3} sign=-1

* LOAD CANDIDATES
* Diode-connected from vdd like the mirror's input side, one fin.
Nload_slvt40_1 g_load_slvt40_1 g_load_slvt40_1 vdd vdd pmos_slvt l=40n nfin=1
Iload_slvt40_1 g_load_slvt40_1 0 {load_fin1}
Nload_slvt40_2 g_load_slvt40_2 g_load_slvt40_2 vdd vdd pmos_slvt l=40n nfin=1
Iload_slvt40_2 g_load_slvt40_2 0 {load_fin2}
Nload_slvt40_3 g_load_slvt40_3 g_load_slvt40_3 vdd vdd pmos_slvt l=40n nfin=1
Iload_slvt40_3 g_load_slvt40_3 0 {load_fin3}
Nload_lvt40_1 g_load_lvt40_1 g_load_lvt40_1 vdd vdd pmos_lvt l=40n nfin=1
Iload_lvt40_1 g_load_lvt40_1 0 {load_fin1}
Nload_lvt40_2 g_load_lvt40_2 g_load_lvt40_2 vdd vdd pmos_lvt l=40n nfin=1
Iload_lvt40_2 g_load_lvt40_2 0 {load_fin2}
Nload_lvt40_3 g_load_lvt40_3 g_load_lvt40_3 vdd vdd pmos_lvt l=40n nfin=1
Iload_lvt40_3 g_load_lvt40_3 0 {load_fin3}
Nload_slvt80_1 g_load_slvt80_1 g_load_slvt80_1 vdd vdd pmos_slvt l=80n nfin=1
Iload_slvt80_1 g_load_slvt80_1 0 {load_fin1}
Nload_slvt80_2 g_load_slvt80_2 g_load_slvt80_2 vdd vdd pmos_slvt l=80n nfin=1
Iload_slvt80_2 g_load_slvt80_2 0 {load_fin2}
Nload_slvt80_3 g_load_slvt80_3 g_load_slvt80_3 vdd vdd pmos_slvt l=80n nfin=1
Iload_slvt80_3 g_load_slvt80_3 0 {load_fin3}
Nload_lvt80_1 g_load_lvt80_1 g_load_lvt80_1 vdd vdd pmos_lvt l=80n nfin=1
Iload_lvt80_1 g_load_lvt80_1 0 {load_fin1}
Nload_lvt80_2 g_load_lvt80_2 g_load_lvt80_2 vdd vdd pmos_lvt l=80n nfin=1
Iload_lvt80_2 g_load_lvt80_2 0 {load_fin2}
Nload_lvt80_3 g_load_lvt80_3 g_load_lvt80_3 vdd vdd pmos_lvt l=80n nfin=1
Iload_lvt80_3 g_load_lvt80_3 0 {load_fin3}

.csparam supply={vdd}

.control
pre_osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
pre_set num_threads=1
op
echo fin_op device vdd vg ids gm gds cgg
foreach device pass_slvt20_1 pass_slvt20_2 pass_slvt20_3 pass_slvt20_4 pass_lvt20_1 pass_lvt20_2 pass_lvt20_3 pass_lvt20_4
  let vg = v(g_{$device})
  let ids = @n{$device}[ids]
  let gm = @n{$device}[gm]
  let gds = @n{$device}[gds]
  let cgg = @n{$device}[cgg]
  echo fin_op $device $&supply $&vg $&ids $&gm $&gds $&cgg
end
foreach device pass_rvt20_1 pass_rvt20_2 pass_rvt20_3 pass_rvt20_4 pass_slvt40_1 pass_slvt40_2 pass_slvt40_3 pass_slvt40_4
  let vg = v(g_{$device})
  let ids = @n{$device}[ids]
  let gm = @n{$device}[gm]
  let gds = @n{$device}[gds]
  let cgg = @n{$device}[cgg]
  echo fin_op $device $&supply $&vg $&ids $&gm $&gds $&cgg
end
foreach device pass_lvt40_1 pass_lvt40_2 pass_lvt40_3 pass_lvt40_4 pair_slvt20_1 pair_slvt20_2 pair_slvt20_3 pair_lvt20_1
  let vg = v(g_{$device})
  let ids = @n{$device}[ids]
  let gm = @n{$device}[gm]
  let gds = @n{$device}[gds]
  let cgg = @n{$device}[cgg]
  echo fin_op $device $&supply $&vg $&ids $&gm $&gds $&cgg
end
foreach device pair_lvt20_2 pair_lvt20_3 pair_rvt20_1 pair_rvt20_2 pair_rvt20_3 pair_lvt40_1 pair_lvt40_2 pair_lvt40_3 pair_rvt40_1 pair_rvt40_2 pair_rvt40_3
  let vg = v(g_{$device})
  let ids = @n{$device}[ids]
  let gm = @n{$device}[gm]
  let gds = @n{$device}[gds]
  let cgg = @n{$device}[cgg]
  echo fin_op $device $&supply $&vg $&ids $&gm $&gds $&cgg
end
foreach device load_slvt40_1 load_slvt40_2 load_slvt40_3 load_lvt40_1 load_lvt40_2 load_lvt40_3 load_slvt80_1 load_slvt80_2
  let vg = v(g_{$device})
  let ids = @n{$device}[ids]
  let gm = @n{$device}[gm]
  let gds = @n{$device}[gds]
  let cgg = @n{$device}[cgg]
  echo fin_op $device $&supply $&vg $&ids $&gm $&gds $&cgg
end
foreach device load_slvt80_3 load_lvt80_1 load_lvt80_2 load_lvt80_3
  let vg = v(g_{$device})
  let ids = @n{$device}[ids]
  let gm = @n{$device}[gm]
  let gds = @n{$device}[gds]
  let cgg = @n{$device}[cgg]
  echo fin_op $device $&supply $&vg $&ids $&gm $&gds $&cgg
end
echo fin_op_end
.endc

.end
