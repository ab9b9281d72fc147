import math

import numpy as np
import pytest

import bands
import mismatch
import spice

NETLIST = """* cells
.subckt ring n1 n2 vreg vss
Nn1 n2 n1 vss vss nmos_slvt l=40n nfin=192
Np1 n2 n1 vreg vreg pmos_slvt l=40n nfin=192 $ wide
.ends ring
.subckt bank n1 b vss
.param cu=23.3f
Ns00n1 b00n1 on00 vss vss nmos_lvt l=20n nfin=72
Cu00n1 n1 b00n1 {cu*cscale}
Cu01n1 n1 b01n1 23.3f
Cwb00n1 b00n1 vss {wire_c}
.ends bank
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
NM0 Y A VSS VSS nmos_rvt l=2e-08 nfin=3 $x=0.071
.ends INVx1_ASAP7_75t_R
"""


def sample(seed=4, sigma_vt=0.01, sigma_cu=0.0146, netlist=NETLIST):
    return mismatch.apply(netlist, seed, sigma_vt, sigma_cu, ("ring", "bank"), ("bank", "Cu"))


# draws

def test_draws_repeat_for_a_seed_and_differ_between_seeds():
    first = mismatch.draws(4, 0, 1000, 0.01)
    assert np.array_equal(first, mismatch.draws(4, 0, 1000, 0.01))
    assert not np.array_equal(first, mismatch.draws(5, 0, 1000, 0.01))
    assert not np.array_equal(first, mismatch.draws(4, 1, 1000, 0.01))
    assert abs(np.std(first) - 0.01) < 0.001
    assert abs(np.mean(first)) < 0.001


@pytest.mark.parametrize("seed", [-1, 1.5, "4", None, True])
def test_draws_refuse_a_bad_seed(seed):
    with pytest.raises(ValueError):
        mismatch.draws(seed, 0, 3, 0.01)


@pytest.mark.parametrize("sigma", [-0.01, float("nan"), "ten", None])
def test_draws_refuse_a_bad_sigma(sigma):
    with pytest.raises(ValueError):
        mismatch.draws(1, 0, 3, sigma)


# netlist rewrite

def test_every_project_device_gets_its_own_shift():
    text, shifts, spreads = sample()
    vt = mismatch.draws(4, mismatch.VT_STREAM, 3, 0.01)
    assert shifts == {("ring", "Nn1"): vt[0], ("ring", "Np1"): vt[1], ("bank", "Ns00n1"): vt[2]}
    lines = text.split("\n")
    assert lines[2] == f"Nn1 n2 n1 vss vss nmos_slvt l=40n nfin=192 delvtrand={vt[0]:.6e}"
    assert lines[3] == f"Np1 n2 n1 vreg vreg pmos_slvt l=40n nfin=192 delvtrand={vt[1]:.6e}"


def test_every_unit_gets_its_own_spread_and_nothing_else_moves():
    text, _, spreads = sample()
    cu = mismatch.draws(4, mismatch.CU_STREAM, 2, 0.0146)
    assert spreads == {("bank", "Cu00n1"): cu[0], ("bank", "Cu01n1"): cu[1]}
    assert f"Cu00n1 n1 b00n1 {{(cu*cscale)*{1 + cu[0]:.9f}}}" in text
    assert f"Cu01n1 n1 b01n1 {{(23.3f)*{1 + cu[1]:.9f}}}" in text
    assert "Cwb00n1 b00n1 vss {wire_c}" in text
    assert "NM0 Y A VSS VSS nmos_rvt l=2e-08 nfin=3 $x=0.071" in text


def test_zero_sigma_leaves_values_unchanged():
    text, shifts, spreads = sample(sigma_vt=0, sigma_cu=0)
    assert all(value == 0 for value in shifts.values())
    assert "{(cu*cscale)*1.000000000}" in text


def test_a_missing_cell_fails():
    with pytest.raises(ValueError, match="ring"):
        sample(netlist=NETLIST.replace(".subckt ring", ".subckt loop"))


