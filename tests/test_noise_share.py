import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import noise_share  # noqa: E402
from rawcase import write_raw  # noqa: E402
from spice_raw import MeasurementError, read_plot  # noqa: E402

GAIN = 50.0
# ngspice's own inoise_total reads low where the gain falls steeply, so the split must follow inoise_band
NGSPICE_LOW = 0.89

# one device per group at a small level, the pair and followers dominant
LEVELS = {
    "xcore.xota.xm1": 3e-6, "xcore.xota.xm3": 4e-6,
    "xcore.xota.xms1": 2e-6, "xcore.xota.xm5a": 1e-6, "xcore.xota.xmt": 1e-8, "xcore.xota.xmq1": 1e-8,
    "xcore.xota.xmf1": 1e-7, "xcore.xrp.xm1": 1e-8, "xbias.xm1": 1e-8, "xbuf.xm1": 1e-8,
}


def noise_case(path, levels=LEVELS, channel="xch.", extra=()):
    names = [f"v(onoise_total_n.{channel}{device}.nsg13_lv_pmos)" for device in levels]
    values = list(levels.values())
    # each device's noise as a single flicker generator, for the split by kind
    names += [f"v(onoise_total_n.{channel}{device}.nsg13_lv_pmos_flicker)" for device in levels]
    values += list(levels.values())
    for name, value in extra:
        names.append(name)
        values.append(value)
    total = math.sqrt(sum(value ** 2 for value in levels.values()))
    names += ["v(onoise_total)", "v(inoise_total)", "inoise_band"]
    values += [total, NGSPICE_LOW * total / GAIN, total / GAIN]
    return write_raw(path, "Integrated Noise", names, [values], is_complex=False)


def shares(path):
    plot = read_plot(path, "integrated noise")
    return noise_share.shares(plot, plot["inoise_band"].real[0])


def assert_only(value, expected):
    assert value == pytest.approx(expected, rel=0.01)
    for wrong in (2 * expected, 0.5 * expected):
        assert value != pytest.approx(wrong, rel=0.1)


def test_known_split(tmp_path):
    figures = shares(noise_case(tmp_path / "noise.raw"))
    total = sum(value ** 2 for value in LEVELS.values())
    assert_only(figures["vn_pair_uvrms"], 5e-6 / GAIN * 1e6)
    assert_only(figures["pair_share_pct"], 100 * 25e-12 / total)
    assert_only(figures["vn_followers_uvrms"], 2e-6 / GAIN * 1e6)
    assert_only(figures["aux_share_pct"], 100 * 1e-12 / total)


def test_shares_add_up(tmp_path):
    figures = shares(noise_case(tmp_path / "noise.raw"))
    assert sum(value for name, value in figures.items() if name.endswith("_share_pct")) == pytest.approx(100)


def test_other_instances_ignored(tmp_path):
    extra = [("v(onoise_total_n.xdut.xm1.nsg13_lv_pmos)", 9e-6), ("v(onoise_rsp)", 9e-6)]
    figures = shares(noise_case(tmp_path / "noise.raw", extra=extra))
    assert_only(figures["vn_pair_uvrms"], 5e-6 / GAIN * 1e6)


def test_device_without_group(tmp_path):
    levels = dict(LEVELS, **{"xcore.xota.xnew": 1e-6})
    with pytest.raises(MeasurementError, match="xcore.xota.xnew belongs to no group"):
        shares(noise_case(tmp_path / "noise.raw", levels))


def test_group_missing(tmp_path):
    levels = {device: value for device, value in LEVELS.items() if not device.startswith("xbuf")}
    with pytest.raises(MeasurementError, match="buffers"):
        shares(noise_case(tmp_path / "noise.raw", levels))


def test_wrong_channel_prefix(tmp_path):
    with pytest.raises(MeasurementError, match="no noise contributions"):
        shares(noise_case(tmp_path / "noise.raw", channel="xother."))


EXTRACTED_LEVELS = {"xcore.x0": 3e-6, "xcore.x17": 4e-6, "xbias.xm1": 1e-8, "xbuf.xm1": 1e-8}


def test_extracted_core_is_one_group(tmp_path):
    figures = shares(noise_case(tmp_path / "noise.raw", EXTRACTED_LEVELS))
    assert_only(figures["vn_core_uvrms"], 5e-6 / GAIN * 1e6)
    assert "vn_pair_uvrms" not in figures
    assert sum(value for name, value in figures.items() if name.endswith("_share_pct")) == pytest.approx(100)


def test_extracted_and_schematic_core_mixed(tmp_path):
    levels = dict(EXTRACTED_LEVELS, **{"xcore.xota.xm1": 1e-6})
    with pytest.raises(MeasurementError, match="mixes extracted devices"):
        shares(noise_case(tmp_path / "noise.raw", levels))


