preset reference: start-up, taps, precharge of the discharged filter, leakage with the buffer off
.options method=trap
.param tedge=20p

* supplies and bias, one ibias for each copy
* The supply ramps from zero, so every instance starts from the all-zero state of a power-up.
vdd vdd 0 pwl(0 0 100p {vdd})
iib vdd ibias {10u/rscale}
iibhold vdd ibiashold {10u/rscale}
iibtaps vdd ibiastaps {10u/rscale}

* start-up: pre_en high from the ramp, filter charged to vsearch, psel held at 00
xenhold 0 vdd 0 pre_enhold INVx1_ASAP7_75t_R
vhold holdin 0 pwl(0 0 100p {vdd})
xhold0 0 vdd holdin hold0 INVx1_ASAP7_75t_R
xhold1 0 vdd holdin hold1 INVx1_ASAP7_75t_R
xstart ibiashold hold1 hold0 vprehold pre_enhold vctrlhold vdd 0 vref
xlfhold vctrlhold 0 lf
cprehold vprehold 0 20f
.ic v(vctrlhold)=0.48 v(xlfhold.zero)=0.48

* precharge: pre_en rises at 40 ns onto the discharged filter, psel held at 00
ven enin 0 pwl(0 0 100p {vdd} 40n {vdd} {40n+tedge} 0)
xen 0 vdd enin pre_en INVx1_ASAP7_75t_R
xvref ibias hold1 hold0 vpre pre_en vctrl vdd 0 vref
xlf vctrl 0 lf
cpre vpre 0 20f
.ic v(vctrl)=0 v(xlf.zero)=0

* taps and leakage: buffer off, vctrl held at vsearch, psel stepped 00 01 10 11 from 350 ns
* The parked drive gate charges for a few hundred ns after the ramp, and its current
* through cmiller would read as leakage, so the taps wait until it has settled.
venoff enoffin 0 pwl(0 0 100p {vdd})
xenoff 0 vdd enoffin pre_enoff INVx1_ASAP7_75t_R
vp0 p0in 0 pwl(0 0 100p {vdd} 350n {vdd} {350n+tedge} 0 400n 0 {400n+tedge} {vdd} 450n {vdd} {450n+tedge} 0)
vp1 p1in 0 pwl(0 0 100p {vdd} 400n {vdd} {400n+tedge} 0)
xp0 0 vdd p0in psel0 INVx1_ASAP7_75t_R
xp1 0 vdd p1in psel1 INVx1_ASAP7_75t_R
xtaps ibiastaps psel1 psel0 vpretaps pre_enoff vctrltaps vdd 0 vref
vleak vctrltaps 0 0.48
cpretaps vpretaps 0 20f

.tran 10p 500n 0 10p

* start-up from the ramp
* The band is 1% of the nominal tap, IBIAS x R, because a measure cannot take a later
* result as its level. vsearch_v gives the settled error.
.param vsearch_nominal=0.48
.meas tran start_s when par('abs(v(xstart.vsearch)-vsearch_nominal)')=par('0.01*vsearch_nominal') cross=last
.meas tran vsearch_start_ns param='start_s*1e9'
.meas tran hold_v find par('v(vctrlhold)-v(xstart.vsearch)') at=30n
.meas tran vctrl_start_mv param='abs(hold_v)*1000'

* taps through psel: 00 vlo, 01 vhi, 10 vbottom, 11 vtop
.meas tran vsearch_v find v(xvref.vsearch) at=340n
.meas tran vlo_v find v(vpretaps) at=340n
.meas tran vhi_v find v(vpretaps) at=390n
.meas tran vbottom_v find v(vpretaps) at=440n
.meas tran vtop_v find v(vpretaps) at=490n

* precharge from 40 ns
.meas tran sag_v max par('v(xvref.vsearch)-v(vctrl)') from=50n to=500n
.meas tran vctrl_sag_mv param='sag_v*1000'
.meas tran settled when par('abs(v(xvref.vsearch)-v(vctrl))')=0.002 cross=last
.meas tran final_error_v find par('v(vctrl)-v(xvref.vsearch)') at=500n
.meas tran vctrl_final_error_mv param='final_error_v*1000'
* a run that ends outside the band reports the whole run as its settling time
.meas tran vctrl_settle_ns param='abs(final_error_v) < 0.002 ? (settled-40n)*1e9 : 460'

* leakage into vctrl with pre_en low, before psel moves
.meas tran leak_a avg i(vleak) from=300n to=340n
.meas tran vref_leak_na param='leak_a*1e9'

.end
