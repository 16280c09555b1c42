import numpy as np
import pytest

from akepyr_meas import post
from akepyr_meas.codes import CLOCK_PERIOD, conversion_after, conversions, error_pct, ideal_code, worst
from akepyr_meas.plan import Step, read_plan
from akepyr_meas.waveforms import WaveformError, crossings, logic_level, read_wrdata

from synthetic import HIGH, frame_start, logic_waves, sample_time, write_wrdata


def test_codes_read_back_in_frame_order():
    waves = logic_waves([25, 128, 230])
    found = conversions(waves, HIGH)
    codes = [c.code for c in found if c.valid]
    assert codes == [25, 128, 230]


def test_single_bits_keep_their_weight():
    # a swapped bit order or a shift by one reads these as 128, 2, 32 or 0, 64, 1
    waves = logic_waves([1, 64, 254])
    assert [c.code for c in conversions(waves, HIGH) if c.valid] == [1, 64, 254]


def test_code_pairs_with_the_sample_after_the_step():
    waves = logic_waves([10, 20, 30])
    found = conversions(waves, HIGH)
    step = sample_time(3) - 30 * CLOCK_PERIOD
    assert conversion_after(found, step).code == 20
    # the code of a frame is not read before it is published
    assert conversion_after(found, sample_time(2) - 1e-6).code == 10


def test_rising_and_falling_edges_differ():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.2, 1.2, 0.0, 0.0])
    assert crossings(time, signal, 0.6, rising=True) == pytest.approx([0.5])
    assert crossings(time, signal, 0.6, rising=False) == pytest.approx([2.5])


def test_invalid_conversion_is_flagged():
    waves = logic_waves([40, 41], valids=[0, 1])
    assert [c.valid for c in conversions(waves, HIGH)][-3:] == [False, True, False]


def test_ideal_code_and_error():
    assert ideal_code(0.3, 0.6) == pytest.approx(128.0)
    assert ideal_code(0.6, 0.6) == 255
    assert ideal_code(-0.1, 2.4) == 0
    assert ideal_code(0.24, 2.4) == pytest.approx(25.6)
    assert error_pct(128 + 12.8, 128) == pytest.approx(5.0)
    assert error_pct(128 - 12.8, 128) == pytest.approx(5.0)


@pytest.mark.parametrize("values, expected", [([1.0, -3.0], -3.0), ([-3.0, 1.0], -3.0),
                                              ([2.0, 0.5], 2.0), ([0.5, 2.0], 2.0)])
def test_worst_keeps_the_largest_in_either_order(values, expected):
    assert worst(values) == expected


def test_convert_figures_known_answer(tmp_path, monkeypatch):
    waves = logic_waves([25, 128, 233])
    write_wrdata(tmp_path / "channel.dat", waves, post.SIGNALS)
    plan = [f"step {sample_time(2) - 30e-6:.9g} 0 0.06 lo_10",
            f"step {sample_time(3) - 30e-6:.9g} 0 0.30 lo_50",
            f"step {sample_time(4) - 30e-6:.9g} 0 0.54 lo_90"]
    (tmp_path / "plan.txt").write_text("\n".join(plan) + "\n")
    loaded, steps = post.load(tmp_path)
    figures = post.convert_figures(loaded, steps, HIGH)
    assert figures["code_lo_10"] == 25 and figures["code_lo_90"] == 233
    assert figures["err_pct"] == pytest.approx((233 - 230.4) / 256 * 100, rel=1e-6)


def test_convert_figures_worst_in_either_order(tmp_path):
    for codes in ([20, 128, 230], [25, 128, 225]):
        waves = logic_waves(codes)
        write_wrdata(tmp_path / "channel.dat", waves, post.SIGNALS)
        plan = [f"step {sample_time(2 + k) - 30e-6:.9g} 0 {q} s{k}" for k, q in enumerate([0.06, 0.30, 0.54])]
        (tmp_path / "plan.txt").write_text("\n".join(plan) + "\n")
        figures = post.convert_figures(*post.load(tmp_path), HIGH)
        expected = max(abs(codes[0] - 25.6), abs(codes[2] - 230.4)) / 256 * 100
        assert figures["err_pct"] == pytest.approx(expected)


def test_ripple_shift_either_sign():
    for codes, shift in (([128, 130, 127, 128], 2), ([128, 127, 131, 128], 3)):
        waves = logic_waves(codes)
        steps = read_plan_lines([(2, "ref"), (3, "p0"), (4, "p90"), (5, "ref_end")])
        assert post.ripple_figures(waves, steps, HIGH)["code_shift_lsb"] == shift


