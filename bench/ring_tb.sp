ring oscillator testbench

* CORNER
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7
.param res_scale=1.0
.param cap_scale=1.0
.include "../circuits/wireload.sp"
.include "../circuits/ring.sp"

.param band=32 fine=32

Vdd vdd 0 {vdd}
Vss vss 0 0

* BAND CODE
Vband0 drive_band0 0 {vdd*(floor(band/1)-2*floor(band/2))}
Rband0 drive_band0 band0 {1k*res_scale}
Vband1 drive_band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Rband1 drive_band1 band1 {1k*res_scale}
Vband2 drive_band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Rband2 drive_band2 band2 {1k*res_scale}
Vband3 drive_band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Rband3 drive_band3 band3 {1k*res_scale}
Vband4 drive_band4 0 {vdd*(floor(band/16)-2*floor(band/32))}
Rband4 drive_band4 band4 {1k*res_scale}
Vband5 drive_band5 0 {vdd*(floor(band/32)-2*floor(band/64))}
Rband5 drive_band5 band5 {1k*res_scale}

* FINE CODE
Vfine0 drive_fine0 0 {fine>0 ? vdd : 0}
Rfine0 drive_fine0 fine0 {1k*res_scale}
Vfine1 drive_fine1 0 {fine>1 ? vdd : 0}
Rfine1 drive_fine1 fine1 {1k*res_scale}
Vfine2 drive_fine2 0 {fine>2 ? vdd : 0}
Rfine2 drive_fine2 fine2 {1k*res_scale}
Vfine3 drive_fine3 0 {fine>3 ? vdd : 0}
Rfine3 drive_fine3 fine3 {1k*res_scale}
Vfine4 drive_fine4 0 {fine>4 ? vdd : 0}
Rfine4 drive_fine4 fine4 {1k*res_scale}
Vfine5 drive_fine5 0 {fine>5 ? vdd : 0}
Rfine5 drive_fine5 fine5 {1k*res_scale}
Vfine6 drive_fine6 0 {fine>6 ? vdd : 0}
Rfine6 drive_fine6 fine6 {1k*res_scale}
Vfine7 drive_fine7 0 {fine>7 ? vdd : 0}
Rfine7 drive_fine7 fine7 {1k*res_scale}
Vfine8 drive_fine8 0 {fine>8 ? vdd : 0}
Rfine8 drive_fine8 fine8 {1k*res_scale}
Vfine9 drive_fine9 0 {fine>9 ? vdd : 0}
Rfine9 drive_fine9 fine9 {1k*res_scale}
Vfine10 drive_fine10 0 {fine>10 ? vdd : 0}
Rfine10 drive_fine10 fine10 {1k*res_scale}
Vfine11 drive_fine11 0 {fine>11 ? vdd : 0}
Rfine11 drive_fine11 fine11 {1k*res_scale}
Vfine12 drive_fine12 0 {fine>12 ? vdd : 0}
Rfine12 drive_fine12 fine12 {1k*res_scale}
Vfine13 drive_fine13 0 {fine>13 ? vdd : 0}
Rfine13 drive_fine13 fine13 {1k*res_scale}
Vfine14 drive_fine14 0 {fine>14 ? vdd : 0}
Rfine14 drive_fine14 fine14 {1k*res_scale}
Vfine15 drive_fine15 0 {fine>15 ? vdd : 0}
Rfine15 drive_fine15 fine15 {1k*res_scale}
Vfine16 drive_fine16 0 {fine>16 ? vdd : 0}
Rfine16 drive_fine16 fine16 {1k*res_scale}
Vfine17 drive_fine17 0 {fine>17 ? vdd : 0}
Rfine17 drive_fine17 fine17 {1k*res_scale}
Vfine18 drive_fine18 0 {fine>18 ? vdd : 0}
Rfine18 drive_fine18 fine18 {1k*res_scale}
Vfine19 drive_fine19 0 {fine>19 ? vdd : 0}
Rfine19 drive_fine19 fine19 {1k*res_scale}
Vfine20 drive_fine20 0 {fine>20 ? vdd : 0}
Rfine20 drive_fine20 fine20 {1k*res_scale}
Vfine21 drive_fine21 0 {fine>21 ? vdd : 0}
Rfine21 drive_fine21 fine21 {1k*res_scale}
Vfine22 drive_fine22 0 {fine>22 ? vdd : 0}
Rfine22 drive_fine22 fine22 {1k*res_scale}
Vfine23 drive_fine23 0 {fine>23 ? vdd : 0}
Rfine23 drive_fine23 fine23 {1k*res_scale}
Vfine24 drive_fine24 0 {fine>24 ? vdd : 0}
Rfine24 drive_fine24 fine24 {1k*res_scale}
Vfine25 drive_fine25 0 {fine>25 ? vdd : 0}
Rfine25 drive_fine25 fine25 {1k*res_scale}
Vfine26 drive_fine26 0 {fine>26 ? vdd : 0}
Rfine26 drive_fine26 fine26 {1k*res_scale}
Vfine27 drive_fine27 0 {fine>27 ? vdd : 0}
Rfine27 drive_fine27 fine27 {1k*res_scale}
Vfine28 drive_fine28 0 {fine>28 ? vdd : 0}
Rfine28 drive_fine28 fine28 {1k*res_scale}
Vfine29 drive_fine29 0 {fine>29 ? vdd : 0}
Rfine29 drive_fine29 fine29 {1k*res_scale}
Vfine30 drive_fine30 0 {fine>30 ? vdd : 0}
Rfine30 drive_fine30 fine30 {1k*res_scale}
Vfine31 drive_fine31 0 {fine>31 ? vdd : 0}
Rfine31 drive_fine31 fine31 {1k*res_scale}
Vfine32 drive_fine32 0 {fine>32 ? vdd : 0}
Rfine32 drive_fine32 fine32 {1k*res_scale}
Vfine33 drive_fine33 0 {fine>33 ? vdd : 0}
Rfine33 drive_fine33 fine33 {1k*res_scale}
Vfine34 drive_fine34 0 {fine>34 ? vdd : 0}
Rfine34 drive_fine34 fine34 {1k*res_scale}
Vfine35 drive_fine35 0 {fine>35 ? vdd : 0}
Rfine35 drive_fine35 fine35 {1k*res_scale}
Vfine36 drive_fine36 0 {fine>36 ? vdd : 0}
Rfine36 drive_fine36 fine36 {1k*res_scale}
Vfine37 drive_fine37 0 {fine>37 ? vdd : 0}
Rfine37 drive_fine37 fine37 {1k*res_scale}
Vfine38 drive_fine38 0 {fine>38 ? vdd : 0}
Rfine38 drive_fine38 fine38 {1k*res_scale}
Vfine39 drive_fine39 0 {fine>39 ? vdd : 0}
Rfine39 drive_fine39 fine39 {1k*res_scale}
Vfine40 drive_fine40 0 {fine>40 ? vdd : 0}
Rfine40 drive_fine40 fine40 {1k*res_scale}
Vfine41 drive_fine41 0 {fine>41 ? vdd : 0}
Rfine41 drive_fine41 fine41 {1k*res_scale}
Vfine42 drive_fine42 0 {fine>42 ? vdd : 0}
Rfine42 drive_fine42 fine42 {1k*res_scale}
Vfine43 drive_fine43 0 {fine>43 ? vdd : 0}
Rfine43 drive_fine43 fine43 {1k*res_scale}
Vfine44 drive_fine44 0 {fine>44 ? vdd : 0}
Rfine44 drive_fine44 fine44 {1k*res_scale}
Vfine45 drive_fine45 0 {fine>45 ? vdd : 0}
Rfine45 drive_fine45 fine45 {1k*res_scale}
Vfine46 drive_fine46 0 {fine>46 ? vdd : 0}
Rfine46 drive_fine46 fine46 {1k*res_scale}
Vfine47 drive_fine47 0 {fine>47 ? vdd : 0}
Rfine47 drive_fine47 fine47 {1k*res_scale}
Vfine48 drive_fine48 0 {fine>48 ? vdd : 0}
Rfine48 drive_fine48 fine48 {1k*res_scale}
Vfine49 drive_fine49 0 {fine>49 ? vdd : 0}
Rfine49 drive_fine49 fine49 {1k*res_scale}
Vfine50 drive_fine50 0 {fine>50 ? vdd : 0}
Rfine50 drive_fine50 fine50 {1k*res_scale}
Vfine51 drive_fine51 0 {fine>51 ? vdd : 0}
Rfine51 drive_fine51 fine51 {1k*res_scale}
Vfine52 drive_fine52 0 {fine>52 ? vdd : 0}
Rfine52 drive_fine52 fine52 {1k*res_scale}
Vfine53 drive_fine53 0 {fine>53 ? vdd : 0}
Rfine53 drive_fine53 fine53 {1k*res_scale}
Vfine54 drive_fine54 0 {fine>54 ? vdd : 0}
Rfine54 drive_fine54 fine54 {1k*res_scale}
Vfine55 drive_fine55 0 {fine>55 ? vdd : 0}
Rfine55 drive_fine55 fine55 {1k*res_scale}
Vfine56 drive_fine56 0 {fine>56 ? vdd : 0}
Rfine56 drive_fine56 fine56 {1k*res_scale}
Vfine57 drive_fine57 0 {fine>57 ? vdd : 0}
Rfine57 drive_fine57 fine57 {1k*res_scale}
Vfine58 drive_fine58 0 {fine>58 ? vdd : 0}
Rfine58 drive_fine58 fine58 {1k*res_scale}
Vfine59 drive_fine59 0 {fine>59 ? vdd : 0}
Rfine59 drive_fine59 fine59 {1k*res_scale}
Vfine60 drive_fine60 0 {fine>60 ? vdd : 0}
Rfine60 drive_fine60 fine60 {1k*res_scale}
Vfine61 drive_fine61 0 {fine>61 ? vdd : 0}
Rfine61 drive_fine61 fine61 {1k*res_scale}
Vfine62 drive_fine62 0 {fine>62 ? vdd : 0}
Rfine62 drive_fine62 fine62 {1k*res_scale}

