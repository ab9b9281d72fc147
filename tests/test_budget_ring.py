import math
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "budget"))

import noise  # noqa: E402
import ring  # noqa: E402

PERIOD = 200e-12
SERIES_OFFSETS = (0.0, 0.5, 1 / 3, 5 / 6, 2 / 3, 1 / 6)


def approx(expected, rel=1e-6):
    return pytest.approx(expected, rel=rel, abs=0)


def synthetic(delays, positions, spacing=5, drift=2e-4, start_cycles=4, ringing=0.0):
    """Crossings of six series once a cycle with a period that drifts by `drift` of itself over
    the run, each kick delaying every later crossing by its delay. ringing moves the crossings
    in the first cycle after each kick, as an amplitude that has not settled would."""
    count = start_cycles + spacing * (len(delays) + 1)
    slope = drift * PERIOD / (2 * count)

    def time(x):
        return PERIOD * x + slope * x ** 2

    earlier = np.concatenate(([0.0], np.cumsum(delays)[:-1]))
    kicks = np.array([time(start_cycles + spacing * j + position) for j, position in enumerate(positions)])
    kicks = kicks + earlier
    series = []
    for offset in SERIES_OFFSETS:
        x = np.arange(count) + offset
        t = time(x)
        for kick, delay in zip(kicks, delays):
            after = t > kick
            t = t + np.where(after, delay, 0.0)
            t = t + np.where(after & (t < kick + PERIOD), ringing, 0.0)
        series.append(t)
    return series, kicks


# phase steps

def test_steps_of_a_drifting_ring_are_found():
    generator = np.random.default_rng(7)
    delays = generator.uniform(-0.4e-12, 0.4e-12, 12)
    positions = np.linspace(0.05, 0.95, 12)
    series, kicks = synthetic(delays, positions, ringing=2e-12)
    steps = ring.phase_steps(series, kicks, PERIOD * 1.01)
    assert steps["delay"] == pytest.approx(delays, abs=1e-16)
    assert steps["phase"] == pytest.approx(-2 * math.pi * delays / PERIOD, rel=1e-3, abs=1e-6)
    assert steps["position"] == pytest.approx(positions, abs=1e-3)
    assert steps["period"] == pytest.approx(np.full(12, PERIOD), rel=1e-3)


def test_a_late_ring_has_lost_phase():
    series, kicks = synthetic([0.3e-12, -0.3e-12, 0.0], [0.3, 0.6, 0.9])
    phase = ring.phase_steps(series, kicks, PERIOD)["phase"]
    assert phase[0] < 0 < phase[1]
    assert phase[0] == approx(-2 * math.pi * 0.3 / 200, rel=1e-3)
    assert abs(phase[2]) < 1e-6


def test_a_single_kick_with_crossings_around_it():
    series, kicks = synthetic([0.2e-12], [0.25])
    steps = ring.phase_steps(series, kicks, PERIOD)
    assert steps["delay"][0] == pytest.approx(0.2e-12, abs=1e-16)


@pytest.mark.parametrize("change", ["no series", "nan", "one crossing", "kicks out of order",
                                    "no kicks", "period", "kick at the end"])
def test_phase_steps_refuse_bad_input(change):
    series, kicks = synthetic([0.1e-12, 0.2e-12], [0.3, 0.6])
    period = PERIOD
    if change == "no series":
        series = []
    elif change == "nan":
        series[2] = series[2].copy()
        series[2][5] = np.nan
    elif change == "one crossing":
        series[1] = series[1][:1]
    elif change == "kicks out of order":
        kicks = kicks[::-1]
    elif change == "no kicks":
        kicks = None
    elif change == "period":
        period = -PERIOD
    elif change == "kick at the end":
        kicks = np.append(kicks, series[0][-1] - 0.5 * PERIOD)
    with pytest.raises(ValueError):
        ring.phase_steps(series, kicks, period)


# noise split

def test_white_and_flicker_are_split():
    f = np.logspace(3, 10, 36)
    white, flicker = 7.7e-23, 1.5e-17
    assert ring.split_noise(f, white + flicker / f, 5e9) == pytest.approx((white, flicker), rel=1e-3, abs=0)


