import math
import sys

import numpy as np
import pytest
from scipy import integrate

from conftest import ROOT

sys.path.insert(0, str(ROOT / "budget"))

import noise  # noqa: E402

F0 = 5e9
KVCO = 24.6e9
REGULATOR = 8e-9


def approx(expected, rel=1e-6):
    """pytest.approx with no absolute floor, since these values lie far below its 1e-12."""
    return pytest.approx(expected, rel=rel, abs=0)


# sampled far above the loop, where the sampled loop is the continuous one within 0.02%
FAST_REFERENCE = 250e9


def plain_loop(bandwidth, zeta, kvco=KVCO, n=20, c1=240e-12):
    """Icp and R1 of a loop with no C2, delay or regulator pole, for a -3 dB bandwidth."""
    b = 1 + 2 * zeta ** 2
    wn = 2 * math.pi * bandwidth / math.sqrt(b + math.sqrt(b ** 2 + 1))
    icp = wn ** 2 * n * c1 / kvco
    return {"r1": 2 * zeta / (c1 * wn), "c1": c1, "c2": 0.0, "icp": icp, "kvco": kvco, "n": n,
            "f_reg": None, "f_ref": FAST_REFERENCE, "delay": 0.0}, wn / (2 * math.pi)


def regulator_jitter(trimmed, kvco=KVCO):
    f = noise.grid()
    density = noise.oscillator_input(f, REGULATOR ** 2, kvco)
    return noise.jitter_s(f, density * np.abs(noise.oscillator_transfer(f, trimmed)) ** 2, F0)


def closed_form_jitter(bandwidth, zeta, band=noise.BAND):
    """(Kvco v / f)^2 |s^2 / (s^2 + 2 zeta wn s + wn^2)|^2 integrated over the band by quadrature."""
    _, fn = plain_loop(bandwidth, zeta)

    def integrand(x):
        return x ** 2 / ((1 - x ** 2) ** 2 + (2 * zeta * x) ** 2)

    low, high = (edge / fn for edge in band)
    value, _ = integrate.quad(integrand, low, high, limit=200, points=[1.0])
    return KVCO * REGULATOR * math.sqrt(value / fn) / (2 * math.pi * F0)


@pytest.mark.parametrize("zeta", [0.707, 1.3, 2.0])
def test_regulator_noise_through_plain_loop(zeta):
    trimmed, _ = plain_loop(10e6, zeta)
    assert regulator_jitter(trimmed) == approx(closed_form_jitter(10e6, zeta), rel=0.005)


def test_regulator_case_of_the_review():
    # flat 8 nV/rtHz at 24.6 GHz/V through a 10 MHz loop with damping 1.3 reads 2.58 ps over
    # 10 kHz to 100 MHz (2.66 ps over every frequency, Kvco v sqrt(pi / (4 zeta fn)) / (2 pi f0)).
    # The design review first gave 3.2 ps for this case, which was its own error: that figure
    # takes the natural frequency as the bandwidth over 1 + 2 zeta^2 (2.28 MHz), where the -3 dB
    # relation of the type-II loop gives fn = BW / 2.98 (3.36 MHz).
    trimmed, fn = plain_loop(10e6, 1.3)
    assert fn == approx(10e6 / 2.98, rel=0.002)
    unbounded = KVCO * REGULATOR * math.sqrt(math.pi / (4 * 1.3 * fn)) / (2 * math.pi * F0)
    assert unbounded == approx(2.66e-12, rel=0.01)
    assert regulator_jitter(trimmed) == approx(2.58e-12, rel=0.05)
    assert regulator_jitter(trimmed) == approx(closed_form_jitter(10e6, 1.3), rel=0.005)


def test_factor_two_in_gain_is_caught():
    trimmed, _ = plain_loop(10e6, 1.3)
    expected = closed_form_jitter(10e6, 1.3)
    doubled_conversion = regulator_jitter(trimmed, kvco=2 * KVCO)
    doubled_loop = regulator_jitter(dict(trimmed, kvco=2 * KVCO))
    assert doubled_conversion / expected == approx(2.0, rel=0.01)
    assert abs(doubled_loop / expected - 1) > 0.2


def test_swapped_sign_of_the_loop_is_caught(monkeypatch):
    trimmed, _ = plain_loop(10e6, 1.3)
    expected = closed_form_jitter(10e6, 1.3)
    for name in ("open_loop", "sampled_open_loop"):
        original = getattr(noise.loop, name)
        monkeypatch.setattr(noise.loop, name, lambda *args, original=original: -original(*args))
    assert abs(regulator_jitter(trimmed) / expected - 1) > 0.05


