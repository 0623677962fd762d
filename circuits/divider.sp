.subckt divider clk n_sel0 n_sel1 div_rst cnt_en div_raw cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 vdd vss

* CLOCK BUFFER
Nnck1 ckb clk vss vss nmos_rvt l=20n nfin=4     $ 4 fins: with the pmos, the 8-fin load the ring's dummies copy
Npck1 ckb clk vdd vdd pmos_rvt l=20n nfin=4     $ 4 fins: balanced with the nmos
Nnck2 ck ckb vss vss nmos_rvt l=20n nfin=6      $ 6 fins: 32 fins of flop clock gates at a fanout under 3
Npck2 ck ckb vdd vdd pmos_rvt l=20n nfin=6      $ 6 fins: balanced with the nmos

* RATIO DECODE
Nnsel s1b n_sel1 vss vss nmos_rvt l=20n nfin=1  $ 1 fin: static select
Npsel s1b n_sel1 vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin: static select

* JOHNSON FEEDBACK
* fb is low when (j3 and N < 8) or (j4 and N > 6) or (j5 and N = 9) or div_rst.
* The reset term shifts zeros through the chain, so clk must run for at least
* five cycles while div_rst is high. Change n_sel only under div_rst, because a
* shorter ring can be left in a state outside its own sequence.
Nnf3a fb j3 f3 vss nmos_rvt l=20n nfin=2        $ 2 fins: fb falls well inside a 5 GHz cycle at ff_cold
Nnf3b f3 s1b vss vss nmos_rvt l=20n nfin=2      $ 2 fins: matches its stack partner
Nnf4a fb j4 f4 vss nmos_rvt l=20n nfin=2        $ 2 fins: same pull-down strength as the j3 branch
Nnf4b f4 n_sel0 vss vss nmos_rvt l=20n nfin=2   $ 2 fins: matches its stack partner
Nnf4c f4 n_sel1 vss vss nmos_rvt l=20n nfin=2   $ 2 fins: matches its stack partner
Nnf5a fb j5 f5 vss nmos_rvt l=20n nfin=2        $ 2 fins: three-high stack, only used at N = 9
Nnf5b f5 n_sel0 f6 vss nmos_rvt l=20n nfin=2    $ 2 fins: matches its stack partner
Nnf5c f6 n_sel1 vss vss nmos_rvt l=20n nfin=2   $ 2 fins: matches its stack partner
Nnfr fb div_rst vss vss nmos_rvt l=20n nfin=1   $ 1 fin: reset has five cycles to act
Npf3a g1 j3 vdd vdd pmos_rvt l=20n nfin=2       $ 2 fins: four-high pull-up must rise inside 278 ps at ss_hot
Npf3b g1 s1b vdd vdd pmos_rvt l=20n nfin=2      $ 2 fins: same stack
Npf4a g3 j4 g1 vdd pmos_rvt l=20n nfin=2        $ 2 fins: same stack
Npf4b g2 n_sel0 g1 vdd pmos_rvt l=20n nfin=2    $ 2 fins: same stack
Npf4c g3 n_sel1 g2 vdd pmos_rvt l=20n nfin=2    $ 2 fins: same stack
Npf5a g4 j5 g3 vdd pmos_rvt l=20n nfin=2        $ 2 fins: same stack
Npf5b g4 n_sel0 g3 vdd pmos_rvt l=20n nfin=2    $ 2 fins: same stack
Npf5c g4 n_sel1 g3 vdd pmos_rvt l=20n nfin=2    $ 2 fins: same stack
Npfr fb div_rst g4 vdd pmos_rvt l=20n nfin=2    $ 2 fins: last device of the pull-up stack

