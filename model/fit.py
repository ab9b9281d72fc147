#!/usr/bin/env python3
"""Parameters of the real-number model, fitted to block simulations at the corner that signoff sets."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT / "benches"))

import measure  # noqa: E402
import run  # noqa: E402
import spice  # noqa: E402

F_REF = 250e6
RATIOS = (16, 20, 24)
CODES = range(17)
TAPS = ("vbottom", "vlo", "vsearch", "vhi", "vtop")

# ring grid: vctrl levels through the regulator, and the codes whose periods are fitted
LEVELS = (0.40, 0.44, 0.48, 0.52, 0.56)
FIT_CODES = (0, 5, 16)
SPARE_CHECK = (12, 0.44)

# ring runs: each is sized from an estimate of its frequency, with a step of the period over
# STEPS_PER_CYCLE and a length for MEASURED_CYCLES after the kick's cycle, and a run that reads too
# few cycles or too few steps a cycle is repeated from what it read. The first estimate is a
# typical-corner guess (code 0 at 0.40 and 0.56 V, slowdown a code). 60 steps a cycle read code 0
# at 0.56 V 0.08% below 300 (tt).
GUESS_CODE0 = (6.3e9, 11.4e9)
GUESS_SLOWDOWN = 0.176
GUESS_MARGIN = 0.75
CODE_MARGIN = 0.85
ESTIMATE_MARGIN = 0.9
TABLE_MARGIN = 0.95
SHORT_MARGIN = 0.6
STEPS_PER_CYCLE = 60
MIN_STEPS_PER_CYCLE = 54
STEP_CAP = 3e-12
MEASURED_CYCLES = 1
ATTEMPTS = 3

# The kick leaves n2 and n3 at their trip point, so the first cycle between falling edges of n1 is
# left out. The next, moved to the settled supply, read codes 5 and 16 within 0.01% of ten cycles
# from 0.5 ns at the same step (tt, schematic, every level).
KICK_START = 10e-12
KICK = f"pulse(0 3m {KICK_START:g} 5p 5p 20p)"

# The bottom plate of an off unit floats on its switch's leakage. The operating point leaves it at
# ground and the ring's swing pumps it up over tens of nanoseconds, so a run from the operating
# point read code 0 at 0.48 V 0.47% fast against the same run at 28 ns (tt, schematic). Each off
# plate starts at the bias that one unit reaches after PLATE_TIME of a sine of the ring's swing at
# the middle level, scaled with vctrl. Units at 0.40 and 0.56 V reached within 8 mV of the scaled
# bias, and 100 mV on every plate moved code 0 by 0.02% (tt).
PLATE_TIME = 200e-9
PLATE_WINDOW = 10e-9
PLATE_FREQUENCY = 5e9
PLATE_STEP = 4e-12

# 0.1 fF on every node against the time-step stalls of the oscillator bench, which measured
# it to slow code 0 by 1.35% and code 16 by 0.04% (tt, schematic). The loop bench carries it too.
SHUNT = "rshunt=1e9 cshunt=1e-16"

# pump
TRIM_BITS = 6
TRIM_REFERENCE = 32
COMPLIANCE = 0.9
PUMP_FLOOR = 0.1

# phase detector: the second reference edge, at 5 ns, once power-up has cleared. The fit's own run
# takes 2 ps, which moved the overlap and the window delays by under 0.02 ps against 1 ps (tt).
PFD_STEP = 1e-12
PFD_FIT_STEP = 2e-12
PFD_STOP = 6e-9
PFD_FROM = 4.5e-9

# The phase detector and pump together balance at a phase error of their own, because REF comes
# through a kit inverter and FB through the counter's small output inverter, and the pump's
# switches inject charge. The offset run drives them so, with the top's wires and the filter, at
# FB less REF of each of OFFSET_ERRORS for OFFSET_CYCLES each, and reads the pump's net charge on
# the last cycle of each.
OFFSET_PERIOD = 2e-9
OFFSET_ERRORS = (-20e-12, 0.0, 20e-12)
OFFSET_CYCLES = 2
OFFSET_START = 1e-9
OFFSET_EDGE = 20e-12
OFFSET_HIGH = 0.5e-9

# divider delay run, N = 20 from a 5 GHz clock through kit inverters. The charge tolerance makes
# the step follow every edge, so the largest step only sets it between edges.
DIVIDER_GHZ = 5.0
DIVIDER_STEP = 5e-12
DIVIDER_EDGE = 10e-12
CHGTOL = 1e-17

# regulator pole, read at about twice the loop bandwidth
POLE_PROBE = 20e6

# preset buffer
CHARGE_GAP = 0.05
BUFFER_PROBE = 0.005


class FitError(RuntimeError):
    pass


# arithmetic

def period_fit(codes, periods):
    """Polynomial in code through the measured periods: a line from two codes, a parabola from three."""
    codes = np.asarray(codes, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if codes.ndim != 1 or codes.shape != periods.shape or len(codes) < 2:
        raise FitError(f"{len(codes)} codes and {len(periods)} periods, two or more of each needed")
    if len(set(codes)) != len(codes):
        raise FitError("a code is measured twice")
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise FitError("a measured period is not a positive number")
    degree = min(len(codes) - 1, 2)
    return np.polyfit(codes, periods, degree)


def ring_table(grid, levels=LEVELS, fit_codes=FIT_CODES, codes=CODES):
    """Frequency of every code at every level from the measured grid {(code, level): frequency}."""
    table = {code: [] for code in codes}
    for level in levels:
        measured = []
        for code in fit_codes:
            if (code, level) not in grid:
                raise FitError(f"no ring frequency for code {code} at {level} V")
            frequency = _positive(grid[code, level], f"ring frequency of code {code} at {level} V")
            measured.append(1 / frequency)
        coefficients = period_fit(fit_codes, measured)
        for code in codes:
            period = np.polyval(coefficients, code)
            if period <= 0:
                raise FitError(f"the period fit at {level} V is not positive at code {code}")
            table[code].append(1 / period)
    for code, row in table.items():
        if np.any(np.diff(row) <= 0):
            raise FitError(f"code {code} does not speed up with supply: {row}")
    for low, high in zip(codes, list(codes)[1:]):
        if np.any(np.asarray(table[high]) >= np.asarray(table[low])):
            raise FitError(f"code {high} is not slower than code {low}")
    return table


def table_frequency(table, levels, code, volts):
    """The model's frequency: linear between levels, held at the ends."""
    return float(np.interp(volts, levels, table[code]))


def table_gain(table, levels, code, volts):
    """Slope of the table's segment that holds volts, in Hz/V."""
    index = int(np.clip(np.searchsorted(levels, volts) - 1, 0, len(levels) - 2))
    row = table[code]
    return (row[index + 1] - row[index]) / (levels[index + 1] - levels[index])


