import math
import pathlib
import re
import subprocess

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.linalg import expm

import bench as model_bench
import loop
import run
from conftest import ROOT

PARAMS = ROOT / "tests" / "cases" / "model_hand.params"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return run._compile(folder, [run.MODEL, run.LOOP_BENCH], "model_loop_tb"), folder


def simulate(bench, edges, params=PARAMS, **plusargs):
    binary, folder = bench
    path = folder / "edges.txt"
    path.write_text("".join(f"{edge:.6f}\n" for edge in edges))
    settings = {"model_params": params, "edges": path, "code": 5, "trim": 35, "nsel": 1}
    settings.update(plusargs)
    return run._values(run._simulate(binary, settings))


def variant(tmp_path, old, new):
    text = PARAMS.read_text()
    changed = re.sub(old, new, text, count=1, flags=re.MULTILINE)
    assert changed != text
    path = tmp_path / "variant.params"
    path.write_text(changed)
    return path


def sampled_loop(params, code, trim, n):
    """The loop linearised and sampled at each REF edge, the pump's charge taken as an impulse.

    State: vctrl, C1's node, vreg and the ring's phase in cycles, all as deviations. Returns the
    transition over one reference period, the charge input and the output row.
    """
    r1, c1, c2 = params["r1"], params["c1"], params["c2"]
    pole = 2 * math.pi * params["reg_pole_hz"]
    _, kvco = run.lock_volts(params, code, n)
    a = np.array([[-1 / (r1 * c2), 1 / (r1 * c2), 0, 0],
                  [1 / (r1 * c1), -1 / (r1 * c1), 0, 0],
                  [pole, 0, -pole, 0],
                  [0, 0, kvco, 0]])
    transition = expm(a / params["f_ref"])
    charge = transition @ np.array([1 / c2, 0, 0, 0]) * trim * params["icp_unit"]
    output = np.array([0, 0, 0, -1 / (n * params["f_ref"])])
    return transition, charge, output


def sampled_closed_loop(params, code, trim, n, freqs):
    """|H / N| of the sampled loop: REF edge shift to FB edge shift."""
    transition, charge, output = sampled_loop(params, code, trim, n)
    closed = transition + np.outer(charge, output)
    gains = []
    for f in freqs:
        z = np.exp(2j * math.pi * f / params["f_ref"])
        gains.append(output @ np.linalg.solve(z * np.eye(4) - closed, -charge))
    return np.abs(gains)


# filter

@pytest.mark.parametrize("hold_ns", [2.0, 6.0, 40.0])
def test_filter_under_constant_pump_current(bench, hold_ns):
    # UP is held by one REF edge with the dividers in restart, so the pump sources trim x unit
    params = run.read_params(PARAMS)
    start, enable = 0.3, 1.0 + 0.015
    values = simulate(bench, [1.0], vstart=start, enable_edge=0, stop_ns=enable + hold_ns)
    current = 35 * params["icp_unit"]
    r1, c1, c2 = params["r1"], params["c1"], params["c2"]
    t = hold_ns * 1e-9
    tau = r1 * c1 * c2 / (c1 + c2)
    across = current * r1 * c1 / (c1 + c2) * (1 - math.exp(-t / tau))
    vctrl = start + (current * t + c1 * across) / (c1 + c2)
    assert float(values["vctrl_end"][0]) == pytest.approx(vctrl, abs=2e-6)
    assert float(values["vzero_end"][0]) == pytest.approx(vctrl - across, abs=2e-6)


def test_pump_mismatch_scales_up_current(bench, tmp_path):
    params = run.read_params(PARAMS)
    path = variant(tmp_path, r"^icp_mismatch = .*$", "icp_mismatch = 0.1")
    values = simulate(bench, [1.0], params=path, vstart=0.3, enable_edge=0, stop_ns=1.015 + 100.0)
    current = 35 * params["icp_unit"] * 1.05
    charge = (float(values["vctrl_end"][0]) - 0.3) * params["c2"] + (float(values["vzero_end"][0]) - 0.3) * params["c1"]
    assert charge == pytest.approx(current * 100e-9, rel=1e-4)


def test_leak_draws_charge_out_of_vctrl(bench, tmp_path):
    params = run.read_params(PARAMS)
    path = tmp_path / "leak.params"
    path.write_text(PARAMS.read_text() + "leak = 1e-6\n")
    values = simulate(bench, [1.0], params=path, vstart=0.5, stop_ns=201.0)
    charge = (float(values["vctrl_end"][0]) - 0.5) * params["c2"] + (float(values["vzero_end"][0]) - 0.5) * params["c1"]
    assert charge == pytest.approx(-1e-6 * 201e-9, rel=1e-4)