def test_zero_total(tmp_path):
    levels = {device: 0.0 for device in LEVELS}
    with pytest.raises(MeasurementError, match="not positive"):
        shares(noise_case(tmp_path / "noise.raw", levels))


def test_missing_raw_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_share.main() == 1
    assert "no such raw file" in capsys.readouterr().err


def test_garbled_raw_fails(tmp_path, monkeypatch):
    path = noise_case(tmp_path / "noise.raw")
    path.write_text(path.read_text().replace("Values:", "Valuez:"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_share.main() == 1


def test_printed_figures(tmp_path, monkeypatch, capsys):
    noise_case(tmp_path / "noise.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_share.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vn_pair_uvrms"]) == pytest.approx(0.1, rel=1e-4)


# split by kind of noise

M1 = "n.xch.xcore.xota.xm1.nsg13_lv_pmos"
RPPD = "n.xch.xbuf.xr1.nr1"
DIODE = "d.xch.xbias.xd1.d1"
CIN = "r.xch.xcore.xcaps.xcinp_0.r1"
SERVO = "n.xch.xservo.xm1.nsg13_lv_nmos"
ADC = "r.xadc.r1"

# psp103 repeats the flicker name, and igig is channel noise, not gate current
GENERATORS = [
    (M1, "flicker", 3e-6), (M1, "flicker", 4e-6), (M1, "ibs", 2.0e-6), (M1, "ibd", 0.0),
    (M1, "idid", 1.2e-6), (M1, "igig", 0.5e-6), (M1, "igs", 0.6e-6), (M1, "igd", 0.8e-6), (M1, "rgate", 0.0),
    (RPPD, "body 1/f noise", 0.0), (RPPD, "body thermal noise", 1.6e-6), (RPPD, "end 1 parasitic shot noise", 1.5e-6),
    (RPPD, "end 2 resistance thermal noise", 0.0),
    (DIODE, "id", 1.2e-6), (DIODE, "rs", 0.0), (DIODE, "1overf", 0.0),
    (CIN, "thermal", 0.9e-6), (CIN, "1overf", 0.0),
    (SERVO, "flicker", 2.0e-6), (SERVO, "flicker", 0.0), (SERVO, "idid", 0.0),
    (ADC, "thermal", 0.3e-6),
]
EXPECTED = {
    "flicker": math.hypot(3e-6, 4e-6),
    "junction": math.hypot(2.0e-6, 1.5e-6, 1.2e-6),
    "thermal": math.hypot(1.2e-6, 0.5e-6, 1.6e-6, 0.9e-6, 0.3e-6),
    "gate": math.hypot(0.6e-6, 0.8e-6),
    "servo": 2.0e-6,
}


def kind_case(path, generators=GENERATORS, total=None):
    devices = {}
    for device, _, value in generators:
        devices[device] = devices.get(device, 0.0) + value ** 2
    names = [f"v(onoise_total_{device})" for device in devices]
    values = [math.sqrt(power) for power in devices.values()]
    names += [f"v(onoise_total_{device}_{suffix})" for device, suffix, _ in generators]
    values += [value for _, _, value in generators]
    # ngspice writes per-generator inoise vectors too, at the output's level
    names += [f"v(inoise_total_{device}_{suffix})" for device, suffix, _ in generators]
    values += [value for _, _, value in generators]
    if total is None:
        total = math.sqrt(sum(value ** 2 for _, _, value in generators))
    names += ["v(onoise_total)", "v(inoise_total)", "inoise_band"]
    values += [total, NGSPICE_LOW * total / GAIN, total / GAIN]
    return write_raw(path, "Integrated Noise", names, [values], is_complex=False)


def kinds(path):
    plot = read_plot(path, "integrated noise")
    return noise_share.kinds(plot, plot["inoise_band"].real[0])


def test_kinds_known_split(tmp_path):
    figures = kinds(kind_case(tmp_path / "noise.raw"))
    total = sum(value ** 2 for value in EXPECTED.values())
    for kind, level in EXPECTED.items():
        assert_only(figures[f"vn_{kind}_uvrms"], level / GAIN * 1e6)
        assert_only(figures[f"{kind}_share_pct"], 100 * level ** 2 / total)


def test_kinds_add_up(tmp_path):
    figures = kinds(kind_case(tmp_path / "noise.raw"))
    assert sum(value for name, value in figures.items() if name.endswith("_share_pct")) == pytest.approx(100)
    total = math.sqrt(sum(value ** 2 for name, value in figures.items() if name.startswith("vn_")))
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in EXPECTED.values())) / GAIN * 1e6)


