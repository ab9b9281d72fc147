"""Oscillator bench: every band code at both ends of the regulator window and at vsearch, nominal,
and the step and range runs of seeded mismatch samples."""

import csv
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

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

# Each supply of each sample is one chain of runs. The first run starts the ring with a kick from
# the operating point, and every later run restarts from the state the one before it wrote. Within
# a run the bank code rises one unit at a time, and each code is read from its last whole cycle.
# After the operating point the regulator sits 2 to 2.4 mV above its running level and recovers
# with a time constant near 0.3 ns at 0.48 V and 0.45 ns at 0.40 V: code 4 at 0.40 V ran 600 ppm
# fast at 1.5 ns and 160 ppm fast at 2.1 ns (tt schematic). Later codes are read many nanoseconds
# on, when it has settled.
SETTLE = 2e-9
SETTLE_CYCLES = 3

# A new unit's switch gate rises through the decoder to 98% of the supply about 0.4 ns after its
# line changes at tt, and 0.5 ns at ss_cold. A partly-on switch slows the fast bands most, so the
# wait grows with the frequency. With it, codes 1 to 6 at 0.56 V read within 25 ppm of their rate
# 0.6 ns later at tt, and codes 2 and 3 within 80 ppm at ss_cold (schematic runs).
RECOVERY = 0.3e-9
RECOVERY_AT_10GHZ = 0.65e-9
WINDOW_CYCLES = 1.4

# A restart holds every node at its written value for the operating point, so the ring goes on
# running, but the first cycles still carry the earlier run's coarser step.
RESTART_CYCLES = 0.5

# column lines change first, so no unit that must stay off is switched on while a row rises
LINE_DELAY = 5e-12
ROW_DELAY = 20e-12
LINE_EDGE = 10e-12

# The first run of each chain guesses its band from a typical-corner estimate (code 0 at the three
# supplies, and about 1 + 0.176 code for the bank). Later runs are sized from the codes that the
# chain has read, with the period linear in the code as the bank's capacitance is.
# The corners span 0.66 to 1.45 times the typical frequency (schematic runs of this bench), and a
# mismatch sample lower still: seed 3 at ss_cold ran code 16 at 0.40 V at 0.61 times it. A band read
# in its start-up holds WINDOW_CYCLES of the slowest guess, which must span 1.5 of its periods for
# every output to show a whole cycle, so the slowest guess is 0.5.
F_CODE0 = {VBOTTOM: 6.3e9, VSEARCH: 8.9e9, VTOP: 11.4e9}
SLOWDOWN = 0.176
SLOWEST, FASTEST = 0.5, 1.45

# Keep the largest step at 3 ps. At 5 ps one tt sample run stopped with "timestep too small" in
# the kit inverter that drives sel. Trap reads a band about 2.5e6 / N^2 ppm low at N steps a
# cycle: against runs at a quarter of the step, this bench read code 0 at vsearch 690 ppm low (60
# steps a cycle, as every band above 5.5 GHz), and code 8 390 ppm and code 16 140 ppm low at the
# 3 ps cap (tt schematic). Neighbouring bands share nearly the same error, so the step ratios hardly
# see it.
STEPS_PER_CYCLE = 60
STEP_CAP = 3e-12
START_STEP = 3e-12
# a start-up that stalls on "timestep too small" is run again at a 1 ps largest step, which cured
# the same stall in the oscillator deck at ff (seed 2 at 0.56 V stalled on ibias at 1.07 ns at ff
# with R and C at 1.15)
STALL_STEP = 1e-12

# codes whose steps differ by less than this share a run at the smaller step
SAME_STEP = 1.05

# 0.1 fF from every node to ground. Without it most runs at ff stop with "timestep too small" on an
# edge of the output buffer, whatever node ngspice names, and 0.05 fF is not enough. It slows code 0
# by 1.35%, code 8 by 0.31% and code 16 by 0.04% (tt schematic runs of these decks with and without
# it, at all three supplies).
# The 1 GOhm shunt moves no frequency by more than 0.001% in the same runs. Keep it, because the
# operating point of codes 6 and 7 at 0.56 V at ss_cold fails with cshunt alone.
# A band at 60 steps a cycle scatters by 160 ppm from one cycle to the next at the default reltol,
# and by 30 ppm at reltol=1e-4 for 8% more iterations, so one cycle reads it. At the step cap it
# scatters by 30 ppm at the default, which the start-up and the slower bands keep.
SHUNT = "rshunt=1e9 cshunt=1e-16"
RELTOL = 1e-4

