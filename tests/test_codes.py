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
    figures = post.settle_figures(waves, [Step(0.0, 0, 0.3, "power_up")], HIGH)
    assert figures["frames_power_up"] == 3
    assert figures["final_code_power_up"] == 128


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