def test_an_existing_shift_fails():
    with pytest.raises(ValueError, match="delvtrand"):
        sample(netlist=NETLIST.replace("nfin=192\n", "nfin=192 delvtrand=0.01\n", 1))


def test_a_garbled_unit_line_fails():
    with pytest.raises(ValueError, match="unit capacitor"):
        sample(netlist=NETLIST.replace("Cu01n1 n1 b01n1 23.3f", "Cu01n1 n1 b01n1"))


def test_an_empty_netlist_fails():
    with pytest.raises(ValueError):
        sample(netlist="")


def test_no_units_fails():
    with pytest.raises(ValueError, match="no capacitor"):
        mismatch.apply(NETLIST, 4, 0.01, 0.0146, ("ring", "bank"), ("bank", "Cx"))


# steps

def test_steps_and_ratios_known_answer():
    freqs = [10.0, 8.0, 7.0, 5.0]
    assert bands.steps(freqs) == [2.0, 1.0, 2.0]
    assert bands.step_ratios([2.0, 1.0, 2.0]) == [0.5]
    assert bands.step_ratios([1.0, 3.0, 2.0, 1.0]) == pytest.approx([2.0, 1.0])


def test_a_step_that_falls_shows_as_negative():
    assert min(bands.steps([10.0, 9.0, 9.5, 8.0])) == pytest.approx(-0.5)


@pytest.mark.parametrize("freqs", [[], [5.0], [5.0, float("nan")], ["x", 1.0]])
def test_steps_refuse_missing_or_garbled_frequencies(freqs):
    with pytest.raises(ValueError):
        bands.steps(freqs)


def test_ratios_refuse_too_few_steps_and_falling_neighbours():
    with pytest.raises(ValueError):
        bands.step_ratios([1.0, 2.0])
    with pytest.raises(ValueError):
        bands.step_ratios([-1.0, 1.0, -1.0])


def test_sample_figures_pick_the_range_ends():
    freq = {}
    for code in bands.CODES:
        freq[("s", code, bands.VSEARCH)] = 9e9 / (1 + 0.2 * code)
    freq[("s", 0, bands.VTOP)] = 11e9
    freq[("s", 16, bands.VBOTTOM)] = 1.5e9
    figures = bands.sample_figures(freq, "s")
    assert figures["f_high_ghz"] == pytest.approx(11.0)
    assert figures["f_low_ghz"] == pytest.approx(1.5)
    step = 9e3 / (1 + 0.2 * 15) - 9e3 / (1 + 0.2 * 16)
    assert figures["step_min_mhz"] == pytest.approx(step)
    assert 0.9 < figures["step_ratio_min"] < figures["step_ratio_max"] < 1.1


def test_a_missing_code_fails():
    with pytest.raises(KeyError):
        bands.sample_figures({("s", 0, bands.VSEARCH): 9e9}, "s")


# bank decode and plates

def test_units_on_follow_the_code():
    assert [spice.unit_on(1, 0, p) for p in range(4)] == [True, False, False, False]
    assert [spice.unit_on(5, 1, p) for p in range(4)] == [False, False, False, True]
    for code in bands.CODES:
        on = sum(spice.unit_on(code, r, p) for r in range(4) for p in range(4))
        assert on == code
        assert len(spice.off_plates(code)) == 3 * (16 - code)


def test_plate_deck_is_built_from_the_bank_lines():
    deck = bands.plate_deck(spice.subcircuit(NETLIST, "bank"), 0.48, "* models")
    assert "Nsw b 0 0 0 nmos_lvt l=20n nfin=72" in deck
    assert "Cu top b {cu*cscale}" in deck
    assert ".param cu=23.3f" in deck
    assert "Cw b 0 {wire_c}" in deck


