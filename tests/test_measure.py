# ----------------------------------------------------------------------------
# test_measure.py  Known-answer tests of the bench measurements
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

# ----------------------------------------------------------------------------
# Common values
# ----------------------------------------------------------------------------

VDD   = 3.3
RAMP  = 10e-9
STEP  = 1e-9     # transient sample spacing
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def write_wrdata(path, names, columns):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    table = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<18}" for name in names).rstrip() + "\n")
        np.savetxt(handle, table, fmt="% .10e", delimiter="  ")


def run(bench, folder, capsys, vdd=VDD):
    code = measure.main([bench, "--dir", str(folder), "--vdd", str(vdd)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(text, name):
    values = []
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == name:
            values.append(float(match.group(2)))
    return values


def assert_fails(bench, folder, capsys, phrase, vdd=VDD):
    code, out, err = run(bench, folder, capsys, vdd)
    assert code == 1
    assert out == ""
    assert err.count("\n") == 1 and phrase in err, err


def first_order(tau):
    return lambda t: np.exp(-t / tau)


def second_order(zeta, frequency):
    """Normalized error of a unit step response, 1 at t = 0 and falling to 0."""
    omega = 2 * math.pi * frequency
    if zeta >= 1:
        return lambda t: (1 + omega * t) * np.exp(-omega * t)
    damped = omega * math.sqrt(1 - zeta ** 2)
    ratio = zeta / math.sqrt(1 - zeta ** 2)
    return lambda t: np.exp(-zeta * omega * t) * (np.cos(damped * t) + ratio * np.sin(damped * t))


def exact_settling(error, band, stop):
    grid = np.arange(0, stop, 1e-11)
    outside = np.flatnonzero(np.abs(error(grid)) > band)[-1]
    return brentq(lambda t: abs(error(t)) - band, grid[outside], grid[outside + 1], xtol=1e-16)


def follower_record(levels, edge_times, responses, stop):
    """Ideal PWL src with 10 ns ramps, out following each edge from its 50 % point."""
    time = np.arange(0, stop + STEP / 2, STEP)
    knot_times = [0.0]
    knot_levels = [levels[0]]
    for edge_time, old, new in zip(edge_times, levels, levels[1:]):
        knot_times += [edge_time, edge_time + RAMP]
        knot_levels += [old, new]
    src = np.interp(time, knot_times + [stop], knot_levels + [levels[-1]])

    out = np.full_like(time, levels[0])
    for edge_time, old, new, response in zip(edge_times, levels, levels[1:], responses):
        after = time >= edge_time + RAMP / 2
        out[after] = new - (new - old) * response(time[after] - edge_time - RAMP / 2)
    return time, src, out


def two_pole(frequency, gain, pole1, pole2):
    return gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


def two_pole_answer(gain, pole1, pole2):
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2))
    return unity, margin


LOOP_FREQUENCY = np.logspace(-1, 9, 1001)


CM_FREQUENCY = np.logspace(-1, 7, 9)
RUN_NAMES = ["frequency", "v(inp)", "v(inp)", "v(inn)", "v(inn)", "v(out)", "v(out)"]

# common-mode gain at DC and its zero, taken in turn by the points with a common-mode run
CM_GAINS = [(0.03, 2e5), (0.2, 1e7), (0.005, 1e4)]


def common_gain(frequency, common, zero):
    return common * (1 + 1j * frequency / zero)


def write_run(path, frequency, inp, inn, out):
    columns = [frequency]
    for value in (inp, inn, out):
        columns += [value.real, value.imag]
    write_wrdata(path, RUN_NAMES, columns)


def loop_drives(frequency):
    """Node voltages of the single-ended and the common-mode drive.

    The inputs are a little off the driven values, as behind the 1 kOhm
    sources, so neither run is purely differential or common.
    """
    skew = 1e-3 * (1 + 1j * frequency / 1e5)
    return {"dm": (1.0 + skew, 0.5 * skew), "cm": (1.0 + 0 * skew, 1.0 - 0.2 * skew)}


def loop_gains(frequency, pole, cm_gain):
    """Differential and common-mode gains behind a loop response h = v(out) / (inp - inn)."""
    inp, inn = loop_drives(frequency)["dm"]
    gain_cm = common_gain(frequency, *cm_gain)
    gain_dm = two_pole(frequency, *pole) - gain_cm * 0.5 * (inp + inn) / (inp - inn)
    return gain_dm, gain_cm


def loop_rejection_answer(pole, cm_gain):
    gain_dm, gain_cm = loop_gains(np.array([0.1, 1e6]), pole, cm_gain)
    return list(20 * np.log10(np.abs(gain_dm / gain_cm)))


def write_loop(folder, poles, vout=None, cm_gains=CM_GAINS, cm_frequency=CM_FREQUENCY):
    vcm = np.linspace(0, VDD, len(poles))
    if vout is None:
        vout = np.full(len(poles), VDD / 2)
    write_wrdata(folder / "loop_vcm.txt", ["index", "vcm", "vout"],
                 [np.arange(len(poles)), vcm, vout])
    for index, (gain, pole1, pole2) in enumerate(poles):
        response = two_pole(LOOP_FREQUENCY, gain, pole1, pole2)
        write_wrdata(folder / f"loop_ac_{index}.txt", ["frequency", "h", "h"],
                     [LOOP_FREQUENCY, response.real, response.imag])

    # every second point and the last with a common-mode run, as benches/loop.sp does
    marked = np.union1d(np.arange(0, len(poles), 2), [len(poles) - 1])
    write_wrdata(folder / "loop_cm.txt", ["index", "vcm"], [marked, vcm[marked]])
    for number, index in enumerate(marked):
        cm_gain = cm_gains[number % len(cm_gains)]
        for run_name, frequency in (("dm", LOOP_FREQUENCY), ("cm", cm_frequency)):
            inp, inn = loop_drives(frequency)[run_name]
            gain_dm, gain_cm = loop_gains(frequency, poles[index], cm_gain)
            out = gain_dm * (inp - inn) + gain_cm * 0.5 * (inp + inn)
            write_run(folder / f"loop_{run_name}_{index}.txt", frequency, inp, inn, out)


