"""Edge timing noise of the phase detector, the divider path and the output buffer, from .noise
at each stage's crossing with the stage's inputs and output held at their transient values."""

import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
for folder in ("benches", "model"):
    if str(ROOT / folder) not in sys.path:
        sys.path.insert(0, str(ROOT / folder))

import fit  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

F_REF = fit.F_REF
N_DIV = 20
F0 = N_DIV * F_REF

# noise sweep, and the band over which white plus 1/f is fitted
START = 1e3
STOP = 10e9
PER_DECADE = 10
FIT_STOP = 1e9
FIT_ERROR = 0.3

# edges
# an edge further back than MAX_GAP from the next stage's belongs to an earlier cycle
LOW, HIGH = 0.2, 0.8
MAX_GAP = 100e-12
LEAST_SWING = 0.1

# ring, output buffer and dividers, one run
# At a 2 ps step the divider's and the output buffer's edge sigmas read within 1.1% of a run at
# 0.25 ps and their flicker coefficients within 3.3%, and jitter_ps did not move in its four
# digits (tt and ff_hot at the lock point, schematic), for about 30% less CPU than at 1 ps.
RING_STEP = 2e-12
RAMP = 100e-12
RING_SETTLE = 0.5e-9
RELEASE = 1.0e-9
RELEASE_EDGE = 20e-12
# the count's second fb edge comes 6.51 ns after the release at tt, and the run ends 0.49 ns
# later
COUNT_CYCLES = 14 + N_DIV + 1
CHGTOL = 1e-17

# the phase detector's edges after its power-up has cleared
PFD_FROM = fit.PFD_FROM
# At 2 ps the detector's edge sigma read within 0.4% of a run at 0.25 ps (ff_hot) and of one at
# 0.5 ps (tt, where 0.25 ps stalled on vdd at 3.02 ns), schematic.
PFD_STEP = 2e-12

# stage lists: instance chain, output node, edge of the output
OUTBUF = (("xout", "outbuf"),)
PRESCALER = (("xpre", "tspc4"),)
COUNTER = (("xcnt", "div456"),)
SLAVE = (("xcnt", "div456"), ("xff2", "div456_dff"))
DETECTOR = (("xpfd", "pfd"),)

DIVIDER_PATH = (
    (OUTBUF, "r", "rise"),
    (OUTBUF, "ck", "fall"),
    (OUTBUF, "clkdiv", "rise"),
    (PRESCALER, "q1", "fall"),
    (PRESCALER, "c2", "rise"),
    (PRESCALER, "q2", "fall"),
    (PRESCALER, "clk4", "rise"),
    (COUNTER, "ckb", "fall"),
    (COUNTER, "ck", "rise"),
    (SLAVE, "qn", "fall"),
    (COUNTER, "fb", "rise"),
)
OUTBUF_PATH = (
    (OUTBUF, "r", "fall"),
    (OUTBUF, "ck", "rise"),
    (OUTBUF, "g", "fall"),
    (OUTBUF, "t1", "rise"),
    (OUTBUF, "t2", "fall"),
    (OUTBUF, "clkout", "rise"),
)


def detector_paths(side):
    """The set and reset edges of one output. The reset chain up to rst is common to UP and DN,
    so it moves both pulse widths alike and is left out."""
    near = {"up": ("refn", "ref_set", "upn", "upa", "upc", "up"),
            "dn": ("fbn", "fb_set", "dnn", "dna", "dnc", "dn")}[side]
    rise = tuple((DETECTOR, node, edge) for node, edge in zip(near, ("fall", "rise") * 3))
    fall = tuple((DETECTOR, node, edge) for node, edge in zip(near[2:], ("rise", "fall") * 2))
    return rise, fall


# per-stage arithmetic

def _positive(value, name, allow_zero=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value) or value < 0 or (value == 0 and not allow_zero):
        raise ValueError(f"{name} must be finite and {'not negative' if allow_zero else 'positive'}, "
                         f"got {value}")
    return value


def stage_noise(white, flicker, tau, current):
    """White edge sigma (s) and slow timing coefficient (s^2) of one stage whose charging current
    has noise white + flicker / f (A^2/Hz) and which moves from 20% to 80% in tau."""
    white = _positive(white, "white current noise")
    flicker = _positive(flicker, "flicker coefficient", allow_zero=True)
    tau = _positive(tau, "transition time")
    try:
        current = abs(float(current))
    except (TypeError, ValueError):
        raise ValueError(f"charging current is not a number: {current!r}") from None
    current = _positive(current, "charging current")
    return math.sqrt(white * tau / (2 * current ** 2)), flicker * tau ** 2 / current ** 2


