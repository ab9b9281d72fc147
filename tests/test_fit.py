import math
import pathlib

import numpy as np
import pytest

import fit
import loop
import run

LEVELS = fit.LEVELS


def line_grid(offset=100e-12, slope=15e-12, gain=2.0, codes=fit.FIT_CODES):
    """Periods that are exactly a line in code at each level, shorter at higher levels."""
    grid = {}
    for level in LEVELS:
        scale = 1 / (1 + gain * (level - LEVELS[0]))
        for code in codes:
            grid[code, level] = 1 / ((offset + slope * code) * scale)
    return grid


# period fit

def test_line_through_exact_points():
    coefficients = fit.period_fit([0, 16], [100e-12, 340e-12])
    assert coefficients == pytest.approx([15e-12, 100e-12], rel=1e-12)


def test_parabola_through_three_points():
    periods = [100e-12 + 15e-12 * k + 0.2e-12 * k * k for k in (0, 5, 16)]
    coefficients = fit.period_fit([0, 5, 16], periods)
    assert coefficients == pytest.approx([0.2e-12, 15e-12, 100e-12], rel=1e-9)


def test_table_matches_a_line_at_every_code():
    table = fit.ring_table(line_grid())
    for code in fit.CODES:
        for level, frequency in zip(LEVELS, table[code]):
            scale = 1 / (1 + 2.0 * (level - LEVELS[0]))
            assert frequency == pytest.approx(1 / ((100e-12 + 15e-12 * code) * scale), rel=1e-9)


def test_factor_of_two_is_caught():
    table = fit.ring_table(line_grid())
    true = fit.table_frequency(table, LEVELS, 8, 0.48)
    errors = fit.fit_errors(table, LEVELS, {(8, 0.48): true / 2, (4, 0.48): fit.table_frequency(table, LEVELS, 4, 0.48)})
    assert errors[8, 0.48] == pytest.approx(1.0, rel=1e-9)
    assert errors[4, 0.48] == pytest.approx(0.0, abs=1e-12)
    assert fit.worst(errors) == ((8, 0.48), pytest.approx(1.0))


def test_worst_in_both_orders():
    first = {(2, 0.5): 0.004, (12, 0.44): -0.006}
    second = dict(reversed(list(first.items())))
    assert fit.worst(first) == ((12, 0.44), -0.006)
    assert fit.worst(second) == ((12, 0.44), -0.006)


def test_lock_point_in_both_orders():
    table = {0: [5.2e9, 6.0e9, 6.8e9], 1: [4.1e9, 4.9e9, 5.7e9]}
    levels = (0.40, 0.48, 0.56)
    assert fit.lock_point(table, levels, 5.0e9, 0.48) == (1, pytest.approx(0.49))
    table = {0: [4.1e9, 4.9e9, 5.7e9], 1: [3.1e9, 3.9e9, 4.7e9]}
    assert fit.lock_point(table, levels, 5.0e9, 0.48) == (0, pytest.approx(0.49))


def test_gain_and_volts_of_a_segment():
    table = {3: [4.0e9, 4.8e9, 5.4e9]}
    levels = (0.40, 0.48, 0.56)
    assert fit.table_gain(table, levels, 3, 0.45) == pytest.approx(10e9)
    assert fit.table_gain(table, levels, 3, 0.50) == pytest.approx(7.5e9)
    assert fit.table_volts(table, levels, 3, 5.1e9) == pytest.approx(0.52)
    assert fit.table_volts(table, levels, 3, 6.0e9) is None


def test_settled_moves_each_level_along_the_gain():
    readings, offsets = {}, {}
    for level in LEVELS:
        vreg = level - 0.002 + 0.001 * (level > 0.45)
        readings[5, level] = {"f": 5e9 + 20e9 * (vreg - 0.48), "vreg": vreg}
        offsets[5, level] = -0.004
    moved = fit.settled(readings, offsets, 5)
    for level in LEVELS:
        assert moved[level] == pytest.approx(5e9 + 20e9 * (level - 0.004 - 0.48), rel=1e-9)


def test_compliance_span():
    volts = np.linspace(0, 0.7, 71)
    current = np.clip(40e-6 * (0.65 - volts) / 0.05, 0, 40e-6) * np.clip(volts / 0.105, 0, 1)
    low, high = fit.compliance(volts, current, 0.48)
    assert low == pytest.approx(0.1)
    assert high == pytest.approx(0.60)
    with pytest.raises(fit.FitError):
        fit.compliance(volts, current, 0.8)


