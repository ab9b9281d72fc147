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
   │              │ logic on REF: sequencer, band search, │◄── clk4 (gain calibration)      │
   │              │ lock detect, ref watch, regs, decoders │                                 │
   │              └────────────────────────────────────────┘                                 │
   └─────────────────────────────────────────────────────────────────────────────────────────┘
```

## Results

Every figure below is from a schematic simulation (ASAP7 models in ngspice, ideal passives
spread by rscale and cscale, 0.15 fF on every local net) unless it says model. Nothing is drawn.
Worst means the worst of the five corners (tt, ss, ss_cold, ff, ff_hot).

| Figure | Specification | Value, worst corner | Run and source |
|---|---|---|---|
| Lowest frequency, code 16 at 0.40 V | at most 4.0 GHz | 2.67 GHz (ff_hot, seed 1) | oscillator bench with four mismatch samples, schematic, CI run of commit 8ce5bc6 |
| Highest frequency, code 0 at 0.56 V | at least 6.0 GHz | 7.63 GHz (ss, seed 3) | oscillator bench with four mismatch samples, schematic, CI run of commit 8ce5bc6 |
| Band overlap, least | at least 25% | 58.8% (ss) | oscillator bench, nominal, schematic, CI run of commit 8ce5bc6 |
| Smallest band step | at least 1 MHz | 77.1 MHz (ss, seed 3) | oscillator bench with four mismatch samples, schematic, CI run of commit 8ce5bc6 |
| Step ratio to the neighbours' mean | 0.5 to 1.5 | 0.939 to 1.015 | oscillator bench with four mismatch samples, schematic, CI run of commit 8ce5bc6 |
| Divider count over the bank's reach | no miscount | 0 at every corner, clocked from 0.99 GHz (ss_cold) up to 18.1 GHz (ff) | divider bench, schematic, CI run of commit 8ce5bc6 |
| Lock from reset, search and calibration included | at most 3 us | 2.19 us (ss, ss_cold) | model bench, model, CI run of commit 8ce5bc6 |
| Bandwidth after gain trim, 5 GHz | 8 to 12 MHz | 9.81 (ff) to 10.89 MHz (ss) | model bench, model, CI run of commit 8ce5bc6 |
| Peaking after gain trim, 5 GHz | at most 1.5 dB | 0.87 dB (ff) | model bench, model, CI run of commit 8ce5bc6 |
| Lock at 5 GHz on transistors | locks and holds | locked at all five corners: at tt from 0.8 ns out, LOCK at cycle 40 and held; residual against the model within 2.8 ps and drifting at most 3.7 ps over R1 C1 (ff), bound 6.5 ps | loop bench, schematic and model, CI run of commit 8ce5bc6 |
| Reference spur | at most -35 dBc | -47.6 dBc (tt, nine cycles after LOCK) | loop bench, last eight reference cycles, schematic, CI run of commit 8ce5bc6 |
| Power, tt, 5 GHz | at most 12 mW | 2.30 mW (3.29 mA) | loop bench, last eight reference cycles, analog top and the logic's output inverters, schematic, CI run of commit 8ce5bc6 |
| Model against transistors on a phase step | at most 20% | 6.0% (ff) | loop bench, model and schematic, CI run of commit 8ce5bc6 |
| Unknown logic outputs after reset | 0 | 0 | logic bench (Icarus, RTL), CI run of commit 8ce5bc6 |
| Failed checks of the logic testbench | 0 | 0 | logic bench around the model (Icarus), model, CI run of commit 8ce5bc6 |
| Jitter, 10 kHz to 100 MHz, 5 GHz | at most 5 ps (stretch 4 ps) | 1.67 ps (ss) | budget bench, noise-budget estimate from simulated sensitivities and device noise on the sampled loop, schematic, CI run of commit 8ce5bc6 |
| Logic flow slack and violations | none | not built | OpenROAD flow |

The oscillator, divider, model, loop and budget figures come from `signoff sim` of each bench at
each corner; the runs and their commits are named in the datasheet (doc/datasheet.md), which also
holds the block benches' rows, the bank table, the closed-loop table, the noise budget by source,
the wire-load table and the crossings at every corner. Power is
the supply current over the last eight reference cycles of the loop run; the logic, which runs in
Icarus, is not in it.

## Logic flow

The logic is placed and routed by the kit's stock OpenROAD flow through one script,
flow/logic_flow.py, which the flow bench runs in CI. Yosys reads rtl/*.sv with its built-in slang
frontend and maps it to lvt cells. The routed layout and its extracted parasitics are timed in
OpenROAD with one Liberty corner loaded at a time and a 5% derate, early and late, with REF at
4000 ps, FB at 1000 ps and clk4 at 430 ps, and every crossing bounded by a maximum delay. The
datasheet gives the clocks, the crossings, the cell count and the power. The flow's `make lvs`
fails as installed and is not run, so the routed logic has no LVS, and the router's DRC and the
antenna check are its only layout checks.

![Routed logic](doc/logic_layout.png)

## Recorded runs

The loop bench ran at all five corners with `signoff sim` on commit ee9c7a9, five at a time on
this machine, in 34 to 38 CPU-minutes a corner (25 to 29 of them in the closed run). At tt the
logic's search and calibration on the model fitted in the same run set code 5 and trim 40; the
transistors at that code read 0.07% off the model's frequency and 1.0% off its gain
(17.55 GHz/V). The held start-up and one free run set the lock voltage at 0.49291 V, 64 ppm from
target. From 0.8 ns of phase error, outside the 374 ps lock window, the error entered the window
at cycle 5, LOCK rose at cycle 40 and held to the end, no FB edge slipped, and over the last 24
cycles the transistors' phase error stayed 2.8 ps from the model's, started from the same code,
trim, phase error and frequency error, with no trend (0.08 ps over one R1 C1). The last eight
cycles gave -47.6 dBc of spur and 3.29 mA from the 0.7 V supply (2.30 mW). The CI run of commit
8ce5bc6, with LOCK from one flop and the loop deck's vntol at 100 uV, read the same at every
corner but for the residual at tt (-2.81 ps, drifting 0.11 ps) and at ff (-1.53 ps).

![Lock transient at tt](doc/lock_transient.png)

Rows of the specification that are not met or not built yet are listed, each with its reason, in
signoff/pending, which CI prints.

## Using the repository

Two commands do all the set-up from a fresh clone:

| Command | What it does |
|---|---|
| `make loop CORNER=tt` | the whole loop on transistors with the logic co-simulated, from the lock voltage found on the same deck with a phase error; prints lock, reference spur, supply current and power |
| `make check` | the unit tests, `signoff run signoff/shortringclock.toml` (every bench at every corner, the logic testbenches and the planted faults), and a table of every run's CPU and wall time |

`make check` is the test command, and `.ci/run` installs what it needs and calls it. It prints
its wall time and its whole CPU: on a clean clone of commit 8ce5bc6 with an empty HOME, on this
machine's eight cores, 69 min 27 s and 332 CPU-minutes, of which the loop bench took 166 (30 to
35 a corner), the budget 41, the oscillator bench 33, the parked-ring run 20, the divider 18 and
its fault's rerun 19; on commits ee9c7a9 and f3b8bb5, before the budget's calibration and the
parked-ring run, 315 and 291 CPU-minutes.
That is over the 150 CPU-minutes within which a 2-core machine would finish well inside CI's
120 minutes; the loop's proof of lock at five corners alone is over it. Block
benches run one at a time with `make pfd`, `make cp`, `make reg`, `make vref`, `make bands` and
`make divider`, each with `CORNER=` one of tt, ss, ss_cold, ff, ff_hot. `make budget CORNER=ss`
runs the noise budget at one corner and prints jitter_ps with each source's share. `make wires2x`
reruns the bench of every row at its tightest corner at the estimated wire load and at twice it,
and prints one table of figures and margins, three runs at once by default (`-j N` or
WIRES2X_JOBS), in about 75 minutes. `make crossings`
runs each block's shortest bench at the crossings of the supply, temperature and passive ranges. `make bands CORNER=ff
SEED=4` runs one mismatch sample alone. `make model CORNER=ss` fits the model at the corner and
prints its lock time, bandwidth and peaking, runs the logic testbench, and runs the loop bench,
whose model_error_pct compares the model with the transistors on the same phase step. `make
model-params CORNER=...` regenerates the logic testbench's parameter file for a corner. `make
spur-sample CORNER=tt` runs the loop bench with the pump bench's worst mismatch sample (seed 13),
outside CI. `make pump-attempts CORNER=tt` runs the pump's mismatch attempts (longer channels,
four and sixteen instances, and a calibrated balance trim) on rebuilt copies of the pump cell,
outside CI.

`make datasheet` builds doc/datasheet.md and its plots from doc/datasheet.in.md and the committed
record of a whole CI run in doc/record, and stops if the record's commit differs from the checkout
in any circuit, bench, model, logic or flow file, or in a figure-bearing key of the configuration.
After `.ci/run` on a clean clone, `make record CI_LOG=FILE` copies that run's figures, logs and
small tables into doc/record. The wire-load and crossing tables are records of `make wires2x` and
`make crossings` kept in doc/record with their commits, and the datasheet says which circuits have
changed since.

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
| model/ | the real-number model of the analog top, its fit to the blocks, its runner and the loop-sizing model |
| budget/ | the noise budget: the ring's impulse sensitivity and device noise, block noise, edge noise, and their shaping by the loop |
| tb/ | the logic testbenches, the model's testbenches and the co-simulation wrapper |
| tests/ | unit tests; tests/cases holds their inputs and the model's fitted parameter files, tests/faults the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table, design failures and plots |
