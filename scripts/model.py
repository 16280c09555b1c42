#!/usr/bin/env python3
"""The real-number model at this corner: block runs, the model over every code, agreement, lamps.

signoff runs this as a command bench. The block decks run here with the corner's header and
netlist, their figures become the model's parameter include, and the model (built with Verilator
in this folder) is swept over both ranges in both modes for the INL and run at the mid-scale
inputs that the transistor deck (benches/slow.sp) also converts. The same parameters drive the
lamps of scripts/lamp.py."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import lamp  # noqa: E402
from akepyr_meas.linearity import read_codes, sweep_inl  # noqa: E402
from akepyr_meas.model_params import write_include  # noqa: E402
from akepyr_meas.post import FULL_SCALE_PC, confirmed_figures, load_runs, slow_figures  # noqa: E402
from akepyr_meas.spice import run_deck, spiceinit  # noqa: E402
from akepyr_meas.waveforms import WaveformError, crossings, read_wrdata  # noqa: E402

TCLK = 3.125e-6
VBASE = 0.8
# charge after each pulse of the curve deck, in full scale
CURVE_CHARGE_FS = (0, -0.1, 0.1, 0.3, 0.5, 0.7, 0.9, 1.1)
TRIP_LEVELS_MV = (20, 100, 200, 300, 400, 450)
RAMP_POINTS_PER_CLOCK = 4
RAMP_CLOCKS = 280
# the slow ramp's table, over its 1024 clocks and the capture window's latency
SLOW_RAMP_POINTS_PER_CLOCK = 2
SLOW_RAMP_CLOCKS = 1040
SWEEP_STEPS_PER_LSB = 40
# Noise-free transitions need no averaging, so the slow sweep steps an eighth of its LSB.
SLOW_SWEEP_STEPS_PER_LSB = 8
SWEEP_FROM, SWEEP_TO = -0.02, 1.05
MID_SCALE = {0: ("lo_50", 0.3), 1: ("hi_50", 1.2)}
SLOW_MID_SCALE = {0: ("slow_lo_50", 0.3), 1: ("slow_hi_50", 1.2)}
# top of the band a sample on C_S sees, far above the loop's crossover
SAMPLE_NOISE_TOP_HZ = 100e6
# the discharge deck: its full-scale step at 20 us (rest read before it) and a step back of a
# quarter of it at each later start; every hold is read from 2 ms after its step, past the
# loop's settling
DISCHARGE_REST_S = 10e-6
DISCHARGE_STARTS_S = (20e-6, 0.53, 0.63, 0.73)
DISCHARGE_END_S = 0.83
DISCHARGE_STEP_BACK = -0.25
DISCHARGE_STEP_TOLERANCE = 0.02
DISCHARGE_SETTLE_S = 2e-3
BUILD_LIMIT_S = 600
SWEEP_LIMIT_S = 600


INCLUDE = re.compile(r"(?m)^\.include \$ROOT/(benches/\S+)$")


def inlined(text):
    """Bench includes pasted in place, since ngspice does not expand $ROOT inside a quoted
    d_cosim path of an included file."""
    return INCLUDE.sub(lambda match: inlined((ROOT / match.group(1)).read_text()), text)


def deck_text(name, header, netlist, harness_range=None, open_at=None):
    """A bench deck with the corner's header and netlist after its title line. With
    harness_range the charge-amplifier harness gets that range, and with open_at its settle
    opens at that time instead of its own."""
    lines = (ROOT / "benches" / name).read_text().splitlines()
    body = inlined("\n".join(lines[1:]))
    if harness_range is not None:
        if body.count(" rangev=0") != 1:
            raise WaveformError(f"benches/{name}: no single rangev=0 in its harness")
        body = body.replace(" rangev=0", f" rangev={harness_range}")
    if open_at is not None:
        if body.count(" t_open=380u") != 1:
            raise WaveformError(f"benches/{name}: no single t_open=380u in its harness")
        body = body.replace(" t_open=380u", f" t_open={open_at}")
    text = f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"
    return text.replace("$ROOT", str(ROOT))


# block runs

# The chip holds settle closed for at least two frames after power-up or a change of range. The
# harness opens it 230 us after its supply ramp, where the closed T has not yet brought the
# 2.4 pC range to rest at slow_cold (1.1 mV high), so that range's curve deck opens it at 1 ms,
# by when the rest is the same as at 2 ms. The 0.6 pC range is at rest by 380 us.
CURVE_OPEN = {0: None, 1: "1000u"}


def transfer_curves(folder, header, netlist):
    names = [f"curve_{k}" for k in range(len(CURVE_CHARGE_FS))]
    order = np.argsort(CURVE_CHARGE_FS)
    curves = {}
    for range_ in (0, 1):
        deck = deck_text("model_curve.sp", header, netlist, harness_range=range_,
                         open_at=CURVE_OPEN[range_])
        values = run_deck(folder, f"curve_{range_}", deck, names)
        charge = np.array(CURVE_CHARGE_FS)[order] * FULL_SCALE_PC[range_]
        vout = np.array([values[name] for name in names])[order]
        if np.any(np.diff(vout) >= 0):
            raise WaveformError(f"transfer curve of range {range_} is not falling: {vout}")
        curves[range_] = (charge, vout)
    return curves


def ramp_table(folder, header, netlist, high, slow=0):
    """The ramp's rise against time from its release, in the 8-bit range or (slow=1) the slow
    range."""
    name = "ramp_slow" if slow else "ramp"
    deck = deck_text("model_ramp.sp", header, netlist)
    if deck.count(".param slow=0") != 1:
        raise WaveformError("benches/model_ramp.sp: no single '.param slow=0'")
    deck = deck.replace(".param slow=0", f".param slow={slow}").replace("ramp.dat", f"{name}.dat")
    run_deck(folder, name, deck, [])
    waves = read_wrdata(folder / f"{name}.dat", ["ramp", "ramp_rst"])
    falls = crossings(waves["time"], waves["ramp_rst"], high / 2, rising=False)
    if falls.size != 1:
        raise WaveformError(f"{name} deck: expected one release of ramp_rst, found {falls.size}")
    clocks, points = ((SLOW_RAMP_CLOCKS, SLOW_RAMP_POINTS_PER_CLOCK) if slow
                      else (RAMP_CLOCKS, RAMP_POINTS_PER_CLOCK))
    times = np.arange(clocks * points + 1) * TCLK / points
    if falls[0] + times[-1] > waves["time"][-1]:
        raise WaveformError(f"{name} deck ends before the table does")
    start = np.interp(falls[0], waves["time"], waves["ramp"])
    rise = np.interp(falls[0] + times, waves["time"], waves["ramp"]) - start
    # The comparator trips at the first time the rise reaches its threshold, which is the
    # inverse of the running maximum; the release's charge injection dips the ramp first.
    return times, np.maximum.accumulate(np.maximum(rise, 0.0))


def trip_errors(folder, header, netlist):
    """The comparator's trip error against the sample level at the 8-bit and the slow slope."""
    names = {slope: [f"trip_err{slope}_mv_{level}" for level in TRIP_LEVELS_MV]
             for slope in ("", "_slow")}
    values = run_deck(folder, "comp_trip", deck_text("comp_trip.sp", header, netlist),
                      names[""] + names["_slow"])
    levels = np.array(TRIP_LEVELS_MV) * 1e-3
    return {slope: (levels, np.array([values[name] for name in wanted]) * 1e-3)
            for slope, wanted in names.items()}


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


