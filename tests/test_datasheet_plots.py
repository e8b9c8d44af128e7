import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet_plots"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots  # noqa: E402
from datasheet_plots import PlotError  # noqa: E402


def signoff_like_run(tmp_path, deck):
    # the layout that signoff sim leaves: spice/.spiceinit and the run's folder with its deck and log
    out = tmp_path / "out"
    (out / "spice").mkdir(parents=True)
    (out / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    folder = out / "spec" / "ac" / "tt_range_0.0"
    folder.mkdir(parents=True)
    shutil.copy(CASES / deck, folder / "run.sp")
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return out, folder


# repeating the run's deck

def test_curve_of_a_known_low_pass(tmp_path):
    out, folder = signoff_like_run(tmp_path, "rc.sp")
    assert datasheet_plots.run_folder(out, "ac", "tt", 0) == folder
    data, figures = datasheet_plots.repeat_deck(out, folder, "ac")
    gain = dict(zip(np.round(data[:, 0], 3), data[:, 1]))
    assert gain[1000.0] == pytest.approx(-3.01, abs=0.05)
    assert gain[10000.0] == pytest.approx(-20.04, abs=0.1)
    assert gain[10.0] == pytest.approx(0, abs=0.01)
    assert figures["fh_hz"] == pytest.approx(1000, rel=0.01)


def test_repeat_that_differs_from_the_run_fails(tmp_path):
    out, folder = signoff_like_run(tmp_path, "rc.sp")
    log = folder / "run.log"
    log.write_text("".join("fh_hz = 2000\n" if line.startswith("fh_hz") else line
                           for line in log.read_text().splitlines(keepends=True)))
    with pytest.raises(PlotError, match="in the repeated deck"):
        datasheet_plots.repeat_deck(out, folder, "ac")


def test_deck_with_an_error_fails(tmp_path):
    out, folder = signoff_like_run(tmp_path, "rc_error.sp")
    with pytest.raises(PlotError, match="(?i)error"):
        datasheet_plots.repeat_deck(out, folder, "ac")


def test_deck_without_control_end_fails(tmp_path):
    out, folder = signoff_like_run(tmp_path, "rc_open.sp")
    with pytest.raises(PlotError, match="no .endc"):
        datasheet_plots.repeat_deck(out, folder, "ac")


def test_missing_run_fails(tmp_path):
    out, folder = signoff_like_run(tmp_path, "rc.sp")
    with pytest.raises(PlotError, match="no run of ac at tt in range 1"):
        datasheet_plots.run_folder(out, "ac", "tt", 1)


@pytest.mark.parametrize("line", ["Error: RHS \"x + 1\" invalid", "doAnalyses: TRAN:  Timestep too small; time = 20",
                                  "tran simulation(s) aborted"])
def test_failed_log(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text(f"No. of Data Rows : 321\n{line}\nfh_hz = 335.2\n")
    with pytest.raises(PlotError):
        datasheet_plots.check_log(log)


def test_clean_and_missing_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 321\nfh_error_pct = 3.1\nfh_hz = 335.2\n")
    datasheet_plots.check_log(log)
    with pytest.raises(PlotError):
        datasheet_plots.check_log(tmp_path / "none.log")


# corners of the gain plot

def test_edge_corners_in_both_orders():
    assert datasheet_plots.edge_corners({"tt": 335, "slow_cold": 304, "fast_hot": 379}) == {
        "tt": "typical", "slow_cold": "lowest", "fast_hot": "highest"}
    assert datasheet_plots.edge_corners({"tt": 335, "slow_cold": 379, "fast_hot": 304}) == {
        "tt": "typical", "fast_hot": "lowest", "slow_cold": "highest"}


def test_edge_corners_when_tt_is_an_extreme():
    assert datasheet_plots.edge_corners({"tt": 4041, "slow_cold": 2992, "fast_hot_low": 2434}) == {
        "tt": "typical, highest", "fast_hot_low": "lowest"}
