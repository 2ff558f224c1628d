# ----------------------------------------------------------------------------
# test_model.py  Known answers of the model and its bench
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import bench                   # noqa: E402
import casrail_model as model  # noqa: E402
import measure                 # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


# ----------------------------------------------------------------------------
# Pair and switch equations
# ----------------------------------------------------------------------------

def test_weak_inversion_gm_is_current_over_n_ut():
    current = 2e-9
    gm = model.pair_gm(current, specific_current=1e-3, slope=1.5, temp_c=27)
    assert gm == pytest.approx(current / 2 / (1.5 * model.thermal_voltage(27)), rel=1e-3)


def test_gm_against_current_in_both_limits():
    strong = model.pair_gm(4e-4, 1e-12, 1.3, 27) / model.pair_gm(1e-4, 1e-12, 1.3, 27)
    weak = model.pair_gm(4e-12, 1.0, 1.3, 27) / model.pair_gm(1e-12, 1.0, 1.3, 27)
    assert strong == pytest.approx(2.0, rel=1e-3)
    assert weak == pytest.approx(4.0, rel=1e-3)


def square_law_sum(share):
    n_pair, p_pair = model.pair_currents(share, 0.0, 1e-5, 1e-5, 3.0, 3.0)
    gm = model.pair_gm(n_pair, 1e-15, 1.3, 27) + model.pair_gm(p_pair, 1e-15, 1.3, 27)
    return gm / (2 * model.pair_gm(1e-5, 1e-15, 1.3, 27))


def test_one_to_three_switch_sum_in_square_law():
    for share in (0.0, 0.25, 0.5, 0.9):
        expected = (math.sqrt(1 - share) + math.sqrt(1 + 3 * share)) / 2
        assert square_law_sum(share) == pytest.approx(expected, rel=1e-4)


def test_one_to_three_switch_peaks_at_two_thirds():
    shares = np.linspace(0, 1, 3001)
    sums = square_law_sum(shares)
    assert sums.max() == pytest.approx(2 / math.sqrt(3), rel=1e-4)
    assert shares[np.argmax(sums)] == pytest.approx(2 / 3, abs=1e-3)
    assert sums[-1] == pytest.approx(1.0, rel=1e-4)


def test_switch_shares_at_their_centres_and_rails():
    assert model.low_switch_share(1.0, 1.0, 0.1) == pytest.approx(0.5)
    assert model.high_switch_share(2.0, 2.0, 0.1) == pytest.approx(0.5)
    assert model.low_switch_share(0.0, 1.0, 0.1) > 0.9999
    assert model.high_switch_share(0.0, 2.0, 0.1) < 1e-4


def test_mirror_loop_latches():
    model.pair_currents(0.3, 0.3, 1e-5, 1e-5, 3.0, 3.0)
    with pytest.raises(model.ModelError, match="latches"):
        model.pair_currents(0.6, 0.6, 1e-5, 1e-5, 3.0, 3.0)


def test_input_stage_fit_recovers_its_parameters():
    truth = model.InputStage(27.0, 1e-5, 1.1e-5, 3.0, 2.9, 1.0, 0.12, 2.2, 0.15,
                             8e-7, 1.6, 6e-7, 1.4)
    vcm = np.round(np.arange(0, 3.31, 0.1), 6)
    n_pair, p_pair = truth.currents(vcm)
    g_n, g_p = truth.gm(vcm)
    fitted = model.fit_input_stage(vcm, n_pair, p_pair, g_n, g_p, 27.0)
    assert fitted.ratio_low == pytest.approx(3.0, rel=1e-3)
    assert fitted.ratio_high == pytest.approx(2.9, rel=1e-3)
    assert fitted.low_centre == pytest.approx(1.0, abs=1e-3)
    fitted_n, fitted_p = fitted.gm(vcm)
    assert np.allclose(fitted_n + fitted_p, g_n + g_p, rtol=1e-3)