def write_step(folder, responses=(first_order(100e-9), first_order(150e-9)), offset=0.0):
    levels = [0.5, VDD - 0.5, 0.5]
    time, src, out = follower_record(levels, [1e-6, 6e-6], responses, 11e-6)
    write_wrdata(folder / "step.txt", ["time", "v(src)", "v(out)"], [time, src, out + offset])


def write_startup(folder, tau=1e-6, out=None):
    time = np.arange(0, 30e-6 + 2.5e-9, 5e-9)
    enable = np.interp(time, [0, 1e-6, 1e-6 + RAMP, 1], [0, 0, VDD, VDD])
    inp = np.full_like(time, VDD / 2)
    start = 1e-6 + RAMP / 2
    if out is None:
        out = np.where(time < start, 0.0, VDD / 2 * (1 - np.exp(-(time - start) / tau)))
    write_wrdata(folder / "startup.txt", ["time", "v(en)", "v(inp)", "v(out)"],
                 [time, enable, inp, out])
    return start


STABILITY_LEVELS = [0.5, 0.6, 0.5, VDD / 2, VDD / 2 + 0.1, VDD / 2,
                    VDD - 0.5, VDD - 0.4, VDD - 0.5]


def write_stability(folder, zetas):
    edge_times = [1e-6 + 2e-6 * index for index in range(len(STABILITY_LEVELS) - 1)]
    responses = [second_order(zeta, 5e6) for zeta in zetas]
    time, src, out = follower_record(STABILITY_LEVELS, edge_times, responses, 17e-6)
    write_wrdata(folder / "stability.txt", ["time", "v(src)", "v(out)"], [time, src, out])


PSRR_FREQUENCY = np.logspace(-1, 4, 51)


def supply_response(frequency, rejection_db, zero_hz):
    """Follower output per volt of supply: the DC rejection, falling from a zero."""
    return 10 ** (-rejection_db / 20) * (1 + 1j * frequency / zero_hz)


def supply_answer(rejection_db, zero_hz):
    return rejection_db, rejection_db - 20 * math.log10(abs(1 + 1j * 1e4 / zero_hz))


def write_psrr(folder, rail, rejection_db, zero_hz, frequency=PSRR_FREQUENCY):
    response = supply_response(frequency, rejection_db, zero_hz)
    write_wrdata(folder / f"psrr_{rail}.txt", ["frequency", "v(out)", "v(out)"],
                 [frequency, response.real, response.imag])


def write_shorts(folder, source=30e-3, sink=-42e-3, low=3e-5, high=VDD - 1e-5):
    (folder / "shorts.txt").write_text(f"index current vout\n0 {source!r} {low!r}\n"
                                       f"1 {sink!r} {high!r}\n")


def write_swing(folder, out_of_vin=lambda vin: np.clip(vin, 0.04, VDD - 0.07), stop=VDD,
                record=None, rejections=((100, 300.0), (90, 1e3))):
    vin = np.linspace(0, stop, 331)
    write_wrdata(folder / "swing.txt", ["v-sweep", "v(out)"], [vin, out_of_vin(vin)])
    write_quiescent(folder, quiescent_record() if record is None else record)
    for rail, (rejection_db, zero_hz) in zip(("vdd", "vss"), rejections):
        write_psrr(folder, rail, rejection_db, zero_hz)
    write_shorts(folder)


def write_margin(folder, pole=(10 ** 4.5, 300.0, 15e6), vcm=VDD / 2, vout=VDD / 2):
    write_wrdata(folder / "loop_vcm.txt", ["index", "vcm", "vout"], [[0], [vcm], [vout]])
    response = two_pole(LOOP_FREQUENCY, *pole)
    write_wrdata(folder / "loop_ac_0.txt", ["frequency", "h", "h"],
                 [LOOP_FREQUENCY, response.real, response.imag])


BIAS_NAMES = ["time", "v(en)", "v(vdd)"] + [f"v(xdut.{name})" for name in measure.BIAS_LINES]


def bias_record(taus=None, finals=None, stop=16e-6):
    """Each bias line leaves its disabled rail at the enable edge, first order."""
    time = np.arange(0, stop + 2.5e-9, 5e-9)
    enable = np.interp(time, [0, 1e-6, 1e-6 + RAMP, 1], [0, 0, VDD, VDD])
    start = 1e-6 + RAMP / 2
    count = len(measure.BIAS_LINES)
    taus = taus or [0.1e-6 * (index + 1) for index in range(count)]
    finals = finals or [0.6 if name.startswith("n") or name in ("swn", "abn", "fbn") else VDD - 1.0
                        for name in measure.BIAS_LINES]
    columns = [time, enable, np.full_like(time, VDD)]
    for name, tau, final in zip(measure.BIAS_LINES, taus, finals):
        rail = VDD if final > VDD / 2 else 0.0
        rise = np.where(time < start, 0.0, 1 - np.exp(-(time - start) / tau))
        columns.append(rail + (final - rail) * rise)
    return columns, start


def write_bias_start(folder, taus=None, finals=None, stop=16e-6):
    columns, start = bias_record(taus, finals, stop)
    write_wrdata(folder / "bias_start.txt", BIAS_NAMES, columns)
    return start


def write_follower(folder, offset=-1e-3, slope=4e-3, start=0.2):
    vin = np.linspace(start, VDD - 0.2, 291)
    position = (vin - start) / (VDD - 0.2 - start)
    write_wrdata(folder / "follower.txt", ["v-sweep", "v(out)"],
                 [vin, vin + offset + slope * position])


CMSHIFT_KNOTS = ([0, 1.0, 2.5, VDD], [0.1e-3, -0.4e-3, 0.5e-3, 0.2e-3])


def write_cmshift(folder, knots=CMSHIFT_KNOTS, stop=VDD):
    vcm = np.linspace(0, stop, 3301)
    write_wrdata(folder / "cmshift.txt", ["v-sweep", "vos"], [vcm, np.interp(vcm, *knots)])


def input_sweep(vcm, low_shift, high_shift):
    """Pair currents of a stage with 10 uA tails and ideal 1:3 mirrors."""
    tail = 10e-6
    switch_low = np.interp(vcm + low_shift, [0, 0.6, 1.0, VDD], [tail, tail, 0, 0])
    switch_high = np.interp(vcm + high_shift, [0, 2.2, 2.8, VDD], [0, 0, tail, tail])
    n_pair = tail + 3 * switch_high - switch_low
    p_pair = tail + 3 * switch_low - switch_high
    return [vcm, n_pair, p_pair]


