import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "budget"))

import edges  # noqa: E402


# one stage

def test_stage_noise_known_answer():
    sigma, slow = edges.stage_noise(4e-24, 1e-17, 10e-12, 40e-6)
    assert sigma == pytest.approx(math.sqrt(1.25e-26), rel=1e-9)
    assert slow == pytest.approx(6.25e-31, rel=1e-9)


def test_stage_noise_takes_the_current_either_way_round():
    assert edges.stage_noise(4e-24, 1e-17, 10e-12, -40e-6) == edges.stage_noise(4e-24, 1e-17, 10e-12, 40e-6)


def test_stage_noise_matches_a_charged_node():
    # a node charged by I plus white noise of one-sided density W crosses its level late by
    # the noise charge over I; 4000 seeded runs give the spread within about 3%
    white, current, tau, step = 4e-24, 40e-6, 10e-12, 0.05e-12
    samples = int(round(tau / step))
    noise = np.random.default_rng(7).normal(0, math.sqrt(white / (2 * step)), (4000, samples))
    delays = noise.sum(axis=1) * step / current
    sigma, _ = edges.stage_noise(white, 0.0, tau, current)
    assert np.std(delays) == pytest.approx(sigma, rel=0.08)


@pytest.mark.parametrize("args", [
    (0.0, 1e-17, 1e-11, 4e-5),
    (-4e-24, 1e-17, 1e-11, 4e-5),
    (4e-24, -1e-17, 1e-11, 4e-5),
    (4e-24, 1e-17, 0.0, 4e-5),
    (4e-24, 1e-17, 1e-11, 0.0),
    (float("nan"), 1e-17, 1e-11, 4e-5),
    (4e-24, 1e-17, float("inf"), 4e-5),
    (4e-24, 1e-17, 1e-11, "forty"),
    (None, 1e-17, 1e-11, 4e-5),
])
def test_stage_noise_refuses_bad_input(args):
    with pytest.raises(ValueError):
        edges.stage_noise(*args)


def test_charging_current_follows_the_edge():
    assert edges.charging_current(3e-5, "rise") == 3e-5
    assert edges.charging_current(-3e-5, "fall") == 3e-5


@pytest.mark.parametrize("current, edge", [(-3e-5, "rise"), (3e-5, "fall"), (0.0, "rise"),
                                           (float("nan"), "fall"), ("big", "rise"), (3e-5, "up")])
def test_charging_current_refuses_a_current_against_its_edge(current, edge):
    with pytest.raises(ValueError):
        edges.charging_current(current, edge)


# a path

def test_path_adds_stages_as_independent():
    sigma, slow = edges.path_noise([("a", 3e-13, 1e-30), ("b", 4e-13, 2e-30)])
    assert sigma == pytest.approx(5e-13, rel=1e-12)
    assert slow == pytest.approx(3e-30, rel=1e-12)


def test_path_of_one_stage_is_that_stage():
    assert edges.path_noise([("a", 2e-13, 0.0)]) == (pytest.approx(2e-13), 0.0)


@pytest.mark.parametrize("stages", [
    [],
    None,
    [("a", 3e-13, 1e-30), ("a", 4e-13, 1e-30)],
    [("a", 3e-13)],
    [("", 3e-13, 1e-30)],
    [("a", -3e-13, 1e-30)],
    [("a", float("nan"), 1e-30)],
    [("a", 3e-13, -1e-30)],
    [("a", "small", 1e-30)],
])
def test_path_refuses_bad_stages(stages):
    with pytest.raises(ValueError):
        edges.path_noise(stages)


# white and flicker parts of a spectrum

def sweep():
    return np.logspace(3, 10, 71)


def test_fit_finds_white_and_flicker():
    f = sweep()
    white, flicker = edges.white_and_flicker(f, 3e-24 + 2e-17 / f)
    assert white == pytest.approx(3e-24, rel=1e-6)
    assert flicker == pytest.approx(2e-17, rel=1e-6)