def discharge_table(time, vout, gain, abstol):
    """Discharge rate in pC/s against vout's distance from rest, tau in s and the number of holds
    whose rate the solver resolves.

    A straight fit over each hold gives its rate, placed at the hold's mean distance. A rate
    within the resolution (abstol, the solver's current resolution, or three standard errors of
    the fit, whichever is larger) or one pulling away from rest is read as 0, and with an
    unresolved full-scale hold tau is infinite. Rest has rate 0, negative distances mirror
    positive ones, and the model interpolates linearly in between."""
    time, vout = np.asarray(time, float), np.asarray(vout, float)
    if time.size < 2 or time.shape != vout.shape or not np.all(np.isfinite(vout)) \
            or np.any(np.diff(time) <= 0):
        raise WaveformError("discharge deck: no waveform to read")
    if time[-1] < DISCHARGE_END_S * 0.999:
        raise WaveformError(f"discharge deck: ends at {time[-1]:.4g} s, before its last hold")
    rest = np.interp(DISCHARGE_REST_S, time, vout)
    ends = DISCHARGE_STARTS_S[1:] + (DISCHARGE_END_S,)
    points, slopes, errors, steps = [], [], [], []
    last = 0.0
    for start, end in zip(DISCHARGE_STARTS_S, ends):
        hold = (time >= start + DISCHARGE_SETTLE_S) & (time < end)
        if np.count_nonzero(hold) < 20:
            raise WaveformError(f"discharge deck: too few points in the hold from {start:g} s")
        t, v = time[hold] - time[hold].mean(), vout[hold] - rest
        slope, offset = np.polyfit(t, v, 1)
        residual = v - slope * t - offset
        errors.append(np.sqrt(np.sum(residual ** 2) / (t.size - 2) / np.sum(t ** 2)))
        slopes.append(slope)
        points.append(np.mean(v))
        steps.append(v[0] - last)
        last = v[-1]

    points, slopes, errors = np.array(points), np.array(slopes), np.array(errors)
    if abs(steps[0]) < 0.1:
        raise WaveformError("discharge deck: no full-scale step to read")
    backs = np.array(steps[1:]) / steps[0]
    if np.any(np.abs(backs - DISCHARGE_STEP_BACK) > DISCHARGE_STEP_TOLERANCE):
        raise WaveformError(f"discharge deck: steps back of {np.round(backs, 3)} of the first "
                            f"step, expected {DISCHARGE_STEP_BACK} each")

    # rates toward rest, positive below it as the model's table has them
    distances, rates = np.abs(points), slopes * np.sign(-points) / gain
    resolved = rates > np.maximum(abstol * 1e12, 3 * errors / gain)
    rates = np.where(resolved, rates, 0.0)
    tau = distances[0] / (rates[0] * gain) if resolved[0] else np.inf
    order = np.argsort(distances)[::-1]
    table_v = np.concatenate([-distances[order], [0.0], distances[order][::-1]])
    table_rate = np.concatenate([rates[order], [0.0], 0.0 - rates[order][::-1]])
    return (table_v, table_rate), tau, int(np.count_nonzero(resolved))


