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


# device noise

F = np.logspace(3, 10, 36)


def test_white_and_flicker_are_split():
    white, flicker = 7.7e-23, 1.5e-17
    assert ring.device_noise(F, white + flicker / F, flicker / F, 5e9) == pytest.approx(
        (white, flicker), rel=1e-9, abs=0)


def test_the_white_level_is_read_at_f0():
    # a level that rises above 1 GHz, as noise through the bank's switches does
    white, flicker = 7.7e-23, 1.5e-17
    density = white * (1 + (F / 5e9) ** 2)
    f0 = 10 ** 9.6
    found = ring.device_noise(F, density + flicker / F, flicker / F, f0)
    assert found == pytest.approx((white * (1 + (f0 / 5e9) ** 2), flicker), rel=1e-6, abs=0)


def test_a_device_with_no_flicker_term():
    assert ring.device_noise(F, np.full_like(F, 7.7e-23), np.zeros_like(F), 5e9) == (
        approx(7.7e-23), 0.0)


def test_gate_coupled_noise_that_rises_is_kept():
    # noise through a gate capacitance rises as f^2 and carries no 1/f term
    density = 1e-40 * F ** 2
    white, flicker = ring.device_noise(F, density, np.zeros_like(F), 5e9)
    assert white == approx(1e-40 * 25e18, rel=1e-6)
    assert flicker == 0.0


def test_a_small_flicker_term_need_not_be_1_over_f():
    # 1/f noise of a gate through its capacitance rises as f
    part = 1e-50 * F
    white, flicker = ring.device_noise(F, 1e-30 + part, part, 5e9, least=1e-36)
    assert flicker == approx(np.mean(part[F <= ring.FLICKER_TOP] * F[F <= ring.FLICKER_TOP]))
    with pytest.raises(ValueError, match="not 1/f"):
        ring.device_noise(F, 1e-30 + part, part, 5e9, least=1e-45)


@pytest.mark.parametrize("change", ["not 1/f", "above total", "negative", "nan", "short", "f0 outside"])
def test_device_noise_refuses_bad_input(change):
    white, flicker = 7.7e-23, 1.5e-17
    part = flicker / F
    total = white + part
    f0 = 5e9
    if change == "not 1/f":
        part = flicker / F ** 1.2
        total = white + part
    elif change == "above total":
        total = total * 0.5
    elif change == "negative":
        total[3] = -total[3]
    elif change == "nan":
        total[10] = np.nan
    elif change == "short":
        total = total[:-1]
    elif change == "f0 outside":
        f0 = 20e9
    with pytest.raises(ValueError):
        ring.device_noise(F, total, part, f0)


def plot(devices, parts=("1overf", "id", "rd")):
    """Vectors of a .noise plot with a summary: each device's total and its parts."""
    vectors = {"frequency": F}
    spectrum = np.zeros_like(F)
    for device, (white, flicker) in devices.items():
        vectors[f"onoise_{device}_1overf"] = np.sqrt(flicker / F)
        vectors[f"onoise_{device}_id"] = np.sqrt(np.full_like(F, white))
        vectors[f"onoise_{device}_rd"] = np.zeros_like(F)
        vectors[f"onoise_{device}"] = np.sqrt(white + flicker / F)
        spectrum += white + flicker / F
    vectors["onoise_spectrum"] = np.sqrt(spectrum)
    vectors["inoise_spectrum"] = np.sqrt(spectrum)
    return vectors


def test_each_device_spectrum_is_read():
    vectors = plot({"n.xring.nn3": (3.5e-22, 2.8e-16), "n.xring.np3": (1.3e-25, 2.1e-23),
                    "n.xring.nn1": (0.0, 0.0), "n.xbank.nd00a": (1e-24, 0.0)})
    devices = ring.device_spectra(vectors, "test")
    assert sorted(devices) == ["n.xbank.nd00a", "n.xring.nn3", "n.xring.np3"]
    total, flicker = devices["n.xring.nn3"]
    assert total == approx(3.5e-22 + 2.8e-16 / F)
    assert flicker == approx(2.8e-16 / F)


def test_a_missing_device_fails():
    vectors = plot({"n.xring.nn3": (3.5e-22, 2.8e-16), "n.xring.np3": (1.3e-25, 2.1e-23)})
    for key in [key for key in vectors if key.startswith("onoise_n.xring.nn3")]:
        del vectors[key]
    with pytest.raises(ring.spice.SimulationError, match="differs"):
        ring.device_spectra(vectors, "test")


def test_a_plot_without_the_summary_fails():
    vectors = {"frequency": F, "onoise_spectrum": np.ones_like(F), "inoise_spectrum": np.ones_like(F)}
    with pytest.raises(ring.spice.SimulationError, match="summary"):
        ring.device_spectra(vectors, "test")


def test_a_plot_without_flicker_terms_fails():
    vectors = plot({"n.xring.nn3": (3.5e-22, 0.0)})
    with pytest.raises(ring.spice.SimulationError, match="1overf"):
        ring.device_spectra(vectors, "test")


