import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from akepyr_meas.linearity import sweep_inl
from akepyr_meas.model_params import write_include

ROOT = Path(__file__).resolve().parent.parent
IDEAL = ROOT / "tests/cases/model_ideal"
INCLUDE = "akepyr_params.svh"
FULL_SCALE = {0: 0.6, 1: 2.4}
CODES = {0: 256, 1: 1024}
TCLK = 3.125e-6
SOURCES = [ROOT / "model/model_sweep.sv", ROOT / "model/akepyr_model.sv", ROOT / "rtl/akepyr_ctrl.sv"]


def build(params, folder):
    """Verilator build of the sweep with the include in params; the result and the binary."""
    if shutil.which("verilator") is None:
        pytest.fail("Verilator is not installed")
    result = subprocess.run(["make", "-s", "model-sweep", f"MODEL_DIR={folder}",
                             f"MODEL_PARAMS={params}"], cwd=ROOT, capture_output=True, text=True)
    return result, folder / "model_sweep"


def build_icarus(params, folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    image = folder / "model_sweep.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-I", str(params), "-o", str(image)]
                            + [str(source) for source in SOURCES], capture_output=True, text=True)
    return result, ["vvp", "-n", str(image)]


@pytest.fixture(scope="module")
def sweep_binary(tmp_path_factory):
    result, binary = build(IDEAL, tmp_path_factory.mktemp("model"))
    assert result.returncode == 0, result.stdout + result.stderr
    return binary


def run_sweep(binary, lines, folder, options=()):
    """lines of (range, slow, charge_pc); the codes file's lines split into words."""
    sweep = folder / "sweep.txt"
    codes = folder / "codes.txt"
    codes.unlink(missing_ok=True)
    sweep.write_text("".join(f"{r} {slow} {q!r}\n" for r, slow, q in lines))
    command = [str(binary)] if isinstance(binary, Path) else list(binary)
    result = subprocess.run(command + [f"+sweep={sweep}", f"+codes={codes}", *options],
                            capture_output=True, text=True, timeout=120)
    found = codes.read_text().split("\n") if codes.exists() else []
    return result, [line.split() for line in found if line]


def ideal_code(range_bit, charge, slow=0):
    codes = CODES[slow]
    return min(codes - 1, max(0, math.floor(charge / (FULL_SCALE[range_bit] / codes))))


def edited(tmp_path, edit, name="params"):
    folder = tmp_path / name
    folder.mkdir()
    (folder / INCLUDE).write_text(edit((IDEAL / INCLUDE).read_text()))
    return folder


