#!/usr/bin/env python3
"""The real-number model at this corner: block runs, the model over every code, and agreement.

signoff runs this as a command bench. The block decks run here with the corner's header and
netlist, their figures become the model's parameter include, and the model (built with Verilator
in this folder) is swept over both ranges for the INL and run at the mid-scale inputs that the
transistor conversion deck also converts. The lamp bench imports the block runs from here."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from akepyr_meas.linearity import read_codes, sweep_inl  # noqa: E402
from akepyr_meas.model_params import write_include  # noqa: E402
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
# top of the band a sample on C_S sees, far above the loop's crossover
SAMPLE_NOISE_TOP_HZ = 100e6
DISCHARGE_POINTS = 6
# the discharge deck's rest before its step at 20 us, and the start of the curve read, past the
# loop's settling
DISCHARGE_REST_S = 10e-6
DISCHARGE_FROM_S = 2e-3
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


# The noise deck with a second analysis out to SAMPLE_NOISE_TOP_HZ after its own. Its 1 Hz to
# 10 kHz figure is the noise row's; a sample on C_S also sees the OTA's white noise times the
# noise gain out to the loop's bandwidth, so the model draws each sample from the wide figure.
WIDE_NOISE = f"""  noise v(out) idet dec 20 1 {SAMPLE_NOISE_TOP_HZ:g}
  setplot noise4
  let wide = onoise_total
  if wide > 0
    let sample_rms_mv = wide * 1e3
    echo "unconfirmed_sample_rms_mv = $&sample_rms_mv"
  end
"""
NOISE_DECK_END = "  end\nend\n.endc"


def output_noise(folder, header, netlist):
    """The 1 Hz to 10 kHz estimate and the sample's noise, in V rms, in each range."""
    band, sample = {}, {}
    for range_ in (0, 1):
        name = f"noise_{range_}"
        deck = deck_text("noise.sp", header, netlist, harness_range=range_)
        if deck.count(NOISE_DECK_END) != 1:
            raise WaveformError("benches/noise.sp: no single end of its noise analysis")
        deck = deck.replace(NOISE_DECK_END, "  end\n" + WIDE_NOISE + "end\n.endc")
        run_deck(folder, name, deck, [])
        figures = dict(confirmed_figures((folder / f"{name}.log").read_text()))
        for key in ("vout_rms_mv", "sample_rms_mv"):
            if key not in figures:
                raise WaveformError(f"{name}: no confirmed {key}")
        band[range_] = figures["vout_rms_mv"] * 1e-3
        sample[range_] = figures["sample_rms_mv"] * 1e-3
    return band, sample


def transfer_gain(curve):
    """Volts per pC of a transfer curve over its inside points, positive."""
    charge, vout = curve
    return -np.polyfit(charge[:-1], vout[:-1], 1)[0]


def discharge_table(time, vout, gain):
    """Discharge rate in pC/s against vout's distance from rest, and tau in s.
    A cubic fit of vout after the step gives the rate at DISCHARGE_POINTS times. Between the
    smallest distance measured and rest the table runs straight to zero, as a resistor would,
    and negative distances mirror positive ones."""
    rest = np.interp(DISCHARGE_REST_S, time, vout)
    late = time >= DISCHARGE_FROM_S
    t, v = time[late], vout[late] - rest
    if t.size < 20 or abs(v[0]) < 0.1:
        raise WaveformError("discharge deck: no full-scale step to read")
    fit = np.polynomial.Polynomial.fit(t, v, 3)
    slope = fit.deriv()
    at = np.linspace(t[0], t[-1], DISCHARGE_POINTS)
    points, rates = fit(at), slope(at) / gain
    # a curve flatter than the solver's resolution is read as one mean slope at full swing
    if np.any(np.diff(points) <= 0) or np.any(rates * np.sign(-points) < 0):
        points = np.array([np.mean(v)])
        rates = np.array([(v[-1] - v[0]) / (t[-1] - t[0]) / gain])
    order = np.argsort(points)
    points, rates = points[order], rates[order]
    table_v = np.concatenate([points, [0.0], -points[::-1]])
    table_rate = np.concatenate([rates, [0.0], -rates[::-1]])
    tau = abs(v[0]) / max(abs(slope(t[0])), 1e-30)
    return (table_v, table_rate), tau


