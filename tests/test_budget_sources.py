import math
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "budget"))

import sources  # noqa: E402
import spice  # noqa: E402

CORNER = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "TT", "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25",
          "SIGNOFF_RSCALE": "1", "SIGNOFF_CSCALE": "1", "SIGNOFF_WIRE_C": "1.5e-16",
          "SIGNOFF_SIGMA_VT": "0.01", "SIGNOFF_SIGMA_CU": "0.0146",
          "SIGNOFF_HEADER": "/none/header.spice", "SIGNOFF_NETLIST": "/none/cells.spice",
          "SIGNOFF_DIR": "/none/run"}


@pytest.fixture
def signoff(monkeypatch):
    for name, value in CORNER.items():
        monkeypatch.setenv(name, value)


def sweep(per_decade=20, start=1e3, stop=1e9):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def write_spectrum(path, frequency, amplitude):
    np.savetxt(path, np.column_stack((frequency, amplitude)))
    return path


# spectra

def test_density_is_the_square_of_the_amplitude():
    assert sources.power_density([2e-9, 3e-9]) == pytest.approx([4e-18, 9e-18], rel=1e-12, abs=0)


def test_current_density_divides_by_the_transresistance():
    assert sources.power_density([13.4e-9], 1e3) == pytest.approx([1.7956e-22], rel=1e-9, abs=0)


@pytest.mark.parametrize("gain", [0.0, -1e3, math.nan])
def test_gain_must_be_positive(gain):
    with pytest.raises(ValueError):
        sources.power_density([1e-9], gain)


def test_spectrum_file_gives_known_density(tmp_path):
    frequency = sweep()
    amplitude = 2e-9 * np.sqrt(1 + 1e5 / frequency)
    path = write_spectrum(tmp_path / "noise.txt", frequency, amplitude)
    f, density = sources.read_spectrum(path)
    assert f == pytest.approx(frequency, rel=1e-9)
    assert density[40] == pytest.approx(8e-18, rel=1e-6, abs=0)
    assert density[-1] == pytest.approx(4e-18 * (1 + 1e-4), rel=1e-6, abs=0)


def test_pump_spectrum_in_amperes(tmp_path):
    frequency = sweep()
    path = write_spectrum(tmp_path / "noise.txt", frequency, np.full(len(frequency), 20e-9))
    _, density = sources.read_spectrum(path, sources.TRANSRESISTANCE)
    assert density == pytest.approx(np.full(len(frequency), 4e-22), rel=1e-9, abs=0)


def test_ten_points_a_decade_is_enough():
    frequency = sweep(per_decade=10)
    f, _ = sources.checked_sweep(frequency, np.ones(len(frequency)))
    assert len(f) == 61


@pytest.mark.parametrize("frequency, amplitude", [
    (sweep(per_decade=5), np.ones(31)),
    (sweep(stop=1e8), np.ones(101)),
    (sweep(start=1e4), np.ones(101)),
    (sweep(), np.append(np.ones(120), 0.0)),
    (sweep(), np.append(np.ones(120), -1e-9)),
    (sweep(), np.append(np.ones(120), math.nan)),
    (sweep()[::-1], np.ones(121)),
    (sweep(), np.ones(120)),
    (np.array([1e3]), np.array([1e-9])),
])
def test_bad_sweep_raises(frequency, amplitude):
    with pytest.raises(ValueError):
        sources.checked_sweep(frequency, amplitude)


def test_missing_spectrum_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        sources.read_spectrum(tmp_path / "noise.txt")


