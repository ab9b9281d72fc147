#!/usr/bin/env python3
"""Closed-loop bench at one corner; the mode is the first argument.

two (the default) is the two-run form: the oscillator and dividers are measured on transistors
and fitted, the loop settles with them behavioural and the logic co-simulated, and the whole loop
on transistors then runs from the settled state with a phase step.
full settles the whole loop on transistors with the logic co-simulated, then takes the same step.
slice times 20 ns of the whole deck and extrapolates the CPU time of the full settling.
LOOP_SWAP=cp,vref,reg puts behavioural stand-ins in place of those blocks while settling.
"""

import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import cosim  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
N_DIV = 20
NSEL = {16: 0b00, 20: 0b01, 24: 0b10}
FORCED_CODE = os.environ.get("LOOP_CODE")
PRESET_TRIM = int(os.environ.get("LOOP_TRIM", "35"))
PRESET_CYCLES = 4
RELEASE_CYCLES = 3 + PRESET_CYCLES + 2
SETTLE_CYCLES = int(os.environ.get("LOOP_CYCLES", "130"))
STEP_CYCLES = 6
HOLD_CYCLES = 8
SLICE = 20e-9
SETTLED_PS = 100
STEP = 4e-12
FIT_STEP = 2e-12
SEARCH_TIME = 4e-9
RAMP = 1e-9
RESTART = 2e-9
RELEASE_AT = 20e-9
PHASE_STEP = 30e-12
V_SEARCH = 0.48

STANDINS = {
    "cp": ("xcp", "cp_b"),
    "vref": ("xvref", "vref_b"),
    "reg": ("xreg", "reg_b"),
}
OSC_INSTANCES = ("xring", "xbank", "xout", "xpre", "xcnt")
OSC_STANDIN = ("xosc n1 vreg out_en clkout fb div_rst vdd vss osc_b n={n} f0={f0:.6g} "
               "k1={k1:.6g} k2={k2:.6g} i0={i0:.6g} gi={gi:.6g} lag={lag:.6g} edges={edges}")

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

TOP_PORTS = ("ref up dn ref_late fb_late fb clkout vctrl vreg row4 row3 row2 row1 row0 "
             "col3 col2 col1 col0 trim5 trim4 trim3 trim2 trim1 trim0 cp_en psel1 psel0 "
             "pre_en reg_sel nsel1 nsel0 div_rst out_en ibias_cp ibias_ref ibias_reg vdd 0")

PROBES = ["ref", "fb", "clkout", "vctrl", "vreg", "lock", "cp_en", "i(vsupply)", "xpll.xlf.zero"]
WAVES = ["ref", "fb", "clkout", "vctrl", "vreg", "lock", "cp_en", "isupply", "integral"]
OSC_DEFAULT = {"f0": 5.0e9, "k1": 20e9, "k2": 0.0, "i0": 1.4e-3, "gi": 10e-3, "lag": 0.5, "edges": 1}


def levels(code):
    """Logic levels of the released loop, for runs without the logic."""
    bits = {f"row{i}": int(code >= 4 * i) for i in range(5)}
    bits.update({f"col{j}": int(code % 4 > j) for j in range(4)})
    bits.update({f"trim{k}": (PRESET_TRIM >> k) & 1 for k in range(6)})
    bits.update({f"nsel{k}": (NSEL[N_DIV] >> k) & 1 for k in range(2)})
    bits.update({"psel0": 0, "psel1": 0, "pre_en": 0, "reg_sel": 0, "cp_en": 1, "out_en": 1})
    return bits


def top(swaps, osc=None):
    """The analog top, with stand-ins in place of the named blocks."""
    text = (spice.ROOT / "circuits" / "pll.sp").read_text()
    for block in swaps:
        if block == "osc":
            for instance in OSC_INSTANCES:
                text, count = re.subn(rf"^{instance}\s.*$", "", text, flags=re.MULTILINE)
                if count != 1:
                    raise SystemExit(f"instance {instance} not found once in pll.sp")
            text = text.replace(".ends pll", OSC_STANDIN.format(n=N_DIV, **osc) + "\n.ends pll")
            continue
        if block not in STANDINS:
            raise SystemExit(f"no behavioural stand-in for {block}")
        instance, standin = STANDINS[block]
        text, count = re.subn(rf"^({instance}\s.*\s)\w+\s*$", rf"\g<1>{standin}", text,
                              flags=re.MULTILINE)
        if count != 1:
            raise SystemExit(f"instance {instance} not found once in pll.sp")
    if swaps:
        text = (spice.ROOT / "benches" / "behavioural.sp").read_text() + text
    return text


