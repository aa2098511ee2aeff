import json
import math
import subprocess
import sys
from datetime import datetime, timezone
from fnmatch import fnmatch
from pathlib import Path

from measure.model_params import NAMES, read_params
from measure.plots import read_record
from measure.sweeps import commit
from measure.table import (CORNERS, MAIN, NOTHING, limit_text, netlist, number, read_values, row_netlist, rows, simulated, status,
                           worst)
from measure.waves import MeasureError

CONFIGS = (MAIN, "ota")
PENDING = Path("signoff/pending")
PARAMS = "bitco_ota.params"
NOT_MEASURED = "not measured"

PARAMETERS = {
    "a0": ("differential DC gain", "V/V"),
    "vos": ("input-referred offset (systematic; the fit has no mismatch)", "V"),
    "gm": ("differential transconductance", "S"),
    "fp2": ("second pole", "Hz"),
    "cin": ("capacitance of each input", "F"),
    "cout": ("own capacitance of each output", "F"),
    "islew": ("largest output current of one side", "A"),
    "swing": ("output excursion from vcm where the gain has halved", "V"),
    "soft": ("further excursion over which the gain falls by e", "V"),
    "tau_wake": ("time constant of the bias build-up after release", "s"),
}
PREFIXES = {-15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "M", 9: "G"}

FIGURES = (
    ("loop.png", "Differential loop gain at a feedback factor near 0.5"),
    ("settling.png", "Settling of the 0.4 V differential test step"),
    ("wake.png", "Wake-up from power-down into unity feedback"),
    ("transfer.png", "Open-loop DC transfer and its slope over the output range"),
    ("offset.png", "Input-referred offset of the 200-sample mismatch run"),
    ("selftest.png", "Two self-tests and a mission wake-up through the controller"),
    ("layout.png", "The drawn core"),
)


# FORMATS

def engineering(value, unit):
    exponent = 3 * math.floor(math.log10(abs(value)) / 3) if value else 0
    exponent = min(max(exponent, min(PREFIXES)), max(PREFIXES))
    return f"{value / 10 ** exponent:.3g} {PREFIXES[exponent]}{unit}"


def parameter_text(name, value):
    value += 0.0  # a fitted zero may be -0.0
    if name == "a0":
        return f"{value:.4g} ({20 * math.log10(value):.1f} dB)"
    return engineering(value, PARAMETERS[name][1])


def written(path):
    return f"{datetime.fromtimestamp(Path(path).stat().st_mtime, timezone.utc):%Y-%m-%d %H:%M} UTC"


# INPUTS

