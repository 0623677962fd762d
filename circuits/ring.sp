.subckt ring band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47
+ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62
+ inj_pulse ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* CORE STAGES
* Stage 0 takes stage 3 crossed, so the differential loop inverts and the 8 nodes sit 45 degrees apart.
Nmn_pos0 pos0 neg3 vss vss nmos_rvt l=40n nfin=48 $ 40 nm for flicker, width sets the top band
Nmp_pos0 pos0 neg3 vdd vdd pmos_rvt l=40n nfin=48 $ same drive as the nmos
Nmn_neg0 neg0 pos3 vss vss nmos_rvt l=40n nfin=48 $ mirror of the pos side
Nmp_neg0 neg0 pos3 vdd vdd pmos_rvt l=40n nfin=48 $ mirror of the pos side
Nkn_pos0 pos0 neg0 vss vss nmos_rvt l=40n nfin=36 $ 3/4 of the drive breaks the common-mode latch
Nkp_pos0 pos0 neg0 vdd vdd pmos_rvt l=40n nfin=36 $ same as keeper nmos
Nkn_neg0 neg0 pos0 vss vss nmos_rvt l=40n nfin=36 $ mirror keeper
Nkp_neg0 neg0 pos0 vdd vdd pmos_rvt l=40n nfin=36 $ mirror keeper

Nmn_pos1 pos1 pos0 vss vss nmos_rvt l=40n nfin=48 $ 40 nm for flicker, width sets the top band
Nmp_pos1 pos1 pos0 vdd vdd pmos_rvt l=40n nfin=48 $ same drive as the nmos
Nmn_neg1 neg1 neg0 vss vss nmos_rvt l=40n nfin=48 $ mirror of the pos side
Nmp_neg1 neg1 neg0 vdd vdd pmos_rvt l=40n nfin=48 $ mirror of the pos side
Nkn_pos1 pos1 neg1 vss vss nmos_rvt l=40n nfin=36 $ 3/4 of the drive breaks the common-mode latch
Nkp_pos1 pos1 neg1 vdd vdd pmos_rvt l=40n nfin=36 $ same as keeper nmos
Nkn_neg1 neg1 pos1 vss vss nmos_rvt l=40n nfin=36 $ mirror keeper
Nkp_neg1 neg1 pos1 vdd vdd pmos_rvt l=40n nfin=36 $ mirror keeper

Nmn_pos2 pos2 pos1 vss vss nmos_rvt l=40n nfin=48 $ 40 nm for flicker, width sets the top band
Nmp_pos2 pos2 pos1 vdd vdd pmos_rvt l=40n nfin=48 $ same drive as the nmos
Nmn_neg2 neg2 neg1 vss vss nmos_rvt l=40n nfin=48 $ mirror of the pos side
Nmp_neg2 neg2 neg1 vdd vdd pmos_rvt l=40n nfin=48 $ mirror of the pos side
Nkn_pos2 pos2 neg2 vss vss nmos_rvt l=40n nfin=36 $ 3/4 of the drive breaks the common-mode latch
Nkp_pos2 pos2 neg2 vdd vdd pmos_rvt l=40n nfin=36 $ same as keeper nmos
Nkn_neg2 neg2 pos2 vss vss nmos_rvt l=40n nfin=36 $ mirror keeper
Nkp_neg2 neg2 pos2 vdd vdd pmos_rvt l=40n nfin=36 $ mirror keeper

Nmn_pos3 pos3 pos2 vss vss nmos_rvt l=40n nfin=48 $ 40 nm for flicker, width sets the top band
Nmp_pos3 pos3 pos2 vdd vdd pmos_rvt l=40n nfin=48 $ same drive as the nmos
Nmn_neg3 neg3 neg2 vss vss nmos_rvt l=40n nfin=48 $ mirror of the pos side
Nmp_neg3 neg3 neg2 vdd vdd pmos_rvt l=40n nfin=48 $ mirror of the pos side
Nkn_pos3 pos3 neg3 vss vss nmos_rvt l=40n nfin=36 $ 3/4 of the drive breaks the common-mode latch
Nkp_pos3 pos3 neg3 vdd vdd pmos_rvt l=40n nfin=36 $ same as keeper nmos
Nkn_neg3 neg3 pos3 vss vss nmos_rvt l=40n nfin=36 $ mirror keeper
Nkp_neg3 neg3 pos3 vdd vdd pmos_rvt l=40n nfin=36 $ mirror keeper

* FIXED LOAD
Cfix_pos0 pos0 vss {15.1f*cap_scale} $ puts band 0 near 6 GHz, room for the slow corner
Cfix_pos1 pos1 vss {15.1f*cap_scale} $ puts band 0 near 6 GHz, room for the slow corner
Cfix_pos2 pos2 vss {15.1f*cap_scale} $ puts band 0 near 6 GHz, room for the slow corner
Cfix_pos3 pos3 vss {15.1f*cap_scale} $ puts band 0 near 6 GHz, room for the slow corner
Cfix_neg0 neg0 vss {15.1f*cap_scale} $ puts band 0 near 6 GHz, room for the slow corner
Cfix_neg1 neg1 vss {15.1f*cap_scale} $ puts band 0 near 6 GHz, room for the slow corner
Cfix_neg2 neg2 vss {15.1f*cap_scale} $ puts band 0 near 6 GHz, room for the slow corner
Cfix_neg3 neg3 vss {15.1f*cap_scale} $ puts band 0 near 6 GHz, room for the slow corner

