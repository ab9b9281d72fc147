"""Parked-ring bench: regulator, ring, bank, output buffer and dividers while vctrl falls from the
bottom of the window to the pump's floor and returns, as after a lost reference, and with vctrl
held at the floor, from the level where vreg settles there."""

import os
import sys
import time

import numpy as np

import measure
import spice

N_DIV = 20
NSEL = {16: (0, 0), 20: (0, 1), 24: (1, 0)}

# band code and trim that the loop bench locks on at N = 20 (CI run of commit ee9c7a9)
LOCKED = {"tt": (5, 40), "ss": (2, 52), "ss_cold": (3, 38), "ff": (11, 36), "ff_hot": (9, 49)}

VBOTTOM = 0.40
VLO = 0.44

# pump floor: DN held on into a small capacitor from the window's bottom until vctrl settles
FLOOR_LOAD = 1e-12
FLOOR_STEP = 5e-12
FLOOR_TIME = 30e-9
FLOOR_CHECK = 5e-9
FLOOR_SETTLED = 1e-4

# vctrl falls and returns at 20 V/us, fifty times the pump's fastest fall, to keep the run short.
# Falling, the regulator only sources current, so vreg falls no faster than the ring discharges
# its 200 pF (1 to 2 V/us near 0.35 V) at any of these rates, and vctrl's rate sets only how low
# vreg gets before the return (0.316 V at ss_cold, 0.288 V at half the rate, with the same counts).
# The floor held from its settled level is where every fall ends. PARKED_CHECK runs
# the ramp alone at half the rate or at a finer step.
RATE = 20e6
STEP_PS = 5
CHECKS = {"": (RATE, STEP_PS), "half-rate": (RATE / 2, STEP_PS), "fine-step": (RATE, 2)}
SETTLE = 6e-9
FLOOR_TOUCH = 10e-9
RETURN_HOLD = 12e-9
# the floor held: trapezoidal steps of 10 to 100 ps stalled where the restorer switches on the
# slow ring (ibias, the bank's plates), and Gear's rule at 20 ps ran through
PARK_STEP_PS = 20
PARK_PRESCALER_PERIODS = 2
PARK_DRIFT = 50e-9

# The floor held starts where vreg settles, as a lost reference leaves the loop parked for
# microseconds. Started from the regulator's static output, vreg fell toward its settled level
# with a time constant of 860 ns at ss_cold and 107 ns at ff_hot, since the regulator only sources
# current and the ring alone pulls vreg down, and at ss_cold it still moved 0.63 mV in the last
# 50 ns of 400. The ring on a held supply that falls slowly from the static output gives its mean
# current a cycle, and the hold starts where that meets the regulator's own current into vreg.
# That level read 0.1604 V at ss_cold and 0.1548 V at ff_hot, where exponential fits to the holds
# from the static output put 0.1592 and 0.1548 V. The deck's power-up lifts vreg within its first
# nanosecond, by 1.2 mV at ss_cold and 2.9 mV at ff_hot, and a preset on the pass device's gate
# did not change it. A hold from the settled level read that lift settling back, -0.44 mV over
# the last 50 ns of 150 at ff_hot, so the hold starts lower by the lift that a short run of the
# same deck reads at LIFT_TIME. The hold lasts PARK_CYCLES ring cycles at the level found, enough for the
# prescaler's periods after its release, and no less than PARK_LEAST.
BALANCE_SPAN = 0.03
BALANCE_TIME = {"ss_cold": 300e-9, "ff_hot": 40e-9}
BALANCE_SWEEP_STEP = 0.5e-3
PARK_CYCLES = 14
PARK_LEAST = 150e-9
LIFT_TIME = 2e-9
PRESCALER = 4
RELEASE = 3e-9
RING_FROM = 3e-9
EDGE_PS = 20
RECORDED = ["v(vctrl)", "v(vreg)", "v(n1)", "v(n2)", "v(clkdiv)", "v(clk4)", "v(fb)"]

