"""Divider bench: prescaler and counter restarted and counted at both ends of the bank's reach.

The clock is the ring with its bank and regulator through the output buffer's clkdiv, with the
bank at code 16 and vctrl 0.40 V for the bottom and code 0 and vctrl 0.56 V for the top. With
DIVIDER_CLOCK=pulse it is a pulse source through two kit inverters at 3 and 16 GHz instead.
"""

import math
import os
import resource
import sys

import numpy as np

import measure
import spice

ENDS = [("bottom", 16, 0.40), ("top", 0, 0.56)]
PULSE_GHZ = {"bottom": 3.0, "top": 16.0}
RATIOS = [(16, 0, 0), (20, 0, 1), (24, 1, 0)]
ROWS, COLUMNS = 5, 4

PERIODS = 8
SETTLE_NS = 4.0
PROBE_NS = 4.0
# the first fb edge comes 12 or 13 input cycles after rst falls
LATENCY_CYCLES = 14
MARGIN_CYCLES = 8
# the probe reads the clock before the regulator has fully settled
MARGIN_SHARE = 0.1
RESTART_CYCLES = 6
STEPS_PER_CYCLE = 40
STEP_MAX_PS = 2
# 0.001 fF on every node: without it the solver stalls in the kit inverters' parasitic nets
# on longer steps, and this load is under 1% of wire_c
CSHUNT = 1e-18
EDGE_PS = 20


def code_levels(code):
    """Row and column levels of a bank code: row[i] = code >= 4i, col[j] = code mod 4 > j."""
    rows = [int(code >= 4 * row) for row in range(ROWS)]
    columns = [int(code % 4 > column) for column in range(COLUMNS)]
    return rows, columns


def static_levels():
    """Two kit inverters hold every static control: one net high and one low."""
    return """vhigh_in high_in 0 0
xhigh 0 vdd high_in high INVx1_ASAP7_75t_R
vlow_in low_in 0 {vdd}
xlow 0 vdd low_in low INVx1_ASAP7_75t_R
"""


def pwl(points):
    return " ".join(f"{time * 1e9:.4f}n {level}" for time, level in points)


def oscillator(code, vctrl):
    rows, columns = code_levels(code)
    row_nets = " ".join("high" if rows[row] else "low" for row in reversed(range(ROWS)))
    column_nets = " ".join("high" if columns[column] else "low" for column in reversed(range(COLUMNS)))
    return static_levels() + f"""iib vdd ibias {{10u/rscale}}
vctl vctrl 0 {vctrl}
vpre vpre 0 {vctrl}
xreg vctrl vpre low vreg ibias vdd 0 reg
xring n1 n2 n3 vreg 0 ring
xbank n1 n2 n3 {row_nets} {column_nets} vdd 0 bank
xout n1 n2 n3 low clkout clk vdd 0 outbuf
cspine clkout 0 {{20f*cscale}}
"""


def pulse_clock(ghz):
    period = 1e-9 / ghz
    high = period / 2 - 10e-12
    return f"""vsrc src 0 pulse(0 {{vdd}} 0.2n 10p 10p {high:.4e} {period:.4e})
xsrc1 0 vdd src clkb INVx1_ASAP7_75t_R
xsrc2 0 vdd clkb clk INVx1_ASAP7_75t_R
"""


def schedule(ghz, settle):
    """Restart times: rst high from power-up, then one release and count for each ratio."""
    cycle = 1e-9 / ghz
    releases, ends = [], []
    now = settle
    for ratio, _, _ in RATIOS:
        releases.append(now)
        now += (LATENCY_CYCLES + (1 + MARGIN_SHARE) * PERIODS * ratio + MARGIN_CYCLES) * cycle
        ends.append(now)
        now += RESTART_CYCLES * cycle
    return releases, ends, ends[-1] + 0.1e-9


def divider_deck(clock, ghz, settle, vdd):
    releases, ends, stop = schedule(ghz, settle)
    edge = EDGE_PS * 1e-12

    # rst and nsel are driven through kit inverters, so the sources are inverted
    rst = [(0, 0)]
    nsel = {1: [(0, "{vdd}" if not RATIOS[0][1] else 0)], 0: [(0, "{vdd}" if not RATIOS[0][2] else 0)]}
    for index, (release, end) in enumerate(zip(releases, ends)):
        rst += [(release, 0), (release + edge, "{vdd}"), (end, "{vdd}"), (end + edge, 0)]
        if index + 1 < len(RATIOS):
            change = end + 2e-9 / ghz
            for bit, position in ((1, 1), (0, 2)):
                before = "{vdd}" if not RATIOS[index][position] else 0
                after = "{vdd}" if not RATIOS[index + 1][position] else 0
                nsel[bit] += [(change, before), (change + edge, after)]

    step = min(1 / (ghz * 1e9 * STEPS_PER_CYCLE), STEP_MAX_PS * 1e-12)
    return f"""divider at {ghz:.2f} GHz
{spice.preamble()}
.options method=trap cshunt={CSHUNT}
vdd vdd 0 pwl(0 0 0.1n {vdd})
{clock}
vrst rst_in 0 pwl({pwl(rst)})
xrst 0 vdd rst_in rst INVx1_ASAP7_75t_R
vnsel1 nsel1_in 0 pwl({pwl(nsel[1])})
xnsel1 0 vdd nsel1_in nsel1 INVx1_ASAP7_75t_R
vnsel0 nsel0_in 0 pwl({pwl(nsel[0])})
xnsel0 0 vdd nsel0_in nsel0 INVx1_ASAP7_75t_R
xpre clk rst clk4 vdd 0 tspc4
xcnt clk4 rst nsel1 nsel0 fb vdd 0 div456
xpfd 0 vdd fb fbload INVx1_ASAP7_75t_R
cw_clk clk 0 {{wire_c}}
cw_clk4 clk4 0 {{wire_c}}
cw_fb fb 0 {{wire_c}}
.tran {step:.3e} {stop:.4e} 0 {step:.3e}
.control
run
wrdata divider.txt v(clk) v(fb) v(rst)
.endc
.end
"""


