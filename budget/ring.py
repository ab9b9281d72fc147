"""Phase noise of the free-running ring at the corner's lock point, from the impulse sensitivity
of each ring node and the device noise that .noise finds into it along the cycle."""

import importlib.util
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
for folder in ("benches", "budget"):
    if str(ROOT / folder) not in sys.path:
        sys.path.insert(0, str(ROOT / folder))

import calibration  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402
import spice  # noqa: E402

NODES = ("n1", "n2", "n3")

# Lock point. A secant that starts within the tolerance still takes a second run, at least
# LEAST_STEP away, so that the gain between its runs is read over 0.9 MHz or more at tt.
LOCK_TOLERANCE = 5e-4
LOCK_RUNS = 4
LEAST_STEP = 50e-6

# supply current and period ahead of the kicks
PROBE_TIME = 4e-9
PROBE_FROM = 2e-9
PROBE_STEP = 2e-12

# Kicks go to n1, n2 and n3 in turn, KICK_SPACING cycles apart, and each node's kicks step
# through the cycle. ngspice sets no time point at the corners of a PWL current after its
# first, so a 3 ps kick falls on two or three steps of MAX_STEP and its charge depends on where
# they land (0.92 to 1.09 of the nominal at 1 ps, tt schematic). Each kick's charge is
# therefore the trapezoid sum of its current on the simulator's own time points, which is the
# charge that trap puts into the node. With that, n1 kicked 8 times at one phase read 314 to
# 317 fs of delay per nominal charge at 1 ps, 313 to 316 fs at 0.25 ps (tt, code 5, 0.493 V,
# schematic), and with the kicks at zero every step read within 2.4 fs of zero (1.1 fs rms)
# against 25 to 520 fs at 1% of the swing charge (tt, code 4, 0.50 V, schematic).
# Ten kicks a node, with the noise at the same phases, read the white coefficient within 0.06%
# and the flicker coefficient within 0.2% of 20 and 40 a node (tt, code 5, 0.4924 V, schematic).
# Eight a node read the white coefficient 1.7% high and moved the margin to the bound by 0.07 dB,
# and either half of the ten read it 2.1% off (tt, code 5, 0.4924 V, schematic), so ten stay.
KICKS_PER_NODE = 10
KICK_SPACING = 3
KICK_START = 3e-9
KICK_SHARE = 0.01
KICK_WIDTH = 3e-12
MAX_STEP = 1e-12

# Crossings from 1.5 cycles after a kick are fitted, and 2.5 moved no step by more than 1 fs
# (tt schematic). The transient's length is set by the spacing, which leaves 1.5 settled cycles
# between kicks at 3. Against kicks 5 cycles apart, the median standard error of a step rose
# from 0.05% to 0.13%, each node's rms sensitivity moved by at most 0.22% and the mean of h^2
# over all kicks by 0.003%, for 36% fewer time points (tt, code 5, 0.4924 V, schematic).
SETTLE_CYCLES = 1.5
KICK_GUARD = 3e-12

# noise sweep
NOISE_START = 1e3
NOISE_STOP = 10e9
NOISE_PER_DECADE = 5
FLICKER_TOP = 1e6
FLICKER_SPREAD = 0.01
FLICKER_LEAST = 1e-6

# the ring-oscillator bound, L(f) >= 7.33 kT / P (f0 / f)^2
BOUND_FACTOR = 7.33


def oscillator_bench():
    """benches/loop.py, loaded under a name of its own because other modules of the budget
    import model/loop.py as loop."""
    name = "loop_bench"
    if name not in sys.modules:
        spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / "loop.py")
        module = importlib.util.module_from_spec(spec)
        sys.modules[name] = module
        try:
            spec.loader.exec_module(module)
        except BaseException:
            del sys.modules[name]
            raise
    return sys.modules[name]


# checks