* INJECTION OFF
Vinj drive_inj 0 0
Rinj drive_inj inj_pulse {1k*res_scale}

Xring band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47
+ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62
+ inj_pulse ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss ring

* CLOCK LOADS
Nload0n load0 ph0 vss vss nmos_rvt l=20n nfin=4
Nload0p load0 ph0 vdd vdd pmos_rvt l=20n nfin=4
Cload0 load0 vss {cwire}
Nload2n load2 ph2 vss vss nmos_rvt l=20n nfin=2
Nload2p load2 ph2 vdd vdd pmos_rvt l=20n nfin=2
Cload2 load2 vss {cwire}

* START
* Start from one differential step at stage 0, so that the first cycle is clean and a single
* settling cycle is enough.
.ic v(xring.pos0)=0 v(xring.neg0)={vdd} v(xring.pos1)={vdd} v(xring.neg1)=0
.ic v(xring.pos2)=0 v(xring.neg2)={vdd} v(xring.pos3)={vdd} v(xring.neg3)=0

.option method=trap
.csparam half={vdd/2}
.csparam supply={vdd}

.control
tran 1p 3n
meas tran t_start when v(ph0)=$&half rise=2
meas tran t_end when v(ph0)=$&half rise=4
meas tran i_supply avg i(vdd) from=$&t_start to=$&t_end
let freq_ghz = 2/(t_end-t_start)/1e9
let power_uw = -i_supply*supply*1e6
print freq_ghz power_uw
.endc

.end
