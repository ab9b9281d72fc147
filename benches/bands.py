"""Oscillator bench: every band code at both ends of the regulator window and at vsearch, nominal,
and the step and range runs of seeded mismatch samples."""

import csv
import os
import resource
import sys

import numpy as np

import measure
import mismatch
import spice

CODES = range(17)
VBOTTOM, VSEARCH, VTOP = 0.40, 0.48, 0.56
SUPPLIES = (VBOTTOM, VSEARCH, VTOP)
SEEDS = (1, 2, 3, 4)
NOMINAL = "nominal"

# the project's cells that the bench instantiates once each, so a device line is one device
SAMPLED = ("ring", "bank", "outbuf", "reg")
UNITS = ("bank", "Cu")
ROWS, POSITIONS, STAGES = 4, 4, 3

# ring start-up and regulator recovery after the kick, then the cycles that are measured, with two
# cycles more in each run so a sample up to 25% slower than nominal still shows them
SETTLE = 1.5e-9
SETTLE_CYCLES = 3
CYCLES = 3

# Each run is sized from codes 0 and 16 at its supply, run first at the corner, because the
# corners span 0.66 to 1.45 times the typical frequency (schematic runs of this bench). The sizing runs take a typical-corner
# estimate (code 0 at the three supplies, and about 1 + 0.176 code for the bank) with room for
# the slowest corner, and are not used otherwise.
F_CODE0 = {VBOTTOM: 6.3e9, VSEARCH: 8.9e9, VTOP: 11.4e9}
SLOWDOWN = 0.176
SIZING_CYCLES = 4 / 0.65
SIZING_CODES = (0, 16)

# Keep the largest step at 3 ps. At 5 ps one tt sample run stopped with "timestep too small" in
# the kit inverter that drives sel, and 6 ps read codes 6 to 16 at vsearch 100 to 400 ppm low, an
# error that grows with the units that are on (switch and unit near 1.7 ps). Against 70 steps a
# cycle and twice the cycles, these settings read codes 0 to 4 at vsearch 110 to 190 ppm low and
# codes 5 to 16 within 5 ppm, and moved no step by more than 0.61 MHz (tt schematic runs).
STEPS_PER_CYCLE = 60
STEP_CAP = 3e-12

# 0.1 fF from every node to ground. Without it most runs at ff stop with "timestep too small" on an
# edge of the output buffer, whatever node ngspice names, and 0.05 fF is not enough. It slows code 0
# by 1.35%, code 8 by 0.31% and code 16 by 0.04% (tt schematic runs of these decks with and without
# it, at all three supplies).
# The 1 GOhm shunt moves no frequency by more than 0.001% in the same runs. Keep it, because the
# operating point of codes 6 and 7 at 0.56 V at ss_cold fails with cshunt alone.
SHUNT = "rshunt=1e9 cshunt=1e-16"

# The bottom plate of a unit that is switched off floats on the switch's leakage. The operating
# point leaves it at ground, and the ring's swing pumps it up over tens of nanoseconds: code 0 at
# vsearch ran 1800 ppm fast at 2 ns and 150 ppm fast at 8 ns against its rate at 12 ns, and with
# its plates started at 125 mV it stayed within 100 ppm from 1.5 ns (tt schematic runs). Each off
# plate therefore starts at the bias that one unit reaches after PLATE_TIME of a sine of the ring's
# swing, about the time band search holds a code (36 reference cycles).
PLATE_TIME = 200e-9
PLATE_WINDOW = 10e-9
PLATE_FREQUENCY = 5e9


def guess(code, vctrl):
    return F_CODE0[vctrl] / (1 + SLOWDOWN * code)


def expected(code, ends):
    """Frequency of a code from codes 0 and 16, with the period linear in the code as the bank's
    capacitance is."""
    f0, f16 = ends
    if not (f0 > f16 > 0):
        raise ValueError(f"code 0 at {f0:.4g} Hz and code 16 at {f16:.4g} Hz do not size a band")
    return 1 / (1 / f0 + (1 / f16 - 1 / f0) * code / 16)


