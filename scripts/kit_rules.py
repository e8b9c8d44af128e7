#!/usr/bin/env python3
"""Measure two of the kit's rules on a drawn GDS, apart from the kit's own deck.

LU.b: every part of an N+ active area outside an n-well lies within 20 um of a
substrate tie (a contacted P+ active area outside an n-well). The script prints
the largest distance from any such N+ area to its nearest tie, and the number of
areas beyond 20 um. A tie guards against latch-up only when it is on ground, so
the script also reads the extracted netlist of the same layout and counts the
NMOS devices whose bulk is not the ground port.

Wide-metal spacing: beside a line wider than 0.3 um on Metal1, or 0.39 um on
Metal2 to Metal5, the space is at least 0.22 um (Metal1) or 0.24 um (Metal2 to
Metal5) over a parallel run above 1 um, and 0.6 um on Metal2 to Metal5 where
both the width and the run pass 10 um; on TopMetal2, beside a line wider than
5 um, 5 um over a run above 50 um.

Prints each figure as "name = number", and exits non-zero when a file or its
top cell can't be read.
"""
import argparse
import math
import sys

import klayout.db as db

from gm import read_subcircuit
from spice_raw import MeasurementError

# SG13G2 GDS layers (layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
          "topmetal2": (134, 0)}

LU_B_UM = 20.0
# resolution of the distance figure, and the corners of the disc that stands for a reach
LU_B_STEP_UM = 0.05
DISC_CORNERS = 64
NMOS_MODELS = ("sg13_lv_nmos", "sg13_hv_nmos")
# name: (layer, wider than, space, run above); the 0.6 um rule also needs the width past 10 um
WIDE_RULES = [
    ("m1_wide", "metal1", 0.3, 0.22, 1.0),
    ("m2_wide", "metal2", 0.39, 0.24, 1.0),
    ("m3_wide", "metal3", 0.39, 0.24, 1.0),
    ("m4_wide", "metal4", 0.39, 0.24, 1.0),
    ("m5_wide", "metal5", 0.39, 0.24, 1.0),
    ("m2_wide10", "metal2", 10.0, 0.6, 10.0),
    ("m3_wide10", "metal3", 10.0, 0.6, 10.0),
    ("m4_wide10", "metal4", 10.0, 0.6, 10.0),
    ("m5_wide10", "metal5", 10.0, 0.6, 10.0),
    ("tm2_wide", "topmetal2", 5.0, 5.0, 50.0),
]


class RuleError(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"can't read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def um(layout, value):
    return int(round(value / layout.dbu))


def disc(layout, radius):
    """A polygon inscribed in a circle of the radius, so that a reach never passes it."""
    points = [db.Point(round(um(layout, radius) * math.cos(2 * math.pi * k / DISC_CORNERS)),
                       round(um(layout, radius) * math.sin(2 * math.pi * k / DISC_CORNERS)))
              for k in range(DISC_CORNERS)]
    return db.Polygon(points)


def lu_b_areas(layout, top):
    activ = region(layout, top, ACTIV)
    nwell = region(layout, top, NWELL)
    psd = region(layout, top, PSD)
    cont = region(layout, top, CONT)
    outside = activ - nwell
    nplus = outside - psd
    ties = (outside & psd).interacting(cont)
    return nplus, ties


def beyond(layout, nplus, ties, distance):
    """Parts of the N+ areas farther than distance from every tie."""
    if ties.is_empty():
        return nplus
    return nplus - ties.minkowski_sum(disc(layout, distance))


def lu_b_distance(layout, nplus, ties):
    """Largest distance from any N+ area outside a well to its nearest tie, rounded up to the step."""
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        raise RuleError("N+ areas outside a well and no substrate tie")
    box = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.ceil(math.hypot(box.width(), box.height()) * layout.dbu / LU_B_STEP_UM)) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(layout, nplus, ties, middle * LU_B_STEP_UM).is_empty():
            high = middle
        else:
            low = middle
    return round(high * LU_B_STEP_UM, 3)


def wide_space(layout, top, layer, wider, space, run):
    """Pairs of facing edges closer than space, over a run above run, where one side is wider than wider."""
    metal = region(layout, top, METALS[layer])
    if metal.is_empty():
        return []
    half = um(layout, wider / 2) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    pairs = metal.space_check(um(layout, space), False, db.Metrics.Projection, None, um(layout, run))
    wide_edges = wide.edges()
    found = []
    for pair in pairs.each():
        sides = db.Edges([pair.first, pair.second])
        if not sides.interacting(wide_edges).is_empty() or not sides.inside_part(wide).is_empty():
            found.append(pair)
    return found


def measure(path):
    layout, top = load(path)
    nplus, ties = lu_b_areas(layout, top)
    figures = {"lu_b_um": lu_b_distance(layout, nplus, ties),
               "lu_b_violations": beyond(layout, nplus, ties, LU_B_UM).count()}
    for name, layer, wider, space, run in WIDE_RULES:
        figures[f"{name}_violations"] = len(wide_space(layout, top, layer, wider, space, run))
    figures["wide_space_violations"] = sum(figures[f"{rule[0]}_violations"] for rule in WIDE_RULES)
    return figures


def untied_nmos(path, cell, ground="VSS"):
    """NMOS devices of the cell in a SPICE netlist whose bulk is not the ground net."""
    try:
        subcircuit = read_subcircuit(open(path).read(), cell)
    except OSError as error:
        raise RuleError(f"can't read {path}: {error.strerror}")
    except MeasurementError as error:
        raise RuleError(f"{path}: {error}")
    return sum(device.nodes[3] != ground.lower() for device in subcircuit.devices.values()
               if device.model in NMOS_MODELS and len(device.nodes) == 4)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--netlist", help="the extracted netlist of the same layout")
    parser.add_argument("--cell", default="exg_core", help="its subcircuit")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.gds)
        if args.netlist is not None:
            figures["untied_nmos"] = untied_nmos(args.netlist, args.cell)
    except RuleError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