* INJECTION
Ninj pos0 inj_pulse neg0 vss nmos_slvt l=20n nfin=6 $ beta near 0.33 with a 35 ps pulse

* TAP BUFFERS
Ntn0 ph0 neg0 vss vss nmos_rvt l=20n nfin=2 $ drives 8 fins of clock input
Ntp0 ph0 neg0 vdd vdd pmos_rvt l=20n nfin=2 $ balanced rise and fall
Ntn1 ph1 pos1 vss vss nmos_rvt l=20n nfin=2 $ drives 8 fins of clock input
Ntp1 ph1 pos1 vdd vdd pmos_rvt l=20n nfin=2 $ balanced rise and fall
Ntn2 ph2 neg2 vss vss nmos_rvt l=20n nfin=2 $ drives 8 fins of clock input
Ntp2 ph2 neg2 vdd vdd pmos_rvt l=20n nfin=2 $ balanced rise and fall
Ntn3 ph3 pos3 vss vss nmos_rvt l=20n nfin=2 $ drives 8 fins of clock input
Ntp3 ph3 pos3 vdd vdd pmos_rvt l=20n nfin=2 $ balanced rise and fall
Ntn4 ph4 pos0 vss vss nmos_rvt l=20n nfin=2 $ drives 8 fins of clock input
Ntp4 ph4 pos0 vdd vdd pmos_rvt l=20n nfin=2 $ balanced rise and fall
Ntn5 ph5 neg1 vss vss nmos_rvt l=20n nfin=2 $ drives 8 fins of clock input
Ntp5 ph5 neg1 vdd vdd pmos_rvt l=20n nfin=2 $ balanced rise and fall
Ntn6 ph6 pos2 vss vss nmos_rvt l=20n nfin=2 $ drives 8 fins of clock input
Ntp6 ph6 pos2 vdd vdd pmos_rvt l=20n nfin=2 $ balanced rise and fall
Ntn7 ph7 neg3 vss vss nmos_rvt l=20n nfin=2 $ drives 8 fins of clock input
Ntp7 ph7 neg3 vdd vdd pmos_rvt l=20n nfin=2 $ balanced rise and fall

* DUMMY LOADS
Ndn1 dummy1 ph1 vss vss nmos_rvt l=20n nfin=4 $ copies the 8-fin clock load on ph0
Ndp1 dummy1 ph1 vdd vdd pmos_rvt l=20n nfin=4 $ copies the 8-fin clock load on ph0
Ndn3 dummy3 ph3 vss vss nmos_rvt l=20n nfin=4 $ copies the 8-fin clock load on ph0
Ndp3 dummy3 ph3 vdd vdd pmos_rvt l=20n nfin=4 $ copies the 8-fin clock load on ph0
Ndn4 dummy4 ph4 vss vss nmos_rvt l=20n nfin=4 $ copies the 8-fin clock load on ph0
Ndp4 dummy4 ph4 vdd vdd pmos_rvt l=20n nfin=4 $ copies the 8-fin clock load on ph0
Ndn5 dummy5 ph5 vss vss nmos_rvt l=20n nfin=4 $ copies the 8-fin clock load on ph0
Ndp5 dummy5 ph5 vdd vdd pmos_rvt l=20n nfin=4 $ copies the 8-fin clock load on ph0
Ndn6 dummy6 ph6 vss vss nmos_rvt l=20n nfin=4 $ copies the 8-fin clock load on ph0
Ndp6 dummy6 ph6 vdd vdd pmos_rvt l=20n nfin=4 $ copies the 8-fin clock load on ph0
Ndn7 dummy7 ph7 vss vss nmos_rvt l=20n nfin=4 $ copies the 8-fin clock load on ph0
Ndp7 dummy7 ph7 vdd vdd pmos_rvt l=20n nfin=4 $ copies the 8-fin clock load on ph0
Ndn2 dummy2 ph2 vss vss nmos_rvt l=20n nfin=2 $ tops the output buffer input up to 8 fins
Ndp2 dummy2 ph2 vdd vdd pmos_rvt l=20n nfin=2 $ tops the output buffer input up to 8 fins

