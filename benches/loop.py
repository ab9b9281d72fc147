#!/usr/bin/env python3
"""Closed-loop bench: the whole loop on transistors, with the logic co-simulated, from the lock
voltage with a phase error."""

import collections
import os
import pathlib
import re
import sys
import time

import numpy as np

import cosim
import measure
import mismatch
import spice

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import bench as model_bench  # noqa: E402
import run as model_run  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
N_DIV = 20
NSEL = {16: 0b00, 20: 0b01, 24: 0b10}
V_SEARCH = 0.48
STEP = 3e-12
# 67 steps a cycle at 5 GHz. At 4 ps the ring's period depended on the output gate: opening it
# moved the oscillator deck by +22 ppm (ss_cold, code 3), and the closed loop at ss_cold by about
# +100 ppm when LOCK rose, which read as a creeping residual (-7.9 ps over R1 C1 against 6.5 ps);
# at 3 ps and 2 ps the gate moves it by -1.2 and -1.1 ppm. The ring runs about 530 ppm slower
# than with a 1 ps step, which the lock voltage takes up, since every run of the bench takes
# the same step.
MAX_STEP = 3e-12

# 0.2 fF on every node. With 0.1 fF the whole deck from zero stalled on the time step at 3.87 ns
# at ff, as the output buffer's unloaded dummy inverter (d2) switched in 4 ps while ckb and
# clkdiv, held low, rang from step to step under trap. The 0.2 fF slows the ring at vsearch by
# 1.15% at tt code 5, 1.77% at ss code 2 and 0.62% at ff code 10 (schematic, this bench's
# cshunt_slowdown_pct at those corners), which the lock voltage takes up.
CSHUNT = 2e-16

# 100 uV on nodes near ground, where reltol alone would ask for less. At tt from the same state
# the closed run took 4.2% fewer Newton iterations, every cycle's phase error and LOCK's rise read
# the same to the printed digit, and the residual mean moved by 0.01 ps against its 13 ps bound.
VNTOL = 1e-4

# oscillator deck, which the noise budget runs: the ring starts from a kick, and its period is
# read after SEARCH_FROM
SEARCH_TIME = 4e-9
SEARCH_FROM = 2e-9

# Pump-off start-up with vctrl held. The first-edge run that follows, free, must end with vctrl
# less C1's node under SETTLED_FILTER, or the start has left a transient on the filter.
STARTUP = 16e-9
SETTLED_FILTER = 0.1e-3
# The ring's nodes start at half of vctrl, near their running mean, with n1 a little below to
# start it. From n1 at zero the ring's rise to its mean lifted the bank's off plates through their
# units by about 0.1 V, and at ss they then fell 4.4 mV/ns at the end of the start-up, speeding
# the ring by 51 ppm/ns. The output buffer's self-biased restorers start at their operating
# point for the same reason.
RING_KICK = 0.01
KEEP = 5e-9

# the first run of the closed loop checks the period at the lock voltage
PROBE_RUNS = 4
PERIOD_TOLERANCE = 5e-4

# closed run: REF starts at REF_START, the logic leaves reset on its second edge, restarts the
# dividers on the third and enables the pump on the fourth, whose edge at the phase detector is
# placed the phase error ahead of the first FB edge. At the corners in PULL_IN the start lies
# outside the lock window, so that LOCK's rise shows the loop pulling in.
REF_START = 0.5e-9
REF_HIGH = 1e-9
RELEASE_EDGE = 2

# The edges up to the dividers' restart come PRE_SPACING apart, since nothing but the logic's
# reset counts them, and the first-edge run stops FIRST_EDGE_STOP after the restart, ahead of the
# second FB edge and with two FB periods of ring edges to read.
PRE_SPACING = 1.5e-9
FIRST_EDGE_STOP = 1.5 * T_REF
PHASE_ERROR = 150e-12
PULL_IN_ERROR = 0.8e-9
PULL_IN = ("tt",)

# LOCK needs 32 clean cycles and two more to cross, so the run lasts until HOLD_CYCLES after
# that, counted from the cycle at which the model's error enters the window. CLKOUT opens a cycle
# after LOCK, and spur and power are read on it over the last SPUR_CYCLES. Lock is judged on the
# residual against the model over the last RESIDUAL_CYCLES.
LOCK_CYCLES = 34
HOLD_CYCLES = 10
RESIDUAL_CYCLES = 24
SPUR_CYCLES = 8

