.subckt retime div_raw clk div_clk vdd vss
* INPUT STAGE
Np_d1 sample_pre div_raw vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin} $ 1 fin: stage 1 has a whole half cycle to settle
Np_c1 sample_b clk sample_pre vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin} $ 1 fin: light clock load
Nn_d1 sample_b div_raw vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin} $ 1 fin: light load on div_raw

* PRECHARGED STAGE
Np_c2 hold clk vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin} $ 1 fin: precharge within the low phase
Nn_s2 hold sample_b hold_mid vss nmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin} $ 2 fins: discharges hold in the high phase
Nn_c2 hold_mid clk vss vss nmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin} $ 2 fins: same as the data device

* OUTPUT STAGE
Np_s3 q_b hold vdd vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin} $ 2 fins: q_b rise on a falling div_raw
Nn_c3 q_b clk out_mid vss nmos_rvt l=20n nfin=8 asej={8*jct_area_fin} adej={8*jct_area_fin} psej={8*jct_perim_fin} pdej={8*jct_perim_fin} $ 8 fins: clock on top, its threshold sets clock-to-Q of the rising div_clk
Nn_s3 out_mid hold vss vss nmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin} $ 2 fins: weaker than the hold discharge, so the precharged hold cannot pull q_b down at a clock edge with div_raw low
Np_rst q_b vdd vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin} $ reset held off, keeps q_b loaded like the bbpd replica flop

* OUTPUT INVERTER
Np_q div_clk q_b vdd vdd pmos_rvt l=20n nfin=12 asej={12*jct_area_fin} adej={12*jct_area_fin} psej={12*jct_perim_fin} pdej={12*jct_perim_fin} $ 12 fins: the rising div_clk into the 24-fin detector input, sized for mismatch
Nn_q div_clk q_b vss vss nmos_rvt l=20n nfin=12 asej={12*jct_area_fin} adej={12*jct_area_fin} psej={12*jct_perim_fin} pdej={12*jct_perim_fin} $ 12 fins: symmetric edges

* WIRE LOAD
Cw_sample_pre sample_pre vss {cwire}
Cw_sample_b sample_b vss {cwire}
Cw_hold hold vss {cwire}
Cw_hold_mid hold_mid vss {cwire}
Cw_q_b q_b vss {cwire}
Cw_out_mid out_mid vss {cwire}
Cw_div_clk div_clk vss {cwire}
.ends