* BAND ARRAY
* Switch fins scale with the capacitor, so every bit sees the same RC and the binary weights hold.
Nb0_pos0 pos0 band0 sb0_pos0 vss nmos_slvt l=20n nfin=2 $ 2 fins per 2.39 fF
Cb0_pos0 sb0_pos0 vss {2.39f*cap_scale} $ weight 1
Nb0_pos1 pos1 band0 sb0_pos1 vss nmos_slvt l=20n nfin=2 $ 2 fins per 2.39 fF
Cb0_pos1 sb0_pos1 vss {2.39f*cap_scale} $ weight 1
Nb0_pos2 pos2 band0 sb0_pos2 vss nmos_slvt l=20n nfin=2 $ 2 fins per 2.39 fF
Cb0_pos2 sb0_pos2 vss {2.39f*cap_scale} $ weight 1
Nb0_pos3 pos3 band0 sb0_pos3 vss nmos_slvt l=20n nfin=2 $ 2 fins per 2.39 fF
Cb0_pos3 sb0_pos3 vss {2.39f*cap_scale} $ weight 1
Nb0_neg0 neg0 band0 sb0_neg0 vss nmos_slvt l=20n nfin=2 $ 2 fins per 2.39 fF
Cb0_neg0 sb0_neg0 vss {2.39f*cap_scale} $ weight 1
Nb0_neg1 neg1 band0 sb0_neg1 vss nmos_slvt l=20n nfin=2 $ 2 fins per 2.39 fF
Cb0_neg1 sb0_neg1 vss {2.39f*cap_scale} $ weight 1
Nb0_neg2 neg2 band0 sb0_neg2 vss nmos_slvt l=20n nfin=2 $ 2 fins per 2.39 fF
Cb0_neg2 sb0_neg2 vss {2.39f*cap_scale} $ weight 1
Nb0_neg3 neg3 band0 sb0_neg3 vss nmos_slvt l=20n nfin=2 $ 2 fins per 2.39 fF
Cb0_neg3 sb0_neg3 vss {2.39f*cap_scale} $ weight 1
Nb1_pos0 pos0 band1 sb1_pos0 vss nmos_slvt l=20n nfin=4 $ 2 fins per 2.39 fF
Cb1_pos0 sb1_pos0 vss {4.78f*cap_scale} $ weight 2
Nb1_pos1 pos1 band1 sb1_pos1 vss nmos_slvt l=20n nfin=4 $ 2 fins per 2.39 fF
Cb1_pos1 sb1_pos1 vss {4.78f*cap_scale} $ weight 2
Nb1_pos2 pos2 band1 sb1_pos2 vss nmos_slvt l=20n nfin=4 $ 2 fins per 2.39 fF
Cb1_pos2 sb1_pos2 vss {4.78f*cap_scale} $ weight 2
Nb1_pos3 pos3 band1 sb1_pos3 vss nmos_slvt l=20n nfin=4 $ 2 fins per 2.39 fF
Cb1_pos3 sb1_pos3 vss {4.78f*cap_scale} $ weight 2
Nb1_neg0 neg0 band1 sb1_neg0 vss nmos_slvt l=20n nfin=4 $ 2 fins per 2.39 fF
Cb1_neg0 sb1_neg0 vss {4.78f*cap_scale} $ weight 2
Nb1_neg1 neg1 band1 sb1_neg1 vss nmos_slvt l=20n nfin=4 $ 2 fins per 2.39 fF
Cb1_neg1 sb1_neg1 vss {4.78f*cap_scale} $ weight 2
Nb1_neg2 neg2 band1 sb1_neg2 vss nmos_slvt l=20n nfin=4 $ 2 fins per 2.39 fF
Cb1_neg2 sb1_neg2 vss {4.78f*cap_scale} $ weight 2
Nb1_neg3 neg3 band1 sb1_neg3 vss nmos_slvt l=20n nfin=4 $ 2 fins per 2.39 fF
Cb1_neg3 sb1_neg3 vss {4.78f*cap_scale} $ weight 2
Nb2_pos0 pos0 band2 sb2_pos0 vss nmos_slvt l=20n nfin=8 $ 2 fins per 2.39 fF
Cb2_pos0 sb2_pos0 vss {9.56f*cap_scale} $ weight 4
Nb2_pos1 pos1 band2 sb2_pos1 vss nmos_slvt l=20n nfin=8 $ 2 fins per 2.39 fF
Cb2_pos1 sb2_pos1 vss {9.56f*cap_scale} $ weight 4
Nb2_pos2 pos2 band2 sb2_pos2 vss nmos_slvt l=20n nfin=8 $ 2 fins per 2.39 fF
Cb2_pos2 sb2_pos2 vss {9.56f*cap_scale} $ weight 4
Nb2_pos3 pos3 band2 sb2_pos3 vss nmos_slvt l=20n nfin=8 $ 2 fins per 2.39 fF
Cb2_pos3 sb2_pos3 vss {9.56f*cap_scale} $ weight 4
Nb2_neg0 neg0 band2 sb2_neg0 vss nmos_slvt l=20n nfin=8 $ 2 fins per 2.39 fF
Cb2_neg0 sb2_neg0 vss {9.56f*cap_scale} $ weight 4
Nb2_neg1 neg1 band2 sb2_neg1 vss nmos_slvt l=20n nfin=8 $ 2 fins per 2.39 fF
Cb2_neg1 sb2_neg1 vss {9.56f*cap_scale} $ weight 4
Nb2_neg2 neg2 band2 sb2_neg2 vss nmos_slvt l=20n nfin=8 $ 2 fins per 2.39 fF
Cb2_neg2 sb2_neg2 vss {9.56f*cap_scale} $ weight 4
Nb2_neg3 neg3 band2 sb2_neg3 vss nmos_slvt l=20n nfin=8 $ 2 fins per 2.39 fF
Cb2_neg3 sb2_neg3 vss {9.56f*cap_scale} $ weight 4
Nb3_pos0 pos0 band3 sb3_pos0 vss nmos_slvt l=20n nfin=16 $ 2 fins per 2.39 fF
Cb3_pos0 sb3_pos0 vss {19.12f*cap_scale} $ weight 8
Nb3_pos1 pos1 band3 sb3_pos1 vss nmos_slvt l=20n nfin=16 $ 2 fins per 2.39 fF
Cb3_pos1 sb3_pos1 vss {19.12f*cap_scale} $ weight 8
Nb3_pos2 pos2 band3 sb3_pos2 vss nmos_slvt l=20n nfin=16 $ 2 fins per 2.39 fF
Cb3_pos2 sb3_pos2 vss {19.12f*cap_scale} $ weight 8
Nb3_pos3 pos3 band3 sb3_pos3 vss nmos_slvt l=20n nfin=16 $ 2 fins per 2.39 fF
Cb3_pos3 sb3_pos3 vss {19.12f*cap_scale} $ weight 8
Nb3_neg0 neg0 band3 sb3_neg0 vss nmos_slvt l=20n nfin=16 $ 2 fins per 2.39 fF
Cb3_neg0 sb3_neg0 vss {19.12f*cap_scale} $ weight 8
Nb3_neg1 neg1 band3 sb3_neg1 vss nmos_slvt l=20n nfin=16 $ 2 fins per 2.39 fF
Cb3_neg1 sb3_neg1 vss {19.12f*cap_scale} $ weight 8
Nb3_neg2 neg2 band3 sb3_neg2 vss nmos_slvt l=20n nfin=16 $ 2 fins per 2.39 fF
Cb3_neg2 sb3_neg2 vss {19.12f*cap_scale} $ weight 8
Nb3_neg3 neg3 band3 sb3_neg3 vss nmos_slvt l=20n nfin=16 $ 2 fins per 2.39 fF
Cb3_neg3 sb3_neg3 vss {19.12f*cap_scale} $ weight 8
Nb4_pos0 pos0 band4 sb4_pos0 vss nmos_slvt l=20n nfin=32 $ 2 fins per 2.39 fF
Cb4_pos0 sb4_pos0 vss {38.24f*cap_scale} $ weight 16
Nb4_pos1 pos1 band4 sb4_pos1 vss nmos_slvt l=20n nfin=32 $ 2 fins per 2.39 fF
Cb4_pos1 sb4_pos1 vss {38.24f*cap_scale} $ weight 16
Nb4_pos2 pos2 band4 sb4_pos2 vss nmos_slvt l=20n nfin=32 $ 2 fins per 2.39 fF
Cb4_pos2 sb4_pos2 vss {38.24f*cap_scale} $ weight 16
Nb4_pos3 pos3 band4 sb4_pos3 vss nmos_slvt l=20n nfin=32 $ 2 fins per 2.39 fF
Cb4_pos3 sb4_pos3 vss {38.24f*cap_scale} $ weight 16
Nb4_neg0 neg0 band4 sb4_neg0 vss nmos_slvt l=20n nfin=32 $ 2 fins per 2.39 fF
Cb4_neg0 sb4_neg0 vss {38.24f*cap_scale} $ weight 16
Nb4_neg1 neg1 band4 sb4_neg1 vss nmos_slvt l=20n nfin=32 $ 2 fins per 2.39 fF
Cb4_neg1 sb4_neg1 vss {38.24f*cap_scale} $ weight 16
Nb4_neg2 neg2 band4 sb4_neg2 vss nmos_slvt l=20n nfin=32 $ 2 fins per 2.39 fF
Cb4_neg2 sb4_neg2 vss {38.24f*cap_scale} $ weight 16
Nb4_neg3 neg3 band4 sb4_neg3 vss nmos_slvt l=20n nfin=32 $ 2 fins per 2.39 fF
Cb4_neg3 sb4_neg3 vss {38.24f*cap_scale} $ weight 16
Nb5_pos0 pos0 band5 sb5_pos0 vss nmos_slvt l=20n nfin=64 $ 2 fins per 2.39 fF
Cb5_pos0 sb5_pos0 vss {76.48f*cap_scale} $ weight 32
Nb5_pos1 pos1 band5 sb5_pos1 vss nmos_slvt l=20n nfin=64 $ 2 fins per 2.39 fF
Cb5_pos1 sb5_pos1 vss {76.48f*cap_scale} $ weight 32
Nb5_pos2 pos2 band5 sb5_pos2 vss nmos_slvt l=20n nfin=64 $ 2 fins per 2.39 fF
Cb5_pos2 sb5_pos2 vss {76.48f*cap_scale} $ weight 32
Nb5_pos3 pos3 band5 sb5_pos3 vss nmos_slvt l=20n nfin=64 $ 2 fins per 2.39 fF
Cb5_pos3 sb5_pos3 vss {76.48f*cap_scale} $ weight 32
Nb5_neg0 neg0 band5 sb5_neg0 vss nmos_slvt l=20n nfin=64 $ 2 fins per 2.39 fF
Cb5_neg0 sb5_neg0 vss {76.48f*cap_scale} $ weight 32
Nb5_neg1 neg1 band5 sb5_neg1 vss nmos_slvt l=20n nfin=64 $ 2 fins per 2.39 fF
Cb5_neg1 sb5_neg1 vss {76.48f*cap_scale} $ weight 32
Nb5_neg2 neg2 band5 sb5_neg2 vss nmos_slvt l=20n nfin=64 $ 2 fins per 2.39 fF
Cb5_neg2 sb5_neg2 vss {76.48f*cap_scale} $ weight 32
Nb5_neg3 neg3 band5 sb5_neg3 vss nmos_slvt l=20n nfin=64 $ 2 fins per 2.39 fF
Cb5_neg3 sb5_neg3 vss {76.48f*cap_scale} $ weight 32

