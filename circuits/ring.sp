.subckt ring band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47
+ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62
+ inj_pulse ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* CORE STAGES
* Stage 0 takes stage 3 crossed, so the differential loop inverts and the 8 nodes sit 45 degrees apart.
Xstage0 neg3 pos3 pos0 neg0 vdd vss ring_stage
Xstage1 pos0 neg0 pos1 neg1 vdd vss ring_stage
Xstage2 pos1 neg1 pos2 neg2 vdd vss ring_stage
Xstage3 pos2 neg2 pos3 neg3 vdd vss ring_stage

* INJECTION
Ninj pos0 inj_pulse neg0 vss nmos_slvt l=20n nfin=8 asej={8*jct_area_fin} adej={8*jct_area_fin} psej={8*jct_perim_fin} pdej={8*jct_perim_fin} $ 8 fins: beta 0.28 at tt, 0.31 at ss_hot and 0.37 at ff_cold (N = 8), under the plan's 0.4

* TAP BUFFERS
* ph0 feeds the divider and the retime flop, ph2 the output buffer, the rest carry dummies of the same load.
Xtap0 neg0 ph0 vdd vss ring_tap
Xtap1 pos1 ph1 vdd vss ring_tap
Xtap2 neg2 ph2 vdd vss ring_tap
Xtap3 pos3 ph3 vdd vss ring_tap
Xtap4 pos0 ph4 vdd vss ring_tap
Xtap5 neg1 ph5 vdd vss ring_tap
Xtap6 pos2 ph6 vdd vss ring_tap
Xtap7 neg3 ph7 vdd vss ring_tap

* DUMMY LOADS
Xdummy1 ph1 vdd vss ring_clock_load
Xdummy3 ph3 vdd vss ring_clock_load
Xdummy4 ph4 vdd vss ring_clock_load
Xdummy5 ph5 vdd vss ring_clock_load
Xdummy6 ph6 vdd vss ring_clock_load
Xdummy7 ph7 vdd vss ring_clock_load
Xdummy2 ph2 vdd vss ring_output_load

* BAND ARRAY
Xb0_pos0 pos0 band0 vss ring_band0
Xb0_pos1 pos1 band0 vss ring_band0
Xb0_pos2 pos2 band0 vss ring_band0
Xb0_pos3 pos3 band0 vss ring_band0
Xb0_neg0 neg0 band0 vss ring_band0
Xb0_neg1 neg1 band0 vss ring_band0
Xb0_neg2 neg2 band0 vss ring_band0
Xb0_neg3 neg3 band0 vss ring_band0
Xb1_pos0 pos0 band1 vss ring_band1
Xb1_pos1 pos1 band1 vss ring_band1
Xb1_pos2 pos2 band1 vss ring_band1
Xb1_pos3 pos3 band1 vss ring_band1
Xb1_neg0 neg0 band1 vss ring_band1
Xb1_neg1 neg1 band1 vss ring_band1
Xb1_neg2 neg2 band1 vss ring_band1
Xb1_neg3 neg3 band1 vss ring_band1
Xb2_pos0 pos0 band2 vss ring_band2
Xb2_pos1 pos1 band2 vss ring_band2
Xb2_pos2 pos2 band2 vss ring_band2
Xb2_pos3 pos3 band2 vss ring_band2
Xb2_neg0 neg0 band2 vss ring_band2
Xb2_neg1 neg1 band2 vss ring_band2
Xb2_neg2 neg2 band2 vss ring_band2
Xb2_neg3 neg3 band2 vss ring_band2
Xb3_pos0 pos0 band3 vss ring_band3
Xb3_pos1 pos1 band3 vss ring_band3
Xb3_pos2 pos2 band3 vss ring_band3
Xb3_pos3 pos3 band3 vss ring_band3
Xb3_neg0 neg0 band3 vss ring_band3
Xb3_neg1 neg1 band3 vss ring_band3
Xb3_neg2 neg2 band3 vss ring_band3
Xb3_neg3 neg3 band3 vss ring_band3
Xb4_pos0 pos0 band4 vss ring_band4
Xb4_pos1 pos1 band4 vss ring_band4
Xb4_pos2 pos2 band4 vss ring_band4
Xb4_pos3 pos3 band4 vss ring_band4
Xb4_neg0 neg0 band4 vss ring_band4
Xb4_neg1 neg1 band4 vss ring_band4
Xb4_neg2 neg2 band4 vss ring_band4
Xb4_neg3 neg3 band4 vss ring_band4
Xb5_pos0 pos0 band5 vss ring_band5
Xb5_pos1 pos1 band5 vss ring_band5
Xb5_pos2 pos2 band5 vss ring_band5
Xb5_pos3 pos3 band5 vss ring_band5
Xb5_neg0 neg0 band5 vss ring_band5
Xb5_neg1 neg1 band5 vss ring_band5
Xb5_neg2 neg2 band5 vss ring_band5
Xb5_neg3 neg3 band5 vss ring_band5

