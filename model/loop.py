#!/usr/bin/env python3
"""Loop transfer and sizing of the charge-pump loop.

The open loop is

    G(s) = Icp / 2pi * Z(s) * Hreg(s) * 2pi Kvco / s * exp(-s Td) / N

with Z(s) the filter (R1 in series with C1, C2 across both), Hreg(s) the regulator's single pole
and Td the PFD's sampling delay, half a reference period. The delay is kept as a pure delay, which
is exact on the frequency axis, so no Pade approximant is used. Kvco is in Hz/V and the closed loop
H = N G / (1 + G) is referred to the output.

The sampled loop takes the pump's charge Icp te as an impulse at each REF edge and reads the ring's
phase one divider delay ahead of the next, which gives the loop gain L(z) as the z-transform of
the continuous chain's impulse response. The continuous form reads the bandwidth 10 to 12% above
the sampled loop's at f_ref / BW near 25.
"""

import argparse
import csv
import math
import pathlib
import sys

import numpy as np
from scipy import optimize

F_REF = 250e6
UNIT_CURRENT = 1.25e-6
TRIM_MAX = 63
SEARCH_VCTRL = 0.48
GAIN_VCTRL = (0.40, 0.56)

TARGET_BANDWIDTH = 10e6
PEAKING_LIMIT_DB = 1.5
# rscale = cscale = 0.85 lowers the damping by 15% and adds about 0.25 dB of peaking, so the
# nominal target sits at 0.8 dB to keep that corner under 1.1 dB
TARGET_PEAKING_DB = 0.8
PREFERRED_C1 = 240e-12
PREFERRED_R1 = 1e3
PREFERRED_TRIM = 32
C2_RATIO = 40

GRID = np.logspace(3, 11, 1601)


class UnstableLoop(ValueError):
    pass


def _positive(name, value, allow_zero=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value) or value < 0 or (value == 0 and not allow_zero):
        raise ValueError(f"{name} must be {'non-negative' if allow_zero else 'positive'} and finite, got {value}")
    return value


def _check(r1, c1, c2, icp, kvco, n, f_reg, td):
    values = dict(
        r1=_positive("R1", r1), c1=_positive("C1", c1), c2=_positive("C2", c2, allow_zero=True),
        icp=_positive("Icp", icp), kvco=_positive("Kvco", kvco), n=_positive("N", n),
        td=_positive("Td", td, allow_zero=True),
    )
    values["f_reg"] = None if f_reg is None else _positive("f_reg", f_reg)
    return values


def open_loop(f, r1, c1, c2, icp, kvco, n, f_reg=None, td=0.0):
    """G(j 2pi f). f_reg None leaves the regulator pole out, td 0 the delay."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    filter_z = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    regulator = 1.0 if f_reg is None else 1 / (1 + s / (2 * np.pi * f_reg))
    return icp / (2 * np.pi) * filter_z * regulator * 2 * np.pi * kvco / s * np.exp(-s * td) / n


def open_loop_phase_deg(f, r1, c1, c2, f_reg=None, td=0.0):
    """Phase of G, unwrapped: two integrators, the zero, the C2 pole, the regulator and the delay."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    phase = -np.pi + np.arctan(w * r1 * c1) - np.arctan(w * r1 * c1 * c2 / (c1 + c2)) - w * td
    if f_reg is not None:
        phase = phase - np.arctan(w / (2 * np.pi * f_reg))
    return np.degrees(phase)


def closed_loop(f, r1, c1, c2, icp, kvco, n, f_reg=None, td=0.0):
    g = open_loop(f, r1, c1, c2, icp, kvco, n, f_reg, td)
    return n * g / (1 + g)


