"""Endpoint INL of the converter from a ramp sweep of the channel model.

Sign convention: INL[k] is positive when transition k lies above its place on the endpoint
line, that is when code k comes late and the converter reads low there.
"""

import math
import sys
from dataclasses import dataclass

import numpy as np

from .waveforms import WaveformError

BITS = 8
SLOW_BITS = 10
GRID_TOLERANCE = 0.1


@dataclass
class WorstInl:
    inl_lsb: float
    range: int
    code: int


def mode_bits(slow):
    return SLOW_BITS if slow else BITS


def read_codes(path):
    """Lines 'RANGE SLOW CHARGE_PC CODE' as {(range, slow): (charge, code)} arrays, in file order,
    for each range and mode that the file holds."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read codes {path}: {error}") from error
    if not lines:
        raise WaveformError(f"{path}: empty file")

    columns = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 4:
            raise WaveformError(f"{path}:{number}: expected 'range slow charge_pc code', found '{line}'")
        try:
            range_index, slow, charge, code = (int(fields[0]), int(fields[1]), float(fields[2]),
                                               int(fields[3]))
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: cannot parse '{line}'") from error
        if range_index not in (0, 1):
            raise WaveformError(f"{path}:{number}: range must be 0 or 1, found {range_index}")
        if slow not in (0, 1):
            raise WaveformError(f"{path}:{number}: slow must be 0 or 1, found {slow}")
        if not math.isfinite(charge):
            raise WaveformError(f"{path}:{number}: charge is not finite")
        top = 2**mode_bits(slow) - 1
        if not 0 <= code <= top:
            raise WaveformError(f"{path}:{number}: code {code} outside 0 .. {top}")
        charges, codes = columns.setdefault((range_index, slow), ([], []))
        charges.append(charge)
        codes.append(code)

    return {key: (np.array(charges), np.array(codes, dtype=int))
            for key, (charges, codes) in columns.items()}


def transition_levels(levels, codes, bits=BITS):
    """T[k] for k = 1 .. 2^bits - 1 by counting codes below k (element k - 1 holds T[k])."""
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes, dtype=float)
    top = 2**bits - 1
    if levels.ndim != 1 or levels.shape != codes.shape:
        raise WaveformError(f"{levels.size} input levels against {codes.size} codes")
    if levels.size < 2:
        raise WaveformError("a sweep needs at least two samples")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(codes))):
        raise WaveformError("sweep holds NaN or infinite values")
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > top:
        raise WaveformError(f"codes must be integers in 0 .. {top}")

    # The grid is checked point by point, because steps that drift slowly would pass a check
    # of single steps and still move the middle transitions by several samples.
    step = (levels[-1] - levels[0]) / (levels.size - 1)
    if step <= 0:
        raise WaveformError("input sweep is not ascending")
    grid = levels[0] + step * np.arange(levels.size)
    if np.max(np.abs(levels - grid)) > GRID_TOLERANCE * step:
        raise WaveformError("input sweep is not uniformly stepped")

    codes = codes.astype(int)
    if not np.any(codes == 0) or not np.any(codes == top):
        raise WaveformError(f"sweep does not reach both code 0 and code {top}")
    inner = np.count_nonzero((codes >= 1) & (codes < top))
    if inner < 2 * (top - 1):
        raise WaveformError(f"{inner / (top - 1):.2f} samples per LSB, at least 2 needed")

    below = np.cumsum(np.bincount(codes, minlength=top + 1))[:top]
    return levels[0] - step / 2 + step * below


def endpoint_inl(transitions):
    """INL in LSB for k = 1 .. top (element k - 1) against the line through T[1] and T[top], and the LSB."""
    transitions = np.asarray(transitions, dtype=float)
    if transitions.size < 2 or not np.all(np.isfinite(transitions)):
        raise WaveformError("endpoint fit needs at least two finite transition levels")
    lsb = (transitions[-1] - transitions[0]) / (transitions.size - 1)
    if not lsb > 0:
        raise WaveformError(f"endpoint LSB {lsb:g} is not positive")
    line = transitions[0] + lsb * np.arange(transitions.size)
    return (transitions - line) / lsb, lsb


def worst_inl(*inl_arrays):
    """Largest |INL| over all arrays, with the array index (range) and code where it occurs."""
    worst = None
    for range_index, inl in enumerate(inl_arrays):
        inl = np.asarray(inl, dtype=float)
        if inl.size == 0 or not np.all(np.isfinite(inl)):
            raise WaveformError(f"INL of range {range_index} is empty or not finite")
        position = int(np.argmax(np.abs(inl)))
        if worst is None or abs(inl[position]) > worst.inl_lsb:
            worst = WorstInl(float(abs(inl[position])), range_index, position + 1)
    if worst is None:
        raise WaveformError("no INL to judge")
    return worst


def sweep_inl(path, slow):
    """Per-range INL arrays over the 256 or 1024 codes of one mode (slow 0 or 1) in a codes file,
    and their worst, as ([inl_range0, inl_range1], WorstInl)."""
    sweeps = read_codes(path)
    bits = mode_bits(slow)
    for range_index in (0, 1):
        if (range_index, slow) not in sweeps:
            raise WaveformError(f"{path}: no lines for range {range_index} with slow {slow}")
    inls = []
    for range_index in (0, 1):
        charges, codes = sweeps[(range_index, slow)]
        try:
            inl, _ = endpoint_inl(transition_levels(charges, codes, bits))
        except WaveformError as error:
            raise WaveformError(f"{path}: range {range_index}, slow {slow}: {error}") from error
        inls.append(inl)
    return inls, worst_inl(*inls)


def main(argv):
    if len(argv) not in (1, 2) or argv[1:] not in ([], ["0"], ["1"]):
        print("usage: python3 -m akepyr_meas.linearity CODES_FILE [SLOW]", file=sys.stderr)
        return 2
    try:
        _, worst = sweep_inl(argv[0], int(argv[1]) if len(argv) == 2 else 0)
    except WaveformError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    print(f"inl_lsb = {worst.inl_lsb:.4f}")
    print(f"linearity: worst in range {worst.range} at code {worst.code}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
