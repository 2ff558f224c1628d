# ----------------------------------------------------------------------------
# bench.py  Model bench: block simulations, model and its comparison
# ----------------------------------------------------------------------------
"""Simulate Casrail's blocks at one corner and build the model from them.

It prints the model's own figures from the block simulations, then runs the
whole amplifier's loop sweep and noise and compares the model's unity-gain
bandwidth with the transistors'.

Run by signoff as a command bench: the decks include $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and run in $SIGNOFF_DIR."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import casrail_model as model  # noqa: E402
import measure                 # noqa: E402

DECKS      = ROOT / "model" / "decks"
LOOP_DECK  = ROOT / "benches" / "loop.sp"
TRIM_DECK  = ROOT / "benches" / "trim_dac.sp"
TOP_LEVEL  = ROOT / "ip" / "casrail.spice"

VCM_STEP         = 0.1          # V, model and own loop sweep
FIT_BAND         = (1e5, 5e7)   # Hz, where the stage's poles set the bandwidth
NOISE_FLOOR_BAND = (3e5, 3e6)   # Hz, white part of the input noise
GAIN             = 4.0          # non-inverting gain for the gain error
SERVO_TOLERANCE  = 10e-3        # V, stage output against mid-supply
NGSPICE_MINUTES  = 20
TRIM_TEMPS       = (-40, 27, 105)   # C, the code is found at 27 C
TRIM_SIGMAS      = 2.3          # largest offset among 30 samples, in sigma
TRIM_MARGIN_V    = 0.3          # V, residual from each rail inwards
TRIM_SUM_TOLERANCE = 0.01       # full scale read whole against its bits


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def prologue(title, header, netlist):
    return (f"* {title}\n"
            f".include {header}\n"
            f".include {netlist}\n"
            f".include {TOP_LEVEL}\n")


def write_deck(folder, name, text, header, netlist):
    """A deck from model/decks with the corner's header and cells in front."""
    body = text.split("\n", 1)[1]
    path = folder / f"{name}.sp"
    path.write_text(prologue(text.split("\n", 1)[0].lstrip("* "), header, netlist) + body)
    return path


def replace_line(text, old, new, what):
    if text.count(old) != 1:
        raise BenchError(f"{what}: expected one line '{old.strip()}'")
    return text.replace(old, new)


def run_ngspice(deck, folder):
    log = deck.with_suffix(".log")
    try:
        with log.open("w") as stream:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=60 * NGSPICE_MINUTES)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name}: ngspice ran past {NGSPICE_MINUTES} minutes") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^Error\b|simulation\(s\) aborted|"
                                           r"Simulation interrupted", text, re.M):
        lines = [line for line in text.splitlines() if "rror" in line][:3]
        raise BenchError(f"{deck.name}: ngspice failed ({'; '.join(lines) or result.returncode})")


def complex_columns(table, count):
    return [table[:, 1 + 2 * column] + 1j * table[:, 2 + 2 * column] for column in range(count)]


# ----------------------------------------------------------------------------
# Netlist of the cells
# ----------------------------------------------------------------------------

def read_devices(netlist):
    """MOS devices of each subcircuit: name, nodes, kind, w and l."""
    devices = {}
    cell = None
    lines = []
    for raw in Path(netlist).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            cell = words[1]
            devices[cell] = []
        elif keyword == ".ends":
            cell = None
        elif cell and keyword.startswith("x"):
            kinds = [index for index, word in enumerate(words)
                     if word in ("sg13_hv_nmos", "sg13_hv_pmos")]
            if not kinds:
                continue
            index = kinds[0]
            values = dict(word.split("=", 1) for word in words[index + 1:] if "=" in word)
            try:
                width = spice_number(values["w"])
                length = spice_number(values["l"])
            except KeyError:
                raise BenchError(f"{cell} {words[0]}: no w or l") from None
            devices[cell].append({"name": words[0].lower(), "nodes": words[1:index],
                                  "kind": words[index][-4:], "w": width, "l": length})
    return devices


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    found = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?[a-zA-Z]*", word.strip().lower())
    if not found:
        raise BenchError(f"'{word}' is not a number")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def matched_side(devices, cell, kind, gate, drain):
    """Devices of one side of a matched group, by gate and drain net.

    An extraction may write a device's source first, so either end counts.
    """
    chosen = [device for device in devices.get(cell, [])
              if device["kind"] == kind and device["nodes"][1] == gate
              and drain in (device["nodes"][0], device["nodes"][2])]
    if not chosen:
        raise BenchError(f"{cell}: no {kind} with gate {gate} and drain {drain}")
    sizes = {(device["w"], device["l"]) for device in chosen}
    if len(sizes) != 1:
        raise BenchError(f"{cell}: the {kind} devices on {drain} differ in size")
    return chosen


