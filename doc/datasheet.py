#!/usr/bin/env python3
"""Builds doc/datasheet.md from doc/datasheet.in.md and a recorded sign-off run.

    python3 doc/datasheet.py [--record FOLDER] [--out FILE]
    python3 doc/datasheet.py --save BUILD_FOLDER --ci-log FILE [--record FOLDER]

The record (doc/record by default) is a copy of a whole `signoff run`: run.txt names its commit,
spec/values.csv holds every row's figure at every corner, and spec/BENCH/CORNER/ holds each run's
command.log and its small tables. --save makes that copy from build/signoff/shortringclock after
CI, and refuses a run whose checkout held uncommitted changes. The build refuses a record whose
commit differs from HEAD, or from the working tree, in any file that a bench simulates or runs,
so the datasheet always describes the committed circuits. Records of make targets that CI does
not run (wire load, crossings) are kept in doc/record/*.md under a first line naming their commit.
"""

import argparse
import csv
import math
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "shortringclock.toml"
CORNERS = ("tt", "ss", "ss_cold", "ff", "ff_hot")
SOURCES = ("circuits", "rtl", "benches", "model", "budget", "tb", "flow", "signoff/shortringclock.limits.toml")
# keys of the configuration that change no figure: time-outs and wording
WORDING = {"minutes", "reason", "about", "no_corners"}
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)
# what each bench's figures are of; the rest are schematic simulations
SOURCE = {"model": "model", "logic": "RTL around the model", "flow": "layout",
          "loop": "schematic and model"}
DIRECTIVE = re.compile(r"\{\{(\w+)((?: [^{}]+)?)\}\}")


class RecordError(Exception):
    pass


def last_figure(name, text):
    found = [value for figure, value in FIGURE.findall(text) if figure == name]
    if not found:
        raise RecordError(f"no {name} in a log of the run")
    return found[-1]


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise RecordError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout.strip()


def rows():
    """The configuration's [[spec]] rows, the locked limits included, in their file order."""
    found = []
    for path in (CONFIG, ROOT / tomllib.loads(CONFIG.read_text())["include"]):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            found.append(row)
    return found


# record

def save(build, ci_log, record):
    commit = git("rev-parse", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        raise RecordError("the checkout holds uncommitted changes, so its run is not of a commit")
    log = pathlib.Path(ci_log).read_text(errors="replace")
    wall = re.findall(r"^ci wall time: (.+)$", log, re.MULTILINE)
    cpu = re.findall(r"^ci cpu: (\S+) CPU-min$", log, re.MULTILINE)
    verdict = re.findall(r"^(SIGNOFF \w+ .*)$", log, re.MULTILINE)
    if not (wall and cpu and verdict):
        raise RecordError(f"{ci_log} lacks the wall time, the CPU or the verdict")
    spec = pathlib.Path(build) / "spec"
    if not (spec / "values.csv").is_file():
        raise RecordError(f"{spec} holds no values.csv")
    target = pathlib.Path(record) / "spec"
    if target.exists():
        shutil.rmtree(target)
    kept = [spec / "values.csv", spec / "table.md", *spec.glob("*/*/command.log"), *spec.glob("*/*/*.csv")]
    # the phase-noise spectra are kept at the corner whose jitter the plot shows
    jitter = {path.parent.name: float(last_figure("jitter_ps", path.read_text()))
              for path in spec.glob("budget/*/command.log")}
    worst = max(jitter, key=jitter.get) if jitter else None
    for path in kept:
        if path.name == "phase_noise.csv" and path.parent.name != worst:
            continue
        copy = target / path.relative_to(spec)
        copy.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, copy)

    # a deck bench prints its figures in ngspice's log and its post command's, which are kept
    # as their figure lines alone
    for run in spec.glob("*/*/run.log"):
        if (run.parent / "command.log").exists():
            continue
        lines = ["# the figure lines of run.log and post.log"]
        for log in (run, run.parent / "post.log"):
            if log.exists():
                lines += [f"{name} = {value}" for name, value in FIGURE.findall(log.read_text(errors="replace"))]
        copy = target / run.parent.relative_to(spec) / "command.log"
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text("\n".join(lines) + "\n")
    (pathlib.Path(record) / "run.txt").write_text(
        f"commit = {commit}\n"
        f"run = .ci/run on a clean clone with an empty HOME\n"
        f"wall = {wall[-1]}\n"
        f"cpu_min = {cpu[-1]}\n"
        f"verdict = {verdict[-1]}\n")


