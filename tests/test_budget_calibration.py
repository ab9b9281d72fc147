import math
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "budget"))

import calibration  # noqa: E402
import ring  # noqa: E402

PERIOD = 200e-12


# sampled noise

def window_charges(currents, step, width):
    """Charge of a straight-line current through the samples over windows of `width` samples,
    by the trapezoid rule."""
    windows = len(currents) // width
    charges = []
    for k in range(windows):
        piece = currents[k * width:(k + 1) * width + 1]
        charges.append(np.trapezoid(piece, dx=step))
    return np.array(charges)


@pytest.mark.parametrize("step", [1e-12, 2e-12])
def test_the_samples_carry_the_density(step):
    # white noise of one-sided density S puts a charge variance of S L / 2 in a window L long
    density = 4e-20
    generator = np.random.default_rng(3)
    currents = calibration.sampled_noise(generator, density, step, 400_001)
    width = 100
    charges = window_charges(currents, step, width)
    expected = density * width * step / 2
    error = math.sqrt(2 / len(charges))
    assert np.var(charges) / expected == pytest.approx(1.0, abs=4 * error)
    # half the density is told apart
    halved = calibration.sampled_noise(np.random.default_rng(3), density / 2, step, 400_001)
    assert abs(np.var(window_charges(halved, step, width)) / expected - 1) > 10 * error


def test_the_sample_variance():
    assert calibration.sample_variance(4e-20, 2e-12) == pytest.approx(1e-8, rel=1e-12)
    with pytest.raises(ValueError):
        calibration.sample_variance(-1e-20, 2e-12)
    with pytest.raises(ValueError):
        calibration.sample_variance(1e-20, 0.0)


# jitter growth

def walking_series(growth, cycles, seed, local=0.0, offsets=(0.0, 0.5, 1 / 3, 5 / 6, 2 / 3, 1 / 6)):
    """Crossing times of series a fraction of a cycle apart on one ring whose timing error
    takes an independent step of variance `growth` each cycle, with independent edge noise of
    variance `local` on every crossing."""
    generator = np.random.default_rng(seed)
    fine = 60
    steps = generator.normal(0.0, math.sqrt(growth / fine), cycles * fine + fine)
    walk = np.concatenate(([0.0], np.cumsum(steps)))
    rows = []
    for offset in offsets:
        index = (np.arange(cycles) * fine + round(offset * fine)).astype(int)
        edge = generator.normal(0.0, math.sqrt(local), cycles) if local else 0.0
        rows.append(PERIOD * (np.arange(cycles) + offset) + 3e-9 + walk[index] + edge)
    return np.array(rows)


def test_the_growth_of_a_random_walk_is_found():
    growth = (1e-12) ** 2
    found = [calibration.jitter_growth(walking_series(growth, 400, seed)) for seed in range(40)]
    ratios = np.array([item["growth"] / growth for item in found])
    errors = np.array([item["error"] / growth for item in found])
    assert np.mean(ratios) == pytest.approx(1.0, abs=3 * np.std(ratios) / math.sqrt(len(ratios)))
    # the jackknife's error is about the spread between seeds
    assert np.median(errors) == pytest.approx(np.std(ratios), rel=0.35)
    # a walk with a third more variance lies well outside one seed's error
    larger = calibration.jitter_growth(walking_series(growth * 4 / 3, 400, 99))
    assert larger["growth"] / growth - 1 > 2 * np.median(errors)


def test_a_line_through_the_crossings_takes_out_the_period():
    growth = (1e-12) ** 2
    times = walking_series(growth, 400, 5)
    slower = walking_series(growth, 400, 5) * 1.01
    assert calibration.jitter_growth(slower)["growth"] == pytest.approx(
        calibration.jitter_growth(times)["growth"] * 1.01 ** 2, rel=1e-9)


def test_edge_noise_adds_twice_its_variance():
    growth = (1e-12) ** 2
    plain = calibration.jitter_growth(walking_series(growth, 400, 8))["growth"]
    noisy = calibration.jitter_growth(walking_series(growth, 400, 8, local=0.1 * growth))["growth"]
    assert noisy - plain == pytest.approx(0.2 * growth, abs=0.05 * growth)


@pytest.mark.parametrize("change", ["short", "nan", "blocks"])
def test_jitter_growth_refuses_bad_input(change):
    times = walking_series(1e-24, 60, 1)
    blocks = calibration.BLOCKS
    if change == "short":
        times = times[:, :3]
    elif change == "nan":
        times[2, 7] = np.nan
    elif change == "blocks":
        blocks = 40
    with pytest.raises(ValueError):
        calibration.jitter_growth(times, blocks)


def test_each_series_is_read_in_the_reference_cycle():
    times = walking_series(1e-26, 50, 2)
    # a series that starts a cycle early keeps its crossings within the reference's cycles
    early = np.concatenate(([times[3][0] - PERIOD], times[3]))
    series = [times[0], times[1], times[2], early, times[4], times[5]]
    cycles = calibration.cycle_times(series, times[0], times[0][0])
    assert cycles.shape[0] == 6
    assert np.all(cycles >= times[0][:cycles.shape[1]])
    assert np.all(cycles < times[0][:cycles.shape[1]] + PERIOD)
    assert cycles[3] == pytest.approx(times[3][:cycles.shape[1]], rel=0, abs=1e-18)


# prediction against a phase model

def test_the_prediction_matches_a_phase_model_driven_by_the_samples():
    # a ring whose phase moves by h(phase) times the charge put into each node, with h
    # smooth enough that ten samples a node give its cycle mean
    def shape(phase, node):
        return 3e12 * (0.3 + np.sin(2 * math.pi * (phase - node / 3)))

    positions = (np.arange(10) + 0.5) / 10
    flat = {name: {"position": positions, "h": shape(positions, k),
                   "sources": {"injected": {"white": np.ones(10), "flicker": np.zeros(10)}}}
            for k, name in enumerate(ring.NODES)}
    white = ring.combine(flat)["white"]
    density = 1e-19
    expected = calibration.predicted_growth(white * density, PERIOD)

    step = PERIOD / 100
    cycles = 3000
    generator = np.random.default_rng(11)
    phase_of_step = (np.arange(100) + 0.5) / 100
    kicks = np.zeros((cycles, 100))
    for k in range(3):
        currents = calibration.sampled_noise(generator, density, step, cycles * 100).reshape(cycles, 100)
        kicks += shape(phase_of_step, k) * currents * step
    # phase advance is early timing: -phase / (2 pi f0)
    timing = -np.cumsum(kicks.sum(axis=1)) * PERIOD / (2 * math.pi)
    times = PERIOD * np.arange(cycles) + timing
    found = calibration.jitter_growth(times)
    assert found["growth"] / expected == pytest.approx(1.0, abs=4 * found["error"] / expected)
    # a prediction from the density taken as two-sided would be off by two
    assert abs(found["growth"] / (2 * expected) - 1) > 6 * found["error"] / expected


def test_predicted_growth_of_a_known_white_level():
    # white / f^2 of 1e6 rad^2 Hz at 5 GHz: 2 pi^2 1e6 rad^2 a second, 200 ps a cycle
    expected = 2 * math.pi ** 2 * 1e6 * PERIOD / (2 * math.pi / PERIOD) ** 2
    assert calibration.predicted_growth(1e6, PERIOD) == pytest.approx(expected, rel=1e-12)
    with pytest.raises(ValueError):
        calibration.predicted_growth(0.0, PERIOD)
