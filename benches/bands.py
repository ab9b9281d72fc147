"""Oscillator bench: every band code at both ends of the regulator window and at vsearch."""

import csv
import resource
import sys

import numpy as np

import measure
import spice

CODES = range(17)
VBOTTOM, VSEARCH, VTOP = 0.40, 0.48, 0.56
SUPPLIES = (VBOTTOM, VSEARCH, VTOP)

# ring start-up and regulator recovery after the kick
SETTLE = 1.5e-9
CYCLES = 6

# typical-corner estimate used only to size each run: code 0 at the three supplies,
# and the slowdown a code step gives (about 1 + 0.176 code)
F_CODE0 = {VBOTTOM: 6.3e9, VSEARCH: 8.9e9, VTOP: 11.4e9}
SLOWDOWN = 0.176

# at least 50 steps a cycle at the fast corners
STEPS_PER_CYCLE = 70
STEP_CAP = 3e-12

# 0.1 fF from every node to ground. Without it most runs at ff stop with "timestep too small" on an
# edge of the output buffer, whatever node ngspice names, and 0.05 fF is not enough. It slows code 0
# by 1.35%, code 8 by 0.31% and code 16 by 0.04% (tt schematic runs of these decks with and without
# it, at all three supplies).
# The 1 GOhm shunt moves no frequency by more than 0.001% in the same runs. Keep it, because the
# operating point of codes 6 and 7 at 0.56 V at ss_cold fails with cshunt alone.
SHUNT = "rshunt=1e9 cshunt=1e-16"


def guess(code, vctrl):
    return F_CODE0[vctrl] / (1 + SLOWDOWN * code)


def deck(code, vctrl):
    f_guess = guess(code, vctrl)
    step = min(1 / (STEPS_PER_CYCLE * f_guess), STEP_CAP)
    stop = SETTLE + CYCLES / (0.7 * f_guess)
    rows, cols = spice.bank_levels(code)

    # bank lines through kit inverters, so each source sits at the inverted level
    drivers = []
    for name, bits in (("row", rows), ("col", cols)):
        for index, bit in enumerate(bits):
            drivers.append(f"Vs{name}{index} s{name}{index} 0 {{{1 - bit}*vdd}}")
            drivers.append(f"Xd{name}{index} 0 vdd s{name}{index} {name}{index} INVx1_ASAP7_75t_R")
    drivers = "\n".join(drivers)

    return f"""bands code {code} vctrl {vctrl}
{spice.preamble()}
Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 {vctrl}
Iib vdd ibias {{10u/rscale}}

* control inputs
Vssel ssel 0 {{vdd}}
Xdsel 0 vdd ssel sel INVx1_ASAP7_75t_R
Vsen sen 0 0
Xden 0 vdd sen en INVx1_ASAP7_75t_R
{drivers}

* regulator, ring, bank and output buffer
Xreg vctrl vctrl sel vreg ibias vdd 0 reg
Xring n1 n2 n3 vreg 0 ring
Xbank n1 n2 n3 row4 row3 row2 row1 row0 col3 col2 col1 col0 vdd 0 bank
Xout n1 n2 n3 en clkout clkdiv vdd 0 outbuf

* loads: clock spine, and the prescaler's clock gates (about 0.3 fF)
Cspine clkout 0 20f
Npren pre clkdiv 0 0 nmos_lvt l=20n nfin=3
Nprep pre clkdiv vdd vdd pmos_lvt l=20n nfin=3
Cw_pre pre 0 {{wire_c}}
Cw_n1 n1 0 {{wire_c}}
Cw_n2 n2 0 {{wire_c}}
Cw_n3 n3 0 {{wire_c}}
Cw_vreg vreg 0 {{wire_c}}
Cw_clkdiv clkdiv 0 {{wire_c}}

* the ring sits at its metastable point after the operating point, so one kick starts it
* the nodeset keeps the operating point off a singular gmin step in the output buffer
.nodeset v(n1)={vctrl / 2} v(n2)={vctrl / 2} v(n3)={vctrl / 2} v(vreg)={vctrl}
Ikick 0 n1 pulse(0 200u 10p 5p 5p 20p)

.options method=trap {SHUNT}
.tran {step:.3g} {stop:.4g} 0 {step:.3g}
.control
run
wrdata n1.dat v(n1) v(clkdiv) v(clkout)
.endc
.end
"""


