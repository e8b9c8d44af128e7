from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


class RawFileError(MeasurementError):
    pass


# raw files

@dataclass
class Plot:
    source: str
    name: str
    vectors: dict
    columns: list = field(default_factory=list)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise RawFileError(f"{self.source}: plot '{self.name}' has no vector {name}")
        return self.vectors[key]


def _value(text, is_complex, where):
    try:
        if is_complex:
            real, imaginary = text.split(",")
            number = complex(float(real), float(imaginary))
        elif "," in text:
            raise ValueError
        else:
            number = float(text)
    except ValueError:
        raise RawFileError(f"{where}: '{text}' is not a {'complex' if is_complex else 'real'} number") from None
    if not np.isfinite(number):
        raise RawFileError(f"{where}: value {text} is not finite")
    return number


def _read_plot(source, lines, start):
    header = {}
    position = start
    if not lines[position].startswith("Title:"):
        raise RawFileError(f"{source}:{position + 1}: expected 'Title:', found '{lines[position][:40]}'")
    while True:
        if position >= len(lines):
            raise RawFileError(f"{source}: header ends before 'Variables:'")
        line = lines[position]
        position += 1
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{source}:{position}: garbled header line '{line[:40]}'")
        if key == "Variables":
            break
        header[key.strip()] = value.strip()

    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise RawFileError(f"{source}: header has no '{key}'")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except ValueError:
        raise RawFileError(f"{source}: garbled variable or point count") from None
    if count < 1 or points < 1:
        raise RawFileError(f"{source}: plot '{header['Plotname']}' is empty")
    is_complex = "complex" in header["Flags"].split()

    names = []
    for index in range(count):
        if position >= len(lines):
            raise RawFileError(f"{source}: variable list ends after {index} of {count}")
        # split on tabs first, because OSDI generator names can hold spaces ("body 1/f noise")
        words = [word.strip() for word in lines[position].split("\t") if word.strip()]
        if len(words) < 3:
            words = lines[position].split()
        position += 1
        if len(words) < 3 or words[0] != str(index):
            raise RawFileError(f"{source}:{position}: garbled variable line '{lines[position - 1].strip()[:40]}'")
        names.append(words[1].lower())

    if position >= len(lines):
        raise RawFileError(f"{source}: ends before its values")
    marker = lines[position].strip()
    position += 1
    if marker == "Binary:":
        raise RawFileError(f"{source}: binary raw file, write it with 'set filetype=ascii'")
    if marker != "Values:":
        raise RawFileError(f"{source}:{position}: expected 'Values:', found '{marker[:40]}'")

    table = np.zeros((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        for index in range(count):
            # ngspice puts a blank line between the points of a plot
            while index == 0 and position < len(lines) and not lines[position].strip():
                position += 1
            if position >= len(lines):
                raise RawFileError(f"{source}: truncated after {point} of {points} points")
            words = lines[position].split()
            position += 1
            where = f"{source}:{position}"
            if index == 0:
                if len(words) != 2 or words[0] != str(point):
                    raise RawFileError(f"{where}: expected point {point}, found '{lines[position - 1].strip()[:40]}'")
                words = words[1:]
            elif len(words) != 1:
                raise RawFileError(f"{where}: garbled value line '{lines[position - 1].strip()[:40]}'")
            table[point, index] = _value(words[0], is_complex, where)

    # a name can repeat (psp103 has two "flicker" generators per device), so columns keeps every one
    vectors = {}
    columns = []
    for index, name in enumerate(names):
        vectors.setdefault(name, table[:, index])
        columns.append((name, table[:, index]))
    return Plot(str(source), header["Plotname"], vectors, columns), position


def read_raw(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such raw file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RawFileError(f"{path}: unreadable raw file ({error})") from None
    lines = text.splitlines()
    plots = []
    position = 0
    while position < len(lines):
        if lines[position].strip():
            plot, position = _read_plot(path, lines, position)
            plots.append(plot)
        else:
            position += 1
    if not plots:
        raise RawFileError(f"{path}: empty raw file")
    return plots


def read_plot(path, kind):
    found = [plot for plot in read_raw(path) if kind.lower() in plot.name.lower()]
    if len(found) != 1:
        raise RawFileError(f"{path}: expected one '{kind}' plot, found {len(found)}")
    return found[0]
