# Design failures

Each entry gives what failed, its cause and the fix. The runs named are schematic runs at the
typical corner unless stated.

## Loop bring-up

**The behavioural loop read as locked while the pump never fired.** The first closed loop, with
every block behavioural and the logic co-simulated, reported LOCK held and a phase error of 15 ps
after 1 us. The behavioural phase detector's XSPICE flip-flops held UP and DN low at the lock
detector's sample points, so the pump never moved vctrl; the oscillator happened to run 0.01%
from target and drifted slowly through zero. The lock detector cannot tell a silent detector from
a locked loop, because it only counts misses. Fix: the transistor phase detector replaced the
XSPICE one, and the loop bench now ends every run with a 30 ps phase step and passes the loop only
if the count is right and the filter's integral node moves to correct the step.

**Repeated time points stopped the edge measurement.** ngspice writes a time point twice at
breakpoints, and the crossing search rejected the non-increasing time axis. Fix: the waveform
reader keeps the last sample at each time.

**The settling run stalled at the first FB edge.** With a 20 ps or 10 ps largest step, the
settling run stopped with "timestep too small" at the first divided edge after release, and
behavioural sources with hard switches stopped it at the supply ramp. Fix: every switch in the
behavioural stand-ins is a smooth tanh, and the loop runs keep the 4 ps largest step.

**The whole-loop run would not start.** The operating point of the full deck failed (the phase
detector's NAND latches and the prescaler's dynamic nodes have no good DC solution), and a 100 ps
supply ramp stopped the transient at the pump's bias node. Fix: every loop run ramps the supply
from zero over 1 ns and starts from zero (uic), with only the filter, the regulator's output and
one ring node given their preset values; the pump is enabled at the dividers' release.

**Transient runs stalled on the bias pins.** Runs holding the whole loop stopped now and then with
"timestep too small" at a bias pin fed by its ideal 10 uA source (ibias_cp, ibias_reg), at times
that moved with any change to the deck. A 0.5 pF capacitor on the pump's bias line and a 10 MOhm
source resistance did not cure it; 1 GOhm from every node to ground (rshunt) did in most runs.
The loop runs then carried the shunt and repeated a stalled run at a finer step, until a shunt
capacitance took its place (below).

**The transistor run started out of lock.** Started from the settled state with REF placed on the
predicted first FB edge, the run began 250 ps out, because the first FB edge after a restart
moves by a ring cycle with the restart's phase, and the first FB periods ran 2% long while the
regulator, started from zero, was still settling. A first run of the same deck now finds the FB
edges with REF held low and the pump off, the dividers are released only after 20 ns, and the
second run places REF 30 ps behind the third FB edge. The loop bench still finds the first FB
edge after the restart in a first run and places the pump's REF edge from it.

**The transistor run started 1% slow.** The behavioural oscillator of the two-run form's settling
run was fitted against the regulator's mean output under a steady load, and every node of the
transistor run but the preset ones started at zero. At tt vctrl fell from its preset 0.4892 V to
0.4593 V within 0.5 ns of the start, as charge was shared into the regulator's input and the pump,
and was still 3.4 mV low when the pump was enabled, so the run began about 1% slow and its
correction check failed. Fix: the two-run form was dropped. The loop bench now runs the whole
deck with the pump off until the filter has settled, writes every node's voltage, and starts
every later run from that state with the filter moved to the lock voltage that probes on the same
deck have found.