# The bottom plate of a unit that is switched off floats on the switch's leakage. The operating
# point leaves it at ground, and the ring's swing pumps it up over tens of nanoseconds: code 0 at
# vsearch ran 1800 ppm fast at 2 ns and 150 ppm fast at 8 ns against its rate at 12 ns, and with
# its plates started at 125 mV it stayed within 100 ppm from 1.5 ns (tt schematic runs). Each off
# plate therefore starts at the bias that one unit reaches after PLATE_TIME of a sine of the ring's
# swing, about the time band search holds a code (36 reference cycles). A chain only switches
# units on, so every plate that is off in a run has been off since its chain started.
PLATE_TIME = 200e-9
PLATE_WINDOW = 10e-9
PLATE_FREQUENCY = 5e9

# a dead clkdiv or clkout, or one at half rate, fails the bench (design review R30)
OUTPUT_TOLERANCE = 0.01

PROBES = ("v(n1)", "v(n2)", "v(n3)", "v(clkdiv)", "v(clkout)")


def guess(code, vctrl):
    return F_CODE0[vctrl] / (1 + SLOWDOWN * code)


def predicted_period(code, known):
    """Period of a code from the periods read so far ({code: period}): the straight line through the
    last two, or the typical bank slope from one."""
    codes = sorted(known)
    if not codes:
        raise ValueError("no code read yet, so there is nothing to size a run from")
    last = codes[-1]
    if len(codes) == 1:
        period = known[last]
        if not (np.isfinite(period) and period > 0):
            raise ValueError(f"code {last} has a period of {period:.4g} s")
        return period * (1 + SLOWDOWN * code) / (1 + SLOWDOWN * last)
    before = codes[-2]
    if not (np.isfinite(known[last]) and known[last] > known[before] > 0):
        raise ValueError(f"code {before} at {known[before]:.4g} s and code {last} at {known[last]:.4g} s "
                         "do not size a band")
    slope = (known[last] - known[before]) / (last - before)
    return known[last] + slope * (code - last)


def run_step(period):
    return min(period / STEPS_PER_CYCLE, STEP_CAP)


def recovery(period):
    """Wait after a code's lines change until its last cycle may start."""
    return max(RECOVERY, RECOVERY_AT_10GHZ / (10e9 * period))


def settle(frequency=None):
    """Length of a chain's start-up: the regulator's recovery, or a few cycles of a slow band."""
    return SETTLE if frequency is None else max(SETTLE, SETTLE_CYCLES / frequency)


def next_run(remaining, known):
    """The codes of the next run and its step: the codes that follow whose steps are within
    SAME_STEP of the first, and no more than two while the chain has read only one code."""
    periods = [predicted_period(code, known) for code in remaining]
    steps = [run_step(period) for period in periods]
    count = 1
    while (count < len(remaining) and steps[count] <= steps[0] * SAME_STEP
           and (len(known) > 1 or count < 2)):
        count += 1
    return list(remaining[:count]), periods[:count], steps[0]


def windows(codes, periods, previous):
    """(begin, settled, end) of each code in a run that starts at the code `previous`: the lines
    change at begin, and the code's last cycle must start after settled."""
    spans, begin = [], 0.0
    for code, period in zip(codes, periods):
        wait = RESTART_CYCLES * period if code == previous else recovery(period)
        settled = begin + wait
        end = settled + WINDOW_CYCLES * period
        spans.append((begin, settled, end))
        begin, previous = end, code
    return spans


def static_drivers(code):
    """Bank lines held at a code, through kit inverters, so each source sits at the inverted level."""
    rows, cols = spice.bank_levels(code)
    lines = []
    for name, bits in (("row", rows), ("col", cols)):
        for index, bit in enumerate(bits):
            lines.append(f"Vs{name}{index} s{name}{index} 0 {{{1 - bit}*vdd}}")
            lines.append(f"Xd{name}{index} 0 vdd s{name}{index} {name}{index} INVx1_ASAP7_75t_R")
    return lines


