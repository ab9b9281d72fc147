"""Pump bench: the nominal deck (window currents, trim bits, en low, net charge in lock), and the
UP/DN mismatch over the window at code 32 of seeded mismatch samples."""

import os
import pathlib
import sys
import time

import numpy as np

import mismatch
import spice

DECK = spice.ROOT / "benches" / "cp.sp"
CELL = "cp"
NOMINAL = "nominal"
WINDOW_MV = tuple(range(400, 561, 20))

# Every device of the pump cell gets its own threshold draw, and the row holds the worst sample.
# Twenty samples fit the sigma of the signed mismatch to within 0.76 to 1.46 times its value (95%,
# chi-squared with 19 degrees of freedom), and each costs two operating points by gmin stepping.
SEEDS = tuple(range(1, 21))

# The nominal cell in the sample deck must read the nominal deck's mismatch to this, in %. Both
# solve to the default reltol, which allows 0.1% on each current.
AGREEMENT_PCT = 0.05


def nominal_deck():
    """benches/cp.sp with the models, corner and cells included after its title line."""
    return spice.included(DECK)


def sample_deck(cells, subcircuit):
    """One pump copy at code 32 on a held vctrl, swept over the window with only UP on and then
    with only DN on, each sweep written to a raw file."""
    bottom, top = WINDOW_MV[0] / 1000, WINDOW_MV[-1] / 1000
    lines = [
        f"cp sample {subcircuit}: up and dn currents over the window at code 32",
        spice.preamble().rstrip("\n"),
        f".include {cells}",
        "* Each gmin step gives up after itl2 iterations, and with 10 in place of 50 the two operating",
        "* points take about 30% fewer iterations to the same currents.",
        ".options method=trap itl2=10",
        "Vdd vdd 0 {vdd}",
        "Iib vdd ibias {10u/rscale}",
        "",
        "* logic inputs, each from a source through a kit inverter as in the nominal deck",
        "Vsup sup 0 {vdd}",
        "Vsupb supb 0 0",
        "Vsdn sdn 0 {vdd}",
        "Vsdnb sdnb 0 0",
        "Vsen sen 0 0",
        "Vst5 st5 0 0",
        *[f"Vst{bit} st{bit} 0 {{vdd}}" for bit in range(5)],
        *[f"Xi{pin} 0 vdd s{pin} {pin} INVx1_ASAP7_75t_R" for pin in ("up", "upb", "dn", "dnb", "en")],
        *[f"Xit{bit} 0 vdd st{bit} trim{bit} INVx1_ASAP7_75t_R" for bit in range(6)],
        "",
        f"Xcp up dn upb dnb vctrl trim5 trim4 trim3 trim2 trim1 trim0 en ibias vdd 0 {subcircuit}",
        f"Vhold vctrl 0 {bottom:.2f}",
        "",
        ".control",
        "set num_threads=1",
        "let supply = @vdd[dc]",
        "alter vsup dc = 0",
        "alter vsupb dc = $&supply",
        f"dc vhold {bottom:.2f} {top:.2f} 0.02",
        "write up.raw",
        "alter vsup dc = $&supply",
        "alter vsupb dc = 0",
        "alter vsdn dc = 0",
        "alter vsdnb dc = $&supply",
        f"dc vhold {bottom:.2f} {top:.2f} 0.02",
        "write dn.raw",
        ".endc",
        "",
        ".end",
        "",
    ]
    return "\n".join(lines)


def currents(folder):
    """UP and DN currents in A over the window, read from a sample run's raw files."""
    found = []
    for state in ("up", "dn"):
        path = pathlib.Path(folder) / f"{state}.raw"
        vectors = spice.raw(path)
        sweep = vectors.get("v(v-sweep)")
        if sweep is None or len(sweep) != len(WINDOW_MV) or not np.allclose(sweep, np.array(WINDOW_MV) / 1000, atol=1e-9):
            raise spice.SimulationError(f"{path}: the sweep is not the window {WINDOW_MV[0]} to {WINDOW_MV[-1]} mV")
        branch = vectors.get("i(vhold)", vectors.get("vhold#branch"))
        if branch is None:
            raise spice.SimulationError(f"{path}: no current in vhold")
        found.append(branch if state == "up" else -branch)
    return found[0], found[1]


