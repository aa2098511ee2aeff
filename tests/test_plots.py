import numpy as np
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


# NEW PLOTS

def bench_run(tmp_path, monkeypatch, bench, name, columns):
    folder = tmp_path / "runs" / f"bitco.sim.{bench}" / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* ota, extracted by Magic\n")
    names = list(columns)
    rows = zip(*columns.values())
    (folder / name).write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows))
    monkeypatch.setattr(plots, "RUNS", tmp_path / "runs")
    target = tmp_path / "img"
    target.mkdir()
    return target


def test_transfer_plot_of_a_known_transfer(tmp_path, monkeypatch):
    vid = np.linspace(-250e-6, 250e-6, 201)
    vod = 0.6 * np.tanh(2000 * vid / 0.6)
    target = bench_run(tmp_path, monkeypatch, "dcgain", "dcgain.txt",
                       {"time": np.linspace(0, 1, 201), "v(ginp)": 0.9 + vid / 2, "v(ginn)": 0.9 - vid / 2,
                        "v(outp)": 0.9 + vod / 2, "v(outn)": 0.9 - vod / 2})
    run = plots.transfer(target, "commit abc1234")
    assert (target / "transfer.png").stat().st_size > 1000
    assert run == {"command": "signoff sim signoff/bitco.toml dcgain --corner tt", "sources": "commit abc1234",
                   "netlist": "core extracted, other blocks schematic"}


def test_transfer_plot_of_a_falling_transfer_fails(tmp_path, monkeypatch):
    vid = np.linspace(-250e-6, 250e-6, 201)
    target = bench_run(tmp_path, monkeypatch, "dcgain", "dcgain.txt",
                       {"time": np.linspace(0, 1, 201), "v(ginp)": 0.9 + vid / 2, "v(ginn)": 0.9 - vid / 2,
                        "v(outp)": 0.9 - 1000 * vid, "v(outn)": 0.9 + 1000 * vid})
    with pytest.raises(MeasureError):
        plots.transfer(target, "commit abc1234")


def test_wake_plot_of_a_known_wake(tmp_path, monkeypatch):
    t = np.linspace(0, 1200e-9, 2401)
    after = np.clip(t - 200e-9, 0, None)
    pd = np.where(t < 200e-9, 1.8, 0.0)
    settle = np.where(t < 200e-9, 0, 1 - np.exp(-after / 20e-9))
    target = bench_run(tmp_path, monkeypatch, "wake", "wake.txt",
                       {"time": t, "v(pd)": pd, "v(outp)": 0.9 + 0.1 * (1 - settle), "v(outn)": 0.9 - 0.1 * (1 - settle),
                        "v(xdut.xamp.vbn_tail)": 0.6 * settle})
    run = plots.wake(target, "commit abc1234")
    assert (target / "wake.png").stat().st_size > 1000
    assert run["command"] == "signoff sim signoff/bitco.toml wake --corner tt"


def test_wake_plot_without_its_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "RUNS", tmp_path)
    with pytest.raises(MeasureError):
        plots.wake(tmp_path, "commit abc1234")


# OFFSET HISTOGRAM

def offset_file(path, header=("command = make offset200 (signoff sim)", "started = 2026-12-25 18:19 UTC on commit e778e85",
                              "netlist = schematic")):
    values = np.random.default_rng(1).normal(0.1, 1.0, 200)
    lines = [f"# {line}" for line in header] + ["sample,vos_mv,vocm_error_mv"]
    lines += [f"{number},{value:.6g},{3 * value:.6g}" for number, value in enumerate(values, start=1)]
    path.write_text("\n".join(lines) + "\n")


def test_offset_histogram_names_the_sweep(tmp_path, monkeypatch):
    offset_file(tmp_path / "offset200.csv")
    monkeypatch.setattr(plots, "OFFSET_SAMPLES", tmp_path / "offset200.csv")
    run = plots.offset(tmp_path, "commit abc1234")
    assert (tmp_path / "offset.png").stat().st_size > 1000
    assert run == {"command": "make offset200 (signoff sim)", "sources": "commit e778e85", "netlist": "schematic"}


@pytest.mark.parametrize("header", [("command = make offset200", "netlist = schematic"),
                                    ("command = make offset200", "started = today", "netlist = schematic")])
def test_offset_histogram_without_its_run_fails(tmp_path, monkeypatch, header):
    offset_file(tmp_path / "offset200.csv", header)
    monkeypatch.setattr(plots, "OFFSET_SAMPLES", tmp_path / "offset200.csv")
    with pytest.raises(MeasureError):
        plots.offset(tmp_path, "commit abc1234")


@pytest.mark.parametrize("text", [None, "sample,vos_mv\n", "sample,vos_mv\n1,0.5x\n", "sample,vos_mv\n1,nan\n",
                                  "# command make offset200\nsample,vos_mv\n1,0.5\n"])
def test_missing_or_garbled_samples_fail(tmp_path, text):
    if text is not None:
        (tmp_path / "offset200.csv").write_text(text)
    with pytest.raises(MeasureError):
        plots.read_samples(tmp_path / "offset200.csv")


# RECORD OF THE IMAGES

def test_record_keeps_the_images_not_redrawn(tmp_path):
    plots.write_record(tmp_path, {"loop.png": {"command": "old loop", "sources": "commit 1", "netlist": "schematic"},
                                  "wake.png": {"command": "old wake", "sources": "commit 1", "netlist": "schematic"}})
    plots.write_record(tmp_path, {"wake.png": {"command": "new wake", "sources": "commit 2", "netlist": "extracted"}})
    record = plots.read_record(tmp_path)
    assert record["loop.png"]["command"] == "old loop"
    assert record["wake.png"] == {"image": "wake.png", "command": "new wake", "sources": "commit 2", "netlist": "extracted"}


@pytest.mark.parametrize("text", [None, "image,command\nloop.png,x\n", "image,command,sources,netlist\nloop.png,x,,y\n"])
def test_missing_or_garbled_record_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "figures.csv").write_text(text)
    with pytest.raises(MeasureError):
        plots.read_record(tmp_path)
