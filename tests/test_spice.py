import os
import time

import pytest

from measure import spice
from measure.waves import MeasureError

DECK = "divider\nr1 a b 1k\nr2 b 0 1k\nv1 a 0 1\n.control\nop\nprint v(b)\n.endc\n.end\n"


def test_a_clean_run_with_the_kit_init_passes(tmp_path):
    (tmp_path / "t.sp").write_text(DECK)
    spice.init_folder(tmp_path)
    spice.run(tmp_path, "t.sp", "t.log")
    assert "v(b) = 5.000000e-01" in (tmp_path / "t.log").read_text()


def test_a_run_without_the_kit_init_fails(tmp_path):
    (tmp_path / "t.sp").write_text(DECK)
    (tmp_path / ".spiceinit").write_text("set ng_nomodcheck\n")
    with pytest.raises(MeasureError, match="compatibility"):
        spice.run(tmp_path, "t.sp", "t.log")


def test_an_ngspice_error_fails(tmp_path):
    (tmp_path / "t.sp").write_text(DECK.replace("r2 b 0 1k", "x2 b 0 nosuchcell"))
    spice.init_folder(tmp_path)
    with pytest.raises(MeasureError):
        spice.run(tmp_path, "t.sp", "t.log")


def test_the_init_names_the_model(tmp_path):
    spice.init_folder(tmp_path, "/models/amp.osdi")
    text = (tmp_path / ".spiceinit").read_text()
    assert "set ngbehavior=hsa" in text and text.endswith("osdi /models/amp.osdi\n")


def test_a_missing_or_stale_built_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    with pytest.raises(MeasureError):
        spice.fresh("built.bin", "*.src")
    (tmp_path / "built.bin").write_text("built")
    (tmp_path / "a.src").write_text("source")
    past = time.time() - 100
    os.utime(tmp_path / "built.bin", (past, past))
    with pytest.raises(MeasureError):
        spice.fresh("built.bin", "*.src")
    os.utime(tmp_path / "a.src", (past - 100, past - 100))
    assert spice.fresh("built.bin", "*.src") == tmp_path / "built.bin"
