.subckt bbpd ref_clk div_clk early vdd vss
* REPLICA OF THE INJGEN NAND AND DRIVER
Np_ref rep_gate_b ref_clk vdd vdd pmos_rvt l=20n nfin=2 $ copy of injgen
Np_dly rep_gate_b vdd vdd vdd pmos_rvt l=20n nfin=2 $ copy of injgen, delayed input held high
Np_en rep_gate_b vdd vdd vdd pmos_rvt l=20n nfin=1 $ copy of injgen, enable held high
Nn_ref rep_gate_b ref_clk rep_stack1 vss nmos_rvt l=20n nfin=3 $ copy of injgen
Nn_dly rep_stack1 vdd rep_stack2 vss nmos_rvt l=20n nfin=3 $ copy of injgen
Nn_en rep_stack2 vdd vss vss nmos_rvt l=20n nfin=3 $ copy of injgen
Np_drv rep_pulse rep_gate_b vdd vdd pmos_rvt l=20n nfin=4 $ copy of injgen
Nn_drv rep_pulse rep_gate_b vss vss nmos_rvt l=20n nfin=4 $ copy of injgen
Nn_inj vss rep_pulse vss vss nmos_rvt l=20n nfin=6 $ stands in for the ring injection gate

* HALF PULSE DELAY
* One long inverter gives both the half pulse width and a ring-node-like edge into the tap copy.
* No capacitor is placed on rep_node because it would follow cap_scale, while the ring node edge at lock does not.
Np_half rep_node rep_pulse vdd vdd pmos_rvt l=150n nfin=1 $ 150 nm: sets the replica delay equal to the real path at tt
Nn_half rep_node rep_pulse vss vss nmos_rvt l=150n nfin=1 $ 150 nm: same as the pmos

* REPLICA OF THE RING TAP BUFFER AND ITS LOAD
Np_tap rep_clk rep_node vdd vdd pmos_rvt l=20n nfin=2 $ copy of the ph0 tap buffer
Nn_tap rep_clk rep_node vss vss nmos_rvt l=20n nfin=2 $ copy of the ph0 tap buffer
Np_ld rep_load rep_clk vdd vdd pmos_rvt l=20n nfin=4 $ copy of the divider clock input on ph0
Nn_ld rep_load rep_clk vss vss nmos_rvt l=20n nfin=4 $ copy of the divider clock input on ph0

* REPLICA OF THE RETIME FLOP
Np_d1 rep_sample_pre vdd vdd vdd pmos_rvt l=20n nfin=1 $ copy of retime, data held high
Np_c1 rep_sample_b rep_clk rep_sample_pre vdd pmos_rvt l=20n nfin=1 $ copy of retime
Nn_d1 rep_sample_b vdd vss vss nmos_rvt l=20n nfin=1 $ copy of retime
Np_c2 rep_hold rep_clk vdd vdd pmos_rvt l=20n nfin=1 $ copy of retime
Nn_s2 rep_hold rep_sample_b rep_hold_mid vss nmos_rvt l=20n nfin=2 $ copy of retime
Nn_c2 rep_hold_mid rep_clk vss vss nmos_rvt l=20n nfin=2 $ copy of retime
Np_s3 rep_q_b rep_hold vdd vdd pmos_rvt l=20n nfin=2 $ copy of retime
Nn_c3 rep_q_b rep_clk rep_out_mid vss nmos_rvt l=20n nfin=2 $ copy of retime
Nn_s3 rep_out_mid rep_hold vss vss nmos_rvt l=20n nfin=2 $ copy of retime
Np_rst rep_q_b ref_clk vdd vdd pmos_rvt l=20n nfin=1 $ clears the replica edge while ref_clk is low
Np_q rep_edge rep_q_b vdd vdd pmos_rvt l=20n nfin=2 $ copy of retime
Nn_q rep_edge rep_q_b vss vss nmos_rvt l=20n nfin=2 $ copy of retime