def write_input(folder, low_shift=0.05, high_shift=-0.02):
    up = np.linspace(0, VDD, 3301)
    names = ["v-sweep", "i_n", "i_p"]
    write_wrdata(folder / "input_up.txt", names, input_sweep(up, 0, 0))
    write_wrdata(folder / "input_down.txt", names, input_sweep(up[::-1], low_shift, high_shift))


def quiescent_record(idd=628e-6, offset=0.03e-3, stop=20e-6):
    """Follower at mid-supply with ripple on the current and a start-up before 5 us."""
    time = np.concatenate((np.linspace(0, 1e-6, 400, endpoint=False), np.arange(1e-6, stop + 5e-9, 10e-9)))
    ripple = 20e-6 * np.sin(2 * math.pi * 1e6 * time)
    supply_current = np.where(time < 5e-6, -1e-3, -idd) + ripple
    inp = np.full_like(time, VDD / 2)
    out = inp + offset
    return time, supply_current, inp, out


def write_quiescent(folder, record):
    write_wrdata(folder / "quiescent.txt", ["time", "i(vsup)", "v(inp)", "v(out)"], record)


WRITERS = {
    "loop":      lambda folder: write_loop(folder, [(1e4, 1e3, 20e6), (2e4, 400.0, 30e6), (1e4, 600.0, 15e6)]),
    "step":      write_step,
    "startup":   write_startup,
    "stability": lambda folder: write_stability(folder, [0.5] * 8),
    "swing":     write_swing,
    "margin":    write_margin,
    "bias_start": write_bias_start,
    "follower":  write_follower,
    "cmshift":   write_cmshift,
    "input":     write_input,
}

FILES = {
    "loop":      ["loop_vcm.txt", "loop_ac_0.txt", "loop_ac_1.txt", "loop_cm.txt",
                  "loop_dm_0.txt", "loop_cm_2.txt"],
    "step":      ["step.txt"],
    "startup":   ["startup.txt"],
    "stability": ["stability.txt"],
    "swing":     ["swing.txt", "quiescent.txt", "psrr_vdd.txt", "psrr_vss.txt", "shorts.txt"],
    "margin":    ["loop_vcm.txt", "loop_ac_0.txt"],
    "bias_start": ["bias_start.txt"],
    "follower":  ["follower.txt"],
    "cmshift":   ["cmshift.txt"],
    "input":     ["input_up.txt", "input_down.txt"],
}


@pytest.fixture(scope="module")
def good_sets(tmp_path_factory):
    folders = {}
    for bench, writer in WRITERS.items():
        folder = tmp_path_factory.mktemp(bench)
        writer(folder)
        folders[bench] = folder
    return folders


# ----------------------------------------------------------------------------
# Output format
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench", list(WRITERS))
def test_good_run_prints_only_figure_lines(bench, good_sets, capsys):
    code, out, err = run(bench, good_sets[bench], capsys)
    assert code == 0, err
    assert err == ""
    lines = out.splitlines()
    assert lines
    for line in lines:
        if "=" in line:
            name, value = FIGURE_LINE.match(line).groups()
            assert math.isfinite(float(value))