* JOHNSON STAGE 1
Np1a a1 fb vdd vdd pmos_rvt l=20n nfin=2        $ 2 fins: fb arrives late in the cycle, so stage 1 samples fast
Np1b x1 ck a1 vdd pmos_rvt l=20n nfin=2        $ 2 fins: same stack
Nn1a x1 fb vss vss nmos_rvt l=20n nfin=1        $ 1 fin: single device against the pmos stack
Np1c y1 ck vdd vdd pmos_rvt l=20n nfin=1         $ 1 fin: precharge has half a cycle
Nn1b y1 x1 b1 vss nmos_rvt l=20n nfin=2        $ 2 fins: evaluation sets clk to div_raw
Nn1c b1 ck vss vss nmos_rvt l=20n nfin=2         $ 2 fins: same stack
Np1d q1 y1 vdd vdd pmos_rvt l=20n nfin=2         $ 2 fins: drives the output inverter and stage 2
Nn1d q1 ck c1 vss nmos_rvt l=20n nfin=2         $ 2 fins: same as the pull-up
Nn1e c1 y1 vss vss nmos_rvt l=20n nfin=2         $ 2 fins: same stack

* JOHNSON STAGE 2
Np2a a2 q1 vdd vdd pmos_rvt l=20n nfin=1        $ 1 fin: shift stage, one flop load
Np2b x2 ck a2 vdd pmos_rvt l=20n nfin=1        $ 1 fin: shift stage
Nn2a x2 q1 vss vss nmos_rvt l=20n nfin=1        $ 1 fin: shift stage
Np2c y2 ck vdd vdd pmos_rvt l=20n nfin=1         $ 1 fin: shift stage
Nn2b y2 x2 b2 vss nmos_rvt l=20n nfin=1        $ 1 fin: shift stage
Nn2c b2 ck vss vss nmos_rvt l=20n nfin=1         $ 1 fin: shift stage
Np2d q2 y2 vdd vdd pmos_rvt l=20n nfin=1         $ 1 fin: shift stage
Nn2d q2 ck c2 vss nmos_rvt l=20n nfin=1         $ 1 fin: shift stage
Nn2e c2 y2 vss vss nmos_rvt l=20n nfin=1         $ 1 fin: shift stage

* JOHNSON STAGE 3
Np3a a3 q2 vdd vdd pmos_rvt l=20n nfin=1        $ 1 fin: shift stage, one flop load
Np3b x3 ck a3 vdd pmos_rvt l=20n nfin=1        $ 1 fin: shift stage
Nn3a x3 q2 vss vss nmos_rvt l=20n nfin=1        $ 1 fin: shift stage
Np3c y3 ck vdd vdd pmos_rvt l=20n nfin=1         $ 1 fin: shift stage
Nn3b y3 x3 b3 vss nmos_rvt l=20n nfin=1        $ 1 fin: shift stage
Nn3c b3 ck vss vss nmos_rvt l=20n nfin=1         $ 1 fin: shift stage
Np3d q3 y3 vdd vdd pmos_rvt l=20n nfin=1         $ 1 fin: shift stage
Nn3d q3 ck c3 vss nmos_rvt l=20n nfin=1         $ 1 fin: shift stage
Nn3e c3 y3 vss vss nmos_rvt l=20n nfin=1         $ 1 fin: shift stage
Nn3f j3 q3 vss vss nmos_rvt l=20n nfin=1         $ 1 fin: drives two feedback gates
Np3f j3 q3 vdd vdd pmos_rvt l=20n nfin=1         $ 1 fin: drives two feedback gates

* JOHNSON STAGE 4
Np4a a4 q3 vdd vdd pmos_rvt l=20n nfin=1        $ 1 fin: shift stage, one flop load
Np4b x4 ck a4 vdd pmos_rvt l=20n nfin=1        $ 1 fin: shift stage
Nn4a x4 q3 vss vss nmos_rvt l=20n nfin=1        $ 1 fin: shift stage
Np4c y4 ck vdd vdd pmos_rvt l=20n nfin=1         $ 1 fin: shift stage
Nn4b y4 x4 b4 vss nmos_rvt l=20n nfin=1        $ 1 fin: shift stage
Nn4c b4 ck vss vss nmos_rvt l=20n nfin=1         $ 1 fin: shift stage
Np4d j4 y4 vdd vdd pmos_rvt l=20n nfin=1         $ 1 fin: shift stage
Nn4d j4 ck c4 vss nmos_rvt l=20n nfin=1         $ 1 fin: shift stage
Nn4e c4 y4 vss vss nmos_rvt l=20n nfin=1         $ 1 fin: shift stage