def read_plan_lines(frames_and_tags):
    return [Step(sample_time(frame) - 30e-6, 0, 0.3, tag) for frame, tag in frames_and_tags]


def test_settle_counts_frames_until_stable():
    waves = logic_waves([0, 0, 90, 127, 128, 128], valids=[0, 0, 1, 1, 1, 1], frames_before=0, tail=False)
    lo = logic_waves([0, 0, 128, 128], valids=[0, 0, 1, 1], frames_before=0, tail=False)
    figures = post.settle_figures([(waves, [Step(0.0, 1, 1.2, "power_up_hi")]),
                                   (lo, [Step(0.0, 0, 0.3, "power_up_lo")])], HIGH)
    assert figures["frames_power_up_hi"] == 3
    assert figures["final_code_power_up_hi"] == 128
    assert figures["frames_power_up_lo"] == 2


def settle_runs(codes_hi, valids_hi, change_frame, codes_lo, valids_lo):
    """A power-up in the 2.4 pC range with a change of range early in change_frame, and a
    power-up in the 0.6 pC range, as the settle deck runs them."""
    hi = logic_waves(codes_hi, valids=valids_hi, frames_before=0, tail=False)
    lo = logic_waves(codes_lo, valids=valids_lo, frames_before=0, tail=False)
    change = frame_start(change_frame) + 5 * CLOCK_PERIOD
    return [(hi, [Step(0.0, 1, 1.2, "power_up_hi"), Step(change, 0, 0.3, "range")]),
            (lo, [Step(0.0, 0, 0.3, "power_up_lo")])]


HI_LATE = ([0, 0, 0, 120, 120, 0, 0, 0, 128, 128], [0, 0, 0, 1, 1, 0, 0, 0, 1, 1], 5)
HI_ON_TIME = ([0, 0, 120, 121, 0, 0, 0, 128, 127], [0, 0, 1, 1, 0, 0, 0, 1, 1], 4)
LO_LATE = ([0, 0, 0, 128, 128], [0, 0, 0, 1, 1])
LO_ON_TIME = ([0, 0, 128, 128], [0, 0, 1, 1])


@pytest.mark.parametrize("hi, lo, frames_hi, frames_lo", [(HI_LATE, LO_ON_TIME, 3, 2),
                                                          (HI_ON_TIME, LO_LATE, 2, 3)])
def test_settle_power_up_is_the_worse_range(hi, lo, frames_hi, frames_lo):
    figures = post.settle_figures(settle_runs(*hi, *lo), HIGH)
    assert figures["frames_power_up_hi"] == frames_hi
    assert figures["frames_power_up_lo"] == frames_lo
    assert figures["frames_power_up"] == 3
    assert figures["frames_range"] == 3


def test_settle_range_event_ends_at_its_run():
    # the power-up's last conversions lie before the change of range, the range's after it
    figures = post.settle_figures(settle_runs(*HI_ON_TIME, *LO_ON_TIME), HIGH)
    assert figures["final_code_power_up_hi"] == 121
    assert figures["final_code_range"] == 127
    assert figures["frames_power_up"] == 2


def test_settle_needs_both_power_ups_and_unique_events():
    hi, lo = settle_runs(*HI_ON_TIME, *LO_ON_TIME)
    with pytest.raises(WaveformError, match="power_up_lo"):
        post.settle_figures([hi], HIGH)
    with pytest.raises(WaveformError, match="twice"):
        post.settle_figures([hi, hi, lo], HIGH)


def test_settle_needs_a_confirming_conversion():
    # the change of range cuts the power-up off after its first valid code
    hi_cut = ([0, 0, 120, 0, 0, 0, 128, 128], [0, 0, 1, 0, 0, 0, 1, 1], 3)
    with pytest.raises(WaveformError, match="after its first settled"):
        post.settle_figures(settle_runs(*hi_cut, *LO_ON_TIME), HIGH)
    with pytest.raises(WaveformError, match="invalid"):
        post.settle_figures(settle_runs(*HI_ON_TIME, [0, 0, 128, 128], [0, 0, 1, 0]), HIGH)


def write_settle_folder(folder, runs):
    plans = ["plan.txt", "plan_2.txt"]
    data = ["channel.dat", "channel_2.dat"]
    for (waves, steps), plan, name in zip(runs, plans, data):
        write_wrdata(folder / name, waves, post.SIGNALS)
        lines = [f"step {step.time:.9g} {step.range} {step.charge_pc} {step.tag}" for step in steps]
        (folder / plan).write_text("\n".join(lines) + "\n")