* FINE ARRAY
* Units go round the nodes a differential pair at a time, so an even code loads both sides of a stage alike.
Xf0 pos0 fine0 vss ring_fine
Xf1 neg0 fine1 vss ring_fine
Xf2 pos2 fine2 vss ring_fine
Xf3 neg2 fine3 vss ring_fine
Xf4 pos1 fine4 vss ring_fine
Xf5 neg1 fine5 vss ring_fine
Xf6 pos3 fine6 vss ring_fine
Xf7 neg3 fine7 vss ring_fine
Xf8 pos0 fine8 vss ring_fine
Xf9 neg0 fine9 vss ring_fine
Xf10 pos2 fine10 vss ring_fine
Xf11 neg2 fine11 vss ring_fine
Xf12 pos1 fine12 vss ring_fine
Xf13 neg1 fine13 vss ring_fine
Xf14 pos3 fine14 vss ring_fine
Xf15 neg3 fine15 vss ring_fine
Xf16 pos0 fine16 vss ring_fine
Xf17 neg0 fine17 vss ring_fine
Xf18 pos2 fine18 vss ring_fine
Xf19 neg2 fine19 vss ring_fine
Xf20 pos1 fine20 vss ring_fine
Xf21 neg1 fine21 vss ring_fine
Xf22 pos3 fine22 vss ring_fine
Xf23 neg3 fine23 vss ring_fine
Xf24 pos0 fine24 vss ring_fine
Xf25 neg0 fine25 vss ring_fine
Xf26 pos2 fine26 vss ring_fine
Xf27 neg2 fine27 vss ring_fine
Xf28 pos1 fine28 vss ring_fine
Xf29 neg1 fine29 vss ring_fine
Xf30 pos3 fine30 vss ring_fine
Xf31 neg3 fine31 vss ring_fine
Xf32 pos0 fine32 vss ring_fine
Xf33 neg0 fine33 vss ring_fine
Xf34 pos2 fine34 vss ring_fine
Xf35 neg2 fine35 vss ring_fine
Xf36 pos1 fine36 vss ring_fine
Xf37 neg1 fine37 vss ring_fine
Xf38 pos3 fine38 vss ring_fine
Xf39 neg3 fine39 vss ring_fine
Xf40 pos0 fine40 vss ring_fine
Xf41 neg0 fine41 vss ring_fine
Xf42 pos2 fine42 vss ring_fine
Xf43 neg2 fine43 vss ring_fine
Xf44 pos1 fine44 vss ring_fine
Xf45 neg1 fine45 vss ring_fine
Xf46 pos3 fine46 vss ring_fine
Xf47 neg3 fine47 vss ring_fine
Xf48 pos0 fine48 vss ring_fine
Xf49 neg0 fine49 vss ring_fine
Xf50 pos2 fine50 vss ring_fine
Xf51 neg2 fine51 vss ring_fine
Xf52 pos1 fine52 vss ring_fine
Xf53 neg1 fine53 vss ring_fine
Xf54 pos3 fine54 vss ring_fine
Xf55 neg3 fine55 vss ring_fine
Xf56 pos0 fine56 vss ring_fine
Xf57 neg0 fine57 vss ring_fine
Xf58 pos2 fine58 vss ring_fine
Xf59 neg2 fine59 vss ring_fine
Xf60 pos1 fine60 vss ring_fine
Xf61 neg1 fine61 vss ring_fine
Xf62 pos3 fine62 vss ring_fine