# the model's pump scale fitted to the transistors' step response
GAIN_FIT_RANGE = (0.5, 2.0)
GAIN_FIT_STEPS = 12

# the band code and trim from the logic's search and calibration on the model at the corner, the
# phase error at the start, and the ring's frequency error there (relative)
Preset = collections.namedtuple("Preset", "code trim phase start", defaults=(PHASE_ERROR, 0.0))

LOGIC_NETS = {
    "ref_clk": "ref", "rst_n": "rst_n", "up": "up", "dn": "dn",
    "ref_late": "ref_late", "fb_late": "fb_late", "fb": "fb", "clk4": "clk4",
    **{f"row[{i}]": f"row{i}" for i in range(5)},
    **{f"col[{i}]": f"col{i}" for i in range(4)},
    **{f"trim[{i}]": f"trim{i}" for i in range(6)},
    **{f"nsel[{i}]": f"nsel{i}" for i in range(2)},
    **{f"psel[{i}]": f"psel{i}" for i in range(2)},
    "pre_en": "pre_en", "reg_sel": "reg_sel", "cp_en": "cp_en", "div_rst": "div_rst",
    "out_en": "out_en", "lock": "lock", "err": "err",
}

TOP_PORTS = ("ref up dn ref_late fb_late fb clk4 clkout vctrl vreg row4 row3 row2 row1 row0 "
             "col3 col2 col1 col0 trim5 trim4 trim3 trim2 trim1 trim0 cp_en psel1 psel0 "
             "pre_en reg_sel nsel1 nsel0 div_rst out_en ibias_cp ibias_ref ibias_reg vdd 0")

FILTER = ("v(vctrl)", "v(xpll.xlf.zero)")

# the regulator's load in the operating point that reads the blocks' leak on vctrl, near the
# ring's at 5 GHz (1.7 mA at 0.49 V at tt)
RING_LOAD = 290

# nodes that sit at vctrl at DC move with the filter, so that a move shares no charge
FOLLOWERS = ("v(vreg)", "v(xpll.xreg.in)", "v(xpll.xvref.source)", "v(xpll.xcp.rep)",
             "v(xpll.xcp.park)", "v(xpll.xcp.pd)", "v(xpll.xcp.nd)")

PROBES = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(clkout)", "v(xpll.clkdiv)", "v(vctrl)",
          "v(xpll.xlf.zero)", "v(vreg)", "v(lock)", "v(cp_en)", "v(div_rst)", "i(vsupply)"]


def reference(vdd, edges):
    """REF through a kit inverter, a pulse of REF_HIGH at each rising edge, low otherwise."""
    points = [(0.0, vdd)]
    for edge in edges:
        points += [(edge - 10e-12, vdd), (edge + 10e-12, 0.0),
                   (edge + REF_HIGH - 10e-12, 0.0), (edge + REF_HIGH + 10e-12, vdd)]
    pwl = " ".join(f"{time:.12g} {level:g}" for time, level in points)
    return [f"vref_src ref_src 0 pwl({pwl})", "xref_drive 0 vdd ref_src ref INVx1_ASAP7_75t_R"]


def initial(state, volts):
    """.ic lines for every node of a written state, with the filter and its followers moved so
    that vctrl and C1's node start at volts."""
    state = dict(state)
    shift = volts - state["v(vctrl)"]
    for node in FOLLOWERS:
        if node in state:
            state[node] += shift
    for node in FILTER:
        state[node] = volts
    return [f".ic {node}={value:.9g}" for node, value in state.items()]


def instances(*names):
    """Instance lines of pll.sp, by instance name."""
    lines = {line.split()[0].lower(): line
             for line in (spice.ROOT / "circuits" / "pll.sp").read_text().splitlines()
             if line.strip() and line.split()[0].lower() in names}
    missing = [name for name in names if name not in lines]
    if missing:
        raise SystemExit(f"pll.sp holds no instance {', '.join(missing)}")
    return [lines[name] for name in names]


