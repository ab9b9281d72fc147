#!/usr/bin/env python3
"""The real-number model run in Icarus, around the logic or on a list of reference edges."""

import argparse
import hashlib
import math
import pathlib
import re
import resource
import subprocess
import sys
import tempfile

import numpy as np
from scipy import interpolate

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "pll_model.sv"
LOCK_BENCH = ROOT / "tb" / "model_lock_tb.sv"
LOOP_BENCH = ROOT / "tb" / "model_loop_tb.sv"
LOGIC = sorted((ROOT / "rtl").glob("*.sv"))

NSEL = {16: 0b00, 20: 0b01, 24: 0b10}
CODES = 17

REQUIRED = ("f_ref", "ring_volts", "vsearch", "vlo", "vhi", "vtop", "vbottom", "icp_unit",
            "icp_mismatch", "r1", "c1", "c2", "reg_pole_hz", "reg_offset", "pfd_reset_s",
            "window_delay_s", "buffer_r", "buffer_current", "vctrl_min", "vctrl_max",
            "div_delay_s")
KNOBS = {"buffer_offset": 0.0, "leak": 0.0, "freq_scale": 1.0, "pfd_offset_s": 0.0}
MAX_POINTS = 16

# largest frequency error, relative, that a locked run may show
LOCKED_FREQUENCY = 0.005

# reference edges as the loop bench places them: the logic leaves reset on the second, restarts
# the dividers on the third and enables the pump on the fourth
REF_START = 0.5e-9
RELEASE_EDGE = 2
ENABLE_EDGE = 3

# Closed loop by phase modulation of REF. Every tone is a whole number of cycles of the window
# (0.5 MHz steps at 250 MHz), so the tones are orthogonal over it, and the loop's slow pole has
# decayed by e^-5 after the settling cycles.
SETTLE_CYCLES = 300
WINDOW_CYCLES = 500
TONES = (1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 14, 16, 18, 20, 22, 24, 26, 28, 32, 36, 40, 50, 60)
TONE_AMPLITUDE = 2e-12
TONE_SEED = 7

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


class ModelError(RuntimeError):
    pass


