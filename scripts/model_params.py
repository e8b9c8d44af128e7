#!/usr/bin/env python3
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gm import read_subcircuit, simulate, spice_number
from spice_raw import MeasurementError, read_plot

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
RANGES = {"ecg": 0, "emg": 1}

# capacitances are read near each range's upper edge, where the OTA's own
# output admittance adds to CL as the loop sees it (in EMG it takes about
# 1 pF off CL), and where the wells and pseudo-resistors are far below the
# capacitors
CAP_FREQUENCY = {0: 300.0, 1: 3000.0}
NOISE_START, NOISE_STOP = 0.1, 10e3
FIT_LOW, FIT_HIGH = 0.5, 2e3

# the model's order, with each name as printed and its scale to the printed unit
PARAMETERS = [
    ("GM_ECG", "gm_ecg_ns", 1e9),
    ("GM_EMG", "gm_emg_ns", 1e9),
    ("CIN", "cin_pf", 1e12),
    ("CF", "cf_pf", 1e12),
    ("CL_ECG", "cl_ecg_pf", 1e12),
    ("CL_EMG", "cl_emg_pf", 1e12),
    ("CP", "cp_pf", 1e12),
    ("R_EL", "r_el_mohm", 1e-6),
    ("G_P", "g_p_fs", 1e15),
    ("G_J", "g_j_ps", 1e12),
    ("TAU_S", "tau_s_s", 1.0),
    ("F_SERVO", "f_servo_hz", 1.0),
    ("Q_SERVO", "q_servo", 1.0),
    ("K_S_ECG", "k_s_ecg", 1.0),
    ("K_S_EMG", "k_s_emg", 1.0),
    ("GM_BUF_ECG", "gm_buf_ecg_ns", 1e9),
    ("GM_BUF_EMG", "gm_buf_emg_ns", 1e9),
    ("C_BUF", "c_buf_pf", 1e12),
    ("R_ISO", "r_iso_kohm", 1e-3),
    ("EN_WHITE_ECG", "en_white_ecg_nv_rthz", 1e9),
    ("EN_WHITE_EMG", "en_white_emg_nv_rthz", 1e9),
    ("EN_FLICKER_ECG", "en_flicker_ecg_nv_rthz", 1e9),
    ("EN_FLICKER_EMG", "en_flicker_emg_nv_rthz", 1e9),
    ("EN_JUNCTION_ECG", "en_junction_ecg_nv_rthz", 1e9),
    ("EN_JUNCTION_EMG", "en_junction_emg_nv_rthz", 1e9),
    ("IDD_ECG", "idd_ecg_na", 1e9),
    ("IDD_EMG", "idd_emg_na", 1e9),
]
SCALES = {name: scale for name, _, scale in PARAMETERS}
PRINTED = {name: printed for name, printed, _ in PARAMETERS}

# given once in the model although they move with the range: the ECG figure is
# written, and the EMG one printed beside it. C_BUF is taken in ECG alone,
# because in EMG the lag of the buffer's output conductance reads as a
# negative capacitance on its output.
ONCE = {"CP": "cp_emg_pf", "G_J": "g_j_emg_ps", "C_BUF": "c_buf_emg_pf"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# the sign-off command's own rule: any error voids a run. A singular matrix
# that gmin stepping then gets past is a warning only, and the op that
# follows is judged by its own lines. The block benches
# reach their point through a settling transient at slow_cold, as they do
# under the sign-off command; the channel decks here step gmin and sources
# alone, and their settling transient is off.
LOG_ERRORS = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
    r"no such command|is not a valid|unable to open|could not find|undefined parameter|"
    r"too (few|many) parameters|unknown (model|subckt|device)|no convergence",
    re.I | re.M)


# figures in logs

def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if not match:
            continue
        name, word = match[1].lower(), match[2]
        if not re.fullmatch(NUMBER, word):
            found.setdefault(name, []).append(None)
            continue
        found.setdefault(name, []).append(float(word))
    return found


def figure(text, name, source="log"):
    values = figures(text).get(name.lower())
    if not values:
        raise MeasurementError(f"{source}: no figure {name}")
    if any(value is None for value in values):
        raise MeasurementError(f"{source}: figure {name} is not a number")
    value = values[-1]
    if not math.isfinite(value):
        raise MeasurementError(f"{source}: figure {name} is {value}")
    # a measure and its echo print one value at two precisions
    if any(abs(other - value) > 1e-5 * max(abs(value), abs(other)) for other in values):
        raise MeasurementError(f"{source}: figure {name} is printed with different values")
    return value