# ----------------------------------------------------------------------------
# Block simulations
# ----------------------------------------------------------------------------

def pair_source(name, nodes, currents):
    """A current source that gives currents[k] at point k of node pt."""
    points = ", ".join(f"{index}, {value:.6e}" for index, value in enumerate(currents))
    return f"{name} {nodes} i = pwl(v(pt), {points})"


def stage_points(folder, header, netlist, n_half, p_half, transimpedances=True):
    """The summing and output stages at each pair of half currents.

    Every point's operating point comes from one DC sweep; with
    transimpedances, each point also gets an AC run from each drain port.
    """
    if len(n_half) != len(p_half) or len(n_half) < 2:
        raise BenchError(f"stage points: {len(n_half)} N and {len(p_half)} P currents, "
                         f"at least two of each expected")
    text = (DECKS / "stage.sp").read_text()
    sources = "\n".join([pair_source("bidnp", "dn_p 0", n_half),
                         pair_source("bidnm", "dn_m 0", n_half),
                         pair_source("bidpp", "0 dp_p", p_half),
                         pair_source("bidpm", "0 dp_m", p_half)])
    text = replace_line(text, "* @sources", sources, "stage.sp")
    points = f"let npts = {len(n_half)}\nlet acruns = {1 if transimpedances else 0}"
    text = replace_line(text, "* @points", points, "stage.sp")
    run_ngspice(write_deck(folder, "stage", text, header, netlist), folder)
    return measure.read_table(folder / "stage_op.txt", 6, minimum_rows=1)


def check_servo(operating, vdd):
    for index, vout in enumerate(operating[:, 1]):
        if abs(vout - vdd / 2) > SERVO_TOLERANCE:
            raise BenchError(f"stage_op.txt: the output sits at {vout:.4f} V "
                             f"at point {index}, not at mid-supply")


def fold_sides(devices):
    """One side of the fold's sinks and of its top mirror, as the netlist has them."""
    return (matched_side(devices, "casrail_fold", "nmos", "nf", "dp_p"),
            matched_side(devices, "casrail_fold", "pmos", "lt", "dn_p"))


def simulate_groups(folder, header, netlist, operating):
    """The fold's matched groups at the mid-supply point of the summing stage.

    Each side of the sinks and of the top mirror carries half of the fold's
    ground and supply current, with its drain at the folding node's voltage.
    """
    sinks, tops = fold_sides(read_devices(netlist))
    _, _, drain_n, drain_p, fold_idd, fold_iss = operating
    if fold_idd <= 0 or fold_iss <= 0:
        raise BenchError(f"the fold draws {fold_idd * 1e6:.4g} uA from vdd and gives "
                         f"{fold_iss * 1e6:.4g} uA to vss at mid-supply")
    values = {
        "sink_current": fold_iss / 2, "sink_drain": drain_p,
        "sink_w": sum(device["w"] for device in sinks), "sink_l": sinks[0]["l"],
        "top_current": fold_idd / 2, "top_drain": drain_n,
        "top_w": sum(device["w"] for device in tops), "top_l": tops[0]["l"],
    }
    text = (DECKS / "groups.sp").read_text()
    for name, value in values.items():
        text = text.replace(f"{{{name}}}", f"{value:.6e}")
    run_ngspice(write_deck(folder, "groups", text, header, netlist), folder)


def group_point(current, gm, target):
    """gm where the swept |current| first reaches target."""
    current = np.abs(current)
    above = np.flatnonzero(current >= target)
    if above.size == 0 or above[0] == 0:
        raise BenchError(f"groups.txt: the swept current never rises through {target * 1e6:.4g} uA")
    upper = above[0]
    fraction = (target - current[upper - 1]) / (current[upper] - current[upper - 1])
    return float(abs(gm[upper - 1] + fraction * (gm[upper] - gm[upper - 1])))


