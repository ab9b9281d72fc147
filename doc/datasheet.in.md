# shortringclock datasheet

shortringclock is a type-II charge-pump PLL whose oscillator is a three-stage inverter ring on a
regulated supply. It multiplies a 250 MHz reference by N = 16, 20 or 24. The band is set by a
thermometer-coded bank of switched capacitors on the three ring nodes, and the loop tunes within
the band through the ring's supply, which a regulator takes from the loop filter. The logic
searches the bank, calibrates the loop gain, detects lock and watches the reference.

This is a pre-layout design on the ASAP7 predictive kit. Every figure here is from a schematic
simulation in ngspice, with ideal resistors and capacitors spread by the corner's rscale and
cscale and 0.15 fF on every local net, unless it is marked as a model figure. The figures in
tables without another run named come from the {{run}} on a clean clone with an empty HOME
({{ci wall}}, {{ci cpu_min}} CPU-minutes, last line `{{ci verdict}}`). The logic's layout is
the stock OpenROAD flow's, on the same run.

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
{{spread model.lock_time_us .2f}} us over the corners (model bench, below).

A write that changes N, the band or the trim restarts the sequence, and every other write leaves
the loop alone. A loss of lock re-acquires on the held code and trim, and searches again only if
lock does not return within 256 cycles. A target outside every band sets err_range and parks the
loop with the clock gated. A failed calibration sets err_cal, keeps trim 32 and goes on to lock.
A lost reference drops the pump's enable, parks the regulator on vlo and clears LOCK within 12 FB
edges of the last reference edge, without a reference edge. A returned reference restarts the
dividers and the search.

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
exceptions are the lost-reference overrides, which gate REF flops with an fb flop. LOCK and the
CLKOUT enable are the lock detector's flop with only that override after it. The detector runs on
the pump's enable for the next cycle, so a stop on the edge of a lock verdict gives no pulse.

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
flag, which comes on the 11th fb edge after the last reference edge, because the synchroniser and
the last-value stage see the final count 3 edges late (one more edge can pass when an fb edge
samples the count as it changes). The flag at once turns the pump off, puts the regulator on vpre at vlo and clears lock and
the CLKOUT enable. These overrides are gates after the REF flops, because no REF edge will come
to move them, and the REF flops are still while they act. The ring then runs at a benched
frequency and fb keeps running.

When the reference returns, the flag reaches the sequencer through a synchroniser, and STATUS
reads it there. The
sequencer holds the dividers on a REF edge, clears the flag asynchronously while fb is still,
and restarts at the bias start and the search.

The watch needs fb. A reference lost while the dividers are held (the first 6 cycles of each
search step, the bias start, SETTLE) is not flagged until fb runs again, but the pump is off
and the clock gate is closed in all of those states.

The watch normally parks the loop after vctrl has fallen at most about 30 mV, but the parked
bench also takes vctrl all the way to the pump's floor on transistors (regulator, ring with its
bank at the locked code, output buffer, prescaler and counter at N = 20, at ss_cold and ff_hot).
The pump with DN held on pulls vctrl to 0 V, and the regulator, which only sources current,
leaves vreg near {{value parked.park_vreg_v ss_cold .3f}} V there at ss_cold. On a fall from
0.40 V to the floor and back, FB periods that did not hold 20 ring cycles numbered
{{value parked.miscounts ss_cold .0f}} at ss_cold and {{value parked.miscounts ff_hot .0f}} at
ff_hot. The hold at the floor starts from the level where vreg settles there, found from the ring's
current on a held supply against the regulator's, because the regulator only sources current and
vreg falls toward that level with a time constant of about 860 ns at ss_cold. With vctrl held at
the floor the ring ran at {{value parked.park_ring_mhz ss_cold .3g}} MHz
(ss_cold) and {{value parked.park_ring_mhz ff_hot .3g}} MHz (ff_hot), the longest FB gap was
{{value parked.fb_gap_max_ns ss_cold .0f}} ns at ss_cold and {{value parked.fb_gap_max_ns ff_hot .0f}} ns
at ff_hot against 900 ns, and vreg moved by {{value parked.park_vreg_drift_mv ss_cold .2f}} mV
(ss_cold) and {{value parked.park_vreg_drift_mv ff_hot .2f}} mV (ff_hot) over the last 50 ns of
the hold, against plus or minus 0.5 mV (parked bench).