CROSSINGS = (("ff_hot_lowvdd", "ff, 125 C, 0.665 V"), ("ss_passives_low", "ss, R and C at 0.85"),
             ("ff_passives_high", "ff, R and C at 1.15"))


def save_crossings(build, record):
    """doc/record/crossings.md from the folders of `make crossings` (build/crossings)."""
    commit = git("rev-parse", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        raise RecordError("the checkout holds uncommitted changes, so its run is not of a commit")
    found, benches = {}, {}
    for folder in sorted(pathlib.Path(build).iterdir()):
        crossing = next((key for key, _ in CROSSINGS if folder.name.endswith("_" + key)), None)
        values = folder / "spec" / "values.csv"
        if crossing is None or not values.is_file():
            continue
        bench = folder.name.removesuffix("_" + crossing)
        benches.setdefault(crossing, set()).add(bench)
        with values.open() as handle:
            for row in csv.DictReader(handle):
                found[(row["row"], crossing)] = float(row["value"])
    if not found:
        raise RecordError(f"{build} holds no crossing run")
    lines = []
    for row in rows():
        if not any((row["name"], key) in found for key, _ in CROSSINGS):
            continue
        bench = row["figure"].partition(".")[0]
        cells = [format(found[(row["name"], key)], ".4g") if (row["name"], key) in found
                 else "no figure" if bench in benches.get(key, ()) else "not run"
                 for key, _ in CROSSINGS]
        lines.append([row["name"], Datasheet.limit(row), *cells])
    header = ["Row", "Limit", *(title for _, title in CROSSINGS)]
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    ran = "; ".join(f"{title}: {', '.join(sorted(benches.get(key, [])))}" for key, title in CROSSINGS)
    (pathlib.Path(record) / "crossings.md").write_text(
        f"commit = {commit}\n"
        "<!-- generated by doc/datasheet.py --save-crossings from make crossings -->\n"
        + "\n".join(text)
        + f"\n\n(`make crossings` on commit {commit[:7]}, `signoff sim` of each bench with -j 1, "
        f"schematic. Benches run, {ran}.)\n")


def load(record):
    record = pathlib.Path(record)
    info = {}
    for line in (record / "run.txt").read_text().splitlines():
        key, _, value = line.partition(" = ")
        info[key] = value
    if "commit" not in info:
        raise RecordError(f"{record / 'run.txt'} names no commit")
    values = {}
    with (record / "spec" / "values.csv").open() as handle:
        for row in csv.DictReader(handle):
            values[(row["row"], row["where"])] = float(row["value"])
    logs = {}
    for path in sorted((record / "spec").glob("*/*/command.log")):
        figures = {name: float(value) for name, value in FIGURE.findall(path.read_text(errors="replace"))}
        logs[(path.parent.parent.name, path.parent.name)] = figures
    return info, values, logs


def figures(text):
    """The configuration without the keys that change no figure."""
    def strip(value):
        if isinstance(value, dict):
            return {key: strip(item) for key, item in value.items() if key not in WORDING}
        if isinstance(value, list):
            return [strip(item) for item in value]
        return value
    return strip(tomllib.loads(text))


def fresh(commit):
    """Raises where the record's commit and the checkout differ in what the benches run."""
    try:
        git("cat-file", "-e", f"{commit}^{{commit}}")
    except RecordError:
        raise RecordError(f"the record's commit {commit[:7]} is not in this repository")
    changed = git("diff", "--name-only", commit, "--", *SOURCES).split()
    if figures(git("show", f"{commit}:signoff/shortringclock.toml")) != figures(CONFIG.read_text()):
        changed.append("signoff/shortringclock.toml")
    if changed:
        raise RecordError(f"the record's commit {commit[:7]} predates changes to "
                          f"{', '.join(changed)}; run CI and save its record")


# figures

class Datasheet:
    def __init__(self, record):
        self.record = pathlib.Path(record)
        self.info, self.values, self.logs = load(record)
        self.rows = rows()
        self.short = self.info["commit"][:7]

    def figure(self, name, corner):
        bench, _, figure = name.partition(".")
        try:
            return self.logs[(bench, corner)][figure]
        except KeyError:
            raise RecordError(f"the record has no {name} at {corner}")

    def corners(self, bench):
        found = [corner for corner in CORNERS if (bench, corner) in self.logs]
        if not found:
            found = sorted(corner for b, corner in self.logs if b == bench)
        if not found:
            raise RecordError(f"the record has no run of the {bench} bench")
        return found

    def run(self):
        return f"CI run of commit {self.short}"

    def value(self, name, corner, form=".3g"):
        return format(self.figure(name, corner), form)

    def spread(self, name, form=".3g"):
        figures = [self.figure(name, corner) for corner in self.corners(name.partition(".")[0])]
        low, high = min(figures), max(figures)
        if format(low, form) == format(high, form):
            return format(low, form)
        return f"{format(low, form)} to {format(high, form)}"

    def table(self, header, lines):
        text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        text += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
        return "\n".join(text)

    def per_corner(self, bench, columns):
        """A table of a bench's printed figures, one line a corner. columns: (title, figure, form)."""
        lines = []
        for corner in self.corners(bench):
            lines.append([corner] + [format(self.figure(f"{bench}.{figure}", corner), form)
                                     for _, figure, form in columns])
        return self.table(["Corner"] + [title for title, _, _ in columns], lines)

    @staticmethod
    def limit(row):
        parts = []
        if "min" in row:
            parts.append(f"at least {row['min']:g}")
        if "max" in row:
            parts.append(f"at most {row['max']:g}")
        text = " and ".join(parts)
        return f"{text} {row.get('unit', '')}".strip()

    @staticmethod
    def margin(row, figure):
        margins = []
        if "min" in row:
            margins.append(figure - row["min"])
        if "max" in row:
            margins.append(row["max"] - figure)
        return min(margins)

    # tables

    def summary(self):
        """Each row's worst figure over its corners, as the overview's results table holds it."""
        lines = []
        for row in self.rows:
            judged = [(where, value) for (name, where), value in self.values.items() if name == row["name"]]
            if not judged:
                lines.append([row["name"], self.limit(row), "not in the record", ""])
                continue
            where, value = min(judged, key=lambda item: self.margin(row, item[1]))
            status = "met" if self.margin(row, value) >= 0 else "not met"
            lines.append([row["name"], self.limit(row), f"{value:.4g} ({where}), {status}",
                          f"{row['figure'].partition('.')[0]} bench, {self.run()}"])
        return self.table(["Row", "Specification", "Worst figure", "Run"], lines)

    def results(self):
        lines = []
        for row in self.rows:
            judged = [(where, value) for (name, where), value in self.values.items() if name == row["name"]]
            if not judged:
                lines.append([row["name"], self.limit(row), "not in the record", "", "", "", ""])
                continue
            for where, value in sorted(judged, key=lambda item: CORNERS.index(item[0])
                                       if item[0] in CORNERS else -1):
                margin = self.margin(row, value)
                status = "met" if margin >= 0 else "not met"
                if row.get("stretch"):
                    status += " (stretch)"
                lines.append([row["name"], self.limit(row), where, f"{value:.4g}", f"{margin:.3g}", status,
                              f"{SOURCE.get(row['figure'].partition('.')[0], 'schematic')}, {self.short}"])
        return self.table(["Row", "Limit", "Corner", "Figure", "Margin", "Status", "Source and commit"], lines)

    def blocks(self):
        entries = [
            ("Reset overlap (ps)", "at least 30, at most 50 at tt", "pfd.up_overlap_ps", ".1f"),
            ("Lock window, REF (ps)", "200 to 800", "pfd.window_ref_ps", ".0f"),
            ("Pump mismatch, nominal devices (%)", "printed", "cp.cp_mismatch_nominal_pct", ".3g"),
            ("Pump mismatch, worst of 20 seeded samples (%)", "at most 2", "cp.cp_mismatch_pct", ".3g"),
            ("Regulator phase margin (degrees)", "at least 60", "reg.reg_pm_deg", ".1f"),
            ("Regulator output noise (nV/rtHz)", "at most 3", "reg.reg_noise_nv", ".2f"),
            ("Regulator unity-gain bandwidth (MHz)", "printed", "reg.reg_ugb_mhz", ".3g"),
            ("Preset sag while charging the filter (mV)", "at most 10", "vref.vctrl_sag_mv", ".2f"),
            ("Preset settling to 2 mV (ns)", "at most 116", "vref.vctrl_settle_ns", ".3g"),
            ("Preset buffer offset, fitted 3 sigma (mV)", "at most 42", "vref.buffer_offset_3sigma_mv", ".3g"),
            ("Preset buffer offset, worst sample (mV)", "printed", "vref.buffer_offset_mv", ".3g"),
            ("Preset samples that never start", "0", "vref.buffer_start_failures", ".0f"),
        ]
        lines = []
        for title, limit, name, form in entries:
            lines.append([title, limit] + [self.value(name, corner, form) for corner in CORNERS])
        return self.table(["Block row", "Limit", *CORNERS], lines)

    def bank(self):
        return self.per_corner("bands", [
            ("Lowest, code 16 at 0.40 V (GHz)", "f_low_ghz", ".3f"),
            ("Highest, code 0 at 0.56 V (GHz)", "f_high_ghz", ".3f"),
            ("Least overlap (%)", "overlap_pct", ".1f"),
            ("Smallest step (MHz)", "step_min_mhz", ".1f"),
            ("Step ratio, least", "step_ratio_min", ".3f"),
            ("Step ratio, greatest", "step_ratio_max", ".3f"),
        ])

    def nominal(self, corner):
        """{(code, vctrl): GHz} of the oscillator bench's nominal run at a corner."""
        path = self.record / "spec" / "bands" / corner / "bands.csv"
        with path.open() as handle:
            table = {(int(row["code"]), float(row["vctrl"])): float(row["f_ghz"])
                     for row in csv.DictReader(handle) if row["sample"] == "nominal"}
        if not table:
            raise RecordError(f"{path} holds no nominal run")
        return table

    def sizing(self):
        """The bank-sizing rule of the monotonic-oscillator paper against the built bank: each
        band's supply-tuned span over the largest step to a neighbouring band at any supply, with
        that step grown by 1 + Ts sigma for the unit capacitors' spread."""
        sigma, ts = 0.0146, 2.81
        factor = 1 + ts * sigma
        lines = []
        for corner in self.corners("bands"):
            table = self.nominal(corner)
            supplies = sorted({volts for _, volts in table})
            top = 1e3 * (table[(0, supplies[-1])] - table[(1, supplies[-1])])
            ratios = {}
            for code in range(17):
                step = max(abs(table[(code, volts)] - table[(other, volts)])
                           for other in (code - 1, code + 1) if 0 <= other <= 16 for volts in supplies)
                span = table[(code, supplies[-1])] - table[(code, supplies[0])]
                ratios[code] = span / (step * factor)
            least = min(ratios, key=ratios.get)
            lines.append([corner, f"{top:.0f}", f"{top * factor:.0f}", f"{ratios[least]:.2f} (code {least})",
                          f"{100 * (1 - 1 / ratios[least]):.0f}",
                          format(self.figure("bands.overlap_pct", corner), ".1f")])
        return self.table(["Corner", "Top step, code 0 to 1 at 0.56 V (MHz)",
                           "Largest top step, times 1 + Ts sigma (MHz)",
                           "Least span over its band's largest step", "Overlap that step leaves (%)",
                           "Least overlap of neighbouring bands, measured (%)"], lines)

    def loop_sizing(self):
        return self.per_corner("model", [
            ("Gain at the code (GHz/V)", "kvco_ghz_per_v", ".2f"),
            ("Bandwidth (MHz)", "bw_mhz", ".2f"),
            ("Closed form (MHz)", "bw_closed_form_mhz", ".2f"),
            ("Peaking (dB)", "peaking_db", ".2f"),
            ("Lock from reset, worst of N = 16, 20, 24 (us)", "lock_time_us", ".2f"),
        ])

    def closed_loop(self):
        return self.per_corner("loop", [
            ("Code", "code", ".0f"), ("Trim", "trim", ".0f"),
            ("Gain (GHz/V)", "kvco_ghz_per_v", ".2f"),
            ("Lock voltage (V)", "lock_vctrl_v", ".5f"),
            ("Start error (ps)", "start_phase_error_ps", ".0f"),
            ("Start error (ppm)", "start_error_ppm", ".0f"),
            ("LOCK (cycle)", "lock_cycles", ".0f"),
            ("FB slips", "fb_slips", ".0f"),
            ("Residual mean (ps)", "residual_mean_ps", ".2f"),
            ("Residual drift over R1 C1 (ps)", "residual_drift_ps", ".2f"),
            ("Bound (ps)", "residual_bound_ps", ".2f"),
            ("Locked", "locked", ".0f"),
            ("Spur (dBc)", "spur_dbc", ".1f"),
            ("Power (mW)", "power_mw", ".2f"),
            ("Model error (%)", "model_error_pct", ".1f"),
            ("CPU (min)", "cpu_min", ".1f"),
        ])

    def noise(self):
        return self.per_corner("budget", [
            ("Ring, thermal", "ring_thermal_ps", ".2f"), ("Ring, flicker", "ring_flicker_ps", ".2f"),
            ("Regulator", "regulator_ps", ".2f"), ("R1", "filter_r1_ps", ".2f"),
            ("Pump", "pump_ps", ".2f"), ("Phase detector", "pfd_ps", ".2f"),
            ("Divider", "divider_ps", ".2f"), ("Output buffer", "outbuf_ps", ".2f"),
            ("Total (ps rms)", "jitter_ps", ".2f"),
            ("Output at 1 MHz (dBc/Hz)", "pn_1mhz_dbc", ".1f"),
        ])

    def ring(self):
        return self.per_corner("budget", [
            ("Loop bandwidth, sampled (MHz)", "loop_bw_mhz", ".2f"),
            ("Continuous form (MHz)", "loop_bw_mhz_continuous", ".2f"),
            ("1/f^3 corner (kHz)", "ring_flicker_corner_khz", ".0f"),
            ("Calibration ratio", "ring_calibration_ratio", ".2f"),
            ("Ring power (mW)", "ring_power_mw", ".3f"),
            ("Ring FoM (dB)", "ring_fom_db", ".2f"),
            ("Bound (dB)", "ring_fom_bound_db", ".2f"),
            ("Ramp ring FoM (dB)", "ring_fom_ramp_db", ".2f"),
        ])

    def power(self):
        analog = self.figure("loop.power_mw", "tt")
        logic = self.figure("flow.power_mw", self.corners("flow")[0])
        ring = self.figure("budget.ring_power_mw", "tt")
        lines = [
            ["Ring with bank, through the regulator", "3.0", f"{ring:.2f} (budget bench, ring alone at its lock supply)"],
            ["Rest of the analog top and the logic's output inverters", "1.7", f"{analog - ring:.2f} (loop bench less the ring)"],
            ["Logic, 250 MHz (flow's power report, worse of the slow and fast corners)", "0.1", f"{logic:.3f}"],
            ["Whole IP", "4.8 (limit 12, stretch 8)", f"{analog + logic:.2f}"],
        ]
        return self.table(["Block", "Plan (mW)", "Measured at tt (mW)"], lines)

    def jitter_budget(self):
        """Each block's jitter share against the plan's, the worst of the corners."""
        groups = [("Ring with bank, thermal and flicker", 1.5, ("ring_thermal_ps", "ring_flicker_ps")),
                  ("Regulator", 1.8, ("regulator_ps",)), ("Loop filter R1", 1.5, ("filter_r1_ps",)),
                  ("Charge pump", 0.8, ("pump_ps",)), ("Phase detector and dividers", 0.5, ("pfd_ps", "divider_ps")),
                  ("Output buffer", 0.3, ("outbuf_ps",)), ("Total", 3.0, ("jitter_ps",))]
        lines = []
        for title, plan, names in groups:
            shares = {corner: math.sqrt(sum(self.figure(f"budget.{name}", corner) ** 2 for name in names))
                      for corner in self.corners("budget")}
            worst = max(shares, key=shares.get)
            lines.append([title, f"{plan:.1f}", f"{shares[worst]:.2f} ({worst})"])
        return self.table(["Block", "Plan (ps rms)", "Estimate, worst corner (ps rms)"], lines)

    def flow(self):
        corner = self.corners("flow")[0]
        names = [("Route and antenna violations", "route_violations", ".0f"),
                 ("Worst setup slack, slow and fast corners, 5% derate (ns)", "setup_slack_ns", ".3f"),
                 ("Worst hold slack, slow and fast corners, 5% derate (ns)", "hold_slack_ns", ".3f"),
                 ("Power at 250 MHz (mW)", "power_mw", ".4f")]
        lines = [[title, format(self.figure(f"flow.{name}", corner), form)] for title, name, form in names]
        return self.table(["Figure", "Value"], lines)

    def cost(self):
        lines = []
        for (bench, corner), figures in sorted(self.logs.items()):
            cpu = figures.get("cpu_min", figures.get("cpu_s", math.nan) / 60)
            wall = figures.get("wall_min", figures.get("wall_s", math.nan) / 60)
            lines.append([bench, corner, f"{cpu:.2f}", f"{wall:.2f}"])
        return self.table(["Bench", "Corner", "CPU (min)", "Wall (min)"], lines)

    def kept(self, name):
        """A record of a make target outside CI, with the circuits changed since its commit."""
        path = self.record / f"{name}.md"
        first, _, body = path.read_text().partition("\n")
        commit = re.fullmatch(r"commit = ([0-9a-f]{7,40})", first.strip())
        if not commit:
            raise RecordError(f"{path} does not begin with the line 'commit = SHA'")
        changed = git("diff", "--name-only", commit[1], "HEAD", "--", "circuits").split()
        note = ("The circuits are unchanged since that run." if not changed else
                "Since that run these circuits have changed, so the table is older than them: "
                + ", ".join(changed) + ".")
        return body.strip() + "\n\n" + note


def build(record, template, out):
    sheet = Datasheet(record)
    fresh(sheet.info["commit"])

    def expand(match):
        name, arguments = match[1], match[2].split()
        if name == "run":
            return sheet.run()
        if name == "value":
            return sheet.value(*arguments)
        if name == "spread":
            return sheet.spread(*arguments)
        if name == "kept":
            return sheet.kept(*arguments)
        if name == "ci":
            return sheet.info[arguments[0]]
        if hasattr(sheet, name) and not arguments:
            return getattr(sheet, name)()
        raise RecordError(f"unknown directive {match[0]}")

    text = DIRECTIVE.sub(expand, pathlib.Path(template).read_text())
    head = ("<!-- generated by doc/datasheet.py from doc/datasheet.in.md and the record of the "
            f"{sheet.run()}; edit those, not this file -->\n")
    pathlib.Path(out).write_text(head + text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--record", default=str(ROOT / "doc" / "record"))
    parser.add_argument("--template", default=str(ROOT / "doc" / "datasheet.in.md"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--save", metavar="BUILD_FOLDER")
    parser.add_argument("--ci-log")
    parser.add_argument("--save-crossings", metavar="CROSSINGS_FOLDER")
    parser.add_argument("--summary", action="store_true", help="print the overview's results table")
    options = parser.parse_args(argv)
    try:
        if options.summary:
            sheet = Datasheet(options.record)
            fresh(sheet.info["commit"])
            print(sheet.summary())
        elif options.save_crossings:
            save_crossings(options.save_crossings, options.record)
        elif options.save:
            if not options.ci_log:
                raise RecordError("--save needs --ci-log, the log of the CI run")
            save(options.save, options.ci_log, options.record)
        else:
            build(options.record, options.template, options.out)
    except (RecordError, OSError, KeyError, ValueError) as error:
        sys.exit(f"datasheet: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
