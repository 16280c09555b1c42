import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model  # noqa: E402
from akepyr_meas.waveforms import WaveformError  # noqa: E402

GAIN = 0.75
ABSTOL = 1e-16
REST = 0.8
STEP = 0.011
SWING = -0.45


def deck_wave(rate_pc_per_s, drift=0.0, noise=0.0):
    """The discharge deck's output for a DC path of rate_pc_per_s(distance from rest), integrated
    at 0.5 ms steps, with the deck's step and steps back, a drift in V/s and round-off noise."""
    time = np.arange(0, model.DISCHARGE_END_S + 1e-3, 5e-4)
    time = np.union1d(time, [model.DISCHARGE_REST_S])
    distance = np.zeros_like(time)
    level = 0.0
    for k in range(1, time.size):
        for start in model.DISCHARGE_STARTS_S:
            if time[k - 1] < start <= time[k]:
                level += SWING if start == model.DISCHARGE_STARTS_S[0] else -SWING / 4
        level += (-math.copysign(1, level) * rate_pc_per_s(abs(level)) * GAIN + drift) \
            * (time[k] - time[k - 1])
        distance[k] = level
    rng = np.random.default_rng(7)
    return time, REST + distance + noise * rng.standard_normal(time.size)


def saturating(distance):
    # a pseudo-resistor: its current saturates above a few kT/q per element
    return 0.05 * math.tanh(distance / 0.1)


def at_points(table):
    voltages, rates = table
    return voltages[voltages < 0], rates[voltages < 0]


def test_saturating_path_discharges_above_linear():
    table, tau, resolved = model.discharge_table(*deck_wave(saturating), GAIN, ABSTOL)
    assert resolved == 4
    voltages, rates = at_points(table)
    # each hold a quarter of the swing above the one before, less what the path took
    assert np.diff(voltages) == pytest.approx(np.full(3, -SWING / 4), rel=0.2)
    assert rates == pytest.approx([saturating(-v) for v in voltages], rel=0.01)
    # half swing against a resistor through the full-scale point
    half = rates[2] / (rates[0] * voltages[2] / voltages[0])
    assert half > 1.5
    assert tau == pytest.approx(abs(voltages[0]) / (rates[0] * GAIN), rel=0.01)


def test_table_is_mirrored_with_zero_at_rest():
    (voltages, rates), _, _ = model.discharge_table(*deck_wave(saturating), GAIN, ABSTOL)
    assert voltages.size == 9 and np.all(np.diff(voltages) > 0)
    assert voltages[4] == 0 and rates[4] == 0
    assert voltages == pytest.approx(-voltages[::-1])
    assert rates == pytest.approx(-rates[::-1])


def test_resistor_gives_rates_in_proportion():
    table, tau, resolved = model.discharge_table(*deck_wave(lambda d: d / 20.0 / GAIN), GAIN,
                                                 ABSTOL)
    voltages, rates = at_points(table)
    assert resolved == 4
    assert rates / voltages == pytest.approx(np.full(4, rates[0] / voltages[0]), rel=0.01)
    assert tau == pytest.approx(20.0, rel=0.01)


@pytest.mark.parametrize("drift", [0.0, 1e-6, -1e-6])
def test_flat_curve_gives_zero_rates(drift):
    # no DC path, a drift of 1 uV/s either way and 4 uV of round-off, as at slow_cold
    table, tau, resolved = model.discharge_table(*deck_wave(lambda d: 0.0, drift, 4e-6), GAIN,
                                                 ABSTOL)
    assert resolved == 0
    assert np.all(table[1] == 0) and not np.any(np.signbit(table[1]))
    assert tau == math.inf


def test_rates_below_abstol_read_as_zero():
    # the full-scale hold just above abstol, the lower holds below it
    table, tau, resolved = model.discharge_table(
        *deck_wave(lambda d: 0.3e-3 * (d / 0.45) ** 2), GAIN, ABSTOL)
    voltages, rates = at_points(table)
    assert resolved == 2
    assert rates[0] > rates[1] > ABSTOL * 1e12
    assert np.all(rates[2:] == 0)
    assert math.isfinite(tau)


def test_wrong_sign_is_never_a_rate():
    # a path pushing away from rest, stronger than the resolution
    (voltages, rates), tau, resolved = model.discharge_table(
        *deck_wave(lambda d: -0.01), GAIN, ABSTOL)
    assert resolved == 0 and np.all(rates == 0) and tau == math.inf


def cut(end):
    def edit(time, vout):
        keep = time <= end
        return time[keep], vout[keep]
    return edit


def without_steps_back(time, vout):
    later = time >= model.DISCHARGE_STARTS_S[1]
    vout = vout.copy()
    vout[later] = vout[later][0]
    return time, vout


def with_nan(time, vout):
    vout = vout.copy()
    vout[100] = np.nan
    return time, vout


GARBLED = {
    "ends early": cut(0.6),
    "no steps back": without_steps_back,
    "no step": lambda time, vout: (time, np.full_like(vout, REST)),
    "not a number": with_nan,
    "time not rising": lambda time, vout: (time[::-1], vout),
    "sizes differ": lambda time, vout: (time, vout[:-1]),
    "sparse holds": lambda time, vout: (np.r_[time[:-1:40], time[-1]],
                                        np.r_[vout[:-1:40], vout[-1]]),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_wave_fails(name):
    time, vout = GARBLED[name](*deck_wave(saturating))
    with pytest.raises(WaveformError):
        model.discharge_table(time, vout, GAIN, ABSTOL)


def test_abstol_from_the_option_listing():
    assert model.run_abstol("  reltol      (current) = 0.001\n"
                            "  abstol      (current) = 1e-16\n") == 1e-16
    with pytest.raises(WaveformError):
        model.run_abstol("  reltol      (current) = 0.001\n")
