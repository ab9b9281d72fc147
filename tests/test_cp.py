import numpy as np
import pytest

import cp
import mismatch
import spice

WINDOW = np.array(cp.WINDOW_MV) / 1000

NETLIST = """* cells
.subckt cp up dn vctrl ibias vdd vss
Nbias ibias ibias vss vss nmos_lvt l=60n nfin=8 $ eight units
Cbias ibias vss {0.5p*cscale}
Nsrc vctrl ibias vss vss nmos_lvt l=60n nfin=32
Nsw vctrl up vdd vdd pmos_lvt l=20n nfin=16
.ends cp
.subckt lf filter vss
R1 filter zero 1k
C1 zero vss 240p
.ends lf
"""


def write_raw(path, vectors):
    """An ngspice binary raw file of real vectors, {name: values}, as spice.raw reads it."""
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: test", "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    data = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


# seeded copies of the cell

def test_each_copy_draws_as_the_whole_netlist_would():
    text, counts = mismatch.copies(NETLIST, "cp", [3, 7], 0.01, 0.0146)
    assert counts == {3: (3, 0), 7: (3, 0)}
    for seed in (3, 7):
        whole, shifts, spreads = mismatch.apply(NETLIST, seed, 0.01, 0.0146, ("cp",))
        assert not spreads
        assert len(shifts) == 3
        for (_, name), shift in shifts.items():
            assert f"delvtrand={shift:.6e}" in text
        assert f".subckt cp_s{seed} up dn vctrl ibias vdd vss" in text
        assert f".ends cp_s{seed}" in text
    assert "Cbias ibias vss {0.5p*cscale}" in text
    assert ".subckt lf" not in text


def test_copies_differ_between_seeds():
    text, _ = mismatch.copies(NETLIST, "cp", [1, 2], 0.01, 0.0146)
    first, second = text.split(".subckt cp_s2")
    shifts = [line.split("delvtrand=")[1] for line in first.splitlines() if "delvtrand" in line]
    others = [line.split("delvtrand=")[1] for line in second.splitlines() if "delvtrand" in line]
    assert len(shifts) == len(others) == 3
    assert shifts != others


@pytest.mark.parametrize("seeds", [[], [1, 1], [-1], [1.5]])
def test_copies_refuse_bad_seeds(seeds):
    with pytest.raises(ValueError):
        mismatch.copies(NETLIST, "cp", seeds, 0.01, 0.0146)


def test_copies_of_a_missing_cell_fail():
    with pytest.raises(ValueError, match="vref"):
        mismatch.copies(NETLIST, "vref", [1], 0.01, 0.0146)


def test_a_cell_without_devices_fails():
    with pytest.raises(ValueError, match="no device"):
        mismatch.apply(NETLIST, 1, 0.01, 0.0146, ("lf",))


# decks

def test_the_nominal_deck_keeps_its_title_first(signoff):
    deck = cp.nominal_deck()
    lines = deck.splitlines()
    assert lines[0].startswith("cp bench:")
    assert lines[1] == f".include {signoff / 'header.spice'}"
    assert lines[2] == f".include {signoff / 'cells.spice'}"
    assert "runtime.py" not in deck
    assert deck.index("dc vhold") < deck.index("option noopiter") < deck.index("op\n")


def test_the_sample_deck_sweeps_up_then_dn_on_its_own_copy(signoff):
    deck = cp.sample_deck(signoff / "copies.spice", "cp_s4")
    lines = deck.splitlines()
    assert lines[0].startswith("cp sample cp_s4")
    assert f".include {signoff / 'copies.spice'}" in lines
    assert any(line.startswith("Xcp ") and line.endswith(" cp_s4") for line in lines)
    sweeps = [k for k, line in enumerate(lines) if line == "dc vhold 0.40 0.56 0.02"]
    assert len(sweeps) == 2
    assert lines[sweeps[0] + 1] == "write up.raw" and lines[sweeps[1] + 1] == "write dn.raw"
    before, between = lines[:sweeps[0]], lines[sweeps[0]:sweeps[1]]
    assert "alter vsup dc = 0" in before and "alter vsdn dc = 0" in between
    assert "noopiter" not in deck