# regulator's static output at the floor
STATIC_STEP = 0.01
STATIC_GUESS = 0.2

# start-up and solver
SUPPLY_RAMP = 1e-9
RING_KICK = 0.01
PLATE_SHARE = 0.425
CHGTOL = 1e-17
CSHUNT = 1e-16

# the watch
FASTEST_FALL = 0.4e6
WATCH_EDGES = 8
SYNC_EDGES = 3
FB_GAP_LIMIT = 900e-9


def floor_deck(corner, trim):
    vdd = corner["vdd"]
    bits = [f"vst{bit} st{bit} 0 {0 if trim >> bit & 1 else vdd}\n"
            f"xit{bit} 0 vdd st{bit} trim{bit} INVx1_ASAP7_75t_R" for bit in range(6)]
    trims = " ".join(f"trim{bit}" for bit in reversed(range(6)))
    lines = [
        "pump floor with dn held on",
        spice.preamble(),
        "vdd vdd 0 {vdd}",
        "iib vdd ibias {10u/rscale}",
        "* up off, dn and en on, each through a kit inverter",
        f"vsup sup 0 {vdd}",
        "vsupb supb 0 0",
        "vsdn sdn 0 0",
        f"vsdnb sdnb 0 {vdd}",
        "vsen sen 0 0",
        "xiup 0 vdd sup up INVx1_ASAP7_75t_R",
        "xiupb 0 vdd supb upb INVx1_ASAP7_75t_R",
        "xidn 0 vdd sdn dn INVx1_ASAP7_75t_R",
        "xidnb 0 vdd sdnb dnb INVx1_ASAP7_75t_R",
        "xien 0 vdd sen en INVx1_ASAP7_75t_R",
        *bits,
        f"xcp up dn upb dnb vctrl {trims} en ibias vdd 0 cp",
        f"cload vctrl 0 {FLOOR_LOAD:g}",
        f".ic v(vctrl)={VBOTTOM}",
        ".options method=trap",
        ".control",
        "set filetype=binary",
        f"tran {FLOOR_STEP:g} {FLOOR_TIME:g}",
        "write floor.raw v(vctrl)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def edge_times(values, name, minimum=1):
    if values is None:
        raise ValueError(f"{name} are missing")
    try:
        edges = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} are not numbers") from None
    if edges.ndim != 1 or len(edges) < minimum:
        raise ValueError(f"{name}: {edges.size} given, at least {minimum} needed")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} must be finite and increasing")
    return edges


def fb_gaps(fb_edges, stop):
    """Time between FB edges, with the span from the last edge to the run's end, so an FB that
    stops reads as one gap that lasts to the end."""
    edges = edge_times(fb_edges, "fb edges")
    if not stop >= edges[-1]:
        raise ValueError(f"the run ends at {stop} s, before its last fb edge")
    return np.diff(np.append(edges, stop))


def divider_delay(clock_edges, fb_edges):
    """Median time from the last clock edge to each FB edge, which is the dividers' delay while
    it is shorter than the clock period."""
    clock = edge_times(clock_edges, "clock edges")
    fb = edge_times(fb_edges, "fb edges")
    fb = fb[fb > clock[0]]
    if len(fb) == 0:
        raise ValueError("no fb edge after the first clock edge")
    before = clock[np.searchsorted(clock, fb) - 1]
    return float(np.median(fb - before))


def fb_counts(clock_edges, fb_edges, delay, ratio, stop):
    """Clock edges in each FB period, from the clock edge nearest to each FB edge moved back by
    the dividers' delay, and whether the clock ran a whole period on after the last FB edge with
    no FB edge, which is a divider that stopped."""
    clock = edge_times(clock_edges, "clock edges", 2)
    fb = edge_times(fb_edges, "fb edges", 2)
    if not 0 <= delay < np.min(np.diff(fb)):
        raise ValueError(f"divider delay {delay} s is not inside an fb period")
    moved = fb - delay
    after = np.clip(np.searchsorted(clock, moved), 1, len(clock) - 1)
    nearer = np.abs(clock[after] - moved) < np.abs(moved - clock[after - 1])
    triggers = np.where(nearer, after, after - 1)
    counts = np.diff(triggers)
    tail = clock[triggers[-1] + 1:]
    stopped = len(tail) >= ratio and tail[ratio - 1] + delay < stop
    return counts, bool(stopped)


