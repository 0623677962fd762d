Pavett ring load on a fixed supply

* CORNER
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 res_scale=1.0 cap_scale=1.0
.include ../circuits/wireload.sp
.include ../circuits/junction.sp
.include ../circuits/ring.sp
.include ../circuits/retime.sp
.include ../circuits/outbuf.sp

* RUN
* ring_supply is the ring's own supply. The ring runs start_cycles before the measured cycles,
* and tstop must hold both.
.param band=6 fine=32 ring_supply=0.6 start_cycles=4 cycles=8 tstop=6n

Vring ring_supply_node 0 {ring_supply}
Vdd vdd 0 {vdd}
Vlow low 0 0

* BAND CODE
* Each code pin sees 2 kOhm, a kit buffer's output at mid swing.
Vband0 drive_band0 0 {vdd*(floor(band/1)-2*floor(band/2))}
Rband0 drive_band0 band0 2k
Vband1 drive_band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Rband1 drive_band1 band1 2k
Vband2 drive_band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Rband2 drive_band2 band2 2k
Vband3 drive_band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Rband3 drive_band3 band3 2k
Vband4 drive_band4 0 {vdd*(floor(band/16)-2*floor(band/32))}
Rband4 drive_band4 band4 2k
Vband5 drive_band5 0 {vdd*(floor(band/32)-2*floor(band/64))}
Rband5 drive_band5 band5 2k