def charging_current(current, edge):
    """Size of the held output's current, which must flow into the node on a rise and out of it
    on a fall (ngspice's source current is positive into its positive terminal)."""
    try:
        current = float(current)
    except (TypeError, ValueError):
        raise ValueError(f"charging current is not a number: {current!r}") from None
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    if not math.isfinite(current) or current == 0 or (current > 0) != (edge == "rise"):
        raise ValueError(f"a held current of {current:.4g} A does not drive a {edge}")
    return abs(current)


def path_noise(stages):
    """Independent stages added: sigma (s) and flicker coefficient (s^2) of the path's edge.
    stages: (name, sigma_s, flicker_s2) for each stage."""
    if not stages:
        raise ValueError("a path needs at least one stage")
    names, variance, flicker = set(), 0.0, 0.0
    for entry in stages:
        if len(entry) != 3:
            raise ValueError(f"a stage is (name, sigma_s, flicker_s2), got {entry!r}")
        name, sigma, slow = entry
        if not isinstance(name, str) or not name or name in names:
            raise ValueError(f"stage name {name!r} is empty, not text or given twice")
        names.add(name)
        variance += _positive(sigma, f"{name} sigma") ** 2
        flicker += _positive(slow, f"{name} flicker", allow_zero=True)
    return math.sqrt(variance), flicker


