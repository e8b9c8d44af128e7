#!/usr/bin/env python3
"""Run the ac, noise and power-up benches through signoff sim and draw the datasheet's plots from those runs."""
import argparse
import datetime
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from datasheet_table import DatasheetError, load_config, printed  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = "signoff/exg_channel.toml"
POWERUP = "sim/powerup.toml"
RANGES = {0: "ECG", 1: "EMG"}
TYPICAL = "tt"
TIMEOUT = 3600
SIZE = (8, 5)
DPI = 100

# lines put before the end of each bench's control block, and the figure
# that the repeated deck must print exactly as the sign-off run did
CURVES = {
    "ac": (["wrdata curve.txt vdb(out)"], "fh_hz"),
    "noise": (["setplot noise1", "wrdata curve.txt inoise_spectrum"], "vn_uvrms"),
    "powerup": (["setplot tran1", "wrdata curve.txt v(xch.otao) v(vref)"], "otao_powerup_s"),
}
FAILED = re.compile(r"\berror\b|aborted|timestep too small", re.IGNORECASE)


class PlotError(Exception):
    pass


# runs

def environment():
    # signoff's post scripts call python3, which must be this interpreter with numpy
    env = dict(os.environ)
    env["PATH"] = f"{Path(sys.executable).parent}{os.pathsep}{env.get('PATH', '')}"
    return env


def check_log(log):
    if not log.is_file():
        raise PlotError(f"no {log}")
    for line in log.read_text(errors="replace").splitlines():
        if FAILED.search(line):
            raise PlotError(f"{log}: {line.strip()}")


def run_folder(out, bench, corner, range_):
    for name in (f"{corner}_range_{range_}.0", f"{corner}_range_{range_}"):
        folder = out / "spec" / bench / name
        if (folder / "run.sp").is_file():
            return folder
    raise PlotError(f"{out}: no run of {bench} at {corner} in range {range_}")


def repeat_deck(out, folder, bench):
    lines, figure = CURVES[bench]
    deck = (folder / "run.sp").read_text().splitlines()
    ends = [index for index, line in enumerate(deck) if line.strip().lower() == ".endc"]
    if not ends:
        raise PlotError(f"{folder / 'run.sp'}: no .endc")
    added = ["set wr_singlescale", "set wr_vecnames"] + lines
    deck[ends[-1]:ends[-1]] = added
    (folder / "curve.sp").write_text("\n".join(deck) + "\n")
    (folder / "curve.txt").unlink(missing_ok=True)

    # ngspice reads the kit's OSDI models from the .spiceinit that signoff left in spice/
    env = environment()
    env["HOME"] = str(out.resolve() / "spice")
    with open(folder / "curve.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "curve.sp"], cwd=folder, env=env, stdout=log,
                                stderr=subprocess.STDOUT, timeout=TIMEOUT)
    if result.returncode != 0:
        raise PlotError(f"{folder / 'curve.log'}: ngspice exited with {result.returncode}")
    check_log(folder / "curve.log")

    first, again = printed(folder / "run.log").get(figure), printed(folder / "curve.log").get(figure)
    if first is None or again is None:
        raise PlotError(f"{folder}: {figure} is missing from run.log or curve.log")
    if not math.isclose(first, again, rel_tol=1e-6, abs_tol=1e-12):
        raise PlotError(f"{folder}: {figure} is {again} in the repeated deck but {first} in the run")

    try:
        data = np.loadtxt(folder / "curve.txt", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"{folder / 'curve.txt'}: {error}") from error
    if data.shape[0] < 10 or data.shape[1] != len(lines[-1].split()) - 1 or not np.all(np.isfinite(data)):
        raise PlotError(f"{folder / 'curve.txt'}: {data.shape} values, or some not finite")
    return data, printed(folder / "run.log")


def simulate(config, bench, corner, out):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--at", "range=0,1",
               "-j", "2", "--out", str(out)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, env=environment(), capture_output=True, text=True,
                            timeout=TIMEOUT)
    print(result.stdout, end="", flush=True)
    # the rows of one range are judged in both here, so exit 1 can mean a row missed
    # in the other range; every run is judged below from its own log instead
    if result.returncode not in (0, 1):
        raise PlotError(f"{' '.join(command)} exited with {result.returncode}: {result.stderr.strip()}")
    runs = {}
    for range_ in RANGES:
        folder = run_folder(out, bench, corner, range_)
        check_log(folder / "run.log")
        runs[range_] = repeat_deck(out, folder, bench)
    return runs


def corners(config):
    return load_config(ROOT, Path(config).stem)["corners"]


# plots

def save(figure, path, date):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": "scripts/datasheet_plots.py",
                                            "Description": f"generated by scripts/datasheet_plots.py on {date}"})
    plt.close(figure)
    if path.stat().st_size > 100_000:
        raise PlotError(f"{path} is {path.stat().st_size} bytes")


def edge_corners(edges):
    chosen = {}
    for corner, words in ((TYPICAL, "typical"), (min(edges, key=edges.get), "lowest"),
                          (max(edges, key=edges.get), "highest")):
        if corner in edges:
            chosen.setdefault(corner, []).append(words)
    return {corner: ", ".join(words) for corner, words in chosen.items()}


def gain_plot(runs, path, date):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    chosen = {}
    for (range_, name), plot in zip(RANGES.items(), axes):
        edges = {corner: runs[corner][range_][1]["fh_hz"] for corner in runs}
        chosen[range_] = edge_corners(edges)
        for corner, words in chosen[range_].items():
            data = runs[corner][range_][0]
            plot.semilogx(data[:, 0], data[:, 1], label=f"{corner}, f_H {edges[corner]:.0f} Hz ({words})")
        plot.set_title(f"{name} range")
        plot.set_xlabel("Frequency (Hz)")
        plot.set_xlim(0.01, 1e5)
        plot.set_ylim(-10, 40)
        plot.grid(True, which="both", alpha=0.3)
        plot.legend(loc="lower center", fontsize=8)
    axes[0].set_ylabel("Gain from the electrodes to OUT (dB)")
    save(figure, path, date)
    return chosen


