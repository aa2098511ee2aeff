import csv
import subprocess
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import post
from measure.sweeps import SweepError, commit, limit
from measure.waves import MeasureError, column, read_table

RUNS = Path("build/signoff")
OFFSET_SAMPLES = Path("doc/runs/offset200.csv")
LAYOUT_GDS = Path("build/layout/ota.gds")
# What drew each image: written beside the images, read by the datasheet for its captions
RECORD = "figures.csv"
RECORD_FIELDS = ("image", "command", "sources", "netlist")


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


def sim_run(bench, sources):
    return {"command": f"signoff sim signoff/bitco.toml {bench} --corner tt", "sources": sources,
            "netlist": netlist(bench)}


def finish(figure, path, run):
    lines = textwrap.wrap(f"{run['command']}, {run['sources']}, {run['netlist']}", int(16 * figure.get_figwidth()))
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03 * len(lines), 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return run


# SELF-TEST
def selftest(target, sources):
    run = sim_run("system", sources)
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
    return finish(figure, target / "selftest.png", run)


# SETTLING
def settling(target, sources):
    run = sim_run("settle", sources)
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
    return finish(figure, target / "settling.png", run)


# LOOP GAIN
def loop(target, sources):
    run = sim_run("loop", sources)
    f, gain = post.loop_gain(run_folder("loop"), "half", "differential")
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    magnitude.semilogx(f, 20 * np.log10(np.abs(gain)))
    magnitude.axhline(0, color="0.5", linestyle="--")
    magnitude.set_ylabel("dB")
    phase.semilogx(f, np.degrees(np.unwrap(np.angle(gain))))
    phase.set_ylabel("deg")
    phase.set_xlabel("Hz")
    magnitude.set_title("Differential loop gain at a feedback factor near 0.5, tt")
    return finish(figure, target / "loop.png", run)


# WAKE-UP
WAKE_WINDOW = (-50e-9, 400e-9)
WAKE_BAND_MV = 1.0


def wake(target, sources):
    run = sim_run("wake", sources)
    folder = run_folder("wake")
    table = read_table(folder / "wake.txt")
    t = column(table, "time")
    release = post.edge_after(table, "v(pd)", 100e-9, rising=False)
    t_wake = post.wake(folder)["t_wake_ns"]
    shown = (t >= release + WAKE_WINDOW[0]) & (t <= release + WAKE_WINDOW[1])
    ns = (t[shown] - release) * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.5, 5), sharex=True)
    for name in table:
        if name.startswith("v(xdut."):
            top.plot(ns, column(table, name)[shown], linewidth=0.8, label=name[len("v(xdut.xamp."):-1])
    for name in ("v(outp)", "v(outn)"):
        wave = column(table, name)
        final = post.mean_over(t, wave, t[-1] - 100e-9, t[-1])
        top.plot(ns, wave[shown], linewidth=1.5, label=name[2:-1])
        bottom.semilogy(ns, np.maximum(np.abs(wave[shown] - final) * 1e3, 1e-4), label=name[2:-1])
    top.set_ylabel("V")
    top.legend(loc="center right", fontsize=6)
    bottom.axhline(WAKE_BAND_MV, color="0.5", linestyle="--")
    for axis in (top, bottom):
        axis.axvline(t_wake, color="0.5", linestyle=":")
    bottom.set_ylim(1e-3, 1e3)
    bottom.set_ylabel("output error, mV")
    bottom.set_xlabel("ns after power-down release")
    bottom.legend(loc="upper right", fontsize=7)
    top.set_title(f"Wake-up into unity feedback, tt: both outputs within 1 mV at {t_wake:.1f} ns", fontsize=10)
    return finish(figure, target / "wake.png", run)


# DC TRANSFER
def transfer(target, sources):
    run = sim_run("dcgain", sources)
    table = read_table(run_folder("dcgain") / "dcgain.txt")
    vod, order, gain = post.transfer(table)
    vid = (column(table, "v(ginp)") - column(table, "v(ginn)"))[order]
    slope = np.gradient(vod, vid)
    rising = slope > 0
    try:
        _, bound = limit("dc_gain")
    except SweepError as error:
        raise MeasureError(str(error)) from None
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5))
    top.plot(vid * 1e6, vod)
    top.axhspan(-post.SWING_EDGE, post.SWING_EDGE, color="0.92")
    top.set_xlabel("gate differential, uV")
    top.set_ylabel("output differential, V")
    bottom.plot(vod[rising], 20 * np.log10(slope[rising]))
    bottom.axvspan(-post.SWING_EDGE, post.SWING_EDGE, color="0.92")
    bottom.axhline(gain, color="0.5", linestyle=":", label=f"smallest inside +-{post.SWING_EDGE:g} V")
    bottom.axhline(bound, color="0.5", linestyle="--", label="limit")
    bottom.set_xlabel("output differential, V")
    bottom.set_ylabel("slope, dB")
    bottom.legend(loc="lower center", fontsize=7)
    top.set_title(f"Open-loop DC transfer, tt: smallest slope {gain:.1f} dB over +-{post.SWING_EDGE:g} V",
                  fontsize=10)
    return finish(figure, target / "transfer.png", run)