def read_pending(path=PENDING):
    """The open items, as (key, reason)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    items = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            if not reason.strip():
                raise MeasureError(f"{path}: no reason for {key}")
            items.append((key, reason.strip()))
    return items


def pending_reason(config, row_name, pending):
    """Reason of the first open item that covers the row (NAME:spec:ROW or NAME:spec), or None."""
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) in (2, 3) and fnmatch(config, parts[0]) and parts[1] == "spec" \
                and (len(parts) == 2 or fnmatch(row_name, parts[2])):
            return reason
    return None


def read_report(run):
    path = Path(run) / "report.json"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    if not isinstance(report.get("checks"), dict) or "verdict" not in report:
        raise MeasureError(f"{path}: no verdict or checks")
    return report


def read_model(run):
    """Parameters of the model at each corner, or None where the corner has no parameter file."""
    found = {}
    for corner in CORNERS:
        path = Path(run) / "spec" / "model" / corner / PARAMS
        found[corner] = read_params(path) if path.exists() else None
    return found


# SUMMARY

def expected_corners(row):
    if "corners" in row:
        return list(row["corners"])
    return ["tt"] if "samples" in row else list(CORNERS)


def extreme(found, pick):
    values = [value for corner in CORNERS for value in found["corners"].get(corner, [])]
    chosen = pick(values)
    where = [corner for corner in CORNERS if chosen in found["corners"].get(corner, [])]
    return f"{number(chosen)} ({'all corners' if len(where) == len(CORNERS) else ', '.join(where)})"


def spread(row, found):
    """Min, typ and max cells. Typ is the worst variant at tt; min and max run over every value at
    every corner, and a row at one corner shows that corner alone."""
    expected = expected_corners(row)
    measured = found["corners"]
    cells = {corner: number(worst(row, measured[corner])) if corner in measured else NOT_MEASURED
             for corner in expected}
    if len(expected) == 1:
        corner = expected[0]
        value = cells[corner] if corner == "tt" or cells[corner] == NOT_MEASURED else f"{cells[corner]} at {corner}"
        return [f"{corner} only", value, f"{corner} only"]
    typ = cells.get("tt", "not run")
    if any(corner not in measured for corner in expected):
        return [NOT_MEASURED, typ, NOT_MEASURED]
    return [extreme(found, min), typ, extreme(found, max)]


def row_status(row, found, reason):
    if not found["corners"]:
        text = NOT_MEASURED
    else:
        text = status(row, found)
        unmeasured = [corner for corner in expected_corners(row) if corner not in found["corners"]]
        if unmeasured:
            text += f", {NOT_MEASURED} at {', '.join(unmeasured)}"
        else:
            text = text.replace("met where run", "met")
    return f"{text}; open: {reason}" if reason else text


SUMMARY_HEADER = ["| parameter | limit | unit | min | typ | max | netlist | status |", "|---|---|---|---|---|---|---|---|"]


def summary(config, spec_rows, values, run, pending):
    label = "" if config == MAIN else f"{config} "
    lines = []
    for row in spec_rows:
        found = values.get(row["name"], NOTHING)
        cells = spread(row, found)
        lines.append(f"| {label}{row['name']} | {limit_text(row)} | {row.get('unit', '')} | {' | '.join(cells)} | "
                     f"{row_netlist(row, found, run)} | {row_status(row, found, pending_reason(config, row['name'], pending))} |")
    return lines


def condition(row):
    parts = []
    if "samples" in row:
        parts.append(f"{row['statistic'] if 'statistic' in row else 'every one'} of {row['samples']} mismatch samples")
    for key, value in row.get("at", {}).items():
        shown = ", ".join(map(str, value)) if isinstance(value, list) else str(value)
        parts.append(f"{key} {shown}")
    if "corners" in row:
        parts.append(f"{', '.join(row['corners'])} only ({row.get('reason', 'no reason given')})")
    return "; ".join(parts) or "every corner"


def conditions(config, spec_rows):
    label = "" if config == MAIN else f"{config} "
    return [f"| {label}{row['name']} | {row['figure']} | {row.get('about', '')} | {condition(row)} |" for row in spec_rows]


def corner_lines(corners):
    lines = ["| corner | process | supply | temperature | resistors, capacitors |", "|---|---|---|---|---|"]
    for corner in corners:
        passives = f"{corner['res']}, {corner['cap']}" if "res" in corner else "typical"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | {passives} |")
    return lines


# MODEL AND LAYOUT

def model_lines(model):
    lines = ["| parameter | meaning | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for name in NAMES:
        cells = [parameter_text(name, model[corner][name]) if model[corner] else NOT_MEASURED for corner in CORNERS]
        lines.append(f"| {name} | {PARAMETERS[name][0]} | " + " | ".join(cells) + " |")
    return lines


def check_line(report, name, title):
    check = report["checks"].get(name)
    if check is None:
        return f"| {title} | not run | no {name} section in the report | |"
    items = "; ".join(f"{item['name']}: {item['text']}" for item in check.get("items", [])) or "no items"
    return f"| {title} | {check.get('status', 'no status')} | {items} | {'; '.join(check.get('notes', []))} |"


def drawn_lines(report):
    area = report.get("figures", {}).get("ota.area_um2")
    lines = [f"Area of the drawn core: {f'{area:.0f} um2' if area is not None else NOT_MEASURED}, "
             f"from the LVS check of `signoff run signoff/ota.toml`.", "",
             "| check | status | result | notes |", "|---|---|---|---|"]
    lines += [check_line(report, name, title) for name, title in (("drc", "DRC"), ("lvs", "LVS"), ("pex", "extraction"))]
    return lines


# FIGURES

def figure_lines(images):
    """Each image with its caption, which names the command, sources and netlist of its run."""
    record = read_record(images)
    lines = []
    for image, title in FIGURES:
        if not (Path(images) / image).is_file():
            raise MeasureError(f"{Path(images) / image}: no such file")
        if image not in record:
            raise MeasureError(f"{Path(images) / 'figures.csv'}: no entry for {image}")
        run = record[image]
        lines += [f"![{title}](img/{image})", "",
                  f"{title}. Drawn from `{run['command']}` on {run['sources']}; {run['netlist']}.", ""]
    return lines


# FIXED TEXT

INTRO = """Bitco is a fully differential telescopic cascode OTA on SKY130 for the duty-cycled switched-capacitor
front end of a sensor-interface chip. It wakes from power-down and settles a 0.4 V differential step to
0.1% within 100 ns, from 1.62 to 1.98 V and -40 to 85 C. Input and output common mode are 0.9 V and each
output drives 2 pF. The IP contains the amplifier core with its bias generator and common-mode feedback,
1 pF input and feedback capacitors per side with their switches, a StrongARM latch on the outputs and a
SystemVerilog controller. The controller wakes the amplifier, applies a known step, counts clocks to the
latch's flip and reports the count and a pass bit on a serial port, so the part tests its own wake-up and
settling.

