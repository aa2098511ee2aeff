from schematic import draw, main

PINS = [
    ("vdda", "inout"),
    ("vss", "inout"),
    ("iref", "in"),
    ("pd", "in"),
    ("vbn_tail", "out"),
    ("vbp_load", "out"),
    ("vbp_cas", "out"),
]

# Transistor row: name, model, W, L, nf, mult, (drain, gate, source, bulk), (x, y), reason
SECTIONS = [
    ("REFERENCE", (0, -120), [], [
        ("MSW", "nfet_01v8_lvt", 4, 0.15, 1, 1, ("iref", "pdb", "vbn_tail", "vss"), (0, 0),
         "series switch: lvt passes 10 uA at ss -40 C, 1.62 V, with its source at 0.78 V"),
        ("MRC", "nfet_01v8_lvt", 10, 0.5, 1, 1, ("vbn_tail", "vbn_tail", "nr", "vss"), (0, 200),
         "self cascode: lvt in weak inversion holds MR at about 0.2 V"),
        ("MR", "nfet_01v8", 3.2, 0.5, 1, 1, ("nr", "vbn_tail", "vss", "vss"), (0, 400),
         "reference 10 uA, the tail unit"),
    ]),
    ("LOAD REPLICA", (1750, -420), [], [
        ("M5D", "pfet_01v8", 31.92, 1, 3, 1, ("dl", "vbp_load", "vdda", "vdda"), (1750, -300),
         "31.6 uA from the sink in ota at M5 density; 31.92 centres the output common mode between ss and ff"),
        ("M7D", "pfet_01v8_lvt", 50, 1, 5, 1, ("vbp_load", "vbp_cas", "dl", "vdda"), (1750, -50),
         "M7 density, so M5D sees the V_SD of M5"),
    ]),
    ("CASCODE GATE", (3500, -420), [], [
        ("M7X", "pfet_01v8_lvt", 4, 1, 1, 1, ("vbp_cas", "vbp_cas", "vdda", "vdda"), (3500, -50),
         "diode from vdda: V_SG7X - V_SG7 = V_SD5 = V_DSAT5 + 45-85 mV"),
        ("MXC", "nfet_01v8_lvt", 20, 0.5, 2, 1, ("vbp_cas", "vbn_tail", "nx", "vss"), (3500, 200),
         "self cascode"),
        ("MX", "nfet_01v8", 3.2, 0.5, 1, 2, ("nx", "vbn_tail", "vss", "vss"), (3500, 400),
         "20 uA slews vbp_cas on wake"),
    ]),
    ("POWER-DOWN", (5250, -420), [], [
        ("MPI", "pfet_01v8", 1, 0.15, 1, 1, ("pdb", "pd", "vdda", "vdda"), (5250, -300),
         "pd inverter"),
        ("MNI", "nfet_01v8", 0.5, 0.15, 1, 1, ("pdb", "pd", "vss", "vss"), (5250, -100),
         "pd inverter"),
        ("MCT", "nfet_01v8", 1, 0.15, 1, 1, ("vbn_tail", "pd", "vss", "vss"), (5250, 200),
         "clamp to vss"),
        ("MCL", "pfet_01v8", 1, 0.15, 1, 1, ("vbp_load", "pdb", "vdda", "vdda"), (6000, -300),
         "clamp to vdda"),
        ("MCC", "pfet_01v8", 1, 0.15, 1, 1, ("vbp_cas", "pdb", "vdda", "vdda"), (6750, -300),
         "clamp to vdda"),
    ]),
    ("WAKE KICK", (8000, -1300), [
        "For about 40 ns after pd falls, kick is high: each bias node gets a raw current several times",
        "its own and, beside its diode, extra diode units that carry it at the node's final density,",
        "so the node slews fast and lands near its settled value. hold is charged in power-down and",
        "drained by MON afterwards; no branch conducts once it is low.",
    ], [
        ("MOP", "pfet_01v8", 1, 0.15, 1, 1, ("hold", "pdb", "vdda", "vdda"), (8000, -1150),
         "charges hold in power-down"),
        ("MON", "nfet_01v8", 0.42, 8, 1, 1, ("hold", "pdb", "vss", "vss"), (8000, -850),
         "drains hold after release with 6-7 uA from ss to ff, so the kick lasts 26-42 ns"),
        ("COS", "cap_mim_m3_1", 10, 10, 1, ("hold", "vss"), (8750, -1000),
         "0.2 pF on hold"),
        ("MGP1", "pfet_01v8", 1, 0.15, 1, 1, ("kickb", "pdb", "vdda", "vdda"), (9500, -1150),
         "kickb = NAND(pdb, hold)"),
        ("MGP2", "pfet_01v8", 1, 0.15, 1, 1, ("kickb", "hold", "vdda", "vdda"), (10250, -1150),
         "kickb = NAND(pdb, hold)"),
        ("MGN1", "nfet_01v8", 1, 0.15, 1, 1, ("kickb", "pdb", "gn", "vss"), (9500, -850),
         "kickb = NAND(pdb, hold)"),
        ("MGN2", "nfet_01v8", 1, 0.15, 1, 1, ("gn", "hold", "vss", "vss"), (9500, -600),
         "kickb = NAND(pdb, hold)"),
        ("MGIP", "pfet_01v8", 1, 0.15, 1, 1, ("kick", "kickb", "vdda", "vdda"), (11000, -1150),
         "kick inverter"),
        ("MGIN", "nfet_01v8", 0.5, 0.15, 1, 1, ("kick", "kickb", "vss", "vss"), (11000, -850),
         "kick inverter"),
        ("MKR", "nfet_01v8", 0.42, 4, 1, 4, ("kr", "kick", "vss", "vss"), (8000, -300),
         "raw reference of the vbn_tail kick: 44-58 uA from ss to ff with its gate at vdda"),
        ("MKRD", "pfet_01v8", 4, 1, 1, 1, ("kr", "kr", "vdda", "vdda"), (8000, -550),
         "kick mirror diode"),
        ("MKRC", "pfet_01v8", 1, 0.15, 1, 1, ("kr", "kick", "vdda", "vdda"), (8750, -550),
         "holds kr at vdda, so MKRM is off outside the kick"),
        ("MKRM", "pfet_01v8", 4, 1, 1, 1, ("vbn_tail", "kr", "vdda", "vdda"), (9500, -300),
         "kick current into vbn_tail, 1:1"),
        ("MRK", "nfet_01v8", 3.2, 0.5, 1, 4, ("vbn_tail", "vbn_tail", "rk", "vss"), (10250, 0),
         "four reference units beside MR for the kick current"),
        ("MRKS", "nfet_01v8", 2, 0.15, 1, 1, ("rk", "kick", "vss", "vss"), (10250, 300),
         "switches MRK out after the kick"),
        ("MKL", "nfet_01v8", 0.42, 4, 1, 9, ("vbp_load", "kick", "vss", "vss"), (11000, 0),
         "vbp_load kick, 100-130 uA"),
        ("M5K", "pfet_01v8", 30, 0.5, 1, 1, ("lk", "vbp_load", "vdda", "vdda"), (11750, -300),
         "carries the vbp_load kick near the replica's V_SG; L 0.5 keeps its gate load small"),
        ("M5KS", "nfet_01v8", 2, 0.15, 1, 1, ("vbp_load", "kick", "lk", "vss"), (11750, 0),
         "switches M5K out after the kick"),
        ("MKX", "nfet_01v8", 0.42, 4, 1, 4, ("vbp_cas", "kick", "vss", "vss"), (12500, 0),
         "vbp_cas kick, 44-58 uA"),
        ("M7K", "pfet_01v8_lvt", 16, 1, 1, 1, ("xk", "vbp_cas", "vdda", "vdda"), (13250, -300),
         "carries the vbp_cas kick near the V_SG of M7X"),
        ("M7KS", "nfet_01v8", 2, 0.15, 1, 1, ("vbp_cas", "kick", "xk", "vss"), (13250, 0),
         "switches M7K out after the kick"),
    ]),
]


def build():
    return draw("bias", PINS, SECTIONS, pins_at=(-600, -800), pin_names="numbered", flip_labels="all",
                reason_offset=(90, 10), title_size=0.25, note_offset=30)


if __name__ == "__main__":
    main(build)