def positive(value, what):
    if not value > 0:
        raise MeasurementError(f"{what} is {value:.4g}, not positive")
    return value


# decks

def _resolve(word, folder):
    path = Path(word.strip("\"'").replace("$ROOT", str(ROOT)))
    return path if path.is_absolute() else folder / path


def expand(path, cells, swaps=None, depth=0):
    """The lines of a deck with its includes in place and its own copies of the cells dropped."""
    swaps = swaps or {}
    path = Path(path)
    if depth > 8:
        raise MeasurementError(f"{path}: includes nest too deep")
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = []
    skipping = 0
    for line in path.read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if skipping:
            if keyword == ".subckt":
                skipping += 1
            elif keyword == ".ends":
                skipping -= 1
            continue
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() in cells:
            skipping = 1
            continue
        if keyword == ".include":
            if len(words) < 2:
                raise MeasurementError(f"{path}: .include without a file")
            target = _resolve(words[1], path.parent).resolve()
            target = swaps.get(target, target)
            lines += expand(target, cells, swaps, depth + 1)
            continue
        lines.append(line)
    if skipping:
        raise MeasurementError(f"{path}: a .subckt has no .ends")
    return lines


def body(path, cells, drop=(), keep=None, control=False, swaps=None):
    """A deck without its title and .end, less the top-level cards named in drop (or all but those in keep)."""
    lines = expand(path, cells, swaps)[1:]
    result = []
    found = set()
    inside = False
    skipping = False
    depth = 0
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".control":
            inside = True
        if inside:
            if keyword == ".endc":
                inside = False
            if control:
                result.append(line)
            continue
        if depth:
            depth += keyword == ".subckt"
            depth -= keyword == ".ends"
            if not skipping:
                result.append(line)
            continue
        if keyword == ".end":
            continue
        if keyword.startswith("+"):
            if not skipping:
                result.append(line)
            continue
        if keyword and not keyword.startswith("*"):
            chosen = keyword in drop or (keep is not None and keyword in keep)
            if chosen:
                found.add(keyword)
            skipping = keyword in drop or (keep is not None and not chosen)
            if keyword == ".subckt":
                name = words[1].lower() if len(words) > 1 else ""
                skipping = name in drop or (keep is not None and name not in keep)
                found |= {name} & (set(drop) | set(keep or ()))
                depth = 1
        if not skipping:
            result.append(line)
    if depth or inside:
        raise MeasurementError(f"{Path(path).name}: a .subckt or .control block is not closed")
    missing = sorted((set(drop) | set(keep or ())) - found)
    if missing:
        raise MeasurementError(f"{Path(path).name} has no card {missing[0]}")
    return result


def header_for(header, selected, folder):
    text = Path(header).read_text()
    line = f".param range={selected}"
    text, count = re.subn(r"(?im)^\.param\s+range\s*=.*$", line, text)
    if count == 0:
        text += f"\n{line}\n"
    if not re.search(r"(?im)^\.param\s+vdd\s*=", text):
        raise MeasurementError(f"{header}: no .param vdd")
    path = folder / f"header_{'ecg' if selected == 0 else 'emg'}.spice"
    path.write_text(text)
    return path


@dataclass
class Setting:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    cells: set

    def deck(self, title, selected, lines, control=()):
        text = [title, f'.include "{header_for(self.header, selected, self.folder)}"',
                f'.include "{self.netlist}"']
        text += list(lines) + list(control) + [".end", ""]
        return "\n".join(text)

    def run(self, stem, title, selected, lines, control=(), outputs=()):
        path = self.folder / f"{stem}.sp"
        simulate(path, self.deck(f"{title}, {self.corner}", selected, lines, control),
                 [self.folder / output for output in outputs], LOG_ERRORS)
        return path.with_suffix(".log").read_text(errors="replace"), path.with_suffix(".log")


def cell_names(netlist):
    return {match.lower() for match in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}


# measurements

