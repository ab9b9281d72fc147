* tspc divide-by-4 prescaler with synchronous restart
.subckt tspc4 clk rst clk4 vdd vss

* restart synchroniser, a tspc flip-flop on clk
* rst is asynchronous to clk, so it is sampled once before it reaches the dividers
Nsa1 sax rst vdd vdd pmos_lvt l=20n nfin=1   $ min size, clk load kept small
Nsa2 saa clk sax vdd pmos_lvt l=20n nfin=1
Nsa3 saa rst vss vss nmos_lvt l=20n nfin=1
Nsa4 sab clk vdd vdd pmos_lvt l=20n nfin=1
Nsa5 sab saa say vss nmos_lvt l=20n nfin=1
Nsa6 say clk vss vss nmos_lvt l=20n nfin=1
Nsa7 rsn sab vdd vdd pmos_lvt l=20n nfin=1   $ rsn floats while clk is low and only drives gates
Nsa8 rsn clk saz vss nmos_lvt l=20n nfin=1
Nsa9 saz sab vss vss nmos_lvt l=20n nfin=1
Nrsp rs rsn vdd vdd pmos_lvt l=20n nfin=2    $ drives two reset gates
Nrsn rs rsn vss vss nmos_lvt l=20n nfin=2

* first divide-by-2 on clk
* a nor-type first stage holds a1 low in restart, so q1 is pulled low on every clk high
N1p1 x1 q1 vdd vdd pmos_lvt l=20n nfin=3     $ three pmos in series at 16 GHz
N1pr w1 rs x1 vdd pmos_lvt l=20n nfin=3
N1p2 a1 clk w1 vdd pmos_lvt l=20n nfin=3
N1n1 a1 q1 vss vss nmos_lvt l=20n nfin=1     $ a1 falls only in restart or after q1 rose
N1nr a1 rs vss vss nmos_lvt l=20n nfin=1
N1p3 b1 clk vdd vdd pmos_lvt l=20n nfin=2    $ precharge within half a 16 GHz cycle
N1n2 b1 a1 y1 vss nmos_lvt l=20n nfin=2
N1n3 y1 clk vss vss nmos_lvt l=20n nfin=2
N1p4 q1 b1 vdd vdd pmos_lvt l=20n nfin=2     $ drives feedback and the stage-2 clock inverter
N1n4 q1 clk z1 vss nmos_lvt l=20n nfin=2
N1n5 z1 b1 vss vss nmos_lvt l=20n nfin=2

* stage-2 clock
Nc2p c2 q1 vdd vdd pmos_lvt l=20n nfin=2     $ q1 held low in restart, so c2 sits high
Nc2n c2 q1 vss vss nmos_lvt l=20n nfin=2

* second divide-by-2 on c2
* c2 stays high in restart, so b2 is pulled up directly and q2 is held low
N2p1 x2 q2 vdd vdd pmos_lvt l=20n nfin=2     $ half the rate of the first stage
N2pr w2 rs x2 vdd pmos_lvt l=20n nfin=2
N2p2 a2 c2 w2 vdd pmos_lvt l=20n nfin=2
N2n1 a2 q2 vss vss nmos_lvt l=20n nfin=1
N2nr a2 rs vss vss nmos_lvt l=20n nfin=1
N2p3 b2 c2 vdd vdd pmos_lvt l=20n nfin=2
N2pb b2 rsn vdd vdd pmos_lvt l=20n nfin=1    $ restart pull-up, no path fights it
N2n2 b2 a2 y2 vss nmos_lvt l=20n nfin=2
N2n3 y2 c2 vss vss nmos_lvt l=20n nfin=2
N2p4 q2 b2 vdd vdd pmos_lvt l=20n nfin=2
N2n4 q2 c2 z2 vss nmos_lvt l=20n nfin=2
N2n5 z2 b2 vss vss nmos_lvt l=20n nfin=2

* output, high in restart, first rising on the fourth clk edge after rs falls
Nop clk4 q2 vdd vdd pmos_lvt l=20n nfin=2     $ drives the counter's clock inverter and wire
Non clk4 q2 vss vss nmos_lvt l=20n nfin=2

* wire load
Csax sax vss {wire_c}
Csaa saa vss {wire_c}
Csab sab vss {wire_c}
Csay say vss {wire_c}
Csaz saz vss {wire_c}
Crsn rsn vss {wire_c}
Crs rs vss {wire_c}
Cx1 x1 vss {wire_c}
Cw1 w1 vss {wire_c}
Ca1 a1 vss {wire_c}
Cb1 b1 vss {wire_c}
Cy1 y1 vss {wire_c}
Cq1 q1 vss {wire_c}
Cz1 z1 vss {wire_c}
Cc2 c2 vss {wire_c}
Cx2 x2 vss {wire_c}
Cw2 w2 vss {wire_c}
Ca2 a2 vss {wire_c}
Cb2 b2 vss {wire_c}
Cy2 y2 vss {wire_c}
Cq2 q2 vss {wire_c}
Cz2 z2 vss {wire_c}
.ends tspc4
