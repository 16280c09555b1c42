#!/usr/bin/env python3
"""The datasheet's plots from the runs that `make plots` leaves in build/plots."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from akepyr_meas.linearity import read_codes, sweep_inl  # noqa: E402
from akepyr_meas.waveforms import read_wrdata  # noqa: E402

RANGES = {0: "0.6 pC range", 1: "2.4 pC range"}
SIZE = (6.4, 3.6)
DPI = 100


def run_folder(runs, bench):
    folder = runs / bench / "spec" / bench / "typ"
    if not folder.is_dir():
        raise SystemExit(f"plots: no run of {bench} at typ in {folder}")
    return folder


def transfer_and_inl(runs, out, slow=0):
    name, codes, steps = ("sweep_slow", 1024, "noise off") if slow else ("sweep", 256, "noise on")
    codes_file = run_folder(runs, "model") / f"{name}.codes"
    sweeps = read_codes(codes_file)
    inl, worst = sweep_inl(codes_file, slow)
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for range_, label in RANGES.items():
        charge, code = sweeps[(range_, slow)]
        full_scale = 0.6 * (1 + 3 * range_)
        left.plot(charge / full_scale * 100, code, lw=0.8, label=label)
        right.plot(np.arange(1, codes), inl[range_], lw=0.8, label=label)
    mode = "slow range, 1024 codes" if slow else "8-bit range"
    left.set(xlabel="charge (% of full scale)", ylabel="code", title=f"Transfer curve, {mode}")
    right.set(xlabel="code", ylabel="INL (LSB)", title=f"Endpoint INL, worst {worst.inl_lsb:.2f} LSB")
    left.title.set_fontsize(9)
    right.set_ylim(-1, 1)
    for axes in (left, right):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
    figure.suptitle(f"Real-number model at typ ({steps}), parameters from the block runs",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(out / ("plot_transfer_inl_slow.png" if slow else "plot_transfer_inl.png"))


def noise_density(runs, out):
    data = np.loadtxt(run_folder(runs, "noise") / "noise_density.dat", ndmin=2)
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.loglog(data[:, 0], data[:, 1] * 1e9)
    axes.set(xlabel="frequency (Hz)", ylabel="output noise (nV/√Hz)",
             title="Output noise density, 0.6 pC range, typ (.noise estimate, extracted core)")
    axes.title.set_fontsize(9)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out / "plot_noise_density.png")


def conversion(runs, out):
    names = ["vout", "x", "y", "ramp", "comp", "az", "sel", "ramp_rst"]
    waves = read_wrdata(run_folder(runs, "waves") / "waves.dat", names)
    time = waves["time"]
    frame_start = 28.125e-6 + 2e-3
    window = (time > frame_start) & (time < frame_start + 1e-3)
    milliseconds = (time[window] - frame_start) * 1e3
    figure, (analog, logic) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=DPI, sharex=True,
                                           gridspec_kw={"height_ratios": [3, 1]})
    for name in ("vout", "x", "y", "ramp"):
        analog.plot(milliseconds, waves[name][window], lw=0.8, label=name)
    analog.set(ylabel="V", title="One conversion, 0.3 pC in the 0.6 pC range, typ (transistors)")
    analog.title.set_fontsize(9)
    analog.legend(fontsize=8, ncol=4)
    analog.grid(alpha=0.3)
    for offset, name in enumerate(("comp", "sel", "az", "ramp_rst")):
        level = waves[name][window] / max(waves[name].max(), 1e-3)
        logic.plot(milliseconds, level * 0.8 + offset, lw=0.8)
        logic.text(-0.02, offset + 0.3, name, ha="right", fontsize=7)
    logic.set(xlabel="time in frame (ms)", yticks=[])
    figure.tight_layout()
    figure.savefig(out / "plot_conversion.png")


def main(argv):
    if len(argv) != 2:
        print("usage: plots.py RUNS_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    runs, out = Path(argv[0]), Path(argv[1])
    transfer_and_inl(runs, out)
    transfer_and_inl(runs, out, slow=1)
    noise_density(runs, out)
    conversion(runs, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