The core has an nfet_01v8_lvt input pair, NMOS cascodes and a PMOS cascode load. A diode-connected device
that stands on the pair's common source sets the NMOS cascode gate, so the pair stays saturated as its
common source moves with supply and corner. A continuous-time CMFB with native sense pairs steers a share
of the load current, and a one-shot in the bias generator charges the bias nodes hard after power-down is
released."""

DIAGRAM = """```
              vbn_tail, vbp_load, vbp_cas
 iref --> [ bias ] ------------------------+
          [      ] <-- pd_a                v
                                   +---------------+  outp, outn   +-------+
 vcm ----------------------------->| ota           |------+------->| latch |--- cmp ---+
                                   | pair, M10,    |      |        +-------+           |
                  ginp, ginn       | cascodes,     |      |          ^ clk, cmp_en     |
 vinp, vinn --> [ scnet      ] --->| load, CMFB    |      |          |                 v
 vrefp, vrefn-> [ Cin, Cf,   ] <---+---------------+------+     +---------------------------+
 vcm ---------> [ select,    ] <-- pd_a, rst_cf_a, sel_a        | bitco_ctrl (SystemVerilog)|--> st_sdo
                [ Cf reset   ]          ^                       | clk 100 MHz, static gate  |--> st_frame
                                 +------+-------+  pd, rst_cf,  +---------------------------+
          vdda, vddd --> [pgood]-| lshift x4    |<-- sel -----------|      ^ pgood
                         [     ]-| vddd to vdda |                          |
                             |   +--------------+                          |
                             +--> [ lshift, vdda to vddd ] ----------------+
```

| block | contents | view |
|---|---|---|
| `ota` | input pair, cascodes, M10 and its feed, load, tail, CMFB, power-down clamps | drawn (Magic), simulated as extracted |
| `bias` | switched reference, mirrors, load replica, cascode gate, wake one-shot, clamps | schematic |
| `scnet` | Cin and Cf (MIM, 1 pF a side), input select, Cf reset | schematic |
| `latch` | StrongARM comparator with SR output latch, on vddd | schematic |
| `lshift` | level shifter with no static current and a hold input, one a control signal | schematic |
| `pgood` | self-biased vdda-good detector that also senses vddd, with hysteresis | schematic |
| `bitco_ctrl` | static clock entry, release synchroniser, sequencer, wake hold, clock counter, pass bit, serial port | SystemVerilog |"""

SUMMARY_NOTES = """- typ is the tt corner. min and max run over tt, ss_cold and ff_hot, with the corner that gives each in
  brackets. Where a corner runs several variants (see the conditions below), typ shows the worst of them.
  A row that runs at one corner only shows that corner.
- The netlist column is read from the cells that sign-off wrote beside each run. "core extracted" is the
  core as Magic extracts it, with capacitance only, and the bias generator, the capacitor network and the
  latch as schematics.
- Mismatch rows give the statistic of fixed-seed samples at tt, the other rows hold at every value.
- A stretch row gates nothing. "not measured" means that the run holds no figure for that row or corner.
  "open" marks a row on the project's list of open items, with its reason."""