def unit_on(code, row, position):
    """The bank's decode: on = row(r+1) or (row(r) and col), columns reversed in odd rows."""
    rows, cols = spice.bank_levels(code)
    column = position if row % 2 == 0 else POSITIONS - 1 - position
    return bool(rows[row + 1] or (rows[row] and cols[column]))


def off_plates(code):
    names = [f"b{row}{position}n{stage}" for row in range(ROWS) for position in range(POSITIONS)
             if not unit_on(code, row, position) for stage in range(1, STAGES + 1)]
    if len(names) != STAGES * (ROWS * POSITIONS - code):
        raise ValueError(f"code {code}: {len(names) // STAGES} units off, {ROWS * POSITIONS - code} expected")
    return names


def settle(frequency=None):
    """Start of the measured cycles: the regulator's recovery, or a few cycles of a slow band."""
    return SETTLE if frequency is None else max(SETTLE, SETTLE_CYCLES / frequency)


def deck(code, vctrl, include, plate, frequency=None):
    """The run of a code at a supply, sized for the expected frequency, or for sizing without one."""
    if frequency is None:
        step = min(1 / (STEPS_PER_CYCLE * guess(code, vctrl)), STEP_CAP)
        stop = SETTLE + SIZING_CYCLES / guess(code, vctrl)
    else:
        step = min(1 / (STEPS_PER_CYCLE * frequency), STEP_CAP)
        stop = settle(frequency) + (CYCLES + 2) / frequency
    rows, cols = spice.bank_levels(code)

    # bank lines through kit inverters, so each source sits at the inverted level
    drivers = []
    for name, bits in (("row", rows), ("col", cols)):
        for index, bit in enumerate(bits):
            drivers.append(f"Vs{name}{index} s{name}{index} 0 {{{1 - bit}*vdd}}")
            drivers.append(f"Xd{name}{index} 0 vdd s{name}{index} {name}{index} INVx1_ASAP7_75t_R")
    drivers = "\n".join(drivers)
    plates = " ".join(f"v(xbank.{name})={plate:.5f}" for name in off_plates(code))
    plates = f".ic {plates}" if plates else ""

    return f"""bands code {code} vctrl {vctrl}
{include}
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
* ibias is seeded too, because the operating point of seed 2 at ff (code 16 at vsearch) failed without it
.nodeset v(n1)={vctrl / 2} v(n2)={vctrl / 2} v(n3)={vctrl / 2} v(vreg)={vctrl} v(ibias)=0.25
{plates}
Ikick 0 n1 pulse(0 200u 10p 5p 5p 20p)

.options method=trap {SHUNT}
.tran {step:.3g} {stop:.4g} 0 {step:.3g}
.control
run
wrdata n1.dat v(n1) v(clkdiv) v(clkout)
.endc
.end
"""


def plate_deck(bank, vctrl, include):
    """One unit of the bank, switched off, its top plate driven by a sine of the ring's swing."""
    lines = {line.split()[0].lower(): line.split("$")[0].split() for line in bank if line.split()}
    params = [line for line in bank if line.lower().startswith(".param")]
    try:
        switch, unit, wire = lines["ns00n1"], lines["cu00n1"], lines["cwb00n1"]
    except KeyError as missing:
        raise ValueError(f"the bank has no {missing} line") from None
    nodes = {"b00n1": "b", "on00": "0", "vss": "0", "n1": "top"}
    switch = ["Nsw"] + [nodes.get(node, node) for node in switch[1:5]] + switch[5:]
    unit = ["Cu", *(nodes.get(node, node) for node in unit[1:3]), unit[3]]
    wire = ["Cw", *(nodes.get(node, node) for node in wire[1:3]), wire[3]]
    stop = PLATE_TIME
    return "\n".join([
        f"bank plate vctrl {vctrl}", include, *params,
        f"Vtop top 0 sin({vctrl / 2} {vctrl / 2} {PLATE_FREQUENCY:.3g})",
        " ".join(switch), " ".join(unit), " ".join(wire),
        ".options method=trap",
        f".tran 4p {stop:.4g} 0 4p",
        f".meas tran plate avg v(b) from={stop - PLATE_WINDOW:.4g} to={stop:.4g}",
        ".end", ""])


