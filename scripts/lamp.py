"""Lamps on the real-number model, with the model bench's parameters of this corner.

The lamp testbench (model/lamp_bench.sv, built with Verilator in the run folder) runs a 2 Hz lamp
in each range with zero at each lamp-on edge, 1 and 4 Hz lamps, a 2 Hz lamp in the slow range and
the DC capacity search. The 2 Hz lamp in the 8-bit range gives loss_pct, the largest code error
in the heating halves against the charge since settle opened, and dc_loss_pct, the largest charge
that the model's DC path had carried off by a sample in the heating halves, before quantisation.
Both are in % of full scale."""

import subprocess

import numpy as np

from akepyr_meas.spice import named_values
from akepyr_meas.waveforms import WaveformError

BENCH_LIMIT_S = 900
HALF_PERIOD_S = 0.25
THERMAL_S = 0.15
PEAK_FS = 0.8
LABELS = ("lo", "hi")
CASES = ("", "hz1_", "hz4_", "slow_")
# valid codes that each judged lamp must at least give in the heating halves of its periods
LEAST_CODES = {"": 900, "slow_": 120}


def loss_from_tau(tau):
    """Charge the DC path carries off by the end of a 2 Hz heating half, in % of full scale, for
    a linear path of time constant tau: the integral of the held charge over the half, over tau."""
    rise = 1 - np.exp(-HALF_PERIOD_S / THERMAL_S)
    held_fs_s = PEAK_FS * (HALF_PERIOD_S - THERMAL_S * rise) / rise
    return 100 * held_fs_s / tau


def figure_names():
    names = []
    for case in CASES:
        for label in LABELS:
            names += [f"{case}dc_loss_{label}_pct", f"{case}zero_loss_{label}_pct"]
            if case in LEAST_CODES:
                names += [f"{case}loss_{label}_pct", f"{case}heating_codes_{label}"]
    return names + [f"dc_capacity_{label}_fa" for label in LABELS]


def run_bench(binary, folder):
    result = subprocess.run([str(binary)], cwd=folder, capture_output=True, text=True,
                            timeout=BENCH_LIMIT_S)
    (folder / "lamp_bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise WaveformError("lamp bench failed, see lamp_bench.log")
    values = named_values(result.stdout)
    missing = [name for name in figure_names() if name not in values]
    if missing:
        raise WaveformError(f"lamp bench printed no {', '.join(missing)}")
    for case, least in LEAST_CODES.items():
        for label in LABELS:
            if values[f"{case}heating_codes_{label}"] < least:
                raise WaveformError(f"lamp bench: too few valid codes in the heating halves of "
                                    f"{case}{label}")
    return values


def run(binary, folder, tau):
    """Run the lamp bench built on the model's parameters and print its figures."""
    values = run_bench(binary, folder)
    for range_, label in enumerate(LABELS):
        # no tau where the discharge deck resolved no rate at full swing
        if np.isfinite(tau[range_]):
            print(f"loss_from_tau_{label}_pct = {loss_from_tau(tau[range_]):.4g}")
    for name in figure_names():
        value = values[name]
        print(f"{name} = {value:.4g}" if "codes" not in name else f"{name} = {int(value)}")
    print(f"loss_pct = {max(values['loss_lo_pct'], values['loss_hi_pct']):.4f}")
    print(f"dc_loss_pct = {max(values['dc_loss_lo_pct'], values['dc_loss_hi_pct']):.4f}")