A reference absent from power-up is not flagged. The reset is released on a reference edge, so
every flop stays in reset: the dividers are held, the pump is off, LOCK is low, CLKOUT is gated
and err stays low, while the ring runs on the preset code. The watch counts fb, which the held
dividers stop. A system that must detect a missing reference watches LOCK.

## Blocks

| Block | Circuit |
|---|---|
| Phase detector | nine-NAND detector with a delayed reset ({{spread pfd.up_overlap_ps .0f}} ps of overlap over the corners), and matched 400 ps delay lines for the lock window |
| Charge pump | replica-biased, six-bit binary trim, unit current IBIAS / 8, sources biased by the trim alone, both switches steered against a park node held at vctrl and gated by the enable |
| Loop filter | R1 1.015 kOhm in series with C1 225 pF, C2 5.63 pF across |
| Preset reference | ladder at IBIAS x R with five taps, a replica loop that holds the ladder current to IBIAS, a start-up kick, and a two-stage buffer that holds vctrl at vsearch, with two rvt input devices and two degenerated slvt loads a side and an lvt drive, whose Miller path a transmission gate opens while the buffer is off, so that it does not load the loop filter |
| Regulator | five-transistor OTA with an NMOS pair driving a 1200-fin PMOS pass device, 200 pF on vreg |
| Ring | three slvt inverters, l = 40 nm, 192 fins |
| Bank | 4 x 4 positions, each a local OAI decoder and three 23.3 fF units switched to vss, plus 72 fF fixed on each node |
| Output buffer | AC-coupled self-biased inverter, enable latch on the restored clock, taper into 20 fF |
| Prescaler | synchronised restart, two TSPC divide-by-2 stages |
| Counter | Johnson counter for 4, 5 or 6 with clear |

{{blocks}}

(block benches at every corner, schematic.) The reset overlap's upper bound
is held at tt, where the plan sets its target; ss reads {{value pfd.up_overlap_ps ss .0f}} ps. The reset delay is two wide
long-channel slvt inverters, whose own gate load sets the delay, so doubling every wire adds
4.5 ps at tt where single-fin stages had added 13.4 ps. The pump and preset-reference benches
carry the top's wires on the same nets; the wire-load table below holds their figures with them. The preset settling bound leaves the filter within 2 mV, a fifth of the smallest band
step, before the first search race 29 cycles after reset. The regulator's bandwidth is {{value reg.reg_ugb_mhz ss .3g}} MHz at
ss, under the 150 MHz first planned: a faster regulator lost its phase margin at ff, so the loop
and the model take the pole that the model's fit measures at the loop's load at each corner.