def test_compliance_that_reaches_an_end_fails():
    volts = np.linspace(0.1, 0.7, 61)
    current = np.where(volts < 0.6, 40e-6, 0.0)
    with pytest.raises(fit.FitError, match="end of the sweep"):
        fit.compliance(volts, current, 0.48)
    assert fit.compliance(volts, current, 0.48, ends=(False, True)) == (pytest.approx(0.1), pytest.approx(0.59))


def write_sweep(path, volts, current):
    path.write_text("".join(f" {v:.6e}  {i:.6e}\n" for v, i in zip(volts, current)))


def test_pump_sweep_joins_both_halves(tmp_path):
    low = np.arange(0.48, 0.095, -0.01)
    high = np.arange(0.48, 0.705, 0.01)
    write_sweep(tmp_path / "up_low.txt", low, 40e-6 + 1e-6 * low)
    write_sweep(tmp_path / "up_high.txt", high, 40e-6 + 1e-6 * high)
    volts, current = fit.pump_sweep(tmp_path, "up")
    assert volts[0] == pytest.approx(0.10) and volts[-1] == pytest.approx(0.70)
    assert np.all(np.diff(volts) > 0)
    assert current == pytest.approx(40e-6 + 1e-6 * volts)


def test_pump_sweep_missing_or_garbled_fails(tmp_path):
    write_sweep(tmp_path / "dn_low.txt", [0.48, 0.47, 0.46], [1e-6] * 3)
    with pytest.raises(fit.FitError, match="no pump sweep"):
        fit.pump_sweep(tmp_path, "dn")
    (tmp_path / "dn_high.txt").write_text(" 4.8e-01 1e-06 7\n 4.9e-01 1e-06 7\n 5.0e-01 1e-06 7\n")
    with pytest.raises(fit.FitError, match="two columns"):
        fit.pump_sweep(tmp_path, "dn")


# missing or garbled measurements

def test_missing_grid_point_fails():
    grid = line_grid()
    del grid[5, 0.48]
    with pytest.raises(fit.FitError, match="code 5 at 0.48"):
        fit.ring_table(grid)


@pytest.mark.parametrize("value", [float("nan"), -1e9, 0.0, "garbled", None])
def test_garbled_frequency_fails(value):
    grid = line_grid()
    grid[16, 0.40] = value
    with pytest.raises(fit.FitError):
        fit.ring_table(grid)


def test_a_code_that_is_not_slower_fails():
    grid = line_grid(slope=-1e-12)
    with pytest.raises(fit.FitError):
        fit.ring_table(grid)


def test_required_figures():
    assert fit.required({"a": 1.5, "b": 2}, ("a", "b"), "run") == {"a": 1.5, "b": 2.0}
    with pytest.raises(fit.FitError, match="b was not measured"):
        fit.required({"a": 1.5}, ("a", "b"), "run")
    with pytest.raises(fit.FitError, match="not a finite number"):
        fit.required({"a": float("inf")}, ("a",), "run")


def test_too_few_ring_cycles_fail():
    # two falling edges after the kick: the kick's cycle alone, which is left out
    t = np.linspace(0, 0.45e-9, 451)
    n1 = 0.24 + 0.24 * np.sin(2 * math.pi * 5e9 * t)
    vectors = {"time": t, "v(n1)": n1, "v(vreg)": np.full_like(t, 0.48), "i(vsense)": np.full_like(t, 1e-3)}
    with pytest.raises(fit.FitError, match="whole ring cycles") as short:
        fit.ring_reading(vectors, 0.48)
    assert short.value.longer


def kicked_ring(frequency, first, stop, vreg=0.475):
    """A ring whose cycle from the first falling edge is first times too fast, then steady."""
    t = np.linspace(0, stop, int(stop / 0.1e-12) + 1)
    fall = 30e-12
    phase = np.where(t < fall, (t - fall) * frequency * first,
                     np.where(t < fall + 1 / (frequency * first), (t - fall) * frequency * first,
                              1 + (t - fall - 1 / (frequency * first)) * frequency))
    n1 = 0.24 + 0.24 * np.sin(2 * math.pi * phase + math.pi)
    return {"time": t, "v(n1)": n1, "v(vreg)": np.full_like(t, vreg), "i(vsense)": np.full_like(t, 1.2e-3)}


