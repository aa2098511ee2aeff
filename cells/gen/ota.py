from schematic import draw, main

PINS = [
    ("vdda", "inout"),
    ("vss", "inout"),
    ("vcm", "in"),
    ("ginp", "in"),
    ("ginn", "in"),
    ("outp", "out"),
    ("outn", "out"),
    ("cmsp", "in"),
    ("cmsn", "in"),
    ("pd", "in"),
    ("vbn_tail", "in"),
    ("vbp_load", "in"),
    ("vbp_cas", "in"),
]

# Transistor row: name, model, W, L, nf, mult, (drain, gate, source, bulk), (x, y), reason
SECTIONS = [
    ("INPUT PAIR AND TAIL", (0, 560), [], [
        ("M1A", "nfet_01v8_lvt", 30, 0.75, 3, 1, ("xn", "ginp", "cs", "vss"), (0, 400),
         "pair, half of a side: 45 uA; 60/0.75 a side for W L 45 um2 and g_m 1.34 mS ff 85 C"),
        ("M2A", "nfet_01v8_lvt", 30, 0.75, 3, 1, ("xp", "ginn", "cs", "vss"), (750, 400),
         "pair, half of a side: 45 uA; 60/0.75 a side for W L 45 um2 and g_m 1.34 mS ff 85 C"),
        ("M2B", "nfet_01v8_lvt", 30, 0.75, 3, 1, ("xp", "ginn", "cs", "vss"), (1500, 400),
         "pair, half of a side: 45 uA; 60/0.75 a side for W L 45 um2 and g_m 1.34 mS ff 85 C"),
        ("M1B", "nfet_01v8_lvt", 30, 0.75, 3, 1, ("xn", "ginp", "cs", "vss"), (2250, 400),
         "pair, half of a side: 45 uA; 60/0.75 a side for W L 45 um2 and g_m 1.34 mS ff 85 C"),
        ("M9", "nfet_01v8", 3.2, 0.5, 1, 18, ("cs", "vbn_tail", "vss", "vss"), (0, 800),
         "tail, 18 reference units: 190 uA, V_DSAT 0.11-0.13 V"),
    ]),
    ("NMOS CASCODES", (0, 140), [], [
        ("M3", "nfet_01v8", 80, 1, 8, 1, ("outn", "vcasn", "xn", "vss"), (0, 200),
         "cascode, 90 uA near weak inversion: V_DSAT 0.12 V ff 85 C; L 1 for g_m r_o 140"),
        ("M4", "nfet_01v8", 80, 1, 8, 1, ("outp", "vcasn", "xp", "vss"), (1500, 200),
         "cascode, 90 uA near weak inversion: V_DSAT 0.12 V ff 85 C; L 1 for g_m r_o 140"),
    ]),
    ("ADAPTIVE CASCODE BIAS", (3250, 140), [
        "M10 stands on the common source, so vcasn moves with it and the pair keeps",
        "V_DS1 = V_GS10 - V_GS3 = V_DSAT1 + 50 mV whatever the input common mode and corner",
    ], [
        ("M10", "nfet_01v8", 1.15, 1, 1, 1, ("vcasn", "vcasn", "cs", "vss"), (3250, 400),
         "level shifter, 10 uA: V_GS10 = V_GS3 + V_DSAT1 + 50 mV (55-75 mV over corners)"),
        ("M11", "pfet_01v8", 10, 1, 1, 1, ("vcasn", "vbp_load", "vdda", "vdda"), (3250, 0),
         "level-shifter feed 10 uA, M5 density"),
        ("MCL3", "nfet_01v8_lvt", 1, 0.15, 1, 1, ("vcasn", "pd", "vcm", "vss"), (4250, 400),
         "clamp to vcm, not vss: 10 uA lifts 1.3 pF of cascode gates from 0 V in 150 ns"),
    ]),
    ("LOAD REPLICA SINK", (8750, 140), [
        "The sink of the bias replica sits here, under a copy of the pair at vcm, so that it works",
        "at the tail's V_DS and the load tracks the tail at every corner.",
    ], [
        ("MLR", "nfet_01v8_lvt", 20, 0.75, 2, 1, ("vbp_load", "vcm", "nl", "vss"), (8750, 400),
         "pair copy at M1 density"),
        ("ML", "nfet_01v8", 3.2, 0.5, 1, 3, ("nl", "vbn_tail", "vss", "vss"), (8750, 700),
         "3 tail units: 31.6 uA into the bias replica"),
    ]),
    ("PMOS CASCODE LOAD", (0, -420), [], [
        ("M5", "pfet_01v8", 100, 1, 10, 1, ("sn", "vbp_load", "vdda", "vdda"), (0, -300),
         "load 100 uA (90 pair, 10 CMFB): V_DSAT 0.18 V ff 85 C, 100 um2 for offset"),
        ("M6", "pfet_01v8", 100, 1, 10, 1, ("sp", "vbp_load", "vdda", "vdda"), (1500, -300),
         "load 100 uA (90 pair, 10 CMFB): V_DSAT 0.18 V ff 85 C, 100 um2 for offset"),
        ("M7", "pfet_01v8_lvt", 160, 1, 16, 1, ("outn", "vbp_cas", "sn", "vdda"), (0, -50),
         "cascode 90 uA: V_DSAT 0.17 V ff 85 C, so M5 and M7 fit in 0.52 V at 1.62 V"),
        ("M8", "pfet_01v8_lvt", 160, 1, 16, 1, ("outp", "vbp_cas", "sp", "vdda"), (1500, -50),
         "cascode 90 uA: V_DSAT 0.17 V ff 85 C, so M5 and M7 fit in 0.52 V at 1.62 V"),
    ]),
    ("COMMON-MODE FEEDBACK", (5500, -420), [
        "Each output device is split in two halves that pull from sn and sp alike,",
        "so only the output common mode steers the load. The vcm halves return to sr, a copy",
        "of sn and sp, so that all halves see one V_DS and split the tail evenly at vcm.",
        "The pairs sense the outputs through cmsp and cmsn, which the top ties to outp and outn;",
        "they are pins so that a bench can break the common-mode loop at the sense gates.",
    ], [
        ("MC1", "nfet_03v3_nvt", 0.42, 0.6, 1, 1, ("sn", "cmsp", "ca", "vss"), (5500, -200),
         "half of a CMFB side, 5 uA: g_m/I_D 7.3, linear over 0.25 V; L 0.6 for the range"),
        ("MC2", "nfet_03v3_nvt", 0.42, 0.6, 1, 1, ("sp", "cmsp", "ca", "vss"), (6250, -200),
         "half of a CMFB side, 5 uA: g_m/I_D 7.3, linear over 0.25 V; L 0.6 for the range"),
        ("MC3", "nfet_03v3_nvt", 0.42, 0.6, 1, 1, ("sr", "vcm", "ca", "vss"), (7000, -200),
         "half of a CMFB side, 5 uA: g_m/I_D 7.3, linear over 0.25 V; L 0.6 for the range"),
        ("MC4", "nfet_03v3_nvt", 0.42, 0.6, 1, 1, ("sr", "vcm", "ca", "vss"), (7750, -200),
         "half of a CMFB side, 5 uA: g_m/I_D 7.3, linear over 0.25 V; L 0.6 for the range"),
        ("MC5", "nfet_03v3_nvt", 0.42, 0.6, 1, 1, ("sn", "cmsn", "cb", "vss"), (5500, 100),
         "half of a CMFB side, 5 uA: g_m/I_D 7.3, linear over 0.25 V; L 0.6 for the range"),
        ("MC6", "nfet_03v3_nvt", 0.42, 0.6, 1, 1, ("sp", "cmsn", "cb", "vss"), (6250, 100),
         "half of a CMFB side, 5 uA: g_m/I_D 7.3, linear over 0.25 V; L 0.6 for the range"),
        ("MC7", "nfet_03v3_nvt", 0.42, 0.6, 1, 1, ("sr", "vcm", "cb", "vss"), (7000, 100),
         "half of a CMFB side, 5 uA: g_m/I_D 7.3, linear over 0.25 V; L 0.6 for the range"),
        ("MC8", "nfet_03v3_nvt", 0.42, 0.6, 1, 1, ("sr", "vcm", "cb", "vss"), (7750, 100),
         "half of a CMFB side, 5 uA: g_m/I_D 7.3, linear over 0.25 V; L 0.6 for the range"),
        ("M12", "pfet_01v8", 30, 1, 3, 1, ("sr", "vbp_load", "vdda", "vdda"), (8750, -300),
         "30 uA at M5 density: the vcm halves' 20 uA and 10 through M13"),
        ("M13", "pfet_01v8_lvt", 10, 1, 1, 1, ("vss", "vbp_cas", "sr", "vdda"), (8750, -50),
         "holds sr at the V_SD of M5, as M7 does for sn and sp"),
        ("MTC1", "nfet_01v8_lvt", 20, 0.5, 2, 1, ("ca", "vbn_tail", "ta", "vss"), (5500, 500),
         "self cascode, holds MT near the tail's V_DS"),
        ("MT1", "nfet_01v8", 3.2, 0.5, 1, 2, ("ta", "vbn_tail", "vss", "vss"), (5500, 700),
         "CMFB tail 20 uA, 2 reference units"),
        ("MTC2", "nfet_01v8_lvt", 20, 0.5, 2, 1, ("cb", "vbn_tail", "tb", "vss"), (7000, 500),
         "self cascode, holds MT near the tail's V_DS"),
        ("MT2", "nfet_01v8", 3.2, 0.5, 1, 2, ("tb", "vbn_tail", "vss", "vss"), (7000, 700),
         "CMFB tail 20 uA, 2 reference units"),
    ]),
    ("POWER-DOWN", (3250, -420), [], [
        ("MPI", "pfet_01v8", 1, 0.15, 1, 1, ("pdb", "pd", "vdda", "vdda"), (3250, -700),
         "pd inverter"),
        ("MNI", "nfet_01v8", 0.5, 0.15, 1, 1, ("pdb", "pd", "vss", "vss"), (3250, -550),
         "pd inverter"),
        ("MCN1", "nfet_01v8_lvt", 4, 0.15, 1, 1, ("outp", "pd", "vcm", "vss"), (4250, -700),
         "output clamp, lvt gate: 5.7 kOhm at 1.62 V"),
        ("MCP1", "pfet_01v8_lvt", 4, 0.35, 1, 1, ("outp", "pdb", "vcm", "vdda"), (4250, -500),
         "output clamp, lvt gate; L at the lvt minimum"),
        ("MCN2", "nfet_01v8_lvt", 4, 0.15, 1, 1, ("outn", "pd", "vcm", "vss"), (5000, -700),
         "output clamp, lvt gate: 5.7 kOhm at 1.62 V"),
        ("MCP2", "pfet_01v8_lvt", 4, 0.35, 1, 1, ("outn", "pdb", "vcm", "vdda"), (5000, -500),
         "output clamp, lvt gate; L at the lvt minimum"),
    ]),
]


def build():
    return draw("ota", PINS, SECTIONS, pins_at=(-600, -800), pin_names="numbered", flip_labels="all",
                reason_offset=(90, 10), title_size=0.25, note_offset=30)


if __name__ == "__main__":
    main(build)
