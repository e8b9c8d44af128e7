#!/usr/bin/env python3
"""Type out the capacitor array of exg_core as one cap_cmim instance per unit."""
import argparse
import sys

UNIT = "w=11.5u l=11.5u"
INPUT_UNITS = 100
FEEDBACK_UNITS = 2
LOAD_UNITS = 16

# The kit model puts the unit's series resistance at the top plate. Every bottom
# plate faces an OTA node, because 18 S per unit on a node whose DC level rests
# on femtoampere currents leaves ngspice's operating point beyond double
# precision, and CL's top plates go to VSS for the same reason.
GROUPS = [
    # name, top plate, bottom plate, units
    ("CINP", "INP", "AP", INPUT_UNITS),
    ("CINN", "INN", "AN", INPUT_UNITS),
    ("CFP", "VREF", "AP", FEEDBACK_UNITS),
    ("CFN", "FB", "AN", FEEDBACK_UNITS),
    ("CL", "VSS", "OTAO", LOAD_UNITS),
]


def netlist():
    lines = [
        "* exg_caps: written by scripts/cap_array.py, do not edit",
        "* one 200 fF cap_cmim unit per instance, bottom plate on the OTA side",
        ".subckt exg_caps INP INN AP AN VREF FB OTAO VSS",
    ]
    for name, top, bottom, units in GROUPS:
        for index in range(units):
            lines.append(f"X{name}_{index} {top} {bottom} cap_cmim {UNIT}")
    lines.append(".ends exg_caps")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", help="file to write (default: standard output)")
    args = parser.parse_args()
    text = netlist()
    if args.output:
        with open(args.output, "w") as handle:
            handle.write(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
