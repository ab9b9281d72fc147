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
| Code 0 at vsearch, slowest corner | at least 6.3 GHz (plan) | 6.57 GHz (ss) | oscillator bench, nominal, schematic |
| Code 16 at vsearch, fastest corner | at most 3.8 GHz (plan) | 3.41 GHz (ff_hot) | oscillator bench, nominal, schematic |
| Code 0 at 0.56 V, slowest corner | at least 6.0 GHz | 7.95 GHz (ss) | oscillator bench, nominal only, schematic |
| Code 16 at 0.40 V, fastest corner | at most 4.0 GHz | 2.58 GHz (ff_hot) | oscillator bench, nominal only, schematic |
| Band overlap, least | at least 25% | 58.2% (ss) | oscillator bench, nominal, schematic |
| Smallest band step | at least 1 MHz | 79.7 MHz (ss) | oscillator bench, nominal only, schematic |
| Lock at 5 GHz, tt | locks and holds | not met: the settling run locks (LOCK 328 ns after release, 49 ps left); the transistor run from that state runs 1% slow and its correction check fails | loop bench, two-run form, schematic |
| Reference spur, tt | at most -35 dBc | -34.7 dBc, not met | transistor run of the loop bench, from an earlier settled state, schematic |
| Power, tt, 5 GHz | at most 12 mW | 2.27 mW | transistor run of the loop bench, from an earlier settled state, analog blocks only, schematic |
| Bandwidth and peaking, tt | 8 to 12 MHz, at most 1.5 dB | 10.0 MHz, 0.8 dB | model/loop.py at the measured 18.2 GHz/V (model) |
| Unknown logic outputs after reset | 0 | 0 | logic bench (Icarus) |

The oscillator figures at tt, ss, ss_cold and ff_hot come from `signoff run` in a clean clone of
commit ebd651c; ss and ff_hot are the binding corners shown. The mismatch samples that the range
and step rows take are not run yet, so those rows are not met, whatever the nominal figures say.
The spur and power at tt come from the loop bench's transistor run, run by hand on the settled
state of an earlier settling run at tt (vctrl 0.4897 V); CI runs the same bench whole at every
corner. Power is the supply current of the analog top over the last eight reference cycles; the
logic, which runs in Icarus, is not in it.

## Recorded runs

`make loop CORNER=tt`, the whole settling on transistors with the logic co-simulated, has not yet
run to completion. Its first run stopped on a stalled time step at the pump's bias pin 52 ns into
the run, before stalled runs were repeated at a finer step; the second was stopped to leave the
machine to the CI run. The figures above for lock, spur and power therefore come from the loop
bench's two-run form, whose last whole CI run (commit 3ce9dda) settled and locked at tt, ff and
ff_hot, did not lock at ss, and did not settle within 100 ps at ss_cold: a settling run with the oscillator and dividers behavioural (fitted on
transistors at the corner), then the whole loop on transistors from the settled state with a
30 ps phase step.

Rows of the specification that are not met or not built yet are listed, each with its reason, in
signoff/pending, which CI prints.

## Using the repository

Two commands do all the set-up from a fresh clone:

| Command | What it does |
|---|---|
| `make loop CORNER=tt` | the whole loop on transistors with the logic co-simulated, settling from the preset with a phase error; prints lock, reference spur and supply power |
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
