import pytest

from akepyr_meas import post
from akepyr_meas.plan import Step
from akepyr_meas.waveforms import WaveformError

from synthetic import HIGH, logic_waves, sample_time, write_wrdata

RIPPLE_TAGS = ["ref", "phase0", "phase90", "ref_end"]


def ripple_steps(tags):
    """One mid-scale step before each sample, codes[k] landing in frame 2 + k."""
    return [Step(sample_time(2 + index) - 30e-6, 0, 0.3, tag) for index, tag in enumerate(tags)]


@pytest.mark.parametrize("end_code, drift", [(131, 3), (126, -2)])
def test_drift_keeps_its_sign(end_code, drift):
    waves = logic_waves([128, 128, 128, end_code])
    figures = post.ripple_figures(waves, ripple_steps(RIPPLE_TAGS), HIGH)
    assert figures["drift_lsb"] == drift
    assert figures["code_shift_lsb"] == 0


def test_missing_ref_end_fails():
    waves = logic_waves([128, 129, 127])
    with pytest.raises(WaveformError):
        post.ripple_figures(waves, ripple_steps(["ref", "phase0", "phase90"]), HIGH)


def test_missing_ref_end_fails_from_the_command(tmp_path, monkeypatch, capsys):
    waves = logic_waves([128, 129, 127])
    write_wrdata(tmp_path / "channel.dat", waves, post.SIGNALS)
    plan = [f"step {step.time:.9g} 0 0.3 {step.tag}" for step in ripple_steps(["ref", "phase0", "phase90"])]
    (tmp_path / "plan.txt").write_text("\n".join(plan) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    assert post.main(["ripple"]) == 1
    assert "ref_end" in capsys.readouterr().err


# The shift is the largest rippled frame against ref, whichever frame holds it, and never takes
# ref_end in, even where the drift is the larger.
@pytest.mark.parametrize("codes, shift, drift", [
    ([128, 129, 125, 130], 3, 2),
    ([128, 125, 129, 130], 3, 2),
    ([128, 129, 127, 132], 1, 4),
    ([128, 127, 129, 124], 1, -4),
    ([128, 132, 129, 127], 4, -1),
    ([128, 129, 132, 127], 4, -1),
])
def test_shift_and_drift_together(codes, shift, drift):
    figures = post.ripple_figures(logic_waves(codes), ripple_steps(RIPPLE_TAGS), HIGH)
    assert figures["code_shift_lsb"] == shift
    assert figures["drift_lsb"] == drift
    assert figures["code_ref_end"] == codes[-1]


def test_ripple_command_prints_both(tmp_path, monkeypatch, capsys):
    waves = logic_waves([128, 130, 126, 129])
    write_wrdata(tmp_path / "channel.dat", waves, post.SIGNALS)
    plan = [f"step {step.time:.9g} 0 0.3 {step.tag}" for step in ripple_steps(RIPPLE_TAGS)]
    (tmp_path / "plan.txt").write_text("\n".join(plan) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    assert post.main(["ripple"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "code_shift_lsb = 2" in printed
    assert "drift_lsb = 1" in printed