* FINE CODE
Vfine0 drive_fine0 0 {fine>0 ? vdd : 0}
Rfine0 drive_fine0 fine0 2k
Vfine1 drive_fine1 0 {fine>1 ? vdd : 0}
Rfine1 drive_fine1 fine1 2k
Vfine2 drive_fine2 0 {fine>2 ? vdd : 0}
Rfine2 drive_fine2 fine2 2k
Vfine3 drive_fine3 0 {fine>3 ? vdd : 0}
Rfine3 drive_fine3 fine3 2k
Vfine4 drive_fine4 0 {fine>4 ? vdd : 0}
Rfine4 drive_fine4 fine4 2k
Vfine5 drive_fine5 0 {fine>5 ? vdd : 0}
Rfine5 drive_fine5 fine5 2k
Vfine6 drive_fine6 0 {fine>6 ? vdd : 0}
Rfine6 drive_fine6 fine6 2k
Vfine7 drive_fine7 0 {fine>7 ? vdd : 0}
Rfine7 drive_fine7 fine7 2k
Vfine8 drive_fine8 0 {fine>8 ? vdd : 0}
Rfine8 drive_fine8 fine8 2k
Vfine9 drive_fine9 0 {fine>9 ? vdd : 0}
Rfine9 drive_fine9 fine9 2k
Vfine10 drive_fine10 0 {fine>10 ? vdd : 0}
Rfine10 drive_fine10 fine10 2k
Vfine11 drive_fine11 0 {fine>11 ? vdd : 0}
Rfine11 drive_fine11 fine11 2k
Vfine12 drive_fine12 0 {fine>12 ? vdd : 0}
Rfine12 drive_fine12 fine12 2k
Vfine13 drive_fine13 0 {fine>13 ? vdd : 0}
Rfine13 drive_fine13 fine13 2k
Vfine14 drive_fine14 0 {fine>14 ? vdd : 0}
Rfine14 drive_fine14 fine14 2k
Vfine15 drive_fine15 0 {fine>15 ? vdd : 0}
Rfine15 drive_fine15 fine15 2k
Vfine16 drive_fine16 0 {fine>16 ? vdd : 0}
Rfine16 drive_fine16 fine16 2k
Vfine17 drive_fine17 0 {fine>17 ? vdd : 0}
Rfine17 drive_fine17 fine17 2k
Vfine18 drive_fine18 0 {fine>18 ? vdd : 0}
Rfine18 drive_fine18 fine18 2k
Vfine19 drive_fine19 0 {fine>19 ? vdd : 0}
Rfine19 drive_fine19 fine19 2k
Vfine20 drive_fine20 0 {fine>20 ? vdd : 0}
Rfine20 drive_fine20 fine20 2k
Vfine21 drive_fine21 0 {fine>21 ? vdd : 0}
Rfine21 drive_fine21 fine21 2k
Vfine22 drive_fine22 0 {fine>22 ? vdd : 0}
Rfine22 drive_fine22 fine22 2k
Vfine23 drive_fine23 0 {fine>23 ? vdd : 0}
Rfine23 drive_fine23 fine23 2k
Vfine24 drive_fine24 0 {fine>24 ? vdd : 0}
Rfine24 drive_fine24 fine24 2k
Vfine25 drive_fine25 0 {fine>25 ? vdd : 0}
Rfine25 drive_fine25 fine25 2k
Vfine26 drive_fine26 0 {fine>26 ? vdd : 0}
Rfine26 drive_fine26 fine26 2k
Vfine27 drive_fine27 0 {fine>27 ? vdd : 0}
Rfine27 drive_fine27 fine27 2k
Vfine28 drive_fine28 0 {fine>28 ? vdd : 0}
Rfine28 drive_fine28 fine28 2k
Vfine29 drive_fine29 0 {fine>29 ? vdd : 0}
Rfine29 drive_fine29 fine29 2k
Vfine30 drive_fine30 0 {fine>30 ? vdd : 0}
Rfine30 drive_fine30 fine30 2k
Vfine31 drive_fine31 0 {fine>31 ? vdd : 0}
Rfine31 drive_fine31 fine31 2k
Vfine32 drive_fine32 0 {fine>32 ? vdd : 0}
Rfine32 drive_fine32 fine32 2k
Vfine33 drive_fine33 0 {fine>33 ? vdd : 0}
Rfine33 drive_fine33 fine33 2k
Vfine34 drive_fine34 0 {fine>34 ? vdd : 0}
Rfine34 drive_fine34 fine34 2k
Vfine35 drive_fine35 0 {fine>35 ? vdd : 0}
Rfine35 drive_fine35 fine35 2k
Vfine36 drive_fine36 0 {fine>36 ? vdd : 0}
Rfine36 drive_fine36 fine36 2k
Vfine37 drive_fine37 0 {fine>37 ? vdd : 0}
Rfine37 drive_fine37 fine37 2k
Vfine38 drive_fine38 0 {fine>38 ? vdd : 0}
Rfine38 drive_fine38 fine38 2k
Vfine39 drive_fine39 0 {fine>39 ? vdd : 0}
Rfine39 drive_fine39 fine39 2k
Vfine40 drive_fine40 0 {fine>40 ? vdd : 0}
Rfine40 drive_fine40 fine40 2k
Vfine41 drive_fine41 0 {fine>41 ? vdd : 0}
Rfine41 drive_fine41 fine41 2k
Vfine42 drive_fine42 0 {fine>42 ? vdd : 0}
Rfine42 drive_fine42 fine42 2k
Vfine43 drive_fine43 0 {fine>43 ? vdd : 0}
Rfine43 drive_fine43 fine43 2k
Vfine44 drive_fine44 0 {fine>44 ? vdd : 0}
Rfine44 drive_fine44 fine44 2k
Vfine45 drive_fine45 0 {fine>45 ? vdd : 0}
Rfine45 drive_fine45 fine45 2k
Vfine46 drive_fine46 0 {fine>46 ? vdd : 0}
Rfine46 drive_fine46 fine46 2k
Vfine47 drive_fine47 0 {fine>47 ? vdd : 0}
Rfine47 drive_fine47 fine47 2k
Vfine48 drive_fine48 0 {fine>48 ? vdd : 0}
Rfine48 drive_fine48 fine48 2k
Vfine49 drive_fine49 0 {fine>49 ? vdd : 0}
Rfine49 drive_fine49 fine49 2k
Vfine50 drive_fine50 0 {fine>50 ? vdd : 0}
Rfine50 drive_fine50 fine50 2k
Vfine51 drive_fine51 0 {fine>51 ? vdd : 0}
Rfine51 drive_fine51 fine51 2k
Vfine52 drive_fine52 0 {fine>52 ? vdd : 0}
Rfine52 drive_fine52 fine52 2k
Vfine53 drive_fine53 0 {fine>53 ? vdd : 0}
Rfine53 drive_fine53 fine53 2k
Vfine54 drive_fine54 0 {fine>54 ? vdd : 0}
Rfine54 drive_fine54 fine54 2k
Vfine55 drive_fine55 0 {fine>55 ? vdd : 0}
Rfine55 drive_fine55 fine55 2k
Vfine56 drive_fine56 0 {fine>56 ? vdd : 0}
Rfine56 drive_fine56 fine56 2k
Vfine57 drive_fine57 0 {fine>57 ? vdd : 0}
Rfine57 drive_fine57 fine57 2k
Vfine58 drive_fine58 0 {fine>58 ? vdd : 0}
Rfine58 drive_fine58 fine58 2k
Vfine59 drive_fine59 0 {fine>59 ? vdd : 0}
Rfine59 drive_fine59 fine59 2k
Vfine60 drive_fine60 0 {fine>60 ? vdd : 0}
Rfine60 drive_fine60 fine60 2k
Vfine61 drive_fine61 0 {fine>61 ? vdd : 0}
Rfine61 drive_fine61 fine61 2k
Vfine62 drive_fine62 0 {fine>62 ? vdd : 0}
Rfine62 drive_fine62 fine62 2k

