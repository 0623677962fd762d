.subckt bbpd ref_clk div_clk early n_sel0 n_sel1 vdd_rep vdd vss
* vdd_rep is vdd_ring: the replicas of the injgen gate and of the tap buffer run from the
* supply of what they copy. The retime copy, the latch and its inputs run from vdd.
* REPLICA OF THE INJGEN NAND AND DRIVER
* The pull-down stack is four times injgen's and the driver's pmos eight times, which cuts
* their mismatch. The half-pulse stage below absorbs the difference in delay.
Np_ref rep_gate_b ref_clk vdd_rep vdd_rep pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin} $ as injgen, restores rep_gate_b after ref_clk falls
Np_dly rep_gate_b vdd_rep vdd_rep vdd_rep pmos_rvt l=20n nfin=8 asej={8*jct_area_fin} adej={8*jct_area_fin} psej={8*jct_perim_fin} pdej={8*jct_perim_fin} $ as injgen, delayed input held high
Np_en rep_gate_b vdd vdd_rep vdd_rep pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin} $ as injgen, enable held high
Nn_ref rep_gate_b ref_clk rep_stack1 vss nmos_rvt l=20n nfin=24 asej={24*jct_area_fin} adej={24*jct_area_fin} psej={24*jct_perim_fin} pdej={24*jct_perim_fin} $ 4x injgen: its threshold moves the replica edge
Nn_dly rep_stack1 vdd_rep rep_stack2 vss nmos_rvt l=20n nfin=24 asej={24*jct_area_fin} adej={24*jct_area_fin} psej={24*jct_perim_fin} pdej={24*jct_perim_fin} $ 4x injgen, input held high
Nn_en rep_stack2 vdd vss vss nmos_rvt l=20n nfin=24 asej={24*jct_area_fin} adej={24*jct_area_fin} psej={24*jct_perim_fin} pdej={24*jct_perim_fin} $ 4x injgen, input held high
Np_drv rep_pulse rep_gate_b vdd_rep vdd_rep pmos_rvt l=20n nfin=32 asej={32*jct_area_fin} adej={32*jct_area_fin} psej={32*jct_perim_fin} pdej={32*jct_perim_fin} $ 8x injgen: a fast edge into the half-pulse stage and the ratio-following load
Nn_drv rep_pulse rep_gate_b vss vss nmos_rvt l=20n nfin=8 asej={8*jct_area_fin} adej={8*jct_area_fin} psej={8*jct_perim_fin} pdej={8*jct_perim_fin} $ a quarter of the pmos: the edge that counts is the pmos's; 8 fins load rep_gate_b and rep_pulse less, which moves the replica earlier at ss_hot than at tt and ff_cold and centres ss_hot against them

* HALF PULSE DELAY
* The replica must lag by half the pulse plus what the ring adds between the pulse centre and
* the tap, at every corner. A delay made of transistors alone tracks the corner more strongly
* than that path: with an inverter at 100 nm alone the path is 11 to 12 ps short at every
* corner, and a longer channel that closes the gap at tt leaves ss_hot and ff_cold 7 ps apart.
* The rest is an RC delay through Rhalf into the tap copy's gates, which moves only with
* res_scale. No capacitor is placed on rep_node because it would follow cap_scale as well.
Np_half rep_half rep_pulse vdd_rep vdd_rep pmos_rvt l=100n nfin=32 asej={32*jct_area_fin} adej={32*jct_area_fin} psej={32*jct_perim_fin} pdej={32*jct_perim_fin} $ 100 nm: delay nearly flat over the corners; 32 fins, twice the first cut, to drive the doubled tap copy as before
Nn_half rep_half rep_pulse vss vss nmos_rvt l=100n nfin=32 asej={32*jct_area_fin} adej={32*jct_area_fin} psej={32*jct_perim_fin} pdej={32*jct_perim_fin} $ same as the pmos
Rhalf rep_half rep_node {4.4k*res_scale} $ 4.4 kOhm into the doubled tap copy: centres the path's nominal misalignment over the corners and N = 6 to 9

