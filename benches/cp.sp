cp bench: up and dn currents over the vctrl window, each trim bit, en low, and net charge in lock

* Every operating point of this deck fails its first plain Newton solve at tt and ss_cold and is
* found by gmin stepping, so the plain attempt is skipped once the window sweeps are done. The sweeps
* keep it, because under noopiter ngspice steps gmin at every point of a sweep, which took 40% of
* the deck's time at tt.
.options method=trap

Vdd vdd 0 {vdd}
Iib vdd ibias {10u/rscale}

* logic inputs, each from a source through a kit inverter
* a source holds the opposite of the level that its pin gets
Vsup sup 0 {vdd}
Vsupb supb 0 0
Vsdn sdn 0 {vdd}
Vsdnb sdnb 0 0
* en drops at 2 ns, so the operating point is always solved with the pump on
Vsen sen 0 pwl(0 0 2n 0 2.02n {vdd})
Vst5 st5 0 0
Vst4 st4 0 {vdd}
Vst3 st3 0 {vdd}
Vst2 st2 0 {vdd}
Vst1 st1 0 {vdd}
Vst0 st0 0 {vdd}
Xiup 0 vdd sup up INVx1_ASAP7_75t_R
Xiupb 0 vdd supb upb INVx1_ASAP7_75t_R
Xidn 0 vdd sdn dn INVx1_ASAP7_75t_R
Xidnb 0 vdd sdnb dnb INVx1_ASAP7_75t_R
Xien 0 vdd sen en INVx1_ASAP7_75t_R
Xit5 0 vdd st5 trim5 INVx1_ASAP7_75t_R
Xit4 0 vdd st4 trim4 INVx1_ASAP7_75t_R
Xit3 0 vdd st3 trim3 INVx1_ASAP7_75t_R
Xit2 0 vdd st2 trim2 INVx1_ASAP7_75t_R
Xit1 0 vdd st1 trim1 INVx1_ASAP7_75t_R
Xit0 0 vdd st0 trim0 INVx1_ASAP7_75t_R

* pump with its output held by a source
Xcp up dn upb dnb vctrl trim5 trim4 trim3 trim2 trim1 trim0 en ibias vdd 0 cp
Vhold vctrl 0 0.48
Cw_up up 0 {wire_c}
Cw_dn dn 0 {wire_c}
Cw_upb upb 0 {wire_c}
Cw_dnb dnb 0 {wire_c}

* second pump into the loop filter, up and dn pulsing together for 40 ps every 4 ns
* the 100 kOhm preset (25 us with the filter) sets 0.48 V at the start and moves no charge that matters in 24 ns
.param period=4n edge=20p flat=20p start=1n
Iib2 vdd ibias2 {10u/rscale}
Vpup pup 0 pulse({vdd} 0 {start} {edge} {edge} {flat} {period})
Vpupb pupb 0 pulse(0 {vdd} {start} {edge} {edge} {flat} {period})
Vpdn pdn 0 pulse({vdd} 0 {start} {edge} {edge} {flat} {period})
Vpdnb pdnb 0 pulse(0 {vdd} {start} {edge} {edge} {flat} {period})
Xpup 0 vdd pup up2 INVx1_ASAP7_75t_R
Xpupb 0 vdd pupb upb2 INVx1_ASAP7_75t_R
Xpdn 0 vdd pdn dn2 INVx1_ASAP7_75t_R
Xpdnb 0 vdd pdnb dnb2 INVx1_ASAP7_75t_R
Vsen2 sen2 0 0
Xien2 0 vdd sen2 en2 INVx1_ASAP7_75t_R
Xcp2 up2 dn2 upb2 dnb2 out2 trim5 trim4 trim3 trim2 trim1 trim0 en2 ibias2 vdd 0 cp
Cw_up2 up2 0 {wire_c}
Cw_dn2 dn2 0 {wire_c}
Cw_upb2 upb2 0 {wire_c}
Cw_dnb2 dnb2 0 {wire_c}
Cw_vctrl2 out2 0 {wire_c}
Vsense out2 filter 0
Xlf filter 0 lf
Rpreset filter preset 100k
Vpreset preset 0 0.48

.control
set num_threads=1
let supply = @vdd[dc]
set lo = 0
set hi = "$&supply"