def stepped_drivers(previous, codes, begins, vdd):
    """Bank lines through kit inverters, stepping from the code `previous` to each of `codes` at its
    begin time. Codes must rise, and the rows follow the columns by ROW_DELAY."""
    if codes[0] < previous or any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise ValueError(f"codes {[previous, *codes]} do not rise")
    lines = []
    for name, count, delay in (("row", 5, ROW_DELAY), ("col", 4, 0.0)):
        for index in range(count):
            def level(code):
                rows, cols = spice.bank_levels(code)
                return (1 - (rows if name == "row" else cols)[index]) * vdd
            points = [(0.0, level(previous))]
            for code, begin in zip(codes, begins):
                if level(code) != points[-1][1]:
                    at = begin + LINE_DELAY + delay
                    points += [(at, points[-1][1]), (at + LINE_EDGE, level(code))]
            pwl = " ".join(f"{at:.6g} {value:.6g}" for at, value in points)
            lines.append(f"Vs{name}{index} s{name}{index} 0 pwl({pwl})")
            lines.append(f"Xd{name}{index} 0 vdd s{name}{index} {name}{index} INVx1_ASAP7_75t_R")
    return lines


def circuit(vctrl, include, drivers):
    """The bench around the ring: regulator, bank with its line drivers, output buffer and loads."""
    drivers = "\n".join(drivers)
    return f"""{include}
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
"""


def analysis(step, stop):
    reltol = f" reltol={RELTOL:g}" if step < STEP_CAP else ""
    return f""".options method=trap{reltol} {SHUNT}
.tran {step:.4g} {stop:.6g} 0 {step:.4g}
.control
run
wrdata probes.dat {' '.join(PROBES)}
set filetype=binary
write state.raw
.endc
.end
"""


def deck(code, vctrl, include, plate, frequency=None, hold=0.0, operating=None, step=START_STEP):
    """Start-up of a chain at a code and supply: the operating point, one kick, the settle, and
    `hold` more where the run reads its code. A nominal operating point of the same code and supply,
    where given, seeds every node."""
    plates = " ".join(f"v(xbank.{name})={plate:.5f}" for name in spice.off_plates(code))
    plates = f".ic {plates}" if plates else ""
    stop = settle(frequency or guess(code, vctrl)) + hold
    if operating:
        seeds = "* every node seeded from the nominal operating point, which takes 10 iterations in place of 500\n"
        seeds += "\n".join(f".nodeset {node}={value:.9g}" for node, value in operating.items())
    else:
        seeds = f"""* the nodeset keeps the operating point off a singular gmin step in the output buffer
* ibias is seeded too, because the operating point of seed 2 at ff (code 16 at vsearch) failed without it
.nodeset v(n1)={vctrl / 2} v(n2)={vctrl / 2} v(n3)={vctrl / 2} v(vreg)={vctrl} v(ibias)=0.25"""
    return f"""bands start code {code} vctrl {vctrl}
{circuit(vctrl, include, static_drivers(code))}
* the ring sits at its metastable point after the operating point, so one kick starts it
{seeds}
{plates}
Ikick 0 n1 pulse(0 200u 10p 5p 5p 20p)

{analysis(step, stop)}"""


def restart_deck(previous, codes, periods, step, vctrl, include, state, vdd):
    """A run from a written state through `codes`, each for its window."""
    spans = windows(codes, periods, previous)
    held = "\n".join(f".ic {node}={value:.9g}" for node, value in state.items())
    return f"""bands codes {codes[0]} to {codes[-1]} vctrl {vctrl}
{circuit(vctrl, include, stepped_drivers(previous, codes, [span[0] for span in spans], vdd))}
* every node starts where the run before ended
{held}

{analysis(step, spans[-1][2])}""", spans


def written(path, point=-1):
    """Every node's voltage at a time point of a raw file (the last one, or 0 for the operating
    point), without the devices' own nodes."""
    vectors = spice.raw(path)
    state = {name: float(values[point]) for name, values in vectors.items()
             if name.startswith("v(") and "#" not in name}
    if "v(n1)" not in state or "v(vreg)" not in state:
        raise spice.SimulationError(f"{path}: no ring or regulator node in the written state")
    return state


def code_period(t, waves, level, begin, settled, end):
    """The last whole period between begin and end over the rising and falling crossings of waves,
    which must start after settled, and the period of the same crossing before it if that starts
    after begin (else None)."""
    best = None
    for wave in waves:
        for edge in ("rise", "fall"):
            times = measure.crossings(t, wave, level, edge)
            times = times[(times >= begin) & (times <= end)]
            if len(times) >= 2 and times[-2] >= settled and (best is None or times[-1] > best[-1]):
                best = times
    if best is None:
        raise ValueError(f"no whole cycle from {settled:.4g} s to {end:.4g} s")
    previous = best[-2] - best[-3] if len(best) >= 3 else None
    return best[-1] - best[-2], previous


