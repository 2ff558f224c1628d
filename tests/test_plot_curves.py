# ----------------------------------------------------------------------------
# test_plot_curves.py  Model curves and missing run files
# ----------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import measure      # noqa: E402
import plot_curves  # noqa: E402

MODEL_FILES = ["model_gm.txt", "model_ugb.txt", "noise.txt"]
DRAW = {"model_gm.txt": plot_curves.plot_model_gm, "model_ugb.txt": plot_curves.plot_model_ugb,
        "noise.txt": plot_curves.plot_noise}
VDD = 3.3


def write_table(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.10e")


def write_benches(runs):
    """Small records of the transistor benches at every corner."""
    frequency = np.logspace(-1, 9, 201)
    time = np.linspace(0, 11e-6, 2201)
    src = np.interp(time, [0, 1e-6, 1.01e-6, 6e-6, 6.01e-6, 11e-6],
                    [0.5, 0.5, VDD - 0.5, VDD - 0.5, 0.5, 0.5])
    vcm = np.linspace(0, VDD, 34)
    for corner in plot_curves.CORNERS:
        loop = runs / "loop" / corner
        write_table(loop / "loop_vcm.txt", ["index", "vcm", "vout"],
                    [np.arange(3), [0, VDD / 2, VDD], [VDD / 2] * 3])
        for index, pole in enumerate([1e3, 800.0, 1.2e3]):
            response = 1e4 / ((1 + 1j * frequency / pole) * (1 + 1j * frequency / 20e6))
            write_table(loop / f"loop_ac_{index}.txt", ["frequency", "h", "h"],
                        [frequency, response.real, response.imag])
        write_table(runs / "input" / corner / "input_up.txt", ["v-sweep", "i_n", "i_p"],
                    [vcm, np.interp(vcm, [0, 1, VDD], [0, 10e-6, 40e-6]),
                     np.interp(vcm, [0, 2.3, VDD], [40e-6, 10e-6, 0])])
        write_table(runs / "step" / corner / "step.txt", ["time", "v(src)", "v(out)"],
                    [time, src, src])
        moves = [-1e-4, -2e-4, -4e-4, -8e-4, -16e-4, -32e-4, -63e-4, 62e-4]
        write_table(runs / "trim" / corner / "trim_moves.txt", ["code", "move"],
                    [plot_curves.TRIM_MOVE_CODES, moves])
    sweep = np.linspace(0.2, VDD - 0.2, 291)
    write_table(runs / "follower" / "typ" / "follower.txt", ["v-sweep", "v(out)"],
                [sweep, sweep + 1e-4])
    for sample in range(1, 31):
        log = runs / "offset" / f"typ_sample_{sample}" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"Circuit: offset\nvos_mv = {sample / 10 - 1.5:.4f}\n")
        for corner in ("typ", "fast_cold"):
            write_table(runs / "trim_search" / f"{corner}_sample_{sample}" / "trim_result.txt",
                        ["code", "trimmed_mv"], [[10 - sample], [0.05]])


@pytest.fixture
def model_runs(tmp_path):
    runs = tmp_path / "spec"
    for corner in plot_curves.CORNERS:
        folder = runs / "model" / corner
        folder.mkdir(parents=True)
        for name in MODEL_FILES:
            shutil.copy(CASES / name, folder / name)
    return runs


def run_main(runs, out, capsys):
    code = plot_curves.main(["--runs", str(runs), "--out", str(out)])
    return code, capsys.readouterr().err


# ----------------------------------------------------------------------------
# Model curves
# ----------------------------------------------------------------------------

def test_model_gm_columns_read_by_name():
    table = plot_curves.read_named(CASES / "model_gm.txt", plot_curves.MODEL_GM_COLUMNS)
    assert table.shape == (12, 3)
    assert table[3] == pytest.approx([0.9, 230.0, 234.6])


def test_noise_columns_read_by_name():
    table = plot_curves.read_named(CASES / "noise.txt", plot_curves.NOISE_COLUMNS)
    assert table[:, 0] == pytest.approx(10.0 ** np.arange(8))
    assert table[4, 1] == pytest.approx(40.0)


@pytest.mark.parametrize("draw, name", [(plot_curves.plot_model_gm, "model_gm.png"),
                                        (plot_curves.plot_model_ugb, "model_ugb.png"),
                                        (plot_curves.plot_noise, "input_noise.png")])
def test_model_plot_written_small(draw, name, model_runs, tmp_path):
    output = tmp_path / name
    draw(model_runs, output)
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 5_000 < output.stat().st_size < 100_000


