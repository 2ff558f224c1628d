# ----------------------------------------------------------------------------
# test_check_rules.py  Known-layout tests of the rule script
# ----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "check_rules.py"
sys.path.insert(0, str(ROOT / "scripts"))

import check_rules  # noqa: E402

# ----------------------------------------------------------------------------
# Layers and helpers
# ----------------------------------------------------------------------------

ACTIV     = (1, 0)
NSD_BLOCK = (7, 21)
PSD       = (14, 0)
NWELL     = (31, 0)

FAR_TIE = [(ACTIV, (-500, -500, -499, -499)), (PSD, (-500.1, -500.1, -498.9, -498.9))]


def tie(x1, y1, x2, y2):
    """Substrate tie: Activ under pSD, with the implant overlapping it."""
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def write_layout(path, shapes, cell="top", sub_shapes=(), sub_offset=(0, 0)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for spec, box in shapes:
        top.shapes(layout.layer(*spec)).insert(db.DBox(*box))
    if sub_shapes:
        sub = layout.create_cell("sub")
        for spec, box in sub_shapes:
            sub.shapes(layout.layer(*spec)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(*sub_offset))))
    layout.write(str(path))
    return path


def results(path, cell=None):
    return {result.name: result for result in check_rules.check(path, cell)}


def figure(result):
    """First number in the result text, in um."""
    for word in result.text.split():
        try:
            return float(word)
        except ValueError:
            continue
    return None


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("distance, violations", [(19.9, 0), (20.1, 1)])
@pytest.mark.parametrize("side", [1, -1])
def test_latchup_along_axis(tmp_path, distance, violations, side):
    # tie strip at x in [-2, 0], N+ from distance - 1 to distance; side -1 mirrors it
    def mirror(x1, x2):
        return (x1, x2) if side > 0 else (-x2, -x1)
    tx1, tx2 = mirror(-2, 0)
    nx1, nx2 = mirror(distance - 1, distance)
    shapes = tie(tx1, -10, tx2, 10) + nplus(nx1, -1, nx2, 1)
    lu = results(write_layout(tmp_path / "axis.gds", shapes))["LU.b"]
    assert lu.violations == violations
    assert figure(lu) == pytest.approx(distance, abs=0.002)


@pytest.mark.parametrize("distance, violations", [(19.9, 0), (20.1, 1)])
@pytest.mark.parametrize("side", [1, -1])
def test_latchup_along_diagonal(tmp_path, distance, violations, side):
    # tie corner at the origin, the far N+ corner on the diagonal
    corner = round(distance / math.sqrt(2), 3)
    if side > 0:
        shapes = tie(-1, -1, 0, 0) + nplus(corner - 1, corner - 1, corner, corner)
    else:
        shapes = tie(0, 0, 1, 1) + nplus(-corner, -corner, 1 - corner, 1 - corner)
    lu = results(write_layout(tmp_path / "diagonal.gds", shapes))["LU.b"]
    assert lu.violations == violations
    assert figure(lu) == pytest.approx(corner * math.sqrt(2), abs=0.002)


def test_latchup_inside_well_needs_no_tie(tmp_path):
    shapes = tie(-2, -10, 0, 10) + nplus(39, -1, 40, 1) + [(NWELL, (38, -3, 41, 3))]
    lu = results(write_layout(tmp_path / "well.gds", shapes))["LU.b"]
    assert lu.violations == 0
    assert "no N+ outside a well" in lu.text


def test_latchup_counts_only_the_part_outside_the_well(tmp_path):
    shapes = tie(-2, -10, 0, 10) + nplus(15, -1, 30, 1) + [(NWELL, (19.9, -3, 31, 3))]
    lu = results(write_layout(tmp_path / "straddle.gds", shapes))["LU.b"]
    assert lu.violations == 0
    assert figure(lu) == pytest.approx(19.9, abs=0.002)


@pytest.mark.parametrize("order", [1, -1])
def test_latchup_two_areas_one_far(tmp_path, order):
    areas = [nplus(9, -1, 10, 1), nplus(-26, -1, -25, 1)][::order]
    shapes = tie(-1, -10, 1, 10) + areas[0] + areas[1]
    lu = results(write_layout(tmp_path / "two.gds", shapes))["LU.b"]
    assert lu.violations == 1
    assert figure(lu) == pytest.approx(25, abs=0.002)