def probe_deck(code, vctrl, vdd):
    """The oscillator alone, long enough for the regulator to settle, to size the divider run."""
    return f"""oscillator probe
{spice.preamble()}
.options method=trap cshunt={CSHUNT}
vdd vdd 0 pwl(0 0 0.1n {vdd})
{oscillator(code, vctrl)}
.tran {STEP_MAX_PS}p {SETTLE_NS + PROBE_NS}n 0 {STEP_MAX_PS}p
.control
run
wrdata probe.txt v(clk)
.endc
.end
"""


def rising_edges(t, v, vdd):
    return measure.crossings(t, v, vdd / 2, "rise")


def fb_cycles(clock_edges, fb_edges):
    """Input cycles in each fb period.

    Each fb edge trails a clock edge by a fixed latency. The edges are moved back by that
    latency, measured as a circular mean against the clock, to sit midway between clock edges,
    so an fb edge close to a clock edge cannot count one cycle short and the next one long.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(clock_edges) < 2 or len(fb_edges) < 2:
        raise ValueError(f"{len(clock_edges)} clock edges and {len(fb_edges)} fb edges, too few to count")
    for edges in (clock_edges, fb_edges):
        if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise ValueError("edge times must be finite and increasing")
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
    return int(np.count_nonzero(np.asarray(cycles) != ratio))


def count_run(t, clock, fb, rst, vdd):
    """Per ratio: cycles of each fb period after restart, and input cycles from release to first fb."""
    clock_edges = rising_edges(t, clock, vdd)
    fb_edges = rising_edges(t, fb, vdd)
    releases = measure.crossings(t, rst, vdd / 2, "fall")
    asserts = measure.crossings(t, rst, vdd / 2, "rise")
    if len(releases) != len(RATIOS):
        raise ValueError(f"{len(releases)} restarts seen, {len(RATIOS)} applied")
    results = []
    for (ratio, _, _), release in zip(RATIOS, releases):
        later = asserts[asserts > release]
        end = later[0] if len(later) else t[-1]
        inside = fb_edges[(fb_edges > release) & (fb_edges < end)]
        if len(inside) < PERIODS + 1:
            raise ValueError(f"N = {ratio}: {len(inside)} fb edges after restart, {PERIODS + 1} needed")
        cycles = fb_cycles(clock_edges, inside)
        latency = int(np.count_nonzero((clock_edges > release) & (clock_edges < inside[0])))
        results.append((ratio, cycles, latency))
    return clock_edges, results


def frequency_ghz(t, clock, vdd, start):
    return measure.frequency(t, clock, vdd / 2, start) / 1e9


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.rundir()
    mode = os.environ.get("DIVIDER_CLOCK", "ring")
    if mode not in ("ring", "pulse"):
        raise ValueError(f"DIVIDER_CLOCK must be ring or pulse, not {mode!r}")

    clocks = {}
    for end, code, vctrl in ENDS:
        if mode == "ring":
            clocks[end] = (oscillator(code, vctrl), SETTLE_NS * 1e-9)
        else:
            clocks[end] = (pulse_clock(PULSE_GHZ[end]), 0.5e-9)
    runs = 0
    if mode == "ring":
        probes = {f"probe_{end}": probe_deck(code, vctrl, vdd) for end, code, vctrl in ENDS}
        spice.run_many(probes)
        runs += len(probes)
        rates = {}
        for end, _, _ in ENDS:
            t, (clock,) = spice.wrdata(folder / f"probe_{end}" / "probe.txt", 1)
            rates[end] = frequency_ghz(t, clock, vdd, SETTLE_NS * 1e-9)
    else:
        rates = dict(PULSE_GHZ)

    decks = {f"divider_{end}": divider_deck(clocks[end][0], rates[end], clocks[end][1], vdd)
             for end, _, _ in ENDS}
    spice.run_many(decks)
    runs += len(decks)

    total, reached = 0, []
    for end, code, vctrl in ENDS:
        t, (clock, fb, rst) = spice.wrdata(folder / f"divider_{end}" / "divider.txt", 3)
        settle = clocks[end][1]
        clock_edges, results = count_run(t, clock, fb, rst, vdd)
        counted = clock_edges[clock_edges > settle]
        reached.append((len(counted) - 1) / (counted[-1] - counted[0]) / 1e9)
        print(f"{end}: clock {reached[-1]:.2f} GHz ({mode}), code {code}, vctrl {vctrl} V")
        for ratio, cycles, latency in results:
            wrong = miscounts(cycles, ratio)
            total += wrong
            print(f"  N {ratio}: {len(cycles)} periods {sorted(set(cycles.tolist()))}, "
                  f"{wrong} wrong, first fb {latency} cycles after restart")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"miscounts = {total}")
    print(f"run_count = {runs}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime:.1f}")
    print(f"div_fmax_ghz = {max(reached):.2f}")
    print(f"div_fmin_ghz = {min(reached):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as failure:
        print(f"divider bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