def test_plate_deck_without_a_switch_fails():
    with pytest.raises(ValueError, match="ns00n1"):
        bands.plate_deck(spice.subcircuit(NETLIST.replace("Ns00n1", "Nx00n1"), "bank"), 0.48, "")
    with pytest.raises(ValueError, match="bank"):
        spice.subcircuit(NETLIST.replace(".subckt bank", ".subckt banks"), "bank")


def test_deck_starts_off_plates_and_only_those():
    deck = bands.deck(15, 0.48, "* models", 0.17)
    assert ".ic v(xbank.b30n1)=0.17000 v(xbank.b30n2)=0.17000 v(xbank.b30n3)=0.17000" in deck
    assert "b00n1" not in deck
    assert ".ic" not in bands.deck(16, 0.48, "* models", 0.17)


# run sizing

def test_the_predicted_period_runs_linearly_through_the_last_two_codes():
    known = {0: 1 / 8e9, 16: 1 / 2e9}
    assert 1 / bands.predicted_period(0, known) == pytest.approx(8e9)
    assert 1 / bands.predicted_period(16, known) == pytest.approx(2e9)
    assert 1 / bands.predicted_period(8, known) == pytest.approx(1 / ((1 / 8e9 + 1 / 2e9) / 2))
    assert bands.predicted_period(5, {1: 1e-10, 2: 1.2e-10, 3: 1.3e-10}) == pytest.approx(1.5e-10)


def test_one_code_read_gives_the_typical_bank_slope():
    period = bands.predicted_period(4, {2: 1e-10})
    assert period == pytest.approx(1e-10 * (1 + 4 * bands.SLOWDOWN) / (1 + 2 * bands.SLOWDOWN))


@pytest.mark.parametrize("ends", [(2e9, 8e9), (8e9, 8e9), (8e9, 0.0), (float("nan"), 2e9)])
def test_the_predicted_period_refuses_ends_out_of_order(ends):
    known = {0: 1 / ends[0], 16: 1 / ends[1] if ends[1] else float("inf")}
    with pytest.raises(ValueError):
        bands.predicted_period(4, known)


@pytest.mark.parametrize("known", [{}, {3: 0.0}, {3: float("nan")}, {3: -1e-10}])
def test_the_predicted_period_refuses_no_or_a_bad_code(known):
    with pytest.raises(ValueError):
        bands.predicted_period(4, known)


def test_the_wait_grows_with_the_band_above_its_floor():
    assert bands.recovery(1 / 10e9) == pytest.approx(bands.RECOVERY_AT_10GHZ)
    assert bands.recovery(1 / 5e9) == pytest.approx(max(bands.RECOVERY, bands.RECOVERY_AT_10GHZ / 2))
    assert bands.recovery(1 / 2e9) == bands.RECOVERY
    assert bands.recovery(1 / 9e9) < bands.recovery(1 / 10e9)


def test_windows_wait_then_hold_the_last_cycles():
    first, second = bands.windows([3, 4], [1.5e-10, 2e-10], previous=2)
    wait = bands.recovery(1.5e-10)
    assert first == pytest.approx((0.0, wait, wait + bands.WINDOW_CYCLES * 1.5e-10))
    assert second[0] == first[2]
    assert second[1] - second[0] == pytest.approx(bands.recovery(2e-10))
    assert second[2] - second[1] == pytest.approx(bands.WINDOW_CYCLES * 2e-10)
    (restart,) = bands.windows([5], [2e-10], previous=5)
    assert restart == pytest.approx((0.0, bands.RESTART_CYCLES * 2e-10,
                                     (bands.RESTART_CYCLES + bands.WINDOW_CYCLES) * 2e-10))
    assert bands.WINDOW_CYCLES > 7 / 6


