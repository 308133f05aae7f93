import math

import pytest

import hoardcount as hc

CELL = """.subckt hc_demo a b VDD VSS
xm1 a b VSS VSS sg13_lv_nmos w=1u l=1u
xm2 a b VDD VDD sg13_lv_pmos w=1u l=1u
xm3 b a VSS VSS sg13_lv_nmos w=1u l=1u
xm4 b a VDD VDD sg13_lv_pmos w=1u l=1u
xc1 a VSS cap_cmim w=5u l=5u
.ends hc_demo
"""


def write_run(folder, cells, deck="* deck\n"):
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck)


def test_transistor_cell_passes(tmp_path):
    write_run(tmp_path, CELL)
    hc.check_transistors(tmp_path, ["hc_demo"])


def test_cell_defined_in_the_deck_is_found(tmp_path):
    write_run(tmp_path, "", deck=CELL)
    hc.check_transistors(tmp_path, ["HC_DEMO"])


def test_ideal_source_in_a_cell_fails(tmp_path):
    write_run(tmp_path, CELL.replace("xc1", "e1 a VSS b VSS 10\nxc1"))
    with pytest.raises(hc.MeasurementError, match="ideal element"):
        hc.check_transistors(tmp_path, ["hc_demo"])


def test_too_few_transistors_fail(tmp_path):
    write_run(tmp_path, CELL.replace("xm4 b a VDD VDD sg13_lv_pmos w=1u l=1u\n", ""))
    with pytest.raises(hc.MeasurementError, match="3 transistors"):
        hc.check_transistors(tmp_path, ["hc_demo"])


def test_missing_cell_and_missing_file_fail(tmp_path):
    write_run(tmp_path, CELL)
    with pytest.raises(hc.MeasurementError, match="not in the simulated netlist"):
        hc.check_transistors(tmp_path, ["hc_other"])
    (tmp_path / "run.sp").unlink()
    with pytest.raises(hc.MeasurementError, match="missing"):
        hc.check_transistors(tmp_path, ["hc_demo"])


def test_corner_must_match(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    (tmp_path / "run.sp").write_text(".lib /kit/models/cornerMOSlv.lib mos_ss\n")
    hc.check_corner(tmp_path, -40.0, 1.08)
    with pytest.raises(hc.MeasurementError, match="27 C"):
        hc.check_corner(tmp_path, 27.0, 1.08)
    with pytest.raises(hc.MeasurementError, match="1.2 V"):
        hc.check_corner(tmp_path, -40.0, 1.2)
    (tmp_path / "run.sp").write_text(".lib /kit/models/cornerMOSlv.lib mos_ff\n")
    with pytest.raises(hc.MeasurementError, match="ss transistor corner"):
        hc.check_corner(tmp_path, -40.0, 1.08)


def test_mismatch_sample_of_the_corner_is_accepted(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    (tmp_path / "run.sp").write_text(".lib /kit/models/cornerMOSlv.lib mos_ff_mismatch\n")
    hc.check_corner(tmp_path, -40.0, 1.32)
    (tmp_path / "run.sp").write_text(".lib /kit/models/cornerMOSlv.lib mos_ss_mismatch\n")
    with pytest.raises(hc.MeasurementError, match="ff transistor corner"):
        hc.check_corner(tmp_path, -40.0, 1.32)
    (tmp_path / "run.sp").write_text(".lib /kit/models/cornerMOSlv.lib mos_ff_other\n")
    with pytest.raises(hc.MeasurementError, match="ff transistor corner"):
        hc.check_corner(tmp_path, -40.0, 1.32)


def test_corner_without_environment_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(hc.MeasurementError, match="not set"):
        hc.check_corner(tmp_path, 27.0, 1.2)


def test_emit_prints_a_figure_and_refuses_nan(capsys):
    hc.emit("gain_mv_per_fc", 39.25)
    assert capsys.readouterr().out == "gain_mv_per_fc = 39.25\n"
    with pytest.raises(hc.MeasurementError):
        hc.emit("gain_mv_per_fc", math.nan)
