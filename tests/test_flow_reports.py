import pytest

from flow.reports import ReportError, antenna, corner_timing, figures, layout_drc, main, routing, timing


def timing_log(corner, setup, hold, slew=0, capacitance=0, fanout=0, check="clean"):
    return f"""corner {corner}
check_setup {check}
Startpoint: rst_n (input port clocked by clk)
Endpoint: cmp_en (output port clocked by clk)
            {setup:.3f}   slack (MET)
worst slack max {setup:.4f}
worst slack min {hold:.4f}
max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
max slew violations {slew}
max capacitance violations {capacitance}
max fanout violations {fanout}
"""


ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0195] Start 2nd optimization iteration.
    Completing 100% with {count} violations.
[INFO DRT-0199]   Number of violations = {count}.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {pins} pin violations.
"""

DRC_REPORT = """violation type: Short
\tsrcs: net12 net30
\tbbox = ( 10.1, 20.4 ) - ( 10.3, 20.6 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net7 net8
\tbbox = ( 31.0, 4.2 ) - ( 31.1, 4.3 ) on Layer met2
"""


def lyrdb(items):
    entries = "".join(f"  <item><category>'m1.2'</category><cell>bitco_ctrl</cell><values><value>box</value></values></item>\n"
                      for _ in range(items))
    return f"""<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories><category><name>m1.2</name></category></categories>
 <items>
{entries} </items>
</report-database>
"""


# TIMING

def test_known_corner_report():
    assert corner_timing(timing_log("slow", 0.1016, 0.4213, slew=2, fanout=1)) == ("slow", 0.1016, 0.4213, 3)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners_in_either_order(order):
    logs = {"slow": timing_log("slow", 0.25, 0.61, slew=1), "fast": timing_log("fast", 3.9, -0.04, capacitance=2)}
    assert timing(logs[corner] for corner in order) == (0.25, -0.04, 3)


def test_negative_setup_slack_is_kept():
    assert timing([timing_log("slow", -1.5, 0.2), timing_log("fast", 2.0, 0.1)])[:2] == (-1.5, 0.1)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("worst slack max", "worst slack mux"),
    lambda text: text.replace("worst slack min 0.4213", "worst slack min nan"),
    lambda text: text + "worst slack max 9.0\n",
    lambda text: text.replace("check_setup clean", "check_setup warns"),
    lambda text: text.replace("max fanout violations 0\n", ""),
    lambda text: text.replace("corner slow\n", ""),
    lambda text: "",
])
def test_garbled_corner_report_fails(garble):
    with pytest.raises(ReportError):
        corner_timing(garble(timing_log("slow", 0.1016, 0.4213)))


def test_missing_or_repeated_corner_fails():
    with pytest.raises(ReportError):
        timing([timing_log("slow", 1.0, 0.2)])
    with pytest.raises(ReportError):
        timing([timing_log("slow", 1.0, 0.2), timing_log("slow", 2.0, 0.3)])


# VIOLATIONS

def test_routing_takes_the_last_iteration():
    assert routing(ROUTE_LOG.format(count=2, nets=0, pins=0), DRC_REPORT) == 2
    assert routing(ROUTE_LOG.format(count=0, nets=0, pins=0), "") == 0


def test_routing_count_that_its_report_does_not_list_fails():
    with pytest.raises(ReportError):
        routing(ROUTE_LOG.format(count=0, nets=0, pins=0), DRC_REPORT)
    with pytest.raises(ReportError):
        routing(ROUTE_LOG.format(count=3, nets=0, pins=0), DRC_REPORT)
    with pytest.raises(ReportError):
        routing("[INFO DRT-0199]   Number of violations = many.\n", "")


def test_antenna_takes_the_last_check():
    assert antenna(ROUTE_LOG.format(count=0, nets=5, pins=6)) == 5
    with pytest.raises(ReportError):
        antenna("[INFO DRT-0199]   Number of violations = 0.\n")


def test_layout_drc_items():
    assert layout_drc(lyrdb(0)) == 0
    assert layout_drc(lyrdb(3)) == 3


@pytest.mark.parametrize("text", [lyrdb(3)[:-30], "", "<report-database></report-database>", "<other><items/></other>"])
def test_garbled_layout_drc_fails(text):
    with pytest.raises(ReportError):
        layout_drc(text)


# FIGURES

def flow_folders(tmp_path, setup=(0.5, 3.0), hold=(0.4, 0.09), count=2, nets=1, items=3):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    for corner, s, h in zip(("slow", "fast"), setup, hold):
        (logs / f"timing_{corner}.log").write_text(timing_log(corner, s, h, slew=1))
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(count=count, nets=nets, pins=nets))
    (reports / "5_route_drc.rpt").write_text(DRC_REPORT if count else "")
    (reports / "6_drc.lyrdb").write_text(lyrdb(items))
    return reports, logs


def test_figures_of_known_reports(tmp_path):
    result = figures(*flow_folders(tmp_path))
    assert result["setup_slack_ns"] == 0.5
    assert result["hold_slack_ns"] == 0.09
    assert result["violations"] == 2 + 1 + 3 + 2


def test_main_prints_figures(tmp_path, capsys):
    assert main(["reports", *map(str, flow_folders(tmp_path, count=0, nets=0, items=0))]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["setup_slack_ns"] == "0.5"
    assert lines["violations"] == "2"


@pytest.mark.parametrize("missing", ["logs/timing_fast.log", "logs/5_2_route.log", "reports/5_route_drc.rpt",
                                     "reports/6_drc.lyrdb"])
def test_main_fails_on_missing_report(tmp_path, capsys, missing):
    folders = flow_folders(tmp_path)
    (tmp_path / missing).unlink()
    assert main(["reports", *map(str, folders)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "no such report" in output.err
