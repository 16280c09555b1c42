#!/usr/bin/env python3
"""Writes model_ideal.params beside this file: the ideal channel for the logic bench and the
model's known-answer test (no noise, straight transfer curves, no trip error, an ideal ramp)."""

from pathlib import Path

import numpy as np

TCLK = 3.125e-6
SWING = 0.45


def line(name, values):
    return f"{name} {len(values)} " + " ".join(f"{value:.12g}" for value in values)


def main():
    lines = [line("vbase_v", [0.8]), line("tclk_s", [TCLK]), line("seed", [1]),
             line("noise_lo_v", [0]), line("noise_hi_v", [0])]
    for label, full_scale in (("lo", 0.6), ("hi", 2.4)):
        charge = np.round(np.arange(-1, 12) * full_scale / 10, 12)
        lines += [line(f"curve_{label}_q_pc", charge),
                  line(f"curve_{label}_vout_v", np.round(0.8 - charge * SWING / full_scale, 12))]
    lines += [line("trip_level_v", [0, 0.5]), line("trip_error_v", [0, 0])]
    clocks = np.arange(281)
    lines += [line("ramp_t_s", clocks * TCLK), line("ramp_rise_v", clocks * SWING / 256)]
    (Path(__file__).parent / "model_ideal.params").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