# ring and dividers

@pytest.mark.parametrize("supply, expected_ghz", [
    (0.50, 4.80345 + 0.25 * (6.15594 - 4.80345)),
    (0.44, 3.35791 + 0.50 * (4.80345 - 3.35791)),
    (0.30, 3.35791),
    (0.65, 6.15594),
])
def test_ring_interpolates_and_holds_its_ends(bench, supply, expected_ghz):
    values = simulate(bench, [1.0], vstart=supply, stop_ns=2.0)
    assert float(values["f_osc_end"][0]) == pytest.approx(expected_ghz, rel=1e-6)


def test_bank_lines_select_the_code(bench):
    values = simulate(bench, [1.0], vstart=0.48, stop_ns=2.0, code=12)
    assert float(values["f_osc_end"][0]) == pytest.approx(2.88881, rel=1e-6)


def test_freq_scale_multiplies_the_ring(bench, tmp_path):
    path = tmp_path / "scaled.params"
    path.write_text(PARAMS.read_text() + "freq_scale = 2\n")
    values = simulate(bench, [1.0], params=path, vstart=0.48, stop_ns=2.0)
    assert float(values["f_osc_end"][0]) == pytest.approx(2 * 4.80345, rel=1e-6)


@pytest.mark.parametrize("nsel, n", [(0, 16), (1, 20), (2, 24)])
def test_divider_ratio(bench, nsel, n):
    f_ring = 4.80345 + 0.25 * (6.15594 - 4.80345)
    values = simulate(bench, [1.0], vstart=0.50, stop_ns=80.0, nsel=nsel, release_edge=0)
    edges = np.array([float(value) for value in values["fb_edge_ns"]])
    assert len(edges) >= 10
    assert np.diff(edges) == pytest.approx(n / f_ring, rel=1e-6)
    # FB rises N ring cycles after the first ring edge that follows the restart
    assert 1.015 + n / f_ring < edges[0] < 1.015 + (n + 1) / f_ring + 0.1


# parameter file

GARBLED = [
    (r"^r1 = .*$", "r1 = 1.0k"),
    (r"^c1 = .*$", "c1 225e-12"),
    (r"^c2 = .*$\n", ""),
    (r"^ring_freq_5 = (\S+) (\S+) (\S+)$", r"ring_freq_5 = \1 \2"),
    (r"^ring_volts = .*$", "ring_volts = 0.40 0.56 0.48"),
    (r"^vlo = .*$", "vlo = 0.44\nvlow = 0.44"),
    (r"^vhi = .*$", "vhi = 0.52\nvhi = 0.53"),
    (r"^reg_pole_hz = .*$", "reg_pole_hz ="),
]


@pytest.mark.parametrize("old, new", GARBLED)
def test_garbled_parameter_file_fails(bench, tmp_path, old, new):
    path = variant(tmp_path, old, new)
    with pytest.raises(run.ModelError):
        run.read_params(path)
    with pytest.raises(run.ModelError, match="FATAL"):
        simulate(bench, [1.0], params=path, vstart=0.48, stop_ns=2.0)


def test_missing_parameter_file_fails(bench, tmp_path):
    with pytest.raises(run.ModelError):
        run.read_params(tmp_path / "absent.params")
    with pytest.raises(run.ModelError, match="cannot open"):
        simulate(bench, [1.0], params=tmp_path / "absent.params", vstart=0.48, stop_ns=2.0)
    binary, _ = bench
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert result.returncode != 0


def test_hand_parameters_read_back():
    params = run.read_params(PARAMS)
    assert params["ring_volts"] == [0.40, 0.48, 0.56]
    assert params["ring_freq"][16][2] == 3.0253e9
    assert params["freq_scale"] == 1.0 and params["leak"] == 0.0


# loop

def test_lock_voltage_from_the_table():
    params = run.read_params(PARAMS)
    volts, gain = run.lock_volts(params, 5, 20)
    assert volts == pytest.approx(0.48 + (5.0 - 4.80345) / (6.15594 - 4.80345) * 0.08, rel=1e-9)
    assert gain == pytest.approx((6.15594 - 4.80345) * 1e9 / 0.08, rel=1e-9)
    with pytest.raises(run.ModelError):
        run.lock_volts(params, 16, 20)


