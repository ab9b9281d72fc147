#!/usr/bin/env python3
"""CPU and wall time of every bench run under a sign-off folder, as the benches print them.

    python3 benches/cost.py build/signoff/shortringclock
"""

import pathlib
import re
import sys

FIGURE = re.compile(r"^(cpu|wall)_(s|min) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)
SCALE = {"s": 1 / 60, "min": 1.0}


def runs(folder):
    """{run folder: (cpu, wall)} in minutes, from the last cpu_ and wall_ figures that the logs
    directly in each folder print. A folder that prints one without the other raises."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise ValueError(f"no folder {folder}")
    found = {}
    for log in sorted(folder.rglob("*.log")):
        for kind, unit, value in FIGURE.findall(log.read_text(errors="replace")):
            found.setdefault(log.parent, {})[kind] = float(value) * SCALE[unit]
    table = {}
    for run, figures in found.items():
        if set(figures) != {"cpu", "wall"}:
            missing = ({"cpu", "wall"} - set(figures)).pop()
            raise ValueError(f"{run.relative_to(folder)} prints no {missing} time")
        table[str(run.relative_to(folder))] = (figures["cpu"], figures["wall"])
    if not table:
        raise ValueError(f"no bench under {folder} prints its CPU and wall time")
    return table


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        raise SystemExit(__doc__)
    try:
        table = runs(argv[0])
    except ValueError as error:
        raise SystemExit(f"cost: {error}")
    width = max(len(name) for name in table)
    print(f"{'run':<{width}}  CPU (min)  wall (min)")
    for name, (cpu, wall) in sorted(table.items()):
        print(f"{name:<{width}}  {cpu:9.2f}  {wall:10.2f}")
    print(f"{'benches, all':<{width}}  {sum(cpu for cpu, _ in table.values()):9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