ABSTOL = re.compile(r"(?m)^\s*abstol\s*\(current\)\s*=\s*(\S+)\s*$")


def run_abstol(log):
    """The abstol of a run, from the option listing the deck prints after its analysis."""
    found = ABSTOL.findall(log)
    if len(found) != 1:
        raise WaveformError("discharge deck: no single abstol in its option listing")
    return float(found[0])


# The stack carries the same current at the same output in both ranges, since only in's side of
# the bank changes with range, so one run in the 0.6 pC range serves both: in pC/s against the
# distance from rest the table is the same, and tau scales by the bank ratio. A run of each range
# at typ gave rates within 0.3 % of each other (the 2.4 pC run costs nine times the CPU).
def discharge(folder, header, netlist, curves):
    """Discharge tables and tau in each range from one run of the discharge deck. The number of
    resolved holds is printed here, so that every bench of block runs reports it."""
    name = "discharge"
    run_deck(folder, name, deck_text("model_discharge.sp", header, netlist), [])
    log = (folder / f"{name}.log").read_text()
    figures = dict(confirmed_figures(log))
    if "discharge_swing_mv" not in figures:
        raise WaveformError(f"{name}: no confirmed discharge_swing_mv")
    waves = read_wrdata(folder / f"{name}.dat", ["out", "in"])
    gains = [transfer_gain(curves[range_]) for range_ in (0, 1)]
    table, tau, resolved = discharge_table(waves["time"], waves["out"], gains[0], run_abstol(log))
    print(f"discharge_resolved_points = {resolved}")
    return {0: table, 1: table}, {0: tau, 1: tau * gains[0] / gains[1]}


