#!/usr/bin/env python3
"""Split the channel's integrated noise by OTA device group and by kind of noise, from the noise2 plot of the noise bench."""
import math
import os
import re
import sys
from pathlib import Path

from spice_raw import MeasurementError, read_plot

OTA = "xcore.xota."
GROUPS = {
    "followers": [OTA + name for name in ("xms1", "xms2", "xmis1", "xmis2", "xmis1f", "xmis2f")],
    "aux": [OTA + name for name in ("xm5a", "xm5b", "xm6a", "xm6b", "xm7", "xm8", "xsw5", "xsw6")],
    "correction": [OTA + name for name in ("xmq1", "xmq2", "xmqt", "xmqd1", "xmqd2", "xmqm1", "xmqm2")],
    "pair": [OTA + name for name in ("xm1", "xm2", "xm3", "xm4")],
    "tail": [OTA + "xmt"],
    "output": [OTA + name for name in ("xmf1", "xmf2", "xmc1", "xmc2", "xmpc1", "xmpc2", "xmp1", "xmp2", "xmbn", "xmbns", "xmbp", "xmbps")],
    "pseudo": ["xcore.xrp", "xcore.xrn"],
    "bias": ["xbias"],
    "buffers": ["xbuf", "xref"],
}

# ngspice writes each total as v(name), a device's own without the per-generator suffix
DEVICE = re.compile(r"^v\(onoise_total_n\.(?P<path>.+)\.nsg13_[lh]v_[np]mos\)$")
GENERATOR = re.compile(r"^v\(onoise_total_(?P<key>.+)\)$")

# generator suffixes of psp103 (sg13_lv and sg13_hv MOS), r3_cmc (rppd), built-in diodes and resistors
# igig is the channel noise correlated with the induced gate noise, so it is thermal, and only igs and
# igd are the shot noise of the tunnelling gate current; ibs and ibd also carry impact-ionisation
# shot noise, which is negligible below 1 V
KINDS = {
    "flicker": ["flicker", "1overf", "body 1/f noise"],
    "junction": ["ibs", "ibd", "id", "end 1 parasitic shot noise", "end 2 parasitic shot noise"],
    "thermal": ["idid", "ididedge", "igig", "rgate", "rbulk", "rwell", "rdrain", "rsource", "rjund", "rjuns",
                "thermal", "rs", "body thermal noise", "end 1 resistance thermal noise",
                "end 2 resistance thermal noise"],
    "gate": ["igs", "igd"],
}
# The extracted core is flat, its devices numbered (xcore.x0, xcore.x1, ...),
# so that its noise is one group; the split by device group comes from a run
# on the schematic core, whose hints must name the schematic's nets.
EXTRACTED = re.compile(r"^xcore\.x\d+$")
EXTRACTED_GROUPS = {"core": ["xcore"], "bias": ["xbias"], "buffers": ["xbuf", "xref"]}
SERVO = "xservo"
SUFFIXES = sorted(((suffix, kind) for kind, suffixes in KINDS.items() for suffix in suffixes),
                  key=lambda pair: -len(pair[0]))


def group_of(path, groups=GROUPS):
    for group, prefixes in groups.items():
        if any(path == prefix or path.startswith(prefix + ".") for prefix in prefixes):
            return group
    return None


def shares(plot, total_in, channel="xch."):
    total_out = plot["v(onoise_total)"].real[0]
    if not (total_out > 0 and total_in > 0):
        raise MeasurementError("integrated noise is not positive")
    devices = []
    for name, values in plot.vectors.items():
        match = DEVICE.match(name)
        if not match or not match["path"].startswith(channel):
            continue
        path = match["path"][len(channel):]
        if path.startswith(SERVO + "."):
            continue
        devices.append((path, values.real[0]))
    core = [path for path, _ in devices if path.startswith("xcore.")]
    extracted = [path for path in core if EXTRACTED.match(path)]
    if extracted and len(extracted) != len(core):
        raise MeasurementError(f"the core mixes extracted devices ({extracted[0]}) with schematic ones")
    groups = EXTRACTED_GROUPS if extracted else GROUPS
    power = {group: 0.0 for group in groups}
    found = {group: 0 for group in groups}
    for path, value in devices:
        group = group_of(path, groups)
        if not group:
            raise MeasurementError(f"device {path} belongs to no group")
        power[group] += value ** 2
        found[group] += 1
    missing = [group for group in groups if not found[group]]
    if missing:
        raise MeasurementError(f"no noise contributions found for {', '.join(missing)}")
    scale = total_in / total_out
    figures = {}
    for group in groups:
        figures[f"vn_{group}_uvrms"] = math.sqrt(power[group]) * scale * 1e6
        figures[f"{group}_share_pct"] = 100 * power[group] / total_out ** 2
    return figures


def split(key, keys):
    for suffix, kind in SUFFIXES:
        stem = key[:-len(suffix) - 1]
        if key.endswith("_" + suffix) and stem in keys:
            return stem, kind
    return None, None


def kinds(plot, total_in, channel="xch."):
    total_out = plot["v(onoise_total)"].real[0]
    if not (total_out > 0 and total_in > 0):
        raise MeasurementError("integrated noise is not positive")

    # every generator of the plot, bench parts included, so that the kinds add up to the total
    entries = []
    for name, values in plot.columns:
        match = GENERATOR.match(name)
        if match:
            entries.append((match["key"], values.real[0]))
    keys = {key for key, _ in entries}
    power = {kind: 0.0 for kind in list(KINDS) + ["servo"]}
    stems = set()
    unknown = []
    servo = set()
    for key, value in entries:
        stem, kind = split(key, keys)
        if not kind:
            unknown.append(key)
            continue
        stems.add(stem)
        # the first field is the device letter (n, d, r) ngspice puts before the path
        if stem.partition(".")[2].startswith(channel + SERVO + "."):
            kind = "servo"
            servo.add(stem)
        power[kind] += value ** 2
    # a device whose generators are all unknown leaves its own total behind as well
    unknown = [key for key in unknown
               if key not in stems and not any(other.startswith(key + "_") for other in unknown)]
    if unknown:
        raise MeasurementError(f"noise generator {unknown[0]} matches no kind"
                               + (f" ({len(unknown) - 1} more)" if len(unknown) > 1 else ""))
    if not stems:
        raise MeasurementError("no noise generators found")

    # a generator lost on the way would leave the kinds short of the total
    covered = math.sqrt(sum(power.values()))
    if abs(covered / total_out - 1) > 1e-3:
        raise MeasurementError(f"the generators add up to {covered:.4g} V, the total is {total_out:.4g} V")

    # ngspice's per-generator inoise vectors are not input-referred, so the onoise ones are scaled
    scale = total_in / total_out
    figures = {}
    for kind in power:
        if kind == "servo" and not servo:
            continue
        figures[f"vn_{kind}_uvrms"] = math.sqrt(power[kind]) * scale * 1e6
        figures[f"{kind}_share_pct"] = 100 * power[kind] / total_out ** 2
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        plot = read_plot(folder / "noise.raw", "integrated noise")
        # the deck's own sum of the input density over the band
        total_in = plot["inoise_band"].real[0]
        figures = shares(plot, total_in)
        figures.update(kinds(plot, total_in))
    except MeasurementError as error:
        print(f"noise_share: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    # a zero would pass any servo row, so the figures are left out and the log says why
    if "vn_servo_uvrms" not in figures:
        print(f"noise_share: note: no devices under xch.{SERVO}, so vn_servo_uvrms and servo_share_pct "
              "are not printed", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