def test_settle_main_reads_both_runs(tmp_path, monkeypatch, capsys):
    write_settle_folder(tmp_path, settle_runs(*HI_LATE, *LO_ON_TIME))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    assert post.main(["settle"]) == 0
    printed = capsys.readouterr().out
    assert "frames_power_up = 3" in printed.splitlines()
    assert "frames_power_up_lo = 2" in printed.splitlines()
    assert "frames_range = 3" in printed.splitlines()


def test_settle_main_fails_on_a_missing_or_garbled_run(tmp_path, monkeypatch, capsys):
    runs = settle_runs(*HI_ON_TIME, *LO_ON_TIME)
    write_settle_folder(tmp_path, runs)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    (tmp_path / "channel_2.dat").unlink()
    assert post.main(["settle"]) == 1
    assert "post:" in capsys.readouterr().err

    write_settle_folder(tmp_path, runs)
    (tmp_path / "plan_2.txt").write_text("step 0 0 0.3\n")
    assert post.main(["settle"]) == 1

    waves = runs[1][0]
    at = frame_start(3) + 10 * CLOCK_PERIOD
    index = np.searchsorted(waves["time"], at)
    waves["code7"][index - 3:index + 3] = 0.6
    write_settle_folder(tmp_path, runs)
    assert post.main(["settle"]) == 1
    assert "neither 0 nor 1" in capsys.readouterr().err


# power-up in the 0.6 pC range, a mid-scale charge left on C_F in frames 3 and 4 and zero raised
# early in frame 5, as the settle deck's second run
LO_ZERO = ([0, 0, 128, 128, 128, 0, 0, 2, 2], [0, 0, 1, 1, 1, 0, 0, 1, 1])


def zero_runs(codes_lo, valids_lo, zero_frame=5):
    hi, (lo, steps) = settle_runs(*HI_ON_TIME, codes_lo, valids_lo)
    zero = Step(frame_start(zero_frame) + 10 * CLOCK_PERIOD, 0, 0.0, "zero")
    return [hi, (lo, steps + [zero])]


def test_settle_zero_counts_frames_to_the_rest_code():
    figures = post.settle_figures(zero_runs(*LO_ZERO), HIGH)
    assert figures["frames_zero"] == 2
    assert figures["final_code_zero"] == 2
    assert figures["held_code_zero"] == 128
    # the power-up ends where the zero starts, at the held charge
    assert figures["frames_power_up_lo"] == 2
    assert figures["final_code_power_up_lo"] == 128
    assert figures["frames_power_up"] == 2

    late = post.settle_figures(zero_runs([0, 0, 128, 128, 128, 0, 0, 9, 5, 2, 2],
                                         [0, 0, 1, 1, 1, 0, 0, 1, 1, 1, 1]), HIGH)
    assert late["frames_zero"] == 4


def test_settle_zero_that_never_clears_fails():
    # the held charge is read on with valid high: settled at once, but not at the rest code
    with pytest.raises(WaveformError, match="not at the code of 0 pC"):
        post.settle_figures(zero_runs([0, 0, 128, 128, 128, 0, 0, 128, 128],
                                      [0, 0, 1, 1, 1, 0, 0, 1, 1]), HIGH)
    # still falling at the end of the run
    with pytest.raises(WaveformError, match="not at the code of 0 pC"):
        post.settle_figures(zero_runs([0, 0, 128, 128, 128, 0, 0, 90, 60, 30],
                                      [0, 0, 1, 1, 1, 0, 0, 1, 1, 1]), HIGH)
    # never valid again
    with pytest.raises(WaveformError, match="invalid"):
        post.settle_figures(zero_runs([0, 0, 128, 128, 128, 0, 0, 2, 2],
                                      [0, 0, 1, 1, 1, 0, 0, 0, 0]), HIGH)


def test_settle_zero_needs_a_held_charge_before_it():
    # nothing to clear: the code before the zero already reads rest
    with pytest.raises(WaveformError, match="too close to its rest"):
        post.settle_figures(zero_runs([0, 0, 3, 3, 3, 0, 0, 2, 2],
                                      [0, 0, 1, 1, 1, 0, 0, 1, 1]), HIGH)
    # the conversion before the zero is not valid
    hi, (lo, steps) = zero_runs([0, 0, 128, 128, 128, 0, 0, 2, 2], [0, 0, 1, 1, 0, 0, 0, 1, 1])
    with pytest.raises(WaveformError, match="no valid conversion before"):
        post.settle_figures([hi, (lo, steps[1:])], HIGH)