* steady up-only and dn-only currents over the window at code 32
alter vsup dc = $lo
alter vsupb dc = $hi
dc vhold 0.40 0.56 0.02
let i_up = i(vhold)
alter vsup dc = $hi
alter vsupb dc = $lo
alter vsdn dc = $lo
alter vsdnb dc = $hi
dc vhold 0.40 0.56 0.02
let i_dn = -i(vhold)
let i_up = dc1.i_up
let mismatch = 100*(i_up - i_dn)/((i_up + i_dn)/2)
let k = 0
foreach point 400 420 440 460 480 500 520 540 560
  let up_at = i_up[k]*1e6
  let dn_at = i_dn[k]*1e6
  let mismatch_at = mismatch[k]
  echo "i_up_ua_v$point = $&up_at"
  echo "i_dn_ua_v$point = $&dn_at"
  echo "mismatch_pct_v$point = $&mismatch_at"
  let k = k + 1
end
let cp_mismatch_pct = vecmax(abs(mismatch))
let i_up_ua = i_up[4]*1e6
let i_dn_ua = i_dn[4]*1e6
echo "cp_mismatch_pct = $&cp_mismatch_pct"
echo "i_up_ua = $&i_up_ua"
echo "i_dn_ua = $&i_dn_ua"
set up_code32 = "$&i_up_ua"
set dn_code32 = "$&i_dn_ua"
alter vsdn dc = $hi
alter vsdnb dc = $lo
option noopiter

* every trim bit alone, at 0.48 V
* bit 5 alone is code 32, which the window sweep has already solved at 0.48 V
alter vhold dc = 0.48
foreach bit 0 1 2 3 4
  alter vst0 dc = $hi
  alter vst1 dc = $hi
  alter vst2 dc = $hi
  alter vst3 dc = $hi
  alter vst4 dc = $hi
  alter vst5 dc = $hi
  alter vst$bit dc = $lo
  alter vsup dc = $lo
  alter vsupb dc = $hi
  op
  let bit_up = i(vhold)*1e6
  set bit_up = "$&bit_up"
  alter vsup dc = $hi
  alter vsupb dc = $lo
  alter vsdn dc = $lo
  alter vsdnb dc = $hi
  op
  let bit_dn = -i(vhold)*1e6
  alter vsdn dc = $hi
  alter vsdnb dc = $lo
  echo "i_up_ua_bit$bit = $bit_up"
  echo "i_dn_ua_bit$bit = $&bit_dn"
end
echo "i_up_ua_bit5 = $up_code32"
echo "i_dn_ua_bit5 = $dn_code32"

* en low at code 32, read at the end of a transient because the operating point with every source off fails at ss_cold
alter vst0 dc = $hi
alter vst1 dc = $hi
alter vst2 dc = $hi
alter vst3 dc = $hi
alter vst4 dc = $hi
alter vst5 dc = $lo
alter vsup dc = $lo
alter vsupb dc = $hi
tran 5p 6n
meas tran off_up_a find i(vhold) at=5.9n
let off_up = off_up_a*1e9
set off_up = "$&off_up"
alter vsup dc = $hi
alter vsupb dc = $lo
alter vsdn dc = $lo
alter vsdnb dc = $hi
tran 5p 6n
meas tran off_dn_a find i(vhold) at=5.9n
let off_dn = -off_dn_a*1e9
alter vsdn dc = $hi
alter vsdnb dc = $lo
echo "i_en_low_up_na = $off_up"
echo "i_en_low_dn_na = $&off_dn"

* net charge with up and dn pulsing together, over cycles 3 to 5
* The kit's devices hold too little charge to reach the default chgtol, so without a tighter one
* every step is the largest step and the quiet parts of a cycle cost as much as the pulses. With
* trtol=2 the charge is within 0.0004 fC of a run at a 0.25 ps step at tt and ss_cold, as close as
* a fixed 1 ps step comes.
* The integral is of the filter's own charge, so the trapezoidal ringing that longer steps put on
* a source current cancels in it. The en-low reads above take one point and keep their 5 ps step.
option chgtol=1e-18 trtol=2
tran 1p 21.5n 0 20p
meas tran charge integ i(vsense) from=9n to=21n
meas tran v_start find v(filter) at=9n
meas tran v_end find v(filter) at=21n
let cp_net_charge_fc = charge/3*1e15
let vctrl_drift_uv = (v_end - v_start)/3*1e6
echo "cp_net_charge_fc = $&cp_net_charge_fc"
echo "vctrl_drift_uv = $&vctrl_drift_uv"

.endc

.end
