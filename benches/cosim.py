"""The logic inside an ngspice deck, through XSPICE d_cosim running Icarus Verilog.

build() compiles rtl/ with the wrapper tb/cosim_top.sv, and deck_lines() gives the bridges,
the d_cosim instance and one kit inverter on every output.
"""

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
WRAPPER = ROOT / "tb" / "cosim_top.sv"
TOP = "cosim_top"
PARAMETERS = ("PRESET_CODE", "PRESET_TRIM", "PRESET_NSEL", "PRESET_CYCLES", "PRECHARGE")
INVERTER = "INVx1_ASAP7_75t_R"

# bridge timing: the XSPICE default of 1 ns would shift every edge by a fraction of a cycle
BRIDGE_DELAY = 1e-12
DAC_EDGE = 5e-12

PORT = re.compile(r"^\s*(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)\s*,?\s*$", re.MULTILINE)


class CosimError(RuntimeError):
    pass


def ports():
    """Input and output bits of the logic in d_cosim order, as logic port names.

    d_cosim takes the wrapper's ports in declaration order and each vector from its most
    significant bit. Outputs are named here after the logic port they complement.
    """
    if not WRAPPER.exists():
        raise CosimError(f"no wrapper {WRAPPER}")
    inputs, outputs = [], []
    for direction, msb, name in PORT.findall(WRAPPER.read_text()):
        if direction == "output":
            if not name.endswith("_b"):
                raise CosimError(f"{WRAPPER.name}: output {name} is not a complement (_b)")
            name = name[:-2]
        bits = [name] if msb == "" else [f"{name}[{i}]" for i in range(int(msb), -1, -1)]
        (inputs if direction == "input" else outputs).extend(bits)
    if not inputs or not outputs:
        raise CosimError(f"{WRAPPER.name}: no ports read")
    return inputs, outputs


def build(folder, **parameters):
    """Compile the logic into folder/pll_logic.vvp; any compile error raises."""
    unknown = set(parameters) - set(PARAMETERS)
    if unknown:
        raise CosimError(f"unknown logic parameters: {', '.join(sorted(unknown))}")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise CosimError(f"no sources in {ROOT / 'rtl'}")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "pll_logic.vvp"
    vvp.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(vvp)]
    command += [f"-P{TOP}.{name}={value}" for name, value in sorted(parameters.items())]
    command += [str(path) for path in sources] + [str(WRAPPER)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as missing:
        raise CosimError(f"iverilog is not installed: {missing}") from None
    text = result.stdout + result.stderr
    (folder / "iverilog.log").write_text(" ".join(command) + "\n" + text)
    if result.returncode != 0 or re.search(r"error|sorry", text, re.IGNORECASE) or not vvp.exists():
        raise CosimError(f"iverilog failed ({result.returncode}): {text.strip()[:2000]}")
    return vvp


def _node(bit):
    return re.sub(r"\W", "_", bit).strip("_")


def deck_lines(folder, nets, prefix="lg"):
    """SPICE lines that place the logic built in folder between the analog nets.

    nets maps every logic port bit ("ref_clk", "row[0]", ...) to its analog net. The supplies
    are vdd and 0. Each output reaches its net through one kit inverter, driven with the
    complement, so the net carries the true level.
    """
    folder = pathlib.Path(folder).resolve()
    vvp = folder / "pll_logic.vvp"
    if not vvp.exists():
        raise CosimError(f"no compiled logic at {vvp}: call build() first")
    inputs, outputs = ports()
    missing = [bit for bit in inputs + outputs if bit not in nets]
    extra = [bit for bit in nets if bit not in inputs + outputs]
    if missing or extra:
        raise CosimError(f"nets: missing {missing}, unknown {extra}")

    digital_in = [f"{prefix}_d_{_node(bit)}" for bit in inputs]
    digital_out = [f"{prefix}_d_{_node(bit)}_b" for bit in outputs]
    analog_out = [f"{prefix}_{_node(bit)}_b" for bit in outputs]

    lines = [
        "* logic through d_cosim and icarus",
        f".model {prefix}_adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}"
        f" rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g}",
        f".model {prefix}_dac dac_bridge out_low=0 out_high={{vdd}}"
        f" t_rise={DAC_EDGE:g} t_fall={DAC_EDGE:g}",
        f'.model {prefix}_logic d_cosim simulation="ivlng" sim_args=["{vvp}"]'
        f" delay={BRIDGE_DELAY:g}",
        f"A{prefix}_adc [{' '.join(nets[bit] for bit in inputs)}] [{' '.join(digital_in)}]"
        f" {prefix}_adc",
        f"A{prefix}_logic [{' '.join(digital_in)}] [{' '.join(digital_out)}] {prefix}_logic",
        f"A{prefix}_dac [{' '.join(digital_out)}] [{' '.join(analog_out)}] {prefix}_dac",
    ]
    for bit, complement in zip(outputs, analog_out):
        lines.append(f"X{prefix}_{_node(bit)} 0 vdd {complement} {nets[bit]} {INVERTER}")
    return lines
