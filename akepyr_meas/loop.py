"""Loop gain and phase margin from tones injected at a break in the loop, in a transient."""

from dataclasses import dataclass

import numpy as np

from .waveforms import WaveformError, read_wrdata

SIGNALS = ["in", "inn"]
PLAN = "loop.txt"
RANGE_NAMES = {0: "lo", 1: "hi"}
MIN_POINTS = 256


@dataclass
class LoopRun:
    range: int
    tag: str
    file: str


@dataclass
class LoopPlan:
    window_start: float
    f0: float
    runs: list


@dataclass
class Margin:
    crossover_hz: float
    margin_deg: float


def read_loop_plan(path):
    """'window START_S F0_HZ' once, then 'run RANGE TAG FILE' for each run."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read plan {path}: {error}") from error
    window = None
    runs = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "window" and len(fields) == 3 and window is None:
                window = (float(fields[1]), float(fields[2]))
            elif fields[0] == "run" and len(fields) == 4:
                runs.append(LoopRun(int(fields[1]), fields[2], fields[3]))
            else:
                raise ValueError
        except ValueError:
            raise WaveformError(f"{path}:{number}: cannot parse '{line}'") from None
        if runs and runs[-1].range not in RANGE_NAMES:
            raise WaveformError(f"{path}:{number}: range must be 0 or 1")
    if window is None or not runs:
        raise WaveformError(f"{path}: needs one window line and at least one run")
    if not (window[1] > 0 and window[0] >= 0):
        raise WaveformError(f"{path}: window start {window[0]:g} s and f0 {window[1]:g} Hz "
                            f"are not usable")
    return LoopPlan(window[0], window[1], runs)


def uniform(time, signal, start, f0):
    """signal over one period of f0 from start, on a uniform grid no coarser than the raw one."""
    stop = start + 1 / f0
    slack = 1e-6 / f0
    if time[0] > start + slack or time[-1] < stop - slack:
        raise WaveformError(f"the data ({time[0]:g} to {time[-1]:g} s) do not cover the window "
                            f"{start:g} to {stop:g} s")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < MIN_POINTS:
        raise WaveformError(f"only {inside} points in the window, at least {MIN_POINTS} are needed")
    grid = start + np.arange(inside) / (inside * f0)
    return grid, np.interp(grid, time, signal)


def find_tones(injection):
    """Harmonics of the window whose amplitude is above half the largest one."""
    spectrum = np.abs(np.fft.rfft(injection - injection.mean()))[1:]
    largest = spectrum.max()
    if not largest > 0:
        raise WaveformError("no injected tones in the window")
    return np.nonzero(spectrum > 0.5 * largest)[0] + 1


def tone_amplitudes(grid, signal, f0, harmonics):
    """Complex amplitude of each harmonic, fitted together with an offset and a linear drift."""
    phase = 2 * np.pi * f0 * (grid - grid[0])
    columns = [np.ones_like(grid), phase]
    for harmonic in harmonics:
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    fit = np.linalg.lstsq(np.column_stack(columns), signal, rcond=None)[0]
    return fit[2::2] - 1j * fit[3::2]


def loop_gain(waves, start, f0):
    """Tone frequencies and T = -V(in) / V(inn) at each."""
    grid, source_side = uniform(waves["time"], waves["in"], start, f0)
    _, load_side = uniform(waves["time"], waves["inn"], start, f0)
    harmonics = find_tones(load_side - source_side)
    if len(harmonics) < 2:
        raise WaveformError(f"{len(harmonics)} tone found in the injection, at least 2 are needed")
    if 2 * harmonics.max() >= len(grid):
        raise WaveformError("the data are too coarse for the highest tone")
    source = tone_amplitudes(grid, source_side, f0, harmonics)
    load = tone_amplitudes(grid, load_side, f0, harmonics)
    return harmonics * f0, -source / load


def phase_margin(frequencies, gain):
    """Unity-gain crossover, interpolating log|T| and the phase against log f between tones."""
    order = np.argsort(frequencies)
    frequencies, gain = frequencies[order], gain[order]
    magnitude = np.log(np.abs(gain))
    crossing = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    rising = np.nonzero((magnitude[:-1] < 0) & (magnitude[1:] >= 0))[0]
    if len(crossing) != 1 or len(rising):
        count = len(crossing) + len(rising)
        raise WaveformError(f"|T| is {abs(gain[0]):.3g} at {frequencies[0]:.4g} Hz and "
                            f"{abs(gain[-1]):.3g} at {frequencies[-1]:.4g} Hz with {count} "
                            f"crossings of 1: the tones do not bracket one crossover")
    index = crossing[0]
    log_f = np.log(frequencies)
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    log_crossover = log_f[index] + share * (log_f[index + 1] - log_f[index])

    # unwrapped upwards from the lowest tone, where the loop sits near -90 deg
    phase = np.degrees(np.unwrap(np.angle(gain)))
    at_crossover = phase[index] + share * (phase[index + 1] - phase[index])
    return Margin(float(np.exp(log_crossover)), float(180 + at_crossover))


def loop_figures(folder, plan):
    """Every run's margin, or a WaveformError naming the run that has none."""
    figures = []
    for run in plan.runs:
        try:
            waves = read_wrdata(folder / run.file, SIGNALS)
            margin = phase_margin(*loop_gain(waves, plan.window_start, plan.f0))
        except WaveformError as error:
            raise WaveformError(f"run {run.range} {run.tag}: {error}") from error
        name = RANGE_NAMES[run.range]
        figures.append((f"pm_{name}_deg", margin.margin_deg))
        figures.append((f"fc_{name}_{run.tag}_khz", margin.crossover_hz / 1e3))
    return figures
