"""Regulator and pump noise at the lock point of the corner, from ngspice .noise on the schematic."""

import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
for folder in ("benches", "model"):
    if str(ROOT / folder) not in sys.path:
        sys.path.insert(0, str(ROOT / folder))

import fit  # noqa: E402
import reg  # noqa: E402
import spice  # noqa: E402

# sweep
START = 1e3
STOP = 1e9
PER_DECADE = 20
LEAST_PER_DECADE = 10

# Ring load, read as benches/reg.py reads it. The four cycles it averages end near 1.2 ns, as the
# ring runs near 5 GHz at every lock point, and a 2 ns run read the same current and slope as a
# 3 ns one (tt, code 5).
RING_STEP_PS = 2
RING_STOP_PS = 2000
RING_CYCLES = reg.RING_CYCLES
SLOPE_STEP = 0.01
CODES = range(17)

# regulator
SETTLE_LIMIT = 5e-3

# pump
TRIM_BITS = fit.TRIM_BITS
TRANSRESISTANCE = 1e3
SWITCHES = {"up": "n.xcp.nsw_up", "dn": "n.xcp.nsw_dn"}
BALANCE = 0.02


# readings

def checked_sweep(frequency, amplitude, start=START, stop=STOP, least=LEAST_PER_DECADE):
    """A noise sweep's frequencies and densities as arrays, once they cover start to stop densely."""
    frequency = np.asarray(frequency, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if frequency.ndim != 1 or frequency.shape != amplitude.shape or len(frequency) < 2:
        raise ValueError(f"a noise sweep needs matching frequency and density arrays, got {frequency.shape} "
                         f"and {amplitude.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(amplitude))):
        raise ValueError("a noise sweep holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("the frequencies of a noise sweep must be positive and rising")
    if frequency[0] > start * 1.001 or frequency[-1] < stop * 0.999:
        raise ValueError(f"the noise sweep runs from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                         f"{start:.4g} to {stop:.4g} Hz needed")
    decades = math.log10(frequency[-1] / frequency[0])
    if (len(frequency) - 1) / decades < least * 0.999:
        raise ValueError(f"{len(frequency)} points over {decades:.2f} decades, {least} a decade needed")
    if np.any(amplitude <= 0):
        raise ValueError("a noise density is not positive")
    return frequency, amplitude


def power_density(amplitude, gain=1.0):
    """ngspice's onoise_spectrum (rms per root hertz at an output of the given gain) as a power density."""
    if not math.isfinite(gain) or gain <= 0:
        raise ValueError(f"output gain {gain} must be positive and finite")
    return (np.asarray(amplitude, dtype=float) / gain) ** 2


def read_spectrum(path, gain=1.0):
    """f and the one-sided power density of a wrdata file of onoise_spectrum."""
    path = pathlib.Path(path)
    if not path.exists():
        raise spice.SimulationError(f"no noise spectrum {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[1] != 2:
        raise ValueError(f"{path}: expected two columns, read {data.shape}")
    frequency, amplitude = checked_sweep(data[:, 0], data[:, 1])
    return frequency, power_density(amplitude, gain)


def figure(found, name, where):
    if name not in found:
        raise spice.SimulationError(f"{where}: {name} was not measured")
    value = float(found[name])
    if not math.isfinite(value):
        raise ValueError(f"{where}: {name} is not finite")
    return value


def ring_load(found, step=SLOPE_STEP):
    """Mean current and small-signal resistance of the ring from its two runs, 10 mV apart."""
    current = -figure(found, "ring_i", "ring load")
    slope = (-figure(found, "ring_i_up", "ring load") - current) / step
    if current <= 0 or slope <= 0:
        raise ValueError(f"ring current {current} A and slope {slope} A/V must both be positive")
    return current, 1 / slope


def settled(vreg, supply, limit=SETTLE_LIMIT):
    if not math.isfinite(vreg) or abs(vreg - supply) > limit:
        raise ValueError(f"vreg settles at {vreg:.4f} V, more than {limit * 1e3:g} mV from the lock "
                         f"supply {supply:.4f} V")
    return vreg


def trim_levels(trim):
    if isinstance(trim, bool) or not isinstance(trim, (int, np.integer)) or not 0 <= trim < 1 << TRIM_BITS:
        raise ValueError(f"trim {trim!r} is not a code from 0 to {(1 << TRIM_BITS) - 1}")
    return {f"trim{bit}": int(trim) >> bit & 1 for bit in range(TRIM_BITS)}


def switch_currents(found, net, tolerance=BALANCE):
    """UP and DN currents through the two conducting switches, checked against the net current in vhold."""
    up = figure(found, "up_i", "pump")
    dn = figure(found, "dn_i", "pump")
    if up <= 0 or dn <= 0:
        raise ValueError(f"up {up} A and dn {dn} A must both flow with both switches on")
    if abs(up - dn - net) > tolerance * (up + dn) / 2:
        raise ValueError(f"up {up:.4g} A less dn {dn:.4g} A differs from the net {net:.4g} A into vctrl")
    return {"up": up, "dn": dn}


def voltage(value, name):
    value = float(value)
    if not math.isfinite(value) or not 0 < value < spice.corner()["vdd"]:
        raise ValueError(f"{name} {value} V lies outside the supply")
    return value


def corner_name(corner):
    name = corner["name"] if isinstance(corner, dict) else str(corner)
    running = spice.corner()["name"]
    if name != running:
        raise ValueError(f"asked for corner {name}, but signoff runs {running}")
    return name


# decks

def bank_controls(code):
    """Any code's row and column levels through kit inverters, in reg.ring_deck's form."""
    rows, columns = spice.bank_levels(code)
    pins = {f"row{i}": level for i, level in enumerate(rows)}
    pins.update({f"col{i}": level for i, level in enumerate(columns)})
    pin_names = " ".join(f"row{i}" for i in reversed(range(len(rows))))
    column_names = " ".join(f"col{i}" for i in reversed(range(len(columns))))
    return fit.drivers(pins) + "\n", pin_names, column_names


def regulator_deck(supply, vctrl, current, resistance):
    # the ring is a noiseless conductance, since its own noise is a source of its own in the budget
    return f"""regulator noise
{spice.preamble()}
.options sparse
vdd vdd 0 {{vdd}}
iib vdd ib {{10u/rscale}}
{fit.drivers({"sel": 0})}
vpre vpre 0 0.48
vctl vctrl 0 dc {vctrl} ac 1
xreg vctrl vpre sel vreg ib vdd 0 reg
gring vreg 0 vreg 0 {1 / resistance:.6g}
iring vreg 0 {current - supply / resistance:.6g}
{reg.hints("xreg", "", supply)}
.control
op
let vreg_dc = v(vreg)
print vreg_dc
noise v(vreg) vctl dec {PER_DECADE} {START:g} {STOP:g}
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
"""


def pump_deck(trim, vctrl):
    # ids is the current into the drain, and both switches have their drain on vctrl
    pins = {"up": 1, "upb": 0, "dn": 1, "dnb": 0, "en": 1, **trim_levels(trim)}
    return f"""pump noise with both switches on
{spice.preamble()}
.options sparse
vdd vdd 0 {{vdd}}
iib vdd ibias {{10u/rscale}}
{fit.drivers(pins)}
xcp up dn upb dnb vctrl trim5 trim4 trim3 trim2 trim1 trim0 en ibias vdd 0 cp
vhold vctrl 0 dc {vctrl} ac 1
hsense sense 0 vhold {TRANSRESISTANCE:g}
.control
op
let net_i = i(vhold)
let up_i = -@{SWITCHES["up"]}[ids]
let dn_i = @{SWITCHES["dn"]}[ids]
print net_i up_i dn_i
noise v(sense) vhold dec {PER_DECADE} {START:g} {STOP:g}
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
"""


# the sources

def regulator_noise(corner, code, supply, vctrl):
    """f and the regulator's output noise at vreg (V^2/Hz), loaded by the ring at (code, supply)."""
    started = spice.cpu_seconds()
    corner_name(corner)
    if isinstance(code, bool) or code not in CODES:
        raise ValueError(f"band code {code!r} is not one of 0 to 16")
    supply = voltage(supply, "supply")
    vctrl = voltage(vctrl, "vctrl")

    found = spice.measures(spice.run("source_ring", reg.ring_deck(code, supply, RING_STEP_PS, RING_STOP_PS,
                                                                 bank_controls)))
    current, resistance = ring_load(found)
    span = figure(found, "ring_stop", "ring load") - figure(found, "ring_start", "ring load")
    print(f"# ring load at code {code}, {supply:.4f} V: {current * 1e3:.4f} mA, {resistance:.2f} ohm, "
          f"{RING_CYCLES / span / 1e9:.3f} GHz")

    name = "source_regulator"
    (spice.rundir() / name / "noise.txt").unlink(missing_ok=True)
    log = spice.run(name, regulator_deck(supply, vctrl, current, resistance))
    vreg = settled(figure(spice.measures(log), "vreg_dc", name), supply)
    frequency, density = read_spectrum(spice.rundir() / name / "noise.txt")
    print(f"# regulator from vctrl {vctrl:.4f} V settles at {vreg:.4f} V, "
          f"{spice.cpu_seconds() - started:.1f} CPU-s")
    return frequency, density


def pump_noise(corner, trim, vctrl):
    """f, the pump's output current noise into vctrl (A^2/Hz) with UP and DN on, and {"up", "dn"} in A."""
    started = spice.cpu_seconds()
    corner_name(corner)
    trim_levels(trim)
    vctrl = voltage(vctrl, "vctrl")

    name = "source_pump"
    (spice.rundir() / name / "noise.txt").unlink(missing_ok=True)
    log = spice.run(name, pump_deck(trim, vctrl))
    found = spice.measures(log)
    currents = switch_currents(found, figure(found, "net_i", name))
    frequency, density = read_spectrum(spice.rundir() / name / "noise.txt", TRANSRESISTANCE)
    print(f"# pump at trim {trim}, {vctrl:.4f} V: up {currents['up'] * 1e6:.3f} uA, dn {currents['dn'] * 1e6:.3f} uA, "
          f"{spice.cpu_seconds() - started:.1f} CPU-s")
    return frequency, density, currents
