* shortringclock analog top

.subckt pll ref up dn ref_late fb_late fb clk4 clkout vctrl vreg
+ row4 row3 row2 row1 row0 col3 col2 col1 col0
+ trim5 trim4 trim3 trim2 trim1 trim0 cp_en
+ psel1 psel0 pre_en reg_sel nsel1 nsel0 div_rst out_en
+ ibias_cp ibias_ref ibias_reg vdd vss

* phase detector and pump
xpfd ref fb up dn upb dnb ref_late fb_late vdd vss pfd
xcp up dn upb dnb vctrl trim5 trim4 trim3 trim2 trim1 trim0 cp_en ibias_cp vdd vss cp
xlf vctrl vss lf

* preset and regulator
xvref ibias_ref psel1 psel0 vpre pre_en vctrl vdd vss vref
xreg vctrl vpre reg_sel vreg ibias_reg vdd vss reg

* oscillator
xring n1 n2 n3 vreg vss ring
xbank n1 n2 n3 row4 row3 row2 row1 row0 col3 col2 col1 col0 vdd vss bank
xout n1 n2 n3 out_en clkout clkdiv vdd vss outbuf

* feedback divider
xpre clkdiv div_rst clk4 vdd vss tspc4
xcnt clk4 div_rst nsel1 nsel0 fb vdd vss div456

* wires between blocks
cw_upb upb vss {wire_c}
cw_dnb dnb vss {wire_c}
cw_vpre vpre vss {wire_c}
cw_n1 n1 vss {wire_c}
cw_n2 n2 vss {wire_c}
cw_n3 n3 vss {wire_c}
cw_clkdiv clkdiv vss {wire_c}
cw_clk4 clk4 vss {wire_c}
cw_up up vss {wire_c}
cw_dn dn vss {wire_c}
cw_fb fb vss {wire_c}
cw_vreg vreg vss {wire_c}
cw_vctrl vctrl vss {wire_c}
.ends pll
