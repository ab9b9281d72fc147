* divide-by-4, 5 or 6 counter on clk4
.subckt div456 clk4 rst nsel1 nsel0 fb vdd vss

* restart
* rst clears the state at once. It is released while the prescaler holds clk4 high, and the
* first clk4 rising edge comes four clk edges after the prescaler's own release, so the count
* always starts from 000 on the same edge
Nrbp rstb rst vdd vdd pmos_lvt l=20n nfin=2    $ three nand gates
Nrbn rstb rst vss vss nmos_lvt l=20n nfin=2

* local clock
Nckbp ckb clk4 vdd vdd pmos_lvt l=20n nfin=2   $ three flip-flops, six gates a phase
Nckbn ckb clk4 vss vss nmos_lvt l=20n nfin=2
Nckp ck ckb vdd vdd pmos_lvt l=20n nfin=2
Nckn ck ckb vss vss nmos_lvt l=20n nfin=2

* ratio decode
Nd4p1 d4x nsel1 vdd vdd pmos_lvt l=20n nfin=1  $ static select, speed not needed
Nd4p2 sel4 nsel0 d4x vdd pmos_lvt l=20n nfin=1
Nd4n1 sel4 nsel1 vss vss nmos_lvt l=20n nfin=1
Nd4n2 sel4 nsel0 vss vss nmos_lvt l=20n nfin=1
Nd4bp sel4b sel4 vdd vdd pmos_lvt l=20n nfin=1
Nd4bn sel4b sel4 vss vss nmos_lvt l=20n nfin=1

* next state, a johnson counter with skips
* d0 = not(sel4 q1 + sel4b q2): divide by 4 closes the ring from q1, 5 and 6 from q2
N0p1 g0x sel4 vdd vdd pmos_lvt l=20n nfin=2    $ two pmos in series
N0p2 g0x q1 vdd vdd pmos_lvt l=20n nfin=2
N0p3 d0 sel4b g0x vdd pmos_lvt l=20n nfin=2
N0p4 d0 q2 g0x vdd pmos_lvt l=20n nfin=2
N0n1 d0 sel4 g0a vss nmos_lvt l=20n nfin=2
N0n2 g0a q1 vss vss nmos_lvt l=20n nfin=2
N0n3 d0 sel4b g0b vss nmos_lvt l=20n nfin=2
N0n4 g0b q2 vss vss nmos_lvt l=20n nfin=2

* d1 = not(qn0 + qn1 q2): state 101 goes to 000, so there is no lock-up loop
N1p1 g1x qn0 vdd vdd pmos_lvt l=20n nfin=2     $ two pmos in series
N1p2 d1 qn1 g1x vdd pmos_lvt l=20n nfin=2
N1p3 d1 q2 g1x vdd pmos_lvt l=20n nfin=2
N1n1 d1 qn0 vss vss nmos_lvt l=20n nfin=1
N1n2 d1 qn1 g1a vss nmos_lvt l=20n nfin=2
N1n3 g1a q2 vss vss nmos_lvt l=20n nfin=2

* d2 = not(qn1 + qn0 nsel0): divide by 5 leaves out state 001
N2p1 g2x qn1 vdd vdd pmos_lvt l=20n nfin=2     $ two pmos in series
N2p2 d2 qn0 g2x vdd pmos_lvt l=20n nfin=2
N2p3 d2 nsel0 g2x vdd pmos_lvt l=20n nfin=2
N2n1 d2 qn1 vss vss nmos_lvt l=20n nfin=1
N2n2 d2 qn0 g2a vss nmos_lvt l=20n nfin=2
N2n3 g2a nsel0 vss vss nmos_lvt l=20n nfin=2

* state
Xff0 d0 rst rstb q0 qn0 ck ckb vdd vss div456_dff
Xff1 d1 rst rstb q1 qn1 ck ckb vdd vss div456_dff
Xff2 d2 rst rstb q2 qn2 ck ckb vdd vss div456_dff

* output, fb rises as the count enters 111 (011 when dividing by 4)
Nfbp fb qn2 vdd vdd pmos_lvt l=20n nfin=2      $ drives the phase detector input
Nfbn fb qn2 vss vss nmos_lvt l=20n nfin=2

* wire load
Crstb rstb vss {wire_c}
Cckb ckb vss {wire_c}
Cck ck vss {wire_c}
Cd4x d4x vss {wire_c}
Csel4 sel4 vss {wire_c}
Csel4b sel4b vss {wire_c}
Cg0x g0x vss {wire_c}
Cg0a g0a vss {wire_c}
Cg0b g0b vss {wire_c}
Cd0 d0 vss {wire_c}
Cg1x g1x vss {wire_c}
Cg1a g1a vss {wire_c}
Cd1 d1 vss {wire_c}
Cg2x g2x vss {wire_c}
Cg2a g2a vss {wire_c}
Cd2 d2 vss {wire_c}
Cq0 q0 vss {wire_c}
Cqn0 qn0 vss {wire_c}
Cq1 q1 vss {wire_c}
Cqn1 qn1 vss {wire_c}
Cq2 q2 vss {wire_c}
Cqn2 qn2 vss {wire_c}
.ends div456

* positive-edge transmission-gate flip-flop with a clear
* q = 0 while rst is high, in either clock phase, with no path fighting the clear;
* qn is the slave's storage node
.subckt div456_dff d rst rstb q qn ck ckb vdd vss
Nmtn d ckb m vss nmos_lvt l=20n nfin=1         $ master open while ck is low
Nmtp d ck m vdd pmos_lvt l=20n nfin=1
Nma1 mb m vdd vdd pmos_lvt l=20n nfin=1        $ nand, holds mb high in restart
Nma2 mb rstb vdd vdd pmos_lvt l=20n nfin=1
Nma3 mb m mx vss nmos_lvt l=20n nfin=2
Nma4 mx rstb vss vss nmos_lvt l=20n nfin=2
Nmf1 mfp mb vdd vdd pmos_lvt l=20n nfin=1      $ clocked keeper, off while the gate writes
Nmf2 m ckb mfp vdd pmos_lvt l=20n nfin=1
Nmf3 m ck mfn vss nmos_lvt l=20n nfin=1
Nmf4 mfn mb vss vss nmos_lvt l=20n nfin=1
Nstn mb ck qn vss nmos_lvt l=20n nfin=1        $ slave open while ck is high
Nstp mb ckb qn vdd pmos_lvt l=20n nfin=1
Nsl1 qx qn vdd vdd pmos_lvt l=20n nfin=2       $ nor, holds q low in restart, drives the next state
Nsl2 q rst qx vdd pmos_lvt l=20n nfin=2
Nsl3 q qn vss vss nmos_lvt l=20n nfin=1
Nsl4 q rst vss vss nmos_lvt l=20n nfin=1
Nsf1 sfp q vdd vdd pmos_lvt l=20n nfin=1       $ clocked keeper
Nsf2 qn ck sfp vdd pmos_lvt l=20n nfin=1
Nsf3 qn ckb sfn vss nmos_lvt l=20n nfin=1
Nsf4 sfn q vss vss nmos_lvt l=20n nfin=1
Cm m vss {wire_c}
Cmb mb vss {wire_c}
Cmx mx vss {wire_c}
Cmfp mfp vss {wire_c}
Cmfn mfn vss {wire_c}
Cqx qx vss {wire_c}
Csfp sfp vss {wire_c}
Csfn sfn vss {wire_c}
.ends div456_dff