* REPLICA OF THE RING TAP BUFFER AND ITS LOAD
* From here to rep_edge the replica is a copy at twice the real stages' width, wires
* included, with Rhalf at half: the same delays, and half the variance of their mismatch.
* At one fin a device these copies gave most of the path's spread under mismatch (5.4 of
* the 6.0 ps of the worst seed at ss_hot, N = 7, in a run with only the bbpd's offsets).
Np_tap rep_clk rep_node vdd_rep vdd_rep pmos_rvt l=20n nfin=16 asej={16*jct_area_fin} adej={16*jct_area_fin} psej={16*jct_perim_fin} pdej={16*jct_perim_fin} $ twice the ph0 tap buffer: its threshold turns the slow RC edge of rep_node into delay, so its mismatch is halved in power
Nn_tap rep_clk rep_node vss vss nmos_rvt l=20n nfin=16 asej={16*jct_area_fin} adej={16*jct_area_fin} psej={16*jct_perim_fin} pdej={16*jct_perim_fin} $ twice the ph0 tap buffer
Np_ld rep_load rep_clk vdd vdd pmos_rvt l=20n nfin=8 asej={8*jct_area_fin} adej={8*jct_area_fin} psej={8*jct_perim_fin} pdej={8*jct_perim_fin} $ twice the divider clock input on ph0, as the tap copy
Nn_ld rep_load rep_clk vss vss nmos_rvt l=20n nfin=8 asej={8*jct_area_fin} adej={8*jct_area_fin} psej={8*jct_perim_fin} pdej={8*jct_perim_fin} $ twice the divider clock input on ph0, as the tap copy

* RATIO-FOLLOWING LOAD
* The ring's nodes slow with its period and the tap's delay grows with their slope, so the
* path from the pulse centre to div_clk is about 2% of the ring period longer at N = 6 than
* at N = 9: 2.5 to 3.5 ps over the corners, nearly the same at one frequency in every corner.
* The ratio select sets the period, so two capacitors on the replica's driver output,
* switched in by the inverted select bits, lengthen the replica alike: both at N = 6, the
* larger at N = 7, the smaller at N = 8, none at N = 9. Their delay follows the driver's
* strength, which moves over the corners more than the path does, so the spread over N is
* left at 1.1 ps at tt, 1.3 ps at ff_cold and 0.3 ps at ss_hot (detector scratch runs, schematic).
Np_ns0 nsel0_b n_sel0 vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin} $ 1 fin: static select, inverted for the switch
Nn_ns0 nsel0_b n_sel0 vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin} $ 1 fin: static select
Np_ns1 nsel1_b n_sel1 vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin} $ 1 fin: static select
Nn_ns1 nsel1_b n_sel1 vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin} $ 1 fin: static select
Nsw_a rep_pulse nsel0_b load_a vss nmos_slvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin} $ 2 fins: a few ps against the edge, as the ring's band switches
Cload_a load_a vss {0.52f*cap_scale} $ with its wire about 1 ps at tt, on at N = 6 and 8
Rbleed_a load_a vss {1g*res_scale} $ DC path only
Nsw_b rep_pulse nsel1_b load_b vss nmos_slvt l=20n nfin=4 asej={4*jct_area_fin} adej={4*jct_area_fin} psej={4*jct_perim_fin} pdej={4*jct_perim_fin} $ twice switch a for twice its capacitor
Cload_b load_b vss {1.06f*cap_scale} $ with its wire about 2 ps at tt, on at N = 6 and 7
Rbleed_b load_b vss {1g*res_scale} $ DC path only

* REPLICA OF THE RETIME FLOP
* Its output inverter at twice retime's drives the latch's input inverter and a dummy copy of it,
* so that rep_edge has div_clk's slope: into the latch's inverter alone its sharper edge moved
* the latch's balance from -0.06 to -0.53 ps at tt.
Np_d1 rep_sample_pre vdd vdd vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin} $ twice retime's device, data held high
Np_c1 rep_sample_b rep_clk rep_sample_pre vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin} $ twice retime's device
Nn_d1 rep_sample_b vdd vss vss nmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin} $ twice retime's device
Np_c2 rep_hold rep_clk vdd vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin} $ twice retime's device
Nn_s2 rep_hold rep_sample_b rep_hold_mid vss nmos_rvt l=20n nfin=4 asej={4*jct_area_fin} adej={4*jct_area_fin} psej={4*jct_perim_fin} pdej={4*jct_perim_fin} $ twice retime's device
Nn_c2 rep_hold_mid rep_clk vss vss nmos_rvt l=20n nfin=4 asej={4*jct_area_fin} adej={4*jct_area_fin} psej={4*jct_perim_fin} pdej={4*jct_perim_fin} $ twice retime's device
Np_s3 rep_q_b rep_hold vdd vdd pmos_rvt l=20n nfin=4 asej={4*jct_area_fin} adej={4*jct_area_fin} psej={4*jct_perim_fin} pdej={4*jct_perim_fin} $ twice retime's device
Nn_c3 rep_q_b rep_clk rep_out_mid vss nmos_rvt l=20n nfin=16 asej={16*jct_area_fin} adej={16*jct_area_fin} psej={16*jct_perim_fin} pdej={16*jct_perim_fin} $ twice retime's device
Nn_s3 rep_out_mid rep_hold vss vss nmos_rvt l=20n nfin=4 asej={4*jct_area_fin} adej={4*jct_area_fin} psej={4*jct_perim_fin} pdej={4*jct_perim_fin} $ twice retime's device
Np_rst rep_q_b ref_clk vdd vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin} $ clears the replica edge while ref_clk is low, twice the first cut as the rest of the copy
Np_q rep_edge rep_q_b vdd vdd pmos_rvt l=20n nfin=24 asej={24*jct_area_fin} adej={24*jct_area_fin} psej={24*jct_perim_fin} pdej={24*jct_perim_fin} $ twice retime's device
Nn_q rep_edge rep_q_b vss vss nmos_rvt l=20n nfin=24 asej={24*jct_area_fin} adej={24*jct_area_fin} psej={24*jct_perim_fin} pdej={24*jct_perim_fin} $ twice retime's device
Np_dq rep_dummy rep_edge vdd vdd pmos_rvt l=20n nfin=12 asej={12*jct_area_fin} adej={12*jct_area_fin} psej={12*jct_perim_fin} pdej={12*jct_perim_fin} $ dummy copy of the latch's input inverter: rep_edge carries twice div_clk's load, as its driver is twice retime's
Nn_dq rep_dummy rep_edge vss vss nmos_rvt l=20n nfin=12 asej={12*jct_area_fin} adej={12*jct_area_fin} psej={12*jct_perim_fin} pdej={12*jct_perim_fin} $ same as the pmos