def test_latchup_pplus_in_well_is_no_tie(tmp_path):
    shapes = (tie(-32, -10, -30, 10) + nplus(0, -1, 1, 1)
              + tie(3, -1, 4, 1) + [(NWELL, (2, -3, 5, 3))])
    lu = results(write_layout(tmp_path / "pwell_tie.gds", shapes))["LU.b"]
    assert lu.violations == 1
    assert figure(lu) == pytest.approx(31, abs=0.002)


def test_latchup_blocked_implant_is_not_nplus(tmp_path):
    shapes = tie(-2, -10, 0, 10) + nplus(29, -1, 30, 1) + [(NSD_BLOCK, (28, -2, 31, 2))]
    lu = results(write_layout(tmp_path / "blocked.gds", shapes))["LU.b"]
    assert lu.violations == 0


def test_latchup_no_tie(tmp_path):
    lu = results(write_layout(tmp_path / "notie.gds", nplus(0, 0, 1, 1)))["LU.b"]
    assert lu.violations == 1
    assert "no substrate tie" in lu.text


def test_latchup_tie_in_subcell(tmp_path):
    path = write_layout(tmp_path / "sub.gds", nplus(19.1, -1, 20.1, 1),
                        sub_shapes=tie(-2, -10, 0, 10), sub_offset=(0.5, 0))
    lu = results(path)["LU.b"]
    assert lu.violations == 0
    assert figure(lu) == pytest.approx(19.6, abs=0.002)


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

RULES = {rule.name: rule for rule in check_rules.SPACING_RULES}
NARROW_WIDTH = {"M1": 0.16, "M2": 0.2, "M3": 0.2, "M4": 0.2, "M5": 0.2, "TM2": 2.0}


def line_pair(rule, space, wide_width=None, run=None, mirror=False, swap=False):
    """A wide line and a narrow one beside it, along y."""
    layer = rule.layer
    wide_width = rule.width_um + 0.01 if wide_width is None else wide_width
    length = rule.run_um + 2
    run = length if run is None else run
    narrow_width = NARROW_WIDTH[rule.name.split(".")[0]]
    wide = (0, 0, wide_width, length)
    narrow = (wide_width + space, length - run, wide_width + space + narrow_width,
              2 * length - run)
    if mirror:
        wide = (-wide[2], wide[1], -wide[0], wide[3])
        narrow = (-narrow[2], narrow[1], -narrow[0], narrow[3])
    boxes = [(layer, wide), (layer, narrow)]
    return FAR_TIE + (boxes[::-1] if swap else boxes)


def assert_only(found, name, violations):
    for other, result in found.items():
        expected = violations if other == name else 0
        assert result.violations == expected, (other, result.text)


@pytest.mark.parametrize("name", RULES)
@pytest.mark.parametrize("orientation", [(False, False), (True, False), (False, True)])
@pytest.mark.parametrize("delta, violations", [(-0.01, 1), (0.01, 0)])
def test_spacing_limit(tmp_path, name, orientation, delta, violations):
    rule = RULES[name]
    mirror, swap = orientation
    space = round(rule.space_um + delta, 3)
    path = write_layout(tmp_path / "pair.gds", line_pair(rule, space, mirror=mirror, swap=swap))
    found = results(path)
    assert_only(found, name, violations)
    assert figure(found[name]) == pytest.approx(space, abs=1e-6)


@pytest.mark.parametrize("name", RULES)
def test_spacing_narrow_line_needs_ordinary_space(tmp_path, name):
    rule = RULES[name]
    space = round(rule.space_um - 0.01, 3)
    path = write_layout(tmp_path / "narrow.gds", line_pair(rule, space, wide_width=rule.width_um))
    found = results(path)
    assert found[name].violations == 0
    assert "none" in found[name].text


@pytest.mark.parametrize("name", RULES)
@pytest.mark.parametrize("delta, violations", [(-0.01, 0), (0.01, 1)])
@pytest.mark.parametrize("mirror", [False, True])
def test_spacing_run_length(tmp_path, name, delta, violations, mirror):
    rule = RULES[name]
    space = round(rule.space_um - 0.01, 3)
    lines = line_pair(rule, space, run=round(rule.run_um + delta, 3), mirror=mirror)
    found = results(write_layout(tmp_path / "run.gds", lines))
    assert_only(found, name, violations)


