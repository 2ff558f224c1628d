# ----------------------------------------------------------------------------
# plot_curves.py  Datasheet curves from the last sign-off run
# ----------------------------------------------------------------------------
"""Draw the datasheet curves from the run folders that
`signoff run signoff/casrail.toml` leaves under build/signoff/casrail/spec:
loop, pair currents, step response, follower error and the offset trim from
the transistor benches, transconductance and input noise from the model
bench."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CORNERS  = ["typ", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]
DPI      = 90
WIDE     = (6.4, 3.6)
TALL     = (6.4, 5.6)

# step bench edges (benches/step.sp) and the window drawn after each
STEP_EDGES_S  = [1e-6, 6e-6]
STEP_WINDOW_S = 0.6e-6

MODEL_GM_COLUMNS = ["vcm", "gm_model_us", "gm_block_us"]
NOISE_COLUMNS    = ["frequency", "noise_nv"]
MODEL_UGB_COLUMNS = ["vcm", "ugb_model_mhz", "ugb_loop_mhz"]
TRIM_MOVE_COLUMNS = ["code", "move"]
TRIM_RESULT_COLUMNS = ["code", "trimmed_mv"]
TRIM_MOVE_CODES   = [-1, -2, -4, -8, -16, -32, -63, 63]
SAMPLES           = 30


# ----------------------------------------------------------------------------
# Run files
# ----------------------------------------------------------------------------

def read_named(path, columns, minimum_rows=2):
    """A table whose header must name exactly these columns, in this order."""
    table = measure.read_table(path, len(columns), minimum_rows=minimum_rows)
    header = Path(path).read_text().split("\n", 1)[0].split()
    if header != columns:
        raise measure.MeasureError(f"{Path(path).name}: header is {' '.join(header)!r}, "
                                   f"expected {' '.join(columns)!r}")
    return table


def printed_figure(path, name):
    """The one value that a deck printed as 'name = number' in its log."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except FileNotFoundError:
        raise measure.MeasureError(f"{Path(path).name}: file not found in "
                                   f"{Path(path).parent}") from None
    values = [line.split("=", 1)[1] for line in lines
              if line.split("=", 1)[0].strip() == name and "=" in line]
    if len(values) != 1:
        raise measure.MeasureError(f"{path}: {len(values)} values of {name}, expected one")
    try:
        return float(values[0])
    except ValueError:
        raise measure.MeasureError(f"{path}: {name} is not a number") from None


def trim_curve(folder):
    """Offset move at every code from -63 to 63, in mV, from the bits' moves.

    A negative code's move is the sum of its bits' moves, and a positive
    code's is the same scaled by the ratio of the two full scales, as the trim
    bench builds them.
    """
    table = read_named(folder / "trim_moves.txt", TRIM_MOVE_COLUMNS)
    if table[:, 0].tolist() != TRIM_MOVE_CODES:
        raise measure.MeasureError(f"trim_moves.txt of {folder.name}: codes "
                                   f"{table[:, 0].tolist()}, expected {TRIM_MOVE_CODES}")
    magnitude = np.arange(64)
    bits = (magnitude[:, None] >> np.arange(6)) & 1
    negative = bits @ table[:6, 1]
    positive = negative * table[7, 1] / negative[-1]
    codes = np.concatenate([-magnitude[:0:-1], magnitude])
    moves = np.concatenate([negative[:0:-1], positive])
    return codes, moves * 1e3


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


def label(axis, xlabel, ylabel, title):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=10)
    axis.legend(fontsize=8)


def finish(figure, axes, output):
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Transistor benches
# ----------------------------------------------------------------------------