* INPUT INVERTERS
Np_ia ref_b rep_edge vdd vdd pmos_rvt l=20n nfin=12 asej={12*jct_area_fin} adej={12*jct_area_fin} psej={12*jct_perim_fin} pdej={12*jct_perim_fin} $ 12 fins: fast ref_b into 32 fins of tail and pair, for mismatch
Nn_ia ref_b rep_edge vss vss nmos_rvt l=20n nfin=12 asej={12*jct_area_fin} adej={12*jct_area_fin} psej={12*jct_perim_fin} pdej={12*jct_perim_fin} $ 12 fins: its threshold moves the balance point
Np_ib div_b div_clk vdd vdd pmos_rvt l=20n nfin=12 asej={12*jct_area_fin} adej={12*jct_area_fin} psej={12*jct_perim_fin} pdej={12*jct_perim_fin} $ mirror of the reference side
Nn_ib div_b div_clk vss vss nmos_rvt l=20n nfin=12 asej={12*jct_area_fin} adej={12*jct_area_fin} psej={12*jct_perim_fin} pdej={12*jct_perim_fin} $ mirror of the reference side

* STRONGARM RACE LATCH
Np_tail_ref tail ref_b vdd vdd pmos_rvt l=20n nfin=16 asej={16*jct_area_fin} adej={16*jct_area_fin} psej={16*jct_perim_fin} pdej={16*jct_perim_fin} $ 16 fins: either input turns the tail on
Np_tail_div tail div_b vdd vdd pmos_rvt l=20n nfin=16 asej={16*jct_area_fin} adej={16*jct_area_fin} psej={16*jct_perim_fin} pdej={16*jct_perim_fin} $ mirror of the reference side
Np_in_ref ref_side ref_b tail vdd pmos_rvt l=20n nfin=16 asej={16*jct_area_fin} adej={16*jct_area_fin} psej={16*jct_perim_fin} pdej={16*jct_perim_fin} $ 16 fins: input pair, fast side node for mismatch
Np_in_div div_side div_b tail vdd pmos_rvt l=20n nfin=16 asej={16*jct_area_fin} adej={16*jct_area_fin} psej={16*jct_perim_fin} pdej={16*jct_perim_fin} $ mirror of the reference side
Nn_s1_ref ref_side ref_b side_clear_ref vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin} $ empties the side node only when both inputs are low
Nn_s2_ref side_clear_ref div_b vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin} $ stack order mirrored on the other side
Nn_s1_div div_side div_b side_clear_div vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin} $ empties the side node only when both inputs are low
Nn_s2_div side_clear_div ref_b vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin} $ stack order mirrored on the other side
Np_x_ref ref_win div_win ref_side vdd pmos_rvt l=20n nfin=8 asej={8*jct_area_fin} adej={8*jct_area_fin} psej={8*jct_perim_fin} pdej={8*jct_perim_fin} $ 8 fins: the largest mismatch term of the latch at 1 fin
Np_x_div div_win ref_win div_side vdd pmos_rvt l=20n nfin=8 asej={8*jct_area_fin} adej={8*jct_area_fin} psej={8*jct_perim_fin} pdej={8*jct_perim_fin} $ mirror of the reference side
Nn_x_ref ref_win div_win vss vss nmos_rvt l=20n nfin=4 asej={4*jct_area_fin} adej={4*jct_area_fin} psej={4*jct_perim_fin} pdej={4*jct_perim_fin} $ 4 fins: regeneration, holds the loser low
Nn_x_div div_win ref_win vss vss nmos_rvt l=20n nfin=4 asej={4*jct_area_fin} adej={4*jct_area_fin} psej={4*jct_perim_fin} pdej={4*jct_perim_fin} $ mirror of the reference side
Nn_r1_ref ref_win ref_b clear_ref vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin} $ clears only when both inputs are low
Nn_r2_ref clear_ref div_b vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin} $ stack order mirrored on the other side
Nn_r1_div div_win div_b clear_div vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin} $ clears only when both inputs are low
Nn_r2_div clear_div ref_b vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin} $ stack order mirrored on the other side

