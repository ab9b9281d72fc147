.subckt bank n1 n2 n3 row4 row3 row2 row1 row0 col3 col2 col1 col0 vdd vss
.param cu=23.3f cfix=72f

* line complements
Nirow0n row0b row0 vss vss nmos_lvt l=20n nfin=2 $ drives four to eight decoder gates
Nirow0p row0b row0 vdd vdd pmos_lvt l=20n nfin=2
Nirow1n row1b row1 vss vss nmos_lvt l=20n nfin=2
Nirow1p row1b row1 vdd vdd pmos_lvt l=20n nfin=2
Nirow2n row2b row2 vss vss nmos_lvt l=20n nfin=2
Nirow2p row2b row2 vdd vdd pmos_lvt l=20n nfin=2
Nirow3n row3b row3 vss vss nmos_lvt l=20n nfin=2
Nirow3p row3b row3 vdd vdd pmos_lvt l=20n nfin=2
Nirow4n row4b row4 vss vss nmos_lvt l=20n nfin=2
Nirow4p row4b row4 vdd vdd pmos_lvt l=20n nfin=2
Nicol0n col0b col0 vss vss nmos_lvt l=20n nfin=2
Nicol0p col0b col0 vdd vdd pmos_lvt l=20n nfin=2
Nicol1n col1b col1 vss vss nmos_lvt l=20n nfin=2
Nicol1p col1b col1 vdd vdd pmos_lvt l=20n nfin=2
Nicol2n col2b col2 vss vss nmos_lvt l=20n nfin=2
Nicol2p col2b col2 vdd vdd pmos_lvt l=20n nfin=2
Nicol3n col3b col3 vss vss nmos_lvt l=20n nfin=2
Nicol3p col3b col3 vdd vdd pmos_lvt l=20n nfin=2

* fixed part of c0
* the ring alone runs near 30 GHz, so most of c0 is placed here to bring code 0 to about 9 GHz
Cfix1 n1 vss {cfix*cscale}
Cfix2 n2 vss {cfix*cscale}
Cfix3 n3 vss {cfix*cscale}

* row 0, columns in order
Nd00a on00 row1b x00 vss nmos_slvt l=20n nfin=2 $ oai21, on = row(r+1) or (row(r) and col); slvt leaks enough for the operating point at ss_cold
Nd00b x00 row0b vss vss nmos_slvt l=20n nfin=2
Nd00c x00 col0b vss vss nmos_slvt l=20n nfin=2
Nd00d on00 row1b vdd vdd pmos_slvt l=20n nfin=2
Nd00e on00 row0b y00 vdd pmos_slvt l=20n nfin=2
Nd00f y00 col0b vdd vdd pmos_slvt l=20n nfin=2
Ns00n1 b00n1 on00 vss vss nmos_lvt l=20n nfin=72 $ 72 fins give about 74 ohm, 1.7 ps with cu, against a 21 ps stage delay at code 1
Ns00n2 b00n2 on00 vss vss nmos_lvt l=20n nfin=72
Ns00n3 b00n3 on00 vss vss nmos_lvt l=20n nfin=72
Cu00n1 n1 b00n1 {cu*cscale} $ one element a unit, so mismatch runs can scale each unit on its own
Cu00n2 n2 b00n2 {cu*cscale}
Cu00n3 n3 b00n3 {cu*cscale}
Nd01a on01 row1b x01 vss nmos_slvt l=20n nfin=2
Nd01b x01 row0b vss vss nmos_slvt l=20n nfin=2
Nd01c x01 col1b vss vss nmos_slvt l=20n nfin=2
Nd01d on01 row1b vdd vdd pmos_slvt l=20n nfin=2
Nd01e on01 row0b y01 vdd pmos_slvt l=20n nfin=2
Nd01f y01 col1b vdd vdd pmos_slvt l=20n nfin=2
Ns01n1 b01n1 on01 vss vss nmos_lvt l=20n nfin=72
Ns01n2 b01n2 on01 vss vss nmos_lvt l=20n nfin=72
Ns01n3 b01n3 on01 vss vss nmos_lvt l=20n nfin=72
Cu01n1 n1 b01n1 {cu*cscale}
Cu01n2 n2 b01n2 {cu*cscale}
Cu01n3 n3 b01n3 {cu*cscale}
Nd02a on02 row1b x02 vss nmos_slvt l=20n nfin=2
Nd02b x02 row0b vss vss nmos_slvt l=20n nfin=2
Nd02c x02 col2b vss vss nmos_slvt l=20n nfin=2
Nd02d on02 row1b vdd vdd pmos_slvt l=20n nfin=2
Nd02e on02 row0b y02 vdd pmos_slvt l=20n nfin=2
Nd02f y02 col2b vdd vdd pmos_slvt l=20n nfin=2
Ns02n1 b02n1 on02 vss vss nmos_lvt l=20n nfin=72
Ns02n2 b02n2 on02 vss vss nmos_lvt l=20n nfin=72
Ns02n3 b02n3 on02 vss vss nmos_lvt l=20n nfin=72
Cu02n1 n1 b02n1 {cu*cscale}
Cu02n2 n2 b02n2 {cu*cscale}
Cu02n3 n3 b02n3 {cu*cscale}
Nd03a on03 row1b x03 vss nmos_slvt l=20n nfin=2
Nd03b x03 row0b vss vss nmos_slvt l=20n nfin=2
Nd03c x03 col3b vss vss nmos_slvt l=20n nfin=2
Nd03d on03 row1b vdd vdd pmos_slvt l=20n nfin=2
Nd03e on03 row0b y03 vdd pmos_slvt l=20n nfin=2
Nd03f y03 col3b vdd vdd pmos_slvt l=20n nfin=2
Ns03n1 b03n1 on03 vss vss nmos_lvt l=20n nfin=72
Ns03n2 b03n2 on03 vss vss nmos_lvt l=20n nfin=72
Ns03n3 b03n3 on03 vss vss nmos_lvt l=20n nfin=72
Cu03n1 n1 b03n1 {cu*cscale}
Cu03n2 n2 b03n2 {cu*cscale}
Cu03n3 n3 b03n3 {cu*cscale}