def response(r1, c1, c2, icp, kvco, n, f_reg=None, td=0.0):
    """Bandwidth (Hz), peaking (dB), phase margin (deg) and crossover (Hz) of one loop.

    Peaking is the closed loop's largest gain above its low-frequency gain N, which a type-II loop
    holds exactly. An unstable loop (phase margin not positive) raises UnstableLoop.
    """
    p = _check(r1, c1, c2, icp, kvco, n, f_reg, td)
    args = (p["r1"], p["c1"], p["c2"], p["icp"], p["kvco"], p["n"], p["f_reg"], p["td"])

    def gain(f):
        return np.abs(open_loop(f, *args))

    def relative(f):
        return np.abs(closed_loop(f, *args)) / p["n"]

    # crossover
    loop_gain = gain(GRID)
    above = np.nonzero(loop_gain >= 1)[0]
    if len(above) == 0 or above[-1] == len(GRID) - 1:
        raise ValueError("loop gain crossover lies outside 1 kHz to 100 GHz")
    i = above[-1]
    fc = math.exp(optimize.brentq(lambda x: math.log(gain(math.exp(x))),
                                  math.log(GRID[i]), math.log(GRID[i + 1]), xtol=1e-12))
    margin = 180.0 + float(open_loop_phase_deg(fc, p["r1"], p["c1"], p["c2"], p["f_reg"], p["td"]))
    if margin <= 0:
        raise UnstableLoop(f"phase margin {margin:.1f} deg: the closed loop is unstable")

    peaking, bandwidth = _peak_and_bandwidth(relative, GRID)
    return {"bw_hz": bandwidth, "peaking_db": peaking, "pm_deg": margin, "fc_hz": fc}


def _peak_and_bandwidth(relative, grid):
    """Peaking (dB) of a closed loop relative to its low-frequency gain, and its -3 dB point past
    the peak (Hz)."""

    # peak
    closed = relative(grid)
    j = int(np.argmax(closed))
    low, high = grid[max(j - 1, 0)], grid[min(j + 1, len(grid) - 1)]
    best = optimize.minimize_scalar(lambda x: -relative(math.exp(x)),
                                    bounds=(math.log(low), math.log(high)), method="bounded",
                                    options={"xatol": 1e-9})
    peak = max(float(closed[j]), float(-best.fun))
    peaking = 20 * math.log10(peak)

    # bandwidth past the peak
    level = 1 / math.sqrt(2)
    below = np.nonzero(closed[j:] < level)[0]
    if len(below) == 0:
        raise ValueError(f"closed loop does not fall 3 dB below {grid[-1]:.3g} Hz")
    k = j + below[0]
    bandwidth = math.exp(optimize.brentq(lambda x: relative(math.exp(x)) - level,
                                         math.log(grid[k - 1]), math.log(grid[k]), xtol=1e-12))
    return peaking, bandwidth


# sampled loop

def impulse_terms(r1, c1, c2, kvco, f_reg=None):
    """The ring's phase (rad) after a unit charge into the filter at t = 0, as
    g(t) = ramp t + step + sum weight exp(-rate t), from 2pi Kvco Z(s) Hreg(s) / s.

    Returns ramp, step and a list of (rate, weight), with the C2 pole left out when C2 is 0 and
    the regulator's when f_reg is None.
    """
    p = _check(r1, c1, c2, 1.0, kvco, 1.0, f_reg, 0.0)
    rates = []
    if p["c2"] > 0:
        rates.append((p["c1"] + p["c2"]) / (p["r1"] * p["c1"] * p["c2"]))
    if p["f_reg"] is not None:
        rates.append(2 * math.pi * p["f_reg"])
    if len(rates) == 2 and abs(rates[0] / rates[1] - 1) < 1e-6:
        raise ValueError("the C2 pole and the regulator's pole coincide")
    zero = p["r1"] * p["c1"]
    ramp = 2 * math.pi * p["kvco"] / (p["c1"] + p["c2"])
    step = ramp * (zero - sum(1 / rate for rate in rates))
    terms = []
    for i, rate in enumerate(rates):
        others = [other for j, other in enumerate(rates) if j != i]
        weight = ramp * (1 - rate * zero) / rate
        for other in others:
            weight *= other / (other - rate)
        terms.append((rate, weight))
    return ramp, step, terms


def _sampled_check(f_ref, delay):
    f_ref = _positive("f_ref", f_ref)
    delay = _positive("delay", delay, allow_zero=True)
    if delay >= 1 / f_ref:
        raise ValueError(f"the divider delay {delay:.3g} s is not shorter than a reference period")
    return f_ref, delay


