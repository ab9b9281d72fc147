import pytest

import wires2x

VALUES_HEADER = "row,where,value,unit,netlist\n"


def check_with(estimated, doubled, **limits):
    check = wires2x.Check("pfd_overlap", "ff", "pfd", "ps", **limits)
    check.readings = {"estimated": wires2x.Reading(estimated), "doubled": wires2x.Reading(doubled)}
    return check


def write_values(folder, text):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(text)


def table_line(check):
    return next(line for line in wires2x.table([check], logic=[]).splitlines() if line.startswith(f"| {check.name}"))


# margin

def test_margin_above_a_min():
    assert wires2x.margin(30.5, low=30) == pytest.approx(0.5)
    assert wires2x.margin(29.0, low=30) == pytest.approx(-1.0)


def test_margin_below_a_max():
    assert wires2x.margin(-57.0, high=-35) == pytest.approx(22.0)
    assert wires2x.margin(13.0, high=12) == pytest.approx(-1.0)


def test_margin_of_a_two_sided_row_is_to_the_nearer_limit():
    assert wires2x.margin(10.78, low=8, high=12) == pytest.approx(1.22)
    assert wires2x.margin(9.804, low=8, high=12) == pytest.approx(1.804)
    assert wires2x.margin(12.5, low=8, high=12) == pytest.approx(-0.5)


def test_margin_of_a_count_at_its_limit_is_zero():
    assert wires2x.margin(0.0, high=0) == 0
    assert wires2x.margin(1.0, low=1) == 0


def test_figure_with_no_limit_has_no_margin():
    assert wires2x.margin(16.179) is None


# change column

def test_change_is_the_margin_lost_at_twice_the_load():
    check = check_with(30.5, 30.2, low=30)
    delta, share = wires2x.change(check)
    assert delta == pytest.approx(-0.3)
    assert share == pytest.approx(-0.6)
    line = table_line(check)
    assert "| -0.3 (-60%) |" in line
    assert "loses 60% of its margin" in line


def test_change_on_the_max_side_of_a_two_sided_row():
    check = check_with(10.78, 11.5, low=8, high=12)
    delta, share = wires2x.change(check)
    assert delta == pytest.approx(-0.72)
    assert share == pytest.approx(-0.72 / 1.22)
    assert "loses 59% of its margin" in table_line(check)


def test_small_loss_is_met_without_a_flag():
    line = table_line(check_with(2.6, 2.7, high=3))
    assert "| -0.1 (-25%) | met |" in line


def test_gain_in_margin_is_positive():
    assert "| +0.5 (+25%) |" in table_line(check_with(2.0, 1.5, high=4))


def test_row_that_misses_at_twice_the_load_fails():
    check = check_with(30.5, 29.5, low=30)
    assert "misses at twice the load" in table_line(check)
    assert wires2x.failures([check]) == ["pfd_overlap at ff, doubled load: misses its limit by 0.5 ps"]


def test_stretch_row_that_misses_is_marked_and_does_not_gate():
    check = check_with(7.5, 8.5, high=8, stretch=True)
    check.name = "power_stretch"
    assert "| power_stretch (stretch) |" in table_line(check)
    assert "misses at twice the load (stretch)" in table_line(check)
    assert wires2x.failures([check]) == []


def test_change_of_a_figure_with_no_limit_is_the_figure_itself():
    check = check_with(16.0, 15.2)
    delta, share = wires2x.change(check)
    assert delta == pytest.approx(-0.8)
    assert share == pytest.approx(-0.05)
    assert "| -0.8 (-5%) | no limit |" in table_line(check)


def test_change_from_zero_margin_has_no_share():
    check = check_with(0.0, 0.0, high=0)
    assert wires2x.change(check) == (0.0, None)
    assert "| +0 | met |" in table_line(check)


def test_change_from_a_missed_limit_has_no_share():
    check = check_with(29.33, 37.88, low=30)
    assert wires2x.change(check) == (pytest.approx(8.55), None)
    assert "| +8.55 | misses |" in table_line(check)


# reading runs

def test_figure_from_the_values_file(tmp_path):
    write_values(tmp_path, VALUES_HEADER + "pfd_overlap,ff wire_c=3e-16,29.95,ps,schematic\n")
    check = wires2x.Check("pfd_overlap", "ff", "pfd", "ps", low=30)
    assert wires2x.read_figure(check, tmp_path, wires2x.Run(1, "")) == wires2x.Reading(29.95)


@pytest.mark.parametrize("corner, reach", [("ff", 16.485), ("ff_hot", 13.969)])
def test_printed_figure_from_the_bench_log(tmp_path, corner, reach):
    log = tmp_path / "spec" / "divider" / corner / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(f"top: clock {1.1 * reach:.3f} GHz, 1.1 x the reach\nreach_top_ghz = {reach}\nmiscounts = 0\n")
    check = wires2x.Check("divider.reach_top_ghz", corner, "divider", printed=True)
    assert wires2x.read_figure(check, tmp_path, wires2x.Run(0, "")).value == pytest.approx(reach)