* JOHNSON STAGE 5
Np5a a5 j4 vdd vdd pmos_rvt l=20n nfin=1        $ 1 fin: shift stage, one flop load
Np5b x5 ck a5 vdd pmos_rvt l=20n nfin=1        $ 1 fin: shift stage
Nn5a x5 j4 vss vss nmos_rvt l=20n nfin=1        $ 1 fin: shift stage
Np5c y5 ck vdd vdd pmos_rvt l=20n nfin=1         $ 1 fin: shift stage
Nn5b y5 x5 b5 vss nmos_rvt l=20n nfin=1        $ 1 fin: shift stage
Nn5c b5 ck vss vss nmos_rvt l=20n nfin=1         $ 1 fin: shift stage
Np5d q5 y5 vdd vdd pmos_rvt l=20n nfin=1         $ 1 fin: shift stage
Nn5d q5 ck c5 vss nmos_rvt l=20n nfin=1         $ 1 fin: shift stage
Nn5e c5 y5 vss vss nmos_rvt l=20n nfin=1         $ 1 fin: shift stage
Nn5f j5 q5 vss vss nmos_rvt l=20n nfin=1         $ 1 fin: drives two feedback gates
Np5f j5 q5 vdd vdd pmos_rvt l=20n nfin=1         $ 1 fin: drives two feedback gates

* OUTPUT
Nnout div_raw q1 vss vss nmos_rvt l=20n nfin=2  $ 2 fins: drives the retime flop input and its wire
Npout div_raw q1 vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: balanced with the nmos

* COUNT GATING
* The count stages toggle on the falling edge of their clock and are reset through
* their precharge node. The gated clock therefore rests low, and then no reset
* device fights a clocked device.
* The stopped count is held on floating nodes. In the schematic it held for
* 40 ns at ss_hot and about 1 us at tt before a stage flipped, so the count
* must be read soon after cnt_en falls.
Nnrst rstb div_rst vss vss nmos_rvt l=20n nfin=1    $ 1 fin: static
Nprst rstb div_rst vdd vdd pmos_rvt l=20n nfin=1    $ 1 fin: static
Nnen1 enb cnt_en e1 vss nmos_rvt l=20n nfin=1       $ 1 fin: cnt_en moves once per count window
Nnen2 e1 rstb vss vss nmos_rvt l=20n nfin=1         $ 1 fin: same stack
Npen1 enb cnt_en vdd vdd pmos_rvt l=20n nfin=1      $ 1 fin: cnt_en moves once per count window
Npen2 enb rstb vdd vdd pmos_rvt l=20n nfin=1        $ 1 fin: held off by reset
Nngc1 gck ckb vss vss nmos_rvt l=20n nfin=1         $ 1 fin: one device pulls down, the pmos pair is stacked
Nngc2 gck enb vss vss nmos_rvt l=20n nfin=1         $ 1 fin: holds the gated clock low
Npgc1 gm ckb vdd vdd pmos_rvt l=20n nfin=2          $ 2 fins: stacked pair keeps the gated clock edge sharp at 8 GHz
Npgc2 gck enb gm vdd pmos_rvt l=20n nfin=2          $ 2 fins: same stack

* COUNT STAGE 0 (divide by 2)
* Clocked devices sit next to the node that floats while they are off, and
* the data device next to y. The other order shares charge with the wired
* stack nodes and corrupted the count.
Nnc0a x0c gck m0c vss nmos_rvt l=20n nfin=2     $ 2 fins: toggles at the full clock rate
Nnc0b m0c h0 vss vss nmos_rvt l=20n nfin=2     $ 2 fins: full-rate stage
Npc0a x0c h0 vdd vdd pmos_rvt l=20n nfin=2     $ 2 fins: full-rate stage
Nnc0c y0c gck vss vss nmos_rvt l=20n nfin=2     $ 2 fins: full-rate stage
Npc0b y0c x0c n0c vdd pmos_rvt l=20n nfin=2     $ 2 fins: full-rate stage
Npc0c n0c gck vdd vdd pmos_rvt l=20n nfin=2     $ 2 fins: full-rate stage
Nnc0d h0 y0c vss vss nmos_rvt l=20n nfin=2     $ 2 fins: full-rate stage
Npc0d h0 gck p0c vdd pmos_rvt l=20n nfin=2     $ 2 fins: full-rate stage
Npc0e p0c y0c vdd vdd pmos_rvt l=20n nfin=2     $ 2 fins: full-rate stage
Npc0r y0c rstb vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: reset only at rest, nothing to fight