def output_periods(t, outputs, level, begin, end, ring_period):
    """Period of each buffer output in a code's window. Fails unless each runs at the ring's rate."""
    periods = {}
    for name, wave in outputs.items():
        try:
            period = code_period(t, (wave,), level, begin, begin, end)[0]
        except ValueError:
            raise ValueError(f"{name} has no whole cycle from {begin:.4g} s to {end:.4g} s") from None
        if abs(period / ring_period - 1) > OUTPUT_TOLERANCE:
            raise ValueError(f"{name} runs at {1 / period / 1e9:.4f} GHz against "
                             f"{1 / ring_period / 1e9:.4f} GHz on n1")
        periods[name] = period
    return periods


def start_period(t, wave, level):
    """Period of the last cycle of a start-up run."""
    rises = measure.crossings(t, wave, level, "rise")
    if len(rises) < 3:
        raise ValueError(f"the ring rose {len(rises)} times in its start-up, at least 3 needed")
    return rises[-1] - rises[-2]


def read_codes(folder, codes, spans, vctrl, vdd):
    """{code: (ring, clkdiv, clkout frequencies, drift)} of a run, where drift is the change over the
    code's last two cycles in ppm, or nan where the cycle before starts within RECOVERY of the lines'
    change."""
    t, (n1, n2, n3, clkdiv, clkout) = spice.wrdata(folder / "probes.dat", len(PROBES))
    results = {}
    for code, (begin, settled, end) in zip(codes, spans):
        floor = min(begin + RECOVERY, settled)
        period, before = code_period(t, (n1, n2, n3), vctrl / 2, floor, settled, end)
        outputs = output_periods(t, {"clkdiv": clkdiv, "clkout": clkout}, vdd / 2, begin, end, period)
        drift = (before / period - 1) * 1e6 if before else float("nan")
        results[code] = (1 / period, *(1 / value for value in outputs.values()), drift)
    return results


def run_chain(name, vctrl, codes, include, plate, vdd, operating=None):
    """Read every code of a chain: {code: (ring, clkdiv, clkout frequencies, drift)}, the number of
    runs, and the start-up's operating point."""
    folder = spice.rundir()
    first = codes[0]
    guessed = 1 / guess(first, vctrl)

    # a band that runs at the step cap at every corner is read in its start-up run
    direct = run_step(guessed / FASTEST) == STEP_CAP
    hold = WINDOW_CYCLES * guessed / SLOWEST if direct else 0.0
    start = f"{name}_start"
    try:
        spice.run(start, deck(first, vctrl, include, plate, hold=hold, operating=operating))
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        print(f"{start}: time-step stall, run again at a {STALL_STEP * 1e12:.0f} ps step")
        spice.run(start, deck(first, vctrl, include, plate, hold=hold, operating=operating, step=STALL_STEP))
    state, operating = written(folder / start / "state.raw"), written(folder / start / "state.raw", 0)
    (folder / start / "state.raw").unlink()
    if direct:
        begin = settle(1 / guessed)
        results = read_codes(folder / start, [first], [(begin, begin, begin + hold)], vctrl, vdd)
        known, remaining = {first: 1 / results[first][0]}, list(codes[1:])
    else:
        t, (n1, *_) = spice.wrdata(folder / start / "probes.dat", len(PROBES))
        known, results, remaining = {first: start_period(t, n1, vctrl / 2)}, {}, list(codes)

    previous, runs = first, 1
    while remaining:
        group, periods, step = next_run(remaining, known)
        run = f"{name}_{runs}"
        text, spans = restart_deck(previous, group, periods, step, vctrl, include, state, vdd)
        spice.run(run, text)
        runs += 1
        state = written(folder / run / "state.raw")
        (folder / run / "state.raw").unlink()
        found = read_codes(folder / run, group, spans, vctrl, vdd)
        results |= found
        known |= {code: 1 / values[0] for code, values in found.items()}
        previous, remaining = group[-1], remaining[len(group):]
    return results, runs, operating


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


def chains(seeds, alone):
    """(sample, supply, codes) of every chain: the three sweeps of the nominal run, and each sample's
    sweep at vsearch with its range ends, or its three sweeps when it runs alone."""
    sweeps = [(NOMINAL, vctrl, list(CODES)) for vctrl in SUPPLIES] if not alone else []
    for seed in seeds:
        if alone:
            sweeps += [(seed, vctrl, list(CODES)) for vctrl in SUPPLIES]
        else:
            sweeps += [(seed, VSEARCH, list(CODES)), (seed, VTOP, [0]), (seed, VBOTTOM, [16])]
    return sweeps