def table_volts(table, levels, code, frequency):
    """The level between the table's ends at which code runs at frequency, or None."""
    row = table[code]
    if not row[0] <= frequency <= row[-1]:
        return None
    return float(np.interp(frequency, row, levels))


def lock_point(table, levels, target, search):
    """The code nearest the target at the search level, and the level at which it locks."""
    nearest = min(table, key=lambda code: (abs(table_frequency(table, levels, code, search) - target), code))
    return nearest, table_volts(table, levels, nearest, target)


def fit_errors(table, levels, checks):
    """Relative error of the table against each check {(code, volts): frequency}."""
    errors = {}
    for (code, volts), frequency in checks.items():
        measured = _positive(frequency, f"check frequency of code {code} at {volts} V")
        errors[code, volts] = table_frequency(table, levels, code, volts) / measured - 1
    return errors


def worst(errors):
    """The key and value of the largest error in size."""
    if not errors:
        raise FitError("no errors to judge")
    key = max(errors, key=lambda k: abs(errors[k]))
    return key, errors[key]


def compliance(volts, current, reference, share=COMPLIANCE, ends=(True, True)):
    """The span of volts, around reference, over which current stays above share of its value there.

    ends says at which ends of the sweep the current must have fallen.
    """
    volts = np.asarray(volts, dtype=float)
    current = np.asarray(current, dtype=float)
    if volts.shape != current.shape or len(volts) < 3 or np.any(np.diff(volts) <= 0):
        raise FitError("a compliance sweep needs three or more increasing points")
    if not volts[0] <= reference <= volts[-1]:
        raise FitError(f"reference {reference} V lies outside the sweep")
    level = share * np.interp(reference, volts, current)
    if level <= 0:
        raise FitError("the current at the reference is not positive")
    inside = current >= level
    centre = int(np.argmin(np.abs(volts - reference)))
    low = high = centre
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < len(volts) - 1 and inside[high + 1]:
        high += 1
    if (ends[0] and low == 0) or (ends[1] and high == len(volts) - 1):
        raise FitError("the current holds to an end of the sweep, so the compliance is not measured there")
    return float(volts[low]), float(volts[high])


def clk4_count(frequency, cycles=64):
    """clk4 edges (ring / 4) counted over the reference cycles of one calibration window."""
    return math.floor(_positive(frequency, "ring frequency") / 4 * cycles / F_REF)


def trim_rule(k, count_hi, count_lo):
    """Pump trim of the gain calibration: K(N) over the count difference, rounded."""
    difference = count_hi - count_lo
    if difference <= 0:
        raise FitError(f"count difference {difference} is not positive")
    return int(round(k / difference))


# netlist values

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


def netlist_value(text, parameters):
    """A value as the netlists write it: a number with a suffix, or a product in braces."""
    body = text.strip()
    if body.startswith("{") and body.endswith("}"):
        body = body[1:-1]
    result = 1.0
    for factor in body.split("*"):
        factor = factor.strip()
        match = VALUE.fullmatch(factor)
        if match:
            result *= float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)
        elif factor.lower() in parameters:
            result *= parameters[factor.lower()]
        else:
            raise FitError(f"cannot read {factor!r} in the value {text!r}")
    return result


def filter_values(netlist, rscale, cscale):
    """R1, C1 and C2 of the loop filter, scaled as at the corner."""
    parameters = {"rscale": rscale, "cscale": cscale}
    values = {}
    try:
        lines = spice.subcircuit(netlist, "lf")
    except ValueError as missing:
        raise FitError(str(missing)) from None
    for line in lines:
        words = line.split()
        if words and words[0].lower() in ("r1", "c1", "c2"):
            if len(words) != 4:
                raise FitError(f"unexpected filter element: {line}")
            values[words[0].lower()] = netlist_value(words[3], parameters)
    missing = {"r1", "c1", "c2"} - set(values)
    if missing:
        raise FitError(f"the filter lacks {', '.join(sorted(missing))}")
    for name, value in values.items():
        _positive(value, name)
    return values


# measurements

def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise FitError(f"{name} must be positive and finite, got {value}")
    return value


def required(found, names, where):
    """The named figures of a run, each a finite number."""
    values = {}
    for name in names:
        if name not in found:
            raise FitError(f"{where}: {name} was not measured")
        value = found[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"{where}: {name} is not a finite number: {value!r}")
        values[name] = float(value)
    return values


def drivers(pins):
    """Logic levels {pin: 0 or 1} through kit inverters, each fed the opposite level."""
    lines = []
    for pin, level in pins.items():
        lines.append(f"vs_{pin} s_{pin} 0 {{{1 - level}*vdd}}")
        lines.append(f"xd_{pin} 0 vdd s_{pin} {pin} INVx1_ASAP7_75t_R")
    return "\n".join(lines)


def bank_pins(code):
    rows, columns = spice.bank_levels(code)
    pins = {f"row{i}": bit for i, bit in enumerate(rows)}
    pins.update({f"col{i}": bit for i, bit in enumerate(columns)})
    return pins


def ring_guess(code, vctrl):
    low, high = GUESS_CODE0
    code0 = low + (high - low) * (vctrl - LEVELS[0]) / (LEVELS[-1] - LEVELS[0])
    return code0 / (1 + GUESS_SLOWDOWN * code)


def off_plates(code):
    try:
        return spice.off_plates(code)
    except ValueError as error:
        raise FitError(str(error)) from None


def plate_deck(bank, vctrl):
    """One unit of the bank, switched off, its top plate driven by a sine of the ring's swing."""
    lines = {line.split()[0].lower(): line.split("$")[0].split() for line in bank if line.split()}
    parameters = [line for line in bank if line.lower().startswith(".param")]
    try:
        switch, unit, wire = lines["ns00n1"], lines["cu00n1"], lines["cwb00n1"]
    except KeyError as missing:
        raise FitError(f"the bank has no {missing} line") from None
    nodes = {"b00n1": "b", "on00": "0", "vss": "0", "n1": "top"}
    switch = ["nsw"] + [nodes.get(node, node) for node in switch[1:5]] + switch[5:]
    unit = ["cu", *(nodes.get(node, node) for node in unit[1:3]), unit[3]]
    wire = ["cw", *(nodes.get(node, node) for node in wire[1:3]), wire[3]]
    return "\n".join([
        f"bank plate vctrl {vctrl}", spice.preamble(), *parameters,
        f"vtop top 0 sin({vctrl / 2} {vctrl / 2} {PLATE_FREQUENCY:.3g})",
        " ".join(switch), " ".join(unit), " ".join(wire),
        ".options method=trap",
        f".tran {PLATE_STEP:g} {PLATE_TIME:g} 0 {PLATE_STEP:g}",
        f".meas tran plate avg v(b) from={PLATE_TIME - PLATE_WINDOW:g} to={PLATE_TIME:g}",
        ".end", ""])