* COUNT STAGE 1
Nnc1a x1c h0 m1c vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage at half the rate of the one before
Nnc1b m1c cnt0 vss vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc1a x1c cnt0 vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Nnc1c y1c h0 vss vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc1b y1c x1c n1c vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc1c n1c h0 vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Nnc1d cnt0 y1c vss vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc1d cnt0 h0 p1c vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc1e p1c y1c vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc1r y1c rstb vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: reset only at rest, nothing to fight

* COUNT STAGE 2
Nnc2a x2c cnt0 m2c vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage at half the rate of the one before
Nnc2b m2c cnt1 vss vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc2a x2c cnt1 vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Nnc2c y2c cnt0 vss vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc2b y2c x2c n2c vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc2c n2c cnt0 vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Nnc2d cnt1 y2c vss vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc2d cnt1 cnt0 p2c vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc2e p2c y2c vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc2r y2c rstb vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: reset only at rest, nothing to fight

* COUNT STAGE 3
Nnc3a x3c cnt1 m3c vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage at half the rate of the one before
Nnc3b m3c cnt2 vss vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc3a x3c cnt2 vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Nnc3c y3c cnt1 vss vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc3b y3c x3c n3c vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc3c n3c cnt1 vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Nnc3d cnt2 y3c vss vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc3d cnt2 cnt1 p3c vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc3e p3c y3c vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc3r y3c rstb vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: reset only at rest, nothing to fight

* COUNT STAGE 4
Nnc4a x4c cnt2 m4c vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage at half the rate of the one before
Nnc4b m4c cnt3 vss vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc4a x4c cnt3 vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Nnc4c y4c cnt2 vss vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc4b y4c x4c n4c vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc4c n4c cnt2 vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Nnc4d cnt3 y4c vss vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc4d cnt3 cnt2 p4c vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc4e p4c y4c vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc4r y4c rstb vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: reset only at rest, nothing to fight

* COUNT STAGE 5
Nnc5a x5c cnt3 m5c vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage at half the rate of the one before
Nnc5b m5c cnt4 vss vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc5a x5c cnt4 vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Nnc5c y5c cnt3 vss vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc5b y5c x5c n5c vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc5c n5c cnt3 vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Nnc5d cnt4 y5c vss vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc5d cnt4 cnt3 p5c vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc5e p5c y5c vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc5r y5c rstb vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: reset only at rest, nothing to fight

* COUNT STAGE 6
Nnc6a x6c cnt4 m6c vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage at half the rate of the one before
Nnc6b m6c cnt5 vss vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc6a x6c cnt5 vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Nnc6c y6c cnt4 vss vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc6b y6c x6c n6c vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc6c n6c cnt4 vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Nnc6d cnt5 y6c vss vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc6d cnt5 cnt4 p6c vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc6e p6c y6c vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc6r y6c rstb vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: reset only at rest, nothing to fight

* COUNT STAGE 7
Nnc7a x7c cnt5 m7c vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage at half the rate of the one before
Nnc7b m7c cnt6 vss vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc7a x7c cnt6 vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Nnc7c y7c cnt5 vss vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc7b y7c x7c n7c vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc7c n7c cnt5 vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Nnc7d cnt6 y7c vss vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc7d cnt6 cnt5 p7c vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc7e p7c y7c vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc7r y7c rstb vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: reset only at rest, nothing to fight