def test_the_white_level_is_read_at_f0():
    # a level that rises above 1 GHz, as noise through the bank's switches does
    f = np.logspace(3, 10, 36)
    white, flicker = 7.7e-23, 1.5e-17
    density = white * (1 + (f / 5e9) ** 2) + flicker / f
    f0 = 10 ** 9.6
    assert ring.split_noise(f, density, f0) == pytest.approx((white * (1 + (f0 / 5e9) ** 2), flicker),
                                                             rel=1e-3, abs=0)


def test_white_noise_alone_has_no_flicker():
    f = np.logspace(3, 10, 36)
    white, flicker = ring.split_noise(f, np.full_like(f, 7.7e-23), 5e9)
    assert white == approx(7.7e-23)
    assert 0 <= flicker < 1e-9 * 7.7e-23 * 1e3


@pytest.mark.parametrize("change", ["falling", "negative", "nan", "short", "f0 outside"])
def test_noise_split_refuses_bad_input(change):
    f = np.logspace(3, 10, 36)
    density = 7.7e-23 + 1.5e-17 / f
    f0 = 5e9
    if change == "falling":
        density = 7.7e-23 * (1 + f / (f + 1e5))
    elif change == "negative":
        density[3] = -density[3]
    elif change == "nan":
        density[10] = np.nan
    elif change == "short":
        density = density[:-1]
    elif change == "f0 outside":
        f0 = 20e9
    with pytest.raises(ValueError):
        ring.split_noise(f, density, f0)


# combination

def nodes(h, white=1e-22, flicker=1e-17, count=10):
    position = (np.arange(count) + 0.25) / count
    values = h(position) if callable(h) else np.full(count, h)
    return {name: {"position": position, "h": values, "white": np.full(count, white),
                   "flicker": np.full(count, flicker)} for name in ring.NODES}


def test_constant_sensitivity_and_white_noise():
    combined = ring.combine(nodes(2e12))
    each = (2e12) ** 2 / (2 * math.pi) ** 2
    assert combined["white"] == approx(3 * each * 1e-22)
    assert combined["flicker"] == approx(3 * each * 1e-17)
    assert combined["shares"]["n2"]["white"] == approx(each * 1e-22)


def test_an_odd_sensitivity_converts_no_flicker():
    combined = ring.combine(nodes(lambda phase: 2e12 * np.sin(2 * math.pi * phase)))
    assert combined["flicker"] < 1e-20 * combined["white"] / 1e-22 * 1e-17
    # half the square of the peak, the mean of sin^2
    assert combined["white"] == approx(3 * 0.5 * (2e12) ** 2 * 1e-22 / (2 * math.pi) ** 2)


def test_twice_the_sensitivity_gives_four_times_the_noise():
    def shape(phase):
        return 1e12 * (0.4 + np.sin(2 * math.pi * phase))

    single = ring.combine(nodes(shape))
    double = ring.combine(nodes(lambda phase: 2 * shape(phase)))
    f = np.array([1e4, 1e6, 1e8])
    assert noise.free_running(f, double["white"], double["flicker"]) == approx(
        4 * noise.free_running(f, single["white"], single["flicker"]))


def test_phase_noise_in_dbc():
    # S_phi = 2e-10 at 1 MHz, so L = 10 log10(1e-10)
    assert noise.dbc_per_hz(noise.free_running(1e6, 1e2, 1e8)) == pytest.approx(-100.0, abs=1e-9)


def test_cycle_mean_of_uneven_samples():
    position = np.array([0.0, 0.1, 0.5, 0.7])
    assert ring.cycle_mean(position, 3 * np.ones(4)) == approx(3.0)
    # a straight rise over the cycle that falls back at the end
    expected = 0.5 * (0.1 * 0.1 + 0.4 * 0.6 + 0.2 * 1.2 + 0.3 * 0.7)
    assert ring.cycle_mean(position, position) == approx(expected)


@pytest.mark.parametrize("change", ["empty", "missing key", "nan h", "negative flicker", "length",
                                    "shared position", "position outside"])
def test_combine_refuses_bad_input(change):
    given = nodes(1e12)
    node = given["n1"]
    if change == "empty":
        given = {}
    elif change == "missing key":
        del node["flicker"]
    elif change == "nan h":
        node["h"][4] = np.nan
    elif change == "negative flicker":
        node["flicker"][0] = -1e-18
    elif change == "length":
        node["white"] = node["white"][:-1]
    elif change == "shared position":
        node["position"][1] = node["position"][0]
    elif change == "position outside":
        node["position"][-1] = 1.0
    with pytest.raises(ValueError):
        ring.combine(given)


