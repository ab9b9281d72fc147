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

Every figure below is from the whole CI run of commit ecd0ca8 on a clean clone with an empty
HOME, and each row's run is the bench named beside it at every corner where the row is judged.
The figures are from schematic simulations (ASAP7 models in ngspice, ideal passives spread by
rscale and cscale, 0.15 fF on every local net), from the real-number model where the bench is
the model bench, and from the routed layout where it is the flow bench. No analog block is
drawn. The worst figure is the one nearest its limit over the five corners (tt, ss, ss_cold, ff,
ff_hot). The table is printed from the committed record of that run by
`python3 doc/datasheet.py --summary`.

| Row | Specification | Worst figure | Run |
|---|---|---|---|
| pfd_overlap | at least 30 ps | 34.12 (ff), met | pfd bench, CI run of commit ecd0ca8 |
| pfd_overlap_typical | at most 50 ps | 41.6 (tt), met | pfd bench, CI run of commit ecd0ca8 |
| pfd_window_ref | at least 200 and at most 800 ps | 265.7 (ff), met | pfd bench, CI run of commit ecd0ca8 |
| pfd_window_fb | at least 200 and at most 800 ps | 265.9 (ff), met | pfd bench, CI run of commit ecd0ca8 |
| pump_mismatch | at most 2 % | 153.6 (ff), not met | cp bench, CI run of commit ecd0ca8 |
| regulator_phase_margin | at least 60 deg | 65.9 (ff), met | reg bench, CI run of commit ecd0ca8 |
| regulator_noise | at most 3 nV/rtHz | 2.6 (ss), met | reg bench, CI run of commit ecd0ca8 |
| preset_sag | at most 10 mV | 1.605 (ss), met | vref bench, CI run of commit ecd0ca8 |
| preset_settle | at most 116 ns | 5.64 (ss_cold), met | vref bench, CI run of commit ecd0ca8 |
| buffer_start | at most 0 | 0 (tt), met | vref bench, CI run of commit ecd0ca8 |
| buffer_offset | at most 42 mV | 31.67 (ff_hot), met | vref bench, CI run of commit ecd0ca8 |
| parked_count | at most 0 | 0 (ss_cold), met | parked bench, CI run of commit ecd0ca8 |
| parked_fb_gap | at most 900 ns | 792.9 (ss_cold), met | parked bench, CI run of commit ecd0ca8 |
| parked_floor_settled | at least -0.5 and at most 0.5 mV | -0.065 (ff_hot), met | parked bench, CI run of commit ecd0ca8 |
| ring_calibration | at least 0.7 and at most 1.3 | 0.8558 (ff_hot), met | budget bench, CI run of commit ecd0ca8 |
| ring_fom_margin | at least 0 dB | -1.69 (ss_cold), not met | budget bench, CI run of commit ecd0ca8 |
| logic_power | at most 12 mW | 0.543 (tt), met | flow bench, CI run of commit ecd0ca8 |
| range_low | at most 4 GHz | 2.675 (ff_hot), met | bands bench, CI run of commit ecd0ca8 |
| range_high | at least 6 GHz | 7.629 (ss), met | bands bench, CI run of commit ecd0ca8 |
| band_overlap | at least 25 % | 58.82 (ss), met | bands bench, CI run of commit ecd0ca8 |
| step_positive | at least 1 MHz | 77.13 (ss), met | bands bench, CI run of commit ecd0ca8 |
| step_ratio_low | at least 0.5 | 0.9391 (ss_cold), met | bands bench, CI run of commit ecd0ca8 |
| step_ratio_high | at most 1.5 | 1.015 (ff_hot), met | bands bench, CI run of commit ecd0ca8 |
| divider_count | at most 0 | 0 (tt), met | divider bench, CI run of commit ecd0ca8 |
| lock_time | at most 3 us | 2.187 (ss), met | model bench, CI run of commit ecd0ca8 |
| bandwidth | at least 8 and at most 12 MHz | 10.89 (ss), met | model bench, CI run of commit ecd0ca8 |
| peaking | at most 1.5 dB | 0.8746 (ff), met | model bench, CI run of commit ecd0ca8 |
| jitter | at most 5 ps | 1.666 (ss), met | budget bench, CI run of commit ecd0ca8 |
| jitter_stretch | at most 4 ps | 1.666 (ss), met | budget bench, CI run of commit ecd0ca8 |
| locked_typical | at least 1 | 1 (tt), met | loop bench, CI run of commit ecd0ca8 |
| locked | at least 1 | 1 (tt), met | loop bench, CI run of commit ecd0ca8 |
| spur | at most -35 dBc | -47.6 (tt), met | loop bench, CI run of commit ecd0ca8 |
| model_agreement | at most 20 % | 5.2 (ss), met | loop bench, CI run of commit ecd0ca8 |
| power | at most 12 mW | 2.301 (tt), met | loop bench, CI run of commit ecd0ca8 |
| power_stretch | at most 8 mW | 2.301 (tt), met | loop bench, CI run of commit ecd0ca8 |
| logic_bench | at most 0 | 0 (tt), met | logic bench, CI run of commit ecd0ca8 |
| logic_reset | at most 0 | 0 (tt), met | logic bench, CI run of commit ecd0ca8 |
| flow_violations | at most 0 | 0 (tt), met | flow bench, CI run of commit ecd0ca8 |
| flow_setup | at least 0 ns | 0.0193 (tt), met | flow bench, CI run of commit ecd0ca8 |
| flow_hold | at least 0 ns | 0.0103 (tt), met | flow bench, CI run of commit ecd0ca8 |

