"""Logic waveforms of a channel run with codes we choose, for the known-answer tests."""

import numpy as np

from akepyr_meas.codes import CLOCK_PERIOD, CODE_BITS

HIGH = 1.2
FRAME = 320 * CLOCK_PERIOD
START = CLOCK_PERIOD          # t = 0 of frame 0
EDGE = 2e-9


def frame_start(frame):
    return START + frame * FRAME


def sample_time(frame):
    return frame_start(frame) + 61 * CLOCK_PERIOD


def logic_waves(codes, valids=None, frames_before=2, tail=True):
    """codes[k] is sampled in frame frames_before + k and published at t = 3 of the next frame;
    the frames around them read code 0 with valid low."""
    frames = frames_before + len(codes) + 1
    valids = valids or [1] * len(codes)
    time = np.arange(0, frame_start(frames) + 20 * CLOCK_PERIOD, CLOCK_PERIOD / 4)

    def level(points):
        """A logic wave from (time, value) changes."""
        wave = np.zeros_like(time)
        value = 0
        last = 0.0
        for at, new in points:
            wave[(time >= last) & (time < at)] = value * HIGH
            value, last = new, at
        wave[time >= last] = value * HIGH
        return wave

    ramp_rst, az = [(0, 1)], [(0, 1)]
    for frame in range(frames + 1):
        ramp_rst += [(frame_start(frame) + 64 * CLOCK_PERIOD, 0), (frame_start(frame + 1), 1)]
        az += [(frame_start(frame) + 61 * CLOCK_PERIOD, 0), (frame_start(frame + 1), 1)]
    waves = {"time": time, "ramp_rst": level(ramp_rst), "az": level(az)}

    published = [(0, 0, 0)]
    for index, (code, valid) in enumerate(zip(codes, valids)):
        published.append((frame_start(frames_before + index + 1) + 3 * CLOCK_PERIOD, code, valid))
    if tail:
        published.append((frame_start(frames_before + len(codes) + 1) + 3 * CLOCK_PERIOD, 0, 0))
    for bit, name in enumerate(CODE_BITS):
        weight = len(CODE_BITS) - 1 - bit
        waves[name] = level([(at, (code >> weight) & 1) for at, code, _ in published])
    waves["valid"] = level([(at, valid) for at, _, valid in published])
    if not tail:
        keep = time < frame_start(frames_before + len(codes) + 1) + 20 * CLOCK_PERIOD
        waves = {name: wave[keep] for name, wave in waves.items()}
    return waves


def write_wrdata(path, waves, names):
    columns = []
    for name in names:
        columns += [waves["time"], waves[name]]
    np.savetxt(path, np.column_stack(columns))
