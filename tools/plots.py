import argparse
import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model import records  # noqa: E402
from trim.production import RAMP_START, RAMP_TOP, TARGET, Bench, TrimFailure, typical_header  # noqa: E402
from trim.record import RecordError, release_point, trip_point  # noqa: E402

CONFIG = "benches/plots.toml"
CORNERS = ("typical", "slow_cold", "fast_hot")
CROSSINGS = ("ss_hot", "ff_cold", "ff_hot_low", "ff_passives_wcs", "ss_passives_bcs")
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
TRIP_WINDOW = 0.120  # V at VMEMS, either side of the target
DELAY_LIMIT_US = 200.0
LIMIT_OVERDRIVE_MV = 10.0
SIZE = (6.4, 4.0)  # inches at 100 dpi


class PlotError(ValueError):
    pass


# READING RUN FILES
def read_table(path, columns):
    """Columns of a whitespace-separated table with a header line, as lists of floats."""
    try:
        table = records.read_table(path, columns, least=1, scale=False)
    except records.RecordError as error:
        raise PlotError(str(error)) from None
    return {name: table[name].tolist() for name in columns}


def crossing(x, y, level, rising, start=0):
    """x where y first passes level in the given direction from index start, and the index after it."""
    for index in range(max(start, 1), len(y)):
        before, after = y[index - 1], y[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            return x[index - 1] + share * (x[index] - x[index - 1]), index
    direction = "rises" if rising else "falls"
    raise PlotError(f"the output never {direction} through {level:.3f} V")


def thresholds(vdiv, trip):
    """Rising and falling thresholds on a triangle, at half the output's swing."""
    low, high = min(trip), max(trip)
    if high - low < 0.5:
        raise PlotError(f"the output swings only {high - low:.3f} V")
    half = (low + high) / 2
    rising, index = crossing(vdiv, trip, half, True)
    falling, _ = crossing(vdiv, trip, half, False, index)
    return rising, falling


# SIMULATION
def simulate(bench, corners, output, jobs, draw_only=False):
    """Run one plot bench at some corners through signoff; the run folders are output/spec/BENCH/CORNER."""
    folders = {corner: Path(output) / "spec" / bench / corner for corner in corners}
    if draw_only:
        return folders
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--out", str(output), "-j", str(jobs)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(result.stdout, end="", flush=True)
    if result.returncode != 0:
        raise PlotError(f"signoff sim {bench} failed (exit {result.returncode})")
    return folders


def trip_ramp():
    """Command bench: the trim code from the typical search, then one ramp up and down at the corner."""
    directory = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        code, _, _ = Bench(directory / "typical", typical_header(header), netlist).search(1.2)
        record = Bench(directory, header, netlist).ramp("plot_trip", code, RAMP_START, 1e-3, RAMP_TOP, RAMP_START)
        rise = trip_point(record, vdd, after=1e-3)
        fall = release_point(record, vdd, after=1e-3)
    except (TrimFailure, RecordError, ValueError) as error:
        print(f"plot_trip failed: {error}", file=sys.stderr)
        return 1
    (directory / "plot_trip_points.txt").write_text(f"code rise_v fall_v\n{code} {rise:.6f} {fall:.6f}\n")
    print(f"code = {code}")
    print(f"rise_v = {rise:.5f}")
    print(f"fall_v = {fall:.5f}")
    return 0


# PLOTS
def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"written {path}")


def plot_hysteresis(curves, path):
    figure, axes = plt.subplots(figsize=SIZE)
    centres = []
    for corner, curve in curves.items():
        vdiv = [1e3 * value for value in curve["v(vdiv)"]]
        rising, falling = thresholds(vdiv, curve["v(trip)"])
        colour = COLOURS.get(corner)
        axes.plot(vdiv, curve["v(trip)"], color=colour, linewidth=1.0,
                  label=f"{corner}: rising {rising:.1f}, falling {falling:.1f}, hysteresis {rising - falling:.1f} mV")
        for threshold in (rising, falling):
            axes.axvline(threshold, color=colour, linewidth=0.5, linestyle=":")
        centres.append((rising + falling) / 2)

    # sweep direction on each branch
    centre = sum(centres) / len(centres)
    top = max(max(curve["v(trip)"]) for curve in curves.values())
    arrow = {"arrowstyle": "->", "color": "0.4"}
    axes.annotate("up", xy=(centre + 6, 0.08), xytext=(centre - 6, 0.08), arrowprops=arrow, va="center", fontsize=8)
    axes.annotate("down", xy=(centre - 6, top + 0.06), xytext=(centre + 6, top + 0.06), arrowprops=arrow,
                  va="center", fontsize=8)
    axes.set_xlim(centre - 30, centre + 30)
    axes.set_ylim(-0.05, top + 0.15)
    axes.set_xlabel("VDIV (mV)")
    axes.set_ylabel("TRIP (V)")
    axes.set_title("Comparator transfer, VDIV swept up and down at 2 mV/ms", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="center right")
    save(figure, path)