def test_script_reads_environment(good_sets):
    environment = dict(os.environ, SIGNOFF_DIR=str(good_sets["swing"]), SIGNOFF_VDD="3.3")
    result = subprocess.run([sys.executable, "benches/measure.py", "swing"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout, "out_low_v") == pytest.approx([0.04], abs=1e-9)


def test_script_fails_on_missing_file(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="3.3")
    result = subprocess.run([sys.executable, "benches/measure.py", "step"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.count("\n") == 1 and "step.txt" in result.stderr


@pytest.mark.parametrize("argv", [["swing"], ["swing", "--dir", "."], ["noise", "--dir", ".", "--vdd", "3.3"],
                                  ["swing", "--dir", ".", "--vdd", "high"]])
def test_command_line_errors(argv, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert measure.main(argv) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1


# ----------------------------------------------------------------------------
# Missing and garbled files
# ----------------------------------------------------------------------------

PAIRS = [(bench, name) for bench, names in FILES.items() for name in names]


@pytest.mark.parametrize("bench, name", PAIRS)
def test_missing_file_fails(bench, name, good_sets, tmp_path, capsys):
    folder = tmp_path / "run"
    shutil.copytree(good_sets[bench], folder)
    (folder / name).unlink()
    assert_fails(bench, folder, capsys, name)


def garble(kind, path):
    lines = path.read_text().splitlines(keepends=True)
    if kind in ("garbled_text", "header_only", "empty"):
        shutil.copy(CASES / f"{kind}.txt", path)
    elif kind == "truncated":
        cut = len(lines) // 2
        path.write_text("".join(lines[:cut]) + lines[cut][:10])
    elif kind == "nan":
        row = min(2, len(lines) - 1)
        fields = lines[row].split()
        fields[-1] = "-nan"
        lines[row] = " " + "  ".join(fields) + "\n"
        path.write_text("".join(lines))
    elif kind == "no_header":
        path.write_text("".join(lines[1:]))


@pytest.mark.parametrize("kind", ["garbled_text", "header_only", "empty", "truncated", "nan", "no_header"])
@pytest.mark.parametrize("bench, name", PAIRS)
def test_garbled_file_fails(bench, name, kind, good_sets, tmp_path, capsys):
    folder = tmp_path / "run"
    shutil.copytree(good_sets[bench], folder)
    garble(kind, folder / name)
    assert_fails(bench, folder, capsys, name)


# ----------------------------------------------------------------------------
# loop
# ----------------------------------------------------------------------------

def test_loop_two_pole_known_answer():
    gain, pole1, pole2 = 10 ** (80 / 20), 1e3, 20e6
    unity, margin = two_pole_answer(gain, pole1, pole2)
    measured = measure.loop_point(LOOP_FREQUENCY, two_pole(LOOP_FREQUENCY, gain, pole1, pole2))

    expected_gain = 20 * math.log10(abs(two_pole(0.1, gain, pole1, pole2)))
    assert measured[0] == pytest.approx(expected_gain, abs=1e-6)
    assert measured[1] == pytest.approx(unity, rel=1e-3)
    assert measured[2] == pytest.approx(margin, abs=0.05)
    assert 60 < margin < 70


def test_loop_phase_unwrapped_past_180():
    frequency = LOOP_FREQUENCY
    response = two_pole(frequency, 1e4, 1e3, 3e6) / (1 + 1j * frequency / 3e6)
    unity = brentq(lambda f: abs(two_pole(f, 1e4, 1e3, 3e6) / (1 + 1j * f / 3e6)) - 1, 1e5, 1e8)
    margin = 180 - math.degrees(math.atan(unity / 1e3) + 2 * math.atan(unity / 3e6))
    measured = measure.loop_point(frequency, response)
    assert margin < 0
    assert measured[1] == pytest.approx(unity, rel=1e-3)
    assert measured[2] == pytest.approx(margin, abs=0.1)


def test_loop_interpolates_on_log_scales():
    frequency = np.logspace(-1, 9, 101)
    response = 1.5e4 / (1 + 1j * frequency / 1e3)
    unity = 1e3 * math.sqrt(1.5e4 ** 2 - 1)
    measured = measure.loop_point(frequency, response)
    assert measured[1] == pytest.approx(unity, rel=1e-6)
    assert measured[2] == pytest.approx(180 - math.degrees(math.atan(unity / 1e3)), abs=1e-3)


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 0, 2]])
def test_loop_points_and_ratio(order, tmp_path, capsys):
    poles = [(1e4, 1e3, 20e6), (3e4, 150.0, 40e6), (1e4, 600.0, 15e6)]
    poles = [poles[index] for index in order]
    write_loop(tmp_path, poles)
    code, out, err = run("loop", tmp_path, capsys)
    assert code == 0, err

    answers = [two_pole_answer(*point) for point in poles]
    unities = [unity for unity, margin in answers]
    assert figures(out, "ugb_mhz") == pytest.approx([unity * 1e-6 for unity in unities], rel=1e-3)
    assert figures(out, "pm_deg") == pytest.approx([margin for unity, margin in answers], abs=0.05)
    assert figures(out, "gain_db") == pytest.approx([20 * math.log10(point[0]) for point in poles], abs=0.01)
    assert figures(out, "ugb_ratio") == pytest.approx([max(unities) / min(unities)], rel=2e-3)

    names = [line.split(" = ")[0] if "=" in line else "info" for line in out.splitlines()]
    assert names == (["info", "gain_db", "ugb_mhz", "pm_deg"] * 3 + ["ugb_ratio"]
                     + ["info"] * 3 + ["cmrr_dc_db", "cmrr_1mhz_db"])


@pytest.mark.parametrize("frequency, response, phrase", [
    (LOOP_FREQUENCY, two_pole(LOOP_FREQUENCY, 0.5, 1e3, 1e6), "starts below 1"),
    (LOOP_FREQUENCY, two_pole(LOOP_FREQUENCY, 1e6, 1e6, 1e12), "never falls"),
    (LOOP_FREQUENCY[5:], two_pole(LOOP_FREQUENCY[5:], 1e4, 1e3, 20e6), "lowest frequency"),
    (LOOP_FREQUENCY, -two_pole(LOOP_FREQUENCY, 1e4, 1e3, 20e6), "phase starts"),
])
def test_loop_measurement_errors(frequency, response, phrase):
    with pytest.raises(measure.MeasureError, match=phrase):
        measure.loop_point(frequency, response)


def test_loop_output_away_from_mid_supply_fails(tmp_path, capsys):
    poles = [(1e4, 1e3, 20e6)] * 3
    write_loop(tmp_path, poles, vout=[VDD / 2, VDD / 2 + 0.02, VDD / 2])
    assert_fails("loop", tmp_path, capsys, "not at mid-supply")


def test_loop_missing_point_file_fails(tmp_path, capsys):
    write_loop(tmp_path, [(1e4, 1e3, 20e6), (1e4, 1e3, 20e6)])
    (tmp_path / "loop_ac_1.txt").unlink()
    assert_fails("loop", tmp_path, capsys, "loop_ac_1.txt")


# ----------------------------------------------------------------------------
# step
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("taus", [(200e-9, 100e-9), (100e-9, 200e-9)])
def test_step_first_order(taus, tmp_path, capsys):
    write_step(tmp_path, [first_order(tau) for tau in taus])
    code, out, err = run("step", tmp_path, capsys)
    assert code == 0, err
    assert figures(out, "settle_us") == pytest.approx([tau * math.log(1000) * 1e6 for tau in taus],
                                                      rel=1e-4)


@pytest.mark.parametrize("shapes", [((0.4, 4e6), (0.6, 6e6)), ((0.6, 6e6), (0.4, 4e6))])
def test_step_second_order(shapes, tmp_path, capsys):
    responses = [second_order(*shape) for shape in shapes]
    write_step(tmp_path, responses)
    code, out, err = run("step", tmp_path, capsys)
    assert code == 0, err
    expected = [exact_settling(response, 1e-3, 4e-6) * 1e6 for response in responses]
    assert figures(out, "settle_us") == pytest.approx(expected, rel=1e-3)


def test_step_edges_found_in_order():
    levels = [0.5, VDD - 0.5, 0.5]
    time, src, out = follower_record(levels, [1e-6, 6e-6], [first_order(1e-7)] * 2, 11e-6)
    edges = measure.find_edges(time, src)
    assert [edge.old for edge in edges] == pytest.approx([0.5, VDD - 0.5])
    assert [edge.new for edge in edges] == pytest.approx([VDD - 0.5, 0.5])
    assert [edge.middle for edge in edges] == pytest.approx([1.005e-6, 6.005e-6], abs=1e-12)


def test_final_value_is_mean_of_last_percent():
    time = np.linspace(0, 1, 1001)
    assert measure.tail_mean(time, time, 0.0, 1.0) == pytest.approx(0.995, abs=1e-12)
    assert measure.tail_mean(time, time, 0.5, 1.0) == pytest.approx(0.9975, abs=1e-12)


def test_step_settling_off_target_fails(tmp_path, capsys):
    write_step(tmp_path, offset=0.02)
    assert_fails("step", tmp_path, capsys, "settles at")


def test_step_without_response_fails(tmp_path, capsys):
    write_step(tmp_path, [lambda t: np.ones_like(t)] * 2)
    assert_fails("step", tmp_path, capsys, "no response")


def test_step_still_ringing_fails(tmp_path, capsys):
    def ringing(t):
        # 10 mV at 100 MHz, peaking on the last sample
        tone = 0.01 / (VDD - 1.0) * np.cos(2 * math.pi * 1e8 * (t - t[-1]))
        return np.where(t > 0.5e-6, tone, np.exp(-t / 1e-7))

    write_step(tmp_path, [first_order(1e-7), ringing])
    assert_fails("step", tmp_path, capsys, "not settled")


def test_step_without_edge_fails(tmp_path, capsys):
    time = np.arange(0, 2e-6, STEP)
    write_wrdata(tmp_path / "step.txt", ["time", "v(src)", "v(out)"],
                 [time, np.full_like(time, 0.5), np.full_like(time, 0.5)])
    assert_fails("step", tmp_path, capsys, "no edge")


def slew_limited(rate, size):
    return lambda t: np.clip(1 - rate * t / size, 0, 1)


@pytest.mark.parametrize("rates", [(20e6, 10e6), (10e6, 20e6)])
def test_step_slew_ramp(rates, tmp_path, capsys):
    size = VDD - 1.0
    write_step(tmp_path, [slew_limited(rate, size) for rate in rates])
    code, out, err = run("step", tmp_path, capsys)
    assert code == 0, err
    assert figures(out, "slew_rise_vus") == pytest.approx([rates[0] * 1e-6], rel=1e-3)
    assert figures(out, "slew_fall_vus") == pytest.approx([rates[1] * 1e-6], rel=1e-3)


def test_step_slew_first_order(tmp_path, capsys):
    write_step(tmp_path, [first_order(100e-9), first_order(150e-9)])
    code, out, err = run("step", tmp_path, capsys)
    assert code == 0, err
    expected = [0.8 * (VDD - 1.0) / (tau * math.log(9)) * 1e-6 for tau in (100e-9, 150e-9)]
    assert figures(out, "slew_rise_vus") + figures(out, "slew_fall_vus") == pytest.approx(expected, rel=1e-3)


def test_step_slew_named_by_direction():
    levels = [VDD - 0.5, 0.5, VDD - 0.5]
    size = VDD - 1.0
    responses = [slew_limited(8e6, size), slew_limited(16e6, size)]
    time, src, out = follower_record(levels, [1e-6, 6e-6], responses, 11e-6)
    rates = measure.step_slew(time, src, out)
    assert [direction for direction, rate in rates] == [-1.0, 1.0]
    assert [rate for direction, rate in rates] == pytest.approx([8e6, 16e6], rel=1e-3)


def test_step_slew_against_src_fails():
    levels = [0.5, VDD - 0.5, 0.5]
    time, src, out = follower_record(levels, [1e-6, 6e-6], [first_order(1e-7)] * 2, 11e-6)
    with pytest.raises(measure.MeasureError, match="against"):
        measure.step_slew(time, src, 2 * VDD / 2 - out)


# ----------------------------------------------------------------------------
# startup
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("tau", [1e-6, 0.4e-6])
def test_startup_first_order(tau, tmp_path, capsys):
    write_startup(tmp_path, tau)
    code, out, err = run("startup", tmp_path, capsys)
    assert code == 0, err
    assert figures(out, "settle_us") == pytest.approx([tau * math.log(VDD / 2 / 0.01) * 1e6], rel=1e-4)


def startup_second_order(zeta, initial):
    time = np.arange(0, 30e-6 + 2.5e-9, 5e-9)
    start = 1e-6 + RAMP / 2
    error = second_order(zeta, 1e6)(np.maximum(time - start, 0))
    return np.where(time < start, initial, VDD / 2 + (initial - VDD / 2) * error)


@pytest.mark.parametrize("zeta, initial", [(0.5, 0.0), (0.3, 0.0), (0.5, VDD), (0.3, VDD)])
def test_startup_overshoot_second_order(zeta, initial, tmp_path, capsys):
    write_startup(tmp_path, out=startup_second_order(zeta, initial))
    code, out, err = run("startup", tmp_path, capsys)
    assert code == 0, err
    expected = VDD / 2 * overshoot(zeta) / 100 * 1e3
    assert figures(out, "overshoot_mv") == pytest.approx([expected], rel=1e-3)


def test_startup_overshoot_monotonic_is_zero(tmp_path, capsys):
    write_startup(tmp_path, 0.4e-6)
    code, out, err = run("startup", tmp_path, capsys)
    assert code == 0, err
    assert figures(out, "overshoot_mv") == [0.0]


def test_startup_dead_amplifier_fails(tmp_path, capsys):
    time = np.arange(0, 30e-6 + 2.5e-9, 5e-9)
    write_startup(tmp_path, out=np.full_like(time, VDD / 2))
    assert_fails("startup", tmp_path, capsys, "never left")


def test_startup_without_enable_fails(tmp_path, capsys):
    write_startup(tmp_path)
    table = np.loadtxt(tmp_path / "startup.txt", skiprows=1)
    table[:, 1] = 0.0
    write_wrdata(tmp_path / "startup.txt", ["time", "v(en)", "v(inp)", "v(out)"], table.T)
    assert_fails("startup", tmp_path, capsys, "never rises")


def test_startup_wrong_final_fails(tmp_path, capsys):
    time = np.arange(0, 30e-6 + 2.5e-9, 5e-9)
    start = 1e-6 + RAMP / 2
    out = np.where(time < start, 0.0, (VDD / 2 - 0.02) * (1 - np.exp(-(time - start) / 1e-6)))
    write_startup(tmp_path, out=out)
    assert_fails("startup", tmp_path, capsys, "ends at")


def test_startup_not_settled_fails(tmp_path, capsys):
    time = np.arange(0, 30e-6 + 2.5e-9, 5e-9)
    start = 1e-6 + RAMP / 2
    out = np.where(time < start, 0.0, VDD / 2 * (1 - np.exp(-(time - start) / 1e-6)))
    out += np.where(time > 20e-6, 0.02 * np.cos(2 * math.pi * 50e6 * (time - time[-1])), 0.0)
    write_startup(tmp_path, out=out)
    assert_fails("startup", tmp_path, capsys, "not settled")


# ----------------------------------------------------------------------------
# stability
# ----------------------------------------------------------------------------

def overshoot(zeta):
    return 0.0 if zeta >= 1 else 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


@pytest.mark.parametrize("zetas", [
    [0.3, 0.5, 1.0, 0.7, 0.4, 1.0, 0.6, 0.2],
    [0.2, 0.6, 1.0, 0.4, 0.7, 1.0, 0.5, 0.3],
])
def test_stability_second_order(zetas, tmp_path, capsys):
    write_stability(tmp_path, zetas)
    code, out, err = run("stability", tmp_path, capsys)
    assert code == 0, err
    measured = figures(out, "overshoot_pct")
    assert measured == pytest.approx([overshoot(zeta) for zeta in zetas], abs=0.01)


def test_stability_without_response_fails(tmp_path, capsys):
    levels = STABILITY_LEVELS
    edge_times = [1e-6 + 2e-6 * index for index in range(len(levels) - 1)]
    time, src, out = follower_record(levels, edge_times, [second_order(0.5, 5e6)] * 8, 17e-6)
    out[time > 9e-6] = out[np.searchsorted(time, 9e-6)]
    write_wrdata(tmp_path / "stability.txt", ["time", "v(src)", "v(out)"], [time, src, out])
    assert_fails("stability", tmp_path, capsys, "edge 5")


# ----------------------------------------------------------------------------
# swing, follower and cmshift
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("out_of_vin", [
    lambda vin: np.clip(vin, 0.04, VDD - 0.07),
    lambda vin: np.clip(VDD - vin, 0.04, VDD - 0.07),
])
def test_swing_known(out_of_vin, tmp_path, capsys):
    write_swing(tmp_path, out_of_vin)
    code, out, err = run("swing", tmp_path, capsys)
    assert code == 0, err
    assert figures(out, "out_low_v") == pytest.approx([0.04], abs=1e-9)
    assert figures(out, "out_high_drop_v") == pytest.approx([0.07], abs=1e-9)


def test_swing_short_sweep_fails(tmp_path, capsys):
    write_swing(tmp_path, stop=VDD - 0.01)
    assert_fails("swing", tmp_path, capsys, "sweep runs")


@pytest.mark.parametrize("offset, slope", [(-1e-3, 4e-3), (3e-3, -4e-3), (1e-3, -4e-3)])
def test_follower_known(offset, slope, tmp_path, capsys):
    write_follower(tmp_path, offset, slope)
    code, out, err = run("follower", tmp_path, capsys)
    assert code == 0, err
    assert figures(out, "track_err_mv") == pytest.approx([3.0], abs=1e-6)


def test_follower_short_sweep_fails(tmp_path, capsys):
    write_follower(tmp_path, start=0.3)
    assert_fails("follower", tmp_path, capsys, "sweep runs")


@pytest.mark.parametrize("knots", [CMSHIFT_KNOTS, (CMSHIFT_KNOTS[0], CMSHIFT_KNOTS[1][::-1])])
def test_cmshift_known(knots, tmp_path, capsys):
    write_cmshift(tmp_path, knots)
    code, out, err = run("cmshift", tmp_path, capsys)
    assert code == 0, err
    assert figures(out, "vos_shift_mv") == pytest.approx([0.9], abs=1e-6)


def test_cmshift_short_sweep_fails(tmp_path, capsys):
    write_cmshift(tmp_path, stop=VDD - 0.1)
    assert_fails("cmshift", tmp_path, capsys, "sweep runs")


# ----------------------------------------------------------------------------
# input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("low_shift, high_shift, hysteresis", [
    (0.05, -0.02, 3.75),
    (0.01, 0.08, 4.0),
])
def test_input_known(low_shift, high_shift, hysteresis, tmp_path, capsys):
    write_input(tmp_path, low_shift, high_shift)
    code, out, err = run("input", tmp_path, capsys)
    assert code == 0, err
    assert figures(out, "separation_v") == pytest.approx([2.5 - 0.8], abs=1e-6)
    assert figures(out, "hysteresis_ua") == pytest.approx([hysteresis], rel=1e-6)
    assert "0.8000 V" in out and "2.5000 V" in out