* FINE ARRAY
* Units go round the nodes a differential pair at a time, so an even code loads both sides of a stage alike.
Nf0 pos0 fine0 sf0 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf0 sf0 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf1 neg0 fine1 sf1 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf1 sf1 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf2 pos2 fine2 sf2 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf2 sf2 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf3 neg2 fine3 sf3 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf3 sf3 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf4 pos1 fine4 sf4 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf4 sf4 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf5 neg1 fine5 sf5 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf5 sf5 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf6 pos3 fine6 sf6 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf6 sf6 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf7 neg3 fine7 sf7 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf7 sf7 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf8 pos0 fine8 sf8 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf8 sf8 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf9 neg0 fine9 sf9 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf9 sf9 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf10 pos2 fine10 sf10 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf10 sf10 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf11 neg2 fine11 sf11 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf11 sf11 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf12 pos1 fine12 sf12 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf12 sf12 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf13 neg1 fine13 sf13 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf13 sf13 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf14 pos3 fine14 sf14 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf14 sf14 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf15 neg3 fine15 sf15 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf15 sf15 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf16 pos0 fine16 sf16 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf16 sf16 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf17 neg0 fine17 sf17 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf17 sf17 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf18 pos2 fine18 sf18 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf18 sf18 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf19 neg2 fine19 sf19 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf19 sf19 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf20 pos1 fine20 sf20 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf20 sf20 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf21 neg1 fine21 sf21 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf21 sf21 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf22 pos3 fine22 sf22 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf22 sf22 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf23 neg3 fine23 sf23 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf23 sf23 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf24 pos0 fine24 sf24 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf24 sf24 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf25 neg0 fine25 sf25 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf25 sf25 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf26 pos2 fine26 sf26 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf26 sf26 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf27 neg2 fine27 sf27 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf27 sf27 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf28 pos1 fine28 sf28 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf28 sf28 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf29 neg1 fine29 sf29 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf29 sf29 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf30 pos3 fine30 sf30 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf30 sf30 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf31 neg3 fine31 sf31 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf31 sf31 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf32 pos0 fine32 sf32 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf32 sf32 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf33 neg0 fine33 sf33 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf33 sf33 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf34 pos2 fine34 sf34 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf34 sf34 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf35 neg2 fine35 sf35 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf35 sf35 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf36 pos1 fine36 sf36 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf36 sf36 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf37 neg1 fine37 sf37 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf37 sf37 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf38 pos3 fine38 sf38 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf38 sf38 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf39 neg3 fine39 sf39 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf39 sf39 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf40 pos0 fine40 sf40 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf40 sf40 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf41 neg0 fine41 sf41 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf41 sf41 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf42 pos2 fine42 sf42 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf42 sf42 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf43 neg2 fine43 sf43 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf43 sf43 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf44 pos1 fine44 sf44 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf44 sf44 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf45 neg1 fine45 sf45 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf45 sf45 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf46 pos3 fine46 sf46 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf46 sf46 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf47 neg3 fine47 sf47 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf47 sf47 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf48 pos0 fine48 sf48 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf48 sf48 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf49 neg0 fine49 sf49 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf49 sf49 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf50 pos2 fine50 sf50 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf50 sf50 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf51 neg2 fine51 sf51 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf51 sf51 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf52 pos1 fine52 sf52 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf52 sf52 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf53 neg1 fine53 sf53 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf53 sf53 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf54 pos3 fine54 sf54 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf54 sf54 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf55 neg3 fine55 sf55 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf55 sf55 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf56 pos0 fine56 sf56 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf56 sf56 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf57 neg0 fine57 sf57 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf57 sf57 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf58 pos2 fine58 sf58 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf58 sf58 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf59 neg2 fine59 sf59 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf59 sf59 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf60 pos1 fine60 sf60 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf60 sf60 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf61 neg1 fine61 sf61 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf61 sf61 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps
Nf62 pos3 fine62 sf62 vss nmos_slvt l=20n nfin=2 $ fast enough for the unit at the top band
Cf62 sf62 vss {0.566f*cap_scale} $ 63 units span 2.7 to 3.5 band steps

