import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from spice_raw import MeasurementError  # noqa: E402
from well_width import well_widths  # noqa: E402

NETLIST = """\
.subckt epfp_ota VDD VSS AP AN OTAO
XM1 X1 Y2 T AN sg13_lv_pmos w=60u l=0.5u ng=6 m=1
XM2 X2 Y1 T AP sg13_lv_pmos w=40u l=0.5u ng=4 m=1
XM3 F1 VG1 X1 AP sg13_lv_pmos w=150u l=0.5u ng=15 m=1
+ as=0
XM5 VG1 VG1 VREF AN sg13_lv_pmos w=14u l=0.5u ng=1 m=1
XMS1 VDD X1 Y1 VSS sg13_lv_nmos w=45u l=1u ng=3 m=1
XMT T PBR VDD VDD sg13_lv_pmos w=48u l=2u ng=24 m=1
.ends
"""


def test_known_widths():
    widths = well_widths(NETLIST)
    assert widths["ap"] == pytest.approx(190)
    assert widths["an"] == pytest.approx(74)


def test_bulk_swapped_moves_width():
    swapped = NETLIST.replace("XM3 F1 VG1 X1 AP", "XM3 F1 VG1 X1 AN")
    widths = well_widths(swapped)
    assert widths["ap"] == pytest.approx(40)
    assert widths["an"] == pytest.approx(224)


def test_empty_well_fails():
    with pytest.raises(MeasurementError):
        well_widths(NETLIST.replace(" AP sg13", " VDD sg13"))


def test_missing_cell_fails():
    with pytest.raises(MeasurementError):
        well_widths(NETLIST.replace("epfp_ota", "other_cell"))


def test_missing_or_garbled_netlist_fails(tmp_path):
    script = ROOT / "scripts" / "well_width.py"
    missing = subprocess.run([sys.executable, str(script)], env={"SIGNOFF_DIR": str(tmp_path)},
                             capture_output=True, text=True)
    assert missing.returncode != 0
    (tmp_path / "cells.spice").write_text(".subckt epfp_ota VDD AP AN\nXM1 X1 Y2 T AN sg13_lv_pmos w=sixty\n.ends\n")
    garbled = subprocess.run([sys.executable, str(script)], env={"SIGNOFF_DIR": str(tmp_path)},
                             capture_output=True, text=True)
    assert garbled.returncode != 0
    assert "well_width_" not in garbled.stdout