def block_runs(folder, header, netlist, high):
    """Every block run the model needs at this corner."""
    trip = trip_errors(folder, header, netlist)
    runs = {"curves": transfer_curves(folder, header, netlist),
            "ramp": ramp_table(folder, header, netlist, high),
            "ramp_slow": ramp_table(folder, header, netlist, high, slow=1),
            "trip": trip[""], "trip_slow": trip["_slow"]}
    runs["noise_band"], runs["noise_sample"] = output_noise(folder, header, netlist)
    runs["discharge"], runs["tau"] = discharge(folder, header, netlist, runs["curves"])
    return runs


def write_parameters(folder, seed, runs, origin):
    write_include(folder, origin, vbase_v=VBASE, tclk_s=TCLK, seed=seed,
                  noise_v=runs["noise_sample"], curves=runs["curves"], trip=runs["trip"],
                  ramp=runs["ramp"], discharge=runs["discharge"], trip_slow=runs["trip_slow"],
                  ramp_slow=runs["ramp_slow"])
    return folder


def transistor_run(folder, header, netlist, high):
    """The slow deck's figures: a mid-scale charge in each range converted in the 8-bit range and
    then in the slow range, and the frames after the change to the slow range."""
    run_deck(folder, "slow", deck_text("slow.sp", header, netlist), [])
    figures = slow_figures(load_runs(folder), high)
    for tag, _ in list(MID_SCALE.values()) + list(SLOW_MID_SCALE.values()):
        if not figures[f"valid_{tag}"]:
            raise WaveformError(f"transistor conversion {tag} is not valid")
    return figures


# the model