def test_input_centres_report_order():
    vcm = np.linspace(0, VDD, 3301)
    _, n_pair, p_pair = input_sweep(vcm, 0, 0)
    low, high = measure.transition_centres(vcm, n_pair, p_pair)
    assert (low, high) == pytest.approx((0.8, 2.5), abs=1e-9)


def test_input_swapped_pairs_fail():
    vcm = np.linspace(0, VDD, 3301)
    _, n_pair, p_pair = input_sweep(vcm, 0, 0)
    with pytest.raises(measure.MeasureError, match="never cross"):
        measure.transition_centres(vcm, p_pair, n_pair)


def test_input_reversed_meter_fails(tmp_path, capsys):
    write_input(tmp_path)
    table = np.loadtxt(tmp_path / "input_up.txt", skiprows=1)
    table[:, 1] *= -1
    write_wrdata(tmp_path / "input_up.txt", ["v-sweep", "i_n", "i_p"], table.T)
    assert_fails("input", tmp_path, capsys, "never positive")


def test_input_without_transition_fails(tmp_path, capsys):
    write_input(tmp_path)
    table = np.loadtxt(tmp_path / "input_up.txt", skiprows=1)
    table[:, 2] = 10e-6
    write_wrdata(tmp_path / "input_up.txt", ["v-sweep", "i_n", "i_p"], table.T)
    assert_fails("input", tmp_path, capsys, "i_p never falls")