* PLATE BLEED
* An off switch leaves its plate floating and the operating point then fails to converge.
* A 1 GOhm path to vss fixes that and draws under 1 nA each.
Rk_sb0_pos0 sb0_pos0 vss {1g*res_scale} $ DC path only
Rk_sb0_pos1 sb0_pos1 vss {1g*res_scale} $ DC path only
Rk_sb0_pos2 sb0_pos2 vss {1g*res_scale} $ DC path only
Rk_sb0_pos3 sb0_pos3 vss {1g*res_scale} $ DC path only
Rk_sb0_neg0 sb0_neg0 vss {1g*res_scale} $ DC path only
Rk_sb0_neg1 sb0_neg1 vss {1g*res_scale} $ DC path only
Rk_sb0_neg2 sb0_neg2 vss {1g*res_scale} $ DC path only
Rk_sb0_neg3 sb0_neg3 vss {1g*res_scale} $ DC path only
Rk_sb1_pos0 sb1_pos0 vss {1g*res_scale} $ DC path only
Rk_sb1_pos1 sb1_pos1 vss {1g*res_scale} $ DC path only
Rk_sb1_pos2 sb1_pos2 vss {1g*res_scale} $ DC path only
Rk_sb1_pos3 sb1_pos3 vss {1g*res_scale} $ DC path only
Rk_sb1_neg0 sb1_neg0 vss {1g*res_scale} $ DC path only
Rk_sb1_neg1 sb1_neg1 vss {1g*res_scale} $ DC path only
Rk_sb1_neg2 sb1_neg2 vss {1g*res_scale} $ DC path only
Rk_sb1_neg3 sb1_neg3 vss {1g*res_scale} $ DC path only
Rk_sb2_pos0 sb2_pos0 vss {1g*res_scale} $ DC path only
Rk_sb2_pos1 sb2_pos1 vss {1g*res_scale} $ DC path only
Rk_sb2_pos2 sb2_pos2 vss {1g*res_scale} $ DC path only
Rk_sb2_pos3 sb2_pos3 vss {1g*res_scale} $ DC path only
Rk_sb2_neg0 sb2_neg0 vss {1g*res_scale} $ DC path only
Rk_sb2_neg1 sb2_neg1 vss {1g*res_scale} $ DC path only
Rk_sb2_neg2 sb2_neg2 vss {1g*res_scale} $ DC path only
Rk_sb2_neg3 sb2_neg3 vss {1g*res_scale} $ DC path only
Rk_sb3_pos0 sb3_pos0 vss {1g*res_scale} $ DC path only
Rk_sb3_pos1 sb3_pos1 vss {1g*res_scale} $ DC path only
Rk_sb3_pos2 sb3_pos2 vss {1g*res_scale} $ DC path only
Rk_sb3_pos3 sb3_pos3 vss {1g*res_scale} $ DC path only
Rk_sb3_neg0 sb3_neg0 vss {1g*res_scale} $ DC path only
Rk_sb3_neg1 sb3_neg1 vss {1g*res_scale} $ DC path only
Rk_sb3_neg2 sb3_neg2 vss {1g*res_scale} $ DC path only
Rk_sb3_neg3 sb3_neg3 vss {1g*res_scale} $ DC path only
Rk_sb4_pos0 sb4_pos0 vss {1g*res_scale} $ DC path only
Rk_sb4_pos1 sb4_pos1 vss {1g*res_scale} $ DC path only
Rk_sb4_pos2 sb4_pos2 vss {1g*res_scale} $ DC path only
Rk_sb4_pos3 sb4_pos3 vss {1g*res_scale} $ DC path only
Rk_sb4_neg0 sb4_neg0 vss {1g*res_scale} $ DC path only
Rk_sb4_neg1 sb4_neg1 vss {1g*res_scale} $ DC path only
Rk_sb4_neg2 sb4_neg2 vss {1g*res_scale} $ DC path only
Rk_sb4_neg3 sb4_neg3 vss {1g*res_scale} $ DC path only
Rk_sb5_pos0 sb5_pos0 vss {1g*res_scale} $ DC path only
Rk_sb5_pos1 sb5_pos1 vss {1g*res_scale} $ DC path only
Rk_sb5_pos2 sb5_pos2 vss {1g*res_scale} $ DC path only
Rk_sb5_pos3 sb5_pos3 vss {1g*res_scale} $ DC path only
Rk_sb5_neg0 sb5_neg0 vss {1g*res_scale} $ DC path only
Rk_sb5_neg1 sb5_neg1 vss {1g*res_scale} $ DC path only
Rk_sb5_neg2 sb5_neg2 vss {1g*res_scale} $ DC path only
Rk_sb5_neg3 sb5_neg3 vss {1g*res_scale} $ DC path only
Rk_sf0 sf0 vss {1g*res_scale} $ DC path only
Rk_sf1 sf1 vss {1g*res_scale} $ DC path only
Rk_sf2 sf2 vss {1g*res_scale} $ DC path only
Rk_sf3 sf3 vss {1g*res_scale} $ DC path only
Rk_sf4 sf4 vss {1g*res_scale} $ DC path only
Rk_sf5 sf5 vss {1g*res_scale} $ DC path only
Rk_sf6 sf6 vss {1g*res_scale} $ DC path only
Rk_sf7 sf7 vss {1g*res_scale} $ DC path only
Rk_sf8 sf8 vss {1g*res_scale} $ DC path only
Rk_sf9 sf9 vss {1g*res_scale} $ DC path only
Rk_sf10 sf10 vss {1g*res_scale} $ DC path only
Rk_sf11 sf11 vss {1g*res_scale} $ DC path only
Rk_sf12 sf12 vss {1g*res_scale} $ DC path only
Rk_sf13 sf13 vss {1g*res_scale} $ DC path only
Rk_sf14 sf14 vss {1g*res_scale} $ DC path only
Rk_sf15 sf15 vss {1g*res_scale} $ DC path only
Rk_sf16 sf16 vss {1g*res_scale} $ DC path only
Rk_sf17 sf17 vss {1g*res_scale} $ DC path only
Rk_sf18 sf18 vss {1g*res_scale} $ DC path only
Rk_sf19 sf19 vss {1g*res_scale} $ DC path only
Rk_sf20 sf20 vss {1g*res_scale} $ DC path only
Rk_sf21 sf21 vss {1g*res_scale} $ DC path only
Rk_sf22 sf22 vss {1g*res_scale} $ DC path only
Rk_sf23 sf23 vss {1g*res_scale} $ DC path only
Rk_sf24 sf24 vss {1g*res_scale} $ DC path only
Rk_sf25 sf25 vss {1g*res_scale} $ DC path only
Rk_sf26 sf26 vss {1g*res_scale} $ DC path only
Rk_sf27 sf27 vss {1g*res_scale} $ DC path only
Rk_sf28 sf28 vss {1g*res_scale} $ DC path only
Rk_sf29 sf29 vss {1g*res_scale} $ DC path only
Rk_sf30 sf30 vss {1g*res_scale} $ DC path only
Rk_sf31 sf31 vss {1g*res_scale} $ DC path only
Rk_sf32 sf32 vss {1g*res_scale} $ DC path only
Rk_sf33 sf33 vss {1g*res_scale} $ DC path only
Rk_sf34 sf34 vss {1g*res_scale} $ DC path only
Rk_sf35 sf35 vss {1g*res_scale} $ DC path only
Rk_sf36 sf36 vss {1g*res_scale} $ DC path only
Rk_sf37 sf37 vss {1g*res_scale} $ DC path only
Rk_sf38 sf38 vss {1g*res_scale} $ DC path only
Rk_sf39 sf39 vss {1g*res_scale} $ DC path only
Rk_sf40 sf40 vss {1g*res_scale} $ DC path only
Rk_sf41 sf41 vss {1g*res_scale} $ DC path only
Rk_sf42 sf42 vss {1g*res_scale} $ DC path only
Rk_sf43 sf43 vss {1g*res_scale} $ DC path only
Rk_sf44 sf44 vss {1g*res_scale} $ DC path only
Rk_sf45 sf45 vss {1g*res_scale} $ DC path only
Rk_sf46 sf46 vss {1g*res_scale} $ DC path only
Rk_sf47 sf47 vss {1g*res_scale} $ DC path only
Rk_sf48 sf48 vss {1g*res_scale} $ DC path only
Rk_sf49 sf49 vss {1g*res_scale} $ DC path only
Rk_sf50 sf50 vss {1g*res_scale} $ DC path only
Rk_sf51 sf51 vss {1g*res_scale} $ DC path only
Rk_sf52 sf52 vss {1g*res_scale} $ DC path only
Rk_sf53 sf53 vss {1g*res_scale} $ DC path only
Rk_sf54 sf54 vss {1g*res_scale} $ DC path only
Rk_sf55 sf55 vss {1g*res_scale} $ DC path only
Rk_sf56 sf56 vss {1g*res_scale} $ DC path only
Rk_sf57 sf57 vss {1g*res_scale} $ DC path only
Rk_sf58 sf58 vss {1g*res_scale} $ DC path only
Rk_sf59 sf59 vss {1g*res_scale} $ DC path only
Rk_sf60 sf60 vss {1g*res_scale} $ DC path only
Rk_sf61 sf61 vss {1g*res_scale} $ DC path only
Rk_sf62 sf62 vss {1g*res_scale} $ DC path only

