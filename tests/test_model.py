import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
IDEAL = ROOT / "tests/cases/model_ideal.params"
FULL_SCALE = {0: 0.6, 1: 2.4}


@pytest.fixture(scope="module")
def sweep_binary(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("Verilator is not installed")
    build = tmp_path_factory.mktemp("model")
    subprocess.run(["make", "-s", "model-sweep", f"MODEL_DIR={build}"], cwd=ROOT, check=True,
                   capture_output=True, text=True)
    return build / "model_sweep"


def run_sweep(binary, params, lines, folder):
    sweep = folder / "sweep.txt"
    codes = folder / "codes.txt"
    sweep.write_text("".join(f"{r} {q!r}\n" for r, q in lines))
    command = [str(binary)] if isinstance(binary, Path) else list(binary)
    args = command + [f"+sweep={sweep}", f"+codes={codes}"]
    if params is not None:
        args.append(f"+model_params={params}")
    result = subprocess.run(args, capture_output=True, text=True, timeout=120)
    found = codes.read_text().split("\n") if codes.exists() else []
    return result, [line.split() for line in found if line]


def ideal_code(range_bit, charge):
    return min(255, max(0, math.floor(charge / (FULL_SCALE[range_bit] / 256))))


def test_ideal_channel_gives_ideal_codes(sweep_binary, tmp_path):
    # charges at the middle of a code's interval, beyond both ends, and past the curve's end
    fractions = [-0.05, 0.5 / 256, 1.5 / 256, 37.5 / 256, 128.5 / 256, 254.5 / 256, 255.5 / 256,
                 1.05, 1.2]
    lines = [(r, f * FULL_SCALE[r]) for r in (0, 1) for f in fractions]
    result, found = run_sweep(sweep_binary, IDEAL, lines, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(found) == len(lines)
    for (r, q), (r_seen, q_seen, code) in zip(lines, found):
        assert int(r_seen) == r and float(q_seen) == pytest.approx(q, rel=1e-8)
        assert int(code) == ideal_code(r, q), (r, q)


def garble(tmp_path, edit):
    lines = IDEAL.read_text().splitlines()
    path = tmp_path / "garbled.params"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def replace_word(lines, name, old, new):
    return [line.replace(old, new, 1) if line.startswith(name + " ") else line for line in lines]


def count_over_table(lines):
    levels = " ".join(str(k * 0.03) for k in range(17))
    return [f"trip_level_v 17 {levels}" if line.startswith("trip_level_v")
            else "trip_error_v 17 " + " ".join(["0"] * 17) if line.startswith("trip_error_v")
            else line for line in lines]


# each edit of the ideal file with the words the model's message must hold
GARBLES = {
    "lines swapped": (lambda lines: lines[:3] + [lines[4], lines[3]] + lines[5:],
                      "expected noise_lo_v"),
    "misnamed": (lambda lines: replace_word(lines, "curve_lo_q_pc", "curve_lo_q_pc", "curve_low_q_pc"),
                 "expected curve_lo_q_pc"),
    "last line missing": (lambda lines: lines[:-1], "expected ramp_rise_v"),
    "truncated in a line": (lambda lines: lines[:-1] + [lines[-1][:len(lines[-1]) // 2]],
                            "ramp_rise_v has 140 values"),
    "fewer values than count": (lambda lines: lines[:8] + [lines[8].rsplit(" ", 1)[0]] + lines[9:],
                                "curve_hi_vout_v has 12 values"),
    "more values than count": (lambda lines: lines[:1] + [lines[1] + " 1e-6"] + lines[2:],
                               "tclk_s has values beyond its count"),
    "count over table size": (count_over_table, "trip_level_v count 17"),
    "not a number": (lambda lines: replace_word(lines, "vbase_v", "0.8", "0.8V"), "is not a number"),
    "extra line": (lambda lines: lines + ["seed 1 2"], "after the last entry"),
}


@pytest.mark.parametrize("name", GARBLES)
def test_bad_parameter_file_stops_the_model(sweep_binary, tmp_path, name):
    edit, message = GARBLES[name]
    result, found = run_sweep(sweep_binary, garble(tmp_path, edit), [(0, 0.3)], tmp_path)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert found == []


def test_missing_parameters_stop_the_model(sweep_binary, tmp_path):
    for params in (None, tmp_path / "absent.params"):
        result, found = run_sweep(sweep_binary, params, [(0, 0.3)], tmp_path)
        assert result.returncode != 0
        assert found == []


def test_simulators_agree_with_noise(sweep_binary, tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    params = garble(tmp_path, lambda lines: [
        "seed 1 12345" if line.startswith("seed ")
        else "noise_lo_v 1 0.002" if line.startswith("noise_lo_v")
        else "noise_hi_v 1 0.003" if line.startswith("noise_hi_v") else line for line in lines])
    lines = [(r, (k + 0.5) / 20 * FULL_SCALE[r]) for r in (0, 1) for k in range(20)]
    icarus = tmp_path / "model_sweep.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(icarus), str(ROOT / "model/model_sweep.sv"),
                    str(ROOT / "model/akepyr_model.sv"), str(ROOT / "rtl/akepyr_ctrl.sv")],
                   check=True, capture_output=True, text=True)
    verilator_result, verilator_codes = run_sweep(sweep_binary, params, lines, tmp_path)
    assert verilator_result.returncode == 0, verilator_result.stdout
    icarus_result, icarus_codes = run_sweep(["vvp", "-n", str(icarus)], params, lines, tmp_path)
    assert icarus_result.returncode == 0, icarus_result.stdout
    assert len(verilator_codes) == len(lines)
    assert icarus_codes == verilator_codes
    # noise of 1 LSB rms or more moves at least some codes off the ideal
    assert any(int(code) != ideal_code(int(r), float(q)) for r, q, code in verilator_codes)


def test_ideal_parameters_match_their_generator(tmp_path):
    copy = tmp_path / "model_ideal.py"
    shutil.copy(ROOT / "tests/cases/model_ideal.py", copy)
    subprocess.run(["python3", str(copy)], check=True)
    assert (tmp_path / "model_ideal.params").read_text() == IDEAL.read_text()