def test_a_run_holds_codes_of_one_step_and_no_more_than_two_from_a_guess():
    known = {0: 1 / 9e9}
    codes, periods, step = bands.next_run(list(range(17)), known)
    assert codes == [0]
    assert step == pytest.approx(1 / (bands.STEPS_PER_CYCLE * 9e9))
    slow = {8: 1 / 3.8e9}
    codes, periods, step = bands.next_run(list(range(8, 17)), slow)
    assert codes == [8, 9]
    assert step == bands.STEP_CAP
    codes, periods, step = bands.next_run(list(range(10, 17)), {8: 1 / 3.8e9, 9: 1 / 3.5e9})
    assert codes == list(range(10, 17))
    assert periods[-1] == pytest.approx(bands.predicted_period(16, {8: 1 / 3.8e9, 9: 1 / 3.5e9}))


def test_a_run_at_a_faster_step_stops_where_the_step_grows():
    known = {0: 1 / 9e9, 1: 1 / 7.6e9}
    codes, periods, step = bands.next_run([2, 3, 4], known)
    assert codes == [2]
    assert step == pytest.approx(bands.predicted_period(2, known) / bands.STEPS_PER_CYCLE)


def test_a_restart_run_covers_its_windows_at_the_expected_frequency():
    state = {"v(n1)": 0.1, "v(vreg)": 0.48, "v(xbank.b30n1)": 0.17}
    deck, spans = bands.restart_deck(7, [8], [1 / 8e9], 1 / (bands.STEPS_PER_CYCLE * 8e9), 0.48,
                                     "* models", state, 0.7)
    step, stop = (float(word) for word in deck.split(".tran ")[1].split()[:2])
    assert step == pytest.approx(1 / (bands.STEPS_PER_CYCLE * 8e9), rel=1e-3)
    assert (stop - bands.recovery(1 / 8e9)) * 8e9 == pytest.approx(bands.WINDOW_CYCLES, rel=1e-3)
    assert ".ic v(xbank.b30n1)=0.17" in deck
    assert ".ic v(vreg)=0.48" in deck
    assert "Ikick" not in deck and ".nodeset" not in deck
    assert bands.settle(8e9) == bands.SETTLE
    assert bands.settle(1e9) == pytest.approx(bands.SETTLE_CYCLES / 1e9)


def test_a_start_run_seeds_every_node_from_an_operating_point():
    seeded = bands.deck(0, 0.48, "* models", 0.17, operating={"v(n1)": 0.241, "v(xreg.gate)": 0.5})
    assert ".nodeset v(n1)=0.241\n.nodeset v(xreg.gate)=0.5\n" in seeded
    assert "v(ibias)=0.25" not in seeded
    assert "v(ibias)=0.25" in bands.deck(0, 0.48, "* models", 0.17)


def test_the_start_run_settles_at_the_start_step():
    deck = bands.deck(8, 0.48, "* models", 0.17, frequency=8e9)
    step, stop = (float(word) for word in deck.split(".tran ")[1].split()[:2])
    assert step == bands.START_STEP
    assert stop == pytest.approx(bands.settle(8e9))
    assert "Ikick" in deck
    held = bands.deck(16, 0.40, "* models", 0.17, hold=1e-9)
    assert float(held.split(".tran ")[1].split()[1]) == pytest.approx(bands.settle(bands.guess(16, 0.40)) + 1e-9)


# bank lines

def pwl(deck, name):
    line = next(line for line in deck if line.startswith(f"Vs{name} "))
    return [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]


def test_lines_step_the_code_columns_first():
    lines = bands.stepped_drivers(3, [4, 5], [0.0, 1e-9], 0.7)
    delay = bands.LINE_DELAY
    assert pwl(lines, "col0") == pytest.approx([0, 0, delay, 0, delay + bands.LINE_EDGE, 0.7,
                                                1e-9 + delay, 0.7, 1e-9 + delay + bands.LINE_EDGE, 0])
    row = delay + bands.ROW_DELAY
    assert pwl(lines, "row1") == pytest.approx([0, 0.7, row, 0.7, row + bands.LINE_EDGE, 0])
    assert pwl(lines, "row2") == [0, 0.7]
    assert pwl(lines, "col3") == [0, 0.7]
    assert sum(1 for line in lines if "INVx1_ASAP7_75t_R" in line) == 9