**The whole deck stalled at its supply ramp.** The loop deck from zero at tt stopped with
"timestep too small" at 1.32 ns, just after the 1 ns supply ramp, with 1 GOhm from every node to
ground. With 0.1 fF from every node to ground (cshunt=1e-16) in place of the shunt resistance,
the same deck ran through. The shunt capacitance lowers the ring's frequency at code 5 and vsearch
by 0.57% (4.820 to 4.792 GHz, oscillator run of the loop bench's search, tt), which the lock
voltage found on the same deck takes up.

**The pump-off start-up settles slowly.** With the pump off and the preset buffer disabled, vctrl
less C1's node was -0.95 mV at 50 ns, -0.26 mV at 100 ns and -0.093 mV only at 160 ns (tt), a
decay of about 32 ns against the 5.7 ns of R1 and C2 alone. The nodes still moving at 100 ns are
the preset reference's bias and buffer nodes (pbias, gate, mirror and tail, 1 to 2 mV in 25 ns)
and the pump's park node, and the disabled buffer keeps its 3 pF Miller capacitor and its output
pair on vctrl. No circuit change is made yet. The loop bench continues the start-up in 30 ns runs
until vctrl less C1's node is under 0.1 mV, which took 160 ns and about 9 CPU-minutes at tt.

**A state restart cannot set the FinFET model's internal nodes.** ngspice takes an .ic only on
circuit nodes, so at every restart from a written state the model's internal drain and thermal
nodes start at zero. At the first time point of the restart vctrl stands 0.13 mV below its
initial value (first-edge run, tt) and recovers within nanoseconds, and the start-up's continued
runs show no step in vctrl less C1's node. Because the probes and the closed run restart alike,
the lock voltage is found with the same disturbance in it.

**The whole deck stalled at ff.** With 0.1 fF on every node, the pump-off start-up stopped with
"timestep too small" at 3.87 ns (5.07 ns with the earlier preset buffer), in every rerun. The
output buffer's unloaded dummy inverter switched in 4 ps while clkdiv and its complement, held low,
rang from step to step under trap. The co-simulated logic lowers trtol to 1, which makes the step
control stricter. Gear stalled earlier, at 1.38 ns. A 3 ps largest step ran through but cost more.
The loop bench now puts 0.2 fF on every node at every corner and prints how much that slows the
ring (cshunt_slowdown_pct, 0.6 to 1.8%), from the search deck run with and without it.

**A probe stalled at ff after the pump's enable gates went in.** The loop bench's upper gain
probe at ff stopped with "timestep too small" at 6.92 ns, with 0.2 fF on every node and a 4 ps
largest step, after the pump gained its NAND and NOR stages. The same deck ran through with a 3 ps
largest step (25 CPU-s), a 2 ps step (35 CPU-s) or a 0.3 fF shunt (21 CPU-s), and not with a
charge tolerance of 1e-17 C. The loop deck now takes a 3 ps largest step at every corner, which
leaves the circuit unloaded, and all five corners ran through with it.

**Every restart kicked the deck.** Runs from a written state used uic, which starts each device
model's two internal nodes at zero, since .ic cannot reach them. Within 0.2 ns the preset
reference's replica loop collapsed and vctrl jumped about 1 mV, which left 0.4 to 0.7 mV on the
filter at the pump's enable. Restarts now solve the operating point with every node held at its
written value, and only the power-up from zero uses uic.

**The start-up settled too slowly at ss_cold.** vctrl less C1's node fell from -2.69 mV at 60 ns
to -0.195 mV at 210 ns. The slow node is the off preset buffer's drive gate, which hangs on vctrl
through the 3 pF Miller capacitor and settles through its 2-fin park switch with a time constant
of 33 ns at tt and 52 ns at ss_cold. The pump and the preset reference now start from their own
operating point with vctrl held, each continuation puts that gate back at its operating point, and
the nodes that follow vctrl at DC move with the filter. The start-up settles in 40 to 60 ns.

**The phase error included the REF driver.** The phase error was timed from the PWL source, so the
kit inverter that drives REF into the phase detector (17 to 33 ps) read as static offset, and most
of the 17 ps at tt and the 25.5 ps at ss that kept ss from settling within its bound came from it.
REF is now timed at the phase detector's input, and the 150 ps start is placed there.

**The loop's gain disagreed with the oscillator bench.** The loop bench's probes, 0.2 to 1 mV
apart and anchored on a start-up reading that was still drifting, gave 21.7 GHz/V at tt against
17.3 GHz/V from the oscillator bench. A settled pair 20 mV apart, centred on the lock voltage,
gives 17.45 GHz/V at tt and 13.53 GHz/V at ss, within 0.9% and 1.9% of the oscillator bench. The
frequency is read over whole FB periods, because the dividers modulate the ring by about 0.05% at
the FB rate.

**The pump kicked the filter when it was enabled.** At tt vctrl fell 0.5 mV within 0.3 ns of the
pump's enable and recovered over about 8 ns, so the first reference cycle lost about 15 ps of
correction at every corner, and the model, which has no such kick, read 19 to 30% from the
transistors on the same phase step. The phase detector holds UP from the reference edges it sees
while the dividers are held, and the pump is enabled on the edge that starts the first UP pulse,
so its UP switch tied the drains of the PMOS sources to vctrl while their gates swung from vdd to
the bias. The same path let the disabled sources leak 0.5 to 0.8 uA into vctrl at ss and ff_hot.
In a run of the pump and filter alone (UP held, code 32, vctrl 0.48 V) the first cycle delivered
5.2 to 6.0 fC less than an ordinary UP edge at tt, ss and ff_hot. The trim bits alone now bias
the sources, and the enable gates UP and DN through one NAND or NOR stage in front of each
switch, so that while it is low both sources run into the park node. The first cycle then differs
from an ordinary UP edge by 0.34 to 0.41 fC, mostly from the enable's later edge, the disabled
leakage is under 1 nA, and the pump draws its enabled current while off (80 uA at code 32, tt).

## Blocks

**Oscillator operating point at ss_cold.** The stack nodes between two off lvt devices in the
bank's local decoders floated, because their leakage at -40 C was too small for the solver. The
decoders are slvt.

**First bank sizing missed the corner targets.** With a ratio near 3.5, code 0 at vsearch ran
6.24 GHz at ss and code 16 ran 3.95 GHz at ff, because the slvt ring spreads from 0.77 to 1.33
times its typical speed at 0.48 V and cscale moves the ideal capacitors too. The ratio was raised
to 3.86 at tt (unit 23.3 fF, fixed part 72 fF a node).

**Oscillator bench over its budget.** The first bench used 1 ps steps and 8 cycles and hit its
20-minute limit. Each run now settles for 1.5 ns and measures 6 cycles with a step of the period
over 70, at most 3 ps, and an aborted run was repeated at half and a quarter of its step, which
the stall fix below replaced.

**Oscillator runs stalled at ff.** In the oscillator bench at ff (schematic), 42 of the 51 runs
stopped with "timestep too small" and were repeated at half their step. The five stalls examined
each fell on an edge of the output buffer (ck, ckb, clkdiv and the prescaler load pre), which swung
about 0.4 V within one 3 ps step. The node that ngspice named (ibias, vdd or a drain inside a kit
inverter) moved with any change to the deck, and 0.1 fF on those nodes alone did not help. Fix:
every run carries cshunt=1e-16 and runs once at its 3 ps step, and a run that aborts fails the
bench. The shunt slows code 0 by 1.35% and code 16 by 0.04% at tt. The 1 GOhm shunt stays, because
two operating points at ss_cold fail with cshunt alone. The bench takes 330 to 470 CPU-seconds a
corner.

**Output buffer operating point.** A chain of equal inverters all sitting at their trip points
made the operating point singular. The square-up inverter is skewed (4 n-fins, 2 p-fins).

**Regulator gain over temperature.** At 125 C and 0.1 V of headroom the OTA's gain fell to about
3, and at -40 C its gain pushed the loop's crossing above the pass gate's pole (32 degrees of
margin). A 6 kOhm resistor from the output to the mirror node, which carries no current at
balance, caps the cold gain, and the pair and loads were widened for headroom.

**Ring current five times the first estimate.** The 192-fin ring draws 0.9 to 2.4 mA over the
window at tt, so the pass device went from 300 to 1200 fins and the output capacitor from 20 to
200 pF.

**Preset taps moved with corner.** With 0.1 V across the PMOS device feeding the ladder, drain
mismatch moved the ladder current by several percent (vsearch -5% at ss_cold, +12.7% at
ff_hot). The pin diode is now degenerated by IBIAS x R (0.2 V), and a replica loop forces the
ladder feed to copy it, so every tap holds within 0.5% at all five corners.

**Preset reference slow from power-up.** From a supply ramp the replica amplifier slewed its
5 uA tail into 2 pF for about 80 ns and the ladder had an 86 ns time constant, so vsearch reached
1% only after 340 ns while the enabled buffer pulled vctrl down with it. A start-up kick into the
amplifier's output, sensed from its diode current, also holds the buffer off until the reference
is up; the ladder runs at four times the current and a quarter of the resistance.

**Phase detector operating point.** Newton went to NaN on the bistable NAND latches at ss_cold
and ff. The phase detector bench ramps the supply from zero and reads its figures from the third
cycle.

**Pump replica amplifier out of saturation.** The slvt input pair left saturation above 0.5 V,
giving 21% mismatch at 0.56 V. An lvt pair and lvt loads at the sources' current density bring it
under 1% at every corner checked.

**Pump mismatch at ff_hot.** Off-leakage of slvt switches gave 2.6% mismatch while the park node
sat at a rail. The switches are lvt (0.73%).

**Prescaler operating point.** The TSPC nodes float at DC and the operating point gave NaN. The
divider bench ramps the supply from zero.

**Divider first cut too slow to simulate.** 189 devices made the divider bench far too long. One
synchroniser in the prescaler, and a counter cleared while clk4 is held, brought it to 132.

**Divider bench over its budget.** The divider bench clocked the prescaler from the ring through
the output buffer, counted eight fb periods a ratio at a 2 ps largest step, and needed about 30
CPU-minutes a corner against its 5 minutes. It now reads the bank's reach in two short ring runs
(code 0 at 0.56 V and code 16 at 0.40 V, with the regulator, ring, bank and output buffer) and
clocks the prescaler and counter from a PWL source through two kit inverters, at 1.1 times the
top reach and at the bottom reach. The step follows the edges (see the stalls below), and two fb
periods are counted for each ratio after its restart. The bench took 142 to 178 CPU-s at the five
corners (schematic, two runs at a time on a shared machine), with no miscount.

**Divider ring probe read two edges at ss_cold.** The 4 ns probe ramped the supply from zero, so
the regulator's 200 pF output was still charging, and code 16 at 0.40 V runs only 1.10 GHz at
ss_cold. The ring runs now start from the operating point at full supply with a kick, and read 8
cycles after 6 ns, since the period settled to 0.1% within 5.2 ns at every corner (worst at ss,
schematic). Each run is long enough for a ring slower than any seen (0.9 GHz at the bottom), and
the bench fails if fewer edges arrive or the period still drifts by 0.05% across the window.

**Time-step stalls in the divider bench.** With a 3 ps largest step the ring run at ff stalled at
515 ps for code 0 at 0.56 V ("trouble with node xdsel.n_m0_d", the drain of the kit inverter
holding sel low) and at 3.14 ns for code 16 at 0.40 V (ibias), and a divider run at 1.10 GHz at
ss_cold with a 22.7 ps largest step stalled at its first clock edge (xsrc1.n_m0_d). The named node
is not the cause. With the static levels from ideal sources, or with cshunt=1e-17, cshunt=1e-16,
gear, vntol or gmin, the same ring deck stalled at another node (ibias, vdd) or at another time.
ngspice's default charge tolerance (chgtol, 1e-14 C) is far above the charge on any node here, so
the truncation-error control never shortened a step. A step that spanned an edge then failed
Newton, and no shorter retry converged again (every stall cut the step to about 1e-23 s). With
chgtol=1e-17 the step follows every edge, the steps rejected for truncation error recover, and
every run at the five corners and at doubled wire load (ff, ss_cold) ran through. The tolerance
loads no node. Against the default tolerance with fixed 1.2 and 2 ps steps, it moves the reach at
tt by -0.0004% at the top and -0.013% at the bottom, and the divider's clock-to-fb delay at tt by
0.1 ps in 49 ps (schematic).

**Co-simulation ran twice.** A deck with both a .tran line and run in .control ran two analyses,
and the co-simulated logic cannot start a second time, so every logic output stuck at its initial
level in the second run, whose measures overwrote the first. Decks with the logic hold exactly one
analysis, given in .control.

**Reset missed at time zero.** rst_n was already low when Icarus started its flip-flops, so the
asynchronous reset never fired until the first REF edge. The co-simulation wrapper applies the
reset once more at 1 ps.

**The preset buffer sagged at ss.** The preset-reference bench at ss read 22.15 mV of sag and
449 ns of settling while the buffer charged the filter. At 0.665 V and 125 C the 200-fin rvt
header dropped 92 mV and degenerated the drive, and the amplifier's input pair had 0.17 V of
drain headroom and a gain near 7. An rvt input pair, wider loads, a 400-fin header and a 1200-fin
drive, with the foot resized so that the stack's leakage still offsets the header's, bring it to
1.86 mV and 7.7 ns at ss.

**Buffer leakage read after a ramp was three times too high.** With the wider output stage the
bench read 114 nA into vctrl 300 ns after the supply ramp, against 36.6 nA settled at ss, because
the stacked nodes had not reached their leakage balance. The buffer-off copies now run on a steady
supply.

**A 20 ps step stalled the preset-reference bench at ss.** At 350.03 ns, on the tap switch,
ngspice stopped with "trouble with node ibiastaps", and 10 fF on the bias pins did not cure it. The
bench runs 300 ns in place of 500 ns, with chgtol=1e-18 and trtol=1, which keep the step small at
the start-up and the tap switches.

**A faster regulator lost phase margin.** Trials with 70 pF of decoupling reached 177 to 189 MHz
of unity-gain bandwidth at ss, but with the amplifier's current doubled ss_cold fell to 58.3
degrees of margin, and with Rflat at 2 kOhm ff fell to 55.4 degrees at 1.95 GHz. The loop gain of
the regulator spreads 10 to 13 times from ss to ff. The regulator is unchanged, and the model
takes the pole that its fit measures at each corner (124 MHz at ss, at the loop's load).

**Off units' bottom plates still settling.** An off unit's bottom plate floats on its switch's
leakage. The operating point leaves it at ground, and the ring's swing pumps it up over tens of
nanoseconds, so at tt code 0 at vsearch ran 1800 ppm fast at 2 ns and 150 ppm fast at 8 ns
against 12 ns, and short runs read the plates rather than the band. The oscillator bench runs one
off unit from the bank's own lines for 200 ns at each supply, driven by a sine of the ring's swing,
and starts every off plate at that bias. Note that the band search judges a code within about 36
reference cycles of setting it, while the plates are still rising (158 mV at 45 ns, 170 mV at
200 ns at tt), which is a few hundred ppm at code 0, comparable with the search's resolution.

**Time-step stall in a mismatch sample.** Seed 1, code 16 at vsearch, tt stopped at 0.856 ns with
"timestep too small" inside the kit inverter that drives sel, at a 5 ps largest step, and again
in a rerun. A 3 ps largest step runs cleanly, and a 6 ps step also read codes 6 to 16 100 to
400 ppm low, so the bench keeps 3 ps.

**Too few edges in slow samples.** Sample runs sized from the nominal frequency with one spare
period showed only 3 crossings where a sample ran about 5% slow. Each run has two spare periods,
which covers samples up to 25% slow.

**Operating point failed in a sample at ff.** Seed 2, code 16 at vsearch: gmin and source stepping
failed at node ibias. A nodeset of 0.25 V on ibias cures it, and the tt figures are identical with
and without it.

**Unsettled regulator in the fit's ring runs.** A 10 ns run of code 0 at 0.56 V at ss read
7.862 GHz at 1.5 ns and 7.811 GHz at 10 ns, because the 200 pF regulator settles from the
operating point with a time constant near 2 ns. Each of the fit's ring runs is read at its own
mean vreg and moved along the code's measured gain to the vreg that a DC sweep of the regulator
against its load current gives for that run's current (-5.14 mV at 1.75 mA, against -5.13 mV at
the end of the 10 ns run).

**Pump sweep failed to converge at ss_cold.** The fit's DC sweep of the pump from 0 V stopped
with "trouble with node ibias", and from the lock point it still failed at 0.06 V. The fit now
sweeps twice from the lock point, up to vdd and down to 0.1 V, and never reads the compliance
limit at a sweep's end.

**Regulator pole overstated by its 3 dB point.** At ff the closed regulator peaks by about 3%
near 630 MHz, so its 3 dB point (1.5 GHz) overstates the pole that the loop sees. The fit takes
the single-pole equivalent from the phase lag at 20 MHz (1.06 GHz).

**The pump's UP and DN currents do not match over mismatch samples.** With 10 mV of threshold offset
a device, the pump bench's worst of 20 samples reads 135.3% at tt, 148.2% at ss_cold and 117.5% at
ff_hot (seed 13). In the nominal deck at tt, each device was moved by +10 mV alone, and the mismatch
at 0.48 V moved by -26.6% (Nrep_p), +24.9% (Nb5_p), -19.8% (Nb5_n) and +19.8% (Nrep_n). Each of the
four devices of the replica amplifier moved it by 0.46 to 0.61%, and no other device by more than
0.2%, which together is a 45.9% sigma. These four sources run at 20 to 27 /V of gm/I, and the
specification's offset does not shrink with area. Rebuilt copies of the pump cell were measured with
the pump bench's own samples and figure (signoff sim of the pump-attempt benches at 422ffed, and at
189d606 for the two lower balance rows, schematic). None is adopted, and circuits/cp.sp is
unchanged.