def test_the_kicks_cycle_is_left_out():
    reading = fit.ring_reading(kicked_ring(4e9, 1.5, 0.9e-9), 0.48, 2e-12)
    assert reading["f"] == pytest.approx(4e9, rel=1e-4)
    assert reading["start"] == pytest.approx(30e-12 + 1 / 6e9, abs=0.2e-12)
    assert reading["vreg"] == pytest.approx(0.475)


def test_a_ring_too_fast_for_its_step_fails():
    vectors = kicked_ring(4e9, 1.0, 0.9e-9)
    assert fit.ring_reading(vectors, 0.48, 1 / (4e9 * fit.MIN_STEPS_PER_CYCLE))["f"] == pytest.approx(4e9, rel=1e-4)
    with pytest.raises(fit.FitError, match="steps a cycle") as coarse:
        fit.ring_reading(vectors, 0.48, 1.2 / (4e9 * fit.MIN_STEPS_PER_CYCLE))
    assert not coarse.value.longer
    assert coarse.value.frequency == pytest.approx(4e9, rel=1e-4)


def test_ring_size_of_a_known_estimate():
    step, stop = fit.ring_size(5e9, 0.9)
    assert step == pytest.approx(1 / (fit.STEPS_PER_CYCLE * 5e9))
    assert stop == pytest.approx(fit.KICK_START + (fit.MEASURED_CYCLES + 1.5) / 4.5e9)
    assert fit.ring_size(1e9, 0.9)[0] == fit.STEP_CAP


def synthetic_runs(monkeypatch, tmp_path, actual):
    """ring_runs against rings that run at actual(code, vctrl), with the runs' lengths from their decks."""
    made = []

    def run_many(jobs):
        for name, deck in jobs.items():
            words = next(line for line in deck.splitlines() if line.startswith("tran ")).split()
            code, volts = int(deck.split()[3]), float(deck.split()[5])
            made.append((name, float(words[1]), float(words[2])))
            (tmp_path / name).mkdir()
            np.save(tmp_path / name / "ring.npy", [actual(code, volts), float(words[2])])
        return {name: "" for name in jobs}

    def raw(path):
        frequency, stop = np.load(pathlib.Path(path).with_suffix(".npy"))
        vectors = kicked_ring(frequency, 1.3, stop)
        vectors["v(clkdiv)"] = 0.35 - 0.35 * np.sin(2 * math.pi * np.cumsum(np.gradient(vectors["time"])) * frequency)
        return vectors

    monkeypatch.setattr(fit.spice, "run_many", run_many)
    monkeypatch.setattr(fit.spice, "raw", raw)
    monkeypatch.setattr(fit.spice, "rundir", lambda: tmp_path)
    monkeypatch.setattr(fit.spice, "preamble", lambda: "")
    return made


def test_a_short_run_is_repeated_longer(monkeypatch, tmp_path):
    made = synthetic_runs(monkeypatch, tmp_path, lambda code, volts: 3e9)
    readings = fit.ring_runs({(5, 0.48): 5e9}, 0.7, lambda volts: 0.17, 0.9)
    assert [name for name, _, _ in made] == ["ring_c05_v4800", "ring_c05_v4800_1"]
    assert made[1][2] == pytest.approx(fit.ring_size(5e9, 0.9 * fit.SHORT_MARGIN)[1], rel=1e-3)
    assert readings[5, 0.48]["f"] == pytest.approx(3e9, rel=1e-4)
    assert readings[5, 0.48]["runs"] == 2


def test_a_coarse_run_is_repeated_at_the_frequency_it_read(monkeypatch, tmp_path):
    made = synthetic_runs(monkeypatch, tmp_path, lambda code, volts: 7e9)
    readings = fit.ring_runs({(0, 0.48): 5e9}, 0.7, lambda volts: 0.17, 0.9)
    assert len(made) == 2
    assert made[1][1] == pytest.approx(1 / (fit.STEPS_PER_CYCLE * 7e9), rel=1e-2)
    assert readings[0, 0.48]["f"] == pytest.approx(7e9, rel=1e-4)


def test_a_ring_that_never_runs_fails(monkeypatch, tmp_path):
    synthetic_runs(monkeypatch, tmp_path, lambda code, volts: 0.1e9)
    with pytest.raises(fit.FitError, match="ring_c16_v4000_2"):
        fit.ring_runs({(16, 0.40): 2e9}, 0.7, lambda volts: 0.17, 0.9)