def test_input_down_sweep_direction_checked(tmp_path, capsys):
    write_input(tmp_path)
    shutil.copy(tmp_path / "input_up.txt", tmp_path / "input_down.txt")
    assert_fails("input", tmp_path, capsys, "downward")


# ----------------------------------------------------------------------------
# common-mode rejection in the loop bench
# ----------------------------------------------------------------------------

LOOP_POLES = [(1e4, 1e3, 20e6), (3e4, 150.0, 40e6), (1e4, 600.0, 15e6),
              (2e4, 400.0, 30e6), (1e4, 800.0, 20e6)]


def test_drive_gains_solved_from_skewed_drives():
    frequency = CM_FREQUENCY
    gain_dm = two_pole(frequency, 3e4, 200.0, 20e6)
    gain_cm = common_gain(frequency, 0.3, 2e3)
    drives = [((0.5 + 0.01j), (-0.5 + 0.002j)), ((1.0 + 0.003j), (0.99 + 0j))]
    records = [(np.full(frequency.size, inp), np.full(frequency.size, inn),
                gain_dm * (inp - inn) + gain_cm * 0.5 * (inp + inn)) for inp, inn in drives]
    solved_dm, solved_cm = measure.drive_gains(records)
    assert solved_dm == pytest.approx(gain_dm, rel=1e-9)
    assert solved_cm == pytest.approx(gain_cm, rel=1e-9)