def sampled_open_loop(f, r1, c1, c2, icp, kvco, n, f_ref, f_reg=None, delay=0.0):
    """L(z) at z = exp(j 2pi f / f_ref): a REF edge's charge Icp te into the filter, regulator and
    ring, read as phase at the next FB edge, which leads the REF edge by the divider's delay."""
    f_ref, delay = _sampled_check(f_ref, delay)
    ramp, step, terms = impulse_terms(r1, c1, c2, kvco, f_reg)
    period = 1 / f_ref
    x = 2j * np.pi * np.asarray(f, dtype=float) * period
    back = np.exp(-x)
    gap = -np.expm1(-x)
    total = ramp * (period * back / gap ** 2 - delay * back / gap) + step * back / gap
    for rate, weight in terms:
        total = total + weight * math.exp(-rate * (period - delay)) * back / -np.expm1(-rate * period - x)
    return _positive("Icp", icp) * total / (2 * np.pi * _positive("N", n) * f_ref)


def sampled_poles(r1, c1, c2, icp, kvco, n, f_ref, f_reg=None, delay=0.0):
    """Roots in z of 1 + L(z), the sampled closed loop's poles."""
    f_ref, delay = _sampled_check(f_ref, delay)
    ramp, step, terms = impulse_terms(r1, c1, c2, kvco, f_reg)
    period = 1 / f_ref
    scale = _positive("Icp", icp) / (2 * np.pi * _positive("N", n) * f_ref)

    # L(z) = scale (ramp T z / (z - 1)^2 + (step - ramp delay) / (z - 1) + sum c / (z - a))
    sinks = [math.exp(-rate * period) for rate, _ in terms]
    others = np.poly(sinks) if sinks else np.array([1.0])
    denominator = np.polymul([1.0, -2.0, 1.0], others)
    numerator = np.polymul([ramp * period, 0.0], others)
    numerator = np.polyadd(numerator, np.polymul([step - ramp * delay, -(step - ramp * delay)], others))
    for i, (rate, weight) in enumerate(terms):
        rest = np.poly([a for j, a in enumerate(sinks) if j != i]) if len(sinks) > 1 else np.array([1.0])
        numerator = np.polyadd(numerator, weight * math.exp(-rate * (period - delay))
                               * np.polymul([1.0, -2.0, 1.0], rest))
    return np.roots(np.polyadd(denominator, scale * numerator))


def sampled_transfers(f, r1, c1, c2, icp, kvco, n, f_ref, f_reg=None, delay=0.0):
    """The sampled loop's transfers at offset f, every one relative (1 at low offsets for the
    first and third):

    reference   phase at the phase detector's input (output rad) to the output, G0 / (1 + L)
    oscillator  the oscillator's own phase to the output, 1 - G0 / (1 + L)
    feedback    REF edge shift to FB edge shift, L / (1 + L), as the model bench reads it

    G0 is the continuous open loop with the divider's delay and no half period. The output's
    part at f alone is given; its images at f + k f_ref are not.
    """
    sampled = sampled_open_loop(f, r1, c1, c2, icp, kvco, n, f_ref, f_reg, delay)
    direct = open_loop(f, r1, c1, c2, icp, kvco, n, f_reg, delay)
    return {"reference": direct / (1 + sampled), "oscillator": 1 - direct / (1 + sampled),
            "feedback": sampled / (1 + sampled)}


def sampled_response(r1, c1, c2, icp, kvco, n, f_ref, f_reg=None, delay=0.0):
    """Bandwidth (Hz) and peaking (dB) of the sampled loop, at the output and at the FB edges.

    A pole of 1 + L(z) on or outside the unit circle raises UnstableLoop.
    """
    args = (r1, c1, c2, icp, kvco, n, f_ref, f_reg, delay)
    largest = float(np.max(np.abs(sampled_poles(*args))))
    if largest >= 1:
        raise UnstableLoop(f"a sampled closed-loop pole lies at |z| = {largest:.4f}: the loop is unstable")
    grid = GRID[GRID < f_ref / 2]
    peaking, bandwidth = _peak_and_bandwidth(
        lambda f: np.abs(sampled_transfers(f, *args)["reference"]), grid)
    edge_peaking, edge_bandwidth = _peak_and_bandwidth(
        lambda f: np.abs(sampled_transfers(f, *args)["feedback"]), grid)
    return {"bw_hz": bandwidth, "peaking_db": peaking, "bw_hz_fb": edge_bandwidth,
            "peaking_db_fb": edge_peaking, "pole_radius": largest}


