.subckt injgen ref_clk inj_en inj_pulse vdd vss
* DELAY CHAIN
Np_d1 dly1 ref_clk vdd vdd pmos_rvt l=64n nfin=8 asej={8*jct_area_fin} adej={8*jct_area_fin} psej={8*jct_perim_fin} pdej={8*jct_perim_fin} $ 64 nm: three stages give a 37 ps pulse at tt on vdd_ring
Nn_d1 dly1 ref_clk vss vss nmos_rvt l=64n nfin=8 asej={8*jct_area_fin} adej={8*jct_area_fin} psej={8*jct_perim_fin} pdej={8*jct_perim_fin} $ 8 fins: the chain ends the pulse, so its mismatch moves the centre
Np_d2 dly2 dly1 vdd vdd pmos_rvt l=64n nfin=8 asej={8*jct_area_fin} adej={8*jct_area_fin} psej={8*jct_perim_fin} pdej={8*jct_perim_fin} $ same as stage 1
Nn_d2 dly2 dly1 vss vss nmos_rvt l=64n nfin=8 asej={8*jct_area_fin} adej={8*jct_area_fin} psej={8*jct_perim_fin} pdej={8*jct_perim_fin} $ same as stage 1
Np_d3 dly3 dly2 vdd vdd pmos_rvt l=64n nfin=8 asej={8*jct_area_fin} adej={8*jct_area_fin} psej={8*jct_perim_fin} pdej={8*jct_perim_fin} $ same as stage 1
Nn_d3 dly3 dly2 vss vss nmos_rvt l=64n nfin=8 asej={8*jct_area_fin} adej={8*jct_area_fin} psej={8*jct_perim_fin} pdej={8*jct_perim_fin} $ same as stage 1

* GATED NAND
Np_ref gate_b ref_clk vdd vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin} $ 2 fins: restores gate_b after ref_clk falls
Np_dly gate_b dly3 vdd vdd pmos_rvt l=20n nfin=8 asej={8*jct_area_fin} adej={8*jct_area_fin} psej={8*jct_perim_fin} pdej={8*jct_perim_fin} $ 8 fins: ends the pulse, its threshold moves the centre
Np_en gate_b inj_en vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin} $ 1 fin: static input
Nn_ref gate_b ref_clk stack1 vss nmos_rvt l=20n nfin=6 asej={6*jct_area_fin} adej={6*jct_area_fin} psej={6*jct_perim_fin} pdej={6*jct_perim_fin} $ 6 fins: starts the pulse, top of the stack so the edge sees only gate_b
Nn_dly stack1 dly3 stack2 vss nmos_rvt l=20n nfin=6 asej={6*jct_area_fin} adej={6*jct_area_fin} psej={6*jct_perim_fin} pdej={6*jct_perim_fin} $ 6 fins: three-high stack
Nn_en stack2 inj_en vss vss nmos_rvt l=20n nfin=6 asej={6*jct_area_fin} adej={6*jct_area_fin} psej={6*jct_perim_fin} pdej={6*jct_perim_fin} $ 6 fins: static input at the bottom

* PULSE DRIVER
Np_drv inj_pulse gate_b vdd vdd pmos_rvt l=20n nfin=4 asej={4*jct_area_fin} adej={4*jct_area_fin} psej={4*jct_perim_fin} pdej={4*jct_perim_fin} $ 4 fins: 6 fins of ring gate plus wire in about 10 ps
Nn_drv inj_pulse gate_b vss vss nmos_rvt l=20n nfin=4 asej={4*jct_area_fin} adej={4*jct_area_fin} psej={4*jct_perim_fin} pdej={4*jct_perim_fin} $ 4 fins: symmetric edges keep the centre fixed

* WIRE LOAD
Cw_dly1 dly1 vss {cwire}
Cw_dly2 dly2 vss {cwire}
Cw_dly3 dly3 vss {cwire}
Cw_gate_b gate_b vss {cwire}
Cw_stack1 stack1 vss {cwire}
Cw_stack2 stack2 vss {cwire}
Cw_inj_pulse inj_pulse vss {cwire}
.ends
