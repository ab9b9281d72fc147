"""Each row's margin at the estimated wire load and at twice it (make wires2x)."""

import argparse
import csv
import dataclasses
import io
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/shortringclock.toml"
OUT = ROOT / "build" / "wires2x"

# Each row at its tightest corner in the CI run of commit e9817db (schematic), with the value
# there. A two-sided row is taken at the tightest corner for each limit. A 0/1 or count row is
# taken where its bench is hardest: the divider at the highest top reach (ff) and hot with the
# fast devices (ff_hot), and the loop at every corner that binds one of its other rows. A name
# with a dot is a figure that the bench prints with no row of its own.
CHECKS = [
    # phase detector
    ("pfd_overlap", "ff"),  # 30.034 ps
    ("pfd_overlap_typical", "tt"),  # 41.151 ps
    ("pfd_window_ref", "ff"),  # 265.65 ps
    ("pfd_window_ref", "ss"),  # 529.169 ps
    ("pfd_window_fb", "ff"),  # 265.65 ps
    ("pfd_window_fb", "ss"),  # 529.169 ps

    # pump, regulator and preset
    ("pump_mismatch", "ss_cold"),  # 148.2 %, the worst seeded sample at tt, ss_cold and ff_hot, after that run
    ("regulator_phase_margin", "ff"),  # 65.9 deg
    ("regulator_noise", "ss"),  # 2.6 nV/rtHz
    ("preset_sag", "ss"),  # 1.863 mV
    ("preset_settle", "ss_cold"),  # 5.64 ns with the two-instance buffer of 0967be9
    ("buffer_offset", "ff_hot"),  # 31.67 mV fitted 3 sigma, the widest corner on 0967be9
    ("buffer_start", "ff"),  # the corner where a sample needed a power-up

    # oscillator
    ("range_low", "ff_hot"),  # 2.676 GHz
    ("range_high", "ss"),  # 7.632 GHz
    ("band_overlap", "ss"),  # 58.82 %
    ("step_positive", "ss"),  # 77.44 MHz
    ("step_ratio_low", "ss_cold"),  # 0.939
    ("step_ratio_high", "ff_hot"),  # 1.0148

    # divider at its top reach
    ("divider_count", "ff"),  # 0
    ("divider.reach_top_ghz", "ff"),
    ("divider.div_fmax_ghz", "ff"),
    ("divider_count", "ff_hot"),  # 0
    ("divider.reach_top_ghz", "ff_hot"),
    ("divider.div_fmax_ghz", "ff_hot"),

    # model
    ("lock_time", "ss_cold"),  # 2.187 us
    ("bandwidth", "ss"),  # 10.78 MHz
    ("bandwidth", "ff"),  # 9.804 MHz
    ("peaking", "ff"),  # 0.875 dB

    # parked ring at the slow floor, not in that run
    ("parked_count", "ss_cold"),
    ("parked_fb_gap", "ss_cold"),
    ("parked_floor_settled", "ss_cold"),

    # noise budget, not in that run; the ring's rows ride on the same run, since their
    # tightest corner is not known yet (tt and ff_hot only were run)
    ("jitter", "ss_cold"),
    ("jitter_stretch", "ss_cold"),
    ("ring_calibration", "ss_cold"),
    ("ring_fom_margin", "ss_cold"),

    # loop, with the output buffer into 20 fF
    ("locked_typical", "tt"),  # 1
    ("locked", "tt"),  # 1
    ("locked", "ss"),  # 1
    ("locked", "ff"),  # 1
    ("spur", "ff"),  # -57.0 dBc
    ("model_agreement", "ss"),  # 11.2 %
    ("power", "tt"),  # 2.301 mW
    ("power_stretch", "tt"),  # 2.301 mW
    ("loop.clkout_edge_ps", "tt"),
    ("loop.clkout_edge_ps", "ss"),
    ("loop.clkout_edge_ps", "ff"),
    ("loop.clkout_duty_pct", "tt"),
    ("loop.clkout_duty_pct", "ss"),
    ("loop.clkout_duty_pct", "ff"),
]

# RTL around the model and the logic's own flow, which no wire_c reaches
LOGIC_ROWS = ["logic_bench", "logic_reset", "flow_violations", "flow_setup", "flow_hold", "logic_power"]

