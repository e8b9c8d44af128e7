#!/usr/bin/env python3
"""Write the datasheet's table of figures from the sign-off runs in build/signoff."""
import argparse
import csv
import datetime
import fnmatch
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RANGES = {0: "ECG", 1: "EMG"}
TYPICAL = "tt"

# what each bench simulates, in one place: the channel benches and core_gm run
# the extracted core, the block benches take cells apart on their schematics,
# model is the model against the extracted channel, and a cell's own figures
# (exg_core.area_um2) are measured on the drawn layout
SOURCES = {
    "model": "model",
    "ac": "extracted",
    "noise": "extracted",
    "loop": "extracted",
    "loop_servo": "extracted",
    "power": "extracted",
    "tran": "extracted",
    "cmrr": "extracted",
    "core_gm": "extracted",
    "exg_core": "drawn",
    "kit_rules": "drawn",
    "ota_dc": "schematic",
    "servo": "schematic",
    "servo_range": "schematic",
    "gm": "schematic",
    "followers": "schematic",
    "bias": "schematic",
    "pseudo_res": "schematic",
    "loop_buffer": "schematic",
    "loop_vref": "schematic",
}

WHERE = re.compile(r"^(?P<corner>\w+)(?P<params>(?: \w+=[^ ,]+)*)(?: sample (?P<sample>\d+))?"
                   r"(?:, (?P<statistic>.+))?$")
