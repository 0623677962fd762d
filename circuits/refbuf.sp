.subckt refbuf ref_in ref_clk vdd vss
* INPUT INVERTER
Np_in ref_b ref_in vdd vdd pmos_rvt l=20n nfin=3 asej={3*jct_area_fin} adej={3*jct_area_fin} psej={3*jct_perim_fin} pdej={3*jct_perim_fin} $ 3 fins: squares 40 ps edges, small load on the 500 Ohm source
Nn_in ref_b ref_in vss vss nmos_rvt l=20n nfin=3 asej={3*jct_area_fin} adej={3*jct_area_fin} psej={3*jct_perim_fin} pdej={3*jct_perim_fin} $ 3 fins: matches the pmos for a mid-rail trip point

* OUTPUT INVERTER
Np_out ref_clk ref_b vdd vdd pmos_rvt l=20n nfin=14 asej={14*jct_area_fin} adej={14*jct_area_fin} psej={14*jct_perim_fin} pdej={14*jct_perim_fin} $ 14 fins: about 80 fins of injgen and replica gates with fast edges
Nn_out ref_clk ref_b vss vss nmos_rvt l=20n nfin=14 asej={14*jct_area_fin} adej={14*jct_area_fin} psej={14*jct_perim_fin} pdej={14*jct_perim_fin} $ 14 fins: symmetric edges

* WIRE LOAD
Cw_ref_b ref_b vss {cwire}
Cw_ref_clk ref_clk vss {cwire}
.ends
