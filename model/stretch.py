# ----------------------------------------------------------------------------
# stretch.py  Model's bandwidth ratio under changes of the input stage
# ----------------------------------------------------------------------------
"""Predict the bandwidth ratio of changed input stages from one corner's model
run: mirror ratio, pair inversion level and switch transfer width."""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bench                   # noqa: E402
import casrail_model as model  # noqa: E402

CORNERS = {"typ": (3.3, 27.0), "slow_hot": (3.0, 105.0), "slow_cold": (3.0, -40.0),
           "fast_cold": (3.6, -40.0), "fast_hot": (3.0, 105.0)}


def overdrive(stage, current, specific, slope):
    """Strong-inversion overdrive 2 n UT sqrt(IC) of a pair device."""
    return 2 * slope * model.thermal_voltage(stage.temp_c) * math.sqrt(current / 2 / specific)


def predict(blocks, stage):
    frequency, gains = bench.model_loop(blocks, stage)
    bandwidths = np.array([model.unity_gain_frequency(frequency, gain) for gain in gains])
    return model.ratio(bandwidths), float(bandwidths.min())


def variants(stage):
    yield "as built", stage
    for ratio in (2.0, 2.25, 2.5, 2.75):
        scale = ratio / 3
        yield (f"mirrors 1:{ratio:g}",
               dataclasses.replace(stage, ratio_low=stage.ratio_low * scale,
                                   ratio_high=stage.ratio_high * scale))
    for factor in (0.5, 0.25, 0.125):
        yield (f"pairs at {1 / factor:g} x the inversion",
               dataclasses.replace(stage, specific_n=stage.specific_n * factor,
                                   specific_p=stage.specific_p * factor))
    for factor in (2.0, 3.0):
        yield (f"switch transfer {factor:g} x wider",
               dataclasses.replace(stage, low_width=stage.low_width * factor,
                                   high_width=stage.high_width * factor))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", help="corners to predict (default: all five)")
    parser.add_argument("--runs", default="build/signoff/casrail/spec/model",
                        help="folder of the model bench's runs, one per corner")
    arguments = parser.parse_args(argv)
    corners = arguments.corners or list(CORNERS)
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        parser.error(f"unknown corner {unknown[0]}; choose from {', '.join(CORNERS)}")

    table = {}
    try:
        for corner in corners:
            folder = Path(arguments.runs) / corner
            vdd, temp_c = CORNERS[corner]
            blocks = bench.read_blocks(folder, folder / "cells.spice", vdd)
            stage, _, _ = bench.fit_input(blocks, temp_c)
            for name, changed in variants(stage):
                ratio, lowest = predict(blocks, changed)
                n_overdrive = overdrive(changed, 4 * changed.tail_n, changed.specific_n,
                                        changed.slope_n)
                table.setdefault(name, []).append((corner, ratio, lowest, n_overdrive))
    except (bench.BenchError, model.ModelError, bench.measure.MeasureError) as error:
        print(f"stretch.py: error: {error}", file=sys.stderr)
        return 1

    print(f"Model runs in {arguments.runs}: {', '.join(corners)}")
    print(f"{'change':34} {'worst ratio':>20} {'lowest UGB':>22} {'N ov at 4Ib, typ':>17}")
    for name, results in table.items():
        worst = max(results, key=lambda row: row[1])
        lowest = min(results, key=lambda row: row[2])
        typical = [row[3] for row in results if row[0] == "typ"]
        overdrive_text = f"{typical[0]:.3f} V" if typical else "no typ run"
        print(f"{name:34} {worst[1]:7.3f} {worst[0]:>12} {lowest[2] * 1e-6:7.2f} MHz "
              f"{lowest[0]:>10} {overdrive_text:>17}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
