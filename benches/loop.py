#!/usr/bin/env python3
"""Closed-loop bench: the whole loop on transistors, with the logic co-simulated, from the lock
voltage with a phase error."""

import os
import sys

import numpy as np

import cosim
import measure
import spice

F_REF = 250e6
T_REF = 1 / F_REF
N_DIV = 20
NSEL = {16: 0b00, 20: 0b01, 24: 0b10}
PRESET_TRIM = 35
V_SEARCH = 0.48
STEP = 4e-12

# 0.1 fF on every node: the whole deck from zero stalled on the time step at 1.3 ns at tt
# without it. It slows the ring by 0.57% at code 5 and vsearch (tt), which the lock voltage takes up.
CSHUNT = 1e-16

# search runs: the ring starts from a kick, and its period is read after SEARCH_FROM
SEARCH_TIME = 4e-9
SEARCH_FROM = 2e-9

# pump-off start-up: run, then continue from the written state, until the filter has settled
STARTUP = 60e-9
STARTUP_MORE = 30e-9
STARTUP_RUNS = 6
SETTLED_FILTER = 0.1e-3
KVCO_GUESS = 18e9

# probes of the lock voltage, each from the last state with the filter moved
PROBE = 12e-9
PROBE_WINDOW = 4e-9
PROBE_RUNS = 5
PERIOD_TOLERANCE = 5e-4

# closed run: REF starts at REF_START, the logic leaves reset on its second edge, restarts the
# dividers on the third and enables the pump on the fourth, which is placed PHASE_ERROR ahead
# of the first FB edge
REF_START = 0.5e-9
REF_HIGH = 1e-9
RELEASE_EDGE = 2
PHASE_ERROR = 150e-12
LOOP_CYCLES = 48
HOLD_CYCLES = 8
SETTLED_PS = 25