| Pump cell | Corner | Worst sample (seed) | 3-sigma fit | Nominal | CPU (s) |
|---|---|---|---|---|---|
| as drawn | tt | 135.3% (13) | 146.7% | 0.016% | 29 |
| longer channels | tt | 84.3% (13) | 89.2% | 0.74% | 43 |
| four instances | tt | 62.3% (14) | 109.6% | 0.21% | 56 |
| sixteen instances | tt | 34.1% (19) | 53.2% | 0.48% | 110 |
| longer channels, four instances | tt | 39.3% (17) | 72.5% | 0.030% | 58 |
| balance trim set at 0.48 V | tt | 3.38% (14) | 4.56% | 0.030% | 313 |
| balance trim set at 0.48 V | ss_cold | 11.2% (14) | 12.0% | 0.061% | 243 |
| balance trim set at 0.48 V | ff_hot | 1.78% (14) | 2.70% | 0.20% | 273 |
| balance trim set at 0.52 V | tt | 2.95% (14) | 3.63% | 0.030% | 460 |
| balance trim set at 0.52 V | ff_hot | 1.12% (14) | 1.84% | 0.20% | 404 |
| balance trim set at 0.52 V, UP sources at l=40n | tt | 1.77% (14) | 2.51% | 0.28% | 468 |
| balance trim set at 0.52 V, UP sources at l=40n | ff_hot | 0.97% (14) | 1.42% | 0.15% | 213 |
| balance trim set at 0.52 V, UP sources at l=40n | ss_cold | no figure: seed 6's calibration failed | | | 690 |

