#!/usr/bin/env python3
"""A 2 Hz lamp on the real-number model at this corner, with zero at each lamp-on edge.

signoff runs this as a command bench. The model bench's block runs give the parameters, and the
lamp testbench (model/lamp_bench.sv, built with Verilator in this folder) prints the code error in
the heating halves, the charge lost to the zero frames and the DC capacity of each range."""

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import model  # noqa: E402
from akepyr_meas.spice import named_values  # noqa: E402
from akepyr_meas.waveforms import WaveformError  # noqa: E402

BENCH_LIMIT_S = 600
HALF_PERIOD_S = 0.25
THERMAL_S = 0.15
PEAK_FS = 0.8
FIGURES = ("loss_lo_pct", "loss_hi_pct", "heating_codes_lo", "heating_codes_hi",
           "zero_loss_lo_pct", "zero_loss_hi_pct", "dc_capacity_lo_fa", "dc_capacity_hi_fa")


def loss_from_tau(tau):
    """Charge the DC path carries off by the end of a heating half, in % of full scale, for a
    linear path of time constant tau: the integral of the held charge over the half, over tau."""
    rise = 1 - np.exp(-HALF_PERIOD_S / THERMAL_S)
    held_fs_s = PEAK_FS * (HALF_PERIOD_S - THERMAL_S * rise) / rise
    return 100 * held_fs_s / tau


def run_bench(binary, folder):
    result = subprocess.run([str(binary)], cwd=folder, capture_output=True, text=True,
                            timeout=BENCH_LIMIT_S)
    (folder / "lamp_bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise WaveformError("lamp bench failed, see lamp_bench.log")
    values = named_values(result.stdout)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise WaveformError(f"lamp bench printed no {', '.join(missing)}")
    if min(values["heating_codes_lo"], values["heating_codes_hi"]) < 900:
        raise WaveformError("lamp bench: too few valid codes in the heating halves")
    return values


def main():
    folder, header, netlist, high, seed = model.bench_setting()

    runs = model.block_runs(folder, header, netlist, high)
    parameters = model.write_parameters(folder / "params", seed, runs, "scripts/lamp.py")
    binary = model.build_model(folder, parameters, target="lamp-bench", binary="lamp_bench")
    values = run_bench(binary, folder)

    for range_, label in ((0, "lo"), (1, "hi")):
        # no tau where the discharge deck resolved no rate at full swing
        tau = runs["tau"][range_]
        if np.isfinite(tau):
            print(f"tau_{label}_s = {tau:.4g}")
            print(f"loss_from_tau_{label}_pct = {loss_from_tau(tau):.4g}")
        print(f"loss_{label}_pct = {values[f'loss_{label}_pct']:.4f}")
        print(f"zero_loss_{label}_pct = {values[f'zero_loss_{label}_pct']:.4f}")
        print(f"dc_capacity_{label}_fa = {values[f'dc_capacity_{label}_fa']:.4g}")
    print(f"loss_pct = {max(values['loss_lo_pct'], values['loss_hi_pct']):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"lamp: {error}", file=sys.stderr)
        sys.exit(1)
