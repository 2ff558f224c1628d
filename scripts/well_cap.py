# ----------------------------------------------------------------------------
# well_cap.py  Drawn n-well junction capacitance added to a netlist
# ----------------------------------------------------------------------------
"""Add the junction capacitance of the n-well under each labelled net to an
extracted netlist, from the drawn well's area and perimeter."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from check_rules import NWELL, RuleError, load, region

# ----------------------------------------------------------------------------
# Layers (SG13G2 Layout Rules, section 2)
# ----------------------------------------------------------------------------

# Metal1 to Metal5 drawing, label, pin and text. Magic writes a label on the
# text layer of the top metal under its point (8/25, 10/25, ...) and port
# labels on the pin layers (8/2, ...).
METALS = [8, 10, 30, 50, 67]
METAL_LABELS = [(metal, datatype) for metal in METALS for datatype in (0, 1, 2, 25)]

# ----------------------------------------------------------------------------
# NWell to substrate junction
# ----------------------------------------------------------------------------

# The SG13G2 Process Specification (Rev. 1.2, section 2) gives no NWell
# junction value. The values are taken from the kit's SG13G2 diode models,
# device isolbox, whose NWell to substrate diode ddnwpsub has cj and cjsw in
# doutcaparea_mod over the drawn well's area and perimeter and a fixed 14.4 um
# sidewall in doutcapcorner_mod, both with no pWell:block spacing. That diode
# fits a plain well too, because nBuLay is generated under every NWell of
# 3 um or more (SG13G2 Layout Rules, section 4.2).
#
# They are the zero-bias values at 27 C, the largest at that temperature and
# so the cautious side for the bandwidth ratio. The process corner libraries
# change none of them. The model raises the zero-bias value by 18 % at 105 C,
# but a reverse bias of 0.5 V brings it well below the 27 C zero-bias figure
# (kit model in ngspice, ddnwpsub of 27 um by 23 um: 96.3 fF at 0 V and 27 C,
# 73.4 fF at 0.5 V and 105 C).
CJ_AREA_F_PER_UM2     = 70.13e-18
CJ_PERIMETER_F_PER_UM = 471.3008e-18
CJ_CORNER_F           = 389.8354e-18 * 14.4

SOURCE = "SG13G2 diode models, isolbox NWell to substrate diode ddnwpsub, zero bias, 27 C"


class WellError(Exception):
    pass


@dataclass
class Well:
    area_um2: float
    perimeter_um: float

    @property
    def capacitance_f(self):
        return (CJ_AREA_F_PER_UM2 * self.area_um2
                + CJ_PERIMETER_F_PER_UM * self.perimeter_um + CJ_CORNER_F)


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def labelled_well(gds, cell_name, net):
    try:
        layout, cell = load(gds, cell_name)
    except RuleError as error:
        raise WellError(str(error))

    # Labels are taken from the top cell alone, because a label inside a
    # subcell names a net of that subcell.
    points = []
    for spec in METAL_LABELS:
        index = layout.find_layer(*spec)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            if shape.text_string.lower() == net.lower():
                points.append(shape.text_trans * db.Point(0, 0))
    if not points:
        raise WellError(f"no metal label {net} in cell {cell_name}")

    found = {}
    for polygon in region(layout, cell, NWELL).each():
        if any(polygon.inside(point) for point in points):
            found[str(polygon)] = polygon
    if not found:
        raise WellError(f"label {net} lies over no NWell")
    if len(found) > 1:
        raise WellError(f"labels {net} lie over {len(found)} separate NWells")

    polygon = next(iter(found.values()))
    return Well(polygon.area() * layout.dbu ** 2, polygon.perimeter() * layout.dbu)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def read_netlist(path):
    try:
        return Path(path).read_text().splitlines(keepends=True)
    except (OSError, UnicodeDecodeError) as error:
        raise WellError(f"cannot read {path}: {error}")


def subcircuit_span(lines, cell_name):
    """Index of the .subckt line of the cell and of its .ends line."""
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if start is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell_name.lower():
                start = number
        elif keyword == ".ends":
            return start, number
        elif keyword == ".subckt":
            break
    raise WellError(f"no complete subcircuit {cell_name} in the netlist")


def add_capacitor(lines, cell_name, net, substrate, well):
    start, end = subcircuit_span(lines, cell_name)
    nodes = set()
    names = set()
    for line in lines[start:end]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        names.add(words[0].lower())
        nodes.update(word.lower() for word in words)
    for node in (net, substrate):
        if node.lower() not in nodes:
            raise WellError(f"net {node} appears on no line of subcircuit {cell_name}")

    name = f"Cwell_{net}"
    if name.lower() in names:
        raise WellError(f"subcircuit {cell_name} already holds a device {name}")

    added = [
        f"* NWell junction of {net} to {substrate}, added by well_cap.py\n",
        f"* well {well.area_um2:.3f} um2 and {well.perimeter_um:.3f} um,"
        f" {CJ_AREA_F_PER_UM2 * 1e15:.5f} fF/um2, {CJ_PERIMETER_F_PER_UM * 1e15:.5f} fF/um"
        f" and {CJ_CORNER_F * 1e15:.4f} fF of corners\n",
        f"* {SOURCE}\n",
        f"{name} {net} {substrate} {well.capacitance_f * 1e15:.4f}f\n",
    ]
    return lines[:end] + added + lines[end:]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--net", required=True, action="append",
                        help="net of a well; give it once for each well")
    parser.add_argument("--substrate", default="vss")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()

    lines = None
    wells = []
    try:
        lines = read_netlist(arguments.netlist)
        for net in arguments.net:
            well = labelled_well(arguments.gds, arguments.cell, net)
            lines = add_capacitor(lines, arguments.cell, net, arguments.substrate, well)
            wells.append((net, well))
    except WellError as error:
        sys.exit(f"well_cap.py: {error}")

    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("".join(lines))
    for net, well in wells:
        print(f"well_cap.py: {net} well {well.area_um2:.3f} um2, {well.perimeter_um:.3f} um,"
              f" {well.capacitance_f * 1e15:.3f} fF to {arguments.substrate}")


if __name__ == "__main__":
    main()
