#!/usr/bin/env python3
"""The logic co-simulated in ngspice: preset levels through the kit inverters, then lock.

Run it from the project's root after any signoff run whose bench lists the kit inverter:
    python3 benches/cosim_demo.py --cells build/signoff/shortringclock.sim.pfd/spec/pfd/tt
The folder must hold cells.spice, and header.spice or the run.sp whose opening lines are the
header. With --baseline the same deck also runs with the logic replaced by fixed levels, to
time what d_cosim adds.
"""

import argparse
import pathlib
import re
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import cosim  # noqa: E402
import spice  # noqa: E402

PERIOD = 4e-9
FIRST_EDGE = 2e-9
RESET_RELEASE = 10.3e-9
PRESET_CYCLES = 4
STOP = 200e-9
SAMPLE = 30e-9

# logic port bit to the net of circuits/pll.sp
NETS = {"ref_clk": "ref", "rst_n": "rst_n", "up": "up", "dn": "dn",
        "ref_late": "ref_late", "fb_late": "fb_late"}
NETS.update({f"row[{i}]": f"row{i}" for i in range(5)})
NETS.update({f"col[{i}]": f"col{i}" for i in range(4)})
NETS.update({f"trim[{i}]": f"trim{i}" for i in range(6)})
NETS.update({f"nsel[{i}]": f"nsel{i}" for i in range(2)})
NETS.update({f"psel[{i}]": f"psel{i}" for i in range(2)})
NETS.update({name: name for name in
             ("pre_en", "reg_sel", "cp_en", "div_rst", "out_en", "lock", "err")})

# levels expected during the preset: code 8, trim 32, nsel 01
PRESET = {"row0": 1, "row1": 1, "row2": 1, "row3": 0, "row4": 0,
          "col0": 0, "col1": 0, "col2": 0, "col3": 0,
          "trim5": 1, "trim4": 0, "trim3": 0, "trim2": 0, "trim1": 0, "trim0": 0,
          "nsel1": 0, "nsel0": 1, "psel1": 0, "psel0": 0,
          "pre_en": 1, "reg_sel": 0, "cp_en": 0, "div_rst": 1,
          "out_en": 0, "lock": 0, "err": 0}

WAVES = ("ref", "rst_n", "div_rst", "cp_en", "pre_en", "lock", "out_en")


def header(cells):
    """Models and corner parameters of a signoff run folder, and its cells."""
    folder = pathlib.Path(cells).resolve()
    netlist = folder / "cells.spice"
    if not netlist.exists():
        raise SystemExit(f"no cells.spice in {folder}")
    if not re.search(r"^\.subckt\s+INVx1_ASAP7_75t_R\s", netlist.read_text(), re.M | re.I):
        raise SystemExit(f"{netlist} has no {cosim.INVERTER}")
    if (folder / "header.spice").exists():
        head = (folder / "header.spice").read_text()
    elif (folder / "run.sp").exists():
        lines = (folder / "run.sp").read_text().splitlines()
        end = next((k for k, line in enumerate(lines) if re.match(r"\.include\s+cells\.spice", line)), None)
        if end is None:
            raise SystemExit(f"{folder / 'run.sp'} does not include cells.spice")
        head = "".join(line + "\n" for line in lines[:end])
    else:
        raise SystemExit(f"no header.spice or run.sp in {folder}")
    if ".temp" not in head or "vdd" not in head:
        raise SystemExit(f"no corner header in {folder}")
    return head + f".include {netlist}\n"


def sources(vdd_levels=None):
    """Bench sources, each into a kit inverter, so every input edge is a real one."""
    edge = "20p"
    late = FIRST_EDGE + 0.4e-9
    lines = [
        "Vdd vdd 0 {vdd}",
        "* reference and its 400 ps copies, in phase with fb",
        f"Vref sref 0 pulse({{vdd}} 0 {FIRST_EDGE:g} {edge} {edge} {PERIOD / 2 - 20e-12:g} {PERIOD:g})",
        f"Vrl srl 0 pulse({{vdd}} 0 {late:g} {edge} {edge} {PERIOD / 2 - 20e-12:g} {PERIOD:g})",
        f"Vfl sfl 0 pulse({{vdd}} 0 {late:g} {edge} {edge} {PERIOD / 2 - 20e-12:g} {PERIOD:g})",
        "* up and dn: 40 ps pulses at every reference edge, as in lock",
        f"Vup sup 0 pulse({{vdd}} 0 {FIRST_EDGE:g} {edge} {edge} 40p {PERIOD:g})",
        f"Vdn sdn 0 pulse({{vdd}} 0 {FIRST_EDGE:g} {edge} {edge} 40p {PERIOD:g})",
        f"Vrst srst 0 pwl(0 {{vdd}} {RESET_RELEASE:g} {{vdd}} {RESET_RELEASE + 20e-12:g} 0)",
    ]
    for source, net in (("sref", "ref"), ("srl", "ref_late"), ("sfl", "fb_late"),
                        ("sup", "up"), ("sdn", "dn"), ("srst", "rst_n")):
        lines.append(f"Xin_{net} 0 vdd {source} {net} {cosim.INVERTER}")
    return lines