def test_divider_runs_at_both_fast_corners():
    config = wires2x.load_config(wires2x.CONFIG)
    checks = wires2x.build_checks(config)
    divider = {(check.name, check.corner) for check in checks if check.bench == "divider"}
    for corner in ("ff", "ff_hot"):
        assert {("divider_count", corner), ("divider.reach_top_ghz", corner),
                ("divider.div_fmax_ghz", corner)} <= divider
    count = next(check for check in checks if check.name == "divider_count" and check.corner == "ff")
    assert (count.high, count.low) == (0, None)
    assert wires2x.doubled_load(config, "ff") == "wire_c=3e-16"


def test_missing_figure_fails(tmp_path):
    write_values(tmp_path, VALUES_HEADER + "pfd_window_ref,ff,265.65,ps,schematic\n")
    check = wires2x.Check("pfd_overlap", "ff", "pfd", "ps", low=30)
    check.readings = {load: wires2x.read_figure(check, tmp_path, wires2x.Run(0, "")) for load in wires2x.LOADS}
    assert check.readings["estimated"].value is None
    assert "missing" in check.readings["estimated"].problem
    assert "missing" in table_line(check)
    assert len(wires2x.failures([check])) == 2


def test_figure_the_bench_did_not_print_fails(tmp_path):
    log = tmp_path / "spec" / "loop" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("locked = 1\npower_mw = 2.301\n")
    check = wires2x.Check("loop.clkout_edge_ps", "tt", "loop", "ps", printed=True)
    check.readings = {load: wires2x.read_figure(check, tmp_path, wires2x.Run(0, "")) for load in wires2x.LOADS}
    assert check.readings["doubled"].problem == "not printed"
    assert len(wires2x.failures([check])) == 2


def test_failed_run_names_its_fault(tmp_path):
    console = ("loop tt: ngspice: timestep too small; see build/wires2x/loop_tt/spec/loop/tt/command.log\n"
               "row locked, not measured: ngspice: timestep too small\n")
    check = wires2x.Check("locked", "tt", "loop", low=1)
    reading = wires2x.read_figure(check, tmp_path, wires2x.Run(1, console))
    assert reading.value is None
    assert reading.problem.startswith("run failed")
    assert "timestep too small" in reading.problem


def test_run_that_signoff_refused_names_the_reason(tmp_path):
    console = "SIGNOFF ERROR: the deck of bench pfd never uses {wire_c}, which this row or its corners set\n"
    check = wires2x.Check("pfd_overlap", "ff", "pfd", "ps", low=30)
    check.readings = {"estimated": wires2x.Reading(30.034),
                      "doubled": wires2x.read_figure(check, tmp_path, wires2x.Run(2, console))}
    assert "never uses {wire_c}" in check.readings["doubled"].problem
    assert "run failed, no values file at the doubled load" in table_line(check)
    assert len(wires2x.failures([check])) == 1


def test_bench_that_does_not_exist_fails():
    check = wires2x.Check("jitter", "ss_cold", "budget", "ps", high=5)
    check.readings = {load: wires2x.read_figure(check, None, None) for load in wires2x.LOADS}
    assert "no bench" in table_line(check)
    assert wires2x.failures([check]) == ["jitter at ss_cold, estimated load: no bench",
                                         "jitter at ss_cold, doubled load: no bench"]


@pytest.mark.parametrize("text", [
    "",
    "row;where;value\npfd_overlap;ff;30.1\n",
    VALUES_HEADER + "pfd_overlap,ff,thirty,ps,schematic\n",
    VALUES_HEADER + "pfd_overlap,ff,,ps,schematic\n",
    VALUES_HEADER + "pfd_overlap,ff,nan,ps,schematic\n",
    VALUES_HEADER + "pfd_overlap,ff\n",
    VALUES_HEADER + "pfd_overlap,ff,30.1,ps,schematic,extra\n",
    VALUES_HEADER + "pfd_overlap,,30.1,ps,schematic\n",
])
def test_garbled_values_file_fails(tmp_path, text):
    write_values(tmp_path, text)
    with pytest.raises(wires2x.GarbledValues):
        wires2x.read_values(tmp_path / "spec" / "values.csv")
    check = wires2x.Check("pfd_overlap", "ff", "pfd", "ps", low=30)
    check.readings = {load: wires2x.read_figure(check, tmp_path, wires2x.Run(0, "")) for load in wires2x.LOADS}
    assert check.readings["estimated"].problem.startswith("garbled values file")
    assert "garbled values file" in table_line(check)
    assert len(wires2x.failures([check])) == 2


# the table against the configuration

def test_every_row_of_the_configuration_is_listed():
    config = wires2x.load_config(wires2x.CONFIG)
    assert wires2x.unlisted_rows(config) == []
    rows = {row["name"] for row in config["spec"]}
    assert {name for name, _ in wires2x.CHECKS if "." not in name} <= rows
    assert set(wires2x.LOGIC_ROWS) <= rows


def test_unlisted_row_fails():
    config = {"spec": [{"name": "pfd_overlap"}, {"name": "new_row"}]}
    unlisted = wires2x.unlisted_rows(config)
    assert unlisted == ["new_row"]
    assert wires2x.failures([], unlisted) == ["new_row: a row of the configuration that the table does not list"]


def test_doubled_load_is_twice_the_corner_wire_load():
    config = wires2x.load_config(wires2x.CONFIG)
    for corner in config["corner"]:
        assert corner["params"]["wire_c"] == pytest.approx(0.15e-15)
        assert wires2x.doubled_load(config, corner["name"]) == "wire_c=3e-16"
