"""Attempts on the pump's UP/DN mismatch, each a rebuilt pump cell measured as the pump bench
measures it."""

import os
import pathlib
import re
import sys
import time

import numpy as np

import cp
import mismatch
import spice

MIRRORS = re.compile(r"^(Nbias|Nrep_n|Na1_tail|Na2_tail|Nb\d_n)$")
SOURCES = re.compile(r"^(Nrep_p|Nb\d_p)$")
UNITS = re.compile(r"^(Nbias|Nrep_n|Nrep_p|Na1_tail|Na2_tail|Nb\d_[np])$")

BALANCED = "cp_balance"

# (name, devices, length in nm) of each balance bit. A device is one fin on the ibias gate, a quarter
# of a replica unit at l=800n. The coarse units are a thermometer, and the fine bits span two coarse
# units, so every coarse step is covered.
COARSE = [(f"c{n}", 4, 800) for n in range(1, 7)]
FINE = [("f5", 4, 800), ("f4", 2, 800), ("f3", 1, 800), ("f2", 1, 1600), ("f1", 1, 3200), ("f0", 1, 6400)]


def _body(netlist):
    return spice.subcircuit(netlist, cp.CELL)


def _replace(netlist, header, body):
    """netlist with the pump's subcircuit replaced by header, body and its .ends."""
    lines, out, inside = netlist.split("\n"), [], False
    for line in lines:
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == cp.CELL:
            inside = True
            out += [header, *body, f".ends {cp.CELL}"]
        elif inside and words and words[0].lower() == ".ends":
            inside = False
        elif not inside:
            out.append(line)
    return "\n".join(out)


def _header(netlist):
    return next(line for line in netlist.split("\n")
                if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == cp.CELL)


def longer(lines, source_length=200):
    out = []
    for line in lines:
        name = line.split()[0] if line.split() else ""
        if MIRRORS.match(name):
            line = line.replace("l=60n", "l=800n")
        elif SOURCES.match(name):
            line = line.replace("l=40n", f"l={source_length}n")
        out.append(line)
    return out


def instances(lines, count):
    """Each unit device written out count times, each its own instance with its own draw."""
    if count < 1:
        raise ValueError(f"count must be at least 1, got {count}")
    out = []
    for line in lines:
        words = line.split()
        if words and UNITS.match(words[0]):
            text = line.split("$")[0].rstrip()
            out += [re.sub(r"^(\S+)", rf"\g<1>_{k}", text) for k in range(count)]
        else:
            out.append(line)
    return out


def balance_pins():
    return [f"bal_{name}" for name, _, _ in COARSE + FINE]


def balance(lines):
    """The replica sink halved to four units, and the balance bits added beside it."""
    out = []
    for line in lines:
        words = line.split()
        if words and re.match(r"^Nrep_n(_\d+)?$", words[0]):
            fins = int(re.search(r"nfin=(\d+)", line).group(1))
            if fins % 2:
                raise ValueError(f"{words[0]} has an odd fin count, {fins}")
            line = re.sub(r"nfin=\d+", f"nfin={fins // 2}", line)
        out.append(line)
    out += ["", "* balance trim of the replica sink"]
    for name, devices, length in COARSE + FINE:
        pin = f"bal_{name}"
        out += [f"Nt{name}_invn t{name}_off {pin} vss vss nmos_rvt l=20n nfin=1",
                f"Nt{name}_invp t{name}_off {pin} vdd vdd pmos_rvt l=20n nfin=1",
                f"Nt{name}_tn t{name}_g {pin} ibias vss nmos_lvt l=20n nfin=1",
                f"Nt{name}_tp t{name}_g t{name}_off ibias vdd pmos_lvt l=20n nfin=1",
                f"Nt{name}_pd t{name}_g t{name}_off vss vss nmos_lvt l=20n nfin=1",
                *[f"Nt{name}_u{k} rep_ns t{name}_g vss vss nmos_lvt l={length}n nfin=1" for k in range(devices)],
                f"Cw_t{name}_off t{name}_off vss {{wire_c}}",
                f"Cw_t{name}_g t{name}_g vss {{wire_c}}"]
    return out


