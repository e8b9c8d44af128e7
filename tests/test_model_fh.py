import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_fh  # noqa: E402
from spice_raw import MeasurementError  # noqa: E402

SWEEP = np.logspace(1, 4, 3 * 24 + 1)


def pole(frequency, corner):
    return 1 / np.sqrt(1 + (frequency / corner) ** 2)


def assert_only(value, expected, rel=0.005):
    assert value == pytest.approx(expected, rel=rel)
    for wrong in (2 * expected, 0.5 * expected):
        assert value != pytest.approx(wrong, rel=0.2)


# the -3 dB finder

def test_single_pole():
    # a single pole is 3 dB down just below its corner, at sqrt(10^0.3 - 1) of it
    gains = 50 * pole(SWEEP, 300)
    assert_only(model_fh.upper_edge(SWEEP, gains), 300 * math.sqrt(10 ** 0.3 - 1))


def test_two_pole_cascade():
    gains = 50 * pole(SWEEP, 500) * pole(SWEEP, 800)
    # 3 dB down where (1 + x^2 / 500^2)(1 + x^2 / 800^2) = 10^0.3, solved for x^2
    a, b = 1 / 500 ** 2, 1 / 800 ** 2
    expected = math.sqrt((-(a + b) + math.sqrt((a + b) ** 2 + 4 * a * b * (10 ** 0.3 - 1))) / (2 * a * b))
    assert 385 < expected < 395
    assert_only(model_fh.upper_edge(SWEEP, gains), expected)


def test_band_pass_gives_the_upper_edge_in_either_order():
    def band(frequency):
        return 50 * (frequency / 20) / np.sqrt(1 + (frequency / 20) ** 2) * pole(frequency, 300)

    # the edges of the band by brute force, 3 dB below its own maximum
    fine = np.logspace(0, 4, 200001)
    inside = fine[band(fine) >= band(fine).max() * 10 ** (-3 / 20)]
    sweep = np.logspace(0, 4, 4 * 24 + 1)
    forward = model_fh.upper_edge(sweep, band(sweep))
    assert_only(forward, inside.max())
    assert forward != pytest.approx(inside.min(), rel=0.5)
    assert model_fh.upper_edge(sweep[::-1], band(sweep)[::-1]) == pytest.approx(forward)


@pytest.mark.parametrize("spoil", ["no fall", "nan", "empty", "zero", "repeat"])
def test_edge_refuses_bad_sweeps(spoil):
    gains = 50 * pole(SWEEP, 300)
    sweep = SWEEP
    if spoil == "no fall":
        gains = 50 * pole(SWEEP, 1e6)
    elif spoil == "nan":
        gains[30] = float("nan")
    elif spoil == "empty":
        sweep, gains = sweep[:0], gains[:0]
    elif spoil == "zero":
        gains[-1] = 0
    else:
        sweep = np.concatenate([sweep[:10], sweep[9:-1]])
    with pytest.raises(MeasurementError):
        model_fh.upper_edge(sweep, gains)


# amplitudes of the model's output

def test_sine_amplitude_with_offset_and_drift():
    times = 0.3 + np.arange(160) / (32 * 50.0)
    samples = 0.004 + 0.01 * (times - 0.3) + 0.05 * np.sin(2 * math.pi * 50 * times + 0.7)
    assert_only(model_fh.sine_amplitude(times, samples, 50.0), 0.05, rel=1e-6)


def test_sine_amplitude_at_the_wrong_frequency_is_small():
    times = np.arange(160) / (32 * 50.0)
    samples = 0.05 * np.sin(2 * math.pi * 50 * times)
    assert model_fh.sine_amplitude(times, samples, 150.0) < 0.005


def test_samples_from_vvp_output():
    text = "VCD info: nothing\nsample 1.0e-3 2.5e-2\nsample 1.1e-3 -2.5e-2\n"
    assert model_fh.samples_of(text, "case") == ([1.0e-3, 1.1e-3], [2.5e-2, -2.5e-2])
    with pytest.raises(MeasurementError, match="garbled"):
        model_fh.samples_of("sample 1.0e-3 x\n", "case")
    with pytest.raises(MeasurementError, match="garbled"):
        model_fh.samples_of("sample 1.0e-3\n", "case")


def test_nan_output_fails():
    times, samples = model_fh.samples_of("".join(f"sample {index * 1e-3} nan\n" for index in range(64)), "case")
    with pytest.raises(MeasurementError, match="not finite"):
        model_fh.sine_amplitude(times, samples, 100.0)


def test_too_short_a_window_fails():
    times = np.arange(16) * 1e-4
    with pytest.raises(MeasurementError):
        model_fh.sine_amplitude(times, np.sin(2 * math.pi * 100 * times), 100.0)


def test_sweep_brackets_the_guess():
    frequencies = model_fh.sweep_frequencies(300.0)
    assert min(frequencies) < 300 / 16 and max(frequencies) > 2 * 300
    assert frequencies == sorted(frequencies)


def test_vvp_failures_found():
    assert model_fh.failure("tb_sweep.dut: A0 47.38\nsample 1 2\n") is None
    assert model_fh.failure("FATAL: model/tb_sweep.sv:42: no +amplitude\n").startswith("FATAL")
    assert model_fh.failure("sample 1 2\nERROR: model/exg_channel.sv:9: bad\n").startswith("ERROR")


# the model's own edges

SUMMARY = ("tb_sweep.dut: A0 50.00 (33.98 dB), f_H 201.5 Hz ECG and 3595 Hz EMG (sum estimate 180.2 and "
           "3120 Hz), f_L 0.5213 Hz ECG and 0.4987 Hz EMG (servo unity 0.530 Hz, estimate 0.520 Hz, "
           "input corner 0.150 Hz, in ECG)\n")


def test_model_summary_in_range_order():
    summary = model_fh.model_summary("VCD info\n" + SUMMARY + "sample 1 2\n", "case")
    assert summary["fh"] == (201.5, 3595)
    assert summary["fh_sum"] == (180.2, 3120)
    assert summary["fl"] == (0.5213, 0.4987)


@pytest.mark.parametrize("spoil", ["missing", "twice", "garbled", "zero", "nan"])
def test_model_summary_refuses_bad_output(spoil):
    text = {"missing": "sample 1 2\n", "twice": SUMMARY + SUMMARY,
            "garbled": SUMMARY.replace("3595", "35.9.5"), "zero": SUMMARY.replace("0.4987", "0"),
            "nan": SUMMARY.replace("201.5", "nan")}[spoil]
    with pytest.raises(MeasurementError):
        model_fh.model_summary(text, "case")