def test_input_stage_fit_refuses_unequal_lengths():
    with pytest.raises(model.ModelError, match="length"):
        model.fit_input_stage([0, 1, 2], [1, 2, 3], [1, 2, 3], [1, 2], [1, 2, 3], 27.0)


# ----------------------------------------------------------------------------
# Two-pole transfer, mirror and loop
# ----------------------------------------------------------------------------

def test_two_pole_known_values():
    s = 2j * np.pi * 1e6
    value = model.two_pole(s, 1e8, 1e3, 1e8, 2e-9)
    expected = 1e8 * (1 - s * 2e-9) / ((1 + s / 1e3) * (1 + s / 1e8))
    assert value == pytest.approx(expected)
    assert model.two_pole(0, 1e8, 1e3, 1e8, 2e-9) == pytest.approx(1e8)


def test_two_pole_fit_recovers_a_known_transfer():
    frequency = np.logspace(0, 9, 181)
    truth = {"gain": -7e8, "pole1": 2 * np.pi * 150, "pole2": 2 * np.pi * 3e7,
             "zero_time": -1 / (2 * np.pi * 8e7)}
    response = model.two_pole(2j * np.pi * frequency, **truth)
    fitted = model.fit_two_pole(frequency, response, (1e5, 5e7))
    assert fitted["gain"] == pytest.approx(truth["gain"], rel=1e-4)
    assert fitted["pole2"] == pytest.approx(truth["pole2"], rel=1e-3)
    assert fitted["zero_time"] == pytest.approx(truth["zero_time"], rel=1e-2)
    assert fitted["pole1"] == pytest.approx(truth["pole1"], rel=1e-2)


def test_mirror_fit_recovers_a_known_pole():
    frequency = np.logspace(3, 9, 121)
    transfer = model.mirror(2j * np.pi * frequency, 2 * np.pi * 9e7, 2 * np.pi * 2e7)
    fitted = model.fit_mirror(frequency, transfer, (1e5, 5e7))
    assert fitted["pole"] == pytest.approx(2 * np.pi * 2e7, rel=1e-3)
    assert fitted["zero"] == pytest.approx(2 * np.pi * 9e7, rel=1e-3)


def test_balanced_ports_give_twice_the_pair_drive():
    stage = model.Stage({"gain": 1e8, "pole1": 1e3, "pole2": 1e12, "zero_time": 0.0},
                        {"gain": -1e8, "pole1": 1e3, "pole2": 1e12, "zero_time": 0.0},
                        {"zero": 1e15, "pole": 1e14}, {"zero": 1e15, "pole": 1e14})
    currents = model.port_currents(4e-5, 6e-5, 0.0, 0.0)
    gain = model.loop_gain(0.0, currents, stage)
    assert gain == pytest.approx(1e8 * (4e-5 + 6e-5), rel=1e-6)

    # common-mode current cancels through an ideal mirror
    common = model.port_currents(0.0, 0.0, 1e-5, -1e-5)
    assert abs(model.loop_gain(0.0, common, stage)) < 1e-6


def test_unity_gain_frequency_of_an_integrator():
    frequency = np.logspace(3, 9, 121)
    gain = 2 * np.pi * 8e6 / (2j * np.pi * frequency)
    assert model.unity_gain_frequency(frequency, gain) == pytest.approx(8e6, rel=1e-9)


def test_unity_gain_frequency_needs_a_crossing():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(model.ModelError, match="still above"):
        model.unity_gain_frequency(frequency, 1e3 * np.ones(31))
    with pytest.raises(model.ModelError, match="already"):
        model.unity_gain_frequency(frequency, 0.5 * np.ones(31))


def test_worst_error_in_both_orders():
    assert model.worst_error([1.1, 1.0], [1.0, 1.0]) == pytest.approx(10.0)
    assert model.worst_error([1.0, 1.1], [1.0, 1.0]) == pytest.approx(10.0)
    assert model.worst_error([0.8, 1.1], [1.0, 1.0]) == pytest.approx(20.0)
    assert model.worst_error([1.1, 0.8], [1.0, 1.0]) == pytest.approx(20.0)
    with pytest.raises(model.ModelError):
        model.worst_error([1.0], [1.0, 1.0])