Longer channels put the ibias mirrors (Nbias, Nrep_n, Nb0_n to Nb5_n and both amplifier tails) at
l=800n and the UP sources (Nrep_p, Nb0_p to Nb5_p) at l=200n. A 1.25 uA mirror unit then runs at 7.7
/V in place of 20.8 /V, and the UP sources at 17.7 /V in place of 26.4 /V. The UP source has about
0.12 V at vctrl = 0.56 V, and that sets the limit. With the UP sources at l=400n the nominal
mismatch reached 2.46% at 0.56 V, and with a quarter of their fins at l=200n it reached 10.6%, so
l=200n is as long as compliance allows (variants of the cell with the mirrors at l=400n, tt). The
code-32 current falls 4%, to 39.3 uA.

Instances write every source, replica, bias and tail device out K times. Each is the present device
with its own draw, so the area grows K times and the four large terms fall by the square root of K.
The worst of 20 samples stays under 2% only with a sigma near 0.8%, which would take K near 3300,
and the replica amplifier's own offset does not fall with K.

The balance trim is built on longer channels and four instances. The replica sink is cut to four
units of 1.25 uA, and twelve balance bits add up to 7.9 units beside it: six coarse units as a
thermometer, and six fine bits from one unit down to 1/32 unit (the three smallest at l=1600n, 3200n
and 6400n). Each bit switches its devices' gates between ibias and vss as the trim bits do. UP can
be set from 0.5 to 1.5 times its nominal in steps of 0.15 uA (0.38%). The bench calibrates every
sample at one vctrl by the sign of UP - DN, as an ideal comparator would see it. It adds coarse
units while UP stays at or under DN, then tries the fine bits from the top, and sweeps the window as
the pump bench does. Every sample in range is left within 1.4% at the calibration point, and the
figure comes from the rest of the window. UP and DN drift apart toward 0.56 V, where the UP source
has the least voltage across it, and at l=200n seed 14 spans 4.2% at tt and 12.3% at ss_cold over
the window (set at 0.48 V). With the UP sources back at l=40n the span shrinks, and calibrated at
0.52 V the worst sample at tt is 1.77%. It reads 0.97% at ff_hot, but at ss_cold the spread outgrows
the trim: seeds 2 and 16 end with every bit on and seed 17 with none, and read from that run's raw
files the samples give 10.8% (seed 17), while seed 6's calibration step failed and the bench gives
no figure. At l=200n three of the twenty samples used every coarse unit at tt, and a normal fit to
the untrimmed samples (72.5% at 3 sigma) puts about one part in twenty outside the range, so a real
trim needs more coarse units. At ss_cold the calibration deck's operating point stalled on ibias in
every run set at 0.52 V (seed 20 at l=200n, then seeds 2 and 6 at l=40n), so the balance bench puts
cshunt on that deck. The currents of the 20 samples moved by under 3 ppm between the runs with and
without it.