def _array(values, name, minimum=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1 or len(array) < minimum:
        raise ValueError(f"{name} must be a list of at least {minimum} numbers, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinity")
    return array


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be finite and positive, got {value}")
    return value


# phase steps

def phase_steps(series, kicks, period, settle=SETTLE_CYCLES, guard=KICK_GUARD, reach=KICK_SPACING):
    """The phase step of each kick, from crossing times that come once a cycle in each series.

    Around each kick, every crossing from the settling of the last kick (or reach cycles back) up
    to the next kick is fitted by least squares with an offset for each series, a common period, a
    slow drift (a term in the square of the cycle count) and one step in time after the kick.
    Crossings within guard of the kick and within settle cycles after it are left out.
    series[0] sets the phase reference: a kick's position is its time after that series'
    crossing, in cycles. Returns a dict of arrays, one entry a kick: delay (s, late positive),
    phase (rad, advance positive), position (0 to 1), period (s), spread (s, the standard error
    of the delay) and residual (s rms)."""
    if series is None or len(series) == 0:
        raise ValueError("no crossing series")
    series = [np.sort(_array(times, f"crossing series {index}", 2)) for index, times in enumerate(series)]
    kicks = _array(kicks, "kick times")
    if np.any(np.diff(kicks) <= 0):
        raise ValueError("kick times are not strictly increasing")
    period = _positive(period, "period")
    for value, name in ((settle, "settle"), (guard, "guard"), (reach, "reach")):
        _positive(value, name)

    found = {key: [] for key in ("delay", "phase", "position", "period", "spread", "residual")}
    for j, kick in enumerate(kicks):
        low = kick - reach * period
        if j > 0:
            low = max(low, kicks[j - 1] + settle * period)
        high = kick + reach * period
        if j + 1 < len(kicks):
            high = min(high, kicks[j + 1] - guard)

        rows, times, offsets, fractions = [], [], [], []
        for index, crossings in enumerate(series):
            before = crossings[(crossings > low) & (crossings < kick - guard)]
            after = crossings[(crossings > kick + settle * period) & (crossings < high)]
            chosen = np.concatenate((before, after))
            if len(chosen) == 0:
                continue
            cycles = (chosen - kick) / period
            fraction = cycles[0] - math.floor(cycles[0])
            cycles = np.round(cycles - fraction) + fraction
            for count, time, late in zip(cycles, chosen, [0] * len(before) + [1] * len(after)):
                rows.append((len(offsets), count, late))
                times.append(time)
            offsets.append(index)
            fractions.append(fraction)
        late = [row[2] for row in rows]
        if late.count(0) < 3 or late.count(1) < 3:
            raise ValueError(f"kick {j} at {kick:.6g} s has {late.count(0)} crossings before it and "
                             f"{late.count(1)} after it, at least 3 each needed")
        if 0 not in offsets:
            raise ValueError(f"kick {j} at {kick:.6g} s: the reference series has no crossing near it")

        # offsets, period, drift and step
        columns = len(offsets) + 3
        matrix = np.zeros((len(rows), columns))
        for r, (column, count, after) in enumerate(rows):
            matrix[r, column] = 1
            matrix[r, -3:] = (count, count ** 2, after)
        if len(rows) <= columns or np.linalg.matrix_rank(matrix) < columns:
            raise ValueError(f"kick {j} at {kick:.6g} s: its crossings do not fix a period and a step")
        relative = np.asarray(times) - kick
        solution = np.linalg.lstsq(matrix, relative, rcond=None)[0]
        fitted_period, drift, delay = solution[-3:]
        residual = relative - matrix @ solution
        variance = np.sum(residual ** 2) / (len(rows) - columns)
        spread = math.sqrt(variance * np.linalg.inv(matrix.T @ matrix)[-1, -1])

        # the reference crossing that the kick follows, as the fit before the kick places it
        fraction = fractions[offsets.index(0)]
        edge = solution[offsets.index(0)] + fitted_period * fraction + drift * fraction ** 2
        found["delay"].append(delay)
        found["phase"].append(-2 * math.pi * delay / fitted_period)
        found["position"].append((-edge / fitted_period) % 1.0)
        found["period"].append(fitted_period)
        found["spread"].append(spread)
        found["residual"].append(math.sqrt(np.mean(residual ** 2)))
    return {key: np.asarray(values) for key, values in found.items()}


# device noise and the combination

def device_noise(frequency, total, flicker, f0, least=0.0, flicker_top=FLICKER_TOP):
    """White level W (A^2/Hz) at f0 and flicker coefficient K (A^2) of one device's noise into a
    node, from its total density and the kit's own 1/f term in it. K is the mean of the 1/f
    term times f up to flicker_top, and that product must hold within FLICKER_SPREAD there
    unless K is below least. A device that reaches the node through a capacitance has a
    flicker term that rises with f, and next to the ring's drivers it is negligible."""
    frequency = _array(frequency, "noise frequencies", 2)
    total = _array(total, "noise density", 2)
    flicker = _array(flicker, "flicker density", 2)
    if not frequency.shape == total.shape == flicker.shape:
        raise ValueError(f"{len(frequency)} noise frequencies for {len(total)} densities and "
                         f"{len(flicker)} flicker densities")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("noise frequencies must be positive and rising")
    if np.any(total < 0) or np.any(flicker < 0):
        raise ValueError("a noise density is negative")
    if np.any(flicker > total * (1 + 1e-9)):
        raise ValueError("the flicker term exceeds the device's total noise")
    f0 = _positive(f0, "f0")
    if not frequency[0] <= f0 <= frequency[-1]:
        raise ValueError(f"f0 {f0:.4g} Hz lies outside the sweep, {frequency[0]:.4g} to "
                         f"{frequency[-1]:.4g} Hz")
    low = frequency <= flicker_top
    if np.count_nonzero(low) < 3:
        raise ValueError(f"fewer than 3 noise points up to {flicker_top:.4g} Hz")

    # on log axes between the two points around f0, unless one of them is zero
    rest = np.maximum(total - flicker, 0.0)
    above = int(np.clip(np.searchsorted(frequency, f0), 1, len(frequency) - 1))
    around, pair = frequency[above - 1:above + 1], rest[above - 1:above + 1]
    if np.all(pair > 0):
        white = float(np.exp(np.interp(math.log(f0), np.log(around), np.log(pair))))
    else:
        white = float(np.interp(f0, around, pair))

    product = flicker[low] * frequency[low]
    coefficient = float(np.mean(product))
    if coefficient > least and np.max(np.abs(product / coefficient - 1)) > FLICKER_SPREAD:
        raise ValueError(f"the flicker term is not 1/f: its product with f runs from "
                         f"{np.min(product):.4g} to {np.max(product):.4g} A^2")
    return white, coefficient


def cycle_mean(position, values):
    """Mean over one cycle of samples at positions in [0, 1), by the trapezoid rule around the
    cycle."""
    position = _array(position, "positions", 3)
    values = _array(values, "values", 3)
    if position.shape != values.shape:
        raise ValueError(f"{len(position)} positions for {len(values)} values")
    if np.any(position < 0) or np.any(position >= 1):
        raise ValueError("positions must lie in [0, 1)")
    order = np.argsort(position)
    position, values = position[order], values[order]
    if np.any(np.diff(position) <= 0):
        raise ValueError("two samples share a position")
    around = np.append(position, position[0] + 1)
    looped = np.append(values, values[0])
    return float(np.sum(0.5 * (looped[1:] + looped[:-1]) * np.diff(around)))


def combine(nodes):
    """Phase-noise coefficients of S_phi(f) = white / f^2 + flicker / f^3 (rad^2/Hz) from each
    node's impulse sensitivity h (rad/C) and the noise W + K / f (A^2/Hz) of every source into
    it, all sampled at the same positions in the cycle.

    Sources are independent, so they add in power: each source converts flicker noise through
    its own cycle mean of h sqrt(K), and only within one source can the two edges cancel."""
    if not nodes:
        raise ValueError("no nodes to combine")
    shares = {}
    for name, node in nodes.items():
        try:
            position, h, sources = (node[key] for key in ("position", "h", "sources"))
        except (KeyError, TypeError):
            raise ValueError(f"node {name} needs position, h and sources") from None
        h = _array(h, f"{name} impulse sensitivity", 3)
        if not sources:
            raise ValueError(f"node {name} has no noise sources")
        share = {"white": 0.0, "flicker": 0.0, "sources": {}}
        for source, levels in sources.items():
            try:
                white, flicker = levels["white"], levels["flicker"]
            except (KeyError, TypeError):
                raise ValueError(f"{name}, {source}: needs white and flicker") from None
            white = _array(white, f"{name}, {source} white noise", 3)
            flicker = _array(flicker, f"{name}, {source} flicker noise", 3)
            if np.any(white < 0) or np.any(flicker < 0):
                raise ValueError(f"{name}, {source}: a noise level is negative")
            if not h.shape == white.shape == flicker.shape:
                raise ValueError(f"{name}, {source}: h, white and flicker differ in length")
            part = {"white": cycle_mean(position, h ** 2 * white) / (2 * math.pi) ** 2,
                    "flicker": cycle_mean(position, h * np.sqrt(flicker)) ** 2 / (2 * math.pi) ** 2}
            share["sources"][source] = part
            share["white"] += part["white"]
            share["flicker"] += part["flicker"]
        shares[name] = share
    return {"white": sum(share["white"] for share in shares.values()),
            "flicker": sum(share["flicker"] for share in shares.values()),
            "shares": shares}


# decks

def circuit(corner, code, supply):
    """The oscillator deck's lines ahead of its control block: ring, bank, output buffer and
    their loads at one code on a fixed ring supply, started by .ic."""
    lines = oscillator_bench().oscillator_deck(corner, code, PROBE_STEP, supply=supply).splitlines()
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(ends) != 1:
        raise spice.SimulationError("the oscillator deck no longer has one control block")
    return lines[:ends[0]]


def steady(lines):
    """The circuit on steady supplies and with no start-up condition, for .noise."""
    held, ramps = [], 0
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".ic":
            continue
        if words and words[0].lower() in ("vsupply", "vring"):
            ramp = line[line.lower().index("pwl("):].split(")")[0][4:].split()
            if len(ramp) != 4:
                raise spice.SimulationError(f"unexpected supply ramp in the oscillator deck: {line}")
            line = f"{words[0]} {words[1]} {words[2]} {ramp[-1]}"
            ramps += 1
        held.append(line)
    if ramps != 2:
        raise spice.SimulationError(f"{ramps} supply ramps in the oscillator deck, 2 expected")
    return held


def probe(corner, code, supply, name="ring_probe"):
    """Period, supply current and each node's charge a cycle of the running ring."""
    deck = circuit(corner, code, supply) + [
        ".control",
        f"tran {PROBE_STEP:g} {PROBE_TIME:g}",
        "wrdata probe.dat v(n1) i(vring)",
        ".endc",
        ".end",
    ]
    spice.run(name, "\n".join(deck) + "\n")
    t, (node, current) = spice.wrdata(spice.rundir() / name / "probe.dat", 2)
    edges = measure.crossings(t, node, supply / 2, "rise")
    edges = edges[edges >= PROBE_FROM]
    if len(edges) < 4:
        raise spice.SimulationError(f"{len(edges)} ring cycles after {PROBE_FROM:g} s in the probe run")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    power = measure.power_mw(t, current, supply, edges[0], edges[-1])
    drawn = power / 1e3 / supply
    charge = drawn * period / len(NODES)
    return period, drawn, _positive(charge, "swing charge")


def kick_plan(period, charge, start=KICK_START):
    """Kick centres, nodes and charges: the nodes in turn, KICK_SPACING cycles apart, each node's
    kicks stepping through the cycle."""
    plan = []
    count = KICKS_PER_NODE * len(NODES)
    for m in range(count):
        node, turn = m % len(NODES), m // len(NODES)
        offset = turn / KICKS_PER_NODE + node / count
        plan.append((start + (m * KICK_SPACING + offset) * period, NODES[node], charge))
    return plan


def kick_current(kicks):
    """Corners of a PWL current that holds a triangle of KICK_WIDTH and the kick's charge at each
    (centre, charge)."""
    points = [(0.0, 0.0)]
    half = KICK_WIDTH / 2
    for centre, charge in kicks:
        points += [(centre - half, 0.0), (centre, charge / half), (centre + half, 0.0)]
    times, currents = (np.array(column) for column in zip(*points))
    if np.any(np.diff(times) <= 0):
        raise ValueError("kicks overlap")
    return times, currents


def kick_source(node, kicks):
    """A PWL current source into node for kick_current(kicks)."""
    times, currents = kick_current(kicks)
    pwl = " ".join(f"{time:.15g} {current:.9g}" for time, current in zip(times, currents))
    return f"ikick_{node} 0 {node} pwl({pwl})"


def delivered(t, kicks):
    """The charge of each (centre, charge) kick as trap integrates it on the time points t."""
    t = _array(t, "time points", 2)
    if np.any(np.diff(t) <= 0):
        raise ValueError("time points are not strictly increasing")
    times, currents = kick_current(kicks)
    charges = []
    for centre, _ in kicks:
        first = np.searchsorted(t, centre - KICK_WIDTH / 2) - 1
        last = np.searchsorted(t, centre + KICK_WIDTH / 2)
        if first < 0 or last >= len(t):
            raise ValueError(f"the time points do not cover the kick at {centre:.6g} s")
        span = t[first:last + 1]
        charges.append(np.trapezoid(np.interp(span, times, currents), span))
    return np.array(charges)


def kick_run(corner, code, supply, period, plan, name="ring_kicks"):
    """The oscillator deck with the kicks of plan, in one transient. Returns its vectors."""
    sources = []
    for node in NODES:
        kicks = [(centre, charge) for centre, target, charge in plan if target == node]
        if kicks:
            sources.append(kick_source(node, kicks))
    stop = plan[-1][0] + (KICK_SPACING + 1) * period
    deck = circuit(corner, code, supply) + sources + [
        f".save {' '.join(f'v({node})' for node in NODES)}",
        ".control",
        "set filetype=binary",
        f"tran {MAX_STEP:g} {stop:.12g} 0 {MAX_STEP:g}",
        f"write kicks.raw {' '.join(f'v({node})' for node in NODES)}",
        ".endc",
        ".end",
    ]
    spice.run(name, "\n".join(deck) + "\n")
    vectors = spice.raw(spice.rundir() / name / "kicks.raw")
    if vectors["time"][-1] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"{name} stopped at {vectors['time'][-1]:.4g} s of {stop:.4g} s")
    return vectors


