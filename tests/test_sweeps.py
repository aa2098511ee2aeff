import pytest

import measure.sweeps

from measure.plots import read_samples as read_samples_file
from measure.sweeps import (SweepError, check_spread, dcgain_lines, dcgain_summary, limit, minutes, offset_lines,
                            parse_run, read_figures, read_printed, read_samples, sample_netlist,
                            smallest, write_samples)

NAMES = ("gain_db", "vocm_plus_v", "vocm_minus_v")


# SIGNOFF SIM OUTPUT

def test_plain_figures():
    figures, problems = parse_run("pd tt temp=85: i_vdda_ua=0.0129, i_vddd_ua=3.12\nrow pd_current, met\n", "pd")
    assert problems == []
    assert figures == {"i_vdda_ua": [0.0129], "i_vddd_ua": [3.12]}


def test_mismatch_spread_keeps_order():
    figures, problems = parse_run("offset tt mismatch: vos_mv=-3.44..4.01(sigma 1.93), vocm_error_mv=-103.6..78.4(sigma 56.2)\n",
                                  "offset", spread=True)
    assert problems == []
    assert figures["vos_mv"] == [-3.44, 4.01, 1.93]
    assert figures["vocm_error_mv"] == [-103.6, 78.4, 56.2]


def test_nominal_and_mismatch_lines_kept_apart():
    text = ("dcgain ff_hot: gain_db=60.673, vocm_plus_v=0.89814\n"
            "dcgain ff_hot mismatch: gain_db=58.838..60.768(sigma 1.05), vocm_plus_v=0.87765..0.89456(sigma 0.00855)\n")
    assert parse_run(text, "dcgain") == ({"gain_db": [60.673], "vocm_plus_v": [0.89814]}, [])
    assert parse_run(text, "dcgain", spread=True) == ({"gain_db": [58.838, 60.768, 1.05],
                                                       "vocm_plus_v": [0.87765, 0.89456, 0.00855]}, [])


def test_missing_mismatch_line_is_a_problem():
    assert parse_run("offset tt: vos_mv=0.1\n", "offset", spread=True) == ({}, ["no mismatch figures of offset"])


def test_plain_value_on_mismatch_line_is_a_problem():
    figures, problems = parse_run("offset tt mismatch: vos_mv=0.1, vocm_error_mv=-1..2(sigma 0.5)\n", "offset", spread=True)
    assert problems == ["vos_mv=0.1"]
    assert figures == {"vocm_error_mv": [-1.0, 2.0, 0.5]}


def test_other_bench_is_ignored():
    figures, problems = parse_run("wake tt: t_wake_ns=115\n", "pd")
    assert figures == {}
    assert problems == ["no figures of pd"]


def test_garbled_value_is_a_problem():
    figures, problems = parse_run("pd tt: i_vdda_ua=nan-ish, i_vddd_ua=1\n", "pd")
    assert problems == ["i_vdda_ua=nan-ish"]
    assert figures == {"i_vddd_ua": [1.0]}


def test_post_failure_is_a_problem():
    text = ("cmloop ff_hot_low_supply: the post of bench cmloop exited with 1: measure: cmloop: cm_p04: "
            "differential output 0.3 V, not near 0.4 V; see post.log\n")
    figures, problems = parse_run(text, "cmloop")
    assert figures == {}
    assert problems[0].startswith("the post of bench cmloop exited with 1")
    assert problems[-1] == "no figures of cmloop"


@pytest.mark.parametrize("text", ["", "garbage\n"])
def test_missing_output_is_a_problem(text):
    assert parse_run(text, "pd")[1] == ["no figures of pd"]


# OFFSET

def test_offset_lines_of_known_spread():
    lines, passed = offset_lines({"vos_mv": [-3.9, 4.2, 1.32], "vocm_error_mv": [-25.0, 21.5, 9.24]})
    assert passed
    assert lines == ["| input offset, row offset (vos_mv) | -3.900 | 4.200 | 1.320 | 3 | met |",
                     "| output common-mode error, row vocm_mismatch (vocm_error_mv) | -25.000 | 21.500 | "
                     "9.240 | 15 | met |"]