* WIRE LOAD
Cw_pos0 pos0 vss {cwire}
Cw_pos1 pos1 vss {cwire}
Cw_pos2 pos2 vss {cwire}
Cw_pos3 pos3 vss {cwire}
Cw_neg0 neg0 vss {cwire}
Cw_neg1 neg1 vss {cwire}
Cw_neg2 neg2 vss {cwire}
Cw_neg3 neg3 vss {cwire}
Cw_ph0 ph0 vss {cwire}
Cw_ph1 ph1 vss {cwire}
Cw_ph2 ph2 vss {cwire}
Cw_ph3 ph3 vss {cwire}
Cw_ph4 ph4 vss {cwire}
Cw_ph5 ph5 vss {cwire}
Cw_ph6 ph6 vss {cwire}
Cw_ph7 ph7 vss {cwire}
Cw_dummy1 dummy1 vss {cwire}
Cw_dummy2 dummy2 vss {cwire}
Cw_dummy3 dummy3 vss {cwire}
Cw_dummy4 dummy4 vss {cwire}
Cw_dummy5 dummy5 vss {cwire}
Cw_dummy6 dummy6 vss {cwire}
Cw_dummy7 dummy7 vss {cwire}
Cw_sb0_pos0 sb0_pos0 vss {cwire}
Cw_sb0_pos1 sb0_pos1 vss {cwire}
Cw_sb0_pos2 sb0_pos2 vss {cwire}
Cw_sb0_pos3 sb0_pos3 vss {cwire}
Cw_sb0_neg0 sb0_neg0 vss {cwire}
Cw_sb0_neg1 sb0_neg1 vss {cwire}
Cw_sb0_neg2 sb0_neg2 vss {cwire}
Cw_sb0_neg3 sb0_neg3 vss {cwire}
Cw_sb1_pos0 sb1_pos0 vss {cwire}
Cw_sb1_pos1 sb1_pos1 vss {cwire}
Cw_sb1_pos2 sb1_pos2 vss {cwire}
Cw_sb1_pos3 sb1_pos3 vss {cwire}
Cw_sb1_neg0 sb1_neg0 vss {cwire}
Cw_sb1_neg1 sb1_neg1 vss {cwire}
Cw_sb1_neg2 sb1_neg2 vss {cwire}
Cw_sb1_neg3 sb1_neg3 vss {cwire}
Cw_sb2_pos0 sb2_pos0 vss {cwire}
Cw_sb2_pos1 sb2_pos1 vss {cwire}
Cw_sb2_pos2 sb2_pos2 vss {cwire}
Cw_sb2_pos3 sb2_pos3 vss {cwire}
Cw_sb2_neg0 sb2_neg0 vss {cwire}
Cw_sb2_neg1 sb2_neg1 vss {cwire}
Cw_sb2_neg2 sb2_neg2 vss {cwire}
Cw_sb2_neg3 sb2_neg3 vss {cwire}
Cw_sb3_pos0 sb3_pos0 vss {cwire}
Cw_sb3_pos1 sb3_pos1 vss {cwire}
Cw_sb3_pos2 sb3_pos2 vss {cwire}
Cw_sb3_pos3 sb3_pos3 vss {cwire}
Cw_sb3_neg0 sb3_neg0 vss {cwire}
Cw_sb3_neg1 sb3_neg1 vss {cwire}
Cw_sb3_neg2 sb3_neg2 vss {cwire}
Cw_sb3_neg3 sb3_neg3 vss {cwire}
Cw_sb4_pos0 sb4_pos0 vss {cwire}
Cw_sb4_pos1 sb4_pos1 vss {cwire}
Cw_sb4_pos2 sb4_pos2 vss {cwire}
Cw_sb4_pos3 sb4_pos3 vss {cwire}
Cw_sb4_neg0 sb4_neg0 vss {cwire}
Cw_sb4_neg1 sb4_neg1 vss {cwire}
Cw_sb4_neg2 sb4_neg2 vss {cwire}
Cw_sb4_neg3 sb4_neg3 vss {cwire}
Cw_sb5_pos0 sb5_pos0 vss {cwire}
Cw_sb5_pos1 sb5_pos1 vss {cwire}
Cw_sb5_pos2 sb5_pos2 vss {cwire}
Cw_sb5_pos3 sb5_pos3 vss {cwire}
Cw_sb5_neg0 sb5_neg0 vss {cwire}
Cw_sb5_neg1 sb5_neg1 vss {cwire}
Cw_sb5_neg2 sb5_neg2 vss {cwire}
Cw_sb5_neg3 sb5_neg3 vss {cwire}
Cw_sf0 sf0 vss {cwire}
Cw_sf1 sf1 vss {cwire}
Cw_sf2 sf2 vss {cwire}
Cw_sf3 sf3 vss {cwire}
Cw_sf4 sf4 vss {cwire}
Cw_sf5 sf5 vss {cwire}
Cw_sf6 sf6 vss {cwire}
Cw_sf7 sf7 vss {cwire}
Cw_sf8 sf8 vss {cwire}
Cw_sf9 sf9 vss {cwire}
Cw_sf10 sf10 vss {cwire}
Cw_sf11 sf11 vss {cwire}
Cw_sf12 sf12 vss {cwire}
Cw_sf13 sf13 vss {cwire}
Cw_sf14 sf14 vss {cwire}
Cw_sf15 sf15 vss {cwire}
Cw_sf16 sf16 vss {cwire}
Cw_sf17 sf17 vss {cwire}
Cw_sf18 sf18 vss {cwire}
Cw_sf19 sf19 vss {cwire}
Cw_sf20 sf20 vss {cwire}
Cw_sf21 sf21 vss {cwire}
Cw_sf22 sf22 vss {cwire}
Cw_sf23 sf23 vss {cwire}
Cw_sf24 sf24 vss {cwire}
Cw_sf25 sf25 vss {cwire}
Cw_sf26 sf26 vss {cwire}
Cw_sf27 sf27 vss {cwire}
Cw_sf28 sf28 vss {cwire}
Cw_sf29 sf29 vss {cwire}
Cw_sf30 sf30 vss {cwire}
Cw_sf31 sf31 vss {cwire}
Cw_sf32 sf32 vss {cwire}
Cw_sf33 sf33 vss {cwire}
Cw_sf34 sf34 vss {cwire}
Cw_sf35 sf35 vss {cwire}
Cw_sf36 sf36 vss {cwire}
Cw_sf37 sf37 vss {cwire}
Cw_sf38 sf38 vss {cwire}
Cw_sf39 sf39 vss {cwire}
Cw_sf40 sf40 vss {cwire}
Cw_sf41 sf41 vss {cwire}
Cw_sf42 sf42 vss {cwire}
Cw_sf43 sf43 vss {cwire}
Cw_sf44 sf44 vss {cwire}
Cw_sf45 sf45 vss {cwire}
Cw_sf46 sf46 vss {cwire}
Cw_sf47 sf47 vss {cwire}
Cw_sf48 sf48 vss {cwire}
Cw_sf49 sf49 vss {cwire}
Cw_sf50 sf50 vss {cwire}
Cw_sf51 sf51 vss {cwire}
Cw_sf52 sf52 vss {cwire}
Cw_sf53 sf53 vss {cwire}
Cw_sf54 sf54 vss {cwire}
Cw_sf55 sf55 vss {cwire}
Cw_sf56 sf56 vss {cwire}
Cw_sf57 sf57 vss {cwire}
Cw_sf58 sf58 vss {cwire}
Cw_sf59 sf59 vss {cwire}
Cw_sf60 sf60 vss {cwire}
Cw_sf61 sf61 vss {cwire}
Cw_sf62 sf62 vss {cwire}
.ends