def ring_crossings(vectors, supply):
    """Rising and falling crossings of each ring node at half the supply; n1 rising first."""
    t = vectors["time"]
    keep = np.append(np.diff(t) > 0, True)
    series = []
    for node in NODES:
        wave = vectors[f"v({node})"]
        for edge in ("rise", "fall"):
            series.append(measure.crossings(t[keep], wave[keep], supply / 2, edge))
    return series


def bias_points(vectors, supply, before, positions):
    """Node voltages at each position of the last whole cycle of n1 that ends before `before`."""
    t = vectors["time"]
    keep = np.append(np.diff(t) > 0, True)
    t = t[keep]
    rise = measure.crossings(t, vectors["v(n1)"][keep], supply / 2, "rise")
    rise = rise[rise < before]
    if len(rise) < 2:
        raise spice.SimulationError("no whole cycle of the ring ahead of the first kick")
    start, period = rise[-2], rise[-1] - rise[-2]
    times = start + np.asarray(positions) * period
    return [{node: float(np.interp(time, t, vectors[f"v({node})"][keep])) for node in NODES}
            for time in times]


def operating_point(lines, name):
    """Every node voltage of a deck's operating point, by name, from an op run."""
    spice.run(name, "\n".join(lines + [".control", "op", "set filetype=binary", "write op.raw all", ".endc",
                                       ".end"]) + "\n")
    vectors = spice.raw(spice.rundir() / name / "op.raw")
    return {key[2:-1]: float(values[0]) for key, values in vectors.items()
            if key.startswith("v(") and "#" not in key}


