import math

import pytest

import reg
import runtime

LOG = """Circuit: * run at tt, 0.7 V, 25 C
up_overlap_ps = 41.604
window_ref_ps = 373.977
ngspice usage: cpu 31.47 s, wall 36.02 s, pid 4711
Note: Simulation executed from .control section
"""


def stat(pid, name, parent, user, system, start):
    fields = ["S", parent, pid, pid, 0, -1, 4194304, 0, 0, 0, 0, user, system, 0, 0, 20, 0, 1, 0, start]
    return f"{pid} ({name}) " + " ".join(str(field) for field in fields) + " 0 0\n"


def proc_tree(folder, processes, uptime):
    for pid, name, parent, user, system, start in processes:
        (folder / str(pid)).mkdir()
        (folder / str(pid) / "stat").write_text(stat(pid, name, parent, user, system, start))
    (folder / "uptime").write_text(f"{uptime} 9999.00\n")
    return folder


# usage line in the log

def test_known_log_gives_its_figures():
    assert runtime.figures(LOG) == (31.47, 36.02)


def test_last_line_is_taken_in_either_order():
    early = "ngspice usage: cpu 2.00 s, wall 3.00 s, pid 1\n"
    late = "ngspice usage: cpu 30.00 s, wall 41.00 s, pid 1\n"
    assert runtime.figures(early + late) == (30.0, 41.0)
    assert runtime.figures(late + early) == (2.0, 3.0)


def test_log_without_the_line_fails():
    with pytest.raises(runtime.UsageError):
        runtime.figures(LOG.replace("ngspice usage: cpu 31.47 s, wall 36.02 s, pid 4711\n", ""))
    with pytest.raises(runtime.UsageError):
        runtime.figures("")


def test_garbled_line_fails():
    with pytest.raises(runtime.UsageError):
        runtime.figures(LOG.replace("cpu 31.47 s", "cpu ?? s"))
    with pytest.raises(runtime.UsageError):
        runtime.figures(LOG.replace("wall 36.02 s, ", ""))
    good = "ngspice usage: cpu 1.00 s, wall 2.00 s, pid 7\n"
    with pytest.raises(runtime.UsageError):
        runtime.figures(good + "ngspice usage: cpu -1 s, wall 2 s, pid 7\n")


def test_post_prints_the_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert runtime.main([]) == 0
    assert capsys.readouterr().out.splitlines() == ["cpu_s = 31.5", "wall_s = 36.0"]


def test_post_fails_without_a_log_or_a_line(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert runtime.main([]) == 1
    (tmp_path / "run.log").write_text("up_overlap_ps = 41.604\n")
    assert runtime.main([]) == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert runtime.main([]) == 1


# probe of the ngspice process

def test_probe_finds_ngspice_above_its_shell(tmp_path):
    proc = proc_tree(tmp_path, [
        (900, "bash", 1, 5, 5, 100),
        (1000, "ngspice", 900, 2500, 646, 12000),
        (1001, "sh", 1000, 0, 0, 15000),
    ], uptime=160.25)
    # 3146 ticks at 100 a second; started 120 s after boot
    assert runtime.probe_line(proc, start=1001, ticks=100) == "ngspice usage: cpu 31.46 s, wall 40.25 s, pid 1000"
    assert runtime.figures(runtime.probe_line(proc, start=1000, ticks=100)) == (31.46, 40.25)


def test_user_and_system_time_both_count(tmp_path):
    proc = proc_tree(tmp_path, [(50, "ngspice", 1, 100, 0, 0), (51, "ngspice", 1, 0, 100, 0)], uptime=10.0)
    assert runtime.usage(50, proc, ticks=100) == (1.0, 10.0)
    assert runtime.usage(51, proc, ticks=100) == (1.0, 10.0)


def test_name_with_spaces_and_parentheses(tmp_path):
    proc = proc_tree(tmp_path, [(70, "ngspice", 1, 0, 0, 0), (71, "a (b) c", 70, 0, 0, 0)], uptime=1.0)
    assert runtime.simulator(proc, start=71) == 70


def test_probe_without_ngspice_fails(tmp_path):
    proc = proc_tree(tmp_path, [(900, "bash", 1, 5, 5, 100), (1001, "sh", 900, 0, 0, 150)], uptime=10.0)
    with pytest.raises(runtime.UsageError):
        runtime.simulator(proc, start=1001)


def test_garbled_stat_fails(tmp_path):
    (tmp_path / "5").mkdir()
    (tmp_path / "5" / "stat").write_text("5 ngspice S 1\n")
    with pytest.raises(runtime.UsageError):
        runtime.simulator(tmp_path, start=5)


# regulator bench's ripple window and run ends

def test_settling_is_eight_loop_time_constants():
    # 8 / (2 pi 288.8 MHz) = 4.409 ns, and 8 / (2 pi 500 MHz) = 2.546 ns
    assert reg.settle_ps(288.8e6) == 4409
    assert reg.settle_ps(500e6) == 2546


def test_settling_stays_between_its_bounds():
    assert reg.settle_ps(100e6) == reg.SETTLE_PS
    assert reg.settle_ps(2e9) == reg.SETTLE_MIN_PS


@pytest.mark.parametrize("crossing", [0.0, -300e6, math.nan])
def test_settling_needs_a_crossing(crossing):
    with pytest.raises(reg.spice.SimulationError):
        reg.settle_ps(crossing)


@pytest.fixture
def cells(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def test_ring_run_ends_a_cycle_past_its_last_crossing(cells):
    deck = reg.ring_deck(0, 0.56, 1, 2000)
    assert f"rise={3 + reg.RING_CYCLES}\n" in deck
    assert f".meas tran ring_end when v(n1)=0.28 rise={4 + reg.RING_CYCLES}\n" in deck
    assert "set autostop\n" in deck
    assert deck.rstrip().endswith("quit\n.endc\n.end")


def test_ripple_window_follows_the_settling(cells):
    deck = reg.ripple_deck(0, 0.56, 1, 4409)
    assert f"meas tran window_stop when v(n1)=0.28 rise={1 + reg.RING_CYCLES} td=4409p\n" in deck
    assert f".meas tran window_end when v(n1)=0.28 rise={2 + reg.RING_CYCLES} td=4409p\n" in deck
    assert ".tran 1p 10409p 0 1p\n" in deck
    assert "td=6000p" not in deck
