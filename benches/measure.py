"""Measurements on simulated waveforms and edge lists.

Every function takes plain arrays and raises ValueError on an input that is missing, empty,
non-finite or out of order, or too short to give the figure.
"""

import math

import numpy as np

# a clock with no measurable modulation reports this instead of minus infinity
SPUR_FLOOR_DBC = -200.0


def _series(values, name, minimum=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if len(array) < minimum:
        raise ValueError(f"{name} has {len(array)} samples, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinity")
    return array


def _increasing(array, name):
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def _waveform(t, v):
    t = _increasing(_series(t, "t", 2), "t")
    v = _series(v, "v", 2)
    if len(t) != len(v):
        raise ValueError(f"t has {len(t)} samples and v has {len(v)}")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated. An empty array if there are none."""
    t, v = _waveform(t, v)
    level = _number(level, "level")
    if edge == "rise":
        hits = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    elif edge == "fall":
        hits = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    fraction = (level - v[hits]) / (v[hits + 1] - v[hits])
    return t[hits] + fraction * (t[hits + 1] - t[hits])


def frequency(t, v, level, start=None):
    """Mean frequency over the whole cycles between rising crossings after start."""
    edges = crossings(t, v, level, "rise")
    if start is not None:
        edges = edges[edges >= _number(start, "start")]
    if len(edges) < 4:
        raise ValueError(f"{len(edges)} rising crossings of {level} after {start}, at least 4 needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def clock_shape(t, v, low, high, t0, t1):
    """Duty cycle (fraction high at the mid level) and mean 20 to 80% rise and fall times of a
    clock swinging from low to high, over its whole cycles that rise between t0 and t1."""
    t, v = _waveform(t, v)
    low, high = _number(low, "low"), _number(high, "high")
    if high <= low:
        raise ValueError(f"the clock's high level {high} is not above its low level {low}")
    swing = high - low
    rise = crossings(t, v, low + swing / 2, "rise")
    fall = crossings(t, v, low + swing / 2, "fall")
    starts = rise[(rise >= t0) & (rise < t1)]
    if len(starts) < 2:
        raise ValueError(f"{len(starts)} rising edges between {t0} and {t1}, at least 2 needed")
    period = (starts[-1] - starts[0]) / (len(starts) - 1)
    highs = [fall[(fall > r) & (fall < r + period)][:1] for r in starts[:-1]]
    if any(len(width) == 0 for width in highs):
        raise ValueError("a cycle has no falling edge")
    duty = float(np.mean([width[0] - r for width, r in zip(highs, starts[:-1])]) / period)

    def transition(edge, first, second):
        begin = crossings(t, v, low + first * swing, edge)
        end = crossings(t, v, low + second * swing, edge)
        times = []
        for start in begin[(begin >= t0) & (begin < t1)]:
            after = end[(end > start) & (end < start + period / 2)]
            if len(after):
                times.append(after[0] - start)
        if not times:
            raise ValueError(f"no whole {edge} between {t0} and {t1}")
        return float(np.mean(times))

    return duty, transition("rise", 0.2, 0.8), transition("fall", 0.8, 0.2)


def edge_phase(ref_edges, fb_edges):
    """FB minus REF for each REF edge and its nearest FB edge, in seconds. FB late is positive."""
    ref = _increasing(_series(ref_edges, "ref_edges"), "ref_edges")
    fb = _increasing(_series(fb_edges, "fb_edges"), "fb_edges")
    after = np.clip(np.searchsorted(fb, ref), 0, len(fb) - 1)
    before = np.clip(after - 1, 0, len(fb) - 1)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), fb[before], fb[after])
    return nearest - ref


def feedback_slips(ref_edges, fb_edges):
    """FB edges gained (positive) or lost (negative) over a run: the FB edges from half a
    reference period before the first REF edge to half one after the last, less the REF edges."""
    ref = _increasing(_series(ref_edges, "ref_edges", 2), "ref_edges")
    fb = _increasing(_series(fb_edges, "fb_edges"), "fb_edges")
    half = float(np.mean(np.diff(ref))) / 2
    inside = (fb >= ref[0] - half) & (fb < ref[-1] + half)
    return int(np.count_nonzero(inside)) - len(ref)


def window_entry(phase_errors, window):
    """First cycle from which every phase error lies inside plus or minus window, or None."""
    window = _number(window, "window")
    if window <= 0:
        raise ValueError(f"window must be positive, got {window}")
    errors = _series(phase_errors, "phase_errors")
    outside = np.nonzero(np.abs(errors) >= window)[0]
    if len(outside) == 0:
        return 0
    return None if outside[-1] == len(errors) - 1 else int(outside[-1]) + 1


def lock_proof(transistor, model, held_cycles, slips, settle_cycles, cycles=24, jitter=5e-12,
               share=0.01):
    """Whether a closed-loop run reached and held lock, judged against the model's track from
    the same start.

    transistor and model are phase errors every reference cycle (s), the model's at least as
    long. held_cycles is how long LOCK had been asserted without a drop at the end of the run (0
    if it never rose or fell again). slips is the run's FB edge count less its REF edges. Over
    the last `cycles` cycles the residual (transistor less model) must have a mean within
    jitter plus share of the first error, and a fitted slope that moves it less than that over
    settle_cycles (the filter's R1 C1 in reference cycles). Returns the figures and locked (0 or
    1).
    """
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 2:
        raise ValueError(f"cycles must be an integer of at least 2, got {cycles!r}")
    measured = _series(transistor, "transistor", cycles)
    predicted = _series(model, "model", len(measured))[:len(measured)]
    held = _number(held_cycles, "held_cycles")
    settle = _number(settle_cycles, "settle_cycles")
    if held < 0 or settle <= 0:
        raise ValueError(f"held_cycles {held} must not be negative and settle_cycles {settle} must be positive")
    if isinstance(slips, bool) or not isinstance(slips, (int, np.integer)):
        raise ValueError(f"slips must be an integer, got {slips!r}")

    residual = (measured - predicted)[-cycles:]
    index = np.arange(cycles)
    slope = float(np.polyfit(index, residual, 1)[0])
    mean = float(np.mean(residual))
    bound = _number(jitter, "jitter") + _number(share, "share") * abs(measured[0])
    drift = slope * settle
    locked = held > 0 and slips == 0 and abs(mean) <= bound and abs(drift) < bound
    return {"residual_mean": mean, "residual_slope": slope, "residual_drift": drift, "bound": bound,
            "held_cycles": held, "slips": slips, "locked": int(locked)}


def model_error_pct(transistor, model):
    """Largest difference of two phase-error tracks, cycle by cycle, over the transistors' first
    error, in percent. The model's track may be longer; the transistors' sets the length."""
    measured = _series(transistor, "transistor", 2)
    predicted = _series(model, "model", len(measured))[:len(measured)]
    if measured[0] == 0:
        raise ValueError("the transistor track starts at zero, so the step is unknown")
    return float(100 * np.max(np.abs(predicted - measured)) / abs(measured[0]))


def spur_dbc(out_edges, f_ref, cycles=8):
    """Reference spur of the output clock in dBc, from its rising edge times.

    The last cycles x N edges are taken, with N the nearest whole ratio of output to reference
    frequency, so the window holds an exact whole number of reference cycles. The time-interval
    error against a best-fit straight line is resolved by a single-bin DFT at f_ref into an
    amplitude A (seconds), the phase modulation is beta = 2 pi f_out A, and the spur at the f_ref
    offset is 20 log10(beta / 2). A clean clock reports SPUR_FLOOR_DBC.
    """
    edges = _increasing(_series(out_edges, "out_edges", 3), "out_edges")
    f_ref = _number(f_ref, "f_ref")
    if f_ref <= 0:
        raise ValueError(f"f_ref must be positive, got {f_ref}")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, got {cycles!r}")

    period = float(np.mean(np.diff(edges)))
    ratio = int(round(1 / (period * f_ref)))
    if ratio < 2:
        raise ValueError(f"output period {period:.4g} s is not a multiple of the reference period")
    count = cycles * ratio
    if len(edges) < count:
        raise ValueError(f"{len(edges)} output edges, {count} needed for {cycles} reference cycles")

    # time-interval error
    window = edges[-count:]
    index = np.arange(count)
    slope, intercept = np.polyfit(index, window, 1)
    error = window - (intercept + slope * index)

    # the modulation repeats every N output edges, so the bin sits at 1 / N of the edge rate
    kernel = np.exp(-2j * np.pi * index / ratio)
    amplitude = 2 * abs(np.dot(error, kernel)) / count
    beta = 2 * np.pi * amplitude / slope
    if beta <= 0:
        return SPUR_FLOOR_DBC
    return max(20 * math.log10(beta / 2), SPUR_FLOOR_DBC)


def power_mw(t, i_supply, vdd, t0, t1):
    """Mean power drawn from the supply between t0 and t1, in mW.

    i_supply is the branch current that ngspice reports for a source V vdd 0, which is positive
    flowing into the positive terminal, so a supply that delivers power reads negative. The power
    is -vdd x i_supply, integrated by the trapezoid rule on the simulator's own time points.
    vdd is a number or a waveform on t.
    """
    t, current = _waveform(t, i_supply)
    if np.ndim(vdd) == 0:
        voltage = np.full_like(t, _number(vdd, "vdd"))
    else:
        voltage = _series(vdd, "vdd", len(t))
        if len(voltage) != len(t):
            raise ValueError(f"vdd has {len(voltage)} samples and t has {len(t)}")
    t0, t1 = _number(t0, "t0"), _number(t1, "t1")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0} to {t1} is empty or outside the run {t[0]} to {t[-1]}")

    inside = (t > t0) & (t < t1)
    grid = np.concatenate(([t0], t[inside], [t1]))
    drawn = -np.interp(grid, t, voltage) * np.interp(grid, t, current)
    energy = np.sum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(grid))
    return 1e3 * energy / (t1 - t0)


def worst_of(values, key=max):
    """(label, value) of the worst of {label: value}: key is max where high is bad and min where
    low is bad. Ties keep the first."""
    if key is not max and key is not min:
        raise ValueError("key must be max or min")
    if not values:
        raise ValueError("no values to pick from")
    checked = {}
    for label, value in values.items():
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"{label}: not a number: {value!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"{label}: not finite")
        checked[label] = number
    label = key(checked, key=checked.get)
    return label, checked[label]


def worst(values, key=max):
    """The worst of several figures, a list or a dict: key is max where high is bad and min where
    low is bad."""
    if values is None:
        raise ValueError("values is missing")
    if not isinstance(values, dict):
        values = dict(enumerate(values))
    return worst_of(values, key)[1]
