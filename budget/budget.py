#!/usr/bin/env python3
"""Noise budget at 5 GHz: an estimate from simulated sensitivities and device noise, never the
jitter of a transient, since ngspice devices are silent in transient.

The loop is the model fitted to the blocks at the corner, locked from reset with its band search
and gain calibration. The ring, regulator, pump and edge noise are simulated on transistors at
the band code that search ends on, with the ring supply at which that code runs 5 GHz. The
reference's noise lies outside the IP and is left out.
"""

import csv
import math
import pathlib
import sys
import time

STARTED = time.monotonic()

ROOT = pathlib.Path(__file__).resolve().parent.parent
for folder in ("budget", "benches", "model"):
    sys.path.insert(0, str(ROOT / folder))

import numpy as np  # noqa: E402

import bench as model_bench  # noqa: E402
import edges  # noqa: E402
import noise  # noqa: E402
import ring  # noqa: E402
import run as model_run  # noqa: E402
import sources  # noqa: E402
import spice  # noqa: E402

N_DIV = 20
SOURCES = ("ring_thermal", "ring_flicker", "regulator", "filter_r1", "pump", "pfd", "divider",
           "outbuf")


def trimmed_loop(path):
    """The model's loop at N = 20 after its own search and gain calibration, as a sampled loop.

    The response holds the sampled loop's bandwidth and peaking at the output, its bandwidth at
    the FB edges (the model bench's figure) and the continuous form's for comparison.
    """
    params = model_run.read_params(path)
    locked = model_run.lock_from_reset(path, N_DIV)
    continuous, kvco, _ = model_run.closed_form(params, locked["code"], locked["trim"], N_DIV)
    trimmed = {"r1": params["r1"], "c1": params["c1"], "c2": params["c2"],
               "icp": locked["trim"] * params["icp_unit"], "kvco": kvco, "n": N_DIV,
               "f_reg": params["reg_pole_hz"], "f_ref": params["f_ref"],
               "delay": params["div_delay_s"]}
    response = noise.response(trimmed)
    response["bw_hz_continuous"] = continuous["bw_hz"]
    response["peaking_db_continuous"] = continuous["peaking_db"]
    return params, locked, response, trimmed


def phase_densities(f, corner, trimmed, overlap_s, f_ref, oscillator, regulator, pump, edge):
    """Each source's phase noise at the output, rad^2/Hz, on the grid f."""
    f0 = trimmed["n"] * f_ref
    high_pass = np.abs(noise.oscillator_transfer(f, trimmed)) ** 2
    kvco = trimmed["kvco"]
    densities = {
        "ring_thermal": noise.free_running(f, oscillator["white"], 0.0) * high_pass,
        "ring_flicker": noise.free_running(f, 0.0, oscillator["flicker"]) * high_pass,
        "regulator": noise.oscillator_input(f, noise.resample(f, *regulator, "regulator"), kvco) * high_pass,
        "filter_r1": noise.oscillator_input(f, noise.filter_resistor(f, trimmed, corner["temp"]), kvco)
        * high_pass,
        "pump": noise.pump(f, noise.resample(f, *pump, "pump"), overlap_s * f_ref, trimmed),
    }
    for name in ("pfd", "divider"):
        timing = noise.edge_timing(f, edge[name]["sigma_s"], edge[name]["flicker_s2"], edge[name]["rate_hz"])
        densities[name] = noise.input_edges(f, timing, f0, trimmed)
    timing = noise.edge_timing(f, edge["outbuf"]["sigma_s"], edge["outbuf"]["flicker_s2"],
                               edge["outbuf"]["rate_hz"])
    densities["outbuf"] = noise.output_edges(f, timing, f0)
    return densities


def write_spectra(path, f, densities):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["f_hz", *[f"{name}_dbc" for name in densities], "total_dbc"])
        total = sum(densities.values())
        columns = [noise.dbc_per_hz(density) for density in (*densities.values(), total)]
        for i, frequency in enumerate(f):
            writer.writerow([f"{frequency:.6g}", *[f"{column[i]:.3f}" for column in columns]])


