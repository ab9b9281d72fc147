import math

import numpy as np
import pytest

import divider

VDD = 0.7


def fb_edges(ratio, count, first=13, lag=0.3, period=1e-9, start=0.0):
    return start + (first + lag + ratio * np.arange(count)) * period


# counting fb periods

def test_sixteen_cycles_a_period():
    clock = np.arange(200) * 1e-9
    cycles = divider.fb_cycles(clock, fb_edges(16, 5))
    assert cycles.tolist() == [16, 16, 16, 16]
    assert divider.miscounts(cycles, 16) == 0


def test_one_cycle_too_many_is_counted():
    clock = np.arange(200) * 1e-9
    cycles = divider.fb_cycles(clock, fb_edges(17, 5))
    assert cycles.tolist() == [17, 17, 17, 17]
    assert divider.miscounts(cycles, 16) == 4


def test_one_short_period_is_one_miscount():
    clock = np.arange(200) * 1e-9
    edges = fb_edges(16, 5)
    edges[3:] -= 1e-9
    cycles = divider.fb_cycles(clock, edges)
    assert cycles.tolist() == [16, 16, 15, 16]
    assert divider.miscounts(cycles, 16) == 1


def test_fb_close_to_a_clock_edge_counts_whole_periods():
    clock = np.arange(200) * 1e-9
    wobble = np.array([0.03, -0.03, 0.03, -0.03, 0.03]) * 1e-9
    cycles = divider.fb_cycles(clock, fb_edges(20, 5, lag=0.0) + wobble)
    assert cycles.tolist() == [20, 20, 20, 20]


@pytest.mark.parametrize("clock, fb", [
    (None, [13.3e-9, 29.3e-9]),
    (np.arange(100) * 1e-9, None),
    (np.arange(100) * 1e-9, [13.3e-9]),
    (np.append(np.arange(99) * 1e-9, math.nan), [13.3e-9, 29.3e-9]),
    (np.arange(100) * 1e-9, [29.3e-9, 13.3e-9]),
    (np.arange(100) * 1e-9, [13.3e-9, 129.3e-9]),
    (np.arange(100) * 1e-9, "13.3e-9 29.3e-9"),
])
def test_garbled_edges_fail(clock, fb):
    with pytest.raises(ValueError):
        divider.fb_cycles(clock, fb)


@pytest.mark.parametrize("cycles", [None, [], [16.0, 16.0], [[16, 16]], "16"])
def test_miscounts_needs_whole_counts(cycles):
    with pytest.raises(ValueError):
        divider.miscounts(cycles, 16)


# a whole run

def run_waveforms(spacing=0, restarts=None, edges=divider.PERIODS + 1):
    """Clock, fb and rst of a divider run at 1 GHz that counts each ratio plus spacing and
    gives edges fb edges after each restart."""
    ghz = 1.0
    period = 1e-9 / ghz
    releases, ends, stop = divider.schedule(ghz)
    t = np.arange(0, stop, 5e-12)
    start = divider.CLOCK_START_NS * 1e-9
    clock = VDD / 2 + VDD / 2 * np.sin(2 * np.pi * (t - start) / period)
    rst = np.full_like(t, VDD)
    fb = np.zeros_like(t)
    for (ratio, _, _), release, end in list(zip(divider.RATIOS, releases, ends))[:restarts]:
        rst[(t > release) & (t < end)] = 0
        for edge in (release + fb_edges(ratio + spacing, divider.PERIODS + 1, lag=-0.2))[:edges]:
            fb[(t >= edge) & (t < edge + 3 * period)] = VDD
    return t, clock, fb, rst


def test_a_whole_run_counts_every_ratio():
    _, results = divider.count_run(*run_waveforms(), VDD)
    assert [ratio for ratio, _, _ in results] == [16, 20, 24]
    for ratio, cycles, latency in results:
        assert cycles.tolist() == [ratio] * divider.PERIODS
        assert latency == 13


def test_a_whole_run_one_cycle_long_is_caught():
    _, results = divider.count_run(*run_waveforms(spacing=1), VDD)
    assert sum(divider.miscounts(cycles, ratio) for ratio, cycles, _ in results) == 3 * divider.PERIODS


@pytest.mark.parametrize("edges, wrong", [(2, 1), (1, 2), (0, 2)])
def test_a_divider_that_stops_counts_its_missing_periods(edges, wrong):
    _, results = divider.count_run(*run_waveforms(edges=edges), VDD)
    for ratio, cycles, latency in results:
        assert divider.miscounts(cycles, ratio) == wrong
        assert (latency is None) == (edges == 0)