def miscounts(counts, stopped, ratio):
    counts = np.asarray(counts)
    if counts.ndim != 1 or not np.issubdtype(counts.dtype, np.integer):
        raise ValueError(f"fb periods must be whole cycle counts, got {counts!r}")
    return int(np.count_nonzero(counts != ratio)) + int(stopped)


def first_fault(fb_edges, counts, stopped, ratio, gap_limit, stop):
    """Time of the first fault in the record: the end of a miscounted FB period, the start of a
    gap over the limit, or the last FB edge of a divider that stopped. None if there is none."""
    fb = edge_times(fb_edges, "fb edges", 2)
    counts = np.asarray(counts)
    if len(counts) != len(fb) - 1:
        raise ValueError(f"{len(counts)} counts for {len(fb)} fb edges")
    faults = list(fb[1:][counts != ratio])
    gaps = fb_gaps(fb, stop)
    faults += list(fb[gaps > gap_limit])
    if stopped:
        faults.append(fb[-1])
    return min(faults) if faults else None


def pwl(points):
    return " ".join(f"{time * 1e9:.5f}n {level:.6g}" for time, level in points)


def ramp_points(floor, rate):
    """vctrl held at the window's bottom, down to the floor at rate, held, and back up."""
    fall = (VBOTTOM - floor) / rate
    down = SETTLE + fall
    up = down + FLOOR_TOUCH + fall
    return [(0, VBOTTOM), (SETTLE, VBOTTOM), (down, floor), (down + FLOOR_TOUCH, floor), (up, VBOTTOM)], \
        up + RETURN_HOLD


def ramp_deck(corner, code, points, stop, start, step_ps, method, supply=None):
    """Regulator, ring, bank, output buffer and dividers with vctrl on a PWL, from vreg at start
    and the ring's nodes near half of it. With supply, a PWL of its own drives vreg in place of
    the regulator."""
    vdd = corner["vdd"]
    rows, columns = spice.bank_levels(code)
    levels = [f"v{name}{index} {name}{index} 0 {{{bit}*vdd}}"
              for name, bits in (("row", rows), ("col", columns)) for index, bit in enumerate(bits)]
    nsel1, nsel0 = NSEL[N_DIV]
    level = start * PLATE_SHARE
    plates = [f"v(xbank.{node})={level:.4g}" for node in spice.off_plates(code)]
    presets = "".join(f".ic {' '.join(plates[first:first + 6])}\n" for first in range(0, len(plates), 6))
    edge = EDGE_PS * 1e-12
    recorded = RECORDED + (["i(vring)"] if supply else [])
    regulator = (f"vring vreg 0 pwl({pwl(supply)})" if supply else
                 "xreg vctrl vpre sel vreg ibias vdd 0 reg")
    return f"""parked ring at code {code}
{spice.preamble()}
vdd vdd 0 pwl(0 0 {SUPPLY_RAMP * 1e9:g}n {vdd})
iib vdd ibias {{10u/rscale}}
vctl vctrl 0 pwl({pwl(points)})
vpre vpre 0 {VLO}

* pins from sources, since a kit inverter holding a static level stalls the long steps at ff_hot
vsel sel 0 0
ven en 0 {{vdd}}
vnsel1 nsel1 0 {{{nsel1}*vdd}}
vnsel0 nsel0 0 {{{nsel0}*vdd}}
{chr(10).join(levels)}
vrst rst 0 pwl(0 {vdd} {RELEASE * 1e9:.4f}n {vdd} {(RELEASE + edge) * 1e9:.4f}n 0)

* regulator, ring, bank, output buffer and dividers, wired as in the analog top
{regulator}
xring n1 n2 n3 vreg 0 ring
xbank n1 n2 n3 row4 row3 row2 row1 row0 col3 col2 col1 col0 vdd 0 bank
xout n1 n2 n3 en clkout clkdiv vdd 0 outbuf
xpre clkdiv rst clk4 vdd 0 tspc4
xcnt clk4 rst nsel1 nsel0 fb vdd 0 div456
xpfd 0 vdd fb fbload INVx1_ASAP7_75t_R
cspine clkout 0 {{20f*cscale}}
cw_n1 n1 0 {{wire_c}}
cw_n2 n2 0 {{wire_c}}
cw_n3 n3 0 {{wire_c}}
cw_vreg vreg 0 {{wire_c}}
cw_clkdiv clkdiv 0 {{wire_c}}
cw_clk4 clk4 0 {{wire_c}}
cw_fb fb 0 {{wire_c}}

* the operating point fails on ibias, so the supply ramps from zero with the ring near its mean
.ic v(vreg)={start:.4g} v(n1)={start / 2 - RING_KICK:.4g} v(n2)={start / 2:.4g} v(n3)={start / 2:.4g}
{presets}
.options klu method={method} chgtol={CHGTOL:g} cshunt={CSHUNT:g}
.save {' '.join(recorded)}
.control
set filetype=binary
tran {step_ps}p {stop:.6g} 0 {step_ps}p uic
write ramp.raw {' '.join(recorded)}
.endc
.end
"""