# kicks

def test_a_kick_carries_its_charge():
    line = ring.kick_source("n2", [(3e-9, 1.2e-15), (4e-9, 0.6e-15)])
    assert line.split()[:3] == ["ikick_n2", "0", "n2"]
    values = np.array(line[line.index("pwl(") + 4:-1].split(), dtype=float).reshape(-1, 2)
    t, current = values[:, 0], values[:, 1]
    assert np.all(np.diff(t) > 0)
    first = t < 3.5e-9
    assert np.trapezoid(current[first], t[first]) == approx(1.2e-15, rel=1e-8)
    assert np.trapezoid(current[~first], t[~first]) == approx(0.6e-15, rel=1e-8)


def test_the_delivered_charge_follows_the_time_points():
    kicks = [(3e-9, 1.2e-15), (4e-9, 0.6e-15)]
    fine = np.arange(0, 5e-9, 0.05e-12)
    assert ring.delivered(fine, kicks) == approx([1.2e-15, 0.6e-15], rel=1e-6)
    # 1 ps points half a step either side of the peak of a 3 ps triangle keep 8/9 of its charge
    assert ring.KICK_WIDTH == 3e-12
    coarse = np.arange(0, 5e-9, 1e-12) + 0.5e-12
    assert ring.delivered(coarse, kicks)[0] == approx(1.2e-15 * 8 / 9, rel=1e-6)


def test_delivered_charge_needs_points_around_the_kick():
    with pytest.raises(ValueError):
        ring.delivered(np.linspace(0, 2e-9, 100), [(3e-9, 1e-15)])
    with pytest.raises(ValueError):
        ring.delivered([0.0, 1e-9, 1e-9, 5e-9], [(3e-9, 1e-15)])


def test_the_plan_steps_each_node_through_the_cycle():
    plan = ring.kick_plan(PERIOD, 1e-15, start=3e-9)
    assert len(plan) == 3 * ring.KICKS_PER_NODE
    assert [node for _, node, _ in plan[:4]] == ["n1", "n2", "n3", "n1"]
    times = np.array([centre for centre, _, _ in plan])
    assert np.all(np.diff(times) > (ring.KICK_SPACING - 0.1) * PERIOD)
    phases = np.sort(((times - 3e-9) / PERIOD) % 1.0)
    assert np.max(np.diff(phases)) < 1.5 / len(plan)


# lock point

CORNER = {"name": "tt", "vdd": 0.7}


def linear_ring(monkeypatch, gain, f_at=(0.49, 4.97e9), curve=0.0):
    """A ring whose probe reads f_at[1] + gain (v - f_at[0]) + curve (v - f_at[0])^2."""
    runs = []

    def probe(corner, code, supply, name="ring_probe"):
        runs.append(supply)
        shift = supply - f_at[0]
        return 1 / (f_at[1] + gain * shift + curve * shift ** 2), 1.7e-3, 115e-15

    monkeypatch.setattr(ring, "probe", probe)
    return runs


def test_the_secant_reads_the_gain_of_the_transistors(monkeypatch):
    runs = linear_ring(monkeypatch, 18e9)
    point = ring.lock_point(CORNER, 5, 0.49, 9e9)
    assert abs(point["f_hz"] / 5e9 - 1) < ring.LOCK_TOLERANCE
    assert point["gain"] == approx(18e9, rel=1e-6)
    assert point["supply"] == approx(runs[-1])
    assert point["period"] == approx(1 / point["f_hz"])
    assert point["code"] == 5


def test_the_secant_from_a_gain_twice_too_high(monkeypatch):
    runs = linear_ring(monkeypatch, 16e9, curve=-2e11)
    point = ring.lock_point(CORNER, 5, 0.49, 32e9)
    assert abs(point["f_hz"] / 5e9 - 1) < ring.LOCK_TOLERANCE
    assert len(runs) >= 3
    # the slope between the last two runs of a curved ring
    slope = 16e9 - 2e11 * (runs[-1] + runs[-2] - 2 * 0.49)
    assert point["gain"] == approx(slope, rel=1e-6)


def test_a_first_run_on_target_still_takes_a_second(monkeypatch):
    runs = linear_ring(monkeypatch, 18e9, f_at=(0.49, 5e9 * (1 - 1e-5)))
    point = ring.lock_point(CORNER, 5, 0.49, 18e9)
    assert len(runs) == 2
    assert runs[1] - runs[0] == approx(ring.LEAST_STEP)
    assert point["gain"] == approx(18e9, rel=1e-6)
    assert abs(point["f_hz"] / 5e9 - 1) < ring.LOCK_TOLERANCE


