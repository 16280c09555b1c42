import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_ctrl_directed_bench(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    binary = tmp_path / "ctrl_directed"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary),
                    str(ROOT / "tests/rtl/ctrl_directed_tb.sv"), str(ROOT / "rtl/akepyr_ctrl.sv")],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    summary = re.search(r"ctrl_directed: (\d+) passed, (\d+) failed", result.stdout)
    assert summary, result.stdout + result.stderr
    assert int(summary.group(1)) > 300
    assert int(summary.group(2)) == 0, result.stdout