def static_deck(code, floor):
    """Regulator with the ring and bank as its load, swept over vctrl from the floor: the level
    that vreg settles to when vctrl stays, with the ring at its trip point."""
    rows, columns = spice.bank_levels(code)
    levels = [f"v{name}{index} {name}{index} 0 {{{bit}*vdd}}"
              for name, bits in (("row", rows), ("col", columns)) for index, bit in enumerate(bits)]
    return f"""regulator output over vctrl with the ring as its load
{spice.preamble()}
vdd vdd 0 {{vdd}}
iib vdd ibias {{10u/rscale}}
vctl vctrl 0 {floor:.6g}
vpre vpre 0 {VLO}
vsel sel 0 0
{chr(10).join(levels)}
xreg vctrl vpre sel vreg ibias vdd 0 reg
xring n1 n2 n3 vreg 0 ring
xbank n1 n2 n3 row4 row3 row2 row1 row0 col3 col2 col1 col0 vdd 0 bank
.nodeset v(vreg)={STATIC_GUESS} v(n1)={STATIC_GUESS / 2} v(n2)={STATIC_GUESS / 2} v(n3)={STATIC_GUESS / 2}
.control
dc vctl {floor:.6g} {VBOTTOM + STATIC_STEP / 2:.6g} {STATIC_STEP:g}
let out = v(vreg)
wrdata static.txt out
.endc
.end
"""


def source_deck(floor, low, high):
    """The regulator alone with vctrl at the floor and vreg held, swept: the current it sources."""
    return f"""regulator current into a held vreg at the floor
{spice.preamble()}
vdd vdd 0 {{vdd}}
iib vdd ibias {{10u/rscale}}
vctl vctrl 0 {floor:.6g}
vpre vpre 0 {VLO}
vsel sel 0 0
xreg vctrl vpre sel vreg ibias vdd 0 reg
vforce vreg 0 {high:.6g}
.control
dc vforce {low:.6g} {high + BALANCE_SWEEP_STEP / 2:.6g} {BALANCE_SWEEP_STEP:g}
let out = i(vforce)
wrdata source.txt out
.endc
.end
"""


