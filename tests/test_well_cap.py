# ----------------------------------------------------------------------------
# test_well_cap.py  Known-well tests of the well capacitance script
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "well_cap.py"

# ----------------------------------------------------------------------------
# Hand values
# ----------------------------------------------------------------------------

# SG13G2 diode models, ddnwpsub at zero bias: cj, cjsw and the corner term
CJ_AREA_FF      = 0.07013      # fF/um2
CJ_PERIMETER_FF = 0.4713008    # fF/um
CJ_CORNER_FF    = 0.3898354 * 14.4

NWELL  = (31, 0)
METAL1 = (8, 0)
TEXT   = (8, 25)

NETLIST = """\
* test netlist of casrail_input
.subckt casrail_input inp inn nb pb swn swp dn_p dn_m dp_p dp_m vdd
+ vss
X0 dp_p inp ptail ptail sg13_hv_pmos w=4u l=1u ng=2
X1 dp_m inn ptail ptail sg13_hv_pmos w=4u l=1u ng=2
X2 ptail pb vdd vdd sg13_hv_pmos w=8u l=1u ng=4
C0 dp_p vss 1.2f
.ends

.subckt other a b
R0 a b 1k
.ends
"""


def hand_capacitance(area, perimeter):
    return CJ_AREA_FF * area + CJ_PERIMETER_FF * perimeter + CJ_CORNER_FF


