"""Divider bench: prescaler and counter at both ends of the bank's reach, N = 16, 20 and 24."""

import sys
import time

import numpy as np

import measure
import spice

# end, code, vctrl, and the divider clock as a share of the ring's reach there
# the bottom end is clocked below its nominal reach, since mismatch moves the bank's curve by
# -5.3% to +3.4% and a dynamic prescaler can fail slow at 125 C
ENDS = [("top", 0, 0.56, 1.1), ("bottom", 16, 0.40, 0.9)]
RATIOS = [(16, 0, 0), (20, 0, 1), (24, 1, 0)]

# ngspice's default charge tolerance (1e-14 C) is far above the charge on any node here (a
# 0.15 fF wire at 0.7 V holds 1e-16 C), so the truncation-error control never shortened a step,
# and a step that spanned an edge could fail Newton and stall the run. A tenth of a wire's
# charge lets the step follow every edge.
CHGTOL = 1e-17

# ring runs
# a unit that is switched off leaves its capacitor's lower plate floating on the switch's
# drain. From the operating point that node sits near ground and the ring pumps it up over tens
# of nanoseconds, which kept the code 0 period creeping (0.05% after 6 ns at tt). It is preset
# to its running level, a little under half of vctrl, so only the regulator has to settle.
FLOATING_UNIT_DROP = 0.03
# the regulator settles slowest at ss: 4 ns leaves the top reach within 0.02% of a 12 ns run,
# and the bottom needs 6 ns to stay well inside the drift limit (0.014% against 0.05%)
RING_SETTLE_NS = {"top": 4.0, "bottom": 6.0}
# a run ends on the clkdiv edge that completes its count, one more than the reach needs, and the
# lengths only cap it for rings slower than the slowest seen (7.9 GHz top at ss, 1.10 GHz bottom at
# ss_cold). A ring too slow for its count fails its run on the measure left undone.
RING_CYCLES = 8
RING_FLOOR_GHZ = {"top": 6.0, "bottom": 0.9}
# the bottom ring stalled on ibias at 5 ps (ff with R and C at 1.15, code 16 at 0.40 V, at 253 ps)
# and at 8 ps (tt, at 1.17 ns); 4 ps moved the tt reach by 0.006% against 2 ps
RING_STEP_PS = {"top": 1.2, "bottom": 4.0}
RING_STEPS_PER_CYCLE = 50
RING_DRIFT = 5e-4
# the ring decks keep the default sparse solver, since with KLU the code 16 operating point
# failed at ss_cold

# divider runs
# the clock is an exact PWL and the devices are noiseless, so every fb period after restart
# repeats the same states and two a ratio show a systematic miscount
PERIODS = 2
# the first fb edge comes 13 input cycles after a release midway between clock edges
LATENCY_CYCLES = 14
MARGIN_CYCLES = 2
RESTART_CYCLES = 4
CLOCK_START_NS = 0.3
EDGE_PS = 10
CONTROL_EDGE_PS = 20
# steps grow to a twentieth of a cycle between edges, which halves the bottom end's cost against
# the former 3 ps cap and moved no fb edge by more than 0.1 ps at tt. A prescaler node slowed by
# a long route (8.3 fF on c2) stalls these long steps at tt, and runs through and miscounts at ss
# and ff_hot.
STEPS_PER_CYCLE = 20
# a 10 uV node tolerance saves a fifth of the Newton iterations at the bottom end, and KLU about
# a sixth of the time a step; neither moved an fb edge by more than 0.1 ps
VNTOL = 1e-5
FIRST_STEP_PS = 1
# with the prescaler's c2 routed long (8.3 fF), the trapezoidal rule stalled at tt on the clock
# source's inner node at 20, 30 and 60 steps a cycle alike ("timestep too small"), while Gear's
# rule ran through (156 CPU-s against about 50). A run that stalls is run again with Gear, and
# the bench says so; a run that fails again fails the bench.
STALL = "timestep too small"
# each PWL corner is a breakpoint, so a ramp in short segments keeps the step short while
# every node powers up from zero
RAMP_SEGMENTS = 20
RAMP_SEGMENT_PS = 5


def pwl(points):
    return " ".join(f"{time * 1e9:.5f}n {level}" for time, level in points)