def idle_bias(corner, volts, trim, name="idle"):
    """Operating point of the pump and the preset reference, both off, of the regulator on a
    resistive load, and of the output buffer with the ring's nodes at half of vctrl, with vctrl
    held at volts: .ic values for the pump's, the preset reference's and the output buffer's
    nodes inside the whole deck, and the current that the blocks draw out of vctrl."""
    vdd = corner["vdd"]
    trim_lines = [f"vtrim{bit} trim{bit} 0 {vdd if trim >> bit & 1 else 0}" for bit in range(6)]
    lines = [
        "shortringclock pump and preset reference off",
        spice.preamble(),
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"vhold vctrl 0 {volts:.6g}",
        "iib_cp vdd ibias_cp {10u/rscale}",
        "iib_ref vdd ibias_ref {10u/rscale}",
        "iib_reg vdd ibias_reg {10u/rscale}",
        "vup up 0 0",
        "vdn dn 0 0",
        f"vupb upb 0 {vdd}",
        f"vdnb dnb 0 {vdd}",
        *trim_lines,
        "vcp_en cp_en 0 0",
        "vpsel1 psel1 0 0",
        "vpsel0 psel0 0 0",
        "vpre_en pre_en 0 0",
        "vreg_sel reg_sel 0 0",
        f"rring vreg vss {RING_LOAD:g}",
        *[f"v{node} {node} 0 {volts / 2:.6g}" for node in ("n1", "n2", "n3")],
        "vout_en out_en 0 0",
        *instances("xcp", "xvref", "xreg", "xout"),
        "* the off pump's operating point fails at ss_cold and ff without a shunt",
        ".options rshunt=1e9",
        ".control",
        "set filetype=binary",
        "op",
        "write idle.raw",
        ".endc",
        ".end",
    ]
    spice.run(name, "\n".join(lines) + "\n")
    vectors = spice.raw(spice.rundir() / name / "idle.raw")
    operating = {node.replace("v(x", "v(xpll.x", 1): float(values[0]) for node, values in vectors.items()
                 if node.startswith(("v(xcp.", "v(xvref.", "v(xout.")) and "#" not in node}
    return operating, -float(vectors["i(vhold)"][0])


