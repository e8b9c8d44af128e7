import math
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import kit_rules  # noqa: E402


def gds(path, shapes, tops=1):
    """Write a GDS with shapes [(layer, datatype, x1, y1, x2, y2)] in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for extra in range(tops - 1):
        layout.create_cell(f"other{extra}")
    for layer, datatype, x1, y1, x2, y2 in shapes:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def ptap(x, y):
    # contacted P+ active outside any well
    return [(1, 0, x, y, x + 1, y + 1), (14, 0, x - 0.2, y - 0.2, x + 1.2, y + 1.2), (6, 0, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def nplus(x, y):
    return [(1, 0, x, y, x + 2, y + 2)]


def test_lu_b_near_tie_passes(tmp_path):
    figures = kit_rules.measure(gds(tmp_path / "a.gds", ptap(0, 0) + nplus(15, 0)))
    assert figures["lu_b_violations"] == 0


def test_lu_b_far_from_tie_fails(tmp_path):
    figures = kit_rules.measure(gds(tmp_path / "a.gds", ptap(0, 0) + nplus(25, 0)))
    assert figures["lu_b_violations"] == 1


def test_lu_b_partly_out_of_reach_fails(tmp_path):
    # the area starts within 20 um and ends beyond it
    figures = kit_rules.measure(gds(tmp_path / "a.gds", ptap(0, 0) + [(1, 0, 18, 0, 23, 1)]))
    assert figures["lu_b_violations"] == 1


def test_lu_b_distance_to_the_far_corner(tmp_path):
    # farthest point (17, 2) to the tie's corner (1, 1)
    figures = kit_rules.measure(gds(tmp_path / "a.gds", ptap(0, 0) + nplus(15, 0)))
    assert figures["lu_b_um"] == pytest.approx(math.hypot(16, 1), abs=0.1)


def test_lu_b_distance_takes_the_farthest_area(tmp_path):
    # unequal areas in both orders about the tie
    left = ptap(30, 0) + nplus(2, 0) + nplus(45, 0)
    right = ptap(30, 0) + nplus(52, 0) + nplus(20, 0)
    assert kit_rules.measure(gds(tmp_path / "a.gds", left))["lu_b_um"] == pytest.approx(math.hypot(28, 1), abs=0.1)
    assert kit_rules.measure(gds(tmp_path / "b.gds", right))["lu_b_um"] == pytest.approx(math.hypot(23, 1), abs=0.1)


@pytest.mark.parametrize("end, expected", [(19.9, 0), (20.3, 1)])
def test_lu_b_just_inside_and_outside(tmp_path, end, expected):
    # a thin N+ strip level with the tie, ending at the given distance from its edge
    shapes = ptap(0, 0) + [(1, 0, 5, 0.4, 1 + end, 0.6)]
    figures = kit_rules.measure(gds(tmp_path / "a.gds", shapes))
    assert figures["lu_b_violations"] == expected
    assert figures["lu_b_um"] == pytest.approx(end, abs=0.1)


def test_lu_b_without_any_tie_fails(tmp_path, capsys):
    assert kit_rules.main([gds(tmp_path / "a.gds", nplus(0, 0))]) == 1
    assert "no substrate tie" in capsys.readouterr().err


def test_lu_b_tie_without_contact_is_no_tie(tmp_path):
    shapes = [(1, 0, 0, 0, 1, 1), (14, 0, -0.2, -0.2, 1.2, 1.2)] + ptap(30, 0) + nplus(5, 0)
    figures = kit_rules.measure(gds(tmp_path / "a.gds", shapes))
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_um"] == pytest.approx(math.hypot(25, 1), abs=0.1)


def test_lu_b_nplus_in_well_is_not_judged(tmp_path):
    shapes = ptap(0, 0) + nplus(40, 0) + [(31, 0, 39, -1, 43, 3)]
    assert kit_rules.measure(gds(tmp_path / "a.gds", shapes))["lu_b_violations"] == 0


def pair(layer, width, gap, run, narrow=0.2):
    # a wide line and a narrow one beside it, facing over the given run
    return [(layer, 0, 0, 0, width, max(20, run)), (layer, 0, width + gap, 0, width + gap + narrow, run)]


@pytest.mark.parametrize("gap, run, expected", [(0.2, 3.0, 1), (0.23, 3.0, 0), (0.2, 0.8, 0)])
def test_metal1_wide_space(tmp_path, gap, run, expected):
    figures = kit_rules.measure(gds(tmp_path / "a.gds", pair(8, 1.0, gap, run)))
    assert figures["m1_wide_violations"] == expected


def test_metal1_narrow_lines_are_not_judged(tmp_path):
    figures = kit_rules.measure(gds(tmp_path / "a.gds", pair(8, 0.25, 0.19, 5.0)))
    assert figures["m1_wide_violations"] == 0


def test_metal3_wide_space(tmp_path):
    figures = kit_rules.measure(gds(tmp_path / "a.gds", pair(30, 0.5, 0.22, 2.0)))
    assert figures["m3_wide_violations"] == 1
    assert figures["m2_wide_violations"] == 0


@pytest.mark.parametrize("gap, expected", [(0.5, 1), (0.7, 0)])
def test_metal5_very_wide_space(tmp_path, gap, expected):
    figures = kit_rules.measure(gds(tmp_path / "a.gds", pair(67, 12.0, gap, 12.0, narrow=12.0)))
    assert figures["m5_wide10_violations"] == expected
    assert figures["m5_wide_violations"] == 0


def test_topmetal2(tmp_path):
    figures = kit_rules.measure(gds(tmp_path / "a.gds", pair(134, 6.0, 4.0, 60.0, narrow=6.0)))
    assert figures["tm2_wide_violations"] == 1


def test_unreadable_file_fails(tmp_path, capsys):
    bad = tmp_path / "bad.gds"
    bad.write_text("not a layout")
    assert kit_rules.main([str(bad)]) == 1
    assert "can't read" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert kit_rules.main([str(tmp_path / "none.gds")]) == 1


def test_two_top_cells_fail(tmp_path, capsys):
    path = gds(tmp_path / "a.gds", nplus(0, 0), tops=2)
    assert kit_rules.main([path]) == 1
    assert "2 top cells" in capsys.readouterr().err


def test_prints_every_rule(tmp_path, capsys):
    assert kit_rules.main([gds(tmp_path / "a.gds", ptap(0, 0))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["lu_b_um = 0.0", "lu_b_violations = 0"]
    assert len(lines) == 3 + len(kit_rules.WIDE_RULES)
    assert lines[-1] == "wide_space_violations = 0"


NETLIST = """* extracted
.subckt core VDD VSS A
X1 A A VSS VSS sg13_lv_nmos w=1u l=1u
X2 A A VDD VDD sg13_lv_pmos w=1u l=1u
X3 A A VSS
+ {bulk} sg13_hv_nmos w=1u l=1u
.ends core
"""


@pytest.mark.parametrize("bulk, expected", [("VSS", 0), ("sub", 1)])
def test_untied_nmos(tmp_path, capsys, bulk, expected):
    netlist = tmp_path / "core.spice"
    netlist.write_text(NETLIST.format(bulk=bulk))
    assert kit_rules.main([gds(tmp_path / "a.gds", ptap(0, 0)), "--netlist", str(netlist), "--cell", "core"]) == 0
    assert f"untied_nmos = {expected}" in capsys.readouterr().out.splitlines()


def test_netlist_without_the_cell_fails(tmp_path, capsys):
    netlist = tmp_path / "core.spice"
    netlist.write_text(NETLIST.format(bulk="VSS"))
    assert kit_rules.main([gds(tmp_path / "a.gds", ptap(0, 0)), "--netlist", str(netlist), "--cell", "other"]) == 1
    assert "no subcircuit other" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path):
    assert kit_rules.main([gds(tmp_path / "a.gds", ptap(0, 0)), "--netlist", str(tmp_path / "none.spice")]) == 1


def test_total_counts_every_wide_rule(tmp_path):
    shapes = pair(8, 1.0, 0.2, 3.0) + pair(30, 0.5, 0.22, 2.0)
    assert kit_rules.measure(gds(tmp_path / "a.gds", shapes))["wide_space_violations"] == 2