* row 1, columns reversed
Nd10a on10 row2b x10 vss nmos_slvt l=20n nfin=2
Nd10b x10 row1b vss vss nmos_slvt l=20n nfin=2
Nd10c x10 col3b vss vss nmos_slvt l=20n nfin=2
Nd10d on10 row2b vdd vdd pmos_slvt l=20n nfin=2
Nd10e on10 row1b y10 vdd pmos_slvt l=20n nfin=2
Nd10f y10 col3b vdd vdd pmos_slvt l=20n nfin=2
Ns10n1 b10n1 on10 vss vss nmos_lvt l=20n nfin=72
Ns10n2 b10n2 on10 vss vss nmos_lvt l=20n nfin=72
Ns10n3 b10n3 on10 vss vss nmos_lvt l=20n nfin=72
Cu10n1 n1 b10n1 {cu*cscale}
Cu10n2 n2 b10n2 {cu*cscale}
Cu10n3 n3 b10n3 {cu*cscale}
Nd11a on11 row2b x11 vss nmos_slvt l=20n nfin=2
Nd11b x11 row1b vss vss nmos_slvt l=20n nfin=2
Nd11c x11 col2b vss vss nmos_slvt l=20n nfin=2
Nd11d on11 row2b vdd vdd pmos_slvt l=20n nfin=2
Nd11e on11 row1b y11 vdd pmos_slvt l=20n nfin=2
Nd11f y11 col2b vdd vdd pmos_slvt l=20n nfin=2
Ns11n1 b11n1 on11 vss vss nmos_lvt l=20n nfin=72
Ns11n2 b11n2 on11 vss vss nmos_lvt l=20n nfin=72
Ns11n3 b11n3 on11 vss vss nmos_lvt l=20n nfin=72
Cu11n1 n1 b11n1 {cu*cscale}
Cu11n2 n2 b11n2 {cu*cscale}
Cu11n3 n3 b11n3 {cu*cscale}
Nd12a on12 row2b x12 vss nmos_slvt l=20n nfin=2
Nd12b x12 row1b vss vss nmos_slvt l=20n nfin=2
Nd12c x12 col1b vss vss nmos_slvt l=20n nfin=2
Nd12d on12 row2b vdd vdd pmos_slvt l=20n nfin=2
Nd12e on12 row1b y12 vdd pmos_slvt l=20n nfin=2
Nd12f y12 col1b vdd vdd pmos_slvt l=20n nfin=2
Ns12n1 b12n1 on12 vss vss nmos_lvt l=20n nfin=72
Ns12n2 b12n2 on12 vss vss nmos_lvt l=20n nfin=72
Ns12n3 b12n3 on12 vss vss nmos_lvt l=20n nfin=72
Cu12n1 n1 b12n1 {cu*cscale}
Cu12n2 n2 b12n2 {cu*cscale}
Cu12n3 n3 b12n3 {cu*cscale}
Nd13a on13 row2b x13 vss nmos_slvt l=20n nfin=2
Nd13b x13 row1b vss vss nmos_slvt l=20n nfin=2
Nd13c x13 col0b vss vss nmos_slvt l=20n nfin=2
Nd13d on13 row2b vdd vdd pmos_slvt l=20n nfin=2
Nd13e on13 row1b y13 vdd pmos_slvt l=20n nfin=2
Nd13f y13 col0b vdd vdd pmos_slvt l=20n nfin=2
Ns13n1 b13n1 on13 vss vss nmos_lvt l=20n nfin=72
Ns13n2 b13n2 on13 vss vss nmos_lvt l=20n nfin=72
Ns13n3 b13n3 on13 vss vss nmos_lvt l=20n nfin=72
Cu13n1 n1 b13n1 {cu*cscale}
Cu13n2 n2 b13n2 {cu*cscale}
Cu13n3 n3 b13n3 {cu*cscale}

