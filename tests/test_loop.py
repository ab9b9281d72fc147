import math
import subprocess
import sys

import numpy as np
import pytest

import loop
import measure
from conftest import ROOT

CASES = ROOT / "tests" / "cases"


def second_order(zeta, icp=40e-6, kvco=20e9, n=20, c1=240e-12):
    """R1 for a damping, and the closed forms of the plain loop (no C2, delay or regulator pole).

    wn^2 = Icp Kvco / (N C1) in (rad/s)^2 with Kvco in Hz/V, zeta = R1 C1 wn / 2, and
    H / N = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2).
    """
    wn = math.sqrt(icp * kvco / (n * c1))
    r1 = 2 * zeta / (c1 * wn)
    b = 1 + 2 * zeta ** 2
    w3db = wn * math.sqrt(b + math.sqrt(b ** 2 + 1))

    # |H / N|^2 = (1 + a x) / ((1 - x)^2 + a x) with x = (w / wn)^2 peaks at a x^2 + 2 x = 2
    a = 4 * zeta ** 2
    x = (math.sqrt(1 + 2 * a) - 1) / a
    peaking = 10 * math.log10((1 + a * x) / ((1 - x) ** 2 + a * x))

    # |G| = 1 at y = (wc / wn)^2 = 2 zeta^2 + sqrt(4 zeta^4 + 1)
    y = 2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1)
    margin = math.degrees(math.atan(2 * zeta * math.sqrt(y)))
    return r1, w3db / (2 * math.pi), peaking, margin


@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.0, 1.3, 2.0, 4.0])
def test_plain_second_order_loop(zeta):
    r1, bandwidth, peaking, margin = second_order(zeta)
    result = loop.response(r1, 240e-12, 0.0, 40e-6, 20e9, 20, f_reg=None, td=0.0)
    assert result["bw_hz"] == pytest.approx(bandwidth, rel=0.01)
    assert result["peaking_db"] == pytest.approx(peaking, rel=0.01)
    assert result["pm_deg"] == pytest.approx(margin, rel=0.01)


def test_doubling_pump_current_doubles_wide_bandwidth():
    r1, _, _, _ = second_order(5.0)
    single = loop.response(r1, 240e-12, 0.0, 40e-6, 20e9, 20)["bw_hz"]
    double = loop.response(r1, 240e-12, 0.0, 80e-6, 20e9, 20)["bw_hz"]
    assert double / single == pytest.approx(2.0, rel=0.02)


def test_full_loop_adds_peaking():
    plain = loop.response(1e3, 240e-12, 0.0, 40e-6, 20e9, 20)
    full = loop.response(1e3, 240e-12, 6e-12, 40e-6, 20e9, 20, f_reg=200e6, td=2e-9)
    assert full["peaking_db"] > plain["peaking_db"] + 0.1
    assert full["pm_deg"] < plain["pm_deg"] - 5


def test_unstable_loop_fails():
    with pytest.raises(loop.UnstableLoop):
        loop.response(1e3, 240e-12, 6e-12, 40e-6, 20e9, 20, f_reg=200e6, td=200e-9)


@pytest.fixture(scope="module")
def sizing():
    return loop.size(20e9, n=20, f_reg=200e6)


def test_sizing_meets_its_targets(sizing):
    assert sizing["bw_hz"] == pytest.approx(10e6, rel=0.01)
    assert sizing["peaking_db"] == pytest.approx(loop.TARGET_PEAKING_DB, abs=0.05)
    assert sizing["c2"] == pytest.approx(sizing["c1"] / loop.C2_RATIO)
    assert 0 <= sizing["trim"] <= loop.TRIM_MAX
    assert sizing["icp"] == pytest.approx(sizing["trim"] * 1.25e-6)
    assert sizing["td"] == pytest.approx(2e-9)


@pytest.mark.parametrize("rscale, cscale", [(0.85, 1.15), (1.15, 0.85)])
def test_bandwidth_holds_over_unequal_spread(sizing, rscale, cscale):
    nominal = loop.spread(sizing, 1.0, 1.0)
    corner = loop.spread(sizing, rscale, cscale)
    assert corner["icp_kvco_r1"] == pytest.approx(nominal["icp_kvco_r1"], rel=1e-12)
    assert corner["bw_hz"] == pytest.approx(nominal["bw_hz"], rel=0.01)
    assert corner["r1"] == pytest.approx(rscale * sizing["r1"])
    assert corner["icp"] == pytest.approx(sizing["icp"] / rscale)


