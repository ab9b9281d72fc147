pfd bench: overlap in lock, lock-window delays and a 100 ps phase error of each sign

* The kit's devices hold too little charge to reach the default chgtol, so without a tighter one
* every step is the largest step and the quiet parts of a cycle cost as much as the edges. trtol
* is held at 3 because the default of 7 stalls on a kit inverter's inner drain node at tt.
.options method=trap chgtol=1e-18 trtol=3

* the supply ramps up from zero, because a latch state gives the operating point no unique answer
Vdd vdd 0 pwl(0 0 100p {vdd})

* sources at 250 MHz with 20 ps edges, each through a kit inverter
* each source is inverted because the kit inverter inverts it back
.param period=4n width=2n edge=20p start=1n step=100p
Vref0 sref0 0 pulse({vdd} 0 {start} {edge} {edge} {width} {period})
Vfb0 sfb0 0 pulse({vdd} 0 {start} {edge} {edge} {width} {period})
Vref1 sref1 0 pulse({vdd} 0 {start} {edge} {edge} {width} {period})
Vfb1 sfb1 0 pulse({vdd} 0 {start-step} {edge} {edge} {width} {period})
Vref2 sref2 0 pulse({vdd} 0 {start} {edge} {edge} {width} {period})
Vfb2 sfb2 0 pulse({vdd} 0 {start+step} {edge} {edge} {width} {period})

Xdref0 0 vdd sref0 ref0 INVx1_ASAP7_75t_R
Xdfb0 0 vdd sfb0 fb0 INVx1_ASAP7_75t_R
Xdref1 0 vdd sref1 ref1 INVx1_ASAP7_75t_R
Xdfb1 0 vdd sfb1 fb1 INVx1_ASAP7_75t_R
Xdref2 0 vdd sref2 ref2 INVx1_ASAP7_75t_R
Xdfb2 0 vdd sfb2 fb2 INVx1_ASAP7_75t_R

* detectors: in phase, fb leading, fb lagging
Xpfd0 ref0 fb0 up0 dn0 upb0 dnb0 rl0 fl0 vdd 0 pfd
Xpfd1 ref1 fb1 up1 dn1 upb1 dnb1 rl1 fl1 vdd 0 pfd
Xpfd2 ref2 fb2 up2 dn2 upb2 dnb2 rl2 fl2 vdd 0 pfd

* pump switch gates
* two kit inverters (twelve fins of gate) stand in for each 16-fin pump switch gate
.subckt pumpload up dn upb dnb vdd
Xu1 0 vdd up lu1 INVx1_ASAP7_75t_R
Xu2 0 vdd up lu2 INVx1_ASAP7_75t_R
Xd1 0 vdd dn ld1 INVx1_ASAP7_75t_R
Xd2 0 vdd dn ld2 INVx1_ASAP7_75t_R
Xub1 0 vdd upb lub1 INVx1_ASAP7_75t_R
Xub2 0 vdd upb lub2 INVx1_ASAP7_75t_R
Xdb1 0 vdd dnb ldb1 INVx1_ASAP7_75t_R
Xdb2 0 vdd dnb ldb2 INVx1_ASAP7_75t_R
.ends pumpload
Xload0 up0 dn0 upb0 dnb0 vdd pumpload
Xload1 up1 dn1 upb1 dnb1 vdd pumpload
Xload2 up2 dn2 upb2 dnb2 vdd pumpload

* wires to the pump and from the counter, as in the analog top
.subckt wires fb up dn upb dnb
Cw_fb fb 0 {wire_c}
Cw_up up 0 {wire_c}
Cw_dn dn 0 {wire_c}
Cw_upb upb 0 {wire_c}
Cw_dnb dnb 0 {wire_c}
.ends wires
Xwires0 fb0 up0 dn0 upb0 dnb0 wires
Xwires1 fb1 up1 dn1 upb1 dnb1 wires
Xwires2 fb2 up2 dn2 upb2 dnb2 wires

* lock detector flip-flop inputs
Xlr0 0 vdd rl0 lr0 INVx1_ASAP7_75t_R
Xlf0 0 vdd fl0 lf0 INVx1_ASAP7_75t_R