LOADS = ("estimated", "doubled")
UNITS = {"ghz": "GHz", "ps": "ps", "pct": "%"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class GarbledValues(ValueError):
    pass


@dataclasses.dataclass
class Run:
    returncode: int
    console: str
    wall_s: float = 0.0


@dataclasses.dataclass
class Reading:
    value: float = None
    problem: str = ""


@dataclasses.dataclass
class Check:
    name: str
    corner: str
    bench: str
    unit: str = ""
    low: float = None
    high: float = None
    stretch: bool = False
    printed: bool = False
    readings: dict = dataclasses.field(default_factory=dict)

    @property
    def figure(self):
        return self.name.split(".", 1)[1] if self.printed else self.name

    def margin(self, load):
        value = self.readings[load].value
        return None if value is None else margin(value, self.low, self.high)


# configuration

def load_config(path, root=ROOT):
    merged = {}

    def visit(relative):
        with open(root / relative, "rb") as handle:
            data = tomllib.load(handle)
        included = data.pop("include", [])
        for other in [included] if isinstance(included, str) else included:
            visit(other)
        for key, value in data.items():
            if isinstance(value, list):
                merged.setdefault(key, []).extend(value)
            elif isinstance(value, dict):
                merged.setdefault(key, {}).update(value)
            else:
                merged[key] = value

    visit(path)
    return merged


def build_checks(config, table=CHECKS):
    rows = {row["name"]: row for row in config.get("spec", [])}
    checks = []
    for name, corner in table:
        if "." in name:
            suffix = name.rsplit("_", 1)[-1]
            checks.append(Check(name, corner, name.split(".")[0], UNITS.get(suffix, ""), printed=True))
            continue
        row = rows[name]
        checks.append(Check(name, corner, row["figure"].split(".")[0], row.get("unit", ""),
                            row.get("min"), row.get("max"), row.get("stretch", False)))
    return checks


def unlisted_rows(config, table=CHECKS, logic=LOGIC_ROWS):
    listed = {name for name, _ in table} | set(logic)
    return [row["name"] for row in config.get("spec", []) if row["name"] not in listed]


def doubled_load(config, corner):
    wire_c = next(entry for entry in config["corner"] if entry["name"] == corner)["params"]["wire_c"]
    return f"wire_c={2 * wire_c:.6g}"


# margins

def margin(value, low=None, high=None):
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    return min(distances) if distances else None


def change(check):
    """Margin at twice the load less margin at the estimate, or the figure's own change for a
    figure with no limit, with its share of the estimated margin or figure."""
    before, after = (check.readings[load].value for load in LOADS)
    if before is None or after is None:
        return None, None
    if check.low is None and check.high is None:
        return after - before, ((after - before) / abs(before) if before else None)
    base = check.margin("estimated")
    delta = check.margin("doubled") - base
    return delta, (delta / base if base > 0 else None)


def verdict(check):
    problems = [f"{check.readings[load].problem.split(':')[0].split(' (')[0]} at the {load} load"
                for load in LOADS if check.readings[load].problem]
    if problems:
        return "; ".join(problems)
    if check.low is None and check.high is None:
        return "no limit"
    before, after = check.margin("estimated"), check.margin("doubled")
    words = "misses" if before < 0 else "misses at twice the load" if after < 0 else "met"
    _, share = change(check)
    if after >= 0 and before > 0 and share is not None and share < -0.5:
        words += f", loses {-share:.0%} of its margin"
    return words + " (stretch)" * check.stretch


def failures(checks, unlisted=()):
    found = [f"{name}: a row of the configuration that the table does not list" for name in unlisted]
    for check in checks:
        where = f"{check.name} at {check.corner}"
        for load in LOADS:
            reading = check.readings[load]
            if reading.problem:
                found.append(f"{where}, {load} load: {reading.problem}")
            elif not check.stretch and check.margin(load) is not None and check.margin(load) < 0:
                short = f"{-check.margin(load):.4g} {check.unit}".strip()
                found.append(f"{where}, {load} load: misses its limit by {short}")
    return found


# reading a run

def read_values(path):
    """values.csv of a signoff sim run as {(row, corner): value}. Anything unreadable raises."""
    reader = csv.DictReader(io.StringIO(path.read_text()))
    if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise GarbledValues(f"{path}: no row, where and value columns")
    values = {}
    for record in reader:
        if None in record or None in record.values() or not record["where"].split():
            raise GarbledValues(f"{path}, line {reader.line_num}: wrong number of fields")
        try:
            value = float(record["value"])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise GarbledValues(f"{path}, line {reader.line_num}: value {record['value']!r}")
        values[record["row"], record["where"].split()[0]] = value
    return values


def printed_figures(text):
    return {match[1]: float(match[2])
            for match in re.finditer(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)}


def fault(run, check):
    """What signoff sim said of a row that it could not measure, or of the whole run."""
    for line in run.console.splitlines():
        if not check.printed and line.startswith(f"row {check.name}, not measured"):
            return line.split(":", 1)[-1].strip()
    for line in run.console.splitlines():
        summary = line.startswith(f"{check.bench} ") and ("; see " in line or "failed" in line)
        if summary or line.startswith("SIGNOFF ERROR"):
            return line.strip()
    return f"signoff sim exited {run.returncode}"


def read_figure(check, folder, run):
    if run is None:
        return Reading(problem="no bench")
    if check.printed:
        logs = sorted((folder / "spec" / check.bench).glob("*/command.log"))
        figures = printed_figures(logs[0].read_text(errors="replace")) if len(logs) == 1 else {}
        if check.figure in figures:
            return Reading(figures[check.figure])
        if run.returncode and not figures:
            return Reading(problem=f"run failed: {fault(run, check)}")
        return Reading(problem="not printed")
    try:
        values = read_values(folder / "spec" / "values.csv")
    except FileNotFoundError:
        return Reading(problem=f"run failed, no values file: {fault(run, check)}")
    except GarbledValues as error:
        return Reading(problem=f"garbled values file ({error})")
    if (check.name, check.corner) in values:
        return Reading(values[check.name, check.corner])
    if run.returncode:
        return Reading(problem=f"run failed: {fault(run, check)}")
    return Reading(problem="missing from the values file")


# running

def simulate(bench, corner, at, folder):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1",
               "--out", str(folder.relative_to(ROOT))]
    if at:
        command += ["--at", at]
    started = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, env=os.environ | {"BENCH_JOBS": "1"},
                            capture_output=True, text=True)
    run = Run(result.returncode, result.stdout + result.stderr, time.monotonic() - started)
    folder.with_name(folder.name + ".log").write_text(" ".join(command) + "\n\n" + run.console)
    print(f"{folder.name}: exit {run.returncode}, {run.wall_s / 60:.1f} min", flush=True)
    return run