The pump and the preset reference are also run on 20 seeded mismatch samples at every corner,
with a 10 mV threshold offset drawn for every transistor of the cell (seeds 1 to 20). The pump
misses its 2% by far. Its replica and main current sources run in weak inversion at 2 to 2.7% of
current per mV of threshold, so each device's own draw gives a 46% sigma, and the worst sample
reads {{spread cp.cp_mismatch_pct .0f}}% over the corners. Rebuilt copies of the pump cell, run
outside CI with `make pump-attempts`, read 84% at tt with longer channels (limited by the UP
source's 0.12 V at 0.56 V), 62% and 34% with four and sixteen instances of every source device,
and 1.8% at tt and 1.0% at ff_hot with a calibrated balance trim of the replica sink, which at
ss_cold runs out of range. That trim would need pump ports, a calibration step in the logic and a
comparator at the park node, none of which is built. With sample 13 at tt the loop's static phase
offset is about -220 ps and the model's error from 0.8 ns does not enter the lock window, so the
loop with that sample has not been run to lock (`make spur-sample`).

The preset buffer's fitted 3-sigma offset is {{spread vref.buffer_offset_3sigma_mv .1f}} mV,
within the 42 mV planned. Its input devices and loads are two instances a side, each with its own
threshold draw, and each load is degenerated by 1300 ohm, so a load's threshold reaches the input
at about a quarter of an input device's weight. The resistors are taken as matched, since the
specification gives resistors no mismatch. The logic testbench locks from reset with the buffer
offset by plus and minus 42 and 65 mV at every corner's parameters. A sample whose operating point
is not found (seed 12 at ss_cold and ff) is powered up for 300 ns instead, and every sample
started.

## Bank sizing

Frequency falls as 1 / C, so a step of one unit is Δf = f² Cu / k, largest at the top of the
range. With σ = 1.46% for a unit capacitor and Ts = 2.81 for 99.5% two-sided yield (Tomar et al.,
"Design of Monotonic Digitally Controlled Oscillator (DCO) for Wide Tuning Range", sections 2 and
3.1), the largest step is the nominal top step times 1 + Ts σ = 1.041. Each band's supply-tuned
span must be at least 1.5 times that step, which leaves an overlap of a third of the span.

{{sizing}}

(oscillator bench, nominal run at every corner, schematic.) The top step is taken between codes
0 and 1 at 0.56 V, where the frequency and so the step are largest. Each band's span from 0.40 to
0.56 V is set against the larger of its steps to its neighbours at any of the three supplies,
grown by 1 + Ts σ, and the least of those ratios over the 17 bands must be at least 1.5. The
overlap that the grown step leaves is 1 less its inverse, and the measured overlap of neighbouring
bands, which the specification bounds, lies above it because the grown step is a 99.5% bound.

The search runs at the one tap vsearch at every corner. The ring runs from 0.77 to 1.33 times its
typical speed at 0.48 V over the corners, and cscale adds 15% either way, so the bank alone must
span about 2.8 in frequency at vsearch. The bank was sized so that code 0 at vsearch stays above
6.3 GHz at the slow corners and code 16 below 3.8 GHz at the fast ones, which took a
fixed-supply ratio of 3.86 at tt.

The oscillator bench runs 17 codes at 0.40, 0.48 and 0.56 V on vctrl, through the regulator, and
four fixed-seed mismatch samples. Each sample gives every transistor of the ring, bank, output
buffer and regulator its own threshold shift (BSIM-CMG delvtrand, sigma 10 mV) and every unit
capacitor its own spread (sigma 1.46%). The kit inverters that drive the bench's control lines
stay nominal. The range and step figures are the worst of the nominal run and the samples, with
the 17 codes at vsearch and both range ends run for every sample. The samples mostly move the
whole tuning curve together (from the regulator's offset), so the step ratios stay near 1.

{{bank}}

(oscillator bench with its samples, every corner, schematic.) `make bands CORNER=ff SEED=4` runs
one sample alone.

![Tuning curves at tt](tuning_curves.png)

The plot is generated by doc/plots.py from the nominal bands.csv of the oscillator bench's tt
run in the record named above (schematic).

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

{{loop_sizing}}

(model bench, every corner: the model fitted to the blocks on transistors at that corner, then
run with the logic; model figures. Gain is the model's at the code that its own search ends on.)

## Real-number model

The real-number model (model/pll_model.sv) stands in for the analog top in Icarus, so that the
logic runs from reset through the band search, the gain calibration and lock. Its parameters are
read at time 0 from a file named by `+model_params`, one key and value a line in SI units, so one
compile serves every corner. The model bench fits them on transistors at each corner (model/fit.py,
26 short runs and about 110 CPU-s at tt): the ring table from codes 0, 5 and 16 at five supplies
through the regulator, with the bank's off plates started at the bias they are pumped to, fitted as
a parabola in code and checked at the lock points (worst error 0.5%), the pump's unit current and
mismatch, the regulator's pole at the loop's load, the phase detector's reset overlap and window
delays, the preset buffer and the dividers' delay.

| Block | Model |
|---|---|
| Phase detector | UP set on REF and DN on FB, both cleared pfd_reset_s after both are high, the later of the two set pfd_offset_s (0 unless given) behind its edge; ref_late and fb_late are REF and FB delayed by window_delay_s |
| Charge pump | trim x icp_unit, with UP larger than DN by icp_mismatch, on while cp_en is high and vctrl lies within the pump's compliance, and a leak out of vctrl (0 unless given, negative into it) |
| Loop filter | R1 in series with C1, C2 across both, solved exactly over each interval of constant current |
| Preset buffer | while pre_en is high, a conductance of 1 / buffer_r towards vsearch plus buffer_offset, limited to buffer_current |
| Regulator | one pole at reg_pole_hz, plus reg_offset; its input is vctrl, or the psel tap while reg_sel is high |
| Ring and bank | frequency from the table over code and supply, linear between supplies and held at the ends |
| Dividers | divide by 4, then by 4, 5 or 6, held by div_rst; FB rises N ring cycles after the first ring edge after the release, plus div_delay_s |
| Output | CLKOUT at the ring frequency, opened on a ring edge one cycle after out_en |

The filter, the regulator and the ring's phase are solved in closed form between events, and
every ring edge is placed where that phase reaches its threshold, by Newton's method to well under
a femtosecond. A change of the pump's compliance or of the buffer's limit ends a piece, no sooner
than 20 ps after its start. The bandwidth and peaking are measured with
25 small tones on the REF phase, 0.5 to 30 MHz, and agree with an exact sampled analysis of the
same loop within 0.3% at every tone. The model leaves out noise, the ring's own dynamics, the
pump's switching edges and charge sharing, the regulator's load dependence and slew, mismatch
within the bank, supply or temperature changes during a run, and the reference spur.

The logic testbench (tb/logic_tb.sv, run by benches/logic.py) closes its loops around the model with
the fitted parameter files of tests/cases (generated by model/fit.py, `make model-params`). Its
cases are lock from reset at N = 16, 20 and 24, a reference stopped for 10 us and restored, targets
above and below every band and between code 0 at vsearch and at vtop, a calibration that cannot
succeed, writes that must and must not restart, loss of lock by forced misses with the clock gate
checked against target, steady offsets of plus and minus 0.2, 0.5 and 3 ns, a restart and the
256-cycle time-out on the edge of a lock verdict, and a preset-buffer offset of plus and minus
42 and 65 mV. The lost-reference, miss, buffer-offset and N = 16 and 24 cases run on all five corners'
parameter files. Every case counts CLKOUT edges at the model's output while LOCK is low. The
reset test (tb/reset_tb.sv) checks that no output is unknown after reset, that the loop locks 520
cycles after release, that a second reset clears LOCK, holds the dividers and stops the pump, and
that with no reference from power-up everything stays held; its checks count in the bench's
failures.

## Closed loop on transistors

The loop bench runs the whole analog top on transistors, with the logic co-simulated through
d_cosim and its outputs through kit inverters. It fits the model at the corner, and the logic's
band search and gain calibration, run on that model from reset at N = 20, give the bank code and
the trim. The fit's ring deck then reads the transistors' frequency and gain at that code and the
model's lock voltage (code_check), and that gain moves the filter to the lock voltage.

The deck starts from zero with the pump off, vctrl held at the model's lock voltage by a source
that only this start has, the ring's nodes near their running mean, and the pump's, preset
reference's and output buffer's nodes and the bank's off plates at their operating points. After
16 ns every node's voltage is written; if the ring then runs more than 0.05% off target, the
start is held again at the voltage moved by the transistors' gain. Each later run restarts
from the written state with every node held for its operating point, because the device models' internal
nodes cannot take an initial condition. A first run of the closed deck, identical to the closed
run until the first FB edge after the dividers' restart, reads the FB period to 0.05% and moves
the filter until it holds, and must end with vctrl less C1's node under 0.1 mV. The logic leaves
reset on the second reference edge, restarts the dividers on the third and enables the pump on the
fourth; these first three edges come 1.5 ns apart. The pump's edge reaches the phase detector a
chosen phase error ahead of the first FB edge: 0.8 ns at tt, outside the lock window, so that
LOCK's rise shows the loop pulling in, and 150 ps at the other corners. The run lasts until ten
cycles after the cycle at which LOCK is expected, counted from the cycle at which the model's
error from the same start enters the lock window.

The model is run from the same code, trim, phase error and start frequency error. Its parameters
take two figures of this deck that the block fit does not hold: the phase detector and pump's
balance, from the fit's offset run at the loop's trim with the deck's 0.2 fF on every node (which
slows REF's kit inverter and moves the balance by several ps), and the current that the pump,
preset reference and regulator draw from vctrl at their operating point. locked is 1 when all of
these hold:

- LOCK rose once and stayed asserted to the end of the run.
- No FB edge was gained or lost over the run.
- Over the last 24 cycles the transistors' phase error less the model's has a mean within 5 ps
  (the jitter limit) plus 1% of the start error.
- The residual's fitted slope would move it less than that bound over one R1 C1.

A leak of 0.3 uA on vctrl fails the mean and a slipped cycle fails the count, on the model's own
tracks (tests/test_loop.py). Spur and power are read on CLKOUT over the last eight whole reference
cycles. model_error_pct is the larger of the largest cycle-by-cycle difference over the first
error and the difference from 1 of the model's pump scale that fits the transistors' track best.
Every node carries 0.2 fF to ground against time-step stalls, which slows the ring by 0.6 to 1.8%
(the lock voltage takes it up), and the largest step is 3 ps, 67 steps a cycle. At 4 ps the ring's
period moved when the output gate opened (by about 100 ppm in the closed loop at ss_cold), which
the residual read as a creep; at 3 ps and 2 ps the gate moves the oscillator deck's ring by about
1 ppm. 6 ps stalled at tt in the closed run.

{{closed_loop}}

(loop bench, every corner; schematic, and the model error and the residual against the model
fitted and run in the same bench.) Gain is the transistors' at the code and the model's lock voltage (code_check), by
which the filter is moved. The start errors are the phase error at the pump's first edge and the
ring's frequency error over the last two FB periods before it. LOCK is counted in reference cycles
from the pump's enable; at tt, where the run starts 0.8 ns out, the error enters the lock window
at cycle {{value loop.window_entry_cycle tt .0f}} and LOCK rises at cycle {{value loop.lock_cycles tt .0f}}, and at the other corners the run starts
inside the window and LOCK rises at the detector's minimum of 34 cycles. The residual is the transistors' phase
error less the model's over the last 24 cycles; its drift is its fitted slope times R1 C1 (about
41 to 76 cycles), and the bound is 5 ps plus 1% of the start error. vctrl less C1's node was
{{spread loop.filter_offset_at_enable_mv .3f}} mV at the pump's enable. The spur at tt is read nine cycles after LOCK, while the pull-in from 0.8 ns still moves the
filter, over the last eight cycles all the same.

![Lock transient at tt](lock_transient.png)

The plot is generated by doc/plots.py from the phase errors that the tt run above prints, on
transistors (schematic) and from the model started in the same run.

## Noise budget

Random jitter is estimated by the noise budget (budget/), because ngspice's devices are silent
in transient and ngspice has no periodic noise analysis. The figures are estimates from simulated
sensitivities and device noise, never the jitter of a transient. The budget bench runs at each
corner in this order:

1. The model is fitted to the blocks on transistors and locked from reset at N = 20, which sets
   the band code and the gain trim. The loop is the sampled loop with the fitted filter, pump
   current, gain at the lock point, regulator pole and divider delay (step 6).
2. The lock point on transistors takes the band code that the model's search ends on and the
   trim calibrated at that code. The ring supply at which that code runs 5 GHz is found by secant
   to 0.05% on the loop bench's oscillator deck, from the model's lock supply and gain. The bench
   prints the model's gain (kvco_ghz_per_v), the gain between the secant's last two runs
   (kvco_transistor_ghz_per_v) and their difference (kvco_difference_pct).
3. The ring's impulse sensitivity is read from 30 charge kicks of 1% of the swing charge in one
   transient, ten on each ring node, 3 cycles apart, spread over the cycle. Each kick's phase step comes from a
   least-squares fit of the crossings, and each kick's charge is summed on the simulator's own
   time points. At each kick's phase the ring nodes are held at their voltages from the unkicked
   cycle, and .noise gives each device's noise current into each held node from 1 kHz to 10 GHz,
   as a white level W at f0 and a 1/f coefficient K from the kit's own 1/f term. Each device
   converts white noise through its cycle mean of h^2 W and flicker through its own cycle mean of
   h sqrt(K), and the devices add in power.
   The method is checked on a known answer at every corner: seeded white current noise of known
   density is injected into n1, n2 and n3 of the same deck (a sample every 2 ps through XSPICE's
   filesource, a largest step of 2 ps), and the timing variance that each of 161 cycles adds is
   compared with the prediction from the same impulse sensitivity. A noiseless run at that step
   shows 3.6 fs of period jitter. The bench prints the ratio (row ring_calibration, 0.7 to 1.3),
   the ring's figure of merit from its own supply power beside the bound 10 log10(7.33 kT / 1 mW)
   at the corner's temperature, and the 1/f^3 corner.
4. The regulator's output noise is simulated with the ring's current and small-signal resistance
   at the lock point as its load, and the pump's output current noise with both switches on at
   the trim, weighted by the reset overlap's share of the reference period. R1 contributes 4kTR1
   through C1, C2 and the regulator's pole.
5. The phase detector, the divider path (restorer, prescaler, counter) and the output buffer
   are run once in a transient. At each stage's mid-swing crossing the stage is held at its
   transient bias, and .noise gives the noise current into its output. With I the charging
   current and tau the 20 to 80% time, an edge's white timing noise is W tau / (2 I^2) and its
   slow part K tau^2 / (I^2 f). Stages along a path add.
6. The loop is shaped as sampled. The pump's charge at each REF edge, taken as an impulse, drives
   the filter, the regulator's pole and the ring, and the phase is read at the FB edge one
   divider delay early, which gives an exact z-domain loop gain L. With G0 the continuous open
   loop without the sampling delay, sources at the oscillator (ring, regulator, R1) are shaped by
   1 - G0 / (1 + L) and those at the phase detector (pump, phase detector, divider) by
   G0 / (1 + L), at continuous offsets. Oscillator noise that the sampler folds from near
   multiples of the reference is left out (0.24% of a 1/f^2 source's power at tt). The output
   buffer's edges are not shaped. Each source is integrated from 10 kHz to 100 MHz at 5 GHz.

{{noise}}

{{ring}}

(budget bench, every corner; the ring, regulator, pump and edges simulated on transistors,
schematic, and the loop from the model fitted in the same run. The code and trim are those of the
logic's search and calibration on that model at N = 20, the rule that the loop bench follows.)
Each source's column is its jitter alone, in ps rms from 10 kHz to 100 MHz, and the total adds
them in power. The worst corner reads {{spread budget.jitter_ps .2f}} ps over the corners against
the specification's 5 ps and the stretch row's 4 ps.

{{jitter_budget}}

(budget bench, every corner, schematic; the plan's shares are those of the design's budget, each
block's estimate is the worst of the corners, and the sources at one block add in power.)

![Phase noise by source](phase_noise.png)

R1's thermal noise is the largest source at every corner (40 to 55% of the variance), then the
ring, the regulator and the pump. The ring's flicker noise comes from its six inverter devices.
A stage's pull-down and pull-up devices are noisy on opposite edges, where the impulse
sensitivity has opposite signs, and being independent they do not cancel. The 1/f^3 corner lies
at {{spread budget.ring_flicker_corner_khz .0f}} kHz, and the loop's high-pass keeps the ring's
flicker share at {{spread budget.ring_flicker_ps .2f}} ps.

The calibration reads the injected noise back at {{spread budget.ring_calibration_ratio .2f}} of
the prediction. The ring nevertheless reads {{spread budget.ring_fom_margin_db .2f}} dB against
the ring-oscillator bound 7.33 kT / P (negative is below it). This comes from the shape of its edges, not from missing noise. A ring whose
edges were ramps at the ring's mean current, with the same device noise, reads near the bound at every corner (the ramp ring column), and the measured edges are steepest at the
crossing (2.2 mA rising and 2.8 mA falling against 1.73 mA mean at tt), so the impulse
sensitivity's mean square is 0.9 to 1.8 dB below the ramp's. At tt, noise injected in proportion
to the ring devices' drain currents, which peak at the edges, read back at 1.01 and 0.91 of its
prediction in two seeds, 20 and 40 kicks a node moved the white coefficient by less than 0.1%,
and the held-node .noise matched each device alone within 0.04% (runs outside CI, schematic). The
row ring_fom_margin stays on the pending list.

The estimate leaves out, and says so here:
- the reference's own noise, which is outside the IP;
- the noise sampled on each stage's node before its edge (about kT C / I^2 a stage), which would
  raise the phase detector's and the divider's edge noise by 5 to 10%;
- any noise parameter of the kit: its BSIM-CMG model cards carry an empty noise section, so
  thermal and flicker noise use the model's defaults (noia 6.25e39, noib 3.125e24, noic 8.75e7,
  ef 1), which give the ring's drivers 0.8 to 1.3 times 4 kT gm at their crossings.

The continuous form of the loop reads the bandwidth about 12% above the sampled loop and the
jitter about 5% above it (1.590 against 1.508 ps at tt, budget bench with `signoff sim` at commits
c4ff68c and de81aac, before the ring's noise was taken device by device). tests/test_budget_shaping.py holds the
shaping to a time-stepped run of the same sampled loop at tt's fitted parameters, which the
continuous form misses by 10%. tests/test_budget.py integrates flat 8 nV/rtHz at 24.6 GHz/V
through a plain 10 MHz loop with damping 1.3 to 2.58 ps, which quadrature of the type-II
high-pass confirms, and fails a factor of 2 in Kvco and a swapped sign of the loop.

## Wire load

On ASAP7 no analog block is drawn, so the layout step is the wire load: every local net carries
0.15 fF (wire_c), and `make wires2x` reruns the bench of every row at the corner where that row
is tightest, once at the estimated load and once with every wire doubled (`--at
wire_c=0.3e-15`). Margin is the distance to the nearer limit in the row's unit.

{{kept wires2x}}

Every row holds at twice the wire load but the loop at ff, whose bench stops before its closed
run. Its start check reads vctrl less C1's node at -0.103 mV against 0.1 mV at the end of the
first-edge run (-0.0985 mV at the estimated load, and -0.0063 mV on the circuits of commit
2723a0e, before the preset buffer took two degenerated instances a side), so at ff the buffer's
off state now leaves a slow transient on the filter at the start of the run. The two mismatch and
bound rows that miss at every corner miss here too. The reset overlap's ceiling at tt loses 53% of
its margin (41.6 to 46.1 ps against 50 ps), and the jitter estimate at ss_cold moves from 1.57 to
1.81 ps. The highest frequency at ss falls 1.8% (7.63 to 7.49 GHz), and the divider still counts
at its top reach, which falls 2% at ff and ff_hot. Into the 20 fF spine the output buffer's edges
stay at 10.4 ps at tt and its duty cycle moves from 47.0 to 46.7%. The logic rows run RTL in
Icarus, and the routed logic carries its own extracted parasitics in the flow.

## Crossings

Each block's shortest bench was run once outside CI at the crossings that the ranges allow, with
`make crossings` (`signoff sim ... --corner C --at NAME=VALUE`). Slow and cold (ss, -40 C,
0.665 V) is the corner ss_cold, which CI runs at every landing. The phase detector holds no
resistor or capacitor, so the passive crossings do not reach it. Every row holds at every crossing but
the pump's mismatch, which misses at every corner. At ff with R and C at 1.15 the oscillator
bench's start-up of seed 2 at 0.56 V stalls on the time step at node ibias at a 3 ps step, and is
run again at 1 ps.

{{kept crossings}}

At ff with R and C at 1.15 the divider bench first stalled in the ring run at code 16 and 0.40 V.
Its bottom ring now runs at a 2 ps step, and its divider runs at 3 ps or less, and the crossing
then counted correctly.

## Logic flow

The logic is placed and routed by the kit's stock OpenROAD flow through one script,
flow/logic_flow.py, which the flow bench runs. Yosys reads rtl/*.sv with its built-in slang
frontend and maps it to lvt cells on the slow Liberty. The flow repairs timing at the slow and
fast corners and routes on M2 to M7. The routed layout and its extracted parasitics are then timed
in OpenROAD with one Liberty corner loaded at a time and a 5% derate, early and late.

| Clock | Period (ps) | Rate it covers |
|---|---|---|
| ref_clk, ref_late | 4000 | REF at 250 MHz and its copy through the lock window's delay |
| fb, fb_late | 1000 | the fastest FB of the search, 866 MHz (code 0 on vtop, ff_hot, N = 16) |
| clk4 | 430 | the fastest count of the calibration, 2.3 GHz at vhi on a band found with the preset buffer 65 mV low (ff) |

| Crossing | Bound (ps) | Scheme |
|---|---|---|
| ref_clk to clk4 | 430 | two-flop window synchroniser |
| clk4 to ref_clk | 4000 | count read four REF cycles after the window closes, when it is static |
| ref_clk to fb, fb_late, ref_late | 1000 | Gray-coded reference count |
| fb, fb_late, ref_late to ref_clk | 1000 | Gray-coded edge counts, and two-flop synchronisers for lost, up and dn |
| fb to the outputs | 2000 | the lost-reference overrides, within the outputs' budget |

Each crossing is a maximum delay that ignores clock latency, with no hold check. rst_n is released
through the two-flop reset synchroniser and is a false path.

{{flow}}

(flow bench, {{run}}, layout.) The flow's own `make lvs` fails as installed and is not run, so the
routed logic has no LVS, and the router's DRC and the antenna check are its only layout checks.
The plot below is drawn by flow/plot_layout.py from the flow bench's layout, and is not redrawn
by `make datasheet`.

![Routed logic](logic_layout.png)

## Power

{{power}}

The power row of the specification judges the loop bench's figure, which holds the analog top and
the logic's output inverters over the last eight reference cycles at tt. The logic's cells are
simulated in Icarus there and draw nothing, so the whole IP's figure adds the flow's power report
for the logic at 250 MHz. The ring's share is the budget bench's ring alone at its lock supply,
and the rest of the analog top is not split further, because the loop deck has one supply. The
logic's figure is above the plan's because the flow's report takes clk4 at its constraint's
2.3 GHz and OpenSTA's default activity on every net, while in lock clk4 runs at 1.25 GHz and the
fast counter counts only in the calibration's window.

## Results

Every row of the specification at every corner where it is judged, with its figure and its margin
to the nearer limit, from the {{run}}:

{{results}}

Rows not met stand in signoff/pending with their reasons, and CI prints that list.

## CI cost

{{cost}}

(CPU and wall time that each bench printed in the {{run}}; the planted faults' reruns are not in
the table.)