def write_layout(path, wells, labels, cell="casrail_input"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for box in wells:
        top.shapes(layout.layer(*NWELL)).insert(db.DBox(*box))
    for text, x, y, spec in labels:
        top.shapes(layout.layer(*METAL1)).insert(db.DBox(x - 0.5, y - 0.5, x + 0.5, y + 0.5))
        top.shapes(layout.layer(*spec)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def run(tmp_path, gds, netlist=NETLIST, net="ptail", cell="casrail_input", write=True):
    netlist_path = tmp_path / "casrail_input.spice"
    if write:
        if isinstance(netlist, bytes):
            netlist_path.write_bytes(netlist)
        else:
            netlist_path.write_text(netlist)
    out = tmp_path / "out" / "casrail_input_well.spice"
    completed = subprocess.run(
        [sys.executable, str(SCRIPT), "--gds", str(gds), "--cell", cell,
         "--netlist", str(netlist_path), "--net", net, "--substrate", "vss", "--out", str(out)],
        capture_output=True, text=True, timeout=60)
    return completed, out


def added_capacitance(out):
    lines = out.read_text().splitlines()
    found = [line for line in lines if line.startswith("Cwell_")]
    assert len(found) == 1
    name, plus, minus, value = found[0].split()
    assert (plus, minus) == ("ptail", "vss")
    assert value.endswith("f")
    return float(value[:-1])


def assert_fails(completed, out, message):
    assert completed.returncode == 1
    assert message in completed.stderr
    assert len(completed.stderr.strip().splitlines()) == 1
    assert not out.exists()


# ----------------------------------------------------------------------------
# Known wells
# ----------------------------------------------------------------------------

RECTANGLE = (0, 0, 27, 23)
ELSEWHERE = (40, 0, 50, 30)      # a vdd well that must not be counted


@pytest.mark.parametrize("label_layer", [(8, 25), (8, 2), (8, 0), (10, 25), (30, 25)])
def test_rectangular_well(tmp_path, label_layer):
    gds = write_layout(tmp_path / "well.gds", [RECTANGLE, ELSEWHERE],
                       [("ptail", 13, 11, label_layer), ("vdd", 45, 15, label_layer)])
    completed, out = run(tmp_path, gds)
    assert completed.returncode == 0, completed.stderr
    assert added_capacitance(out) == pytest.approx(hand_capacitance(27 * 23, 100), rel=1e-3)


def test_l_shaped_well(tmp_path):
    # two overlapping boxes merge into one L of 300 um2 and 80 um
    gds = write_layout(tmp_path / "l.gds", [(0, 0, 20, 10), (0, 0, 10, 20), ELSEWHERE],
                       [("ptail", 5, 15, TEXT)])
    completed, out = run(tmp_path, gds)
    assert completed.returncode == 0, completed.stderr
    assert added_capacitance(out) == pytest.approx(hand_capacitance(300, 80), rel=1e-3)


def test_doubled_area_adds_the_area_term_alone(tmp_path):
    # 8 x 48 um and 24 x 32 um have the same 112 um perimeter
    values = []
    for number, box in enumerate([(0, 0, 8, 48), (0, 0, 24, 32)]):
        folder = tmp_path / str(number)
        folder.mkdir()
        gds = write_layout(folder / "well.gds", [box, ELSEWHERE], [("ptail", 4, 4, TEXT)])
        completed, out = run(folder, gds)
        assert completed.returncode == 0, completed.stderr
        values.append(added_capacitance(out))
    assert values[1] - values[0] == pytest.approx(CJ_AREA_FF * 384, rel=1e-3)


def test_netlist_otherwise_unchanged(tmp_path):
    gds = write_layout(tmp_path / "well.gds", [RECTANGLE], [("ptail", 13, 11, TEXT)])
    completed, out = run(tmp_path, gds)
    assert completed.returncode == 0, completed.stderr
    lines = out.read_text().splitlines()
    original = NETLIST.splitlines()
    capacitor = next(number for number, line in enumerate(lines) if line.startswith("Cwell_"))
    ends = original.index(".ends")
    assert lines[capacitor + 1] == ".ends"
    assert lines[:ends] == original[:ends]
    assert lines[capacitor + 1:] == original[ends:]
    assert all(line.startswith("*") for line in lines[ends:capacitor])
    comment = " ".join(lines[ends:capacitor])
    assert "621.000 um2" in comment and "100.000 um" in comment
    assert "0.07013 fF/um2" in comment and "0.47130 fF/um" in comment


def test_constants_match_the_kit_model(tmp_path):
    # the kit's ddnwpsub at zero bias and 27 C against the script's figure
    gds = write_layout(tmp_path / "well.gds", [RECTANGLE], [("ptail", 13, 11, TEXT)])
    completed, out = run(tmp_path, gds)
    assert completed.returncode == 0, completed.stderr
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    deck = tmp_path / "well.cir"
    deck.write_text(f"""* ddnwpsub small-signal capacitance
.include {models / 'diodes.lib'}
vbias well 0 dc 0 ac 1
xwell well 0 ddnwpsub w=27u l=23u
.control
ac lin 1 1k 1k
let cwell = -imag(i(vbias)) / (2 * pi * 1k)
print cwell
.endc
.end
""")
    simulation = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                                timeout=60)
    match = re.search(r"^cwell\s*=\s*(\S+)", simulation.stdout, re.MULTILINE)
    assert match, simulation.stdout + simulation.stderr
    assert added_capacitance(out) == pytest.approx(float(match.group(1)) * 1e15, rel=1e-3)


# ----------------------------------------------------------------------------
# Failing inputs
# ----------------------------------------------------------------------------

def good_layout(tmp_path):
    return write_layout(tmp_path / "well.gds", [RECTANGLE, ELSEWHERE], [("ptail", 13, 11, TEXT)])


def test_missing_layout_fails(tmp_path):
    completed, out = run(tmp_path, tmp_path / "missing.gds")
    assert_fails(completed, out, "no such file")


@pytest.mark.parametrize("content", [b"", b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4,
                                     b"not a layout\n"])
def test_garbled_layout_fails(tmp_path, content):
    gds = tmp_path / "bad.gds"
    gds.write_bytes(content)
    completed, out = run(tmp_path, gds)
    assert completed.returncode == 1
    assert not out.exists()
    assert len(completed.stderr.strip().splitlines()) == 1


def test_wrong_cell_fails(tmp_path):
    completed, out = run(tmp_path, good_layout(tmp_path), cell="nocell")
    assert_fails(completed, out, "no cell nocell")


def test_label_not_found_fails(tmp_path):
    completed, out = run(tmp_path, good_layout(tmp_path), net="pbias")
    assert_fails(completed, out, "no metal label pbias")


def test_label_off_metal_is_not_taken(tmp_path):
    gds = write_layout(tmp_path / "well.gds", [RECTANGLE], [("ptail", 13, 11, (5, 25))])
    completed, out = run(tmp_path, gds)
    assert_fails(completed, out, "no metal label ptail")


def test_label_over_no_well_fails(tmp_path):
    gds = write_layout(tmp_path / "well.gds", [RECTANGLE], [("ptail", 35, 11, TEXT)])
    completed, out = run(tmp_path, gds)
    assert_fails(completed, out, "over no NWell")


def test_label_over_two_wells_fails(tmp_path):
    gds = write_layout(tmp_path / "well.gds", [RECTANGLE, ELSEWHERE],
                       [("ptail", 13, 11, TEXT), ("ptail", 45, 15, TEXT)])
    completed, out = run(tmp_path, gds)
    assert_fails(completed, out, "over 2 separate NWells")


def test_missing_netlist_fails(tmp_path):
    completed, out = run(tmp_path, good_layout(tmp_path), write=False)
    assert_fails(completed, out, "cannot read")


@pytest.mark.parametrize("netlist", [b"\xff\xfe\x00garbled\x00\x81", "",
                                     NETLIST.replace("casrail_input", "casrail_fold"),
                                     NETLIST.replace(".ends\n\n.subckt other", "\n.subckt other")])
def test_netlist_without_the_subcircuit_fails(tmp_path, netlist):
    completed, out = run(tmp_path, good_layout(tmp_path), netlist=netlist)
    assert completed.returncode == 1
    assert not out.exists()
    assert len(completed.stderr.strip().splitlines()) == 1


def test_net_missing_from_subcircuit_fails(tmp_path):
    # ptail only on a line of the other subcircuit
    netlist = NETLIST.replace("ptail", "tail").replace("R0 a b 1k", "R0 a ptail 1k")
    completed, out = run(tmp_path, good_layout(tmp_path), netlist=netlist)
    assert_fails(completed, out, "net ptail appears on no line")


def test_substrate_missing_from_subcircuit_fails(tmp_path):
    netlist = NETLIST.replace("+ vss\n", "").replace("C0 dp_p vss", "C0 dp_p vdd")
    completed, out = run(tmp_path, good_layout(tmp_path), netlist=netlist)
    assert_fails(completed, out, "net vss appears on no line")


# ----------------------------------------------------------------------------
# Several wells
# ----------------------------------------------------------------------------

TWO_WELLS = NETLIST.replace("X2 ptail pb vdd vdd sg13_hv_pmos w=8u l=1u ng=4",
                            "X2 ptail pb vdd vdd sg13_hv_pmos w=8u l=1u ng=4\n"
                            "X3 mn swp mw mw sg13_hv_pmos w=2u l=3u")


def run_nets(tmp_path, gds, nets):
    netlist_path = tmp_path / "casrail_input.spice"
    netlist_path.write_text(TWO_WELLS)
    out = tmp_path / "out" / "casrail_input_well.spice"
    arguments = [sys.executable, str(SCRIPT), "--gds", str(gds), "--cell", "casrail_input",
                 "--netlist", str(netlist_path), "--substrate", "vss", "--out", str(out)]
    for net in nets:
        arguments += ["--net", net]
    return subprocess.run(arguments, capture_output=True, text=True, timeout=60), out


@pytest.mark.parametrize("nets", [["ptail", "mw"], ["mw", "ptail"]])
def test_each_well_gets_its_own_capacitor(tmp_path, nets):
    gds = write_layout(tmp_path / "two.gds", [RECTANGLE, (40, 0, 50, 30)],
                       [("ptail", 13, 11, TEXT), ("mw", 45, 15, TEXT)])
    completed, out = run_nets(tmp_path, gds, nets)
    assert completed.returncode == 0, completed.stderr
    found = {line.split()[1]: float(line.split()[3][:-1])
             for line in out.read_text().splitlines() if line.startswith("Cwell_")}
    assert found["ptail"] == pytest.approx(hand_capacitance(27 * 23, 100), rel=1e-3)
    assert found["mw"] == pytest.approx(hand_capacitance(10 * 30, 80), rel=1e-3)


def test_one_missing_well_label_fails_the_whole_run(tmp_path):
    gds = write_layout(tmp_path / "one.gds", [RECTANGLE], [("ptail", 13, 11, TEXT)])
    completed, out = run_nets(tmp_path, gds, ["ptail", "mw"])
    assert_fails(completed, out, "no metal label mw")