PRINTED = re.compile(r"^\s*(?P<name>\w+)\s*=\s*(?P<value>[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class DatasheetError(Exception):
    pass


@dataclass
class Value:
    value: float
    corner: str
    label: str
    range: int = None
    sample: int = None
    statistic: str = None

    @property
    def nominal(self):
        return self.sample is None and self.statistic is None


@dataclass
class Run:
    name: str
    folder: Path
    config: dict
    date: str
    verdict: str
    values: dict


# configuration

def read_toml(root, path, depth=0):
    if depth > 8:
        raise DatasheetError(f"{path}: includes nest too deep")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from error
    included = data.get("include", [])
    parts = []
    for item in [included] if isinstance(included, str) else included:
        parts += read_toml(root, root / item, depth + 1)
    return parts + [data]


def load_config(root, name):
    path = root / "signoff" / f"{name}.toml"
    config = {"name": name, "path": path, "corner": [], "spec": [], "bench": []}
    for data in read_toml(root, path):
        for key in ("corner", "spec", "bench"):
            config[key] += data.get(key, [])
    config["corners"] = [corner["name"] for corner in config["corner"]]
    config["benches"] = {bench["name"] for bench in config["bench"]}
    config["rows"] = {row["name"]: row for row in config["spec"]}
    return config


def row_ranges(row):
    ranges = row.get("at", {}).get("range")
    if ranges is None:
        return [None]
    return ranges if isinstance(ranges, list) else [ranges]


def source_of(row):
    owner = row["figure"].split(".", 1)[0]
    if owner not in SOURCES:
        raise DatasheetError(f"row {row['name']}: no netlist is known for {owner}")
    return SOURCES[owner]


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"{low:g} or more"
    if high is not None:
        return f"{high:g} or less"
    return ""


def within(row, value):
    return (row.get("min") is None or value >= row["min"]) and (row.get("max") is None or value <= row["max"])


# run record

def parse_where(text, row, config, is_cell):
    if is_cell:
        return Value(math.nan, None, "")
    match = WHERE.match(text)
    if not match or match["corner"] not in config["corners"]:
        raise DatasheetError(f"row {row['name']}: cannot read where '{text}'")
    params = dict(item.split("=", 1) for item in match["params"].split())
    value = Value(math.nan, match["corner"], match["corner"])
    if "range" in params:
        try:
            level = float(params.pop("range"))
        except ValueError as error:
            raise DatasheetError(f"row {row['name']}: cannot read where '{text}'") from error
        if level not in RANGES:
            raise DatasheetError(f"row {row['name']}: no range {level} in '{text}'")
        value.range = int(level)
    if params:
        value.label += " " + " ".join(f"{key}={item}" for key, item in params.items())
    if match["sample"]:
        value.sample = int(match["sample"])
        value.label += f", sample {value.sample}"
    if match["statistic"]:
        value.statistic = match["statistic"]
        value.label += f", {value.statistic}"
    if value.range not in row_ranges(row):
        raise DatasheetError(f"row {row['name']}: '{text}' is outside the row's ranges")
    return value


def read_values(path, config):
    values = {}
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from error
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: not a values table (header {lines[0] if lines else 'missing'})")
    for index, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5:
            raise DatasheetError(f"{path}:{index}: {len(fields)} fields, not 5")
        name, where, text, unit, _ = fields
        row = config["rows"].get(name)
        if row is None:
            raise DatasheetError(f"{path}:{index}: row {name} is not in {config['path'].name}")
        if unit != row.get("unit", ""):
            raise DatasheetError(f"{path}:{index}: unit '{unit}' for row {name} in {row.get('unit', '')}")
        is_cell = row["figure"].split(".", 1)[0] not in config["benches"]
        try:
            value = parse_where(where, row, config, is_cell)
        except DatasheetError as error:
            raise DatasheetError(f"{path}:{index}: {error}") from error
        try:
            value.value = float(text)
        except ValueError as error:
            raise DatasheetError(f"{path}:{index}: value '{text}' is not a number") from error
        if not math.isfinite(value.value):
            raise DatasheetError(f"{path}:{index}: value '{text}' is not finite")
        values.setdefault(name, []).append(value)
    return values


def read_run(root, name, folder):
    report_path = folder / "report.json"
    try:
        report = json.loads(report_path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{report_path}: {error}") from error
    if not isinstance(report, dict) or report.get("name") != name or "verdict" not in report:
        raise DatasheetError(f"{report_path}: not the report of a run of signoff/{name}.toml")
    config = load_config(root, name)
    # the report has no date of its own; it is written when the run ends
    stamp = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    values = read_values(folder / "spec" / "values.csv", config)
    return Run(name, folder, config, stamp.date().isoformat(), report["verdict"], values)


def printed(log):
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match:
            values.setdefault(match["name"], float(match["value"]))
    return values


def printed_value(run, bench, name, range_):
    folders = [TYPICAL] if range_ is None else [f"{TYPICAL}_range_{range_}", f"{TYPICAL}_range_{range_}.0"]
    for folder in folders:
        for log in ("run.log", "post.log"):
            path = run.folder / "spec" / bench / folder / log
            value = printed(path).get(name) if path.is_file() else None
            if value is not None:
                return value
    return None


def nominal_value(run, row, range_):
    # a row judged on samples alone, or at other corners, takes its typical from
    # the nominal run of its figure at tt: another row's value, or else what
    # that run printed
    for other in run.config["spec"]:
        if other["figure"] != row["figure"]:
            continue
        for value in run.values.get(other["name"], []):
            if value.corner == TYPICAL and value.range == range_ and value.nominal:
                return value.value
    bench, name = row["figure"].split(".", 1)
    return printed_value(run, bench, name, range_)


# pending list

def read_pending(path):
    pending = []
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from error
    for index, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) != 2:
            raise DatasheetError(f"{path}:{index}: a pending row needs a key and a reason")
        pending.append((fields[0], fields[1].strip()))
    return pending


def pending_reason(pending, config, row):
    key = f"{config}:spec:{row}"
    for pattern, reason in pending:
        if fnmatch.fnmatchcase(key, pattern):
            return reason
    return None


# table

def number(value):
    if value == 0:
        return "0"
    if value == round(value) and abs(value) < 1e6:
        return str(int(round(value)))
    magnitude = math.floor(math.log10(abs(value)))
    if magnitude >= 6 or magnitude < -4:
        return f"{value:.4g}"
    return f"{value:.{max(0, 3 - magnitude)}f}"


def rst(words):
    words = re.sub(r"([\\*`|])", r"\\\1", words)
    return re.sub(r"_(?=\W|$)", r"\\_", words)


def summarize(run, row, range_, values):
    line = {"row": row, "run": run, "range": range_, "values": values}
    if not values:
        return line
    if values[0].corner is None:
        line["typical"] = values[0].value
        line["min"] = line["max"] = None
    else:
        line["min"] = min(values, key=lambda value: value.value)
        line["max"] = max(values, key=lambda value: value.value)
        nominal = [value for value in values if value.corner == TYPICAL and value.nominal]
        line["typical"] = nominal[0].value if nominal else nominal_value(run, row, range_)
    line["met"] = all(within(row, value.value) for value in values)
    return line


def cell_at(value):
    if value is None:
        return "—"
    return f"{number(value.value)} ({value.label})" if value.label else number(value.value)


def build(runs, pending):
    lines, reasons, problems = [], [], []
    for run in runs:
        for row in run.config["spec"]:
            source_of(row)
            values = run.values.get(row["name"], [])
            row_lines = [summarize(run, row, range_, [value for value in values if value.range == range_])
                         for range_ in row_ranges(row)]
            reason = pending_reason(pending, run.name, row["name"])
            ran = all(line["values"] for line in row_lines)
            met = ran and all(line["met"] for line in row_lines)
            if not met and not row.get("stretch"):
                if reason is None:
                    what = "has no value in the run" if not ran else "is not met"
                    problems.append(f"{run.name}: row {row['name']} {what} and is not in the pending list")
                else:
                    reasons.append((run.name, row["name"], reason))
            elif not ran and row.get("stretch"):
                if reason is None:
                    problems.append(f"{run.name}: stretch row {row['name']} has no value in the run "
                                    "and is not in the pending list")
                else:
                    reasons.append((run.name, row["name"], reason))
            lines += row_lines
    return lines, reasons, problems


def status_of(line):
    if not line["values"]:
        status = "not run"
    else:
        status = "met" if line["met"] else "not met"
    return status + (" (stretch)" if line["row"].get("stretch") else "")


def table_cells(line):
    row, run = line["row"], line["run"]
    cells = [f"``{row['name']}``", rst(row.get("about", "")),
             RANGES.get(line["range"], "both")]
    if not line["values"]:
        cells += ["not run"] * 3
    else:
        typical = line.get("typical")
        cells += [cell_at(line["min"]), "—" if typical is None else number(typical), cell_at(line["max"])]
    owner = row["figure"].split(".", 1)[0]
    made = f"{run.name} {owner}" if owner in run.config["benches"] else f"{run.name} layout"
    cells += [limit_text(row), row.get("unit", ""), source_of(row), made, status_of(line)]
    return cells


def list_table(header, rows, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + rows:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return out


def notes(lines):
    out = []
    sampled = sorted({line["row"]["name"] for line in lines
                      if any(value.sample is not None for value in line["values"])})
    if sampled:
        out.append("Rows judged on fixed-seed mismatch samples (" + ", ".join(f"``{name}``" for name in sampled)
                   + ") give the minimum and maximum over all samples, and the typical is the nominal run's "
                   "value of the same figure at tt.")
    missing = sorted({line["row"]["name"] for line in lines
                      if line["values"] and line.get("typical") is None})
    if missing:
        out.append("The run holds no nominal value at tt for " + ", ".join(f"``{name}``" for name in missing)
                   + ", so the typical is left blank.")
    statistics = sorted({(line["row"]["name"], value.statistic) for line in lines
                         for value in line["values"] if value.statistic})
    for name, statistic in statistics:
        out.append(f"``{name}`` is judged as {rst(statistic)}, so its minimum and maximum are the mean "
                   "less and plus that spread.")
    out.append("The netlist column gives what was simulated. Extracted is the channel, or the core alone, with "
               "``exg_core`` extracted from the drawn layout and the other blocks as schematics. Schematic is a "
               "block bench on the cells' schematics. Drawn is measured on the layout itself, and model is the "
               "model against the extracted channel.")
    out.append("Stretch rows are printed but gate nothing.")
    return [paragraph for note in out for paragraph in (note, "")]


def render(runs, lines, reasons):
    described = " and ".join(f"signoff run signoff/{run.name}.toml ({run.date}, {run.verdict})" for run in runs)
    out = [f".. Generated by scripts/datasheet_table.py from {described}. Do not edit.", ""]
    out.append("Figures are from " + " and ".join(
        f"``signoff run signoff/{run.name}.toml`` of {run.date} (verdict {run.verdict})" for run in runs) + ".")
    out.append("")
    header = ["Row", "Figure", "Range", "Minimum", "Typical (tt)", "Maximum", "Limit", "Unit", "Netlist",
              "Run", "Status"]
    out += list_table(header, [table_cells(line) for line in lines], [8, 22, 5, 12, 7, 12, 7, 5, 7, 8, 7])
    out.append("")
    out += notes(lines)
    if reasons:
        out += ["Rows not met, and rows not run, with the reason that ``signoff/pending`` gives:", ""]
        out += list_table(["Row", "Reason"], [[f"``{name}`` ({config})", rst(reason)]
                                              for config, name, reason in reasons], [15, 85])
        out.append("")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, default=ROOT, help="project root with signoff/")
    parser.add_argument("--runs", type=Path, help="folder of the runs (default ROOT/build/signoff)")
    parser.add_argument("--run", action="append", default=[], metavar="NAME=FOLDER",
                        help="another folder for one configuration's run")
    parser.add_argument("--out", type=Path, help="default ROOT/doc/datasheet_table.rst")
    args = parser.parse_args(argv)
    runs_folder = args.runs or args.root / "build" / "signoff"
    out = args.out or args.root / "doc" / "datasheet_table.rst"
    try:
        folders = dict(item.split("=", 1) for item in args.run)
    except ValueError:
        print("datasheet_table: --run takes NAME=FOLDER", file=sys.stderr)
        return 2

    try:
        names = sorted(path.stem for path in (args.root / "signoff").glob("*.toml")
                       if not path.name.endswith(".limits.toml"))
        if not names:
            raise DatasheetError(f"no configuration in {args.root / 'signoff'}")
        unknown = set(folders) - set(names)
        if unknown:
            raise DatasheetError(f"no configuration {', '.join(sorted(unknown))}")
        runs = [read_run(args.root, name, Path(folders.get(name, runs_folder / name))) for name in names]
        pending = read_pending(args.root / "signoff" / "pending")
        lines, reasons, problems = build(runs, pending)
    except DatasheetError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(runs, lines, reasons))
    for problem in problems:
        print(f"datasheet_table: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