IDEAL_BIAS = ("inbf", "xmnbf", "ipbf", "xmpbf", "inbr", "xmnbr", "ipbr", "xmpbr", "vemg")
CORE_LEVELS = ("vvref", "vap", "van", "vout", "vservop", "vservon")
# the channel's nets as the ac bench names them: VREF is a port of the channel
LEVELS = {"vref": "vref", "ap": "xch.ap", "an": "xch.an", "otao": "xch.otao", "servop": "xch.servop",
          "servon": "xch.servon", "nbf": "xch.nbf", "pbf": "xch.pbf", "nbr": "xch.nbr", "pbr": "xch.pbr"}
BIAS_LINES = ("nbf", "pbf", "nbr", "pbr")

LEVELS_CONTROL = """.control
set num_threads=1
optran 1 1 1 0 0 0
op
set filetype=ascii
write {raw}
.endc"""
CORE_PREFIX = "xch.xcore."


def channel_levels(setting, selected):
    """The core's terminal levels in the channel's own operating point, and its inner nodes' levels there."""
    lines = body(BENCHES / "ac.sp", setting.cells)
    raw = f"model_levels_{selected}.raw"
    setting.run(f"model_levels_{selected}", "exg_channel operating point", selected, lines,
                LEVELS_CONTROL.format(raw=raw).splitlines(), outputs=[raw])
    plot = read_plot(setting.folder / raw, "operating point")
    nodes = {}
    for name, vector in plot.vectors.items():
        node = name.lower()
        if node.startswith("v(") and node.endswith(")"):
            nodes[node[2:-1]] = float(np.real(vector[0]))
    missing = [node for node in LEVELS.values() if node not in nodes]
    if missing:
        raise MeasurementError(f"{raw}: the channel's operating point has no node {missing[0]}")
    levels = {net: nodes[node] for net, node in LEVELS.items()}
    levels["inner"] = {node[len(CORE_PREFIX):]: value for node, value in nodes.items() if node.startswith(CORE_PREFIX)}
    if not levels["inner"]:
        raise MeasurementError(f"{raw}: no node of the core in the channel's operating point")
    return levels


def core_fixture(setting, levels, core=None):
    """The core_gm bench with every port of the core at its level in the channel's own operating point."""
    drop = IDEAL_BIAS + CORE_LEVELS + (".nodeset",) + (("xcore",) if core else ())
    lines = body(BENCHES / "core_gm.sp", setting.cells, drop=drop)
    lines += [
        "* the bias lines at the levels that bias_gen gives them in the channel",
        *(f"v{net} {net} 0 {levels[net]:.6g}" for net in BIAS_LINES),
        "vemg emg 0 {range * vdd}",
        f"vvref vref 0 {levels['vref']:.6g}",
        f"vap ap 0 dc {levels['ap']:.6g} ac 0.5",
        f"van an 0 dc {levels['an']:.6g} ac 0.5 180",
        f"vout otao 0 {levels['otao']:.6g}",
        f"vservop servop 0 {levels['servop']:.6g}",
        f"vservon servon 0 {levels['servon']:.6g}",
        "* Newton starts from the channel's own solution, which the fixture repeats, and at slow_cold",
        "* still needs more than the usual thousand iterations to meet the femtoampere tolerance",
        ".options itl1=5000",
    ]
    lines += [f".nodeset v(xcore.{net})={value:.6g}" for net, value in sorted(levels["inner"].items())]
    return lines + list(core or ())


def core_gm(setting, selected, levels):
    # the bulk-driven inputs' Gm follows their DC level, which leakage moves by
    # tens of mV from VREF at slow_cold
    lines = core_fixture(setting, levels) + body(BENCHES / "core_gm.sp", setting.cells, keep=(), control=True)
    text, log = setting.run(f"model_core_gm_{selected}", "exg_core transconductance", selected, lines)
    return positive(figure(text, "gm_ns", log) * 1e-9, "the core's Gm")


CAP_CONTROL = """.control
set num_threads=1
optran 1 1 1 0 0 0
op
alter vap acmag=0
alter van acmag=0
alter vinn acmag=1
ac lin 1 {f} {f}
let cin = imag(i(van)) / (2 * pi * {f})
echo "cin_f = $&cin"
alter vinn acmag=0
alter vout acmag=1
ac lin 1 {f} {f}
let cf = imag(i(van)) / (2 * pi * {f})
let cotao = imag(-i(vout)) / (2 * pi * {f})
echo "cf_f = $&cf"
echo "cotao_f = $&cotao"
alter vout acmag=0
alter van acmag=1
alter van acphase=0
ac lin 1 {f} {f}
let can = imag(-i(van)) / (2 * pi * {f})
echo "can_f = $&can"
.endc"""