def ramped(name, node, value):
    return f"{name} {node} 0 pwl(0 0 {RAMP:g} {value})"


def common(corner):
    # the supply ramps from zero and the run starts from zero (uic) but for the preset state,
    # because the latches of the phase detector and the prescaler have no good DC solution
    return [
        ramped("vsupply", "vdd", corner["vdd"]),
        "iib_cp vdd ibias_cp {10u/rscale}",
        "iib_ref vdd ibias_ref {10u/rscale}",
        "iib_reg vdd ibias_reg {10u/rscale}",
        f"xpll {TOP_PORTS} pll",
        "cspine clkout 0 20f",
    ]


def reference(vdd, first_edge, t_stop, step_at=None, step=0.0):
    """REF through a kit inverter, as a PWL with 20 ps edges; edges from step_at on move by step."""
    points = [(0.0, vdd)]
    edge = first_edge
    while edge < t_stop:
        shift = step if step_at is not None and edge >= step_at else 0.0
        for time_point, level in ((edge - 10e-12, vdd), (edge + 10e-12, 0.0),
                                  (edge + T_REF / 2 - 10e-12, 0.0), (edge + T_REF / 2 + 10e-12, vdd)):
            points.append((time_point + shift, level))
        edge += T_REF
    pwl = " ".join(f"{time_point:.6g} {level:g}" for time_point, level in points)
    return [f"vref_src ref_src 0 pwl({pwl})", "xref_drive 0 vdd ref_src ref INVx1_ASAP7_75t_R"]


def fixed_logic(vdd, t_release, code, t_pump=None):
    """Released levels through kit inverters. The dividers leave restart at t_release, and the
    pump is enabled at t_pump (by default with them, as at the sequencer's release)."""
    edge = f"{t_release:.6g} 0 {t_release + 20e-12:.6g} {vdd}"
    t_pump = t_release if t_pump is None else t_pump
    lines = ["* released levels through kit inverters"]
    for net, bit in sorted(levels(code).items()):
        if net == "cp_en":
            lines.append(f"vlv_{net} lv_{net} 0 pwl(0 {vdd} {t_pump:.6g} {vdd} {t_pump + 20e-12:.6g} 0)")
        else:
            lines.append(f"vlv_{net} lv_{net} 0 {0 if bit else vdd}")
        lines.append(f"xlv_{net} 0 vdd lv_{net} {net} INVx1_ASAP7_75t_R")
    lines.append(f"vlv_div_rst lv_div_rst 0 pwl(0 0 {edge})")
    lines.append("xlv_div_rst 0 vdd lv_div_rst div_rst INVx1_ASAP7_75t_R")
    lines.append("vlock lock 0 0")
    return lines


def transient(t_stop, step, ics, probes, options=""):
    ic = " ".join(f"v({node})={value:.6g}" for node, value in ics.items())
    return [
        f".ic {ic}",
        f".options method=trap reltol=1e-3 rshunt=1e9 {options}",
        "* one analysis only: d_cosim cannot start a second time",
        ".control",
        f"tran {step:.6g} {t_stop:.6g} uic",
        f"wrdata loop.dat {' '.join(probes)}",
        ".endc",
        ".end",
    ]


def logic_deck(folder, corner, swaps, t_stop, osc=None, step=STEP, step_at=None):
    """The loop from reset with the logic co-simulated; REF moves by PHASE_STEP at step_at."""
    vdd = corner["vdd"]
    t_reset = 3 * T_REF
    lines = [
        "shortringclock closed loop",
        spice.preamble(),
        top(swaps, osc),
        *common(corner),
        *reference(vdd, T_REF, t_stop, step_at, PHASE_STEP),
        f"vrst rst_n 0 pwl(0 0 {t_reset - 0.3e-9:.6g} 0 {t_reset - 0.28e-9:.6g} {vdd})",
        *cosim.deck_lines(folder, LOGIC_NETS),
        *transient(t_stop, step, preset_state(swaps), PROBES),
    ]
    return "\n".join(lines) + "\n"


def preset_state(swaps):
    """Filter and supply at vsearch, and the ring kicked where it is transistors."""
    state = {"vctrl": V_SEARCH, "xpll.xlf.zero": V_SEARCH}
    if "reg" not in swaps:
        state["vreg"] = V_SEARCH
    if "osc" not in swaps:
        state["xpll.n1"] = 0
    return state


