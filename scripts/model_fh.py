#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import model_params
from gm import range_told
from model_params import BENCHES, ROOT, body, figure, positive
from spice_raw import MeasurementError

MODEL = ROOT / "model" / "exg_channel.sv"
SWEEP = ROOT / "model" / "tb_sweep.sv"

# the channel bench takes its edge 3 dB below the band maximum, and so does the model's sweep
DROP_DB = 3.0
AMPLITUDE = 1e-3
CYCLES = 5
SAMPLES_PER_CYCLE = 32
EDGE_STEPS_PER_OCTAVE = 8
BAND_STEPS_PER_OCTAVE = 2
EXTENSIONS = 6
VVP_TIMEOUT = 600


# the model's own edges, from the line it prints at the start of every run

NUMBER = r"([-+0-9.eE]+|nan|inf)"
SUMMARY = re.compile(rf"f_H {NUMBER} Hz ECG and {NUMBER} Hz EMG \(sum estimate {NUMBER} and {NUMBER} Hz\), "
                     rf"f_L {NUMBER} Hz ECG and {NUMBER} Hz EMG")


def model_summary(text, source):
    """The model's cascade edge, sum-of-time-constants edge and lower edge, each as (ECG, EMG)."""
    found = [match for match in (SUMMARY.search(line) for line in text.splitlines()) if match]
    if len(found) != 1:
        raise MeasurementError(f"{source}: expected one line with the model's edges, found {len(found)}")
    try:
        values = [float(word) for word in found[0].groups()]
    except ValueError:
        raise MeasurementError(f"{source}: garbled edges '{found[0].group(0)[:80]}'") from None
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasurementError(f"{source}: an edge of the model is not positive")
    return {"fh": tuple(values[0:2]), "fh_sum": tuple(values[2:4]), "fl": tuple(values[4:6])}


# amplitudes

def sine_amplitude(times, samples, frequency):
    """Amplitude of a sine at frequency in the samples, fitted with an offset and a drift."""
    times = np.asarray(times, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if times.shape != samples.shape or times.size < 8:
        raise MeasurementError(f"too few samples at {frequency:.4g} Hz")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(samples))):
        raise MeasurementError(f"the output at {frequency:.4g} Hz is not finite")
    span = times.max() - times.min()
    if span * frequency < 1.5:
        raise MeasurementError(f"the samples at {frequency:.4g} Hz cover {span * frequency:.2f} cycles")
    phase = 2 * math.pi * frequency * times
    matrix = np.column_stack([np.ones_like(times), times - times.mean(), np.sin(phase), np.cos(phase)])
    solution, *_ = np.linalg.lstsq(matrix, samples, rcond=None)
    return float(math.hypot(solution[2], solution[3]))


def upper_edge(frequencies, amplitudes, drop_db=DROP_DB):
    """Last frequency where the amplitude falls drop_db below the band maximum, interpolated in log f and dB."""
    frequencies = np.asarray(frequencies, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if frequencies.shape != amplitudes.shape or frequencies.size < 2:
        raise MeasurementError("too few sweep points")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(amplitudes))):
        raise MeasurementError("a sweep point is not finite")
    if np.any(frequencies <= 0) or np.any(amplitudes <= 0):
        raise MeasurementError("a sweep point is not positive")
    order = np.argsort(frequencies)
    frequencies, amplitudes = frequencies[order], amplitudes[order]
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("a sweep frequency repeats")
    level = 20 * np.log10(amplitudes)
    edge = level.max() - drop_db
    if level[-1] >= edge:
        raise MeasurementError(f"the sweep ends at {frequencies[-1]:.4g} Hz above the edge")
    falls = [index for index in range(len(level) - 1) if level[index] >= edge > level[index + 1]]
    if not falls or falls[-1] < int(np.argmax(level)):
        raise MeasurementError("the amplitude does not fall through the edge above the band maximum")
    index = falls[-1]
    share = (level[index] - edge) / (level[index] - level[index + 1])
    low, high = np.log(frequencies[index]), np.log(frequencies[index + 1])
    return float(np.exp(low + share * (high - low)))


def sweep_frequencies(guess):
    band = [guess * 2 ** (-step / BAND_STEPS_PER_OCTAVE) for step in range(9, 2, -1)]
    edge = [guess * 2 ** (step / EDGE_STEPS_PER_OCTAVE) for step in range(-EDGE_STEPS_PER_OCTAVE,
                                                                           int(1.4 * EDGE_STEPS_PER_OCTAVE) + 1)]
    return band + edge


# the model in Icarus

def compile_model(folder):
    for source in (MODEL, SWEEP):
        if not source.is_file():
            raise MeasurementError(f"{source}: no such file")
    if not (folder / "params.svh").is_file():
        raise MeasurementError(f"{folder / 'params.svh'}: no such file")
    image = folder / "model_sweep.vvp"
    image.unlink(missing_ok=True)
    log = folder / "model_iverilog.log"
    with open(log, "w") as handle:
        done = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(image), str(MODEL), str(SWEEP)],
                              cwd=folder, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode or not image.is_file():
        raise MeasurementError(f"iverilog failed (exit code {done.returncode}), see {log}")
    return image


