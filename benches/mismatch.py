"""Seeded mismatch for the command benches.

ASAP7 has no mismatch models, so a sample is a copy of the cell netlist in which every device of
the project's own cells carries its own BSIM-CMG delvtrand and every unit capacitor its own spread.
"""

import math
import re

import numpy as np

import spice

# threshold and unit draws come from separate streams, so adding a capacitor moves no device
VT_STREAM, CU_STREAM = 0, 1


def _seed(seed):
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise ValueError(f"seed must be a non-negative integer, got {seed!r}")
    return int(seed)


def _sigma(sigma, name):
    try:
        sigma = float(sigma)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {sigma!r}") from None
    if not math.isfinite(sigma) or sigma < 0:
        raise ValueError(f"{name} must be finite and not negative, got {sigma}")
    return sigma


def draws(seed, stream, count, sigma):
    """count normal draws of sigma, the same for the same seed and stream."""
    if count < 0:
        raise ValueError(f"count must not be negative, got {count}")
    rng = np.random.default_rng([_seed(seed), stream])
    return rng.normal(0.0, _sigma(sigma, "sigma"), count)


def _device_lines(lines, cells):
    """Indices of instance lines in the named subcircuits, by cell."""
    found = {cell.lower(): [] for cell in cells}
    current = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise ValueError(f"line {index + 1}: .subckt without a name")
            current = words[1].lower()
        elif head == ".ends":
            current = None
        elif current in found and not head.startswith(("*", ".")):
            if head.startswith("+"):
                raise ValueError(f"line {index + 1}: continuation lines in {current} are not handled")
            found[current].append(index)
    return found


def apply(netlist, seed, sigma_vt, sigma_cu, cells, units=None):
    """A sample of netlist: text, threshold shifts and unit spreads by (cell, instance).

    Every BSIM-CMG instance (name N...) of `cells` gets delvtrand, and every capacitor of the cell
    and name prefix in `units` (cell, prefix) has its value scaled by 1 plus its own draw. Cells
    without unit capacitors (a pump, a reference) pass units=None.
    """
    if not isinstance(netlist, str) or not netlist.strip():
        raise ValueError("the netlist is empty")
    sigma_vt, sigma_cu = _sigma(sigma_vt, "sigma_vt"), _sigma(sigma_cu, "sigma_cu")
    lines = netlist.split("\n")
    found = _device_lines(lines, cells)
    for cell, indices in found.items():
        if not indices:
            raise ValueError(f"cell {cell} is missing from the netlist or has no instances")

    devices = [(cell, index) for cell, indices in found.items() for index in indices
               if lines[index].split()[0].lower().startswith("n")]
    if not devices:
        raise ValueError(f"no device named N* in {', '.join(found)}")
    capacitors, unit_cell = [], None
    if units is not None:
        unit_cell, unit_prefix = units[0].lower(), units[1].lower()
        if unit_cell not in found:
            raise ValueError(f"unit capacitors in {unit_cell}, which is not among {sorted(found)}")
        capacitors = [index for index in found[unit_cell] if lines[index].split()[0].lower().startswith(unit_prefix)]
        if not capacitors:
            raise ValueError(f"no capacitor named {unit_prefix}* in {unit_cell}")
    shifts, spreads = {}, {}

    # thresholds
    for (cell, index), shift in zip(devices, draws(seed, VT_STREAM, len(devices), sigma_vt)):
        text = lines[index].split("$")[0].rstrip()
        if re.search(r"\bdelvtrand\s*=", text, re.IGNORECASE):
            raise ValueError(f"{cell}: {text.split()[0]} already has a delvtrand")
        lines[index] = f"{text} delvtrand={shift:.6e}"
        shifts[(cell, text.split()[0])] = shift

    # unit capacitors
    for index, spread in zip(capacitors, draws(seed, CU_STREAM, len(capacitors), sigma_cu)):
        words = lines[index].split("$")[0].split()
        if len(words) != 4:
            raise ValueError(f"{unit_cell}: unit capacitor line {lines[index]!r} is not 'name node node value'")
        value = words[3][1:-1] if words[3].startswith("{") and words[3].endswith("}") else words[3]
        lines[index] = f"{words[0]} {words[1]} {words[2]} {{({value})*{1 + spread:.9f}}}"
        spreads[(unit_cell, words[0])] = spread

    return "\n".join(lines), shifts, spreads


def copies(netlist, cell, seeds, sigma_vt, sigma_cu, units=None):
    """One sample of `cell` for each seed, renamed {cell}_s{seed}, as text; and the device and unit
    counts of each.

    A copy draws exactly as apply(netlist, seed, sigma_vt, sigma_cu, (cell,), units) does, so a run
    of that netlist repeats any one of them.
    """
    seeds = [_seed(seed) for seed in seeds]
    if not seeds:
        raise ValueError("no seeds")
    if len(set(seeds)) != len(seeds):
        raise ValueError(f"a seed repeats in {seeds}")
    body = spice.subcircuit(netlist, cell)
    header = next((line for line in netlist.split("\n") if line.split()[:2]
                   and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == cell.lower()))
    cell_text = "\n".join([header, *body, f".ends {cell}"])
    texts, counts = [], {}
    for seed in seeds:
        text, shifts, spreads = apply(cell_text, seed, sigma_vt, sigma_cu, (cell,), units)
        lines = text.split("\n")
        words = lines[0].split()
        lines[0] = " ".join([words[0], f"{cell}_s{seed}", *words[2:]])
        lines[-1] = f".ends {cell}_s{seed}"
        texts.append("\n".join(lines))
        counts[seed] = (len(shifts), len(spreads))
    return "\n\n".join(texts) + "\n", counts


def threshold_check(folder, sigma, models=("nmos_lvt", "pmos_lvt", "nmos_slvt", "pmos_slvt")):
    """Run each model with and without delvtrand=sigma; return the threshold moves, and fail unless each is sigma.

    A positive delvtrand lowers the magnitude of the threshold in this model, by exactly its value.
    """
    sigma = _sigma(sigma, "sigma")
    if sigma == 0:
        raise ValueError("sigma is zero, so the check would show nothing")
    devices, prints = [], []
    for k, model in enumerate(models):
        pins = "dp gp" if model.lower().startswith("p") else "d g"
        devices.append(f"N{k}a {pins} 0 0 {model} l=20n nfin=2")
        devices.append(f"N{k}b {pins} 0 0 {model} l=20n nfin=2 delvtrand={sigma}")
        prints.append(f"let vt{k}a = @n{k}a[vth]\nlet vt{k}b = @n{k}b[vth]\nprint vt{k}a vt{k}b")
    deck = "\n".join([
        "delvtrand check", spice.preamble(), "Vd d 0 0.3", "Vg g 0 0.3", "Vdp dp 0 -0.3", "Vgp gp 0 -0.3", *devices,
        ".control", "op", *prints, ".endc", ".end", ""])
    text = spice.run("delvtrand", deck, folder)
    found = spice.measures(text)
    moves = {}
    for k, model in enumerate(models):
        try:
            before, after = found[f"vt{k}a"], found[f"vt{k}b"]
        except KeyError:
            raise spice.SimulationError(f"{folder}: no threshold printed for {model}") from None
        moves[model] = abs(before) - abs(after)
        if not math.isclose(moves[model], sigma, rel_tol=0.01):
            raise spice.SimulationError(
                f"{model}: delvtrand={sigma} moved the threshold by {moves[model]:.4g} V, not {sigma}")
    return moves