_plates = {}

# operating points of the fit's ring runs by code, which later runs in the process may start from
seeds = {}


def plate_bias():
    """The off plates' start bias as a function of vctrl, run once a process for each corner and netlist."""
    level = LEVELS[len(LEVELS) // 2]
    spice.preamble()
    key = (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], level)
    if key not in _plates:
        try:
            bank = spice.subcircuit(pathlib.Path(key[1]).read_text(), "bank")
        except ValueError as missing:
            raise FitError(str(missing)) from None
        found = required(spice.measures(spice.run("plate", plate_deck(bank, level))), ("plate",), "plate")
        if not 0 < found["plate"] < level:
            raise FitError(f"the off plate settled at {found['plate'] * 1e3:.1f} mV, outside 0 to {level} V")
        _plates[key] = found["plate"]
    bias = _plates[key]
    return lambda vctrl: bias * vctrl / level


def scaled(reading, point, code, vctrl):
    """The frequency of code at vctrl from a reading at point, scaled as the guess scales."""
    return reading["f"] * ring_guess(code, vctrl) / ring_guess(*point)


def ring_size(estimate, margin):
    """Largest step and stop time of a run whose ring runs near estimate, and no slower than margin times it."""
    step = min(1 / (STEPS_PER_CYCLE * estimate), STEP_CAP)
    return step, KICK_START + (MEASURED_CYCLES + 1.5) / (margin * estimate)


def ring_deck(code, vctrl, step, stop, plate, solution=None):
    plates = " ".join(f"v(xbank.{name})={plate:.5f}" for name in off_plates(code))
    start = {"n1": vctrl / 2, "n2": vctrl / 2, "n3": vctrl / 2, "vreg": vctrl}
    if solution:
        start = {**{node: value for node, value in solution.items() if not node.startswith("xbank.b")}, **start}
    entries = [f"v({node})={value:.6g}" for node, value in start.items()]
    nodeset = "\n".join(".nodeset " + " ".join(entries[k:k + 8]) for k in range(0, len(entries), 8))
    return f"""ring fit code {code} vctrl {vctrl}
{spice.preamble()}
vdd vdd 0 {{vdd}}
vctrl vctrl 0 {vctrl}
iib vdd ibias {{10u/rscale}}
{drivers({"sel": 0, "en": 1, **bank_pins(code)})}

* regulator, ring, bank and output buffer as in the loop
xreg vctrl vctrl sel vreg ibias vdd 0 reg
vsense vreg ring_supply 0
xring n1 n2 n3 ring_supply 0 ring
xbank n1 n2 n3 row4 row3 row2 row1 row0 col3 col2 col1 col0 vdd 0 bank
xout n1 n2 n3 en clkout clkdiv vdd 0 outbuf
cspine clkout 0 20f
npren pre clkdiv 0 0 nmos_lvt l=20n nfin=3
nprep pre clkdiv vdd vdd pmos_lvt l=20n nfin=3
cw_pre pre 0 {{wire_c}}
cw_n1 n1 0 {{wire_c}}
cw_n2 n2 0 {{wire_c}}
cw_n3 n3 0 {{wire_c}}
cw_vreg vreg 0 {{wire_c}}
cw_clkdiv clkdiv 0 {{wire_c}}

* the nodeset seeds the operating point, often from another level's, and moves no result
{nodeset}
{f".ic {plates}" if plates else ""}
ikick 0 n1 {KICK}

.options method=trap {SHUNT}
.control
set filetype=binary
tran {step:.3g} {stop:.4g} 0 {step:.3g}
write ring.raw v(n1) v(vreg) i(vsense) v(clkdiv)
.endc
.end
"""


def initial_solution(log):
    """Node voltages of the operating point that a transient's log prints, by node name."""
    lines = log.splitlines()
    try:
        start = next(k for k, line in enumerate(lines) if line.strip() == "Initial Transient Solution")
    except StopIteration:
        return {}
    solution = {}
    for line in lines[start + 1:]:
        words = line.split()
        if len(words) != 2 or words[0] in ("Node", "----"):
            if solution and not words:
                break
            continue
        try:
            value = float(words[1])
        except ValueError:
            continue
        if "#" not in words[0] and math.isfinite(value):
            solution[words[0]] = value
    return solution


class ShortRun(FitError):
    """A ring run too short for its cycles (longer) or too coarse for its frequency (finer, at frequency)."""

    def __init__(self, message, longer=False, frequency=None):
        super().__init__(message)
        self.longer = longer
        self.frequency = frequency


def ring_reading(vectors, vctrl, step=None):
    """Frequency, mean supply and mean current over the whole cycles after the kick's.

    step, when given, is the run's largest step, and a reading with fewer than MIN_STEPS_PER_CYCLE
    of it a cycle raises ShortRun.
    """
    t = vectors["time"]
    edges = measure.crossings(t, vectors["v(n1)"], vctrl / 2, "fall")
    edges = edges[edges > KICK_START]
    if len(edges) < MEASURED_CYCLES + 2:
        raise ShortRun(f"{max(len(edges) - 2, 0)} whole ring cycles after the kick's, {MEASURED_CYCLES} needed",
                       longer=True)
    edges = edges[1:]
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    if step is not None and step * frequency * MIN_STEPS_PER_CYCLE > 1 + 1e-9:
        raise ShortRun(f"{1 / (step * frequency):.1f} steps a cycle, {MIN_STEPS_PER_CYCLE} needed",
                       frequency=frequency)
    inside = (t >= edges[0]) & (t <= edges[-1])
    span = t[inside][-1] - t[inside][0]
    return {"f": frequency, "start": edges[0],
            "vreg": float(np.trapezoid(vectors["v(vreg)"][inside], t[inside]) / span),
            "current": float(np.trapezoid(vectors["i(vsense)"][inside], t[inside]) / span)}


def buffer_delay(vectors, vctrl, vdd, after):
    """Median delay from a falling edge of n1 to the rising edge of clkdiv that it makes."""
    t = vectors["time"]
    falls = measure.crossings(t, vectors["v(n1)"], vctrl / 2, "fall")
    rises = measure.crossings(t, vectors["v(clkdiv)"], vdd / 2, "rise")
    delays = [edge - falls[falls < edge][-1] for edge in rises[rises > after] if np.any(falls < edge)]
    if not delays:
        raise FitError("no clkdiv edge follows the ring")
    return float(np.median(delays))