@pytest.mark.parametrize("figures", [{"vos_mv": [-1, 1, 3.01], "vocm_error_mv": [-1, 1, 9]},
                                     {"vos_mv": [-1, 1, 1.5], "vocm_error_mv": [-1, 1, 15.2]}])
def test_offset_sigma_over_limit_is_missed(figures):
    lines, passed = offset_lines(figures)
    assert not passed
    assert sum(line.endswith("| missed |") for line in lines) == 1


@pytest.mark.parametrize("figures", [{"vos_mv": [-1, 1, 1]}, {"vos_mv": [-1, 1], "vocm_error_mv": [-1, 1, 1]}, {}])
def test_offset_missing_figures_fail(figures):
    with pytest.raises(SweepError):
        offset_lines(figures)


OFFSET_NAMES = ("vos_mv", "vocm_error_mv")


def ngspice_log(vos, vocm):
    return ("Circuit: * run at tt, 1.8 v, 27 c\nNo. of Data Rows : 1\n"
            f"vos_mv = {vos}\nvocm_error_mv = {vocm}\nNote: Simulation executed from .control section \n")


def offset_samples(runs, values=((0.7265, 11.14), (-1.5, -3.25), (2.25, 8.0))):
    for number, (vos, vocm) in enumerate(values, start=1):
        folder = runs / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(ngspice_log(vos, vocm))


def read_offsets(runs, count=3):
    return read_samples(runs, "tt", count, OFFSET_NAMES, log="run.log", reader=read_printed)


def test_offset_samples_from_ngspice_logs(tmp_path):
    offset_samples(tmp_path)
    samples = read_offsets(tmp_path)
    assert samples[1] == {"vos_mv": 0.7265, "vocm_error_mv": 11.14}
    assert samples[2] == {"vos_mv": -1.5, "vocm_error_mv": -3.25}


@pytest.mark.parametrize("text", [ngspice_log("0.7x", 1), ngspice_log(1, "nan"), "vos_mv = 1\n",
                                  ngspice_log(1, 2) + "vos_mv = 3\n", "Error: no such vector vos_mv\n"])
def test_garbled_or_short_ngspice_log_fails(tmp_path, text):
    offset_samples(tmp_path)
    (tmp_path / "tt_sample_2" / "run.log").write_text(text)
    with pytest.raises(SweepError):
        read_offsets(tmp_path)


@pytest.mark.parametrize("printed", [[-1.5, 2.25, 1.9], [-1.50049, 2.2504, 1.9]])
def test_spread_as_printed_agrees(tmp_path, printed):
    offset_samples(tmp_path)
    check_spread(read_offsets(tmp_path), "vos_mv", printed)


@pytest.mark.parametrize("printed", [[2.25, -1.5, 1.9], [-1.5, 0.7265, 1.9], [-3.0, 2.25, 1.9], [-1.5, 2.25], []])
def test_spread_unlike_the_samples_fails(tmp_path, printed):
    offset_samples(tmp_path)
    with pytest.raises(SweepError):
        check_spread(read_offsets(tmp_path), "vos_mv", printed)


def test_samples_file_round_trip(tmp_path):
    offset_samples(tmp_path / "runs")
    path = tmp_path / "offset200.csv"
    header = {"command": "make offset200 (signoff sim)", "started": "2026-12-25 18:19 UTC on commit e778e85",
              "netlist": "schematic"}
    write_samples(path, header, read_offsets(tmp_path / "runs"), OFFSET_NAMES)
    assert path.read_text().splitlines()[3:5] == ["sample,vos_mv,vocm_error_mv", "1,0.7265,11.14"]
    found, columns = read_samples_file(path)
    assert found == header
    assert list(columns["vos_mv"]) == [0.7265, -1.5, 2.25]
    assert list(columns["sample"]) == [1, 2, 3]


# DC GAIN UNDER MISMATCH

