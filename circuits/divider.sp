.subckt divider clk n_sel0 n_sel1 div_rst cnt_en div_raw cnt_ring cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 vdd vss

* CLOCK BUFFER
Nnck1 ckb clk vss vss nmos_rvt l=20n nfin=4 asej={4*jct_area_fin} adej={4*jct_area_fin} psej={4*jct_perim_fin} pdej={4*jct_perim_fin}     $ 4 fins: with the pmos, the 8-fin load the ring's dummies copy
Npck1 ckb clk vdd vdd pmos_rvt l=20n nfin=4 asej={4*jct_area_fin} adej={4*jct_area_fin} psej={4*jct_perim_fin} pdej={4*jct_perim_fin}     $ 4 fins: balanced with the nmos
Nnck2 ck ckb vss vss nmos_rvt l=20n nfin=6 asej={6*jct_area_fin} adej={6*jct_area_fin} psej={6*jct_perim_fin} pdej={6*jct_perim_fin}      $ 6 fins: 32 fins of flop clock gates at a fanout under 3
Npck2 ck ckb vdd vdd pmos_rvt l=20n nfin=6 asej={6*jct_area_fin} adej={6*jct_area_fin} psej={6*jct_perim_fin} pdej={6*jct_perim_fin}      $ 6 fins: balanced with the nmos

* RATIO DECODE
Nnsel s1b n_sel1 vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}  $ 1 fin: static select
Npsel s1b n_sel1 vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}

* JOHNSON FEEDBACK
* fb is low when (j3 and N < 8) or (j4 and N > 6) or (j5 and N = 9) or div_rst.
* The reset term shifts zeros through the chain, so clk must run for at least
* five cycles while div_rst is high. Change n_sel only under div_rst, because a
* shorter ring can be left in a state outside its own sequence.
Nnf3a fb j3 f3 vss nmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}        $ 2 fins: fb falls well inside a 5 GHz cycle at ff_cold
Nnf3b f3 s1b vss vss nmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}
Nnf4a fb j4 f4 vss nmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}
Nnf4b f4 n_sel0 vss vss nmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}
Nnf4c f4 n_sel1 vss vss nmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}
Nnf5a fb j5 f5 vss nmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}        $ 2 fins: three-high stack, only used at N = 9
Nnf5b f5 n_sel0 f6 vss nmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}
Nnf5c f6 n_sel1 vss vss nmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}
Nnfr fb div_rst vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}   $ 1 fin: reset has five cycles to act
Npf3a g1 j3 vdd vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}       $ 2 fins: four-high pull-up must rise inside 278 ps at ss_hot
Npf3b g1 s1b vdd vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}
Npf4a g3 j4 g1 vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}
Npf4b g2 n_sel0 g1 vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}
Npf4c g3 n_sel1 g2 vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}
Npf5a g4 j5 g3 vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}
Npf5b g4 n_sel0 g3 vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}
Npf5c g4 n_sel1 g3 vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}
Npfr fb div_rst g4 vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}

* JOHNSON STAGE 1
* The divider_flop cell at larger sizes, because fb arrives late in the cycle.
Np1a a1 fb vdd vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}        $ 2 fins: samples the late fb fast
Np1b x1 ck a1 vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}
Nn1a x1 fb vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}        $ 1 fin: single device against the pmos stack
Np1c y1 ck vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}        $ 1 fin: precharge has half a cycle
Nn1b y1 x1 b1 vss nmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}         $ 2 fins: evaluation sets clk to div_raw
Nn1c b1 ck vss vss nmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}
Np1d q1 y1 vdd vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}        $ 2 fins: drives the output inverter and stage 2
Nn1d q1 ck c1 vss nmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}
Nn1e c1 y1 vss vss nmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}

* JOHNSON STAGES 2 TO 5
Xs2 q1 ck q2 vdd vss divider_flop
Xs3 q2 ck q3 vdd vss divider_flop
Nn3f j3 q3 vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}        $ 1 fin: drives two feedback gates
Np3f j3 q3 vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Xs4 q3 ck j4 vdd vss divider_flop
Xs5 j4 ck q5 vdd vss divider_flop
Nn5f j5 q5 vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}        $ 1 fin: drives two feedback gates
Np5f j5 q5 vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}

* OUTPUT
Nnout div_raw q1 vss vss nmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}  $ 2 fins: drives the retime flop input and its wire
Npout div_raw q1 vdd vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}

