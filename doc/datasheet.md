# shortringclock datasheet

shortringclock is a type-II charge-pump PLL whose oscillator is a three-stage inverter ring on a
regulated supply. It multiplies a 250 MHz reference by N = 16, 20 or 24. The band is set by a
thermometer-coded bank of switched capacitors on the three ring nodes, and the loop tunes within
the band through the ring's supply, which a regulator takes from the loop filter. The logic
searches the bank, calibrates the loop gain, detects lock and watches the reference.

This is a pre-layout design on the ASAP7 predictive kit. Every figure here is from a schematic
simulation in ngspice, with ideal resistors and capacitors spread by the corner's rscale and
cscale and 0.15 fF on every local net, unless it is marked as a model figure. The run that made
each figure is named beside it.

## Operation

After reset the logic holds the dividers with the pump off and the preset buffer holding the
filter at vsearch (0.48 V) for 25 reference cycles. The band search then runs a binary search
over the 17 codes with the regulator on the held filter, racing 32 divided edges against 32
reference edges at each step. The gain calibration counts the prescaler's output over 64
reference cycles with the regulator on the vlo and vhi taps, and sets the pump trim to
round(182 N / (count_hi - count_lo)), so that the pump current times the oscillator's gain over N
stays constant. The dividers then restart on a reference edge with the buffer released, and the
pump is enabled one reference cycle later. LOCK is asserted after 32 clean cycles, and CLKOUT
passes a glitch-free gate that is open only while LOCK is asserted. The model locks from reset in
1.9 to 2.2 us at every corner (model bench, below).

A write that changes N, the band or the trim restarts the sequence, and every other write leaves
the loop alone. A loss of lock re-acquires on the held code and trim, and searches again only if
lock does not return within 256 cycles. A target outside every band sets err_range and parks the
loop with the clock gated. A failed calibration sets err_cal, keeps trim 32 and goes on to lock.
A lost reference drops the pump's enable, parks the regulator on vlo and clears LOCK within 8 FB
edges, without a reference edge; a returned reference restarts the dividers and the search.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref | in | 250 MHz reference, full swing |
| rst_n | in | asynchronous reset of the logic |
| reg_addr[2:0], reg_wdata[7:0], reg_we | in | register write, sampled on REF |
| reg_rdata[7:0] | out | register read, one REF cycle after reg_addr |
| ibias_cp, ibias_ref, ibias_reg | in | 10 uA each from the bandgap over an on-chip resistor (IBIAS) |
| clkout | out | output clock into the 20 fF spine, low while LOCK is low |
| lock | out | lock indication |
| err | out | out of every band, failed calibration or lost reference |
| vdd, vss | supply | 0.7 V plus or minus 5% |

## Logic