def device_spectra(vectors, where):
    """Each device's noise density into the sensed node (A^2/Hz) and the 1/f term within it,
    from the vectors of a .noise plot run with a summary at every point. A device's total is
    the vector whose name, with an underscore, begins its parts' names. The totals must add up
    to the node's own spectrum."""
    try:
        spectrum = np.asarray(vectors["onoise_spectrum"], dtype=float) ** 2
    except KeyError:
        raise spice.SimulationError(f"{where}: no onoise_spectrum") from None
    names = {key[len("onoise_"):] for key in vectors if key.startswith("onoise_")} - {"spectrum"}
    parts = {}
    for name in names:
        device, _, part = name.rpartition("_")
        if device in names:
            parts.setdefault(device, set()).add(part)
    if not parts:
        raise spice.SimulationError(f"{where}: the noise plot holds no device's parts; "
                                    "was the summary asked for?")
    devices = {}
    for device, kinds in parts.items():
        total = np.asarray(vectors[f"onoise_{device}"], dtype=float) ** 2
        if not np.any(total > 0):
            continue
        flicker = (np.asarray(vectors[f"onoise_{device}_1overf"], dtype=float) ** 2 if "1overf" in kinds
                   else np.zeros_like(total))
        devices[device] = (total, flicker)
    if not any(np.any(flicker > 0) for _, flicker in devices.values()):
        raise spice.SimulationError(f"{where}: no device carries a 1overf noise term")
    summed = sum(total for total, _ in devices.values())
    if not np.allclose(summed, spectrum, rtol=1e-3, atol=0):
        worst = float(np.max(np.abs(summed / spectrum - 1)))
        raise spice.SimulationError(f"{where}: the devices' noise differs from the node's by up to "
                                    f"{100 * worst:.2f} %")
    return devices