* WINNER BUFFERS
* The holding latch loads its inputs by state (a gate with a formed channel), and on the
* race nodes that gave the last winner the next race too. Inverters keep it off them.
Np_wb_ref ref_win_b ref_win vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin} $ 1 fin: light load on the race node
Nn_wb_ref ref_win_b ref_win vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin} $ 1 fin: light load on the race node
Np_wb_div div_win_b div_win vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin} $ mirror of the reference side
Nn_wb_div div_win_b div_win vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin} $ mirror of the reference side

* HOLDING LATCH
Np_e1 early early_b vdd vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin} $ 2 fins: early settles within half a clock at ss_hot with doubled wire
Np_e2 early div_win_b vdd vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin} $ NAND latch, set by div_win
Nn_e1 early early_b early_mid vss nmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin} $ NAND latch
Nn_e2 early_mid div_win_b vss vss nmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin} $ NAND latch
Np_l1 early_b early vdd vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin} $ NAND latch, set by ref_win
Np_l2 early_b ref_win_b vdd vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin} $ NAND latch
Nn_l1 early_b early early_b_mid vss nmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin} $ NAND latch
Nn_l2 early_b_mid ref_win_b vss vss nmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin} $ NAND latch

* WIRE LOAD
* The replica is drawn as parallel copies of the real stages, each with its own wire, so its wire
* load scales with its devices and it slows like the real path when the wires grow.
Cw_rep_gate_b rep_gate_b vss {4*cwire} $ four injgen NAND copies
Cw_rep_stack1 rep_stack1 vss {4*cwire}
Cw_rep_stack2 rep_stack2 vss {4*cwire}
Cw_rep_pulse rep_pulse vss {16*cwire} $ eight pmos driver copies, each on a two-wire net as inj_pulse
Cw_rep_half rep_half vss {cwire} $ the inverter's output, to the resistor beside it
Cw_rep_node rep_node vss {4*cwire} $ two copies of the ring node's own wire and its route to the tap
Cw_rep_clk rep_clk vss {4*cwire} $ two copies of ph0's run to the divider and to retime
Cw_rep_load rep_load vss {2*cwire} $ two copies, as every net of the doubled copy below
Cw_nsel0_b nsel0_b vss {cwire}
Cw_nsel1_b nsel1_b vss {cwire}
Cw_load_a load_a vss {cwire}
Cw_load_b load_b vss {cwire}
Cw_rep_sample_pre rep_sample_pre vss {2*cwire}
Cw_rep_sample_b rep_sample_b vss {2*cwire}
Cw_rep_hold rep_hold vss {2*cwire}
Cw_rep_hold_mid rep_hold_mid vss {2*cwire}
Cw_rep_q_b rep_q_b vss {2*cwire}
Cw_rep_out_mid rep_out_mid vss {2*cwire}
Cw_rep_edge rep_edge vss {2*cwire} $ two copies, as the rest of the doubled copy
Cw_rep_dummy rep_dummy vss {cwire}
Cw_ref_b ref_b vss {cwire}
Cw_div_b div_b vss {cwire}
Cw_tail tail vss {cwire}
Cw_ref_side ref_side vss {cwire}
Cw_div_side div_side vss {cwire}
Cw_ref_win ref_win vss {cwire}
Cw_div_win div_win vss {cwire}
Cw_clear_ref clear_ref vss {cwire}
Cw_clear_div clear_div vss {cwire}
Cw_side_clear_ref side_clear_ref vss {cwire}
Cw_side_clear_div side_clear_div vss {cwire}
Cw_ref_win_b ref_win_b vss {cwire}
Cw_div_win_b div_win_b vss {cwire}
Cw_early_mid early_mid vss {cwire}
Cw_early_b_mid early_b_mid vss {cwire}
Cw_early early vss {cwire}
Cw_early_b early_b vss {cwire}
.ends
