"""ngspice runs for the command benches.

signoff starts a command bench in the project's root with the corner in SIGNOFF_* and the
models and cells in SIGNOFF_HEADER and SIGNOFF_NETLIST. Every run here gets a folder of its
own under SIGNOFF_DIR and one ngspice thread.
"""

import os
import pathlib
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ngspice prints these and still exits 0
FATAL = re.compile(
    r"(^|\s)(error|fatal)\b|timestep too small|aborted|simulation interrupted|"
    r"singular matrix|no such vector|could not find|unknown subckt|unable to find",
    re.IGNORECASE,
)
# the operating point recovers from these by gmin or source stepping
BENIGN = re.compile(r"warning: model issue|warning: singular matrix|^\s*$", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


# CPU seconds of each run by name, exact while runs go one at a time
SPENT = {}


def corner():
    """The corner that signoff set, as numbers."""
    env = os.environ
    try:
        return {
            "name": env["SIGNOFF_CORNER"],
            "process": env["SIGNOFF_PROCESS"],
            "vdd": float(env["SIGNOFF_VDD"]),
            "temp": float(env["SIGNOFF_TEMP"]),
            "rscale": float(env["SIGNOFF_RSCALE"]),
            "cscale": float(env["SIGNOFF_CSCALE"]),
            "wire_c": float(env["SIGNOFF_WIRE_C"]),
            "sigma_vt": float(env["SIGNOFF_SIGMA_VT"]),
            "sigma_cu": float(env["SIGNOFF_SIGMA_CU"]),
        }
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: run this bench through signoff sim or signoff run")


def rundir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set: run this bench through signoff sim or signoff run")
    return pathlib.Path(folder)


def preamble():
    """Models, corner parameters and the bench's cells, as include lines."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    return f".include {header}\n.include {netlist}\n"


def included(path):
    """A deck file with the models, corner and cells included after its title line."""
    title, _, body = pathlib.Path(path).read_text().partition("\n")
    return f"{title}\n{preamble()}{body}"


def circuit(name):
    """A level above the leaf cells (pll.sp), which signoff does not hand over."""
    return f".include {ROOT / 'circuits' / name}\n"


def spiceinit(folder):
    osdi = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.exists():
        raise SimulationError(f"no OSDI model at {osdi}")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nosdi {osdi}\n")


def check_log(text, where):
    bad = [line for line in text.splitlines() if FATAL.search(line) and not BENIGN.search(line)]
    if bad:
        raise SimulationError(f"{where}: " + " | ".join(bad[:5]))


def run(name, deck, folder=None):
    """Run one deck in its own folder; return the log text. Any ngspice error raises."""
    folder = pathlib.Path(folder or rundir() / name)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    before = cpu_seconds()
    result = subprocess.run(
        ["ngspice", "-b", "-o", log.name, f"{name}.sp"],
        cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    SPENT[name] = SPENT.get(name, 0.0) + cpu_seconds() - before
    text = log.read_text(errors="replace") if log.exists() else ""
    check_log(text + result.stderr, f"{folder}/{name}")
    if result.returncode != 0:
        raise SimulationError(f"{folder}/{name}: ngspice exited {result.returncode}")
    return text


def run_watched(name, deck, watch, poll=1.0, folder=None):
    """Run one batch deck with its waveforms streamed to name.raw, and call watch(path) every poll
    seconds while it runs. A watch that returns True ends the run there. Returns the log text and
    whether the run was ended early. Any ngspice error raises, as in run."""
    folder = pathlib.Path(folder or rundir() / name)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    log, raw_path, errors = folder / f"{name}.log", folder / f"{name}.raw", folder / f"{name}.err"
    # a rerun must not be watched on the waveforms of the run before it
    raw_path.unlink(missing_ok=True)
    ended = False
    with open(errors, "w") as stream:
        process = subprocess.Popen(
            ["ngspice", "-b", "-r", raw_path.name, "-o", log.name, f"{name}.sp"],
            cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=stream)
        try:
            while process.poll() is None:
                time.sleep(poll)
                if process.poll() is None and watch(raw_path):
                    process.kill()
                    ended = True
                    break
        finally:
            if process.poll() is None:
                process.kill()
            process.wait()
    text = log.read_text(errors="replace") if log.exists() else ""
    check_log(text + errors.read_text(errors="replace"), f"{folder}/{name}")
    if not ended and process.returncode != 0:
        raise SimulationError(f"{folder}/{name}: ngspice exited {process.returncode}")
    return text, ended


def run_many(jobs, workers=None, runner=None):
    """jobs: {name: deck}, or {name: argument} of runner(name, argument) in place of run. One
    ngspice thread a run, BENCH_JOBS runs at once; returns {name: result}."""
    workers = workers or int(os.environ.get("BENCH_JOBS", "1"))
    runner = runner or run
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(runner, name, deck) for name, deck in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def cpu_seconds():
    """CPU time of this process and of the simulators it has waited for."""
    usage = os.times()
    return usage.user + usage.system + usage.children_user + usage.children_system


def measures(text):
    """'name = value' lines of a log (.meas and print), last value of each name."""
    found = {}
    for match in re.finditer(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})", text, re.MULTILINE):
        found[match.group(1).lower()] = float(match.group(2))
    return found


def subcircuit(netlist, name):
    """The lines between .subckt name and its .ends in a netlist's text."""
    lines, inside = [], False
    for line in netlist.split("\n"):
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            return lines
        elif inside:
            lines.append(line)
    raise ValueError(f"no .subckt {name} in the cells netlist")


BANK_ROWS, BANK_POSITIONS, BANK_STAGES = 4, 4, 3


def unit_on(code, row, position):
    """The bank's decode: on = row(r+1) or (row(r) and col), columns reversed in odd rows."""
    rows, columns = bank_levels(code)
    column = position if row % 2 == 0 else BANK_POSITIONS - 1 - position
    return bool(rows[row + 1] or (rows[row] and columns[column]))


def off_plates(code):
    """Bottom-plate nodes of the bank's units that are off at a code, inside the bank."""
    names = [f"b{row}{position}n{stage}" for row in range(BANK_ROWS) for position in range(BANK_POSITIONS)
             if not unit_on(code, row, position) for stage in range(1, BANK_STAGES + 1)]
    if len(names) != BANK_STAGES * (BANK_ROWS * BANK_POSITIONS - code):
        raise ValueError(f"code {code}: {len(names) // BANK_STAGES} units off, "
                         f"{BANK_ROWS * BANK_POSITIONS - code} expected")
    return names


def bank_levels(code):
    """Row and column levels of a bank code: row[i] = code >= 4i, col[j] = code mod 4 > j."""
    rows = [int(code >= 4 * row) for row in range(5)]
    columns = [int(code % 4 > column) for column in range(4)]
    return rows, columns


def raw(path, partial=False):
    """Vectors of an ngspice binary raw file of real data, by name ("time", "v(xpll.n1)"). A partial
    file, still being streamed by a batch run, gives the whole points written so far."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"no raw file {path}")
    data = path.read_bytes()
    split = data.find(b"Binary:\n")
    if split < 0:
        raise SimulationError(f"{path}: not a binary raw file")
    header = data[:split].decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    if fields.get("Flags", "").strip() != "real":
        raise SimulationError(f"{path}: flags {fields.get('Flags')!r}, real data expected")
    count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    if partial:
        # the header's point count is only written when the run ends
        points = (len(data) - split - 8) // (8 * count)
    names = [line.split("\t")[2] for line in header if line.startswith("\t")]
    if len(names) != count or points < 1:
        raise SimulationError(f"{path}: {len(names)} names for {count} vectors, {points} points")
    values = np.frombuffer(data, dtype="<f8", count=count * points, offset=split + 8)
    values = values.reshape(points, count)
    return {name: values[:, k] for k, name in enumerate(names)}


def wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors: time and one array a vector."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"no waveform file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise SimulationError(f"{path}: expected {2 * columns} columns, read {data.shape}")
    # ngspice repeats a time point at breakpoints: keep the last sample of each
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[keep]
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]