def write_sample(runs, number, text, corner="ff_hot"):
    folder = runs / f"{corner}_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)
    (folder / "run.log").write_text("Note: Simulation executed from .control section\n")


def post_log(gain, plus, minus):
    return f"gain_db = {gain}\nm1_vds_plus_mv = 166.961\nvocm_plus_v = {plus}\nvocm_minus_v = {minus}\n"


def three_samples(runs, gains=(60.5, 58.25, 61.0)):
    for number, gain in enumerate(gains, start=1):
        write_sample(runs, number, post_log(gain, 0.89 - number / 100, 0.895 - number / 100))


def test_samples_of_known_values(tmp_path):
    three_samples(tmp_path)
    samples = read_samples(tmp_path, "ff_hot", 3, NAMES)
    assert samples == {1: {"gain_db": 60.5, "vocm_plus_v": 0.88, "vocm_minus_v": 0.885},
                       2: {"gain_db": 58.25, "vocm_plus_v": 0.87, "vocm_minus_v": 0.875},
                       3: {"gain_db": 61.0, "vocm_plus_v": 0.86, "vocm_minus_v": 0.865}}
    assert smallest(samples, "gain_db") == 2


@pytest.mark.parametrize("gains, worst", [((58.0, 59.0), 1), ((59.0, 58.0), 2), ((58.0, 58.0), 1)])
def test_smallest_in_both_orders(gains, worst):
    samples = {number: {"gain_db": gain} for number, gain in enumerate(gains, start=1)}
    assert smallest(samples, "gain_db") == worst


def test_dcgain_lines_name_the_worst_sample_and_its_common_mode(tmp_path):
    three_samples(tmp_path)
    lines, passed = dcgain_lines(read_samples(tmp_path, "ff_hot", 3, NAMES), [58.25, 61.0, 1.2])
    assert passed
    assert lines[0].startswith("Smallest gain 58.25 dB in sample 2 ")
    assert "0.8700 V at +0.4 V and 0.8750 V at -0.4 V" in lines[0]
    assert "58.25 to 61.00 dB, sigma 1.20 dB" in lines[0]
    assert lines[4:] == ["| 1 | 60.500 | 0.8800 | 0.8850 |", "| 2 | 58.250 | 0.8700 | 0.8750 |",
                         "| 3 | 61.000 | 0.8600 | 0.8650 |"]


def test_dcgain_under_the_row_is_not_passed(tmp_path):
    three_samples(tmp_path, (60.5, 55.9, 61.0))
    lines, passed = dcgain_lines(read_samples(tmp_path, "ff_hot", 3, NAMES), [55.9, 61.0, 2.0])
    assert not passed
    assert lines[0].startswith("Smallest gain 55.90 dB in sample 2 ")


@pytest.mark.parametrize("printed", [[60.5, 61.0, 1.2], [58.25, 60.5, 1.2], [58.25, 61.0], []])
def test_dcgain_folders_unlike_the_printed_spread_fail(tmp_path, printed):
    three_samples(tmp_path)
    with pytest.raises(SweepError):
        dcgain_lines(read_samples(tmp_path, "ff_hot", 3, NAMES), printed)


def test_missing_sample_folders_fail(tmp_path):
    with pytest.raises(SweepError):
        read_samples(tmp_path, "ff_hot", 3, NAMES)
    write_sample(tmp_path, 1, post_log(60, 0.9, 0.9))
    write_sample(tmp_path, 3, post_log(60, 0.9, 0.9))
    with pytest.raises(SweepError):
        read_samples(tmp_path, "ff_hot", 3, NAMES)


def test_extra_sample_folder_fails(tmp_path):
    three_samples(tmp_path)
    write_sample(tmp_path, 4, post_log(60, 0.9, 0.9))
    with pytest.raises(SweepError):
        read_samples(tmp_path, "ff_hot", 3, NAMES)


def test_missing_post_log_fails(tmp_path):
    three_samples(tmp_path)
    (tmp_path / "ff_hot_sample_2" / "post.log").unlink()
    with pytest.raises(SweepError):
        read_samples(tmp_path, "ff_hot", 3, NAMES)