def core_caps(setting, selected, levels):
    core = [
        "* every terminal of the core held by a source, FB on OTAO and the input wells' junctions beside it, "
        "as in the channel",
        "vinp inp vref dc 0 ac 0",
        "vinn inn vref dc 0 ac 0",
        "xcore vdd 0 inp inn vref otao otao ap an pbr nbr nbf pbf emg servop servon exg_core",
        "xwells ap an 0 exg_wells",
        f'.include "{ROOT / "spice" / "exg_wells.spice"}"',
    ]
    lines = core_fixture(setting, levels, core)
    control = CAP_CONTROL.format(f=CAP_FREQUENCY[selected]).splitlines()
    text, log = setting.run(f"model_core_caps_{selected}", "exg_core capacitances", selected, lines, control)
    cin = positive(figure(text, "cin_f", log), "Cin")
    cf = positive(figure(text, "cf_f", log), "Cf")
    cl = positive(figure(text, "cotao_f", log) - cf, "the load at OTAO")
    cp = positive(figure(text, "can_f", log) - cin - cf, "the rest of AN's capacitance")
    return {"CIN": cin, "CF": cf, "CL": cl, "CP": cp}


WELL_CONTROL = """.control
set num_threads=1
optran 1 1 1 0 0 0
op
ac lin 1 10u 10u
let well_g = real(1 / v(ap))
echo "well_g_s = $&well_g"
.endc""".splitlines()


def well_conductance(setting, selected):
    swaps = {(BENCHES / "hints" / "ota.spice").resolve(): (BENCHES / "hints" / "core.spice").resolve()}
    lines = body(BENCHES / "ota_dc.sp", setting.cells, drop=("xota", "xrp", "xrn", "vjp", "vjn", "xcaps"),
                 swaps=swaps)
    lines += [
        "* the extracted core in place of the OTA, its pseudo-resistors and capacitors",
        "xcore vdd 0 inp inn vref otao fb ap an pbr nbr nbf pbf emg servop servon exg_core",
        "vinp inp vref 0",
        "vinn inn vref 0",
        "vfb fb otao 0",
    ]
    text, log = setting.run(f"model_well_{selected}", "exg_core input conductance in the channel's DC loop",
                            selected, lines, WELL_CONTROL)
    return positive(figure(text, "well_g_s", log), "the AP input's conductance")


def pseudo_conductance(setting):
    lines = body(BENCHES / "pseudo_res.sp", setting.cells, control=True)
    text, log = setting.run("model_pseudo_res", "pseudo-resistor resistance", 0, lines)
    return 1 / positive(figure(text, "r_tohm", log) * 1e12, "the pseudo-resistance")


SERVO_CONTROL = """.control
set num_threads=1
op
ac dec 20 1u 100k
let h = (v(servop) - v(servon)) / (v(otao) - v(vref))
set filetype=ascii
write {raw} h
.endc"""