def read_params(path):
    """Model parameters from a key = value file, checked as the model checks them."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"no model parameter file at {path}")
    params, table = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if "=" not in line or not line.split("=", 1)[0].strip():
            raise ModelError(f"{path}:{number}: expected 'key = value'")
        key, value = (part.strip() for part in line.split("=", 1))
        tokens = value.split()
        if not tokens:
            raise ModelError(f"{path}:{number}: {key} has no value")
        if len(tokens) > MAX_POINTS:
            raise ModelError(f"{path}:{number}: more than {MAX_POINTS} values")
        for token in tokens:
            if not NUMBER.match(token):
                raise ModelError(f"{path}:{number}: '{token}' is not a number")
        values = [float(token) for token in tokens]
        row = re.fullmatch(r"ring_freq_(\d{1,2})", key)
        if row and int(row.group(1)) < CODES:
            code = int(row.group(1))
            if code in table:
                raise ModelError(f"{path}:{number}: {key} given twice")
            if min(values) <= 0:
                raise ModelError(f"{path}:{number}: {key} holds a frequency not above 0")
            table[code] = values
            continue
        if key not in REQUIRED and key not in KNOBS:
            raise ModelError(f"{path}:{number}: unknown key {key}")
        if key in params:
            raise ModelError(f"{path}:{number}: {key} given twice")
        if key == "ring_volts":
            if any(b <= a for a, b in zip(values, values[1:])):
                raise ModelError(f"{path}:{number}: ring_volts must ascend")
            params[key] = values
        elif len(values) != 1:
            raise ModelError(f"{path}:{number}: {key} takes one value")
        else:
            params[key] = values[0]

    for key in REQUIRED:
        if key not in params:
            raise ModelError(f"{path}: {key} is missing")
    if len(params["ring_volts"]) < 2:
        raise ModelError(f"{path}: ring_volts needs at least two voltages")
    for code in range(CODES):
        if code not in table:
            raise ModelError(f"{path}: ring_freq_{code} is missing")
        if len(table[code]) != len(params["ring_volts"]):
            raise ModelError(f"{path}: ring_freq_{code} has {len(table[code])} values for "
                             f"{len(params['ring_volts'])} voltages")
    for key, default in KNOBS.items():
        params.setdefault(key, default)
    for key in ("f_ref", "icp_unit", "r1", "c1", "c2", "reg_pole_hz", "buffer_r",
                "buffer_current", "freq_scale"):
        if params[key] <= 0:
            raise ModelError(f"{path}: {key} must be above 0")
    for key in ("pfd_reset_s", "window_delay_s", "div_delay_s"):
        if params[key] < 0:
            raise ModelError(f"{path}: {key} must not be negative")
    if params["vctrl_max"] <= params["vctrl_min"]:
        raise ModelError(f"{path}: vctrl_max must lie above vctrl_min")
    if not -2 < params["icp_mismatch"] < 2:
        raise ModelError(f"{path}: icp_mismatch out of range")
    params["ring_freq"] = [table[code] for code in range(CODES)]
    return params


def ring_frequency(params, code, supply):
    """The model's ring frequency (Hz) at a supply, linear between the table's points."""
    volts = params["ring_volts"]
    return params["freq_scale"] * float(np.interp(supply, volts, params["ring_freq"][code]))


def lock_volts(params, code, n):
    """vctrl at which the ring runs N f_ref, and the gain (Hz/V) there."""
    volts = np.array(params["ring_volts"])
    freqs = params["freq_scale"] * np.array(params["ring_freq"][code])
    target = n * params["f_ref"]
    if np.any(np.diff(freqs) <= 0):
        raise ModelError(f"code {code}: the ring table does not rise with the supply")
    if not freqs[0] <= target <= freqs[-1]:
        raise ModelError(f"code {code} does not reach {target / 1e9:.3f} GHz within the ring table "
                         f"({freqs[0] / 1e9:.3f} to {freqs[-1] / 1e9:.3f} GHz)")
    supply = float(np.interp(target, freqs, volts))
    i = min(max(int(np.searchsorted(volts, supply, side="right")) - 1, 0), len(volts) - 2)
    gain = (freqs[i + 1] - freqs[i]) / (volts[i + 1] - volts[i])
    return supply - params["reg_offset"], gain


def _cpu():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def _compile(folder, sources, top, overrides=()):
    binary = pathlib.Path(folder) / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", top]
    command += [f"-P{top}.{name}={value}" for name, value in overrides]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return binary


_built = {}
_build_folder = None


def _binary(sources, top, overrides=()):
    """The testbench compiled once a process for each set of sources, their text and overrides."""
    global _build_folder
    try:
        texts = tuple((str(source), hashlib.sha256(pathlib.Path(source).read_bytes()).hexdigest())
                      for source in sources)
    except OSError as error:
        raise ModelError(f"cannot read a testbench source: {error}") from None
    key = (top, tuple(overrides), texts)
    if key not in _built or not _built[key].exists():
        if _build_folder is None:
            _build_folder = tempfile.TemporaryDirectory(prefix="model_build_")
        folder = pathlib.Path(_build_folder.name) / str(len(_built))
        folder.mkdir(exist_ok=True)
        _built[key] = _compile(folder, sources, top, overrides)
    return _built[key]


def _simulate(binary, plusargs):
    command = ["vvp", "-n", str(binary)] + [f"+{name}={value}" for name, value in plusargs.items()]
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR|VVP ERROR)", output, re.MULTILINE):
        raise ModelError(f"vvp failed (exit {result.returncode}):\n{output[-2000:]}")
    return output


def _values(output):
    values = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            values.setdefault(match.group(1), []).append(match.group(2))
    return values


def _one(values, name, kind=float):
    if name not in values or len(values[name]) != 1:
        raise ModelError(f"the testbench printed {name} {len(values.get(name, []))} times, once expected")
    try:
        return kind(values[name][0])
    except ValueError:
        raise ModelError(f"{name} = {values[name][0]} is not a number") from None


def _nsel(n):
    if n not in NSEL:
        raise ModelError(f"N must be one of {sorted(NSEL)}, got {n!r}")
    return NSEL[n]


def lock_from_reset(params_path, n):
    """Lock time (us) from rst_n released to LOCK asserted, search and calibration included.

    The logic runs whole around the model with its own defaults, strapped to N by PRESET_NSEL.
    LOCK must then hold for 64 reference cycles. A run that does not lock raises ModelError.
    """
    params = read_params(params_path)
    nsel = _nsel(n)
    start = _cpu()
    binary = _binary([*LOGIC, MODEL, LOCK_BENCH], "model_lock_tb", [("NSEL", f"2'd{nsel}")])
    output = _simulate(binary, {"model_params": pathlib.Path(params_path).resolve()})
    values = _values(output)
    result = {"n": n, "locked": _one(values, "locked", int), "err": _one(values, "err", str),
              "code": _one(values, "code", int), "trim": _one(values, "trim", int),
              "vctrl": _one(values, "vctrl"), "cpu_s": _cpu() - start}
    if not result["locked"]:
        raise ModelError(f"N = {n}: no lock within {_one(values, 'cycles', int)} reference cycles "
                         f"(code {result['code']}, trim {result['trim']}, err {result['err']}, "
                         f"vctrl {result['vctrl']:.4f} V)")
    result["lock_time_us"] = _one(values, "lock_time_us")
    result["lock_drops"] = _one(values, "lock_drops", int)
    result["f_osc_ghz"] = _one(values, "f_osc_ghz")
    if result["err"] != "0":
        raise ModelError(f"N = {n}: locked with err = {result['err']}")
    if result["lock_drops"]:
        raise ModelError(f"N = {n}: LOCK dropped {result['lock_drops']} times in the 64 cycles after it rose")
    target = n * params["f_ref"] / 1e9
    if abs(result["f_osc_ghz"] / target - 1) > LOCKED_FREQUENCY:
        raise ModelError(f"N = {n}: locked at {result['f_osc_ghz']:.4f} GHz, not {target:.4f} GHz")
    return result


def _loop_run(folder, binary, params_path, code, trim, n, volts, edges, stop, step_s=None):
    path = pathlib.Path(folder) / "edges.txt"
    path.write_text("".join(f"{edge * 1e9:.6f}\n" for edge in edges))
    plusargs = {
        "model_params": pathlib.Path(params_path).resolve(), "edges": path, "code": code,
        "trim": trim, "nsel": _nsel(n), "vstart": f"{volts:.9f}", "release_edge": RELEASE_EDGE,
        "stop_ns": f"{stop * 1e9:.6f}"}
    if len(edges) > ENABLE_EDGE:
        plusargs["enable_edge"] = ENABLE_EDGE
    if step_s is not None:
        plusargs["step_ps"] = f"{step_s * 1e12:g}"
    output = _simulate(binary, plusargs)
    return np.array([float(value) * 1e-9 for value in _values(output).get("fb_edge_ns", [])])


def _started(folder, binary, params_path, code, trim, n, volts, lead, step_s=None):
    """REF edges up to the release, and the pump's edge placed lead ahead of the first FB edge."""
    t_ref = 1 / read_params(params_path)["f_ref"]
    edges = [REF_START + k * t_ref for k in range(RELEASE_EDGE + 1)]
    fb = _loop_run(folder, binary, params_path, code, trim, n, volts, edges, edges[-1] + 1.5 * t_ref,
                   step_s)
    fb = fb[fb > edges[-1]]
    if len(fb) == 0:
        raise ModelError("no FB edge within 1.5 reference cycles of the dividers' restart")
    enable = fb[0] - lead
    if enable < edges[-1] + 1.25e-9:
        raise ModelError("the first FB edge comes too soon after the restart to place REF ahead of it")
    return edges, enable, t_ref