@pytest.mark.parametrize("text", ["", "gain_db = 60\nvocm_plus_v = 0.9\n",
                                  "measure: dcgain: the output does not rise steadily with the input\n",
                                  post_log("60.1x", 0.9, 0.9), post_log("nan", 0.9, 0.9), post_log(60, 0.9, "inf"),
                                  post_log(60, 0.9, 0.9) + "gain_db = 70\n", post_log(60, 0.9, 0.9) + "Traceback\n"])
def test_garbled_or_short_post_log_fails(tmp_path, text):
    three_samples(tmp_path)
    (tmp_path / "ff_hot_sample_3" / "post.log").write_text(text)
    with pytest.raises(SweepError):
        read_samples(tmp_path, "ff_hot", 3, NAMES)


def cells_spice(label):
    return (f"* The cells of bench dcgain\n{label}\n.subckt ota vdda vss vcm ginp ginn outp outn\n.ends ota\n"
            "* bias\n.subckt bias vdda vss\n.ends bias\n")


def sample_netlists(runs, labels, corner="sf_hot_low_supply"):
    for number, label in enumerate(labels, start=1):
        folder = runs / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(cells_spice(label))


def test_samples_on_one_netlist(tmp_path):
    sample_netlists(tmp_path / "spec" / "dcgain", ["* ota, extracted by Magic"] * 3)
    assert sample_netlist(tmp_path) == "core extracted"


@pytest.mark.parametrize("labels", [["* ota, extracted by Magic", "* ota"], ["* ota", "* ota, extracted by Magic"]])
def test_samples_on_mixed_netlists_fail(tmp_path, labels):
    sample_netlists(tmp_path / "spec" / "dcgain", labels)
    with pytest.raises(SweepError):
        sample_netlist(tmp_path)


def test_samples_with_no_netlist_fail(tmp_path):
    (tmp_path / "spec" / "dcgain").mkdir(parents=True)
    with pytest.raises(SweepError):
        sample_netlist(tmp_path)


def summary_samples(gains):
    return {number: {"gain_db": gain} for number, gain in enumerate(gains, start=1)}


def test_summary_of_known_samples():
    row = dcgain_summary("sf_hot_low_supply", "sweeps/crossings.toml", "core extracted", summary_samples((57.5, 56.25, 58.0)),
                         [], 39.6)
    assert row == "| sf_hot_low_supply | sweeps/crossings.toml | core extracted | 56.25 (sample 2) | 58.00 | 1.75 | 40 s | met |"


@pytest.mark.parametrize("gains, worst", [((55.9, 57.0), "55.90 (sample 1)"), ((57.0, 55.9), "55.90 (sample 2)")])
def test_summary_under_the_row_is_missed(gains, worst):
    row = dcgain_summary("ff_hot", "signoff/bitco.toml", "core extracted", summary_samples(gains), [], 40)
    assert f"| {worst} | 57.00 | 1.10 |" in row
    assert row.endswith("| missed |")


def test_summary_with_problems_is_not_met():
    row = dcgain_summary("ff_hot", "signoff/bitco.toml", "schematic", summary_samples((58.0, 59.0)),
                         ["the samples ran on the schematic, not the extracted core"], 40)
    assert row.endswith("| failed |")
    assert dcgain_summary("ff_hot", "signoff/bitco.toml", None, None, ["no folders"], 3).endswith(
        "| unread | none read | | | 3 s | failed |")


def fake_simulate(gains):
    """A stand-in for signoff sim that writes the sample folders of GAINS[corner], an empty tuple
    for a run that wrote none, and prints their spread."""
    def simulate(config, bench, corner, *options, spread=False, schematic=True):
        runs = measure.sweeps.DCGAIN_OUT / corner / "spec" / "dcgain"
        for number, gain in enumerate(gains[corner], start=1):
            write_sample(runs, number, post_log(gain, 0.88, 0.87), corner)
            (runs / f"{corner}_sample_{number}" / "cells.spice").write_text(cells_spice("* ota, extracted by Magic"))
        if not gains[corner]:
            return {}, ["no mismatch figures of dcgain", "exit 1: crashed"], 2.0
        return {"gain_db": [min(gains[corner]), max(gains[corner]), 0.5]}, [], 40.0
    return simulate


