#!/usr/bin/env python3
"""The real-number model at this corner: block runs, the model over every code, and agreement.

signoff runs this as a command bench. The block decks run here with the corner's header and
netlist, their figures become the model's parameter file, and the model (built with Verilator in
this folder) is swept over both ranges for the INL and run at the mid-scale inputs that the
transistor conversion deck also converts."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from akepyr_meas.linearity import read_codes, sweep_inl  # noqa: E402
from akepyr_meas.post import (FULL_SCALE_PC, confirmed_figures, convert_mid_figures,  # noqa: E402
                              load_runs)
from akepyr_meas.spice import run_deck, spiceinit  # noqa: E402
from akepyr_meas.waveforms import WaveformError, crossings, read_wrdata  # noqa: E402

TCLK = 3.125e-6
VBASE = 0.8
# charge after each pulse of the curve deck, in full scale
CURVE_CHARGE_FS = (0, -0.1, 0.1, 0.3, 0.5, 0.7, 0.9, 1.1)
TRIP_LEVELS_MV = (20, 100, 200, 300, 400, 450)
RAMP_POINTS_PER_CLOCK = 4
RAMP_CLOCKS = 280
SWEEP_STEPS_PER_LSB = 40
SWEEP_FROM, SWEEP_TO = -0.02, 1.05
MID_SCALE = {0: ("lo_50", 0.3), 1: ("hi_50", 1.2)}
BUILD_LIMIT_S = 600
SWEEP_LIMIT_S = 600


INCLUDE = re.compile(r"(?m)^\.include \$ROOT/(benches/\S+)$")


def inlined(text):
    """Bench includes pasted in place, since ngspice does not expand $ROOT inside a quoted
    d_cosim path of an included file."""
    return INCLUDE.sub(lambda match: inlined((ROOT / match.group(1)).read_text()), text)


def deck_text(name, header, netlist, harness_range=None):
    """A bench deck with the corner's header and netlist after its title line. With
    harness_range the charge-amplifier harness gets that range."""
    lines = (ROOT / "benches" / name).read_text().splitlines()
    body = inlined("\n".join(lines[1:]))
    if harness_range is not None:
        if body.count(" rangev=0") != 1:
            raise WaveformError(f"benches/{name}: no single rangev=0 in its harness")
        body = body.replace(" rangev=0", f" rangev={harness_range}")
    text = f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"
    return text.replace("$ROOT", str(ROOT))


# block runs

def transfer_curves(folder, header, netlist):
    names = [f"curve_{k}" for k in range(len(CURVE_CHARGE_FS))]
    order = np.argsort(CURVE_CHARGE_FS)
    curves = {}
    for range_ in (0, 1):
        deck = deck_text("model_curve.sp", header, netlist, harness_range=range_)
        values = run_deck(folder, f"curve_{range_}", deck, names)
        charge = np.array(CURVE_CHARGE_FS)[order] * FULL_SCALE_PC[range_]
        vout = np.array([values[name] for name in names])[order]
        if np.any(np.diff(vout) >= 0):
            raise WaveformError(f"transfer curve of range {range_} is not falling: {vout}")
        curves[range_] = (charge, vout)
    return curves


def ramp_table(folder, header, netlist, high):
    run_deck(folder, "ramp", deck_text("model_ramp.sp", header, netlist), [])
    waves = read_wrdata(folder / "ramp.dat", ["ramp", "ramp_rst"])
    falls = crossings(waves["time"], waves["ramp_rst"], high / 2, rising=False)
    if falls.size != 1:
        raise WaveformError(f"ramp deck: expected one release of ramp_rst, found {falls.size}")
    times = np.arange(RAMP_CLOCKS * RAMP_POINTS_PER_CLOCK + 1) * TCLK / RAMP_POINTS_PER_CLOCK
    if falls[0] + times[-1] > waves["time"][-1]:
        raise WaveformError("ramp deck ends before the table does")
    start = np.interp(falls[0], waves["time"], waves["ramp"])
    rise = np.interp(falls[0] + times, waves["time"], waves["ramp"]) - start
    # The comparator trips at the first time the rise reaches its threshold, which is the
    # inverse of the running maximum; the release's charge injection dips the ramp first.
    return times, np.maximum.accumulate(np.maximum(rise, 0.0))


def trip_errors(folder, header, netlist):
    names = [f"trip_err_mv_{level}" for level in TRIP_LEVELS_MV]
    values = run_deck(folder, "comp_trip", deck_text("comp_trip.sp", header, netlist), names)
    levels = np.array(TRIP_LEVELS_MV) * 1e-3
    errors = np.array([values[name] for name in names]) * 1e-3
    return levels, errors


# The model's noise is ngspice's .noise estimate at the rest point, 1 Hz to 10 kHz, in each range.
def output_noise(folder, header, netlist):
    noise = {}
    for range_ in (0, 1):
        name = f"noise_{range_}"
        run_deck(folder, name, deck_text("noise.sp", header, netlist, harness_range=range_), [])
        figures = dict(confirmed_figures((folder / f"{name}.log").read_text()))
        if "vout_rms_mv" not in figures:
            raise WaveformError(f"{name}: no confirmed vout_rms_mv")
        noise[range_] = figures["vout_rms_mv"] * 1e-3
    return noise


def transistor_codes(folder, header, netlist, high):
    run_deck(folder, "convert_mid", deck_text("convert_mid.sp", header, netlist), [])
    figures = convert_mid_figures(load_runs(folder), high)
    codes = {}
    for range_, (tag, _) in MID_SCALE.items():
        if not figures[f"valid_{tag}"]:
            raise WaveformError(f"transistor conversion {tag} is not valid")
        codes[range_] = figures[f"code_{tag}"]
    return codes


# the model

def table_line(name, values):
    return f"{name} {len(values)} " + " ".join(f"{value:.9g}" for value in values)


def write_parameters(path, seed, curves, noise, trip, ramp):
    lines = [table_line("vbase_v", [VBASE]), table_line("tclk_s", [TCLK]),
             table_line("seed", [seed]),
             table_line("noise_lo_v", [noise[0]]), table_line("noise_hi_v", [noise[1]])]
    for range_, label in ((0, "lo"), (1, "hi")):
        lines += [table_line(f"curve_{label}_q_pc", curves[range_][0]),
                  table_line(f"curve_{label}_vout_v", curves[range_][1])]
    lines += [table_line("trip_level_v", trip[0]), table_line("trip_error_v", trip[1]),
              table_line("ramp_t_s", ramp[0]), table_line("ramp_rise_v", ramp[1])]
    Path(path).write_text("\n".join(lines) + "\n")


def build_model(folder):
    build = folder / "model_build"
    command = ["make", "-s", "-C", str(ROOT), "model-sweep", f"MODEL_DIR={build}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=BUILD_LIMIT_S)
    (folder / "model_build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise WaveformError(f"model build failed, see {folder / 'model_build.log'}")
    return build / "model_sweep"


def run_model(binary, folder, name, parameters, sweep):
    sweep_path, codes_path = folder / f"{name}.sweep", folder / f"{name}.codes"
    sweep_path.write_text("".join(f"{range_} {charge:.9g}\n" for range_, charge in sweep))
    result = subprocess.run([str(binary), f"+model_params={parameters}", f"+sweep={sweep_path}",
                             f"+codes={codes_path}"], cwd=folder, capture_output=True, text=True,
                            timeout=SWEEP_LIMIT_S)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise WaveformError(f"model run {name} failed, see {name}.log")
    return codes_path


def sweep_points():
    points = []
    for range_ in (0, 1):
        full = FULL_SCALE_PC[range_]
        count = int(round((SWEEP_TO - SWEEP_FROM) * 256 * SWEEP_STEPS_PER_LSB)) + 1
        points += [(range_, charge) for charge in np.linspace(SWEEP_FROM * full, SWEEP_TO * full,
                                                              count)]
    return points


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    high = float(os.environ["SIGNOFF_VDDD"])
    # the model's noise seed: 1 for the nominal run, the sample's seed plus one in mismatch
    seed = int(os.environ.get("SIGNOFF_SEED") or 0) + 1
    spiceinit(folder)
    # the harness and the channel decks include the project's netlists by $ROOT
    os.environ["ROOT"] = str(ROOT)

    curves = transfer_curves(folder, header, netlist)
    ramp = ramp_table(folder, header, netlist, high)
    trip = trip_errors(folder, header, netlist)
    noise = output_noise(folder, header, netlist)
    parameters = folder / "model.params"
    write_parameters(parameters, seed, curves, noise, trip, ramp)

    binary = build_model(folder)
    inl, worst = sweep_inl(run_model(binary, folder, "sweep", parameters, sweep_points()))
    mid = read_codes(run_model(binary, folder, "mid", parameters,
                               [(range_, charge) for range_, (_, charge) in MID_SCALE.items()]))
    transistors = transistor_codes(folder, header, netlist, high)

    for range_, label in ((0, "lo"), (1, "hi")):
        charge, vout = curves[range_]
        slope = np.polyfit(charge[:-1], vout[:-1], 1)[0]
        rest = np.interp(0.0, charge, vout)
        print(f"offset_{label}_mv = {(rest - VBASE) * 1e3:.3f}")
        print(f"gain_{label}_mv_per_pc = {-slope * 1e3:.2f}")
        print(f"noise_estimate_{label}_mv = {noise[range_] * 1e3:.4f}")
        print(f"inl_{label}_lsb = {np.max(np.abs(inl[range_])):.3f}")
    print(f"ramp_slope_v_per_s = {ramp[1][-1] / ramp[0][-1]:.2f}")
    print(f"trip_err_span_mv = {(trip[1].max() - trip[1].min()) * 1e3:.3f}")
    differences = []
    for range_, (tag, _) in MID_SCALE.items():
        model_code = int(mid[range_][1][0])
        print(f"code_{tag}_model = {model_code}")
        print(f"code_{tag}_transistors = {transistors[range_]}")
        differences.append(abs(model_code - transistors[range_]))
    print(f"inl_lsb = {worst.inl_lsb:.3f}")
    print(f"agree_lsb = {max(differences)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
