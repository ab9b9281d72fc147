import math

import numpy as np
import pytest

import measure


def sine(f, delay=0.0, step=1e-12, stop=4e-9, offset=0.35, amplitude=0.35):
    t = np.arange(0, stop, step)
    return t, offset + amplitude * np.sin(2 * np.pi * f * (t - delay))


def modulated_edges(beta, f_ref=250e6, ratio=20, cycles=12, phase=0.0):
    period = 1 / (ratio * f_ref)
    index = np.arange(cycles * ratio + 7)
    nominal = 3e-9 + index * period
    return nominal + beta / (2 * np.pi) * period * np.sin(2 * np.pi * f_ref * nominal + phase)


# crossings and frequency

def test_frequency_of_a_5_ghz_sine():
    t, v = sine(5e9, delay=37e-12)
    assert measure.frequency(t, v, 0.35) == pytest.approx(5e9, rel=1e-3)
    assert measure.frequency(t, v, 0.35, start=1e-9) == pytest.approx(5e9, rel=1e-3)


def test_frequency_on_an_uneven_grid():
    generator = np.random.default_rng(1)
    t = np.cumsum(generator.uniform(0.2e-12, 1.8e-12, 4000))
    v = 0.35 + 0.35 * np.sin(2 * np.pi * 4e9 * t)
    assert measure.frequency(t, v, 0.35) == pytest.approx(4e9, rel=1e-3)


def test_rise_and_fall_are_not_swapped():
    t, v = sine(5e9, delay=37e-12)
    rise = measure.crossings(t, v, 0.35, "rise")
    fall = measure.crossings(t, v, 0.35, "fall")
    assert rise[:3] == pytest.approx([37e-12, 237e-12, 437e-12], abs=0.05e-12)
    assert fall[:3] == pytest.approx([137e-12, 337e-12, 537e-12], abs=0.05e-12)


def test_crossings_of_a_quiet_line_are_empty():
    t = np.linspace(0, 1e-9, 100)
    assert len(measure.crossings(t, np.zeros_like(t), 0.35)) == 0


def test_frequency_needs_three_cycles():
    t, v = sine(5e9, stop=0.65e-9)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.35)
    t, v = sine(5e9)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.35, start=3.5e-9)


# phase error and lock

def test_lagging_feedback_is_positive():
    ref = np.arange(10) * 4e-9
    assert measure.edge_phase(ref, ref + 30e-12) == pytest.approx(np.full(10, 30e-12))
    assert measure.edge_phase(ref, ref - 30e-12) == pytest.approx(np.full(10, -30e-12))


def test_edge_phase_pairs_the_nearest_edge():
    ref = np.array([4e-9, 8e-9, 12e-9])
    fb = np.array([1e-9, 4.1e-9, 7.8e-9, 10.5e-9, 12.2e-9])
    assert measure.edge_phase(ref, fb) == pytest.approx([0.1e-9, -0.2e-9, 0.2e-9])


def test_slips_count_gained_and_lost_edges():
    ref = 1e-9 + np.arange(40) * 4e-9
    assert measure.feedback_slips(ref, ref + 100e-12) == 0
    lost = np.concatenate((ref[:20] + 100e-12, ref[21:] + 100e-12))
    assert measure.feedback_slips(ref, lost) == -1
    gained = np.sort(np.append(ref + 100e-12, ref[10] + 2e-9))
    assert measure.feedback_slips(ref, gained) == 1
    # edges outside the run are not counted
    assert measure.feedback_slips(ref, np.concatenate(([ref[0] - 3e-9], ref, [ref[-1] + 3e-9]))) == 0


def test_window_entry_is_the_first_cycle_that_stays_inside():
    errors = [800e-12, 500e-12, 300e-12, 400e-12, 200e-12, 100e-12]
    assert measure.window_entry(errors, 374e-12) == 4
    assert measure.window_entry([-e for e in errors], 374e-12) == 4
    assert measure.window_entry(errors[2:], 500e-12) == 0
    assert measure.window_entry(errors[::-1], 374e-12) is None
    with pytest.raises(ValueError):
        measure.window_entry(errors, 0)


