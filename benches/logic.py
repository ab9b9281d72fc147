#!/usr/bin/env python3
"""Icarus reset test of the logic: the most outputs found unknown at any check after reset."""

import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent


def main():
    folder = pathlib.Path(tempfile.mkdtemp(prefix="reset_tb."))
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    sources += [str(ROOT / "tb" / "pfd_standin.sv"), str(ROOT / "tb" / "reset_tb.sv")]
    compiled = folder / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(compiled), *sources],
                           capture_output=True, text=True)
    if build.returncode != 0 or not compiled.exists():
        sys.exit(f"iverilog failed: {build.stderr.strip()[:2000]}")
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    print(run.stdout, end="")
    unknown = re.findall(r"^unknown_outputs = (\d+)$", run.stdout, re.MULTILINE)
    summary = re.findall(r"^(\d+) passed, (\d+) failed$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or len(unknown) != 1 or len(summary) != 1:
        sys.exit("the reset test did not finish with its figures")


if __name__ == "__main__":
    main()