def floating_units(code):
    """Bank units whose switch is off at a code, named as in the bank (b00 to b33).

    Unit r k is on when row r + 1 is set, or row r and the column wired to it, which runs in
    order on even rows and reversed on odd rows.
    """
    if not isinstance(code, int) or not 0 <= code <= 16:
        raise ValueError(f"bank code {code!r} is not a whole number from 0 to 16")
    rows, columns = spice.bank_levels(code)
    units = []
    for row in range(4):
        for position in range(4):
            column = position if row % 2 == 0 else 3 - position
            if not (rows[row + 1] or (rows[row] and columns[column])):
                units.append(f"b{row}{position}")
    return units


def ring_deck(code, vctrl, settle_ns, floor_ghz, step_ps, vdd):
    rows, columns = spice.bank_levels(code)
    drivers = []
    for name, bits in (("row", rows), ("col", columns)):
        for index, bit in enumerate(bits):
            drivers.append(f"vs{name}{index} s{name}{index} 0 {{{1 - bit}*vdd}}")
            drivers.append(f"xd{name}{index} 0 vdd s{name}{index} {name}{index} INVx1_ASAP7_75t_R")
    drivers = "\n".join(drivers)
    level = vctrl / 2 - FLOATING_UNIT_DROP
    nodes = [f"v(xbank.{unit}n{phase})={level:.4g}" for unit in floating_units(code) for phase in (1, 2, 3)]
    presets = "".join(f".ic {' '.join(nodes[start:start + 6])}\n" for start in range(0, len(nodes), 6))
    presets = "* units switched off, at their running level\n" + presets if presets else ""
    stop = settle_ns * 1e-9 + RING_CYCLES / (floor_ghz * 1e9)
    return f"""ring at code {code} and vctrl {vctrl}
{spice.preamble()}
vdd vdd 0 {{vdd}}
vctl vctrl 0 {vctrl}
iib vdd ibias {{10u/rscale}}

* control inputs, clkout gated as during the band search
vssel ssel 0 {{vdd}}
xdsel 0 vdd ssel sel INVx1_ASAP7_75t_R
vsen sen 0 {{vdd}}
xden 0 vdd sen en INVx1_ASAP7_75t_R
{drivers}

* regulator, ring, bank and output buffer
xreg vctrl vctrl sel vreg ibias vdd 0 reg
xring n1 n2 n3 vreg 0 ring
xbank n1 n2 n3 row4 row3 row2 row1 row0 col3 col2 col1 col0 vdd 0 bank
xout n1 n2 n3 en clkout clkdiv vdd 0 outbuf

* loads: clock spine and the prescaler's clock gates
cspine clkout 0 {{20f*cscale}}
npren pre clkdiv 0 0 nmos_lvt l=20n nfin=3
nprep pre clkdiv vdd vdd pmos_lvt l=20n nfin=3
cw_pre pre 0 {{wire_c}}
cw_n1 n1 0 {{wire_c}}
cw_n2 n2 0 {{wire_c}}
cw_n3 n3 0 {{wire_c}}
cw_vreg vreg 0 {{wire_c}}
cw_clkdiv clkdiv 0 {{wire_c}}

* the operating point leaves the ring at its trip point, so one kick starts it
.nodeset v(n1)={vctrl / 2} v(n2)={vctrl / 2} v(n3)={vctrl / 2} v(vreg)={vctrl}
{presets}ikick 0 n1 pulse(0 200u 10p 5p 5p 20p)

.options method=trap chgtol={CHGTOL:g} autostop
.meas tran counted when v(clkdiv)={vdd / 2:.6g} rise={RING_CYCLES + 2} td={settle_ns:g}n
.control
set filetype=binary
tran {step_ps}p {stop:.5g} 0 {step_ps}p
write ring.raw v(clkdiv)
.endc
.end
"""