def test_spacing_notch_of_one_polygon(tmp_path):
    # U shape with wide arms 0.2 um apart: the notch counts as space
    metal = (8, 0)
    shapes = FAR_TIE + [(metal, (0, 0, 0.5, 5)), (metal, (0.7, 0, 1.2, 5)),
                        (metal, (0, 0, 1.2, 0.5))]
    found = results(write_layout(tmp_path / "notch.gds", shapes))
    assert found["M1.e"].violations == 1
    assert figure(found["M1.e"]) == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("length, violations", [(0.9, 0), (1.1, 1)])
def test_spacing_run_of_the_wide_part_only(tmp_path, length, violations):
    # a 0.25 um line widened to 0.35 um over a short length, with a straight
    # side that faces its neighbour over 5 um
    metal = (8, 0)
    shapes = FAR_TIE + [(metal, (0, 0, 0.25, 5)), (metal, (-0.1, 2, 0.25, 2 + length)),
                        (metal, (0.46, 0, 0.62, 5))]
    found = results(write_layout(tmp_path / "bump.gds", shapes))
    assert_only(found, "M1.e", violations)


def test_spacing_neck_is_not_a_run(tmp_path):
    # two wide pads joined by a narrow neck face each other across 0.22 um
    metal = (10, 0)
    shapes = FAR_TIE + [(metal, (0, 0, 2, 2)), (metal, (2, 0.9, 2.22, 1.1)),
                        (metal, (2.22, 0, 4.22, 2))]
    found = results(write_layout(tmp_path / "neck.gds", shapes))
    assert found["M2.e"].violations == 0


def test_topmetal2_inside_inductor_is_exempt(tmp_path):
    rule = RULES["TM2.bR"]
    shapes = line_pair(rule, 4.99) + [((27, 0), (-1, -1, 20, 60))]
    found = results(write_layout(tmp_path / "ind.gds", shapes))
    assert found["TM2.bR"].violations == 0


# ----------------------------------------------------------------------------
# Command line and failing inputs
# ----------------------------------------------------------------------------

def test_command_line_pass(tmp_path):
    path = write_layout(tmp_path / "pass.gds", tie(-2, -10, 0, 10) + nplus(5, -1, 6, 1))
    completed = run_script(path, "--cell", "top")
    lines = completed.stdout.splitlines()
    assert completed.returncode == 0, completed.stderr
    assert lines[-1] == "rules: PASS"
    assert [line.split()[0] for line in lines[:-1]] == ["LU.b"] + list(RULES)


def test_command_line_fail(tmp_path):
    path = write_layout(tmp_path / "fail.gds", tie(-2, -10, 0, 10) + nplus(25, -1, 26, 1))
    completed = run_script(path)
    assert completed.returncode == 1
    assert completed.stdout.splitlines()[-1] == "rules: FAIL"
    assert completed.stdout.splitlines()[0].split()[:3] == ["LU.b", "violations", "1"]


def garbled(path):
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    return path


def text_file(path):
    path.write_text("this is not a layout\n")
    return path


def empty(path):
    path.write_bytes(b"")
    return path


@pytest.mark.parametrize("make", [garbled, text_file, empty])
def test_unreadable_file_fails(tmp_path, make):
    completed = run_script(make(tmp_path / "bad.gds"))
    assert completed.returncode == 1
    assert "PASS" not in completed.stdout
    assert len(completed.stderr.strip().splitlines()) == 1


def test_missing_file_fails(tmp_path):
    completed = run_script(tmp_path / "missing.gds")
    assert completed.returncode == 1
    assert "no such file" in completed.stderr


def test_wrong_top_cell_fails(tmp_path):
    path = write_layout(tmp_path / "cell.gds", tie(0, 0, 1, 1))
    completed = run_script(path, "--cell", "nocell")
    assert completed.returncode == 1
    assert "no cell nocell" in completed.stderr


def test_no_activ_fails(tmp_path):
    path = write_layout(tmp_path / "metal.gds", [((8, 0), (0, 0, 1, 1))])
    completed = run_script(path)
    assert completed.returncode == 1
    assert "no Activ" in completed.stderr