def noise_run(corner, code, supply, points, nodes, name="ring_noise"):
    """.noise into each held node at each bias point: the noise current (A^2/Hz) of nodes[k]
    with every ring node held at points[k]. Returns the frequencies and, for each point, each
    device's total density and its 1/f term, by device name."""
    deck = steady(circuit(corner, code, supply))
    deck += [f"vhold_{node} {node} 0 {points[0][node]:.9g}{' ac 1' if node == NODES[0] else ''}"
             for node in NODES]
    deck += [f"hsense_{node} sense_{node} 0 vhold_{node} 1" for node in NODES]

    # With the ring's nodes held, every other node has the same operating point at every bias
    # point, so each .noise starts from the first point's, given as .nodeset. Without it each
    # operating point took dynamic gmin stepping, about 720 iterations and nine tenths of the
    # run, and the spectra came out the same to the last digit (tt, code 5, 0.4924 V).
    guesses = [f"v({node})={value:.9g}" for node, value in operating_point(deck, f"{name}_op").items()
               if node not in NODES and not node.startswith("sense_")]
    if not guesses:
        raise spice.SimulationError(f"{name}_op: the operating point holds no node voltage")
    deck += [".nodeset " + " ".join(guesses[k:k + 8]) for k in range(0, len(guesses), 8)]

    # a summary at every point puts each device's own spectrum in the plot
    deck += [".control", "set filetype=binary"]
    for k, (point, node) in enumerate(zip(points, nodes)):
        deck += [f"alter vhold_{other} dc = {point[other]:.9g}" for other in NODES]
        deck += [f"noise v(sense_{node}) vhold_{NODES[0]} dec {NOISE_PER_DECADE} "
                 f"{NOISE_START:g} {NOISE_STOP:g} 1",
                 f"setplot noise{2 * k + 1}",
                 f"write noise_{k}.raw all"]
    deck += [".endc", ".end"]
    spice.run(name, "\n".join(deck) + "\n")
    frequency, spectra = None, []
    for k in range(len(points)):
        where = f"{name} point {k}"
        vectors = spice.raw(spice.rundir() / name / f"noise_{k}.raw")
        f = np.asarray(vectors.get("frequency", []), dtype=float)
        if frequency is None:
            frequency = f
        elif len(f) != len(frequency) or not np.allclose(f, frequency):
            raise spice.SimulationError(f"{name}: the sweeps of points 0 and {k} differ")
        spectra.append(device_spectra(vectors, where))
    return frequency, spectra