* WIRE LOAD
Cw_pos0 pos0 vss {cwire}
Cw_pos1 pos1 vss {cwire}
Cw_pos2 pos2 vss {cwire}
Cw_pos3 pos3 vss {cwire}
Cw_neg0 neg0 vss {cwire}
Cw_neg1 neg1 vss {cwire}
Cw_neg2 neg2 vss {cwire}
Cw_neg3 neg3 vss {cwire}
Cw_ph0 ph0 vss {cwire}
Cw_ph1 ph1 vss {cwire}
Cw_ph2 ph2 vss {cwire}
Cw_ph3 ph3 vss {cwire}
Cw_ph4 ph4 vss {cwire}
Cw_ph5 ph5 vss {cwire}
Cw_ph6 ph6 vss {cwire}
Cw_ph7 ph7 vss {cwire}
.ends ring

.subckt ring_stage in_pos in_neg out_pos out_neg vdd vss
Nmn_pos out_pos in_pos vss vss nmos_slvt l=60n nfin=48 asej={48*jct_area_fin} adej={48*jct_area_fin} psej={48*jct_perim_fin} pdej={48*jct_perim_fin} $ slvt at 60 nm: band 0 over 3.96 GHz on 0.570 V at ss_hot, and the long channel for flicker
Nmp_pos out_pos in_pos vdd vdd pmos_slvt l=60n nfin=48 asej={48*jct_area_fin} adej={48*jct_area_fin} psej={48*jct_perim_fin} pdej={48*jct_perim_fin} $ same drive as the nmos
Nmn_neg out_neg in_neg vss vss nmos_slvt l=60n nfin=48 asej={48*jct_area_fin} adej={48*jct_area_fin} psej={48*jct_perim_fin} pdej={48*jct_perim_fin} $ mirror of the pos side
Nmp_neg out_neg in_neg vdd vdd pmos_slvt l=60n nfin=48 asej={48*jct_area_fin} adej={48*jct_area_fin} psej={48*jct_perim_fin} pdej={48*jct_perim_fin} $ mirror of the pos side
Nkn_pos out_pos out_neg vss vss nmos_slvt l=60n nfin=36 asej={36*jct_area_fin} adej={36*jct_area_fin} psej={36*jct_perim_fin} pdej={36*jct_perim_fin} $ 3/4 of the drive breaks the common-mode latch
Nkp_pos out_pos out_neg vdd vdd pmos_slvt l=60n nfin=36 asej={36*jct_area_fin} adej={36*jct_area_fin} psej={36*jct_perim_fin} pdej={36*jct_perim_fin} $ same as the keeper nmos
Nkn_neg out_neg out_pos vss vss nmos_slvt l=60n nfin=36 asej={36*jct_area_fin} adej={36*jct_area_fin} psej={36*jct_perim_fin} pdej={36*jct_perim_fin} $ mirror keeper
Nkp_neg out_neg out_pos vdd vdd pmos_slvt l=60n nfin=36 asej={36*jct_area_fin} adej={36*jct_area_fin} psej={36*jct_perim_fin} pdej={36*jct_perim_fin} $ mirror keeper
.ends ring_stage

.subckt ring_tap in out vdd vss
Ntn out in vss vss nmos_rvt l=20n nfin=8 asej={8*jct_area_fin} adej={8*jct_area_fin} psej={8*jct_perim_fin} pdej={8*jct_perim_fin} $ 8 fins at 20 nm keep the tap's threshold mismatch within the detection-path budget
Ntp out in vdd vdd pmos_rvt l=20n nfin=8 asej={8*jct_area_fin} adej={8*jct_area_fin} psej={8*jct_perim_fin} pdej={8*jct_perim_fin} $ balanced rise and fall
.ends ring_tap

.subckt ring_clock_load in vdd vss
Ndn_div div in vss vss nmos_rvt l=20n nfin=4 asej={4*jct_area_fin} adej={4*jct_area_fin} psej={4*jct_perim_fin} pdej={4*jct_perim_fin} $ copy of the divider's clock input
Ndp_div div in vdd vdd pmos_rvt l=20n nfin=4 asej={4*jct_area_fin} adej={4*jct_area_fin} psej={4*jct_perim_fin} pdej={4*jct_perim_fin} $ copy of the divider's clock input
Ndn_ret ret in vss vss nmos_rvt l=20n nfin=7 asej={7*jct_area_fin} adej={7*jct_area_fin} psej={7*jct_perim_fin} pdej={7*jct_perim_fin} $ weighs like the retime flop's stacked 10 clock fins, mean of both edges
Ndp_ret ret in vdd vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin} $ the retime flop's 2 pmos clock fins
Cw_div div vss {cwire}
Cw_ret ret vss {cwire}
.ends ring_clock_load