def loads():
    # each output sees about one block input and its wire
    return [f"Cload_{net} {net} 0 {{1f+wire_c}}" for net in PRESET]


def fixed_levels():
    """The outputs' inverters held at the preset levels, with no logic, for the timing baseline."""
    lines = []
    for net, level in PRESET.items():
        lines.append(f"Vfix_{net} fix_{net} 0 {{{'0' if level else 'vdd'}}}")
        lines.append(f"Xfix_{net} 0 vdd fix_{net} {net} {cosim.INVERTER}")
    return lines


def deck(head, body, folder):
    waves = " ".join(f"v({net})" for net in WAVES)
    measures = [f".meas tran level_{net} find v({net}) at={SAMPLE:g}" for net in PRESET]
    return "\n".join([
        "* logic co-simulation demonstration",
        head,
        ".options method=trap",
        *sources(),
        *body,
        *loads(),
        *measures,
        ".control",
        f"tran 1p {STOP:g}",
        f"wrdata {folder}/waves.txt {waves}",
        ".endc",
        ".end",
        "",
    ])


def crossings(time_axis, wave, level, rising):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = [i for i in index if above[i + 1] == rising]
    return [time_axis[i] + (level - wave[i]) * (time_axis[i + 1] - time_axis[i])
            / (wave[i + 1] - wave[i]) for i in index]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cells", required=True, help="a signoff run folder with the kit inverter")
    parser.add_argument("--out", default="build/cosim_demo")
    parser.add_argument("--baseline", action="store_true")
    args = parser.parse_args()

    out = pathlib.Path(args.out).resolve()
    head = header(args.cells)
    vdd = float(re.search(r"^\.param vdd=([\d.eE+-]+)", head, re.M).group(1))

    cosim.build(out / "logic", PRESET_CYCLES=PRESET_CYCLES)
    body = cosim.deck_lines(out / "logic", NETS)
    started = time.perf_counter()
    log = spice.run("cosim", deck(head, body, out / "cosim"), out / "cosim")
    cosim_seconds = time.perf_counter() - started

    failures = 0
    found = spice.measures(log)
    for net, level in PRESET.items():
        value = found.get(f"level_{net}")
        if value is None or abs(value - level * vdd) > 0.1 * vdd:
            print(f"FAIL: {net} is {value} V at {SAMPLE * 1e9:g} ns, expected {level * vdd:g} V")
            failures += 1

    time_axis, waves = spice.wrdata(out / "cosim" / "waves.txt", len(WAVES))
    wave = dict(zip(WAVES, waves))
    ref_rise = crossings(time_axis, wave["ref"], vdd / 2, True)
    release = crossings(time_axis, wave["div_rst"], vdd / 2, False)
    lock_rise = crossings(time_axis, wave["lock"], vdd / 2, True)
    out_en_rise = crossings(time_axis, wave["out_en"], vdd / 2, True)
    reset_rise = crossings(time_axis, wave["rst_n"], vdd / 2, True)
    if not (ref_rise and release and lock_rise and out_en_rise and reset_rise):
        print("FAIL: missing edge (ref, div_rst fall, lock, out_en or rst_n)")
        return 1

    # the edge that released the dividers, and the cycles to it and to lock
    edge = max(t for t in ref_rise if t < release[0])
    first = min(t for t in ref_rise if t > reset_rise[0])
    release_cycles = round((edge - first) / PERIOD) + 1
    lock_cycles = round((max(t for t in ref_rise if t < lock_rise[0]) - edge) / PERIOD)
    if release_cycles != PRESET_CYCLES + 2:
        print(f"FAIL: release on reference edge {release_cycles}, expected {PRESET_CYCLES + 2}")
        failures += 1
    if not 32 <= lock_cycles <= 36:
        print(f"FAIL: lock {lock_cycles} cycles after release, expected 32 to 36")
        failures += 1
    if abs(out_en_rise[0] - lock_rise[0]) > 50e-12:
        print("FAIL: out_en does not follow lock")
        failures += 1
    if len(release) != 1 or len(lock_rise) != 1:
        print("FAIL: div_rst or lock has more than one edge")
        failures += 1

    print(f"release_delay_ps = {(release[0] - edge) * 1e12:.1f}")
    print(f"lock_delay_ps = {(lock_rise[0] - max(t for t in ref_rise if t < lock_rise[0])) * 1e12:.1f}")
    print(f"release_cycles = {release_cycles}")
    print(f"lock_cycles = {lock_cycles}")
    print(f"lock_ns = {lock_rise[0] * 1e9:.3f}")
    print(f"cosim_seconds = {cosim_seconds:.1f}")

    if args.baseline:
        started = time.perf_counter()
        spice.run("baseline", deck(head, fixed_levels(), out / "baseline"), out / "baseline")
        baseline_seconds = time.perf_counter() - started
        print(f"baseline_seconds = {baseline_seconds:.1f}")
        print(f"cosim_cost_seconds = {cosim_seconds - baseline_seconds:.1f}")

    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