def test_step_response_converged_in_the_step():
    coarse = run.step_response(PARAMS, 5, 35, 20, 150e-12, 40)["phase_error_s"]
    fine = run.step_response(PARAMS, 5, 35, 20, 150e-12, 40, step_s=4e-12)["phase_error_s"]
    assert coarse[0] == pytest.approx(150e-12, abs=5e-15)
    assert np.max(np.abs(coarse - fine)) < 0.01e-12


def test_step_response_follows_the_sampled_loop():
    # a REF edge lead is an FB lag, so the pump sources and FB moves earlier
    params = run.read_params(PARAMS)
    track = run.step_response(PARAMS, 5, 35, 20, 150e-12, 40)["phase_error_s"]
    transition, charge, output = sampled_loop(params, 5, 35, 20)
    state = np.array([0, 0, 0, -150e-12 * 20 * params["f_ref"]])
    expected = []
    for _ in range(len(track)):
        error = output @ state
        expected.append(error)
        state = transition @ state + charge * error
    assert track[1] < track[0]
    assert np.max(np.abs(track - np.array(expected))) < 5e-12


def test_closed_loop_against_the_sampled_loop_and_the_closed_form():
    params = run.read_params(PARAMS)
    result = run.closed_loop(PARAMS, 20, {"n": 20, "code": 5, "trim": 35})
    sampled = sampled_closed_loop(params, 5, 35, 20, result["tones_hz"])
    assert result["gain"] == pytest.approx(sampled, rel=0.01)

    # loop.py's half-period delay misses the sampled pump, which lowers the bandwidth by about
    # 9% at 9 MHz of a 250 MHz reference, so it is held to 12% here
    assert result["bw_hz"] == pytest.approx(result["bw_hz_closed_form"], rel=0.12)
    assert result["peaking_db"] == pytest.approx(result["peaking_db_closed_form"], abs=0.2)


def test_narrow_loop_meets_the_closed_form():
    result = run.closed_loop(PARAMS, 20, {"n": 20, "code": 5, "trim": 9})
    assert result["bw_hz"] == pytest.approx(result["bw_hz_closed_form"], rel=0.03)


def test_closed_loop_rejects_a_lock_of_another_ratio():
    with pytest.raises(run.ModelError):
        run.closed_loop(PARAMS, 20, {"n": 24, "code": 2, "trim": 30})


# lock from reset, with the logic

def test_lock_from_reset_finds_the_band():
    result = run.lock_from_reset(PARAMS, 20)
    # codes 4 and 5 bracket 5 GHz at vsearch
    assert result["code"] in (4, 5)
    assert 1 <= result["trim"] <= 63
    assert result["err"] == "0"
    assert 0 < result["lock_time_us"] < 6
    assert result["f_osc_ghz"] == pytest.approx(5.0, rel=0.002)


def test_lock_from_reset_fails_out_of_every_band(tmp_path):
    path = tmp_path / "slow.params"
    path.write_text(PARAMS.read_text() + "freq_scale = 0.3\n")
    with pytest.raises(run.ModelError, match="no lock"):
        run.lock_from_reset(path, 20)


# compiled once a process

def test_a_testbench_compiles_once_for_its_sources_and_overrides(monkeypatch, tmp_path):
    calls = []

    def compile_(folder, sources, top, overrides=()):
        calls.append((top, tuple(overrides)))
        binary = pathlib.Path(folder) / f"{top}.vvp"
        binary.write_text("binary")
        return binary

    monkeypatch.setattr(run, "_compile", compile_)
    monkeypatch.setattr(run, "_built", {})
    source = tmp_path / "bench.sv"
    source.write_text("module a; endmodule\n")
    first = run._binary([source], "a", [("NSEL", "2'd1")])
    assert run._binary([source], "a", [("NSEL", "2'd1")]) == first
    assert len(calls) == 1
    assert run._binary([source], "a", [("NSEL", "2'd2")]) != first
    source.write_text("module a; wire b; endmodule\n")
    run._binary([source], "a", [("NSEL", "2'd1")])
    assert len(calls) == 3
    with pytest.raises(run.ModelError, match="cannot read"):
        run._binary([tmp_path / "missing.sv"], "a")


# the band's code on transistors

def check_readings(shift=0.001, settle=-0.0002):
    """Three runs of a ring whose frequency is a known parabola in vreg, each read shift above the
    vreg that it settles to, settle off its vctrl."""
    def frequency(vreg):
        return 5e9 + 17e9 * (vreg - 0.49) - 20e9 * (vreg - 0.49) ** 2

    readings = {}
    for volts in (0.48, 0.49, 0.50):
        target = volts + settle
        readings[volts] = (frequency(target + shift), target + shift, target)
    return readings, frequency