def white_and_flicker(frequency, density, stop=FIT_STOP, error=FIT_ERROR):
    """W and K of density = W + K / f (A^2/Hz), fitted on relative error up to stop."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise ValueError(f"frequency {frequency.shape} and density {density.shape} do not match")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("a noise spectrum holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise ValueError("a noise spectrum needs rising positive frequencies and positive densities")
    inside = frequency <= stop
    if np.count_nonzero(inside) < 4 or frequency[0] * 100 > stop:
        raise ValueError(f"a noise spectrum needs two decades and four points below {stop:.3g} Hz")
    f, s = frequency[inside], density[inside]
    rows = np.column_stack([1 / s, 1 / (f * s)])
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(s), rcond=None)
    if white <= 0 or flicker <= 0:
        raise ValueError(f"the spectrum is not white plus 1/f (W {white:.3g}, K {flicker:.3g})")
    worst = float(np.max(np.abs((white + flicker / f) / s - 1)))
    if worst > error:
        raise ValueError(f"white plus 1/f misses the spectrum by {100 * worst:.0f}% below {stop:.3g} Hz")
    return float(white), float(flicker)


# edges on waveforms

def stage_edges(t, waveforms, path, after, max_gap=MAX_GAP, least_swing=LEAST_SWING):
    """Crossing of each stage of path at its own mid-swing: the last stage's first edge after
    `after`, and each earlier stage's last edge of its kind before the next stage's.

    waveforms: {node: voltages on t}; path: (node, 'rise' or 'fall') in signal order. Returns a
    dict a stage with node, edge, time, level, low, high and tau (20% to 80%)."""
    if not path:
        raise ValueError("an empty path has no edges")
    found = []
    limit = None
    for node, edge in reversed(path):
        if node not in waveforms:
            raise ValueError(f"no waveform of {node}")
        v = np.asarray(waveforms[node], dtype=float)
        if v.shape != np.shape(t) or not np.all(np.isfinite(v)):
            raise ValueError(f"the waveform of {node} is not finite or does not match the time axis")
        low, high = float(np.min(v)), float(np.max(v))
        if high - low < least_swing:
            raise ValueError(f"{node} swings {1e3 * (high - low):.1f} mV, too little for an edge")
        level = (low + high) / 2
        times = measure.crossings(t, v, level, edge)
        if limit is None:
            times = times[times > after]
            if len(times) == 0:
                raise ValueError(f"no {edge} of {node} after {after * 1e9:.4g} ns")
            when = times[0]
        else:
            times = times[times < limit]
            if len(times) == 0 or limit - times[-1] > max_gap:
                raise ValueError(f"no {edge} of {node} within {max_gap * 1e12:.0f} ps before "
                                 f"{limit * 1e9:.4f} ns")
            when = times[-1]
        found.append({"node": node, "edge": edge, "time": float(when), "level": level, "low": low,
                      "high": high, "tau": transition(t, v, low, high, edge, when)})
        limit = when
    return found[::-1]


def transition(t, v, low, high, edge, when):
    """20% to 80% time of the edge of v that crosses mid-swing at when."""
    first, second = (LOW, HIGH) if edge == "rise" else (HIGH, LOW)
    start = measure.crossings(t, v, low + first * (high - low), edge)
    stop = measure.crossings(t, v, low + second * (high - low), edge)
    start, stop = start[start <= when], stop[stop >= when]
    if len(start) == 0 or len(stop) == 0:
        raise ValueError(f"the {edge} at {when * 1e9:.4f} ns does not span 20% to 80% of its swing")
    return _positive(stop[0] - start[-1], "transition time")


# netlist

def cells(text):
    """{subckt: (ports, element lines)} of a netlist, lower case, comments and $ notes dropped."""
    lines = []
    for line in text.lower().split("\n"):
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    found, name = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            name = words[1]
            found[name] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0] == ".ends":
            name = None
        elif name is not None:
            found[name][1].append(words)
    return found


def _terminals(words):
    """Channel terminals, gate and body of an element; X lines give their nodes as gates."""
    kind = words[0][0]
    if kind == "n":
        return [words[1], words[3]], [words[2]], [words[4]]
    if kind == "r":
        return [words[1], words[2]], [], []
    if kind == "c":
        return [], [], [words[1], words[2]]
    if kind == "x":
        return [], [w for w in words[1:-1] if "=" not in w], []
    raise ValueError(f"element {words[0]} of a kind that a stage cannot hold")


def _instance(words):
    nodes = [w for w in words[1:] if "=" not in w]
    return nodes[:-1], nodes[-1]


def _channel_ports(library, subckt, seen=()):
    """Ports of subckt that reach a channel inside it or inside its own instances."""
    if subckt not in library:
        raise ValueError(f"no .subckt {subckt} in the cells netlist")
    if subckt in seen:
        raise ValueError(f"{subckt} instantiates itself")
    ports, body = library[subckt]
    reached = set()
    for words in body:
        if words[0][0] == "x":
            nodes, child = _instance(words)
            inner = _channel_ports(library, child, seen + (subckt,))
            reached.update(node for node, port in zip(nodes, library[child][0]) if port in inner)
        elif words[0][0] in "nr":
            reached.update(_terminals(words)[0])
    return set(ports) & reached


def stage_group(library, subckt, output):
    """Elements that drive output in subckt (its channel-connected group), with the nodes held at
    their transient values and the internal nodes left to the operating point.

    A node is held if it is a port, the gate of a device or a node of an instance; every other
    node joined to output through a channel is internal."""
    if subckt not in library:
        raise ValueError(f"no .subckt {subckt} in the cells netlist")
    ports, body = library[subckt]
    gates = set(ports)
    for words in body:
        if words[0][0] in "nx":
            gates.update(_terminals(words)[1])
    for words in body:
        if words[0][0] == "x":
            nodes, child = _instance(words)
            inner = _channel_ports(library, child)
            if any(node == output and port in inner for node, port in zip(nodes, library[child][0])):
                raise ValueError(f"{output} in {subckt} is driven inside {words[0]}, which a stage "
                                 f"does not follow")

    group, internal, frontier = [], set(), [output]
    while frontier:
        node = frontier.pop()
        for words in body:
            if words in group or words[0][0] not in "nr":
                continue
            channel = _terminals(words)[0]
            if node not in channel:
                continue
            group.append(words)
            for other in channel:
                if other != output and other not in internal and other not in gates:
                    internal.add(other)
                    frontier.append(other)
    if not any(words[0][0] == "n" for words in group):
        raise ValueError(f"no device drives {output} in {subckt}")
    for words in body:
        if words[0][0] == "c" and words not in group and set(words[1:3]) & internal:
            group.append(words)

    held = set()
    for words in group:
        channel, gate, other = _terminals(words)
        held.update(n for n in channel + gate + other if n != output and n not in internal)
    return group, sorted(held), sorted(internal)


def resolve(library, chain, node, top):
    """Top-level name of a node inside the instance chain [(instance, subckt), ...]; top gives
    the top-level nodes of each first instance."""
    names = [instance for instance, _ in chain]
    for depth in range(len(chain) - 1, -1, -1):
        instance, subckt = chain[depth]
        ports = library[subckt][0]
        if node not in ports:
            return "v(" + ".".join(names[:depth + 1] + [node]) + ")"
        if depth == 0:
            nodes = top[instance]
        else:
            parent = library[chain[depth - 1][1]][1]
            lines = [w for w in parent if w[0] == instance]
            if not lines:
                raise ValueError(f"no instance {instance} in {chain[depth - 1][1]}")
            nodes = _instance(lines[0])[0]
        if len(nodes) != len(ports):
            raise ValueError(f"{instance} has {len(nodes)} nodes for the {len(ports)} ports of {subckt}")
        node = nodes[ports.index(node)]
    return "0" if node == "0" else f"v({node})"


# decks

def _instances(top):
    return "\n".join(f"{instance} {' '.join(nodes)} {subckt}" for instance, (subckt, nodes) in top.items())


def clock_top():
    return {
        "xring": ("ring", ["n1", "n2", "n3", "vreg", "0"]),
        "xbank": ("bank", ["n1", "n2", "n3", "row4", "row3", "row2", "row1", "row0", "col3", "col2",
                           "col1", "col0", "vdd", "0"]),
        "xout": ("outbuf", ["n1", "n2", "n3", "en", "clkout", "clkdiv", "vdd", "0"]),
        "xpre": ("tspc4", ["clkdiv", "rst", "clk4", "vdd", "0"]),
        "xcnt": ("div456", ["clk4", "rst", "nsel1", "nsel0", "fb", "vdd", "0"]),
    }


def clock_deck(code, supply, vectors):
    """Ring at (code, supply) through the output buffer into the spine and the dividers at N = 20,
    released from restart once the ring runs."""
    top = clock_top()
    stop = RELEASE + COUNT_CYCLES / F0
    rest = f"0 0 {RELEASE * 1e9:.4f}n 0 {(RELEASE + RELEASE_EDGE) * 1e9:.4f}n {{vdd}}"
    return f"""edge noise: ring at code {code} and {supply:.5f} V into the buffer and dividers
{spice.preamble()}
vdd vdd 0 pwl(0 0 {RAMP * 1e9:g}n {{vdd}})
vring vreg 0 pwl(0 0 {RAMP * 1e9:g}n {supply:.6f})
{fit.drivers({"en": 1, "nsel1": 0, "nsel0": 1, **fit.bank_pins(code)})}
vrst rst_in 0 pwl({rest})
xrst 0 vdd rst_in rst INVx1_ASAP7_75t_R