def sweep_with(monkeypatch, tmp_path, gains):
    monkeypatch.setattr(measure.sweeps, "DCGAIN_OUT", tmp_path / "runs")
    monkeypatch.setattr(measure.sweeps, "DCGAIN_SAMPLES", 3)
    monkeypatch.setattr(measure.sweeps, "simulate", fake_simulate(gains))
    monkeypatch.setattr(measure.sweeps, "stamp", lambda: "2026-12-26 10:00 UTC on commit 0000000")
    passed = measure.sweeps.dcgain30(tmp_path / "record.md")
    return passed, (tmp_path / "record.md").read_text()


def test_record_of_three_corners(monkeypatch, tmp_path):
    passed, record = sweep_with(monkeypatch, tmp_path, {"ff_hot": (59.0, 60.0, 61.0), "ff_hot_low_supply": (58.0, 57.5, 59.0),
                                                        "sf_hot_low_supply": (57.0, 56.5, 56.0)})
    assert passed
    assert "| sf_hot_low_supply | sweeps/crossings.toml | core extracted | 56.00 (sample 3) | 57.00 | 1.00 | 40 s | met |" in record
    assert "| ff_hot | signoff/bitco.toml | core extracted | 59.00 (sample 1) | 61.00 | 2.00 | 40 s | met |" in record
    assert "--corner ff_hot_low_supply --samples 3 -j 2 --out" in record
    assert "--schematic" not in record
    assert record.count("Problems at ") == 3 and "Problems at ff_hot: none." in record


@pytest.mark.parametrize("gains", [{"ff_hot": (59.0, 60.0, 61.0), "ff_hot_low_supply": (58.0, 55.9, 59.0),
                                    "sf_hot_low_supply": (57.0, 56.5, 56.0)},
                                   {"ff_hot": (59.0, 60.0, 61.0), "ff_hot_low_supply": (58.0, 57.9, 59.0),
                                    "sf_hot_low_supply": ()}])
def test_record_of_a_missed_or_failed_corner(monkeypatch, tmp_path, gains):
    passed, record = sweep_with(monkeypatch, tmp_path, gains)
    assert not passed
    assert record.count("| met |") == 2
    assert "| missed |" in record or "| sf_hot_low_supply | sweeps/crossings.toml | unread | none read |" in record


def test_stale_samples_are_not_read(monkeypatch, tmp_path):
    sample_netlists(tmp_path / "runs" / "sf_hot_low_supply" / "spec" / "dcgain", ["* ota, extracted by Magic"] * 3)
    passed, record = sweep_with(monkeypatch, tmp_path, {"ff_hot": (59.0, 60.0, 61.0), "ff_hot_low_supply": (58.0, 57.9, 59.0),
                                                        "sf_hot_low_supply": ()})
    assert not passed
    assert "0 sample folders" in record


@pytest.mark.parametrize("seconds, text", [(59.6, "1 min 0 s"), (412.2, "6 min 52 s"), (3, "0 min 3 s")])
def test_minutes_of_known_times(seconds, text):
    assert minutes(seconds) == text


def test_read_figures_of_known_log(tmp_path):
    (tmp_path / "post.log").write_text("gain_db = 60.768\nvocm_plus_v = 0.894558\n\n")
    assert read_figures(tmp_path / "post.log") == {"gain_db": 60.768, "vocm_plus_v": 0.894558}


# LIMITS FROM THE CONFIGURATION

def test_limits_come_from_the_rows():
    assert limit("offset") == ("max", 3)
    assert limit("vocm_mismatch") == ("max", 15)
    assert limit("dc_gain") == ("min", 56)


def test_unknown_row_fails():
    with pytest.raises(SweepError):
        limit("nokit_row")