def test_fit_refuses_a_spectrum_of_another_shape():
    f = sweep()
    with pytest.raises(ValueError):
        edges.white_and_flicker(f, 3e-24 + 2e-10 / f ** 2)


@pytest.mark.parametrize("change", ["nan", "negative", "short", "unsorted", "mismatch", "narrow"])
def test_fit_refuses_a_garbled_spectrum(change):
    f = sweep()
    s = 3e-24 + 2e-17 / f
    if change == "nan":
        s[5] = np.nan
    elif change == "negative":
        s[5] = -s[5]
    elif change == "short":
        f, s = f[:3], s[:3]
    elif change == "unsorted":
        f = f[::-1]
    elif change == "mismatch":
        s = s[:-1]
    elif change == "narrow":
        f, s = f[50:], s[50:]
    with pytest.raises(ValueError):
        edges.white_and_flicker(f, s)


# edges on waveforms

def ramp(t, start, stop, rising, vdd=0.7):
    share = np.clip((t - start) / (stop - start), 0, 1)
    return vdd * (share if rising else 1 - share)


def test_edges_follow_the_path_back_from_its_last_edge():
    t = np.arange(0, 100e-12, 0.1e-12)
    waves = {"a": ramp(t, 10e-12, 20e-12, False), "b": ramp(t, 15e-12, 35e-12, True)}
    first, second = edges.stage_edges(t, waves, [("a", "fall"), ("b", "rise")], 0.0)
    assert first["time"] == pytest.approx(15e-12, abs=1e-15)
    assert second["time"] == pytest.approx(25e-12, abs=1e-15)
    assert first["tau"] == pytest.approx(6e-12, abs=1e-15)
    assert second["tau"] == pytest.approx(12e-12, abs=1e-15)
    assert first["level"] == pytest.approx(0.35)


def test_edges_take_the_last_stage_edge_after_the_start():
    t = np.arange(0, 400e-12, 0.1e-12)
    a = ramp(t, 10e-12, 20e-12, True) - ramp(t, 100e-12, 110e-12, True) + ramp(t, 200e-12, 210e-12, True)
    b = ramp(t, 30e-12, 40e-12, True) - ramp(t, 120e-12, 130e-12, True) + ramp(t, 220e-12, 230e-12, True)
    first, second = edges.stage_edges(t, {"a": a, "b": b}, [("a", "rise"), ("b", "rise")], 100e-12)
    assert second["time"] == pytest.approx(225e-12, abs=1e-15)
    assert first["time"] == pytest.approx(205e-12, abs=1e-15)


def test_edges_refuse_a_stage_too_far_back():
    t = np.arange(0, 400e-12, 0.1e-12)
    waves = {"a": ramp(t, 10e-12, 20e-12, True), "b": ramp(t, 300e-12, 310e-12, True)}
    with pytest.raises(ValueError):
        edges.stage_edges(t, waves, [("a", "rise"), ("b", "rise")], 0.0)


def test_edges_refuse_the_wrong_direction():
    t = np.arange(0, 100e-12, 0.1e-12)
    waves = {"a": ramp(t, 10e-12, 20e-12, True), "b": ramp(t, 15e-12, 35e-12, True)}
    with pytest.raises(ValueError):
        edges.stage_edges(t, waves, [("a", "fall"), ("b", "rise")], 0.0)


@pytest.mark.parametrize("change", ["missing", "flat", "nan", "length", "empty"])
def test_edges_refuse_garbled_waveforms(change):
    t = np.arange(0, 100e-12, 0.1e-12)
    waves = {"a": ramp(t, 10e-12, 20e-12, False), "b": ramp(t, 15e-12, 35e-12, True)}
    path = [("a", "fall"), ("b", "rise")]
    if change == "missing":
        del waves["a"]
    elif change == "flat":
        waves["a"] = np.full_like(t, 0.35)
    elif change == "nan":
        waves["b"][100] = np.nan
    elif change == "length":
        waves["b"] = waves["b"][:-1]
    elif change == "empty":
        path = []
    with pytest.raises(ValueError):
        edges.stage_edges(t, waves, path, 0.0)