def reach(t, clkdiv, vdd, step_ps, settle_ns):
    """Ring frequency over the last RING_CYCLES cycles after the settling time, and its drift."""
    edges = measure.crossings(t, clkdiv, vdd / 2, "rise")
    edges = edges[edges >= settle_ns * 1e-9]
    if len(edges) < RING_CYCLES + 1:
        raise ValueError(f"{len(edges)} clkdiv edges after {settle_ns} ns, {RING_CYCLES + 1} needed")
    edges = edges[-(RING_CYCLES + 1):]
    period = (edges[-1] - edges[0]) / RING_CYCLES
    if period < RING_STEPS_PER_CYCLE * step_ps * 1e-12:
        raise ValueError(f"a {period * 1e12:.1f} ps period holds under {RING_STEPS_PER_CYCLE} steps "
                         f"of {step_ps} ps")
    half = RING_CYCLES // 2
    early = (edges[half] - edges[0]) / half
    late = (edges[-1] - edges[-1 - half]) / half
    return 1 / period, late / early - 1


def schedule(ghz):
    """Release and end of each ratio's count, and the run's end.

    Each release falls midway between rising clock edges, so the prescaler's synchroniser
    never samples rst on its edge.
    """
    cycle = 1e-9 / ghz
    releases, ends = [], []
    now = CLOCK_START_NS * 1e-9 + (RESTART_CYCLES + 0.5) * cycle
    for ratio, _, _ in RATIOS:
        releases.append(now)
        now += (LATENCY_CYCLES + PERIODS * ratio + MARGIN_CYCLES) * cycle
        ends.append(now)
        now += RESTART_CYCLES * cycle
    return releases, ends, ends[-1] + cycle


def clock_points(ghz, stop):
    cycle = 1e-9 / ghz
    edge = EDGE_PS * 1e-12
    start = CLOCK_START_NS * 1e-9
    points = [(0, 0)]
    for k in range(int((stop - start) / cycle) + 1):
        rise = start + k * cycle
        fall = rise + cycle / 2
        points += [(rise, 0), (rise + edge, "{vdd}"), (fall, "{vdd}"), (fall + edge, 0)]
    return points


def supply_ramp():
    return [(k * RAMP_SEGMENT_PS * 1e-12, f"{{{k / RAMP_SEGMENTS:g}*vdd}}") for k in range(RAMP_SEGMENTS + 1)]


def divider_deck(ghz, method="trap"):
    releases, ends, stop = schedule(ghz)
    edge = CONTROL_EDGE_PS * 1e-12

    # rst and nsel pass through kit inverters, so the sources are inverted
    high, low = 0, "{vdd}"
    rst = [(0, high)]
    nsel = {1: [(0, high if RATIOS[0][1] else low)], 0: [(0, high if RATIOS[0][2] else low)]}
    for index, (release, end) in enumerate(zip(releases, ends)):
        rst += [(release, high), (release + edge, low), (end, low), (end + edge, high)]
        if index + 1 < len(RATIOS):
            change = end + 1e-9 / ghz
            for bit, position in ((1, 1), (0, 2)):
                before = high if RATIOS[index][position] else low
                after = high if RATIOS[index + 1][position] else low
                nsel[bit] += [(change, before), (change + edge, after)]

    step = 1e-9 / (ghz * STEPS_PER_CYCLE)
    return f"""divider at {ghz:.3f} GHz
{spice.preamble()}
vdd vdd 0 pwl({pwl(supply_ramp())})

* clock, restart and ratio through kit inverters
vclk src 0 pwl({pwl(clock_points(ghz, stop))})
xsrc1 0 vdd src clkb INVx1_ASAP7_75t_R
xsrc2 0 vdd clkb clk INVx1_ASAP7_75t_R
vrst rst_in 0 pwl({pwl(rst)})
xrst 0 vdd rst_in rst INVx1_ASAP7_75t_R
vnsel1 nsel1_in 0 pwl({pwl(nsel[1])})
xnsel1 0 vdd nsel1_in nsel1 INVx1_ASAP7_75t_R
vnsel0 nsel0_in 0 pwl({pwl(nsel[0])})
xnsel0 0 vdd nsel0_in nsel0 INVx1_ASAP7_75t_R

* prescaler, counter and the phase detector's input
xpre clk rst clk4 vdd 0 tspc4
xcnt clk4 rst nsel1 nsel0 fb vdd 0 div456
xpfd 0 vdd fb fbload INVx1_ASAP7_75t_R
cw_clk clk 0 {{wire_c}}
cw_clk4 clk4 0 {{wire_c}}
cw_fb fb 0 {{wire_c}}

.options klu method={method} chgtol={CHGTOL:g} vntol={VNTOL:g}
.save v(clk) v(fb) v(rst)
.tran {FIRST_STEP_PS}p {stop:.5g} 0 {step:.4g}
.end
"""