def test_settle_main_prints_the_zero_event(tmp_path, monkeypatch, capsys):
    runs = zero_runs(*LO_ZERO)
    write_settle_folder(tmp_path, runs)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    assert post.main(["settle"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "frames_zero = 2" in printed
    assert "held_code_zero = 128" in printed
    assert "frames_power_up = 2" in printed

    # garbled plans: a field missing, the zero twice, a range that does not exist
    lines = (tmp_path / "plan_2.txt").read_text().splitlines()
    for garbled in ([lines[0], lines[1].rsplit(" ", 1)[0]],
                    lines + [lines[1]],
                    [lines[0], lines[1].replace(" 0 0.0 zero", " 2 0.0 zero")],
                    [lines[0], lines[1].replace(" 0 0.0 zero", " 0 none zero")]):
        (tmp_path / "plan_2.txt").write_text("\n".join(garbled) + "\n")
        assert post.main(["settle"]) == 1
        assert "post:" in capsys.readouterr().err


def test_garbled_bit_fails():
    waves = logic_waves([25])
    at = frame_start(3) + 10 * CLOCK_PERIOD
    index = np.searchsorted(waves["time"], at)
    waves["code4"][index - 3:index + 3] = 0.6
    with pytest.raises(WaveformError):
        conversions(waves, HIGH)


def test_read_outside_run_fails():
    with pytest.raises(WaveformError):
        logic_level(np.array([0.0, 1.0]), np.array([0.0, 0.0]), 2.0, HIGH)


def test_missing_or_short_files_fail(tmp_path, monkeypatch, capsys):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.dat", ["a"])
    (tmp_path / "channel.dat").write_text("0 1 0\n1 1 1\n")
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "channel.dat", post.SIGNALS)
    (tmp_path / "plan.txt").write_text("step 1e-3 0 0.3\n")
    with pytest.raises(WaveformError):
        read_plan(tmp_path / "plan.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    assert post.main(["convert"]) == 1
    assert "post:" in capsys.readouterr().err


def test_missing_logic_level_fails(tmp_path, monkeypatch):
    waves = logic_waves([25])
    write_wrdata(tmp_path / "channel.dat", waves, post.SIGNALS)
    (tmp_path / "plan.txt").write_text(f"step {sample_time(2) - 30e-6:.9g} 0 0.06 lo\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    assert post.main(["convert"]) == 1
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    assert post.main(["convert"]) == 0


def convert_mid_runs(codes_lo, codes_hi, valids_lo=None, valids_hi=None):
    """A power-up in each range as the convert_mid deck runs them: the mid-scale step in frame 2
    and the 90 % step in frame 3."""
    runs = []
    for range_, codes, valids, (mid, high) in ((0, codes_lo, valids_lo, (0.3, 0.54)),
                                               (1, codes_hi, valids_hi, (1.2, 2.16))):
        label = "lo" if range_ == 0 else "hi"
        steps = [Step(sample_time(2) - 30e-6, range_, mid, f"{label}_50"),
                 Step(sample_time(3) - 30e-6, range_, high, f"{label}_90")]
        runs.append((logic_waves(codes, valids), steps))
    return runs


def test_convert_mid_splits_mid_scale_and_90_percent_steps():
    figures = post.convert_mid_figures(convert_mid_runs([130, 233], [128, 226]), HIGH)
    assert figures["code_lo_50"] == 130 and figures["code_hi_90"] == 226
    assert figures["valid_hi_50"] == 1
    # 0.54 pC and 2.16 pC are code 230.4 in their ranges
    assert figures["err_pct"] == pytest.approx(2 / 256 * 100)
    assert figures["err_fs_pct"] == pytest.approx(4.4 / 256 * 100)


@pytest.mark.parametrize("codes_lo, codes_hi, expected_mid, expected_high",
                         [([131, 230], [127, 236], 3, 5.6), ([127, 236], [131, 230], 3, 5.6),
                          ([128, 224], [128, 230], 0, 6.4), ([128, 230], [128, 224], 0, 6.4)])
def test_convert_mid_worst_in_either_range(codes_lo, codes_hi, expected_mid, expected_high):
    figures = post.convert_mid_figures(convert_mid_runs(codes_lo, codes_hi), HIGH)
    assert figures["err_pct"] == pytest.approx(expected_mid / 256 * 100)
    assert figures["err_fs_pct"] == pytest.approx(expected_high / 256 * 100)


def test_convert_mid_invalid_code_is_a_full_error():
    figures = post.convert_mid_figures(convert_mid_runs([128, 230], [128, 230], valids_hi=[1, 0]), HIGH)
    assert figures["err_pct"] == pytest.approx(0.0)
    assert figures["err_fs_pct"] == 100.0


def test_convert_mid_needs_every_step_once():
    lo, hi = convert_mid_runs([128, 230], [128, 230])
    with pytest.raises(WaveformError, match="no step 'hi_50'"):
        post.convert_mid_figures([lo], HIGH)
    with pytest.raises(WaveformError, match="appears twice"):
        post.convert_mid_figures([lo, lo, hi], HIGH)


def test_convert_mid_main_reads_both_runs(tmp_path, monkeypatch, capsys):
    runs = convert_mid_runs([129, 231], [128, 228])
    write_settle_folder(tmp_path, runs)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    assert post.main(["convert_mid"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "code_hi_90 = 228" in printed
    assert "err_pct = 0.3906" in printed
    assert "err_fs_pct = 0.9375" in printed

    # the model bench reads each run by number
    assert post.convert_figures(*post.load(tmp_path, 2), HIGH)["code_hi_50"] == 128

    (tmp_path / "channel_2.dat").unlink()
    assert post.main(["convert_mid"]) == 1
    assert "post:" in capsys.readouterr().err
    write_settle_folder(tmp_path, runs)
    (tmp_path / "plan_2.txt").write_text("step 0 1 1.2\n")
    assert post.main(["convert_mid"]) == 1


def slow_runs(lo_codes, lo_valids, hi_codes, hi_valids):
    """The slow deck's two runs: a mid-scale charge early in frame 2 converted in the 8-bit
    range, slow raised early in frame 3 and the slow frames from frame 4; the first run has two
    slow frames, the second one."""
    lo = logic_waves(lo_codes, valids=lo_valids, frames_before=0, tail=False)
    hi = logic_waves(hi_codes, valids=hi_valids, frames_before=0, tail=False)
    at_mid, change = frame_start(2) + 10 * CLOCK_PERIOD, frame_start(3) + 5 * CLOCK_PERIOD
    return [(lo, [Step(at_mid, 0, 0.3, "lo_50"), Step(change, 0, 0.3, "mode"),
                  Step(frame_start(4), 0, 0.3, "slow_lo_50")]),
            (hi, [Step(at_mid, 1, 1.2, "hi_50"), Step(frame_start(4), 1, 1.2, "slow_hi_50")])]


def test_slow_figures_known_answer():
    figures = post.slow_figures(slow_runs([0, 0, 128, 128, 512, 511], [0, 0, 1, 0, 1, 1],
                                          [0, 0, 129, 129, 520], [0, 0, 1, 0, 1]), HIGH)
    assert figures["code_slow_lo_50"] == 512
    assert figures["code_slow_hi_50"] == 520
    assert figures["frames_mode"] == 1
    assert figures["final_code_mode"] == 511
    assert figures["err_pct"] == pytest.approx(100 / 256)
    assert figures["slow_err_pct"] == pytest.approx(800 / 1024)


def test_slow_mode_change_counts_a_late_code():
    figures = post.slow_figures(slow_runs([0, 0, 128, 128, 490, 512, 512], [0, 0, 1, 0, 1, 1, 1],
                                          [0, 0, 128, 128, 512], [0, 0, 1, 0, 1]), HIGH)
    assert figures["frames_mode"] == 2
    assert figures["slow_err_pct"] == pytest.approx(2200 / 1024)


def test_slow_figures_need_every_step_and_a_valid_slow_code():
    runs = slow_runs([0, 0, 128, 128, 512, 512], [0, 0, 1, 0, 1, 1],
                     [0, 0, 128, 128, 512], [0, 0, 1, 0, 1])
    with pytest.raises(WaveformError):
        post.slow_figures([runs[0]], HIGH)
    with pytest.raises(WaveformError):
        post.slow_figures([(runs[0][0], runs[0][1][::2]), runs[1]], HIGH)
    invalid = slow_runs([0, 0, 128, 128, 512, 512], [0, 0, 1, 0, 0, 1],
                        [0, 0, 128, 128, 512], [0, 0, 1, 0, 1])
    assert post.slow_figures(invalid, HIGH)["slow_err_pct"] == 100.0