def test_a_falling_gain_fails(monkeypatch):
    linear_ring(monkeypatch, -18e9)
    with pytest.raises(ring.spice.SimulationError):
        ring.lock_point(CORNER, 5, 0.49, 18e9)


def test_a_ring_that_never_arrives_fails(monkeypatch):
    # the supply it asks for climbs past vdd
    linear_ring(monkeypatch, 1e8, curve=0.0)
    with pytest.raises(ring.spice.SimulationError):
        ring.lock_point(CORNER, 5, 0.49, 18e9)


def test_a_secant_that_runs_out_of_runs_fails(monkeypatch):
    runs = linear_ring(monkeypatch, 16e9, curve=-2e11)
    monkeypatch.setattr(ring, "LOCK_RUNS", 1)
    with pytest.raises(ring.spice.SimulationError, match="after 2 runs"):
        ring.lock_point(CORNER, 5, 0.49, 32e9)
    assert len(runs) == 2


@pytest.mark.parametrize("code, supply, gain", [(17, 0.49, 18e9), (-1, 0.49, 18e9), (True, 0.49, 18e9),
                                                (5.0, 0.49, 18e9), (5, -0.49, 18e9), (5, 0.49, 0.0),
                                                (5, float("nan"), 18e9)])
def test_bad_lock_requests_fail(monkeypatch, code, supply, gain):
    linear_ring(monkeypatch, 18e9)
    with pytest.raises(ValueError):
        ring.lock_point(CORNER, code, supply, gain)


# the noise run's starting point

def fake_runs(monkeypatch, tmp_path, vectors):
    decks = {}

    def run(name, deck, folder=None):
        decks[name] = deck
        return ""

    def raw(path):
        if vectors is None:
            raise ring.spice.SimulationError(f"no raw file {path}")
        return vectors

    def wrdata(path, columns):
        f = np.logspace(3, 10, 36)
        return f, [np.full_like(f, 1e-11)]

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(ring.spice, "run", run)
    monkeypatch.setattr(ring.spice, "raw", raw)
    monkeypatch.setattr(ring.spice, "wrdata", wrdata)
    monkeypatch.setattr(ring, "circuit", lambda corner, code, supply: [
        "title", "vsupply vdd 0 pwl(0 0 1n 0.7)", "vring ring_supply 0 pwl(0 0 1n 0.49)", ".ic v(n1)=0"])
    return decks


POINTS = [{"n1": 0.1, "n2": 0.2, "n3": 0.3}, {"n1": 0.4, "n2": 0.05, "n3": 0.25}]


def test_noise_runs_start_from_the_operating_point(monkeypatch, tmp_path):
    vectors = {"v(n1)": [0.1], "v(n2)": [0.2], "v(n3)": [0.3], "v(sense_n1)": [1e-6],
               "v(xout.a)": [0.3512], "v(xbank.b00n1)": [1e-9], "v(n.xbank.nd00a#di)": [0.7],
               "i(vring)": [-1.7e-3]}
    decks = fake_runs(monkeypatch, tmp_path, vectors)
    frequency, densities = ring.noise_run(CORNER, 5, 0.49, POINTS, ["n1", "n2"])
    assert len(densities) == 2
    assert "write op.raw all" in decks["ring_noise_op"]
    nodeset = [line for line in decks["ring_noise"].splitlines() if line.startswith(".nodeset")]
    assert nodeset == [".nodeset v(xout.a)=0.3512 v(xbank.b00n1)=1e-09"]
    # each point's holds are set before its own sweep
    control = decks["ring_noise"].split(".control")[1]
    assert control.index("alter vhold_n1 dc = 0.4") < control.index("noise v(sense_n2)")


def test_a_missing_operating_point_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, None)
    with pytest.raises(ring.spice.SimulationError):
        ring.noise_run(CORNER, 5, 0.49, POINTS, ["n1", "n2"])


def test_an_operating_point_of_held_nodes_only_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, {"v(n1)": [0.1], "v(n2)": [0.2], "v(n3)": [0.3]})
    with pytest.raises(ring.spice.SimulationError):
        ring.noise_run(CORNER, 5, 0.49, POINTS, ["n1", "n2"])