def frequency(folder, vctrl):
    t, (n1, clkdiv, clkout) = spice.wrdata(folder / "n1.dat", 3)
    ring = measure.frequency(t, n1, vctrl / 2, start=SETTLE)

    # the output buffer is only logged here, so a dead output shows as nan
    vdd = spice.corner()["vdd"]
    outputs = []
    for wave in (clkdiv, clkout):
        try:
            outputs.append(measure.frequency(t, wave, vdd / 2, start=SETTLE))
        except ValueError:
            outputs.append(float("nan"))
    return ring, outputs


def simulate(jobs):
    """Run each deck once. Returns ring and buffer frequencies and the run count."""
    decks = {name: deck(code, vctrl) for name, (code, vctrl) in jobs.items()}
    try:
        spice.run_many(decks)
        aborted = None
    except spice.SimulationError as error:
        aborted = error

    # every run is read, so one failure does not hide the others
    results, buffered, failures = {}, {}, []
    for name, (code, vctrl) in jobs.items():
        folder = spice.rundir() / name
        try:
            log = (folder / f"{name}.log").read_text(errors="replace")
            spice.check_log(log, folder)
            results[(code, vctrl)], buffered[(code, vctrl)] = frequency(folder, vctrl)
        except (spice.SimulationError, ValueError, OSError) as error:
            failures.append(f"{name}: {error}")
    if failures or aborted:
        lines = [f"bands: failed runs, of {len(decks)}"] + failures
        if not failures:
            lines.append(str(aborted))
        raise SystemExit("\n".join(lines))
    return results, buffered, len(decks)


def main():
    spice.corner()
    folder = spice.rundir()
    jobs = {f"c{code:02d}_v{int(vctrl * 1000)}": (code, vctrl) for code in CODES for vctrl in SUPPLIES}
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    freq, buffered, runs = simulate(jobs)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (used.ru_utime - start.ru_utime) + (used.ru_stime - start.ru_stime)

    with open(folder / "bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vctrl", "f_ghz"])
        for code in CODES:
            for vctrl in SUPPLIES:
                writer.writerow([code, f"{vctrl:.2f}", f"{freq[(code, vctrl)] / 1e9:.5f}"])

    # supply gain at each code
    print("code  f_0.40  f_0.48  f_0.56 (GHz)  gain ends  lower half  upper half (GHz/V)  "
          "clkdiv and clkout less n1, worst (MHz)")
    gains = []
    for code in CODES:
        low, mid, high = (freq[(code, v)] / 1e9 for v in SUPPLIES)
        ends = (high - low) / (VTOP - VBOTTOM)
        lower = (mid - low) / (VSEARCH - VBOTTOM)
        upper = (high - mid) / (VTOP - VSEARCH)
        gains += [ends, lower, upper]
        errors = [abs(out - freq[(code, v)]) / 1e6 for v in SUPPLIES for out in buffered[(code, v)]]
        print(f"{code:4d}  {low:6.3f}  {mid:6.3f}  {high:6.3f}        {ends:9.2f}  {lower:10.2f}  {upper:10.2f}"
              f"  {max(errors):8.2f}")

    # overlap of each band with the next, as a share of its own span
    overlaps = []
    for code in range(16):
        low, high = freq[(code, VBOTTOM)], freq[(code, VTOP)]
        next_low, next_high = freq[(code + 1, VBOTTOM)], freq[(code + 1, VTOP)]
        shared = min(high, next_high) - max(low, next_low)
        overlaps.append(100 * shared / (high - low))

    steps = [freq[(code, VSEARCH)] - freq[(code + 1, VSEARCH)] for code in range(16)]

    figures = {
        "f_code0_vsearch_ghz": freq[(0, VSEARCH)] / 1e9,
        "f_code16_vsearch_ghz": freq[(16, VSEARCH)] / 1e9,
        "f_code0_top_ghz": freq[(0, VTOP)] / 1e9,
        "f_code16_bottom_ghz": freq[(16, VBOTTOM)] / 1e9,
        "overlap_pct": min(overlaps),
        "kvco_min_ghz_per_v": min(gains),
        "kvco_max_ghz_per_v": max(gains),
        "steps_min_mhz_nominal": min(steps) / 1e6,
        "bank_ratio": freq[(0, VSEARCH)] / freq[(16, VSEARCH)],
        "run_count": runs,
        "cpu_s": cpu,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise SystemExit(f"bands: {name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