def servo_response(frequency, response):
    """Integrator time constant, and the frequency and Q of the pole pair above its unity frequency."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 8 or frequency.shape != response.shape or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the servo's response has too few or unordered points")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise MeasurementError("the servo's response is not finite")
    magnitude = np.abs(response)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if below.size == 0:
        raise MeasurementError("the servo's response never falls through unity")
    i = below[0]
    fraction = np.log(magnitude[i]) / np.log(magnitude[i] / magnitude[i + 1])
    unity = frequency[i] * (frequency[i + 1] / frequency[i]) ** fraction
    tau = 1 / (2 * np.pi * unity)
    # phase against an ideal integrator of either sign, unwrapped from the unity frequency up
    phase = np.unwrap(np.angle(response))
    ideal = np.pi / 2 * np.sign(np.sin(phase[i]))
    excess = phase - (ideal + 2 * np.pi * np.round((phase[i] - ideal) / (2 * np.pi)))
    past = np.nonzero((np.arange(frequency.size) > i) & (excess <= -np.pi / 2))[0]
    if past.size == 0:
        # at 27 C and below the pair lies under the drive's own feedthrough,
        # which holds the phase up: put it at the sweep's end, with two real poles
        return tau, frequency[-1], 0.5
    j = past[0]
    fraction = (excess[j - 1] + np.pi / 2) / (excess[j - 1] - excess[j])
    pole = frequency[j - 1] * (frequency[j] / frequency[j - 1]) ** fraction
    gain = np.interp(np.log(pole), np.log(frequency), np.log(magnitude))
    quality = np.exp(gain) * 2 * np.pi * pole * tau
    return tau, pole, quality


def servo_transfer(setting):
    lines = body(BENCHES / "servo_block.sp", setting.cells)
    raw = "model_servo_block.raw"
    text, log = setting.run("model_servo_block", "dc_servo integrator", 0, lines,
                            SERVO_CONTROL.format(raw=raw).splitlines(), outputs=[raw])
    plot = read_plot(setting.folder / raw, "ac analysis")
    tau, pole, quality = servo_response(np.real(plot["frequency"]), plot["h"])
    return {"TAU_S": positive(tau, "the servo's R_s C_s"), "F_SERVO": positive(pole, "the servo's pole pair"),
            "Q_SERVO": positive(quality, "the Q of the servo's pole pair")}


def servo_gain(setting, selected):
    lines = body(BENCHES / "servo_range.sp", setting.cells, control=True)
    text, log = setting.run(f"model_servo_range_{selected}", "servo correction range", selected, lines)
    return positive(figure(text, "k_mean", log), "the servo's gain to the input")


def isolation_replica(netlist):
    buffer = read_subcircuit(Path(netlist).read_text(), "out_buf")
    resistors = [found for found in buffer.devices.values() if found.model == "rppd"]
    if len(resistors) != 1:
        raise MeasurementError(f"out_buf has {len(resistors)} rppd resistors, expected one")
    found = resistors[0]
    if len(found.nodes) != 3:
        raise MeasurementError(f"{found.name} in out_buf has {len(found.nodes)} nodes, expected three")
    parameters = {key.lower(): value for key, value in found.parameters.items()}
    for key in ("w", "l"):
        if key not in parameters:
            raise MeasurementError(f"{found.name} in out_buf gives no {key}")
    words = " ".join(f"{key}={spice_number(value):.6g}" for key, value in parameters.items())
    return f"xriso ra rb 0 {found.model} {words}"


BUFFER_CONTROL = """.control
set num_threads=1
op
ac lin 1 1 1
let gm_buf = real(i(vgsense))
let c_buf = imag(-i(vldrive)) / (2 * pi)
let g_out = real(-i(vldrive))
let r_iso = 1 / real(-i(vra))
echo "gm_buf_s = $&gm_buf"
echo "c_buf_f = $&c_buf"
echo "g_out_s = $&g_out"
echo "r_iso_ohm = $&r_iso"
.endc""".splitlines()


def output_buffer(setting, selected):
    lines = body(BENCHES / "ac.sp", setting.cells,
                 keep=(".options", "vdd", "vrange", "rrange", "crange", "ibias", "cibias", "xadc"))
    lines += [
        "xbias vdd 0 ibias range nbf pbf nbr pbr emg ecg bias_gen",
        "* transconductance, OUTA held at AC ground by a large capacitor, FB on OUTA as in the channel",
        "vgin gin 0 dc {vdd/2} ac 1",
        "xgm vdd 0 gin gouta gouta gout pbr ecg out_buf",
        "vgsense gouta ghold dc 0",
        "cghold ghold 0 1",
        "* load of the closed loop with the channel's ADC load, its output node driven through a large capacitor",
        "vlin lin 0 dc {vdd/2}",
        "xload vdd 0 lin outa outa out pbr ecg out_buf",
        "vldrive outa lhold dc 0 ac 1",
        "clhold lhold 0 1",
        "* isolation resistor alone, as out_buf draws it",
        "vra ra 0 dc {vdd/2} ac 1",
        "vrb rb 0 dc {vdd/2}",
        isolation_replica(setting.netlist),
    ]
    text, log = setting.run(f"model_out_buf_{selected}", "out_buf transconductance and load", selected, lines,
                            BUFFER_CONTROL)
    return {
        "GM_BUF": positive(figure(text, "gm_buf_s", log), "out_buf's Gm"),
        "C_BUF": positive(figure(text, "c_buf_f", log), "out_buf's load"),
        "R_ISO": positive(figure(text, "r_iso_ohm", log), "the isolation resistor"),
    }


def electrode_resistance():
    cards = {line.split()[0].lower(): line.split() for line in body(BENCHES / "ac.sp", set(), keep=("rsp", "rsn"))
             if line.strip() and not line.lstrip().startswith("*")}
    values = {name: spice_number(words[3]) for name, words in cards.items() if len(words) > 3}
    if set(values) != {"rsp", "rsn"}:
        raise MeasurementError("ac.sp: garbled electrode resistor card")
    if values["rsp"] != values["rsn"]:
        raise MeasurementError(f"ac.sp: electrode resistors differ ({values['rsp']:.4g}, {values['rsn']:.4g} ohm)")
    return positive(values["rsp"], "the electrode resistance")


NOISE_CONTROL = f""".control
set num_threads=1
optran 1 1 1 0 0 0
op
let idd = -i(vdd)
echo "idd_a = $&idd"
noise v(out) vsig dec 20 {NOISE_START} {NOISE_STOP}
setplot noise1
set filetype=ascii
write {{raw}} inoise_spectrum
.endc"""


def channel_noise(setting, selected):
    lines = body(BENCHES / "noise.sp", setting.cells)
    raw = f"model_noise_{selected}.raw"
    text, log = setting.run(f"model_noise_{selected}", "exg_channel input-referred noise density", selected, lines,
                            NOISE_CONTROL.format(raw=raw).splitlines(), outputs=[raw])
    plot = read_plot(setting.folder / raw, "noise spectral density")
    frequency = np.real(plot["frequency"])
    density = np.abs(plot["inoise_spectrum"])
    return positive(figure(text, "idd_a", log), "the supply current"), frequency, density


# noise fit

def _nnls(matrix, target):
    """Least squares with every coefficient at zero or above, by trying each set of free terms."""
    columns = matrix.shape[1]
    best = None
    for mask in range(1, 2 ** columns):
        free = [index for index in range(columns) if mask >> index & 1]
        solution, *_ = np.linalg.lstsq(matrix[:, free], target, rcond=None)
        if np.any(solution < 0):
            continue
        coefficients = np.zeros(columns)
        coefficients[free] = solution
        residual = float(np.sum((matrix @ coefficients - target) ** 2))
        if best is None or residual < best[0]:
            best = (residual, coefficients)
    if best is None:
        raise MeasurementError("no fit with non-negative terms")
    return best[1]


def noise_terms(frequency, density, start=NOISE_START, stop=NOISE_STOP):
    """White, 1/f and 1/f^2 densities at 1 Hz that fit the power density, each point by its relative error."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 6:
        raise MeasurementError("too few noise points to fit")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError("the noise density is not finite")
    if np.any(density <= 0) or np.any(frequency <= 0):
        raise MeasurementError("the noise density is not positive")
    if frequency.min() > start * 1.01 or frequency.max() < stop * 0.99:
        raise MeasurementError(f"the noise points span {frequency.min():.3g} to {frequency.max():.3g} Hz, "
                               f"not {start:g} to {stop:g} Hz")
    power = density ** 2
    matrix = np.column_stack([np.ones_like(frequency), 1 / frequency, 1 / frequency ** 2]) / power[:, None]
    white, flicker, junction = np.sqrt(_nnls(matrix, np.ones_like(frequency)))
    return white, flicker, junction