def read_groups(folder, operating):
    """gm and current of one side of the fold's sinks and of its top mirror."""
    sink_current, top_current = operating[5] / 2, operating[4] / 2
    sweep = measure.read_table(folder / "groups.txt", 5)
    sink_gm = group_point(sweep[:, 1], sweep[:, 2], sink_current)
    top_gm = group_point(sweep[:, 3], sweep[:, 4], top_current)
    return np.array([sink_gm, sink_current, top_gm, top_current])


def circuit_part(path, drop):
    """A bench deck's circuit, without its title, control part and own includes."""
    text = path.read_text()
    if ".control" not in text:
        raise BenchError(f"{path.name}: no control part")
    circuit = text.split("\n", 1)[1].split(".control", 1)[0]
    for line in drop:
        circuit = replace_line(circuit, line, "", path.name)
    return circuit


def simulate_trim(folder, header, netlist, drain_n, drain_p):
    """The DAC's current at every code, and the input gm at mid-supply over temperature.

    The DAC is the trim bench's, with the folding nodes held at the summing
    stage's voltage, and the input stage is the model's own block deck.
    """
    circuit = circuit_part(TRIM_DECK, [".include ip/casrail.spice\n"])
    held = re.sub(r"^bfold .*$", f"vfold  fold 0    {drain_p:.6f}", circuit, flags=re.M)
    if held == circuit:
        raise BenchError("trim_dac.sp: no bfold line holding the folding nodes")
    control = (DECKS / "trim_dac.sp").read_text()
    title, rest = control.split("\n", 1)
    run_ngspice(write_deck(folder, "trim_dac", f"{title}\n{held}{rest}", header, netlist),
                folder)

    circuit = circuit_part(DECKS / "input_stage.sp", [])
    circuit = circuit.replace("{drain_n}", f"{drain_n:.6f}").replace("{drain_p}", f"{drain_p:.6f}")
    control = (DECKS / "trim_gm.sp").read_text()
    title, rest = control.split("\n", 1)
    run_ngspice(write_deck(folder, "trim_gm", f"{title}\n{circuit}{rest}", header, netlist),
                folder)


def read_trim(folder):
    """DAC currents at every code from its bits, and G, at the corner and over temperature.

    The bits are read into the node that trim6 high selects. Full scale is
    read whole too, which checks the sum of the bits.
    """
    table = measure.read_table(folder / "trim_bits.txt", 4, minimum_rows=28)
    negative = measure.read_table(folder / "trim_low_sign.txt", 4, minimum_rows=1)
    trim = {"low_sign_full_scale": float(negative[0, 3])}
    for temp in (0,) + TRIM_TEMPS:
        rows = table[np.isclose(table[:, 0], temp)]
        if rows.shape[0] != 7 or not np.allclose(rows[:, 1], [1, 2, 4, 8, 16, 32, 63]):
            raise BenchError(f"trim_bits.txt: the rows at {temp} C are not bits 1 to 32 and 63")
        currents = model.dac_currents(rows[:6, 2])
        if abs(currents[-1] / rows[6, 2] - 1) > TRIM_SUM_TOLERANCE:
            raise BenchError(f"trim_bits.txt: full scale {rows[6, 2] * 1e9:.4g} nA against "
                             f"{currents[-1] * 1e9:.4g} nA from its bits at {temp} C")
        trim[temp] = currents
    for temp in TRIM_TEMPS:
        ports = complex_columns(measure.read_table(folder / f"trim_gm_{temp}.txt", 9,
                                                   minimum_rows=1), 4)
        g_n, g_p, _, _ = differential_and_common(ports)
        trim[temp] = (trim[temp], float(g_n[0].real + g_p[0].real))
    return trim


