* behavioural stand-ins with the ports of the transistor blocks
* osc_b takes the place of ring, bank, outbuf, tspc4 and div456 together in the settling run;
* the others served the first closed loop and stay for fault finding. Every switch is a smooth
* tanh, because a hard switch in a behavioural source stalls the time step.

.subckt cp_b up dn upb dnb vctrl trim5 trim4 trim3 trim2 trim1 trim0 en ibias vdd vss
rbias ibias vss 10k
bcode code vss v = (32*v(trim5) + 16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) / {vdd}
bpump vdd vctrl i = v(code) * 1.25u / {rscale} * 0.5 * (1 + tanh(40 * (v(en) - {vdd/2}))) * (v(up) - v(dn)) / {vdd}
.ends cp_b

.subckt vref_b ibias psel1 psel0 vpre pre_en vctrl vdd vss
rbias ibias vss 10k
bhigh high vss v = 0.5 * (1 + tanh(40 * (v(psel1) - {vdd/2})))
blow low vss v = 0.5 * (1 + tanh(40 * (v(psel0) - {vdd/2})))
bvpre vpre vss v = v(high) * (0.40 + 0.16 * v(low)) + (1 - v(high)) * (0.44 + 0.08 * v(low))
bhold vctrl vss i = 0.5 * (1 + tanh(40 * (v(pre_en) - {vdd/2}))) * (v(vctrl) - 0.48) / 100
.ends vref_b

.subckt reg_b vctrl vpre sel vreg ibias vdd vss
rbias ibias vss 10k
bpick pick vss v = v(vctrl) + 0.5 * (1 + tanh(40 * (v(sel) - {vdd/2}))) * (v(vpre) - v(vctrl))
* 200 mhz pole behind 10 ohm
rout pick vreg 10
cout vreg vss 80p
.ends reg_b

* f = f0 + k1 (vreg - 0.48) + k2 (vreg - 0.48)^2, fitted per code at the corner; phase in cycles,
* held at zero while the dividers restart
.subckt osc_b n1 vreg out_en clkout fb div_rst vdd vss f0=5g k1=20g k2=0 i0=100u gi=1m n=20 lag=0.5 edges=1
bload vreg vss i = {i0} + {gi} * (v(vreg) - 0.48)
bheld held vss v = 0.5 * (1 + tanh(40 * (v(div_rst) - {vdd/2})))
bfreq vss phase i = (1 - v(held)) * ({f0} + {k1} * (v(vreg) - 0.48) + {k2} * (v(vreg) - 0.48)^2) * 1e-9 - v(held) * 1e3 * v(phase)
cphase phase vss 1e-9
bn1 n1 vss v = v(vreg) / 2 * (1 + {edges} * tanh(8 * sin(6.283185307 * v(phase))))
bout clkout vss v = {edges} * {vdd} / 2 * (1 + tanh(8 * sin(6.283185307 * v(phase)))) * 0.5 * (1 + tanh(40 * (v(out_en) - {vdd/2})))
bfb fb vss v = {vdd} / 2 * (1 + tanh(30 * sin(6.283185307 * (v(phase) - {lag}) / {n})))
.ends osc_b