The whole-IP power is the loop bench's figure, which holds the analog top and the logic's output
inverters over the last eight reference cycles of the loop at tt, plus the flow's power report for
the routed logic at 250 MHz (row logic_power), which the goals ip_power_mw and ip_power_stretch_mw
add: 2.84 mW against 12 mW, and the stretch's 8 mW. The datasheet holds
every row at every corner with its margin, the block benches' figures, the bank sizing, the loop,
the closed loop on transistors, the noise budget by source, the wire load, the crossings and the
logic flow, all built from the same record.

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

In the CI run of commit ecd0ca8 the loop bench ran the whole analog top on transistors with
the logic co-simulated at every corner. At tt the logic's search and calibration on the model
fitted in the same run set code 5 and trim 40. From 0.8 ns of phase error, outside
the lock window, the error entered the window at cycle 5, LOCK rose at cycle 40
and held to the end, no FB edge slipped, and over the last 24 cycles the transistors' phase error
stayed 3.5 ps from the model's, started from the same code, trim, phase error and
frequency error. The last eight cycles gave -47.6 dBc of spur and 2.30 mW. The other
corners start 150 ps out, inside the window, and lock at the detector's minimum of 34 cycles.

![Lock transient at tt](doc/lock_transient.png)

`make wires2x` (commit b0dba3e) and `make crossings` (commit 411cfe9) were run outside CI on the
present circuits, and their tables are in the datasheet. Every row holds at twice the wire load
and at every crossing, but the rows that miss at every corner and the loop at ff with every wire
doubled, whose start check reads -0.103 mV against 0.1 mV.

Rows of the specification that are not met yet are listed, each with its reason, in
signoff/pending, which CI prints.

## Using the repository

Two commands set up a fresh clone on a machine that carries the tools listed below:

```
sudo apt-get install make rsync time
python3 -m pip install -r requirements.txt
```

`make check` is the test command, and `.ci/run` installs the same and calls it. It runs the unit
tests, `signoff run signoff/shortringclock.toml` (every bench at every corner, the logic
testbenches, the logic's flow and the planted faults), and prints a table of every run's CPU and
wall time, then the pending list. On a clean clone of commit ecd0ca8 with an empty HOME, on
this machine's eight cores, it took 32 min 5 s and 175.5 CPU-minutes and ended
`SIGNOFF OPEN`. That is over the 150 CPU-minutes within which a 2-core machine would finish well
inside CI's 120 minutes (pending list, ci_cpu).

| Command | What it does |
|---|---|
| `make loop CORNER=tt` | the whole loop on transistors with the logic co-simulated, from the lock voltage found on the same deck with a phase error; prints lock, reference spur, supply current and power |
| `make pfd`, `cp`, `reg`, `vref`, `bands`, `divider` | one block bench at `CORNER=` tt, ss, ss_cold, ff or ff_hot |
| `make bands CORNER=ff SEED=4` | one mismatch sample of the oscillator bench alone |
| `make model CORNER=ss` | the model fitted at the corner, its lock time, bandwidth and peaking, the logic testbench, and the loop bench, whose model_error_pct compares the model with the transistors |
| `make budget CORNER=ss` | the noise budget at one corner, jitter_ps with each source's share |
| `make logic` | the logic testbench and the reset test in Icarus |
| `make model-params CORNER=tt` | the logic testbench's parameter file for a corner, from the model bench |
| `make wires2x` | every row at its tightest corner at the estimated wire load and at twice it, one table (`-j N` or WIRES2X_JOBS, three runs at once by default) |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and passive ranges |
| `make spur-sample CORNER=tt` | the loop bench with the pump bench's worst mismatch sample (seed 13) |
| `make pump-attempts CORNER=tt` | the pump's mismatch attempts on rebuilt copies of the pump cell |
| `make datasheet` | doc/datasheet.md and its plots from the committed record of a CI run |
| `make record CI_LOG=FILE` | after `.ci/run` on a clean clone, that run's figures, logs and small tables into doc/record |

`make datasheet` stops if the record's commit differs from the checkout in any circuit, bench,
model, logic or flow file, or in a figure-bearing key of the configuration. The wire-load and
crossing tables are records of `make wires2x` and `make crossings`, kept in doc/record with their
commits, and the datasheet says which circuits have changed since.

The project needs the sign-off command `signoff`, which is installed on the machine and is the
project's sign-off. Only a last line of SIGNOFF PASS from `signoff run` is signed off, and SIGNOFF
OPEN means that everything that failed is on the pending list. `signoff run --release` runs every
check with the release bars, under which an open item fails, so it cannot pass while the pending
list holds rows, and it has not been run on the present commit. The project also uses ngspice 45
with XSPICE and its Icarus co-simulation library, Icarus Verilog 13, the kit's stock
OpenROAD-flow-scripts in $FLOW_HOME (/opt/orfs/flow by default) with OpenROAD, Yosys and KLayout,
GNU time, and Python 3 with numpy, scipy, matplotlib and pytest (requirements.txt).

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
| flow/ | the logic's stock OpenROAD flow: its one script, configuration, constraints, timing judge and layout plot |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet with its template and generator, the record of a CI run and of the runs outside CI, the design review table, the design failures and the plots |
