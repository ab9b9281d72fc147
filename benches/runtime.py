"""CPU and wall time of a deck bench's ngspice run, printed by the bench's post script.

The ngspice build here reports only elapsed time through rusage, so the deck ends with
`shell python3 $ROOT/benches/runtime.py probe`, which reads the ngspice process from /proc and
writes one usage line into the run's log.
"""

import os
import pathlib
import re
import sys

NUMBER = r"\d+(?:\.\d*)?"
USAGE = re.compile(rf"^ngspice usage: cpu ({NUMBER}) s, wall ({NUMBER}) s, pid (\d+)\s*$", re.MULTILINE)
MENTION = re.compile(r"^ngspice usage:", re.MULTILINE)


class UsageError(RuntimeError):
    pass


def stat_fields(text):
    """Fields of a /proc/PID/stat line, counted from 1 as in proc(5); the name may hold spaces."""
    head, close, tail = text.rpartition(")")
    if not close or "(" not in head:
        raise UsageError(f"unreadable stat line: {text[:80]!r}")
    pid, name = head.split("(", 1)
    return [pid.strip(), name] + tail.split()


def simulator(proc=pathlib.Path("/proc"), start=None):
    """The pid of the nearest ngspice process above this one."""
    pid = start if start is not None else os.getppid()
    for _ in range(8):
        if pid <= 1:
            break
        fields = stat_fields((proc / str(pid) / "stat").read_text())
        if fields[1].startswith("ngspice"):
            return pid
        pid = int(fields[3])
    raise UsageError("no ngspice process above this one")


def usage(pid, proc=pathlib.Path("/proc"), ticks=None):
    """CPU seconds (user and system) and wall seconds since start of a process."""
    ticks = ticks or os.sysconf("SC_CLK_TCK")
    fields = stat_fields((proc / str(pid) / "stat").read_text())
    cpu = (int(fields[13]) + int(fields[14])) / ticks
    uptime = float((proc / "uptime").read_text().split()[0])
    wall = uptime - int(fields[21]) / ticks
    if wall < 0:
        raise UsageError(f"process {pid} started after the uptime read")
    return cpu, wall


def probe_line(proc=pathlib.Path("/proc"), start=None, ticks=None):
    pid = simulator(proc, start)
    cpu, wall = usage(pid, proc, ticks)
    return f"ngspice usage: cpu {cpu:.2f} s, wall {wall:.2f} s, pid {pid}"


def figures(text):
    """cpu_s and wall_s from the last usage line of a log."""
    found = USAGE.findall(text)
    mentioned = len(MENTION.findall(text))
    if not found:
        raise UsageError("no ngspice usage line in the log" if not mentioned else "unreadable ngspice usage line")
    if mentioned != len(found):
        raise UsageError("unreadable ngspice usage line")
    cpu, wall, _ = found[-1]
    return float(cpu), float(wall)


def main(argv):
    if argv == ["probe"]:
        print(probe_line(), flush=True)
        return 0
    if argv:
        print("usage: runtime.py [probe]", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set: run this as a bench's post script", file=sys.stderr)
        return 1
    log = pathlib.Path(folder) / "run.log"
    try:
        cpu, wall = figures(log.read_text(errors="replace"))
    except (OSError, UsageError) as failure:
        print(f"runtime: {log}: {failure}", file=sys.stderr)
        return 1
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {wall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