def simulate_blocks(folder, header, netlist, vdd, trim=False):
    # summing stage at the balanced point, for the drain voltages (given
    # twice, because ngspice can't index a vector of one)
    operating = stage_points(folder, header, netlist, [5e-6] * 2, [5e-6] * 2,
                             transimpedances=False)
    drain_n, drain_p = operating[0, 2], operating[0, 3]

    # input stage
    text = (DECKS / "input_stage.sp").read_text()
    text = text.replace("{drain_n}", f"{drain_n:.6f}").replace("{drain_p}", f"{drain_p:.6f}")
    run_ngspice(write_deck(folder, "input_stage", text, header, netlist), folder)
    vcm, _, n_pair, p_pair = read_sweep(folder, vdd)

    # summing and output stages at every common-mode point, then the fold's
    # matched groups at mid-supply
    operating = stage_points(folder, header, netlist, n_pair / 2, p_pair / 2)
    if operating.shape[0] != vcm.size:
        raise BenchError(f"stage_op.txt: {operating.shape[0]} points, expected {vcm.size}")
    check_servo(operating, vdd)
    middle = int(np.argmin(np.abs(vcm - vdd / 2)))
    simulate_groups(folder, header, netlist, operating[middle])
    if trim:
        simulate_trim(folder, header, netlist, drain_n, drain_p)
    return read_blocks(folder, netlist, vdd, trim)


def read_sweep(folder, vdd):
    sweep = measure.read_table(folder / "input_dc.txt", 5, minimum_rows=10)
    measure.check_sweep("input_dc.txt", sweep[:, 0], 0.0, vdd)
    vcm = np.round(np.arange(0, vdd + 1e-6, VCM_STEP), 6)
    n_pair = np.interp(vcm, sweep[:, 0], sweep[:, 1] + sweep[:, 2])
    p_pair = np.interp(vcm, sweep[:, 0], sweep[:, 3] + sweep[:, 4])
    return vcm, sweep, n_pair, p_pair


def read_blocks(folder, netlist, vdd, trim=False):
    """Everything the model takes from one corner's block simulations."""
    devices = read_devices(netlist)
    sinks, tops = fold_sides(devices)
    vcm, sweep, n_pair, p_pair = read_sweep(folder, vdd)

    currents = []
    for index in range(vcm.size):
        table = measure.read_table(folder / f"input_ac_{index}.txt", 9)
        currents.append((table[:, 0], complex_columns(table, 4)))
    if (folder / f"input_ac_{vcm.size}.txt").exists():
        raise BenchError(f"input_ac_{vcm.size}.txt: more AC points than the sweep has")

    operating = measure.read_table(folder / "stage_op.txt", 6, minimum_rows=1)
    if operating.shape[0] != vcm.size:
        raise BenchError(f"stage_op.txt: {operating.shape[0]} points, expected {vcm.size}")
    check_servo(operating, vdd)
    transimpedances = []
    for index in range(vcm.size):
        ports = {}
        for port in ("np", "nm", "pp", "pm"):
            table = measure.read_table(folder / f"stage_{index}_{port}.txt", 3)
            ports[port] = table[:, 1] + 1j * table[:, 2]
        transimpedances.append((table[:, 0], ports))
    fold = read_groups(folder, operating[int(np.argmin(np.abs(vcm - vdd / 2)))])

    return {"vcm": vcm, "sweep": sweep, "n_pair": n_pair, "p_pair": p_pair,
            "currents": currents, "transimpedances": transimpedances, "fold": fold,
            "devices": devices, "sinks": sinks, "tops": tops,
            "trim": read_trim(folder) if trim else None}


def simulate_loop(folder, header, netlist, vdd):
    """The whole amplifier's loop gain every VCM_STEP, as the loop bench runs it."""
    loop_folder = folder / "loop"
    loop_folder.mkdir(exist_ok=True)
    text = LOOP_DECK.read_text()
    text = replace_line(text, ".include ip/casrail.spice\n", "", "loop.sp")
    text = replace_line(text, "let step = 0.05\n", f"let step = {VCM_STEP}\n", "loop.sp")
    # the model compares bandwidths alone, so the common-mode runs are left out
    text = replace_line(text, "let cmevery = 4\n", "let cmevery = 0\n", "loop.sp")
    run_ngspice(write_deck(loop_folder, "loop", text, header, netlist), loop_folder)
    results = measure.bench_loop(loop_folder, vdd, rejection=False)
    return np.array([item.value * 1e6 for item in results
                     if isinstance(item, measure.Figure) and item.name == "ugb_mhz"])


