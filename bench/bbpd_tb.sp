bbpd testbench: offset sweep and replica path against the real path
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

.include ../circuits/refbuf.sp
.include ../circuits/injgen.sp
.include ../circuits/retime.sp
.include ../circuits/bbpd.sp
.include ../circuits/ring.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_bbpd vdd_bbpd 0 {vdd}
Vn_sel0 n_sel0 0 0 $ ratio select at N = 8, as the clock at 3.2 GHz
Vn_sel1 n_sel1 0 {vdd}
Vhalf half 0 {vdd/2}
Xldo 0 vdd_ring ldo_vref vdd_ring vdd 0 ldo
Vdd_rep vdd_rep vdd_ring 0 $ the replicas' current alone
Ering_half ring_half 0 vdd_ring 0 0.5

* REFERENCE
* The reference period is 1 ps longer than eight ring periods, so the
* detector input skew falls by 1 ps every cycle, from about +6 to -37 ps.
Vref ref_src 0 pulse(0 {vdd} 750p 40p 40p 1210.5p 2501p)
Rref ref_src ref_in 500
Xrefbuf ref_in ref_clk vdd 0 refbuf
Cw_ref_clk ref_clk 0 {cwire}

* REAL PATH
Ven inj_en 0 {vdd}
Xinjgen ref_clk inj_en inj_pulse vdd_ring 0 injgen
Nn_ring_inj ring_half inj_pulse ring_half 0 nmos_slvt l=20n nfin=8 asej={8*jct_area_fin} adej={8*jct_area_fin} psej={8*jct_perim_fin} pdej={8*jct_perim_fin}
Cw_inj_pulse inj_pulse 0 0.3f

* Stand-in for ring node neg0 (56 ps edges as at 3.2 GHz), the ring's own tap buffer and the divider clock input.
* The epsilon printed here rests on this stand-in edge. The detector bench (python3 -m pavett.detector)
* measures it with the ring itself at lock.
Vnode node_src 0 pulse({ring_supply} 0 500p 56p 56p 100.25p 312.5p)
Rnode node_src node 1k
Xtap node ph0 vdd_ring 0 ring_tap
Np_div div_load ph0 vdd vdd pmos_rvt l=20n nfin=4 asej={4*jct_area_fin} adej={4*jct_area_fin} psej={4*jct_perim_fin} pdej={4*jct_perim_fin}
Nn_div div_load ph0 0 0 nmos_rvt l=20n nfin=4 asej={4*jct_area_fin} adej={4*jct_area_fin} psej={4*jct_perim_fin} pdej={4*jct_perim_fin}
Cw_ph0 ph0 0 {cwire}
Cw_div_load div_load 0 {cwire}

* Divider output, one ring period wide, 80 ps after a ph0 edge.
Vdiv div_src 0 pulse(0 {vdd} 600p 20p 20p 292.5p 2500p)
Rdiv div_src div_raw 1k
Xretime div_raw ph0 div_clk vdd 0 retime
Cw_div_raw div_raw 0 {cwire}
Cw_div_clk div_clk 0 {cwire}

* DETECTOR
Xbbpd ref_clk div_clk early n_sel0 n_sel1 vdd_rep vdd_bbpd 0 bbpd
Cw_early early 0 {cwire}

.option method=trap rshunt=1e9
.tran 1p 111n

.control
set noaskquit
run
let vh = v(half)[0]
let vh_ring = v(ring_half)[0]
let cycles = 44
let k = 1
let flip = 0
let last_early = -1
let worst_glitch = 0
let skew_hist = vector(cycles)
let early_hist = vector(cycles)
while k <= cycles
  meas tran t_ref when v(ref_clk)=$&vh rise=$&k
  let t_window = t_ref - 200p
  meas tran t_rep when v(xbbpd.rep_edge)=$&vh rise=1 from=$&t_ref
  meas tran t_div when v(div_clk)=$&vh rise=1 from=$&t_window
  let skew = t_div - t_rep
  let later = t_div
  if t_rep > t_div
    let later = t_rep
  end
  let t_from = later + 200p
  let t_to = t_ref + 1.4n
  let t_sample = t_ref + 1.25n
  meas tran e_min min v(early) from=$&t_from to=$&t_to
  meas tran e_max max v(early) from=$&t_from to=$&t_to
  meas tran e_at find v(early) at=$&t_sample
  let bit = 0
  if e_at > vh
    let bit = 1
  end
  if bit = 1
    let swing = vh*2 - e_min
  else
    let swing = e_max
  end
  if k > 2
    if swing > worst_glitch
      let worst_glitch = swing
    end
  end
  let skew_hist[k-1] = skew
  let early_hist[k-1] = bit
  let k = k + 1
end
* figures
let k = 3
let offset = 1
let flips = 0
while k < cycles
  if early_hist[k] <> early_hist[k-1]
    let offset = (skew_hist[k] + skew_hist[k-1])/2
    let flips = flips + 1
  end
  let k = k + 1
end
meas tran t_ref5 when v(ref_clk)=$&vh rise=5
meas tran t_rep5 when v(xbbpd.rep_edge)=$&vh rise=5
meas tran t_refin5 when v(xbbpd.ref_b)=$&vh fall=5
meas tran t_pr when v(inj_pulse)=$&vh_ring rise=5
meas tran t_pf when v(inj_pulse)=$&vh_ring fall=5
meas tran t_div5 when v(div_clk)=$&vh rise=5
let t_back = t_div5 - 200p
meas tran t_ph0 when v(ph0)=$&vh_ring rise=last from=$&t_back to=$&t_div5
meas tran t_node when v(node)=$&vh_ring fall=last from=$&t_back to=$&t_div5
meas tran p_bbpd avg i(Vdd_bbpd) from=5n to=105n
meas tran p_rep avg i(Vdd_rep) from=5n to=105n
let replica_delay = t_rep5 - t_ref5
let replica_to_latch = t_refin5 - t_ref5
let centre_delay = (t_pr + t_pf)/2 - t_ref5
let tap_delay = t_ph0 - t_node
let clock_to_q = t_div5 - t_ph0
let real_delay = centre_delay + tap_delay + clock_to_q
let epsilon = real_delay - replica_delay
let bbpd_power = -p_bbpd*vh*2 - p_rep*vh_ring*2
let k = 0
while k < cycles
  let skew_ps = skew_hist[k]*1e12
  let bit = early_hist[k]
  echo "cycle $&k skew_ps $&skew_ps early $&bit"
  let k = k + 1
end
echo "offset = $&offset"
echo "flip_count = $&flips"
echo "early_glitch = $&worst_glitch"
echo "replica_delay = $&replica_delay"
echo "replica_to_latch = $&replica_to_latch"
echo "centre_delay = $&centre_delay"
echo "tap_delay = $&tap_delay"
echo "clock_to_q = $&clock_to_q"
echo "real_delay = $&real_delay"
echo "epsilon = $&epsilon"
echo "bbpd_power = $&bbpd_power"
.endc
.end
