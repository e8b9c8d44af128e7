#!/usr/bin/env python3
"""Input-referred noise of a model record over a band, from the samples that model/tb_record.sv writes."""
import math
import sys
from pathlib import Path

import numpy as np

HEADER = ("step_s", "sine_hz", "low_hz", "high_hz")
# the model's own density integral must agree within this, or the generator is off
AGREEMENT = 0.10
SHORTEST_CYCLES = 10


class RecordError(Exception):
    pass


def read_record(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None

    header, gain, samples = {}, [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            if fields[0] == "out" and len(fields) == 2:
                samples.append(float(fields[1]))
            elif fields[0] == "gain" and len(fields) == 3:
                gain.append((float(fields[1]), float(fields[2])))
            elif len(fields) == 3 and fields[1] == "=":
                header[fields[0]] = float(fields[2])
            else:
                raise ValueError
        except ValueError:
            raise RecordError(f"{path}:{number}: cannot read '{line.strip()}'") from None

    missing = [key for key in HEADER if key not in header]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    gain = np.array(gain).reshape(-1, 2)
    samples = np.array(samples)
    if not all(math.isfinite(value) for value in header.values()):
        raise RecordError(f"{path}: a header value is not finite")
    if not (np.all(np.isfinite(gain)) and np.all(np.isfinite(samples))):
        raise RecordError(f"{path}: a gain or a sample is not finite")
    return header, gain, samples


def input_noise(header, gain, samples):
    step, sine_hz = header["step_s"], header["sine_hz"]
    low, high = header["low_hz"], header["high_hz"]
    if step <= 0:
        raise RecordError(f"step_s is {step}")
    if not 0 < low < high:
        raise RecordError(f"band from {low} to {high} Hz")
    if high > 0.5 / step:
        raise RecordError(f"{high} Hz is above the samples' Nyquist frequency")
    if len(samples) * step < SHORTEST_CYCLES / low:
        raise RecordError(f"{len(samples) * step:g} s of samples holds fewer than {SHORTEST_CYCLES} cycles at {low} Hz")
    if len(gain) < 2 or np.any(gain <= 0) or np.any(np.diff(gain[:, 0]) <= 0):
        raise RecordError("the gain table needs rising frequencies and positive gains")
    if gain[0, 0] > low or gain[-1, 0] < high:
        raise RecordError(f"the gain table does not cover {low} to {high} Hz")

    # offset and the signal's sine, fitted and taken off
    count = len(samples)
    time = np.arange(count) * step
    basis = [np.ones(count)]
    if sine_hz > 0:
        basis += [np.sin(2 * np.pi * sine_hz * time), np.cos(2 * np.pi * sine_hz * time)]
    basis = np.column_stack(basis)
    fit, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ fit

    # one-sided density through a Hann window, referred bin by bin through the gain
    window = np.hanning(count)
    spectrum = np.fft.rfft(residual * window)
    frequency = np.fft.rfftfreq(count, step)
    density = 2 * np.abs(spectrum) ** 2 * step / np.sum(window ** 2)
    band = (frequency >= low) & (frequency <= high)
    response = np.exp(np.interp(np.log(frequency[band]), np.log(gain[:, 0]), np.log(gain[:, 1])))
    width = 1 / (count * step)
    return math.sqrt(np.sum(density[band] / response ** 2) * width)


def main(argv):
    if len(argv) != 2:
        print("usage: record_noise.py RECORD", file=sys.stderr)
        return 2
    try:
        header, gain, samples = read_record(argv[1])
        noise = input_noise(header, gain, samples)
    except RecordError as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1

    low, high = header["low_hz"], header["high_hz"]
    print(f"noise_uvrms = {noise * 1e6:.2f} (input-referred, {low:g} to {high:g} Hz, "
          f"{len(samples) * header['step_s']:.1f} s with the fitted sine taken off)")
    if "model_uvrms" in header:
        model = header["model_uvrms"]
        print(f"model_uvrms = {model:.2f} (the model's density integrated over the band)")
        if not abs(noise * 1e6 / model - 1) <= AGREEMENT:
            print(f"FAIL the record's noise is more than {AGREEMENT:.0%} off the model's density", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