def build_model(folder, parameters, target="model-sweep", binary="model_sweep"):
    build = folder / f"{binary}_build"
    command = ["make", "-s", "-C", str(ROOT), target, f"MODEL_DIR={build}",
               f"MODEL_PARAMS={parameters}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=BUILD_LIMIT_S)
    (folder / f"{target}_build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise WaveformError(f"model build failed, see {folder / (target + '_build.log')}")
    return build / binary


def run_model(binary, folder, name, sweep, noise=True):
    """Codes of the model for sweep, a list of (range, slow, charge_pc)."""
    sweep_path, codes_path = folder / f"{name}.sweep", folder / f"{name}.codes"
    sweep_path.write_text("".join(f"{range_} {slow} {charge:.9g}\n"
                                  for range_, slow, charge in sweep))
    command = [str(binary), f"+sweep={sweep_path}", f"+codes={codes_path}"]
    if not noise:
        command.append("+noise_off")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                            timeout=SWEEP_LIMIT_S)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise WaveformError(f"model run {name} failed, see {name}.log")
    return codes_path


def sweep_points(slow=0):
    codes, steps = (1024, SLOW_SWEEP_STEPS_PER_LSB) if slow else (256, SWEEP_STEPS_PER_LSB)
    points = []
    for range_ in (0, 1):
        full = FULL_SCALE_PC[range_]
        count = int(round((SWEEP_TO - SWEEP_FROM) * codes * steps)) + 1
        points += [(range_, slow, charge)
                   for charge in np.linspace(SWEEP_FROM * full, SWEEP_TO * full, count)]
    return points


def bench_setting():
    """Run folder, corner header, netlist, logic level and the model's noise seed of a command
    bench that signoff runs."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    high = float(os.environ["SIGNOFF_VDDD"])
    # the model's noise seed: 1 for the nominal run, the sample's seed plus one in mismatch
    seed = int(os.environ.get("SIGNOFF_SEED") or 0) + 1
    spiceinit(folder)
    # the harness and the channel decks include the project's netlists by $ROOT
    os.environ["ROOT"] = str(ROOT)
    return folder, header, netlist, high, seed


def model_codes(binary, folder, name, sweep, noise=True):
    """The model's code for each point of sweep, which holds one point a range and mode."""
    columns = read_codes(run_model(binary, folder, name, sweep, noise))
    codes = []
    for range_, slow, _ in sweep:
        found = columns.get((range_, slow), ([], []))[1]
        if len(found) != 1:
            raise WaveformError(f"{name}: {len(found)} codes for range {range_}, slow {slow}")
        codes.append(int(found[0]))
    return codes


def main():
    folder, header, netlist, high, seed = bench_setting()

    runs = block_runs(folder, header, netlist, high)
    parameters = write_parameters(folder / "params", seed, runs, "scripts/model.py")

    binary = build_model(folder, parameters)
    inl, worst = sweep_inl(run_model(binary, folder, "sweep", sweep_points()), slow=0)
    slow_inl, slow_worst = sweep_inl(run_model(binary, folder, "sweep_slow", sweep_points(slow=1),
                                               noise=False), slow=1)
    mid = model_codes(binary, folder, "mid",
                      [(range_, 0, charge) for range_, (_, charge) in MID_SCALE.items()])
    slow_mid = model_codes(binary, folder, "mid_slow",
                           [(range_, 1, charge) for range_, (_, charge) in SLOW_MID_SCALE.items()],
                           noise=False)
    transistors = transistor_run(folder, header, netlist, high)

    curves, ramp, trip = runs["curves"], runs["ramp"], runs["trip"]
    for range_, label in ((0, "lo"), (1, "hi")):
        charge, vout = curves[range_]
        rest = np.interp(0.0, charge, vout)
        gain = transfer_gain(curves[range_])
        slow_lsb_v = gain * FULL_SCALE_PC[range_] / 1024
        print(f"offset_{label}_mv = {(rest - VBASE) * 1e3:.3f}")
        print(f"gain_{label}_mv_per_pc = {gain * 1e3:.2f}")
        print(f"noise_estimate_{label}_mv = {runs['noise_band'][range_] * 1e3:.4f}")
        print(f"noise_sample_{label}_mv = {runs['noise_sample'][range_] * 1e3:.4f}")
        print(f"noise_sample_{label}_slow_lsb = {runs['noise_sample'][range_] / slow_lsb_v:.3f}")
        # no tau where the full-scale hold is below the solver's resolution
        if np.isfinite(runs["tau"][range_]):
            print(f"tau_{label}_s = {runs['tau'][range_]:.4g}")
        print(f"inl_{label}_lsb = {np.max(np.abs(inl[range_])):.3f}")
        print(f"slow_inl_{label}_lsb = {np.max(np.abs(slow_inl[range_])):.3f}")
    print(f"ramp_slope_v_per_s = {ramp[1][-1] / ramp[0][-1]:.2f}")
    slow_ramp = runs["ramp_slow"]
    print(f"ramp_slow_slope_v_per_s = {slow_ramp[1][-1] / slow_ramp[0][-1]:.2f}")
    print(f"trip_err_span_mv = {(trip[1].max() - trip[1].min()) * 1e3:.3f}")
    slow_trip = runs["trip_slow"][1]
    print(f"trip_err_span_slow_mv = {(slow_trip.max() - slow_trip.min()) * 1e3:.3f}")

    differences, slow_differences = [], []
    for scale, model_code, found in ((MID_SCALE, mid, differences),
                                     (SLOW_MID_SCALE, slow_mid, slow_differences)):
        for range_, (tag, _) in scale.items():
            print(f"code_{tag}_model = {model_code[range_]}")
            print(f"code_{tag}_transistors = {transistors[f'code_{tag}']}")
            found.append(abs(model_code[range_] - transistors[f"code_{tag}"]))
    print(f"inl_lsb = {worst.inl_lsb:.3f}")
    print(f"slow_inl_lsb = {slow_worst.inl_lsb:.3f}")
    print(f"agree_lsb = {max(differences)}")
    print(f"slow_agree_lsb = {max(slow_differences)}")
    print(f"mid_err_pct = {transistors['err_pct']:.4g}")
    print(f"slow_err_pct = {transistors['slow_err_pct']:.4g}")
    print(f"frames_mode = {transistors['frames_mode']}")
    print(f"final_code_mode = {transistors['final_code_mode']}")

    lamp.run(build_model(folder, parameters, target="lamp-bench", binary="lamp_bench"), folder,
             runs["tau"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
