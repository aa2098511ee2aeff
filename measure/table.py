import csv
import sys
import tomllib
from pathlib import Path

from measure.waves import MeasureError

# Figures that come from the model or the controller, by figure or by bench
OTHER_NETLISTS = {"model.settle_error_pct": "model against {transistors}", "model.*": "model",
                  "logic.failures": "controller RTL around the model", "logic.*": "controller RTL",
                  "flow.*": "routed controller"}

MAIN = "bitco"
CORNERS = ("tt", "ss_cold", "ff_hot")
BEGIN = "<!-- results: typed out by python3 -m measure.table from a run's values.csv -->"
END = "<!-- end of results -->"


def rows(name, folder=Path("signoff"), key="spec"):
    """Every [[spec]] row (or other KEY) of a configuration and its locked limits, in their order."""
    found = []
    for path in (folder / f"{name}.limits.toml", folder / f"{name}.toml"):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
        found += tomllib.loads(path.read_text()).get(key, [])
    return found


EXTRACTED = "* ota, extracted by Magic"


def simulated(run, bench):
    """What the runs of a bench simulated for the core, from the cells that signoff wrote beside
    each run: 'core extracted' or 'schematic', and None where the bench has no runs."""
    kinds = set()
    for cells in sorted((Path(run) / "spec" / bench).glob("*/cells.spice")):
        kinds.add("core extracted" if EXTRACTED in cells.read_text() else "schematic")
    if len(kinds) > 1:
        raise MeasureError(f"{run}: the runs of {bench} simulated different netlists")
    return kinds.pop() if kinds else None


def read_values(paths):
    """Values of each row at each corner, over every 'at' variant of that corner, and the netlists
    that the run names for the row."""
    values = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise MeasureError(f"{path}: no row, where, value and netlist columns")
            for record in reader:
                corner = record["where"].replace(",", " ").split()[0] if record["where"] else ""
                if corner not in CORNERS:
                    raise MeasureError(f"{path}: unknown corner in '{record['where']}'")
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise MeasureError(f"{path}: unreadable value '{record['value']}'") from None
                if not record["netlist"]:
                    raise MeasureError(f"{path}: no netlist for {record['row']}")
                found = values.setdefault(record["row"], {"corners": {}, "netlists": set()})
                found["corners"].setdefault(corner, []).append(value)
                found["netlists"].add(record["netlist"])
    return values


def worst(row, values):
    return min(values) if "min" in row else max(values)


def met(row, value):
    return value >= row["min"] if "min" in row else value <= row["max"]


def number(value):
    return f"{value:.3g}"


HEADER = ["| row | limit | unit | tt | ss_cold | ff_hot | netlist | status |", "|---|---|---|---|---|---|---|---|"]
NOTHING = {"corners": {}, "netlists": set()}


def limit_text(row):
    return f"at least {number(row['min'])}" if "min" in row else f"at most {number(row['max'])}"


def status(row, found):
    """'not built', 'missed at' the corners whose worst figure misses, or 'met where run'."""
    missed = [corner for corner in CORNERS
              if corner in found["corners"] and not met(row, worst(row, found["corners"][corner]))]
    if not found["corners"]:
        text = "not built"
    elif missed:
        text = "missed at " + ", ".join(missed)
    else:
        text = "met where run"
    if row.get("stretch") and found["corners"]:
        text += " (stretch)"
    return text


def netlist(row, found, run=None):
    """Netlists that values.csv names for the row or, with a run folder, the one its bench's runs
    simulated, since the netlist column of values.csv names the schematic for a drawn cell too."""
    text = ", ".join(sorted(found["netlists"])) or "none"
    if run is not None and found["corners"]:
        text = simulated(run, row["figure"].split(".")[0]) or text
    return text


def row_netlist(row, found, run=None):
    """The netlist column: the model or the controller for their benches, else what the runs simulated."""
    if not found["corners"]:
        return "none"
    figure = row.get("figure", "")
    bench = figure.split(".")[0]
    text = OTHER_NETLISTS.get(figure, OTHER_NETLISTS.get(f"{bench}.*"))
    if text is None:
        return netlist(row, found, run)
    return text.format(transistors=(run is not None and simulated(run, bench)) or "transistors")


def table(spec_rows, values, label="", run=None):
    """Rows of the README table, each corner's figure being the worst of its variants."""
    lines = []
    for row in spec_rows:
        found = values.get(row["name"], NOTHING)
        cells = [number(worst(row, found["corners"][corner])) if corner in found["corners"] else "not run"
                 for corner in CORNERS]
        lines.append(f"| {label}{row['name']} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {row_netlist(row, found, run)} | {status(row, found)} |")
    return "\n".join(lines)


def insert(readme, text):
    content = readme.read_text()
    if content.count(BEGIN) != 1 or content.count(END) != 1 or content.index(BEGIN) > content.index(END):
        raise MeasureError(f"{readme}: no single results section")
    head, rest = content.split(BEGIN)
    _, tail = rest.split(END)
    readme.write_text(f"{head}{BEGIN}\n{text}\n{END}{tail}")


def main(argv):
    if len(argv) < 4 or any("=" not in item for item in argv[3:]):
        print("usage: python3 -m measure.table README RUN_NAME CONFIG=RUN_FOLDER...", file=sys.stderr)
        return 2
    try:
        lines = list(HEADER)
        for item in argv[3:]:
            name, run = item.split("=", 1)
            label = "" if name == MAIN else f"{name} "
            lines.append(table(rows(name), read_values([Path(run) / "spec" / "values.csv"]), label, Path(run)))
        insert(Path(argv[1]), f"Figures from {argv[2]}.\n\n" + "\n".join(lines))
    except MeasureError as error:
        print(f"table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