def folder_of(bench, corner, load):
    return OUT / (f"{bench}_{corner}" + "_wires2x" * (load == "doubled"))


# table

def number(value, signed=False):
    return "" if value is None else f"{value:+.4g}" if signed else f"{value:.4g}"


def cell(check, load):
    reading = check.readings[load]
    if reading.problem:
        return reading.problem.split(":")[0].split(" (")[0], ""
    return f"{number(reading.value)} {check.unit}".strip(), number(check.margin(load))


def table(checks, logic=LOGIC_ROWS):
    lines = ["| Row | Corner | Figure | Margin | Figure, wire load doubled | Margin | Change | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for check in checks:
        delta, share = change(check)
        moved = number(delta, signed=True) + (f" ({share:+.0%})" if share is not None else "")
        name = check.name + " (stretch)" * check.stretch
        lines.append("| " + " | ".join([name, check.corner, *cell(check, "estimated"), *cell(check, "doubled"),
                                        moved, verdict(check)]) + " |")
    for name in logic:
        lines.append(f"| {name} | | | | | | | logic, no wire load |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=int(os.environ.get("WIRES2X_JOBS", "3")),
                        help="simulations at once (WIRES2X_JOBS, default 3)")
    args = parser.parse_args()

    config = load_config(CONFIG)
    checks = build_checks(config)
    benches = {entry["name"] for entry in config.get("bench", [])}
    pairs = list(dict.fromkeys((check.bench, check.corner) for check in checks))
    OUT.mkdir(parents=True, exist_ok=True)

    # longest benches first, since the loop alone is most of the run
    order = ["loop", "bands", "budget", "model", "divider"]
    jobs = sorted(((bench, corner, load) for bench, corner in pairs if bench in benches for load in LOADS),
                  key=lambda job: order.index(job[0]) if job[0] in order else len(order))
    started, cpu_before = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {job: pool.submit(simulate, job[0], job[1],
                                    doubled_load(config, job[1]) if job[2] == "doubled" else None,
                                    folder_of(*job))
                   for job in jobs}
        runs = {job: future.result() for job, future in futures.items()}
    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = cpu_after.ru_utime + cpu_after.ru_stime - cpu_before.ru_utime - cpu_before.ru_stime

    for check in checks:
        for load in LOADS:
            job = (check.bench, check.corner, load)
            check.readings[load] = read_figure(check, folder_of(*job), runs.get(job))

    text = table(checks)
    (OUT / "table.md").write_text(text)
    print()
    print(text)
    print(f"{len(runs)} runs, {cpu_s / 60:.1f} CPU-min, {(time.monotonic() - started) / 60:.1f} min wall, "
          f"at most {args.jobs} at once")

    found = failures(checks, unlisted_rows(config))
    for line in found:
        print(f"FAIL {line}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