The trim would need twelve balance ports on the pump, a register and a calibration step in the logic
after the gain calibration at the final trim code, and a sign detector at the real sources. With
both sources steered into park and the park buffer released, park moves by (UP - DN) t / Cpark, so a
clocked comparator of park against vctrl gives the sign. One step of 0.15 uA moves park by 4.8 mV in
32 ns on 1 pF, so the comparator's offset must be cancelled. Twelve decisions of 8 reference cycles
would add 96 cycles (0.38 us) to the lock-time plan's 2.4 us. The bench does not simulate the
comparator, the park release or the logic, and its figure is not the row's. Not fixed.

**The preset buffer's offset was wider than planned.** The plan counted only the input pair
(3 x sqrt(2) x 10 mV = 42.4 mV). The load mirror ran in weak inversion at 0.85 of the pair's gm
and added 36 mV at 3 sigma, so the fitted 3-sigma offset over 20 samples read 59.9 to 62.5 mV
(vref bench, CI run of 8ce5bc6, schematic). The specification gives every device 10 mV at any
area, so with one device a side the pair alone sets a floor of 42.4 mV. A linear estimate, each
device shifted by 10 mV alone at the nominal operating point, gave 55.8 mV at tt on commit
2723a0e. Three changes were tried on the vref bench (`signoff sim`, schematic, 10 to 52 CPU-s a
run).

Longer loads (l = 80 nm, 40 fins) left the drive gate 150 mV above the mirror and pushed Nout into
triode. They gave 6.8 mV of systematic offset and a 64.6 mV fit at tt, and never settled within
2 mV. With an rvt drive, so that the gate rests at the mirror level, 56-fin loads at 80 nm weighed
0.48 of the pair, and the fit read 51.2 mV at tt, 50.5 at ss_cold and 54.2 at ff_hot, with
settling at 61.9 ns at ss with passives low. An lvt drive with 110-fin loads read 54.8 mV at tt.
The present loads degenerated by 360 ohm x rscale with an lvt drive read 50.0, 50.7 and 51.0 mV
at tt, ss_cold and ff_hot, and settled in 170 ns at ss with passives low.

Two instances of every pair and load device, each with its own threshold draw, read 34.4, 34.5
and 34.2 mV. Their half-density loads lifted the mirror 18 mV above the drive gate, however, which
left a -2.4 mV static offset at ss with passives low, where settling read 260 ns.

Both together fixed it. Two instances a side, each load degenerated by 1300 ohm x rscale, and an
lvt drive read 30.6 to 31.7 mV at all five corners and both passive crossings (the linear
estimate at tt gives the pair 31.6 mV and the loads 8.0 mV), with sag and settling met everywhere
(vref bench, commit 0967be9, schematic, 10 to 45 CPU-s a corner). The resistors are taken as
matched far better than the thresholds, since the specification gives resistors no mismatch. An
auto-zeroed buffer was analysed and not built: it needs a zeroing phase of about four reference
cycles inside the bias start, with the buffer off the filter.

**The preset buffer settled late at ss with passives low.** With rscale and cscale at 0.85 the
filter draws more charging current through R1, and the first stage, with a gain near 22, needed
about 2 mV of error to move the drive gate for the remaining 0.27 mA, so settling read 118.1 ns
against 116 ns (commit 8ce5bc6). The degenerated loads of the offset fix raise the first stage's
output resistance, and settling now reads 94.2 ns (vref bench, commit 0967be9, schematic). An
800-fin header settled in 5 ns but raised the buffer-off leakage into vctrl from 36 to 180 nA at
ss, so it was left out.

**The preset bench's first operating point failed for some buffer sizes.** With rvt or lvt drives
the deck's first operating point failed on ibias at ss_cold, and with an 800-fin header at ff with
passives high. The deck now allows 500 iterations (itl1), which left every printed figure of
commit 2723a0e's deck unchanged at tt, ss_cold, ff_hot and ss with passives low.

**With vctrl at the pump's floor the regulator's output settles slowly.** The regulator only
sources current, so below about 0.2 V of vctrl vreg falls only as fast as the ring drains 200 pF.
Held at the floor from the regulator's static output (0.175 V at ss_cold), vreg fell toward its
settled level with a time constant of about 860 ns at ss_cold and 107 ns at ff_hot, and at ss_cold
it still moved -0.63 mV over the last 50 ns of a 400 ns hold (parked bench, ss_cold, commit
2723a0e, schematic). Three cures were tried (parked bench, `signoff sim`, schematic).

The first starts the hold where vreg settles. The ring on a held supply falling slowly from the
static output gives its mean current each cycle, and the regulator alone with vreg held gives the
current it sources at the floor. The two meet at 0.1604 V at ss_cold and 0.1548 V at ff_hot, and
exponential fits to holds from the static output put the settled level at 0.1592 and 0.1548 V. The
deck's power-up lifts vreg by 1.1 mV at ss_cold and 2.8 mV at ff_hot within its first nanosecond,
so the hold starts lower by the lift that a 2 ns run of the same deck reads. vreg then moved
-0.052 mV at ss_cold (565 ns hold) and -0.065 mV at ff_hot (150 ns hold), and the FB period read
793 and 38.4 ns (commit 8643e91). The level search costs 47 and 27 CPU-s.

The second lengthens the hold from the static output to 1.05 us. vreg moved -0.28 mV, inside the
limit, but was still 4 mV above its settled level, and the FB period read 633 ns, so the limit
alone does not show a settled floor when the time constant is 860 ns. The third is a 10 kOhm bleed
from vreg to ground (49 uA, 34 uW at the lock point at tt). At the floor the regulator sources only
0.9 to 4.2 uA between 0.169 and 0.152 V at ss_cold, so vreg fell to 1 mV and the ring stopped. A
bleed large enough to shorten the time constant draws more than the regulator can source at the
floor, so the regulator is unchanged.

The bench takes the first. At ss_cold vreg sits about 0.5 mV above its settled level in the hold's
second half, so the FB period at the settled level is about 0.81 us, under the 900 ns that the
lost-reference watch needs.

## Logic and model

