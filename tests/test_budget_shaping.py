import math
import sys

import numpy as np
import pytest
from scipy.linalg import expm

import loop
import run
from conftest import ROOT

sys.path.insert(0, str(ROOT / "budget"))

import noise  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_tt.params"

# the band code and trim that the model's own search and calibration end on at tt, N = 20
CODE, TRIM, N = 5, 40, 20

SETTLE_CYCLES = 600
WINDOW_CYCLES = 500
SUBSTEPS = 16
TONE_AMPLITUDE = 1e-3

# No two tones sum or differ by a multiple of f_ref, so no image of one lands on another. The
# oscillator's set runs past f_ref / 2.
REFERENCE_TONES = np.array(run.TONES) * 0.5e6
OSCILLATOR_TONES = np.array([1, 2, 4, 6, 8, 10, 12, 14, 16, 20, 24, 30, 40, 60, 100, 160]) * 1e6


def tt_loop():
    params = run.read_params(PARAMS)
    _, kvco = run.lock_volts(params, CODE, N)
    return {"r1": params["r1"], "c1": params["c1"], "c2": params["c2"],
            "icp": TRIM * params["icp_unit"], "kvco": kvco, "n": N, "f_reg": params["reg_pole_hz"],
            "f_ref": params["f_ref"], "delay": params["div_delay_s"]}


def continuous_transfers(f, trimmed):
    """The continuous form with half a period added to the divider's delay."""
    g = loop.open_loop(f, trimmed["r1"], trimmed["c1"], trimmed["c2"], trimmed["icp"], trimmed["kvco"],
                       trimmed["n"], trimmed["f_reg"], trimmed["delay"] + 0.5 / trimmed["f_ref"])
    return {"reference": g / (1 + g), "oscillator": 1 / (1 + g)}


def stepped_loop(trimmed, reference_tones=np.zeros(0), oscillator_tones=np.zeros(0)):
    """The loop stepped in time on its own state equations, with REF edges phase modulated by
    reference_tones and the ring's phase by oscillator_tones (Hz), each of TONE_AMPLITUDE rad at
    the output. Returns the output phase's response at every tone over the window.

    State: the C2 node, the C1 node, the ring supply and the ring's phase. Each REF edge drops the
    charge Icp te on the C2 node, te read from the output phase the divider's delay before it.
    """
    r1, c1, c2 = trimmed["r1"], trimmed["c1"], trimmed["c2"]
    pole = 2 * math.pi * trimmed["f_reg"]
    period = 1 / trimmed["f_ref"]
    delay = trimmed["delay"]
    f0 = trimmed["n"] * trimmed["f_ref"]
    step = period / SUBSTEPS
    assert delay < step
    a = np.array([[-1 / (r1 * c2), 1 / (r1 * c2), 0, 0],
                  [1 / (r1 * c1), -1 / (r1 * c1), 0, 0],
                  [pole, 0, -pole, 0],
                  [0, 0, 2 * math.pi * trimmed["kvco"], 0]])
    sub, before, after = expm(a * step), expm(a * (step - delay)), expm(a * delay)
    charge = np.array([1 / c2, 0, 0, 0]) * trimmed["icp"] / (2 * math.pi * f0)

    rng = np.random.default_rng(3)
    tones = np.concatenate([reference_tones, oscillator_tones])
    phases = rng.uniform(0, 2 * math.pi, len(tones))
    at_reference = slice(0, len(reference_tones))
    at_oscillator = slice(len(reference_tones), len(tones))

    def reference(t):
        return TONE_AMPLITUDE * np.sin(2 * math.pi * reference_tones * t + phases[at_reference]).sum()

    def oscillator(t):
        return TONE_AMPLITUDE * np.sin(2 * math.pi * oscillator_tones * t + phases[at_oscillator]).sum()

    # edges and the output samples between them
    state = np.zeros(4)
    fed_back = 0.0
    times, output = [], []
    for k in range(SETTLE_CYCLES + WINDOW_CYCLES):
        edge = k * period
        state = state + charge * (reference(edge) - fed_back)
        for j in range(SUBSTEPS):
            if k >= SETTLE_CYCLES:
                times.append(edge + j * step)
                output.append(state[3] + oscillator(edge + j * step))
            if j < SUBSTEPS - 1:
                state = sub @ state
        state = before @ state
        fed_back = state[3] + oscillator(edge + period - delay)
        state = after @ state

    # every tone, an offset and a drift fitted over the window
    t = np.array(times)
    columns = [np.ones_like(t), t - t.mean()]
    for f in tones:
        columns += [np.cos(2 * math.pi * f * t), np.sin(2 * math.pi * f * t)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), np.array(output), rcond=None)
    measured = (fit[2::2] - 1j * fit[3::2]) / (TONE_AMPLITUDE * np.exp(1j * (phases - math.pi / 2)))
    return measured[at_reference], measured[at_oscillator]


