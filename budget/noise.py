"""Phase noise of each source at the PLL output, and the jitter it integrates to.

Every density is one-sided. Phase is in rad at the output frequency f0, timing in s, and Kvco in
Hz/V. The loop is model/loop.py's sampled loop: with L(z) its loop gain and G0 the continuous open
loop without the half period, a source at the oscillator is shaped by 1 - G0 / (1 + L) and a
source at the phase detector's input by G0 / (1 + L).
"""

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))

import loop  # noqa: E402

BOLTZMANN = 1.380649e-23
BAND = (10e3, 100e6)
POINTS_PER_DECADE = 200


def grid(band=BAND, points_per_decade=POINTS_PER_DECADE):
    low, high = band
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), int(round(decades * points_per_decade)) + 1)


def _finite(name, values, positive=False):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} is empty or not finite")
    if positive and np.any(array <= 0):
        raise ValueError(f"{name} must be above 0")
    if not positive and np.any(array < 0):
        raise ValueError(f"{name} must not be negative")
    return array


def resample(f, f_source, density, name):
    """A density read at f_source, interpolated on log axes at f. It must span f."""
    f_source = _finite(f"{name} frequencies", f_source, positive=True)
    density = _finite(f"{name} density", density, positive=True)
    if f_source.shape != density.shape or f_source.size < 2:
        raise ValueError(f"{name}: frequencies and density differ in length or hold under two points")
    if np.any(np.diff(f_source) <= 0):
        raise ValueError(f"{name}: frequencies must ascend")
    if f_source[0] > f[0] * 1.0001 or f_source[-1] < f[-1] * 0.9999:
        raise ValueError(f"{name} spans {f_source[0]:.3g} to {f_source[-1]:.3g} Hz, "
                         f"short of {f[0]:.3g} to {f[-1]:.3g} Hz")
    return np.exp(np.interp(np.log(f), np.log(f_source), np.log(density)))


# loop transfers

def transfers(f, trimmed):
    return loop.sampled_transfers(f, trimmed["r1"], trimmed["c1"], trimmed["c2"], trimmed["icp"],
                                  trimmed["kvco"], trimmed["n"], trimmed["f_ref"],
                                  trimmed.get("f_reg"), trimmed.get("delay", 0.0))


def response(trimmed):
    return loop.sampled_response(trimmed["r1"], trimmed["c1"], trimmed["c2"], trimmed["icp"],
                                 trimmed["kvco"], trimmed["n"], trimmed["f_ref"],
                                 trimmed.get("f_reg"), trimmed.get("delay", 0.0))


# Two things are approximated. The pump's pulse is taken as an impulse at the REF edge, since it
# lasts a few ps of a 4 ns period. Oscillator noise near each multiple of f_ref, which the sampler
# folds onto f through |H / N|^2, is left out: for a density falling as 1 / f^2 it adds about
# (pi^2 / 3) (f / f_ref)^2 of the density at f, 0.24% of such a source's power over the band at
# tt, and less for the ring's flicker.

def oscillator_transfer(f, trimmed):
    """From the oscillator's own phase to the output: the sampled loop's high-pass."""
    return transfers(f, trimmed)["oscillator"]


def reference_transfer(f, trimmed):
    """From phase at the phase detector's input, in output rad, to the output: H / N."""
    return transfers(f, trimmed)["reference"]


def _sampled_source(f, trimmed):
    """|H / N|^2 for a source that is one value at each REF edge. Its density is given up to
    f_ref / 2 and repeats past it, so an offset there is refused rather than read unfolded."""
    f = np.asarray(f, dtype=float)
    if np.any(f >= trimmed["f_ref"] / 2):
        raise ValueError(f"offsets reach f_ref / 2 = {trimmed['f_ref'] / 2e6:g} MHz, past which "
                         "a source sampled at the phase detector folds")
    return np.abs(reference_transfer(f, trimmed)) ** 2


def regulator_pole(f, trimmed):
    f_reg = trimmed.get("f_reg")
    return np.ones_like(f, dtype=complex) if f_reg is None else 1 / (1 + 1j * f / f_reg)


# sources

def free_running(f, white, flicker):
    """The ring alone: white / f^2 + flicker / f^3."""
    _finite("white coefficient", [white])
    _finite("flicker coefficient", [flicker])
    return white / f ** 2 + flicker / f ** 3


def oscillator_input(f, volts_density, kvco):
    """Voltage noise on the ring supply as the ring's own phase noise: (Kvco / f)^2 S_v."""
    return volts_density * (kvco / f) ** 2


def filter_resistor(f, trimmed, temp_c):
    """R1's thermal noise as voltage noise on the ring supply: R1 in series with C1, with C2
    across both, through the regulator's pole."""
    s = 2j * math.pi * f
    r1, c1, c2 = trimmed["r1"], trimmed["c1"], trimmed["c2"]
    divider = (1 / (s * c2)) / (r1 + 1 / (s * c1) + 1 / (s * c2))
    thermal = 4 * BOLTZMANN * (temp_c + 273.15) * r1
    return thermal * np.abs(divider * regulator_pole(f, trimmed)) ** 2


def pump(f, current_density, duty, trimmed):
    """Pump current noise while both switches conduct, a share duty of each reference period,
    as phase at the output: (2 pi N / Icp)^2 duty S_i |H / N|^2."""
    if not 0 < duty < 1:
        raise ValueError(f"the pump's conducting share {duty} lies outside 0 to 1")
    scale = (2 * math.pi * trimmed["n"] / trimmed["icp"]) ** 2
    return scale * duty * current_density * _sampled_source(f, trimmed)


def edge_timing(f, sigma_s, flicker_s2, rate_hz):
    """Timing noise density of edges at rate_hz: white per-edge sigma spread over 0 to rate / 2,
    plus flicker_s2 / f."""
    _finite("edge sigma", [sigma_s])
    _finite("edge flicker", [flicker_s2])
    _finite("edge rate", [rate_hz], positive=True)
    return 2 * sigma_s ** 2 / rate_hz + flicker_s2 / f


def input_edges(f, timing_density, f0, trimmed):
    """Timing noise at the phase detector's input, as phase at the output."""
    return (2 * math.pi * f0) ** 2 * timing_density * _sampled_source(f, trimmed)


def output_edges(f, timing_density, f0):
    """Timing noise of the output edges themselves, outside the loop."""
    return (2 * math.pi * f0) ** 2 * timing_density


# integration

def jitter_s(f, phase_density, f0):
    """Rms jitter (s) of a phase density (rad^2/Hz) integrated over the grid f."""
    f = _finite("frequencies", f, positive=True)
    phase_density = _finite("phase density", phase_density)
    if f.shape != phase_density.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must ascend and match the density")
    return math.sqrt(np.trapezoid(phase_density, f)) / (2 * math.pi * f0)


def shares(f, densities, f0):
    """Jitter of each source alone and of their sum, which adds in power."""
    each = {name: jitter_s(f, density, f0) for name, density in densities.items()}
    total = math.sqrt(sum(value ** 2 for value in each.values()))
    return each, total


def dbc_per_hz(phase_density):
    """Single-sideband phase noise L(f) = S_phi / 2, in dBc/Hz."""
    return 10 * np.log10(np.asarray(phase_density) / 2)
