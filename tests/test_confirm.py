import pytest

from akepyr_meas.post import confirmed_figures
from akepyr_meas.waveforms import WaveformError

CLEAN = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
rest_in_mv = -0.186
unconfirmed_vout_rms_mv = 0.196265
"""


def test_clean_log_gives_the_figures():
    assert confirmed_figures(CLEAN) == [("vout_rms_mv", 0.196265)]


def test_transient_fallback_voids_the_run():
    log = CLEAN.replace("Note: Dynamic gmin stepping completed",
                        "Warning: source stepping failed\nNote: Transient op started\n"
                        "Note: Transient op finished successfully")
    with pytest.raises(WaveformError):
        confirmed_figures(log)


def test_no_unconfirmed_figure_fails():
    with pytest.raises(WaveformError):
        confirmed_figures("rest_in_mv = -0.186\n")


SECTIONS = """operating_point_section = 0.8
Note: Dynamic gmin stepping completed
unconfirmed_gain_high_db = 72.7
operating_point_section = 0.55
Warning: source stepping failed
Note: Transient op started
unconfirmed_gain_mid_db = 80.0
operating_point_section = 0.3
Note: Dynamic gmin stepping completed
unconfirmed_gain_low_db = 70.1
"""


def test_fallback_voids_only_its_own_section():
    assert confirmed_figures(SECTIONS) == [("gain_high_db", 72.7), ("gain_low_db", 70.1)]


def test_fallback_in_every_section_fails():
    log = SECTIONS.replace("Note: Dynamic gmin stepping completed", "Note: Transient op started")
    with pytest.raises(WaveformError):
        confirmed_figures(log)
