import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
ELECTRICAL = ("max slew", "max capacitance", "max fanout")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text(errors="replace")


def only(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{len(found)} lines of {what}, not one")
    return found[0]


def last(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ReportError(f"no line of {what}")
    return found[-1]


# TIMING

def corner_timing(text):
    """Corner name, setup and hold slack in ns, and electrical violations of one corner's timing log."""
    corner = only(text, r"^corner (\w+)$", "corner")
    if only(text, r"^check_setup (\w+)$", "check_setup") != "clean":
        raise ReportError(f"check_setup found unconstrained or unclocked paths at the {corner} corner")
    setup = float(only(text, rf"^worst slack max {NUMBER}$", "worst setup slack"))
    hold = float(only(text, rf"^worst slack min {NUMBER}$", "worst hold slack"))
    electrical = sum(int(only(text, rf"^{kind} violations (\d+)$", f"{kind} violations")) for kind in ELECTRICAL)
    return corner, setup, hold, electrical


def timing(texts):
    """Worst setup and hold slack over the corners, and their electrical violations added up."""
    corners = {}
    for text in texts:
        corner, *figures = corner_timing(text)
        if corner in corners:
            raise ReportError(f"two reports of the {corner} corner")
        corners[corner] = figures
    if set(corners) != set(CORNERS):
        raise ReportError(f"reports of {sorted(corners)}, not of {list(CORNERS)}")
    setup = min(figures[0] for figures in corners.values())
    hold = min(figures[1] for figures in corners.values())
    return setup, hold, sum(figures[2] for figures in corners.values())


# VIOLATIONS

def routing(log, drc_report):
    """Detailed routing's last violation count, which its report must list one by one."""
    count = int(last(log, rf"Number of violations = (\d+)\.", "routing violations"))
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if listed != count:
        raise ReportError(f"the router counts {count} violations and its report lists {listed}")
    return count


def antenna(log):
    """Antenna violations of the last check after detailed routing, counted by net."""
    nets = int(last(log, r"\[INFO ANT-0002\] Found (\d+) net violations", "antenna net violations"))
    last(log, r"\[INFO ANT-0001\] Found (\d+) pin violations", "antenna pin violations")
    return nets


def layout_drc(text):
    """Items in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"unreadable DRC database ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError("DRC database without its items")
    return len(items.findall("item"))


# FIGURES

def figures(reports, logs):
    reports, logs = Path(reports), Path(logs)
    setup, hold, electrical = timing(read(logs / f"timing_{corner}.log") for corner in CORNERS)
    route_log = read(logs / "5_2_route.log")
    found = {"routing": routing(route_log, read(reports / "5_route_drc.rpt")),
             "antenna": antenna(route_log),
             "layout": layout_drc(read(reports / "6_drc.lyrdb")),
             "electrical": electrical}
    result = {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": sum(found.values())}
    result.update({f"{name}_violations": count for name, count in found.items()})
    return result


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m flow.reports REPORTS LOGS", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1], argv[2])
    except (ReportError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