{_instances(top)}

* loads: clock spine, and the detector's two input inverters on fb
cspine clkout 0 {{20f*cscale}}
nfb0n fbl0 fb 0 0 nmos_rvt l=20n nfin=2
nfb0p fbl0 fb vdd vdd pmos_rvt l=20n nfin=2
nfb1n fbl1 fb 0 0 nmos_rvt l=20n nfin=2
nfb1p fbl1 fb vdd vdd pmos_rvt l=20n nfin=2
cw_n1 n1 0 {{wire_c}}
cw_n2 n2 0 {{wire_c}}
cw_n3 n3 0 {{wire_c}}
cw_vreg vreg 0 {{wire_c}}
cw_clkdiv clkdiv 0 {{wire_c}}
cw_clk4 clk4 0 {{wire_c}}
cw_fb fb 0 {{wire_c}}

* the supplies ramp up from zero, because the dividers' states give the operating point no
* unique answer, and a kick after the ramp starts the ring
ikick 0 n1 pulse(0 200u {RAMP * 1e9:g}n 5p 5p 20p)

.options method=trap chgtol={CHGTOL:g}
.control
set filetype=binary
tran {RING_STEP:g} {stop:.5g} 0 {RING_STEP:g}
write clock.raw {" ".join(vectors)}
.endc
.end
"""


def detector_top():
    return {"xpfd": ("pfd", ["ref", "fb", "up", "dn", "upb", "dnb", "ref_late", "fb_late", "vdd", "0"])}


def detector_deck(vectors):
    """The model fit's phase detector run (REF and FB in phase through kit inverters, pump and
    lock detector loads), writing the given vectors."""
    deck = fit.pfd_deck(PFD_STEP)
    wanted = "write pfd.raw v(ref) v(fb) v(up) v(dn) v(ref_late) v(fb_late)"
    if wanted not in deck:
        raise ValueError("the phase detector deck of model/fit.py no longer writes its waveforms as "
                         "this module expects")
    return deck.replace(wanted, f"write pfd.raw {' '.join(vectors)}")


def saved(library, paths, top):
    """Vectors that the stages of paths need: each output and every node held for it."""
    found = set()
    for path in paths:
        for chain, node, _ in path:
            found.add(resolve(library, chain, node, top))
            held = stage_group(library, chain[-1][1], node)[1]
            found.update(resolve(library, chain, other, top) for other in held)
    found.discard("0")
    return sorted(found)


def hold_deck(library, stages, top, vectors, t):
    """Every stage's group with its held nodes at their values at the stage's crossing, the
    operating point, and one .noise a stage on the current into its held output."""
    lines, control = [], []
    for k, stage in enumerate(stages):
        subckt = stage["chain"][-1][1]
        group, held, internal = stage_group(library, subckt, stage["node"])
        names = {stage["node"]: f"o{k}"}
        lines.append(f"* {stage['name']}")
        for j, node in enumerate(held):
            where = resolve(library, stage["chain"], node, top)
            if where == "0":
                names[node] = "0"
                continue
            if where not in vectors:
                raise ValueError(f"{stage['name']}: no vector {where} in the run")
            names[node] = f"h{k}_{j}"
            lines.append(f"vh{k}_{j} h{k}_{j} 0 {np.interp(stage['time'], t, vectors[where]):.6f}")
        names.update({node: f"i{k}_{node}" for node in internal})
        lines.append(f"vo{k} o{k} 0 {stage['level']:.6f}")
        lines.append(f"hs{k} s{k} 0 vo{k} 1")
        for words in group:
            kind = words[0][0]
            count = 4 if kind == "n" else 2
            nodes = [names[n] for n in words[1:1 + count]]
            lines.append(" ".join([f"{kind}{k}_{words[0]}", *nodes, *words[1 + count:]]))
        control.append(f"noise v(s{k}) vnoise dec {PER_DECADE} {START:g} {STOP:g}")
        control.append(f"setplot noise{2 * k + 1}")
        control.append(f"wrdata stage{k}.txt onoise_spectrum")
    currents = [f"let current{k} = i(vo{k})\nprint current{k}" for k in range(len(stages))]
    return f"""edge noise: stages held at their crossings
{spice.preamble()}
vnoise nin 0 dc 0 ac 1
{chr(10).join(lines)}