def balance(levels, sourced, t, supply, current, ring):
    """The supply at which the ring's mean current over a cycle equals the regulator's current
    there, from a ring on a slowly falling held supply. Returns the level and the ring's period
    at it."""
    levels, sourced = np.asarray(levels), np.asarray(sourced)
    # the first cycle is left out, as the ring still grows from its preset there
    ring = np.asarray(ring)[1:]
    if len(ring) < 3:
        raise spice.SimulationError(f"{len(ring)} ring cycles on the held supply after the first")
    mean, drawn, periods = [], [], []
    for first, last in zip(ring[:-1], ring[1:]):
        span = np.concatenate(([first], t[(t > first) & (t < last)], [last]))
        mean.append(np.trapezoid(np.interp(span, t, supply), span) / (last - first))
        # ngspice's source current is positive into its positive terminal
        drawn.append(-np.trapezoid(np.interp(span, t, current), span) / (last - first))
        periods.append(last - first)
    mean, drawn, periods = np.array(mean), np.array(drawn), np.array(periods)
    excess = np.interp(mean, levels, sourced) - drawn
    for k, (value, level) in enumerate(zip(excess, mean)):
        print(f"# balance cycle {k} vreg {level:.4f} ring {drawn[k] * 1e6:.3f} ua "
              f"regulator {(value + drawn[k]) * 1e6:.3f} ua period {periods[k] * 1e9:.2f} ns")
    turns = np.nonzero((excess[:-1] < 0) & (excess[1:] >= 0))[0]
    if len(turns) == 0:
        raise spice.SimulationError(f"the ring's current and the regulator's do not cross from "
                                    f"{mean[0]:.4f} to {mean[-1]:.4f} V")
    k = turns[0]
    share = -excess[k] / (excess[k + 1] - excess[k])
    level = mean[k] + share * (mean[k + 1] - mean[k])
    period = periods[k] * np.exp(share * np.log(periods[k + 1] / periods[k]))
    return float(level), float(period)


def waveforms(path, names):
    vectors = spice.raw(path)
    t = vectors["time"]
    # ngspice repeats a time point at breakpoints: keep the last sample of each
    keep = np.append(np.diff(t) > 0, True)
    return t[keep], [vectors[name][keep] for name in names]


def settled_floor(t, vctrl):
    """vctrl at the end of the floor run, and how far it moved over the last FLOOR_CHECK."""
    end = vctrl[-1]
    moved = end - np.interp(t[-1] - FLOOR_CHECK, t, vctrl)
    if abs(moved) > FLOOR_SETTLED:
        raise spice.SimulationError(f"vctrl still moves {moved * 1e3:.3f} mV over the floor run's last "
                                    f"{FLOOR_CHECK * 1e9:g} ns")
    return float(end), float(moved)


def edges(t, vectors, vdd):
    vctrl, vreg, n1, n2, clkdiv, clk4, fb = vectors
    ring = measure.crossings(t, n1 - n2, 0.0, "rise")
    clock = measure.crossings(t, clkdiv, vdd / 2, "rise")
    quarter = measure.crossings(t, clk4, vdd / 2, "rise")
    feedback = measure.crossings(t, fb, vdd / 2, "rise")
    return ring, clock, quarter, feedback[feedback > RELEASE]


def restorer_missed(ring, clock, stop):
    """Ring cycles with no clkdiv edge, or more than one, from the restorer's first edge after
    the start-up on; the ring's own first crossing, while it grows from its preset, comes ahead of it."""
    clock = clock[clock > RING_FROM]
    if len(clock) < 2:
        raise spice.SimulationError(f"{len(clock)} clkdiv edges after the start-up")
    delay = divider_delay(ring, clock)
    counts, stopped = fb_counts(ring, clock, delay, 1, stop)
    return miscounts(counts, stopped, 1)


def slowest_cycle(ring, start, stop):
    """The ring's longest cycle from start to stop, the open span to the end included."""
    over = ring[ring > start]
    return float(np.max(fb_gaps(np.append(start, over), stop)))