# The stack carries the same current at the same output in both ranges, since only in's side of
# the bank changes with range, so one run in the 0.6 pC range serves both: in pC/s against the
# distance from rest the table is the same, and tau scales by the bank ratio. A run of each range
# at typ gave rates within 0.3 % of each other (the 2.4 pC run costs nine times the CPU).
def discharge(folder, header, netlist, curves):
    """Discharge tables and tau in each range from one run of the discharge deck."""
    name = "discharge"
    run_deck(folder, name, deck_text("model_discharge.sp", header, netlist), [])
    figures = dict(confirmed_figures((folder / f"{name}.log").read_text()))
    if "discharge_swing_mv" not in figures:
        raise WaveformError(f"{name}: no confirmed discharge_swing_mv")
    waves = read_wrdata(folder / f"{name}.dat", ["out", "in"])
    gains = [transfer_gain(curves[range_]) for range_ in (0, 1)]
    table, tau = discharge_table(waves["time"], waves["out"], gains[0])
    return {0: table, 1: table}, {0: tau, 1: tau * gains[0] / gains[1]}


def block_runs(folder, header, netlist, high):
    """Every block run the model needs at this corner."""
    runs = {"curves": transfer_curves(folder, header, netlist),
            "ramp": ramp_table(folder, header, netlist, high),
            "trip": trip_errors(folder, header, netlist)}
    runs["noise_band"], runs["noise_sample"] = output_noise(folder, header, netlist)
    runs["discharge"], runs["tau"] = discharge(folder, header, netlist, runs["curves"])
    return runs


def write_parameters(folder, seed, runs, origin):
    write_include(folder, origin, vbase_v=VBASE, tclk_s=TCLK, seed=seed,
                  noise_v=runs["noise_sample"], curves=runs["curves"], trip=runs["trip"],
                  ramp=runs["ramp"], discharge=runs["discharge"])
    return folder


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

def build_model(folder, parameters, target="model-sweep", binary="model_sweep"):
    build = folder / "model_build"
    command = ["make", "-s", "-C", str(ROOT), target, f"MODEL_DIR={build}",
               f"MODEL_PARAMS={parameters}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=BUILD_LIMIT_S)
    (folder / f"{target}_build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise WaveformError(f"model build failed, see {folder / (target + '_build.log')}")
    return build / binary


def run_model(binary, folder, name, sweep):
    sweep_path, codes_path = folder / f"{name}.sweep", folder / f"{name}.codes"
    sweep_path.write_text("".join(f"{range_} {charge:.9g}\n" for range_, charge in sweep))
    result = subprocess.run([str(binary), f"+sweep={sweep_path}", f"+codes={codes_path}"],
                            cwd=folder, capture_output=True, text=True, timeout=SWEEP_LIMIT_S)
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

    runs = block_runs(folder, header, netlist, high)
    parameters = write_parameters(folder / "params", seed, runs, "scripts/model.py")

    binary = build_model(folder, parameters)
    inl, worst = sweep_inl(run_model(binary, folder, "sweep", sweep_points()))
    mid = read_codes(run_model(binary, folder, "mid",
                               [(range_, charge) for range_, (_, charge) in MID_SCALE.items()]))
    transistors = transistor_codes(folder, header, netlist, high)

    curves, ramp, trip = runs["curves"], runs["ramp"], runs["trip"]
    for range_, label in ((0, "lo"), (1, "hi")):
        charge, vout = curves[range_]
        rest = np.interp(0.0, charge, vout)
        print(f"offset_{label}_mv = {(rest - VBASE) * 1e3:.3f}")
        print(f"gain_{label}_mv_per_pc = {transfer_gain(curves[range_]) * 1e3:.2f}")
        print(f"noise_estimate_{label}_mv = {runs['noise_band'][range_] * 1e3:.4f}")
        print(f"noise_sample_{label}_mv = {runs['noise_sample'][range_] * 1e3:.4f}")
        print(f"tau_{label}_s = {runs['tau'][range_]:.4g}")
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
