import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import model_params  # noqa: E402
from spice_raw import MeasurementError  # noqa: E402

FREQUENCY = np.logspace(-1, 4, 101)


# figures in ngspice logs

def test_figures_from_log():
    text = (CASES / "model_figures.log").read_text()
    assert model_params.figure(text, "cin_f") == pytest.approx(2.01906e-11)
    assert model_params.figure(text, "fh_hz") == pytest.approx(335.209, rel=1e-5)
    assert model_params.figure(text, "gain_db") == pytest.approx(33.3578, rel=1e-5)
    assert model_params.figure(text, "idd_a") == pytest.approx(86.3311e-9)


def test_missing_figure():
    text = (CASES / "model_figures.log").read_text()
    with pytest.raises(MeasurementError, match="no figure"):
        model_params.figure(text, "fl_hz")


@pytest.mark.parametrize("case, name", [("model_figures_nan.log", "cf_f"), ("model_figures_failed.log", "fh_hz")])
def test_figure_not_a_number(case, name):
    with pytest.raises(MeasurementError, match="not a number"):
        model_params.figure((CASES / case).read_text(), name)


def test_figure_printed_twice_differently():
    with pytest.raises(MeasurementError, match="different values"):
        model_params.figure((CASES / "model_figures_twice.log").read_text(), "k_mean")


def test_empty_log():
    with pytest.raises(MeasurementError):
        model_params.figure("", "gm_ns")


# noise fit

def density(white, flicker, junction):
    return np.sqrt(white ** 2 + flicker ** 2 / FREQUENCY + junction ** 2 / FREQUENCY ** 2)


def test_noise_terms_recovered():
    terms = model_params.noise_terms(FREQUENCY, density(20e-9, 300e-9, 1e-6))
    assert terms == pytest.approx((20e-9, 300e-9, 1e-6), rel=1e-6)


@pytest.mark.parametrize("known", [(50e-9, 0, 0), (0, 400e-9, 0), (0, 0, 2e-6), (30e-9, 0, 3e-6)])
def test_noise_terms_each_alone(known):
    terms = model_params.noise_terms(FREQUENCY, density(*known))
    for found, expected in zip(terms, known):
        assert found == pytest.approx(expected, rel=1e-6, abs=1e-12)


def test_noise_terms_never_negative():
    # a density that falls faster than 1/f^2 would ask for a negative white term
    falling = 1e-6 / FREQUENCY ** 1.5
    terms = model_params.noise_terms(FREQUENCY, falling)
    assert all(term >= 0 for term in terms)


def test_fit_error_in_db():
    measured = density(20e-9, 300e-9, 1e-6)
    terms = (20e-9, 300e-9, 1e-6)
    assert model_params.fit_error_db(FREQUENCY, measured, terms) == pytest.approx(0, abs=1e-9)
    inside = measured.copy()
    inside[np.argmin(abs(FREQUENCY - 10))] *= 2
    assert model_params.fit_error_db(FREQUENCY, inside, terms) == pytest.approx(20 * math.log10(2))
    outside = measured.copy()
    outside[0] *= 2
    outside[-1] *= 2
    assert model_params.fit_error_db(FREQUENCY, outside, terms) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("spoil", ["nan", "negative", "short", "narrow"])
def test_noise_terms_refuse_bad_input(spoil):
    frequency = FREQUENCY.copy()
    values = density(20e-9, 300e-9, 1e-6)
    if spoil == "nan":
        values[40] = float("nan")
    elif spoil == "negative":
        values[40] = -values[40]
    elif spoil == "short":
        frequency, values = frequency[:3], values[:3]
    else:
        frequency, values = frequency[20:], values[20:]
    with pytest.raises(MeasurementError):
        model_params.noise_terms(frequency, values)


# decks

def test_body_drops_cells_and_cards():
    lines = model_params.body(CASES / "model_deck.sp", {"amp"}, drop=("xload", "rload"))
    text = "\n".join(lines)
    assert ".subckt amp" not in text.lower() and "rinner" not in text
    assert ".subckt load" in text and "rl A B 10k" in text
    assert "xload" not in text and "+ w=1u" not in text and "rload" not in text
    assert "xamp vdd 0 in out amp" in text
    assert ".control" not in text and "model deck case" not in text and ".end" not in lines