def counted(name, t, vectors, vdd, stop, ring, clock, feedback):
    """Counts, gaps and the first fault of one run's FB record, printed with the run's name."""
    vctrl, vreg = vectors[:2]
    at = lambda wave, when: float(np.interp(when, t, wave))
    if len(feedback) < 2:
        # a divider that never closed a period is one miscount, and its gap runs from its release
        gap = stop - (feedback[-1] if len(feedback) else RELEASE)
        print(f"# {name}: {len(feedback)} fb edges, no fb period closed")
        print(f"{name}_miscounts = 1")
        print(f"{name}_fb_gap_max_ns = {gap * 1e9:.2f}")
        return 1, gap, RELEASE, []
    delay = divider_delay(clock, feedback)
    counts, stopped = fb_counts(clock, feedback, delay, N_DIV, stop)
    gaps = fb_gaps(feedback, stop)
    for edge, count, gap in zip(feedback[1:], counts, gaps[1:]):
        print(f"# {name} fb {edge * 1e9:9.3f} ns  vctrl {at(vctrl, edge):.4f}  vreg {at(vreg, edge):.4f}  "
              f"count {count}  next gap {gap * 1e9:.2f} ns")
    wrong = miscounts(counts, stopped, N_DIV)
    longest = int(np.argmax(gaps))
    print(f"{name}_divider_delay_ps = {delay * 1e12:.1f}")
    print(f"{name}_fb_periods = {len(counts)}")
    print(f"{name}_miscounts = {wrong}")
    print(f"{name}_divider_stopped = {int(stopped)}")
    print(f"{name}_fb_gap_max_ns = {gaps[longest] * 1e9:.2f}")
    print(f"{name}_fb_gap_vreg_v = {at(vreg, feedback[longest]):.4f}")
    fault = first_fault(feedback, counts, stopped, N_DIV, FB_GAP_LIMIT, stop)
    if fault is not None:
        print(f"{name}_fault_ns = {fault * 1e9:.2f}")
        print(f"{name}_fault_vctrl_v = {at(vctrl, fault):.4f}")
        print(f"{name}_fault_vreg_v = {at(vreg, fault):.4f}")
    right = feedback[1:][(counts == N_DIV) & (feedback[1:] <= (fault if fault is not None else stop))]
    return wrong, float(gaps[longest]), fault, right


def ramp_report(t, vectors, vdd, floor, rate, stop):
    vctrl, vreg = vectors[:2]
    at = lambda wave, when: float(np.interp(when, t, wave))
    ring, clock, quarter, feedback = edges(t, vectors, vdd)
    start = ring[(ring > RING_FROM) & (ring < SETTLE)]
    if len(start) < 3:
        raise spice.SimulationError("the ring does not run at the window's bottom before the ramp")
    period = (start[-1] - start[0]) / (len(start) - 1)
    bottom = SETTLE + (VBOTTOM - floor) / rate
    print(f"ring_bottom_ghz = {1e-9 / period:.3f}")
    print(f"ramp_ring_fmin_ghz = {1e-9 / slowest_cycle(ring, SETTLE, stop):.4f}")
    lost = restorer_missed(ring, clock, stop)
    print(f"ramp_restorer_missed = {lost}")
    print(f"ramp_vreg_min_v = {vreg.min():.4f}")
    print(f"ramp_vreg_at_floor_v = {at(vreg, bottom):.4f}")
    wrong, gap, fault, right = counted("ramp", t, vectors, vdd, stop, ring, clock, feedback)
    down = [at(vctrl, edge) for edge in right if edge <= bottom]
    if down:
        print(f"count_vctrl_min_v = {min(down):.4f}")
    return wrong + lost, gap, slowest_cycle(ring, SETTLE, stop), period


