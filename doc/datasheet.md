# shortringclock datasheet

shortringclock is a type-II charge-pump PLL whose oscillator is a three-stage inverter ring on a
regulated supply. It multiplies a 250 MHz reference by N = 16, 20 or 24. The band is set by a
thermometer-coded bank of switched capacitors on the three ring nodes, and the loop tunes within
the band through the ring's supply, which a regulator takes from the loop filter.

This is a pre-layout design on the ASAP7 predictive kit. Every figure here is from a schematic
simulation in ngspice, with ideal resistors and capacitors spread by the corner's rscale and
cscale and 0.15 fF on every local net, unless it is marked as a model figure. The run that made
each figure is named beside it.

## Operation

After reset the sequencer holds the preset: the bank code, the pump trim (35) and the divide
ratio, with the pump off and the dividers in restart. With the precharge enabled (the default)
the preset buffer holds the filter at vsearch (0.48 V) for the preset cycles. At release the
dividers restart on a reference edge and the buffer lets go. The pump is enabled one reference
cycle later, because until the first FB edge the phase detector still holds UP from the reference
edges it saw while the dividers were held. The lock detector samples UP 400 ps after each
reference edge and DN 400 ps after each divided edge, so a lead and a lag are judged alike, and
asserts LOCK after 32 clean reference cycles. CLKOUT passes a glitch-free gate that is open only
while LOCK is asserted.

The band search and gain calibration are not built in this release. The loop bench stands in for
the search by searching the bank on transistors at vsearch, and trim is held at its nominal code.
The bench runs the logic with the precharge disabled, because it starts the filter at the lock
voltage that it has found on the transistor deck.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref | in | 250 MHz reference, full swing |
| rst_n | in | asynchronous reset of the logic |
| ibias_cp, ibias_ref, ibias_reg | in | 10 uA each from the bandgap over an on-chip resistor (IBIAS) |
| clkout | out | output clock into the 20 fF spine, low while LOCK is low |
| lock | out | lock indication |
| err | out | range or calibration failure (held low in this release) |
| vdd, vss | supply | 0.7 V plus or minus 5% |

## Blocks

| Block | Circuit |
|---|---|
| Phase detector | nine-NAND detector with a delayed reset (36 to 48 ps of overlap over the corners run), and matched 400 ps delay lines for the lock window |
| Charge pump | replica-biased, six-bit binary trim, unit current IBIAS / 8, both switches steered against a park node held at vctrl |
| Loop filter | R1 1.015 kOhm in series with C1 225 pF, C2 5.63 pF across |
| Preset reference | ladder at IBIAS x R with five taps, a replica loop that holds the ladder current to IBIAS, a start-up kick, and a two-stage buffer that holds vctrl at vsearch |
| Regulator | five-transistor OTA with an NMOS pair driving a 1200-fin PMOS pass device, 200 pF on vreg |
| Ring | three slvt inverters, l = 40 nm, 192 fins |
| Bank | 4 x 4 positions, each a local OAI decoder and three 23.3 fF units switched to vss, plus 72 fF fixed on each node |
| Output buffer | AC-coupled self-biased inverter, enable latch on the restored clock, taper into 20 fF |
| Prescaler | synchronised restart, two TSPC divide-by-2 stages |
| Counter | Johnson counter for 4, 5 or 6 with clear |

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
1.35% and code 16 by 0.04% at tt). The seeded mismatch samples are not run yet.

![Tuning curves at tt](tuning_curves.png)

The plot is generated by doc/plots.py from the oscillator bench's bands.csv of the tt run above
(schematic).

The supply gain scales with frequency, from about 31 GHz/V at code 0 to 8.7 GHz/V at code 16 at
tt, and lies in 15 to 25 GHz/V for codes 2 to 6 (4.4 to 6.7 GHz at vsearch). Because the loop's
gain therefore moves with the band, the gain calibration that holds Icp Kvco constant is needed
before the bandwidth row can hold at 4 and 6 GHz.

## Loop

The loop is sized by model/loop.py on the full open loop (C2, the phase detector's half-period
sampling delay and a 200 MHz regulator pole) from the gain measured at the preset code: 18.15 GHz/V
at code 5 and tt (oscillator fit runs of an earlier loop bench, since replaced). The oscillator
bench now gives 17.3 GHz/V at code 5 near the lock voltage at tt (quadratic through its three
supplies), and the loop bench's probes 21.7 GHz/V, a fit over steps of about 1 mV that the restart
of each probe disturbs. Which of them the sizing should take is not settled yet. For 10 MHz of bandwidth and 0.8 dB of peaking it gives
R1 = 1.015 kOhm, C1 = 225 pF, C2 = 5.63 pF and trim 35 (44 uA). Because the pump's unit current is
a copy of IBIAS, Icp R1 holds over the passive spread, and the model gives 9.8 to 10.2 MHz and
0.65 to 1.03 dB over rscale and cscale of 0.85 and 1.15 (model).

| rscale / cscale | Bandwidth (MHz) | Peaking (dB) |
|---|---|---|
| 0.85 / 0.85 | 9.78 | 1.03 |
| 0.85 / 1.15 | 9.98 | 0.81 |
| 1.15 / 0.85 | 9.98 | 0.81 |
| 1.15 / 1.15 | 10.19 | 0.65 |

(model/loop.py, `--kvco 18.15 --n 20 --freg 200`; model)

## Closed loop on transistors

The loop bench runs the whole analog top on transistors, with the logic co-simulated through
d_cosim and its outputs through kit inverters. It picks the preset code by a search on
transistors at vsearch, runs the deck with the pump off until vctrl less C1's node is under
0.1 mV, writes every node's voltage, and finds the lock voltage by probes from that state to
0.05% of the FB period. The closed run then starts from the state with the filter at the lock
voltage. The logic leaves reset on the second reference edge, restarts the dividers on the third,
and enables the pump on the fourth, which is placed 150 ps ahead of the first FB edge. The run
lasts 48 reference cycles after the pump's enable. It counts as locked when LOCK is asserted
before the last eight cycles and held to the end, and every phase error of the last eight cycles
lies within 25 ps (an eighth of the output period). Spur and power are read over the last eight
whole reference cycles.

| Corner | Code | Lock voltage (V) | Start error (ppm) | LOCK (cycles) | Phase error at the end (ps) | Locked | Spur (dBc) | Power (mW) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5 | 0.49145 | 246 | 34 | 17.1 | yes | -65.7 | 2.28 | 36 |
| ss | 2 | 0.50181 | -133 | 34 | 25.5 | no (over 25 ps) | -75.3 | 1.83 | 32 |
| ff_hot | 9 | 0.48394 | 387 | 34 | 1.8 | yes | -57.5 | 2.95 | 31 |

The tt row is `make loop CORNER=tt` at commit f3f3798, and the ss and ff_hot rows are `signoff
sim` of the same bench at that commit; all are schematic runs, and the CPU was taken with seven
other simulations on the machine. At ss_cold the pump-off start-up had not brought vctrl less
C1's node under 0.1 mV after 210 ns (-0.195 mV, falling with a time constant near 60 ns), and at
ff it stopped on a stalled time step at 5.07 ns, so neither reached the closed run. The phase
error settles to a static offset (17 ps at tt). A net leakage of about 0.2 uA out of vctrl
against the 44 uA pump would give it; that leakage has not been measured on its own.

![Lock transient at tt](lock_transient.png)

The plot is generated by doc/plots.py from the phase errors that the tt run prints (schematic).

## Results

The binding rows, with their figures and runs, are in the results table of the project's
overview (shortringclock, section Results). Every row not met yet stands in the pending list that
CI prints.
