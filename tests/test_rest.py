import pytest

from akepyr_meas.rest import compare_with_typical
from akepyr_meas.waveforms import WaveformError

HEADER = """* run at ss, 1.08 V, 85 C
.lib models/cornerMOSlv.lib mos_ss
.temp 85.0
.param vdd=1.08
.param vddd=1.08
"""


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


def fake_rest(values):
    """A rest reader that answers from a table keyed by the deck's name and checks that each
    deck was written with the header and range it claims."""
    def rest_mv(folder, name, text):
        _, range_name, label = name.split("_")
        used = "typical.spice" if label == "typical" else "header.spice"
        assert str(folder / used) in text
        assert f"rangev={'1' if range_name == 'hi' else '0'}" in text
        return values[name]
    return rest_mv


def printed(output):
    return [line.split(" = ") for line in output.strip().splitlines()]


def test_shift_is_corner_less_typical_in_each_range(run_folder, capsys):
    values = {"rest_lo_corner": 146.0, "rest_lo_typical": -0.5,
              "rest_hi_corner": 12.0, "rest_hi_typical": 20.0}
    compare_with_typical("{label} {header} {netlist} {harness}", fake_rest(values))
    assert printed(capsys.readouterr().out) == [
        ["rest_lo_mv", "146.000"], ["rest_hi_mv", "12.000"],
        ["shift_mv", "146.500"], ["shift_mv", "-8.000"]]
    typical = (run_folder / "typical.spice").read_text()
    assert "mos_tt" in typical and ".temp 27" in typical and ".param vdd=1.2" in typical


def test_header_without_a_temperature_fails(run_folder):
    (run_folder / "header.spice").write_text(HEADER.replace(".temp 85.0\n", ""))
    with pytest.raises(WaveformError):
        compare_with_typical("{label} {header} {netlist} {harness}", fake_rest({}))


def test_a_failed_reader_fails_the_bench(run_folder):
    def failing(folder, name, text):
        raise WaveformError(f"{name}: no value")
    with pytest.raises(WaveformError):
        compare_with_typical("{label} {header} {netlist} {harness}", failing)