def test_off_plates_follow_the_decode():
    assert len(fit.off_plates(0)) == 48 and fit.off_plates(16) == []
    on = {name[:3] for name in ("b00", "b01", "b02", "b03", "b13")}
    off = {name[:3] for name in fit.off_plates(5)}
    assert len(off) == 11 and not on & off
    assert "b10n2" in fit.off_plates(5) and "b13n2" not in fit.off_plates(5)


def test_plate_deck_from_the_banks_unit(monkeypatch):
    monkeypatch.setattr(fit.spice, "preamble", lambda: "")
    bank = [".param cu=23.3f cfix=72f", "Ns00n1 b00n1 on00 vss vss nmos_lvt l=20n nfin=72 $ switch",
            "Cu00n1 n1 b00n1 {cu*cscale} $ unit", "Cwb00n1 b00n1 vss {wire_c}"]
    deck = fit.plate_deck(bank, 0.48)
    assert "nsw b 0 0 0 nmos_lvt l=20n nfin=72" in deck
    assert "cu top b {cu*cscale}" in deck and "cw b 0 {wire_c}" in deck
    assert "vtop top 0 sin(0.24 0.24 5e+09)" in deck
    with pytest.raises(fit.FitError, match="cwb00n1"):
        fit.plate_deck(bank[:3], 0.48)


def test_initial_solution_of_a_log():
    log = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
n1                                      0.24
xbank.b00n1                             0.01
vsense#branch                      0.000321442

 Reference value :  0.00000e+00