def test_ratio_in_both_orders():
    assert model.ratio([5.0, 6.5]) == pytest.approx(1.3)
    assert model.ratio([6.5, 5.0]) == pytest.approx(1.3)
    with pytest.raises(model.ModelError):
        model.ratio([5.0, 0.0])


def test_gain_error_of_a_gain_of_four():
    assert model.gain_error(4.0, 4.0) == pytest.approx(50.0)
    assert model.gain_error(4e6, 4.0) == pytest.approx(1e-4, rel=1e-3)
    assert model.gain_error(-4j * 1e3, 4.0) == pytest.approx(100 * (1 - 1 / math.sqrt(1 + 1e-6)),
                                                            rel=1e-3)


# ----------------------------------------------------------------------------
# Offset and noise
# ----------------------------------------------------------------------------

def test_offset_of_one_group_of_one_square_micron():
    group = model.MatchedGroup("pair", "nmos", 1e-6, 1e-6, 1, 1e-4, 0.0)
    sigma, terms = model.offset_sigma([group], 1e-4)
    assert sigma == pytest.approx(math.sqrt(2) * 7.0e-3, rel=1e-9)
    assert terms["pair"] == sigma


def test_offset_adds_groups_in_power_and_weights_by_gm():
    pair = model.MatchedGroup("pair", "pmos", 2e-6, 2e-6, 4, 5e-5, 0.0)
    load = model.MatchedGroup("load", "pmos", 2e-6, 2e-6, 4, 1e-4, 0.0)
    sigma, terms = model.offset_sigma([pair, load], 5e-5)
    assert terms["load"] == pytest.approx(2 * terms["pair"])
    assert sigma == pytest.approx(math.sqrt(5) * terms["pair"])


def test_offset_current_factor_term():
    group = model.MatchedGroup("sink", "nmos", 10e-6, 10e-6, 1, 0.0, 1e-5)
    sigma, _ = model.offset_sigma([group], 1e-4)
    factor = math.sqrt(2) * math.sqrt(5e-3 ** 2 / 100 + 2 * (3e-9 / 10e-6) ** 2)
    assert sigma == pytest.approx(1e-5 * factor / 1e-4, rel=1e-9)


def test_flicker_corner_of_a_known_spectrum():
    frequency = np.logspace(0, 7, 71)
    density = 20e-9 * np.sqrt(1 + 5e3 / frequency)
    assert model.flicker_corner(frequency, density, 1e6) == pytest.approx(5e3, rel=0.02)


def test_flicker_corner_needs_a_floor_and_a_rise():
    frequency = np.logspace(0, 7, 71)
    with pytest.raises(model.ModelError, match="span"):
        model.flicker_corner(frequency, np.ones(71), 1e8)
    with pytest.raises(model.ModelError, match="never rises"):
        model.flicker_corner(frequency, np.ones(71), 1e6)


# ----------------------------------------------------------------------------
# Bench input
# ----------------------------------------------------------------------------

def test_netlist_groups_with_source_written_first():
    devices = bench.read_devices(CASES / "cells.spice")
    side = bench.matched_side(devices, "casrail_input", "nmos", "inp", "dn_p")
    assert [device["name"] for device in side] == ["x3", "x7"]
    assert side[0]["w"] == pytest.approx(2.5e-6)
    assert side[0]["l"] == pytest.approx(6e-6)
    with pytest.raises(bench.BenchError, match="no pmos"):
        bench.matched_side(devices, "casrail_input", "pmos", "inp", "dn_p")


