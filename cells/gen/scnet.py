from schematic import draw, main

PINS = [
    ("vdda", "inout"),
    ("vss", "inout"),
    ("vcm", "in"),
    ("vinp", "in"),
    ("vinn", "in"),
    ("vrefp", "in"),
    ("vrefn", "in"),
    ("ginp", "inout"),
    ("ginn", "inout"),
    ("outp", "inout"),
    ("outn", "inout"),
    ("rst_cf", "in"),
    ("sel1", "in"),
    ("sel0", "in"),
    ("pd", "in"),
]

# Transistor row: name, model, W, L, nf, mult, (drain, gate, source, bulk), (x, y), reason
# Capacitor row: name, model, W, L, MF, (c0, c1), (x, y), reason
# Standard cell row: name, cell, (inputs, output), (x, y), reason
SECTIONS = [
    ("CAPACITORS", (0, -200), [], [
        ("Cinp", "cap_mim_m3_1", 22.2, 22.2, 1, ("ginn", "bp"), (0, 0),
         "Cin, 1.000 pF at tt (2 fF/um2 area + 0.19 fF/um edge); bottom plate c1 on the driven node, top plate c0 on the gate"),
        ("Cfp", "cap_mim_m3_1", 22.2, 22.2, 1, ("ginn", "outp"), (600, 0),
         "Cf, matches Cin for a gain of one; bottom plate c1 on the output, top plate c0 on the gate"),
        ("Cinn", "cap_mim_m3_1", 22.2, 22.2, 1, ("ginp", "bn"), (0, 300),
         "Cin, 1.000 pF at tt (2 fF/um2 area + 0.19 fF/um edge); bottom plate c1 on the driven node, top plate c0 on the gate"),
        ("Cfn", "cap_mim_m3_1", 22.2, 22.2, 1, ("ginp", "outn"), (600, 300),
         "Cf, matches Cin for a gain of one; bottom plate c1 on the output, top plate c0 on the gate"),
    ]),
    ("FEEDBACK RESET", (1200, -200), [], [
        ("Mrstp_n", "nfet_01v8_lvt", 24, 0.15, 4, 1, ("outp", "g_rst", "ginn", "vss"), (1200, 0),
         "lvt, 0.88 kOhm with its pair at 0.9 V, ss 1.62 V -40 C; no native here since an output can fall to 0 V"),
        ("Mrstp_p", "pfet_01v8_lvt", 24, 0.35, 4, 1, ("ginn", "g_rstb", "outp", "vdda"), (1200, 150),
         "lvt at its minimum L, same width as the nmos; the pair leaves -6.9 fC on each gate at tt, equal on both sides"),
        ("Mrstn_n", "nfet_01v8_lvt", 24, 0.15, 4, 1, ("outn", "g_rst", "ginp", "vss"), (1200, 300),
         "lvt, 0.88 kOhm with its pair at 0.9 V, ss 1.62 V -40 C; no native here since an output can fall to 0 V"),
        ("Mrstn_p", "pfet_01v8_lvt", 24, 0.35, 4, 1, ("ginp", "g_rstb", "outn", "vdda"), (1200, 450),
         "lvt at its minimum L, same width as the nmos; the pair leaves -6.9 fC on each gate at tt, equal on both sides"),
    ]),
    ("P-SIDE BOTTOM PLATE", (0, 600), [], [
        ("Msigp_n", "nfet_01v8_lvt", 24, 0.15, 4, 1, ("vinp", "g_sig", "bp", "vss"), (0, 800),
         "lvt transmission gate, 0.88 kOhm worst (0.9 V, ss 1.62 V -40 C); vinp may sit anywhere while deselected"),
        ("Msigp_p", "pfet_01v8_lvt", 24, 0.35, 4, 1, ("bp", "g_sigb", "vinp", "vdda"), (0, 950),
         "lvt at its minimum L, pairs with the nmos for a flat resistance"),
        ("Mcmp", "nfet_03v3_nvt", 6, 0.5, 2, 1, ("vcm", "g_cm", "bp", "vss"), (600, 800),
         "native 6/0.5, 0.46 kOhm at 1.0 V ss 1.62 V -40 C; both ends stay at 0.7 V or more, pd included"),
        ("Mnegp", "nfet_03v3_nvt", 6, 0.5, 2, 1, ("vrefn", "g_neg", "bp", "vss"), (1200, 800),
         "native 6/0.5, 0.46 kOhm at 1.0 V ss 1.62 V -40 C; both ends stay at 0.7 V or more, pd included"),
        ("Mposp", "nfet_03v3_nvt", 6, 0.5, 2, 1, ("vrefp", "g_pos", "bp", "vss"), (1800, 800),
         "native 6/0.5, 0.46 kOhm at 1.0 V ss 1.62 V -40 C; both ends stay at 0.7 V or more, pd included"),
    ]),
    ("N-SIDE BOTTOM PLATE", (0, 1200), [], [
        ("Msign_n", "nfet_01v8_lvt", 24, 0.15, 4, 1, ("vinn", "g_sig", "bn", "vss"), (0, 1400),
         "lvt transmission gate, 0.88 kOhm worst (0.9 V, ss 1.62 V -40 C); vinn may sit anywhere while deselected"),
        ("Msign_p", "pfet_01v8_lvt", 24, 0.35, 4, 1, ("bn", "g_sigb", "vinn", "vdda"), (0, 1550),
         "lvt at its minimum L, pairs with the nmos for a flat resistance"),
        ("Mcmn", "nfet_03v3_nvt", 6, 0.5, 2, 1, ("vcm", "g_cm", "bn", "vss"), (600, 1400),
         "native 6/0.5, 0.46 kOhm at 1.0 V ss 1.62 V -40 C; both ends stay at 0.7 V or more, pd included"),
        ("Mnegn", "nfet_03v3_nvt", 6, 0.5, 2, 1, ("vrefp", "g_neg", "bn", "vss"), (1200, 1400),
         "native 6/0.5, 0.46 kOhm at 1.0 V ss 1.62 V -40 C; both ends stay at 0.7 V or more, pd included"),
        ("Mposn", "nfet_03v3_nvt", 6, 0.5, 2, 1, ("vrefn", "g_pos", "bn", "vss"), (1800, 1400),
         "native 6/0.5, 0.46 kOhm at 1.0 V ss 1.62 V -40 C; both ends stay at 0.7 V or more, pd included"),
    ]),
    ("SELECT DECODE", (0, 1800), [], [
        ("xsel1_b", "inv_1", ("sel1", "sel1_b"), (0, 2000),
         "1x, logic load only"),
        ("xsel0_b", "inv_1", ("sel0", "sel0_b"), (0, 2100),
         "1x, logic load only"),
        ("xpd_b", "inv_1", ("pd", "pd_b"), (0, 2200),
         "1x, logic load only"),
        ("xdec_sig", "nand3_1", ("sel1_b", "sel0_b", "pd_b", "req_sig_b"), (300, 2000),
         "1x, logic load only"),
        ("xdec_cm", "a21oi_1", ("sel1_b", "sel0", "pd", "req_cm_b"), (300, 2200),
         "1x; pd forces vcm"),
        ("xdec_neg", "nand3_1", ("sel1", "sel0_b", "pd_b", "req_neg_b"), (300, 2400),
         "1x, logic load only"),
        ("xdec_pos", "nand3_1", ("sel1", "sel0", "pd_b", "req_pos_b"), (300, 2600),
         "1x, logic load only"),
    ]),
    ("BREAK BEFORE MAKE", (700, 1800), [
        "A switch turns on only once the gates of the other three read off at the end of their drive chains.",
    ], [
        ("xbbm_sig", "nor4_1", ("req_sig_b", "on_cm", "on_neg", "on_pos", "en_sig"), (800, 2000),
         "1x, drives one buffer"),
        ("xbbm_cm", "nor4_1", ("req_cm_b", "on_sig", "on_neg", "on_pos", "en_cm"), (800, 2200),
         "1x, drives one buffer"),
        ("xbbm_neg", "nor4_1", ("req_neg_b", "on_sig", "on_cm", "on_pos", "en_neg"), (800, 2400),
         "1x, drives one buffer"),
        ("xbbm_pos", "nor4_1", ("req_pos_b", "on_sig", "on_cm", "on_neg", "en_pos"), (800, 2600),
         "1x, drives one buffer"),
    ]),
    ("GATE DRIVERS", (1200, 1800), [], [
        ("xdrv_sig", "buf_2", ("en_sig", "g_sig"), (1200, 2000),
         "2x, two 24 um lvt gates"),
        ("xdrv_sigb", "inv_4", ("g_sig", "g_sigb"), (1400, 2000),
         "4x, two 24/0.35 pmos gates"),
        ("xfb_sig", "inv_1", ("g_sigb", "on_sig"), (1600, 2000),
         "reads the later pmos gate"),
        ("xdrv_cm", "buf_2", ("en_cm", "g_cm"), (1200, 2200),
         "2x, two native gates"),
        ("xfb_cm", "buf_1", ("g_cm", "on_cm"), (1600, 2200),
         "delay past the native threshold"),
        ("xdrv_neg", "buf_2", ("en_neg", "g_neg"), (1200, 2400),
         "2x, two native gates"),
        ("xfb_neg", "buf_1", ("g_neg", "on_neg"), (1600, 2400),
         "delay past the native threshold"),
        ("xdrv_pos", "buf_2", ("en_pos", "g_pos"), (1200, 2600),
         "2x, two native gates"),
        ("xfb_pos", "buf_1", ("g_pos", "on_pos"), (1600, 2600),
         "delay past the native threshold"),
    ]),
    ("RESET DRIVER", (2000, 1800), [], [
        ("xrst_req", "or2_1", ("rst_cf", "pd", "rst_on"), (2000, 2000),
         "1x, drives two inverters; pd forces the reset"),
        ("xdrv_rst", "buf_2", ("rst_on", "g_rst"), (2300, 2000),
         "2x, two 24 um lvt gates"),
        ("xdrv_rstb", "inv_2", ("rst_on", "g_rstb"), (2300, 2200),
         "2x, one stage against two, edges near aligned"),
    ]),
]


def build():
    return draw("scnet", PINS, SECTIONS, pins_at=(-400, 0), pin_names="net", flip_labels="left",
                reason_offset=(40, -60), title_size=0.4, note_offset=40, cell_supply=("vss", "vdda"))


if __name__ == "__main__":
    main(build)
