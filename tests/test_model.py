import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "exg_channel.sv"
BENCH = ROOT / "model" / "tb_exg_channel.sv"
CASES = ROOT / "tests" / "cases"


def tools():
    for tool in ("iverilog", "vvp", "make"):
        assert shutil.which(tool), f"{tool} is not installed"


def test_bench_passes():
    tools()
    result = subprocess.run(["make", "-s", "model-test"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "FAIL" not in output
    assert "PASS all" in output
    for check in ("gain_ecg", "gain_emg", "fh_ecg", "fh_emg", "fl_ecg", "range_to_emg", "power_up_finite"):
        assert f"PASS {check}:" in output


def test_doubled_cf_fails(tmp_path):
    # the channels get twice the model's own CF, which halves their gain
    tools()
    binary = tmp_path / "broken.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", "tb_broken_cf", "-o", str(binary), str(MODEL), str(BENCH),
         str(CASES / "tb_broken_cf.sv")],
        capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    assert result.returncode != 0
    assert "FAIL gain_ecg:" in output
    assert "FAIL gain_emg:" in output
    assert "PASS off_below_vdd_min:" in output


@pytest.mark.parametrize("name", ["model/exg_channel.sv", "model/tb_exg_channel.sv", "model/tb_record.sv"])
def test_sources_compile(tmp_path, name):
    tools()
    sources = [str(MODEL)] + ([str(ROOT / name)] if name != "model/exg_channel.sv" else [])
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "check.vvp")] + sources,
                              capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    assert "warning" not in (compiled.stdout + compiled.stderr).lower()
