"""Known-answer check of the ring's impulse-sensitivity method: seeded white current noise of a
known density on the ring nodes in one transient, and the growth of the ring's timing jitter
against the prediction from the same impulse sensitivity."""

import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT / "benches") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import spice  # noqa: E402

NODES = ("n1", "n2", "n3")

# A current through independent samples of variance s^2 every STEP, joined by straight lines, has
# the one-sided density 2 s^2 STEP sinc^4(f STEP), so s^2 = S / (2 STEP) for a density S. The
# simulator's points land at a fixed offset from the samples, which adds at most a factor
# 1 - (1 - cos(2 pi f STEP)) / 2. At 2 ps both together keep the density within 0.5% of S at
# 5 GHz, 2% at 10 GHz and 6% at 25 GHz. The ring's impulse sensitivity is 97% first harmonic
# (tt, code 5), so the prediction reads 0.2% high. 2 ps is also the largest step, 100 a cycle.
# The samples come from a table that XSPICE's filesource reads, not from PWL sources: three PWLs
# of 23000 corners took 551 CPU-s and 4.4 time points a ps for 100 cycles at a 1 ps step, and
# the table 50 CPU-s and one point a ps for 20 cycles (tt, code 5).
STEP = 2e-12
SEED = 1

# The check's noise is stationary. Noise into each ring node scaled by the square root of its
# drivers' drain currents, which peak at the edges, read 1.01 +- 0.06 and 0.91 +- 0.08 of the
# prediction from the same ten phases a node (two seeds, 321 cycles, tt, code 5, schematic).

# The density is sized for a period jitter of JITTER_SHARE of the period, about 1 ps. At five
# times that the noise slowed the ring by 0.26%, and a noiseless run of the same deck at the
# same step read 3.6 fs of period jitter, 1.3e-5 of the variance at 1 ps (tt, code 5).
JITTER_SHARE = 0.005
NOISE_FROM = 2e-9
SETTLE = 1
CYCLES = 160
BLOCKS = 16


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be finite and positive, got {value}")
    return value


# injected noise

def sample_variance(density, step=STEP):
    """Variance (A^2) of the samples of a straight-line current of one-sided density
    `density` (A^2/Hz) at low frequency, with samples every `step`."""
    return _positive(density, "density") / (2 * _positive(step, "step"))


def sampled_noise(generator, density, step, count):
    """count independent samples of a white current of one-sided density `density`."""
    return generator.normal(0.0, math.sqrt(sample_variance(density, step)), count)


def noise_table(path, times, currents):
    """A filesource table: time, then one current a node."""
    table = np.column_stack([times, *currents])
    np.savetxt(path, table, fmt="%.9g")


# prediction

def predicted_growth(white, period):
    """Timing variance (s^2) added a cycle by phase noise white / f^2 (rad^2/Hz, one-sided):
    its phase variance grows by 2 pi^2 white a second, so its timing variance by
    white T^3 / 2 a cycle."""
    return _positive(white, "white coefficient") * _positive(period, "period") ** 3 / 2


# measured growth

def cycle_times(series, reference, start):
    """For each series of crossings, its first crossing at or after each crossing of `reference`
    from start on, one row a series. The last reference crossings, after which some series
    has none, are dropped."""
    reference = np.asarray(reference, dtype=float)
    reference = reference[reference >= start]
    rows = []
    for crossings in series:
        crossings = np.asarray(crossings, dtype=float)
        index = np.searchsorted(crossings, reference, side="left")
        rows.append(index)
    last = min(int(np.searchsorted(index, len(crossings))) for index, crossings in zip(rows, series))
    if last < 4:
        raise ValueError(f"{last} whole cycles after {start:.4g} s, at least 4 needed")
    return np.array([np.asarray(crossings)[index[:last]] for index, crossings in zip(rows, series)])


def changes(times):
    """Squared change over one cycle (s^2) of each row of `times` about its own straight line,
    averaged over the rows: one value a cycle."""
    times = np.atleast_2d(np.asarray(times, dtype=float))
    if times.shape[1] < 4 or not np.all(np.isfinite(times)):
        raise ValueError(f"{times.shape[1]} cycles, at least 4 finite ones needed")
    cycles = np.arange(times.shape[1])
    squares = np.zeros(times.shape[1] - 1)
    for row in times:
        deviation = row - np.polyval(np.polyfit(cycles, row, 1), cycles)
        squares += np.diff(deviation) ** 2
    return squares / len(times)


