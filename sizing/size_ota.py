import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = PDK_ROOT + "/sky130A/libs.tech/combined/sky130.lib.spice"
KIT_INIT = Path(PDK_ROOT, "sky130A/libs.tech/ngspice/spinit")

# The probes fix every V_DS, so supply and passives drop out: ff_hot stands for
# ff_hot_low_supply too.
CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ff_hot": ("ff", 85), "sf_hot_low_supply": ("sf", 85)}

# DEVICES AT THEIR WORKING POINTS
# name: model, W, L, nf, drain current, |V_DS|, |V_SB|
DEVICES = {
    "M1": ("nfet_01v8_lvt", 48, 0.75, 6, 45e-6, 0.15, 0.29),
    "M3": ("nfet_01v8", 120, 0.75, 12, 90e-6, 0.45, 0.45),
    "M3E": ("nfet_01v8", 120, 0.75, 12, 90e-6, 0.25, 0.45),  # M3 at the low output edge
    "M5": ("pfet_01v8", 80, 1, 8, 77e-6, 0.25, 0),
    "M7": ("pfet_01v8_lvt", 160, 1, 16, 90e-6, 0.3, 0.25),
    "M9": ("nfet_01v8", 3.2, 0.5, 1, 10.5e-6, 0.25, 0),
    "M10": ("nfet_01v8", 1.4, 1, 1, 10.5e-6, 0.9, 0.29),
    "MC": ("nfet_05v0_nvt", 2.4, 3.4, 1, 5e-6, 1.1, 0.42),
    "M7X": ("pfet_01v8_lvt", 4, 1, 1, 20e-6, 0.9, 0),
}


def probe(devices, corner):
    """Sweep V_GS of every device at its own V_DS and V_SB; return the curves of each."""
    process, temp = CORNERS[corner]
    lines = [f"probe {corner}", f".lib {LIB} {process}", f".temp {temp}",
             ".option num_threads=1", "vsweep vg 0 0", "vb nb 0 2.0"]
    saves = []
    for i, (model, w, l, nf, _, vds, vsb) in enumerate(devices):
        inst = f"m.x{i}.msky130_fd_pr__{model}"
        if model.startswith("n"):
            lines += [f"vs{i} s{i} 0 {vsb}", f"vd{i} d{i} s{i} {vds}", f"eg{i} g{i} s{i} vg 0 1",
                      f"x{i} d{i} g{i} s{i} 0 sky130_fd_pr__{model} W={w} L={l} nf={nf}"]
        else:
            lines += [f"vs{i} s{i} 0 {2.0 - vsb}", f"vd{i} s{i} d{i} {vds}", f"eg{i} s{i} g{i} vg 0 1",
                      f"x{i} d{i} g{i} s{i} nb sky130_fd_pr__{model} W={w} L={l} nf={nf}"]
        saves += [f"@{inst}[{p}]" for p in ("id", "gm", "gds", "vdsat")]
    with tempfile.TemporaryDirectory() as run:
        table = Path(run) / "probe.txt"
        lines += [".control", "set num_threads=1", "set wr_singlescale",
                  "save " + " ".join(saves), "dc vsweep -0.4 1.8 0.002",
                  f"wrdata {table} " + " ".join(saves), ".endc", ".end"]
        deck = Path(run) / "probe.sp"
        deck.write_text("\n".join(lines) + "\n")

        # Without the kit's compatibility mode ngspice bins a device on its total width, not
        # on W/nf, and can pick another model bin for a device with fingers.
        Path(run, ".spiceinit").write_text(KIT_INIT.read_text())
        result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=run, capture_output=True, text=True)
        log = result.stdout + result.stderr
        if result.returncode != 0 or "Compatibility modes selected: hs" not in log:
            raise RuntimeError(f"probe at {corner}: ngspice failed or ran without the kit's compatibility mode\n{log[-2000:]}")
        data = np.loadtxt(table)
    curves = []
    for i in range(len(devices)):
        block = np.abs(data[:, 1 + 4 * i: 5 + 4 * i])
        curves.append(dict(vgs=data[:, 0], id=block[:, 0], gm=block[:, 1],
                           gds=block[:, 2], vdsat=block[:, 3]))
    return curves


def at_current(curve, current):
    """Operating point where the swept drain current meets the target."""
    order = np.argsort(curve["id"])
    return {k: float(np.interp(current, curve["id"][order], v[order])) for k, v in curve.items()}


def main():
    names = list(DEVICES)
    points = {}
    for corner in CORNERS:
        curves = probe([DEVICES[n] for n in names], corner)
        points[corner] = {n: at_current(c, DEVICES[n][4]) for n, c in zip(names, curves)}

    width = max(len(c) for c in CORNERS) + 2
    print("device  size (W/L nf)       figure" + " " * 22 + "".join(f"{c:>{width}}" for c in CORNERS))
    rows = [
        ("M1", "g_m a side (mS)", lambda p: 2e3 * p["M1"]["gm"]),
        ("M1", "V_GS1, cs = 0.9 - V_GS1", lambda p: p["M1"]["vgs"]),
        ("M1", "V_DSAT1", lambda p: p["M1"]["vdsat"]),
        ("M3", "V_DSAT3 (<= 0.12)", lambda p: p["M3"]["vdsat"]),
        ("M3", "g_m r_o", lambda p: p["M3"]["gm"] / p["M3"]["gds"]),
        ("M3E", "V_DSAT3, V_DS3 0.25", lambda p: p["M3E"]["vdsat"]),
        ("M3E", "g_m r_o, V_DS3 0.25", lambda p: p["M3E"]["gm"] / p["M3E"]["gds"]),
        ("M10", "V_GS10 - V_GS3 - V_DSAT1", lambda p: p["M10"]["vgs"] - p["M3"]["vgs"] - p["M1"]["vdsat"]),
        ("M5", "V_DSAT5", lambda p: p["M5"]["vdsat"]),
        ("M7", "V_DSAT7", lambda p: p["M7"]["vdsat"]),
        ("M7", "V_DSAT5 + V_DSAT7 (<= 0.42)", lambda p: p["M5"]["vdsat"] + p["M7"]["vdsat"]),
        ("M7X", "V_SD5 = V_SG7X - V_SG7", lambda p: p["M7X"]["vgs"] - p["M7"]["vgs"]),
        ("M9", "V_DSAT9 (<= 0.12)", lambda p: p["M9"]["vdsat"]),
        ("M9", "cs - V_DSAT9", lambda p: 0.9 - p["M1"]["vgs"] - p["M9"]["vdsat"]),
        ("MC", "g_m/I_D of a CMFB half (1/V)", lambda p: p["MC"]["gm"] / DEVICES["MC"][4]),
        ("MC", "V_GS of a CMFB half", lambda p: p["MC"]["vgs"]),
    ]
    for name, label, figure in rows:
        model, w, l, nf = DEVICES[name][:4]
        size = f"{w:g}/{l:g} nf={nf}"
        print(f"{name:7s} {size:19s} {label:28s}" + "".join(f"{figure(points[c]):{width}.3f}" for c in CORNERS))


if __name__ == "__main__":
    main()
