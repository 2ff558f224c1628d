# ----------------------------------------------------------------------------
# dac_centroid.py  Centroid and gradient error of the trim DAC units
# ----------------------------------------------------------------------------
"""Read the trim DAC's units from a drawn GDS and print each bit's centroid
distance from the array's centre and the midscale step error under a linear
gradient across the array."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from check_rules import region

# ----------------------------------------------------------------------------
# Layers (SG13G2 Layout Rules, section 2)
# ----------------------------------------------------------------------------

ACTIV   = (1, 0)
GATPOLY = (5, 0)

# A unit belongs to the bit whose drain label (u0 to u5) lies on its strap.
LABEL        = re.compile(r"^u([0-5])$")
BITS         = 6
LABEL_REACH  = 0.6     # um from the channel's outline to its strap label

GRADIENT_PCT = 1.0


class CentroidError(Exception):
    pass


@dataclass
class Unit:
    bit: int
    x: float
    y: float


# ----------------------------------------------------------------------------
# Layout access
# ----------------------------------------------------------------------------

def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise CentroidError(f"no such file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CentroidError(f"cannot read {path}: {str(error).splitlines()[0]}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise CentroidError(f"no cell {cell_name} in {path}")
    return layout, cell


def labels(layout, cell):
    """Every u0 to u5 text of the flattened cell, as (bit, x, y) in um."""
    found = []
    for index in layout.layer_indexes():
        shapes = cell.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.STexts
        while not shapes.at_end():
            text = shapes.shape().text.transformed(shapes.trans())
            match = LABEL.match(text.string)
            if match:
                found.append((int(match.group(1)), text.x * layout.dbu, text.y * layout.dbu))
            shapes.next()
    return found


def units(layout, cell):
    """Each labelled channel as a unit at its channel's centre."""
    channels = (region(layout, cell, GATPOLY) & region(layout, cell, ACTIV)).merged()
    boxes = [polygon.bbox() for polygon in channels.each()]
    reach = round(LABEL_REACH / layout.dbu)
    owner = {}
    for bit, x, y in labels(layout, cell):
        point = db.Point(round(x / layout.dbu), round(y / layout.dbu))
        hits = [k for k, box in enumerate(boxes) if box.enlarged(reach, 0).contains(point)]
        if len(hits) != 1:
            raise CentroidError(f"label u{bit} at ({x:.3f}, {y:.3f}) um lies beside "
                                f"{len(hits)} channels, not one")
        if hits[0] in owner and owner[hits[0]] != bit:
            raise CentroidError(f"a channel carries both u{owner[hits[0]]} and u{bit}")
        owner[hits[0]] = bit

    result = []
    for k, bit in sorted(owner.items()):
        centre = boxes[k].center()
        result.append(Unit(bit, centre.x * layout.dbu, centre.y * layout.dbu))
    for bit in range(BITS):
        count = sum(unit.bit == bit for unit in result)
        if count != 2 ** bit:
            raise CentroidError(f"bit {bit} has {count} units, not {2 ** bit}")
    return result


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def netlist_counts(path, cell_name):
    """Units of each bit in the cell's subcircuit of an extracted netlist:
    every PMOS with its gate on pb between vdd and u0 to u5."""
    try:
        raw = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CentroidError(f"cannot read {path}: {error}")
    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    counts = [0] * BITS
    inside = False
    closed = False
    for line in lines:
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell_name.lower()
        elif words[0] == ".ends":
            closed = closed or inside
            inside = False
        elif inside and words[0].startswith("x") and len(words) > 5 and words[5] == "sg13_hv_pmos":
            drain, gate, source = words[1:4]
            if gate != "pb" or "vdd" not in (drain, source):
                continue
            other = source if drain == "vdd" else drain
            match = LABEL.match(other)
            if match:
                counts[int(match.group(1))] += 1
    if not closed:
        raise CentroidError(f"{path}: no complete subcircuit {cell_name}")
    return counts


def check_netlist(found, counts):
    for bit in range(BITS):
        drawn = sum(unit.bit == bit for unit in found)
        if counts[bit] != drawn:
            raise CentroidError(f"bit {bit} has {drawn} units in the layout and {counts[bit]} "
                                f"in the netlist")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def centre(found):
    xs = [unit.x for unit in found]
    ys = [unit.y for unit in found]
    return (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2


def centroid_offsets(found):
    """Each bit's centroid less the array's centre, (dx, dy) in um."""
    cx, cy = centre(found)
    offsets = []
    for bit in range(BITS):
        members = [unit for unit in found if unit.bit == bit]
        offsets.append((sum(unit.x for unit in members) / len(members) - cx,
                        sum(unit.y for unit in members) / len(members) - cy))
    return offsets


def midscale_error(found, axis, gradient_pct=GRADIENT_PCT):
    """Signed error of the step from code 31 to 32, in steps, with a unit's
    current rising linearly by gradient_pct from the first unit centre to the
    last along the axis (0 for x, 1 for y). The step is taken against the
    mean unit current."""
    cx, cy = centre(found)
    position = [(unit.x - cx, unit.y - cy)[axis] for unit in found]
    span = max(position) - min(position)
    if span <= 0:
        return 0.0
    slope = gradient_pct / 100 / span
    current = [1 + slope * p for p in position]
    upper = sum(i for i, unit in zip(current, found) if unit.bit == BITS - 1)
    lower = sum(i for i, unit in zip(current, found) if unit.bit < BITS - 1)
    mean = sum(current) / len(current)
    return (upper - lower) / mean - 1


def figures(found, gradient_pct=GRADIENT_PCT):
    distances = [math.hypot(dx, dy) for dx, dy in centroid_offsets(found)]
    error = max(abs(midscale_error(found, axis, gradient_pct)) for axis in (0, 1))
    return distances, error


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", default="casrail_trim")
    parser.add_argument("--gradient-pct", type=float, default=GRADIENT_PCT)
    parser.add_argument("--netlist", help="extracted netlist whose units must be those of the GDS")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = load(arguments.gds, arguments.cell)
        found = units(layout, cell)
        if arguments.netlist is not None:
            check_netlist(found, netlist_counts(arguments.netlist, arguments.cell))
    except CentroidError as error:
        print(f"dac_centroid.py: {error}", file=sys.stderr)
        return 1

    distances, error = figures(found, arguments.gradient_pct)
    cx, cy = centre(found)
    print(f"array centre ({cx:.3f}, {cy:.3f}) um, {len(found)} units")
    for bit, distance in enumerate(distances):
        print(f"bit {bit}, {2 ** bit} units")
        print(f"centroid_um = {distance:.4f}")
    print(f"midscale_error_lsb = {error:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
