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
Every loop run now carries the shunt, and a run that still stalls is repeated at half and then a
quarter of its largest step.

**The transistor run started out of lock.** Started from the settled state with REF placed on the
predicted first FB edge, the run began 250 ps out, because the first FB edge after a restart
moves by a ring cycle with the restart's phase, and the first FB periods ran 2% long while the
regulator, started from zero, was still settling. A first run of the same deck now finds the FB
edges with REF held low and the pump off, the dividers are released only after 20 ns, and the
second run places REF 30 ps behind the third FB edge.

**The transistor run still starts 1% slow (open).** The behavioural oscillator of the settling run
is fitted against the regulator's mean output, and its load is a steady current, so the settled
vctrl gives the regulator a steady load. On transistors the ring's pulsed load lowers the
regulator's mean output by about 3 mV, and the whole loop started from the settled state runs
about 1% slow (FB periods of 4.047 and 4.042 ns before REF starts, tt). After the 30 ps step the
phase error grows from -14 to +139 ps over six cycles while the loop pulls in, so the bench's
correction check fails at tt. The fix is to fit the oscillator against vctrl through the
regulator and the real ring, and to tune the behavioural oscillator from vctrl.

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
over 70, at most 3 ps, and an aborted run is repeated at half and a quarter of its step. The bench
takes about 500 CPU-seconds a corner.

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

**Co-simulation ran twice.** A deck with both a .tran line and run in .control ran two analyses,
and the co-simulated logic cannot start a second time, so every logic output stuck at its initial
level in the second run, whose measures overwrote the first. Decks with the logic hold exactly one
analysis, given in .control.

**Reset missed at time zero.** rst_n was already low when Icarus started its flip-flops, so the
asynchronous reset never fired until the first REF edge. The co-simulation wrapper applies the
reset once more at 1 ps.
