# shortringclock

shortringclock is a supply-regulated ring PLL for the ASAP7 predictive FinFET kit at 0.7 V. It
multiplies a 250 MHz reference by N = 16, 20 or 24 to clock accelerator cores at 4.0, 5.0 or
6.0 GHz. Coarse frequency comes from a monotonic, thermometer-coded bank of switched capacitors on
every node of a three-stage inverter ring. Fine frequency comes from the ring's supply, which a
regulator takes from the loop filter voltage. The logic searches the bank, calibrates the loop
gain and detects lock.

```
 REF ──►┌─────┐ UP ┌────┐ VCTRL ┌─────┐ VREG ┌─────────────┐ n1 ┌────────┐ CLKOUT
        │ PFD ├───►│ CP ├───┬──►│ REG ├─────►│ RING + BANK ├───►│ OUTBUF ├──► 20 fF spine
   ┌───►└─────┘ DN └────┘   │   └─────┘      └──────▲──────┘    └───┬────┘
   │ FB                ▲    LF       ▲ vpre          │ rows, cols     │ clkdiv
   │                   │ trim  ▲     │               │            ┌───▼───┐ clk4 ┌────────┐
   │                   │       └── VREF (taps, preset buffer)     │ TSPC4 ├─────►│ DIV456 ├─┐
   │              ┌────┴─────────────┴───────────────┴───┐        └───────┘      └────────┘ │
   │              │ logic on REF: sequencer, lock detect, │                                 │
   │              │ bank decoders                          │                                 │
   │              └────────────────────────────────────────┘                                 │
   └─────────────────────────────────────────────────────────────────────────────────────────┘
```

## Results

Every figure below is from a schematic simulation (ASAP7 models in ngspice, ideal passives
spread by rscale and cscale, 0.15 fF on every local net) unless it says model. Nothing is drawn.

| Figure | Specification | Value | Run and source |
|---|---|---|---|
| Code 0 at vsearch, slowest corner | at least 6.3 GHz (plan) | 6.48 GHz (ss) | oscillator bench, nominal, schematic |
| Code 16 at vsearch, fastest corner | at most 3.8 GHz (plan) | 3.69 GHz (ff) | oscillator bench, nominal, schematic |
| Code 0 at 0.56 V, slowest corner | at least 6.0 GHz | 7.85 GHz (ss) | oscillator bench, nominal only, schematic |
| Code 16 at 0.40 V, fastest corner | at most 4.0 GHz | 2.58 GHz (ff_hot) | oscillator bench, nominal only, schematic |
| Band overlap, least | at least 25% | 58.7% (ss) | oscillator bench, nominal, schematic |
| Smallest band step | at least 1 MHz | 79.4 MHz (ss) | oscillator bench, nominal only, schematic |
| Divider count over the bank's reach | no miscount | 0 at every corner, clocked up to 18.1 GHz (ff) | divider bench, schematic |
| Lock at 5 GHz, tt | locks and holds | locked: LOCK 34 cycles after the pump's enable, phase error 17.1 ps at the end | loop bench (`make loop CORNER=tt`), schematic |
| Reference spur, tt | at most -35 dBc | -65.7 dBc | loop bench, last eight reference cycles, schematic |
| Power, tt, 5 GHz | at most 12 mW | 2.28 mW (3.26 mA) | loop bench, last eight reference cycles, analog top and the logic's output inverters, schematic |
| Bandwidth and peaking, tt | 8 to 12 MHz, at most 1.5 dB | 10.0 MHz, 0.8 dB | model/loop.py at the measured 18.2 GHz/V (model) |
| Unknown logic outputs after reset | 0 | 0 | logic bench (Icarus) |

The oscillator and divider figures come from `signoff sim` of the oscillator bench (commit 3b250bb)
and the divider bench (commit 9a66b47) at each of the five corners. The mismatch samples that the
range and step rows take are not run yet, so those rows are not met, whatever the nominal figures
say. Power is the supply current over the last eight reference cycles of the loop run; the logic,
which runs in Icarus, is not in it.

The loop bench runs the whole loop on transistors, with the logic co-simulated, from the lock
voltage found on the same deck and a phase error of 150 ps. At the other corners (`signoff sim`,
commit f3f3798) it locks at ff_hot (phase error 1.8 ps at the end, spur -57.5 dBc). At ss LOCK
holds but the phase error ends at 25.5 ps, just over the bench's 25 ps bound and still falling on
the slow pole, so the run reads as not locked. At ss_cold the pump-off start-up had not settled
within its 210 ns, and at ff the start-up stopped on a stalled time step.

## Recorded runs

`make loop CORNER=tt` ran whole at commit f3f3798, in 36 CPU-minutes on a loaded machine. The
search picked code 5 (4.79 GHz at vsearch). The pump-off start-up took 180 ns to bring vctrl less
C1's node under 0.1 mV, and two probes put the lock voltage at 0.49145 V, 246 ppm from target,
with a gain of 21.7 GHz/V. From a 150 ps phase error the loop settled to 17 ps (the static offset)
within about 25 cycles, LOCK rose 34 cycles after the pump's enable and held, and the last eight
cycles gave -65.7 dBc of spur and 3.26 mA from the 0.7 V supply (2.28 mW). The run exits non-zero,
because the model_agreement row that the same bench feeds needs the real-number model, which is
not built yet.

![Lock transient at tt](doc/lock_transient.png)

Rows of the specification that are not met or not built yet are listed, each with its reason, in
signoff/pending, which CI prints.

## Using the repository

Two commands do all the set-up from a fresh clone:

| Command | What it does |
|---|---|
| `make loop CORNER=tt` | the whole loop on transistors with the logic co-simulated, from the lock voltage found on the same deck with a phase error; prints lock, reference spur, supply current and power |
| `make check` | the unit tests, the logic testbenches, and `signoff run` on every configuration in signoff/ |

`make check` is the test command, and `.ci/run` installs what it needs and calls it. Block
benches run one at a time with `make pfd`, `make cp`, `make reg`, `make vref`, `make bands` and
`make divider`, each with `CORNER=` one of tt, ss, ss_cold, ff, ff_hot.

The project needs the sign-off command `signoff`, which is installed on the machine and is the
project's sign-off. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list. The project also uses ngspice 45 with
XSPICE and its Icarus co-simulation library, Icarus Verilog 13, and Python 3 with numpy, scipy,
matplotlib and pytest (requirements.txt).

## Layout

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and pll.sp, the analog top |
| rtl/ | the logic, in SystemVerilog |
| benches/ | ngspice decks and the Python command benches, the measurement code and the co-simulation set-up |
| model/ | the loop-sizing model |
| tb/ | the logic testbenches and the co-simulation wrapper |
| tests/ | unit tests; tests/cases holds their inputs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table, design failures and plots |