def test_no_unit_that_stays_off_is_switched_on_on_the_way():
    for code in range(16):
        lines = bands.stepped_drivers(code, [code + 1], [0.0], 0.7)
        levels = {f"{name}{index}": pwl(lines, f"{name}{index}") for name, count in (("row", 5), ("col", 4))
                  for index in range(count)}
        stays_off = [(row, position) for row in range(4) for position in range(4)
                     if not spice.unit_on(code, row, position) and not spice.unit_on(code + 1, row, position)]
        for at in np.linspace(0, 60e-12, 601):
            bit = {name: np.interp(at, points[0::2], points[1::2]) < 0.35 for name, points in levels.items()}
            for row, position in stays_off:
                column = position if row % 2 == 0 else 3 - position
                assert not (bit[f"row{row + 1}"] or (bit[f"row{row}"] and bit[f"col{column}"])), (code, at)


def test_lines_hold_a_code_that_does_not_change():
    lines = bands.stepped_drivers(6, [6], [0.0], 0.7)
    rows, cols = spice.bank_levels(6)
    for index, bit in enumerate(rows):
        assert pwl(lines, f"row{index}") == [0, (1 - bit) * 0.7]
    for index, bit in enumerate(cols):
        assert pwl(lines, f"col{index}") == [0, (1 - bit) * 0.7]


@pytest.mark.parametrize("previous, codes", [(5, [4]), (3, [4, 4]), (3, [5, 4])])
def test_lines_refuse_a_falling_code(previous, codes):
    with pytest.raises(ValueError, match="rise"):
        bands.stepped_drivers(previous, codes, [0.0] * len(codes), 0.7)


# reading a code

def ring(t, period_before, period_after, change, phase=0.0):
    """Sine ring node whose period changes at `change`, with a continuous phase."""
    cycles = np.where(t < change, t / period_before,
                      change / period_before + (t - change) / period_after)
    return 0.24 + 0.24 * np.sin(2 * np.pi * cycles + phase)


def test_a_code_reads_its_last_whole_cycle():
    t = np.linspace(0, 2e-9, 20001)
    waves = [ring(t, 1e-10, 1.25e-10, 1e-9, phase) for phase in (0, 2 * np.pi / 3, 4 * np.pi / 3)]
    period, before = bands.code_period(t, waves, 0.24, 1e-9, 1.3e-9, 1.8e-9)
    assert period == pytest.approx(1.25e-10, rel=1e-4)
    assert before == pytest.approx(1.25e-10, rel=1e-4)
    period, before = bands.code_period(t, waves, 0.24, 0.0, 0.5e-9, 0.95e-9)
    assert period == pytest.approx(1e-10, rel=1e-4)


def test_a_code_reads_the_wave_that_crosses_last_in_either_order():
    t = np.linspace(0, 2e-9, 40001)
    fast, slow = ring(t, 1e-10, 1e-10, 1.0), ring(t, 1.25e-10, 1.25e-10, 1.0)
    # the fast wave crosses last at 1.15 ns before 1.17 ns, the slow one at 1.1875 ns before 1.19 ns
    for waves in ([fast, slow], [slow, fast]):
        assert bands.code_period(t, waves, 0.24, 0.0, 0.5e-9, 1.17e-9)[0] == pytest.approx(1e-10, rel=1e-4)
        assert bands.code_period(t, waves, 0.24, 0.0, 0.5e-9, 1.19e-9)[0] == pytest.approx(1.25e-10, rel=1e-4)


def test_a_code_reads_the_rate_after_the_step_in_both_orders():
    t = np.linspace(0, 2e-9, 20001)
    for before_step, after_step in ((1e-10, 1.25e-10), (1.25e-10, 1e-10)):
        waves = [ring(t, before_step, after_step, 1e-9)]
        period, _ = bands.code_period(t, waves, 0.24, 1e-9, 1.2e-9, 1.9e-9)
        assert period == pytest.approx(after_step, rel=1e-4)