The logic is synthesisable SystemVerilog in rtl/, one module a file, with pll_logic as its top.
It runs on REF (250 MHz) and has two small fast domains: the fb domain (ring / N, 250 MHz in
lock) and the clk4 domain (ring / 4, at most 1.5 GHz at the searched code). Every control that
reaches the analog blocks leaves a REF flop, so each block sees one clean edge a change. The
exceptions are lock (the detector's flop gated by the pump enable) and the lost-reference
overrides, which gate REF flops with an fb flop.

| Module | Clock | Function |
|---|---|---|
| sequencer | REF | reset, bias start, search, calibration, release, acquire, lock, restarts |
| band_search | REF, fb | binary search over codes 0 to 16 by races of fb against REF |
| gain_cal | REF | counts clk4 at vlo and vhi and sets the pump trim |
| fast_count | clk4 | ten-bit saturating counter inside a synchronised window |
| edge_count | fb, REF | fb edges a reference cycle, through a Gray-coded count, for the search and the lock detector |
| lock_detect | REF, ref_late, fb_late | lock and loss-of-lock detection |
| ref_watch | fb | detects a lost reference and parks the loop |
| regs | REF | control, override and status registers |
| bank_decode | REF | row and column lines of the capacitor bank |

| Port | Direction | Width | Meaning |
|---|---|---|---|
| ref_clk | in | 1 | reference clock (REF) |
| rst_n | in | 1 | asynchronous reset, active low, released on the second REF edge |
| fb | in | 1 | divider output (ring / N) |
| clk4 | in | 1 | prescaler output (ring / 4) |
| up, dn | in | 1 | phase detector outputs |
| ref_late, fb_late | in | 1 | REF and FB through the phase detector's matched 400 ps delays |
| reg_addr | in | 3 | register address, for writes and reads |
| reg_wdata | in | 8 | register write data |
| reg_we | in | 1 | register write strobe, sampled on REF |
| row | out | 5 | bank rows: row i is on for code k >= 4i |
| col | out | 4 | bank columns: column j is on for k mod 4 > j |
| trim | out | 6 | pump current in units of the bias copy |
| nsel | out | 2 | divide ratio: 00 is N = 16, 01 is N = 20, 10 is N = 24 |
| psel | out | 2 | preset tap on vpre: 00 vlo, 01 vhi, 10 vbottom, 11 vtop |
| pre_en | out | 1 | precharge buffer holds vctrl at vsearch |
| reg_sel | out | 1 | regulator input: 0 vctrl, 1 vpre |
| cp_en | out | 1 | pump enabled |
| div_rst | out | 1 | prescaler and counter held, released synchronously |
| out_en | out | 1 | CLKOUT gate enable, equal to lock |
| lock | out | 1 | loop locked |
| err | out | 1 | err_range, err_cal or a lost reference |
| reg_rdata | out | 8 | register read data, one REF cycle after reg_addr |

| Parameter | Default | Meaning |
|---|---|---|
| PRESET_CODE | 8 | bank code from reset, and reset value of BAND |
| PRESET_TRIM | 32 | trim from reset, reset value of TRIM, and the trim kept after a failed calibration |
| PRESET_NSEL | 01 | reset value of CONTROL |
| PRESET_CYCLES | 25 | length of the bias start, in REF cycles |
| PRECHARGE | 1 | drive pre_en while the loop is open |
| OVERRIDE_RESET | 00 | reset value of OVERRIDE |

The loop bench builds the wrapper tb/cosim_top.sv with PRESET_CYCLES = 1, PRECHARGE = 0 and
OVERRIDE_RESET = 11, and ties the register port. The logic then leaves reset on REF edge 2,
restarts the dividers on edge 3 and enables the pump on edge 4, on the preset code, trim and N.

### Registers

Writes are sampled on a rising REF edge with reg_we high. Reads return the register at reg_addr
one REF cycle later. Unused bits read 0, and writes to read-only registers are ignored.

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0 | CONTROL | read/write | PRESET_NSEL | [1:0] nsel. A write of 11 leaves the field unchanged |
| 1 | OVERRIDE | read/write | OVERRIDE_RESET | [0] band from BAND, no search. [1] trim from TRIM, no calibration |
| 2 | BAND | read/write | PRESET_CODE | [4:0] band code for the override. Values above 16 are stored as 16 |
| 3 | TRIM | read/write | PRESET_TRIM | [5:0] trim for the override |
| 4 | STATUS | read | 0 | [0] lock, [1] err_range, [2] err_cal, [3] lost reference, [7:4] sequencer state |
| 5 | CODE | read | PRESET_CODE | [4:0] bank code in use |
| 6 | TRIM_USED | read | PRESET_TRIM | [5:0] trim in use |
| 7 | DIFFERENCE | read | 0 | last calibration's count difference, 0 when not positive, held at 255 above it |

A write restarts the sequence only if it changes N, the band or the trim in use: a new nsel in
CONTROL, a new value in OVERRIDE, a new BAND while bit 0 of OVERRIDE is set, or a new TRIM while
bit 1 is set. Every other write leaves the loop alone.

The err output is the OR of err_range, err_cal and the lost-reference flag. err_range and
err_cal hold until the next restart. The lost-reference flag holds until the sequencer takes it
after the reference returns.

| State | Code | Loop |
|---|---|---|
| PRESET | 0 | dividers held, pump off, precharge on |
| SEARCH | 1 | band search on vctrl held at vsearch |
| CALIBRATE | 2 | regulator on vpre, dividers running, pump off |
| SETTLE | 3 | regulator back on vctrl, dividers held for 4 cycles |
| RELEASE | 4 | dividers restarted, precharge off |
| ACQUIRE | 5 | pump on, waiting for lock |
| LOCKED | 6 | locked, CLKOUT enabled |
| REACQUIRE | 7 | lock lost, pump on, same code and trim |
| STOP | 8 | pump off for one cycle ahead of a restart |
| LOST | 9 | reference lost, dividers held, regulator on vlo |
| FAULT | 10 | out of every band, regulator on vlo, pump off |

### Sequence

After reset the bias start holds the dividers with the pump off and the precharge buffer on
for PRESET_CYCLES, while the registers may be written. N, the override and, where it is set,
the override's band and trim are read as it ends.

The band search runs with the regulator on vctrl, held at vsearch by the precharge buffer, so
the searched frequency is the one the loop is released at. Each step sets the code, holds the
dividers while the bank takes it and settles for 4 cycles, restarts the dividers on a REF edge
and counts 32 REF edges. The step is fast when fb has given 32 edges by then. A fast code moves
the search to higher codes (more capacitance), a slow one to lower codes, and the search ends on
the lowest code that is slow, after at most five steps of 40 cycles. If that code is 0, it is
raced once more on vtop, and if every code was fast, code 16 is raced once more on vbottom. An
end code that is still slow on vtop or still fast on vbottom sets err_range. The sequencer then
parks the loop in FAULT with the regulator on vlo, keeps the clock gate closed and never asserts
lock until a restart.

The gain calibration puts the regulator on vpre at vlo, waits 6 cycles and counts clk4 over a
window of 64 REF cycles, then repeats at vhi. The window crosses into the clk4 domain through a
two-flop synchroniser, and the count is read 4 cycles after the window closes, when it is
static. The trim is round(182 N / (count_hi - count_lo)), so that a gain of 20 GHz/V (a count
difference of 102.4 over the 80 mV between vlo and vhi) gives trim 36 at N = 20, and the pump
current follows N over the ring's gain. A difference that is not positive, or a trim outside 1
to 63, sets err_cal and keeps PRESET_TRIM. The loop is released either way.

After the search and the calibration, the regulator returns to vctrl with the dividers held for
4 cycles. The dividers are then restarted on a REF edge with the precharge off, and the pump is
enabled one cycle later.

Lock is declared after 32 clean cycles with 31 to 33 FB edges counted. UP is sampled at ref_late
and DN at fb_late, so the window is symmetric at plus or minus 400 ps. Lock is lost after 4
misses in 32 cycles, or a wrong edge count over 32. CLKOUT is enabled only while lock is
asserted. A loss of lock keeps the code and the trim and re-acquires with the regulator on vctrl.
If lock does not return within 256 cycles, and likewise if the first acquisition takes longer,
the sequence restarts.

A restart first turns the pump off, which drops lock and closes the clock gate one cycle before
the code, N, vctrl or the dividers can move. It then runs the bias start again, so that the
precharge buffer brings vctrl back to vsearch, and goes on to the search.

| Step | REF cycles |
|---|---|
| reset release | 2 |
| bias start | 25 |
| search | 5 x 40, plus 40 for an end-code retry |
| calibration | 2 x 74, plus 10 |
| settle and release | 5 |
| acquire | set by the loop |
| lock window | 32 |

### Lost reference

ref_watch counts fb edges while the reference's gray-coded edge count, seen through a
synchroniser in the fb domain, stays unchanged. After 8 such edges it sets the lost-reference
flag, which at once turns the pump off, puts the regulator on vpre at vlo and clears lock and
the CLKOUT enable. These overrides are gates after the REF flops, because no REF edge will come
to move them, and the REF flops are still while they act. The ring then runs at a benched
frequency and fb keeps running.

When the reference returns, the flag reaches the sequencer through a synchroniser. The
sequencer holds the dividers on a REF edge, clears the flag asynchronously while fb is still,
and restarts at the bias start and the search.

The watch needs fb. A reference lost while the dividers are held (the first 6 cycles of each
search step, the bias start, SETTLE) is not flagged until fb runs again, but the pump is off
and the clock gate is closed in all of those states.

## Blocks

| Block | Circuit |
|---|---|
| Phase detector | nine-NAND detector with a delayed reset (30 to 58 ps of overlap over the corners), and matched 400 ps delay lines for the lock window |
| Charge pump | replica-biased, six-bit binary trim, unit current IBIAS / 8, sources biased by the trim alone, both switches steered against a park node held at vctrl and gated by the enable |
| Loop filter | R1 1.015 kOhm in series with C1 225 pF, C2 5.63 pF across |
| Preset reference | ladder at IBIAS x R with five taps, a replica loop that holds the ladder current to IBIAS, a start-up kick, and a two-stage buffer with an rvt input pair that holds vctrl at vsearch |
| Regulator | five-transistor OTA with an NMOS pair driving a 1200-fin PMOS pass device, 200 pF on vreg |
| Ring | three slvt inverters, l = 40 nm, 192 fins |
| Bank | 4 x 4 positions, each a local OAI decoder and three 23.3 fF units switched to vss, plus 72 fF fixed on each node |
| Output buffer | AC-coupled self-biased inverter, enable latch on the restored clock, taper into 20 fF |
| Prescaler | synchronised restart, two TSPC divide-by-2 stages |
| Counter | Johnson counter for 4, 5 or 6 with clear |

| Block row | Limit | tt | ss | ss_cold | ff | ff_hot |
|---|---|---|---|---|---|---|
| Reset overlap (ps) | at least 30, at most 50 at tt | 41.2 | 58.0 | 48.3 | 30.0 | 36.4 |
| Lock window, REF and FB (ps) | 200 to 800 | 374 | 529 | 379 | 266 | 388 |
| Pump mismatch, 0.40 to 0.56 V (%) | at most 2 | 0.009 | 0.63 | 0.035 | 0.006 | 0.73 |
| Regulator phase margin (degrees) | at least 60 | 80.0 | 91.2 | 76.5 | 65.9 | 85.3 |
| Regulator output noise (nV/rtHz) | at most 3 | 2.16 | 2.60 | 2.09 | 1.63 | 2.44 |
| Regulator unity-gain bandwidth (MHz) | printed | 289 | 66.5 | 166 | 692 | 187 |
| Preset sag while charging the filter (mV) | at most 10 | 0.48 | 1.86 | 0.54 | 0.16 | 0.43 |
| Preset settling to 2 mV (ns) | at most 116 | 4.95 | 7.65 | 6.00 | 3.80 | 4.71 |

(phase detector, pump, regulator and preset-reference benches, `signoff sim` at each corner on
the circuits of commit 7ca5a41; the pump row again on the pump of commit 7697a16, which read the
same to the figures shown; schematic.) The reset overlap's upper bound is held at tt, where the plan sets its target; ss
reads 58 ps. The preset settling bound leaves the filter within 2 mV, a fifth of the smallest band
step, before the first search race 29 cycles after reset. The regulator's bandwidth is 66.5 MHz at
ss, under the 150 MHz first planned: a faster regulator lost its phase margin at ff, so the loop
and the model take the pole that the model's fit measures at the loop's load at each corner.

## Bank sizing

Frequency falls as 1 / C, so a step of one unit is Δf = f² Cu / k, largest at the top of the
range. With σ = 1.46% for a unit capacitor and Ts = 2.81 for 99.5% two-sided yield (Tomar et al.,
"Design of Monotonic Digitally Controlled Oscillator (DCO) for Wide Tuning Range", sections 2 and
3.1), the largest step is the nominal top step times 1 + Ts σ = 1.041. Each band's supply-tuned
span must be at least 1.5 times that step, which leaves an overlap of a third of the span.

The search runs at the one tap vsearch at every corner. The ring runs from 0.77 to 1.33 times its
typical speed at 0.48 V over the corners, and cscale adds 15% either way, so the bank alone must
span about 2.8 in frequency at vsearch. The bank was sized so that code 0 at vsearch stays above
6.3 GHz at the slow corners and code 16 below 3.8 GHz at the fast ones, which took a
fixed-supply ratio of 3.86 at tt.

| Corner | Code 0 at vsearch (GHz) | Code 16 at vsearch (GHz) | Ratio at vsearch | Code 0 at 0.56 V (GHz) | Code 16 at 0.40 V (GHz) | Least overlap (%) | Smallest step (MHz) |
|---|---|---|---|---|---|---|---|
| tt | 8.96 | 2.35 | 3.81 | 11.30 | 1.63 | 68.0 | 115 |
| ss | 6.48 | 1.58 | 4.10 | 7.85 | 1.19 | 58.7 | 79 |
| ss_cold | 7.05 | 1.70 | 4.15 | 9.20 | 1.10 | 68.6 | 85 |
| ff | 12.74 | 3.69 | 3.45 | 16.29 | 2.44 | 73.7 | 173 |
| ff_hot | 11.50 | 3.41 | 3.38 | 13.82 | 2.58 | 66.0 | 159 |

These are nominal figures from the oscillator bench (17 codes at 0.40, 0.48 and 0.56 V on vctrl,
through the regulator; schematic), run with `signoff sim` at each corner on the bench of commit
3b250bb, which puts 0.1 fF from every node to ground against time-step stalls (it slows code 0 by
1.35% and code 16 by 0.04% at tt).

The oscillator bench also runs four fixed-seed mismatch samples. Each sample gives every
transistor of the ring, bank, output buffer and regulator its own threshold shift (BSIM-CMG
delvtrand, sigma 10 mV) and every unit capacitor its own spread (sigma 1.46%). The kit inverters
that drive the bench's control lines stay nominal. The range and step figures are the worst of
the nominal run and the samples, with the 17 codes at vsearch and both range ends run for every
sample. The samples mostly move the whole tuning curve together (by -5.3% to +3.4% at tt, from the
regulator's offset), so the step ratios stay near 1.

| Corner | Lowest, code 16 at 0.40 V (GHz) | Highest, code 0 at 0.56 V (GHz) | Smallest step (MHz) | Step ratio, least | Step ratio, greatest | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 1.712 | 10.88 | 109.7 | 0.946 | 1.011 | 548 |
| ss | 1.235 | 7.632 | 77.4 | 0.942 | 1.010 | 638 |
| ss_cold | 1.166 | 8.814 | 80.6 | 0.939 | 1.009 | 660 |
| ff | 2.570 | 15.63 | 163.9 | 0.948 | 1.015 | 553 |
| ff_hot | 2.676 | 13.43 | 154.6 | 0.950 | 1.015 | 484 |

(oscillator bench with its samples, `signoff sim` at each corner on the bench of commit 5d9e342,
0.1 fF on every node; schematic. The lowest and highest frequencies come from seeds 1 and 3 at
every corner.) `make bands CORNER=ff SEED=4` runs one sample alone.

![Tuning curves at tt](tuning_curves.png)

The plot is generated by doc/plots.py from the nominal bands.csv of the oscillator bench's tt run
on commit 5d9e342 (schematic).

The supply gain scales with frequency, from about 31 GHz/V at code 0 to 8.7 GHz/V at code 16 at
tt, and lies in 15 to 25 GHz/V for codes 2 to 6 (4.4 to 6.7 GHz at vsearch). Because the loop's
gain therefore moves with the band, the gain calibration that holds Icp Kvco constant is needed
before the bandwidth row can hold at 4 and 6 GHz.

## Loop

The loop was sized by model/loop.py on the full open loop (C2, the phase detector's half-period
sampling delay and the regulator's pole) for 10 MHz of bandwidth and 0.8 dB of peaking at
18.15 GHz/V and N = 20, which gives R1 = 1.015 kOhm, C1 = 225 pF and C2 = 5.63 pF. The pump's
unit current is a copy of IBIAS, so Icp R1 holds over the passive spread, and the calibration
holds Icp Kvco / N. That continuous closed form reads the bandwidth about 10% high against the
sampled loop, so the calibration's constant is set from the model's simulation (182 N, trim 36 at
20 GHz/V and N = 20).

| Corner | Trim at N = 20 | Bandwidth (MHz) | Peaking (dB) | Lock from reset, worst of N = 16, 20, 24 (us) |
|---|---|---|---|---|
| tt | 40 | 10.15 | 0.69 | 1.89 |
| ss | 51 | 10.78 | 0.58 | 2.17 |
| ss_cold | 38 | 10.26 | 0.56 | 2.19 |
| ff | 36 | 9.80 | 0.88 | 1.80 |
| ff_hot | 49 | 10.27 | 0.87 | 1.75 |
(model bench, `signoff sim ... model` at each corner on commit 7697a16 and its working tree; the model fitted to the
blocks on transistors at that corner, then run with the logic; model figures, 95 to 103 CPU-s a
corner.)

## Real-number model

The real-number model (model/pll_model.sv) stands in for the analog top in Icarus, so that the
logic runs from reset through the band search, the gain calibration and lock. Its parameters are
read at time 0 from a file named by `+model_params`, one key and value a line in SI units, so one
compile serves every corner. The model bench fits them on transistors at each corner (model/fit.py,
about 25 short runs and 90 to 150 CPU-s): the ring table from codes 0, 5 and 16 at five supplies
through the regulator, fitted as a parabola in code and checked at the lock points (worst error
0.5%), the pump's unit current and mismatch, the regulator's pole at the loop's load, the phase
detector's reset overlap and window delays, the preset buffer and the dividers' delay.

| Block | Model |
|---|---|
| Phase detector | UP set on REF and DN on FB, both cleared pfd_reset_s after both are high; ref_late and fb_late are REF and FB delayed by window_delay_s |
| Charge pump | trim x icp_unit, with UP larger than DN by icp_mismatch, on while cp_en is high and vctrl lies within the pump's compliance |
| Loop filter | R1 in series with C1, C2 across both, solved exactly over each interval of constant current |
| Preset buffer | while pre_en is high, a conductance of 1 / buffer_r towards vsearch plus buffer_offset, limited to buffer_current |
| Regulator | one pole at reg_pole_hz, plus reg_offset; its input is vctrl, or the psel tap while reg_sel is high |
| Ring and bank | frequency from the table over code and supply, linear between supplies and held at the ends |
| Dividers | divide by 4, then by 4, 5 or 6, held by div_rst; FB rises N ring cycles after the first ring edge after the release, plus div_delay_s |
| Output | CLKOUT at the ring frequency, opened on a ring edge one cycle after out_en |

The regulator and the ring's phase are integrated in steps of at most 20 ps, and every divider
edge is placed between steps from the ring frequency. The bandwidth and peaking are measured with
25 small tones on the REF phase, 0.5 to 30 MHz, and agree with an exact sampled analysis of the
same loop within 0.3% at every tone. The model leaves out noise, the ring's own dynamics, the
pump's switching edges and charge sharing, the regulator's load dependence and slew, mismatch
within the bank, supply or temperature changes during a run, and the reference spur.

The logic testbench (tb/logic_tb.sv, run by benches/logic.py) closes its loops around the model with
the fitted parameter files of tests/cases (generated by model/fit.py, `make model-params`). Its
cases are lock from reset at N = 16, 20 and 24, a reference stopped for 10 us and restored, targets
above and below every band and between code 0 at vsearch and at vtop, a calibration that cannot
succeed, writes that must and must not restart, loss of lock by forced misses with the clock gate
checked against target, steady offsets of plus and minus 0.2, 0.5 and 3 ns, the search at ss_cold
for N = 24 and at ff_hot for N = 16, and a preset-buffer offset of plus and minus 42 mV.

## Closed loop on transistors

The loop bench runs the whole analog top on transistors, with the logic co-simulated through
d_cosim and its outputs through kit inverters. It fits the model at the corner and takes the trim
that the model's calibration sets at N = 20, picks the bank code by a search on transistors at
vsearch, runs the deck with the pump off until vctrl less C1's node is under 0.1 mV, writes every
node's voltage, and finds the lock voltage from that state with a settled probe pair 20 mV apart
and a check of the FB period to 0.05%. Restarts from the written state solve the operating point
with every node held, because the device models' internal nodes cannot take an initial condition.
The logic leaves reset on the second reference edge, restarts the dividers on the third, and
enables the pump on the fourth, which reaches the phase detector 150 ps ahead of the first FB
edge. The run lasts 44 reference cycles after the pump's enable. It counts as locked when LOCK is
asserted before the last eight cycles and held to the end, and every phase error of the last
eight cycles lies within 25 ps (an eighth of the output period). Spur and power are read over the
last eight whole reference cycles. The model is run from the same code, trim and phase error, and
model_error_pct is the larger of the largest cycle-by-cycle difference over the first error and
the difference from 1 of the model's pump scale that fits the transistors' track best. Every node
carries 0.2 fF to ground against time-step stalls, which slows the ring by 0.6 to 1.8%; the lock
voltage takes it up.

| Corner | Code | Trim | Gain (GHz/V) | Lock voltage (V) | Start error (ppm) | LOCK (cycles) | Phase error, last eight, mean (ps) | Locked | Spur (dBc) | Power (mW) | Model error (%) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5 | 40 | 17.48 | 0.49296 | 101 | 34 | -8.2 | yes | -58.7 | 2.30 | 2.9 | 14.2 |
| ss | 2 | 51 | 13.56 | 0.50479 | -90 | 34 | 0.8 | yes | -70.0 | 1.86 | 11.2 | 14.4 |
| ss_cold | 2 | 38 | 21.34 | 0.47814 | 138 | 34 | -3.3 | yes | -61.9 | 1.74 | 4.9 | 14.0 |
| ff | 10 | 36 | 20.81 | 0.47819 | 46 | 34 | -6.8 | yes | -57.0 | 2.93 | 2.5 | 14.7 |
| ff_hot | 9 | 49 | 14.62 | 0.48483 | -70 | 34 | -8.1 | yes | -61.0 | 2.98 | 2.7 | 15.1 |

(loop bench, `signoff sim ... loop` at each corner on commit 7697a16 and its working tree with the
3 ps largest step, run five at a time; schematic, and the model error from the model fitted in the
same run.) vctrl less C1's node was under 0.06 mV at the pump's enable at every corner, and the
start-up settled within 40 to 60 ns. The largest model error is at ss, where the model's pump
scale that fits the transistors best is 0.89: the transistor loop there settles slightly slower
than the model. The phase error settles within 9 ps of zero at every corner, the rest of the
offset being the phase detector's output skew and the residue of the start.

![Lock transient at tt](lock_transient.png)

The plot is generated by doc/plots.py from the phase errors that the tt run above prints, on transistors (schematic) and from the model started in the same run.

## Results

The binding rows, with their figures and runs, are in the results table of the project's
overview (shortringclock, section Results). Every row not met yet stands in the pending list that
CI prints.