def run_logic(name, corner, swaps, t_stop, code, osc=None, step=STEP, step_at=None):
    osc = osc or OSC_DEFAULT
    folder = spice.rundir() / name
    folder.mkdir(parents=True, exist_ok=True)
    cosim.build(folder, PRESET_CODE=code, PRESET_TRIM=PRESET_TRIM,
                PRESET_NSEL=NSEL[N_DIV], PRESET_CYCLES=PRESET_CYCLES)
    cpu = cpu_seconds()
    run_stepped("loop", lambda size: logic_deck(folder, corner, swaps, t_stop, osc, size, step_at), folder, step)
    cpu = cpu_seconds() - cpu
    t, waves = spice.wrdata(folder / "loop.dat", len(PROBES))
    return cpu, t, dict(zip(WAVES, waves))


def run_stepped(name, deck, folder=None, step=STEP):
    """Run deck(step); a run that stops on a too-small time step is repeated at half and then a
    quarter of the step, because ASAP7 under ngspice now and then stalls on a bias node."""
    for share in (1, 0.5, 0.25):
        try:
            return spice.run(name, deck(step * share), folder)
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or share == 0.25:
                raise
            print(f"# {name}: the time step stalled, repeated at {step * share / 2 * 1e12:g} ps")


def cpu_seconds():
    usage = os.times()
    return usage.user + usage.system + usage.children_user + usage.children_system


