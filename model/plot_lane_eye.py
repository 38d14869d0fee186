"""Lane eye plot"""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

UI = 625e-12
THRESHOLD = 25e-3


def read_waves(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
        table = np.loadtxt(handle)
    if table.ndim != 2 or table.shape[1] != len(names):
        raise ValueError(f"{path}: {table.shape} values under {len(names)} names")
    return {name: table[:, index] for index, name in enumerate(names)}


def rising(times, values, level):
    """Times at which values rise through level, interpolated."""
    index = np.where((values[:-1] < level) & (values[1:] >= level))[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def main():
    parser = argparse.ArgumentParser(description="Fold the lane's StrongARM input on its decision instants.")
    parser.add_argument("run", type=Path, help="the lane bench's run folder (spec/lane/tt)")
    parser.add_argument("output", nargs="?", type=Path,
                        default=Path(__file__).resolve().parent.parent / "doc" / "lane_eye.png")
    parser.add_argument("--skip", type=float, default=20e-9, help="settling time left out, s")
    arguments = parser.parse_args()

    # Read the PRBS7 segments' runs and the comparator's aperture from the log
    paths = sorted(arguments.run.glob("prbs[0-9]*.waves.txt"))
    if not paths:
        raise SystemExit(f"eye: no PRBS7 run in {arguments.run}")
    runs = [read_waves(path) for path in paths]
    log = (arguments.run / "command.log").read_text()
    found = re.search(r"the comparator decides (-?\d+) ps after its strobe edge", log)
    if not found:
        raise SystemExit("eye: no aperture in the lane log")
    aperture = float(found.group(1)) * 1e-12
    errors = re.search(r"^bit_errors = (\d+)", log, re.MULTILINE)
    compared = re.search(r"^bits_compared = (\d+)", log, re.MULTILINE)
    if not errors or not compared:
        raise SystemExit("eye: the lane log holds no bit count")

    # Fold the input on the decisions of both pairs in every segment
    figure, axes = plt.subplots(figsize=(6.0, 4.0))
    offsets = np.linspace(-UI, UI, 201)
    for pair, colour in (("a", "tab:blue"), ("b", "tab:orange")):
        count = 0
        for waves in runs:
            times = waves["time"]
            sample = waves["sample"] * 1e3
            supply = max(waves["strobe_a"].max(), waves["strobe_b"].max())
            decisions = rising(times, waves[f"strobe_{pair}"], supply / 2) + aperture
            decisions = decisions[(decisions > arguments.skip) & (decisions < times[-1] - UI)]
            for decision in decisions:
                axes.plot(offsets * 1e12, np.interp(decision + offsets, times, sample), color=colour,
                          linewidth=0.4, alpha=0.35)
            count += len(decisions)
        axes.plot([], [], color=colour, label=f"pair {pair.upper()}, {count} decisions")

    # Mark the thresholds and the decision instant
    for level in (THRESHOLD, -THRESHOLD):
        axes.axhline(level * 1e3, color="black", linewidth=0.8, linestyle="--")
    axes.axvline(0, color="gray", linewidth=0.8)
    axes.set_xlabel("time from the decision (ps)")
    axes.set_ylabel("StrongARM input (mV)")
    axes.set_title(f"Lane at tt, PRBS7, both neighbours toggling (schematic): "
                   f"{errors.group(1)} errors in {compared.group(1)} bits", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, dpi=100)
    print(f"eye: wrote {arguments.output}")


if __name__ == "__main__":
    main()
