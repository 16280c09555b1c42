"""The stimulus plan that a deck writes beside its waveforms.

One line per charge step: 'step TIME_S RANGE CHARGE_PC TAG', where TAG names the case.
"""

from dataclasses import dataclass

from .waveforms import WaveformError


@dataclass
class Step:
    time: float
    range: int
    charge_pc: float
    tag: str


def read_plan(path):
    steps = []
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read plan {path}: {error}") from error
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] != "step" or len(fields) != 5:
            raise WaveformError(f"{path}:{number}: cannot parse '{line}'")
        try:
            steps.append(Step(float(fields[1]), int(fields[2]), float(fields[3]), fields[4]))
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: cannot parse '{line}'") from error
        if steps[-1].range not in (0, 1):
            raise WaveformError(f"{path}:{number}: range must be 0 or 1")
    if not steps:
        raise WaveformError(f"{path}: no steps")
    return steps