@pytest.mark.parametrize("cm_gains", [CM_GAINS, CM_GAINS[::-1]])
def test_loop_rejection_known_worst(cm_gains, tmp_path, capsys):
    write_loop(tmp_path, LOOP_POLES, cm_gains=cm_gains)
    code, out, err = run("loop", tmp_path, capsys)
    assert code == 0, err

    marked = [0, 2, 4]
    answers = np.array([loop_rejection_answer(LOOP_POLES[index], cm_gain)
                        for index, cm_gain in zip(marked, cm_gains)])
    assert figures(out, "cmrr_dc_db") == pytest.approx([answers[:, 0].min()], abs=1e-3)
    assert figures(out, "cmrr_1mhz_db") == pytest.approx([answers[:, 1].min()], abs=1e-3)
    assert answers[:, 0].argmin() != answers[:, 1].argmin()

    vcm = np.linspace(0, VDD, len(LOOP_POLES))[marked]
    assert (f"least rejection at DC at vcm {vcm[answers[:, 0].argmin()]:.4f} V, "
            f"at 1 MHz at vcm {vcm[answers[:, 1].argmin()]:.4f} V") in out


def test_loop_rejection_short_of_last_point_fails(tmp_path, capsys):
    write_loop(tmp_path, LOOP_POLES)
    write_wrdata(tmp_path / "loop_cm.txt", ["index", "vcm"], [[0, 2], [0.0, VDD / 2]])
    assert_fails("loop", tmp_path, capsys, "sweep runs")


def test_loop_rejection_on_odd_point_count(tmp_path, capsys):
    write_loop(tmp_path, LOOP_POLES[:4])
    code, out, err = run("loop", tmp_path, capsys)
    assert code == 0, err
    assert "vcm 3.3000 V:" in out


def test_loop_rejection_without_high_point_fails(tmp_path, capsys):
    write_loop(tmp_path, LOOP_POLES[:3], cm_frequency=np.logspace(-1, 5, 7))
    assert_fails("loop", tmp_path, capsys, "no sweep point")


def test_loop_rejection_without_low_point_fails(tmp_path, capsys):
    write_loop(tmp_path, LOOP_POLES[:3], cm_frequency=np.logspace(0, 6, 7))
    assert_fails("loop", tmp_path, capsys, "lowest frequency")


def test_loop_rejection_frequency_missing_in_loop_run_fails(tmp_path, capsys):
    write_loop(tmp_path, LOOP_POLES[:3], cm_frequency=CM_FREQUENCY * 1.05)
    assert_fails("loop", tmp_path, capsys, "no point at")


def swap_inputs(path):
    table = np.loadtxt(path, skiprows=1)
    table[:, [1, 2, 3, 4]] = table[:, [3, 4, 1, 2]]
    write_wrdata(path, RUN_NAMES, table.T)


def test_loop_rejection_swapped_inputs_fail(tmp_path, capsys):
    write_loop(tmp_path, LOOP_POLES[:3])
    for run_name in ("dm", "cm"):
        swap_inputs(tmp_path / f"loop_{run_name}_2.txt")
    assert_fails("loop", tmp_path, capsys, "swapped")


def test_loop_rejection_same_drive_twice_fails(tmp_path, capsys):
    write_loop(tmp_path, LOOP_POLES[:3])
    shutil.copy(tmp_path / "loop_dm_2.txt", tmp_path / "loop_cm_2.txt")
    assert_fails("loop", tmp_path, capsys, "independently")


def test_loop_rejection_unknown_point_fails(tmp_path, capsys):
    write_loop(tmp_path, LOOP_POLES[:3])
    write_wrdata(tmp_path / "loop_cm.txt", ["index", "vcm"], [[0, 1], [0.0, VDD]])
    assert_fails("loop", tmp_path, capsys, "no point of loop_vcm.txt")


# ----------------------------------------------------------------------------
# supply current and offset in the swing bench
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("idd, offset", [(628e-6, 0.03e-3), (540e-6, -0.03e-3)])
def test_quiescent_known(idd, offset, tmp_path, capsys):
    write_swing(tmp_path, record=quiescent_record(idd, offset))
    code, out, err = run("swing", tmp_path, capsys)
    assert code == 0, err
    assert figures(out, "idd_ua") == pytest.approx([idd * 1e6], abs=1e-3)
    assert figures(out, "vos_mv") == pytest.approx([offset * 1e3], abs=1e-9)


def test_quiescent_mean_weighted_by_time():
    time = np.array([0, 10e-6, 10.001e-6, 20e-6])
    values = np.array([1.0, 1.0, 3.0, 3.0])
    assert measure.time_mean(time, values, 10e-6, 20e-6) == pytest.approx(2.9999, abs=1e-6)


def test_quiescent_current_into_supply_fails(tmp_path, capsys):
    time, supply_current, inp, out = quiescent_record()
    write_swing(tmp_path, record=(time, -supply_current, inp, out))
    assert_fails("swing", tmp_path, capsys, "does not supply")


def test_quiescent_dead_follower_fails(tmp_path, capsys):
    time, supply_current, inp, out = quiescent_record()
    write_swing(tmp_path, record=(time, supply_current, inp, np.zeros_like(out)))
    assert_fails("swing", tmp_path, capsys, "does not follow")


def test_quiescent_input_off_mid_supply_fails(tmp_path, capsys):
    time, supply_current, inp, out = quiescent_record()
    write_swing(tmp_path, record=(time, supply_current, inp - 1.6, out - 1.6))
    assert_fails("swing", tmp_path, capsys, "not at mid-supply")