def rebuilt(netlist, attempt, count=4, source_length=200):
    body, header = _body(netlist), _header(netlist)
    if attempt == "longer":
        return _replace(netlist, header, longer(body))
    if attempt == "instances":
        return _replace(netlist, header, instances(body, count))
    if attempt == "combined":
        return _replace(netlist, header, instances(longer(body), count))
    if attempt == "balance":
        return _replace(netlist, f"{header} {' '.join(balance_pins())}", balance(instances(longer(body, source_length), 4)))
    raise ValueError(f"unknown attempt {attempt!r}")


def balance_deck(cells, subcircuit, calibration_v):
    """One pump copy calibrated at calibration_v, then swept over the window as the pump bench does."""
    bottom, top = cp.WINDOW_MV[0] / 1000, cp.WINDOW_MV[-1] / 1000
    names = [name for name, _, _ in COARSE + FINE]

    def net(tag):
        return ["alter vsup dc = 0", "alter vsupb dc = $&supply", "op", "let current = i(vhold)",
                'set up_now = "$&current"', "alter vsup dc = $&supply", "alter vsupb dc = 0",
                "alter vsdn dc = 0", "alter vsdnb dc = $&supply", "op", "let current = -i(vhold)",
                "alter vsdn dc = $&supply", "alter vsdnb dc = 0", "let net = $up_now - current",
                f'echo "{tag} = $&net"']

    lines = [
        f"cp balance sample {subcircuit}: calibrated, then up and dn currents over the window at code 32",
        spice.preamble().rstrip("\n"),
        f".include {cells}",
        "* At ss_cold the operating point of a few calibration steps falls back to a transient that",
        "* stalls on ibias. cshunt puts 0.1 fF on every node, which that transient needs and no",
        "* operating point sees.",
        ".options method=trap itl2=10 cshunt=1e-16",
        "Vdd vdd 0 {vdd}",
        "Iib vdd ibias {10u/rscale}",
        "",
        "Vsup sup 0 {vdd}",
        "Vsupb supb 0 0",
        "Vsdn sdn 0 {vdd}",
        "Vsdnb sdnb 0 0",
        "Vsen sen 0 0",
        "Vst5 st5 0 0",
        *[f"Vst{bit} st{bit} 0 {{vdd}}" for bit in range(5)],
        *[f"Xi{pin} 0 vdd s{pin} {pin} INVx1_ASAP7_75t_R" for pin in ("up", "upb", "dn", "dnb", "en")],
        *[f"Xit{bit} 0 vdd st{bit} trim{bit} INVx1_ASAP7_75t_R" for bit in range(6)],
        *[f"Vbal_{name} bal_{name} 0 0" for name in names],
        "",
        f"Xcp up dn upb dnb vctrl trim5 trim4 trim3 trim2 trim1 trim0 en ibias vdd 0 "
        f"{' '.join(balance_pins())} {subcircuit}",
        f"Vhold vctrl 0 {calibration_v:.3f}",
        "",
        ".control",
        "set num_threads=1",
        "let supply = @vdd[dc]",
        "set stop = 0",
    ]

    # coarse units while UP stays at or under DN, then the fine bits from the top
    for name, _, _ in COARSE:
        lines += ["if $stop = 0", f"alter vbal_{name} dc = $&supply", *net(f"net_{name}"),
                  "if net > 0", f"alter vbal_{name} dc = 0", "set stop = 1", "end", "end"]
    for name, _, _ in FINE:
        lines += [f"alter vbal_{name} dc = $&supply", *net(f"net_{name}"),
                  "if net > 0", f"alter vbal_{name} dc = 0", "end"]
    for name in names:
        lines += [f"let level = v(bal_{name})", f'echo "level_{name} = $&level"']

    lines += [
        "alter vsup dc = 0",
        "alter vsupb dc = $&supply",
        f"dc vhold {bottom:.2f} {top:.2f} 0.02",
        "write up.raw",
        "alter vsup dc = $&supply",
        "alter vsupb dc = 0",
        "alter vsdn dc = 0",
        "alter vsdnb dc = $&supply",
        f"dc vhold {bottom:.2f} {top:.2f} 0.02",
        "write dn.raw",
        ".endc",
        "",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_balance(name, argument):
    cells, subcircuit, calibration_v = argument
    found = spice.measures(spice.run(name, balance_deck(cells, subcircuit, calibration_v)))
    levels = [found.get(f"level_{bit}") for bit, _, _ in COARSE + FINE]
    if any(level is None for level in levels):
        raise spice.SimulationError(f"{name}: the calibration printed no code")
    code = "".join("1" if level > 0.35 else "0" for level in levels)
    return cp.currents(spice.rundir() / name), code


def main_balance(cells_text, calibration_v):
    started = time.monotonic()
    corner = spice.corner()
    folder = spice.rundir()

    # the rebuilt cell under a name of its own, since the preamble still holds the pump as drawn
    header = _header(cells_text).split()
    cell_text = "\n".join([" ".join([header[0], BALANCED, *header[2:]]), *_body(cells_text), f".ends {BALANCED}"])
    text, counts = mismatch.copies(cell_text, BALANCED, cp.SEEDS, corner["sigma_vt"], corner["sigma_cu"])
    cells = folder / "cp_samples.spice"
    cells.write_text(f"{cell_text}\n\n{text}")
    jobs = {cp.NOMINAL: (cells, BALANCED, calibration_v)}
    jobs |= {f"seed{seed}": (cells, f"{BALANCED}_s{seed}", calibration_v) for seed in cp.SEEDS}
    read = spice.run_many(jobs, runner=run_balance)
    signed = {name: cp.signed_pct(*currents) for name, (currents, _) in read.items()}
    sampled = {name: values for name, values in signed.items() if name != cp.NOMINAL}
    label, figure, three_sigma = cp.worst(sampled)
    nominal = float(np.max(np.abs(signed[cp.NOMINAL])))

    devices = sorted({count for count, _ in counts.values()})
    print(f"{len(cp.SEEDS)} samples, {'/'.join(map(str, devices))} devices of {BALANCED} shifted in each; "
          "the kit inverters stay nominal")
    print(f"calibrated at {calibration_v:.2f} V on the sign of UP - DN, by an ideal comparator")
    centre = cp.WINDOW_MV.index(480)
    print("\nsample    code c1-c6 f5-f0  up and dn at 0.48 V (uA)  (UP - DN) / mean over 0.40 to 0.56 V (%)")
    for name, values in signed.items():
        (up, dn), code = read[name]
        print(f"{name:8}  {code[:6]} {code[6:]}    {up[centre] * 1e6:7.3f} {dn[centre] * 1e6:7.3f}     "
              + " ".join(f"{value:7.2f}" for value in values))
    print(f"\nworst cp_mismatch_pct from {label}")
    print(f"cp_mismatch_nominal_pct = {nominal:.6g}")
    print(f"cp_mismatch_pct = {max(figure, nominal):.6g}")
    print(f"cp_mismatch_worst_seed = {label.removeprefix('seed')}")
    print(f"cp_mismatch_3sigma_pct = {three_sigma:.6g}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


def main(arguments):
    if not arguments or arguments[0] not in ("longer", "instances", "combined", "balance"):
        raise SystemExit("usage: pump_attempts.py longer | instances K | combined K | balance [V [L]]\n"
                         "  longer: ibias mirrors at l=800n and the UP sources at l=200n\n"
                         "  instances K: every source, replica, bias and tail device written out K times\n"
                         "  combined K: longer and instances K together\n"
                         "  balance: combined 4, with a balance trim of the replica sink\n"
                         "    that a calibration sets at vctrl = V (0.48 V unless given), and the UP\n"
                         "    sources at l = L nm (200 unless given)")
    attempt = arguments[0]
    count = int(arguments[1]) if attempt in ("instances", "combined") and len(arguments) > 1 else 4
    calibration_v = float(arguments[1]) if attempt == "balance" and len(arguments) > 1 else 0.48
    source_length = int(arguments[2]) if attempt == "balance" and len(arguments) > 2 else 200
    if not cp.WINDOW_MV[0] <= calibration_v * 1000 <= cp.WINDOW_MV[-1]:
        raise ValueError(f"the calibration voltage {calibration_v} V is outside the window")
    source = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    text = rebuilt(source, attempt, count, source_length)
    print(f"attempt {attempt}" + (f" {count}" if attempt in ("instances", "combined") else "")
          + (f", UP sources at l={source_length}n" if attempt == "balance" else ""))
    if attempt == "balance":
        main_balance(text, calibration_v)
        return

    # the pump bench itself, on the rebuilt cell
    cells = spice.rundir() / "cells_attempt.spice"
    cells.write_text(text)
    os.environ["SIGNOFF_NETLIST"] = str(cells)
    cp.main()


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (spice.SimulationError, KeyError, ValueError, OSError) as failure:
        print(f"pump attempt failed: {failure}", file=sys.stderr)
        sys.exit(1)