PINS = """| pin | direction | level | function |
|---|---|---|---|
| vdda | supply | 1.62 to 1.98 V | analog supply |
| vddd | supply | 1.62 to 1.98 V | latch, controller and shifter inputs; either supply may be the higher and either may come up first |
| vss | ground | 0 V | common ground |
| iref | in | 10 uA | reference current into the IP |
| vcm | in | 0.9 V | common-mode reference of the CMFB, the input select and the power-down clamps |
| vinp, vinn | in | analog | signal inputs, sampled onto Cin |
| vrefp, vrefn | in | 1.0 V, 0.8 V | self-test levels |
| outp, outn | out | 0.7 to 1.1 V | amplifier outputs, 2 pF each |
| pd | in | vddd logic | power-down, high to power down; reaches vdda through a level shifter |
| rst_cf | in | vddd logic | shorts Cf and holds the amplifier in unity feedback; through a level shifter |
| sel1, sel0 | in | vddd logic | Cin bottom plates, see the table below; through level shifters |
| clk | in | vddd logic | latch clock, 100 MHz |
| cmp_en | in | vddd logic | latch enable |
| cmp | out | vddd logic | latch decision, high when outp is above outn |
| pgood | out | vddd logic | both supplies good; low while vdda is below the detector's trip or vddd is absent; with vddd up and vdda too low to power the detector it is undefined and can read high |

| sel1 sel0 | Cin bottom plates |
|---|---|
| 0 0 | vinp, vinn (signal) |
| 0 1 | vcm |
| 1 0 | test negative, -0.2 V differential from vrefn and vrefp |
| 1 1 | test positive, +0.2 V differential from vrefp and vrefn |

The controller `bitco_ctrl` drives pd, rst_cf, sel and cmp_en.

| port | direction | function |
|---|---|---|
| clk | in | 100 MHz; stopped at the controller's input in power-down with no self-test asked for |
| rst_n | in | asynchronous reset, low active; pd and rst_cf are high while it is low |
| pgood | in | from the IP's supply detector; while it is low the controller is reset as by rst_n |
| pd_req, rst_req, sel_req[1:0] | in | mission power-down, Cf reset and input select, passed through outside the self-test |
| st_start | in | starts a self-test; its rise is held until the test starts, so a short pulse is enough; a request that ends while rst_n or pgood is low is dropped |
| cmp | in | latch decision |
| pd, rst_cf, sel[1:0], cmp_en | out | to the analog blocks, through kit buffers on vddd |
| st_sdo, st_frame | out | serial report |"""

MODES = """| mode | pd | rst_cf | sel | state |
|---|---|---|---|---|
| supply not good | any | any | any | pgood low: the detector forces pd and rst_cf high on the vdda side, so the analog is in power-down, and the controller is reset |
| power-down | 1 | any | any | bias off with every bias node clamped, outputs clamped to vcm, Cf shorted, Cin bottom plates on vcm |
| sample | 0 | 1 | signal | Cin samples the input while the amplifier sits in unity feedback |
| amplify | 0 | 0 | vcm | the charge moves onto Cf, so the output holds the sampled differential input times Cin/Cf = 1 |

Power-down leaves every capacitor at zero charge, so the gates start at vcm on release. In mission
mode the controller passes pd_req, rst_req and sel_req through. It also holds rst_cf high while rst_n
or pgood is low and for 25 clocks after every fall of pd, so a wake-up or a supply ramp starts from
defined charge. sel may move one clock after rst_cf falls. In power-down with no self-test asked for
the controller's clock is stopped and the controller sits in reset; pd_req falling starts the clock,
and pd falls at the third rising clk edge after it, once the controller has left reset.

vdda and vddd are independent. Each may lie anywhere from 1.62 to 1.98 V, either may be the higher, and
either may come up first. pd, rst_cf, sel1 and sel0 cross into vdda through level shifters that draw no
static current, and pgood crosses back into vddd through a fifth. Until vdda is above the detector's trip
and vddd is present, the detector holds pd and rst_cf high on the vdda side, so the analog sits in
power-down with Cf shorted whatever the vddd side reads, and pgood low resets the controller. With vddd
up first, pgood can read high until vdda is high enough to power the detector, so the controller can
leave reset early and is reset again as vdda rises, dropping a self-test asked for meanwhile. When both
supplies are good the controller leaves reset and, with pd_req low, runs its 25-clock wake hold before
rst_cf falls. A supply ramp with power-down released therefore ends as a wake-up does.

The power-down current is budgeted an item at a time, at 85 C and any vddd, for a whole-IP goal of
0.3 uA against the 1 uA limit:

| item | supply | budget |
|---|---|---|
| analog blocks (ota, bias, scnet) | vdda | 0.12 uA |
| supply detector | vdda | 0.05 uA |
| shifters and latch | vdda, vddd | 0.02 uA |
| controller, clock stopped at its input | vddd | 0.11 uA |"""

SELFTEST = """A self-test starts at a rising clk edge after st_start rises: the first one in mission mode, the third
from power-down, where st_start starts the stopped clock. Clocks are counted from that edge.

| phase | clocks | pd | rst_cf | sel | cmp_en | what happens |
|---|---|---|---|---|---|---|
| wake | 0 to 29 | 0 | 1 | vcm | 0 | bias, CMFB and outputs settle in unity feedback, latch idle |
| preset | 30 to 39 | 0 | 0 | test negative | 1 from clock 37 | output moves to +0.2 V differential |
| step | 40 to 89 | 0 | 0 | test positive | 1 until the flip | output steps to -0.2 V; the latch decides on every rising edge |
| report | 81 to 89 | 0 | 0 | test positive | 0 | st_frame high, the result is shifted out |

The controller samples cmp at the step edge and then on every edge. The count is the number of clocks
from the step to the first sample that reads cmp low, less the latch's one clock of latency, so that
count times the clock period matches the output's zero crossing within one period. cmp_en falls at the
flip, so the settling output is not disturbed. A part whose cmp is still high 40 clocks after the step
reports a count of 255. pass is set when cmp read high at the step and the count lies from 1 to 4. The
test lasts 90 clocks (900 ns at 100 MHz), after which pd, rst_cf and sel follow the mission inputs again.

### Serial format

| bit | 1 | 2 to 7 | 8 | 9 |
|---|---|---|---|---|
| st_sdo | count[7] | count[6] to count[1] | count[0] | pass |

st_frame is high for exactly the nine clocks of the report. Each bit is launched by a rising clk edge and
held for one clock, so a receiver reads it at the next rising edge, or just before it as our benches do."""