# the two entry points

def lock_point(corner, code, supply, gain, target=5e9):
    """The ring supply at which band code `code` runs target on the oscillator deck, by secant
    from a first supply and gain (the model's at that code). Returns the code, supply and
    frequency, the gain between the last two runs, and the last run's period, ring current and
    swing charge.

    The secant reads the frequency on n1 and not on clkdiv as the search does. The output
    buffer's coupled input settles for tens of ns after start-up and stretches clkdiv's period
    meanwhile: clkdiv read 2450 ppm below n1 from 2 to 4 ns and 160 ppm below from 10 to 12 ns,
    while n1 moved 54 ppm (a 12 ns run of this deck at tt, code 5, 0.493 V, schematic)."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 16:
        raise ValueError(f"band code must be a whole number from 0 to 16, got {code!r}")
    supply = _positive(supply, "first ring supply")
    slope = _positive(gain, "first gain")
    last = None
    for run in range(LOCK_RUNS + 1):
        if not 0 < supply < corner["vdd"]:
            raise spice.SimulationError(f"code {code}: the secant asks for a ring supply of {supply:.4f} V")
        period, drawn, swing = probe(corner, code, supply, f"lock_{run}")
        f = 1 / period
        error = f / target - 1
        print(f"# lock code {code} supply {supply:.5f} v f_ghz {f / 1e9:.5f} error_ppm {error * 1e6:.0f}")
        if last is not None:
            slope = (f - last[1]) / (supply - last[0])
            if not slope > 0:
                raise spice.SimulationError(f"code {code} reads no rising supply gain near {supply:.4f} V: "
                                            f"{slope / 1e9:.2f} GHz/V")
            if abs(error) < LOCK_TOLERANCE:
                return {"code": int(code), "supply": float(supply), "f_hz": float(f), "gain": float(slope),
                        "period": period, "drawn": drawn, "swing": swing}
        last = (supply, f)
        step = (target - f) / slope
        supply += math.copysign(max(abs(step), LEAST_STEP), step)
    raise spice.SimulationError(f"code {code} is not within {LOCK_TOLERANCE:.0e} of {target / 1e9:g} GHz "
                                f"after {LOCK_RUNS + 1} runs: {f / 1e9:.5f} GHz at {last[0]:.5f} V")


def impulse_sensitivity(corner, code, supply, scale=1.0, name="ring_kicks", measured=None):
    """Kicks of scale times KICK_SHARE of the swing charge into each ring node in turn, in one
    transient. measured is the period, ring current and swing charge of a probe run at (code,
    supply), such as the lock point's last run; without it a probe runs first. Returns the plan,
    the charge each kick delivered, the fitted steps and the transient's vectors."""
    period, drawn, swing = probe(corner, code, supply) if measured is None else measured
    print(f"# probe f_ghz {1 / period / 1e9:.5f} ring_ma {drawn * 1e3:.4f} swing_fc {swing * 1e15:.2f}")
    plan = kick_plan(period, scale * KICK_SHARE * swing)
    vectors = kick_run(corner, code, supply, period, plan, name)
    t = vectors["time"]
    t = t[np.append(np.diff(t) > 0, True)]
    charges = np.zeros(len(plan))
    for node in NODES:
        mine = [k for k, (_, target, _) in enumerate(plan) if target == node]
        charges[mine] = delivered(t, [(plan[k][0], plan[k][2]) for k in mine])
    steps = phase_steps(ring_crossings(vectors, supply), [centre for centre, _, _ in plan], period)
    return plan, charges, steps, vectors


