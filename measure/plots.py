import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import post
from measure.waves import MeasureError, column, read_table

RUNS = Path("build/signoff")


def run_folder(bench, corner="tt"):
    folder = RUNS / f"bitco.sim.{bench}" / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"no run of {bench} at {corner}: run signoff sim signoff/bitco.toml {bench} --corner {corner}")
    return folder


def netlist(bench, corner="tt"):
    """What the run simulated for the core, read from the cells that signoff wrote beside it."""
    cells = run_folder(bench, corner) / "cells.spice"
    if not cells.is_file():
        raise MeasureError(f"{cells}: no such file")
    return "core extracted, other blocks schematic" if "* ota, extracted by Magic" in cells.read_text() else "schematic"


def finish(figure, path, note):
    figure.text(0.01, 0.01, note, fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)


# SELF-TEST
def selftest(target):
    table = read_table(run_folder("system") / "system.txt")
    t = column(table, "time") * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True, height_ratios=(3, 1))
    top.plot(t, column(table, "v(outp)"), label="outp")
    top.plot(t, column(table, "v(outn)"), label="outn")
    top.set_ylabel("V")
    top.legend(loc="upper right")
    bottom.plot(t, column(table, "v(pd)"), label="pd")
    bottom.plot(t, column(table, "v(st_frame)") + 2.2, label="st_frame")
    bottom.set_yticks([])
    bottom.legend(loc="upper right", fontsize=7)
    bottom.set_xlabel("ns")
    top.set_title("Two self-tests and a mission wake-up, tt")
    finish(figure, target / "selftest.png", f"signoff sim signoff/bitco.toml system --corner tt, {netlist('system')}")


# SETTLING
def settling(target):
    table = read_table(run_folder("settle") / "settle.txt")
    t, vod = column(table, "time"), post.differential(table)
    step = post.edge_after(table, "v(sel0)", 400e-9)
    _, final, _ = post.step_settling(t, vod, step, post.STEP_HOLD)
    after = t > step
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.semilogy((t[after] - step) * 1e9, np.abs(vod[after] - final) / 0.4 * 100)
    axis.axhline(0.1, color="0.5", linestyle="--")
    axis.set_xlim(0, 200)
    axis.set_ylim(1e-4, 200)
    axis.set_xlabel("ns after the step")
    axis.set_ylabel("error, % of 0.4 V")
    axis.set_title("Settling of the 0.4 V differential step, tt")
    finish(figure, target / "settling.png", f"signoff sim signoff/bitco.toml settle --corner tt, {netlist('settle')}")


# LOOP GAIN
def loop(target):
    f, gain = post.loop_gain(run_folder("loop"), "half", "differential")
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    magnitude.semilogx(f, 20 * np.log10(np.abs(gain)))
    magnitude.axhline(0, color="0.5", linestyle="--")
    magnitude.set_ylabel("dB")
    phase.semilogx(f, np.degrees(np.unwrap(np.angle(gain))))
    phase.set_ylabel("deg")
    phase.set_xlabel("Hz")
    magnitude.set_title("Differential loop gain at a feedback factor near 0.5, tt")
    finish(figure, target / "loop.png", f"signoff sim signoff/bitco.toml loop --corner tt, {netlist('loop')}")


PLOTS = {"selftest": selftest, "settling": settling, "loop": loop}


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.plots FOLDER", file=sys.stderr)
        return 2
    target = Path(argv[1])
    target.mkdir(parents=True, exist_ok=True)
    try:
        for plot in PLOTS.values():
            plot(target)
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