def park_report(t, vectors, vdd, stop):
    """The ring, the restorer and the prescaler with vctrl held at the floor. The counter after
    the prescaler is static logic, so its count holds at any clock rate; an FB period there
    would take over a microsecond at ss_cold, and its length is read as N ring cycles."""
    vreg = vectors[1]
    ring, clock, quarter, feedback = edges(t, vectors, vdd)
    late = ring[ring > stop / 2]
    if len(late) < 2:
        raise spice.SimulationError(f"{len(late)} ring cycles in the park run's second half")
    frequency = (len(late) - 1) / (late[-1] - late[0])
    print(f"park_ring_mhz = {frequency / 1e6:.2f}")
    print(f"park_vreg_v = {vreg[-1]:.4f}")
    print(f"park_vreg_drift_mv = {(vreg[-1] - np.interp(stop - PARK_DRIFT, t, vreg)) * 1e3:.3f}")
    lost = restorer_missed(ring, clock, stop)
    print(f"park_restorer_missed = {lost}")
    quarter = quarter[quarter > RELEASE]
    if len(quarter) < PARK_PRESCALER_PERIODS + 1:
        print(f"# park: {len(quarter)} prescaler edges, {PARK_PRESCALER_PERIODS + 1} needed")
        return 1 + lost, stop - RELEASE, slowest_cycle(ring, RING_FROM, stop)
    delay = divider_delay(clock, quarter)
    counts, stopped = fb_counts(clock, quarter, delay, PRESCALER, stop)
    print(f"park_prescaler_periods = {len(counts)}")
    print(f"park_prescaler_counts = {' '.join(str(count) for count in counts)}")
    wrong = miscounts(counts, stopped, PRESCALER) + lost
    print(f"park_miscounts = {wrong}")
    period = N_DIV / frequency
    print(f"park_fb_period_ns = {period * 1e9:.1f}")
    first = ring[ring < clock[clock > RING_FROM][0]]
    return wrong, period, slowest_cycle(ring, first[-1] if len(first) else RING_FROM, stop)


def floor_held(corner, code, floor, static):
    """The floor held from its settled level, found from the regulator's static output."""
    vdd = corner["vdd"]
    folder = spice.rundir()

    # the floor's settled level, from the ring on a held supply against the regulator's current
    mark = spice.cpu_seconds()
    span = BALANCE_TIME.get(corner["name"], max(BALANCE_TIME.values()))
    high, low = static, static - BALANCE_SPAN
    spice.run("source", source_deck(floor, low - BALANCE_SWEEP_STEP, high + BALANCE_SWEEP_STEP))
    levels, (sourced,) = spice.wrdata(folder / "source" / "source.txt", 1)
    held = [(0, high), (RING_FROM, high), (span, low)]
    spice.run("balance", ramp_deck(corner, code, [(0, floor)], span, high, PARK_STEP_PS, "gear", held))
    t, vectors = waveforms(folder / "balance" / "ramp.raw", RECORDED + ["i(vring)"])
    ring = measure.crossings(t, vectors[2] - vectors[3], 0.0, "rise")
    settled, cycle = balance(levels, sourced, t, vectors[1], vectors[-1], ring[ring > RING_FROM])
    print(f"park_start_vreg_v = {settled:.4f}")
    print(f"park_start_ring_ns = {cycle * 1e9:.2f}")
    print(f"balance_cpu_s = {spice.cpu_seconds() - mark:.1f}")

    # the power-up's lift of vreg, then the floor held from the settled level less the lift
    mark = spice.cpu_seconds()
    spice.run("lift", ramp_deck(corner, code, [(0, floor)], LIFT_TIME, settled, PARK_STEP_PS, "gear"))
    t, vectors = waveforms(folder / "lift" / "ramp.raw", RECORDED)
    lift = float(vectors[1][-1]) - settled
    print(f"park_lift_mv = {lift * 1e3:.3f}")
    length = max(PARK_CYCLES * cycle, PARK_LEAST)
    spice.run("park", ramp_deck(corner, code, [(0, floor)], length, settled - lift, PARK_STEP_PS, "gear"))
    print(f"park_cpu_s = {spice.cpu_seconds() - mark:.1f}")
    t, vectors = waveforms(folder / "park" / "ramp.raw", RECORDED)
    print(f"park_ns = {t[-1] * 1e9:.1f}")
    park_wrong, park_gap, park_slowest = park_report(t, vectors, vdd, t[-1])
    return park_wrong, park_gap, park_slowest