**The lost-reference watch fired during the band search.** The first ref_watch synchronised a REF
toggle into the fb domain. During an end-code retry fb ran at about a third of REF, the sampled
toggle aliased to a constant, the watch flagged a lost reference and the search restarted without
end. Reference edges now cross as a 4-bit Gray count, which holds down to fb at one fifteenth of
REF.

**The search raced while the filter was still settling.** With a preset-buffer offset of +42 mV
code 6 lost its race although it runs at 5.04 GHz once vctrl has settled. The loop still locked.
The logic bench judges the search against the ring's mean frequency over each race, not against
the ring table at the nominal voltage.

**Both overrides from a cold start release on an unsettled filter.** With search and calibration
both skipped, release comes after the 25-cycle bias start, while C1 (R1 C1 about 228 ns at tt)
is far from vsearch. In the model vctrl fell to 0.23 V at release and the loop had not settled 200
cycles later. The normal sequence gives C1 about 1.5 us and the loop bench presets C1, so neither
is affected. Bring-up with both overrides from a cold start must expect a slow acquisition.

**The loop sizing read the bandwidth 10% high.** model/loop.py's continuous closed form, with a
half-period delay, leaves out the sampling of the pump. Against an exact sampled analysis and the
model's own simulation it reads 10% high at 9 MHz. Sized with it, the model bench gave 8.6 to
9.6 MHz over the corners. The calibration's constant was raised from 164 N to 182 N, which centres
the simulated bandwidth at 9.8 to 10.8 MHz.

**Icarus hazards in the model.** A "\r" in a string literal is read as a plain r, which cut the
first letter off a parameter name; a case on a string with literal labels stops with an operand
width mismatch; a reset held low from time 0 only by an initializer gives no edge, so a flop with
an asynchronous reset stays unknown (the model's lock testbench drives rst_n low at 1 ps); and
`always @(posedge fb) n++;` hung at time zero where `n = n + 1` runs.

**LOCK was the AND of two REF flops that could cross on one edge.** `lock = lock_seen & cp_en_ref
& ~lost` let a restart or the 256-cycle time-out end ACQUIRE on the edge where the detector's
verdict rose, so a runt could reach the LOCK pin and the output gate. The zero-delay testbench
could not show the runt, and its gate check compared out_en with lock, which were one net. LOCK
now comes from the detector's flop alone, the detector runs on the pump's next enable, and the
bench counts CLKOUT edges at the model's output while LOCK is low.

**The logic bench ignored the reset test's verdicts.** It read only unknown_outputs from the
reset test, so its lock and second-reset checks could fail unseen. Their counts now go into the
bench's totals.

**The fast count missed its period in the flow.** In rvt cells the ten-bit count on clk4 was a
ripple chain of the kit's half adders, and the flow's final report read -400 ps of setup slack with
clk4 at 250 ps (slow corner, layout, stock flow on the logic of commit 2723a0e). With the adders
built from gates and clk4 at 400 ps it still read -135 ps. clk4 is now the constraints' first
clock, so that synthesis targets it, the adders are built from gates, and the logic is mapped to
lvt cells. At 430 ps, the fastest count of the calibration, the slack reads +19.3 ps at the slow
corner (flow bench on commit 20cfe3c, layout). slvt cells gave +40.6 ps at more power.

## Noise budget, wire load and crossings

**The phase detector bench lacked the top's wire loads.** The analog top puts a wire on fb, up,
dn, upb and dnb, the bench did not, and signoff sim refused to double wire_c on a deck that never
names it. With the wires in the bench the reset overlap read 29.3 ps at ff against the 30 ps
floor, and doubling every wire moved it from 40.3 to 53.7 ps at tt against the 50 ps ceiling,
because the reset delay was two single-fin inverters whose load was mostly wire. The pump and
preset-reference benches gained the top's wires on the same nets, which moved them by little. The
reset delay is now two wide long-channel slvt inverters (7 and 4 fins at 43 nm) whose own gate
load sets the delay, and the overlap reads 34.1 ps at ff and 46.1 ps at tt with every wire
doubled (phase detector bench, schematic).

**The divider bench stalled at a passive crossing.** At ff with R and C at 1.15 the ring run at
code 16 and 0.40 V stopped on "trouble with node ibias" at 253 ps, at its 5 ps step, and again in
a rerun. A 2 ps step runs through. The same bench stalled on the bottom divider run when a long
wire slowed a prescaler node (6 fF or more on c2), at steps of 10 ps and more, and a divider that
stopped raised an error in place of a miscount. The divider runs then took at most 3 ps, and a
period whose fb edge never comes counts as a miscount. The cap is now a twentieth of a clock
cycle, since the charge tolerance already holds each edge to 30 to 40 steps; with the planted
long c2 route the bottom run at tt then stalls at 5.81 ns, and the bench fails there in place of
miscounting (it miscounts 24 at ss and ff_hot).

**Kicks were not the charge they were meant to be.** ngspice sets no time point at the corners of
a PWL current source after its first, so a 3 ps triangle at a 1 ps step delivered 0.89 to 1.10 of
its charge, and the impulse sensitivity scattered by 10%. The budget sums each kick's charge on
the simulator's own time points, which is what trap injects, and eight kicks at one phase then
read within 1% of a run at 0.25 ps everywhere.

**The search reads clkdiv while the output buffer settles.** The loop bench's search measures
clkdiv from 2 to 4 ns, when the level restorer's coupled input is still settling, and reads the
ring about 0.25% low (2450 ppm at 2 to 4 ns, 160 ppm at 10 to 12 ns, tt, code 5). The code choice
can differ from a settled reading only near a tie. The budget's secant for the ring supply times
n1 in place of clkdiv. The loop bench has since dropped its search and takes the code that the
logic's search ends on, run on the model.

**The design review's known answer for the regulator case was wrong.** Flat 8 nV/rtHz at
24.6 GHz/V through a 10 MHz loop with damping 1.3 gives 2.58 ps over 10 kHz to 100 MHz, which
quadrature of the type-II high-pass confirms, against the review's 3.2 ps. The review's figure
follows if the natural frequency is taken as the bandwidth over 1 + 2 zeta^2 (2.28 MHz) in place of
the -3 dB relation (3.36 MHz). The case now expects 2.58 ps within 5%.

**The ring's flicker cancelled across its edges.** The budget summed each node's devices into one
1/f coefficient before the cycle mean of h sqrt(K), so the pull-down's noise on the falling edge
cancelled the pull-up's on the rising edge. Independent devices add in power, and with each
device's own cycle mean the flicker coefficient at tt is 211 times the old one (the 1/f^3 corner
279 kHz against 1.3 kHz).