def ring_runs(estimates, vdd, plate, margin=ESTIMATE_MARGIN, solutions=None, prefix="ring"):
    """Readings {(code, vctrl): reading} of runs sized from estimates {(code, vctrl): frequency}.

    solutions {code: operating point} seed each run's operating point. A run that reads too few
    cycles is repeated with its margin cut by SHORT_MARGIN, and one with too few steps a cycle at
    the frequency it read.
    """
    solutions = solutions or {}
    readings, pending = {}, {point: (estimate, margin) for point, estimate in estimates.items()}
    for attempt in range(ATTEMPTS):
        runs = {}
        for (code, volts), (estimate, share) in pending.items():
            name = f"{prefix}_c{code:02d}_v{round(volts * 1e4):04d}" + (f"_{attempt}" if attempt else "")
            step, stop = ring_size(estimate, share)
            runs[code, volts] = name, step, ring_deck(code, volts, step, stop, plate(volts), solutions.get(code))
        logs = spice.run_many({name: deck for name, _, deck in runs.values()})
        retry = {}
        for point, (name, step, _) in runs.items():
            vectors = spice.raw(spice.rundir() / name / "ring.raw")
            try:
                reading = ring_reading(vectors, point[1], step)
                reading["delay"] = buffer_delay(vectors, point[1], vdd, reading["start"])
            except ShortRun as short:
                if attempt == ATTEMPTS - 1:
                    raise FitError(f"{name}: {short}") from None
                estimate, share = pending[point]
                retry[point] = (estimate, share * SHORT_MARGIN) if short.longer else (short.frequency, share)
                continue
            except ValueError as error:
                raise FitError(f"{name}: {error}") from None
            reading.update(name=name, step=step, runs=attempt + 1, solution=initial_solution(logs[name]))
            readings[point] = reading
        pending = retry
        if not pending:
            break
    return readings


def settled(readings, offsets, code):
    """Each level's frequency of one code moved from its run's mean supply to the settled one.

    The regulator settles on its 200 pF with a time constant near 2 ns at ss (a 10 ns schematic
    run of code 0 at 0.56 V), far longer than the ring runs, so every run is read at its own mean
    vreg, up to 3 mV off, and moved along the code's measured supply gain (to second order at the
    end levels) to the vreg that the regulator settles to at DC with that run's current.
    """
    supplies = [readings[code, level]["vreg"] for level in LEVELS]
    frequencies = [readings[code, level]["f"] for level in LEVELS]
    if np.any(np.diff(supplies) <= 0):
        raise FitError(f"code {code}: vreg does not rise with vctrl: {supplies}")
    gains = np.gradient(frequencies, supplies, edge_order=2)
    return {level: frequencies[k] + gains[k] * (level + offsets[code, level] - supplies[k])
            for k, level in enumerate(LEVELS)}


def pump_deck(vdd, start):
    trim = {f"trim{bit}": int(TRIM_REFERENCE >> bit & 1) for bit in range(TRIM_BITS)}

    # each sweep starts from the operating point at start, because the one at 0 V fails at
    # ss_cold, and stops at PUMP_FLOOR, because the bias line failed to converge at 0.06 V there
    # (ss_cold schematic run of this fit)
    sweeps = []
    for side, on in (("up", ("vs_up", "vs_upb")), ("dn", ("vs_dn", "vs_dnb"))):
        sweeps += [f"alter {on[0]} dc = 0", f"alter {on[1]} dc = {vdd}",
                   f"dc vhold {start} {PUMP_FLOOR} -0.01", f"wrdata {side}_low.txt i(vhold)",
                   f"dc vhold {start} {vdd:.4f} 0.01", f"wrdata {side}_high.txt i(vhold)",
                   f"alter {on[0]} dc = {vdd}", f"alter {on[1]} dc = 0"]
    sweeps = "\n".join(sweeps)
    return f"""pump fit
{spice.preamble()}
vdd vdd 0 {{vdd}}
iib vdd ibias {{10u/rscale}}
{drivers({"up": 0, "upb": 1, "dn": 0, "dnb": 1, "en": 1, **trim})}
xcp up dn upb dnb vctrl trim5 trim4 trim3 trim2 trim1 trim0 en ibias vdd 0 cp
vhold vctrl 0 {start}
.control
{sweeps}
.endc
.end
"""


def pump_sweep(folder, side):
    """Both halves of one side's sweep in ascending order. spice.wrdata keeps rising points only."""
    halves = []
    for half in ("low", "high"):
        path = folder / f"{side}_{half}.txt"
        if not path.exists():
            raise FitError(f"no pump sweep {path}")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != 2 or len(data) < 3:
            raise FitError(f"{path}: expected two columns, read {data.shape}")
        halves.append(data[np.argsort(data[:, 0])])
    data = np.concatenate((halves[0], halves[1][1:]))
    if np.any(np.diff(data[:, 0]) <= 0):
        raise FitError(f"the pump's {side} sweep is not in order")
    return data[:, 0], data[:, 1]


def pump(vdd, lock_volts):
    name = "pump"
    spice.run(name, pump_deck(vdd, round(lock_volts, 2)))
    volts, up = pump_sweep(spice.rundir() / name, "up")
    volts_dn, dn = pump_sweep(spice.rundir() / name, "dn")
    if len(volts) != len(volts_dn) or np.any(volts != volts_dn):
        raise FitError("the pump's up and dn sweeps differ in their points")
    dn = -dn
    up_lock = float(np.interp(lock_volts, volts, up))
    dn_lock = float(np.interp(lock_volts, volts, dn))
    _positive(up_lock, "up current at the lock point")
    _positive(dn_lock, "dn current at the lock point")
    mean = (up_lock + dn_lock) / 2
    low = compliance(volts, dn, lock_volts, ends=(True, False))[0]
    high = compliance(volts, up, lock_volts, ends=(False, True))[1]
    return {"icp_unit": mean / TRIM_REFERENCE, "icp_mismatch": (up_lock - dn_lock) / mean,
            "vctrl_min": low, "vctrl_max": high, "up": up_lock, "dn": dn_lock}