def _nearest(edges, fb):
    """FB minus REF for each REF edge and its nearest FB edge. FB late is positive."""
    if len(fb) == 0:
        raise ModelError("FB never rose")
    edges = np.asarray(edges)
    after = np.clip(np.searchsorted(fb, edges), 0, len(fb) - 1)
    before = np.clip(after - 1, 0, len(fb) - 1)
    nearest = np.where(np.abs(fb[before] - edges) <= np.abs(fb[after] - edges), fb[before], fb[after])
    return nearest - edges


def step_response(params_path, code, trim, n, phase_error_s, cycles, step_s=None, start_error=0.0):
    """Phase error (s) at every reference edge from the pump's enable, FB late positive.

    The model starts at the code's lock voltage from its own ring table, moved so that the ring
    runs start_error (relative) off N f_ref, with the pump enabled on the fourth REF edge,
    phase_error_s ahead of the first FB edge after the restart. step_s overrides the model's
    integration step.
    """
    params = read_params(params_path)
    if isinstance(cycles, bool) or int(cycles) != cycles or not 1 <= cycles <= 4000:
        raise ModelError(f"cycles must be an integer 1 to 4000, got {cycles!r}")
    if not (isinstance(start_error, (int, float)) and math.isfinite(start_error) and abs(start_error) < 0.01):
        raise ModelError(f"start_error must be a relative error under 1%, got {start_error!r}")
    volts, gain = lock_volts(params, code, n)
    volts += start_error * n * params["f_ref"] / gain
    start = _cpu()
    binary = _binary([MODEL, LOOP_BENCH], "model_loop_tb")
    with tempfile.TemporaryDirectory(prefix="model_step_") as folder:
        edges, enable, t_ref = _started(folder, binary, params_path, code, trim, n, volts,
                                        phase_error_s, step_s)
        edges += [enable + k * t_ref for k in range(int(cycles) + 1)]
        fb = _loop_run(folder, binary, params_path, code, trim, n, volts, edges, edges[-1] + t_ref / 2,
                       step_s)
    errors = _nearest(edges[ENABLE_EDGE:], fb)
    return {"phase_error_s": errors, "lock_vctrl": volts, "cpu_s": _cpu() - start}