# OFFSET HISTOGRAM
def read_samples(path):
    """The `# key = value` lines and the columns of a sweep's samples file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; run make offset200")
    lines = path.read_text().splitlines()
    header = {}
    while lines and lines[0].startswith("#"):
        key, equals, value = lines.pop(0)[1:].partition("=")
        if not equals:
            raise MeasureError(f"{path}: unread header line")
        header[key.strip()] = value.strip()
    records = list(csv.DictReader(lines))
    if not records:
        raise MeasureError(f"{path}: no samples")
    try:
        columns = {name: np.array([float(record[name]) for record in records]) for name in records[0]}
    except (TypeError, ValueError):
        raise MeasureError(f"{path}: unreadable value") from None
    if not all(np.all(np.isfinite(values)) for values in columns.values()):
        raise MeasureError(f"{path}: value that is not finite")
    return header, columns


def offset(target, sources):
    header, columns = read_samples(OFFSET_SAMPLES)
    missing = [key for key in ("command", "started", "netlist") if key not in header]
    if missing or " on " not in header.get("started", ""):
        raise MeasureError(f"{OFFSET_SAMPLES}: no {', '.join(missing) or 'commit'} in its header")
    if "vos_mv" not in columns:
        raise MeasureError(f"{OFFSET_SAMPLES}: no vos_mv column")
    vos = columns["vos_mv"]
    mean, sigma = vos.mean(), vos.std(ddof=1)
    try:
        _, bound = limit("offset")
    except SweepError as error:
        raise MeasureError(str(error)) from None
    run = {"command": header["command"], "sources": header["started"].split(" on ", 1)[1], "netlist": header["netlist"]}
    figure, axis = plt.subplots(figsize=(6.5, 3.5))
    counts, edges, _ = axis.hist(vos, bins=20, color="0.7", edgecolor="0.3")
    x = np.linspace(edges[0], edges[-1], 200)
    axis.plot(x, vos.size * (edges[1] - edges[0]) * np.exp(-0.5 * ((x - mean) / sigma) ** 2) / (sigma * np.sqrt(2 * np.pi)))
    axis.set_xlabel("input-referred offset, mV")
    axis.set_ylabel("samples")
    axis.set_title(f"Offset of {vos.size} mismatch samples, tt: mean {mean:.2f}, sigma {sigma:.2f} mV "
                   f"(limit {bound:g} mV)", fontsize=10)
    return finish(figure, target / "offset.png", run)


# LAYOUT
def layout(target, sources):
    path = target / "layout.png"
    if not LAYOUT_GDS.is_file():
        raise MeasureError(f"{LAYOUT_GDS}: no such file; run make layout")
    path.unlink(missing_ok=True)
    drawn = subprocess.run(["klayout", "-zz", "-r", "layout/png.py", "-rd", f"gds={LAYOUT_GDS}", "-rd", f"png={path}"],
                           capture_output=True, text=True)
    if drawn.returncode != 0 or not path.is_file():
        raise MeasureError(f"klayout exited with {drawn.returncode}: {drawn.stderr.strip()[-400:] or 'no message'}")
    return {"command": "make layout-png", "sources": sources, "netlist": "drawn core (layout/ota.tcl through Magic)"}


PLOTS = {"selftest.png": selftest, "settling.png": settling, "loop.png": loop, "wake.png": wake,
         "transfer.png": transfer, "offset.png": offset, "layout.png": layout}


# RECORD
def read_record(target):
    """What drew each image in TARGET, by image name."""
    path = Path(target) / RECORD
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != list(RECORD_FIELDS):
            raise MeasureError(f"{path}: columns are not {', '.join(RECORD_FIELDS)}")
        runs = {}
        for entry in reader:
            if not all(entry[field] for field in RECORD_FIELDS):
                raise MeasureError(f"{path}: empty field for {entry['image'] or 'an image'}")
            runs[entry["image"]] = entry
    return runs


def write_record(target, drawn):
    """Entries of the images drawn now replace theirs; the others are kept."""
    path = Path(target) / RECORD
    runs = read_record(target) if path.is_file() else {}
    runs.update({image: {"image": image, **run} for image, run in drawn.items()})
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, RECORD_FIELDS, lineterminator="\n")
        writer.writeheader()
        for image in sorted(runs):
            writer.writerow(runs[image])


def main(argv):
    if len(argv) < 2 or any(name not in PLOTS for name in argv[2:]):
        print(f"usage: python3 -m measure.plots FOLDER [{'|'.join(PLOTS)}]...", file=sys.stderr)
        return 2
    target = Path(argv[1])
    target.mkdir(parents=True, exist_ok=True)
    try:
        sources = commit()
        for image in argv[2:] or PLOTS:
            write_record(target, {image: PLOTS[image](target, sources)})
    except (MeasureError, subprocess.CalledProcessError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