def main():
    wall = time.monotonic()
    corner = spice.corner()
    folder = spice.rundir()
    alone = os.environ.get("BANDS_SEED", "").strip()
    if alone and not alone.isdigit():
        raise SystemExit(f"bands: BANDS_SEED must be a whole number, got {alone!r}")
    seeds = (int(alone),) if alone else SEEDS

    # the model takes delvtrand, and a shift moves the threshold by its value
    moves = mismatch.threshold_check(folder / "delvtrand", corner["sigma_vt"])

    netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
    plate = plate_bias(netlist, spice.preamble())

    includes, counts = {NOMINAL: spice.preamble()}, {}
    for seed in seeds:
        includes[seed], shifts, spreads = sample_netlist(netlist, seed, corner, folder)
        counts[seed] = (len(shifts), len(spreads))
    check_single_instances(circuit(VSEARCH, "", static_drivers(0)))

    # every chain is read, so one failure does not hide the others; a sample's start-up is seeded from
    # the nominal operating point of the same code and supply, so the nominal chains run first
    jobs = chains(seeds, alone)
    names = [f"{'n' if sample == NOMINAL else f's{sample}'}_v{int(vctrl * 1000)}" for sample, vctrl, _ in jobs]
    workers = int(os.environ.get("BENCH_JOBS", "1"))
    freq, buffered, drifts, failures, operating, run_count = {}, {}, {}, [], {}, 4
    parts = {"plate and threshold runs": spice.cpu_seconds()}
    phases = {"nominal chains": lambda sample, codes: sample == NOMINAL,
              "sample sweeps": lambda sample, codes: sample != NOMINAL and len(codes) > 1,
              "sample range ends": lambda sample, codes: sample != NOMINAL and len(codes) == 1}
    for part, phase in phases.items():
        batch = [(job, name) for job, name in zip(jobs, names) if phase(job[0], job[2])]
        with ThreadPoolExecutor(max_workers=workers) as pool:
            futures = [pool.submit(run_chain, name, vctrl, codes, includes[sample], plate[vctrl], corner["vdd"],
                                   operating.get((vctrl, codes[0]))) for (sample, vctrl, codes), name in batch]
        for ((sample, vctrl, codes), name), future in zip(batch, futures):
            try:
                results, runs, point = future.result()
            except (spice.SimulationError, ValueError, OSError) as error:
                failures.append(f"{name}: {error}")
                continue
            if sample == NOMINAL:
                operating[(vctrl, codes[0])] = point
            run_count += runs
            for code, (ring, clkdiv, clkout, drift) in results.items():
                freq[(sample, code, vctrl)] = ring
                buffered[(sample, code, vctrl)] = (clkdiv, clkout)
                drifts[(sample, code, vctrl)] = drift
        parts[part] = spice.cpu_seconds() - sum(parts.values())
    if failures:
        raise SystemExit("\n".join([f"bands: failed chains, of {len(jobs)}"] + failures))

    with open(folder / "bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "code", "vctrl", "f_ghz", "drift_ppm"])
        for (sample, code, vctrl), value in sorted(freq.items(), key=lambda item: (str(item[0][0]), item[0][1], item[0][2])):
            drift = drifts[(sample, code, vctrl)]
            writer.writerow([sample, code, f"{vctrl:.2f}", f"{value / 1e9:.5f}", f"{drift:.0f}" if np.isfinite(drift) else ""])

    print(f"delvtrand of {corner['sigma_vt'] * 1e3:.1f} mV moves the threshold by "
          + ", ".join(f"{model} {move * 1e3:.3f} mV" for model, move in moves.items()))
    print("off-plate start bias " + ", ".join(f"{plate[v] * 1e3:.1f} mV at {v:.2f} V" for v in SUPPLIES))
    for seed, (devices, units) in counts.items():
        print(f"seed {seed}: {devices} devices of {', '.join(SAMPLED)} shifted, {units} unit capacitors spread")
    print("kit cells (bank line and control drivers) and the bench's prescaler load stay nominal")
    print("CPU by part: " + ", ".join(f"{part} {seconds:.1f} s" for part, seconds in parts.items()))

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
    measured = [abs(drift) for drift in drifts.values() if np.isfinite(drift)]
    figures |= {
        "drift_ppm": max(measured) if measured else 0.0,
        "run_count": run_count,
        "cpu_s": spice.cpu_seconds(),
        "wall_s": time.monotonic() - wall,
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
