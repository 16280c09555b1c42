#!/usr/bin/env python3
"""Writes model_ideal/akepyr_params.svh beside this file (or into the folder given): the ideal
channel for the logic bench and the model's known-answer test, with no noise, straight transfer
curves, no trip error, an ideal ramp in each range and no DC path."""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from akepyr_meas.model_params import write_include  # noqa: E402

TCLK = 3.125e-6
SWING = 0.45


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE / "model_ideal"
    curves = {}
    for range_, full_scale in ((0, 0.6), (1, 2.4)):
        charge = np.round(np.arange(-1, 12) * full_scale / 10, 12)
        curves[range_] = (charge, np.round(0.8 - charge * SWING / full_scale, 12))
    # each ramp table runs 25 clocks past its ramp (256 or 1024 clocks in a 320 or 1088-clock frame)
    clocks = np.arange(256 + 25)
    slow_clocks = np.arange(1024 + 25)
    no_trip_error = ([0.0, 0.5], [0.0, 0.0])
    no_discharge = ([-1.0, 0.0, 1.0], [0.0, 0.0, 0.0])
    write_include(folder, "tests/cases/model_ideal.py", vbase_v=0.8, tclk_s=TCLK, seed=1,
                  noise_v=(0.0, 0.0), curves=curves, trip=no_trip_error,
                  ramp=(clocks * TCLK, clocks * SWING / 256),
                  discharge={0: no_discharge, 1: no_discharge},
                  ramp_slow=(slow_clocks * TCLK, slow_clocks * SWING / 1024),
                  trip_slow=no_trip_error)


if __name__ == "__main__":
    main()