def test_the_sample_deck_needs_the_signoff_files(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        cp.sample_deck(tmp_path / "copies.spice", "cp_s1")


# reading a sample run

def test_currents_read_up_and_dn_with_dn_as_a_positive_current(tmp_path):
    write_raw(tmp_path / "up.raw", {"v(v-sweep)": WINDOW, "i(vhold)": np.full(9, 40e-6)})
    write_raw(tmp_path / "dn.raw", {"v(v-sweep)": WINDOW, "i(vhold)": np.full(9, -39e-6)})
    up, dn = cp.currents(tmp_path)
    assert np.allclose(up, 40e-6) and np.allclose(dn, 39e-6)


def test_currents_without_the_hold_source_fail(tmp_path):
    write_raw(tmp_path / "up.raw", {"v(v-sweep)": WINDOW, "i(vother)": np.full(9, 40e-6)})
    write_raw(tmp_path / "dn.raw", {"v(v-sweep)": WINDOW, "i(vhold)": np.full(9, -40e-6)})
    with pytest.raises(spice.SimulationError, match="vhold"):
        cp.currents(tmp_path)


def test_currents_of_a_short_sweep_fail(tmp_path):
    write_raw(tmp_path / "up.raw", {"v(v-sweep)": WINDOW[:5], "i(vhold)": np.full(5, 40e-6)})
    write_raw(tmp_path / "dn.raw", {"v(v-sweep)": WINDOW, "i(vhold)": np.full(9, -40e-6)})
    with pytest.raises(spice.SimulationError, match="window"):
        cp.currents(tmp_path)


def test_currents_without_a_dn_run_fail(tmp_path):
    write_raw(tmp_path / "up.raw", {"v(v-sweep)": WINDOW, "i(vhold)": np.full(9, 40e-6)})
    with pytest.raises(spice.SimulationError, match="no raw file"):
        cp.currents(tmp_path)


# figures

def test_the_signed_mismatch_is_a_share_of_the_mean():
    values = cp.signed_pct([41e-6, 40e-6], [39e-6, 40e-6])
    assert np.allclose(values, [5.0, 0.0])


@pytest.mark.parametrize("up, dn", [([40e-6, 0.0], [40e-6, 40e-6]), ([40e-6], [40e-6, 40e-6]),
                                    ([40e-6, float("nan")], [40e-6, 40e-6]), ([], [])])
def test_the_signed_mismatch_refuses_a_dead_or_garbled_current(up, dn):
    with pytest.raises(ValueError):
        cp.signed_pct(up, dn)


def test_the_worst_sample_is_the_largest_magnitude_anywhere_in_the_window():
    signed = {"seed1": [1.0, -3.0, 0.5], "seed2": [2.5, 2.0, 2.0], "seed3": [0.0, 0.0, 0.0]}
    label, figure, three_sigma = cp.worst(signed)
    assert (label, figure) == ("seed1", 3.0)
    table = np.array(list(signed.values()))
    expected = np.max(np.abs(table.mean(axis=0)) + 3 * table.std(axis=0, ddof=1))
    assert three_sigma == pytest.approx(expected)


def test_a_sample_under_the_limit_everywhere_passes_and_one_over_it_is_found():
    label, figure, _ = cp.worst({"seed1": [1.9, -1.9], "seed2": [0.1, 0.2]})
    assert figure < 2
    label, figure, _ = cp.worst({"seed1": [1.9, -1.9], "seed2": [0.1, -2.1]})
    assert (label, figure) == ("seed2", pytest.approx(2.1))


@pytest.mark.parametrize("signed", [{"seed1": [1.0]}, {}, {"seed1": [1.0, 2.0], "seed2": [1.0]},
                                    {"seed1": [1.0], "seed2": [float("nan")]}])
def test_the_worst_needs_two_whole_samples(signed):
    with pytest.raises(ValueError):
        cp.worst(signed)