def track(cycles=44, start=150e-12):
    return start * np.exp(-np.arange(cycles + 1) / 7.0)


def test_lock_proof_of_a_matching_run():
    model = track()
    proof = measure.lock_proof(model + 1e-12, model, 10, 0, 57)
    assert proof["locked"] == 1
    assert proof["residual_mean"] == pytest.approx(1e-12)
    assert proof["residual_slope"] == pytest.approx(0, abs=1e-18)
    assert proof["bound"] == pytest.approx(5e-12 + 0.01 * 151e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_proof_fails_an_offset_in_either_sign(sign):
    model = track()
    assert measure.lock_proof(model + sign * 7e-12, model, 10, 0, 57)["locked"] == 0
    assert measure.lock_proof(model + sign * 6e-12, model, 10, 0, 57)["locked"] == 1


def test_lock_proof_fails_a_creeping_residual():
    model = track()
    creep = np.zeros_like(model)
    creep[-24:] = 0.2e-12 * np.arange(24)
    proof = measure.lock_proof(model + creep, model, 10, 0, 57)
    assert proof["residual_slope"] == pytest.approx(0.2e-12)
    assert proof["residual_drift"] == pytest.approx(0.2e-12 * 57)
    assert abs(proof["residual_mean"]) < proof["bound"]
    assert proof["locked"] == 0
    assert measure.lock_proof(model + creep, model, 10, 0, 20)["locked"] == 1


def test_lock_proof_needs_lock_held_and_no_slip():
    model = track()
    assert measure.lock_proof(model, model, 0, 0, 57)["locked"] == 0
    assert measure.lock_proof(model, model, 10, -1, 57)["locked"] == 0
    assert measure.lock_proof(model, model, 10, 1, 57)["locked"] == 0


@pytest.mark.parametrize("transistor, model", [
    (None, track()), (track(), None), (track()[:10], track()), (track(), track()[:30]),
    (np.append(track()[:-1], np.nan), track())])
def test_lock_proof_of_garbled_tracks_fails(transistor, model):
    with pytest.raises(ValueError):
        measure.lock_proof(transistor, model, 10, 0, 57)


def test_lock_proof_refuses_garbled_arguments():
    model = track()
    for held, slips, settle in ((-1, 0, 57), (10, 0.5, 57), (10, 0, 0), ("x", 0, 57)):
        with pytest.raises(ValueError):
            measure.lock_proof(model, model, held, slips, settle)


# reference spur

@pytest.mark.parametrize("phase", [0.0, 0.9, 2.3, 4.0])
def test_spur_of_a_known_modulation(phase):
    expected = 20 * math.log10(1e-3 / 2)
    assert measure.spur_dbc(modulated_edges(1e-3, phase=phase), 250e6) == pytest.approx(expected, abs=0.5)


def test_spur_scales_with_beta():
    small = measure.spur_dbc(modulated_edges(1e-3), 250e6)
    large = measure.spur_dbc(modulated_edges(2e-3), 250e6)
    assert large - small == pytest.approx(6.02, abs=0.1)


def test_spur_from_interpolated_crossings():
    f_ref, f_out, beta = 250e6, 5e9, 1e-3
    generator = np.random.default_rng(2)
    t = np.cumsum(generator.uniform(0.5e-12, 1.5e-12, 50000))
    v = 0.35 + 0.35 * np.sin(2 * np.pi * f_out * t + beta * np.sin(2 * np.pi * f_ref * t + 0.4))
    edges = measure.crossings(t, v, 0.35)
    assert measure.spur_dbc(edges, f_ref) == pytest.approx(20 * math.log10(beta / 2), abs=0.5)


def test_clean_clock_reports_the_floor():
    edges = 1e-9 + np.arange(200) * 200e-12
    assert measure.spur_dbc(edges, 250e6) == measure.SPUR_FLOOR_DBC


def test_spur_needs_whole_cycles():
    edges = modulated_edges(1e-3, cycles=7)
    with pytest.raises(ValueError):
        measure.spur_dbc(edges[:150], 250e6)


def test_spur_at_the_window_edge():
    edges = modulated_edges(1e-3, cycles=8)[:160]
    assert measure.spur_dbc(edges, 250e6) == pytest.approx(20 * math.log10(1e-3 / 2), abs=0.5)
    with pytest.raises(ValueError):
        measure.spur_dbc(edges[1:], 250e6)


# supply power

def test_power_sign_follows_ngspice():
    t = np.linspace(0, 10e-9, 11)
    delivering = np.full_like(t, -1e-3)
    assert measure.power_mw(t, delivering, 0.7, 2e-9, 8e-9) == pytest.approx(0.7)
    assert measure.power_mw(t, -delivering, 0.7, 2e-9, 8e-9) == pytest.approx(-0.7)


def test_power_on_an_uneven_grid():
    t = np.array([0, 0.3, 0.35, 1.9, 2.0, 4.7, 6.1, 10.0]) * 1e-9
    current = -(1e-3 + 1e-3 * t / 10e-9)
    vdd = np.full_like(t, 0.7)
    # mean of a ramp over 2.5 to 7.5 ns is its value at 5 ns
    assert measure.power_mw(t, current, vdd, 2.5e-9, 7.5e-9) == pytest.approx(0.7 * 1.5, rel=1e-9)


# worst

def test_worst_in_both_orders():
    assert measure.worst([-40.0, -36.0]) == -36.0
    assert measure.worst([-36.0, -40.0]) == -36.0
    assert measure.worst([1, 0], key=min) == 0
    assert measure.worst([0, 1], key=min) == 0
    assert measure.worst({"tt": 4.1, "ss": 4.7}) == 4.7


# garbled inputs

@pytest.mark.parametrize("t, v", [
    (None, [0, 1]),
    ([], []),
    ([0, 1, 2], [0, float("nan"), 1]),
    ([0, 2, 1], [0, 1, 0]),
    ([0, 1, 1], [0, 1, 0]),
    ([0, 1, 2], [0, 1]),
    (["a", "b"], [0, 1]),
])
def test_garbled_waveform_fails(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5)
    with pytest.raises(ValueError):
        measure.power_mw(t, v, 0.7, 0, 1)


def test_garbled_arguments_fail():
    t, v = sine(5e9)
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.35, "both")
    with pytest.raises(ValueError):
        measure.crossings(t, v, float("nan"))
    with pytest.raises(ValueError):
        measure.edge_phase([], [1e-9])
    with pytest.raises(ValueError):
        measure.edge_phase([1e-9, float("nan")], [1e-9])
    with pytest.raises(ValueError):
        measure.window_entry([0.0, float("nan")], 1e-10)
    with pytest.raises(ValueError):
        measure.feedback_slips([1e-9], [1e-9])
    with pytest.raises(ValueError):
        measure.feedback_slips([1e-9, 5e-9], [2e-9, float("nan")])
    with pytest.raises(ValueError):
        measure.spur_dbc(modulated_edges(1e-3), 0)
    with pytest.raises(ValueError):
        measure.spur_dbc(None, 250e6)
    with pytest.raises(ValueError):
        measure.power_mw(t, -np.ones_like(t), 0.7, 3e-9, 2e-9)
    with pytest.raises(ValueError):
        measure.power_mw(t, -np.ones_like(t), 0.7, 0, 5e-9)
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst([1.0, float("nan")])
    with pytest.raises(ValueError):
        measure.worst([1.0, 2.0], key=sorted)