def plate_bias(netlist, include):
    """Off-plate bias at each supply, from the nominal unit."""
    bank = spice.subcircuit(netlist, "bank")
    decks = {f"plate_v{int(vctrl * 1000)}": plate_deck(bank, vctrl, include) for vctrl in SUPPLIES}
    logs = spice.run_many(decks)
    bias = {}
    for (name, text), vctrl in zip(logs.items(), SUPPLIES):
        found = spice.measures(text)
        if "plate" not in found or not np.isfinite(found["plate"]):
            raise spice.SimulationError(f"{name}: no plate bias measured")
        bias[vctrl] = found["plate"]
    return bias


def frequency(folder, vctrl, start):
    """Ring frequency and the output buffer's."""
    t, (n1, clkdiv, clkout) = spice.wrdata(folder / "n1.dat", 3)
    ring = measure.frequency(t, n1, vctrl / 2, start=start)

    # the output buffer is only logged here, so a dead output shows as nan
    vdd = spice.corner()["vdd"]
    outputs = []
    for wave in (clkdiv, clkout):
        try:
            outputs.append(measure.frequency(t, wave, vdd / 2, start=start))
        except ValueError:
            outputs.append(float("nan"))
    return ring, outputs


def simulate(jobs):
    """jobs: {name: (sample, code, vctrl, deck, start)}. Returns ring and buffer frequencies by
    (sample, code, vctrl)."""
    try:
        spice.run_many({name: job[3] for name, job in jobs.items()})
        aborted = None
    except spice.SimulationError as error:
        aborted = error

    # every run is read, so one failure does not hide the others
    results, buffered, failures = {}, {}, []
    for name, (sample, code, vctrl, _, start) in jobs.items():
        folder = spice.rundir() / name
        try:
            log = (folder / f"{name}.log").read_text(errors="replace")
            spice.check_log(log, folder)
            key = (sample, code, vctrl)
            results[key], buffered[key] = frequency(folder, vctrl, start)
        except (spice.SimulationError, ValueError, OSError) as error:
            failures.append(f"{name}: {error}")
    if failures or aborted:
        lines = [f"bands: failed runs, of {len(jobs)}"] + failures
        if not failures:
            lines.append(str(aborted))
        raise SystemExit("\n".join(lines))
    return results, buffered


def steps(freqs):
    """Band steps f(c) - f(c + 1) of a list of frequencies by code."""
    values = [float(f) for f in freqs]
    if len(values) < 2 or not all(np.isfinite(values)):
        raise ValueError(f"{len(values)} frequencies, at least 2 finite ones needed")
    return [values[k] - values[k + 1] for k in range(len(values) - 1)]


def step_ratios(step_list):
    """Each interior step over the mean of its two neighbours."""
    values = [float(s) for s in step_list]
    if len(values) < 3 or not all(np.isfinite(values)):
        raise ValueError(f"{len(values)} steps, at least 3 finite ones needed")
    ratios = []
    for k in range(1, len(values) - 1):
        mean = (values[k - 1] + values[k + 1]) / 2
        if mean <= 0:
            raise ValueError(f"steps {k - 1} and {k + 1} do not rise, so step {k} has no ratio")
        ratios.append(values[k] / mean)
    return ratios


def sample_figures(freq, sample):
    """Range ends and step figures of one sample (or the nominal run)."""
    vsearch = [freq[(sample, code, VSEARCH)] for code in CODES]
    step_list = steps(vsearch)
    ratios = step_ratios(step_list)
    return {
        "f_high_ghz": freq[(sample, 0, VTOP)] / 1e9,
        "f_low_ghz": freq[(sample, 16, VBOTTOM)] / 1e9,
        "step_min_mhz": min(step_list) / 1e6,
        "step_ratio_min": min(ratios),
        "step_ratio_max": max(ratios),
    }


