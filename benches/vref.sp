preset reference: start-up, taps, precharge of the discharged filter, leakage with the buffer off
* The kit's devices hold too little charge to reach the default chgtol, so without a tighter one
* every step is the largest step. With it the steps follow the start-up and the edges, and the
* tight trtol keeps them small enough when the replica starts, where a 200 ps step with trtol=3
* stalls on ibias at tt. For some buffer sizes the first operating point of the five copies
* failed on ibias at ss_cold or at ff with passives high, and converged with more than the default
* 100 iterations. itl1 moved no figure of the decks that had converged without it.
.options method=trap chgtol=1e-18 trtol=1 itl1=500
.param tedge=20p

* supplies and bias, one ibias for each copy
* vdd ramps from zero, so the start-up and precharge copies start from the all-zero state of a
* power-up. The buffer-off copies sit on a steady vddoff instead, because from a ramp their
* stacked nodes take longer than this run to reach their leakage balance, and the operating
* point at the start is that balance.
vdd vdd 0 pwl(0 0 100p {vdd})
vddoff vddoff 0 {vdd}
iib vdd ibias {10u/rscale}
iibhold vdd ibiashold {10u/rscale}
iibtaps vddoff ibiastaps {10u/rscale}
iiblow vddoff ibiaslow {10u/rscale}
iibhigh vddoff ibiashigh {10u/rscale}

* start-up: pre_en high from the ramp, filter charged to vsearch, psel held at 00
xenhold 0 vdd 0 pre_enhold INVx1_ASAP7_75t_R
vhold holdin 0 pwl(0 0 100p {vdd})
xhold0 0 vdd holdin hold0 INVx1_ASAP7_75t_R
xhold1 0 vdd holdin hold1 INVx1_ASAP7_75t_R
xstart ibiashold hold1 hold0 vprehold pre_enhold vctrlhold vdd 0 vref
xlfhold vctrlhold 0 lf
cprehold vprehold 0 20f
cw_vprehold vprehold 0 {wire_c}
cw_vctrlhold vctrlhold 0 {wire_c}
.ic v(vctrlhold)=0.48 v(xlfhold.zero)=0.48

* precharge: pre_en rises at 40 ns onto the discharged filter, psel held at 00
ven enin 0 pwl(0 0 100p {vdd} 40n {vdd} {40n+tedge} 0)
xen 0 vdd enin pre_en INVx1_ASAP7_75t_R
xvref ibias hold1 hold0 vpre pre_en vctrl vdd 0 vref
xlf vctrl 0 lf
cpre vpre 0 20f
cw_vpre vpre 0 {wire_c}
cw_vctrl vctrl 0 {wire_c}
.ic v(vctrl)=0 v(xlf.zero)=0

* taps and leakage: buffer off, vctrl held at vsearch, psel stepped 00 01 10 11 from 150 ns
venoff enoffin 0 {vdd}
xenoff 0 vddoff enoffin pre_enoff INVx1_ASAP7_75t_R
vp0 p0in 0 pwl(0 {vdd} 150n {vdd} {150n+tedge} 0 200n 0 {200n+tedge} {vdd} 250n {vdd} {250n+tedge} 0)
vp1 p1in 0 pwl(0 {vdd} 200n {vdd} {200n+tedge} 0)
xp0 0 vddoff p0in psel0 INVx1_ASAP7_75t_R
xp1 0 vddoff p1in psel1 INVx1_ASAP7_75t_R
xtaps ibiastaps psel1 psel0 vpretaps pre_enoff vctrltaps vddoff 0 vref
vleak vctrltaps 0 0.48
cpretaps vpretaps 0 20f
cw_vpretaps vpretaps 0 {wire_c}

* leakage at the bottom and top of the window, buffer off
xlow ibiaslow psel1 psel0 vprelow pre_enoff vctrllow vddoff 0 vref
vleaklow vctrllow 0 0.40
cprelow vprelow 0 20f
cw_vprelow vprelow 0 {wire_c}
xhigh ibiashigh psel1 psel0 vprehigh pre_enoff vctrlhigh vddoff 0 vref
vleakhigh vctrlhigh 0 0.56
cprehigh vprehigh 0 20f
cw_vprehigh vprehigh 0 {wire_c}

.tran 10p 300n 0 200p

* start-up from the ramp
* The band is 1% of the nominal tap, IBIAS x R, because a measure cannot take a later
* result as its level. vsearch_v gives the settled error.
.param vsearch_nominal=0.48
.meas tran start_s when par('abs(v(xstart.vsearch)-vsearch_nominal)')=par('0.01*vsearch_nominal') cross=last
.meas tran vsearch_start_ns param='start_s*1e9'
.meas tran hold_v find par('v(vctrlhold)-v(xstart.vsearch)') at=30n
.meas tran vctrl_start_mv param='abs(hold_v)*1000'

* taps through psel: 00 vlo, 01 vhi, 10 vbottom, 11 vtop
.meas tran vsearch_v find v(xvref.vsearch) at=290n
.meas tran vlo_v find v(vpretaps) at=140n
.meas tran vhi_v find v(vpretaps) at=190n
.meas tran vbottom_v find v(vpretaps) at=240n
.meas tran vtop_v find v(vpretaps) at=290n

* precharge from 40 ns
.meas tran sag_v max par('v(xvref.vsearch)-v(vctrl)') from=50n to=300n
.meas tran vctrl_sag_mv param='sag_v*1000'
.meas tran settled when par('abs(v(xvref.vsearch)-v(vctrl))')=0.002 cross=last
.meas tran final_error_v find par('v(vctrl)-v(xvref.vsearch)') at=300n
.meas tran vctrl_final_error_mv param='final_error_v*1000'
* a run that ends outside the band reports the whole run as its settling time
.meas tran vctrl_settle_ns param='abs(final_error_v) < 0.002 ? (settled-40n)*1e9 : 260'

* leakage into vctrl with pre_en low, before psel moves
.meas tran leak_a avg i(vleak) from=100n to=140n
.meas tran leak_low_a avg i(vleaklow) from=100n to=140n
.meas tran leak_high_a avg i(vleakhigh) from=100n to=140n
.meas tran vref_leak_v400_na param='leak_low_a*1e9'
.meas tran vref_leak_v480_na param='leak_a*1e9'
.meas tran vref_leak_v560_na param='leak_high_a*1e9'

* With a .control section, batch mode runs the analysis again after it, so it ends with quit.
.control
run
quit
.endc

.end