def test_pump_noise_at_low_offsets():
    trimmed, _ = plain_loop(10e6, 1.3)
    f = np.array([1e3, 2e3])
    density = noise.pump(f, 1e-22, 0.01, trimmed)
    expected = (2 * math.pi * 20 / trimmed["icp"]) ** 2 * 0.01 * 1e-22
    assert density[0] == approx(expected, rel=1e-3)
    with pytest.raises(ValueError):
        noise.pump(f, 1e-22, 1.5, trimmed)


def test_filter_resistor_below_the_zero():
    trimmed = {"r1": 1e3, "c1": 240e-12, "c2": 6e-12, "f_reg": 400e6}
    density = noise.filter_resistor(np.array([1.0]), trimmed, 27)
    thermal = 4 * noise.BOLTZMANN * 300.15 * 1e3
    assert density[0] == approx(thermal * (240 / 246) ** 2, rel=1e-6)


def test_filter_resistor_passes_above_the_zero():
    trimmed = {"r1": 1e3, "c1": 240e-12, "c2": 6e-12, "f_reg": None}
    # far above the zero C1 is a short, so R1 sees C2 alone
    f = np.array([100e6])
    density = noise.filter_resistor(f, trimmed, 27)
    s = 2j * math.pi * f[0]
    expected = 4 * noise.BOLTZMANN * 300.15 * 1e3 * abs(1 / (1 + s * 1e3 * 6e-12)) ** 2
    assert density[0] == approx(expected, rel=0.02)


def test_edges_at_the_input_and_the_output():
    trimmed, _ = plain_loop(10e6, 1.3)
    f = np.array([1e3])
    timing = noise.edge_timing(f, 1e-13, 0.0, 250e6)
    assert timing[0] == approx(2 * 1e-26 / 250e6)
    assert noise.input_edges(f, timing, F0, trimmed)[0] == approx(
        (2 * math.pi * F0) ** 2 * timing[0], rel=1e-3)
    assert noise.output_edges(f, timing, F0)[0] == approx((2 * math.pi * F0) ** 2 * timing[0])
    assert noise.edge_timing(f, 0.0, 1e-30, 250e6)[0] == approx(1e-33)


def test_white_edges_integrate_to_their_share():
    # white edge jitter sigma at f0 seen over a band B of 0 to f0 / 2 holds sqrt(2 B / f0) of it
    f = np.linspace(1.0, 100e6, 1001)
    density = noise.output_edges(f, noise.edge_timing(f, 1e-13, 0.0, F0), F0)
    assert noise.jitter_s(f, density, F0) == approx(1e-13 * math.sqrt(2 * 100e6 / F0), rel=1e-4)


def test_free_running_slopes():
    f = np.array([1e6, 2e6])
    white = noise.free_running(f, 1e3, 0.0)
    flicker = noise.free_running(f, 0.0, 1e9)
    assert white[0] / white[1] == approx(4.0)
    assert flicker[0] / flicker[1] == approx(8.0)
    with pytest.raises(ValueError):
        noise.free_running(f, -1.0, 0.0)


def test_shares_add_in_power():
    f = np.linspace(1e4, 1e8, 101)
    each, total = noise.shares(f, {"a": np.full_like(f, 3e-9), "b": np.full_like(f, 4e-9)}, F0)
    assert total == approx(math.hypot(each["a"], each["b"]))
    assert each["b"] > each["a"]


def test_resample_needs_the_whole_band():
    f = noise.grid()
    source = np.logspace(3, 9, 61)
    assert noise.resample(f, source, np.full_like(source, 2e-18), "flat")[5] == approx(2e-18)
    with pytest.raises(ValueError):
        noise.resample(f, np.logspace(5, 9, 41), np.full(41, 1e-18), "short")
    with pytest.raises(ValueError):
        noise.resample(f, source, np.full_like(source, np.nan), "garbled")
    with pytest.raises(ValueError):
        noise.resample(f, source[::-1], np.full_like(source, 1e-18), "descending")


def test_jitter_rejects_garbled_input():
    with pytest.raises(ValueError):
        noise.jitter_s(np.array([1.0, 2.0]), np.array([1.0, -1.0]), F0)
    with pytest.raises(ValueError):
        noise.jitter_s(np.array([2.0, 1.0]), np.array([1.0, 1.0]), F0)
    with pytest.raises(ValueError):
        noise.jitter_s(np.array([1.0, 2.0, 3.0]), np.array([1.0, 1.0]), F0)