def pfd_deck(step=PFD_STEP):
    return f"""phase detector fit
{spice.preamble()}
vdd vdd 0 pwl(0 0 100p {{vdd}})
vref_src ref_src 0 pulse({{vdd}} 0 1n 20p 20p 2n 4n)
vfb_src fb_src 0 pulse({{vdd}} 0 1n 20p 20p 2n 4n)
xdref 0 vdd ref_src ref INVx1_ASAP7_75t_R
xdfb 0 vdd fb_src fb INVx1_ASAP7_75t_R
xpfd ref fb up dn upb dnb ref_late fb_late vdd 0 pfd

* pump switch gates, and the lock detector's flip-flop inputs
xu1 0 vdd up lu1 INVx1_ASAP7_75t_R
xu2 0 vdd up lu2 INVx1_ASAP7_75t_R
xd1 0 vdd dn ld1 INVx1_ASAP7_75t_R
xd2 0 vdd dn ld2 INVx1_ASAP7_75t_R
xub1 0 vdd upb lub1 INVx1_ASAP7_75t_R
xub2 0 vdd upb lub2 INVx1_ASAP7_75t_R
xdb1 0 vdd dnb ldb1 INVx1_ASAP7_75t_R
xdb2 0 vdd dnb ldb2 INVx1_ASAP7_75t_R
xlr 0 vdd ref_late lr INVx1_ASAP7_75t_R
xlf 0 vdd fb_late lf INVx1_ASAP7_75t_R

.options method=trap
.control
set filetype=binary
tran {step:g} {PFD_STOP:g}
write pfd.raw v(ref) v(fb) v(up) v(dn) v(ref_late) v(fb_late)
.endc
.end
"""


def pfd(vdd):
    """Reset overlap and window delays on the second reference edge, once power-up has cleared."""
    name = "pfd"
    spice.run(name, pfd_deck(PFD_FIT_STEP))
    vectors = spice.raw(spice.rundir() / name / "pfd.raw")
    t = vectors["time"]

    def edge(node, kind):
        found = measure.crossings(t, vectors[f"v({node})"], vdd / 2, kind)
        found = found[found > PFD_FROM]
        if len(found) == 0:
            raise FitError(f"pfd: no {kind} of {node} after {PFD_FROM * 1e9:g} ns")
        return found[0]

    overlap = min(edge("up", "fall"), edge("dn", "fall")) - max(edge("up", "rise"), edge("dn", "rise"))
    windows = [edge("ref_late", "rise") - edge("ref", "rise"), edge("fb_late", "rise") - edge("fb", "rise")]
    return {"pfd_reset_s": _positive(overlap, "reset overlap"),
            "window_delay_s": float(np.mean([_positive(w, "window delay") for w in windows])),
            "window_ref": windows[0], "window_fb": windows[1]}


def offset_edges():
    """REF and FB source edges of the offset run, and the cycle measured at each error."""
    ref, fb, measured = [], [], []
    for index, error in enumerate(OFFSET_ERRORS):
        for cycle in range(OFFSET_CYCLES):
            edge = OFFSET_START + (index * OFFSET_CYCLES + cycle) * OFFSET_PERIOD
            ref.append(edge)
            fb.append(edge + error)
        measured.append(len(ref) - 1)
    return ref, fb, measured


def falling_pulses(edges, vdd):
    """A PWL that drops for OFFSET_HIGH at each edge, so an inverter after it rises there."""
    points = [(0.0, vdd)]
    for edge in edges:
        points += [(edge - OFFSET_EDGE / 2, vdd), (edge + OFFSET_EDGE / 2, 0.0),
                   (edge + OFFSET_HIGH - OFFSET_EDGE / 2, 0.0), (edge + OFFSET_HIGH + OFFSET_EDGE / 2, vdd)]
    return " ".join(f"{time * 1e9:.6f}n {level:g}" for time, level in points)


def pump_offset_deck(vdd, volts, trim_code, shunt):
    trim = {f"trim{bit}": int(trim_code >> bit & 1) for bit in range(TRIM_BITS)}
    ref, fb, _ = offset_edges()
    stop = ref[-1] + OFFSET_PERIOD
    return f"""phase detector and pump offset fit
{spice.preamble()}
vdd vdd 0 {vdd}
iib vdd ibias {{10u/rscale}}
{drivers({"en": 1, **trim})}
vref_src ref_src 0 pwl({falling_pulses(ref, vdd)})
vfb_src fb_src 0 pwl({falling_pulses(fb, vdd)})
xdref 0 vdd ref_src ref INVx1_ASAP7_75t_R
* the counter's output inverter
nfbp fb fb_src vdd vdd pmos_lvt l=20n nfin=2
nfbn fb fb_src 0 0 nmos_lvt l=20n nfin=2
xpfd ref fb up dn upb dnb ref_late fb_late vdd 0 pfd
xcp up dn upb dnb vctrl trim5 trim4 trim3 trim2 trim1 trim0 en ibias vdd 0 cp
* the filter, whose swing the pump's outputs see, set near the lock voltage through a resistor
* far too large to move its charge over the run
vsense vctrl filter 0
xlf filter 0 lf
rpreset filter preset 1meg
vpreset preset 0 {volts:.5f}
cw_vctrl vctrl 0 {{wire_c}}
.ic v(filter)={volts:.5f} v(xlf.zero)={volts:.5f}
cw_fb fb 0 {{wire_c}}
cw_up up 0 {{wire_c}}
cw_dn dn 0 {{wire_c}}
cw_upb upb 0 {{wire_c}}
cw_dnb dnb 0 {{wire_c}}
* The step follows the edges at a charge tolerance near the nodes' own charge. The operating point
* failed on ibias at ss_cold without the 1 Gohm shunt, which moves the balance by 0.1 ps at ss.
.options method=trap chgtol=1e-18 trtol=3 cshunt={shunt:g} rshunt=1e9
.control
set filetype=binary
tran 0.5p {stop:.6g} 0 20p
write offset_run.raw v(ref) v(fb) i(vsense)
.endc
.end
"""


def zero_charge(errors, charges):
    """The phase error at which the pump's net charge a cycle is zero, and the charge a second of
    phase error there (A), from a straight line through (error, charge) points."""
    try:
        errors = np.asarray(errors, dtype=float)
        charges = np.asarray(charges, dtype=float)
    except (TypeError, ValueError):
        raise FitError("errors and charges must be numbers") from None
    if errors.ndim != 1 or errors.shape != charges.shape or len(errors) < 2:
        raise FitError(f"errors {errors.shape} and charges {charges.shape}: two or more of each needed")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise FitError("an error or a charge is not finite")
    slope, intercept = np.polyfit(errors, charges, 1)
    if not slope > 0:
        raise FitError(f"the pump's net charge does not rise with FB's lag ({slope * 1e6:.3g} uA)")
    return float(-intercept / slope), float(slope)


