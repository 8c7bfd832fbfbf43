"""Datasheet plots: the compression reader and the checks on a run folder."""

import importlib.util
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("plots", ROOT / "scripts/plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

CORNERS = plots.specification()[0]
RAW_FILES = ("sp_port1.raw", "sp_port2.raw", "sp_noise.raw")
CELLS = """* The cells of bench sparam
* lna_input, extracted by Magic
.subckt lna_input IN OUT1 VDD VSS
.ends
* lna_bias
.subckt lna_bias IBN VDD VSS
.ends
"""
WHOLE_SET = {"s21.png", "s11.png", "s22.png", "noise_figure.png", "stability.png"}


@pytest.fixture
def run_folder(tmp_path, sparam_run):
    """A whole run's folder with the series-resistor case at every corner."""
    source = sparam_run("dut_series_50.cir")
    run = tmp_path / "run"
    for corner in CORNERS:
        folder = run / "spec" / "sparam" / corner
        folder.mkdir(parents=True)
        for name in RAW_FILES:
            shutil.copyfile(source / name, folder / name)
        (folder / "cells.spice").write_text(CELLS)
        model = run / "spec" / "model" / corner
        model.mkdir(parents=True)
        shutil.copyfile(CASES / "plots_compression.csv", model / "compression.csv")
    (run / "report.json").write_text(json.dumps({"version": "1.6c", "verdict": "PARTIAL"}))
    return run


def plot(run, output, *options):
    return plots.main([str(run), "--out", str(output), *options])


# compression reader

def test_compression_known_answer():
    curves = plots.read_compression(CASES / "plots_compression.csv")
    assert list(curves) == [("model", 0.0), ("model", 96.0), ("transistors", 0.0), ("transistors", 96.0)]
    power, gain = curves[("transistors", 0.0)]
    assert np.array_equal(power, [-30, -22, -14])
    assert np.allclose(gain, [13.60, 13.51, 11.79])
    power, gain = curves[("model", 96.0)]
    assert power.size == 5
    assert gain[list(power).index(-22)] == pytest.approx(13.68)


def test_garbled_compression_fails():
    with pytest.raises(plots.PlotError, match=r"plots_compression_garbled\.csv:4: .*'n/a'"):
        plots.read_compression(CASES / "plots_compression_garbled.csv")


@pytest.mark.parametrize("text, message", [
    ("", "columns are missing"),
    ("side,offset,pin_dbm,gain_db\nmodel,0,-30,14\n", "columns are"),
    ("side,offset_mv,pin_dbm,gain_db\n", "no rows"),
    ("side,offset_mv,pin_dbm,gain_db\nmodle,0,-30,14\nmodle,0,-20,13\n", "side 'modle'"),
    ("side,offset_mv,pin_dbm,gain_db\nmodel,0,-30\nmodel,0,-20,13\n", "expected 4 fields"),
    ("side,offset_mv,pin_dbm,gain_db\nmodel,0,-30,14,1\nmodel,0,-20,13\n", "expected 4 fields"),
    ("side,offset_mv,pin_dbm,gain_db\nmodel,0,-30,nan\nmodel,0,-20,13\n", "finite"),
    ("side,offset_mv,pin_dbm,gain_db\nmodel,0,-30,14\nmodel,50,-20,13\n", "single point"),
    ("side,offset_mv,pin_dbm,gain_db\nmodel,0,-30,14\nmodel,0,-30,13\n", "repeats"),
])
def test_bad_compression_fails(tmp_path, text, message):
    path = tmp_path / "compression.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_compression(path)


# run folder

def test_whole_run(run_folder, tmp_path):
    output = tmp_path / "plots"
    assert plot(run_folder, output) == 0
    expected = WHOLE_SET | {f"compression_{corner}.png" for corner in CORNERS}
    assert {path.name for path in output.iterdir()} == expected
    for path in output.iterdir():
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_footer_names_run_and_netlists(run_folder):
    cells = plots.cell_headers(run_folder / "spec" / "sparam" / "tt" / "cells.spice")
    assert cells == {"lna_input": "Magic", "lna_bias": None}
    note = plots.footer(run_folder, plots.read_report(run_folder), cells)
    assert "signoff 1.6c, verdict PARTIAL" in note
    assert "Extracted by Magic: lna_input." in note
    assert "Schematic: lna_bias." in note


def test_sim_folder_takes_its_corners_from_values(run_folder):
    (run_folder / "report.json").unlink()
    (run_folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ns21,ss_hot,12.0,dB,schematic\n")
    assert plots.read_report(run_folder) is None
    assert plots.run_corners(run_folder, False, CORNERS) == ["ss_hot"]
    note = plots.footer(run_folder, None, {"lna_input": "Magic"})
    assert note.startswith("signoff sim, ")


def test_missing_run_folder_fails(tmp_path, capsys):
    output = tmp_path / "plots"
    assert plot(tmp_path / "nowhere", output) == 1
    assert "does not exist" in capsys.readouterr().err
    assert not output.exists()


def test_missing_corner_fails(run_folder, tmp_path, capsys):
    shutil.rmtree(run_folder / "spec" / "sparam" / "ss_hot")
    output = tmp_path / "plots"
    assert plot(run_folder, output) == 1
    assert "corner ss_hot" in capsys.readouterr().err
    assert not output.exists()


def test_garbled_raw_fails(run_folder, tmp_path, capsys):
    (run_folder / "spec" / "sparam" / "ff_cold" / "sp_port1.raw").write_text("not a raw file\n")
    output = tmp_path / "plots"
    assert plot(run_folder, output) == 1
    error = capsys.readouterr().err
    assert "corner ff_cold" in error and "sp_port1.raw" in error
    assert not output.exists()


def test_missing_compression_fails_unless_skipped(run_folder, tmp_path, capsys):
    shutil.rmtree(run_folder / "spec" / "model")
    output = tmp_path / "plots"
    assert plot(run_folder, output) == 1
    assert "no compression.csv" in capsys.readouterr().err
    assert not output.exists()

    assert plot(run_folder, output, "--skip-compression") == 0
    assert {path.name for path in output.iterdir()} == WHOLE_SET