.subckt ring_output_load in vdd vss
Ndn_div div in vss vss nmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin} $ with the output buffer's 2 fins, the divider's 4
Ndp_div div in vdd vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin} $ with the output buffer's 2 fins, the divider's 4
Ndn_ret ret in vss vss nmos_rvt l=20n nfin=7 asej={7*jct_area_fin} adej={7*jct_area_fin} psej={7*jct_perim_fin} pdej={7*jct_perim_fin} $ weighs like the retime flop's stacked 10 clock fins, mean of both edges
Ndp_ret ret in vdd vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin} $ the retime flop's 2 pmos clock fins
Cw_div div vss {cwire}
Cw_ret ret vss {cwire}
.ends ring_output_load

* An off switch leaves its plate floating and the operating point then fails to converge.
* The 1 GOhm bleed gives it a DC path and draws under 1 nA.
.subckt ring_band0 node code vss
Nsw node code plate vss nmos_slvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin} $ 2 fins per unit, so every bit sees the same RC and the binary weights hold
Cunit plate vss {2.3f*cap_scale} $ sets band 63 at ff_cold about 15% below 2.4 GHz
Rbleed plate vss {1g*res_scale} $ DC path only
Cw_plate plate vss {cwire}
.ends ring_band0

.subckt ring_band1 node code vss
Nsw node code plate vss nmos_slvt l=20n nfin=4 asej={4*jct_area_fin} adej={4*jct_area_fin} psej={4*jct_perim_fin} pdej={4*jct_perim_fin} $ 4 fins for weight 2
Cunit plate vss {4.6f*cap_scale} $ weight 2
Rbleed plate vss {1g*res_scale} $ DC path only
Cw_plate plate vss {cwire}
.ends ring_band1

.subckt ring_band2 node code vss
Nsw node code plate vss nmos_slvt l=20n nfin=8 asej={8*jct_area_fin} adej={8*jct_area_fin} psej={8*jct_perim_fin} pdej={8*jct_perim_fin} $ 8 fins for weight 4
Cunit plate vss {9.2f*cap_scale} $ weight 4
Rbleed plate vss {1g*res_scale} $ DC path only
Cw_plate plate vss {cwire}
.ends ring_band2

.subckt ring_band3 node code vss
Nsw node code plate vss nmos_slvt l=20n nfin=16 asej={16*jct_area_fin} adej={16*jct_area_fin} psej={16*jct_perim_fin} pdej={16*jct_perim_fin} $ 16 fins for weight 8
Cunit plate vss {18.4f*cap_scale} $ weight 8
Rbleed plate vss {1g*res_scale} $ DC path only
Cw_plate plate vss {cwire}
.ends ring_band3

.subckt ring_band4 node code vss
Nsw node code plate vss nmos_slvt l=20n nfin=32 asej={32*jct_area_fin} adej={32*jct_area_fin} psej={32*jct_perim_fin} pdej={32*jct_perim_fin} $ 32 fins for weight 16
Cunit plate vss {36.8f*cap_scale} $ weight 16
Rbleed plate vss {1g*res_scale} $ DC path only
Cw_plate plate vss {cwire}
.ends ring_band4

.subckt ring_band5 node code vss
Nsw node code plate vss nmos_slvt l=20n nfin=64 asej={64*jct_area_fin} adej={64*jct_area_fin} psej={64*jct_perim_fin} pdej={64*jct_perim_fin} $ 64 fins for weight 32
Cunit plate vss {73.6f*cap_scale} $ weight 32
Rbleed plate vss {1g*res_scale} $ DC path only
Cw_plate plate vss {cwire}
.ends ring_band5

.subckt ring_fine node code vss
Nsw node code plate vss nmos_slvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin} $ fast enough for the unit at the top band
Cunit plate vss {0.355f*cap_scale} $ 63 units span about 3 band steps, one unit stays under 0.21% in the bands that 2.4 to 3.6 GHz uses
Rbleed plate vss {1g*res_scale} $ DC path only
Cw_plate plate vss {cwire}
.ends ring_fine
