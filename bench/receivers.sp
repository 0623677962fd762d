Pavett receivers on vdd clocked from vdd_ring

* CORNER
.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
.temp -40
.param vdd=0.735 vdd_ring=0.6288 res_scale=0.85 cap_scale=0.85
.include ../circuits/wireload.sp
.include ../circuits/junction.sp
.include ../circuits/ring.sp
.include ../circuits/divider.sp
.include ../circuits/retime.sp
.include ../circuits/outbuf.sp

* RUN
* The clock runs for reset_cycles under div_rst and run_cycles after it, then rests with every
* tap output high, so each receiver's input sits at its tap's supply for hold.
.param period=277.8p edge=60p start=100p reset_cycles=7 run_cycles=56 hold=2n
.param sel0=1 sel1=1
.param clock_end={start+(reset_cycles+run_cycles+0.85)*period}
.param release={start+(reset_cycles+0.75)*period}
.param tstop={clock_end+hold}

* SUPPLIES
* Every receiver has its own vdd source, so that its current can be read alone.
Vtap_ring tap_ring 0 {vdd_ring}
Vtap_full tap_full 0 {vdd}
Vdiv_ring vdd_div_ring 0 {vdd}
Vret_ring vdd_ret_ring 0 {vdd}
Vout_ring vdd_out_ring 0 {vdd}
Vdiv_full vdd_div_full 0 {vdd}
Vret_full vdd_ret_full 0 {vdd}
Vout_full vdd_out_full 0 {vdd}
Vload vdd_load 0 {vdd}

* CLOCK
* A ring node of each swing, with 3.6 GHz edges, stopped low so that the taps' outputs rest high.
Vunit unit 0 pulse(0 1 {start} {edge} {edge} {period/2-edge} {period})
Bnode_ring node_ring 0 v={vdd_ring}*v(unit)*(time < {clock_end} ? 1 : 0)
Bnode_full node_full 0 v={vdd}*v(unit)*(time < {clock_end} ? 1 : 0)

* CONTROL
Vrst rst_src 0 pwl(0 {vdd} {release-10p} {vdd} {release+10p} 0)
Rrst rst_src div_rst 1k
Vsel0 sel0_src 0 {vdd*sel0}
Rsel0 sel0_src n_sel0 1k
Vsel1 sel1_src 0 {vdd*sel1}
Rsel1 sel1_src n_sel1 1k
Ven en_src 0 {vdd}
Ren en_src cnt_en 1k

* TAPS ON VDD_RING
Xtap_div_ring node_ring ck_div_ring tap_ring 0 ring_tap
Xtap_ret_ring node_ring ck_ret_ring tap_ring 0 ring_tap
Xtap_out_ring node_ring ck_out_ring tap_ring 0 ring_tap

* RECEIVERS ON THE VDD_RING CLOCK
* As the top connects them: the divider's output into retime, outbuf into 20 fF.
Xdiv_ring ck_div_ring n_sel0 n_sel1 div_rst cnt_en raw_ring cnt_ring_ring
+ c0_ring c1_ring c2_ring c3_ring c4_ring c5_ring c6_ring c7_ring c8_ring vdd_div_ring 0 divider
Xret_ring raw_ring ck_ret_ring div_clk_ring vdd_ret_ring 0 retime
Xout_ring ck_out_ring clk_out_ring vdd_out_ring 0 outbuf
Cout_ring clk_out_ring 0 2e-14

* TAP LOADS ON VDD_RING
* In the top ph0 drives both the divider and retime, and ph2 carries outbuf and a dummy of the
* same weight. Each tap here gets the other load on vdd_load, which no figure reads.
Xret_load_ring 0 ck_div_ring ret_load_ring vdd_load 0 retime
Nn_div_load_ring div_load_ring ck_ret_ring 0 0 nmos_rvt l=20n nfin=4 asej={4*jct_area_fin} adej={4*jct_area_fin} psej={4*jct_perim_fin} pdej={4*jct_perim_fin}
Np_div_load_ring div_load_ring ck_ret_ring vdd_load vdd_load pmos_rvt l=20n nfin=4 asej={4*jct_area_fin} adej={4*jct_area_fin} psej={4*jct_perim_fin} pdej={4*jct_perim_fin}
Xdummy_ring ck_out_ring tap_ring 0 ring_output_load