* COUNT GATING
* The count stages toggle on the falling edge of their clock and are reset while
* it rests low, through the precharge node or the static stage's master keeper.
* The gated clock therefore rests low, and then no reset device fights a clocked
* device.
* Count stages 0 to 2 hold a stopped count on floating nodes. In the schematic
* these held for 40 ns at ss_hot and about 1 us at tt, so the count must be read
* soon after cnt_en falls. From cnt2 on, a stage clock has a period of eight ring
* cycles or more, over 10 ns at 0.67 GHz (band 63 at ss_hot), so those stages
* are static.
Nnrst rstb div_rst vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}    $ 1 fin: static
Nprst rstb div_rst vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}

* COUNT GATE DELAY
* Without this delay the gate acted within 3 to 25 ps of a ring edge that can clip a gck
* pulse, because cnt_en leaves the logic just after the falling reference edge. Four
* 85 nm inverters move it 56 to 120 ps later, at least 44 ps from those edges at N = 6 to 9.
Nnd1 en1 cnt_en vss vss nmos_rvt l=85n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}       $ 85 nm: about 20 ps a stage at tt
Npd1 en1 cnt_en vdd vdd pmos_rvt l=85n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Nnd2 en2 en1 vss vss nmos_rvt l=85n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Npd2 en2 en1 vdd vdd pmos_rvt l=85n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Nnd3 en3 en2 vss vss nmos_rvt l=85n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Npd3 en3 en2 vdd vdd pmos_rvt l=85n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Nnd4 en4 en3 vss vss nmos_rvt l=85n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Npd4 en4 en3 vdd vdd pmos_rvt l=85n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}

* COUNT GATE
Nnen1 enb en4 e1 vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}          $ 1 fin: cnt_en moves once per count window
Nnen2 e1 rstb vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Npen1 enb en4 vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Npen2 enb rstb vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Nngc1 gck ckb vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}         $ 1 fin: one device pulls down, the pmos pair is stacked
Nngc2 gck enb vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Npgc1 gm ckb vdd vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}          $ 2 fins: stacked pair keeps the gated clock edge sharp at 8 GHz
Npgc2 gck enb gm vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}

* COUNT STAGE 0
* The divider_toggle cell at 2 fins, because it toggles at the full clock rate.
Nnc0a x0c gck m0c vss nmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}     $ 2 fins: full-rate stage
Nnc0b m0c h0 vss vss nmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}
Npc0a x0c h0 vdd vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}
Nnc0c y0c gck vss vss nmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}
Npc0b y0c x0c n0c vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}
Npc0c n0c gck vdd vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}
Nnc0d h0 y0c vss vss nmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}
Npc0d h0 gck p0c vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}
Npc0e p0c y0c vdd vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}
Npc0r y0c rstb vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}     $ 1 fin: reset only at rest, nothing to fight

* SINGLE-CYCLE COUNT BIT
* cnt_ring is h0 through two inverters. h0 toggles at the full clock rate and holds a
* stopped count, so it takes only a 1-fin gate, and the static buffer hands the logic a
* driven level while h0 holds.
Nnr1 h0b h0 vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}       $ 1 fin: smallest load on the full-rate node
Npr1 h0b h0 vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Nnr2 cnt_ring h0b vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}  $ 1 fin: one logic input and its wire, as cnt0 drives
Npr2 cnt_ring h0b vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}

* COUNT STAGES 1 AND 2
Xc1 h0 cnt0 rstb vdd vss divider_toggle
Xc2 cnt0 cnt1 rstb vdd vss divider_toggle

* COUNT STAGES 3 TO 9
Xc3 cnt1 cnt2 rstb vdd vss divider_toggle_static
Xc4 cnt2 cnt3 rstb vdd vss divider_toggle_static
Xc5 cnt3 cnt4 rstb vdd vss divider_toggle_static
Xc6 cnt4 cnt5 rstb vdd vss divider_toggle_static
Xc7 cnt5 cnt6 rstb vdd vss divider_toggle_static
Xc8 cnt6 cnt7 rstb vdd vss divider_toggle_static
Xc9 cnt7 cnt8 rstb vdd vss divider_toggle_static