def noise_density(frequency, white, flicker, junction):
    frequency = np.asarray(frequency, dtype=float)
    return np.sqrt(white ** 2 + flicker ** 2 / frequency + junction ** 2 / frequency ** 2)


def fit_error_db(frequency, density, terms, low=FIT_LOW, high=FIT_HIGH):
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not np.any(inside):
        raise MeasurementError(f"no noise point within {low:g} to {high:g} Hz")
    ratio = noise_density(frequency[inside], *terms) / np.asarray(density, dtype=float)[inside]
    return float(np.max(np.abs(20 * np.log10(ratio))))


# the whole measurement

def measure(setting):
    values = {}
    extra = {}
    per_range = {}
    for tag, selected in RANGES.items():
        levels = channel_levels(setting, selected)
        found = {"GM": core_gm(setting, selected, levels)}
        found.update(core_caps(setting, selected, levels))
        found["G_AP"] = well_conductance(setting, selected)
        found["K_S"] = servo_gain(setting, selected)
        found.update(output_buffer(setting, selected))
        found["IDD"], frequency, density = channel_noise(setting, selected)
        terms = noise_terms(frequency, density)
        found["EN_WHITE"], found["EN_FLICKER"], found["EN_JUNCTION"] = terms
        extra[f"noise_fit_{tag}_db"] = fit_error_db(frequency, density, terms)
        per_range[tag] = found

    g_p = pseudo_conductance(setting)
    for tag in RANGES:
        g_j = per_range[tag]["G_AP"] - g_p
        per_range[tag]["G_J"] = positive(g_j, f"the well conductance in {tag.upper()} (the AP input less G_P)")

    ecg, emg = per_range["ecg"], per_range["emg"]
    values["GM_ECG"], values["GM_EMG"] = ecg["GM"], emg["GM"]
    for name in ("CIN", "CF", "CP"):
        values[name] = ecg[name]
    values["CL_ECG"], values["CL_EMG"] = ecg["CL"], emg["CL"]
    values["R_EL"] = electrode_resistance()
    values["G_P"] = g_p
    values["G_J"] = ecg["G_J"]
    values.update(servo_transfer(setting))
    values["K_S_ECG"], values["K_S_EMG"] = ecg["K_S"], emg["K_S"]
    values["GM_BUF_ECG"], values["GM_BUF_EMG"] = ecg["GM_BUF"], emg["GM_BUF"]
    values["C_BUF"], values["R_ISO"] = ecg["C_BUF"], ecg["R_ISO"]
    for kind in ("WHITE", "FLICKER", "JUNCTION"):
        values[f"EN_{kind}_ECG"], values[f"EN_{kind}_EMG"] = ecg[f"EN_{kind}"], emg[f"EN_{kind}"]
    values["IDD_ECG"], values["IDD_EMG"] = ecg["IDD"], emg["IDD"]

    for name, printed in ONCE.items():
        extra[printed] = emg[name] * SCALES[name]

    ordered = {name: values[name] for name, _, _ in PARAMETERS}
    for name, value in ordered.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    return ordered, extra


