.subckt ldo ref_fast sense vref out vdd vss
* REFERENCE
* 0.857 vdd from the divider, filtered to about 23 us so that a supply step leaves the reference behind.
Rtop vdd tap {6k*res_scale} $ 42 kOhm in all: 17 uA, and a source of 5.1 kOhm for the bypass to charge through
Rbottom tap vss {36k*res_scale} $ 36 / 42 = 0.857
Rfilter tap vref {11.5meg*res_scale} $ 23 us with Cfilter, 16.6 us at ff_cold
Cfilter vref vss {2p*cap_scale} $ small, so the bypass settles it in 64 reference cycles

* FILTER BYPASS
* The switch's gate sits at vdd while it is open, above its source, to keep its leakage
* far below the filter resistor's 87 nS.
Nfast_n fast_b ref_fast vss vss nmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin} $ drives one gate
Nfast_p fast_b ref_fast vdd vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}
Nbypass vref fast_b tap vdd pmos_rvt l=20n nfin=16 asej={16*jct_area_fin} adej={16*jct_area_fin} psej={16*jct_perim_fin} pdej={16*jct_perim_fin} $ about 1 kOhm at 0.57 V and ss_hot: under 16 ns with the divider

* TAIL BIAS
* The bias branch runs from out, so the tail current does not follow vdd. Nstart turns the
* tail on while out is still low, because with no tail current the pass gate rests at vdd
* and out would stay at 0 V.
Rbias out bias {7.1k*res_scale} $ 35 uA at tt from 0.6 V
Nstart bias out vdd vdd pmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin} $ one fin: on at power-up, Vsg near 0.1 V once out is up
Nbias bias bias vss vss nmos_lvt l=40n nfin=10 asej={10*jct_area_fin} adej={10*jct_area_fin} psej={10*jct_perim_fin} pdej={10*jct_perim_fin} $ 4 uA a fin like the tail
Ntail tail bias vss vss nmos_lvt l=40n nfin=100 asej={100*jct_area_fin} adej={100*jct_area_fin} psej={100*jct_perim_fin} pdej={100*jct_perim_fin} $ 10 times the bias: 0.34 mA at tt

* ERROR AMPLIFIER
* sense is on the mirror's input side, so a rise of out raises the pass gate.
Nin_sense mirror sense tail vss nmos_rvt l=20n nfin=100 asej={100*jct_area_fin} adej={100*jct_area_fin} psej={100*jct_perim_fin} pdej={100*jct_perim_fin} $ 2 uA a fin: gm/Id near 15, 3 mS a side for the noise, rvt to raise the tail
Nin_ref gate vref tail vss nmos_rvt l=20n nfin=100 asej={100*jct_area_fin} adej={100*jct_area_fin} psej={100*jct_perim_fin} pdej={100*jct_perim_fin}
Nload_in mirror mirror vdd vdd pmos_slvt l=40n nfin=100 asej={100*jct_area_fin} adej={100*jct_area_fin} psej={100*jct_perim_fin} pdej={100*jct_perim_fin} $ 2 uA a fin: Vsg near 0.26 V at ss_hot, to leave the pair 0.2 V
Nload_out gate mirror vdd vdd pmos_slvt l=40n nfin=100 asej={100*jct_area_fin} adej={100*jct_area_fin} psej={100*jct_perim_fin} pdej={100*jct_perim_fin}

* PASS DEVICE
Npass out gate vdd vdd pmos_rvt l=20n nfin=6000 asej={6000*jct_area_fin} adej={6000*jct_area_fin} psej={6000*jct_perim_fin} pdej={6000*jct_perim_fin} $ 0.5 uA a fin at the 3 mA rating: gm/gds near 5 at the ss_hot dropout

* DECOUPLING
* The series resistor puts a zero near the crossover to recover the phase that the pass
* gate's pole takes. Cring stays on out directly, so the ring's switching current does not
* see the resistor.
Resr out esr {1.5*res_scale} $ zero at 350 MHz with Cout
Cout esr vss {300p*cap_scale} $ dominant pole
Cring out vss {30p*cap_scale} $ takes the series branch off above about 4 GHz

* WIRE LOAD
Cw_tap tap vss {cwire}
Cw_fast_b fast_b vss {cwire}
Cw_bias bias vss {cwire}
Cw_esr esr vss {cwire}
Cw_tail tail vss {cwire}
Cw_mirror mirror vss {cwire}
Cw_gate gate vss {cwire}
.ends