def test_ideal_channel_gives_ideal_codes(sweep_binary, tmp_path):
    # charges at the middle of a code's interval, beyond both ends, and past the curve's end, in
    # each mode, with the mode changing between lines both ways
    fractions = {0: [-0.05, 0.5 / 256, 1.5 / 256, 37.5 / 256, 128.5 / 256, 254.5 / 256, 255.5 / 256,
                     1.05, 1.2],
                 1: [-0.05, 0.5 / 1024, 1.5 / 1024, 255.5 / 1024, 256.5 / 1024, 512.5 / 1024,
                     1022.5 / 1024, 1023.5 / 1024, 1.05, 1.2]}
    lines = [(r, slow, f * FULL_SCALE[r]) for slow in (0, 1) for r in (0, 1) for f in fractions[slow]]
    lines += [(r, slow, 0.4 * FULL_SCALE[r]) for r in (0, 1) for slow in (0, 1, 0, 1)]
    result, found = run_sweep(sweep_binary, lines, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(found) == len(lines)
    for (r, slow, q), (r_seen, slow_seen, q_seen, code) in zip(lines, found):
        assert int(r_seen) == r and int(slow_seen) == slow and float(q_seen) == pytest.approx(q, rel=1e-8)
        assert int(code) == ideal_code(r, q, slow), (r, slow, q)


def test_noise_off_gives_ideal_codes_and_no_inl(tmp_path):
    # 2 mV of sample noise is 4.6 LSB of the slow range in the 0.6 pC range; +noise_off removes it
    params = edited(tmp_path, lambda text: text.replace("NOISE_LO_V = 0;", "NOISE_LO_V = 0.002;")
                    .replace("NOISE_HI_V = 0;", "NOISE_HI_V = 0.002;"))
    result, binary = build(params, tmp_path / "build")
    assert result.returncode == 0, result.stdout + result.stderr

    # 2.05 samples a code, enough for the transition search, from below code 0 to past full scale,
    # on a grid that puts no sample on a transition
    count = 2110
    lines = [(r, 1, FULL_SCALE[r] * (-0.00517 + 1.01 * k / count)) for r in (0, 1) for k in range(count)]
    result, found = run_sweep(binary, lines, tmp_path, ["+noise_off"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert [int(code) for *_, code in found] == [ideal_code(r, q, 1) for r, _, q in lines]
    inl, worst = sweep_inl(tmp_path / "codes.txt", 1)
    assert [part.size for part in inl] == [1023, 1023]
    assert worst.inl_lsb < 0.6

    noisy = lines[::50]
    result, found = run_sweep(binary, noisy, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert any(int(code) != ideal_code(r, q, 1) for (r, _, q), (*_, code) in zip(noisy, found))


def linear_discharge(text, tau):
    """A DC path of time constant tau on the ideal curves (0.45 V over full scale)."""
    for label, volts_per_pc in (("lo", 0.45 / 0.6), ("hi", 0.45 / 2.4)):
        rate = 1 / (volts_per_pc * tau)
        text = re.sub(rf"real discharge_{label}_pc_per_s \[DISCHARGE_N\] = '\{{[^}}]*\}};",
                      f"real discharge_{label}_pc_per_s [DISCHARGE_N] = '{{{rate!r}, 0, {-rate!r}}};",
                      text)
    return text


def test_dc_path_discharges_c_f(tmp_path):
    # The charge arrives as settle opens and is sampled 61 clocks later, so a 10 ms DC path
    # leaves (1 - tclk / 10 ms)^61 of it, 4 codes low at 200.5 LSB and 2 codes low at 100.5 LSB.
    tau = 10e-3
    params = edited(tmp_path, lambda text: linear_discharge(text, tau))
    result, binary = build(params, tmp_path / "build")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [(r, slow, lsb * FULL_SCALE[r] / 256) for slow in (0, 1) for r in (0, 1)
             for lsb in (200.5, 100.5)]
    result, found = run_sweep(binary, lines, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    for (r, slow, q), (*_, code) in zip(lines, found):
        expected = ideal_code(r, q * (1 - TCLK / tau) ** 61, slow)
        assert int(code) == expected < ideal_code(r, q, slow), (r, slow, q)


def drop_line(pattern):
    return lambda text: "\n".join(line for line in text.split("\n") if not re.match(pattern, line))


def replace(old, new):
    def edit(text):
        assert old in text
        return text.replace(old, new, 1)
    return edit


# each edit of the ideal include that must stop the build, with the words its message must hold
BUILD_STOPS = {
    "scalar missing": (drop_line(r"localparam real TCLK_S"), "TCLK_S"),
    "table missing": (lambda text: re.sub(r"real curve_hi_vout_v [^;]*;", "", text), "curve_hi_vout_v"),
    "slow ramp missing": (lambda text: re.sub(r"real ramp_slow_v [^;]*;", "", text), "ramp_slow_v"),
    "slow trip missing": (lambda text: re.sub(r"real trip_slow_error_v [^;]*;", "", text),
                          "trip_slow_error_v"),
    "ends early": (lambda text: text[:text.index("`define AKEPYR_PARAMS_END")],
                   "ends before its last entry"),
    "fewer values than its size": (replace("0.42, 0.48, 0.54, 0.6, 0.66};", "0.42, 0.48, 0.54, 0.6};"),
                                   INCLUDE),
    "not a number": (replace("VBASE_V = 0.8;", "VBASE_V = 0.8V;"), INCLUDE),
    "clock period not positive": (replace("TCLK_S = 3.125e-06;", "TCLK_S = -3.125e-06;"),
                                  "TCLK_S must be positive"),
    "negative noise": (replace("NOISE_HI_V = 0;", "NOISE_HI_V = -0.001;"), "negative noise"),
}


@pytest.mark.parametrize("name", BUILD_STOPS)
def test_bad_parameter_stops_the_build(tmp_path, name):
    edit, message = BUILD_STOPS[name]
    result, binary = build(edited(tmp_path, edit), tmp_path / "build")
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert not binary.exists()


def test_missing_include_stops_the_build(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    result, binary = build(empty, tmp_path / "build")
    assert result.returncode != 0
    assert INCLUDE in result.stdout + result.stderr
    assert not binary.exists()


# edits that compile and must stop the run at time 0, in Icarus for a quick build
RUN_STOPS = {
    "curve not ascending": (replace("-0.06, 0, 0.06, 0.12", "-0.06, 0.07, 0.06, 0.12"),
                            "curve_lo_q_pc is not ascending"),
    "ramp not from zero": (replace("real ramp_v [RAMP_N] = '{\n    0,", "real ramp_v [RAMP_N] = '{\n    0.001,"),
                           "must start at 0 s and 0 V"),
    "slow ramp not from zero": (replace("real ramp_slow_v [RAMP_SLOW_N] = '{\n    0,",
                                        "real ramp_slow_v [RAMP_SLOW_N] = '{\n    0.0001,"),
                                "must start at 0 s and 0 V"),
    "slow ramp not ascending": (replace("real ramp_slow_t_s [RAMP_SLOW_N] = '{\n    0, 3.125e-06, 6.25e-06,",
                                        "real ramp_slow_t_s [RAMP_SLOW_N] = '{\n    0, 6.25e-06, 3.125e-06,"),
                                "ramp_slow_t_s is not ascending"),
    "discharge not ascending": (replace("real discharge_hi_v [DISCHARGE_N] = '{\n    -1, 0, 1};",
                                        "real discharge_hi_v [DISCHARGE_N] = '{\n    -1, 1, 0};"),
                                "discharge_hi_v is not ascending"),
}


@pytest.mark.parametrize("name", RUN_STOPS)
def test_bad_table_stops_the_run(tmp_path, name):
    edit, message = RUN_STOPS[name]
    result, command = build_icarus(edited(tmp_path, edit), tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    result, found = run_sweep(command, [(0, 0, 0.3)], tmp_path)
    assert result.returncode != 0 or "FATAL" in result.stdout
    assert message in result.stdout + result.stderr
    assert found == []


def test_simulators_agree_with_noise(tmp_path):
    params = edited(tmp_path, lambda text: text.replace("SEED = 64'd1;", "SEED = 64'd12345;")
                    .replace("NOISE_LO_V = 0;", "NOISE_LO_V = 0.002;")
                    .replace("NOISE_HI_V = 0;", "NOISE_HI_V = 0.003;"))
    lines = [(r, 0, (k + 0.5) / 20 * FULL_SCALE[r]) for r in (0, 1) for k in range(20)]
    lines += [(r, 1, (k + 0.5) / 5 * FULL_SCALE[r]) for r in (0, 1) for k in range(5)]
    result, binary = build(params, tmp_path / "build")
    assert result.returncode == 0, result.stdout + result.stderr
    verilator_result, verilator_codes = run_sweep(binary, lines, tmp_path)
    assert verilator_result.returncode == 0, verilator_result.stdout
    result, icarus = build_icarus(params, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    icarus_result, icarus_codes = run_sweep(icarus, lines, tmp_path)
    assert icarus_result.returncode == 0, icarus_result.stdout
    assert len(verilator_codes) == len(lines)
    assert icarus_codes == verilator_codes
    # noise of 1 LSB rms or more moves at least some codes off the ideal
    assert any(int(code) != ideal_code(int(r), float(q), int(slow)) for r, slow, q, code in verilator_codes)


def test_ideal_parameters_match_their_generator(tmp_path):
    subprocess.run(["python3", str(ROOT / "tests/cases/model_ideal.py"), str(tmp_path)], check=True)
    assert (tmp_path / INCLUDE).read_text() == (IDEAL / INCLUDE).read_text()
    assert (IDEAL / INCLUDE).read_text().startswith("// Generated by tests/cases/model_ideal.py")


def test_include_needs_the_slow_tables(tmp_path):
    ideal = dict(vbase_v=0.8, tclk_s=TCLK, seed=1, noise_v=(0.0, 0.0),
                 curves={r: ([0.0, 1.0], [0.8, 0.35]) for r in (0, 1)}, trip=([0.0, 0.5], [0.0, 0.0]),
                 ramp=([0.0, 1e-3], [0.0, 0.5]), discharge={r: ([-1.0, 1.0], [0.0, 0.0]) for r in (0, 1)})
    for missing in ("ramp_slow", "trip_slow"):
        tables = {"ramp_slow": ([0.0, 4e-3], [0.0, 0.5]), "trip_slow": ([0.0, 0.5], [0.0, 0.0])}
        del tables[missing]
        with pytest.raises(TypeError, match=missing):
            write_include(tmp_path, "test", **ideal, **tables)
    with pytest.raises(ValueError, match="as many values"):
        write_include(tmp_path, "test", **ideal, ramp_slow=([0.0, 4e-3], [0.0]),
                      trip_slow=([0.0, 0.5], [0.0, 0.0]))
