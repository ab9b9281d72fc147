"""Regulator bench: loop gain, output noise, and the ring's ripple and static error on vreg.

The loop gain is read by Middlebrook's voltage and current injection at the OTA's sense gate,
in a bench-side copy of the reg subcircuit whose sense device takes its gate from a new port.
The delivered reg closes its own loop and is used unchanged everywhere else.
"""

import math
import os
import pathlib
import re
import sys
import time

import numpy as np

import spice

# load points: name, bank code, vctrl, the largest step in ps (at least 70 a cycle at ff_hot), and
# the ring run's length in ps (eight cycles or more at the slowest corner)
LOADS = [("code0_top", 0, 0.56, 1, 2000), ("code16_bottom", 16, 0.40, 5, 8000)]
ROWS, COLUMNS = 5, 4
RING_CYCLES = 4
SETTLE_PS = 6000
RIPPLE_STOP_PS = 12000
# The ripple window opens once vreg has settled for SETTLE_TAUS loop time constants, 1 / (2 pi f_ugb),
# and never later than SETTLE_PS, so a slow corner reads as before. At tt the code 0 start-up error
# of 2.2 mV falls under 1 uV in 4 ns.
SETTLE_TAUS = 8
SETTLE_MIN_PS = 2000


def reg_text():
    """The reg subcircuit exactly as signoff hands it over."""
    text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    match = re.search(r"^\.subckt\s+reg\s.*?^\.ends\b[^\n]*", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise spice.SimulationError("no .subckt reg in the cells netlist")
    return match.group(0)


def opened(text):
    """reg with the sense gate on a port of its own (fb), for injection."""
    lines = text.splitlines()
    header = lines[0].split()
    if [word.lower() for word in header[1:]] != ["reg", "vctrl", "vpre", "sel", "vreg", "ibias", "vdd", "vss"]:
        raise spice.SimulationError(f"unexpected reg ports: {lines[0]}")
    out = [".subckt reg_open vctrl vpre sel vreg fb ibias vdd vss"]
    found = 0
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == "nsense":
            if words[2].lower() != "vreg":
                raise spice.SimulationError(f"sense device gate is not vreg: {line}")
            words[2] = "fb"
            line = " ".join(words)
            found += 1
        if words and words[0].lower().startswith(".ends"):
            line = ".ends reg_open"
        out.append(line)
    if found != 1:
        raise spice.SimulationError(f"expected one Nsense device in reg, found {found}")
    return "\n".join(out) + "\n"


def controls(code):
    """Bank row and column levels for code 0 (all off) or 16 (all on), through kit inverters."""
    inverse = "0" if code else "{vdd}"
    lines = [f"vctl_in ctl_in 0 {inverse}"]
    for row in range(ROWS):
        lines.append(f"xrow{row} 0 vdd ctl_in row{row} INVx1_ASAP7_75t_R")
    for column in range(COLUMNS):
        lines.append(f"xcol{column} 0 vdd ctl_in col{column} INVx1_ASAP7_75t_R")
    rows = " ".join(f"row{row}" for row in reversed(range(ROWS)))
    columns = " ".join(f"col{column}" for column in reversed(range(COLUMNS)))
    return "\n".join(lines) + "\n", rows, columns


def ring_deck(code, supply, step, stop, bank_controls=controls):
    """Ring and bank on a fixed supply: average current over whole cycles, at supply and 10 mV
    above. bank_controls(code) gives the driver lines and the row and column pins."""
    driver, rows, columns = bank_controls(code)
    half = supply / 2
    return f"""ring load
{spice.preamble()}
.options method=trap
vdd vdd 0 {{vdd}}
vring vring 0 {supply}
{driver}
xring n1 n2 n3 vring 0 ring
xbank n1 n2 n3 {rows} {columns} vdd 0 bank
* the ring's own operating point fails at ss_cold, so it starts from a held state
.ic v(n1)=0 v(n2)={supply} v(n3)=0
.tran {step}p {stop}p 0 {step}p
* Each run ends at this crossing, one cycle past the last that the measures below use, so the
* second run's level 5 mV higher is inside it too. A measure in the deck makes batch mode run the
* analysis again after the control section, so it ends with quit.
.meas tran ring_end when v(n1)={half} rise={4 + RING_CYCLES}
.control
set autostop
run
meas tran ring_start when v(n1)={half} rise=3
meas tran ring_stop when v(n1)={half} rise={3 + RING_CYCLES}
meas tran ring_i avg i(vring) from=$&ring_start to=$&ring_stop
alter vring dc={supply + 0.01}
run
meas tran up_start when v(n1)={half + 0.005} rise=3
meas tran up_stop when v(n1)={half + 0.005} rise={3 + RING_CYCLES}
meas tran ring_i_up avg i(vring) from=$&up_start to=$&up_stop
quit
.endc
.end
"""


def hints(instance, tag, supply):
    """Starting values for one reg instance and its bench nodes."""
    return (f".nodeset v(sel{tag})=0 v(ib{tag})=0.28 v(vreg{tag})={supply} v({instance}.selb)={{vdd}} "
            f"v({instance}.in)={supply} v({instance}.gate)=0.5 v({instance}.mirror)=0.5 v({instance}.tail)=0.2")


def loop_deck(opened_reg, supply, current, resistance):
    """Both injections and the closed-loop noise, with the ring as its average current and slope."""
    source = current - supply / resistance
    def block(tag, load, extra):
        return f"""iib{tag} vdd{tag} ib{tag} {{10u/rscale}}
vdd{tag} vdd{tag} 0 {{vdd}}
vsel{tag} sel{tag} 0 0
vpre{tag} vpre{tag} 0 0.48
rl{tag} {load} 0 {resistance}
il{tag} {load} 0 {source}
{extra}
"""
    return f"""regulator loop
{spice.preamble()}
{opened_reg}
.options sparse
* the operating point trips singular-matrix warnings without hints
{hints("xv", "v", supply)}
{hints("xi", "i", supply)}
{hints("xn", "n", supply)}
vctl vctrl 0 {supply}
{block("v", "vregv", "vinj fbv vregv dc 0 ac 1")}
xv vctrl vprev selv vregv fbv ibv vddv 0 reg_open
{block("i", "vregi", "vmeas vregi fbi 0" + chr(10) + "iinj 0 fbi dc 0 ac 1")}
xi vctrl vprei seli vregi fbi ibi vddi 0 reg_open
{block("n", "loadn", "vload vregn loadn 0")}
vctln vctrln 0 dc {supply} ac 1
xn vctrln vpren seln vregn ibn vddn 0 reg
.control
op
let supply_current = -i(vddn)
let load_current = i(vload)
print supply_current load_current
ac dec 40 1e4 1e11
let tv = -v(vregv)/v(fbv)
let ti = -i(vmeas)/(i(vmeas)+1)
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = db(t)
let tph = 180 + 180/pi*cph(t)
wrdata loop.txt tmag tph
noise v(vregn) vctln dec 40 1e5 1e8
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
"""


def settle_ps(crossing_hz):
    """Start of the ripple window: SETTLE_TAUS loop time constants, within SETTLE_MIN_PS and SETTLE_PS."""
    if not crossing_hz > 0:
        raise spice.SimulationError(f"loop crossing {crossing_hz} Hz, no settling time")
    taus = SETTLE_TAUS / (2 * math.pi * crossing_hz) * 1e12
    return round(min(SETTLE_PS, max(SETTLE_MIN_PS, taus)))


def ripple_deck(code, supply, step, settle=SETTLE_PS):
    driver, rows, columns = controls(code)
    half = supply / 2
    return f"""regulator with ring
{spice.preamble()}
.options method=trap
vdd vdd 0 {{vdd}}
iib vdd ib {{10u/rscale}}
vctl vctrl 0 {supply}
vpre vpre 0 0.48
vselin selin 0 {{vdd}}
xsel 0 vdd selin sel INVx1_ASAP7_75t_R
{driver}
xreg vctrl vpre sel vreg ib vdd 0 reg
{hints("xreg", "", supply)}
xring n1 n2 n3 vreg 0 ring
xbank n1 n2 n3 {rows} {columns} vdd 0 bank
.ic v(n1)=0 v(n2)={supply} v(n3)=0
.tran {step}p {settle + RIPPLE_STOP_PS - SETTLE_PS}p 0 {step}p
* the run ends a cycle past the window, as the ring deck's does
.meas tran window_end when v(n1)={half} rise={2 + RING_CYCLES} td={settle}p
.control
set autostop
run
meas tran window_start when v(n1)={half} rise=1 td={settle}p
meas tran window_stop when v(n1)={half} rise={1 + RING_CYCLES} td={settle}p
meas tran vreg_avg avg v(vreg) from=$&window_start to=$&window_stop
meas tran vreg_max max v(vreg) from=$&window_start to=$&window_stop
meas tran vreg_min min v(vreg) from=$&window_start to=$&window_stop
quit
.endc
.end
"""


def crossing(frequency, magnitude, phase):
    below = np.nonzero(magnitude <= 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise spice.SimulationError("loop gain never crosses 0 dB inside the sweep")
    k = below[0]
    share = magnitude[k - 1] / (magnitude[k - 1] - magnitude[k])
    log_f = math.log10(frequency[k - 1]) + share * (math.log10(frequency[k]) - math.log10(frequency[k - 1]))
    margin = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 10 ** log_f, (margin + 180) % 360 - 180


def average_density(frequency, spectrum, low=1e5, high=1e8):
    inside = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    if inside.sum() < 10:
        raise spice.SimulationError("too few noise points between 100 kHz and 100 MHz")
    power = np.trapezoid(spectrum[inside] ** 2, frequency[inside])
    return math.sqrt(power / (frequency[inside][-1] - frequency[inside][0]))


def main():
    started = time.monotonic()
    spice.corner()
    folder = spice.rundir()
    opened_reg = opened(reg_text())
    ugb, margin, noise, error, ripple, overhead = [], [], [], [], [], []

    for name, code, supply, step, stop in LOADS:
        found = spice.measures(spice.run(f"ring_{name}", ring_deck(code, supply, step, stop)))
        current = -found["ring_i"]
        slope = (-found["ring_i_up"] - current) / 0.01
        if current <= 0 or slope <= 0:
            raise spice.SimulationError(f"{name}: ring current {current} A, slope {slope} A/V")
        resistance = 1 / slope
        print(f"ring_{name}_ua = {current * 1e6:.1f}")
        print(f"ring_{name}_ghz = {RING_CYCLES / (found['ring_stop'] - found['ring_start']) / 1e9:.2f}")

        log = spice.run(f"loop_{name}", loop_deck(opened_reg, supply, current, resistance))
        run_folder = folder / f"loop_{name}"
        frequency, (magnitude, phase) = spice.wrdata(run_folder / "loop.txt", 2)
        crossing_hz, phase_margin = crossing(frequency, magnitude, phase)
        ugb.append(crossing_hz)
        margin.append(phase_margin)
        print(f"reg_ugb_{name}_mhz = {crossing_hz / 1e6:.1f}")
        print(f"reg_pm_{name}_deg = {phase_margin:.1f}")
        frequency, (density,) = spice.wrdata(run_folder / "noise.txt", 1)
        noise.append(average_density(frequency, density))
        print(f"reg_noise_{name}_nv = {noise[-1] * 1e9:.2f}")
        found = spice.measures(log)
        overhead.append(found["supply_current"] - found["load_current"])

        settle = settle_ps(crossing_hz)
        print(f"reg_settle_{name}_ps = {settle}")
        found = spice.measures(spice.run(f"ripple_{name}", ripple_deck(code, supply, step, settle)))
        error.append(found["vreg_avg"] - supply)
        ripple.append(found["vreg_max"] - found["vreg_min"])
        print(f"reg_error_{name}_mv = {error[-1] * 1e3:.2f}")
        print(f"reg_ripple_{name}_mv = {ripple[-1] * 1e3:.3f}")

    print(f"reg_ugb_mhz = {min(ugb) / 1e6:.1f}")
    print(f"reg_pm_deg = {min(margin):.1f}")
    print(f"reg_noise_nv = {max(noise) * 1e9:.2f}")
    print(f"reg_error_mv = {max(error, key=abs) * 1e3:.2f}")
    print(f"reg_ripple_mv = {max(ripple) * 1e3:.3f}")
    print(f"reg_current_ua = {max(overhead) * 1e6:.0f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, KeyError, ValueError) as failure:
        print(f"reg bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
