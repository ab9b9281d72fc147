"""Preset reference bench: the nominal deck (start-up, taps, precharge, leakage with the buffer
off), and the buffer's offset of seeded mismatch samples."""

import os
import pathlib
import sys
import time

import numpy as np

import mismatch
import spice

DECK = spice.ROOT / "benches" / "vref.sp"
CELL = "vref"
NOMINAL = "nominal"

# Every device of the reference cell gets its own threshold draw, and the row holds the worst
# sample. Twenty samples fit the offset's sigma to within 0.76 to 1.46 times its value (95%,
# chi-squared with 19 degrees of freedom).
SEEDS = tuple(range(1, 21))

# The nominal cell's operating point in the sample deck must match the nominal deck's settled error
# to this, in mV. At the end of that deck the filter's capacitor still draws its last charging
# current through R1, which held vctrl 0.3 mV (tt), 0.6 mV (ff_hot) and 1.26 mV (ss, CI run of
# commit 7da9ba7) under the operating point; 1 mV failed at ss for that reason alone.
AGREEMENT_MV = 2.0

# A sample whose operating point is not found is powered up instead, as the nominal deck is, and
# read at the end of this.
POWER_UP = 300e-9


def nominal_deck():
    """benches/vref.sp with the models, corner and cells included after its title line."""
    return spice.included(DECK)


def sample_deck(cells, subcircuit, operating=None, power_up=None):
    """One reference copy with pre_en high and psel at 00, its buffer holding vctrl: the operating
    point, written, with the offset and the start-up and enable levels printed. operating
    ({node: volts}) seeds every node. With power_up (s) the supply ramps from zero in a transient
    of that length instead, and the levels are read at its end."""
    seeds = []
    if power_up:
        analysis = [f"tran 10p {power_up:g}",
                    "let offset = v(vctrl)[length(v(vctrl)) - 1] - v(xvref.vsearch)[length(v(vctrl)) - 1]",
                    "let started = v(xvref.startb)[length(v(vctrl)) - 1]",
                    "let enabled = v(xvref.en)[length(v(vctrl)) - 1]",
                    "let supply = v(vdd)[length(v(vctrl)) - 1]"]
    else:
        analysis = ["op",
                    "write op.raw",
                    "let offset = v(vctrl) - v(xvref.vsearch)",
                    "let started = v(xvref.startb)",
                    "let enabled = v(xvref.en)",
                    "let supply = v(vdd)"]
    if operating and not power_up:
        # Sampled operating points from zero failed at ss_cold (NaN on ibias through gmin and
        # source stepping, seed 4), and from the nominal point they take about ten iterations.
        seeds = ["* every node seeded from the nominal copy's operating point",
                 *[f".nodeset v({node})={value:.9g}" for node, value in operating.items()], ""]
    return "\n".join([
        f"vref sample {subcircuit}: buffer offset with pre_en high",
        spice.preamble().rstrip("\n"),
        f".include {cells}",
        ".options method=trap",
        "vdd vdd 0 pwl(0 0 100p {vdd})" if power_up else "vdd vdd 0 {vdd}",
        "iib vdd ibias {10u/rscale}",
        "",
        "* pre_en, psel1 and psel0 from sources through kit inverters, as in the nominal deck",
        "ven enin 0 0",
        "vhold holdin 0 {vdd}",
        "xen 0 vdd enin pre_en INVx1_ASAP7_75t_R",
        "xhold0 0 vdd holdin hold0 INVx1_ASAP7_75t_R",
        "xhold1 0 vdd holdin hold1 INVx1_ASAP7_75t_R",
        f"xvref ibias hold1 hold0 vpre pre_en vctrl vdd 0 {subcircuit}",
        "cpre vpre 0 20f",
        "",
        *seeds,
        ".control",
        "set num_threads=1",
        *analysis,
        'echo "offset_v = $&offset"',
        'echo "startb_v = $&started"',
        'echo "en_v = $&enabled"',
        'echo "vdd_v = $&supply"',
        ".endc",
        "",
        ".end",
        "",
    ])


def operating_point(path):
    """{node: volts} of every circuit node in a written operating point, without the devices' own
    nodes."""
    vectors = spice.raw(path)
    found = {name[2:-1]: float(values[0]) for name, values in vectors.items()
             if name.startswith("v(") and "#" not in name}
    if "vctrl" not in found or "xvref.vsearch" not in found:
        raise spice.SimulationError(f"{path}: no vctrl or vsearch in the written operating point")
    return found


class NotStarted(Exception):
    """A sample whose replica never started or whose buffer is off."""


def offset(text, where):
    """The buffer's offset in V from a sample run's log. The replica must have started and the
    buffer must be on (startb and en above 90% of the supply), else NotStarted."""
    found = spice.measures(text)
    missing = [name for name in ("offset_v", "startb_v", "en_v", "vdd_v") if name not in found]
    if missing:
        raise spice.SimulationError(f"{where}: no {', '.join(missing)} in the log")
    for name in ("startb_v", "en_v"):
        if not found[name] > 0.9 * found["vdd_v"]:
            raise NotStarted(f"{where}: {name[:-2]} at {found[name]:.3f} V of {found['vdd_v']:.3f} V, "
                             "so the buffer is not holding vctrl")
    if not np.isfinite(found["offset_v"]):
        raise spice.SimulationError(f"{where}: the offset is not finite")
    return found["offset_v"]


