import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model.harvest import read_sweep  # noqa: E402


def plot(rows, output):
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    conditions = sorted({(row["frequency_hz"], row["acceleration"]) for row in rows})
    frequencies = sorted({frequency for frequency, _ in conditions})
    colours = dict(zip(frequencies, plt.rcParams["axes.prop_cycle"].by_key()["color"]))
    for frequency, acceleration in conditions:
        points = sorted((row["divider_ratio"], row["net_power_nw"]) for row in rows
                        if (row["frequency_hz"], row["acceleration"]) == (frequency, acceleration)
                        and row["status"] == "ok")
        if points:
            ratios, powers = zip(*points)
            axes.plot(ratios, powers, marker="o", markersize=3, color=colours[frequency],
                      linestyle="-" if acceleration >= 0.35 else "--",
                      label=f"{frequency:g} Hz, {acceleration:g} m/s$^2$")
    failed = [row["divider_ratio"] for row in rows if row["status"] != "ok"]
    if failed:
        axes.plot(failed, [0.0] * len(failed), "rx", label="record failed")
    axes.set_xlabel("divider ratio D")
    axes.set_ylabel("net power into VSTORE (nW)")
    axes.set_title("Model: net harvested power, VSTORE held at 2.0 V", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m tools.plot_harvest SWEEP.csv OUTPUT.png", file=sys.stderr)
        return 2
    plot(read_sweep(arguments[0]), arguments[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