def _tones(t_ref):
    rng = np.random.default_rng(TONE_SEED)
    freqs = np.array(TONES) / (WINDOW_CYCLES * t_ref)
    return freqs, rng.uniform(0, 2 * math.pi, len(freqs))


def _response_figures(freqs, gains):
    """Peaking (dB) and bandwidth (Hz) from |H / N| at the tones, through a spline in log f."""
    db = 20 * np.log10(gains)
    spline = interpolate.CubicSpline(np.log(freqs), db)
    grid = np.exp(np.linspace(math.log(freqs[0]), math.log(freqs[-1]), 4001))
    curve = spline(np.log(grid))
    peak = int(np.argmax(curve))
    if peak == 0 and curve[0] > 0:
        raise ModelError(f"the closed loop peaks at or below the lowest tone, {freqs[0] / 1e6:g} MHz")
    level = -10 * math.log10(2)
    below = np.nonzero(curve[peak:] < level)[0]
    if len(below) == 0:
        raise ModelError(f"the closed loop does not fall 3 dB by {freqs[-1] / 1e6:g} MHz")
    k = peak + below[0]
    x0, x1 = math.log(grid[k - 1]), math.log(grid[k])
    y0, y1 = curve[k - 1] - level, curve[k] - level
    bandwidth = math.exp(x0 - y0 * (x1 - x0) / (y1 - y0))
    return max(float(curve[peak]), 0.0), bandwidth


def closed_form(params, code, trim, n):
    """Bandwidth and peaking from model/loop.py's open loop with the model's parameters."""
    _, kvco = lock_volts(params, code, n)
    td = 0.5 / params["f_ref"] + params["div_delay_s"]
    return loop.response(params["r1"], params["c1"], params["c2"], trim * params["icp_unit"], kvco,
                         n, params["reg_pole_hz"], td), kvco, td


