.subckt outbuf ph clk_out vdd vss
* INPUT STAGE
Np_1 stage1 ph vdd vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin} $ 2 fins: keeps the ring phase load at 4 fins
Nn_1 stage1 ph vss vss nmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin} $ 2 fins: equal to the pmos for a mid-rail trip point

* MIDDLE STAGE
Np_2 stage2 stage1 vdd vdd pmos_rvt l=20n nfin=7 asej={7*jct_area_fin} adej={7*jct_area_fin} psej={7*jct_perim_fin} pdej={7*jct_perim_fin} $ 7 fins: fanout of about 3.5
Nn_2 stage2 stage1 vss vss nmos_rvt l=20n nfin=7 asej={7*jct_area_fin} adej={7*jct_area_fin} psej={7*jct_perim_fin} pdej={7*jct_perim_fin} $ 7 fins: symmetric edges

* OUTPUT STAGE
Np_3 clk_out stage2 vdd vdd pmos_rvt l=20n nfin=28 asej={28*jct_area_fin} adej={28*jct_area_fin} psej={28*jct_perim_fin} pdej={28*jct_perim_fin} $ 28 fins: 20 fF in under 25 ps, pmos a little weaker per fin
Nn_3 clk_out stage2 vss vss nmos_rvt l=20n nfin=24 asej={24*jct_area_fin} adej={24*jct_area_fin} psej={24*jct_perim_fin} pdej={24*jct_perim_fin} $ 24 fins: symmetric edges hold the duty cycle

* WIRE LOAD
Cw_stage1 stage1 vss {cwire}
Cw_stage2 stage2 vss {cwire}
Cw_clk_out clk_out vss {cwire}
.ends
