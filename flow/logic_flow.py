#!/usr/bin/env python3

import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
DESIGN = "pll_logic"
CORES = "2"

# corner name in the flow, Liberty list in the platform's config
CORNERS = (("slow", "WC_NLDM_LIB_FILES"), ("fast", "BC_NLDM_LIB_FILES"))

UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}


class FlowError(RuntimeError):
    pass


def cpu_seconds():
    usage = os.times()
    return usage.user + usage.system + usage.children_user + usage.children_system


def make(work, *arguments):
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", *arguments]
    return subprocess.run(command, capture_output=True, text=True)


def route_violations(report):
    """Detailed-route DRC entries in the router's report. An empty report is a clean route."""
    if not report.exists():
        raise FlowError(f"no router report {report}")
    return len(re.findall(r"^\s*violation type:", report.read_text(), re.MULTILINE))


def judged(log):
    """Setup and hold slack in ns and the antenna count from one corner's judge log."""
    unit = re.search(r"^\s*time\s+1(fs|ps|ns|us)\s*$", log, re.MULTILINE)
    found = dict(re.findall(r"^judge (setup|hold|antenna) (\S+)$", log, re.MULTILINE))
    if not unit or set(found) != {"setup", "hold", "antenna"}:
        raise FlowError("the judge printed no time unit, slack or antenna count")
    try:
        setup = float(found["setup"]) * UNITS[unit.group(1)]
        hold = float(found["hold"]) * UNITS[unit.group(1)]
        antenna = int(found["antenna"])
    except ValueError:
        raise FlowError(f"the judge printed {found}") from None
    # an unconstrained design reports an infinite slack
    if abs(setup) > 1e6 or abs(hold) > 1e6:
        raise FlowError(f"no constrained path: setup {setup}, hold {hold}")
    return setup, hold, antenna


def flow_power(report):
    """Total power in mW at each corner of the flow's final report."""
    if not report.exists():
        raise FlowError(f"no final report {report}")
    text = report.read_text()
    start = text.find("report_power")
    if start < 0:
        raise FlowError("the final report has no power section")
    power = {}
    for corner, total in re.findall(r"^Corner: (\S+)\n(?:.*\n)*?Total\s+\S+\s+\S+\s+\S+\s+(\S+)",
                                     text[start:], re.MULTILINE):
        power.setdefault(corner, float(total) * 1e3)
    if not power:
        raise FlowError("the final report's power section has no total")
    return power


def platform_libraries(work, variable):
    run = make(work, f"print-{variable}")
    listed = re.search(rf"^{variable}: (.*)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or not listed or not listed.group(1).split():
        raise FlowError(f"the flow does not list {variable}")
    return listed.group(1).split()


def judge(work, results, corner, variable):
    environment = dict(os.environ, JUDGE_RESULTS=str(results), JUDGE_SDC=str(FLOW / f"{DESIGN}.sdc"),
                       JUDGE_CORNER=corner, JUDGE_LIBS=" ".join(platform_libraries(work, variable)))
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                          str(FLOW / "judge.tcl")], capture_output=True, text=True, env=environment)
    log = run.stdout + run.stderr
    (work / f"judge_{corner}.log").write_text(log)
    if run.returncode != 0:
        raise FlowError(f"the judge failed at {corner} (exit {run.returncode}): {log.strip()[-2000:]}")
    return judged(log)


def main():
    start = cpu_seconds()
    started = time.monotonic()
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build").resolve() / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    results = work / "results" / "asap7" / DESIGN / "base"
    reports = work / "reports" / "asap7" / DESIGN / "base"

    try:
        run = make(work)
        (work / "make.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise FlowError(f"the flow failed (exit {run.returncode}): {(run.stdout + run.stderr).strip()[-2000:]}")
        print(f"flow: {time.monotonic() - started:.0f} s wall, {cpu_seconds() - start:.0f} CPU-s")

        drc = route_violations(reports / "5_route_drc.rpt")
        setups, holds, antennas = [], [], []
        for corner, variable in CORNERS:
            setup, hold, antenna = judge(work, results, corner, variable)
            print(f"{corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns, {antenna} antenna violations")
            setups.append(setup)
            holds.append(hold)
            antennas.append(antenna)
        power = flow_power(reports / "6_finish.rpt")
    except (FlowError, OSError) as problem:
        sys.exit(f"flow bench: {problem}")

    for corner, milliwatts in power.items():
        print(f"power at {corner}: {milliwatts:.3f} mW")
    print(f"route drc = {drc}, antenna = {max(antennas)}")
    print(f"route_violations = {drc + max(antennas)}")
    print(f"setup_slack_ns = {min(setups):.4f}")
    print(f"hold_slack_ns = {min(holds):.4f}")
    print(f"power_mw = {max(power.values()):.3f}")
    print(f"cpu_s = {cpu_seconds() - start:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    main()
