import os
import re
import shutil
import sys
from pathlib import Path

HEADER = ("v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}")

JUNCTIONS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")

PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
LABEL_SYMBOL = "lab_pin.sym"
CELL_PREFIX = "sky130_fd_sc_hd__"

TRANSISTOR_FIELDS = ("name", "model", "W", "L", "nf", "mult", "nets", "(x, y)", "reason")
CAPACITOR_FIELDS = ("name", "model", "W", "L", "MF", "nets", "(x, y)", "reason")
CELL_FIELDS = ("name", "cell", "nets", "(x, y)", "reason")

REASON_SIZE = 0.2
NOTE_SPACING = 20


class SchematicError(Exception):
    pass


# SYMBOL LIBRARIES

def kit_library():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "xschem"


def xschem_devices():
    share = os.environ.get("XSCHEM_SHAREDIR")
    if not share:
        program = shutil.which("xschem")
        if program is None:
            raise SchematicError("xschem is not on PATH and XSCHEM_SHAREDIR is not set")
        share = Path(program).resolve().parent.parent / "share" / "xschem"
    return Path(share) / "xschem_library" / "devices"


class Symbol:
    """Pins of one xschem symbol, in the order of its pin boxes."""

    def __init__(self, reference, path):
        if not path.is_file():
            raise SchematicError(f"no symbol {reference} at {path}")
        text = path.read_text()
        self.reference = reference
        kind = re.search(r"^K \{\s*type=(\w+)", text, re.M)
        self.kind = kind.group(1) if kind else None
        self.pins = []
        for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", text, re.M):
            left, top, right, bottom = (float(value) for value in match.groups()[:4])
            name = re.search(r"\bname=(\S+)", match.group(5))
            if name is None:
                raise SchematicError(f"{reference}: pin box without a name")
            self.pins.append((name.group(1), (left + right) / 2, (top + bottom) / 2))
        if not self.pins:
            raise SchematicError(f"{reference}: no pin boxes")


_symbols = {}


def symbol(reference):
    if reference not in _symbols:
        if "/" in reference:
            path = kit_library() / reference
        else:
            path = xschem_devices() / reference
        _symbols[reference] = Symbol(reference, path)
    return _symbols[reference]


def terminal(reference):
    found = symbol(reference)
    if len(found.pins) != 1:
        raise SchematicError(f"{reference} has {len(found.pins)} pin boxes, a port or label needs one")
    _, x, y = found.pins[0]
    return x, y


def model_symbol(model):
    if not isinstance(model, str) or not re.fullmatch(r"\w+", model):
        raise SchematicError(f"bad model name {model!r}")
    for library in ("sky130_fd_pr", "sky130_stdcells"):
        reference = f"{library}/{model}.sym"
        if (kit_library() / reference).is_file():
            return symbol(reference)
    raise SchematicError(f"unknown model {model}: no symbol in sky130_fd_pr or sky130_stdcells")


# FORMATTING

def number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SchematicError(f"not a number: {value!r}")
    value = round(float(value), 6)
    if value.is_integer():
        return str(int(value))
    return repr(value)


def check_text(value, what):
    if not isinstance(value, str) or not value or "{" in value or "}" in value or "\n" in value:
        raise SchematicError(f"bad {what}: {value!r}")
    return value


def check_positive(value, what, integer=False):
    kind = int if integer else (int, float)
    if isinstance(value, bool) or not isinstance(value, kind) or value <= 0:
        raise SchematicError(f"bad {what}: {value!r}")
    return value


def check_point(value, what):
    if (not isinstance(value, tuple) or len(value) != 2
            or not all(isinstance(part, int) and not isinstance(part, bool) for part in value)):
        raise SchematicError(f"bad {what} {value!r}: need (x, y) in integers")
    return value


# SHEET

