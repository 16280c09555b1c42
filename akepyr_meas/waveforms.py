"""Reading ngspice wrdata files and logic levels from them."""

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of a wrdata file, one (time, value) pair per vector, as a dict with 'time'."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise WaveformError(f"{path}: expected {2 * len(names)} columns for {names}, "
                            f"found {data.shape[1]} in {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite samples")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves


def crossings(time, signal, level, rising=True):
    """Times where signal crosses level in one direction, linearly interpolated."""
    above = signal > level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[edges], time[edges + 1]
    v0, v1 = signal[edges], signal[edges + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def logic_level(time, signal, at, high):
    """The logic value of signal at time at; a level between 20 and 80 % of high is garbled."""
    if at < time[0] or at > time[-1]:
        raise WaveformError(f"time {at:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    value = float(np.interp(at, time, signal))
    if value > 0.8 * high:
        return 1
    if value < 0.2 * high:
        return 0
    raise WaveformError(f"logic level {value:.3f} V at {at:g} s is neither 0 nor 1 (high {high:g} V)")
