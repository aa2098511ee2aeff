from schematic import draw, main

PINS = [
    ("vddd", "inout"),
    ("vss", "inout"),
    ("inp", "in"),
    ("inn", "in"),
    ("clk", "in"),
    ("cmp_en", "in"),
    ("cmp", "out"),
]

# Transistor row: name, model, W, L, nf, mult, (drain, gate, source, bulk), (x, y), reason
# Standard cell row: name, cell, (inputs, output), (x, y), reason
SECTIONS = [
    ("CLOCK GATE", (0, -200), [], [
        ("xgate", "and2_2", ("clk", "cmp_en", "ck"), (0, 0),
         "static while cmp_en is low, so a running clk costs no vddd current in power-down; 2x drives the tail and resets"),
    ]),
    ("STRONGARM", (0, 200), [], [
        ("Minp", "nfet_01v8_lvt", 0.84, 0.15, 2, 1, ("dip", "inp", "tail", "vss"), (0, 600),
         "lvt 0.84/0.15 in two fingers: 0.25 mV kick into 2.7 pF, 0.45 ns decision at ss 1.62 V -40 C"),
        ("Minn", "nfet_01v8_lvt", 0.84, 0.15, 2, 1, ("din", "inn", "tail", "vss"), (400, 600),
         "matches Minp, two fingers of 0.42"),
        ("Mtail", "nfet_01v8", 2, 0.15, 2, 1, ("tail", "ck", "vss", "vss"), (200, 800),
         "2/0.15, two fingers, never limits the pair current"),
        ("Mlatp", "nfet_01v8_lvt", 0.42, 0.15, 1, 1, ("outa", "outb", "dip", "vss"), (0, 400),
         "minimum lvt, light output nodes; regenerates at 1.62 V cold"),
        ("Mlatn", "nfet_01v8_lvt", 0.42, 0.15, 1, 1, ("outb", "outa", "din", "vss"), (400, 400),
         "matches Mlatp"),
        ("Mldp", "pfet_01v8", 0.42, 0.15, 1, 1, ("outa", "outb", "vddd", "vddd"), (0, 250),
         "minimum, regenerative load"),
        ("Mldn", "pfet_01v8", 0.42, 0.15, 1, 1, ("outb", "outa", "vddd", "vddd"), (400, 250),
         "matches Mldp"),
        ("Mrsa", "pfet_01v8", 0.42, 0.15, 1, 1, ("outa", "ck", "vddd", "vddd"), (800, 250),
         "reset, minimum; 5 ns low phase"),
        ("Mrsb", "pfet_01v8", 0.42, 0.15, 1, 1, ("outb", "ck", "vddd", "vddd"), (1000, 250),
         "reset, minimum"),
        ("Mrsp", "pfet_01v8", 0.42, 0.15, 1, 1, ("dip", "ck", "vddd", "vddd"), (800, 500),
         "reset of the pair drain, no memory"),
        ("Mrsn", "pfet_01v8", 0.42, 0.15, 1, 1, ("din", "ck", "vddd", "vddd"), (1000, 500),
         "reset of the pair drain, no memory"),
    ]),
    ("SR LATCH AND OUTPUT", (1400, 200), [
        "outa falls when inp is above inn.",
    ], [
        ("xseta", "inv_1", ("outa", "set"), (1400, 400),
         "equal load on both sides"),
        ("xsetb", "inv_1", ("outb", "clear"), (1400, 600),
         "equal load on both sides"),
        ("xq", "nor2_1", ("clear", "qb", "q"), (1700, 400),
         "1x, holds the decision between evaluations"),
        ("xqb", "nor2_1", ("set", "q", "qb"), (1700, 600),
         "1x, as xq"),
        ("xout", "buf_2", ("q", "cmp"), (2000, 400),
         "2x, drives the controller input and wiring"),
    ]),
]


def build():
    return draw("latch", PINS, SECTIONS, pins_at=(-400, 0), pin_names="net", flip_labels="left",
                reason_offset=(40, -60), title_size=0.4, note_offset=40, cell_supply=("vss", "vddd"))


if __name__ == "__main__":
    main(build)