def pump_offset(vdd, volts, trim_code, mismatch, overlap, shunt=0.0):
    """The phase error at which the phase detector and pump balance at trim_code, from the offset
    run with shunt on every node, and that less the part the model's own pump mismatch gives over
    the reset overlap, which is the model's pfd_offset_s."""
    name = "offset_run"
    spice.run(name, pump_offset_deck(vdd, volts, trim_code, shunt))
    vectors = spice.raw(spice.rundir() / name / "offset_run.raw")
    t = vectors["time"]
    ref = measure.crossings(t, vectors["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, vectors["v(fb)"], vdd / 2, "rise")
    sources, _, measured = offset_edges()
    if len(ref) != len(sources) or len(fb) != len(sources):
        raise FitError(f"offset run: {len(ref)} REF and {len(fb)} FB edges, {len(sources)} expected")
    errors, charges = [], []
    for cycle in measured:
        start = min(ref[cycle], fb[cycle]) - OFFSET_PERIOD / 4
        inside = (t >= start) & (t <= start + OFFSET_PERIOD)
        errors.append(fb[cycle] - ref[cycle])
        charges.append(float(np.trapezoid(vectors["i(vsense)"][inside], t[inside])))
    locked, gain = zero_charge(errors, charges)
    own = -mismatch * overlap / (1 + mismatch / 2)
    return {"pfd_offset_s": locked - own, "lock_error": locked, "charge_gain": gain}


def vref_deck(vdd):
    taps = "\n".join(f"let tap_{tap} = v(xvref.{tap})" for tap in TAPS)
    names = " ".join(f"tap_{tap}" for tap in TAPS)
    return f"""preset reference fit
{spice.preamble()}
vdd vdd 0 {{vdd}}
iib vdd ibias {{10u/rscale}}
{drivers({"psel1": 0, "psel0": 0, "pre_en": 1})}
xvref ibias psel1 psel0 vpre pre_en vctrl vdd 0 vref
cpre vpre 0 20f
vforce vctrl 0 0.48
.control
op
{taps}
print {names}
dc vforce 0 {vdd:.4f} 0.005
wrdata buffer.txt i(vforce)
.endc
.end
"""


def preset(vdd):
    name = "vref"
    log = spice.run(name, vref_deck(vdd))
    found = required(spice.measures(log), [f"tap_{tap}" for tap in TAPS], "vref")
    taps = {tap: found[f"tap_{tap}"] for tap in TAPS}
    values = [taps[tap] for tap in TAPS]
    if np.any(np.diff(values) <= 0) or values[0] <= 0:
        raise FitError(f"the preset taps are not ascending: {values}")

    # the current that the buffer sources into vctrl, positive while it charges the filter
    volts, (current,) = spice.wrdata(spice.rundir() / name / "buffer.txt", 1)
    if not (current[0] > 0 > current[-1]):
        raise FitError("the preset buffer neither sources below nor sinks above its output")
    rest = float(np.interp(0, -current, volts))
    slope = (np.interp(rest + BUFFER_PROBE, volts, current) - np.interp(rest - BUFFER_PROBE, volts, current)) / (2 * BUFFER_PROBE)
    if slope >= 0:
        raise FitError("the preset buffer's output current does not fall with vctrl")

    # the current falls as vctrl nears the tap, so the limit is taken as the steady current that
    # charges the filter from 0 V to CHARGE_GAP below vsearch in the same time
    end = taps["vsearch"] - CHARGE_GAP
    inside = volts <= end
    charging = current[inside]
    if np.any(charging <= 0):
        raise FitError("the preset buffer stops sourcing below vsearch")
    limit = end / np.trapezoid(1 / charging, volts[inside])
    return {**taps, "buffer_r": -1 / slope, "buffer_current": float(limit), "buffer_rest": rest}


def offset_deck(levels, most):
    sweeps = []
    for index, level in enumerate(levels):
        sweeps += [f"alter vctl dc = {level}", f"dc iload 0 {most:.4g} {most / 60:.4g}",
                   f"wrdata offset{index}.txt v(vreg)"]
    sweeps = "\n".join(sweeps)
    return f"""regulator offset fit
{spice.preamble()}
vdd vdd 0 {{vdd}}
iib vdd ibias {{10u/rscale}}
vsel sel 0 0
vpre vpre 0 0.48
vctl vctrl 0 {levels[0]}
xreg vctrl vpre sel vreg ibias vdd 0 reg
iload vreg 0 0
.nodeset v(vreg)={levels[0]} v(xreg.in)={levels[0]} v(xreg.gate)=0.5 v(xreg.mirror)=0.5 v(xreg.tail)=0.2

* At the default tolerance single points of the sweep sat up to 0.34 mV off the curve (tt), which
* moved a settled ring frequency by up to 0.04%. At this tolerance the operating point at ss_cold
* stalled on ibias, and 1 Tohm from every node, 0.5 pA at the supply, lets it converge.
.options reltol=1e-6 rshunt=1e12
.control
{sweeps}
.endc
.end
"""


class Offsets:
    """vreg less vctrl at DC, over the grid levels and load current, interpolated in both."""

    def __init__(self, levels, most, name="offset"):
        spice.run(name, offset_deck(levels, most))
        self.levels = list(levels)
        self.curves = []
        for index, level in enumerate(levels):
            current, (vreg,) = spice.wrdata(spice.rundir() / name / f"offset{index}.txt", 1)
            self.curves.append((current, vreg - level))

    def __call__(self, volts, current):
        at_levels = [float(np.interp(current, *curve)) for curve in self.curves]
        return float(np.interp(volts, self.levels, at_levels))


def regulator_deck(vctrl, current, resistance):
    source = current - vctrl / resistance
    return f"""regulator fit
{spice.preamble()}
vdd vdd 0 {{vdd}}
iib vdd ibias {{10u/rscale}}
vsel sel 0 0
vpre vpre 0 0.48
vctl vctrl 0 dc {vctrl} ac 1
xreg vctrl vpre sel vreg ibias vdd 0 reg
rload vreg 0 {resistance:.6g}
iload vreg 0 {source:.6g}
.nodeset v(vreg)={vctrl} v(xreg.in)={vctrl} v(xreg.gate)=0.5 v(xreg.mirror)=0.5 v(xreg.tail)=0.2
.control
op
let vreg_dc = v(vreg)
print vreg_dc
ac dec 50 1e5 1e10
wrdata ac.txt vp(vreg)
.endc
.end
"""


def regulator(vctrl, current, resistance):
    """The closed regulator's single pole equivalent at POLE_PROBE, and its DC offset.

    The pole is taken from the phase lag, which sets the loop's phase margin. In the ff run of this
    fit (schematic) the response peaked by 3% near 630 MHz before it fell, so its 3 dB point, 1.5 GHz,
    overstated the 1.06 GHz pole that the phase gives.
    """
    name = "reg"
    log = spice.run(name, regulator_deck(vctrl, current, resistance))
    found = required(spice.measures(log), ("vreg_dc",), "reg")
    frequency, (phase,) = spice.wrdata(spice.rundir() / name / "ac.txt", 1)
    if not frequency[0] < POLE_PROBE < frequency[-1]:
        raise FitError("the regulator's sweep does not hold the pole probe")
    lag = -float(np.interp(math.log(POLE_PROBE), np.log(frequency), np.unwrap(phase)))
    if not 0 < lag < math.pi / 2:
        raise FitError(f"the regulator lags by {math.degrees(lag):.2f} degrees at {POLE_PROBE / 1e6:g} MHz")
    return {"reg_pole_hz": POLE_PROBE / math.tan(lag), "reg_dc_offset": found["vreg_dc"] - vctrl}


def divider_deck():
    cycle = 1e-9 / DIVIDER_GHZ
    start = 0.3e-9
    release = start + 4.5 * cycle

    # the first fb edge comes 13 clock cycles after the release, and the second a count later
    stop = release + (13 + 20 + 1.5) * cycle
    clock = [(0, 0)]
    for k in range(int((stop - start) / cycle) + 1):
        rise = start + k * cycle
        clock += [(rise, 0), (rise + DIVIDER_EDGE, "{vdd}"), (rise + cycle / 2, "{vdd}"),
                  (rise + cycle / 2 + DIVIDER_EDGE, 0)]
    ramp = [(k * 5e-12, f"{{{k / 20:g}*vdd}}") for k in range(21)]

    def pwl(points):
        return " ".join(f"{time * 1e9:.5f}n {level}" for time, level in points)

    return f"""divider delay fit
{spice.preamble()}
vdd vdd 0 pwl({pwl(ramp)})
vclk src 0 pwl({pwl(clock)})
xsrc1 0 vdd src clkb INVx1_ASAP7_75t_R
xsrc2 0 vdd clkb clk INVx1_ASAP7_75t_R
vrst rst_in 0 pwl({pwl([(0, 0), (release, 0), (release + 20e-12, "{vdd}")])})
xrst 0 vdd rst_in rst INVx1_ASAP7_75t_R
{drivers({"nsel1": 0, "nsel0": 1})}
xpre clk rst clk4 vdd 0 tspc4
xcnt clk4 rst nsel1 nsel0 fb vdd 0 div456
xload 0 vdd fb fbload INVx1_ASAP7_75t_R
cw_clk clk 0 {{wire_c}}
cw_clk4 clk4 0 {{wire_c}}
cw_fb fb 0 {{wire_c}}
.options method=trap chgtol={CHGTOL:g}
.control
set filetype=binary
tran {DIVIDER_STEP:g} {stop:.5g} 0 {DIVIDER_STEP:g}
write divider.raw v(clk) v(clk4) v(fb)
.endc
.end
""", release


def stage_delay(t, driver, output, level, after):
    """Median delay from each rising edge of output back to the last rising edge of driver before it."""
    inputs = measure.crossings(t, driver, level, "rise")
    outputs = measure.crossings(t, output, level, "rise")
    outputs = outputs[outputs > after]
    delays = [edge - inputs[inputs < edge][-1] for edge in outputs if np.any(inputs < edge)]
    if not delays:
        raise FitError("no output edge after the divider's restart")
    return float(np.median(delays))


def divider(vdd):
    name = "divider"
    deck, release = divider_deck()
    spice.run(name, deck)
    vectors = spice.raw(spice.rundir() / name / "divider.raw")
    t = vectors["time"]
    fb = measure.crossings(t, vectors["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > release]
    if len(fb) != 2 or not math.isclose(fb[1] - fb[0], 20e-9 / DIVIDER_GHZ / 1, rel_tol=0.01):
        raise FitError(f"the divider gave FB edges at {fb} after its restart, two a count of 20 apart expected")
    prescaler = stage_delay(t, vectors["v(clk)"], vectors["v(clk4)"], vdd / 2, release)
    counter = stage_delay(t, vectors["v(clk4)"], vectors["v(fb)"], vdd / 2, release)
    return {"prescaler": prescaler, "counter": counter}


# the fit

def fit():
    """Every block measured at the corner. Returns the parameters and the fit's own figures."""
    corner = spice.corner()
    vdd = corner["vdd"]
    started = spice.cpu_seconds()
    report = {}

    # ring grid: the first code at the middle level sizes the other codes there, and each code at the
    # middle level sizes its other levels and seeds their operating points
    plate = plate_bias()
    search = LEVELS[len(LEVELS) // 2]
    first = FIT_CODES[0], search
    readings = ring_runs({first: ring_guess(*first)}, vdd, plate, GUESS_MARGIN)
    readings.update(ring_runs({(code, search): scaled(readings[first], first, code, search)
                               for code in FIT_CODES[1:]}, vdd, plate, CODE_MARGIN))
    solutions = {code: readings[code, search]["solution"] for code in FIT_CODES}
    seeds.update(solutions)
    readings.update(ring_runs({(code, level): scaled(readings[code, search], (code, search), code, level)
                               for code in FIT_CODES for level in LEVELS if level != search},
                              vdd, plate, ESTIMATE_MARGIN, solutions))

    # grid settled on the regulator's DC offset at each run's current
    offsets = Offsets(LEVELS, 1.2 * max(reading["current"] for reading in readings.values()))
    settled_offsets = {point: offsets(point[1], reading["current"]) for point, reading in readings.items()}
    grid = {}
    for code in FIT_CODES:
        for level, frequency in settled(readings, settled_offsets, code).items():
            grid[code, level] = frequency
    table = ring_table(grid)

    # lock points, then checks there and at one spare point
    locks = {}
    for ratio in RATIOS:
        code, volts = lock_point(table, LEVELS, ratio * F_REF, search)
        if volts is None:
            raise FitError(f"no code reaches {ratio * F_REF / 1e9:g} GHz inside the table near vsearch")
        locks[ratio] = (code, round(volts, 4))
    check_points = sorted(set(locks.values()) | {SPARE_CHECK})
    checks = ring_runs({point: table_frequency(table, LEVELS, *point) for point in check_points}, vdd, plate,
                       TABLE_MARGIN, solutions)
    measured = {}
    for (code, volts), reading in checks.items():
        target = volts + offsets(volts, reading["current"])
        gain = table_gain(table, LEVELS, code, volts)
        measured[code, volts] = reading["f"] + gain * (target - reading["vreg"])
    errors = fit_errors(table, LEVELS, measured)
    (worst_code, worst_volts), worst_error = worst(errors)

    # regulator at the N = 20 load
    code20, volts20 = locks[20]
    lock = checks[locks[20]]
    offset = offsets(volts20, lock["current"])
    slopes = []
    for code in FIT_CODES:
        currents = [readings[code, level]["current"] for level in LEVELS]
        supplies = [readings[code, level]["vreg"] for level in LEVELS]
        slopes.append(float(np.interp(volts20 + offset, supplies, np.gradient(currents, supplies))))
    slope = float(np.interp(code20, FIT_CODES, slopes))
    _positive(lock["current"], "ring current at the lock point")
    regulated = regulator(volts20, lock["current"], 1 / _positive(slope, "ring current slope"))
    readings.update(checks)

    parameters = {"f_ref": F_REF, "ring_volts": [level + offset for level in LEVELS]}
    for code in CODES:
        parameters[f"ring_freq_{code}"] = table[code]

    taps = preset(vdd)
    parameters.update({tap: taps[tap] for tap in TAPS})
    pumped = pump(vdd, volts20)
    parameters.update(icp_unit=pumped["icp_unit"], icp_mismatch=pumped["icp_mismatch"])
    parameters.update(filter_values(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
                                    corner["rscale"], corner["cscale"]))
    parameters.update(reg_pole_hz=regulated["reg_pole_hz"], reg_offset=offset)
    detector = pfd(vdd)
    parameters.update(pfd_reset_s=detector["pfd_reset_s"], window_delay_s=detector["window_delay_s"])
    parameters.update(buffer_r=taps["buffer_r"], buffer_current=taps["buffer_current"])
    parameters.update(vctrl_min=pumped["vctrl_min"], vctrl_max=pumped["vctrl_max"])
    divided = divider(vdd)
    parameters["div_delay_s"] = lock["delay"] + divided["prescaler"] + divided["counter"]

    # figures of the fit
    for ratio in RATIOS:
        code, volts = locks[ratio]
        report[f"fit_code_n{ratio}"] = code
        report[f"fit_vctrl_n{ratio}_v"] = volts
        report[f"fit_kvco_n{ratio}_ghz_per_v"] = table_gain(table, LEVELS, code, volts) / 1e9
    report["fit_worst_error_pct"] = 100 * worst_error
    report["fit_worst_error_code"] = worst_code
    report["fit_worst_error_vctrl_v"] = worst_volts
    for (code, volts), error in errors.items():
        report[f"fit_error_c{code}_v{round(volts * 1e4):04d}_pct"] = 100 * error
    report["fit_reg_pole_mhz"] = parameters["reg_pole_hz"] / 1e6
    report["fit_reg_offset_mv"] = offset * 1e3
    report["fit_reg_offset_min_mv"] = min(settled_offsets.values()) * 1e3
    report["fit_reg_offset_max_mv"] = max(settled_offsets.values()) * 1e3
    report["fit_reg_ac_offset_mv"] = regulated["reg_dc_offset"] * 1e3
    report["fit_unsettled_mv"] = 1e3 * max((reading["vreg"] - point[1] - offsets(point[1], reading["current"])
                                            for point, reading in readings.items()), key=abs)
    report["fit_ring_current_ma"] = lock["current"] * 1e3
    report["fit_icp_unit_ua"] = parameters["icp_unit"] * 1e6
    report["fit_icp_mismatch_pct"] = parameters["icp_mismatch"] * 100
    report["fit_vctrl_min_v"] = parameters["vctrl_min"]
    report["fit_vctrl_max_v"] = parameters["vctrl_max"]
    report["fit_up_ua"] = pumped["up"] * 1e6
    report["fit_dn_ua"] = pumped["dn"] * 1e6
    report["fit_pfd_reset_ps"] = parameters["pfd_reset_s"] * 1e12

    report["fit_window_ref_ps"] = detector["window_ref"] * 1e12
    report["fit_window_fb_ps"] = detector["window_fb"] * 1e12
    report["fit_buffer_r_ohm"] = parameters["buffer_r"]
    report["fit_buffer_current_ma"] = parameters["buffer_current"] * 1e3
    report["fit_buffer_rest_v"] = taps["buffer_rest"]
    report["fit_prescaler_ps"] = divided["prescaler"] * 1e12
    report["fit_counter_ps"] = divided["counter"] * 1e12
    report["fit_div_delay_ps"] = parameters["div_delay_s"] * 1e12
    report["fit_ring_steps_per_cycle"] = min(1 / (reading["step"] * reading["f"]) for reading in readings.values())
    report["fit_runs"] = sum(reading["runs"] for reading in readings.values()) + 7
    report["fit_cpu_s"] = spice.cpu_seconds() - started
    return parameters, report


# parameter files

ORDER = ("f_ref", "ring_volts", *[f"ring_freq_{code}" for code in CODES], *TAPS, "icp_unit",
         "icp_mismatch", "r1", "c1", "c2", "reg_pole_hz", "reg_offset", "pfd_reset_s",
         "window_delay_s", "buffer_r", "buffer_current", "vctrl_min", "vctrl_max", "div_delay_s")


def format_parameters(parameters, title):
    missing = [key for key in ORDER if key not in parameters]
    if missing:
        raise FitError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# {title}"]
    for key in ORDER:
        value = parameters[key]
        if isinstance(value, (list, tuple, np.ndarray)):
            text = " ".join(f"{float(v):.6g}" for v in value)
        else:
            text = f"{float(value):.6g}"
        lines.append(f"{key} = {text}")
    return "\n".join(lines) + "\n"


def record(source, corner, description, folder=ROOT / "tests" / "cases"):
    """Copy a fitted file to tests/cases with a first line naming the run that made it."""
    text = pathlib.Path(source).read_text()
    try:
        run.read_params(source)
    except run.ModelError as error:
        raise FitError(str(error)) from None
    body = text.split("\n", 1)[1] if text.startswith("#") else text
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    target = pathlib.Path(folder) / f"model_{corner}.params"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"# generated by model/fit.py from the model bench at {corner} ({description}, "
                      f"on commit {commit} and its working tree, schematic)\n" + body)
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the model at the signoff corner, or record a fitted file.")
    parser.add_argument("--out", help="parameter file to write (default: model.params in SIGNOFF_DIR)")
    parser.add_argument("--record", metavar="RUN_FOLDER",
                        help="copy RUN_FOLDER's model.params to tests/cases/model_CORNER.params")
    parser.add_argument("--corner", help="corner of the recorded run")
    args = parser.parse_args(argv)

    if args.record:
        if not args.corner:
            parser.error("--record needs --corner")
        source = pathlib.Path(args.record) / "model.params"
        if not source.is_file():
            source = pathlib.Path(args.record) / "spec" / "model" / args.corner / "model.params"
        target = record(source, args.corner, f"signoff sim, --out {args.record}")
        print(f"recorded {target}")
        return 0

    parameters, report = fit()
    out = pathlib.Path(args.out) if args.out else spice.rundir() / "model.params"
    corner = spice.corner()["name"]
    out.write_text(format_parameters(parameters, f"generated by model/fit.py at {corner} (schematic)"))
    for name, value in report.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FitError, spice.SimulationError, ValueError, KeyError) as error:
        sys.exit(f"fit: {error}")