def samples_of(text, source):
    times, values = [], []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "sample":
            continue
        try:
            if len(words) != 3:
                raise ValueError
            times.append(float(words[1]))
            values.append(float(words[2]))
        except ValueError:
            raise MeasurementError(f"{source}: garbled line '{line.strip()[:60]}'") from None
    return times, values


def failure(text):
    """The first $fatal or $error line of a vvp run, which leaves them with exit code 0."""
    for line in text.splitlines():
        if line.lstrip().upper().startswith(("FATAL", "ERROR")):
            return line.strip()
    return None


def run_model(image, log, frequency, settle, window, count, selected, supply):
    arguments = ["vvp", "-n", str(image), f"+frequency={frequency:.9g}", f"+amplitude={AMPLITUDE:g}",
                 f"+settle={settle:.9g}", f"+window={window:.9g}", f"+samples={count}", f"+vdd={supply}",
                 f"+range={selected}"]
    try:
        done = subprocess.run(arguments, cwd=image.parent, capture_output=True, text=True, timeout=VVP_TIMEOUT,
                              stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"vvp timed out at {frequency:.4g} Hz") from None
    log.write_text(" ".join(arguments) + "\n" + done.stdout + done.stderr)
    failed = failure(done.stdout + done.stderr)
    if done.returncode or failed:
        reason = failed or f"exit code {done.returncode}"
        raise MeasurementError(f"vvp failed at {frequency:.4g} Hz ({reason}), see {log}")
    return done.stdout


def model_amplitude(image, frequency, settle, selected, supply, index):
    window = CYCLES / frequency
    count = CYCLES * SAMPLES_PER_CYCLE
    log = image.parent / f"model_sweep_{index:02d}.log"
    text = run_model(image, log, frequency, settle, window, count, selected, supply)
    times, values = samples_of(text, log)
    if len(times) != count:
        raise MeasurementError(f"{log}: {len(times)} samples, expected {count}")
    return sine_amplitude(times, values, frequency) / AMPLITUDE


def model_edge(folder, selected, supply):
    image = compile_model(folder)
    # a short run, only for the line with the model's edges, which it prints first
    log = folder / "model_summary.log"
    summary = model_summary(run_model(image, log, 1e3, 0, 8e-3, 8, selected, supply), log)
    guess, corner = summary["fh"][selected], summary["fl"][selected]
    tau_sum = 1 / (2 * math.pi * summary["fh_sum"][selected])
    measured = {}

    def measure(frequency):
        # the upper poles settle within a few time constants; the high-pass start
        # is left to decay until it is 10% of the signal, the fit's drift takes the rest
        settle = max(3 / frequency, 8 * tau_sum)
        start = 2 * corner / frequency * 10
        if start > 1:
            settle += math.log(start) / (2 * math.pi * corner)
        measured[frequency] = model_amplitude(image, frequency, settle, selected, supply, len(measured))

    for frequency in sweep_frequencies(guess):
        measure(frequency)
    for _ in range(EXTENSIONS):
        frequencies = sorted(measured)
        gains = [measured[frequency] for frequency in frequencies]
        if gains[-1] < max(gains) * 10 ** (-DROP_DB / 20) * 0.9:
            break
        measure(frequencies[-1] * 2 ** (2 / EDGE_STEPS_PER_OCTAVE))
    frequencies = sorted(measured)
    amplitudes = [measured[frequency] for frequency in frequencies]
    (folder / "model_sweep.txt").write_text(
        "# generated by scripts/model_fh.py: frequency (Hz) and gain of the model (V/V)\n"
        + "".join(f"{frequency:.6g} {gain:.6g}\n" for frequency, gain in zip(frequencies, amplitudes)))
    return upper_edge(frequencies, amplitudes), summary


# the extracted channel

def transistor_edge(setting, selected):
    lines = body(BENCHES / "ac.sp", setting.cells, control=True)
    text, log = setting.run(f"model_ac_{selected}", "LAIMER-EXG channel closed-loop AC response", selected, lines)
    return positive(figure(text, "fh_hz", log), "the channel's upper edge")


def main():
    try:
        selected = range_told(os.environ.get("SIGNOFF_RANGE"))
        supply = os.environ.get("SIGNOFF_VDD", "").strip()
        if not supply:
            raise MeasurementError("SIGNOFF_VDD is not set")
        setting = model_params.setting_from_environment()
        values, _ = model_params.measure(setting)
        model_params.write_parameters(values, setting.folder, f"measured at {setting.corner}")
        fh_model, summary = model_edge(setting.folder, selected, supply)
        fh = transistor_edge(setting, selected)
    except (MeasurementError, OSError) as error:
        print(f"model_fh: {error}", file=sys.stderr)
        return 1
    figures = {
        "fh_model_hz": fh_model,
        "fh_hz": fh,
        "fh_sum_hz": summary["fh_sum"][selected],
        "fh_cascade_hz": summary["fh"][selected],
        "fh_error_pct": 100 * abs(fh_model - fh) / fh,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model_fh: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
