# ----------------------------------------------------------------------------
# test_trim_units.py  Tests of the trim DAC's typed unit sources
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import trim_units  # noqa: E402


def test_binary_weights():
    lines = [line for line in trim_units.unit_lines() if line]
    assert len(lines) == 63
    for bit in range(6):
        assert sum(line.split()[1] == f"u{bit}" for line in lines) == 2 ** bit


def test_netlist_holds_the_typed_units():
    assert trim_units.main(["--check"]) == 0


def test_units_replace_only_the_marked_lines():
    text = f"head\n{trim_units.BEGIN}\nstale unit\n{trim_units.END}\ntail\n"
    typed = trim_units.with_units(text)
    assert typed.startswith("head\n") and typed.endswith("tail\n")
    assert "stale unit" not in typed and typed.count("; one step") == 63


def test_missing_markers_fail():
    with pytest.raises(ValueError, match="markers"):
        trim_units.with_units("no markers here\n")
