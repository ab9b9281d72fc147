import math

import numpy as np
import pytest

import parked

N = 20


def clock_and_fb(periods, delay=60e-12, ratio=N, start=0.1e-9, skip=()):
    """A clock whose period follows `periods` (one value a cycle), and an FB edge `delay` after
    every ratio-th clock edge, except the FB edges whose index is in skip."""
    clock = start + np.concatenate([[0.0], np.cumsum(periods)])
    triggers = clock[ratio::ratio]
    fb = np.array([edge + delay for k, edge in enumerate(triggers) if k not in skip])
    return clock, fb[fb < clock[-1]]


# gaps

def test_gaps_include_the_span_to_the_end():
    gaps = parked.fb_gaps([1e-9, 5e-9, 9e-9], 30e-9)
    assert np.allclose(gaps, [4e-9, 4e-9, 21e-9])


def test_an_fb_that_stops_reads_as_one_long_gap():
    clock, fb = clock_and_fb(np.full(400, 0.2e-9))
    stop = clock[-1] + parked.FB_GAP_LIMIT
    assert max(parked.fb_gaps(fb, stop)) > parked.FB_GAP_LIMIT


@pytest.mark.parametrize("edges, stop", [
    (None, 1e-9), ([], 1e-9), ([2e-9, 1e-9], 5e-9), ([1e-9, math.nan], 5e-9), ([1e-9, 2e-9], 1.5e-9),
])
def test_garbled_gaps_fail(edges, stop):
    with pytest.raises(ValueError):
        parked.fb_gaps(edges, stop)


# counts per FB edge

def test_a_slowing_clock_counts_twenty_a_period():
    periods = np.linspace(0.2e-9, 2e-9, 600)
    clock, fb = clock_and_fb(periods)
    delay = parked.divider_delay(clock, fb)
    assert delay == pytest.approx(60e-12)
    counts, stopped = parked.fb_counts(clock, fb, delay, N, clock[-1])
    assert set(counts.tolist()) == {N}
    assert not stopped
    assert parked.miscounts(counts, stopped, N) == 0


def test_an_fb_edge_late_by_one_clock_is_two_miscounts():
    clock, fb = clock_and_fb(np.full(400, 0.25e-9))
    fb[5:] += 0.25e-9
    fb[6:] -= 0.25e-9
    counts, stopped = parked.fb_counts(clock, fb, 60e-12, N, clock[-1])
    assert counts.tolist().count(N + 1) == 1
    assert counts.tolist().count(N - 1) == 1
    assert parked.miscounts(counts, stopped, N) == 2


def test_a_missing_fb_edge_is_a_miscount():
    clock, fb = clock_and_fb(np.full(400, 0.25e-9), skip=(7,))
    counts, stopped = parked.fb_counts(clock, fb, 60e-12, N, clock[-1])
    assert 2 * N in counts.tolist()
    assert parked.miscounts(counts, stopped, N) == 1


def test_a_divider_that_stops_while_the_clock_runs_is_a_miscount():
    clock, fb = clock_and_fb(np.full(400, 0.25e-9))
    fb = fb[:8]
    counts, stopped = parked.fb_counts(clock, fb, 60e-12, N, clock[-1])
    assert stopped
    assert parked.miscounts(counts, stopped, N) == 1


def test_a_run_that_ends_before_the_next_fb_edge_is_no_miscount():
    clock, fb = clock_and_fb(np.full(400, 0.25e-9))
    end = fb[-1] - 60e-12 + N * 0.25e-9 + 30e-12
    clock = clock[clock < end]
    counts, stopped = parked.fb_counts(clock, fb, 60e-12, N, end)
    assert not stopped


def test_counting_by_nineteen_fails():
    clock, fb = clock_and_fb(np.full(400, 0.25e-9), ratio=19)
    counts, stopped = parked.fb_counts(clock, fb, 60e-12, N, clock[-1])
    assert parked.miscounts(counts, stopped, N) == len(counts)


@pytest.mark.parametrize("delay", [-1e-12, 6e-9])
def test_a_delay_outside_the_period_fails(delay):
    clock, fb = clock_and_fb(np.full(400, 0.25e-9))
    with pytest.raises(ValueError):
        parked.fb_counts(clock, fb, delay, N, clock[-1])


def test_fractional_counts_fail():
    with pytest.raises(ValueError):
        parked.miscounts(np.array([20.0, 20.0]), False, N)


# first fault

def test_no_fault_in_a_clean_record():
    clock, fb = clock_and_fb(np.full(400, 0.25e-9))
    counts, stopped = parked.fb_counts(clock, fb, 60e-12, N, clock[-1])
    assert parked.first_fault(fb, counts, stopped, N, parked.FB_GAP_LIMIT, clock[-1]) is None


def test_the_first_fault_is_the_earliest():
    clock, fb = clock_and_fb(np.full(400, 0.25e-9), skip=(9,))
    fb[4:] += 0.25e-9
    counts, stopped = parked.fb_counts(clock, fb, 60e-12, N, clock[-1])
    assert parked.first_fault(fb, counts, stopped, N, parked.FB_GAP_LIMIT, clock[-1]) == fb[4]


def test_a_long_gap_is_a_fault_at_its_start():
    fb = np.array([10e-9, 15e-9, 20e-9, 2000e-9, 2005e-9])
    counts = np.full(4, N)
    assert parked.first_fault(fb, counts, False, N, parked.FB_GAP_LIMIT, 2010e-9) == 20e-9


# pump floor

def test_floor_settled():
    t = np.linspace(0, 30e-9, 301)
    vctrl = 0.4 * np.exp(-t / 2e-9)
    floor, moved = parked.settled_floor(t, vctrl)
    assert floor == pytest.approx(0.0, abs=1e-6)


def test_floor_still_falling_fails():
    t = np.linspace(0, 30e-9, 301)
    vctrl = 0.4 - 0.01 * t / 1e-9
    with pytest.raises(parked.spice.SimulationError):
        parked.settled_floor(t, vctrl)


# the floor's settled level

def held_ring(top=0.175, bottom=0.145, stop=300e-9, period=30e-9):
    t = np.linspace(0, stop, 30001)
    supply = top + (bottom - top) * t / stop
    drawn = 50e-6 * np.exp((supply - 0.16) / 0.02)
    return t, supply, -drawn, np.arange(period, stop, period)


def test_the_hold_starts_where_the_currents_meet():
    t, supply, current, ring = held_ring()
    levels = np.linspace(0.14, 0.18, 81)
    sourced = 50e-6 * np.exp(-(levels - 0.16) / 0.01)
    level, period = parked.balance(levels, sourced, t, supply, current, ring)
    assert level == pytest.approx(0.16, abs=0.5e-3)
    assert period == pytest.approx(30e-9)


def test_currents_that_never_meet_fail():
    t, supply, current, ring = held_ring()
    levels = np.linspace(0.14, 0.18, 81)
    with pytest.raises(parked.spice.SimulationError):
        parked.balance(levels, np.full(len(levels), 1e-6), t, supply, current, ring)