def test_quiescent_ringing_output_fails(tmp_path, capsys):
    time, supply_current, inp, out = quiescent_record()
    out = out + 2e-3 * np.sin(2 * math.pi * 3e6 * time)
    write_swing(tmp_path, record=(time, supply_current, inp, out))
    assert_fails("swing", tmp_path, capsys, "not settled")


def test_quiescent_short_record_fails(tmp_path, capsys):
    write_swing(tmp_path, record=quiescent_record(stop=8e-6))
    assert_fails("swing", tmp_path, capsys, "before")


# ----------------------------------------------------------------------------
# supply rejection and short-circuit current in the swing bench
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rejections", [((100, 300.0), (90, 1e3)), ((90, 1e3), (100, 300.0))])
def test_supply_rejection_known(rejections, tmp_path, capsys):
    write_swing(tmp_path, rejections=rejections)
    code, out, err = run("swing", tmp_path, capsys)
    assert code == 0, err
    for rail, (rejection_db, zero_hz) in zip(("vdd", "vss"), rejections):
        low, high = supply_answer(rejection_db, zero_hz)
        assert figures(out, f"psrr_{rail}_dc_db") == pytest.approx([low], abs=1e-3)
        assert figures(out, f"psrr_{rail}_10k_db") == pytest.approx([high], abs=1e-3)


def test_supply_rejection_without_10k_point_fails(tmp_path, capsys):
    write_swing(tmp_path)
    write_psrr(tmp_path, "vss", 90, 1e3, frequency=np.logspace(-1, 3.9, 50))
    assert_fails("swing", tmp_path, capsys, "no point at 1e+04 Hz")


def test_supply_rejection_without_low_point_fails(tmp_path, capsys):
    write_swing(tmp_path)
    write_psrr(tmp_path, "vdd", 90, 1e3, frequency=np.logspace(0, 4, 41))
    assert_fails("swing", tmp_path, capsys, "DC needs")


@pytest.mark.parametrize("source, sink", [(30e-3, -42e-3), (45e-3, -12e-3)])
def test_short_circuit_known(source, sink, tmp_path, capsys):
    write_swing(tmp_path)
    write_shorts(tmp_path, source, sink)
    code, out, err = run("swing", tmp_path, capsys)
    assert code == 0, err
    assert figures(out, "isc_source_ma") == pytest.approx([source * 1e3])
    assert figures(out, "isc_sink_ma") == pytest.approx([-sink * 1e3])


@pytest.mark.parametrize("shorts, phrase", [
    ({"source": -30e-3}, "sources"),
    ({"sink": 42e-3}, "sinks"),
    ({"low": 0.2}, "not held at vss"),
    ({"high": VDD - 0.2}, "not held at vdd"),
])
def test_short_circuit_errors(shorts, phrase, tmp_path, capsys):
    write_swing(tmp_path)
    write_shorts(tmp_path, **shorts)
    assert_fails("swing", tmp_path, capsys, phrase)


def test_short_circuit_runs_swapped_fail(tmp_path, capsys):
    write_swing(tmp_path)
    (tmp_path / "shorts.txt").write_text("index current vout\n1 -0.04 3.3\n0 0.03 0.0\n")
    assert_fails("swing", tmp_path, capsys, "sourcing run (0)")


# ----------------------------------------------------------------------------
# margin
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pole", [(10 ** 4.5, 300.0, 15e6), (10 ** 4.0, 800.0, 8e6)])
def test_margin_known(pole, tmp_path, capsys):
    write_margin(tmp_path, pole)
    code, out, err = run("margin", tmp_path, capsys)
    assert code == 0, err
    unity, margin = two_pole_answer(*pole)
    assert figures(out, "pm_deg") == pytest.approx([margin], abs=0.05)
    assert figures(out, "ugb_mhz") == pytest.approx([unity * 1e-6], rel=2e-3)
    assert figures(out, "gain_db") == pytest.approx([20 * math.log10(pole[0])], abs=1e-3)


@pytest.mark.parametrize("where, phrase", [({"vcm": 0.3}, "not mid-supply"),
                                           ({"vout": VDD / 2 + 0.05}, "output sits")])
def test_margin_off_point_fails(where, phrase, tmp_path, capsys):
    write_margin(tmp_path, **where)
    assert_fails("margin", tmp_path, capsys, phrase)


def test_margin_two_points_fail(tmp_path, capsys):
    write_margin(tmp_path)
    write_wrdata(tmp_path / "loop_vcm.txt", ["index", "vcm", "vout"],
                 [[0, 1], [VDD / 2, VDD / 2], [VDD / 2, VDD / 2]])
    assert_fails("margin", tmp_path, capsys, "expected one")


# ----------------------------------------------------------------------------
# bias_start
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slowest", [0, len(measure.BIAS_LINES) - 1])
def test_bias_start_known(slowest, tmp_path, capsys):
    taus = [0.2e-6] * len(measure.BIAS_LINES)
    taus[slowest] = 0.9e-6
    write_bias_start(tmp_path, taus=taus)
    code, out, err = run("bias_start", tmp_path, capsys)
    assert code == 0, err
    expected = 0.9e-6 * math.log(1 / measure.BIAS_BAND) * 1e6
    assert figures(out, "settle_us") == pytest.approx([expected], rel=2e-3)
    assert f"slowest line {measure.BIAS_LINES[slowest]}" in out


def test_bias_start_line_that_never_starts_fails(tmp_path, capsys):
    finals = [0.6] * len(measure.BIAS_LINES)
    finals[1] = 0.02
    write_bias_start(tmp_path, finals=finals)
    assert_fails("bias_start", tmp_path, capsys, "did not start")


def test_bias_start_unsettled_line_fails(tmp_path, capsys):
    taus = [0.2e-6] * len(measure.BIAS_LINES)
    taus[2] = 20e-6
    write_bias_start(tmp_path, taus=taus)
    assert_fails("bias_start", tmp_path, capsys, "not settled")


def test_bias_start_without_enable_fails(tmp_path, capsys):
    columns, _ = bias_record()
    columns[1] = np.zeros_like(columns[0])
    write_wrdata(tmp_path / "bias_start.txt", BIAS_NAMES, columns)
    assert_fails("bias_start", tmp_path, capsys, "never rises")
