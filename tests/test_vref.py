import numpy as np
import pytest

import spice
import vref

LOG = """Circuit: vref sample vref_s3: buffer offset with pre_en high
offset_v = -2.125e-02
startb_v = 6.999e-01
en_v = 7.000e-01
vdd_v = 7.000e-01
"""


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt vref ibias psel1 psel0 vpre pre_en vctrl vdd vss\n.ends vref\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    return tmp_path


def test_the_nominal_deck_keeps_its_title_first_and_ends_with_quit(signoff):
    lines = vref.nominal_deck().splitlines()
    assert lines[0].startswith("preset reference:")
    assert lines[1] == f".include {signoff / 'header.spice'}"
    assert "quit" in lines
    assert not any("runtime.py" in line for line in lines)


def test_the_sample_deck_holds_pre_en_high_on_its_own_copy(signoff):
    lines = vref.sample_deck(signoff / "copies.spice", "vref_s3").splitlines()
    assert lines[0].startswith("vref sample vref_s3")
    assert f".include {signoff / 'copies.spice'}" in lines
    assert any(line.startswith("xvref ") and line.endswith(" vref_s3") for line in lines)
    # pre_en is the inverse of enin, and psel of holdin
    assert "ven enin 0 0" in lines and "vhold holdin 0 {vdd}" in lines
    assert "let offset = v(vctrl) - v(xvref.vsearch)" in lines
    assert "op" in lines


def test_the_offset_is_read_in_volts():
    assert vref.offset(LOG, "seed3") == pytest.approx(-0.02125)


@pytest.mark.parametrize("name", ["startb_v", "en_v"])
def test_a_buffer_that_is_not_on_is_not_started(name):
    text = LOG.replace(f"{name} = 7", f"{name} = 0").replace(f"{name} = 6.999e-01", f"{name} = 1.0e-03")
    with pytest.raises(vref.NotStarted, match=name[:-2]):
        vref.offset(text, "seed3")


@pytest.fixture
def included(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")


def test_a_sample_without_operating_point_is_powered_up(monkeypatch, included):
    decks = []

    def run(name, deck):
        decks.append((name, deck))
        if len(decks) == 1:
            raise spice.SimulationError("doAnalyses: OP:  Timestep too small")
        return LOG

    monkeypatch.setattr(vref.spice, "run", run)
    assert vref.run_sample("seed12", ("cells.spice", "vref_s12", {"vctrl": 0.48})) == vref.offset(LOG, "x")
    assert decks[1][0] == "seed12_power_up"
    assert "tran 10p" in decks[1][1] and "pwl(0 0 100p {vdd})" in decks[1][1] and ".nodeset" not in decks[1][1]


def test_a_sample_that_never_starts_says_why(monkeypatch, included):
    unstarted = LOG.replace("startb_v = 7", "startb_v = 0").replace("startb_v = 6.999e-01", "startb_v = 1.3e-01")

    def run(name, deck):
        if not name.endswith("_power_up"):
            raise spice.SimulationError("doAnalyses: OP:  Timestep too small")
        return unstarted

    monkeypatch.setattr(vref.spice, "run", run)
    reason = vref.run_sample("seed12", ("cells.spice", "vref_s12", {"vctrl": 0.48}))
    assert isinstance(reason, str) and "startb" in reason


def test_a_power_up_that_fails_to_simulate_still_fails(monkeypatch, included):
    def run(name, deck):
        raise spice.SimulationError("doAnalyses: TRAN:  Timestep too small")

    monkeypatch.setattr(vref.spice, "run", run)
    with pytest.raises(spice.SimulationError):
        vref.run_sample("seed12", ("cells.spice", "vref_s12", {"vctrl": 0.48}))


@pytest.mark.parametrize("name", ["offset_v", "startb_v", "en_v", "vdd_v"])
def test_a_missing_line_fails(name):
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith(name))
    with pytest.raises(spice.SimulationError, match=name):
        vref.offset(text, "seed3")


def test_the_worst_is_the_largest_magnitude_of_either_sign():
    offsets = {"seed1": 0.010, "seed2": -0.031, "seed3": 0.025}
    label, figure, three_sigma = vref.worst(offsets)
    assert (label, figure) == ("seed2", pytest.approx(0.031))
    values = np.array(list(offsets.values()))
    assert three_sigma == pytest.approx(abs(values.mean()) + 3 * values.std(ddof=1))


def test_an_offset_over_the_assumed_42_mv_is_found():
    label, figure, _ = vref.worst({"seed1": 0.041, "seed2": -0.043})
    assert label == "seed2" and figure > 0.042


@pytest.mark.parametrize("offsets", [{}, {"seed1": 0.01}, {"seed1": 0.01, "seed2": float("nan")}])
def test_the_worst_needs_two_finite_samples(offsets):
    with pytest.raises(ValueError):
        vref.worst(offsets)
