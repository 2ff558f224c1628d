# ----------------------------------------------------------------------------
# test_dac_centroid.py  Tests of the DAC centroid and gradient figures
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import dac_centroid  # noqa: E402

CASES = ROOT / "tests" / "cases" / "dac_centroid"

# unit pitch and geometry of the drawn array, um
PITCH_X = 20.0
PITCH_Y = 5.5
HALF_L  = 9.0
HALF_W  = 0.25


# ----------------------------------------------------------------------------
# Test layouts
# ----------------------------------------------------------------------------

def pattern(name):
    rows = [line.split() for line in (CASES / name).read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    return [[int(word) for word in row] for row in rows]


def write_array(path, bits, cell_name="casrail_trim"):
    """One unit a grid place with a ring of unlabelled dummies, each active
    unit's bit as a u<bit> text on its drain strap."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    activ = layout.layer(1, 0)
    poly = layout.layer(5, 0)
    text = layout.layer(8, 25)
    rows, columns = len(bits), len(bits[0])
    for r in range(-1, rows + 1):
        for c in range(-1, columns + 1):
            x, y = c * PITCH_X, r * PITCH_Y
            cell.shapes(activ).insert(db.DBox(x - HALF_L - 0.34, y - HALF_W, x + HALF_L + 0.34, y + HALF_W))
            cell.shapes(poly).insert(db.DBox(x - HALF_L, y - HALF_W - 0.18, x + HALF_L, y + HALF_W + 0.18))
            inside = 0 <= r < rows and 0 <= c < columns
            name = f"u{bits[r][c]}" if inside else "vdd"
            cell.shapes(text).insert(db.DText(name, db.DTrans(x + HALF_L + 0.19, y)))
    layout.write(str(path))
    return path


def write_netlist(path, bits, cell_name="casrail_trim"):
    """The units of a pattern as an extracted subcircuit, each between vdd
    and its bit's net with its gate on pb, and one dummy tied to vdd."""
    lines = [f".subckt {cell_name} pb vdd"]
    for k, bit in enumerate(bit for row in bits for bit in row):
        lines.append(f"X{k} u{bit} pb vdd vdd sg13_hv_pmos w=0.5u l=18u")
    lines.append("X99 vdd vdd vdd vdd sg13_hv_pmos w=0.5u l=18u")
    lines.append(".ends")
    path.write_text("\n".join(lines) + "\n")
    return path


def figures_of(path):
    layout, cell = dac_centroid.load(path, "casrail_trim")
    return dac_centroid.units(layout, cell)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_common_centroid_pattern_has_every_centroid_at_the_centre(tmp_path):
    found = figures_of(write_array(tmp_path / "array.gds", pattern("common_centroid.txt")))
    distances, error = dac_centroid.figures(found)
    assert distances == pytest.approx([0.0] * 6, abs=1e-9)
    assert error == pytest.approx(0.0, abs=1e-12)


# Bit 0 one pitch right and one bit 5 unit back at the centre: bit 0 sits
# 20 um off, bit 5 20/32 um off the other way, and the step from 31 to 32
# loses 2 pitches of 6 at 1 %, 1/300 of a step.
def test_bit_moved_along_x(tmp_path):
    found = figures_of(write_array(tmp_path / "array.gds", pattern("bit0_right.txt")))
    offsets = dac_centroid.centroid_offsets(found)
    assert offsets[0] == pytest.approx((PITCH_X, 0.0), abs=1e-9)
    assert offsets[5] == pytest.approx((-PITCH_X / 32, 0.0), abs=1e-9)
    assert [value for offset in offsets[1:5] for value in offset] == pytest.approx([0.0] * 8, abs=1e-9)
    assert dac_centroid.midscale_error(found, 0) == pytest.approx(-1 / 300, rel=1e-9)
    assert dac_centroid.midscale_error(found, 1) == pytest.approx(0.0, abs=1e-12)


# One row down: 2 pitches of 8 at 1 %, 1/400 of a step, with the other sign.
def test_bit_moved_along_y(tmp_path):
    found = figures_of(write_array(tmp_path / "array.gds", pattern("bit0_down.txt")))
    distances, error = dac_centroid.figures(found)
    assert distances[0] == pytest.approx(PITCH_Y, rel=1e-9)
    assert distances[5] == pytest.approx(PITCH_Y / 32, rel=1e-9)
    assert dac_centroid.midscale_error(found, 1) == pytest.approx(1 / 400, rel=1e-9)
    assert error == pytest.approx(1 / 400, rel=1e-9)


def test_command_prints_the_figures(tmp_path):
    path = write_array(tmp_path / "array.gds", pattern("bit0_right.txt"))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "dac_centroid.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    lines = [line for line in result.stdout.splitlines() if " = " in line]
    centroids = [float(line.split(" = ")[1]) for line in lines if line.startswith("centroid_um")]
    assert centroids == pytest.approx([20.0, 0, 0, 0, 0, 0.625], abs=1e-4)
    assert lines[-1] == "midscale_error_lsb = 0.00333"


# ----------------------------------------------------------------------------
# Faults
# ----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    with pytest.raises(dac_centroid.CentroidError):
        dac_centroid.load(tmp_path / "absent.gds", "casrail_trim")
    assert dac_centroid.main([str(tmp_path / "absent.gds")]) == 1


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a GDS stream\n")
    with pytest.raises(dac_centroid.CentroidError):
        dac_centroid.load(path, "casrail_trim")


def test_other_cell_fails(tmp_path):
    path = write_array(tmp_path / "array.gds", pattern("common_centroid.txt"), "other")
    assert dac_centroid.main([str(path)]) == 1


def test_unit_missing_from_a_bit_fails(tmp_path):
    bits = pattern("common_centroid.txt")
    bits[0][0] = 4
    with pytest.raises(dac_centroid.CentroidError, match="bit 4 has 17 units, not 16"):
        figures_of(write_array(tmp_path / "array.gds", bits))


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_netlist_with_the_same_units_passes(tmp_path):
    bits = pattern("common_centroid.txt")
    gds = write_array(tmp_path / "array.gds", bits)
    netlist = write_netlist(tmp_path / "array.spice", bits)
    assert dac_centroid.main([str(gds), "--netlist", str(netlist)]) == 0


def test_netlist_with_other_units_fails(tmp_path):
    bits = pattern("common_centroid.txt")
    gds = write_array(tmp_path / "array.gds", bits)
    other = [row[:] for row in bits]
    other[0][0] = 4
    netlist = write_netlist(tmp_path / "array.spice", other)
    with pytest.raises(dac_centroid.CentroidError, match="bit 4 has 16 units in the layout and 17"):
        dac_centroid.check_netlist(figures_of(gds),
                                   dac_centroid.netlist_counts(netlist, "casrail_trim"))
    assert dac_centroid.main([str(gds), "--netlist", str(netlist)]) == 1


def test_netlist_of_another_cell_fails(tmp_path):
    bits = pattern("common_centroid.txt")
    gds = write_array(tmp_path / "array.gds", bits)
    netlist = write_netlist(tmp_path / "array.spice", bits, "other")
    assert dac_centroid.main([str(gds), "--netlist", str(netlist)]) == 1
