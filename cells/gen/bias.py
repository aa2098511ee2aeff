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
]


def build():
    return draw("bias", PINS, SECTIONS, pins_at=(-600, -800), pin_names="numbered", flip_labels="all",
                reason_offset=(90, 10), title_size=0.25, note_offset=30)


if __name__ == "__main__":
    main(build)