def main():
    started = time.monotonic()
    corner = spice.corner()
    if corner["name"] not in LOCKED:
        raise SystemExit(f"no locked code for corner {corner['name']}")
    code, trim = LOCKED[corner["name"]]
    check = os.environ.get("PARKED_CHECK", "")
    if check not in CHECKS:
        raise SystemExit(f"PARKED_CHECK={check!r}: one of {', '.join(repr(name) for name in CHECKS)}")
    rate, step_ps = CHECKS[check]
    vdd = corner["vdd"]
    folder = spice.rundir()
    print(f"code = {code}")
    print(f"trim = {trim}")
    print(f"rate_v_per_us = {rate * 1e-6:g}")
    print(f"max_step_ps = {step_ps:g}")

    # pump floor
    spice.run("floor", floor_deck(corner, trim))
    t, (vctrl,) = waveforms(folder / "floor" / "floor.raw", ["v(vctrl)"])
    floor, moved = settled_floor(t, vctrl)
    print(f"floor_v = {floor:.4f}")
    print(f"floor_moved_mv = {moved * 1e3:.4f}")

    # regulator's static output with vctrl held
    spice.run("static", static_deck(code, floor))
    levels, (outputs,) = spice.wrdata(folder / "static" / "static.txt", 1)
    for level, output in zip(levels, outputs):
        print(f"# static vctrl {level:.3f} vreg {output:.4f}")
    parked_vreg = float(outputs[0])
    print(f"vreg_floor_v = {parked_vreg:.4f}")
    mark = spice.cpu_seconds()
    print(f"floor_cpu_s = {mark:.1f}")

    # the fall and return, then the floor held
    points, stop = ramp_points(floor, rate)
    spice.run("ramp", ramp_deck(corner, code, points, stop, VBOTTOM, step_ps, "trap"))
    ramped = spice.cpu_seconds()
    print(f"ramp_cpu_s = {ramped - mark:.1f}")
    t, vectors = waveforms(folder / "ramp" / "ramp.raw", RECORDED)
    ramp_wrong, ramp_gap, ramp_slowest, period = ramp_report(t, vectors, vdd, floor, rate, stop)
    if check:
        # the checks are of the ramp's rate and step, which the floor held does not use
        print(f"# {check} check: the floor held is not run")
        print(f"miscounts = {ramp_wrong}")
        print(f"fb_gap_max_ns = {ramp_gap * 1e9:.2f}")
        print(f"ring_fmin_ghz = {1e-9 / ramp_slowest:.4f}")
    else:
        park_wrong, park_gap, park_slowest = floor_held(corner, code, floor, parked_vreg)
        print(f"miscounts = {ramp_wrong + park_wrong}")
        print(f"fb_gap_max_ns = {max(ramp_gap, park_gap) * 1e9:.2f}")
        print(f"ring_fmin_ghz = {1e-9 / max(ramp_slowest, park_slowest):.4f}")

    # how far vctrl falls at the fastest rate while the watch counts, with every FB period at
    # most that at the window's bottom, where the ring is slower than anywhere above it
    fall = FASTEST_FALL * N_DIV * period
    print(f"fb_period_bottom_ns = {N_DIV * period * 1e9:.3f}")
    print(f"watch_fall_8_mv = {fall * WATCH_EDGES * 1e3:.1f}")
    print(f"watch_fall_mv = {fall * (WATCH_EDGES + SYNC_EDGES) * 1e3:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as failure:
        print(f"parked bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
