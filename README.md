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
| Lowest frequency, code 16 at 0.40 V | at most 4.0 GHz | 2.68 GHz (ff_hot, seed 1) | oscillator bench with four mismatch samples, schematic |
| Highest frequency, code 0 at 0.56 V | at least 6.0 GHz | 7.63 GHz (ss, seed 3) | oscillator bench with four mismatch samples, schematic |
| Band overlap, least | at least 25% | 58.8% (ss) | oscillator bench, nominal, schematic |
| Smallest band step | at least 1 MHz | 77.4 MHz (ss, seed 3) | oscillator bench with four mismatch samples, schematic |
| Step ratio to the neighbours' mean | 0.5 to 1.5 | 0.939 to 1.015 | oscillator bench with four mismatch samples, schematic |
| Divider count over the bank's reach | no miscount | 0 at every corner, clocked up to 18.1 GHz (ff) | divider bench, schematic |
| Lock from reset, search and calibration included | at most 3 us | 2.19 us (ss_cold) | model bench, model |
| Bandwidth after gain trim, 5 GHz | 8 to 12 MHz | 9.80 (ff) to 10.78 MHz (ss) | model bench, model |
| Peaking after gain trim, 5 GHz | at most 1.5 dB | 0.88 dB (ff) | model bench, model |
| Lock at 5 GHz on transistors | locks and holds | locked at all five corners, LOCK 34 cycles after the pump's enable | loop bench, schematic |
| Reference spur | at most -35 dBc | -57.0 dBc (ff) | loop bench, last eight reference cycles, schematic |
| Power, tt, 5 GHz | at most 12 mW | 2.30 mW (3.29 mA) | loop bench, last eight reference cycles, analog top and the logic's output inverters, schematic |
| Model against transistors on a phase step | at most 20% | 11.2% (ss) | loop bench, model and schematic |
| Unknown logic outputs after reset | 0 | 0 | logic bench (Icarus) |
| Failed checks of the logic testbench | 0 | 0 | logic bench around the model (Icarus), model |
| Jitter, 10 kHz to 100 MHz, 5 GHz | at most 5 ps (stretch 4 ps) | 1.76 ps (ss) | budget bench, noise-budget estimate from simulated sensitivities and device noise, schematic |
| Logic flow slack and violations | none | not built | OpenROAD flow |

The oscillator, divider, model, loop and budget figures come from `signoff sim` of each bench at
each corner; the runs and their commits are named in the datasheet (doc/datasheet.md), which also
holds the block benches' rows, the bank table, the closed-loop table, the noise budget by source,
the wire-load table and the crossings at every corner. Power is
the supply current over the last eight reference cycles of the loop run; the logic, which runs in
Icarus, is not in it.

## Recorded runs

The loop bench ran at all five corners with `signoff sim` on commit 7697a16 and its working
tree (the same bench as this commit's), in 14.0 to 15.1 CPU-minutes a corner with five runs on the
machine. At tt the model's calibration set trim 40 and the transistor search picked code 5
(4.99 GHz at vsearch, with 0.2 fF on every node). The pump-off start-up brought vctrl less C1's
node under 0.1 mV in 40 ns, a settled probe pair gave 17.48 GHz/V, and the lock voltage came out
at 0.49296 V, 101 ppm from target. From a 150 ps phase error the loop settled within about 20
cycles, LOCK rose 34 cycles after the pump's enable and held, and the last eight cycles gave
-58.7 dBc of spur and 3.29 mA from the 0.7 V supply (2.30 mW). The model, fitted to the blocks in
the same run and started from the same code, trim and phase error, followed the transistors
within 2.9% of the step.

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
`make divider`, each with `CORNER=` one of tt, ss, ss_cold, ff, ff_hot. `make budget CORNER=ss`
runs the noise budget at one corner and prints jitter_ps with each source's share. `make wires2x`
reruns the bench of every row at its tightest corner at the estimated wire load and at twice it,
and prints one table of figures and margins, three runs at once by default (`-j N` or
WIRES2X_JOBS), in about 75 minutes. With eight at once the loop bench overran its 23 minutes. `make crossings`
runs each block's shortest bench at the crossings of the supply, temperature and passive ranges. `make bands CORNER=ff
SEED=4` runs one mismatch sample alone. `make model CORNER=ss` fits the model at the corner and
prints its lock time, bandwidth and peaking, runs the logic testbench, and runs the loop bench,
whose model_error_pct compares the model with the transistors on the same phase step. `make
model-params CORNER=...` regenerates the logic testbench's parameter file for a corner.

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