def deck(folder, corner, t_stop, ref_edges=(), state=None, volts=None, keep=None, operating=None):
    """The whole loop. From zero (no state) the supply ramps, vctrl is held at volts by a source
    that only this start has, C1's node and the regulator's output start at volts, the ring's
    nodes near half of it, and the nodes in operating at theirs. From a state every node is held there for the
    operating point, since uic would start each device's two internal nodes at zero and kick
    every node of the deck. With keep, all nodes are written over the last `keep` seconds, else
    only the probes."""
    vdd = corner["vdd"]
    if state is None:
        supply = f"vsupply vdd 0 pwl(0 0 1n {vdd})\nvstart vctrl 0 {volts:.6g}"
        ring = volts / 2
        start = [f".ic v(xpll.xlf.zero)={volts:.6g} v(vreg)={volts:.6g}",
                 f".ic v(xpll.n1)={ring - RING_KICK:.6g} v(xpll.n2)={ring:.6g} v(xpll.n3)={ring:.6g}"]
        start += [f".ic {node}={value:.9g}" for node, value in (operating or {}).items()]
        uic = " uic"
    else:
        supply = f"vsupply vdd 0 {vdd}"
        start = initial(state, volts)
        uic = ""
    saves = [] if keep else [f".save {' '.join(PROBES)}"]
    t_start = t_stop - keep if keep else 0
    lines = [
        "shortringclock closed loop",
        spice.preamble(),
        spice.circuit("pll.sp"),
        supply,
        "iib_cp vdd ibias_cp {10u/rscale}",
        "iib_ref vdd ibias_ref {10u/rscale}",
        "iib_reg vdd ibias_reg {10u/rscale}",
        f"xpll {TOP_PORTS} pll",
        "cspine clkout 0 20f",
        *reference(vdd, ref_edges),
        f"vrst rst_n 0 pwl(0 0 0.2n 0 0.22n {vdd})",
        *cosim.deck_lines(folder, LOGIC_NETS),
        *start,
        *saves,
        "* KLU takes about 8% less CPU here than Sparse, with edges within 3 fs of its run",
        f".options klu method=trap reltol=1e-3 cshunt={CSHUNT:g} vntol={VNTOL:g}",
        "* one analysis only: d_cosim cannot start a second time",
        ".control",
        "set filetype=binary",
        f"tran {STEP:g} {t_stop:.12g} {t_start:.12g} {MAX_STEP:g}{uic}",
        "write loop.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(name, corner, preset, t_stop, **options):
    """One run in its own folder, with the logic built there; returns its vectors."""
    folder = spice.rundir() / name
    cosim.build(folder, PRESET_CODE=preset.code, PRESET_TRIM=preset.trim, PRESET_NSEL=NSEL[N_DIV],
                PRESET_CYCLES=1, PRECHARGE=0)
    spice.run("loop", deck(folder, corner, t_stop, **options), folder)
    return spice.raw(folder / "loop.raw")


def written(vectors):
    """Every node's voltage at the last time point, as a state."""
    return {name: float(values[-1]) for name, values in vectors.items()
            if name.startswith("v(") and "#" not in name}


def ring_frequency(vectors, vdd, periods=1):
    """Ring frequency over the last `periods` FB periods (N_DIV ring cycles each), so that the
    dividers' kick at the FB rate averages out, and its drift in ppm from the first of those
    periods to the last."""
    edges = measure.crossings(vectors["time"], vectors["v(xpll.clkdiv)"], vdd / 2, "rise")
    count = periods * N_DIV
    if len(edges) < count + 1:
        raise SystemExit(f"{len(edges)} ring edges in the window, {count + 1} needed")
    edges = edges[-count - 1:]
    whole = count / (edges[-1] - edges[0])
    first = N_DIV / (edges[N_DIV] - edges[0])
    last = N_DIV / (edges[-1] - edges[-N_DIV - 1])
    return whole, (last / first - 1) * 1e6


def filter_offset(vectors):
    return float(vectors["v(vctrl)"][-1] - vectors["v(xpll.xlf.zero)"][-1])


# oscillator deck

def oscillator_deck(corner, code, step, shunt=CSHUNT, supply=V_SEARCH):
    """Ring, bank and output buffer at one code on a fixed ring supply, vsearch unless given."""
    vdd = corner["vdd"]
    rows, cols = spice.bank_levels(code)
    lines = [
        f"shortringclock oscillator at {supply:.4g} V",
        spice.preamble(),
        f"vsupply vdd 0 pwl(0 0 1n {vdd})",
        f"vring ring_supply 0 pwl(0 0 1n {supply:.6g})",
    ]
    for name, bits in (("row", rows), ("col", cols)):
        for index, bit in enumerate(bits):
            lines += [f"vs_{name}{index} s_{name}{index} 0 {0 if bit else vdd}",
                      f"xd_{name}{index} 0 vdd s_{name}{index} {name}{index} INVx1_ASAP7_75t_R"]
    lines += [
        f"vs_en s_en 0 {vdd}",
        "xd_en 0 vdd s_en en INVx1_ASAP7_75t_R",
        "xring n1 n2 n3 ring_supply 0 ring",
        "xbank n1 n2 n3 row4 row3 row2 row1 row0 col3 col2 col1 col0 vdd 0 bank",
        "xout n1 n2 n3 en clkout clkdiv vdd 0 outbuf",
        "cspine clkout 0 20f",
        "cprescaler clkdiv 0 0.5f",
        ".ic v(n1)=0",
        f".options method=trap reltol=1e-3 cshunt={shunt:g}",
        ".control",
        f"tran {step:g} {SEARCH_TIME:g}",
        "wrdata osc.dat v(clkdiv)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# preset from the logic on the model

def preset_from_model(path, corner_name):
    """The code and trim that the logic's search and calibration set on the model at N_DIV, and
    the model's lock voltage and gain at that code."""
    locked = model_run.lock_from_reset(path, N_DIV)
    params = model_run.read_params(path)
    volts, slope = model_run.lock_volts(params, locked["code"], N_DIV)
    phase = PULL_IN_ERROR if corner_name in PULL_IN else PHASE_ERROR
    return Preset(locked["code"], locked["trim"], phase), volts, slope, params


def deck_balance(corner, preset, volts, params):
    """The phase detector and pump's offset as this deck has it: their balance at the preset's
    trim, with CSHUNT on every node, in the fit's offset run. The shunt slows the kit inverter
    that drives REF (its extracted network has many nodes), which moves the balance by several
    ps (about 9 at ss)."""
    found = model_bench.fit.pump_offset(corner["vdd"], volts, preset.trim, params["icp_mismatch"],
                                        params["pfd_reset_s"], CSHUNT)
    print(f"pump_balance_ps = {found['lock_error'] * 1e12:.2f}")
    print(f"pfd_offset_ps = {found['pfd_offset_s'] * 1e12:.2f}")
    print(f"pump_charge_gain_ua = {found['charge_gain'] * 1e6:.2f}")
    return found["pfd_offset_s"]


def adjusted(path, offset, leak):
    """The model's parameters with this deck's phase detector offset and vctrl leak."""
    text = pathlib.Path(path).read_text()
    for key in ("pfd_offset_s", "leak"):
        if re.search(rf"^{key}\s*=", text, re.MULTILINE):
            raise SystemExit(f"{path} already holds {key}")
    moved = spice.rundir() / "model_loop.params"
    moved.write_text(text + f"pfd_offset_s = {offset:.6g}\nleak = {leak:.6g}\n")
    return moved


def run_cycles(path, preset, window):
    """Reference cycles of the closed run: the cycle at which the model's error from the same
    start enters the lock window, then LOCK_CYCLES for LOCK to rise and HOLD_CYCLES held."""
    track = model_track(path, preset, 4 * LOCK_CYCLES)
    entry = measure.window_entry(track, window)
    if entry is None:
        raise SystemExit(f"the model's error from {preset.phase * 1e12:.0f} ps never enters the "
                         f"{window * 1e12:.0f} ps lock window")
    return max(entry + LOCK_CYCLES + HOLD_CYCLES, RESIDUAL_CYCLES + SPUR_CYCLES), entry


# lock voltage

def startup(corner, preset, volts, name="startup"):
    """The whole deck with the pump off from zero, vctrl held at volts, and the pump, the preset
    reference, the output buffer and the bank's off plates starting at their operating points. Returns the written
    state, its last vectors and the current that the pump, the preset reference and the
    regulator draw out of vctrl at their operating point."""
    plate = model_bench.fit.plate_bias()(volts)
    operating, leak = idle_bias(corner, volts, preset.trim)
    operating.update({f"v(xpll.xbank.{name})": plate for name in model_bench.fit.off_plates(preset.code)})
    vectors = simulate(name, corner, preset, STARTUP, volts=volts, keep=KEEP, operating=operating)
    print(f"# startup {STARTUP * 1e9:.0f} ns vctrl {vectors['v(vctrl)'][-1]:.5f} "
          f"f_ghz {ring_frequency(vectors, corner['vdd'])[0] / 1e9:.5f}")
    return written(vectors), vectors, leak


# closed run

def first_edge(corner, preset, state, volts, slope):
    """The closed run up to just before the first FB edge after the dividers' restart, repeated
    with the filter moved until the ring runs within PERIOD_TOLERANCE of N x F_REF over its last
    two FB periods. Returns the lock voltage, the period error, the first FB edge and the REF
    driver's delay."""
    vdd = corner["vdd"]
    target = N_DIV * F_REF
    edges = [REF_START + k * PRE_SPACING for k in range(RELEASE_EDGE + 1)]
    release = edges[-1]
    for run in range(PROBE_RUNS):
        vectors = simulate(f"first_edge_{run}", corner, preset, release + FIRST_EDGE_STOP,
                           ref_edges=edges, state=state, volts=volts)
        f, drift = ring_frequency(vectors, vdd, periods=2)
        error = f / target - 1
        print(f"# first edge {run} vctrl {volts:.5f} f_ghz {f / 1e9:.5f} error_ppm {error * 1e6:.0f} "
              f"drift_ppm {drift:.0f}")
        if abs(error) < PERIOD_TOLERANCE:
            break
        volts -= error * target / slope
    else:
        raise SystemExit(f"no lock voltage within {PERIOD_TOLERANCE:.1e} after {PROBE_RUNS} runs")

    offset = filter_offset(vectors)
    print(f"filter_offset_after_start_mv = {offset * 1e3:.4f}")
    if abs(offset) >= SETTLED_FILTER:
        raise SystemExit(f"vctrl less C1's node is {offset * 1e3:.3f} mV at the end of the first-edge run: "
                         f"the start has not settled")

    t = vectors["time"]
    fb = measure.crossings(t, vectors["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > release]
    if len(fb) != 1:
        raise SystemExit(f"{len(fb)} FB edges within {FIRST_EDGE_STOP * 1e9:.1f} ns of the restart, 1 expected")
    driver = pin_edges(t, vectors["v(ref)"], vdd / 2, [release])[0] - release
    return volts, error, fb[0], driver


def closed(corner, preset, state, volts, fb, driver, cycles):
    """From the same state as the first-edge run and identical to it until then, with the pump's
    REF edge the preset's phase error ahead of the first FB edge at the phase detector."""
    edges = [REF_START + k * PRE_SPACING for k in range(RELEASE_EDGE + 1)]
    enable = fb - preset.phase - driver
    if enable < edges[-1] + REF_HIGH + 50e-12:
        raise SystemExit("the first FB edge comes too soon after the restart to place REF ahead of it")
    edges += [enable + k * T_REF for k in range(cycles + 1)]
    vectors = simulate("loop", corner, preset, edges[-1] + T_REF / 2, ref_edges=edges,
                       state=state, volts=volts)
    return vectors, edges[RELEASE_EDGE + 1:]


def pin_edges(t, wave, level, edges):
    """The first rising crossing of wave after each source edge."""
    rise = measure.crossings(t, wave, level, "rise")
    found = [rise[rise > edge][:1] for edge in edges]
    if any(len(hit) == 0 for hit in found):
        raise SystemExit("a REF edge did not reach the phase detector")
    return np.concatenate(found)


def pulse_widths(t, wave, level, t0, t1):
    """Mean width of the pulses of wave that rise between t0 and t1."""
    rise = measure.crossings(t, wave, level, "rise")
    fall = measure.crossings(t, wave, level, "fall")
    widths = [fall[fall > r][0] - r for r in rise[(rise >= t0) & (rise < t1)] if np.any(fall > r)]
    if not widths:
        raise SystemExit("no pulses in the window")
    return float(np.mean(widths))


def held_cycles(t, lock, level, end):
    """Reference cycles that LOCK had been asserted at the end without a drop, 0 if it never
    rose, rose twice or fell after its rise."""
    rise = measure.crossings(t, lock, level, "rise")
    fall = measure.crossings(t, lock, level, "fall")
    if len(rise) != 1 or np.any(fall > rise[0]) or rise[0] >= end:
        return 0.0, rise
    return (end - rise[0]) / T_REF, rise


def report(corner, vectors, ref_edges):
    """Phase error at the phase detector's pins every cycle, LOCK, spur and power. Returns the
    phase errors, the cycles LOCK held and the FB slips."""
    vdd = corner["vdd"]
    t = vectors["time"]
    ref = pin_edges(t, vectors["v(ref)"], vdd / 2, ref_edges)
    fb = measure.crossings(t, vectors["v(fb)"], vdd / 2, "rise")
    errors = measure.edge_phase(ref, fb[fb > ref[0] - T_REF / 2])
    for k, error in enumerate(errors):
        print(f"# cycle {k} phase_error_ps {error * 1e12:.1f} "
              f"vctrl {np.interp(ref[k], t, vectors['v(vctrl)']):.5f}")
    print(f"ref_driver_ps = {(ref[0] - ref_edges[0]) * 1e12:.1f}")
    print(f"start_phase_error_ps = {errors[0] * 1e12:.1f}")

    enable = measure.crossings(t, vectors["v(cp_en)"], vdd / 2, "rise")
    if len(enable) != 1:
        raise SystemExit(f"the pump's enable rose {len(enable)} times, once expected")
    offset = np.interp(enable[0], t, vectors["v(vctrl)"] - vectors["v(xpll.xlf.zero)"])
    print(f"filter_offset_at_enable_mv = {offset * 1e3:.4f}")

    held, rise = held_cycles(t, vectors["v(lock)"], vdd / 2, ref[-1])
    if len(rise):
        print(f"lock_cycles = {(rise[0] - ref[0]) / T_REF:.1f}")
    print(f"lock_held_cycles = {held:.1f}")
    slips = measure.feedback_slips(ref, fb)
    print(f"fb_slips = {slips}")

    window = ref[-SPUR_CYCLES - 1], ref[-1]
    print(f"up_width_ps = {pulse_widths(t, vectors['v(up)'], vdd / 2, *window) * 1e12:.1f}")
    print(f"dn_width_ps = {pulse_widths(t, vectors['v(dn)'], vdd / 2, *window) * 1e12:.1f}")
    out = measure.crossings(t, vectors["v(clkout)"], vdd / 2, "rise")
    out = out[(out >= window[0]) & (out < window[1])]
    if len(out) < 2:
        raise SystemExit("CLKOUT does not run over the last reference cycles")
    print(f"f_out_ghz = {(len(out) - 1) / (out[-1] - out[0]) / 1e9:.5f}")
    duty, rise_time, fall_time = measure.clock_shape(t, vectors["v(clkout)"], 0.0, vdd, *window)
    print(f"clkout_duty_pct = {duty * 100:.1f}")
    print(f"clkout_edge_ps = {max(rise_time, fall_time) * 1e12:.1f}")
    print(f"spur_dbc = {measure.spur_dbc(out, F_REF, cycles=SPUR_CYCLES):.1f}")
    power = measure.power_mw(t, vectors["i(vsupply)"], vdd, *window)
    print(f"supply_current_ma = {power / vdd:.3f}")
    print(f"power_mw = {power:.3f}")
    return errors, held, slips


def model_track(path, preset, cycles, scale=1.0):
    """The model's phase error every cycle from the bench's start, with its pump scaled."""
    if scale != 1.0:
        text = pathlib.Path(path).read_text()
        unit = float(re.search(r"^icp_unit = (\S+)$", text, re.MULTILINE).group(1))
        scaled = pathlib.Path(path).with_name(f"model_scaled_{scale:.4f}.params")
        scaled.write_text(re.sub(r"^icp_unit = \S+$", f"icp_unit = {unit * scale:.6g}", text,
                                 flags=re.MULTILINE))
        path = scaled
    return model_run.step_response(path, preset.code, preset.trim, N_DIV, preset.phase, cycles,
                                   start_error=preset.start)["phase_error_s"]


def fitted_gain(path, preset, errors):
    """The scale of the model's loop gain whose step response fits the transistors' best, by a
    golden-section search on the squared differences over GAIN_FIT_RANGE."""
    def cost(scale):
        model = model_track(path, preset, len(errors) - 1, scale)
        return float(np.sum((np.asarray(model[:len(errors)]) - errors) ** 2))

    ratio = (5 ** 0.5 - 1) / 2
    low, high = GAIN_FIT_RANGE
    inner, outer = high - ratio * (high - low), low + ratio * (high - low)
    inner_cost, outer_cost = cost(inner), cost(outer)
    for _ in range(GAIN_FIT_STEPS):
        if inner_cost < outer_cost:
            high, outer, outer_cost = outer, inner, inner_cost
            inner = high - ratio * (high - low)
            inner_cost = cost(inner)
        else:
            low, inner, inner_cost = inner, outer, outer_cost
            outer = low + ratio * (high - low)
            outer_cost = cost(outer)
    scale = (low + high) / 2
    if not GAIN_FIT_RANGE[0] * 1.01 < scale < GAIN_FIT_RANGE[1] / 1.01:
        raise SystemExit(f"the model's gain fit ran to the end of its range ({scale:.3f})")
    return scale


def model_agreement(path, preset, errors):
    """The model from the same code, trim and phase error against the transistors: the larger of
    the cycle-by-cycle difference over the first error and the difference of the loop gains that
    fit the two step responses. Returns the model's track."""
    errors = np.asarray(errors)
    model = np.asarray(model_track(path, preset, len(errors) - 1))
    for k, (ours, theirs) in enumerate(zip(errors, model)):
        print(f"# cycle {k} model_phase_error_ps {theirs * 1e12:.1f} difference_ps "
              f"{(theirs - ours) * 1e12:.1f}")
    track = measure.model_error_pct(errors, model)
    scale = fitted_gain(path, preset, errors)
    print(f"model_track_error_pct = {track:.1f}")
    print(f"model_gain_fit = {scale:.3f}")
    print(f"model_error_pct = {max(track, abs(scale - 1) * 100):.1f}")
    return model[:len(errors)]


def lock_verdict(errors, model, held, slips, params):
    """Lock judged against the model's track, with the static phase error split into the
    model's own tail (R1 C1) and the part the model does not hold."""
    settle = params["r1"] * params["c1"] / T_REF
    proof = measure.lock_proof(errors, model, held, slips, settle, cycles=RESIDUAL_CYCLES)
    entry = measure.window_entry(errors, params["window_delay_s"])
    print(f"window_entry_cycle = {entry if entry is not None else -1}")
    static = float(np.mean(errors[-SPUR_CYCLES:]))
    tail = float(np.mean(model[-SPUR_CYCLES:]))
    print(f"static_phase_error_ps = {static * 1e12:.2f}")
    print(f"static_model_tail_ps = {tail * 1e12:.2f}")
    print(f"static_not_in_model_ps = {(static - tail) * 1e12:.2f}")
    print(f"r1c1_cycles = {settle:.1f}")
    print(f"residual_mean_ps = {proof['residual_mean'] * 1e12:.2f}")
    print(f"residual_slope_ps_per_cycle = {proof['residual_slope'] * 1e12:.3f}")
    print(f"residual_drift_ps = {proof['residual_drift'] * 1e12:.2f}")
    print(f"residual_bound_ps = {proof['bound'] * 1e12:.2f}")
    print(f"locked = {proof['locked']}")


def write_tracks(errors, model):
    with open(spice.rundir() / "tracks.csv", "w") as handle:
        handle.write("cycle,transistor_ps,model_ps\n")
        for k, (ours, theirs) in enumerate(zip(errors, model)):
            handle.write(f"{k},{ours * 1e12:.3f},{theirs * 1e12:.3f}\n")


def sample_pump(corner, seed):
    """Points the bench's cells at a copy whose pump carries the pump bench's mismatch sample
    `seed`, so that the fit and the loop both see that pump."""
    cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    text, shifts, _ = mismatch.apply(cells.read_text(), seed, corner["sigma_vt"], corner["sigma_cu"], ("cp",))
    sampled = spice.rundir() / f"cells_pump_seed{seed}.spice"
    sampled.write_text(text)
    os.environ["SIGNOFF_NETLIST"] = str(sampled)
    print(f"pump_seed = {seed}")
    print(f"pump_devices_shifted = {len(shifts)}")


def main():
    arguments = sys.argv[1:]
    if arguments == ["--model"]:
        return model_bench.main()
    if arguments and (len(arguments) != 2 or arguments[0] != "--pump-seed" or not arguments[1].isdigit()):
        raise SystemExit(f"unknown arguments {arguments}; --model runs the model bench, "
                         "--pump-seed S the loop with the pump bench's sample S")
    corner = spice.corner()
    begin, wall = spice.cpu_seconds(), time.monotonic()
    if arguments:
        sample_pump(corner, int(arguments[1]))

    path = model_bench.fitted(corner["name"])
    preset, volts, _, params = preset_from_model(path, corner["name"])

    # the filter moves to the lock voltage by the transistors' gain at the code
    slope = model_bench.code_check(path, preset.code, N_DIV)["kvco_transistor_hz_per_v"]
    offset = deck_balance(corner, preset, volts, params)
    print(f"code = {preset.code}")
    print(f"trim = {preset.trim}")
    print(f"model_lock_vctrl_v = {volts:.5f}")
    print(f"kvco_ghz_per_v = {slope / 1e9:.2f}")
    print(f"model_cpu_min = {(spice.cpu_seconds() - begin) / 60:.1f}")
    mark = spice.cpu_seconds()

    # a start-up whose ring runs more than PERIOD_TOLERANCE off is held again at the moved
    # voltage, so that the free runs start near it and the regulator and the bank's off plates
    # settle there rather than after a step of vctrl
    for name in ("startup", "startup_1"):
        state, vectors, leak = startup(corner, preset, volts, name)
        start_f, _ = ring_frequency(vectors, corner["vdd"])
        volts = state["v(xpll.xlf.zero)"] + (N_DIV * F_REF - start_f) / slope
        if abs(start_f / (N_DIV * F_REF) - 1) <= PERIOD_TOLERANCE:
            break
    print(f"vctrl_leak_na = {leak * 1e9:.2f}")
    print(f"startup_cpu_min = {(spice.cpu_seconds() - mark) / 60:.1f}")
    mark = spice.cpu_seconds()

    # the model from here on holds the deck's phase detector offset and vctrl leak
    path = adjusted(path, offset, leak)
    cycles, entry = run_cycles(path, preset, params["window_delay_s"])
    print(f"planned_cycles = {cycles}")
    print(f"model_window_entry_cycle = {entry}")

    volts, error, fb, driver = first_edge(corner, preset, state, volts, slope)
    print(f"lock_vctrl_v = {volts:.5f}")
    print(f"start_error_ppm = {error * 1e6:.0f}")
    print(f"probe_cpu_min = {(spice.cpu_seconds() - mark) / 60:.1f}")
    mark = spice.cpu_seconds()

    vectors, ref_edges = closed(corner, preset, state, volts, fb, driver, cycles)
    print(f"closed_cpu_min = {(spice.cpu_seconds() - mark) / 60:.1f}")
    errors, held, slips = report(corner, vectors, ref_edges)
    measured = preset._replace(phase=float(errors[0]), start=float(error))
    model = model_agreement(path, measured, errors)
    lock_verdict(errors, model, held, slips, params)
    write_tracks(errors, model)
    print(f"wall_min = {(time.monotonic() - wall) / 60:.1f}")
    print(f"cpu_min = {(spice.cpu_seconds() - begin) / 60:.1f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model_bench.fit.FitError, model_run.ModelError, spice.SimulationError) as error:
        sys.exit(f"loop bench: {error}")