def plot_loop(runs, output, netlist):
    curves = {corner: loop_curve(runs / "loop" / corner) for corner in CORNERS}
    figure, (top, bottom) = plt.subplots(2, 1, figsize=TALL, sharex=True)
    for corner, (vcm, bandwidth, margin) in curves.items():
        top.plot(vcm, bandwidth, label=corner)
        bottom.plot(vcm, margin, label=corner)
    top.axhline(5, color="grey", linestyle=":")
    bottom.axhline(55, color="grey", linestyle=":")
    top.set_ylabel("unity-gain bandwidth (MHz)")
    bottom.set_ylabel("phase margin (deg)")
    bottom.set_xlabel("common mode (V)")
    top.legend(fontsize=8, ncol=2)
    top.set_title(f"Casrail loop across the common mode ({netlist})", fontsize=10)
    finish(figure, (top, bottom), output)


def plot_pairs(runs, output, netlist):
    tables = {corner: measure.read_table(runs / "input" / corner / "input_up.txt", 3)
              for corner in CORNERS}
    figure, axis = plt.subplots(figsize=WIDE)
    for corner, table in tables.items():
        line, = axis.plot(table[:, 0], table[:, 1] * 1e6, label=corner)
        axis.plot(table[:, 0], table[:, 2] * 1e6, color=line.get_color(), linestyle="--")
    label(axis, "common mode (V)", "pair current (uA)",
          f"N pair (solid) and P pair (dashed) currents ({netlist})")
    finish(figure, [axis], output)


def plot_step(runs, output, netlist):
    tables = {}
    for corner in CORNERS:
        table = measure.read_table(runs / "step" / corner / "step.txt", 3)
        measure.check_time("step.txt", table[:, 0])
        tables[corner] = table
    figure, axes = plt.subplots(1, 2, figsize=WIDE, sharey=True)
    for axis, edge in zip(axes, STEP_EDGES_S):
        for corner, table in tables.items():
            time, src, out = table.T
            inside = (time >= edge - 0.05e-6) & (time <= edge + STEP_WINDOW_S)
            axis.plot((time[inside] - edge) * 1e6, out[inside], label=corner)
        axis.set_xlabel(f"time after {edge * 1e6:.0f} us (us)")
    axes[0].set_ylabel("v(out) (V)")
    axes[1].legend(fontsize=8)
    figure.suptitle(f"Follower steps from 0.5 V to vdd - 0.5 V and back ({netlist})", fontsize=10)
    finish(figure, axes, output)


def plot_follower(runs, output, netlist):
    table = measure.read_table(runs / "follower" / "typ" / "follower.txt", 2)
    vin, out = table.T
    figure, axis = plt.subplots(figsize=WIDE)
    axis.plot(vin, (out - vin) * 1e3)
    axis.set_xlabel("input (V)")
    axis.set_ylabel("output - input (mV)")
    axis.set_title(f"Follower error, typ, 10 kOhm || 10 pF ({netlist})", fontsize=10)
    finish(figure, [axis], output)


# ----------------------------------------------------------------------------
# Model bench
# ----------------------------------------------------------------------------

def plot_against_model(runs, output, name, columns, label, title):
    """Model (lines) against transistors (dots) across the common mode."""
    tables = {corner: read_named(runs / "model" / corner / name, columns) for corner in CORNERS}
    figure, axis = plt.subplots(figsize=WIDE)
    for corner, table in tables.items():
        vcm, model, transistors = table.T
        line, = axis.plot(vcm, model, label=corner)
        axis.plot(vcm, transistors, color=line.get_color(), linestyle="none", marker=".",
                  markersize=3)
    axis.set_xlabel("common mode (V)")
    axis.set_ylabel(label)
    axis.set_title(title, fontsize=10)
    axis.legend(fontsize=8, ncol=2)
    finish(figure, [axis], output)


def plot_model_gm(runs, output):
    plot_against_model(runs, output, "model_gm.txt", MODEL_GM_COLUMNS,
                       "input transconductance (uS)",
                       "gm across the common mode: model (lines), transistors (dots)")