def divider_run(name, ghz, vdd):
    """One divider run, watched as it streams and ended at its first miscount. A trapezoidal run
    that stalls is run again with Gear's rule. Returns the clock edges and the counts of the
    ratios that ended, whether the run was ended early, and a line that says it was rerun, or None."""
    names = ["v(clk)", "v(fb)", "v(rst)"]
    seen, note = {}, None

    def watch(path):
        try:
            t, waves = waveforms(path, names, partial=True)
            seen["counts"] = count_run(t, *waves, vdd, ended=False)
        except (spice.SimulationError, ValueError):
            return False
        return any(miscounts(cycles, ratio) for ratio, cycles, _ in seen["counts"][1])

    for method in ("trap", "gear"):
        try:
            _, stopped = spice.run_watched(name, divider_deck(ghz, method), watch)
            break
        except spice.SimulationError as stall:
            if method == "gear" or STALL not in str(stall).lower():
                raise
        note = f"{name}: the trapezoidal run stalled (timestep too small); rerun with Gear's rule"
    if stopped:
        return *seen["counts"], True, note
    t, waves = waveforms(spice.rundir() / name / f"{name}.raw", names)
    return *count_run(t, *waves, vdd), False, note


def waveforms(path, names, partial=False):
    """Time and the named vectors of a raw file, with one sample a time point."""
    vectors = spice.raw(path, partial)
    t = vectors["time"]
    # ngspice repeats a time point at breakpoints: keep the last sample of each
    keep = np.append(np.diff(t) > 0, True)
    return t[keep], [vectors[name][keep] for name in names]


def fb_cycles(clock_edges, fb_edges):
    """Input cycles in each fb period.

    Each fb edge trails a clock edge by a fixed latency. The edges are moved back by that
    latency, measured as a circular mean against the clock, to sit midway between clock edges,
    so an fb edge close to a clock edge cannot count one cycle short and the next one long.
    """
    edges = []
    for name, values in (("clock edges", clock_edges), ("fb edges", fb_edges)):
        if values is None:
            raise ValueError(f"{name} are missing")
        array = np.asarray(values, dtype=float)
        if array.ndim != 1 or len(array) < 2:
            raise ValueError(f"{name}: {array.size} given, at least 2 needed")
        if not np.all(np.isfinite(array)) or np.any(np.diff(array) <= 0):
            raise ValueError(f"{name} must be finite and increasing")
        edges.append(array)
    clock_edges, fb_edges = edges
    if fb_edges[0] <= clock_edges[0] or fb_edges[-1] >= clock_edges[-1]:
        raise ValueError("fb edges lie outside the clock record")
    after = np.searchsorted(clock_edges, fb_edges)
    before = clock_edges[after - 1]
    period = clock_edges[after] - before
    angle = 2 * np.pi * (fb_edges - before) / period
    lag = np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi)
    shift = (lag / (2 * np.pi) - 0.5) * period
    moved = fb_edges - shift
    return np.diff(np.searchsorted(clock_edges, moved))


def miscounts(cycles, ratio):
    """fb periods that did not hold exactly ratio input cycles."""
    if cycles is None:
        raise ValueError("no fb periods given")
    cycles = np.asarray(cycles)
    if cycles.ndim != 1 or len(cycles) == 0 or not np.issubdtype(cycles.dtype, np.integer):
        raise ValueError(f"fb periods must be a list of whole cycle counts, got {cycles!r}")
    return int(np.count_nonzero(cycles != ratio))