MODEL_TEXT = """The Verilog-A model `bitco_ota` stands for the core with its bias and CMFB. It covers gain, two poles,
slew, soft swing limits and a continuous-time wake-up. Its parameters are fitted at each corner by the
model bench of the sign-off run, from block simulations at the same corner, and are read here from
spec/model/CORNER/bitco_ota.params of the bitco run."""

DRAWN_TEXT = """The core (`ota`) is drawn by one Magic script, layout/ota.tcl, with a common-centroid input pair,
dummies and guard rings, and every wire drawn by the script. The figures below come from
`signoff run signoff/ota.toml` of the same run."""


# DOCUMENT

def document(runs, run_name, sources, images, pending, spec=rows, corners=None):
    """The datasheet's text from the run folders RUNS (config to folder)."""
    values = {config: read_values([Path(runs[config]) / "spec" / "values.csv"]) for config in CONFIGS}
    reports = {config: read_report(runs[config]) for config in CONFIGS}
    model = read_model(runs[MAIN])
    spec_rows = {config: spec(config) for config in CONFIGS}
    dates = ", ".join(f"{config} written {written(Path(runs[config]) / 'spec' / 'values.csv')}" for config in CONFIGS)
    lines = [f"Generated by measure/datasheet.py (`make datasheet`) on {sources} from {run_name}, reading "
             f"spec/values.csv ({dates}), report.json and the model parameters of its bitco and ota folders, "
             "with limits and open items from signoff/. Edit the generator, not this file.", "",
             "# Bitco datasheet", "", INTRO, "", "## Block diagram", "", DIAGRAM, "", "## Summary", "",
             "Verdicts of the run: " + ", ".join(f"`signoff run signoff/{config}.toml` {reports[config]['verdict']}"
                                                  for config in CONFIGS) + "."]
    for config in CONFIGS:
        if reports[config].get("not_run"):
            lines.append(f"Not run in {config}: {', '.join(map(str, reports[config]['not_run']))}.")
    lines += [""] + SUMMARY_HEADER
    for config in CONFIGS:
        lines += summary(config, spec_rows[config], values[config], runs[config], pending)
    lines += ["", SUMMARY_NOTES, "", "### Corners", ""]
    lines += corner_lines(corners if corners is not None else rows(MAIN, key="corner"))
    lines += ["", "### Conditions", "", "| parameter | figure | measured as | where |", "|---|---|---|---|"]
    for config in CONFIGS:
        lines += conditions(config, spec_rows[config])
    lines += ["", "## Pins", "", PINS, "", "## Operating modes", "", MODES, "", "## Self-test", "", SELFTEST, "",
              "## Model parameters", "", MODEL_TEXT, ""]
    if not any(model.values()):
        lines += ["The run holds no parameter file at any corner, so the model's fit is not measured in it.", ""]
    lines += model_lines(model)
    lines += ["", "## Drawn core", "", DRAWN_TEXT, ""] + drawn_lines(reports["ota"])
    lines += ["", "## Curves", "", "Each curve names the run that drew it, which need not be the run of the summary.", ""]
    lines += figure_lines(images)
    lines += ["## Open items", "", "The project's list of open items, signoff/pending, at the time of generation.", "",
              "| item | reason |", "|---|---|"]
    lines += [f"| {key} | {reason} |" for key, reason in pending] or ["| none | |"]
    return "\n".join(lines) + "\n"


def main(argv):
    folders = dict(item.split("=", 1) for item in argv[3:] if "=" in item)
    if len(argv) != 5 or sorted(folders) != sorted(CONFIGS):
        print("usage: python3 -m measure.datasheet OUTPUT RUN_NAME bitco=RUN_FOLDER ota=RUN_FOLDER", file=sys.stderr)
        return 2
    output = Path(argv[1])
    try:
        text = document(folders, argv[2], commit(), output.parent / "img", read_pending())
    except (MeasureError, subprocess.CalledProcessError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
