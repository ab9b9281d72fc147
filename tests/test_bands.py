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
    assert [bands.unit_on(1, 0, p) for p in range(4)] == [True, False, False, False]
    assert [bands.unit_on(5, 1, p) for p in range(4)] == [False, False, False, True]
    for code in bands.CODES:
        on = sum(bands.unit_on(code, r, p) for r in range(4) for p in range(4))
        assert on == code
        assert len(bands.off_plates(code)) == 3 * (16 - code)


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

def test_expected_frequency_runs_the_period_linearly_between_the_ends():
    ends = (8e9, 2e9)
    assert bands.expected(0, ends) == pytest.approx(8e9)
    assert bands.expected(16, ends) == pytest.approx(2e9)
    assert bands.expected(8, ends) == pytest.approx(1 / ((1 / 8e9 + 1 / 2e9) / 2))


@pytest.mark.parametrize("ends", [(2e9, 8e9), (8e9, 8e9), (8e9, 0.0), (float("nan"), 2e9)])
def test_expected_frequency_refuses_ends_out_of_order(ends):
    with pytest.raises(ValueError):
        bands.expected(4, ends)


def test_a_sized_run_covers_its_cycles_at_the_expected_frequency():
    deck = bands.deck(8, 0.48, "* models", 0.17, frequency=8e9)
    step, stop = (float(word) for word in deck.split(".tran ")[1].split()[:2])
    assert step == pytest.approx(1 / (bands.STEPS_PER_CYCLE * 8e9), rel=1e-2)
    assert (stop - bands.settle(8e9)) * 8e9 == pytest.approx(bands.CYCLES + 2, rel=1e-3)
    assert bands.settle(8e9) == bands.SETTLE
    assert bands.settle(1e9) == pytest.approx(bands.SETTLE_CYCLES / 1e9)