* the run ends 1.5 ns past the measured edges, beyond the longest lock window the rows accept
.tran 0.5p 6.5n 0 20p

.control
set num_threads=1
run
let half = vdd/2

* second cycle (from 4.5 ns), since the first clears the power-up state
meas tran up_rise when v(up0)=half rise=1 td=4.5n
meas tran up_fall when v(up0)=half fall=1 td=4.5n
meas tran dn_rise when v(dn0)=half rise=1 td=4.5n
meas tran dn_fall when v(dn0)=half fall=1 td=4.5n
let first_fall = up_fall
if dn_fall < up_fall
  let first_fall = dn_fall
end
let last_rise = up_rise
if dn_rise > up_rise
  let last_rise = dn_rise
end
let up_overlap_ps = (first_fall - last_rise)*1e12
let up_width_lock_ps = (up_fall - up_rise)*1e12
let dn_width_lock_ps = (dn_fall - dn_rise)*1e12

meas tran ref_rise when v(ref0)=half rise=1 td=4.5n
meas tran ref_late_rise when v(rl0)=half rise=1 td=4.5n
meas tran fb_rise when v(fb0)=half rise=1 td=4.5n
meas tran fb_late_rise when v(fl0)=half rise=1 td=4.5n
let window_ref_ps = (ref_late_rise - ref_rise)*1e12
let window_fb_ps = (fb_late_rise - fb_rise)*1e12
let window_diff_ps = window_ref_ps - window_fb_ps

* crossings of upb and dnb against up and dn, on the rising edge of up
meas tran upb_fall when v(upb0)=half fall=1 td=4.5n
meas tran dnb_fall when v(dnb0)=half fall=1 td=4.5n
let upb_skew_ps = (upb_fall - up_rise)*1e12
let dnb_skew_ps = (dnb_fall - dn_rise)*1e12

meas tran up_lead_rise when v(up1)=half rise=1 td=4.5n
meas tran up_lead_fall when v(up1)=half fall=1 td=4.5n
meas tran dn_lead_rise when v(dn1)=half rise=1 td=4.5n
meas tran dn_lead_fall when v(dn1)=half fall=1 td=4.5n
meas tran up_lag_rise when v(up2)=half rise=1 td=4.5n
meas tran up_lag_fall when v(up2)=half fall=1 td=4.5n
meas tran dn_lag_rise when v(dn2)=half rise=1 td=4.5n
meas tran dn_lag_fall when v(dn2)=half fall=1 td=4.5n
let w_up_lead = up_lead_fall - up_lead_rise
let w_dn_lead = dn_lead_fall - dn_lead_rise
let w_up_lag = up_lag_fall - up_lag_rise
let w_dn_lag = dn_lag_fall - dn_lag_rise
let up_width_fb_lead_ps = w_up_lead*1e12
let dn_width_fb_lead_ps = w_dn_lead*1e12
let up_width_fb_lag_ps = w_up_lag*1e12
let dn_width_fb_lag_ps = w_dn_lag*1e12
let net_fb_lead_ps = up_width_fb_lead_ps - dn_width_fb_lead_ps
let net_fb_lag_ps = up_width_fb_lag_ps - dn_width_fb_lag_ps

echo "up_overlap_ps = $&up_overlap_ps"
echo "up_width_lock_ps = $&up_width_lock_ps"
echo "dn_width_lock_ps = $&dn_width_lock_ps"
echo "upb_skew_ps = $&upb_skew_ps"
echo "dnb_skew_ps = $&dnb_skew_ps"
echo "window_ref_ps = $&window_ref_ps"
echo "window_fb_ps = $&window_fb_ps"
echo "window_diff_ps = $&window_diff_ps"
echo "up_width_fb_lead_ps = $&up_width_fb_lead_ps"
echo "dn_width_fb_lead_ps = $&dn_width_fb_lead_ps"
echo "net_fb_lead_ps = $&net_fb_lead_ps"
echo "up_width_fb_lag_ps = $&up_width_fb_lag_ps"
echo "dn_width_fb_lag_ps = $&dn_width_fb_lag_ps"
echo "net_fb_lag_ps = $&net_fb_lag_ps"

* cpu and wall time, for the post script
shell python3 $ROOT/benches/runtime.py probe
.endc

.end