def plot_model_ugb(runs, output):
    plot_against_model(runs, output, "model_ugb.txt", MODEL_UGB_COLUMNS,
                       "unity-gain bandwidth (MHz)",
                       "Bandwidth: model (lines), transistors with all four blocks "
                       "extracted (dots)")


def plot_noise(runs, output):
    tables = {corner: read_named(runs / "model" / corner / "noise.txt", NOISE_COLUMNS)
              for corner in CORNERS}
    figure, axis = plt.subplots(figsize=WIDE)
    for corner, table in tables.items():
        frequency, density = table.T
        if np.any(frequency <= 0) or np.any(density <= 0):
            raise measure.MeasureError(f"noise.txt of {corner}: frequency and density "
                                       f"must be positive on a log scale")
        axis.loglog(frequency, density, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/sqrt(Hz))")
    axis.set_title("Input-referred noise density (.noise, transistors)", fontsize=10)
    axis.legend(fontsize=8)
    finish(figure, [axis], output)


def plot_trim_transfer(runs, output, netlist):
    curves = {corner: trim_curve(runs / "trim" / corner) for corner in CORNERS}
    figure, axis = plt.subplots(figsize=WIDE)
    for corner, (codes, moves) in curves.items():
        axis.plot(codes, moves, label=corner)
    label(axis, "trim code (trim6 set below 0)", "follower offset move (mV)",
          f"Trim transfer at mid-supply ({netlist})")
    finish(figure, [axis], output)


def plot_trim_offsets(runs, output, netlist):
    samples = np.arange(1, SAMPLES + 1)
    before = [printed_figure(runs / "offset" / f"typ_sample_{sample}" / "run.log", "vos_mv")
              for sample in samples]
    after = {}
    for corner in ("typ", "fast_cold"):
        after[corner] = [read_named(runs / "trim_search" / f"{corner}_sample_{sample}"
                                    / "trim_result.txt", TRIM_RESULT_COLUMNS, minimum_rows=1)[0, 1]
                         for sample in samples]
    figure, axis = plt.subplots(figsize=WIDE)
    axis.plot(samples, before, linestyle="none", marker="o", markersize=4,
              label="untrimmed, typ")
    for corner, values in after.items():
        axis.plot(samples, values, linestyle="none", marker=".", markersize=6,
                  label=f"trimmed, {corner}")
    label(axis, "mismatch sample", "follower offset at mid-supply (mV)",
          f"Offset before and after the trim search ({netlist})")
    finish(figure, [axis], output)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/casrail/spec")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--netlist", default="all four blocks extracted",
                        help="what the run simulated, for the titles")
    arguments = parser.parse_args(argv)
    runs = Path(arguments.runs)
    out = Path(arguments.out)
    if not runs.is_dir():
        print(f"plot_curves.py: no run folder {runs}; run make signoff first", file=sys.stderr)
        return 1

    netlist = arguments.netlist
    plots = [
        ("loop_vs_vcm.png",    lambda path: plot_loop(runs, path, netlist)),
        ("pair_currents.png",  lambda path: plot_pairs(runs, path, netlist)),
        ("step_response.png",  lambda path: plot_step(runs, path, netlist)),
        ("follower_error.png", lambda path: plot_follower(runs, path, netlist)),
        ("model_gm.png",       lambda path: plot_model_gm(runs, path)),
        ("model_ugb.png",      lambda path: plot_model_ugb(runs, path)),
        ("input_noise.png",    lambda path: plot_noise(runs, path)),
        ("trim_transfer.png",  lambda path: plot_trim_transfer(runs, path, netlist)),
        ("trim_offsets.png",   lambda path: plot_trim_offsets(runs, path, netlist)),
    ]

    # Every plot is tried, so one missing bench does not hide the others, and
    # any failure still ends the script with exit 1.
    failures = []
    for name, draw in plots:
        try:
            draw(out / name)
        except measure.MeasureError as error:
            failures.append(f"plot_curves.py: {name} not drawn: {error}")
    for failure in failures:
        print(failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
