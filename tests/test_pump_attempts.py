import pytest

import mismatch
import pump_attempts
import spice

NETLIST = """* cells
.subckt cp up dn vctrl ibias vdd vss
Nbias ibias ibias vss vss nmos_lvt l=60n nfin=8 $ eight units
Nrep_p rep_ps vbp vdd vdd pmos_lvt l=40n nfin=32
Nrep_n rep_ns ibias vss vss nmos_lvt l=60n nfin=8
Na1_inp a1_m rep a1_s vss nmos_lvt l=60n nfin=4
Nb5_p pd b5_gp vdd vdd pmos_lvt l=40n nfin=128
Nb5_n nd b5_gn vss vss nmos_lvt l=60n nfin=32
Cw_pd pd vss {wire_c}
.ends cp
.subckt lf filter vss
R1 filter zero 1k
.ends lf
"""


def devices(text, cell="cp"):
    return [line for line in spice.subcircuit(text, cell) if line.startswith("N")]


def test_longer_moves_only_the_mirrors_and_the_up_sources():
    text = pump_attempts.rebuilt(NETLIST, "longer")
    found = {line.split()[0]: line for line in devices(text)}
    assert "l=800n" in found["Nbias"] and "l=800n" in found["Nrep_n"] and "l=800n" in found["Nb5_n"]
    assert "l=200n" in found["Nrep_p"] and "l=200n" in found["Nb5_p"]
    assert "l=60n" in found["Na1_inp"]
    assert spice.subcircuit(text, "lf") == spice.subcircuit(NETLIST, "lf")


def test_instances_write_each_unit_out_with_a_draw_of_its_own():
    text = pump_attempts.rebuilt(NETLIST, "instances", 4)
    names = [line.split()[0] for line in devices(text)]
    assert names.count("Na1_inp") == 1
    for unit in ("Nbias", "Nrep_p", "Nrep_n", "Nb5_p", "Nb5_n"):
        assert [name for name in names if name.startswith(unit + "_")] == [f"{unit}_{k}" for k in range(4)]
    assert all("nfin=128" in line for line in devices(text) if line.startswith("Nb5_p"))
    _, shifts, _ = mismatch.apply(text, 3, 0.01, 0.0146, ("cp",))
    draws = [shift for (_, name), shift in shifts.items() if name.startswith("Nb5_p")]
    assert len(set(draws)) == 4


def test_combined_writes_the_longer_devices_out():
    text = pump_attempts.rebuilt(NETLIST, "combined", 2)
    sources = [line for line in devices(text) if line.startswith("Nb5_p")]
    assert len(sources) == 2 and all("l=200n" in line for line in sources)


def test_instances_need_one_at_least():
    with pytest.raises(ValueError):
        pump_attempts.rebuilt(NETLIST, "instances", 0)


def test_balance_adds_its_pins_and_halves_the_replica_sink():
    text = pump_attempts.rebuilt(NETLIST, "balance")
    header = next(line for line in text.split("\n") if line.startswith(".subckt cp "))
    assert header.endswith(" ".join(pump_attempts.balance_pins()))
    sinks = [line for line in devices(text) if line.startswith("Nrep_n")]
    assert len(sinks) == 4 and all("nfin=4" in line and "l=800n" in line for line in sinks)
    for name, count, length in pump_attempts.COARSE + pump_attempts.FINE:
        units = [line for line in devices(text) if line.startswith(f"Nt{name}_u")]
        assert len(units) == count
        assert all(line.split()[1] == "rep_ns" and f"l={length}n" in line for line in units)


def test_an_unknown_attempt_fails():
    with pytest.raises(ValueError):
        pump_attempts.rebuilt(NETLIST, "wider")
