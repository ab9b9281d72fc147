#!/usr/bin/env python3
"""Plots for the datasheet, from a sign-off run's folders.

    python3 doc/plots.py SPEC_FOLDER [PLOT ...]

SPEC_FOLDER is doc/record/spec (the record that the datasheet is built from),
build/signoff/shortringclock/spec, or a signoff sim folder with the same layout. Writes doc/tuning_curves.png from bands/tt/bands.csv, doc/lock_transient.png from
the loop bench's tracks of the transistors and the model at tt (tracks.csv), and
doc/phase_noise.png from the noise budget's spectra at its worst corner. PLOT names some of
tuning_curves, lock_transient and phase_noise; without it all three are drawn. The PNGs are
generated: rerun this script after the runs change.
"""

import csv
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DOC = pathlib.Path(__file__).resolve().parent


def tuning_curves(spec):
    path = spec / "bands" / "tt" / "bands.csv"
    rows = list(csv.DictReader(path.open()))
    if not rows:
        raise SystemExit(f"{path} is empty")
    curves = {}
    for row in rows:
        if row.get("sample", "nominal") != "nominal":
            continue
        curves.setdefault(int(row["code"]), []).append((float(row["vctrl"]), float(row["f_ghz"])))
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    for code, points in sorted(curves.items()):
        points.sort()
        axes.plot([v for v, _ in points], [f for _, f in points], marker=".", lw=0.8,
                  label=str(code) if code % 4 == 0 else None)
    for target in (4, 5, 6):
        axes.axhline(target, color="grey", lw=0.5, ls=":")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tuning curves, codes 0 to 16, tt (schematic)")
    axes.legend(title="code", fontsize=7, title_fontsize=7)
    figure.tight_layout()
    figure.savefig(DOC / "tuning_curves.png")


def lock_transient(spec):
    folder = spec / "loop" / "tt"
    rows = list(csv.DictReader((folder / "tracks.csv").open()))
    if not rows:
        raise SystemExit(f"{folder / 'tracks.csv'} is empty")
    log = (folder / "command.log").read_text()
    vctrl = re.findall(r"^# cycle (\d+) phase_error_ps \S+ vctrl (\S+)", log, re.MULTILINE)
    lock = re.findall(r"^lock_cycles = (\S+)", log, re.MULTILINE)
    window = re.findall(r"^fit_window_ref_ps = (\S+)", log, re.MULTILINE)
    if not vctrl or not lock or not window:
        raise SystemExit(f"{folder / 'command.log'} lacks vctrl, lock_cycles or fit_window_ref_ps")
    cycles = [int(row["cycle"]) for row in rows]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.6, 4.6), dpi=100, sharex=True)
    top.plot(cycles, [float(row["transistor_ps"]) for row in rows], marker=".", lw=0.8,
             label="transistors (schematic)")
    top.plot(cycles, [float(row["model_ps"]) for row in rows], lw=0.8, ls="--", label="model")
    for edge in (1, -1):
        top.axhline(edge * float(window[-1]), color="grey", lw=0.5, ls=":",
                    label="lock window" if edge > 0 else None)
    top.axvline(float(lock[-1]), color="green", lw=0.8, label="LOCK asserted")
    top.axhline(0, color="grey", lw=0.5)
    top.legend(fontsize=7)
    top.set_ylabel("FB - REF (ps)")
    top.set_title("Lock transient at tt from 0.8 ns of phase error\n(transistors, schematic, and the model)",
                  fontsize=9)
    bottom.plot([int(cycle) for cycle, _ in vctrl], [1e3 * float(volts) for _, volts in vctrl],
                marker=".", lw=0.8)
    bottom.set_xlabel("reference cycle after the pump's enable")
    bottom.set_ylabel("vctrl (mV)")
    figure.tight_layout()
    figure.savefig(DOC / "lock_transient.png")


def phase_noise(spec):
    runs = {}
    for path in sorted((spec / "budget").glob("*/command.log")):
        found = re.findall(r"^jitter_ps = (\S+)", path.read_text(), re.MULTILINE)
        if not found:
            raise SystemExit(f"{path} holds no jitter_ps")
        runs[path.parent.name] = float(found[-1])
    if not runs:
        raise SystemExit(f"{spec / 'budget'} holds no budget run")
    corner = max(runs, key=runs.get)
    path = spec / "budget" / corner / "phase_noise.csv"
    rows = list(csv.DictReader(path.open()))
    if not rows:
        raise SystemExit(f"{path} is empty")
    f = [float(row["f_hz"]) for row in rows]
    figure, axes = plt.subplots(figsize=(5.6, 3.8), dpi=100)
    for column in rows[0]:
        if column == "f_hz":
            continue
        name = column.removesuffix("_dbc")
        axes.semilogx(f, [float(row[column]) for row in rows], lw=1.6 if name == "total" else 0.9,
                      color="black" if name == "total" else None, label=name.replace("_", " "))
    axes.set_ylim(-170, -70)
    axes.set_xlabel("offset from 5 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source at {corner}, {runs[corner]:.2f} ps rms\n"
                   "(noise-budget estimate, schematic)", fontsize=8)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig(DOC / "phase_noise.png")


PLOTS = {"tuning_curves": tuning_curves, "lock_transient": lock_transient, "phase_noise": phase_noise}


def main():
    if len(sys.argv) < 2 or any(name not in PLOTS for name in sys.argv[2:]):
        raise SystemExit(__doc__)
    spec = pathlib.Path(sys.argv[1])
    for name in sys.argv[2:] or PLOTS:
        PLOTS[name](spec)


if __name__ == "__main__":
    main()
