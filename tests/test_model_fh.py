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
    constants = (1 / (2 * math.pi * 500), 1 / (2 * math.pi * 800))
    gains = 50 * pole(SWEEP, 500) * pole(SWEEP, 800)
    expected = model_fh.edge_of_cascade(constants, drop_db=3.0)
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


def test_edge_of_cascade_by_hand():
    tau = 1 / (2 * math.pi * 1000)
    assert model_fh.edge_of_cascade([tau]) == pytest.approx(1000, rel=1e-9)
    assert model_fh.edge_of_cascade([tau, tau]) == pytest.approx(1000 * math.sqrt(math.sqrt(2) - 1), rel=1e-9)
    assert model_fh.edge_of_cascade([tau], drop_db=3.0) == pytest.approx(1000 * math.sqrt(10 ** 0.3 - 1), rel=1e-9)
    fast, slow = 1 / (2 * math.pi * 5000), 1 / (2 * math.pi * 300)
    assert model_fh.edge_of_cascade([fast, slow]) == pytest.approx(model_fh.edge_of_cascade([slow, fast]))


def test_edge_of_sum():
    assert model_fh.edge_of_sum([1 / (2 * math.pi * 200), 1 / (2 * math.pi * 200)]) == pytest.approx(100)


def test_time_constants():
    values = {"GM_ECG": 500e-9, "GM_EMG": 5e-6, "GM_BUF_ECG": 8e-9, "GM_BUF_EMG": 400e-9, "R_EL": 1e6,
              "CIN": 20e-12, "CF": 0.4e-12, "CP": 0.6e-12, "CL_ECG": 3e-12, "CL_EMG": 2e-12, "C_BUF": 2e-12,
              "R_ISO": 20e3}
    slow, fast, tau_buf = model_fh.time_constants(values, 0)
    # 1 + s (tau_in + tau_c) + s^2 tau_in tau_x, typed out from the nodal equations
    tau_in = 20e-6
    tau_c = (3e-12 * 21e-12 + 0.4e-12 * 20.6e-12) / (500e-9 * 0.4e-12)
    tau_x = (3e-12 * 1e-12 + 0.4e-12 * 0.6e-12) / (500e-9 * 0.4e-12)
    assert slow + fast == pytest.approx(tau_in + tau_c)
    assert slow * fast == pytest.approx(tau_in * tau_x)
    assert slow > fast
    assert tau_buf == pytest.approx(2e-12 / 8e-9 + 20e3 * 2e-12)
    slow_emg, fast_emg, _ = model_fh.time_constants(values, 1)
    tau_c_emg = (2e-12 * 21e-12 + 0.4e-12 * 20.6e-12) / (5e-6 * 0.4e-12)
    assert slow_emg + fast_emg == pytest.approx(tau_in + tau_c_emg)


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
