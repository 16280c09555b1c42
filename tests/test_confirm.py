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