def plot_delay(tables, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, table in tables.items():
        colour = COLOURS.get(corner)
        axes.plot(table["overdrive_mv"], table["delay_rise_us"], color=colour, marker="o", markersize=3,
                  label=f"{corner}, rising")
        axes.plot(table["overdrive_mv"], table["delay_fall_us"], color=colour, marker="s", markersize=3,
                  linestyle="--", label=f"{corner}, falling")
    axes.plot([LIMIT_OVERDRIVE_MV], [DELAY_LIMIT_US], "k_", markersize=18, markeredgewidth=2)
    axes.annotate(f"limit {DELAY_LIMIT_US:.0f} us at {LIMIT_OVERDRIVE_MV:.0f} mV",
                  (LIMIT_OVERDRIVE_MV, DELAY_LIMIT_US), xytext=(8, 6), textcoords="offset points", fontsize=8)
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xticks([2, 5, 10, 20, 50], ["2", "5", "10", "20", "50"])
    axes.set_yticks([50, 100, 200, 500], ["50", "100", "200", "500"])
    axes.minorticks_off()
    axes.set_xlabel("overdrive at VDIV (mV)")
    axes.set_ylabel("delay to HGATE at half swing (us)")
    axes.set_title("Decision delay against overdrive", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=3, loc="lower left")
    save(figure, path)


def plot_trip(points, path):
    figure, axes = plt.subplots(figsize=SIZE)
    names = list(points)
    positions = range(len(names))
    axes.axhspan(TARGET - TRIP_WINDOW, TARGET + TRIP_WINDOW, color="0.92",
                 label=f"rising trip point limit, {TARGET:.1f} V \u00b1 {1e3 * TRIP_WINDOW:.0f} mV")
    axes.axhline(TARGET, color="0.5", linewidth=0.8)
    axes.plot(positions, [points[name]["rise_v"][0] for name in names], "o", color="tab:red", label="rising")
    axes.plot(positions, [points[name]["fall_v"][0] for name in names], "v", color="tab:blue", label="falling")

    # sign-off corners left of the line, crossings right of it
    crossings = [index for index, name in enumerate(names) if name in CROSSINGS]
    if crossings:
        axes.axvline(crossings[0] - 0.5, color="0.5", linewidth=0.8, linestyle=":")
        axes.text(crossings[0] - 0.4, TARGET - TRIP_WINDOW - 0.03, "crossings", fontsize=7, color="0.4")

    codes = sorted({int(points[name]["code"][0]) for name in names})
    axes.set_xticks(list(positions), names, fontsize=8, rotation=20)
    axes.set_xlim(-0.5, len(names) - 0.5)
    axes.set_ylim(TARGET - TRIP_WINDOW - 0.04, TARGET + TRIP_WINDOW + 0.02)
    axes.set_ylabel("VMEMS (V)")
    axes.set_title(f"Trip points at trim code {', '.join(map(str, codes))}, chosen at typical", fontsize=10)
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    save(figure, path)


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("what", nargs="?", default="all", choices=("all", "hysteresis", "delay", "trip", "trip-ramp"))
    parser.add_argument("--build", default="build/plots")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--draw-only", action="store_true", help="draw from the run folders of an earlier run")
    options = parser.parse_args(arguments)
    if options.what == "trip-ramp":
        return trip_ramp()

    build, doc = Path(options.build), Path(options.doc)
    try:
        if options.what in ("all", "hysteresis"):
            folders = simulate("plot_hysteresis", CORNERS, build / "hysteresis", options.jobs, options.draw_only)
            curves = {corner: read_table(folder / "plot_hysteresis.txt", ["v(vdiv)", "v(trip)"])
                      for corner, folder in folders.items()}
            plot_hysteresis(curves, doc / "hysteresis.png")
        if options.what in ("all", "delay"):
            folders = simulate("plot_delay", CORNERS, build / "delay", options.jobs, options.draw_only)
            columns = ["overdrive_mv", "delay_rise_us", "delay_fall_us"]
            tables = {corner: read_table(folder / "plot_delay.txt", columns) for corner, folder in folders.items()}
            plot_delay(tables, doc / "delay.png")
        if options.what in ("all", "trip"):
            folders = simulate("plot_trip", CORNERS + CROSSINGS, build / "trip", options.jobs,
                               options.draw_only)
            points = {corner: read_table(folder / "plot_trip_points.txt", ["code", "rise_v", "fall_v"])
                      for corner, folder in folders.items()}
            plot_trip(points, doc / "trip_corners.png")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