def test_a_missing_restart_fails():
    with pytest.raises(ValueError):
        divider.count_run(*run_waveforms(restarts=2), VDD)


# ring frequency

SETTLE_NS = divider.RING_SETTLE_NS["bottom"]


def ring(ghz, chirp=0.0, stop=None):
    stop = stop or SETTLE_NS * 1e-9 + 10e-9 / ghz
    t = np.arange(0, stop, 1e-12)
    phase = 2 * np.pi * ghz * 1e9 * t * (1 + chirp * t / stop)
    return t, VDD / 2 + VDD / 2 * np.sin(phase)


def test_reach_of_a_settled_ring():
    frequency, drift = divider.reach(*ring(2.0), VDD, 5.0, SETTLE_NS)
    assert frequency == pytest.approx(2e9, rel=1e-4)
    assert abs(drift) < 1e-4


def test_reach_shows_a_moving_ring():
    _, drift = divider.reach(*ring(2.0, chirp=0.05), VDD, 5.0, SETTLE_NS)
    assert abs(drift) > divider.RING_DRIFT


def test_reach_needs_its_cycles_after_settling():
    with pytest.raises(ValueError):
        divider.reach(*ring(2.0, stop=SETTLE_NS * 1e-9 + 2e-9), VDD, 5.0, SETTLE_NS)


def test_reach_refuses_a_ring_too_fast_for_its_step():
    with pytest.raises(ValueError):
        divider.reach(*ring(20.0), VDD, 5.0, SETTLE_NS)


def test_releases_fall_midway_between_clock_edges():
    releases, ends, stop = divider.schedule(4.0)
    cycle = 0.25e-9
    offsets = [(release - divider.CLOCK_START_NS * 1e-9) / cycle % 1 for release in releases]
    assert offsets == pytest.approx([0.5] * len(releases))
    assert all(end > release for release, end in zip(releases, ends)) and stop > ends[-1]


# floating bank units

def test_every_unit_floats_at_code_0_and_none_at_code_16():
    assert divider.floating_units(0) == [f"b{row}{position}" for row in range(4) for position in range(4)]
    assert divider.floating_units(16) == []


def test_units_switch_on_along_the_snake():
    assert divider.floating_units(1)[0] == "b01"
    assert "b00" not in divider.floating_units(1)
    # row 1 runs reversed, so its first unit on is the last in the netlist
    on = set(divider.floating_units(4)) - set(divider.floating_units(5))
    assert on == {"b13"}
    assert divider.floating_units(15) == ["b30"]
    assert [len(divider.floating_units(code)) for code in range(17)] == list(range(16, -1, -1))


@pytest.mark.parametrize("code", [-1, 17, 2.0, "3", None])
def test_a_code_outside_the_bank_fails(code):
    with pytest.raises(ValueError):
        divider.floating_units(code)


def test_the_top_ring_presets_its_floating_units(monkeypatch):
    monkeypatch.setattr(divider.spice, "preamble", lambda: "")
    deck = divider.ring_deck(0, 0.56, 4.0, 6.0, 1.2, VDD)
    presets = [word for line in deck.splitlines() if line.startswith(".ic") for word in line.split()[1:]]
    assert len(presets) == 48
    assert "v(xbank.b21n3)=0.25" in presets
    assert all(word.endswith("=0.25") for word in presets)
    bottom = divider.ring_deck(16, 0.40, 6.0, 0.9, 4.0, VDD)
    assert ".ic" not in bottom
    assert "tran 4.0p 1.4889e-08 0 4.0p" in bottom


def test_a_ring_run_ends_on_its_count(monkeypatch):
    monkeypatch.setattr(divider.spice, "preamble", lambda: "")
    deck = divider.ring_deck(16, 0.40, 6.0, 0.9, 4.0, VDD)
    assert "autostop" in next(line for line in deck.splitlines() if line.startswith(".options"))
    count = next(line for line in deck.splitlines() if line.startswith(".meas"))
    assert f"rise={divider.RING_CYCLES + 2}" in count and "td=6n" in count and "v(clkdiv)=0.35" in count


# divider clock

def test_ends_and_shares():
    shares = {end: share for end, _, _, share in divider.ENDS}
    assert shares == {"top": 1.1, "bottom": 0.9}


@pytest.mark.parametrize("ghz, step", [(1.0, 50e-12), (12.5, 4e-12)])
def test_divider_steps_are_a_twentieth_of_a_cycle(monkeypatch, ghz, step):
    monkeypatch.setattr(divider.spice, "preamble", lambda: "")
    deck = divider.divider_deck(ghz)
    words = next(line for line in deck.splitlines() if line.startswith(".tran ")).split()
    assert float(words[4]) == pytest.approx(step, rel=1e-3)
    assert float(words[2]) == pytest.approx(divider.schedule(ghz)[2], rel=1e-4)


