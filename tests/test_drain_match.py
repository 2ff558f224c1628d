# ----------------------------------------------------------------------------
# test_drain_match.py  Tests of the paired-net capacitance check
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import drain_match  # noqa: E402

CASES = ROOT / "tests" / "cases" / "drain_match"
PAIRS = CASES / "pairs.spice"


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_totals_count_a_shared_capacitor_on_both_nets():
    totals = drain_match.wiring(PAIRS, "casrail_input")
    assert totals["dn_p"] == pytest.approx(10e-15)
    assert totals["dn_m"] == pytest.approx(10e-15)
    assert totals["dp_p"] == pytest.approx(210e-15)
    assert totals["dp_m"] == pytest.approx(10.3e-15)


def test_other_subcircuit_is_not_counted():
    totals = drain_match.wiring(PAIRS, "other")
    assert totals["dn_p"] == pytest.approx(1e-12)


@pytest.mark.parametrize("first, second", [(10.0, 10.3), (10.3, 10.0)])
def test_mismatch_is_the_same_in_both_orders(first, second):
    assert drain_match.mismatch_pct(first, second) == pytest.approx(0.3 / 10.15 * 100)


def test_pair_within_and_beyond_the_limit():
    totals = {"a": 10e-15, "b": 10.05e-15, "c": 10e-15, "d": 10.2e-15}
    lines, passed = drain_match.check(totals, [("a", "b")], 1.0)
    assert passed and "ok" in lines[0]
    lines, passed = drain_match.check(totals, [("a", "b"), ("d", "c")], 1.0)
    assert not passed and "MISMATCH" in lines[1]


def test_command_passes_and_fails_by_the_limit(capsys):
    assert drain_match.main([str(PAIRS), "--cell", "casrail_input", "--pair", "dn_p,dn_m"]) == 0
    assert "0.000 %" in capsys.readouterr().out
    assert drain_match.main([str(PAIRS), "--cell", "casrail_input", "--pair", "dn_p,dn_m",
                             "--pair", "dp_p,dp_m"]) == 1


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    ([str(CASES / "missing.spice"), "--cell", "casrail_input", "--pair", "dn_p,dn_m"], "cannot read"),
    ([str(CASES / "garbled.spice"), "--cell", "casrail_input", "--pair", "dn_p,dn_m"], "not a capacitance"),
    ([str(PAIRS), "--cell", "casrail_fold", "--pair", "dn_p,dn_m"], "no complete subcircuit"),
    ([str(PAIRS), "--cell", "casrail_input", "--pair", "dn_p,lt"], "net lt is not in the netlist"),
])
def test_bad_input_fails(arguments, message, capsys):
    assert drain_match.main(arguments) == 1
    assert message in capsys.readouterr().err


def test_pair_needs_two_nets():
    with pytest.raises(SystemExit):
        drain_match.main([str(PAIRS), "--cell", "casrail_input", "--pair", "dn_p"])
