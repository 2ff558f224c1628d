# ----------------------------------------------------------------------------
# plot_curves.py  Datasheet curves from the last sign-off run
# ----------------------------------------------------------------------------
"""Draw the bandwidth and pair-current curves from the run folders that
`signoff run signoff/casrail.toml` leaves under build/signoff/casrail/spec."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]


def loop_curve(folder):
    points = measure.read_table(folder / "loop_vcm.txt", 3, minimum_rows=1)
    bandwidths = []
    margins = []
    for index in range(len(points)):
        table = measure.read_table(folder / f"loop_ac_{index}.txt", 3)
        _, ugb_hz, pm_deg = measure.loop_point(table[:, 0], table[:, 1] + 1j * table[:, 2])
        bandwidths.append(ugb_hz * 1e-6)
        margins.append(pm_deg)
    return points[:, 1], np.array(bandwidths), np.array(margins)


def plot_loop(runs, output, netlist):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for corner in CORNERS:
        vcm, bandwidth, margin = loop_curve(runs / "loop" / corner)
        top.plot(vcm, bandwidth, label=corner)
        bottom.plot(vcm, margin, label=corner)
    top.axhline(5, color="grey", linestyle=":")
    bottom.axhline(55, color="grey", linestyle=":")
    top.set_ylabel("unity-gain bandwidth (MHz)")
    bottom.set_ylabel("phase margin (deg)")
    bottom.set_xlabel("common mode (V)")
    top.legend(fontsize=8, ncol=2)
    top.set_title(f"Casrail loop across the common mode ({netlist})", fontsize=10)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def plot_pairs(runs, output, netlist):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        table = measure.read_table(runs / "input" / corner / "input_up.txt", 3)
        line, = axis.plot(table[:, 0], table[:, 1] * 1e6, label=corner)
        axis.plot(table[:, 0], table[:, 2] * 1e6, color=line.get_color(), linestyle="--")
    axis.set_xlabel("common mode (V)")
    axis.set_ylabel("pair current (uA)")
    axis.set_title(f"N pair (solid) and P pair (dashed) currents ({netlist})", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/casrail/spec")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--netlist", default="input stage extracted",
                        help="what the run simulated, for the titles")
    arguments = parser.parse_args()
    runs = Path(arguments.runs)
    if not runs.is_dir():
        sys.exit(f"plot_curves.py: no run folder {runs}; run make signoff first")
    try:
        plot_loop(runs, Path(arguments.out) / "loop_vs_vcm.png", arguments.netlist)
        plot_pairs(runs, Path(arguments.out) / "pair_currents.png", arguments.netlist)
    except measure.MeasureError as error:
        sys.exit(f"plot_curves.py: {error}")


if __name__ == "__main__":
    main()
