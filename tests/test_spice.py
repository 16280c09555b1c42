import pytest

from akepyr_meas.spice import named_values, reports_error, typical_header
from akepyr_meas.waveforms import WaveformError

SLOW = """* slow_cold
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.lib /kit/cornerCAP.lib cap_wcs
.lib /kit/cornerHBT.lib hbt_wcs
.lib /kit/cornerDIO.lib dio_ss
.option seed=1
.temp -40
.param vdd=1.08
.param vddd=1.08
"""


def test_typical_header_from_slow_cold():
    text = typical_header(SLOW)
    for line in ("mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt", ".temp 27",
                 ".param vdd=1.2", ".param vddd=1.2"):
        assert line in text
    for line in ("mos_ss", "wcs", "-40", "1.08"):
        assert line not in text


def test_typical_header_drops_mismatch():
    text = typical_header(SLOW.replace("mos_ss", "mos_tt_mismatch").replace("cap_wcs", "cap_typ_mismatch"))
    assert "mismatch" not in text


def test_typical_header_without_temperature_fails():
    with pytest.raises(WaveformError):
        typical_header(SLOW.replace(".temp -40\n", ""))


def test_named_values_last_wins_and_skips_noise():
    text = "rest_mv = 801.5\nNo. of Data Rows : 1\nrest_mv = 802\nvalue = nan\n"
    assert named_values(text) == {"rest_mv": 802.0}


def test_option_listing_is_not_an_error():
    listing = "Circuit: convert error check\nTolerances (absolute):\nabstol      (current) = 1e-15\n" \
              "Truncation error correction:\ntrtol = 1.000000\n"
    assert not reports_error(listing)
    assert reports_error(listing + "Error: no such vector v(out)\n")
    assert reports_error(listing + "doAnalyses: TRAN:  Timestep too small; transient failed\n")
    assert reports_error("Truncation error correction: 3 points\n")


def test_title_echoed_by_reset_is_not_an_error():
    echo = "Reset re-loads circuit comparator trip error along the ramp\n"
    assert not reports_error(echo)
    assert reports_error(echo + "Error: circuit not parsed\n")


def test_gmin_stepping_warnings_are_not_errors():
    stepping = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
                "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert not reports_error(stepping)
    assert reports_error(stepping + "Warning: source stepping failed\n")
    assert reports_error("Warning: Dynamic gmin stepping failed twice\n")