@pytest.mark.parametrize("cscale", [0.85, 1.0, 1.15])
def test_bandwidth_holds_over_rscale_alone(sizing, cscale):
    # damping still goes as sqrt(rscale), which leaves about 1.2% at 0.8 dB of peaking
    nominal = loop.spread(sizing, 1.0, cscale)
    for rscale in (0.85, 1.15):
        corner = loop.spread(sizing, rscale, cscale)
        assert corner["icp_kvco_r1"] == pytest.approx(nominal["icp_kvco_r1"], rel=1e-12)
        assert corner["bw_hz"] == pytest.approx(nominal["bw_hz"], rel=0.015)


def test_fixed_pump_current_would_not_hold(sizing):
    # guards the test above: without the 1 / rscale pump current the bandwidth moves by far more
    moved = loop.response(sizing["r1"] * 1.15, sizing["c1"], sizing["c2"], sizing["icp"],
                          sizing["kvco"], 20, sizing["f_reg"], sizing["td"])
    assert moved["bw_hz"] > 1.08 * sizing["bw_hz"]


def test_gain_from_oscillator_bench():
    gain, code = loop.gain_from_csv(CASES / "oscillator_gain.csv", n=20)
    assert code == 6
    assert gain == pytest.approx(18.2e9, rel=1e-3)
    assert loop.gain_from_csv(CASES / "oscillator_gain.csv", n=16)[1] == 10
    assert loop.gain_from_csv(CASES / "oscillator_gain.csv", n=24)[1] == 4


def test_gain_pick_ignores_row_order(tmp_path):
    lines = (CASES / "oscillator_gain.csv").read_text().splitlines()
    reversed_rows = tmp_path / "reversed.csv"
    reversed_rows.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    assert loop.gain_from_csv(reversed_rows, n=20) == loop.gain_from_csv(CASES / "oscillator_gain.csv", n=20)