def sample_netlist(netlist, seed, corner, folder):
    text, shifts, spreads = mismatch.apply(netlist, seed, corner["sigma_vt"], corner["sigma_cu"], SAMPLED, UNITS)
    path = folder / f"cells_seed{seed}.spice"
    path.write_text(text)
    header = os.environ["SIGNOFF_HEADER"]
    return f".include {header}\n.include {path}\n", shifts, spreads


def check_single_instances(text):
    for cell in SAMPLED:
        count = sum(1 for line in text.split("\n") if line.split()[-1:] == [cell] and line.startswith("X"))
        if count != 1:
            raise SystemExit(f"bands: {cell} is placed {count} times, and the sampled netlist assumes once")


def main():
    corner = spice.corner()
    folder = spice.rundir()
    alone = os.environ.get("BANDS_SEED", "").strip()
    if alone and not alone.isdigit():
        raise SystemExit(f"bands: BANDS_SEED must be a whole number, got {alone!r}")
    seeds = (int(alone),) if alone else SEEDS
    every = [(code, vctrl) for code in CODES for vctrl in SUPPLIES]
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    # the model takes delvtrand, and a shift moves the threshold by its value
    moves = mismatch.threshold_check(folder / "delvtrand", corner["sigma_vt"])

    netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
    plate = plate_bias(netlist, spice.preamble())

    # sizing
    sizing = {f"size_c{code:02d}_v{int(vctrl * 1000)}": ("sizing", code, vctrl, deck(code, vctrl, spice.preamble(), plate[vctrl]), settle())
              for code in SIZING_CODES for vctrl in SUPPLIES}
    sized, _ = simulate(sizing)
    ends = {vctrl: tuple(sized[("sizing", code, vctrl)] for code in SIZING_CODES) for vctrl in SUPPLIES}

    # nominal: every code at the three supplies
    jobs = {}
    if not alone:
        for code, vctrl in every:
            f = expected(code, ends[vctrl])
            jobs[f"c{code:02d}_v{int(vctrl * 1000)}"] = (
                NOMINAL, code, vctrl, deck(code, vctrl, spice.preamble(), plate[vctrl], f), settle(f))

    # samples: every code at vsearch, and the range ends, or everything for a sample run alone
    counts = {}
    for seed in seeds:
        include, shifts, spreads = sample_netlist(netlist, seed, corner, folder)
        counts[seed] = (len(shifts), len(spreads))
        settings = every if alone else [(code, VSEARCH) for code in CODES] + [(0, VTOP), (16, VBOTTOM)]
        for code, vctrl in settings:
            f = expected(code, ends[vctrl])
            jobs[f"s{seed}_c{code:02d}_v{int(vctrl * 1000)}"] = (
                seed, code, vctrl, deck(code, vctrl, include, plate[vctrl], f), settle(f))
    check_single_instances(next(iter(jobs.values()))[3])

    freq, buffered = simulate(jobs)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (used.ru_utime - start.ru_utime) + (used.ru_stime - start.ru_stime)

    with open(folder / "bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "code", "vctrl", "f_ghz"])
        for (sample, code, vctrl), value in sorted(freq.items(), key=lambda item: (str(item[0][0]), item[0][1], item[0][2])):
            writer.writerow([sample, code, f"{vctrl:.2f}", f"{value / 1e9:.5f}"])

    print(f"delvtrand of {corner['sigma_vt'] * 1e3:.1f} mV moves the threshold by "
          + ", ".join(f"{model} {move * 1e3:.3f} mV" for model, move in moves.items()))
    print("off-plate start bias " + ", ".join(f"{plate[v] * 1e3:.1f} mV at {v:.2f} V" for v in SUPPLIES))
    for seed, (devices, units) in counts.items():
        print(f"seed {seed}: {devices} devices of {', '.join(SAMPLED)} shifted, {units} unit capacitors spread")
    print("kit cells (bank line and control drivers) and the bench's prescaler load stay nominal")

    samples = list(seeds) if alone else [NOMINAL, *seeds]
    swept = seeds[0] if alone else NOMINAL
    figures_by_sample = {sample: sample_figures(freq, sample) for sample in samples}

    # steps at vsearch, by sample
    print("\ncode  " + "  ".join(f"{str(sample):>8}" for sample in samples) + "  (GHz at vsearch)")
    for code in CODES:
        print(f"{code:4d}  " + "  ".join(f"{freq[(sample, code, VSEARCH)] / 1e9:8.4f}" for sample in samples))
    print("\nsample    f_high  f_low (GHz)  step_min (MHz)  ratio_min  ratio_max")
    for sample, values in figures_by_sample.items():
        print(f"{str(sample):8}  {values['f_high_ghz']:6.3f}  {values['f_low_ghz']:6.3f}  "
              f"{values['step_min_mhz']:14.1f}  {values['step_ratio_min']:9.3f}  {values['step_ratio_max']:9.3f}")

    print(f"\n{'nominal' if swept == NOMINAL else f'seed {swept}'}")
    print("code  f_0.40  f_0.48  f_0.56 (GHz)  gain ends  lower half  upper half (GHz/V)  "
          "clkdiv and clkout less n1, worst (MHz)")
    gains, overlaps = [], []
    for code in CODES:
        low, mid, high = (freq[(swept, code, v)] / 1e9 for v in SUPPLIES)
        ends = (high - low) / (VTOP - VBOTTOM)
        lower = (mid - low) / (VSEARCH - VBOTTOM)
        upper = (high - mid) / (VTOP - VSEARCH)
        gains += [ends, lower, upper]
        errors = [abs(out - freq[(swept, code, v)]) / 1e6 for v in SUPPLIES for out in buffered[(swept, code, v)]]
        print(f"{code:4d}  {low:6.3f}  {mid:6.3f}  {high:6.3f}        {ends:9.2f}  {lower:10.2f}  {upper:10.2f}"
              f"  {max(errors):8.2f}")

    # overlap of each band with the next, as a share of its own span
    for code in range(16):
        low, high = freq[(swept, code, VBOTTOM)], freq[(swept, code, VTOP)]
        next_low, next_high = freq[(swept, code + 1, VBOTTOM)], freq[(swept, code + 1, VTOP)]
        shared = min(high, next_high) - max(low, next_low)
        overlaps.append(100 * shared / (high - low))

    # worst over nominal and samples
    figures, sources = {}, {}
    for name, key in (("f_low_ghz", max), ("f_high_ghz", min), ("step_min_mhz", min),
                      ("step_ratio_min", min), ("step_ratio_max", max)):
        sources[name], figures[name] = measure.worst_of(
            {sample: values[name] for sample, values in figures_by_sample.items()}, key)
    figures |= {
        "overlap_pct": min(overlaps),
        "f_code0_vsearch_ghz": freq[(swept, 0, VSEARCH)] / 1e9,
        "f_code16_vsearch_ghz": freq[(swept, 16, VSEARCH)] / 1e9,
        "kvco_min_ghz_per_v": min(gains),
        "kvco_max_ghz_per_v": max(gains),
        "bank_ratio": freq[(swept, 0, VSEARCH)] / freq[(swept, 16, VSEARCH)],
    }

    figures |= {
        "run_count": len(sizing) + len(jobs),
        "cpu_s": cpu,
    }

    print()
    for name, sample in sources.items():
        print(f"worst {name} from {'the nominal run' if sample == NOMINAL else f'seed {sample}'}")
    for name, value in figures.items():
        if not np.isfinite(value):
            raise SystemExit(f"bands: {name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