class Sheet:
    """One xschem schematic written object by object.

    pin_names is "numbered" (p1, p2, ... sharing the counter of the labels) or "net" (p_NET).
    flip_labels is "all" or "left" (only labels on pins left of the symbol origin).
    """

    def __init__(self, cell, pins_at, pin_names, flip_labels, reason_offset, title_size, note_offset,
                 cell_supply=None):
        if pin_names not in ("numbered", "net"):
            raise SchematicError(f"bad pin_names {pin_names!r}")
        if flip_labels not in ("all", "left"):
            raise SchematicError(f"bad flip_labels {flip_labels!r}")
        self.pins_at = check_point(pins_at, "pins_at")
        self.pin_names = pin_names
        self.flip_labels = flip_labels
        self.reason_offset = check_point(reason_offset, "reason_offset")
        self.title_size = title_size
        self.note_offset = note_offset
        self.cell_supply = cell_supply
        self.count = 0
        self.pin_count = 0
        self.names = set()
        self.lines = list(HEADER)
        x, y = pins_at
        self.text(f"Generated by cells/gen/{cell}.py; edit the script, not this file.", (x, y - 120), 0.25)

    def next_name(self, prefix):
        self.count += 1
        return f"{prefix}{self.count}"

    def claim(self, name):
        check_text(name, "instance name")
        if not re.fullmatch(r"\w+", name):
            raise SchematicError(f"bad instance name {name!r}")
        if name in self.names:
            raise SchematicError(f"instance {name} appears twice")
        self.names.add(name)

    def text(self, text, at, size):
        x, y = at
        check_text(text, "text")
        self.lines.append(f"T {{{text}}} {number(x)} {number(y)} 0 0 {size} {size} {{}}")

    def component(self, reference, at, properties, flip=0):
        x, y = at
        self.lines.append(f"C {{{reference}}} {number(x)} {number(y)} 0 {flip} {{{properties}}}")

    # PORTS

    def pin(self, net, direction):
        check_text(net, "pin net")
        if direction not in PIN_SYMBOLS:
            raise SchematicError(f"pin {net}: direction {direction!r} is not in, out or inout")
        name = self.next_name("p") if self.pin_names == "numbered" else f"p_{net}"
        self.claim(name)
        x, y = self.pins_at
        offset_x, offset_y = terminal(PIN_SYMBOLS[direction])
        self.component(PIN_SYMBOLS[direction], (x - offset_x, y + 40 * self.pin_count - offset_y),
                       f"name={name} lab={net}")
        self.pin_count += 1

    # SECTIONS

    def section(self, title, at, notes=()):
        check_text(title, "section title")
        if title != title.upper():
            raise SchematicError(f"section title {title!r} is not in capitals")
        x, y = check_point(at, f"position of {title}")
        self.text(title, (x, y), self.title_size)
        for index, note in enumerate(notes):
            self.text(note, (x, y + self.note_offset + NOTE_SPACING * index), REASON_SIZE)

    # DEVICES

    def device(self, row):
        if not isinstance(row, tuple) or len(row) < 2:
            raise SchematicError(f"bad device row {row!r}")
        found = model_symbol(row[1])
        if found.reference.startswith("sky130_stdcells/"):
            self.standard_cell(row, found)
        elif found.kind in ("nmos", "pmos"):
            self.transistor(row, found)
        elif found.kind == "capacitor" and row[1].startswith("cap_mim"):
            self.capacitor(row, found)
        else:
            raise SchematicError(f"{row[0]}: model {row[1]} ({found.kind}) is not supported")

    def transistor(self, row, found):
        name, model, width, length, fingers, mult, nets, at, reason = unpack(row, TRANSISTOR_FIELDS)
        check_positive(width, f"{name} W")
        check_positive(length, f"{name} L")
        check_positive(fingers, f"{name} nf", integer=True)
        check_positive(mult, f"{name} mult", integer=True)
        properties = (f"name={name} L={number(length)} W={number(width)} nf={fingers} mult={mult} "
                      f"{JUNCTIONS} model={model} spiceprefix=X")
        self.place(name, found, at, properties, nets, reason)

    def capacitor(self, row, found):
        name, model, width, length, multiplier, nets, at, reason = unpack(row, CAPACITOR_FIELDS)
        check_positive(width, f"{name} W")
        check_positive(length, f"{name} L")
        check_positive(multiplier, f"{name} MF", integer=True)
        properties = (f"name={name} model={model} W={number(width)} L={number(length)} MF={multiplier} "
                      "spiceprefix=X")
        self.place(name, found, at, properties, nets, reason)

    def standard_cell(self, row, found):
        name, model, nets, at, reason = unpack(row, CELL_FIELDS)
        if self.cell_supply is None:
            raise SchematicError(f"{name}: standard cell on a sheet without cell_supply")
        ground, power = self.cell_supply
        properties = f"name={name} VGND={ground} VNB={ground} VPB={power} VPWR={power} prefix={CELL_PREFIX}"
        self.place(name, found, at, properties, nets, reason)

    def place(self, name, found, at, properties, nets, reason):
        self.claim(name)
        x, y = check_point(at, f"{name} position")
        check_text(reason, f"{name} reason")
        if not isinstance(nets, tuple) or len(nets) != len(found.pins):
            order = " ".join(pin for pin, _, _ in found.pins)
            raise SchematicError(f"{name}: nets {nets!r} do not match the pins of {found.reference} ({order})")
        self.component(found.reference, at, properties)
        offset_x, offset_y = terminal(LABEL_SYMBOL)
        for (pin, pin_x, pin_y), net in zip(found.pins, nets):
            check_text(net, f"{name} net on {pin}")
            flip = 1 if self.flip_labels == "all" or pin_x < 0 else 0
            # A flipped label mirrors its own terminal offset about the origin.
            label_x = x + pin_x + (offset_x if flip else -offset_x)
            self.component(LABEL_SYMBOL, (label_x, y + pin_y - offset_y),
                           f"name={self.next_name('l')} lab={net}", flip)
        dx, dy = self.reason_offset
        self.text(reason, (x + dx, y + dy), REASON_SIZE)

    def source(self):
        return "\n".join(self.lines) + "\n"


def unpack(row, fields):
    if len(row) != len(fields):
        raise SchematicError(f"row {row[0]!r} has {len(row)} fields, needs {len(fields)}: {', '.join(fields)}")
    return row


# SCRIPTS

def draw(cell, pins, sections, **style):
    sheet = Sheet(cell, **style)
    for net, direction in pins:
        sheet.pin(net, direction)
    for title, at, notes, rows in sections:
        sheet.section(title, at, notes)
        for row in rows:
            sheet.device(row)
    return sheet.source()


def main(build):
    if len(sys.argv) != 2:
        raise SystemExit(f"usage: {sys.argv[0]} OUTPUT.sch")
    Path(sys.argv[1]).write_text(build())