* row 2, columns in order
Nd20a on20 row3b x20 vss nmos_slvt l=20n nfin=2
Nd20b x20 row2b vss vss nmos_slvt l=20n nfin=2
Nd20c x20 col0b vss vss nmos_slvt l=20n nfin=2
Nd20d on20 row3b vdd vdd pmos_slvt l=20n nfin=2
Nd20e on20 row2b y20 vdd pmos_slvt l=20n nfin=2
Nd20f y20 col0b vdd vdd pmos_slvt l=20n nfin=2
Ns20n1 b20n1 on20 vss vss nmos_lvt l=20n nfin=72
Ns20n2 b20n2 on20 vss vss nmos_lvt l=20n nfin=72
Ns20n3 b20n3 on20 vss vss nmos_lvt l=20n nfin=72
Cu20n1 n1 b20n1 {cu*cscale}
Cu20n2 n2 b20n2 {cu*cscale}
Cu20n3 n3 b20n3 {cu*cscale}
Nd21a on21 row3b x21 vss nmos_slvt l=20n nfin=2
Nd21b x21 row2b vss vss nmos_slvt l=20n nfin=2
Nd21c x21 col1b vss vss nmos_slvt l=20n nfin=2
Nd21d on21 row3b vdd vdd pmos_slvt l=20n nfin=2
Nd21e on21 row2b y21 vdd pmos_slvt l=20n nfin=2
Nd21f y21 col1b vdd vdd pmos_slvt l=20n nfin=2
Ns21n1 b21n1 on21 vss vss nmos_lvt l=20n nfin=72
Ns21n2 b21n2 on21 vss vss nmos_lvt l=20n nfin=72
Ns21n3 b21n3 on21 vss vss nmos_lvt l=20n nfin=72
Cu21n1 n1 b21n1 {cu*cscale}
Cu21n2 n2 b21n2 {cu*cscale}
Cu21n3 n3 b21n3 {cu*cscale}
Nd22a on22 row3b x22 vss nmos_slvt l=20n nfin=2
Nd22b x22 row2b vss vss nmos_slvt l=20n nfin=2
Nd22c x22 col2b vss vss nmos_slvt l=20n nfin=2
Nd22d on22 row3b vdd vdd pmos_slvt l=20n nfin=2
Nd22e on22 row2b y22 vdd pmos_slvt l=20n nfin=2
Nd22f y22 col2b vdd vdd pmos_slvt l=20n nfin=2
Ns22n1 b22n1 on22 vss vss nmos_lvt l=20n nfin=72
Ns22n2 b22n2 on22 vss vss nmos_lvt l=20n nfin=72
Ns22n3 b22n3 on22 vss vss nmos_lvt l=20n nfin=72
Cu22n1 n1 b22n1 {cu*cscale}
Cu22n2 n2 b22n2 {cu*cscale}
Cu22n3 n3 b22n3 {cu*cscale}
Nd23a on23 row3b x23 vss nmos_slvt l=20n nfin=2
Nd23b x23 row2b vss vss nmos_slvt l=20n nfin=2
Nd23c x23 col3b vss vss nmos_slvt l=20n nfin=2
Nd23d on23 row3b vdd vdd pmos_slvt l=20n nfin=2
Nd23e on23 row2b y23 vdd pmos_slvt l=20n nfin=2
Nd23f y23 col3b vdd vdd pmos_slvt l=20n nfin=2
Ns23n1 b23n1 on23 vss vss nmos_lvt l=20n nfin=72
Ns23n2 b23n2 on23 vss vss nmos_lvt l=20n nfin=72
Ns23n3 b23n3 on23 vss vss nmos_lvt l=20n nfin=72
Cu23n1 n1 b23n1 {cu*cscale}
Cu23n2 n2 b23n2 {cu*cscale}
Cu23n3 n3 b23n3 {cu*cscale}

