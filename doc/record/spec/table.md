| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency reached: code 16 at the lowest regulated supply, worst sample (transistors, schematic) | at most 4 | 2.6748 | GHz | ff_hot | 1.1659 | 2.6748 | met on the schematic |
| Highest frequency reached: code 0 at the highest regulated supply, worst sample (transistors, schematic) | at least 6 | 7.6287 | GHz | ss | 7.6287 | 15.63 | met on the schematic |
| Least overlap of a band's supply-tuned range with the next, as a share of its span (transistors, schematic) | at least 25 | 58.823 | % | ss | 58.823 | 73.717 | met on the schematic |
| Smallest band step at fixed supply, untrimmed, over every mismatch sample (positive: at least 1 MHz, the bench's resolution; transistors, schematic) | at least 1 | 77.134 | MHz | ss | 77.134 | 163.92 | met on the schematic |
| Least ratio of an interior step to the mean of its neighbours, fixed supply, untrimmed, mismatch run (transistors, schematic) | at least 0.5 | 0.93907 |  | ss_cold | 0.93907 | 0.94958 | met on the schematic |
| Greatest ratio of an interior step to the mean of its neighbours, fixed supply, untrimmed, mismatch run (transistors, schematic) | at most 1.5 | 1.0151 |  | ff_hot | 1.0077 | 1.0151 | met on the schematic |
| Output edges that differ from input edges / N, over the bank's whole reach and all three ratios (transistors, schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Lock from reset, band search and gain calibration included, worst of N = 16, 20, 24 (model) | at most 3 | 2.187 | us | ss | 1.751 | 2.187 | met on the schematic |
| Closed-loop -3 dB bandwidth after gain trim, at 5 GHz (model) | at least 8, at most 12 | 10.89 | MHz | ss | 9.812 | 10.89 | met on the schematic |
| Closed-loop peaking after gain trim, at 5 GHz (model) | at most 1.5 | 0.8746 | dB | ff | 0.5667 | 0.8746 | met on the schematic |
| Integrated random jitter, 10 kHz to 100 MHz, at 5 GHz (noise-budget estimate) | at most 5 | 1.666 | ps | ss | 1.291 | 1.666 | met on the schematic |
| Stretch: integrated random jitter at most 4 ps rms | at most 4 | 1.666 | ps | ss | 1.291 | 1.666 | met on the schematic (stretch) |
| The transistor loop reaches and holds lock (1) at 5 GHz at the typical corner (transistors, schematic) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| The transistor loop reaches and holds lock (1) at 5 GHz (transistors, schematic) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Reference spur at 250 MHz offset, transistor loop in lock (transistors, schematic) | at most -35 | -47.6 | dBc | tt | -69.3 | -47.6 | met on the schematic |
| Model against transistors on the loop's response to a phase step (model and transistors, schematic) | at most 20 | 5.2 | % | ss | 1.6 | 5.2 | met on the schematic |
| Whole-IP power at 5 GHz (transistors, schematic) | at most 12 | 2.301 | mW | tt | 2.301 | 2.301 | met on the schematic |
| Stretch: whole-IP power at most 8 mW | at most 8 | 2.301 | mW | tt | 2.301 | 2.301 | met on the schematic (stretch) |
| Failed checks of the self-checking logic bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs that are unknown after reset in the Icarus reset test | at most 0 | 0 |  | tt | 0 | 0 | met |
| Router and antenna violations of the logic's routed layout | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 0.0193 | ns | tt | 0.0193 | 0.0193 | met |
| Worst hold slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 0.0103 | ns | tt | 0.0103 | 0.0103 | met |
| Time UP and DN are high together in lock, set by the reset delay. Both pump switches must be fully on before the reset, so there is no dead zone (transistors, schematic) | at least 30 | 34.118 | ps | ff | 34.118 | 55.42 | met on the schematic |
| Reset overlap at typical. Its upper bound limits the pump noise and the spur from UP and DN mismatch that the overlap lets through (transistors, schematic) | at most 50 | 41.597 | ps | tt | 41.597 | 41.597 | met on the schematic |
| Lock-window delay from REF to ref_late, within a factor of two of the 400 ps the lock detector was sized for. The model takes the delay from this bench (transistors, schematic) | at least 200, at most 800 | 265.66 | ps | ff | 265.66 | 529.2 | met on the schematic |
| Lock-window delay from FB to fb_late, the other edge of the window, held as ref_late is (transistors, schematic) | at least 200, at most 800 | 265.86 | ps | ff | 265.86 | 529.81 | met on the schematic |
| Largest difference of UP and DN currents at code 32 over vctrl from 0.40 to 0.56 V, as a share of their mean, worst of the nominal pump and 20 seeded mismatch samples (transistors, schematic) | at most 2 | 153.59 | % | ff | 111.79 | 153.59 | missed on the schematic |
| Least phase margin of the regulator loop with the ring as its load, code 0 at the top and code 16 at the bottom of the window (transistors, schematic) | at least 60 | 65.9 | deg | ff | 65.9 | 91.2 | met on the schematic |
| Largest rms output noise density of the regulator from 100 kHz to 100 MHz, code 0 at the top and code 16 at the bottom of the window (transistors, schematic) | at most 3 | 2.6 | nV/rtHz | ss | 1.63 | 2.6 | met on the schematic |
| Largest drop of vctrl below vsearch while the buffer charges the discharged loop filter, from 10 ns after pre_en rises (transistors, schematic) | at most 10 | 1.605 | mV | ss | -0.036554 | 1.605 | met on the schematic |
| Time from pre_en until vctrl stays within 2 mV of vsearch while the discharged filter charges. The first race of the band search starts 29 reference cycles (116 ns) after reset, and 2 mV is 0.8% at 20 GHz/V, a fifth of the smallest band step (transistors, schematic) | at most 116 | 5.6401 | ns | ss_cold | 2.426 | 5.6401 | met on the schematic |
| Seeded mismatch samples of the preset reference whose replica never starts or whose buffer stays off with pre_en high, at their operating point or, where none is found, at the end of a 300 ns power-up (transistors, schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| \|mean\| + 3 sigma of vctrl - vsearch with the preset buffer holding vctrl, fitted to 20 seeded mismatch samples (the worst sample is printed beside it), against the plan's 42 mV at 3 sigma. The logic bench locks from reset with the buffer offset by plus and minus 42 and 65 mV at every corner's parameters (transistors, schematic) | at most 42 | 31.67 | mV | ff_hot | 30.616 | 31.67 | met on the schematic |
| FB periods that do not hold N = 20 ring cycles while vctrl falls from 0.40 V to the pump's floor and returns, and, with vctrl held at the floor, prescaler periods that do not hold 4 ring cycles and ring cycles that the restorer misses (transistors, schematic) | at most 0 | 0 |  | ss_cold | 0 | 0 | met on the schematic |
| Longest time between FB edges while vctrl falls from 0.40 V to the pump's floor and returns, or the FB period with vctrl held at the floor (N ring cycles there), if longer. ref_watch parks the loop on the 11th FB edge after the last reference edge (8 counted, 3 in its synchroniser), so 900 ns parks it within the 10 us that the logic testbench's lost-reference case allows (transistors, schematic) | at most 900 | 792.87 | ns | ss_cold | 38.44 | 792.87 | met on the schematic |
| Change of vreg over the last 50 ns with vctrl held at the pump's floor. The ring's frequency and the FB period read there are the floor's only once vreg has settled, since the regulator only sources current and the ring alone pulls vreg down (transistors, schematic) | at least -0.5, at most 0.5 | -0.065 | mV | ff_hot | -0.065 | -0.052 | met on the schematic |
| Timing variance that seeded white current noise of known density on n1, n2 and n3 adds each cycle to the free-running ring at the lock point, over the variance that the ring's impulse sensitivity predicts for it. From 161 cycles the ratio's standard error is about 0.09 (sqrt(1.35 / N) for six crossing series of one random walk; the bench's jackknife printed 0.11 at tt and 0.08 at ff_hot), and the band is about three of them either side of 1, so a density taken as two-sided (a factor of 2) fails it (transistors, schematic) | at least 0.7, at most 1.3 | 0.8558 |  | ff_hot | 0.8558 | 0.9788 | met on the schematic |
| The free-running ring's figure of merit from its 1/f^2 phase noise and its own supply power, less the ring-oscillator bound 10 log10(7.33 kT / 1 mW) at the corner's temperature. A ring below the bound is missing noise (transistors, schematic) | at least 0 | -1.69 | dB | ss_cold | -1.69 | -1.29 | missed on the schematic |
| The logic's power from the flow's power report on the routed layout, the worse of the slow and fast Liberty corners, with every clock at its constraint's rate (REF 250 MHz, clk4 2.33 GHz, FB 1 GHz) and OpenSTA's default activity. It is bounded here by the whole-IP limit only, and the goals ip_power_mw and ip_power_stretch_mw add it to the loop's power (layout) | at most 12 | 0.543 | mW | tt | 0.543 | 0.543 | met |
