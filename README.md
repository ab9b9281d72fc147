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

RESULTS_TABLE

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