Xring band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47
+ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62
+ inj_pulse ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring_supply_node 0 ring

* NEXT STAGES
* As pavett/ring.py connects them: the injection input held low, retime, outbuf and the divider's
* first two clock stages, all on vdd.
Rinj low inj_pulse 2000
Xretime low ph0 div_clk vdd 0 retime
Xoutbuf ph2 clk_out vdd 0 outbuf
Cout clk_out 0 2e-14
Nnck1_divider divider_ckb ph0 0 0 nmos_rvt l=20n nfin=4 asej={4*jct_area_fin} adej={4*jct_area_fin} psej={4*jct_perim_fin} pdej={4*jct_perim_fin}
Npck1_divider divider_ckb ph0 vdd vdd pmos_rvt l=20n nfin=4 asej={4*jct_area_fin} adej={4*jct_area_fin} psej={4*jct_perim_fin} pdej={4*jct_perim_fin}
Nnck2_divider divider_ck divider_ckb 0 0 nmos_rvt l=20n nfin=6 asej={6*jct_area_fin} adej={6*jct_area_fin} psej={6*jct_perim_fin} pdej={6*jct_perim_fin}
Npck2_divider divider_ck divider_ckb vdd vdd pmos_rvt l=20n nfin=6 asej={6*jct_area_fin} adej={6*jct_area_fin} psej={6*jct_perim_fin} pdej={6*jct_perim_fin}
Nngc1_divider divider_gck divider_ckb 0 0 nmos_rvt l=20n nfin=1 asej={jct_area_fin} adej={jct_area_fin} psej={jct_perim_fin} pdej={jct_perim_fin}
Npgc1_divider divider_gm divider_ckb vdd vdd pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}
Cw_divider_ck divider_ck 0 {cwire}
Cw_divider_ckb divider_ckb 0 {cwire}
Cw_divider_gck divider_gck 0 {cwire}
Cw_divider_gm divider_gm 0 {cwire}
Cw_ph0 ph0 0 {cwire}
Cw_ph1 ph1 0 {cwire}
Cw_ph2 ph2 0 {cwire}
Cw_ph3 ph3 0 {cwire}
Cw_ph4 ph4 0 {cwire}
Cw_ph5 ph5 0 {cwire}
Cw_ph6 ph6 0 {cwire}
Cw_ph7 ph7 0 {cwire}
Cw_inj_pulse inj_pulse 0 {cwire}

* START
.ic v(xring.pos0)=0 v(xring.neg0)={ring_supply} v(xring.pos1)={ring_supply} v(xring.neg1)=0
.ic v(xring.pos2)=0 v(xring.neg2)={ring_supply} v(xring.pos3)={ring_supply} v(xring.neg3)=0

.option method=trap rshunt=1e9
.csparam half={ring_supply/2}
.csparam supply={ring_supply}
.csparam first={start_cycles}
.csparam last={start_cycles+cycles}
.csparam stop_time={tstop}

.control
pre_osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
pre_set num_threads=1
tran 2p $&stop_time uic
let pavett_tend = vecmax(time)
echo pavett_tend = $&pavett_tend
meas tran t_first when v(ph0)=$&half rise=$&first
meas tran t_last when v(ph0)=$&half rise=$&last
meas tran ring_current avg i(vring) from=$&t_first to=$&t_last
let measured = ($&last - $&first)
let frequency = measured/(t_last - t_first)
let current = -ring_current
echo ring_load supply $&supply
echo ring_load frequency $&frequency
echo ring_load current $&current
echo ring_load_end
.endc

.end
