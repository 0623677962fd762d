* Junction geometry of one fin, from the ASAP7 PDK Design Rule Manual (release 1p7), Table 3.3.1 (fin pitch 27 nm) and Table 3.4.1 (gate width 20 nm, gate pitch 54 nm).
* The source or drain between two gates is 54 - 20 = 34 nm long, so each fin takes 27 nm x 34 nm of junction area and 2 x 34 nm of perimeter. BSIM-CMG reads asej, adej, psej and pdej as totals of the device.
.param jct_area_fin={27n*34n}
.param jct_perim_fin={2*34n}
