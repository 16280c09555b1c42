import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("vbase_ripple", ROOT / "scripts/vbase_ripple.py")
vbase_ripple = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(vbase_ripple)

FREQUENCY = np.geomspace(1, 1e6, 301)
FEEDBACK_F = 1.33e-12
OHM_1K = 1 / (2 * math.pi * 1e3 * FEEDBACK_F)
LSB_V = 0.6e-12 / 256 / FEEDBACK_F


def test_flat_noise_gain():
    vbase = np.ones_like(FREQUENCY, dtype=complex)
    figures = vbase_ripple.transfer_figures(FREQUENCY, 16 * vbase, vbase, vbase, OHM_1K)
    assert figures["feedback_pf"] == pytest.approx(1.33)
    assert figures["lsb_mv"] == pytest.approx(LSB_V * 1e3)
    assert figures["vout_per_vbase_1k"] == pytest.approx(16)
    assert figures["diff_per_vbase_320k"] == pytest.approx(15)
    assert figures["vout_noise_nv_rthz"] == pytest.approx(0.1e-3 / 16 / math.sqrt(9999) * 1e9, rel=1e-6)
    assert figures["vout_noise_uv_rms"] == pytest.approx(0.1e3 / 16, rel=1e-6)
    assert figures["diff_noise_uv_rms"] == pytest.approx(0.1e3 / 15, rel=1e-6)
    assert figures["ripple_half_lsb_mv_pp"] == pytest.approx(2 * 0.5 * LSB_V / 17 * 1e3)


def test_unity_return_cancels_in_the_difference():
    vbase = np.full_like(FREQUENCY, 0.9, dtype=complex)
    vout = vbase * (1 + 1e-3j)
    figures = vbase_ripple.transfer_figures(FREQUENCY, vout, vbase, np.ones_like(vbase), OHM_1K)
    assert figures["vout_per_vbase_320k"] == pytest.approx(1, rel=1e-6)
    assert figures["diff_per_vbase_1k"] == pytest.approx(1e-3, rel=1e-6)
    assert figures["vbase_per_source_320k"] == pytest.approx(0.9)
    assert figures["ripple_half_lsb_mv_pp"] == pytest.approx(0.5 * LSB_V * 1e3, rel=1e-6)


def test_rising_gain_is_interpolated_and_integrated():
    vbase = np.ones_like(FREQUENCY, dtype=complex)
    vout = 1j * FREQUENCY / 1e3
    figures = vbase_ripple.transfer_figures(FREQUENCY, vout, vbase, vbase, OHM_1K)
    assert figures["vout_per_vbase_320k"] == pytest.approx(320, rel=1e-9)
    power = (1e4 ** 3 - 1) / 3 / 1e6
    assert figures["vout_noise_nv_rthz"] == pytest.approx(0.1e-3 / math.sqrt(power) * 1e9, rel=1e-3)


def test_sweep_must_cover_the_ripple():
    short = FREQUENCY[FREQUENCY <= 1e5]
    ones = np.ones_like(short, dtype=complex)
    with pytest.raises(vbase_ripple.WaveformError):
        vbase_ripple.transfer_figures(short, ones, ones, ones, OHM_1K)


@pytest.mark.parametrize("detector_return", vbase_ripple.RETURNS)
def test_decks_take_the_return_and_the_ripple(detector_return):
    channel = vbase_ripple.channel_deck("header.spice", "cells.spice", detector_return)
    ac = vbase_ripple.ac_deck("header.spice", "cells.spice", detector_return)
    cdet = "cdet in vbase 20p" if detector_return == "vbase" else "cdet in 0 20p"
    assert channel.count(cdet) == 1
    assert "vvbase" not in channel and "rvbase vbase_src vbase 1k" in channel
    assert channel.count("sin(2*pi*fripple*time") == len(vbase_ripple.PHASES_DEG)
    assert channel.count("plan.txt") == len(vbase_ripple.PHASES_DEG) + 2
    assert ac.count("cdet in vbase 20p" if detector_return == "vbase" else "cdet in vss 20p") == 1
    assert "vb vb0 vss dc {dcop*0.8} ac 1 pwl(" in ac and "rb vb0 vbase 1k" in ac
    assert ac.count("operating_point_section") == 3
    assert "noise v(out)" not in ac