def test_unknown_generator(tmp_path):
    generators = GENERATORS + [(M1, "ignoise", 1e-7)]
    with pytest.raises(MeasurementError, match="nsg13_lv_pmos_ignoise matches no kind"):
        kinds(kind_case(tmp_path / "noise.raw", generators))


def test_unknown_device(tmp_path):
    generators = GENERATORS + [("n.xch.xnew.nmodel", "hum", 1e-7), ("n.xch.xnew.nmodel", "buzz", 1e-7)]
    with pytest.raises(MeasurementError, match=r"xnew.nmodel_hum matches no kind \(1 more\)"):
        kinds(kind_case(tmp_path / "noise.raw", generators))


def test_generator_lost(tmp_path):
    total = 1.05 * math.sqrt(sum(value ** 2 for _, _, value in GENERATORS))
    with pytest.raises(MeasurementError, match="add up to"):
        kinds(kind_case(tmp_path / "noise.raw", total=total))


def test_no_generators(tmp_path):
    path = write_raw(tmp_path / "noise.raw", "Integrated Noise", ["v(onoise_total)", "v(inoise_total)", "inoise_band"],
                     [[1e-5, 2e-7, 2e-7]], is_complex=False)
    with pytest.raises(MeasurementError, match="no noise generators"):
        kinds(path)


def test_servo_absent(tmp_path):
    generators = [entry for entry in GENERATORS if entry[0] != SERVO]
    figures = kinds(kind_case(tmp_path / "noise.raw", generators))
    assert "vn_servo_uvrms" not in figures and "servo_share_pct" not in figures
    assert_only(figures["vn_flicker_uvrms"], EXPECTED["flicker"] / GAIN * 1e6)


def test_servo_outside_groups(tmp_path):
    levels = dict(LEVELS, **{"xservo.xm1": 1e-6})
    figures = shares(noise_case(tmp_path / "noise.raw", levels))
    assert_only(figures["vn_pair_uvrms"], 5e-6 / GAIN * 1e6)
    figures = kinds(tmp_path / "noise.raw")
    assert_only(figures["vn_servo_uvrms"], 1e-6 / GAIN * 1e6)


def test_printed_kinds_and_servo_note(tmp_path, monkeypatch, capsys):
    noise_case(tmp_path / "noise.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_share.main() == 0
    output = capsys.readouterr()
    printed = dict(line.split(" = ") for line in output.out.splitlines())
    total = math.sqrt(sum(value ** 2 for value in LEVELS.values()))
    assert float(printed["vn_flicker_uvrms"]) == pytest.approx(total / GAIN * 1e6, rel=1e-4)
    assert float(printed["vn_junction_uvrms"]) == 0
    assert "vn_servo_uvrms" not in printed
    assert "no devices under xch.xservo" in output.err


def test_without_band_total_fails(tmp_path, monkeypatch, capsys):
    path = noise_case(tmp_path / "noise.raw")
    path.write_text(path.read_text().replace("inoise_band", "inoise_other"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_share.main() == 1
    assert "no vector inoise_band" in capsys.readouterr().err


def test_truncated_raw_fails(tmp_path, monkeypatch, capsys):
    path = kind_case(tmp_path / "noise.raw")
    path.write_text("\n".join(path.read_text().splitlines()[:-5]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_share.main() == 1
    assert "truncated" in capsys.readouterr().err


def test_spectrum_only_fails(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "noise.raw", "Noise Spectral Density Curves", ["frequency", "onoise_spectrum"],
              [[1.0, 1e-6]], is_complex=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_share.main() == 1
    assert "expected one 'integrated noise' plot" in capsys.readouterr().err


# the kit's own generator names, from a deck run here

@pytest.fixture(scope="session")
def kit_raws(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit")
    shutil.copy(CASES / "kit_noise.sp", folder)
    ngspice = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    # the deck reads the kit's models through the source path, so it names no installation
    init = [f"setcs sourcepath = ( $sourcepath {ngspice / 'models'} )"]
    init += [f"osdi {ngspice / 'osdi' / name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc")]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    subprocess.run(["ngspice", "-b", "kit_noise.sp"], cwd=folder, capture_output=True, check=True)
    return [folder / f"kit_noise_{temperature}.raw" for temperature in (27, 70)]


def test_kit_generators_have_kinds(kit_raws):
    for path in kit_raws:
        plot = read_plot(path, "integrated noise")
        figures = noise_share.kinds(plot, plot["v(inoise_total)"].real[0])
        for kind in ("flicker", "junction", "thermal", "gate"):
            assert figures[f"vn_{kind}_uvrms"] > 0, (path.name, kind)
        assert sum(value for name, value in figures.items() if name.endswith("_share_pct")) == pytest.approx(100)
