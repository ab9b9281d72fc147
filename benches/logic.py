#!/usr/bin/env python3
"""Logic bench: the self-checking cases around the real-number model, the block checks and the
Icarus reset test. Prints failures (checks failed in all three, plus cases that could not run)
and unknown_outputs (the most outputs unknown at any check of the reset test)."""

import os
import pathlib
import re
import subprocess
import sys
import tempfile
import time

import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TYPICAL = ("tt",)

# Cases whose verdict rests on the corner's ring table, search voltages and pump run with every
# corner's parameter file. The range cases push tt's table out of range by fixed scales and the
# offsets case turns on the window delay, which the PFD bench measures at the corners.
EVERY_CORNER = ("tt", "ss", "ss_cold", "ff", "ff_hot")

# case, corners of the model parameters, expected verdict
LOGIC_CASES = (
    ("lock_n16", EVERY_CORNER, "lock within 3 us on the first code at or below 4 GHz at vsearch, trim by the rule, "
                               "err low"),
    ("lock_n20", TYPICAL, "lock within 3 us on the first code at or below 5 GHz at vsearch, trim by the rule, err low"),
    ("lock_n24", EVERY_CORNER, "lock within 3 us on the first code at or below 6 GHz at vsearch, trim by the rule, "
                               "err low"),
    ("ref_lost", EVERY_CORNER, "REF stopped 10 us: pump off, regulator on vlo, LOCK and CLKOUT off, err high within "
                               "LIMIT + 4 FB edges of the last REF edge, FB running; on return the dividers restart "
                               "and lock comes back on the same code within 3 us"),
    ("range_slow", TYPICAL, "freq_scale 0.5 at N = 24: code 0 raced on vtop and still slow, err_range, no LOCK"),
    ("range_fast", TYPICAL, "freq_scale 2.5 at N = 16: code 16 raced on vbottom and still fast, err_range, no LOCK"),
    ("range_top_retry", TYPICAL, "freq_scale 0.6 at N = 24: code 0 slow at vsearch, fast on vtop, lock on code 0"),
    ("range_bottom_retry", TYPICAL, "freq_scale 2.0 at N = 16: code 16 fast at vsearch, slow on vbottom, lock on "
                                    "code 16"),
    ("cal_fail", TYPICAL, "vhi equal to vlo: err_cal, trim 32, lock within 3 us"),
    ("writes", TYPICAL, "writes that change nothing in use keep LOCK and the dividers; N from 20 to 16 drops LOCK "
                        "before any control moves, then lock at N = 16 within 3 us"),
    ("misses", EVERY_CORNER, "locked on code 16 at 4 GHz: an unrelated write keeps LOCK, four forced misses drop "
                             "it, lock returns within 256 cycles on the same code and trim, CLKOUT never above target"),
    ("acquire_end", TYPICAL, "a restart and the 256-cycle time-out on the edge where the lock verdict rises: LOCK, "
                             "the clock gate and the detector's flop stay low, then lock within 3 us"),
    ("offsets", TYPICAL, "steady offsets of +-0.2 ns lock, +-0.5 and +-3 ns do not, in mirror-image pairs"),
    ("buffer_offset_p42", EVERY_CORNER, "preset buffer +42 mV: lock within 3 us on the code found at vsearch + 42 mV"),
    ("buffer_offset_m42", EVERY_CORNER, "preset buffer -42 mV: lock within 3 us on the code found at vsearch - 42 mV"),
    ("buffer_offset_p65", EVERY_CORNER, "preset buffer +65 mV, above the seeded samples' fitted 3 sigma: lock within "
                                        "3 us on the code found at vsearch + 65 mV"),
    ("buffer_offset_m65", EVERY_CORNER, "preset buffer -65 mV, above the seeded samples' fitted 3 sigma: lock within "
                                        "3 us on the code found at vsearch - 65 mV"),
)

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def compile_bench(folder, name, sources):
    compiled = folder / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(compiled), *map(str, sources)],
                           capture_output=True, text=True)
    text = build.stdout + build.stderr
    if build.returncode != 0 or re.search(r"error|sorry", text, re.IGNORECASE) or not compiled.exists():
        raise BenchError(f"iverilog failed for {name}: {text.strip()[:2000]}")
    return compiled


def run_bench(compiled, *plusargs):
    """Runs one simulation and returns its output and its passed and failed counts."""
    run = subprocess.run(["vvp", "-n", str(compiled), *plusargs], capture_output=True, text=True)
    summary = SUMMARY.findall(run.stdout)
    if run.returncode != 0 or len(summary) != 1:
        raise BenchError(f"{compiled.name} {' '.join(plusargs)} did not finish with its summary "
                         f"(exit {run.returncode}): {(run.stdout + run.stderr).strip()[-2000:]}")
    shown = "".join(line for line in run.stdout.splitlines(keepends=True) if "$finish called" not in line)
    return shown, int(summary[0][0]), int(summary[0][1])


def main():
    start = spice.cpu_seconds()
    started = time.monotonic()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic."))
    folder.mkdir(parents=True, exist_ok=True)
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    model = ROOT / "model" / "pll_model.sv"
    tb = ROOT / "tb"
    try:
        logic_tb = compile_bench(folder, "logic_tb", [*rtl, model, tb / "logic_tb.sv"])
        blocks_tb = compile_bench(folder, "blocks_tb", [*rtl, tb / "cosim_top.sv", tb / "blocks_tb.sv"])
        reset_tb = compile_bench(folder, "reset_tb", [*rtl, model, tb / "reset_tb.sv"])
    except (BenchError, FileNotFoundError) as problem:
        sys.exit(f"logic bench: {problem}")

    passed = failed = 0
    misses = []
    try:
        output, good, bad = run_bench(blocks_tb)
        print(output, end="")
        passed, failed = passed + good, failed + bad
        if bad:
            misses.append(("blocks", "decoder, lock detector, calibration arithmetic and cosim wrapper timing"))

        for name, corners, verdict in LOGIC_CASES:
            for corner in corners:
                params = CASES / f"model_{corner}.params"
                label = f"{name} {corner}"
                print(f"case {name} at {corner}: expected {verdict}")
                if not params.exists():
                    print(f"FAIL {label}: not run, {params.relative_to(ROOT)} does not exist")
                    failed += 1
                    misses.append((label, f"not run: no {params.name}"))
                    continue
                before = spice.cpu_seconds()
                output, good, bad = run_bench(logic_tb, f"+model_params={params}", f"+case={name}")
                print(output, end="")
                print(f"{label}: {spice.cpu_seconds() - before:.1f} CPU-s")
                passed, failed = passed + good, failed + bad
                if bad:
                    misses.append((label, f"{bad} checks failed"))

        before = spice.cpu_seconds()
        output, good, bad = run_bench(reset_tb, f"+model_params={CASES / 'model_tt.params'}")
        print(output, end="")
        print(f"reset: {spice.cpu_seconds() - before:.1f} CPU-s")
        unknown = re.findall(r"^unknown_outputs = (\d+)$", output, re.MULTILINE)
        if len(unknown) != 1:
            raise BenchError("the reset test printed no unknown_outputs")
        passed, failed = passed + good, failed + bad
        if bad:
            misses.append(("reset", f"{bad} checks failed"))
    except (BenchError, FileNotFoundError) as problem:
        sys.exit(f"logic bench: {problem}")

    for name, reason in misses:
        print(f"miss: {name} ({reason})")
    print(f"{passed} passed, {failed} failed")
    print(f"failures = {failed}")
    print(f"unknown_outputs = {unknown[0]}")
    print(f"cpu_s = {spice.cpu_seconds() - start:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    main()