def worst(offsets):
    """From {label: offset} of two or more samples: the label and |offset| of the worst, and
    |mean| + 3 sigma."""
    if len(offsets) < 2:
        raise ValueError(f"{len(offsets)} samples, at least two needed for a sigma")
    values = np.array([float(value) for value in offsets.values()])
    if not np.all(np.isfinite(values)):
        raise ValueError("a sample's offset is not finite")
    index = int(np.argmax(np.abs(values)))
    return list(offsets)[index], float(abs(values[index])), float(abs(np.mean(values)) + 3 * np.std(values, ddof=1))


def run_sample(name, argument):
    """The sample's offset in V from its operating point, or from a power-up when no operating
    point is found; a string says why a sample that never started holds no offset."""
    cells, subcircuit, operating = argument
    try:
        return offset(spice.run(name, sample_deck(cells, subcircuit, operating)), name)
    except NotStarted as reason:
        return str(reason)
    except spice.SimulationError as failure:
        print(f"{name}: no operating point ({str(failure)[:120]}), powered up for {POWER_UP * 1e9:.0f} ns instead")
    try:
        return offset(spice.run(f"{name}_power_up", sample_deck(cells, subcircuit, power_up=POWER_UP)),
                      f"{name}_power_up")
    except NotStarted as reason:
        return str(reason)


def main():
    started = time.monotonic()
    corner = spice.corner()
    folder = spice.rundir()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    # the model takes delvtrand, and a shift moves the threshold by its value
    moves = mismatch.threshold_check(folder / "delvtrand", corner["sigma_vt"])

    # nominal deck
    nominal = spice.measures(spice.run("deck", nominal_deck()))
    if "vctrl_final_error_mv" not in nominal:
        raise spice.SimulationError("the nominal deck printed no vctrl_final_error_mv")
    spent = spice.cpu_seconds()

    # samples, and the nominal cell in the sample deck, which must read as the nominal deck does
    text, counts = mismatch.copies(netlist, CELL, SEEDS, corner["sigma_vt"], corner["sigma_cu"])
    cells = folder / "vref_samples.spice"
    cells.write_text(text)
    offsets = {NOMINAL: offset(spice.run(NOMINAL, sample_deck(cells, CELL)), NOMINAL)}
    if abs(offsets[NOMINAL] * 1e3 - nominal["vctrl_final_error_mv"]) > AGREEMENT_MV:
        raise spice.SimulationError(
            f"the nominal cell's operating point reads {offsets[NOMINAL] * 1e3:.3f} mV, the nominal deck's "
            f"settled error {nominal['vctrl_final_error_mv']:.3f} mV")
    operating = operating_point(folder / NOMINAL / "op.raw")
    jobs = {f"seed{seed}": (cells, f"{CELL}_s{seed}", operating) for seed in SEEDS}
    results = spice.run_many(jobs, runner=run_sample)
    unstarted = {name: reason for name, reason in results.items() if isinstance(reason, str)}
    offsets |= {name: value for name, value in results.items() if name not in unstarted}
    label, figure, three_sigma = worst({name: value for name, value in offsets.items() if name != NOMINAL})

    print(f"delvtrand of {corner['sigma_vt'] * 1e3:.1f} mV moves the threshold by "
          + ", ".join(f"{model} {move * 1e3:.3f} mV" for model, move in moves.items()))
    devices = sorted({count for count, _ in counts.values()})
    print(f"{len(SEEDS)} samples, {'/'.join(map(str, devices))} devices of {CELL} shifted in each; "
          "the kit inverters stay nominal")
    print("\nsample    vctrl - vsearch (mV), operating point with pre_en high")
    for name, value in offsets.items():
        print(f"{name:8}  {value * 1e3:8.3f}")
    for name, reason in unstarted.items():
        print(f"{name}: not started, left out of the offsets: {reason}")
    print(f"\nworst buffer_offset_mv from {label}")

    for name, value in nominal.items():
        print(f"{name} = {value:.6g}")
    print(f"buffer_offset_nominal_mv = {offsets[NOMINAL] * 1e3:.6g}")
    print(f"buffer_offset_mv = {max(figure, abs(offsets[NOMINAL])) * 1e3:.6g}")
    print(f"buffer_offset_worst_seed = {label.removeprefix('seed')}")
    print(f"buffer_offset_3sigma_mv = {three_sigma * 1e3:.6g}")
    print(f"buffer_start_failures = {len(unstarted)}")
    print(f"vref_samples_cpu_s = {spice.cpu_seconds() - spent:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, KeyError, ValueError, OSError) as failure:
        print(f"vref bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
