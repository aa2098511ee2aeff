import pytest

from measure.table import BEGIN, END, insert, read_values, row_netlist, simulated, table
from measure.waves import MeasureError

GAIN = {"name": "dc_gain", "min": 56, "unit": "dB"}
SETTLING = {"name": "settling", "max": 100, "unit": "ns"}


def write_values(tmp_path, lines, name="values.csv"):
    path = tmp_path / name
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def line_of(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} "))


# WORST OF EACH CORNER

@pytest.mark.parametrize("order", [("1u", "100u"), ("100u", "1u")])
def test_max_row_takes_largest_variant(tmp_path, order):
    figures = {"1u": 40.0, "100u": 120.0}
    path = write_values(tmp_path, [f"settling,tt ramp={ramp},{figures[ramp]},ns,schematic" for ramp in order])
    text = table([SETTLING], read_values([path]))
    assert line_of(text, "settling") == "| settling | at most 100 | ns | 120 | not run | not run | schematic | missed at tt |"


@pytest.mark.parametrize("order", [(70.0, 50.0), (50.0, 70.0)])
def test_min_row_takes_smallest_variant(tmp_path, order):
    path = write_values(tmp_path, [f"dc_gain,ss_cold temp={i},{value},dB,schematic" for i, value in enumerate(order)])
    text = table([GAIN], read_values([path]))
    assert line_of(text, "dc_gain") == "| dc_gain | at least 56 | dB | not run | 50 | not run | schematic | missed at ss_cold |"


def test_met_row_and_sample_statistic(tmp_path):
    path = write_values(tmp_path, ["dc_gain,tt,64.18,dB,layout", "dc_gain,ff_hot,60.88,dB,layout",
                                   'dc_gain,"ss_cold, sigma of 30 samples",64.26,dB,layout'])
    text = table([GAIN], read_values([path]))
    assert line_of(text, "dc_gain") == "| dc_gain | at least 56 | dB | 64.2 | 64.3 | 60.9 | layout | met where run |"


def test_netlists_of_a_row_are_listed(tmp_path):
    path = write_values(tmp_path, ["dc_gain,tt,64.18,dB,schematic", "dc_gain,ff_hot,60.88,dB,layout"])
    assert "| layout, schematic |" in line_of(table([GAIN], read_values([path])), "dc_gain")


def test_label_prefixes_the_row(tmp_path):
    path = write_values(tmp_path, ["dc_gain,tt,64.18,dB,layout"])
    assert line_of(table([GAIN], read_values([path]), "ota "), "ota").startswith("| ota dc_gain | at least 56 |")


def test_row_without_values_is_not_built(tmp_path):
    path = write_values(tmp_path, ["dc_gain,tt,64.18,dB,schematic"])
    text = table([GAIN, SETTLING], read_values([path]))
    assert line_of(text, "settling").endswith("| not built |")


def test_stretch_row_is_marked(tmp_path):
    path = write_values(tmp_path, ["ugf,ff_hot,75.4,MHz,schematic"])
    text = table([{"name": "ugf", "min": 80, "unit": "MHz", "stretch": True}], read_values([path]))
    assert line_of(text, "ugf").endswith("| missed at ff_hot (stretch) |")


# NETLIST OF THE RUNS

def write_runs(tmp_path, bench, headers):
    for corner, header in headers.items():
        folder = tmp_path / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{header}\n.subckt ota vdda vss\n.ends\n")


def test_runs_with_extracted_core_override_the_column(tmp_path):
    write_runs(tmp_path, "dcgain", {"tt": "* ota, extracted by Magic", "ff_hot": "* ota, extracted by Magic"})
    path = write_values(tmp_path, ["dc_gain,tt,64.18,dB,schematic"])
    row = {**GAIN, "figure": "dcgain.gain_db"}
    assert "| core extracted | met where run |" in line_of(table([row], read_values([path]), run=tmp_path), "dc_gain")


def test_runs_with_schematic_core_are_schematic(tmp_path):
    write_runs(tmp_path, "dcgain", {"tt": "* ota, schematic"})
    assert simulated(tmp_path, "dcgain") == "schematic"


def test_runs_that_disagree_fail(tmp_path):
    write_runs(tmp_path, "dcgain", {"tt": "* ota, extracted by Magic", "ff_hot": "* ota, schematic"})
    with pytest.raises(MeasureError):
        simulated(tmp_path, "dcgain")


def test_bench_without_runs_keeps_the_column(tmp_path):
    path = write_values(tmp_path, ["dc_gain,tt,64.18,dB,layout"])
    row = {**GAIN, "figure": "dcgain.gain_db"}
    assert "| layout |" in line_of(table([row], read_values([path]), run=tmp_path), "dc_gain")


# BAD INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_values([tmp_path / "none.csv"])


def test_garbled_value_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_values([write_values(tmp_path, ["dc_gain,tt,6x4,dB,schematic"])])


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_values([write_values(tmp_path, ["dc_gain,nokit_corner,64,dB,schematic"])])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_values([write_values(tmp_path, ["dc_gain,tt,64,dB,"])])


def test_file_without_columns_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,figure\ndc_gain,64\n")
    with pytest.raises(MeasureError):
        read_values([path])


# README SECTION

def test_insert_replaces_only_the_section(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# Title\n\n{BEGIN}\nold\n{END}\n\nRest\n")
    insert(readme, "new")
    assert readme.read_text() == f"# Title\n\n{BEGIN}\nnew\n{END}\n\nRest\n"


def test_insert_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# Title\n")
    with pytest.raises(MeasureError):
        insert(readme, "new")


def test_model_and_controller_rows_name_what_ran():
    found = {"corners": {"tt": [1.0]}, "netlists": {"schematic"}}
    assert row_netlist({"figure": "model.missed_wakeups"}, found) == "model"
    assert row_netlist({"figure": "model.settle_error_pct"}, found) == "model against transistors"
    assert row_netlist({"figure": "logic.failures"}, found) == "controller RTL around the model"
    assert row_netlist({"figure": "flow.setup_slack_ns"}, found) == "routed controller"
    assert row_netlist({"figure": "dcgain.gain_db"}, found) == "schematic"