* INPUT INVERTERS
Np_ia ref_b rep_edge vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: same load on both detector inputs
Nn_ia ref_b rep_edge vss vss nmos_rvt l=20n nfin=2 $ 2 fins: same load on both detector inputs
Np_ib div_b div_clk vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: mirror of the reference side
Nn_ib div_b div_clk vss vss nmos_rvt l=20n nfin=2 $ 2 fins: mirror of the reference side

* STRONGARM RACE LATCH
Np_tail_ref tail ref_b vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: either input turns the tail on
Np_tail_div tail div_b vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: mirror of the reference side
Np_in_ref ref_side ref_b tail vdd pmos_rvt l=20n nfin=2 $ 2 fins: input pair
Np_in_div div_side div_b tail vdd pmos_rvt l=20n nfin=2 $ 2 fins: input pair
Np_x_ref ref_win div_win ref_side vdd pmos_rvt l=20n nfin=1 $ 1 fin: regeneration
Np_x_div div_win ref_win div_side vdd pmos_rvt l=20n nfin=1 $ 1 fin: regeneration
Nn_x_ref ref_win div_win vss vss nmos_rvt l=20n nfin=1 $ 1 fin: regeneration, also holds the loser low
Nn_x_div div_win ref_win vss vss nmos_rvt l=20n nfin=1 $ 1 fin: regeneration, also holds the loser low
Nn_r1_ref ref_win ref_b clear_ref vss nmos_rvt l=20n nfin=1 $ clears only when both inputs are low
Nn_r2_ref clear_ref div_b vss vss nmos_rvt l=20n nfin=1 $ stack order mirrored on the other side
Nn_r1_div div_win div_b clear_div vss nmos_rvt l=20n nfin=1 $ clears only when both inputs are low
Nn_r2_div clear_div ref_b vss vss nmos_rvt l=20n nfin=1 $ stack order mirrored on the other side

* HOLDING LATCH
Np_e1 early_top early_b vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: holding latch
Np_e2 early ref_win early_top vdd pmos_rvt l=20n nfin=1 $ 1 fin: holding latch
Nn_e1 early early_b vss vss nmos_rvt l=20n nfin=1 $ 1 fin: holding latch
Nn_e2 early ref_win vss vss nmos_rvt l=20n nfin=1 $ 1 fin: holding latch
Np_l1 early_b_top early vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: holding latch
Np_l2 early_b div_win early_b_top vdd pmos_rvt l=20n nfin=1 $ 1 fin: holding latch
Nn_l1 early_b early vss vss nmos_rvt l=20n nfin=1 $ 1 fin: holding latch
Nn_l2 early_b div_win vss vss nmos_rvt l=20n nfin=1 $ 1 fin: holding latch

* WIRE LOAD
Cw_rep_gate_b rep_gate_b vss {cwire}
Cw_rep_stack1 rep_stack1 vss {cwire}
Cw_rep_stack2 rep_stack2 vss {cwire}
Cw_rep_pulse rep_pulse vss {cwire}
Cw_rep_node rep_node vss {cwire}
Cw_rep_clk rep_clk vss {cwire}
Cw_rep_load rep_load vss {cwire}
Cw_rep_sample_pre rep_sample_pre vss {cwire}
Cw_rep_sample_b rep_sample_b vss {cwire}
Cw_rep_hold rep_hold vss {cwire}
Cw_rep_hold_mid rep_hold_mid vss {cwire}
Cw_rep_q_b rep_q_b vss {cwire}
Cw_rep_out_mid rep_out_mid vss {cwire}
Cw_rep_edge rep_edge vss {cwire}
Cw_ref_b ref_b vss {cwire}
Cw_div_b div_b vss {cwire}
Cw_tail tail vss {cwire}
Cw_ref_side ref_side vss {cwire}
Cw_div_side div_side vss {cwire}
Cw_ref_win ref_win vss {cwire}
Cw_div_win div_win vss {cwire}
Cw_clear_ref clear_ref vss {cwire}
Cw_clear_div clear_div vss {cwire}
Cw_early_top early_top vss {cwire}
Cw_early_b_top early_b_top vss {cwire}
Cw_early early vss {cwire}
Cw_early_b early_b vss {cwire}
.ends
