import json

import pytest

from measure import datasheet
from measure.model_params import write_params
from measure.table import read_values
from measure.waves import MeasureError

GAIN = {"name": "dc_gain", "figure": "dcgain.gain_db", "min": 56, "unit": "dB"}
SETTLING = {"name": "settling", "figure": "settle.t_settle_ns", "max": 100, "unit": "ns"}
SUPPLY = {"name": "supply_current", "figure": "supply.i_vdda_ua", "max": 560, "unit": "uA", "corners": ["tt"],
          "reason": "typical only"}
OFFSET = {"name": "offset", "figure": "offset.vos_mv", "max": 3, "unit": "mV", "samples": 30, "statistic": "sigma"}
MODEL = {"name": "model_settling", "figure": "model.settle_error_pct", "max": 15, "unit": "%"}
OTA_GAIN = {"name": "dc_gain", "figure": "otagain.gain_db", "min": 56, "unit": "dB"}
CORNERS = [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27},
           {"name": "ss_cold", "process": "ss", "vdd": 1.62, "temp": -40, "res": "high", "cap": "high"},
           {"name": "ff_hot", "process": "ff", "vdd": 1.98, "temp": 85, "res": "low", "cap": "low"}]
PARAMS = {"a0": 2000, "vos": 0.0, "gm": 1.2e-3, "fp2": 1e9, "cin": 3e-13, "cout": 4e-13, "islew": 9e-5,
          "swing": 0.3, "soft": 0.03, "tau_wake": 1.5e-8}
EXTRACTED = "* ota, extracted by Magic"


def values_file(folder, lines):
    path = folder / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def run_cells(folder, bench, corners, header=EXTRACTED):
    for corner in corners:
        cells = folder / "spec" / bench / corner / "cells.spice"
        cells.parent.mkdir(parents=True, exist_ok=True)
        cells.write_text(f"* The cells of bench {bench}\n{header}\n.subckt ota vdda vss\n.ends\n")


def line_of(lines, name):
    return next(line for line in lines if line.startswith(f"| {name} "))


def summary_line(tmp_path, row, lines, pending=()):
    values = read_values([values_file(tmp_path, lines)])
    return line_of(datasheet.summary("bitco", [row], values, tmp_path, list(pending)), row["name"])


# MIN, TYP AND MAX

@pytest.mark.parametrize("slow, fast", [(66.1, 60.8), (60.8, 66.1)])
def test_extremes_name_their_corner(tmp_path, slow, fast):
    run_cells(tmp_path, "dcgain", ["tt", "ss_cold", "ff_hot"])
    line = summary_line(tmp_path, GAIN, ["dc_gain,tt,65.8,dB,schematic", f"dc_gain,ss_cold,{slow},dB,schematic",
                                         f"dc_gain,ff_hot,{fast},dB,schematic"])
    low, high = ("ff_hot", "ss_cold") if slow > fast else ("ss_cold", "ff_hot")
    assert line == (f"| dc_gain | at least 56 | dB | 60.8 ({low}) | 65.8 | 66.1 ({high}) | core extracted | met |")


def test_typical_outside_the_extremes_is_the_extreme(tmp_path):
    line = summary_line(tmp_path, SETTLING, ["settling,tt,40,ns,schematic", "settling,ss_cold,30,ns,schematic",
                                             "settling,ff_hot,35,ns,schematic"])
    assert "| 30 (ss_cold) | 40 | 40 (tt) |" in line


@pytest.mark.parametrize("order", [(40.0, 120.0), (120.0, 40.0)])
def test_typical_takes_the_worst_variant(tmp_path, order):
    lines = [f"settling,tt ramp={i},{value},ns,schematic" for i, value in enumerate(order)]
    lines += ["settling,ss_cold,30,ns,schematic", "settling,ff_hot,35,ns,schematic"]
    line = summary_line(tmp_path, SETTLING, lines)
    assert "| 30 (ss_cold) | 120 | 120 (tt) |" in line
    assert line.endswith("| missed at tt |")


@pytest.mark.parametrize("order", [(70.0, 50.0), (50.0, 70.0)])
def test_typical_of_a_min_row_takes_the_smallest_variant(tmp_path, order):
    lines = [f"dc_gain,tt temp={i},{value},dB,schematic" for i, value in enumerate(order)]
    lines += ["dc_gain,ss_cold,60,dB,schematic", "dc_gain,ff_hot,61,dB,schematic"]
    assert "| 50 (tt) | 50 | 70 (tt) |" in summary_line(tmp_path, GAIN, lines)