def test_the_cycle_before_shows_a_band_still_moving():
    t = np.linspace(0, 1e-9, 20001)
    chirp = 0.24 + 0.24 * np.sin(2 * np.pi * (t / 1e-10 + 0.5 * (t / 1e-9) ** 2 * 2))
    period, before = bands.code_period(t, [chirp], 0.24, 0.0, 0.5e-9, 1e-9)
    assert before > period


def test_a_window_without_a_whole_cycle_fails():
    t = np.linspace(0, 2e-9, 20001)
    with pytest.raises(ValueError, match="no whole cycle"):
        bands.code_period(t, [ring(t, 1e-10, 1e-10, 1.0)], 0.24, 0.0, 0.5e-9, 0.55e-9)
    with pytest.raises(ValueError, match="no whole cycle"):
        bands.code_period(t, [np.full_like(t, 0.1)], 0.24, 0.0, 0.0, 2e-9)
    with pytest.raises(ValueError):
        bands.code_period(t, [np.full(10, 0.1)], 0.24, 0.0, 0.0, 2e-9)


# output buffer (design review R30)

def square(t, period, delay=0.0, high=0.7):
    return np.where(((t - delay) / period) % 1 < 0.5, high, 0.0)


def test_live_outputs_pass():
    t = np.linspace(0, 2e-9, 20001)
    periods = bands.output_periods(t, {"clkdiv": square(t, 1e-10, 3e-11), "clkout": square(t, 1e-10, 5e-11)},
                                   0.35, 1e-9, 1.3e-9, 1e-10)
    assert periods == pytest.approx({"clkdiv": 1e-10, "clkout": 1e-10}, rel=1e-3)


@pytest.mark.parametrize("dead", ["flat low", "flat high", "half rate", "double rate"])
def test_a_dead_output_fails(dead):
    t = np.linspace(0, 2e-9, 20001)
    wave = {"flat low": np.zeros_like(t), "flat high": np.full_like(t, 0.7),
            "half rate": square(t, 2e-10, 3e-11), "double rate": square(t, 5e-11, 3e-11)}[dead]
    for name in ("clkdiv", "clkout"):
        outputs = {"clkdiv": square(t, 1e-10, 3e-11), "clkout": square(t, 1e-10, 5e-11)}
        outputs[name] = wave
        with pytest.raises(ValueError, match=name):
            bands.output_periods(t, outputs, 0.35, 1e-9, 1.5e-9, 1e-10)


def test_an_output_off_by_more_than_the_tolerance_fails_in_both_directions():
    t = np.linspace(0, 2e-9, 40001)
    for scale in (1 + 2 * bands.OUTPUT_TOLERANCE, 1 - 2 * bands.OUTPUT_TOLERANCE):
        with pytest.raises(ValueError, match="clkout"):
            bands.output_periods(t, {"clkout": square(t, 1e-10 * scale)}, 0.35, 1e-9, 1.5e-9, 1e-10)


def test_a_start_up_reads_its_last_cycle():
    t = np.linspace(0, 2e-9, 20001)
    assert bands.start_period(t, ring(t, 1e-10, 2e-10, 1e-9), 0.24) == pytest.approx(2e-10, rel=1e-4)
    with pytest.raises(ValueError, match="rose"):
        bands.start_period(t, ring(t, 1e-9, 1e-9, 1.0), 0.24)


def write_probes(path, t, waves):
    np.savetxt(path, np.column_stack([column for wave in waves for column in (t, wave)]))


