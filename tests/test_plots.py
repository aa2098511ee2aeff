import pytest

from measure import plots
from measure.waves import MeasureError


def run_with_cells(tmp_path, monkeypatch, text):
    folder = tmp_path / "bitco.sim.loop" / "spec" / "loop" / "tt"
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "cells.spice").write_text(text)
    monkeypatch.setattr(plots, "RUNS", tmp_path)


def test_extracted_core_is_named(tmp_path, monkeypatch):
    run_with_cells(tmp_path, monkeypatch, "* ota, extracted by Magic\n.subckt ota vdda vss\n.ends\n")
    assert plots.netlist("loop") == "core extracted, other blocks schematic"


def test_schematic_core_is_named(tmp_path, monkeypatch):
    run_with_cells(tmp_path, monkeypatch, "* ota, schematic\n.subckt ota vdda vss\n.ends\n")
    assert plots.netlist("loop") == "schematic"


def test_missing_cells_fail(tmp_path, monkeypatch):
    run_with_cells(tmp_path, monkeypatch, None)
    with pytest.raises(MeasureError):
        plots.netlist("loop")