def test_model_error_of_a_known_track():
    transistor = [150e-12, 80e-12, 40e-12, 20e-12]
    model = [150e-12, 95e-12, 40e-12, 20e-12, 10e-12]
    assert measure.model_error_pct(transistor, model) == pytest.approx(10.0)


def test_model_error_follows_the_first_error_in_both_signs():
    transistor = [-150e-12, -80e-12]
    assert measure.model_error_pct(transistor, [-150e-12, -50e-12]) == pytest.approx(20.0)
    assert measure.model_error_pct([150e-12, 80e-12], [150e-12, 110e-12]) == pytest.approx(20.0)


def test_model_error_catches_a_swapped_sign():
    transistor = [150e-12, 80e-12, 40e-12]
    assert measure.model_error_pct(transistor, [-150e-12, -80e-12, -40e-12]) == pytest.approx(200.0)


@pytest.mark.parametrize("transistor, model", [
    ([150e-12, 80e-12, 40e-12], [150e-12, 80e-12]),
    ([0.0, 80e-12], [0.0, 80e-12]),
    ([150e-12], [150e-12]),
    (None, [1.0, 2.0]),
    ([150e-12, float("nan")], [150e-12, 1e-12]),
])
def test_model_error_of_a_garbled_track_fails(transistor, model):
    with pytest.raises(ValueError):
        measure.model_error_pct(transistor, model)