def test_reach_ignores_the_cycles_before_settling():
    t = np.arange(0, 16e-9, 1e-12)
    settle = 10.2e-9
    phase = np.where(t < settle, 2 * np.pi * 1e9 * t, 2 * np.pi * (1e9 * settle + 2e9 * (t - settle)))
    clkdiv = VDD / 2 + VDD / 2 * np.sin(phase)
    frequency, _ = divider.reach(t, clkdiv, VDD, 2.0, settle * 1e9)
    assert frequency == pytest.approx(2e9, rel=1e-4)
    early, _ = divider.reach(t[t < settle], clkdiv[t < settle], VDD, 2.0, 0.0)
    assert early == pytest.approx(1e9, rel=1e-4)


def test_a_missing_restart_is_only_awaited_while_the_run_goes_on():
    t, clock, fb, rst = run_waveforms()
    releases, ends, _ = divider.schedule(1.0)
    cut = t < ends[1] + 1e-9
    _, results = divider.count_run(t[cut], clock[cut], fb[cut], rst[cut], VDD, ended=False)
    assert [ratio for ratio, _, _ in results] == [16, 20]
    cut = t < ends[1] - 1e-9
    _, results = divider.count_run(t[cut], clock[cut], fb[cut], rst[cut], VDD, ended=False)
    assert [ratio for ratio, _, _ in results] == [16]


def watched_run(monkeypatch, waves, stall_with_trap=False, stop=True):
    """Replace the streamed run: a trapezoidal run may stall, and the watch sees the waveforms."""
    decks = []

    def run_watched(name, deck, watch):
        decks.append(deck)
        if stall_with_trap and "method=trap" in deck:
            raise divider.spice.SimulationError(f"{name}: doAnalyses: TRAN:  Timestep too small; time = 5.8e-09")
        ended = watch("streamed")
        assert ended == stop
        return "", ended

    monkeypatch.setattr(divider.spice, "run_watched", run_watched)
    monkeypatch.setattr(divider.spice, "preamble", lambda: "")
    monkeypatch.setattr(divider, "waveforms", lambda path, names, partial=False: (waves[0], waves[1:]))
    return decks


def test_a_run_ends_at_its_first_miscount(monkeypatch):
    t, clock, fb, rst = run_waveforms(spacing=1)
    _, ends, _ = divider.schedule(1.0)
    cut = t < ends[0] + 1e-9
    watched_run(monkeypatch, (t[cut], clock[cut], fb[cut], rst[cut]))
    _, results, stopped, note = divider.divider_run("divider_top", 1.0, VDD)
    assert stopped and note is None
    assert [(ratio, divider.miscounts(cycles, ratio)) for ratio, cycles, _ in results] == [(16, divider.PERIODS)]


def test_a_run_that_counts_right_goes_to_its_end(monkeypatch):
    t, clock, fb, rst = run_waveforms()
    _, ends, _ = divider.schedule(1.0)
    cut = t < ends[0] + 1e-9
    watched_run(monkeypatch, (t[cut], clock[cut], fb[cut], rst[cut]), stop=False)
    monkeypatch.setattr(divider, "waveforms", lambda path, names, partial=False: (t, [clock, fb, rst]))
    monkeypatch.setenv("SIGNOFF_DIR", "run")
    _, results, stopped, _ = divider.divider_run("divider_top", 1.0, VDD)
    assert not stopped
    assert [ratio for ratio, _, _ in results] == [16, 20, 24]


def test_a_stalled_run_is_run_again_with_gear(monkeypatch):
    t, clock, fb, rst = run_waveforms(spacing=1)
    decks = watched_run(monkeypatch, (t, clock, fb, rst), stall_with_trap=True)
    _, _, stopped, note = divider.divider_run("divider_bottom", 2.0, VDD)
    assert stopped and "Gear" in note
    assert ["method=trap" in deck for deck in decks] == [True, False]
    assert "method=gear" in decks[1]


@pytest.mark.parametrize("message", ["ngspice exited 1", "Timestep too small"])
def test_any_other_failure_or_a_second_stall_fails_the_run(monkeypatch, message):
    """A failure other than a stall fails at once; a stall fails when the Gear run stalls too."""
    def run_watched(name, deck, watch):
        raise divider.spice.SimulationError(f"{name}: {message}")

    monkeypatch.setattr(divider.spice, "run_watched", run_watched)
    monkeypatch.setattr(divider.spice, "preamble", lambda: "")
    with pytest.raises(divider.spice.SimulationError):
        divider.divider_run("divider_top", 8.0, VDD)