def test_spice_numbers():
    assert bench.spice_number("2.5u") == pytest.approx(2.5e-6)
    assert bench.spice_number("1meg") == pytest.approx(1e6)
    assert bench.spice_number("0.85p") == pytest.approx(0.85e-12)
    with pytest.raises(bench.BenchError):
        bench.spice_number("wide")


def test_bench_needs_signoff_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_bench_refuses_an_argument(capsys):
    assert bench.main(["blocks"]) == 1
    assert "unrecognized arguments: blocks" in capsys.readouterr().err


def noise_run(folder, monkeypatch, spectrum, resistor, solver="SPARSE 1.3"):
    def fake(deck, where):
        deck.with_suffix(".log").write_text(f"Using {solver} as Direct Linear Solver\n")
        if deck.name == "noise.sp" and spectrum is not None:
            (where / "noise_raw.txt").write_text(spectrum)
        if deck.name == "rsil_noise.sp" and resistor is not None:
            (where / "rsil_noise.txt").write_text(resistor)
    monkeypatch.setattr(bench, "run_ngspice", fake)
    return bench.simulate_noise(folder, folder / "header.spice", folder / "cells.spice")


def test_noise_output_read(tmp_path, monkeypatch):
    spectrum, resistor = noise_run(tmp_path, monkeypatch,
                                   "frequency density\n1 2e-7\n10 1e-7\n",
                                   "resistance density\n420 2.64e-9\n")
    assert spectrum.shape == (2, 2)
    assert resistor[0] == pytest.approx(420)


def test_missing_noise_output_fails(tmp_path, monkeypatch):
    with pytest.raises(measure.MeasureError, match="not found"):
        noise_run(tmp_path, monkeypatch, None, "resistance density\n420 2.64e-9\n")


def test_garbled_noise_output_fails(tmp_path, monkeypatch):
    with pytest.raises(measure.MeasureError, match="not numeric"):
        noise_run(tmp_path, monkeypatch, "frequency density\n1 2e-7\n10 nV\n",
                  "resistance density\n420 2.64e-9\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        noise_run(tmp_path, monkeypatch, "frequency density\n1 2e-7\n10 1e-7\n",
                  "resistance density\n420\n")


def test_noise_run_on_klu_fails(tmp_path, monkeypatch):
    with pytest.raises(bench.BenchError, match="solver KLU, expected SPARSE"):
        noise_run(tmp_path, monkeypatch, "frequency density\n1 2e-7\n10 1e-7\n",
                  "resistance density\n420 2.64e-9\n", solver="KLU")


def test_stage_output_off_mid_supply_fails(tmp_path, monkeypatch):
    def fake(deck, where):
        rows = "".join(f"{index} 3.29 2.9 0.3 1.2e-4 1.4e-4\n" for index in range(3))
        (where / "stage_op.txt").write_text("index vout drain_n drain_p fold_idd fold_iss\n" + rows)
        if deck.name == "input_stage.sp":
            sweep = "\n".join(f"{vcm:.2f} 1e-6 1e-6 1e-6 1e-6" for vcm in np.arange(0, 0.21, 0.01))
            (where / "input_dc.txt").write_text("v n_plus n_minus p_plus p_minus\n" + sweep + "\n")
            for index in range(3):
                (where / f"input_ac_{index}.txt").write_text(
                    "f a b c d e f g h\n1e3 1 0 1 0 1 0 1 0\n1e4 1 0 1 0 1 0 1 0\n")
    monkeypatch.setattr(bench, "run_ngspice", fake)
    with pytest.raises(bench.BenchError, match="not at mid-supply"):
        bench.simulate_blocks(tmp_path, tmp_path / "header.spice", CASES / "cells.spice", 0.2)


def block_outputs(folder, vdd=0.2):
    sweep = "\n".join(f"{vcm:.2f} 1e-6 1e-6 1e-6 1e-6" for vcm in np.arange(0, vdd + 0.001, 0.01))
    (folder / "input_dc.txt").write_text("v n_plus n_minus p_plus p_minus\n" + sweep + "\n")
    for index in range(3):
        (folder / f"input_ac_{index}.txt").write_text(
            "f a b c d e f g h\n1e3 1 0 1 0 1 0 1 0\n1e4 1 0 1 0 1 0 1 0\n")