def test_equal_corners_are_all_corners(tmp_path):
    lines = [f"dc_gain,{corner},60,dB,schematic" for corner in ("tt", "ss_cold", "ff_hot")]
    assert "| 60 (all corners) | 60 | 60 (all corners) |" in summary_line(tmp_path, GAIN, lines)


def test_row_at_one_corner_shows_that_corner(tmp_path):
    line = summary_line(tmp_path, SUPPLY, ["supply_current,tt,280.4,uA,schematic"])
    assert line == "| supply_current | at most 560 | uA | tt only | 280 | tt only | schematic | met |"


def test_mismatch_row_runs_at_tt(tmp_path):
    line = summary_line(tmp_path, OFFSET, ['offset,"tt, sigma of 30 samples",1.196,mV,schematic'])
    assert line == "| offset | at most 3 | mV | tt only | 1.2 | tt only | schematic | met |"


# MISSING FIGURES

def test_missing_corner_is_not_measured(tmp_path):
    line = summary_line(tmp_path, GAIN, ["dc_gain,tt,65.8,dB,schematic", "dc_gain,ss_cold,66.1,dB,schematic"])
    assert line == ("| dc_gain | at least 56 | dB | not measured | 65.8 | not measured | schematic "
                    "| met where run, not measured at ff_hot |")


def test_row_without_figures_is_not_measured(tmp_path):
    line = summary_line(tmp_path, SETTLING, ["dc_gain,tt,65.8,dB,schematic"])
    assert line == "| settling | at most 100 | ns | not measured | not measured | not measured | none | not measured |"


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_values([tmp_path / "spec" / "values.csv"])


# OPEN ROWS AND NETLISTS

def test_pending_row_is_open_with_its_reason(tmp_path):
    pending = [("bitco:spec:model_settling", "not built: the model comes later"), ("model", "not built")]
    line = summary_line(tmp_path, MODEL, ["dc_gain,tt,65.8,dB,schematic"], pending)
    assert line.endswith("| none | not measured; open: not built: the model comes later |")


def test_pending_keys_match_config_and_row():
    pending = [("ota:spec:dc_gain", "ota reason"), ("bitco:spec:flow_*", "flow reason"), ("bitco:spec", "all rows")]
    assert datasheet.pending_reason("ota", "dc_gain", pending) == "ota reason"
    assert datasheet.pending_reason("bitco", "flow_hold", pending) == "flow reason"
    assert datasheet.pending_reason("bitco", "dc_gain", pending) == "all rows"
    assert datasheet.pending_reason("ota", "area", pending) is None


def test_model_rows_name_the_model(tmp_path):
    run_cells(tmp_path, "model", ["tt"])
    values = read_values([values_file(tmp_path, ["model_settling,tt,4.2,%,schematic",
                                                 "model_wakeups,tt,0,,schematic"])])
    wakeups = {"name": "model_wakeups", "figure": "model.missed_wakeups", "max": 0, "corners": ["tt"]}
    lines = datasheet.summary("bitco", [MODEL, wakeups], values, tmp_path, [])
    assert "| model against core extracted |" in line_of(lines, "model_settling")
    assert "| model | met |" in line_of(lines, "model_wakeups")


def test_pending_file_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("bitco:spec:flow_hold\n")
    with pytest.raises(MeasureError):
        datasheet.read_pending(path)


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.read_pending(tmp_path / "pending")


# MODEL PARAMETERS

def test_engineering_units():
    assert datasheet.engineering(1.2e-3, "S") == "1.2 mS"
    assert datasheet.engineering(3e-13, "F") == "300 fF"
    assert datasheet.engineering(1e9, "Hz") == "1 GHz"
    assert datasheet.engineering(1.5e-8, "s") == "15 ns"
    assert datasheet.engineering(0.3, "V") == "300 mV"
    assert datasheet.parameter_text("a0", 2000) == "2000 (66.0 dB)"
    assert datasheet.parameter_text("vos", -0.0) == "0 V"


def write_model(folder, corner, params=PARAMS):
    path = folder / "spec" / "model" / corner / "bitco_ota.params"
    path.parent.mkdir(parents=True, exist_ok=True)
    write_params(path, params, f"fit at {corner}")
    return path