# combination

def nodes(h, white=1e-22, flicker=1e-17, count=10):
    position = (np.arange(count) + 0.25) / count
    values = h(position) if callable(h) else np.full(count, h)
    return {name: {"position": position, "h": values,
                   "sources": {"device": {"white": np.full(count, white), "flicker": np.full(count, flicker)}}}
            for name in ring.NODES}


def test_constant_sensitivity_and_white_noise():
    combined = ring.combine(nodes(2e12))
    each = (2e12) ** 2 / (2 * math.pi) ** 2
    assert combined["white"] == approx(3 * each * 1e-22)
    assert combined["flicker"] == approx(3 * each * 1e-17)
    assert combined["shares"]["n2"]["white"] == approx(each * 1e-22)


def test_two_sources_on_opposite_edges_do_not_cancel():
    # the pull-down device is noisy on the falling half, the pull-up on the rising half, and
    # h changes sign between them: each converts its own flicker noise
    count = 20
    position = (np.arange(count) + 0.5) / count
    h = 2e12 * np.sin(2 * math.pi * position)
    rising = np.where(position < 0.5, 1e-17, 0.0)
    falling = np.where(position < 0.5, 0.0, 1e-17)
    given = {"n1": {"position": position, "h": h,
                    "sources": {"pull-up": {"white": np.full(count, 1e-22), "flicker": rising},
                                "pull-down": {"white": np.full(count, 1e-22), "flicker": falling}}}}
    combined = ring.combine(given)
    half = ring.cycle_mean(position, h * np.sqrt(rising))
    assert half > 0
    assert combined["flicker"] == approx(2 * half ** 2 / (2 * math.pi) ** 2)
    assert combined["shares"]["n1"]["sources"]["pull-up"]["flicker"] == approx(
        combined["shares"]["n1"]["sources"]["pull-down"]["flicker"])
    # the two summed into one source would cancel, as the budget once had it
    merged = {"n1": {"position": position, "h": h,
                     "sources": {"node": {"white": np.full(count, 2e-22), "flicker": rising + falling}}}}
    assert ring.combine(merged)["flicker"] < 1e-6 * combined["flicker"]
    assert ring.combine(merged)["white"] == approx(combined["white"])


def test_one_source_common_to_both_edges_cancels():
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


@pytest.mark.parametrize("change", ["empty", "missing key", "no sources", "missing level", "nan h",
                                    "negative flicker", "length", "shared position", "position outside"])
def test_combine_refuses_bad_input(change):
    given = nodes(1e12)
    node = given["n1"]
    source = node["sources"]["device"]
    if change == "empty":
        given = {}
    elif change == "missing key":
        del node["sources"]
    elif change == "no sources":
        node["sources"] = {}
    elif change == "missing level":
        del source["flicker"]
    elif change == "nan h":
        node["h"][4] = np.nan
    elif change == "negative flicker":
        source["flicker"][0] = -1e-18
    elif change == "length":
        source["white"] = source["white"][:-1]
    elif change == "shared position":
        node["position"][1] = node["position"][0]
    elif change == "position outside":
        node["position"][-1] = 1.0
    with pytest.raises(ValueError):
        ring.combine(given)


# figure of merit

def test_the_figure_of_merit_of_the_tt_ring():
    # white 1213 rad^2 Hz at 5.00129 GHz on 1.7265 mA at 0.4924 V
    fom, bound = ring.figure_of_merit(1213, 5.00129e9, 1.7265e-3 * 0.4924, 26.85)
    assert fom == pytest.approx(-166.85, abs=0.01)
    assert bound == pytest.approx(-165.18, abs=0.01)
    # a ring with 1.7 dB more noise meets the bound
    assert ring.figure_of_merit(1213 * 10 ** 0.17, 5.00129e9, 1.7265e-3 * 0.4924, 26.85)[0] > bound


def test_the_bound_follows_temperature():
    cold = ring.figure_of_merit(1e3, 5e9, 1e-3, -40)[1]
    hot = ring.figure_of_merit(1e3, 5e9, 1e-3, 125)[1]
    assert hot - cold == pytest.approx(10 * math.log10(398.15 / 233.15), abs=1e-9)


# against edges at the mean current

def ramp_nodes(drawn, period, count=600, white=1e-22, shape=None):
    position = (np.arange(count) + 0.5) / count
    if shape is None:
        # the half swing before a crossing at 0.5 and another at 1.0, 1/6 of the cycle each
        before = ((position > 1 / 3) & (position < 0.5)) | (position > 5 / 6)
        h = np.where(before, 2 * math.pi / (drawn * period), 0.0)
    else:
        h = shape(position)
    return {name: {"position": position, "h": h,
                   "sources": {"device": {"white": np.full(count, white), "flicker": np.zeros(count)}}}
            for name in ring.NODES}