def pump_current(trim, rscale=1.0):
    """Pump current of a trim code. The unit is a copy of IBIAS, which scales as 1 / rscale."""
    if isinstance(trim, bool) or int(trim) != trim or not 0 <= trim <= TRIM_MAX:
        raise ValueError(f"trim must be an integer 0 to {TRIM_MAX}, got {trim!r}")
    return int(trim) * UNIT_CURRENT / _positive("rscale", rscale)


def _fit_passives(trim, kvco, n, f_reg, td, bandwidth, peaking, ratio, start):
    """R1 and C1 (C2 = C1 / ratio) that give the bandwidth and peaking at one trim, or None."""
    icp = pump_current(trim)

    def residual(x):
        r1, c1 = math.exp(x[0]), math.exp(x[1])
        try:
            result = response(r1, c1, c1 / ratio, icp, kvco, n, f_reg, td)
        except ValueError:
            return [10.0, 10.0]
        return [math.log(result["bw_hz"] / bandwidth), result["peaking_db"] - peaking]

    solution = optimize.root(residual, np.log(start), method="hybr", options={"xtol": 1e-10})
    if not solution.success or max(abs(v) for v in residual(solution.x)) > 1e-6:
        return None
    return math.exp(solution.x[0]), math.exp(solution.x[1])


def size(kvco, n=20, f_reg=200e6, td=None, bandwidth=TARGET_BANDWIDTH,
         peaking=TARGET_PEAKING_DB, ratio=C2_RATIO):
    """Filter and nominal trim for one gain (Hz/V) at rscale = cscale = 1.

    At each trim code, R1 and C1 are solved for the target bandwidth and peaking with C2 = C1 /
    ratio. The code kept is the one nearest, in log distance, to C1 = 240 pF, R1 = 1 kOhm and trim
    32 together.
    """
    kvco = _positive("Kvco", kvco)
    n = _positive("N", n)
    td = 0.5 / F_REF if td is None else td
    if peaking > PEAKING_LIMIT_DB:
        raise ValueError(f"peaking target {peaking} dB is above the {PEAKING_LIMIT_DB} dB limit")

    # start from the nominal loop scaled to this gain
    start = (PREFERRED_R1, PREFERRED_C1 * kvco / 20e9)
    best = None
    for codes in range(PREFERRED_TRIM, TRIM_MAX + 1), range(PREFERRED_TRIM - 1, 0, -1):
        guess = start
        for code in codes:
            fit = _fit_passives(code, kvco, n, f_reg, td, bandwidth, peaking, ratio, guess)
            if fit is None:
                continue
            guess = fit
            r1, c1 = fit
            cost = (math.log(c1 / PREFERRED_C1) ** 2 + math.log(r1 / PREFERRED_R1) ** 2
                    + math.log(code / PREFERRED_TRIM) ** 2)
            if best is None or cost < best[0]:
                best = (cost, code, r1, c1)
    if best is None:
        raise ValueError(f"no trim code reaches {bandwidth / 1e6:g} MHz with {peaking:g} dB of peaking")

    _, trim, r1, c1 = best
    icp = pump_current(trim)
    result = response(r1, c1, c1 / ratio, icp, kvco, n, f_reg, td)
    return {"r1": r1, "c1": c1, "c2": c1 / ratio, "trim": trim, "icp": icp, "kvco": kvco,
            "n": n, "f_reg": f_reg, "td": td, **result}


def spread(sizing, rscale, cscale, kvco=None):
    """The sized loop with every resistor scaled by rscale and every capacitor by cscale.

    The trim code is the calibrated one and does not depend on rscale, because calibration counts
    frequency at two taps that are IBIAS x R and so fixed over corners. The pump current then goes
    as 1 / rscale and R1 as rscale, which leaves Icp Kvco R1 unchanged.
    """
    kvco = sizing["kvco"] if kvco is None else kvco
    rscale = _positive("rscale", rscale)
    cscale = _positive("cscale", cscale)
    r1 = sizing["r1"] * rscale
    c1 = sizing["c1"] * cscale
    c2 = sizing["c2"] * cscale
    icp = pump_current(sizing["trim"], rscale)
    result = response(r1, c1, c2, icp, kvco, sizing["n"], sizing["f_reg"], sizing["td"])
    return {"rscale": rscale, "cscale": cscale, "r1": r1, "c1": c1, "c2": c2, "icp": icp,
            "icp_kvco_r1": icp * kvco * r1, **result}