def test_body_keeps_control_and_picks():
    lines = model_params.body(CASES / "model_deck.sp", {"amp"}, keep=("vdd", "vin"), control=True)
    cards = [line.split()[0] for line in lines if line.strip() and not line.startswith("*")]
    assert cards[:2] == ["vdd", "vin"]
    assert ".control" in cards and "xamp" not in cards and ".subckt" not in cards


def test_body_missing_card():
    with pytest.raises(MeasurementError, match="no card xother"):
        model_params.body(CASES / "model_deck.sp", {"amp"}, drop=("xother",))


def test_body_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $ROOT/benches/no_such_part.spice\n.end\n")
    with pytest.raises(MeasurementError, match="no such file"):
        model_params.body(deck, set())


def test_header_range(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt range=0\n.temp 27\n.param vdd=0.6\n.param range=0\n")
    text = model_params.header_for(header, 1, tmp_path).read_text()
    assert ".param range=1" in text and ".param range=0" not in text
    header.write_text("* tt\n.temp 27\n.param vdd=0.6\n")
    assert ".param range=0" in model_params.header_for(header, 0, tmp_path).read_text()
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(MeasurementError):
        model_params.header_for(header, 0, tmp_path)


def test_isolation_replica():
    line = model_params.isolation_replica(CASES / "model_out_buf.spice")
    assert line.startswith("xriso ra rb 0 rppd ")
    assert "w=1e-06" in line and "l=7.6e-05" in line


def test_electrode_resistance_of_the_benches():
    assert model_params.electrode_resistance() == pytest.approx(1e6)


# parameter files

def test_parameter_files(tmp_path):
    values = {name: (index + 1) * 1e-9 for index, (name, _, _) in enumerate(model_params.PARAMETERS)}
    model_params.write_parameters(values, tmp_path, "measured at tt")
    include = (tmp_path / "params.svh").read_text().splitlines()
    assert "generated" in include[0]
    entries = include[1:]
    assert [entry.strip().split("(")[0] for entry in entries] == [f".{name}" for name in values]
    assert all(entry.endswith("),") for entry in entries[:-1]) and entries[-1].endswith(")")
    plain = (tmp_path / "model_params.txt").read_text().splitlines()
    assert "generated" in plain[0]
    assert [line.split(" = ")[0] for line in plain[1:]] == list(values)
    assert float(plain[2].split(" = ")[1]) == pytest.approx(2e-9)


# servo response

def integrator(sign, tau, pole, quality, top=1e5):
    frequency = np.logspace(-6, np.log10(top), 221)
    s = 2j * np.pi * frequency
    response = sign / (s * tau)
    if pole:
        response = response / (1 + s / (2 * np.pi * pole * quality) + (s / (2 * np.pi * pole)) ** 2)
    return frequency, response


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("tau, pole, quality", [(0.024, 400, 1.0), (45, 20, 2.0), (1.4, 3000, 0.7)])
def test_servo_response_finds_its_pair(sign, tau, pole, quality):
    found = model_params.servo_response(*integrator(sign, tau, pole, quality))
    assert found == pytest.approx((tau, pole, quality), rel=0.01)


def test_servo_response_without_a_pair_in_the_sweep():
    tau, pole, quality = model_params.servo_response(*integrator(1, 1.4, None, None))
    assert tau == pytest.approx(1.4, rel=0.01)
    assert (pole, quality) == (1e5, 0.5)


@pytest.mark.parametrize("spoil", ["flat", "nan", "short"])
def test_servo_response_refuses_bad_sweeps(spoil):
    frequency, response = integrator(1, 0.024, 400, 1.0)
    if spoil == "flat":
        response = np.full_like(response, 0.5)
    elif spoil == "nan":
        response[40] = np.nan
    else:
        frequency, response = frequency[:5], response[:5]
    with pytest.raises(MeasurementError):
        model_params.servo_response(frequency, response)