def simulate_noise(folder, header, netlist):
    for name in ("noise", "rsil_noise"):
        run_ngspice(write_deck(folder, name, (DECKS / f"{name}.sp").read_text(),
                               header, netlist), folder)
        check_solver(folder / f"{name}.log")
    spectrum = measure.read_table(folder / "noise_raw.txt", 2)
    resistor = measure.read_table(folder / "rsil_noise.txt", 2, minimum_rows=1)
    return spectrum, resistor[0]


def check_solver(log):
    """The noise decks must have run on the sparse solver, not KLU."""
    try:
        text = log.read_text(errors="replace")
    except FileNotFoundError:
        raise BenchError(f"{log.name}: no ngspice log") from None
    solvers = set(re.findall(r"Using (\S+)(?: [\d.]+)? as Direct Linear Solver", text))
    if solvers != {"SPARSE"}:
        raise BenchError(f"{log.name}: solver {', '.join(sorted(solvers)) or 'not named'}, "
                         f"expected SPARSE")


# ----------------------------------------------------------------------------
# Model from the block simulations
# ----------------------------------------------------------------------------

def differential_and_common(ports):
    """Pair transconductances and common-mode currents from the drain ports."""
    n_plus, n_minus, p_plus, p_minus = ports
    return n_plus - n_minus, p_minus - p_plus, n_plus + n_minus, p_plus + p_minus


def build_stage(frequency, ports):
    return model.Stage(model.fit_two_pole(frequency, ports["np"], FIT_BAND),
                       model.fit_two_pole(frequency, ports["pp"], FIT_BAND),
                       model.fit_mirror(frequency, -ports["nm"] / ports["np"], FIT_BAND),
                       model.fit_mirror(frequency, -ports["pm"] / ports["pp"], FIT_BAND))


def fit_input(blocks, temp_c):
    """Input stage equations fitted to the pair currents and their gm."""
    low = [ports for _, ports in blocks["currents"]]
    g_n = np.array([differential_and_common(ports)[0][0].real for ports in low])
    g_p = np.array([differential_and_common(ports)[1][0].real for ports in low])
    stage = model.fit_input_stage(blocks["vcm"], blocks["n_pair"], blocks["p_pair"],
                                  g_n, g_p, temp_c)
    return stage, g_n, g_p


def model_loop(blocks, input_stage):
    """Model loop gain at every common-mode point, on the input bench's grid."""
    g_model_n, g_model_p = input_stage.gm(blocks["vcm"])
    gains = []
    for index in range(blocks["vcm"].size):
        frequency, ports = blocks["currents"][index]
        _, _, common_n, common_p = differential_and_common(ports)
        stage_frequency, impedances = blocks["transimpedances"][index]
        stage = build_stage(stage_frequency, impedances)
        currents = model.port_currents(g_model_n[index], g_model_p[index], common_n, common_p)
        gains.append(model.loop_gain(2j * np.pi * frequency, currents, stage))
    return frequency, gains


def offset_groups(blocks, g_n, g_p, vdd):
    """Matched groups at mid-supply common mode, one side each."""
    devices = blocks["devices"]
    n_side = matched_side(devices, "casrail_input", "nmos", "inp", "dn_p")
    p_side = matched_side(devices, "casrail_input", "pmos", "inp", "dp_p")
    middle = vdd / 2
    sink_gm, sink_id, top_gm, top_id = blocks["fold"]

    def group(name, side, gm, current):
        return model.MatchedGroup(name, side[0]["kind"], side[0]["w"], side[0]["l"],
                                  len(side), gm, current)

    return [
        group("N pair", n_side, float(np.interp(middle, blocks["vcm"], g_n)),
              float(np.interp(middle, blocks["vcm"], blocks["n_pair"])) / 2),
        group("P pair", p_side, float(np.interp(middle, blocks["vcm"], g_p)),
              float(np.interp(middle, blocks["vcm"], blocks["p_pair"])) / 2),
        group("fold sinks", blocks["sinks"], sink_gm, sink_id),
        group("fold mirror", blocks["tops"], top_gm, top_id),
    ]