def test_command_line(capsys):
    assert loop.main(["--kvco", "20", "--n", "20"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ("r1_ohm", "c1_pf", "c2_pf", "trim", "bw_mhz", "peaking_db", "pm_deg",
                 "bw_mhz_r0.85_c1.15", "peaking_db_r1.15_c0.85"):
        assert math.isfinite(float(figures[name]))
    assert float(figures["bw_mhz"]) == pytest.approx(10.0, rel=0.01)


def test_command_line_from_csv(capsys):
    assert loop.main(["--csv", str(CASES / "oscillator_gain.csv"), "--n", "20"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["kvco_ghz_per_v"]) == pytest.approx(18.2, rel=1e-3)


def test_imports_from_the_project_root():
    subprocess.run([sys.executable, "-c", "import sys; sys.path.insert(0, 'model'); import loop"],
                   cwd=ROOT, check=True)


@pytest.mark.parametrize("kvco", [-20e9, 0.0, float("nan"), None, "fast"])
def test_bad_gain_fails(kvco):
    with pytest.raises(ValueError):
        loop.response(1e3, 240e-12, 6e-12, 40e-6, kvco, 20)
    with pytest.raises(ValueError):
        loop.size(kvco)


def test_bad_inputs_fail(tmp_path):
    with pytest.raises(ValueError):
        loop.gain_from_csv(tmp_path / "missing.csv")
    with pytest.raises(ValueError):
        loop.gain_from_csv(CASES / "oscillator_columns.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("code,vctrl,f_ghz\n0,0.40,nan\n0,0.48,5.0\n0,0.56,6.0\n")
    with pytest.raises(ValueError):
        loop.gain_from_csv(garbled)
    short = tmp_path / "short.csv"
    short.write_text("code,vctrl,f_ghz\n0,0.48,5.0\n0,0.56,6.0\n")
    with pytest.raises(ValueError):
        loop.gain_from_csv(short)
    falling = tmp_path / "falling.csv"
    falling.write_text("code,vctrl,f_ghz\n0,0.40,6.0\n0,0.48,5.0\n0,0.56,4.0\n")
    with pytest.raises(ValueError):
        loop.gain_from_csv(falling)
    with pytest.raises(ValueError):
        loop.pump_current(64)
    with pytest.raises(SystemExit):
        loop.main(["--n", "20"])


@pytest.fixture(scope="module")
def bench():
    # the model's loop module holds the name loop, so the bench is loaded from its path
    import importlib.util
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_move_takes_the_followers_along(bench):
    state = {"v(vctrl)": 0.4800, "v(xpll.xlf.zero)": 0.4801, "v(xpll.xreg.in)": 0.4799,
             "v(xpll.xcp.park)": 0.4780, "v(xpll.xvref.gate)": 0.3400}
    lines = bench.initial(state, 0.4850)
    values = {line.split()[1].split("=")[0]: float(line.split("=")[1]) for line in lines}
    assert values["v(vctrl)"] == pytest.approx(0.4850)
    assert values["v(xpll.xlf.zero)"] == pytest.approx(0.4850)
    assert values["v(xpll.xreg.in)"] == pytest.approx(0.4849)
    assert values["v(xpll.xcp.park)"] == pytest.approx(0.4830)
    assert values["v(xpll.xvref.gate)"] == pytest.approx(0.3400)
    assert state["v(vctrl)"] == 0.4800


def test_restart_holds_every_node_without_uic(bench, monkeypatch, tmp_path):
    monkeypatch.setattr(bench.spice, "preamble", lambda: "")
    monkeypatch.setattr(bench.cosim, "deck_lines", lambda folder, nets: [])
    corner = {"vdd": 0.7}
    state = {"v(vctrl)": 0.48, "v(xpll.xlf.zero)": 0.48, "v(xpll.n1)": 0.1}
    restart = bench.deck(tmp_path, corner, 10e-9, state=state, volts=0.481)
    power_up = bench.deck(tmp_path, corner, 10e-9, volts=0.481, operating={"v(xpll.xvref.gate)": 0.34})
    tran = [line for line in restart.splitlines() if line.startswith("tran ")]
    assert len(tran) == 1 and not tran[0].endswith("uic")
    assert ".ic v(xpll.n1)=0.1" in restart
    assert [line for line in power_up.splitlines() if line.startswith("tran ")][0].endswith(" uic")
    assert ".ic v(xpll.xvref.gate)=0.34" in power_up


def test_pin_edges_and_pulse_widths(bench):
    t = np.linspace(0, 10e-9, 100001)
    wave = np.zeros_like(t)
    for start in (1e-9, 5e-9, 9e-9):
        wave[(t >= start + 20e-12) & (t < start + 60e-12)] = 1.0
    pins = bench.pin_edges(t, wave, 0.5, [1e-9, 5e-9])
    assert pins * 1e12 == pytest.approx([1020, 5020], abs=0.2)
    assert bench.pulse_widths(t, wave, 0.5, 0, 8e-9) == pytest.approx(40e-12, abs=0.2e-12)
    with pytest.raises(SystemExit):
        bench.pin_edges(t, wave, 0.5, [9.5e-9])


def test_idle_bias_takes_the_instances_of_the_top(bench):
    cp, vref = bench.instances("xcp", "xvref")
    assert cp.split()[-1] == "cp" and vref.split()[-1] == "vref"
    with pytest.raises(SystemExit):
        bench.instances("xmissing")


def test_ring_frequency_spans_whole_feedback_periods(bench):
    t = np.arange(0, 10e-9, 1e-12)
    # a 5 GHz ring whose phase is kicked at the 250 MHz FB rate
    phase = 2 * np.pi * 5e9 * t + 0.05 * np.sin(2 * np.pi * 250e6 * t)
    vectors = {"time": t, "v(xpll.clkdiv)": 0.35 + 0.35 * np.sin(phase)}
    f, drift = bench.ring_frequency(vectors, 0.7, periods=2)
    assert f == pytest.approx(5e9, rel=2e-5)
    assert abs(drift) < 20
    with pytest.raises(SystemExit):
        bench.ring_frequency(vectors, 0.7, periods=3)


def decay(scale, cycles=44):
    return [150e-12 * math.exp(-scale * k / 8) for k in range(cycles + 1)]


@pytest.mark.parametrize("truth", [0.7, 1.0, 1.4])
def test_gain_fit_finds_a_known_scale(bench, monkeypatch, truth):
    monkeypatch.setattr(bench, "model_track", lambda path, preset, cycles, scale=1.0: decay(scale, cycles))
    scale = bench.fitted_gain("unused", bench.Preset(5, 40), np.array(decay(truth)))
    assert scale == pytest.approx(truth, rel=0.01)


def test_gain_fit_at_the_end_of_its_range_fails(bench, monkeypatch):
    monkeypatch.setattr(bench, "model_track", lambda path, preset, cycles, scale=1.0: decay(scale, cycles))
    with pytest.raises(SystemExit):
        bench.fitted_gain("unused", bench.Preset(5, 40), np.array(decay(3.0)))


def test_agreement_takes_the_larger_figure(bench, monkeypatch, capsys):
    monkeypatch.setattr(bench, "model_track", lambda path, preset, cycles, scale=1.0: decay(scale, cycles))
    bench.model_agreement("unused", bench.Preset(5, 40), decay(1.3))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["model_gain_fit"]) == pytest.approx(1.3, rel=0.01)
    assert float(printed["model_error_pct"]) == pytest.approx(30, abs=1)
    assert float(printed["model_error_pct"]) >= float(printed["model_track_error_pct"])


# the lock criterion on the model's own tracks (tt parameters, code 5, trim 40)

@pytest.fixture(scope="module")
def model_tracks(tmp_path_factory):
    import run as model_run
    params = CASES / "model_tt.params"
    leaky = tmp_path_factory.mktemp("leak") / "model_leak.params"
    leaky.write_text(params.read_text() + "leak = 0.3e-6\n")
    clean = model_run.step_response(params, 5, 40, 20, 150e-12, 44)["phase_error_s"]
    leak = model_run.step_response(leaky, 5, 40, 20, 150e-12, 44)["phase_error_s"]
    settle = 1.015e3 * 225e-12 / 4e-9
    return np.asarray(clean), np.asarray(leak), settle


def test_clean_model_passes_against_itself(model_tracks):
    clean, _, settle = model_tracks
    assert measure.lock_proof(clean, clean, 10, 0, settle)["locked"] == 1


def test_leak_on_vctrl_fails(model_tracks):
    clean, leak, settle = model_tracks
    proof = measure.lock_proof(leak, clean, 10, 0, settle)
    assert proof["residual_mean"] > proof["bound"]
    assert proof["locked"] == 0


def test_slipped_cycle_fails(model_tracks):
    clean, _, settle = model_tracks
    ref = 10e-9 + np.arange(len(clean)) * 4e-9
    fb = ref + clean
    # FB falls a whole period behind from cycle 30: its edge there is lost
    slipped = np.concatenate((fb[:30], fb[31:]))
    errors = measure.edge_phase(ref, slipped)
    slips = measure.feedback_slips(ref, slipped)
    assert slips == -1
    assert measure.lock_proof(errors, clean, 10, slips, settle)["locked"] == 0


def test_lock_held_counts_one_rise_without_a_drop(bench):
    t = np.linspace(0, 200e-9, 20001)
    lock = np.where(t > 150e-9, 0.7, 0.0)
    held, rise = bench.held_cycles(t, lock, 0.35, 190e-9)
    assert held == pytest.approx(10, abs=0.01) and len(rise) == 1
    dropped = lock.copy()
    dropped[(t > 170e-9) & (t < 175e-9)] = 0.0
    assert bench.held_cycles(t, dropped, 0.35, 190e-9)[0] == 0
    assert bench.held_cycles(t, np.zeros_like(t), 0.35, 190e-9)[0] == 0


@pytest.mark.parametrize("arguments", [["--pump-seed"], ["--pump-seed", "x"], ["--pump-seed", "13", "14"],
                                       ["--seed", "13"], ["--model", "--pump-seed", "13"]])
def test_the_loop_bench_refuses_bad_arguments(bench, monkeypatch, arguments):
    monkeypatch.setattr(sys, "argv", ["loop.py", *arguments])
    with pytest.raises(SystemExit, match="unknown arguments"):
        bench.main()


def test_a_pump_sample_points_the_cells_at_its_copy(bench, monkeypatch, tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt cp up dn vdd vss\nNa up dn vss vss nmos_lvt l=20n nfin=2\n"
                     "Nb dn up vdd vdd pmos_lvt l=20n nfin=2\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setattr(bench.spice, "rundir", lambda: tmp_path)
    bench.sample_pump({"sigma_vt": 0.01, "sigma_cu": 0.0146}, 13)
    sampled = tmp_path / "cells_pump_seed13.spice"
    assert bench.os.environ["SIGNOFF_NETLIST"] == str(sampled)
    assert sampled.read_text().count("delvtrand") == 2