def test_model_table_has_each_corner(tmp_path):
    write_model(tmp_path, "tt")
    write_model(tmp_path, "ff_hot", {**PARAMS, "gm": 1.5e-3})
    lines = datasheet.model_lines(datasheet.read_model(tmp_path))
    assert line_of(lines, "gm") == "| gm | differential transconductance | 1.2 mS | not measured | 1.5 mS |"
    assert line_of(lines, "tau_wake").endswith("| 15 ns | not measured | 15 ns |")


def test_garbled_model_file_fails(tmp_path):
    path = write_model(tmp_path, "ss_cold")
    path.write_text(path.read_text().replace("gm = 0.0012", "gm = 1.2 mS"))
    with pytest.raises(MeasureError):
        datasheet.read_model(tmp_path)


# WHOLE DOCUMENT

def report(folder, verdict, checks=None):
    checks = checks if checks is not None else {
        "drc": {"status": "pass", "items": [{"name": "ota", "text": "no violation"}], "notes": []},
        "lvs": {"status": "fail", "items": [{"name": "ota", "text": "2 nets differ"}], "notes": []}}
    (folder / "report.json").write_text(json.dumps({"verdict": verdict, "figures": {"ota.area_um2": 3254.2},
                                                    "checks": checks}))


def images(folder, names=tuple(image for image, _ in datasheet.FIGURES)):
    folder.mkdir()
    for image in names:
        (folder / image).write_bytes(b"png")
    lines = ["image,command,sources,netlist"] + [f"{image},signoff sim {image},commit abc1234,schematic"
                                                  for image in names]
    (folder / "figures.csv").write_text("\n".join(lines) + "\n")
    return folder


def runs(tmp_path):
    bitco, ota = tmp_path / "bitco", tmp_path / "ota"
    values_file(bitco, ["dc_gain,tt,65.8,dB,schematic", "dc_gain,ss_cold,66.1,dB,schematic",
                        "dc_gain,ff_hot,60.8,dB,schematic"])
    values_file(ota, ["dc_gain,tt,65.8,dB,layout", "dc_gain,ss_cold,66.1,dB,layout", "dc_gain,ff_hot,60.5,dB,layout"])
    run_cells(ota, "otagain", ["tt", "ss_cold", "ff_hot"])
    report(bitco, "OPEN", {})
    report(ota, "FAIL")
    write_model(bitco, "tt")
    return {"bitco": bitco, "ota": ota}


def document(tmp_path, folders, image_folder):
    spec = {"bitco": [GAIN, MODEL], "ota": [OTA_GAIN]}
    return datasheet.document(folders, "the test run", "commit abc1234", image_folder,
                              [("bitco:spec:model_settling", "not built")], spec=spec.get, corners=CORNERS)


def test_document_names_its_run_and_figures(tmp_path):
    text = document(tmp_path, runs(tmp_path), images(tmp_path / "img"))
    first = text.splitlines()[0]
    assert first.startswith("Generated by measure/datasheet.py (`make datasheet`) on commit abc1234 from the test run")
    assert "| ota dc_gain | at least 56 | dB | 60.5 (ff_hot) | 65.8 | 66.1 (ss_cold) | core extracted | met |" in text
    assert "| model_settling | at most 15 | % | not measured | not measured | not measured | none | " \
           "not measured; open: not built |" in text
    assert "`signoff run signoff/bitco.toml` OPEN, `signoff run signoff/ota.toml` FAIL" in text
    assert "| LVS | fail | ota: 2 nets differ |" in text
    assert "| extraction | not run |" in text
    assert "Area of the drawn core: 3254 um2" in text
    assert "| gm | differential transconductance | 1.2 mS | not measured | not measured |" in text
    assert "Drawn from `signoff sim wake.png` on commit abc1234; schematic." in text


def test_document_without_values_fails(tmp_path):
    folders = runs(tmp_path)
    (folders["ota"] / "spec" / "values.csv").unlink()
    with pytest.raises(MeasureError):
        document(tmp_path, folders, images(tmp_path / "img"))


def test_document_without_report_fails(tmp_path):
    folders = runs(tmp_path)
    (folders["bitco"] / "report.json").unlink()
    with pytest.raises(MeasureError):
        document(tmp_path, folders, images(tmp_path / "img"))


def test_document_without_an_image_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        document(tmp_path, runs(tmp_path), images(tmp_path / "img", ("loop.png", "wake.png")))


def test_usage_without_both_runs():
    assert datasheet.main(["datasheet", "out.md", "run", "bitco=build/signoff/bitco"]) == 2