def test_garbled_input_stage_output_fails(tmp_path):
    block_outputs(tmp_path)
    (tmp_path / "input_ac_1.txt").write_text("f a b c d e f g h\n1e3 1 0 1 0 1 0 1\n")
    with pytest.raises(measure.MeasureError, match="input_ac_1.txt"):
        bench.read_blocks(tmp_path, CASES / "cells.spice", 0.2)


def test_missing_stage_output_fails(tmp_path):
    block_outputs(tmp_path)
    with pytest.raises(measure.MeasureError, match="stage_op.txt"):
        bench.read_blocks(tmp_path, CASES / "cells.spice", 0.2)


def test_input_sweep_short_of_the_supply_fails(tmp_path):
    block_outputs(tmp_path)
    with pytest.raises(measure.MeasureError, match="sweep runs"):
        bench.read_blocks(tmp_path, CASES / "cells.spice", 0.3)


# ----------------------------------------------------------------------------
# Fold groups
# ----------------------------------------------------------------------------

def square_law_sweep(folder, sink_k, top_k, threshold=0.5):
    """A gate sweep of both group devices in square law, gm = 2 sqrt(k I)."""
    drive = np.arange(0, 3.3, 0.002)
    overdrive = np.maximum(drive - threshold, 0)
    rows = [f"{v:.6e} {-sink_k * o ** 2:.6e} {2 * sink_k * o:.6e} {top_k * o ** 2:.6e} "
            f"{-2 * top_k * o:.6e}" for v, o in zip(drive, overdrive)]
    (folder / "groups.txt").write_text("v-sweep i(vsd) gm i(vtd) gm\n" + "\n".join(rows) + "\n")


@pytest.mark.parametrize("sink_k, top_k", [(1e-3, 2e-4), (2e-4, 1e-3)])
def test_group_gm_at_the_side_current(tmp_path, sink_k, top_k):
    square_law_sweep(tmp_path, sink_k, top_k)
    operating = np.array([16, 1.65, 2.9, 0.35, 2 * 60e-6, 2 * 70e-6])
    sink_gm, sink_id, top_gm, top_id = bench.read_groups(tmp_path, operating)
    assert (sink_id, top_id) == (70e-6, 60e-6)
    assert sink_gm == pytest.approx(2 * math.sqrt(sink_k * 70e-6), rel=1e-3)
    assert top_gm == pytest.approx(2 * math.sqrt(top_k * 60e-6), rel=1e-3)


def test_group_current_out_of_reach_fails(tmp_path):
    square_law_sweep(tmp_path, 1e-6, 1e-6)
    with pytest.raises(bench.BenchError, match="never rises"):
        bench.read_groups(tmp_path, np.array([16, 1.65, 2.9, 0.35, 1e-4, 1e-4]))


def test_garbled_group_sweep_fails(tmp_path):
    square_law_sweep(tmp_path, 1e-3, 1e-3)
    text = (tmp_path / "groups.txt").read_text().splitlines()
    (tmp_path / "groups.txt").write_text("\n".join(text[:5] + ["0.01 1e-6 gm"]) + "\n")
    with pytest.raises(measure.MeasureError, match="groups.txt"):
        bench.read_groups(tmp_path, np.array([16, 1.65, 2.9, 0.35, 1e-4, 1e-4]))


def test_fold_without_supply_current_fails(tmp_path):
    operating = np.array([16, 1.65, 2.9, 0.35, 0.0, 1e-4])
    with pytest.raises(bench.BenchError, match="draws 0 uA"):
        bench.simulate_groups(tmp_path, tmp_path / "header.spice", CASES / "cells.spice", operating)


# ----------------------------------------------------------------------------
# Offset trim
# ----------------------------------------------------------------------------