def test_a_run_reads_each_code_and_its_outputs(tmp_path):
    t = np.linspace(0, 2e-9, 40001)
    nodes = [ring(t, 1e-10, 1.25e-10, 1e-9, phase) for phase in (0, 2 * np.pi / 3, 4 * np.pi / 3)]
    outputs = [0.7 * (nodes[0] > 0.24), 0.7 * (nodes[1] > 0.24)]
    write_probes(tmp_path / "probes.dat", t, nodes + outputs)
    spans = [(0.0, 0.3e-9, 0.95e-9), (1e-9, 1.5e-9, 2e-9)]
    found = bands.read_codes(tmp_path, [4, 5], spans, 0.48, 0.7)
    assert [found[4][0], found[5][0]] == pytest.approx([1e10, 8e9], rel=1e-4)
    assert found[5][1:3] == pytest.approx((8e9, 8e9), rel=1e-3)
    assert abs(found[4][3]) < 50 and abs(found[5][3]) < 50
    write_probes(tmp_path / "probes.dat", t, nodes + [outputs[0], np.zeros_like(t)])
    with pytest.raises(ValueError, match="clkout"):
        bands.read_codes(tmp_path, [4, 5], spans, 0.48, 0.7)
    (tmp_path / "probes.dat").write_text("0 0.1 0 0.2\n")
    with pytest.raises(spice.SimulationError):
        bands.read_codes(tmp_path, [4, 5], spans, 0.48, 0.7)


# written state and chains

def write_raw(path, names, rows):
    header = ["Title: state", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    data = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def test_the_written_state_is_the_last_point_of_every_node(tmp_path):
    path = tmp_path / "state.raw"
    names = ["time", "v(n1)", "v(vreg)", "v(n.xring.nn1#di)", "i(vdd)", "v(xbank.b00n1)"]
    write_raw(path, names, [[0, 0.1, 0.48, 0.2, -1e-3, 0.0], [1e-9, 0.3, 0.47, 0.25, -2e-3, 0.17]])
    assert bands.written(path) == {"v(n1)": 0.3, "v(vreg)": 0.47, "v(xbank.b00n1)": 0.17}


def test_a_state_without_the_ring_fails(tmp_path):
    path = tmp_path / "state.raw"
    write_raw(path, ["time", "v(vreg)"], [[0, 0.48]])
    with pytest.raises(spice.SimulationError, match="ring"):
        bands.written(path)
    with pytest.raises(spice.SimulationError):
        bands.written(tmp_path / "missing.raw")


def test_chains_cover_every_code_at_every_supply_and_each_sample_at_vsearch_and_the_range_ends():
    jobs = bands.chains((1, 2), alone=False)
    assert jobs[:3] == [(bands.NOMINAL, vctrl, list(bands.CODES)) for vctrl in bands.SUPPLIES]
    assert (1, bands.VSEARCH, list(bands.CODES)) in jobs
    assert (2, bands.VTOP, [0]) in jobs and (2, bands.VBOTTOM, [16]) in jobs
    assert len(jobs) == 3 + 2 * 3
    alone = bands.chains((4,), alone=True)
    assert alone == [(4, vctrl, list(bands.CODES)) for vctrl in bands.SUPPLIES]


class Stop(Exception):
    pass


def start_runs(monkeypatch, tmp_path, failure):
    """The decks that run_chain's start-up runs, the first raising `failure`."""
    decks = []

    def run(name, deck, folder=None):
        decks.append(deck)
        if len(decks) == 1:
            raise failure
        raise Stop

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "rundir", lambda: tmp_path)
    with pytest.raises((Stop, spice.SimulationError)):
        bands.run_chain("s2_v560", 0.56, [0, 1], "", 0.1, 0.735)
    return decks


def test_a_stalled_start_runs_again_at_the_stall_step(monkeypatch, tmp_path):
    stall = spice.SimulationError('doAnalyses: TRAN:  Timestep too small; trouble with node "ibias"')
    decks = start_runs(monkeypatch, tmp_path, stall)
    assert len(decks) == 2
    assert f".tran {bands.START_STEP:.4g} " in decks[0]
    assert f".tran {bands.STALL_STEP:.4g} " in decks[1]


def test_other_start_errors_are_not_run_again(monkeypatch, tmp_path):
    decks = start_runs(monkeypatch, tmp_path, spice.SimulationError("ngspice exited 1"))
    assert len(decks) == 1