def signed_pct(up, dn):
    """100 (UP - DN) / mean at every point; UP and DN must both flow at every point."""
    up, dn = np.asarray(up, dtype=float), np.asarray(dn, dtype=float)
    if up.shape != dn.shape or up.ndim != 1 or len(up) == 0:
        raise ValueError(f"UP and DN must be one list each of equal length, got {up.shape} and {dn.shape}")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(dn))):
        raise ValueError("a current is not finite")
    if np.any(up <= 0) or np.any(dn <= 0):
        raise ValueError(f"a current does not flow: UP {up.min():.3g} A, DN {dn.min():.3g} A at their least")
    return 100 * (up - dn) / ((up + dn) / 2)


def worst(signed):
    """From {label: signed mismatch over the window} of two or more samples: the label and figure
    (largest |UP - DN| share over the window) of the worst sample, and the largest |mean| + 3 sigma
    over the window points of the signed mismatch."""
    if len(signed) < 2:
        raise ValueError(f"{len(signed)} samples, at least two needed for a sigma")
    rows = [np.asarray(values, dtype=float) for values in signed.values()]
    if len({row.shape for row in rows}) != 1 or rows[0].ndim != 1 or len(rows[0]) == 0:
        raise ValueError("every sample must hold the same window points")
    table = np.vstack(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError("a sample's mismatch is not finite")
    figures = np.max(np.abs(table), axis=1)
    index = int(np.argmax(figures))
    spread = np.abs(np.mean(table, axis=0)) + 3 * np.std(table, axis=0, ddof=1)
    return list(signed)[index], float(figures[index]), float(np.max(spread))


def run_sample(name, argument):
    cells, subcircuit = argument
    spice.run(name, sample_deck(cells, subcircuit))
    return currents(spice.rundir() / name)


def main():
    started = time.monotonic()
    corner = spice.corner()
    folder = spice.rundir()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    # the model takes delvtrand, and a shift moves the threshold by its value
    moves = mismatch.threshold_check(folder / "delvtrand", corner["sigma_vt"])

    # nominal deck
    nominal = spice.measures(spice.run("deck", nominal_deck()))
    if "cp_mismatch_pct" not in nominal:
        raise spice.SimulationError("the nominal deck printed no cp_mismatch_pct")
    spent = spice.cpu_seconds()

    # samples, and the nominal cell in the sample deck, which must read as the nominal deck does
    text, counts = mismatch.copies(netlist, CELL, SEEDS, corner["sigma_vt"], corner["sigma_cu"])
    cells = folder / "cp_samples.spice"
    cells.write_text(text)
    jobs = {NOMINAL: (cells, CELL)} | {f"seed{seed}": (cells, f"{CELL}_s{seed}") for seed in SEEDS}
    read = spice.run_many(jobs, runner=run_sample)
    signed = {name: signed_pct(up, dn) for name, (up, dn) in read.items()}
    check = float(np.max(np.abs(signed[NOMINAL])))
    if abs(check - nominal["cp_mismatch_pct"]) > AGREEMENT_PCT:
        raise spice.SimulationError(
            f"the sample deck's nominal cell reads {check:.4f} %, the nominal deck {nominal['cp_mismatch_pct']:.4f} %")
    sampled = {name: values for name, values in signed.items() if name != NOMINAL}
    label, figure, three_sigma = worst(sampled)

    print(f"delvtrand of {corner['sigma_vt'] * 1e3:.1f} mV moves the threshold by "
          + ", ".join(f"{model} {move * 1e3:.3f} mV" for model, move in moves.items()))
    devices = sorted({count for count, _ in counts.values()})
    print(f"{len(SEEDS)} samples, {'/'.join(map(str, devices))} devices of {CELL} shifted in each; "
          "the kit inverters stay nominal")
    centre = WINDOW_MV.index(480)
    print("\nsample    up and dn at 0.48 V (uA)  (UP - DN) / mean over 0.40 to 0.56 V (%)")
    for name, values in signed.items():
        up, dn = read[name]
        print(f"{name:8}  {up[centre] * 1e6:7.3f} {dn[centre] * 1e6:7.3f}     "
              + " ".join(f"{value:7.2f}" for value in values))
    print(f"\nworst cp_mismatch_pct from {label}")

    for name, value in nominal.items():
        if name != "cp_mismatch_pct":
            print(f"{name} = {value:.6g}")
    print(f"cp_mismatch_nominal_pct = {nominal['cp_mismatch_pct']:.6g}")
    print(f"cp_mismatch_pct = {max(figure, nominal['cp_mismatch_pct']):.6g}")
    print(f"cp_mismatch_worst_seed = {label.removeprefix('seed')}")
    print(f"cp_mismatch_3sigma_pct = {three_sigma:.6g}")
    print(f"cp_samples_cpu_s = {spice.cpu_seconds() - spent:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, KeyError, ValueError, OSError) as failure:
        print(f"cp bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