def test_code_check_of_a_known_ring():
    readings, frequency = check_readings()
    true = frequency(0.49 - 0.0002)
    gain = (frequency(0.50 - 0.0002) - frequency(0.48 - 0.0002)) / 0.02
    found = model_bench.check_figures(5, 0.49, 1.01 * true, 2 * gain, readings)
    assert found["code"] == 5 and found["vctrl_v"] == 0.49
    assert found["f_transistor_hz"] == pytest.approx(true, rel=1e-9)
    assert found["kvco_transistor_hz_per_v"] == pytest.approx(gain, rel=1e-9)
    assert found["f_error_pct"] == pytest.approx(1.0, rel=1e-6)
    assert found["kvco_error_pct"] == pytest.approx(100.0, rel=1e-6)
    assert set(found) == {"code", "vctrl_v", "f_model_hz", "f_transistor_hz", "f_error_pct",
                          "kvco_model_hz_per_v", "kvco_transistor_hz_per_v", "kvco_error_pct"}


def test_code_check_signs():
    readings, frequency = check_readings()
    true = frequency(0.49 - 0.0002)
    gain = (frequency(0.50 - 0.0002) - frequency(0.48 - 0.0002)) / 0.02
    found = model_bench.check_figures(5, 0.49, 0.99 * true, 0.5 * gain, readings)
    assert found["f_error_pct"] == pytest.approx(-1.0, rel=1e-6)
    assert found["kvco_error_pct"] == pytest.approx(-50.0, rel=1e-6)

    # runs read below their settled vreg move up, and the other way
    low, _ = check_readings(shift=-0.001)
    assert model_bench.check_figures(5, 0.49, true, gain, low)["f_transistor_hz"] == pytest.approx(true, rel=1e-9)

    # a ring that slows with vctrl fails
    falling = {volts: (10e9 - f, vreg, target) for volts, (f, vreg, target) in readings.items()}
    with pytest.raises(model_bench.fit.FitError):
        model_bench.check_figures(5, 0.49, true, gain, falling)


@pytest.mark.parametrize("garble", ["nan", "missing", "model", "order"])
def test_code_check_of_garbled_readings_fails(garble):
    readings, frequency = check_readings()
    f_model = frequency(0.49)
    if garble == "nan":
        readings[0.50] = (float("nan"), 0.501, 0.4998)
    elif garble == "missing":
        del readings[0.48]
    elif garble == "model":
        f_model = float("nan")
    else:
        readings[0.48], readings[0.50] = readings[0.50], readings[0.48]
    with pytest.raises(model_bench.fit.FitError):
        model_bench.check_figures(5, 0.49, f_model, 17e9, readings)


def test_ring_phase_across_a_table_voltage(bench):
    # UP held from the first REF edge with the dividers in restart lifts vreg from 0.47 V across
    # the table's 0.48 V, and the first FB edge after the release follows the ring's phase
    # through both segments
    params = run.read_params(PARAMS)
    start, enable, release, n = 0.47, 1.015e-9, 25.015e-9, 20
    values = simulate(bench, [1.0, 25.0], vstart=start, enable_edge=0, release_edge=1, stop_ns=40.0)
    fb = float(values["fb_edge_ns"][0]) * 1e-9

    current = 35 * params["icp_unit"]
    r1, c1, c2 = params["r1"], params["c1"], params["c2"]
    tau = r1 * c1 * c2 / (c1 + c2)
    across = current * r1 * c1 / (c1 + c2)
    pole = 2 * math.pi * params["reg_pole_hz"]

    def vctrl(t):
        h = max(t - enable, 0.0)
        return start + (current * h + c1 * across * (1 - math.exp(-h / tau))) / (c1 + c2)

    def slope(t, y):
        return [pole * (vctrl(t) - y[0]), float(np.interp(y[0], params["ring_volts"], params["ring_freq"][5]))]

    path = solve_ivp(slope, (0, fb), [start, 0.0], method="DOP853", rtol=1e-12, atol=[1e-12, 1e-9],
                     max_step=1e-12, dense_output=True)
    assert path.sol(enable + 5e-9)[0] > 0.48
    threshold = math.ceil(path.sol(release)[1]) + n
    low, high = release, fb
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if path.sol(middle)[1] < threshold else (low, middle)
    assert fb == pytest.approx(high + params["div_delay_s"], abs=20e-15)