def closed_loop(params_path, n=20, lock=None):
    """Bandwidth and peaking after gain trim, from a simulation and from the closed form.

    lock is a result of lock_from_reset at this N, whose code and trim are used; without it,
    lock_from_reset is run first. The model starts in lock with REF phase modulated by a set of
    small tones, and |H / N| at each tone is read from the FB edges over the window.
    """
    params = read_params(params_path)
    start = _cpu()
    if lock is None:
        lock = lock_from_reset(params_path, n)
    if lock["n"] != n:
        raise ModelError(f"the lock result is for N = {lock['n']}, not {n}")
    code, trim = lock["code"], lock["trim"]
    volts, _ = lock_volts(params, code, n)
    t_ref = 1 / params["f_ref"]
    freqs, phases = _tones(t_ref)

    total = SETTLE_CYCLES + WINDOW_CYCLES
    binary = _binary([MODEL, LOOP_BENCH], "model_loop_tb")
    with tempfile.TemporaryDirectory(prefix="model_closed_") as folder:
        edges, enable, t_ref = _started(folder, binary, params_path, code, trim, n, volts, 0.0)
        k = np.arange(total + 1)
        moved = TONE_AMPLITUDE * np.sin(2 * math.pi * np.outer(k * t_ref, freqs) + phases).sum(axis=1)
        edges += list(enable + k * t_ref + moved)
        fb = _loop_run(folder, binary, params_path, code, trim, n, volts, edges, edges[-1] + t_ref / 2)

    # FB against the unmoved grid over the window, fitted with every tone, an offset and a drift
    grid = enable + k * t_ref
    window = slice(SETTLE_CYCLES, total)
    output = _nearest(grid[window], fb)
    t = k[window] * t_ref
    columns = [np.ones_like(t), t - t.mean()]
    for f in freqs:
        columns += [np.cos(2 * math.pi * f * t), np.sin(2 * math.pi * f * t)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), output, rcond=None)
    out = fit[2::2] - 1j * fit[3::2]
    applied = TONE_AMPLITUDE * np.exp(1j * (phases - math.pi / 2))
    response = out / applied

    peaking, bandwidth = _response_figures(freqs, np.abs(response))
    form, kvco, td = closed_form(params, code, trim, n)
    expected = np.abs(loop.closed_loop(freqs, params["r1"], params["c1"], params["c2"],
                                       trim * params["icp_unit"], kvco, n, params["reg_pole_hz"], td)) / n
    return {"n": n, "code": code, "trim": trim, "kvco": kvco, "lock_vctrl": volts,
            "bw_hz": bandwidth, "peaking_db": peaking,
            "bw_hz_closed_form": form["bw_hz"], "peaking_db_closed_form": form["peaking_db"],
            "pm_deg_closed_form": form["pm_deg"],
            "tones_hz": freqs, "gain": np.abs(response), "gain_closed_form": expected,
            "cpu_s": _cpu() - start}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the real-number model.")
    parser.add_argument("params", help="model parameter file")
    parser.add_argument("--n", type=int, nargs="+", default=[16, 20, 24])
    parser.add_argument("--step-ps", type=float, default=150.0, help="phase error of the step response")
    parser.add_argument("--cycles", type=int, default=48)
    args = parser.parse_args(argv)

    locks = {}
    for n in args.n:
        locks[n] = lock_from_reset(args.params, n)
        lock = locks[n]
        print(f"n{n}_lock_time_us = {lock['lock_time_us']:.3f}")
        print(f"n{n}_code = {lock['code']}")
        print(f"n{n}_trim = {lock['trim']}")
        print(f"n{n}_err = {lock['err']}")
        print(f"n{n}_cpu_s = {lock['cpu_s']:.1f}")
    print(f"lock_time_us = {max(lock['lock_time_us'] for lock in locks.values()):.3f}")

    n = 20 if 20 in locks else args.n[0]
    closed = closed_loop(args.params, n, locks[n])
    print(f"bw_mhz = {closed['bw_hz'] / 1e6:.3f}")
    print(f"peaking_db = {closed['peaking_db']:.3f}")
    print(f"bw_mhz_closed_form = {closed['bw_hz_closed_form'] / 1e6:.3f}")
    print(f"peaking_db_closed_form = {closed['peaking_db_closed_form']:.3f}")
    print(f"bw_difference_pct = {100 * (closed['bw_hz'] / closed['bw_hz_closed_form'] - 1):.2f}")
    print(f"peaking_difference_db = {closed['peaking_db'] - closed['peaking_db_closed_form']:.3f}")
    print(f"closed_loop_cpu_s = {closed['cpu_s']:.1f}")

    step = step_response(args.params, closed["code"], closed["trim"], n, args.step_ps * 1e-12, args.cycles)
    for k, error in enumerate(step["phase_error_s"]):
        print(f"# cycle {k} phase_error_ps {error * 1e12:.2f}")
    print(f"step_cpu_s = {step['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as error:
        sys.exit(f"model: {error}")