@pytest.mark.parametrize("name, columns", [
    ("model_gm.txt", "vcm gm_block_us gm_model_us"),
    ("model_ugb.txt", "vcm ugb_loop_mhz ugb_model_mhz"),
    ("noise.txt", "frequency noise_uv"),
])
def test_model_file_with_other_columns_fails(name, columns, model_runs, tmp_path):
    path = model_runs / "model" / "slow_cold" / name
    lines = path.read_text().splitlines(keepends=True)
    path.write_text(columns + "\n" + "".join(lines[1:]))
    draw = DRAW[name]
    with pytest.raises(measure.MeasureError, match="header"):
        draw(model_runs, tmp_path / "out.png")


def test_noise_not_positive_fails(model_runs, tmp_path):
    path = model_runs / "model" / "fast_cold" / "noise.txt"
    path.write_text(path.read_text().replace("40.00", "-40.00"))
    with pytest.raises(measure.MeasureError, match="positive"):
        plot_curves.plot_noise(model_runs, tmp_path / "out.png")


@pytest.mark.parametrize("name", MODEL_FILES)
def test_garbled_model_file_fails(name, model_runs, tmp_path):
    shutil.copy(ROOT / "tests" / "cases" / "measure" / "garbled_text.txt",
                model_runs / "model" / "typ" / name)
    draw = DRAW[name]
    with pytest.raises(measure.MeasureError, match=name):
        draw(model_runs, tmp_path / "out.png")


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------

def test_every_plot_drawn_from_a_whole_run(model_runs, tmp_path, capsys):
    write_benches(model_runs)
    out = tmp_path / "doc"
    out.mkdir()
    code, err = run_main(model_runs, out, capsys)
    assert code == 0, err
    names = sorted(path.name for path in out.glob("*.png"))
    assert names == sorted(["loop_vs_vcm.png", "pair_currents.png", "step_response.png",
                            "follower_error.png", "model_gm.png", "model_ugb.png",
                            "input_noise.png", "trim_transfer.png", "trim_offsets.png"])
    for path in out.glob("*.png"):
        assert path.stat().st_size < 100_000


# ----------------------------------------------------------------------------
# Missing run files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", MODEL_FILES)
def test_missing_model_file_fails_by_name(name, model_runs, tmp_path, capsys):
    (model_runs / "model" / "fast_hot" / name).unlink()
    code, err = run_main(model_runs, tmp_path, capsys)
    assert code == 1
    message = [line for line in err.splitlines() if name in line]
    assert len(message) == 1 and "fast_hot" in message[0] and "not found" in message[0]


def test_missing_benches_fail_but_model_plots_drawn(model_runs, tmp_path, capsys):
    code, err = run_main(model_runs, tmp_path, capsys)
    assert code == 1
    for name in ["loop_vs_vcm.png", "pair_currents.png", "step_response.png", "follower_error.png",
                 "trim_transfer.png", "trim_offsets.png"]:
        assert f"{name} not drawn" in err
        assert not (tmp_path / name).exists()
    assert (tmp_path / "model_gm.png").is_file()
    assert (tmp_path / "model_ugb.png").is_file()
    assert (tmp_path / "input_noise.png").is_file()


def test_missing_run_folder_fails(tmp_path, capsys):
    code, err = run_main(tmp_path / "absent", tmp_path, capsys)
    assert code == 1
    assert "no run folder" in err


# ----------------------------------------------------------------------------
# Offset trim
# ----------------------------------------------------------------------------

def test_trim_curve_of_binary_bits(tmp_path):
    write_table(tmp_path / "trim_moves.txt", ["code", "move"],
                [plot_curves.TRIM_MOVE_CODES, [-1, -2, -4, -8, -16, -32, -63, 126]])
    codes, moves = plot_curves.trim_curve(tmp_path)
    assert codes.tolist() == list(range(-63, 64))
    assert moves[0] == pytest.approx(-63e3)
    assert moves[63] == pytest.approx(0)
    assert moves[64] == pytest.approx(2e3)
    assert moves[-1] == pytest.approx(126e3)


def test_trim_moves_with_other_codes_fail(tmp_path):
    write_table(tmp_path / "trim_moves.txt", ["code", "move"],
                [[-1, -2, -4, -8, -16, -32, -63, 62], [0] * 8])
    with pytest.raises(measure.MeasureError, match="expected"):
        plot_curves.trim_curve(tmp_path)


def test_printed_figure_once_and_only_once(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vos_mv = 1.25\nvos_mv_other = 3\n")
    assert plot_curves.printed_figure(log, "vos_mv") == pytest.approx(1.25)
    log.write_text("vos_mv = 1.25\nvos_mv = 2\n")
    with pytest.raises(measure.MeasureError, match="2 values"):
        plot_curves.printed_figure(log, "vos_mv")
    log.write_text("vos_mv = wide\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        plot_curves.printed_figure(log, "vos_mv")
