.subckt outbuf n1 n2 n3 en clkout clkdiv vdd vss

* level restorer on n1
* the ring node swings to vreg only, so it is coupled in and the inverter biases itself at its trip point
Cin n1 m1 {2f*cscale}
Rin m1 a {1k*rscale} $ coupling path resistance, 2 ps with cin
Rbias a r {2meg*rscale} $ holds the bias over a 1 GHz cycle at ss with under 30 mV of droop
Nrn r a vss vss nmos_lvt l=20n nfin=4
Nrp r a vdd vdd pmos_lvt l=20n nfin=4
Nckn ck r vss vss nmos_lvt l=20n nfin=4 $ skewed so the operating point does not sit on a chain of trip points, which ngspice finds singular
Nckp ck r vdd vdd pmos_lvt l=20n nfin=2
Ncbn ckb ck vss vss nmos_lvt l=20n nfin=2
Ncbp ckb ck vdd vdd pmos_lvt l=20n nfin=2

* divider output, always running
Ndivn clkdiv ck vss vss nmos_lvt l=20n nfin=3 $ about 0.3 fF of prescaler gates plus wire
Ndivp clkdiv ck vdd vdd pmos_lvt l=20n nfin=3

* enable latch, transparent while ck is low
Nl1p qb_p en vdd vdd pmos_lvt l=20n nfin=1
Nl2p qb ck qb_p vdd pmos_lvt l=20n nfin=1
Nl2n qb ckb qb_n vss nmos_lvt l=20n nfin=1
Nl1n qb_n en vss vss nmos_lvt l=20n nfin=1
Nqn q qb vss vss nmos_lvt l=20n nfin=1
Nqp q qb vdd vdd pmos_lvt l=20n nfin=1
Nk1p kb_p q vdd vdd pmos_lvt l=20n nfin=1 $ keeper, holds q while ck is high
Nk2p qb ckb kb_p vdd pmos_lvt l=20n nfin=1
Nk2n qb ck kb_n vss nmos_lvt l=20n nfin=1
Nk1n kb_n q vss vss nmos_lvt l=20n nfin=1

* gate and taper into the 20 fF spine
Ng1n g ck g_n vss nmos_lvt l=20n nfin=3
Ng2n g_n q vss vss nmos_lvt l=20n nfin=3
Ng1p g ck vdd vdd pmos_lvt l=20n nfin=2
Ng2p g q vdd vdd pmos_lvt l=20n nfin=2
Nt1n t1 g vss vss nmos_lvt l=20n nfin=6 $ fanout near 3 a stage
Nt1p t1 g vdd vdd pmos_lvt l=20n nfin=6
Nt2n t2 t1 vss vss nmos_lvt l=20n nfin=14
Nt2p t2 t1 vdd vdd pmos_lvt l=20n nfin=14
Nt3n clkout t2 vss vss nmos_lvt l=20n nfin=32 $ 15 ps edges into 20 fF at ff_hot code 0
Nt3p clkout t2 vdd vdd pmos_lvt l=20n nfin=32

* dummy inputs on n2 and n3, equal to the restorer and the load it drives
Cin2 n2 m2 {2f*cscale}
Rin2 m2 a2 {1k*rscale}
Rbias2 a2 r2 {2meg*rscale}
Nr2n r2 a2 vss vss nmos_lvt l=20n nfin=4
Nr2p r2 a2 vdd vdd pmos_lvt l=20n nfin=4
Nd2n d2 r2 vss vss nmos_lvt l=20n nfin=4
Nd2p d2 r2 vdd vdd pmos_lvt l=20n nfin=4
Cin3 n3 m3 {2f*cscale}
Rin3 m3 a3 {1k*rscale}
Rbias3 a3 r3 {2meg*rscale}
Nr3n r3 a3 vss vss nmos_lvt l=20n nfin=4
Nr3p r3 a3 vdd vdd pmos_lvt l=20n nfin=4
Nd3n d3 r3 vss vss nmos_lvt l=20n nfin=4
Nd3p d3 r3 vdd vdd pmos_lvt l=20n nfin=4

Cw_m1 m1 vss {wire_c}
Cw_a a vss {wire_c}
Cw_r r vss {wire_c}
Cw_ck ck vss {wire_c}
Cw_ckb ckb vss {wire_c}
Cw_qb_p qb_p vss {wire_c}
Cw_qb_n qb_n vss {wire_c}
Cw_qb qb vss {wire_c}
Cw_q q vss {wire_c}
Cw_kb_p kb_p vss {wire_c}
Cw_kb_n kb_n vss {wire_c}
Cw_g g vss {wire_c}
Cw_g_n g_n vss {wire_c}
Cw_t1 t1 vss {wire_c}
Cw_t2 t2 vss {wire_c}
Cw_m2 m2 vss {wire_c}
Cw_a2 a2 vss {wire_c}
Cw_r2 r2 vss {wire_c}
Cw_d2 d2 vss {wire_c}
Cw_m3 m3 vss {wire_c}
Cw_a3 a3 vss {wire_c}
Cw_r3 r3 vss {wire_c}
Cw_d3 d3 vss {wire_c}
.ends outbuf