def phase_errors(t, waves, vdd, after):
    ref_edges = measure.crossings(t, waves["ref"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, waves["fb"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > after]
    if len(ref_edges) < 2 or len(fb_edges) < 2:
        raise SystemExit("too few REF or FB edges: the loop did not run")
    return ref_edges, measure.edge_phase(ref_edges, fb_edges)


def lock_held(t, lock, vdd):
    rise = measure.crossings(t, lock, vdd / 2, "rise")
    fall = measure.crossings(t, lock, vdd / 2, "fall")
    held = len(rise) > 0 and not np.any(fall > rise[0]) and lock[-1] > vdd / 2
    return held, (rise[0] if len(rise) else None)


def settle_report(prefix, corner, t, waves):
    """Lock and settling of a run from reset; returns 1 if LOCK rose and held and the phase settled."""
    vdd = corner["vdd"]
    release = measure.crossings(t, waves["cp_en"], vdd / 2, "rise")
    if len(release) == 0:
        raise SystemExit("the pump was never enabled: the logic did not release")
    ref_edges, errors = phase_errors(t, waves, vdd, release[0] + T_REF)
    for k in range(0, len(errors), 10):
        print(f"# {prefix} cycle {k} phase_error_ps {errors[k] * 1e12:.1f} "
              f"vctrl {np.interp(ref_edges[k], t, waves['vctrl']):.4f}")
    held, rise = lock_held(t, waves["lock"], vdd)
    settled = measure.locked(errors, SETTLED_PS * 1e-12, HOLD_CYCLES)
    if rise is not None:
        print(f"{prefix}_lock_ns = {(rise - release[0]) * 1e9:.1f}")
    print(f"{prefix}_final_phase_error_ps = {errors[-1] * 1e12:.2f}")
    print(f"{prefix}_vctrl_v = {waves['vctrl'][-1]:.4f}")
    print(f"{prefix}_lock_held = {int(held)}")
    print(f"{prefix}_settled = {settled}")
    return int(held and settled == 1)


def clock_report(corner, t, waves, t0, t1):
    """Spur and power over the last reference cycles of a transistor run."""
    vdd = corner["vdd"]
    # the run's last time point can fall a rounding short of the stop time it was given
    t1 = min(t1, t[-1])
    out_edges = measure.crossings(t, waves["clkout"], vdd / 2, "rise")
    out_edges = out_edges[out_edges >= t0]
    if len(out_edges) < N_DIV * HOLD_CYCLES // 2:
        raise SystemExit("clkout does not run in the last reference cycles")
    print(f"f_out_ghz = {(len(out_edges) - 1) / (out_edges[-1] - out_edges[0]) / 1e9:.4f}")
    print(f"spur_dbc = {measure.spur_dbc(out_edges, F_REF, cycles=HOLD_CYCLES):.1f}")
    print(f"power_mw = {measure.power_mw(t, waves['isupply'], vdd, t0, t1):.3f}")


def step_report(prefix, t, waves, vdd, ref_edges, errors, first, before):
    """Count and correction after a phase step at REF edge `first`; 1 if both are right.

    A step that leaves FB ahead (negative error) must pull the filter's integral down, and the
    error must then move back towards `before`, the error ahead of the step.
    """
    fb_edges = measure.crossings(t, waves["fb"], vdd / 2, "rise")
    out_edges = measure.crossings(t, waves["clkout"], vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > ref_edges[first] - T_REF / 2]
    counts = [np.count_nonzero((out_edges > a) & (out_edges <= b)) for a, b in zip(fb_edges, fb_edges[1:])]
    count_right = int(len(counts) >= STEP_CYCLES and all(c == N_DIV for c in counts))
    print(f"{prefix}_fb_periods = {len(counts)}")
    print(f"{prefix}_count_right = {count_right}")

    last = first + STEP_CYCLES - 1
    if last >= len(errors):
        raise SystemExit(f"{prefix}: the run ends before {STEP_CYCLES} cycles after the step")
    start = errors[first:first + 2].mean() - before
    end = errors[last - 1:last + 1].mean() - before
    integral = np.interp(ref_edges[last], t, waves["integral"]) - np.interp(ref_edges[first], t, waves["integral"])
    right = int(np.sign(integral) == np.sign(start) and abs(end) < 0.7 * abs(start))
    print(f"{prefix}_step_start_ps = {start * 1e12:.1f}")
    print(f"{prefix}_step_end_ps = {end * 1e12:.1f}")
    print(f"{prefix}_integral_mv = {integral * 1e3:.3f}")
    print(f"{prefix}_correction_right = {right}")
    return int(count_right and right)


def full(corner, swaps):
    step_at = (RELEASE_CYCLES + SETTLE_CYCLES) * T_REF
    t_stop = step_at + (STEP_CYCLES + HOLD_CYCLES) * T_REF
    code, _ = preset_code(corner)
    cpu, t, waves = run_logic("full", corner, swaps, t_stop, code, step_at=step_at - T_REF / 2)
    ahead = t < step_at
    held = settle_report("full", corner, t[ahead], {name: wave[ahead] for name, wave in waves.items()})
    ref_edges, errors = phase_errors(t, waves, corner["vdd"], 0)
    first = int(np.searchsorted(ref_edges, step_at - T_REF / 2))
    before = errors[first - 2:first].mean()
    stepped = step_report("full", t, waves, corner["vdd"], ref_edges, errors, first, before)
    print(f"locked = {int(held and stepped)}")
    clock_report(corner, t, waves, t_stop - HOLD_CYCLES * T_REF, t_stop)
    print(f"full_cpu_min = {cpu / 60:.1f}")


def timed_slice(corner):
    cpu, t, waves = run_logic("slice", corner, [], SLICE, preset_code(corner)[0])
    settle = (RELEASE_CYCLES + SETTLE_CYCLES) * T_REF
    print(f"slice_cpu_s = {cpu:.1f}")
    print(f"full_settling_cpu_estimate_min = {cpu * settle / SLICE / 60:.1f}")


# two-run form

def oscillator_deck(corner, code, volts, t_stop, dividers, step=FIT_STEP):
    """Ring, bank and output buffer at the preset code, with the dividers restarted until RESTART.
    The search runs the ring on a fixed vreg of `volts`; the fit (with the dividers) runs it on the
    regulator with vctrl at `volts`, so the regulator's drop under the ring's pulsed load is in it."""
    vdd = corner["vdd"]
    lines = [
        "shortringclock oscillator at the preset code",
        spice.preamble(),
        ramped("vsupply", "vdd", vdd),
        *fixed_logic(vdd, RESTART, code),
        "vring vreg ring_supply 0",
        "xring n1 n2 n3 ring_supply 0 ring",
        "xbank n1 n2 n3 row4 row3 row2 row1 row0 col3 col2 col1 col0 vdd 0 bank",
        "xout n1 n2 n3 out_en clkout clkdiv vdd 0 outbuf",
        "cspine clkout 0 20f",
    ]
    if dividers:
        lines += [ramped("vctrl_src", "vctrl", volts),
                  "iib_reg vdd ibias_reg {10u/rscale}",
                  "xreg vctrl vctrl reg_sel vreg ibias_reg vdd 0 reg",
                  "xpre clkdiv div_rst clk4 vdd 0 tspc4",
                  "xcnt clk4 div_rst nsel1 nsel0 fb vdd 0 div456"]
        probes = ["n1", "fb", "div_rst", "vreg", "i(vring)"]
    else:
        lines += [ramped("vreg_src", "vreg", volts), "cprescaler clkdiv 0 0.5f"]
        probes = ["n1", "i(vring)"]
    lines += [
        ".ic v(n1)=0",
        ".options method=trap reltol=1e-3 rshunt=1e9",
        ".control",
        f"tran {step:.6g} {t_stop:.6g}",
        f"wrdata osc.dat {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def oscillator(corner, code, volts, t_stop, dividers=False):
    name = f"osc_c{code}_v{int(round(volts * 1000))}" + ("_div" if dividers else "")
    run_stepped(name, lambda size: oscillator_deck(corner, code, volts, t_stop, dividers, size), step=FIT_STEP)
    names = ["n1", "fb", "div_rst", "vreg", "iring"] if dividers else ["n1", "iring"]
    t, waves = spice.wrdata(spice.rundir() / name / "osc.dat", len(names))
    return t, dict(zip(names, waves))


def search(corner, forced=None):
    """Binary search of the bank at vsearch on transistors, as the band search does: the code
    whose frequency is nearest the target."""
    target = N_DIV * F_REF
    measured = {}

    def frequency(code):
        if code not in measured:
            t, waves = oscillator(corner, code, V_SEARCH, SEARCH_TIME)
            measured[code] = measure.frequency(t, waves["n1"], V_SEARCH / 2, start=RESTART)
            print(f"# search code {code} f_ghz {measured[code] / 1e9:.4f}")
        return measured[code]

    if forced is not None:
        return forced, frequency(forced)
    low, high = 0, 16
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) > target:
            low = middle
        else:
            high = middle
    code = min((low, high), key=lambda c: abs(frequency(c) - target))
    print(f"preset_code = {code}")
    return code, frequency(code)


def preset_code(corner):
    """The code the loop starts on, and its frequency at vsearch."""
    return search(corner, int(FORCED_CODE) if FORCED_CODE else None)


def fit(corner, code, f_search):
    """f(vreg), ring current and divider latency at the preset code, on transistors."""
    vdd = corner["vdd"]
    points = (0.44, 0.48, 0.52)
    freq, current, first_edge, supply = [], [], [], []
    for vreg in points:
        # two FB edges after restart, at the lowest frequency of the fit
        t_stop = RESTART + (2 * N_DIV + 5) / (0.75 * f_search)
        t, waves = oscillator(corner, code, vreg, t_stop, dividers=True)
        release = measure.crossings(t, waves["div_rst"], vdd / 2, "fall")[0]
        edges = measure.crossings(t, waves["fb"], vdd / 2, "rise")
        edges = edges[edges > release]
        if len(edges) < 2:
            raise SystemExit(f"the dividers gave fewer than two edges at vctrl {vreg}")
        ring_edges = measure.crossings(t, waves["n1"], vreg / 2, "rise")
        count = np.count_nonzero((ring_edges > edges[0]) & (ring_edges <= edges[1]))
        if count != N_DIV:
            raise SystemExit(f"an FB period holds {count} ring cycles at vctrl {vreg}, not {N_DIV}")
        f = N_DIV / (edges[1] - edges[0])
        freq.append(f)
        first_edge.append((edges[0] - release) * f)
        # over the same FB period: current into the ring, and the regulator's mean output,
        # each as a power at 1 V in mW
        current.append(-measure.power_mw(t, waves["iring"], 1.0, edges[0], edges[1]) * 1e-3)
        supply.append(measure.power_mw(t, -waves["vreg"], 1.0, edges[0], edges[1]) * 1e-3)
        print(f"fit_f_{int(round(vreg * 1000))}mv_ghz = {f / 1e9:.4f}")
    x = np.array(supply) - V_SEARCH
    k2, k1, f0 = np.polyfit(x, freq, 2)
    gi, i0 = np.polyfit(x, current, 1)
    print(f"fit_kvco_ghz_per_v = {k1 / 1e9:.2f}")
    print(f"fit_ring_current_ua = {i0 * 1e6:.1f}")
    print(f"fit_first_edge_cycles = {first_edge[1]:.2f}")
    osc = {"f0": f0, "k1": k1, "k2": k2, "i0": i0, "gi": gi, "lag": first_edge[1] % N_DIV, "edges": 0}
    return osc, first_edge[1]


def transistor_deck(corner, state, code, t_stop, first_ref=None, step=STEP):
    """The whole loop on transistors from the settled state, with the dividers released at
    RELEASE_AT, once the regulator has settled from its start at zero. Without first_ref REF stays low and the pump off, so the FB edges can be found; with
    it REF starts there and the pump is enabled just before."""
    vdd = corner["vdd"]
    lines = [
        "shortringclock closed loop from lock",
        spice.preamble(),
        top([]),
        *common(corner),
    ]
    if first_ref is None:
        lines += [f"vref_src ref_src 0 {vdd}", "xref_drive 0 vdd ref_src ref INVx1_ASAP7_75t_R"]
        lines += fixed_logic(vdd, RELEASE_AT, code, t_stop + 1e-9)
    else:
        lines += reference(vdd, first_ref, t_stop)
        lines += fixed_logic(vdd, RELEASE_AT, code, first_ref - 100e-12)
    lines += transient(t_stop, step, {**state, "xpll.n1": 0}, PROBES)
    return "\n".join(lines) + "\n"


def transistor_run(name, deck):
    folder = spice.rundir() / name
    cpu = cpu_seconds()
    run_stepped("loop", deck, folder)
    cpu = cpu_seconds() - cpu
    t, values = spice.wrdata(folder / "loop.dat", len(PROBES))
    return cpu, t, dict(zip(WAVES, values))


def two(corner, swaps):
    vdd = corner["vdd"]
    code, f_search = preset_code(corner)
    osc, _ = fit(corner, code, f_search)

    t_stop = (RELEASE_CYCLES + SETTLE_CYCLES) * T_REF
    cpu, t, waves = run_logic("settle", corner, swaps + ["osc"], t_stop, code, osc)
    settled = settle_report("settle", corner, t, waves)
    print(f"settle_cpu_min = {cpu / 60:.1f}")
    state = {"vctrl": waves["vctrl"][-1], "vreg": waves["vreg"][-1],
             "xpll.xlf.zero": waves["integral"][-1]}

    # the first FB edge after a restart moves by a cycle with the phase of the restart, so a
    # first run finds the edges and a second run, identical until then, places REF on one
    t_probe = RELEASE_AT + 3.2 * T_REF
    cpu_probe, t, waves = transistor_run("transistors_edges", lambda size: transistor_deck(corner, state, code, t_probe, step=size))
    fb_edges = measure.crossings(t, waves["fb"], vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > RELEASE_AT]
    if len(fb_edges) < 3:
        raise SystemExit("the dividers gave fewer than three FB edges after their release")
    first_ref = fb_edges[2] + PHASE_STEP
    t_stop = first_ref + (STEP_CYCLES + HOLD_CYCLES) * T_REF - T_REF / 2
    cpu, t, waves = transistor_run("transistors", lambda size: transistor_deck(corner, state, code, t_stop, first_ref, size))
    cpu += cpu_probe

    ref_edges, errors = phase_errors(t, waves, vdd, first_ref - T_REF / 2)
    for k, error in enumerate(errors):
        print(f"# transistors cycle {k} phase_error_ps {error * 1e12:.1f} "
              f"vctrl {np.interp(ref_edges[k], t, waves['vctrl']):.5f}")
    stepped = step_report("transistors", t, waves, vdd, ref_edges, errors, 0, 0.0)
    print(f"transistors_cpu_min = {cpu / 60:.1f}")
    settling = (RELEASE_CYCLES + SETTLE_CYCLES) * T_REF
    print(f"full_settling_cpu_estimate_min = {cpu * settling / (t_stop + t_probe) / 60:.0f}")
    print(f"locked = {int(settled and stepped)}")
    clock_report(corner, t, waves, t_stop - HOLD_CYCLES * T_REF, t_stop)


def main():
    corner = spice.corner()
    mode = sys.argv[1] if len(sys.argv) > 1 else "two"
    swaps = [block for block in os.environ.get("LOOP_SWAP", "").split(",") if block]
    if mode == "full":
        full(corner, swaps)
    elif mode == "slice":
        timed_slice(corner)
    elif mode == "two":
        two(corner, swaps)
    else:
        raise SystemExit(f"unknown LOOP_RUN {mode}")


if __name__ == "__main__":
    main()