* row 3, columns reversed
Nd30a on30 row4b x30 vss nmos_slvt l=20n nfin=2
Nd30b x30 row3b vss vss nmos_slvt l=20n nfin=2
Nd30c x30 col3b vss vss nmos_slvt l=20n nfin=2
Nd30d on30 row4b vdd vdd pmos_slvt l=20n nfin=2
Nd30e on30 row3b y30 vdd pmos_slvt l=20n nfin=2
Nd30f y30 col3b vdd vdd pmos_slvt l=20n nfin=2
Ns30n1 b30n1 on30 vss vss nmos_lvt l=20n nfin=72
Ns30n2 b30n2 on30 vss vss nmos_lvt l=20n nfin=72
Ns30n3 b30n3 on30 vss vss nmos_lvt l=20n nfin=72
Cu30n1 n1 b30n1 {cu*cscale}
Cu30n2 n2 b30n2 {cu*cscale}
Cu30n3 n3 b30n3 {cu*cscale}
Nd31a on31 row4b x31 vss nmos_slvt l=20n nfin=2
Nd31b x31 row3b vss vss nmos_slvt l=20n nfin=2
Nd31c x31 col2b vss vss nmos_slvt l=20n nfin=2
Nd31d on31 row4b vdd vdd pmos_slvt l=20n nfin=2
Nd31e on31 row3b y31 vdd pmos_slvt l=20n nfin=2
Nd31f y31 col2b vdd vdd pmos_slvt l=20n nfin=2
Ns31n1 b31n1 on31 vss vss nmos_lvt l=20n nfin=72
Ns31n2 b31n2 on31 vss vss nmos_lvt l=20n nfin=72
Ns31n3 b31n3 on31 vss vss nmos_lvt l=20n nfin=72
Cu31n1 n1 b31n1 {cu*cscale}
Cu31n2 n2 b31n2 {cu*cscale}
Cu31n3 n3 b31n3 {cu*cscale}
Nd32a on32 row4b x32 vss nmos_slvt l=20n nfin=2
Nd32b x32 row3b vss vss nmos_slvt l=20n nfin=2
Nd32c x32 col1b vss vss nmos_slvt l=20n nfin=2
Nd32d on32 row4b vdd vdd pmos_slvt l=20n nfin=2
Nd32e on32 row3b y32 vdd pmos_slvt l=20n nfin=2
Nd32f y32 col1b vdd vdd pmos_slvt l=20n nfin=2
Ns32n1 b32n1 on32 vss vss nmos_lvt l=20n nfin=72
Ns32n2 b32n2 on32 vss vss nmos_lvt l=20n nfin=72
Ns32n3 b32n3 on32 vss vss nmos_lvt l=20n nfin=72
Cu32n1 n1 b32n1 {cu*cscale}
Cu32n2 n2 b32n2 {cu*cscale}
Cu32n3 n3 b32n3 {cu*cscale}
Nd33a on33 row4b x33 vss nmos_slvt l=20n nfin=2
Nd33b x33 row3b vss vss nmos_slvt l=20n nfin=2
Nd33c x33 col0b vss vss nmos_slvt l=20n nfin=2
Nd33d on33 row4b vdd vdd pmos_slvt l=20n nfin=2
Nd33e on33 row3b y33 vdd pmos_slvt l=20n nfin=2
Nd33f y33 col0b vdd vdd pmos_slvt l=20n nfin=2
Ns33n1 b33n1 on33 vss vss nmos_lvt l=20n nfin=72
Ns33n2 b33n2 on33 vss vss nmos_lvt l=20n nfin=72
Ns33n3 b33n3 on33 vss vss nmos_lvt l=20n nfin=72
Cu33n1 n1 b33n1 {cu*cscale}
Cu33n2 n2 b33n2 {cu*cscale}
Cu33n3 n3 b33n3 {cu*cscale}

