# ----------------------------------------------------------------------------
# drain_match.py  Wiring capacitance match of paired nets
# ----------------------------------------------------------------------------
"""Sum the extracted capacitance on each net of a pair and check that the two
sides match within a given share of their mean."""

import argparse
import re
import sys
from pathlib import Path

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

DEFAULT_LIMIT_PCT = 1.0


class MatchError(Exception):
    pass


def value(word):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)f?", word.lower())
    if not found:
        raise MatchError(f"'{word}' is not a capacitance")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def wiring(path, cell):
    """Capacitance on every net of the cell's subcircuit, in farads.

    A capacitor between two nets counts on both of them.
    """
    try:
        raw = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MatchError(f"cannot read {path}: {error}")
    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    totals = {}
    inside = False
    closed = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            if inside:
                for port in words[2:]:
                    totals.setdefault(port.lower(), 0.0)
        elif keyword == ".ends":
            closed = closed or inside
            inside = False
        elif inside and keyword.startswith("c"):
            if len(words) < 4:
                raise MatchError(f"{path}: capacitor {words[0]} has no value")
            capacitance = value(words[3])
            for net in {words[1].lower(), words[2].lower()}:
                totals[net] = totals.get(net, 0.0) + capacitance
    if not closed:
        raise MatchError(f"{path}: no complete subcircuit {cell}")
    return totals


def mismatch_pct(first, second):
    mean = (first + second) / 2
    if mean <= 0:
        raise MatchError("the pair carries no capacitance")
    return 100 * abs(first - second) / mean


def check(totals, pairs, limit_pct):
    """One line per pair, and whether every pair is within the limit."""
    lines = []
    passed = True
    for first, second in pairs:
        for net in (first, second):
            if net.lower() not in totals:
                raise MatchError(f"net {net} is not in the netlist")
        a, b = totals[first.lower()], totals[second.lower()]
        share = mismatch_pct(a, b)
        verdict = "ok" if share <= limit_pct else "MISMATCH"
        passed = passed and share <= limit_pct
        lines.append(f"{first:8s} {a * 1e15:9.3f} fF   {second:8s} {b * 1e15:9.3f} fF   "
                     f"{share:6.3f} % (limit {limit_pct:g} %)   {verdict}")
    return lines, passed


def pair(text):
    nets = text.split(",")
    if len(nets) != 2 or not all(nets):
        raise argparse.ArgumentTypeError(f"'{text}' is not two nets joined by a comma")
    return tuple(nets)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--pair", type=pair, action="append", required=True,
                        help="two nets joined by a comma; give it once for each pair")
    parser.add_argument("--limit-pct", type=float, default=DEFAULT_LIMIT_PCT)
    arguments = parser.parse_args(argv)

    try:
        lines, passed = check(wiring(arguments.netlist, arguments.cell), arguments.pair,
                              arguments.limit_pct)
    except MatchError as error:
        print(f"drain_match.py: {error}", file=sys.stderr)
        return 1

    print("\n".join(f"{arguments.cell}: {line}" for line in lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