def constant_current(drawn, period, count=len(NODES)):
    """Mean square (rad^2/C^2) of the impulse sensitivity of a ring of `count` nodes whose every
    edge is a ramp at the ring's mean current: 2 pi / (I T) over the half swing before each of a
    node's two crossings, 1 / count of the cycle, and zero elsewhere."""
    drawn = _positive(drawn, "ring current")
    period = _positive(period, "period")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise ValueError(f"node count must be a whole number of at least 1, got {count!r}")
    return (2 * math.pi / (drawn * period)) ** 2 / count


def edge_shape(nodes, combined, drawn, period):
    """The measured impulse sensitivity against the constant-current one. Returns the ratio of
    the mean squares over all nodes and the white coefficient that the constant-current
    sensitivity gives with each node's noise as the measured h^2 weights it."""
    if not nodes:
        raise ValueError("no nodes")
    ramp = constant_current(drawn, period, len(nodes))
    squares, white = [], 0.0
    for name, node in nodes.items():
        square = cycle_mean(node["position"], _array(node["h"], f"{name} impulse sensitivity", 3) ** 2)
        if not square > 0:
            raise ValueError(f"node {name} has no impulse sensitivity")
        try:
            share = combined["shares"][name]["white"]
        except (KeyError, TypeError):
            raise ValueError(f"no white share for node {name}") from None
        squares.append(square)
        white += share * ramp / square
    return {"ratio": float(np.mean(squares)) / ramp, "white": white}


def figure_of_merit(white, f0, power, temp_c):
    """The ring's figure of merit from its 1/f^2 part, L(f) (f / f0)^2 P / 1 mW in dB, and the
    ring-oscillator bound 7.33 kT / 1 mW at temp_c, in dB."""
    white = _positive(white, "white coefficient")
    f0 = _positive(f0, "f0")
    power = _positive(power, "ring power")
    kelvin = _positive(temp_c + 273.15, "temperature")
    fom = 10 * math.log10(white / (2 * f0 ** 2) * power / 1e-3)
    bound = 10 * math.log10(BOUND_FACTOR * noise.BOLTZMANN * kelvin / 1e-3)
    return fom, bound


