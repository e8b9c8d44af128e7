import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "record_noise.py"
sys.path.insert(0, str(ROOT / "scripts"))

from record_noise import RecordError, input_noise, read_record  # noqa: E402

STEP = 1e-3
LENGTH = 100.0
GAIN = 50.0
DENSITY = 2e-6


def write_record(path, samples, header=None, gain=None, extra=()):
    header = dict({"step_s": STEP, "sine_hz": 1.0, "low_hz": 0.5, "high_hz": 150.0}, **(header or {}))
    gain = gain if gain is not None else [(0.1, GAIN), (1000.0, GAIN)]
    lines = ["# test record"]
    lines += [f"{key} = {value:.12g}" for key, value in header.items()]
    lines += [f"gain {frequency:.12g} {value:.12g}" for frequency, value in gain]
    lines += [f"out {value:.12g}" for value in samples]
    lines += list(extra)
    path.write_text("\n".join(lines) + "\n")
    return path


def time():
    return np.arange(int(LENGTH / STEP)) * STEP


def white(density=DENSITY, seed=1):
    # one-sided density at the input, times the gain at the output
    sigma = density / math.sqrt(2 * STEP)
    return GAIN * sigma * np.random.default_rng(seed).standard_normal(len(time()))


def noise_of(path):
    return input_noise(*read_record(path))


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_white_noise(tmp_path):
    noise = noise_of(write_record(tmp_path / "record.txt", white()))
    expected = DENSITY * math.sqrt(150.0 - 0.5)
    assert noise == pytest.approx(expected, rel=0.03)
    assert noise != pytest.approx(expected * math.sqrt(2), rel=0.1)
    assert noise != pytest.approx(expected / math.sqrt(2), rel=0.1)


def test_sine_taken_off(tmp_path):
    samples = white() + GAIN * 1e-3 * np.sin(2 * np.pi * 1.0 * time() + 0.3) + 0.01
    noise = noise_of(write_record(tmp_path / "record.txt", samples))
    assert noise == pytest.approx(DENSITY * math.sqrt(149.5), rel=0.03)


def test_tone_inside_band(tmp_path):
    # 100 Hz through a gain that doubles per decade from 25 at 1 Hz: 50 there
    samples = 1e-3 * np.sin(2 * np.pi * 100.0 * time())
    gain = [(0.1, 12.5), (1.0, 25.0), (10.0, 35.355), (100.0, 50.0), (1000.0, 70.711)]
    noise = noise_of(write_record(tmp_path / "record.txt", samples, gain=gain))
    assert noise == pytest.approx(1e-3 / math.sqrt(2) / 50.0, rel=0.01)


@pytest.mark.parametrize("frequency", [0.3, 200.0])
def test_tone_outside_band(tmp_path, frequency):
    samples = white() + GAIN * 1e-3 * np.sin(2 * np.pi * frequency * time())
    noise = noise_of(write_record(tmp_path / "record.txt", samples))
    assert noise == pytest.approx(DENSITY * math.sqrt(149.5), rel=0.05)


def test_band_edges_in_order(tmp_path):
    path = write_record(tmp_path / "record.txt", white(), header={"low_hz": 150.0, "high_hz": 0.5})
    with pytest.raises(RecordError, match="band"):
        noise_of(path)


def test_agrees_with_model(tmp_path):
    expected = DENSITY * math.sqrt(149.5) * 1e6
    result = run(write_record(tmp_path / "record.txt", white(), header={"model_uvrms": expected}))
    assert result.returncode == 0, result.stderr
    assert "noise_uvrms = " in result.stdout


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_disagrees_with_model(tmp_path, factor):
    expected = factor * DENSITY * math.sqrt(149.5) * 1e6
    result = run(write_record(tmp_path / "record.txt", white(), header={"model_uvrms": expected}))
    assert result.returncode == 1
    assert "FAIL" in result.stderr


def test_missing_file(tmp_path):
    result = run(tmp_path / "none.txt")
    assert result.returncode == 1
    assert "FAIL" in result.stderr


def test_garbled_line(tmp_path):
    path = write_record(tmp_path / "record.txt", white(), extra=["out 0.1 0.2"])
    with pytest.raises(RecordError, match="cannot read"):
        read_record(path)
    assert run(path).returncode == 1


def test_not_a_number(tmp_path):
    path = write_record(tmp_path / "record.txt", white(), extra=["out nan"])
    with pytest.raises(RecordError, match="not finite"):
        read_record(path)


def test_missing_key(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, white())
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("high_hz")))
    with pytest.raises(RecordError, match="no high_hz"):
        read_record(path)


def test_gain_table_short_of_band(tmp_path):
    path = write_record(tmp_path / "record.txt", white(), gain=[(1.0, GAIN), (1000.0, GAIN)])
    with pytest.raises(RecordError, match="does not cover"):
        noise_of(path)


def test_record_too_short(tmp_path):
    path = write_record(tmp_path / "record.txt", white()[:5000])
    with pytest.raises(RecordError, match="fewer than"):
        noise_of(path)