* WIRE LOAD
Cw_ckb ckb vss {cwire}
Cw_ck ck vss {cwire}
Cw_s1b s1b vss {cwire}
Cw_fb fb vss {cwire}
Cw_j3 j3 vss {cwire}
Cw_f3 f3 vss {cwire}
Cw_j4 j4 vss {cwire}
Cw_f4 f4 vss {cwire}
Cw_j5 j5 vss {cwire}
Cw_f5 f5 vss {cwire}
Cw_f6 f6 vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_g3 g3 vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_g4 g4 vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_q5 q5 vss {cwire}
Cw_div_raw div_raw vss {cwire}
Cw_rstb rstb vss {cwire}
Cw_en1 en1 vss {cwire}
Cw_en2 en2 vss {cwire}
Cw_en3 en3 vss {cwire}
Cw_en4 en4 vss {cwire}
Cw_enb enb vss {cwire}
Cw_e1 e1 vss {cwire}
Cw_gck gck vss {cwire}
Cw_gm gm vss {cwire}
Cw_x0c x0c vss {cwire}
Cw_m0c m0c vss {cwire}
Cw_h0 h0 vss {cwire}
Cw_y0c y0c vss {cwire}
Cw_n0c n0c vss {cwire}
Cw_p0c p0c vss {cwire}
Cw_h0b h0b vss {cwire}
Cw_cnt_ring cnt_ring vss {cwire}
Cw_cnt0 cnt0 vss {cwire}
Cw_cnt1 cnt1 vss {cwire}
Cw_cnt2 cnt2 vss {cwire}
Cw_cnt3 cnt3 vss {cwire}
Cw_cnt4 cnt4 vss {cwire}
Cw_cnt5 cnt5 vss {cwire}
Cw_cnt6 cnt6 vss {cwire}
Cw_cnt7 cnt7 vss {cwire}
Cw_cnt8 cnt8 vss {cwire}
.ends

* JOHNSON SHIFT FLOP
* TSPC on the rising edge of ck. It inverts: q takes the complement of d.
.subckt divider_flop d ck q vdd vss
Npa a d vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}     $ 1 fin: shift stage with one flop load
Npb x ck a vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Nna x d vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Npc y ck vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Nnb y x b vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Nnc b ck vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Npd q y vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Nnd q ck c vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Nne c y vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Cw_a a vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_b b vss {cwire}
Cw_c c vss {cwire}
.ends

* COUNT TOGGLE STAGE
* TSPC on the falling edge of ck, fed back from its own q, and reset low through
* its precharge node y while ck rests low.
* Clocked devices sit next to the node that floats while they are off, and the
* data device next to y. The other order shares charge with the wired stack nodes
* and corrupted the count.
.subckt divider_toggle ck q rstb vdd vss
Nna x ck m vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}      $ 1 fin: ripple stage at half the rate of the one before
Nnb m q vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Npa x q vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Nnc y ck vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Npb y x n vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Npc n ck vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Nnd q y vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Npd q ck p vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Npe p y vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Npr y rstb vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}  $ 1 fin: reset only at rest, nothing to fight
Cw_x x vss {cwire}
Cw_m m vss {cwire}
Cw_y y vss {cwire}
Cw_n n vss {cwire}
Cw_p p vss {cwire}
.ends

* STATIC COUNT TOGGLE STAGE
* Master-slave flop of clocked inverters on the falling edge of ck, its master
* fed from qb. The master output drives the slave directly, so a short overlap of
* ck and ckb opens only pull-ups or only pull-downs and cannot pass a new state
* through both latches. Reset pulls m high through the master keeper, which works
* while ck rests low, and the lower stages bring ck low under div_rst.
.subckt divider_toggle_static ck q rstb vdd vss
Nnk ckb ck vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}   $ 1 fin: toggles at ring/8 at most (1.2 GHz at ff_cold) into one stage's clock
Npk ckb ck vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}

* MASTER
Npm1 um qb vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Npm2 m ckb um vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Nnm2 m ck dm vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Nnm1 dm qb vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Nnmi mb m vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Npmi mb m vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Npk1 uk mb vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Npk2 uk rstb vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Npk3 m ck uk vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Nnk3 m ckb dk1 vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Nnk1 dk1 mb dk2 vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Nnk2 dk2 rstb vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}

* SLAVE
Nps1 us m vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Nps2 q ck us vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Nns2 q ckb ds vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Nns1 ds m vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Nnsi qb q vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Npsi qb q vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Npf1 uf qb vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Npf2 q ckb uf vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Nnf2 q ck df vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Nnf1 df qb vss vss nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}

Cw_ckb ckb vss {cwire}
Cw_um um vss {cwire}
Cw_m m vss {cwire}
Cw_dm dm vss {cwire}
Cw_mb mb vss {cwire}
Cw_uk uk vss {cwire}
Cw_dk1 dk1 vss {cwire}
Cw_dk2 dk2 vss {cwire}
Cw_us us vss {cwire}
Cw_ds ds vss {cwire}
Cw_qb qb vss {cwire}
Cw_uf uf vss {cwire}
Cw_df df vss {cwire}
.ends