def ring_noise(corner, code, supply, measured=None):
    """The free-running ring's phase noise at (code, supply): S_phi(f) = white / f^2 +
    flicker / f^3 (rad^2/Hz), with the impulse sensitivity of each node, the noise of every
    device into it, each node's share, the figure of merit against the bound and the
    calibration of the method. measured is as for impulse_sensitivity."""
    if measured is None:
        measured = probe(corner, code, supply)
    plan, charges, steps, vectors = impulse_sensitivity(corner, code, supply, measured=measured)
    if not np.all(charges > 0):
        raise ValueError("a kick delivered no charge")
    h = steps["phase"] / charges
    f0 = 1 / float(np.mean(steps["period"]))
    relative = steps["spread"] / np.abs(steps["delay"])
    print(f"# kicks {len(plan)} of {plan[0][2] * 1e15:.3f} fc, {np.min(charges) / plan[0][2]:.3f} to "
          f"{np.max(charges) / plan[0][2]:.3f} of it delivered, f0_ghz {f0 / 1e9:.5f}, "
          f"fit residual {np.median(steps['residual']) * 1e15:.2f} fs rms, median standard error "
          f"of a step {np.median(relative) * 100:.2f} %")

    points = bias_points(vectors, supply, plan[0][0] - KICK_GUARD, steps["position"])
    frequency, spectra = noise_run(corner, code, supply, points, [node for _, node, _ in plan])
    levels = []
    low = frequency <= FLICKER_TOP
    for spectrum in spectra:
        largest = max(float(np.mean(flicker[low] * frequency[low])) for _, flicker in spectrum.values())
        levels.append({device: device_noise(frequency, total, flicker, f0, FLICKER_LEAST * largest)
                       for device, (total, flicker) in spectrum.items()})

    nodes, isf = {}, {}
    for node in NODES:
        mine = [k for k, (_, target, _) in enumerate(plan) if target == node]
        mine = [mine[k] for k in np.argsort(steps["position"][mine])]
        isf[node] = {"phase": steps["position"][mine], "h": h[mine], "charge": charges[mine]}
        devices = sorted({device for k in mine for device in levels[k]})
        sources = {device: {"white": np.array([levels[k].get(device, (0.0, 0.0))[0] for k in mine]),
                            "flicker": np.array([levels[k].get(device, (0.0, 0.0))[1] for k in mine])}
                   for device in devices}
        nodes[node] = {"position": isf[node]["phase"], "h": isf[node]["h"], "sources": sources}
    combined = combine(nodes)
    for node in NODES:
        share = combined["shares"][node]
        share["isf_rms"] = math.sqrt(cycle_mean(nodes[node]["position"], nodes[node]["h"] ** 2))
        share["isf_mean"] = cycle_mean(nodes[node]["position"], nodes[node]["h"])
        print(f"# {node} isf_rms {share['isf_rms']:.4g} rad/c isf_mean {share['isf_mean']:.4g} rad/c "
              f"white {share['white']:.4g} flicker {share['flicker']:.4g} from {len(share['sources'])} devices")
    largest = sorted(((part["flicker"], f"{device} into {node}")
                      for node in NODES for device, part in combined["shares"][node]["sources"].items()),
                     reverse=True)[:4]
    print("# largest flicker sources " + ", ".join(f"{name} {value:.4g}" for value, name in largest))

    period, drawn, _ = measured
    power = drawn * supply
    white = _positive(combined["white"], "white coefficient")
    flicker = _positive(combined["flicker"], "flicker coefficient")
    fom, bound = figure_of_merit(white, f0, power, corner["temp"])

    # The bound is read against a ring whose edges are ramps at its mean current, with the
    # ring's own noise. That ring read 7.12 kT / P, 0.12 dB under the bound, and the measured
    # h^2 was 0.70 of the ramp's: the edges are steepest at the crossing, 2.2 mA rising and
    # 2.8 mA falling against 1.73 mA mean (tt, code 5, 0.4924 V, schematic).
    shape = edge_shape(nodes, combined, drawn, period)
    ramp_fom, _ = figure_of_merit(shape["white"], f0, power, corner["temp"])
    result = {
        "f0_hz": f0,
        "white": white,
        "flicker": flicker,
        "flicker_corner_hz": flicker / white,
        "power_w": power,
        "fom_db": fom,
        "bound_db": bound,
        "isf_shape_db": 10 * math.log10(shape["ratio"]),
        "ramp_fom_db": ramp_fom,
        "isf": isf,
        "kicks": len(plan),
        "shares": combined["shares"],
    }
    print(f"# ring white {white:.4g} rad2hz flicker {flicker:.4g} rad2hz2, "
          f"{float(noise.dbc_per_hz(noise.free_running(1e6, white, flicker))):.1f} dbc/hz at 1 mhz, "
          f"flicker corner {result['flicker_corner_hz'] / 1e3:.1f} khz, fom {fom:.2f} db on {power * 1e3:.4f} mw "
          f"against {bound:.2f} db")
    print(f"# ring h^2 {result['isf_shape_db']:.2f} db against edges at the mean current, which would read "
          f"fom {ramp_fom:.2f} db")

    mark = spice.cpu_seconds()
    flat = {node: {"position": nodes[node]["position"], "h": nodes[node]["h"],
                   "sources": {"injected": {"white": np.ones(len(nodes[node]["h"])),
                                            "flicker": np.zeros(len(nodes[node]["h"]))}}}
            for node in NODES}
    result["calibration"] = calibration.calibrate(circuit(corner, code, supply), supply, period,
                                                  combine(flat)["white"])
    result["calibration"]["cpu_s"] = spice.cpu_seconds() - mark
    return result
