.subckt lf vctrl vss
* sized by model/loop.py for 10 mhz and 0.8 db at 18.2 ghz/v, n = 20, trim 35
R1 vctrl zero {1.015k*rscale}
C1 zero vss {225p*cscale}
C2 vctrl vss {5.63p*cscale}
Czero zero vss {wire_c}
.ends lf
