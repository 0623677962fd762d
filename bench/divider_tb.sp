Divider testbench: ratio, first edge, clk to div_raw, ring-cycle count and power
* tt
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7
.param res_scale=1.0
.param cap_scale=1.0
.param ring_supply={0.857*vdd} $ the regulator's set point, on which ph0 swings
.include ../circuits/wireload.sp
.include ../circuits/junction.sp
.include ../circuits/divider.sp

* STIMULUS
* Edges of div_rst and cnt_en sit three quarters into a clk period, away from
* both clk edges, so the expected count is exact.
.param tclk=277.8p
.param ndiv=8
.param nrst=7
.param enon=1000
.param enoff=1001
.param tfirst=100p
.param sel1={floor((ndiv-6)/2)}
.param sel0={ndiv-6-2*sel1}
.param trst={tfirst+(nrst+0.75)*tclk}
.param ton={tfirst+(enon+0.75)*tclk}
.param toff={tfirst+(enoff+0.75)*tclk}

Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {ring_supply} {tfirst-7.5p} 15p 15p {tclk/2-15p} {tclk})
Rclk clk_src clk 200
Vsel0 sel0_src 0 {vdd*sel0}
Rsel0 sel0_src n_sel0 1k
Vsel1 sel1_src 0 {vdd*sel1}
Rsel1 sel1_src n_sel1 1k
Vrst rst_src 0 pwl(0 {vdd} {trst-10p} {vdd} {trst+10p} 0)
Rrst rst_src div_rst 1k
Ven en_src 0 pwl(0 0 {ton-10p} 0 {ton+10p} {vdd} {toff-10p} {vdd} {toff+10p} 0)
Ren en_src cnt_en 1k

* DEVICE UNDER TEST
Xdiv clk n_sel0 n_sel1 div_rst cnt_en div_raw cnt_ring cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 vdd 0 divider

* RETIME INPUT LOAD
Nnload div_load div_raw 0 0 nmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}
Npload div_load div_raw vdd vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}

.option method=trap
.csparam clk_half={ring_supply/2}

.control
pre_osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
set noaskquit

* Every run starts with uic under div_rst. The dynamic nodes have no unique
* operating point and the DC solution does not converge.

* DIVIDE RATIO AT 3.6 GHZ
let period = 277.8e-12
alterparam tclk = 277.8p
alterparam enon = 1000
alterparam enoff = 1001
foreach n 6 7 8 9
  alterparam ndiv = $n
  reset
  let tstop = 100e-12 + (7 + 2 * $n + 3) * period
  tran 1p $&tstop 0 1p uic
  let half = v(vdd)[0] / 2
  meas tran trst when v(div_rst)=$&half fall=1
  meas tran tck when v(clk)=$&clk_half rise=1
  meas tran t1 when v(div_raw)=$&half rise=1 td=$&trst
  meas tran t2 when v(div_raw)=$&half rise=2 td=$&trst
  meas tran t3 when v(div_raw)=$&half rise=3 td=$&trst
  let ratio_a = (t2 - t1) / period
  let ratio_b = (t3 - t2) / period
  let edges = floor((t1 - tck) / period) - floor((trst - tck) / period)
  let delay = t1 - tck - floor((t1 - tck) / period) * period
  echo ratio_first_n$n = $&ratio_a
  echo ratio_second_n$n = $&ratio_b
  echo first_edge_cycles_n$n = $&edges
  let delay_ps = delay * 1e12
  echo clk_to_div_raw_ps_n$n = $&delay_ps
end

* POWER AT 3.2 GHZ, N = 8, COUNT IDLE
let period = 312.5e-12
alterparam tclk = 312.5p
alterparam ndiv = 8
reset
let tstop = 100e-12 + 27 * period
tran 1p $&tstop 0 1p uic
let period = 312.5e-12
let tstop = 100e-12 + 27 * period
let tbegin = 100e-12 + 11 * period
meas tran idd avg i(vdd) from=$&tbegin to=$&tstop
let power_uw = -idd * v(vdd)[0] * 1e6
echo power_uw_n8_mhz3200 = $&power_uw

* RING-CYCLE COUNT AT 5.6 AND 1.3 GHZ
foreach f 5600 1300
  let period = 1e-6 / $f
  alterparam tclk = $&period
  let pulses = 25 + 96 * ($f gt 2000)
  let stop_cycle = 9 + pulses
  alterparam enon = 9
  alterparam enoff = $&stop_cycle
  reset
  let tlate = 100e-12 + (stop_cycle + 6) * period
  tran 1p $&tlate 0 1p uic
  let period = 1e-6 / $f
  let pulses = 25 + 96 * ($f gt 2000)
  let tread = 100e-12 + (9 + pulses + 2) * period
  let tlate = 100e-12 + (9 + pulses + 6) * period
  let half = v(vdd)[0] / 2
  let count = 0
  let margin = 1
  foreach b 0 1 2 3 4 5 6 7 8
    meas tran v_early find v(cnt$b) at=$&tread
    meas tran v_late find v(cnt$b) at=$&tlate
    let count = count + (v_early gt half) * 2^$b
    let level = abs(v_late - half) / half
    let margin = margin - (margin - level) * (level lt margin)
  end
  meas tran v_early find v(cnt_ring) at=$&tread
  meas tran v_late find v(cnt_ring) at=$&tlate
  let cycles = 2 * count + (v_early gt half)
  let level = abs(v_late - half) / half
  let margin = margin - (margin - level) * (level lt margin)
  let expect = floor(pulses / 2)
  echo pair_count_mhz$f = $&count
  echo pair_count_expected_mhz$f = $&expect
  echo ring_count_mhz$f = $&cycles
  echo ring_count_expected_mhz$f = $&pulses
  echo level_margin_mhz$f = $&margin
end
quit
.endc

.end