def test_garbled_spectrum_raises(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency onoise_spectrum\n1e3 nan-ish\n")
    with pytest.raises(ValueError):
        sources.read_spectrum(path)


def test_three_columns_raise(tmp_path):
    path = tmp_path / "noise.txt"
    frequency = sweep()
    np.savetxt(path, np.column_stack((frequency, frequency, frequency)))
    with pytest.raises(ValueError):
        sources.read_spectrum(path)


# ring load and regulator

def test_ring_load_from_two_runs():
    current, resistance = sources.ring_load({"ring_i": -1.8e-3, "ring_i_up": -1.9e-3})
    assert current == pytest.approx(1.8e-3)
    assert resistance == pytest.approx(100.0)


@pytest.mark.parametrize("found", [
    {"ring_i": 1.8e-3, "ring_i_up": 1.9e-3},
    {"ring_i": -1.9e-3, "ring_i_up": -1.8e-3},
    {"ring_i": -1.8e-3, "ring_i_up": math.inf},
])
def test_bad_ring_load_raises(found):
    with pytest.raises(ValueError):
        sources.ring_load(found)


def test_unmeasured_ring_load_raises():
    with pytest.raises(spice.SimulationError):
        sources.ring_load({"ring_i": -1.8e-3})


def test_settled_within_five_millivolts():
    assert sources.settled(0.4955, 0.5) == 0.4955
    assert sources.settled(0.5045, 0.5) == 0.5045


@pytest.mark.parametrize("vreg", [0.4945, 0.5055, math.nan])
def test_unsettled_regulator_raises(vreg):
    with pytest.raises(ValueError):
        sources.settled(vreg, 0.5)


# pump

def test_trim_bits():
    assert sources.trim_levels(31) == {"trim0": 1, "trim1": 1, "trim2": 1, "trim3": 1, "trim4": 1, "trim5": 0}
    assert sources.trim_levels(32) == {"trim0": 0, "trim1": 0, "trim2": 0, "trim3": 0, "trim4": 0, "trim5": 1}


@pytest.mark.parametrize("trim", [-1, 64, 31.0, "31", True, None])
def test_bad_trim_raises(trim):
    with pytest.raises(ValueError):
        sources.trim_levels(trim)


def test_switch_currents_agree_with_the_net():
    currents = sources.switch_currents({"up_i": 39.7e-6, "dn_i": 39.6e-6}, 0.1e-6)
    assert currents == {"up": 39.7e-6, "dn": 39.6e-6}


@pytest.mark.parametrize("found, net", [
    ({"up_i": -39.7e-6, "dn_i": 39.6e-6}, -79.3e-6),
    ({"up_i": 39.7e-6, "dn_i": 0.0}, 39.7e-6),
    ({"up_i": 39.7e-6, "dn_i": 39.6e-6}, 5e-6),
])
def test_bad_switch_currents_raise(found, net):
    with pytest.raises(ValueError):
        sources.switch_currents(found, net)


def test_unmeasured_switch_current_raises():
    with pytest.raises(spice.SimulationError):
        sources.switch_currents({"up_i": 39.7e-6}, 0.0)


def test_pump_deck_turns_both_switches_on(signoff):
    deck = sources.pump_deck(31, 0.48)
    for pin, source_level in (("up", 0), ("dn", 0), ("upb", 1), ("dnb", 1), ("en", 0), ("trim5", 1), ("trim0", 0)):
        assert f"vs_{pin} s_{pin} 0 {{{source_level}*vdd}}" in deck
    assert ".options sparse" in deck
    assert "vhold vctrl 0 dc 0.48" in deck


def test_regulator_deck_holds_the_ring_load(signoff):
    deck = sources.regulator_deck(0.5, 0.5, 1.8e-3, 100.0)
    assert "gring vreg 0 vreg 0 0.01\n" in deck
    assert "iring vreg 0 -0.0032\n" in deck
    assert ".options sparse" in deck


# arguments

def test_wrong_corner_raises(signoff):
    with pytest.raises(ValueError):
        sources.pump_noise("ss_cold", 31, 0.48)


@pytest.mark.parametrize("code, supply, vctrl", [(17, 0.5, 0.5), (-1, 0.5, 0.5), (4.5, 0.5, 0.5),
                                                 (4, 0.8, 0.5), (4, 0.5, 0.0), (4, math.nan, 0.5)])
def test_bad_lock_point_raises(signoff, code, supply, vctrl):
    with pytest.raises(ValueError):
        sources.regulator_noise("tt", code, supply, vctrl)


@pytest.mark.parametrize("trim, vctrl", [(64, 0.48), (31, 0.75), (31, -0.1)])
def test_bad_pump_point_raises(signoff, trim, vctrl):
    with pytest.raises(ValueError):
        sources.pump_noise({"name": "tt"}, trim, vctrl)