def test_the_constant_current_sensitivity():
    assert ring.constant_current(1.7266e-3, 200e-12) == approx((2 * math.pi / 3.4532e-13) ** 2 / 3)
    assert ring.constant_current(1e-3, 200e-12, 5) == approx(ring.constant_current(1e-3, 200e-12) * 3 / 5)


def test_a_ring_of_ramps_reads_its_own_noise():
    given = ramp_nodes(1.7266e-3, 200e-12)
    combined = ring.combine(given)
    shape = ring.edge_shape(given, combined, 1.7266e-3, 200e-12)
    assert shape["ratio"] == approx(1.0, rel=1e-3)
    assert shape["white"] == approx(combined["white"], rel=1e-3)


def test_a_sinusoidal_sensitivity_at_the_peak_current():
    # peak 2 pi / (I_peak T) with I_peak 1.45 times the mean: 3/2 / 1.45^2 of the ramp's h^2
    drawn, period = 1.7266e-3, 200e-12
    given = ramp_nodes(drawn, period, shape=lambda x: 2 * math.pi / (1.45 * drawn * period) * np.sin(2 * math.pi * x))
    combined = ring.combine(given)
    shape = ring.edge_shape(given, combined, drawn, period)
    assert shape["ratio"] == approx(1.5 / 1.45 ** 2)
    assert shape["white"] == approx(combined["white"] / shape["ratio"])
    fom, bound = ring.figure_of_merit(combined["white"], 5e9, drawn * 0.4924, 25)
    ramp, _ = ring.figure_of_merit(shape["white"], 5e9, drawn * 0.4924, 25)
    assert ramp - fom == approx(-10 * math.log10(shape["ratio"]))


@pytest.mark.parametrize("change", ["no current", "no period", "no nodes", "flat h", "no share", "nodes"])
def test_edge_shape_refuses_bad_input(change):
    drawn, period = 1.7266e-3, 200e-12
    given = ramp_nodes(drawn, period)
    combined = ring.combine(given)
    if change == "no current":
        drawn = 0.0
    elif change == "no period":
        period = float("nan")
    elif change == "no nodes":
        given = {}
    elif change == "flat h":
        given["n2"]["h"] = np.zeros_like(given["n2"]["h"])
    elif change == "no share":
        del combined["shares"]["n3"]
    with pytest.raises(ValueError):
        if change == "nodes":
            ring.constant_current(drawn, period, 0)
        else:
            ring.edge_shape(given, combined, drawn, period)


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
        if path.name.startswith("noise_"):
            return plot({"n.xring.nn3": (3.5e-22, 2.8e-16), "n.xring.np3": (1.3e-25, 2.1e-23)})
        if vectors is None:
            raise ring.spice.SimulationError(f"no raw file {path}")
        return vectors

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(ring.spice, "run", run)
    monkeypatch.setattr(ring.spice, "raw", raw)
    monkeypatch.setattr(ring, "circuit", lambda corner, code, supply: [
        "title", "vsupply vdd 0 pwl(0 0 1n 0.7)", "vring ring_supply 0 pwl(0 0 1n 0.49)", ".ic v(n1)=0"])
    return decks


POINTS = [{"n1": 0.1, "n2": 0.2, "n3": 0.3}, {"n1": 0.4, "n2": 0.05, "n3": 0.25}]


def test_noise_runs_start_from_the_operating_point(monkeypatch, tmp_path):
    vectors = {"v(n1)": [0.1], "v(n2)": [0.2], "v(n3)": [0.3], "v(sense_n1)": [1e-6],
               "v(xout.a)": [0.3512], "v(xbank.b00n1)": [1e-9], "v(n.xbank.nd00a#di)": [0.7],
               "i(vring)": [-1.7e-3]}
    decks = fake_runs(monkeypatch, tmp_path, vectors)
    frequency, spectra = ring.noise_run(CORNER, 5, 0.49, POINTS, ["n1", "n2"])
    assert len(spectra) == 2
    assert sorted(spectra[1]) == ["n.xring.nn3", "n.xring.np3"]
    assert "write op.raw all" in decks["ring_noise_op"]
    nodeset = [line for line in decks["ring_noise"].splitlines() if line.startswith(".nodeset")]
    assert nodeset == [".nodeset v(xout.a)=0.3512 v(xbank.b00n1)=1e-09"]
    # each point's holds are set before its own sweep
    control = decks["ring_noise"].split(".control")[1]
    assert control.index("alter vhold_n1 dc = 0.4") < control.index("noise v(sense_n2)")
    # each sweep asks for every device's own spectrum
    assert "noise v(sense_n2) vhold_n1 dec 5 1000 1e+10 1" in control


def test_a_missing_operating_point_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, None)
    with pytest.raises(ring.spice.SimulationError):
        ring.noise_run(CORNER, 5, 0.49, POINTS, ["n1", "n2"])


def test_an_operating_point_of_held_nodes_only_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, {"v(n1)": [0.1], "v(n2)": [0.2], "v(n3)": [0.3]})
    with pytest.raises(ring.spice.SimulationError):
        ring.noise_run(CORNER, 5, 0.49, POINTS, ["n1", "n2"])