def gain_from_csv(path, n=20):
    """Gain (Hz/V) of the code whose frequency at vctrl 0.48 V is nearest N x 250 MHz.

    The gain is the slope between the 0.40 V and 0.56 V rows of that code.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"no oscillator bench output at {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"code", "vctrl", "f_ghz"}
        if reader.fieldnames is None or not needed <= {name.strip() for name in reader.fieldnames}:
            raise ValueError(f"{path} lacks the columns code, vctrl and f_ghz")
        table = {}
        for line, row in enumerate(reader, start=2):
            row = {key.strip(): value for key, value in row.items() if key is not None}
            try:
                code = int(row["code"])
                vctrl = float(row["vctrl"])
                f_ghz = float(row["f_ghz"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{line}: unreadable row {row}") from None
            if not (math.isfinite(vctrl) and math.isfinite(f_ghz)) or f_ghz <= 0:
                raise ValueError(f"{path}:{line}: frequency or vctrl is not a positive number")
            table[code, round(vctrl, 3)] = f_ghz

    target = _positive("N", n) * F_REF / 1e9
    centre = {code: f for (code, vctrl), f in table.items() if vctrl == SEARCH_VCTRL}
    if not centre:
        raise ValueError(f"{path} has no row at vctrl = {SEARCH_VCTRL} V")
    code = min(centre, key=lambda c: (abs(centre[c] - target), c))
    low, high = GAIN_VCTRL
    if (code, low) not in table or (code, high) not in table:
        raise ValueError(f"{path}: code {code} lacks a row at {low} V or {high} V")
    gain = (table[code, high] - table[code, low]) * 1e9 / (high - low)
    if gain <= 0:
        raise ValueError(f"{path}: code {code} has a gain of {gain / 1e9:.2f} GHz/V, not positive")
    return gain, code


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the loop filter and trim from the oscillator gain.")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--kvco", type=float, help="oscillator gain in GHz/V")
    source.add_argument("--csv", help="oscillator bench output with columns code, vctrl, f_ghz")
    parser.add_argument("--n", type=int, default=20, help="feedback divider ratio")
    parser.add_argument("--freg", type=float, default=200.0, help="regulator pole in MHz")
    parser.add_argument("--peaking", type=float, default=TARGET_PEAKING_DB, help="nominal peaking in dB")
    parser.add_argument("--fit", action="store_true", help="size the loop (the default action)")
    args = parser.parse_args(argv)

    if args.csv:
        kvco, code = gain_from_csv(args.csv, args.n)
        print(f"code = {code}")
    else:
        kvco = _positive("Kvco", args.kvco) * 1e9
    sizing = size(kvco, args.n, _positive("f_reg", args.freg) * 1e6, peaking=args.peaking)

    lines = [
        ("kvco_ghz_per_v", sizing["kvco"] / 1e9), ("n", sizing["n"]),
        ("f_reg_mhz", sizing["f_reg"] / 1e6), ("td_ns", sizing["td"] * 1e9),
        ("r1_ohm", sizing["r1"]), ("c1_pf", sizing["c1"] * 1e12), ("c2_pf", sizing["c2"] * 1e12),
        ("trim", sizing["trim"]), ("icp_ua", sizing["icp"] * 1e6),
        ("bw_mhz", sizing["bw_hz"] / 1e6), ("peaking_db", sizing["peaking_db"]),
        ("pm_deg", sizing["pm_deg"]), ("fc_mhz", sizing["fc_hz"] / 1e6),
    ]
    for rscale in (0.85, 1.15):
        for cscale in (0.85, 1.15):
            corner = spread(sizing, rscale, cscale)
            tag = f"r{rscale:.2f}_c{cscale:.2f}"
            lines += [(f"bw_mhz_{tag}", corner["bw_hz"] / 1e6), (f"peaking_db_{tag}", corner["peaking_db"])]
    for name, value in lines:
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        sys.exit(f"loop: {error}")
