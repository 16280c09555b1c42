"""Transition search, endpoint INL and the codes file of the model's ramp sweep."""
import numpy as np
import pytest

from akepyr_meas.linearity import (WorstInl, endpoint_inl, main, read_codes, sweep_inl,
                                   transition_levels, worst_inl)
from akepyr_meas.waveforms import WaveformError

TOP = 255
STEPS_PER_LSB = 9
RESOLUTION = 1 / STEPS_PER_LSB
LSB_PC = {0: 0.6 / 256, 1: 2.4 / 256}


def ideal_transitions(top=TOP):
    return np.arange(1, top + 1, dtype=float)


def sweep(transitions, steps_per_lsb=STEPS_PER_LSB, noise=0.0, seed=1, lsb=1.0):
    """Codes of a converter with these transitions (in LSB) over an ascending ramp."""
    # the start is off the sample grid so that no transition falls on a sample
    codes_in_range = transitions.size + 1
    levels = 0.5 + (np.arange(codes_in_range * steps_per_lsb) + 0.37) / steps_per_lsb
    seen = levels + np.random.default_rng(seed).normal(0, noise, levels.size)
    codes = np.clip(np.searchsorted(transitions, seen, side="right"), 0, transitions.size)
    return levels * lsb, codes


def bow(peak):
    """Transitions bowed by peak LSB at code 128 and unmoved at both ends."""
    k = np.arange(1, TOP + 1)
    return ideal_transitions() + peak * 4 * (k - 1) * (TOP - k) / (TOP - 1) ** 2


def inl_of(transitions, **options):
    inl, _ = endpoint_inl(transition_levels(*sweep(transitions, **options)))
    return inl


def write_codes(path, ranges, slow=0, steps_per_lsb=STEPS_PER_LSB):
    """A codes file of the given transitions by range, in one mode, appended to what path holds."""
    lines = []
    for range_index, transitions in ranges.items():
        charges, codes = sweep(transitions, steps_per_lsb=steps_per_lsb,
                               lsb=LSB_PC[range_index] / (4 if slow else 1))
        lines += [f"{range_index} {slow} {q:.8g} {c}" for q, c in zip(charges, codes)]
    with open(path, "a") as stream:
        stream.write("\n".join(lines) + "\n")
    return path


# known answers

def test_ideal_noiseless_sweep_reads_zero():
    inl = inl_of(ideal_transitions())
    assert inl.size == TOP
    assert np.max(np.abs(inl)) <= RESOLUTION


def test_transition_levels_in_input_units():
    levels, codes = sweep(ideal_transitions(), lsb=LSB_PC[1])
    transitions = transition_levels(levels, codes)
    assert transitions[0] == pytest.approx(LSB_PC[1], abs=LSB_PC[1] * RESOLUTION / 2 * 1.01)
    assert transitions[-1] == pytest.approx(TOP * LSB_PC[1], abs=LSB_PC[1] * RESOLUTION / 2 * 1.01)
    _, lsb = endpoint_inl(transitions)
    assert lsb == pytest.approx(LSB_PC[1], rel=1e-3)


def test_one_transition_moved_up():
    transitions = ideal_transitions()
    transitions[99] += 0.7
    inl = inl_of(transitions)
    assert inl[99] == pytest.approx(0.7, abs=RESOLUTION)
    assert np.max(np.abs(np.delete(inl, 99))) <= RESOLUTION
    assert worst_inl(inl) == WorstInl(pytest.approx(inl[99]), 0, 100)