"""
    assert fit.initial_solution(log) == {"n1": 0.24, "xbank.b00n1": 0.01}
    assert fit.initial_solution("no operating point here") == {}


def test_ring_reading_of_a_known_ring():
    t = np.linspace(0, 3e-9, 30001)
    n1 = 0.24 - 0.24 * np.cos(2 * math.pi * 4e9 * t)
    vectors = {"time": t, "v(n1)": n1, "v(vreg)": np.full_like(t, 0.475), "i(vsense)": np.full_like(t, 1.2e-3)}
    reading = fit.ring_reading(vectors, 0.48)
    assert reading["f"] == pytest.approx(4e9, rel=1e-6)
    assert reading["vreg"] == pytest.approx(0.475)
    assert reading["current"] == pytest.approx(1.2e-3)


def test_stage_delay_of_known_edges():
    t = np.linspace(0, 4e-9, 40001)
    clock = (np.sin(2 * math.pi * 2e9 * t) > 0).astype(float)
    divided = (np.sin(2 * math.pi * 0.5e9 * (t - 30e-12)) > 0).astype(float)
    assert fit.stage_delay(t, clock, divided, 0.5, 0.1e-9) == pytest.approx(30e-12, abs=0.2e-12)


# filter values from the netlist

FILTER = """.subckt lf vctrl vss
R1 vctrl zero {1.015k*rscale}
C1 zero vss {225p*cscale}
C2 vctrl vss {5.63p*cscale}
Czero zero vss {wire_c}
.ends lf
"""


def test_filter_values_scaled():
    values = fit.filter_values(FILTER, 1.15, 0.85)
    assert values["r1"] == pytest.approx(1167.25)
    assert values["c1"] == pytest.approx(191.25e-12)
    assert values["c2"] == pytest.approx(4.7855e-12)


def test_filter_values_missing_or_garbled():
    with pytest.raises(fit.FitError, match="c2"):
        fit.filter_values(FILTER.replace("C2 vctrl vss {5.63p*cscale}\n", ""), 1.0, 1.0)
    with pytest.raises(fit.FitError, match="cannot read"):
        fit.filter_values(FILTER.replace("{225p*cscale}", "{225q*cscale}"), 1.0, 1.0)
    with pytest.raises(fit.FitError, match="no .subckt lf"):
        fit.filter_values(FILTER.replace(".subckt lf", ".subckt lg"), 1.0, 1.0)


@pytest.mark.parametrize("text, value", [("1.015k", 1015.0), ("{2meg*rscale}", 4e6), ("10f", 1e-14), ("3", 3.0)])
def test_netlist_values(text, value):
    assert fit.netlist_value(text, {"rscale": 2.0}) == pytest.approx(value)


# parameter files

def fitted_parameters():
    parameters = {"f_ref": 250e6, "ring_volts": list(LEVELS)}
    table = fit.ring_table(line_grid())
    for code in fit.CODES:
        parameters[f"ring_freq_{code}"] = table[code]
    parameters.update(vbottom=0.40, vlo=0.44, vsearch=0.48, vhi=0.52, vtop=0.56, icp_unit=1.2e-6,
                      icp_mismatch=0.004, r1=1015.0, c1=225e-12, c2=5.63e-12, reg_pole_hz=150e6,
                      reg_offset=-0.002, pfd_reset_s=45e-12, window_delay_s=420e-12, buffer_r=40.0,
                      buffer_current=1.2e-3, vctrl_min=0.2, vctrl_max=0.6, div_delay_s=80e-12)
    return parameters


def test_parameter_file_reads_back(tmp_path):
    path = tmp_path / "model.params"
    path.write_text(fit.format_parameters(fitted_parameters(), "generated by model/fit.py at tt"))
    assert path.read_text().startswith("# generated by model/fit.py")
    read = run.read_params(path)
    assert read["ring_volts"] == pytest.approx(list(LEVELS))
    assert read["c1"] == pytest.approx(225e-12)
    assert read["ring_freq"][8] == pytest.approx(fitted_parameters()["ring_freq_8"], rel=1e-5)


def test_parameter_file_with_a_key_missing_fails():
    parameters = fitted_parameters()
    del parameters["reg_pole_hz"]
    with pytest.raises(fit.FitError, match="reg_pole_hz"):
        fit.format_parameters(parameters, "title")


def test_record_names_the_run(tmp_path):
    source = tmp_path / "model.params"
    source.write_text(fit.format_parameters(fitted_parameters(), "generated by model/fit.py at ff"))
    target = fit.record(source, "ff", "signoff sim, --out build/fit_ff", tmp_path / "cases")
    lines = target.read_text().splitlines()
    assert target.name == "model_ff.params"
    assert lines[0].startswith("# generated by model/fit.py from the model bench at ff (signoff sim, --out build/fit_ff")
    assert lines[1:] == source.read_text().splitlines()[1:]


def test_record_of_a_garbled_file_fails(tmp_path):
    source = tmp_path / "model.params"
    source.write_text(fit.format_parameters(fitted_parameters(), "title").replace("c1 = 2.25e-10", "c1 = 2.25e-10x"))
    with pytest.raises(fit.FitError, match="not a number"):
        fit.record(source, "ff", "run", tmp_path / "cases")
    assert not (tmp_path / "cases" / "model_ff.params").exists()


# gain calibration against the passive spread

K_20 = 182 * 20


def calibrated_product(rscale, kvco=18e9):
    """Icp Kvco R1 after the trim rule, with taps at IBIAS x R and the pump unit at IBIAS / 8."""
    ladder = 4 * 10e-6 / rscale
    vlo, vhi = ladder * 11e3 * rscale, ladder * 13e3 * rscale
    f_lo, f_hi = 5e9 + kvco * (vlo - 0.48), 5e9 + kvco * (vhi - 0.48)
    trim = fit.trim_rule(K_20, fit.clk4_count(f_hi), fit.clk4_count(f_lo))
    return trim, loop.pump_current(trim, rscale) * kvco * 1015.0 * rscale


@pytest.mark.parametrize("low, high", [(0.85, 1.15), (1.15, 0.85)])
def test_trim_rule_holds_icp_kvco_r1_over_rscale(low, high):
    trim_low, product_low = calibrated_product(low)
    trim_high, product_high = calibrated_product(high)
    trim_typical, product_typical = calibrated_product(1.0)
    assert trim_low == trim_high == trim_typical
    assert product_low == pytest.approx(product_high, rel=1e-12)
    assert product_low == pytest.approx(product_typical, rel=1e-12)

    # a unit current fixed over corners would move the product with rscale
    fixed = trim_low * 1.25e-6 * 18e9 * 1015.0
    assert fixed * low != pytest.approx(fixed * high, rel=0.1)


def test_trim_rule_follows_the_gain():
    trim, _ = calibrated_product(1.0, kvco=18e9)
    doubled, _ = calibrated_product(1.0, kvco=36e9)
    assert trim == round(K_20 / (fit.clk4_count(5e9 + 18e9 * 0.04) - fit.clk4_count(5e9 - 18e9 * 0.04)))
    assert doubled == pytest.approx(trim / 2, abs=1)


def test_trim_rule_fails_on_a_count_that_does_not_rise():
    with pytest.raises(fit.FitError):
        fit.trim_rule(K_20, 100, 100)
    with pytest.raises(fit.FitError):
        fit.trim_rule(K_20, 90, 100)