@pytest.fixture(scope="module")
def stepped():
    trimmed = tt_loop()
    reference, _ = stepped_loop(trimmed, reference_tones=REFERENCE_TONES)
    _, oscillator = stepped_loop(trimmed, oscillator_tones=OSCILLATOR_TONES)
    return trimmed, np.abs(reference), np.abs(oscillator)


def worst_error(transfers, trimmed, stepped_reference, stepped_oscillator):
    reference = np.abs(transfers(REFERENCE_TONES, trimmed)["reference"])
    oscillator = np.abs(transfers(OSCILLATOR_TONES, trimmed)["oscillator"])
    return max(np.max(np.abs(reference / stepped_reference - 1)),
               np.max(np.abs(oscillator / stepped_oscillator - 1)))


def budget_transfers(f, trimmed):
    return {"reference": noise.reference_transfer(f, trimmed),
            "oscillator": noise.oscillator_transfer(f, trimmed)}


def test_shaping_follows_the_stepped_loop(stepped):
    trimmed, reference, oscillator = stepped
    assert worst_error(budget_transfers, trimmed, reference, oscillator) < 0.002

    peaking, bandwidth = run._response_figures(REFERENCE_TONES, reference)
    response = noise.response(trimmed)
    assert response["bw_hz"] == pytest.approx(bandwidth, rel=0.005)
    assert response["peaking_db"] == pytest.approx(peaking, abs=0.02)


def test_continuous_form_misses_the_stepped_loop(stepped):
    trimmed, reference, oscillator = stepped
    assert worst_error(continuous_transfers, trimmed, reference, oscillator) > 0.05

    _, bandwidth = run._response_figures(REFERENCE_TONES, reference)
    form = loop.response(trimmed["r1"], trimmed["c1"], trimmed["c2"], trimmed["icp"], trimmed["kvco"],
                         N, trimmed["f_reg"], trimmed["delay"] + 0.5 / trimmed["f_ref"])
    assert form["bw_hz"] / bandwidth - 1 > 0.1


def test_fb_edges_against_the_model_bench():
    # the model bench reads FB edges against REF, as the sampled loop's L / (1 + L)
    trimmed = tt_loop()
    bench = run.closed_loop(PARAMS, N, {"n": N, "code": CODE, "trim": TRIM})
    response = noise.response(trimmed)
    # the tt parameter file's loop at code 5 and trim 40 (regenerated on commit 17e505c)
    assert bench["bw_hz"] == pytest.approx(10.08e6, rel=0.005)
    assert response["bw_hz_fb"] == pytest.approx(bench["bw_hz"], rel=0.01)
    assert response["peaking_db_fb"] == pytest.approx(bench["peaking_db"], abs=0.02)
    assert abs(bench["bw_hz_closed_form"] / bench["bw_hz"] - 1) > 0.05


def test_sampled_gain_is_the_alias_sum_of_the_continuous_gain():
    trimmed = tt_loop()
    args = [trimmed[key] for key in ("r1", "c1", "c2", "icp", "kvco", "n")]
    f = np.array([1e5, 3e6, 1e7, 6e7, 1.2e8, 2e8, 4e8])
    sampled = loop.sampled_open_loop(f, *args, trimmed["f_ref"], trimmed["f_reg"], trimmed["delay"])
    images = sum(loop.open_loop(f + k * trimmed["f_ref"], *args, trimmed["f_reg"], trimmed["delay"])
                 for k in range(-3000, 3001))
    assert np.max(np.abs(sampled / images - 1)) < 1e-6


def test_folded_oscillator_noise_is_small():
    # what the budget leaves out: a 1 / f^2 density near each multiple of f_ref, through H / N
    trimmed = tt_loop()
    f = noise.grid()
    direct = np.trapezoid(np.abs(noise.oscillator_transfer(f, trimmed)) ** 2 / f ** 2, f)
    through = np.abs(noise.reference_transfer(f, trimmed)) ** 2
    folded = sum(np.trapezoid(through / (f - k * trimmed["f_ref"]) ** 2, f)
                 for k in range(-400, 401) if k)
    assert 0 < folded / direct < 0.003


def test_unstable_sampled_loop_fails():
    trimmed = tt_loop()
    with pytest.raises(loop.UnstableLoop):
        noise.response(dict(trimmed, icp=60 * trimmed["icp"]))


def test_sampled_sources_stop_short_of_half_the_reference():
    trimmed = tt_loop()
    with pytest.raises(ValueError):
        noise.pump(np.array([1e6, 130e6]), 1e-22, 0.01, trimmed)
    with pytest.raises(ValueError):
        noise.input_edges(np.array([1e6, 125e6]), 1e-30, 5e9, trimmed)
    with pytest.raises(ValueError):
        noise.response(dict(trimmed, delay=4e-9))