@pytest.mark.parametrize("peak", [1.5, -1.5])
def test_bow_peak_and_sign(peak):
    # a late code in the middle (peak > 0) reads positive INL
    levels, ideal_codes = sweep(ideal_transitions())
    _, bowed_codes = sweep(bow(peak))
    middle = np.abs(levels - 128).argmin()
    assert np.sign(ideal_codes[middle] - bowed_codes[middle]) == np.sign(peak)
    inl = inl_of(bow(peak))
    assert inl[127] == pytest.approx(peak, abs=RESOLUTION)
    assert np.max(np.abs(inl - (bow(peak) - ideal_transitions()))) <= RESOLUTION
    worst = worst_inl(inl)
    assert worst.inl_lsb == pytest.approx(abs(peak), abs=RESOLUTION) and worst.inl_lsb > 0
    assert np.sign(inl[worst.code - 1]) == np.sign(peak)


def test_noisy_sweep_at_the_bench_density():
    # With 0.1 LSB rms at 9 samples per LSB each transition carries about 0.08 LSB rms of
    # counting noise, so the worst of 255 codes lies near 0.25 LSB even for an ideal converter.
    levels, codes = sweep(ideal_transitions(), noise=0.1, seed=7)
    assert np.any(np.diff(codes) < 0)
    inl, _ = endpoint_inl(transition_levels(levels, codes))
    assert np.sqrt(np.mean(inl**2)) < 0.15
    assert np.max(np.abs(inl)) < 0.4


def test_noisy_sweep_of_an_ideal_converter():
    inl = inl_of(ideal_transitions(), steps_per_lsb=100, noise=0.1, seed=7)
    assert np.max(np.abs(inl)) < 0.15


def test_noisy_sweep_keeps_a_moved_transition():
    transitions = ideal_transitions()
    transitions[99] += 0.7
    inl = inl_of(transitions, noise=0.1, seed=3)
    assert inl[99] == pytest.approx(0.7, abs=0.35)
    assert worst_inl(inl).code == 100


def test_missing_code_gives_equal_levels():
    transitions = ideal_transitions()
    transitions[49] = transitions[50]
    levels, codes = sweep(transitions)
    assert not np.any(codes == 50)
    found = transition_levels(levels, codes)
    assert found[49] == found[50]
    assert endpoint_inl(found)[0][49] == pytest.approx(1.0, abs=RESOLUTION)


@pytest.mark.parametrize("first, second, expected", [(-0.8, 0.5, 0), (0.5, -0.8, 1)])
def test_worst_over_both_ranges_in_either_order(tmp_path, first, second, expected):
    ranges = {0: ideal_transitions(), 1: ideal_transitions()}
    ranges[0][59] += first
    ranges[1][199] += second
    inls, worst = sweep_inl(write_codes(tmp_path / "codes.txt", ranges), 0)
    assert len(inls) == 2
    assert worst.inl_lsb == pytest.approx(0.8, abs=RESOLUTION)
    assert worst.range == expected
    assert worst.code == (60 if expected == 0 else 200)
    assert inls[0][59] == pytest.approx(first, abs=RESOLUTION)
    assert inls[1][199] == pytest.approx(second, abs=RESOLUTION)


def test_worst_keeps_the_first_of_equal_magnitudes():
    assert worst_inl(np.array([0.0, -0.5]), np.array([0.5, 0.0])) == WorstInl(0.5, 0, 2)


def test_main_prints_the_figure(tmp_path, capsys):
    transitions = ideal_transitions()
    transitions[9] -= 0.6
    path = write_codes(tmp_path / "codes.txt", {0: transitions, 1: ideal_transitions()})
    assert main([str(path)]) == 0
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "inl_lsb" and float(value) == pytest.approx(0.6, abs=RESOLUTION)


def test_main_prints_nothing_when_it_cannot_measure(tmp_path, capsys):
    path = write_codes(tmp_path / "codes.txt", {0: ideal_transitions(), 1: ideal_transitions() + 3})
    assert main([str(path)]) == 1
    assert capsys.readouterr().out == ""


# garbled codes files

GOOD_LINES = ["0 0 0.001 0", "1 1 0.004 0"]


