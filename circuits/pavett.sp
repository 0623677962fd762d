.subckt pavett ref_in inj_en n_sel0 n_sel1 div_rst cnt_en band0 band1 band2 band3 band4 band5 fine0
+ fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29
+ fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43
+ fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57
+ fine58 fine59 fine60 fine61 fine62 ref_clk early div_clk clk_out cnt_ring cnt0 cnt1 cnt2 cnt3
+ cnt4 cnt5 cnt6 cnt7 cnt8 ref_fast vdd_ring vdd_refbuf vdd_ldo vdd_divider vdd_retime vdd_bbpd vdd_outbuf
+ vss

* RING SUPPLY
* The ring, its tap buffers, injgen and the bbpd's replicas of them run from vdd_ring, which the
* regulator senses at its own output. ref_fast comes from the sequencer; vdd_ring is a pin only
* so that a bench can probe it.
Xldo ref_fast vdd_ring ldo_vref vdd_ring vdd_ldo vss ldo

* REFERENCE AND INJECTION
Xrefbuf ref_in ref_clk vdd_refbuf vss refbuf
Xinjgen ref_clk inj_en inj_pulse vdd_ring vss injgen

* RING
Xring band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8
+ fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22
+ fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36
+ fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50
+ fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 inj_pulse ph0
+ ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_ring vss ring

* DIVIDED PATH
Xdivider ph0 n_sel0 n_sel1 div_rst cnt_en div_raw cnt_ring cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7
+ cnt8 vdd_divider vss divider
Xretime div_raw ph0 div_clk vdd_retime vss retime
Xbbpd ref_clk div_clk early n_sel0 n_sel1 vdd_ring vdd_bbpd vss bbpd

* OUTPUT
Xoutbuf ph2 clk_out vdd_outbuf vss outbuf

* WIRE LOADS BETWEEN BLOCKS
Cw_ref_clk ref_clk vss {cwire}
Cw_inj_pulse inj_pulse vss {cwire}
Cw_ph0 ph0 vss {cwire}
Cw_ph1 ph1 vss {cwire}
Cw_ph2 ph2 vss {cwire}
Cw_ph3 ph3 vss {cwire}
Cw_ph4 ph4 vss {cwire}
Cw_ph5 ph5 vss {cwire}
Cw_ph6 ph6 vss {cwire}
Cw_ph7 ph7 vss {cwire}
Cw_div_raw div_raw vss {cwire}
Cw_div_clk div_clk vss {cwire}
Cw_early early vss {cwire}
Cw_clk_out clk_out vss {cwire}
.ends pavett