.control
op
{chr(10).join(currents)}
{chr(10).join(control)}
.endc
.end
"""


# runs

def _traced(t, vectors, library, top, path, after):
    waveforms, order = {}, []
    for chain, node, edge in path:
        where = resolve(library, chain, node, top)
        if where not in vectors:
            raise ValueError(f"no vector {where} in the run")
        waveforms[where] = vectors[where]
        order.append((where, edge))
    found = stage_edges(t, waveforms, order, after)
    for entry, (chain, node, edge) in zip(found, path):
        entry["name"] = f"{entry['node'][2:-1]} {edge}"
        entry.update(chain=chain, node=node)
    return found


def held_noise(name, library, stages, top, vectors, t):
    """sigma_s and flicker_s2 of each stage, from one deck of held stages."""
    folder = spice.rundir() / name
    log = spice.run(name, hold_deck(library, stages, top, vectors, t))
    found = spice.measures(log)
    for k, stage in enumerate(stages):
        if f"current{k}" not in found:
            raise ValueError(f"{stage['name']}: the held output's current is missing from the log")
        current = charging_current(found[f"current{k}"], stage["edge"])
        f, (amplitude,) = spice.wrdata(folder / f"stage{k}.txt", 1)
        if len(f) < PER_DECADE * math.log10(STOP / START):
            raise ValueError(f"{stage['name']}: {len(f)} points in the noise sweep")
        white, flicker = white_and_flicker(f, amplitude ** 2)
        sigma, slow = stage_noise(white, flicker, stage["tau"], current)
        stage.update(current=current, white=white, flicker=flicker, sigma=sigma, slow=slow,
                     top=float(amplitude[-1] ** 2 / white))
        load = current * stage["tau"] / ((HIGH - LOW) * (stage["high"] - stage["low"]))
        print(f"# {stage['name']}: I {current * 1e6:.2f} uA, tau {stage['tau'] * 1e12:.2f} ps, "
              f"load {load * 1e15:.2f} fF, "
              f"W {white:.3g} A2/Hz, K {flicker:.3g} A2, S(10 GHz)/W {stage['top']:.2f}, "
              f"sigma {sigma * 1e15:.1f} fs, K_t {slow:.3g} s2")
    return stages


def _result(stages, rate):
    sigma, slow = path_noise([(s["name"], s["sigma"], s["slow"]) for s in stages])
    return {"sigma_s": sigma, "flicker_s2": slow, "rate_hz": rate,
            "stages": [(s["name"], s["sigma"]) for s in stages]}


def clock_paths(library, code, supply, vdd):
    top = {instance: nodes for instance, (_, nodes) in clock_top().items()}
    spice.run("edges_clock", clock_deck(code, supply, saved(library, (DIVIDER_PATH, OUTBUF_PATH), top)))
    vectors = spice.raw(spice.rundir() / "edges_clock" / "clock.raw")
    t = vectors["time"]
    keep = np.append(np.diff(t) > 0, True)
    t = t[keep]
    vectors = {name: values[keep] for name, values in vectors.items()}
    late = t >= RING_SETTLE
    t, vectors = t[late], {name: values[late] for name, values in vectors.items()}

    # two fb edges a count apart
    fb = measure.crossings(t, vectors["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > RELEASE]
    clock = measure.crossings(t, vectors["v(clkdiv)"], vdd / 2, "rise")
    if len(fb) < 2:
        raise ValueError(f"{len(fb)} fb edges after the divider's restart, 2 needed")
    cycles = np.count_nonzero((clock > fb[0]) & (clock <= fb[1]))
    if cycles != N_DIV:
        raise ValueError(f"{cycles} clkdiv cycles between fb edges, {N_DIV} expected")
    f0 = measure.frequency(t, vectors["v(clkdiv)"], vdd / 2, RELEASE)
    print(f"# ring at code {code} and {supply:.4f} V runs {f0 / 1e9:.4f} GHz (schematic, run edges_clock)")

    divider = _traced(t, vectors, library, top, DIVIDER_PATH, (fb[0] + fb[1]) / 2)
    output = _traced(t, vectors, library, top, OUTBUF_PATH, fb[0])
    stages = held_noise("edges_clock_held", library, divider + output, top, vectors, t)
    return stages[:len(divider)], stages[len(divider):]


def detector_path(library):
    top = {instance: nodes for instance, (_, nodes) in detector_top().items()}
    paths = [path for side in ("up", "dn") for path in detector_paths(side)]
    spice.run("edges_pfd", detector_deck(saved(library, paths, top)))
    vectors = spice.raw(spice.rundir() / "edges_pfd" / "pfd.raw")
    t = vectors["time"]
    keep = (np.append(np.diff(t) > 0, True)) & (t >= PFD_FROM - 0.5e-9)
    t = t[keep]
    vectors = {name: values[keep] for name, values in vectors.items()}

    stages = []
    for side in ("up", "dn"):
        rise, fall = detector_paths(side)
        rising = _traced(t, vectors, library, top, rise, PFD_FROM)
        stages += rising
        stages += _traced(t, vectors, library, top, fall, rising[-1]["time"])
    return held_noise("edges_pfd_held", library, stages, top, vectors, t)


def edge_noise(corner, code, supply):
    """Timing noise of the phase detector's, the divider's and the output buffer's edges at the
    lock point (code, ring supply): {path: {sigma_s, flicker_s2, rate_hz, stages}}."""
    begin = spice.cpu_seconds()
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 16:
        raise ValueError(f"band code must be a whole number from 0 to 16, got {code!r}")
    supply = _positive(supply, "ring supply")
    if supply >= corner["vdd"]:
        raise ValueError(f"ring supply {supply} V is not below vdd {corner['vdd']} V")
    spice.preamble()
    library = cells(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    print("# edge noise: an estimate from .noise at each stage's crossing, not a transient's jitter")

    divider, output = clock_paths(library, code, supply, corner["vdd"])
    detector = detector_path(library)
    result = {"pfd": _result(detector, F_REF), "divider": _result(divider, F_REF),
              "outbuf": _result(output, F0)}
    for name, entry in result.items():
        print(f"# {name}: sigma {entry['sigma_s'] * 1e15:.1f} fs, K_t {entry['flicker_s2']:.3g} s2, "
              f"rate {entry['rate_hz'] / 1e6:g} MHz")
    print(f"# edge noise cpu {spice.cpu_seconds() - begin:.1f} s")
    return result