@pytest.mark.parametrize("line", [
    "0 0 0.002", "0 0.002 1", "0 0 0.002 1 extra", "", "2 0 0.002 1", "-1 0 0.002 1",
    "0.0 0 0.002 1", "x 0 0.002 1", "0 2 0.002 1", "0 -1 0.002 1", "0 0.0 0.002 1", "0 x 0.002 1",
    "0 0 0.002 1.5", "0 0 0.002 256", "0 1 0.002 1024", "0 0 0.002 -1", "0 1 0.002 -1",
    "0 0 nan 1", "0 0 inf 1", "0 0 abc 1",
])
def test_garbled_line_names_file_and_line(tmp_path, line):
    path = tmp_path / "codes.txt"
    path.write_text("\n".join(GOOD_LINES + [line, "0 0 0.003 2"]) + "\n")
    with pytest.raises(WaveformError, match=f"{path}:3:"):
        read_codes(path)


def test_file_reads_back_per_range_and_mode(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0 0 0.001 0\n1 0 0.004 3\n0 1 0.001 1023\n0 0 0.002 255\n")
    sweeps = read_codes(path)
    assert sorted(sweeps) == [(0, 0), (0, 1), (1, 0)]
    assert sweeps[(0, 0)][0] == pytest.approx([0.001, 0.002]) and list(sweeps[(0, 0)][1]) == [0, 255]
    assert sweeps[(1, 0)][0] == pytest.approx([0.004]) and list(sweeps[(1, 0)][1]) == [3]
    assert sweeps[(0, 1)][0] == pytest.approx([0.001]) and list(sweeps[(0, 1)][1]) == [1023]


def test_empty_file(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("")
    with pytest.raises(WaveformError, match="empty"):
        read_codes(path)


@pytest.mark.parametrize("text, slow, message", [
    ("0 0 0.001 0\n", 0, "no lines for range 1 with slow 0"),
    ("1 0 0.001 0\n", 0, "no lines for range 0 with slow 0"),
    ("0 0 0.001 0\n1 0 0.001 0\n", 1, "no lines for range 0 with slow 1"),
])
def test_missing_range_or_mode(tmp_path, text, slow, message):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        sweep_inl(path, slow)


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_codes(tmp_path / "absent.txt")


def test_sweep_short_of_full_scale_names_the_range(tmp_path):
    path = write_codes(tmp_path / "codes.txt", {0: ideal_transitions(), 1: ideal_transitions() + 3})
    with pytest.raises(WaveformError, match="range 1.*code 255"):
        sweep_inl(path, 0)


# the slow range: 1024 codes

SLOW_TOP = 1023


def test_ideal_slow_sweep_reads_zero():
    levels, codes = sweep(ideal_transitions(SLOW_TOP), steps_per_lsb=4)
    inl, lsb = endpoint_inl(transition_levels(levels, codes, bits=10))
    assert inl.size == SLOW_TOP
    assert np.max(np.abs(inl)) <= 0.25
    assert lsb == pytest.approx(1.0, rel=1e-3)


def test_slow_sweep_needs_ten_bits():
    levels, codes = sweep(ideal_transitions(SLOW_TOP), steps_per_lsb=4)
    with pytest.raises(WaveformError, match="integers in 0 .. 255"):
        transition_levels(levels, codes)


def test_sweep_inl_takes_the_lines_of_its_mode(tmp_path):
    # a file with both modes: the 8-bit lines carry a moved transition, the slow lines a bow
    moved = ideal_transitions()
    moved[99] += 0.7
    path = write_codes(tmp_path / "codes.txt", {0: moved, 1: ideal_transitions()})
    k = np.arange(1, SLOW_TOP + 1)
    bowed = ideal_transitions(SLOW_TOP) + 0.8 * 4 * (k - 1) * (SLOW_TOP - k) / (SLOW_TOP - 1) ** 2
    write_codes(path, {0: ideal_transitions(SLOW_TOP), 1: bowed}, slow=1, steps_per_lsb=4)

    inls, worst = sweep_inl(path, 1)
    assert [inl.size for inl in inls] == [SLOW_TOP, SLOW_TOP]
    assert np.max(np.abs(inls[0])) <= 0.25
    assert worst.range == 1 and worst.inl_lsb == pytest.approx(0.8, abs=0.25)
    assert inls[1][511] == pytest.approx(0.8, abs=0.25)

    inls, worst = sweep_inl(path, 0)
    assert [inl.size for inl in inls] == [TOP, TOP]
    assert worst == WorstInl(pytest.approx(0.7, abs=RESOLUTION), 0, 100)


def test_main_takes_the_mode(tmp_path, capsys):
    path = write_codes(tmp_path / "codes.txt", {0: ideal_transitions(), 1: ideal_transitions()})
    transitions = ideal_transitions(SLOW_TOP)
    transitions[300] += 0.6
    write_codes(path, {0: transitions, 1: ideal_transitions(SLOW_TOP)}, slow=1, steps_per_lsb=4)
    assert main([str(path), "1"]) == 0
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "inl_lsb" and float(value) == pytest.approx(0.6, abs=0.25)
    assert main([str(path), "2"]) == 2


# sweeps the transition search refuses

def good_sweep():
    levels, codes = sweep(ideal_transitions())
    return levels.copy(), codes.copy()


def shifted_sample(levels, codes):
    levels[1000] += 0.3 / STEPS_PER_LSB
    return levels, codes


def drifting_steps(levels, codes):
    # each step within 1 % of the mean, but the middle of the sweep lies 5 samples off the grid
    position = np.linspace(0, 1, levels.size)
    return levels + 20 / STEPS_PER_LSB * position * (1 - position), codes


def with_nan(array_index):
    def spoil(levels, codes):
        arrays = [levels, codes.astype(float)]
        arrays[array_index][500] = np.nan
        return arrays
    return spoil


def with_code(value):
    def spoil(levels, codes):
        codes = codes.astype(float)
        codes[500] = value
        return levels, codes
    return spoil


@pytest.mark.parametrize("spoil, message", [
    (lambda levels, codes: (levels, codes[:-1]), "levels against"),
    (lambda levels, codes: (levels[:1], codes[:1]), "at least two"),
    (lambda levels, codes: (levels[::5], codes[::5]), "samples per LSB"),
    (shifted_sample, "uniformly"),
    (drifting_steps, "uniformly"),
    (lambda levels, codes: (levels[::-1], codes[::-1]), "ascending"),
    (lambda levels, codes: (np.full(levels.size, levels[0]), codes), "ascending"),
    (with_nan(0), "NaN"),
    (with_nan(1), "NaN"),
    (with_code(256), "integers"),
    (with_code(-1), "integers"),
    (with_code(3.5), "integers"),
    (lambda levels, codes: (levels[10:], codes[10:]), "code 0"),
    (lambda levels, codes: (levels[:-20], codes[:-20]), "code 255"),
])
def test_transition_search_refuses(spoil, message):
    levels, codes = spoil(*good_sweep())
    with pytest.raises(WaveformError, match=message):
        transition_levels(levels, codes)


def test_good_sweep_passes_the_checks_above():
    # the sweep that the refusals start from is accepted
    transition_levels(*good_sweep())


@pytest.mark.parametrize("transitions, message", [
    (ideal_transitions()[::-1], "not positive"), (np.ones(TOP), "not positive"),
    (np.array([1.0]), "at least two"), (np.append(ideal_transitions()[:-1], np.nan), "finite"),
])
def test_endpoint_fit_refuses(transitions, message):
    with pytest.raises(WaveformError, match=message):
        endpoint_inl(transitions)


def test_worst_refuses_empty_input():
    with pytest.raises(WaveformError):
        worst_inl()
    with pytest.raises(WaveformError):
        worst_inl(np.array([]))
