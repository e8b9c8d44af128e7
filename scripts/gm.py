#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hints import BIAS as BIAS_LEVELS, OTA as OTA_LEVELS
from spice_raw import MeasurementError, RawFileError, read_plot, read_raw

OTA = "epfp_ota"
BIAS = "bias_gen"
BIAS_CURRENT = "5n"
FREQUENCY = 1.0
ERROR_LIMIT_PCT = 20.0
LATCH_LIMIT = 0.85

# the bench drives these nets itself, every other port must come from bias_gen
FIXTURE_NETS = ("vdd", "vss", "ap", "an", "otao", "vref", "ibias", "range", "servop", "servon")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

LOG_ERRORS = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|transient op|"
    r"no such command|is not a valid|unable to open|could not find|undefined parameter|"
    r"too (few|many) parameters|unknown (model|subckt|device)|singular matrix|no convergence",
    re.I | re.M)


# netlists

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasurementError(f"'{text}' is not a plain SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    parameters: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: dict


def _cards(text):
    cards = []
    for line in text.splitlines():
        line = line.split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise MeasurementError("netlist starts with a continuation line")
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return [re.sub(r"\s*=\s*", "=", card) for card in cards]


def read_subcircuit(text, name):
    found = None
    inside = False
    depth = 0
    for card in _cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
            if depth == 1 and len(words) > 1 and words[1].lower() == name.lower():
                if found:
                    raise MeasurementError(f"subcircuit {name} is defined twice")
                found = Subcircuit(name, [word.lower() for word in words[2:] if "=" not in word], {})
                inside = True
        elif keyword == ".ends":
            depth -= 1
            inside = inside and depth > 0
        elif inside and depth == 1 and not keyword.startswith("."):
            positional = [word for word in words[1:] if "=" not in word]
            if not positional:
                raise MeasurementError(f"garbled card in {name}: '{card[:40]}'")
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            found.devices[words[0].upper()] = Device(words[0].upper(), [node.lower() for node in positional[:-1]],
                                                     positional[-1].lower(), parameters)
    if found is None:
        raise MeasurementError(f"the netlist has no subcircuit {name}")
    return found


def device(subcircuit, name):
    if name.upper() not in subcircuit.devices:
        raise MeasurementError(f"{subcircuit.name} has no device {name.upper()} (an extracted netlist renames devices)")
    found = subcircuit.devices[name.upper()]
    if len(found.nodes) != 4:
        raise MeasurementError(f"{found.name} in {subcircuit.name} has {len(found.nodes)} nodes, expected d g s b")
    return found


def replica_parameters(found):
    words = []
    for key, value in found.parameters.items():
        try:
            words.append(f"{key}={spice_number(value):.6g}")
        except MeasurementError:
            raise MeasurementError(f"{found.name}: parameter {key}={value} cannot be copied to a replica") from None
    for key in ("w", "l", "ng"):
        if key not in {name.lower() for name in found.parameters}:
            raise MeasurementError(f"{found.name} gives no {key}")
    return " ".join(words)


# small-signal figures

def predicted_gm(n, a, gmb):
    if n <= a:
        raise MeasurementError(f"n = {n:.4g} is not above a = {a:.4g}, so the pair latches and has no prediction")
    return (n + 2 * a) / (n - a) * gmb


def ideal_gm(n, gmb):
    if n <= 1:
        raise MeasurementError(f"n = {n:.4g} is not above 1")
    return (n + 2) / (n - 1) * gmb


def latch_ratio(a, gm_load, n, gm_input):
    return a * gm_load / (n * gm_input)


def worst(items, badness):
    items = list(items)
    if not items:
        raise MeasurementError("nothing to pick a worst case from")
    return max(items, key=lambda item: badness(item[1]))


def point_at(plot, frequency=FREQUENCY):
    scale = np.real(plot["frequency"])
    index = int(np.argmin(np.abs(scale - frequency)))
    if abs(scale[index] - frequency) > 0.01 * frequency:
        raise MeasurementError(f"{plot.source}: no point near {frequency} Hz")
    return index


def transconductance(plot, current="i(vout)", plus="v(ap)", minus="v(an)", frequency=FREQUENCY):
    index = point_at(plot, frequency)
    drive = plot[plus][index] - plot[minus][index]
    if abs(drive) == 0:
        raise MeasurementError(f"{plot.source}: no differential input at {frequency} Hz")
    return float(np.real(plot[current][index] / drive))


def voltage_gain(plot, output, driver, frequency=FREQUENCY):
    index = point_at(plot, frequency)
    if abs(plot[driver][index]) == 0:
        raise MeasurementError(f"{plot.source}: {driver} does not move at {frequency} Hz")
    return float(np.real(plot[output][index] / plot[driver][index]))


def misses(gm_meas, gm_pred, ratio):
    found = []
    if gm_meas * gm_pred <= 0:
        found.append(("gm_meas_ns", f"has the wrong sign ({gm_meas * 1e9:.4g} nS against {gm_pred * 1e9:.4g} nS predicted)"))
    elif abs(gm_meas - gm_pred) > ERROR_LIMIT_PCT / 100 * abs(gm_pred):
        found.append(("gm_meas_ns", f"is {100 * (gm_meas - gm_pred) / gm_pred:+.1f}% from the prediction, "
                                    f"beyond {ERROR_LIMIT_PCT:.0f}%"))
    if ratio >= LATCH_LIMIT:
        found.append(("latch_ratio", f"is {ratio:.3f}, at or above {LATCH_LIMIT}"))
    return found


# simulation

def simulate(deck, text, outputs, errors=LOG_ERRORS):
    deck = Path(deck)
    for output in outputs:
        Path(output).unlink(missing_ok=True)
    deck.write_text(text)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    found = errors.search(log.read_text(errors="replace"))
    if done.returncode or found:
        reason = found[0].strip() if found else f"exit code {done.returncode}"
        raise MeasurementError(f"ngspice failed on {deck.name} ({reason}), see {log}")
    for output in outputs:
        if not Path(output).is_file():
            raise MeasurementError(f"ngspice wrote no {Path(output).name}, see {log}")


def probe(node, ports, instance="xdut"):
    if node in ("0", "gnd"):
        return None
    return f"v({node})" if node in ports else f"v({instance}.{node})"


def instance_line(name, subcircuit, nets):
    missing = [port for port in subcircuit.ports if port not in nets]
    if missing:
        raise MeasurementError(f"port {missing[0].upper()} of {subcircuit.name} has no net in the bench")
    return f"{name} {' '.join(subcircuit.ports)} {subcircuit.name}"


def starting_levels(selected, supply):
    levels = [(f"xdut.{node}", pair) for node, pair in OTA_LEVELS.items()]
    levels += [(f"xbias.{node}", pair) for node, pair in BIAS_LEVELS.items()]
    return ".nodeset " + " ".join(f"v({node})={{{pair[selected]:.4g}*{supply}}}" for node, pair in levels)


def ota_deck(header, netlist, ota, bias, selected, supply, title, op_vectors, ac_vectors, op_raw, ac_raw):
    nets = set(FIXTURE_NETS) | set(bias.ports)
    for port in ota.ports:
        if port not in nets:
            raise MeasurementError(f"port {port.upper()} of {ota.name} is neither a bench net nor a {bias.name} port")
    level = supply if selected else "0"
    return f"""{title}
.include "{header}"
.include "{netlist}"
* the channel benches' starting levels and operating-point tolerances, without which slow_cold finds no point
{starting_levels(selected, supply)}
.options reltol=1e-3 vntol=1e-4 gmin=1e-20
vvdd vdd 0 {{{supply}}}
vvss vss 0 0
vrange rangesrc 0 {{{level}}}
rrange rangesrc range 10k
ibias vdd ibias {BIAS_CURRENT}
vvref vref 0 {{{supply}/2}}
vap ap vref dc 0 ac 0.5
van an vref dc 0 ac 0.5 180
vout otao vref 0
* the servo's drive held at its balance, since the output is held too
vservop servop vref 0
vservon servon vref 0
{instance_line("xbias", bias, nets)}
{instance_line("xdut", ota, nets)}
.control
set num_threads=1
set filetype=ascii
save {' '.join(sorted(set(op_vectors) | set(ac_vectors)))}
op
write {op_raw} {' '.join(op_vectors)}
ac lin 1 {FREQUENCY} {FREQUENCY}
write {ac_raw} {' '.join(ac_vectors)}
.endc
.end
"""


def replica_deck(header, title, replicas, op_raw, ac_raw):
    lines = [title, f'.include "{header}"']
    currents = []
    for label, (found, voltages, driven) in replicas.items():
        for terminal, voltage in zip("dgsb", voltages):
            signal = " ac 1" if terminal == driven else ""
            lines.append(f"v{terminal}_{label} {terminal}_{label} 0 dc {voltage:.9g}{signal}")
        lines.append(f"x_{label} d_{label} g_{label} s_{label} b_{label} {found.model} {replica_parameters(found)}")
        currents.append(f"i(vd_{label})")
    lines += [".control", "set num_threads=1", "set filetype=ascii", f"save {' '.join(currents)}", "op",
              f"write {op_raw} {' '.join(currents)}", f"ac lin 1 {FREQUENCY} {FREQUENCY}",
              f"write {ac_raw} {' '.join(currents)}", ".endc", ".end", ""]
    return "\n".join(lines)


# the measurement

INPUT_PAIR = ("XM1", "XM2", "XM3", "XM4")
FOLLOWED = {"XM1": "y2", "XM2": "y1", "XM3": "x1", "XM4": "x2"}


def range_told(text):
    levels = {"0": 0, "0.0": 0, "1": 1, "1.0": 1}
    if text is None or text.strip() not in levels:
        raise MeasurementError(f"SIGNOFF_RANGE = '{text}' is not 0 or 1")
    return levels[text.strip()]


def environment():
    told = {key: os.environ.get(f"SIGNOFF_{key.upper()}") for key in ("range", "header", "netlist", "dir", "corner", "vdd", "temp")}
    for key in ("range", "header", "netlist"):
        if not told[key]:
            raise MeasurementError(f"SIGNOFF_{key.upper()} is not set")
    told["range"] = range_told(told["range"])
    told["dir"] = Path(told["dir"] or ".").resolve()
    told["corner"] = told["corner"] or "unnamed corner"
    if told["temp"]:
        told["corner"] += f", {told['temp']} C"
    return told


def measure(told):
    netlist_text = Path(told["netlist"]).read_text()
    ota = read_subcircuit(netlist_text, OTA)
    bias = read_subcircuit(netlist_text, BIAS)
    pair = {name: device(ota, name) for name in INPUT_PAIR}
    for name, net in FOLLOWED.items():
        terminal = pair[name].nodes[1 if name in ("XM1", "XM2") else 2]
        if terminal != net:
            raise MeasurementError(f"{name} {'gate' if name in ('XM1', 'XM2') else 'source'} is on {terminal.upper()}, "
                                   f"expected {net.upper()}")

    supply = told["vdd"] or "vdd"
    folder = told["dir"]
    terminals = sorted({node for found in pair.values() for node in found.nodes if probe(node, ota.ports)})
    op_vectors = [probe(node, ota.ports) for node in terminals]
    ac_vectors = ["v(ap)", "v(an)", "i(vout)"] + [probe(net, ota.ports) for net in ("x1", "y1", "x2", "y2")]

    runs = {}
    for selected in (0, 1):
        tag = ("ecg", "emg")[selected]
        title = f"{OTA} transconductance, {tag.upper()}, {told['corner']}"
        op_raw, ac_raw = f"gm_op_{tag}.raw", f"gm_ac_{tag}.raw"
        deck = ota_deck(told["header"], told["netlist"], ota, bias, selected, supply, title, op_vectors, ac_vectors,
                        op_raw, ac_raw)
        simulate(folder / f"gm_ota_{tag}.sp", deck, [folder / op_raw, folder / ac_raw])
        runs[selected] = (read_plot(folder / op_raw, "operating point"), read_plot(folder / ac_raw, "ac analysis"))

    op, ac = runs[told["range"]]

    def voltage(node):
        vector = probe(node, ota.ports)
        return 0.0 if vector is None else float(op[vector][0])

    replicas = {}
    for name, found in pair.items():
        voltages = [voltage(node) for node in found.nodes]
        replicas[f"{name.lower()}g"] = (found, voltages, "g")
        if name in ("XM3", "XM4"):
            replicas[f"{name.lower()}b"] = (found, voltages, "b")
    title = f"{OTA} input pair replicas, {('ECG', 'EMG')[told['range']]}, {told['corner']}"
    simulate(folder / "gm_replica.sp", replica_deck(told["header"], title, replicas, "gm_replica_op.raw", "gm_replica_ac.raw"),
             [folder / "gm_replica_op.raw", folder / "gm_replica_ac.raw"])
    replica_op = read_plot(folder / "gm_replica_op.raw", "operating point")
    replica_ac = read_plot(folder / "gm_replica_ac.raw", "ac analysis")

    index = point_at(replica_ac)
    small = {label: -float(np.real(replica_ac[f"i(vd_{label})"][index])) for label in replicas}
    for label, value in small.items():
        if value <= 0:
            raise MeasurementError(f"replica {label} has a transconductance of {value:.3g} S, its operating point is wrong")
    gm = {name: small[f"{name.lower()}g"] for name in INPUT_PAIR}
    gmb = {name: small[f"{name.lower()}b"] for name in ("XM3", "XM4")}
    drain = {name: float(replica_op[f"i(vd_{name.lower()}g)"][0]) for name in INPUT_PAIR}

    eta = gmb["XM3"] / gm["XM3"]
    n = 1 + eta
    n4 = 1 + gmb["XM4"] / gm["XM4"]
    a = voltage_gain(ac, probe("y2", ota.ports), probe("x2", ota.ports))
    a1 = voltage_gain(ac, probe("y1", ota.ports), probe("x1", ota.ports))
    gm_pred = predicted_gm(n, a, gmb["XM3"])
    gm_ideal = ideal_gm(n, gmb["XM3"])
    gm_meas = transconductance(ac)
    gm_ecg, gm_emg = (transconductance(runs[selected][1]) for selected in (0, 1))
    if gm_ecg == 0:
        raise MeasurementError("the ECG transconductance is zero")
    _, ratio = worst([("M1", latch_ratio(a, gm["XM1"], n, gm["XM3"])),
                      ("M2", latch_ratio(a1, gm["XM2"], n4, gm["XM4"]))], badness=lambda value: value)

    source, gate, drain_node, bulk = (voltage(node) for node in (pair["XM3"].nodes[2], pair["XM3"].nodes[1],
                                                                 pair["XM3"].nodes[0], pair["XM3"].nodes[3]))
    figures = {
        "n": n,
        "eta": eta,
        "a": a,
        "gmb_ns": gmb["XM3"] * 1e9,
        "gm_pred_ns": gm_pred * 1e9,
        "gm_ideal_ns": gm_ideal * 1e9,
        "gm_meas_ns": gm_meas * 1e9,
        "gm_error_pct": 100 * (gm_meas - gm_pred) / gm_pred,
        "gm_ratio": gm_emg / gm_ecg,
        "latch_ratio": ratio,
        "m3_vsg_mv": 1e3 * (source - gate),
        "m3_vsd_mv": 1e3 * (source - drain_node),
        "m3_vsb_mv": 1e3 * (source - bulk),
        "m3_id_na": drain["XM3"] * 1e9,
        "m1_id_na": drain["XM1"] * 1e9,
    }
    return figures, misses(gm_meas, gm_pred, ratio)


def main():
    try:
        figures, found = measure(environment())
    except (MeasurementError, OSError) as error:
        print(f"gm: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"gm: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"misses = {len(found)}")
    for name, reason in found:
        print(f"miss: {name} {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