def test_worst_names_the_sample_in_either_order():
    assert measure.worst_of({"nominal": 3.1, 2: 3.4}) == (2, 3.4)
    assert measure.worst_of({2: 3.4, "nominal": 3.1}) == (2, 3.4)
    assert measure.worst_of({"nominal": 0.91, 3: 0.88}, min) == (3, 0.88)
    assert measure.worst_of({3: 0.88, "nominal": 0.91}, min) == (3, 0.88)


@pytest.mark.parametrize("values", [{}, {1: float("nan")}, {1: 2.0, 2: None}, {1: "fast"}])
def test_worst_refuses_missing_or_garbled_values(values):
    with pytest.raises(ValueError):
        measure.worst_of(values)


def test_worst_refuses_another_key():
    with pytest.raises(ValueError):
        measure.worst_of({1: 2.0}, sorted)


def trapezoid_clock(duty, rise, fall, period=200e-12, cycles=6, step=0.1e-12):
    """A 0 to 0.7 V clock with straight edges whose 0 to 100% times are rise and fall."""
    t = np.arange(0, cycles * period, step)
    phase = np.mod(t, period)
    high = duty * period
    v = np.where(phase < rise, phase / rise,
                 np.where(phase < high, 1.0,
                          np.where(phase < high + fall, 1 - (phase - high) / fall, 0.0)))
    return t, 0.7 * v


@pytest.mark.parametrize("duty, rise, fall", [(0.5, 20e-12, 20e-12), (0.4, 10e-12, 30e-12),
                                              (0.6, 30e-12, 10e-12)])
def test_clock_shape_of_a_known_clock(duty, rise, fall):
    t, v = trapezoid_clock(duty, rise, fall)
    found_duty, found_rise, found_fall = measure.clock_shape(t, v, 0.0, 0.7, 100e-12, 1000e-12)
    # the mid level is crossed half a rise after the period starts and half a fall after the high
    # plateau ends
    expected = (duty * 200e-12 + fall / 2 - rise / 2) / 200e-12
    assert found_duty == pytest.approx(expected, rel=1e-3)
    assert found_rise == pytest.approx(0.6 * rise, rel=1e-3, abs=0)
    assert found_fall == pytest.approx(0.6 * fall, rel=1e-3, abs=0)


def test_clock_shape_refuses_a_flat_line_and_swapped_levels():
    t = np.linspace(0, 1e-9, 1001)
    with pytest.raises(ValueError):
        measure.clock_shape(t, np.zeros_like(t), 0.0, 0.7, 0.0, 1e-9)
    t, v = trapezoid_clock(0.5, 20e-12, 20e-12)
    with pytest.raises(ValueError):
        measure.clock_shape(t, v, 0.7, 0.0, 100e-12, 1000e-12)