**The oscillator bench stalled at a passive crossing.** With the two-instance preset buffer, the
start-up of seed 2 at 0.56 V at ff with R and C at 1.15 stopped on "timestep too small" at node
ibias at 1.07 ns (make crossings, commit 17e505c, schematic). The same bench ran through at all
five corners on that commit. A start-up that stalls on the time step is now run again at a 1 ps
largest step, the cure that a 1 ps step gave the same stall in the oscillator deck before, and the
crossing's oscillator rows all hold (make crossings, commit 411cfe9, schematic).

**The ring reads below the ring-oscillator bound.** The free-running ring's figure of merit reads
1.66 dB (tt), 1.69 dB (ss_cold) and 1.29 dB (ff_hot) better than 10 log10(7.33 kT / 1 mW), which
the row ring_fom_margin takes as a sign of missing noise (budget bench, CI run of commit 8ce5bc6,
schematic). Three checks of the method were run at tt outside CI, each looking for noise that the
budget leaves out. Current noise injected in proportion to the ring devices' drain currents, which
peak at the edges, read back at 1.01 and 0.91 of its prediction in two seeds. Twenty and forty
kicks a node moved the white coefficient by less than 0.1% against ten. A held-node .noise matched
each device alone within 0.04%. No noise is missing. A ring whose edges are ramps at the ring's
mean current, with the same device noise, reads within 0.41 dB of the bound at every corner, and
the measured edges are steepest at the crossing (2.2 mA rising and 2.8 mA falling against 1.73 mA
mean at tt), so the impulse sensitivity's mean square is 0.9 to 1.8 dB below the ramp's. The bound
assumes ramp edges, and the kit's device noise is its BSIM-CMG default, so the margin cannot be
reached without making the ring noisier. Not fixed.

**The loop's start at ff moved with the new preset buffer.** The loop bench's first-edge run must
end with vctrl less C1's node under 0.1 mV, or the start has left a transient on the filter. With
two degenerated instances a side and an lvt drive in the preset buffer it reads -0.0985 mV at ff
(-0.0063 mV on commit 2723a0e's circuits) and -0.103 mV with every wire doubled, where the bench
stops (make wires2x, commit b0dba3e, schematic). The blocks' leak on vctrl at the operating point
is unchanged (10.49 against 10.51 nA at ff), so it is a transient of the buffer's off state, most
likely its drive gate, parked by a two-fin switch, still settling at the end of the 16 ns start-up.
ff_hot and ss_cold read -0.020 and -0.008 mV and lock (loop bench, signoff sim on commit b0dba3e).
In the CI run of commit ecd0ca8 the loop at ff locked, but started 373 ppm slow (90 ppm before),
and its residual against the model drifted 6.00 ps over one R1 C1 against the 6.50 ps bound
(3.65 ps before). Not fixed.

## Lock proof and CI cost

**The lock criterion passed a leaking loop.** LOCK rose at the detector's minimum whatever the
loop did, because the run started inside the lock window, and the 25 ps bound on the last eight
cycles was met by the fast pole alone while R1 C1 was still moving. On the model at tt a 0.3 uA
leak on vctrl read +15.6 to +16.6 ps over cycles 37 to 44 and passed. Lock is now judged against
the model's track from the same code, trim, phase error and start: LOCK held to the end, the
residual's mean over the last 24 cycles within 5 ps plus 1% of the start error, its fitted slope
moving it less than that over one R1 C1, and no FB slip. The leak case fails by its mean (25.6 ps
against 6.5 ps) and a slipped cycle by its count (tests/test_loop.py).

**The off preset buffer loaded the loop filter.** With pre_en low the buffer's 3 pF Miller
capacitor hung on vctrl through 150 ohm and the drive gate's park switch, a branch of about 3 pF
and 14 kohm with its corner near 3.7 MHz, inside the loop's bandwidth (ac run of the idle pump,
buffer and regulator on vctrl at tt). It took part of every pump pulse and returned it slowly, so
the transistor loop at tt from 0.8 ns settled 6.8% away from the model, and the residual's slope
moved it 13.8 ps over one R1 C1 against a bound of 13.0 ps. A transmission gate of 256 slvt fins a
side now opens the Miller path while the buffer is off, and the idle blocks then load vctrl with
a flat 63 fF. The same tt run then read 2.3% of model error and 5.4 ps of drift. The preset
bench's sag and settling moved by under 0.1 mV and 1.4 ns at tt, ss and ff_hot.

**The loop deck's shunt slowed REF at the phase detector.** The 0.2 fF that the loop deck puts on
every node against time-step stalls also lands on the internal nodes of the kit inverter that
drives REF, whose extracted network has many. REF's edge at the phase detector then takes 40 ps
from 20 to 80% at ss, against 7 ps without the shunt, and FB's 14 ps against 7.5 ps. The phase
detector and pump then balance 9.5 ps late at ss, against 0.5 ps without the shunt (offset run at
trim 51), and the transistor loop at ss read 8.4 ps of residual against the model, over its
6.5 ps bound. A 1 ps step gave the same edges, so the shunt and not the step is the cause. The
loop bench now gives the model the balance of the fit's offset run made with the deck's shunt at
the loop's trim, the leak that its start-up reads on vctrl, and the start's frequency error. On
the same ss run the residual then reads -1.7 ps and stays flat. The shunt stays, since the deck
stalls without it (see the loop bring-up).

**CLKOUT ran too few cycles for the spur window.** With LOCK rising 40 cycles after the pump's
enable (tt, 0.8 ns start) and the run ending five cycles later, the gated CLKOUT gave 99 edges
where the eight-cycle window needs 160, and the bench stopped. The run now lasts ten cycles past
the cycle at which LOCK is expected, counted from the model's entry into the lock window.

**The model fit read the off plates while they were still charging.** An off unit's bottom plate
floats on its switch's leakage, and the fit's ring runs started it at ground and read the ring in
its first 2 ns, so every fitted table ran fast at low codes (code 0 by 0.41 to 0.49% at tt). The
off plates now start at the bias one unit reaches after 200 ns of a sine of the ring's swing, as in
the oscillator bench, and code 0 at 0.48 V agrees with a 28 ns run within about 0.02%.