def write_parameters(values, folder, run):
    lines = [f"// generated by scripts/model_params.py, {run}; do not edit"]
    entries = [f"  .{name}({value:.6e})" for name, value in values.items()]
    lines += [entry + ("," if index < len(entries) - 1 else "") for index, entry in enumerate(entries)]
    (folder / "params.svh").write_text("\n".join(lines) + "\n")
    text = [f"# generated by scripts/model_params.py, {run}"]
    text += [f"{name} = {value:.6e}" for name, value in values.items()]
    (folder / "model_params.txt").write_text("\n".join(text) + "\n")


def setting_from_environment():
    told = {key: os.environ.get(f"SIGNOFF_{key.upper()}") for key in ("header", "netlist", "dir", "corner", "vdd",
                                                                     "temp")}
    for key in ("header", "netlist", "dir"):
        if not told[key]:
            raise MeasurementError(f"SIGNOFF_{key.upper()} is not set")
    netlist = Path(told["netlist"]).resolve()
    if not netlist.is_file():
        raise MeasurementError(f"{netlist}: no such netlist")
    cells = cell_names(netlist)
    for cell in ("exg_core", "epfp_ota", "pseudo_res", "dc_servo", "out_buf", "vref_buf", "bias_gen"):
        if cell not in cells:
            raise MeasurementError(f"{netlist} has no subcircuit {cell}")
    corner = told["corner"] or "unnamed corner"
    run = corner + "".join(f", {told[key]} {unit}" for key, unit in (("vdd", "V"), ("temp", "C")) if told[key])
    folder = Path(told["dir"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return Setting(Path(told["header"]).resolve(), netlist, folder, run, cells)


def report(values, extra):
    for name, value in values.items():
        print(f"{PRINTED[name]} = {value * SCALES[name]:.6g}")
    for name, value in extra.items():
        print(f"{name} = {value:.6g}")


def main():
    try:
        setting = setting_from_environment()
        values, extra = measure(setting)
        write_parameters(values, setting.folder, f"measured at {setting.corner}")
    except (MeasurementError, OSError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    report(values, extra)
    return 0


if __name__ == "__main__":
    sys.exit(main())
