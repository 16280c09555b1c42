import numpy as np
import pytest

from akepyr_meas import post
from akepyr_meas.loop import loop_gain, phase_margin
from akepyr_meas.waveforms import WaveformError

F0 = 20e3
HARMONICS = [1, 3, 5, 7, 11, 15, 21, 29, 39, 53, 71, 97, 131, 177, 241, 327, 443]
T_TONES = 70e-6
T_WINDOW = 80e-6
AMPLITUDE = 0.15e-3


def two_pole(crossover_hz, margin_deg, ratio=30.0):
    """Gains and poles of T(s) = gain / ((1 + s/p1) (1 + s/p2)) with the given unity-gain crossover
    and margin, p2 = ratio * p1 apart, found from the phase condition."""
    omega = 2 * np.pi * crossover_hz
    lag = np.radians(180 - margin_deg)
    # atan(w/p1) + atan(w/(ratio p1)) = lag, solved for p1 by bisection
    low, high = omega / 1e6, omega * 1e3
    for _ in range(200):
        p1 = np.sqrt(low * high)
        if np.arctan(omega / p1) + np.arctan(omega / (ratio * p1)) > lag:
            low = p1
        else:
            high = p1
    p2 = ratio * p1
    gain = np.sqrt((1 + (omega / p1) ** 2) * (1 + (omega / p2) ** 2))

    def loop(frequency):
        s = 2j * np.pi * np.asarray(frequency)
        return gain / ((1 + s / p1) * (1 + s / p2))
    return loop


def loop_waves(loop, drift=2e-6, seed=1):
    """v(in) and v(inn) in steady state with the tones injected, on an uneven time grid."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-9, 5e-9, size=int(60e-6 / 3.5e-9))
    time = T_WINDOW - 1e-6 + np.concatenate([[0], np.cumsum(steps)])
    time = time[time < T_WINDOW + 1 / F0]
    time = np.append(time, T_WINDOW + 1 / F0)

    source = 0.8 + drift * (time - time[0]) / 50e-6
    load = source.copy()
    for harmonic in HARMONICS:
        gain = loop(harmonic * F0)
        injected = AMPLITUDE * np.exp(2j * np.pi * harmonic * F0 * (time - T_TONES))
        source += np.imag(-gain / (1 + gain) * injected)
        load += np.imag(injected / (1 + gain))
    return {"time": time, "in": source, "inn": load}


def write_run(folder, name, waves, columns=("in", "inn")):
    data = []
    for column in columns:
        data += [waves["time"], waves[column]]
    np.savetxt(folder / name, np.column_stack(data), fmt="%.12e")


def write_plan(folder, runs):
    lines = [f"window {T_WINDOW:g} {F0:g}"]
    lines += [f"run {range_} {tag} {name}" for range_, tag, name in runs]
    (folder / "loop.txt").write_text("\n".join(lines) + "\n")


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main(["stability"])
    captured = capsys.readouterr()
    figures = []
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures.append((name, float(value)))
    return status, figures, captured.err


@pytest.mark.parametrize("crossover_hz, margin_deg",
                         [(400e3, 45), (400e3, 75), (1.3e6, 45), (1.3e6, 75)])
def test_two_pole_margin(crossover_hz, margin_deg):
    waves = loop_waves(two_pole(crossover_hz, margin_deg))
    margin = phase_margin(*loop_gain(waves, T_WINDOW, F0))
    assert margin.margin_deg == pytest.approx(margin_deg, abs=1)
    assert margin.crossover_hz == pytest.approx(crossover_hz, rel=0.02)


def test_tones_are_found_and_gain_is_exact_at_each():
    loop = two_pole(500e3, 60)
    frequencies, gain = loop_gain(loop_waves(loop), T_WINDOW, F0)
    assert list(frequencies) == [harmonic * F0 for harmonic in HARMONICS]
    assert np.allclose(gain, loop(frequencies), rtol=0.02)


@pytest.mark.parametrize("crossover_hz", [12e3, 15e6])
def test_crossover_outside_the_tones_fails(crossover_hz):
    waves = loop_waves(two_pole(crossover_hz, 60))
    with pytest.raises(WaveformError, match="bracket"):
        phase_margin(*loop_gain(waves, T_WINDOW, F0))


@pytest.mark.parametrize("first, second", [(45, 75), (75, 45)])
def test_command_prints_every_run_in_order(tmp_path, monkeypatch, capsys, first, second):
    write_run(tmp_path, "a.dat", loop_waves(two_pole(400e3, first)))
    write_run(tmp_path, "b.dat", loop_waves(two_pole(600e3, second)))
    write_run(tmp_path, "c.dat", loop_waves(two_pole(300e3, 60)))
    write_plan(tmp_path, [(0, "cs", "a.dat"), (0, "open", "b.dat"), (1, "cs", "c.dat")])
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    margins = [(name, value) for name, value in figures if name.startswith("pm_")]
    assert [name for name, _ in margins] == ["pm_lo_deg", "pm_lo_deg", "pm_hi_deg"]
    assert [value for _, value in margins] == pytest.approx([first, second, 60], abs=1)
    assert dict(figures)["fc_lo_open_khz"] == pytest.approx(600, rel=0.02)


def test_crossover_outside_the_tones_fails_from_the_command(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, "a.dat", loop_waves(two_pole(400e3, 60)))
    write_run(tmp_path, "b.dat", loop_waves(two_pole(15e6, 60)))
    write_plan(tmp_path, [(0, "cs", "a.dat"), (1, "cs", "b.dat")])
    status, figures, error = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == []
    assert "run 1 cs" in error and "bracket" in error


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, "a.dat", loop_waves(two_pole(400e3, 60)))
    write_plan(tmp_path, [(0, "cs", "a.dat"), (0, "open", "b.dat")])
    status, figures, error = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == []
    assert "cannot read" in error


def test_missing_plan_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, "a.dat", loop_waves(two_pole(400e3, 60)))
    status, figures, error = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == []
    assert "loop.txt" in error


def test_wrong_column_count_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, "a.dat", loop_waves(two_pole(400e3, 60)), columns=("in", "inn", "in"))
    write_plan(tmp_path, [(0, "cs", "a.dat")])
    status, figures, error = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == []
    assert "columns" in error


def test_short_run_fails(tmp_path, monkeypatch, capsys):
    waves = loop_waves(two_pole(400e3, 60))
    keep = waves["time"] < T_WINDOW + 0.5 / F0
    write_run(tmp_path, "a.dat", {name: wave[keep] for name, wave in waves.items()})
    write_plan(tmp_path, [(0, "cs", "a.dat")])
    status, figures, error = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == []
    assert "window" in error


def test_no_injection_fails():
    waves = loop_waves(two_pole(400e3, 60))
    waves["inn"] = waves["in"].copy()
    with pytest.raises(WaveformError, match="tone"):
        loop_gain(waves, T_WINDOW, F0)
