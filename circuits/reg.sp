.subckt reg vctrl vpre sel vreg ibias vdd vss

* bias
Nbias ibias ibias vss vss nmos_slvt l=40n nfin=4
Ntail tail ibias vss vss nmos_slvt l=40n nfin=480 $ 1.2 mA, low density keeps it saturated at 0.15 V
Cw_tail tail vss {wire_c}

* select
Nselinvn selb sel vss vss nmos_lvt l=20n nfin=2
Nselinvp selb sel vdd vdd pmos_lvt l=20n nfin=2
Nctrln vctrl selb in vss nmos_lvt l=20n nfin=40
Nctrlp vctrl sel in vdd pmos_lvt l=20n nfin=80 $ carries the top of the window, about 100 ohm for its noise
Npren vpre sel in vss nmos_lvt l=20n nfin=40
Nprep vpre selb in vdd pmos_lvt l=20n nfin=80
Cw_selb selb vss {wire_c}
Cw_in in vss {wire_c}

* ota, vreg on the diode side
Nsense mirror vreg tail vss nmos_slvt l=40n nfin=600 $ gm near 10 mS for 2 nV/rtHz
Nref gate in tail vss nmos_slvt l=40n nfin=600
Nload mirror mirror vdd vdd pmos_slvt l=40n nfin=800 $ vsg under 0.26 V leaves the pair saturated at 0.56 V
Nout gate mirror vdd vdd pmos_slvt l=40n nfin=800
Rflat gate mirror {6k*rscale} $ caps the cold gain so the gate pole stays above the crossing; no current at balance
Cw_mirror mirror vss {wire_c}
Cw_gate gate vss {wire_c}

* pass device and decoupling
Npass vreg gate vdd vdd pmos_slvt l=20n nfin=1200 $ 2 mA ring current at 0.1 V drop, ss
Cdec vreg vss {200p*cscale} $ dominant pole, and the ring's 5 and 15 GHz current

.ends reg