* TAPS ON VDD
Xtap_div_full node_full ck_div_full tap_full 0 ring_tap
Xtap_ret_full node_full ck_ret_full tap_full 0 ring_tap
Xtap_out_full node_full ck_out_full tap_full 0 ring_tap

* RECEIVERS ON THE FULL-SWING CLOCK
Xdiv_full ck_div_full n_sel0 n_sel1 div_rst cnt_en raw_full cnt_ring_full
+ c0_full c1_full c2_full c3_full c4_full c5_full c6_full c7_full c8_full vdd_div_full 0 divider
Xret_full raw_full ck_ret_full div_clk_full vdd_ret_full 0 retime
Xout_full ck_out_full clk_out_full vdd_out_full 0 outbuf
Cout_full clk_out_full 0 2e-14

* TAP LOADS ON VDD
Xret_load_full 0 ck_div_full ret_load_full vdd_load 0 retime
Nn_div_load_full div_load_full ck_ret_full 0 0 nmos_rvt l=20n nfin=4 asej={4*jct_area_fin} adej={4*jct_area_fin} psej={4*jct_perim_fin} pdej={4*jct_perim_fin}
Np_div_load_full div_load_full ck_ret_full vdd_load vdd_load pmos_rvt l=20n nfin=4 asej={4*jct_area_fin} adej={4*jct_area_fin} psej={4*jct_perim_fin} pdej={4*jct_perim_fin}
Xdummy_full ck_out_full tap_full 0 ring_output_load

* WIRE LOAD
Cw_node_ring node_ring 0 {cwire}
Cw_node_full node_full 0 {cwire}
Cw_ck_div_ring ck_div_ring 0 {cwire}
Cw_ck_ret_ring ck_ret_ring 0 {cwire}
Cw_ck_out_ring ck_out_ring 0 {cwire}
Cw_ck_div_full ck_div_full 0 {cwire}
Cw_ck_ret_full ck_ret_full 0 {cwire}
Cw_ck_out_full ck_out_full 0 {cwire}
Cw_raw_ring raw_ring 0 {cwire}
Cw_raw_full raw_full 0 {cwire}
Cw_div_clk_ring div_clk_ring 0 {cwire}
Cw_div_clk_full div_clk_full 0 {cwire}
Cw_clk_out_ring clk_out_ring 0 {cwire}
Cw_clk_out_full clk_out_full 0 {cwire}

.option method=trap
.csparam stop_time={tstop}
.csparam supply={vdd}
.csparam ring_supply={vdd_ring}
.csparam clock_period={period}
.csparam first_edge={start}
.csparam reset_end={release}
.csparam clock_stop={clock_end}
.csparam ratio={6+sel0+2*sel1}

* The dynamic nodes of the divider have no unique operating point, so the run starts with uic
* under div_rst.
.control
pre_osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
pre_set num_threads=1
tran 1p $&stop_time 0 1p uic
let pavett_tend = vecmax(time)
echo pavett_tend = $&pavett_tend
echo receivers vdd $&supply
echo receivers vdd_ring $&ring_supply
echo receivers period $&clock_period
echo receivers first_edge $&first_edge
echo receivers reset_end $&reset_end
echo receivers clock_stop $&clock_stop
echo receivers ratio $&ratio
let i_div_ring = -i(vdiv_ring)
let i_ret_ring = -i(vret_ring)
let i_out_ring = -i(vout_ring)
let i_div_full = -i(vdiv_full)
let i_ret_full = -i(vret_full)
let i_out_full = -i(vout_full)
set wr_singlescale
set wr_vecnames
wrdata receivers.txt v(ck_div_ring) v(raw_ring) v(ck_ret_ring) v(div_clk_ring) v(ck_out_ring)
+ v(clk_out_ring) v(ck_div_full) v(raw_full) v(ck_ret_full) v(div_clk_full) v(ck_out_full)
+ v(clk_out_full) i_div_ring i_ret_ring i_out_ring i_div_full i_ret_full i_out_full
echo receivers_end
.endc

.end