**The regulator offset sweep had stray points.** At ngspice's default tolerance single points of
the fit's offset sweep sat up to 0.34 mV off the curve, which moved a settled ring frequency by up
to 0.04%. The sweep runs at reltol=1e-6.

**The oscillator bench read low-supply bands while the regulator recovered.** Each old run read
its code 1.5 to 2.5 ns after the operating point, while the regulator still ran high: code 4 at
0.40 V read 600 ppm fast at 1.5 ns and 160 ppm fast at 2.1 ns and settled by about 3 ns (tt). The
bench now steps the bank code through one chain a supply and sample, each code waiting for the
decoder and the regulator's recovery, and nominal codes 1 to 11 at 0.40 V read 190 to 356 ppm
lower than before.

**The divider bench's top reach crept with the off plates.** At code 0 all 48 off units float, and
from the operating point the ring pumps them up, so the old reach read 0.12% high at ss after its
6 ns settle. They now start at their running level, and the reach agrees with a 12 ns run within
0.02%.

**The phase detector bench stalled at the default trtol.** With chgtol=1e-18, which lets the step
follow the edges, trtol=7 stopped at tt on a kit inverter's drain node; trtol=3 runs through.

**The preset bench's sag at ff was not judged.** At ff the sag reads 0.156 mV, and signoff's check
for a missing unit prefix took it for one against the 10 mV limit. The bench entry lists the
figure as printed in mV.

**At a 4 ps step the output gate moved the ring.** In CI on a second machine `locked` failed at
ss and one other corner. At ss_cold here the residual sat flat at -2.3 ps until LOCK rose at
cycle 34, then fell to -4.6 ps while the model's track rose, and its slope read -7.9 ps over one
R1 C1 against 6.5 ps. The ring's period, read over each reference cycle from clkdiv, rose by
about 100 ppm once CLKOUT started, at an unchanged vreg. The fit's ring deck, at its fine step,
reads no change when the gate opens (0.06 ppm), and the oscillator deck at the loop's options
reads +22 ppm at 4 ps, -1.2 ppm at 3 ps and -1.1 ppm at 2 ps (ss_cold, code 3, 0.5106 V, 8 ns
each): the move was the integration's, as the output buffer's fast edges changed where the steps
fell. The loop deck now takes a 3 ps largest step, at a third more CPU in the closed run.

**The start-up kicked the bank's off plates.** At ss the ring ran 0.57% slow at the end of the
held start-up, the first free run began 2.1 mV higher, and over its last two FB periods the ring
still sped up by 196 ppm; the loop then pulled against a drift that the model does not hold, and
the residual read -14.6 ps. Holding the start-up again at the moved voltage brought its end
within 30 ppm of target but left the drift (146 ppm at ss, 34 to 113 ppm elsewhere): at vctrl
held, the ring sped up 13 to 51 ppm/ns over the start-up's last 5 ns. The start-up began the ring
with n1 at zero and the other nodes at zero too, and their rise to the running mean lifted every
off plate through its unit, from the 0.17 V of the plate run to 0.27 V, from where the plates fell
4.4 mV/ns at ss; the output buffer's restorers, self-biased through 2 Mohm, also began at zero.
The ring's nodes now start at half of vctrl with n1 10 mV below, and the restorers at their
operating point. At ss the plates then stay within 2 mV of 0.165 V over the start-up's last 5 ns
and the ring's frequency shows no trend (5.0047, 5.0050, 5.0047 GHz). A start-up whose ring
runs more than 5e-4 off target is still held again at the moved voltage.

**The divider bench crashed on a slowed prescaler rather than counting it.** With the prescaler's
c2 routed about 45 um long (8.3 fF, the planted route fault), the bottom end's divider run stalled
at tt on the clock source's inner node ("timestep too small"), at 20, 30 and 60 steps a cycle
alike, so three corners gave no count and the fault was not shown caught (CI on a second
machine). Gear's rule runs the same deck through (tt: counts right, 317 CPU-s for the whole
bench; ss: 24 periods miscounted). A run that stalls is now run again with Gear's rule and the
bench prints that it was; a second stall fails the bench.

**The divider bench ran on after a miscount.** With the planted long c2 route the prescaler divides
by 2 at ss and ff_hot, yet the bench ran both ends through all three ratios before the row failed
(24 periods miscounted, 100.5 CPU-s at ss). The divider runs now stream their waveforms, each
ratio is counted once its restart is asserted, and the first miscount ends the run and the bench.
The fault then fails the row with 4 miscounts at N = 16 of the top end, in 44.3 CPU-s at ss and
41.1 CPU-s at ff_hot, and still counts right at tt after its Gear rerun. The streamed deck writes
the old deck's waveforms bit for bit (top end at tt). The ring runs end on the tenth clkdiv rise
after their settle in place of a length sized for the slowest ring, which saves 14% of their time
points at tt and 5% at ss_cold and moves the reach by at most 71 ppm (divider bench with and
without the patch, schematic, commits e1d6ac9 and 299bbc9 against 2723a0e). The oscillator bench
prints its CPU by part, and no change that kept its accuracy saved more than about 3%.

**The whole transistor loop cost 30 to 35 CPU-minutes a corner in CI.** The specification's two-run
form was built and measured away from tt, and was not taken. Its settling run kept the phase
detector, pump, filter and preset reference on transistors with the logic co-simulated, and
replaced the regulator, ring, bank, output buffer and dividers by the oscillator fitted at the
corner, integrated in FB cycles. Its transistor run was the whole deck started in lock by the
direct form, ten cycles at the settling run's static error and ten after a 150 ps step of REF,
with every FB period holding 20 ring edges and every correction of the model's sign. Both runs
passed at ss, ss_cold, ff and ff_hot, but the bench took 14.7 CPU-minutes at ss_cold against 16.4
for the whole run, and 15.6 at ff_hot against 18.7 (signoff sim, one core each, schematic, the
two-run form on a branch of 2723a0e). The settling deck keeps the 3 ps step (at 10 ps it stopped
on the time step, and at 5 ps its static error moved by 0.9 ps), so it costs 4.4 to 4.8
CPU-minutes. A saving of 10 to 17% does not bring CI near 150 CPU-minutes, and the whole run,
which keeps every block on transistors through the settling, takes 16 to 19 CPU-minutes a corner
on one core, inside the specification's 30 minutes, so CI keeps it. The 30 to 35 CPU-minutes a
corner that CI reads come from eight benches sharing the machine.