# stages in a netlist

NETLIST = """
* two-input nand driving an inverter, and a wrapper
.subckt nand a b y vdd vss
Np1 y a vdd vdd pmos_lvt l=20n nfin=2 $ pull-up
Np2 y b vdd vdd pmos_lvt l=20n nfin=2
Nn1 y a mid vss nmos_lvt l=20n nfin=2
Nn2 mid b vss vss nmos_lvt
+ l=20n nfin=2
Cmid mid vss {wire_c}
Ni1 z y vss vss nmos_lvt l=20n nfin=1
Ni2 z y vdd vdd pmos_lvt l=20n nfin=1
.ends nand
.subckt wrap in out vdd vss
Xg in in inner vdd vss nand
Ninv out inner vss vss nmos_lvt l=20n nfin=1
.ends wrap
"""


def test_group_holds_the_gates_and_frees_the_stack():
    library = edges.cells(NETLIST)
    group, held, internal = edges.stage_group(library, "nand", "y")
    assert sorted(words[0] for words in group) == ["cmid", "nn1", "nn2", "np1", "np2"]
    assert held == ["a", "b", "vdd", "vss"]
    assert internal == ["mid"]


def test_group_refuses_an_undriven_or_unknown_node():
    library = edges.cells(NETLIST)
    with pytest.raises(ValueError):
        edges.stage_group(library, "nand", "a")
    with pytest.raises(ValueError):
        edges.stage_group(library, "nor", "y")
    with pytest.raises(ValueError):
        edges.stage_group(library, "wrap", "inner")


def test_nodes_resolve_to_the_top_level():
    library = edges.cells(NETLIST)
    chain = (("xw", "wrap"), ("xg", "nand"))
    top = {"xw": ["clk", "q", "vdd", "0"]}
    assert edges.resolve(library, chain, "mid", top) == "v(xw.xg.mid)"
    assert edges.resolve(library, chain, "y", top) == "v(xw.inner)"
    assert edges.resolve(library, chain, "a", top) == "v(clk)"
    assert edges.resolve(library, chain, "vss", top) == "0"
    with pytest.raises(ValueError):
        edges.resolve(library, chain, "a", {"xw": ["clk", "q"]})


def test_held_deck_sets_each_node_at_the_crossing(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    library = edges.cells(NETLIST)
    t = np.array([0.0, 10e-12, 20e-12])
    vectors = {"v(ina)": np.array([0.0, 0.7, 0.7]), "v(inb)": np.array([0.7, 0.7, 0.7]),
               "v(vdd)": np.full(3, 0.7)}
    stage = {"name": "y fall", "chain": (("xn", "nand"),), "node": "y", "time": 5e-12, "level": 0.35}
    deck = edges.hold_deck(library, [stage], {"xn": ["ina", "inb", "y", "vdd", "0"]}, vectors, t)
    assert "vh0_0 h0_0 0 0.350000" in deck
    assert "vo0 o0 0 0.350000" in deck
    assert "hs0 s0 0 vo0 1" in deck
    assert "n0_nn2 i0_mid h0_1 0 0 nmos_lvt l=20n nfin=2" in deck
    assert "noise v(s0) vnoise" in deck
    with pytest.raises(ValueError):
        edges.hold_deck(library, [stage], {"xn": ["ina", "inc", "y", "vdd", "0"]}, vectors, t)


# the entry point

@pytest.mark.parametrize("code, supply", [(-1, 0.5), (17, 0.5), (4.0, 0.5), (True, 0.5), (4, 0.0),
                                          (4, 0.7), (4, float("nan")), (4, None)])
def test_edge_noise_refuses_a_bad_lock_point(code, supply):
    with pytest.raises(ValueError):
        edges.edge_noise({"vdd": 0.7}, code, supply)