* COUNT STAGE 8
Nnc8a x8c cnt6 m8c vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage at half the rate of the one before
Nnc8b m8c cnt7 vss vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc8a x8c cnt7 vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Nnc8c y8c cnt6 vss vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc8b y8c x8c n8c vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc8c n8c cnt6 vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Nnc8d cnt7 y8c vss vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc8d cnt7 cnt6 p8c vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc8e p8c y8c vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc8r y8c rstb vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: reset only at rest, nothing to fight

* COUNT STAGE 9
Nnc9a x9c cnt7 m9c vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage at half the rate of the one before
Nnc9b m9c cnt8 vss vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc9a x9c cnt8 vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Nnc9c y9c cnt7 vss vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc9b y9c x9c n9c vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc9c n9c cnt7 vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Nnc9d cnt8 y9c vss vss nmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc9d cnt8 cnt7 p9c vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc9e p9c y9c vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: ripple stage
Npc9r y9c rstb vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: reset only at rest, nothing to fight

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
Cw_a2 a2 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_c2 c2 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_y3 y3 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_c3 c3 vss {cwire}
Cw_a4 a4 vss {cwire}
Cw_x4 x4 vss {cwire}
Cw_y4 y4 vss {cwire}
Cw_b4 b4 vss {cwire}
Cw_c4 c4 vss {cwire}
Cw_a5 a5 vss {cwire}
Cw_x5 x5 vss {cwire}
Cw_y5 y5 vss {cwire}
Cw_b5 b5 vss {cwire}
Cw_q5 q5 vss {cwire}
Cw_c5 c5 vss {cwire}
Cw_div_raw div_raw vss {cwire}
Cw_rstb rstb vss {cwire}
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
Cw_x1c x1c vss {cwire}
Cw_m1c m1c vss {cwire}
Cw_cnt0 cnt0 vss {cwire}
Cw_y1c y1c vss {cwire}
Cw_n1c n1c vss {cwire}
Cw_p1c p1c vss {cwire}
Cw_x2c x2c vss {cwire}
Cw_m2c m2c vss {cwire}
Cw_cnt1 cnt1 vss {cwire}
Cw_y2c y2c vss {cwire}
Cw_n2c n2c vss {cwire}
Cw_p2c p2c vss {cwire}
Cw_x3c x3c vss {cwire}
Cw_m3c m3c vss {cwire}
Cw_cnt2 cnt2 vss {cwire}
Cw_y3c y3c vss {cwire}
Cw_n3c n3c vss {cwire}
Cw_p3c p3c vss {cwire}
Cw_x4c x4c vss {cwire}
Cw_m4c m4c vss {cwire}
Cw_cnt3 cnt3 vss {cwire}
Cw_y4c y4c vss {cwire}
Cw_n4c n4c vss {cwire}
Cw_p4c p4c vss {cwire}
Cw_x5c x5c vss {cwire}
Cw_m5c m5c vss {cwire}
Cw_cnt4 cnt4 vss {cwire}
Cw_y5c y5c vss {cwire}
Cw_n5c n5c vss {cwire}
Cw_p5c p5c vss {cwire}
Cw_x6c x6c vss {cwire}
Cw_m6c m6c vss {cwire}
Cw_cnt5 cnt5 vss {cwire}
Cw_y6c y6c vss {cwire}
Cw_n6c n6c vss {cwire}
Cw_p6c p6c vss {cwire}
Cw_x7c x7c vss {cwire}
Cw_m7c m7c vss {cwire}
Cw_cnt6 cnt6 vss {cwire}
Cw_y7c y7c vss {cwire}
Cw_n7c n7c vss {cwire}
Cw_p7c p7c vss {cwire}
Cw_x8c x8c vss {cwire}
Cw_m8c m8c vss {cwire}
Cw_cnt7 cnt7 vss {cwire}
Cw_y8c y8c vss {cwire}
Cw_n8c n8c vss {cwire}
Cw_p8c p8c vss {cwire}
Cw_x9c x9c vss {cwire}
Cw_m9c m9c vss {cwire}
Cw_cnt8 cnt8 vss {cwire}
Cw_y9c y9c vss {cwire}
Cw_n9c n9c vss {cwire}
Cw_p9c p9c vss {cwire}

.ends