def count_run(t, clock, fb, rst, vdd, ended=True):
    """Per ratio: cycles of each fb period after restart, and input cycles from release to first fb.
    A run that has not ended gives the ratios whose count has ended so far."""
    clock_edges = measure.crossings(t, clock, vdd / 2, "rise")
    fb_edges = measure.crossings(t, fb, vdd / 2, "rise")
    releases = measure.crossings(t, rst, vdd / 2, "fall")
    asserts = measure.crossings(t, rst, vdd / 2, "rise")
    if len(releases) > len(RATIOS) or (ended and len(releases) != len(RATIOS)):
        raise ValueError(f"{len(releases)} restarts seen, {len(RATIOS)} applied")
    results = []
    for (ratio, _, _), release in zip(RATIOS, releases):
        later = asserts[asserts > release]
        if not len(later) and not ended:
            break
        end = later[0] if len(later) else t[-1]
        inside = fb_edges[(fb_edges > release) & (fb_edges < end)]

        # a divider that stops leaves periods with no fb edge, each counted as 0 cycles
        seen = fb_cycles(clock_edges, inside) if len(inside) >= 2 else np.zeros(0, dtype=int)
        missing = max(PERIODS - len(seen), 0)
        cycles = np.concatenate([seen, np.zeros(missing, dtype=int)])
        latency = int(np.count_nonzero((clock_edges > release) & (clock_edges < inside[0]))) if len(inside) else None
        results.append((ratio, cycles, latency))
    return clock_edges, results


def main():
    started = time.monotonic()
    vdd = spice.corner()["vdd"]
    folder = spice.rundir()

    # reach of the bank
    rings = {f"ring_{end}": ring_deck(code, vctrl, RING_SETTLE_NS[end], RING_FLOOR_GHZ[end],
                                      RING_STEP_PS[end], vdd)
             for end, code, vctrl, _ in ENDS}
    spice.run_many(rings)
    ring_cpu = spice.cpu_seconds()
    reaches = {}
    for end, code, vctrl, _ in ENDS:
        t, (clkdiv,) = waveforms(folder / f"ring_{end}" / "ring.raw", ["v(clkdiv)"])
        frequency, drift = reach(t, clkdiv, vdd, RING_STEP_PS[end], RING_SETTLE_NS[end])
        if abs(drift) > RING_DRIFT:
            raise ValueError(f"{end}: the ring period still moves {drift * 100:.3f}% over the last "
                             f"{RING_CYCLES} cycles, so the regulator has not settled")
        reaches[end] = frequency / 1e9
        print(f"{end}: reach {reaches[end]:.3f} GHz at code {code}, vctrl {vctrl} V "
              f"(period drift {drift * 100:+.3f}% over the last {RING_CYCLES} cycles)")

    # prescaler and counter, ended at the first miscount since the bench has failed there
    clocks = {end: share * reaches[end] for end, _, _, share in ENDS}
    total, counted, runs = 0, {}, len(rings)
    for end, _, _, share in ENDS:
        clock_edges, results, stopped, note = divider_run(f"divider_{end}", clocks[end], vdd)
        runs += 1
        if note:
            print(note)
        running = clock_edges[clock_edges > CLOCK_START_NS * 1e-9]
        counted[end] = (len(running) - 1) / (running[-1] - running[0]) / 1e9
        print(f"{end}: clock {counted[end]:.3f} GHz, {share:g} x the reach")
        for ratio, cycles, latency in results:
            wrong = miscounts(cycles, ratio)
            total += wrong
            first = "no fb edge" if latency is None else f"first fb {latency} cycles after restart"
            print(f"  N {ratio}: periods {cycles.tolist()}, {wrong} wrong, {first}")
        if stopped:
            left = [f"N {ratio}" for ratio, _, _ in RATIOS[len(results):]]
            left += [f"the {later} end" for later, _, _, _ in ENDS[len(counted):]]
            print(f"{end}: ended at {running[-1] * 1e9:.2f} ns on the first miscount; "
                  f"not run: {', '.join(left) or 'nothing'}")
            break

    print(f"reach_top_ghz = {reaches['top']:.3f}")
    print(f"reach_bottom_ghz = {reaches['bottom']:.3f}")
    print(f"miscounts = {total}")
    print(f"run_count = {runs}")
    print(f"ring_cpu_s = {ring_cpu:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    if len(counted) == len(ENDS):
        print(f"div_fmax_ghz = {max(counted.values()):.3f}")
        print(f"div_fmin_ghz = {min(counted.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as failure:
        print(f"divider bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