def jitter_growth(times, blocks=BLOCKS):
    """The timing variance (s^2) that each cycle adds, the mean square period deviation of the
    crossing series in times (a row a series, a column a cycle), and its standard error by a
    jackknife that leaves out one of `blocks` runs of cycles in turn."""
    squares = changes(times)
    if blocks < 2 or len(squares) < 2 * blocks:
        raise ValueError(f"{len(squares)} cycle changes for {blocks} blocks")
    edges = np.linspace(0, len(squares), blocks + 1).astype(int)
    partial = np.array([np.mean(np.concatenate((squares[:edges[k]], squares[edges[k + 1]:])))
                        for k in range(blocks)])
    spread = math.sqrt((blocks - 1) / blocks * np.sum((partial - partial.mean()) ** 2))
    return {"growth": float(np.mean(squares)), "error": spread}


# the run

def noisy_deck(lines, table, stop):
    """The oscillator deck's lines with the table's currents into the ring nodes."""
    return lines + [
        f"anoise %i([{' '.join(NODES)}]) noise_table",
        f".model noise_table filesource (file=\"{table}\" amploffset=[0 0 0] amplscale=[1 1 1] "
        "timeoffset=0 timescale=1 timerelative=false amplstep=false)",
        f".save {' '.join(f'v({node})' for node in NODES)}",
        ".control",
        "set filetype=binary",
        f"tran {STEP:g} {stop:.12g} 0 {STEP:g}",
        f"write noisy.raw {' '.join(f'v({node})' for node in NODES)}",
        ".endc",
        ".end",
    ]


def calibrate(lines, supply, period, white_per_density, name="ring_calibration"):
    """Run the oscillator deck (lines, ahead of its control block) with seeded white noise on
    every ring node and compare the growth of its timing jitter with the prediction.
    white_per_density is the white coefficient (rad^2 Hz) that the impulse sensitivity gives
    for a density of 1 A^2/Hz on every node. Returns the density, prediction, measured growth,
    its error and their ratio."""
    supply = _positive(supply, "supply")
    period = _positive(period, "period")
    unit = predicted_growth(white_per_density, period)
    density = (JITTER_SHARE * period) ** 2 / unit
    expected = unit * density

    # samples from zero, held at zero until the ring has started
    stop = NOISE_FROM + (SETTLE + CYCLES + 2) * period
    times = np.arange(0.0, stop + 2 * STEP, STEP)
    generator = np.random.default_rng(SEED)
    currents = [np.where(times >= NOISE_FROM, sampled_noise(generator, density, STEP, len(times)), 0.0)
                for _ in NODES]
    folder = spice.rundir() / name
    folder.mkdir(parents=True, exist_ok=True)
    noise_table(folder / "noise.txt", times, currents)
    spice.run(name, "\n".join(noisy_deck(lines, "noise.txt", stop)) + "\n")
    vectors = spice.raw(folder / "noisy.raw")
    if vectors["time"][-1] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"{name} stopped at {vectors['time'][-1]:.4g} s of {stop:.4g} s")

    t = vectors["time"]
    keep = np.append(np.diff(t) > 0, True)
    series = [measure.crossings(t[keep], vectors[f"v({node})"][keep], supply / 2, edge)
              for node in NODES for edge in ("rise", "fall")]
    cycles = cycle_times(series, series[0], NOISE_FROM + SETTLE * period)
    found = jitter_growth(cycles)
    ratio = found["growth"] / expected
    result = {"density": density, "expected": expected, "measured": found["growth"], "ratio": ratio,
              "error": found["error"] / expected, "cycles": cycles.shape[1]}
    print(f"# calibration {result['cycles']} cycles, white noise {density:.4g} a2/hz on each node, "
          f"period jitter {math.sqrt(found['growth']) * 1e12:.3f} ps against "
          f"{math.sqrt(expected) * 1e12:.3f} ps predicted, variance ratio {ratio:.3f} +- {result['error']:.3f}")
    return result