def noise_plot(runs, path, date):
    figure, plot = plt.subplots(figsize=SIZE)
    levels = []
    for range_, name in RANGES.items():
        data, figures = runs[range_]
        plot.loglog(data[:, 0], data[:, 1] * 1e6, label=f"{name}, {figures['vn_uvrms']:.1f} uVrms")
        levels += [data[:, 1].min() * 1e6, data[:, 1].max() * 1e6]
    plot.set_title("Input-referred noise density at tt")
    plot.set_xlabel("Frequency (Hz)")
    plot.set_ylabel("Noise density (uV per root Hz)")
    ticks = [mantissa * 10.0 ** power for power in range(-3, 4) for mantissa in (1, 2, 5)]
    plot.set_yticks([tick for tick in ticks if min(levels) / 1.2 <= tick <= max(levels) * 1.2])
    plain = matplotlib.ticker.FuncFormatter(lambda value, position: f"{value:g}")
    plot.xaxis.set_major_formatter(plain)
    plot.yaxis.set_major_formatter(plain)
    plot.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    plot.grid(True, which="both", alpha=0.3)
    plot.legend(fontsize=9)
    save(figure, path, date)


def settling_plot(runs, path, date):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    steps = {0: "ECG to EMG", 1: "EMG to ECG"}
    longest = max(max(runs[range_][1]["otao_powerup_s"], runs[range_][1]["otao_range_s"]) for range_ in RANGES)
    window = max(0.2, math.ceil(20 * longest) / 10)
    for range_, name in RANGES.items():
        data = runs[range_][0]
        time, offset = data[:, 0], (data[:, 1] - data[:, 2]) * 1e3
        start = time <= window
        axes[0].plot(time[start], offset[start], label=f"started in {name}")
        after = (time >= 20) & (time <= 20 + window)
        axes[1].plot(time[after] - 20, offset[after], label=steps[range_])
    axes[0].set_title("After the VDD ramp")
    axes[1].set_title("After the RANGE step")
    axes[0].set_ylabel("OTAO less VREF (mV)")
    for plot in axes:
        plot.set_xlabel("Time (s)")
        plot.set_xlim(0, window)
        plot.set_ylim(-20, 20)
        plot.axhspan(-1, 1, color="0.85", zorder=0)
        plot.grid(True, alpha=0.3)
        plot.legend(fontsize=9)
    save(figure, path, date)
    return window


# captions

def captions(date, chosen, corner_list, window, noise):
    def command(config, bench, corner):
        return f"``signoff sim {config} {bench} --corner {corner} --samples 0 --at range=0,1``"

    def corner_with(words, range_):
        return next(corner for corner, text in chosen[range_].items() if words in text)

    extremes = ", ".join(f"{corner_with('lowest', range_)} and {corner_with('highest', range_)} in {name}"
                            for range_, name in RANGES.items())
    swept = " and ".join(f"{noise[range_][0][0, 0]:g} to {noise[range_][0][-1, 0]:.0f} Hz in {name}"
                         for range_, name in RANGES.items())
    return "\n".join([
        f".. Generated by scripts/datasheet_plots.py from its runs of {date}. Do not edit.",
        "",
        ".. figure:: gain.png",
        "   :alt: closed-loop gain against frequency in both ranges",
        "",
        f"   Closed-loop gain against frequency on the channel with its core extracted, from "
        f"{command(CHANNEL, 'ac', 'CORNER')} on {date}, run once for each of {', '.join(corner_list)}. "
        f"Besides tt, each panel shows the corners of the lowest and the highest f_H: {extremes}.",
        "",
        ".. figure:: noise.png",
        "   :alt: input-referred noise density at tt in both ranges",
        "",
        f"   Input-referred noise density at tt on the channel with its core extracted, from "
        f"{command(CHANNEL, 'noise', TYPICAL)} on {date}, swept from {swept}. The legend gives vn_uvrms, "
        "the noise integrated over the range's band. The electrode resistors are noiseless in this bench.",
        "",
        ".. figure:: settling.png",
        "   :alt: OTAO less VREF after the VDD ramp and after the RANGE step at tt",
        "",
        f"   OTAO less VREF after the 1 ms VDD ramp and after RANGE flips at 20 s, on the channel with its "
        f"core extracted, from {command(POWERUP, 'powerup', TYPICAL)} on {date}. The first {window:g} s "
        "after each event is shown, and the grey band is the bench's 1 mV settling tolerance.",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder of the plots and captions")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "datasheet", help="folder of the runs")
    args = parser.parse_args(argv)
    date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()

    try:
        corner_list = corners(CHANNEL)
        ac = {corner: simulate(CHANNEL, "ac", corner, args.runs / "ac" / corner) for corner in corner_list}
        noise = simulate(CHANNEL, "noise", TYPICAL, args.runs / "noise" / TYPICAL)
        powerup = simulate(POWERUP, "powerup", TYPICAL, args.runs / "powerup" / TYPICAL)

        args.out.mkdir(parents=True, exist_ok=True)
        chosen = gain_plot(ac, args.out / "gain.png", date)
        noise_plot(noise, args.out / "noise.png", date)
        window = settling_plot(powerup, args.out / "settling.png", date)
        (args.out / "datasheet_plots.rst").write_text(captions(date, chosen, corner_list, window, noise))
    except (PlotError, DatasheetError, OSError, subprocess.TimeoutExpired, KeyError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