def main():
    corner = spice.corner()
    begin = spice.cpu_seconds()
    print("# noise-budget estimate from simulated sensitivities and device noise, "
          "not the jitter of a transient")

    # loop after gain trim
    path = model_bench.fitted(corner["name"])
    params, locked, response, trimmed = trimmed_loop(path)
    code, trim = locked["code"], locked["trim"]
    print(f"code = {code}")
    print(f"trim = {trim}")
    print(f"kvco_ghz_per_v = {trimmed['kvco'] / 1e9:.4g}")
    print(f"loop_bw_mhz = {response['bw_hz'] / 1e6:.4g}")
    print(f"loop_peaking_db = {response['peaking_db']:.3g}")
    print(f"loop_bw_mhz_fb_edges = {response['bw_hz_fb'] / 1e6:.4g}")
    print(f"loop_bw_mhz_continuous = {response['bw_hz_continuous'] / 1e6:.4g}")
    print(f"loop_peaking_db_continuous = {response['peaking_db_continuous']:.3g}")
    print(f"model_cpu_s = {spice.cpu_seconds() - begin:.1f}")

    # lock point on transistors at the model's code
    mark = spice.cpu_seconds()
    model_vctrl, _ = model_run.lock_volts(params, code, N_DIV)
    point = ring.lock_point(corner, code, model_vctrl + params["reg_offset"], trimmed["kvco"])
    vctrl = point["supply"] - params["reg_offset"]
    print(f"vreg_v = {point['supply']:.5f}")
    print(f"vctrl_v = {vctrl:.5f}")
    print(f"kvco_transistor_ghz_per_v = {point['gain'] / 1e9:.4g}")
    print(f"kvco_difference_pct = {100 * (point['gain'] / trimmed['kvco'] - 1):.2f}")
    print(f"lock_cpu_s = {spice.cpu_seconds() - mark:.1f}")

    # block noise
    mark = spice.cpu_seconds()
    oscillator = ring.ring_noise(corner, code, point["supply"],
                                 (point["period"], point["drawn"], point["swing"]))
    print(f"ring_cpu_s = {spice.cpu_seconds() - mark:.1f}")
    print(f"ring_flicker_corner_khz = {oscillator['flicker_corner_hz'] / 1e3:.4g}")
    print(f"ring_power_mw = {oscillator['power_w'] * 1e3:.4f}")
    print(f"ring_fom_db = {oscillator['fom_db']:.2f}")
    print(f"ring_fom_bound_db = {oscillator['bound_db']:.2f}")
    print(f"ring_fom_margin_db = {oscillator['fom_db'] - oscillator['bound_db']:.2f}")
    print(f"ring_isf_shape_db = {oscillator['isf_shape_db']:.2f}")
    print(f"ring_fom_ramp_db = {oscillator['ramp_fom_db']:.2f}")
    print(f"ring_calibration_ratio = {oscillator['calibration']['ratio']:.4f}")
    print(f"ring_calibration_error = {oscillator['calibration']['error']:.4f}")
    print(f"ring_calibration_cpu_s = {oscillator['calibration']['cpu_s']:.1f}")
    mark = spice.cpu_seconds()
    regulator = sources.regulator_noise(corner, code, point["supply"], vctrl)
    pump = sources.pump_noise(corner, trim, vctrl)[:2]
    edge = edges.edge_noise(corner, code, point["supply"])
    print(f"blocks_cpu_s = {spice.cpu_seconds() - mark:.1f}")

    # shaped and integrated
    f = noise.grid()
    f0 = N_DIV * params["f_ref"]
    densities = phase_densities(f, corner, trimmed, params["pfd_reset_s"], params["f_ref"],
                                oscillator, regulator, pump, edge)
    each, total = noise.shares(f, densities, f0)
    for name in SOURCES:
        print(f"{name}_ps = {each[name] * 1e12:.3f}")
        print(f"{name}_share_pct = {100 * (each[name] / total) ** 2:.1f}")
    at_1mhz = float(noise.dbc_per_hz(np.interp(1e6, f, sum(densities.values()))))
    print(f"pn_1mhz_dbc = {at_1mhz:.1f}")
    print(f"free_running_1mhz_dbc = "
          f"{float(noise.dbc_per_hz(noise.free_running(1e6, oscillator['white'], oscillator['flicker']))):.1f}")
    write_spectra(spice.rundir() / "phase_noise.csv", f, densities)
    print(f"jitter_ps = {total * 1e12:.4g}")

    # cpu by run
    for name, spent in spice.SPENT.items():
        print(f"# run {name} {spent:.1f} CPU-s")
    print(f"runs_cpu_s = {sum(spice.SPENT.values()):.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    print(f"wall_s = {time.monotonic() - STARTED:.1f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model_bench.fit.FitError, model_run.ModelError, spice.SimulationError, ValueError,
            KeyError) as error:
        sys.exit(f"budget bench: {error}")