LOGIC_NETS = {
    "ref_clk": "ref", "rst_n": "rst_n", "up": "up", "dn": "dn",
    "ref_late": "ref_late", "fb_late": "fb_late",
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
PROBES = ["v(ref)", "v(fb)", "v(clkout)", "v(xpll.clkdiv)", "v(vctrl)", "v(xpll.xlf.zero)",
          "v(vreg)", "v(lock)", "v(cp_en)", "v(div_rst)", "i(vsupply)"]


def cpu_seconds():
    usage = os.times()
    return usage.user + usage.system + usage.children_user + usage.children_system


def reference(vdd, edges):
    """REF through a kit inverter, a pulse of REF_HIGH at each rising edge, low otherwise."""
    points = [(0.0, vdd)]
    for edge in edges:
        points += [(edge - 10e-12, vdd), (edge + 10e-12, 0.0),
                   (edge + REF_HIGH - 10e-12, 0.0), (edge + REF_HIGH + 10e-12, vdd)]
    pwl = " ".join(f"{time:.12g} {level:g}" for time, level in points)
    return [f"vref_src ref_src 0 pwl({pwl})", "xref_drive 0 vdd ref_src ref INVx1_ASAP7_75t_R"]


def initial(state, volts):
    """.ic lines for every node of a written state, with the filter moved to volts."""
    state = dict(state)
    for node in FILTER:
        state[node] = volts
    return [f".ic {node}={value:.9g}" for node, value in state.items()]


def deck(folder, corner, t_stop, ref_edges=(), state=None, volts=None, keep=None):
    """The whole loop. From zero (no state) the supply ramps and the filter, the regulator's
    output and one ring node start at volts; from a state every node starts there. With keep,
    all nodes are written over the last `keep` seconds, else only the probes."""
    vdd = corner["vdd"]
    if state is None:
        supply = f"vsupply vdd 0 pwl(0 0 1n {vdd})"
        start = [f".ic v(vctrl)={volts:.6g} v(xpll.xlf.zero)={volts:.6g} v(vreg)={volts:.6g} v(xpll.n1)=0"]
    else:
        supply = f"vsupply vdd 0 {vdd}"
        start = initial(state, volts)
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
        f".options method=trap reltol=1e-3 cshunt={CSHUNT:g}",
        "* one analysis only: d_cosim cannot start a second time",
        ".control",
        "set filetype=binary",
        f"tran {STEP:g} {t_stop:.12g} {t_start:.12g} uic",
        "write loop.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(name, corner, code, t_stop, **options):
    """One run in its own folder, with the logic built there; returns vectors and CPU seconds."""
    folder = spice.rundir() / name
    cosim.build(folder, PRESET_CODE=code, PRESET_TRIM=PRESET_TRIM, PRESET_NSEL=NSEL[N_DIV],
                PRESET_CYCLES=1, PRECHARGE=0)
    cpu = cpu_seconds()
    spice.run("loop", deck(folder, corner, t_stop, **options), folder)
    return spice.raw(folder / "loop.raw"), cpu_seconds() - cpu


def written(vectors):
    """Every node's voltage at the last time point, as a state."""
    return {name: float(values[-1]) for name, values in vectors.items()
            if name.startswith("v(") and "#" not in name}


def ring_frequency(vectors, vdd):
    return measure.frequency(vectors["time"], vectors["v(xpll.clkdiv)"], vdd / 2)


def filter_offset(vectors):
    return float(vectors["v(vctrl)"][-1] - vectors["v(xpll.xlf.zero)"][-1])


# preset code

def oscillator_deck(corner, code, step):
    """Ring, bank and output buffer at one code on a fixed supply at vsearch."""
    vdd = corner["vdd"]
    rows, cols = spice.bank_levels(code)
    lines = [
        "shortringclock oscillator at vsearch",
        spice.preamble(),
        f"vsupply vdd 0 pwl(0 0 1n {vdd})",
        f"vring ring_supply 0 pwl(0 0 1n {V_SEARCH})",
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
        f".options method=trap reltol=1e-3 cshunt={CSHUNT:g}",
        ".control",
        f"tran {step:g} {SEARCH_TIME:g}",
        "wrdata osc.dat v(clkdiv)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def search(corner):
    """Binary search of the bank at vsearch on transistors, as the band search does: the code
    whose frequency is nearest the target, and that frequency."""
    target = N_DIV * F_REF
    measured = {}

    def frequency(code):
        if code not in measured:
            name = f"search_c{code}"
            spice.run(name, oscillator_deck(corner, code, 2e-12))
            t, (clock,) = spice.wrdata(spice.rundir() / name / "osc.dat", 1)
            measured[code] = measure.frequency(t, clock, corner["vdd"] / 2, start=SEARCH_FROM)
            print(f"# search code {code} f_ghz {measured[code] / 1e9:.4f}")
        return measured[code]

    low, high = 0, 16
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) > target:
            low = middle
        else:
            high = middle
    code = min((low, high), key=lambda c: abs(frequency(c) - target))
    return code, frequency(code)


# lock voltage

def startup(corner, code, volts):
    """The whole deck with the pump off from zero, continued until vctrl less C1's node is
    under SETTLED_FILTER. Returns the written state, its last vectors, the CPU used and the
    time simulated."""
    vdd = corner["vdd"]
    vectors, cpu = simulate("startup_0", corner, code, STARTUP, volts=volts, keep=PROBE_WINDOW)
    elapsed = STARTUP
    for run in range(1, STARTUP_RUNS + 1):
        offset = filter_offset(vectors)
        print(f"# startup {elapsed * 1e9:.0f} ns vctrl {vectors['v(vctrl)'][-1]:.5f} "
              f"less c1 {offset * 1e3:.3f} mv f_ghz {ring_frequency(vectors, vdd) / 1e9:.4f}")
        if abs(offset) < SETTLED_FILTER:
            return written(vectors), vectors, cpu, elapsed
        if run == STARTUP_RUNS:
            break
        state = written(vectors)
        vectors, more = simulate(f"startup_{run}", corner, code, STARTUP_MORE, state=state,
                                 volts=state["v(xpll.xlf.zero)"], keep=PROBE_WINDOW)
        cpu += more
        elapsed += STARTUP_MORE
    raise SystemExit(f"the pump-off start-up had not settled after {elapsed * 1e9:.0f} ns: "
                     f"vctrl less C1's node {offset * 1e3:.3f} mV")


def lock_voltage(corner, code, state, vectors):
    """Probes from the written state, the filter moved by the frequency error over the gain
    fitted to every probe so far, until the ring runs within PERIOD_TOLERANCE of N x F_REF.
    Returns the last state, the lock voltage, its error, the fitted gain and the CPU used."""
    vdd = corner["vdd"]
    target = N_DIV * F_REF
    volts = state["v(xpll.xlf.zero)"]
    f = ring_frequency(vectors, vdd)
    history = [(volts, f)]
    cpu = 0.0
    for run in range(PROBE_RUNS):
        gain = np.polyfit(*zip(*history), 1)[0] if len(history) > 1 else KVCO_GUESS
        volts = history[-1][0] + (target - history[-1][1]) / gain
        vectors, used = simulate(f"probe_{run}", corner, code, PROBE, state=state, volts=volts,
                                 keep=PROBE_WINDOW)
        cpu += used
        f = ring_frequency(vectors, vdd)
        error = f / target - 1
        print(f"# probe {run} vctrl {volts:.5f} f_ghz {f / 1e9:.5f} error_ppm {error * 1e6:.0f} "
              f"less c1 {filter_offset(vectors) * 1e3:.3f} mv")
        history.append((volts, f))
        state = written(vectors)
        if abs(error) < PERIOD_TOLERANCE:
            return state, volts, error, np.polyfit(*zip(*history), 1)[0], cpu
    raise SystemExit(f"no lock voltage within {PERIOD_TOLERANCE:.1e} after {PROBE_RUNS} probes")


# closed run

def closed(corner, code, state, volts):
    """The first run finds the first FB edge after the dividers' restart; the second, identical
    until then, places the pump's REF edge PHASE_ERROR ahead of it and runs LOOP_CYCLES."""
    vdd = corner["vdd"]
    edges = [REF_START + k * T_REF for k in range(RELEASE_EDGE + 1)]
    release = edges[-1]
    vectors, cpu = simulate("first_edge", corner, code, release + 0.9 * T_REF,
                            ref_edges=edges, state=state, volts=volts)
    fb = measure.crossings(vectors["time"], vectors["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > release]
    if len(fb) != 1:
        raise SystemExit(f"{len(fb)} FB edges within 0.9 reference cycles of the restart, 1 expected")
    enable = fb[0] - PHASE_ERROR
    if enable < release + REF_HIGH + 50e-12:
        raise SystemExit("the first FB edge comes too soon after the restart to place REF ahead of it")
    edges += [enable + k * T_REF for k in range(LOOP_CYCLES + 1)]
    t_stop = edges[-1] + T_REF / 2
    vectors, used = simulate("loop", corner, code, t_stop, ref_edges=edges, state=state, volts=volts)
    return vectors, cpu + used, edges[RELEASE_EDGE + 1:]


def report(corner, vectors, ref_edges):
    """Phase error every cycle, lock, settling, spur and power."""
    vdd = corner["vdd"]
    t = vectors["time"]
    fb = measure.crossings(t, vectors["v(fb)"], vdd / 2, "rise")
    errors = measure.edge_phase(ref_edges, fb[fb > ref_edges[0] - T_REF / 2])
    for k, error in enumerate(errors):
        print(f"# cycle {k} phase_error_ps {error * 1e12:.1f} "
              f"vctrl {np.interp(ref_edges[k], t, vectors['v(vctrl)']):.5f}")

    enable = measure.crossings(t, vectors["v(cp_en)"], vdd / 2, "rise")
    if len(enable) != 1:
        raise SystemExit(f"the pump's enable rose {len(enable)} times, once expected")
    offset = np.interp(enable[0], t, vectors["v(vctrl)"] - vectors["v(xpll.xlf.zero)"])
    print(f"filter_offset_at_enable_mv = {offset * 1e3:.4f}")

    rise = measure.crossings(t, vectors["v(lock)"], vdd / 2, "rise")
    fall = measure.crossings(t, vectors["v(lock)"], vdd / 2, "fall")
    window = ref_edges[-HOLD_CYCLES - 1], ref_edges[-1]
    held = len(rise) > 0 and rise[0] < window[0] and not np.any(fall > rise[0])
    settled = measure.locked(errors, SETTLED_PS * 1e-12, HOLD_CYCLES)
    if len(rise):
        print(f"lock_cycles = {(rise[0] - ref_edges[0]) / T_REF:.1f}")
    print(f"lock_held = {int(held)}")
    print(f"phase_settled = {settled}")
    print(f"final_phase_error_ps = {errors[-1] * 1e12:.2f}")
    print(f"locked = {int(held and settled == 1)}")

    out = measure.crossings(t, vectors["v(clkout)"], vdd / 2, "rise")
    out = out[(out >= window[0]) & (out < window[1])]
    if len(out) < 2:
        raise SystemExit("CLKOUT does not run over the last reference cycles")
    print(f"f_out_ghz = {(len(out) - 1) / (out[-1] - out[0]) / 1e9:.5f}")
    print(f"spur_dbc = {measure.spur_dbc(out, F_REF, cycles=HOLD_CYCLES):.1f}")
    power = measure.power_mw(t, vectors["i(vsupply)"], vdd, *window)
    print(f"supply_current_ma = {power / vdd:.3f}")
    print(f"power_mw = {power:.3f}")


def main():
    corner = spice.corner()
    cpu = cpu_seconds()

    code, f_search = search(corner)
    print(f"preset_code = {code}")
    guess = V_SEARCH + (N_DIV * F_REF - f_search) / KVCO_GUESS

    state, vectors, used, elapsed = startup(corner, code, guess)
    print(f"startup_ns = {elapsed * 1e9:.0f}")
    print(f"startup_cpu_min = {used / 60:.1f}")
    state, volts, error, gain, used = lock_voltage(corner, code, state, vectors)
    print(f"lock_vctrl_v = {volts:.5f}")
    print(f"start_error_ppm = {error * 1e6:.0f}")
    print(f"kvco_ghz_per_v = {gain / 1e9:.2f}")
    print(f"probe_cpu_min = {used / 60:.1f}")

    vectors, used, ref_edges = closed(corner, code, state, volts)
    print(f"closed_cpu_min = {used / 60:.1f}")
    report(corner, vectors, ref_edges)
    print(f"cpu_min = {(cpu_seconds() - cpu) / 60:.1f}")


if __name__ == "__main__":
    sys.exit(main())