def write_columns(path, header, columns):
    rows = [" ".join(f"{value:.6e}" for value in row) for row in zip(*columns)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def model_bandwidth(folder, blocks, temp_c):
    """The model's loop gain and unity-gain bandwidth at every common-mode point."""
    vcm = blocks["vcm"]
    input_stage, g_n, g_p = fit_input(blocks, temp_c)
    g_model_n, g_model_p = input_stage.gm(vcm)
    write_columns(folder / "model_gm.txt", "vcm gm_model_us gm_block_us",
                  [vcm, (g_model_n + g_model_p) * 1e6, (g_n + g_p) * 1e6])
    frequency, gains = model_loop(blocks, input_stage)
    model_ugb = np.array([model.unity_gain_frequency(frequency, gain) for gain in gains])
    return input_stage, g_n, g_p, frequency, gains, model_ugb


def checked(figures):
    for name, value in figures:
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a finite number")
    return [f"{name} = {value:.6g}" for name, value in figures]


def evaluate_blocks(folder, vdd, temp_c, blocks):
    """Predicted bandwidth ratio, offset and gain error from the block simulations alone."""
    vcm = blocks["vcm"]
    input_stage, g_n, g_p, frequency, gains, model_ugb = model_bandwidth(folder, blocks, temp_c)

    # gain of 4 at mid-supply
    middle = int(np.argmin(np.abs(vcm - vdd / 2)))
    errors = {}
    for label, target in (("10k", 1e4), ("1m", 1e6)):
        column = int(np.argmin(np.abs(frequency - target)))
        if abs(frequency[column] / target - 1) > 1e-3:
            raise BenchError(f"no point at {target:.4g} Hz in the input stage's AC grid")
        errors[label] = model.gain_error(gains[middle][column], GAIN)

    # offset
    sigma, terms = model.offset_sigma(offset_groups(blocks, g_n, g_p, vdd),
                                      float(np.interp(vdd / 2, vcm, g_n + g_p)))

    # trim at mid-supply, and the code of a sample at TRIM_SIGMAS across the
    # common mode and at the ends of the temperature range
    trim = blocks["trim"]
    g_model = np.add(*input_stage.gm(vcm))
    g_middle = float(np.interp(vdd / 2, vcm, g_model))
    currents = trim[0]
    full_scale = min(currents[-1], trim["low_sign_full_scale"])
    largest_step = float(np.max(model.trim_steps(currents)))
    code = model.trim_code(TRIM_SIGMAS * sigma, currents, g_middle)
    inner = (vcm >= TRIM_MARGIN_V - 1e-6) & (vcm <= vdd - TRIM_MARGIN_V + 1e-6)
    residual = model.trim_residual(currents[code], g_model[inner], g_middle)
    found_current, found_gm = trim[27]
    drift = [model.trim_offset(found_current[code], found_gm)
             - model.trim_offset(trim[temp][0][code], trim[temp][1]) for temp in (-40, 105)]

    lines = [f"input stage fit: tails {input_stage.tail_n * 1e6:.3f} and "
             f"{input_stage.tail_p * 1e6:.3f} uA, mirrors {input_stage.ratio_low:.3f} and "
             f"{input_stage.ratio_high:.3f}, switch centres {input_stage.low_centre:.3f} and "
             f"{input_stage.high_centre:.3f} V"]
    for index, value in enumerate(vcm):
        lines.append(f"point {index}: vcm {value:.2f} V, model {model_ugb[index] * 1e-6:.4f} MHz")
    for name, term in terms.items():
        lines.append(f"offset sigma of the {name}: {term * 1e3:.3f} mV")
    lines.append(f"trim: full scale {currents[-1] * 1e9:.2f} nA with trim6 high and "
                 f"{trim['low_sign_full_scale'] * 1e9:.2f} nA with trim6 low, G {g_middle * 1e6:.2f} uS "
                 f"at mid-supply, code {code} for {TRIM_SIGMAS * sigma * 1e3:.3f} mV")
    lines.append(f"trim: G {trim[-40][1] * 1e6:.2f}, {trim[27][1] * 1e6:.2f} and "
                 f"{trim[105][1] * 1e6:.2f} uS at -40, 27 and 105 C")
    lines.append("the transistors' offset sigma is the offset row's, over 30 mismatch samples")

    return lines + checked([
        ("ugb_ratio", model.ratio(model_ugb)),
        ("offset_sigma_mv", sigma * 1e3),
        ("gain_error_10k_pct", errors["10k"]),
        ("gain_error_1m_pct", errors["1m"]),
        ("trim_range_mv", model.trim_offset(full_scale, g_middle) * 1e3),
        ("trim_step_mv", model.trim_offset(largest_step, g_middle) * 1e3),
        ("trim_rounding_mv", model.trim_offset(largest_step, g_middle) * 0.5e3),
        ("trim_residual_mv", float(np.max(np.abs(residual))) * 1e3),
        ("trim_drift_mv", float(np.max(np.abs(drift))) * 1e3),
    ])


def evaluate_agreement(folder, vdd, temp_c, blocks, loop_ugb, spectrum, resistor):
    """The model's bandwidth against the transistors' loop, and the input noise."""
    vcm = blocks["vcm"]
    if loop_ugb.size != vcm.size:
        raise BenchError(f"the loop run has {loop_ugb.size} points, the model {vcm.size}")
    _, _, _, _, _, model_ugb = model_bandwidth(folder, blocks, temp_c)
    write_columns(folder / "model_ugb.txt", "vcm ugb_model_mhz ugb_loop_mhz",
                  [vcm, model_ugb * 1e-6, loop_ugb * 1e-6])

    # noise
    noise_frequency, density = spectrum[:, 0], spectrum[:, 1]
    write_columns(folder / "noise.txt", "frequency noise_nv", [noise_frequency, density * 1e9])
    limited = noise_frequency <= NOISE_FLOOR_BAND[1]
    corner = model.flicker_corner(noise_frequency[limited], density[limited],
                                  NOISE_FLOOR_BAND[0])
    resistance, resistor_density = resistor
    thermal = math.sqrt(4 * model.BOLTZMANN * (temp_c + 273.15) * resistance)

    lines = []
    for index, value in enumerate(vcm):
        lines.append(f"point {index}: vcm {value:.2f} V, model {model_ugb[index] * 1e-6:.4f} MHz, "
                     f"transistors {loop_ugb[index] * 1e-6:.4f} MHz")
    lines.append(f"transistor loop ratio {model.ratio(loop_ugb):.4f}, "
                 f"model {model.ratio(model_ugb):.4f}")
    lines.append(f"rsil {resistance:.1f} Ohm: {resistor_density * 1e9:.4f} nV/rtHz "
                 f"against 4kTR {thermal * 1e9:.4f} nV/rtHz")

    return lines + checked([
        ("ugb_err_pct", model.worst_error(model_ugb, loop_ugb)),
        ("noise_1k_nv", float(np.interp(1e3, noise_frequency, density)) * 1e9),
        ("noise_100k_nv", float(np.interp(1e5, noise_frequency, density)) * 1e9),
        ("flicker_corner_khz", corner * 1e-3),
        ("rsil_noise_ratio", resistor_density / thermal),
    ])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise BenchError(message)


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def number(name):
    value = environment(name)
    try:
        return float(value)
    except ValueError:
        raise BenchError(f"{name} {value!r} is not a number") from None


def main(argv=None):
    parser = Parser(prog="bench.py", description="Casrail model bench at one corner.")
    try:
        parser.parse_args(argv)
        folder = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER"))
        netlist = Path(environment("SIGNOFF_NETLIST"))
        vdd = number("SIGNOFF_VDD")
        temp_c = number("SIGNOFF_TEMP")
        for path in (folder, header, netlist):
            if not path.exists():
                raise BenchError(f"{path} does not exist")

        blocks = simulate_blocks(folder, header, netlist, vdd, trim=True)
        lines = evaluate_blocks(folder, vdd, temp_c, blocks)
        loop_ugb = simulate_loop(folder, header, netlist, vdd)
        spectrum, resistor = simulate_noise(folder, header, netlist)
        lines += evaluate_agreement(folder, vdd, temp_c, blocks, loop_ugb, spectrum, resistor)
    except (BenchError, model.ModelError, measure.MeasureError) as error:
        print(f"bench.py: error: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
