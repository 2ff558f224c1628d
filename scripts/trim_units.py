# ----------------------------------------------------------------------------
# trim_units.py  Types out the trim DAC's unit sources
# ----------------------------------------------------------------------------
"""Write the 63 unit sources of the trim DAC into ip/casrail_trim.spice.

The units sit between two marker lines of that file, which is hand-written
elsewhere. ngspice can drop m= on a subcircuit and copies made with m= share
one mismatch draw, so every unit is its own instance. With --check the file
is compared and left alone."""

import argparse
import sys
from pathlib import Path

NETLIST = Path(__file__).resolve().parents[1] / "ip" / "casrail_trim.spice"
BEGIN   = "* units typed out by scripts/trim_units.py, do not edit"
END     = "* end of the typed units"
UNIT    = "sg13_hv_pmos w=0.5u l=18u"


def unit_lines():
    lines = []
    for bit in range(5, -1, -1):
        for index in range(1, 2 ** bit + 1):
            lines.append(f"xu{bit}_{index:02d} u{bit}    pb   vdd  vdd  {UNIT}   ; one step, 12.9 nA at fast_cold")
        lines.append("")
    return lines[:-1]


def with_units(text):
    head, found, rest = text.partition(BEGIN + "\n")
    _, ended, tail = rest.partition(END + "\n")
    if not found or not ended:
        raise ValueError(f"{NETLIST.name}: the unit markers are missing")
    return head + BEGIN + "\n" + "\n".join(unit_lines()) + "\n" + END + "\n" + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true",
                        help="fail if the file's units differ from the typed ones")
    arguments = parser.parse_args(argv)
    text = NETLIST.read_text()
    try:
        typed = with_units(text)
    except ValueError as error:
        print(f"trim_units.py: error: {error}", file=sys.stderr)
        return 1
    if arguments.check:
        if typed != text:
            print(f"trim_units.py: {NETLIST.name} differs from its typed units", file=sys.stderr)
            return 1
        return 0
    NETLIST.write_text(typed)
    return 0


if __name__ == "__main__":
    sys.exit(main())
