"""Conversion codes from the logic outputs of a whole-channel transient.

Each frame has one falling edge of az, the sampling instant. The code of that sample is
published a few clocks after the next rising edge of ramp_rst (the start of the next frame),
so we read it ten clocks after that edge.
"""

from dataclasses import dataclass

import numpy as np

from .waveforms import WaveformError, crossings, logic_level

CLOCK_PERIOD = 1 / 320e3
READ_DELAY = 10 * CLOCK_PERIOD
FULL_CODE = 256
CODE_BITS = [f"code{bit}" for bit in range(9, -1, -1)]


@dataclass
class Conversion:
    sample_time: float
    read_time: float
    code: int
    valid: bool


def read_word(waves, at, high):
    word = 0
    for name in CODE_BITS:
        word = (word << 1) | logic_level(waves["time"], waves[name], at, high)
    return word


def conversions(waves, high):
    """Every conversion in the run whose code has been published, in time order."""
    time = waves["time"]
    samples = crossings(time, waves["az"], high / 2, rising=False)
    frame_starts = crossings(time, waves["ramp_rst"], high / 2, rising=True)
    found = []
    for sample in samples:
        later = frame_starts[frame_starts > sample]
        if later.size == 0:
            break
        read_time = later[0] + READ_DELAY
        if read_time > time[-1]:
            break
        found.append(Conversion(sample, read_time, read_word(waves, read_time, high),
                                bool(logic_level(time, waves["valid"], read_time, high))))
    return found


def conversion_after(found, time):
    """The first conversion sampled after time (a charge step placed before its sample)."""
    for conversion in found:
        if conversion.sample_time > time:
            return conversion
    raise WaveformError(f"no published conversion samples after {time:g} s")


def ideal_code(charge, full_scale, full_code=FULL_CODE):
    """Q / (Q_FS / full_code), clipped to the code range (1024 codes in the slow range)."""
    if full_scale <= 0:
        raise ValueError("full scale must be positive")
    return float(np.clip(charge / (full_scale / full_code), 0, full_code - 1))


def error_pct(code, ideal, full_code=FULL_CODE):
    return abs(code - ideal) / full_code * 100


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)