def test_dac_of_binary_bits_counts_the_code():
    currents = model.dac_currents([1, 2, 4, 8, 16, 32])
    assert currents.tolist() == list(range(64))
    assert model.trim_steps(currents).tolist() == [1] * 63


def test_dac_midscale_step_of_a_short_msb():
    steps = model.trim_steps(model.dac_currents([1, 2, 4, 8, 16, 30]))
    assert steps[31] == pytest.approx(-1)
    assert steps[30] == pytest.approx(1)
    with pytest.raises(model.ModelError, match="bit currents"):
        model.dac_currents([1, 2, 4])


def test_trim_offset_is_current_over_gm():
    assert model.trim_offset(10e-9, 100e-6) == pytest.approx(0.1e-3)
    with pytest.raises(model.ModelError, match="not positive"):
        model.trim_offset(10e-9, 0.0)


def test_trim_code_rounds_to_the_nearest_step():
    currents = model.dac_currents([10e-9, 20e-9, 40e-9, 80e-9, 160e-9, 320e-9])
    assert model.trim_code(0.26e-3, currents, 100e-6) == 3
    assert model.trim_code(-0.24e-3, currents, 100e-6) == 2
    with pytest.raises(model.ModelError, match="beyond the trim range"):
        model.trim_code(7e-3, currents, 100e-6)


def test_trim_residual_in_both_directions():
    assert model.trim_residual(1e-6, 100e-6, 100e-6) == pytest.approx(0)
    assert model.trim_residual(1e-6, 125e-6, 100e-6) == pytest.approx(2e-3)
    assert model.trim_residual(1e-6, 80e-6, 100e-6) == pytest.approx(-2.5e-3)


def trim_outputs(folder, full_scale=63e-9, rows_at_105=7):
    lines = ["celsius magnitude into_p into_m"]
    for temp in (0, -40, 27, 105):
        count = rows_at_105 if temp == 105 else 7
        for magnitude in (1, 2, 4, 8, 16, 32, 63)[:count]:
            current = full_scale if magnitude == 63 else magnitude * 1e-9
            lines.append(f"{temp} {magnitude} {current} 0")
    (folder / "trim_bits.txt").write_text("\n".join(lines) + "\n")
    (folder / "trim_low_sign.txt").write_text("celsius magnitude into_p into_m\n0 63 0 6.2e-8\n")
    for temp, gm in ((-40, 1.2e-4), (27, 1e-4), (105, 0.85e-4)):
        (folder / f"trim_gm_{temp}.txt").write_text(
            f"f a b c d e f g h\n1e3 {gm / 2} 0 0 0 0 0 {gm / 2} 0\n")


def test_trim_outputs_read(tmp_path):
    trim_outputs(tmp_path)
    trim = bench.read_trim(tmp_path)
    assert trim[0][63] == pytest.approx(63e-9)
    assert trim["low_sign_full_scale"] == pytest.approx(62e-9)
    currents, gm = trim[105]
    assert currents[5] == pytest.approx(5e-9)
    assert gm == pytest.approx(0.85e-4)


def test_trim_full_scale_off_its_bits_fails(tmp_path):
    trim_outputs(tmp_path, full_scale=70e-9)
    with pytest.raises(bench.BenchError, match="from its bits"):
        bench.read_trim(tmp_path)


def test_trim_bits_missing_a_row_fail(tmp_path):
    trim_outputs(tmp_path, rows_at_105=6)
    with (tmp_path / "trim_bits.txt").open("a") as table:
        table.write("27 1 1e-9 0\n")
    with pytest.raises(bench.BenchError, match="rows at 27"):
        bench.read_trim(tmp_path)


def test_trim_gm_missing_fails(tmp_path):
    trim_outputs(tmp_path)
    (tmp_path / "trim_gm_27.txt").unlink()
    with pytest.raises(measure.MeasureError, match="trim_gm_27.txt"):
        bench.read_trim(tmp_path)
