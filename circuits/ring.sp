.subckt ring n1 n2 n3 vreg vss
* stages at twice the minimum length for lower flicker noise
* slvt keeps the supply gain near 18 GHz/V at 5 GHz, where lvt runs near 28 at ss_cold
* 192 fins draw about 1.6 mA at vsearch, for the jitter share
Nn1 n2 n1 vss vss nmos_slvt l=40n nfin=192
Np1 n2 n1 vreg vreg pmos_slvt l=40n nfin=192
Nn2 n3 n2 vss vss nmos_slvt l=40n nfin=192
Np2 n3 n2 vreg vreg pmos_slvt l=40n nfin=192
Nn3 n1 n3 vss vss nmos_slvt l=40n nfin=192
Np3 n1 n3 vreg vreg pmos_slvt l=40n nfin=192
.ends ring
