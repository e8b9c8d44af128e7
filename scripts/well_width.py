#!/usr/bin/env python3
"""Sum the device width in each input well of epfp_ota, from the cells of a bench run."""
import os
import sys
from pathlib import Path

from gm import read_subcircuit, spice_number
from spice_raw import MeasurementError

OTA = "epfp_ota"
WELLS = ("ap", "an")


def well_widths(text, cell=OTA):
    subcircuit = read_subcircuit(text, cell)
    for well in WELLS:
        if well not in subcircuit.ports:
            raise MeasurementError(f"{cell} has no port {well.upper()}")
    widths = {well: 0.0 for well in WELLS}
    for found in subcircuit.devices.values():
        if "pmos" not in found.model or len(found.nodes) != 4:
            continue
        bulk = found.nodes[3]
        if bulk not in widths:
            continue
        if "w" not in {key.lower() for key in found.parameters}:
            raise MeasurementError(f"{found.name} gives no width")
        width = spice_number({key.lower(): value for key, value in found.parameters.items()}["w"])
        widths[bulk] += width * 1e6
    empty = [well.upper() for well, width in widths.items() if width <= 0]
    if empty:
        raise MeasurementError(f"no device of {cell} sits in the {', '.join(empty)} well")
    return widths


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "cells.spice"
    try:
        if not path.is_file():
            raise MeasurementError(f"{path}: no such netlist")
        widths = well_widths(path.read_text())
    except MeasurementError as error:
        print(f"well_width: {error}", file=sys.stderr)
        return 1
    for well, width in widths.items():
        print(f"well_width_{well}_um = {width:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