* wire load
Cwrow0b row0b vss {wire_c}
Cwrow1b row1b vss {wire_c}
Cwrow2b row2b vss {wire_c}
Cwrow3b row3b vss {wire_c}
Cwrow4b row4b vss {wire_c}
Cwcol0b col0b vss {wire_c}
Cwcol1b col1b vss {wire_c}
Cwcol2b col2b vss {wire_c}
Cwcol3b col3b vss {wire_c}
Cwon00 on00 vss {wire_c}
Cwx00 x00 vss {wire_c}
Cwy00 y00 vss {wire_c}
Cwb00n1 b00n1 vss {wire_c}
Cwb00n2 b00n2 vss {wire_c}
Cwb00n3 b00n3 vss {wire_c}
Cwon01 on01 vss {wire_c}
Cwx01 x01 vss {wire_c}
Cwy01 y01 vss {wire_c}
Cwb01n1 b01n1 vss {wire_c}
Cwb01n2 b01n2 vss {wire_c}
Cwb01n3 b01n3 vss {wire_c}
Cwon02 on02 vss {wire_c}
Cwx02 x02 vss {wire_c}
Cwy02 y02 vss {wire_c}
Cwb02n1 b02n1 vss {wire_c}
Cwb02n2 b02n2 vss {wire_c}
Cwb02n3 b02n3 vss {wire_c}
Cwon03 on03 vss {wire_c}
Cwx03 x03 vss {wire_c}
Cwy03 y03 vss {wire_c}
Cwb03n1 b03n1 vss {wire_c}
Cwb03n2 b03n2 vss {wire_c}
Cwb03n3 b03n3 vss {wire_c}
Cwon10 on10 vss {wire_c}
Cwx10 x10 vss {wire_c}
Cwy10 y10 vss {wire_c}
Cwb10n1 b10n1 vss {wire_c}
Cwb10n2 b10n2 vss {wire_c}
Cwb10n3 b10n3 vss {wire_c}
Cwon11 on11 vss {wire_c}
Cwx11 x11 vss {wire_c}
Cwy11 y11 vss {wire_c}
Cwb11n1 b11n1 vss {wire_c}
Cwb11n2 b11n2 vss {wire_c}
Cwb11n3 b11n3 vss {wire_c}
Cwon12 on12 vss {wire_c}
Cwx12 x12 vss {wire_c}
Cwy12 y12 vss {wire_c}
Cwb12n1 b12n1 vss {wire_c}
Cwb12n2 b12n2 vss {wire_c}
Cwb12n3 b12n3 vss {wire_c}
Cwon13 on13 vss {wire_c}
Cwx13 x13 vss {wire_c}
Cwy13 y13 vss {wire_c}
Cwb13n1 b13n1 vss {wire_c}
Cwb13n2 b13n2 vss {wire_c}
Cwb13n3 b13n3 vss {wire_c}
Cwon20 on20 vss {wire_c}
Cwx20 x20 vss {wire_c}
Cwy20 y20 vss {wire_c}
Cwb20n1 b20n1 vss {wire_c}
Cwb20n2 b20n2 vss {wire_c}
Cwb20n3 b20n3 vss {wire_c}
Cwon21 on21 vss {wire_c}
Cwx21 x21 vss {wire_c}
Cwy21 y21 vss {wire_c}
Cwb21n1 b21n1 vss {wire_c}
Cwb21n2 b21n2 vss {wire_c}
Cwb21n3 b21n3 vss {wire_c}
Cwon22 on22 vss {wire_c}
Cwx22 x22 vss {wire_c}
Cwy22 y22 vss {wire_c}
Cwb22n1 b22n1 vss {wire_c}
Cwb22n2 b22n2 vss {wire_c}
Cwb22n3 b22n3 vss {wire_c}
Cwon23 on23 vss {wire_c}
Cwx23 x23 vss {wire_c}
Cwy23 y23 vss {wire_c}
Cwb23n1 b23n1 vss {wire_c}
Cwb23n2 b23n2 vss {wire_c}
Cwb23n3 b23n3 vss {wire_c}
Cwon30 on30 vss {wire_c}
Cwx30 x30 vss {wire_c}
Cwy30 y30 vss {wire_c}
Cwb30n1 b30n1 vss {wire_c}
Cwb30n2 b30n2 vss {wire_c}
Cwb30n3 b30n3 vss {wire_c}
Cwon31 on31 vss {wire_c}
Cwx31 x31 vss {wire_c}
Cwy31 y31 vss {wire_c}
Cwb31n1 b31n1 vss {wire_c}
Cwb31n2 b31n2 vss {wire_c}
Cwb31n3 b31n3 vss {wire_c}
Cwon32 on32 vss {wire_c}
Cwx32 x32 vss {wire_c}
Cwy32 y32 vss {wire_c}
Cwb32n1 b32n1 vss {wire_c}
Cwb32n2 b32n2 vss {wire_c}
Cwb32n3 b32n3 vss {wire_c}
Cwon33 on33 vss {wire_c}
Cwx33 x33 vss {wire_c}
Cwy33 y33 vss {wire_c}
Cwb33n1 b33n1 vss {wire_c}
Cwb33n2 b33n2 vss {wire_c}
Cwb33n3 b33n3 vss {wire_c}
.ends bank
