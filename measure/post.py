import os
import sys
from pathlib import Path

import numpy as np

from measure.figures import (crossing_time, decode_frames, mean_over, min_slope_gain_db, phase_margin,
                             rising_edges, settling_time, tian_loop_gain, unity_gain_frequency)
from measure.waves import MeasureError, column, read_table

CLOCK_PERIOD = 10e-9
SETTLE_SHARE = 1e-3
MISSION_SAMPLE = 0.2
OUTPUT_COMMON_MODE = 0.9


def differential(table):
    return column(table, "v(outp)") - column(table, "v(outn)")


def edge_after(table, name, after, rising=True):
    wave = column(table, name)
    return crossing_time(column(table, "time"), wave, wave.max() / 2, rising, after)


def step_settling(t, vod, step, hold):
    """Initial, final and 0.1% settling time of a step at `step`, final taken over the last 20% of hold."""
    initial = mean_over(t, vod, step - 20e-9, step - 1e-9)
    final = mean_over(t, vod, step + 0.8 * hold, step + hold)
    band = SETTLE_SHARE * abs(final - initial)
    return initial, final, settling_time(t, vod, step, final, band, stop=step + hold)


# BENCHES

def settle(folder):
    table = read_table(folder / "settle.txt")
    t, vod = column(table, "time"), differential(table)
    step = edge_after(table, "v(sel0)", 400e-9)
    initial, final, time = step_settling(t, vod, step, 480e-9)
    return {"t_settle_ns": time * 1e9, "step_v": final - initial}


def wake(folder):
    table = read_table(folder / "wake.txt")
    t = column(table, "time")
    release = edge_after(table, "v(pd)", 100e-9, rising=False)
    figures = {}
    for name in ("v(outp)", "v(outn)"):
        wave = column(table, name)
        final = mean_over(t, wave, t[-1] - 100e-9, t[-1])
        figures[name] = settling_time(t, wave, release, final, 1e-3)
    result = {"t_wake_ns": max(figures.values()) * 1e9}
    for name in table:
        if name.startswith("v(xdut.") and name not in ("v(outp)", "v(outn)"):
            wave = column(table, name)
            final = mean_over(t, wave, t[-1] - 100e-9, t[-1])
            band = 0.01 * max(abs(final), 1e-3)
            label = name[len("v(xdut."):-1].replace(".", "_")
            result[f"t_bias_{label}_ns"] = settling_time(t, wave, release, final, band) * 1e9
    return result


def supply_average(folder, name, start, stop):
    table = read_table(folder / name)
    t = column(table, "time")
    return {label: -mean_over(t, column(table, f"i({label})"), start, stop) * 1e6 for label in ("vdda", "vddd")}


def pd(folder):
    current = supply_average(folder, "current.txt", 300e-9, 500e-9)
    return {"i_vdda_ua": current["vdda"], "i_vddd_ua": current["vddd"],
            "i_total_ua": current["vdda"] + current["vddd"]}


def supply(folder):
    current = supply_average(folder, "current.txt", 300e-9, 500e-9)
    return {"i_vdda_ua": current["vdda"], "i_vddd_ua": current["vddd"]}


def dcgain(folder):
    table = read_table(folder / "dcgain.txt")
    vid = column(table, "v(ginp)") - column(table, "v(ginn)")
    return {"gain_db": min_slope_gain_db(vid, differential(table), 0.8)}


def injection(table, side):
    """Differential voltage or current of the probe pair, as complex numbers."""
    def pair(name):
        p = column(table, f"{name}p_re") + 1j * column(table, f"{name}p_im")
        n = column(table, f"{name}n_re") + 1j * column(table, f"{name}n_im")
        return p - n if side == "differential" else (p + n) / 2
    return pair


def loop_gain(folder, prefix, side):
    voltage = injection(read_table(folder / f"{prefix}_v.txt"), side)
    current = injection(read_table(folder / f"{prefix}_i.txt"), side)
    f = column(read_table(folder / f"{prefix}_v.txt"), "frequency")
    return f, tian_loop_gain(voltage("va"), voltage("vb"), current("in"), current("ib"))


def loop(folder):
    result = {}
    for prefix, name in (("half", "pm_deg"), ("unity", "pm_unity_deg")):
        f, gain = loop_gain(folder, prefix, "differential")
        result[name] = phase_margin(f, gain)
        result[name.replace("pm", "fc_mhz").replace("_deg", "")] = unity_gain_frequency(f, gain) / 1e6
    return result


def cmloop(folder):
    f, gain = loop_gain(folder, "cm", "common")
    return {"pm_deg": phase_margin(f, gain), "fc_mhz": unity_gain_frequency(f, gain) / 1e6,
            "dc_gain_db": 20 * np.log10(abs(gain[0]))}


def ac(folder):
    table = read_table(folder / "ac.txt")
    f = column(table, "frequency")
    gain = column(table, "vod_re") + 1j * column(table, "vod_im")
    return {"ugf_mhz": unity_gain_frequency(f, gain) / 1e6, "a0_db": 20 * np.log10(abs(gain[0]))}


def system(folder):
    table = read_table(folder / "system.txt")
    t, vod = column(table, "time"), differential(table)
    clk = column(table, "v(clk)")
    threshold = clk.max() / 2
    frames = decode_frames(t, clk, column(table, "v(st_frame)"), column(table, "v(st_sdo)"), threshold)
    steps = [edge for edge in rising_edges(t, column(table, "v(sel0)"), threshold)
             if np.interp(edge, t, column(table, "v(sel1)")) > threshold]
    if len(frames) != len(steps) or not steps:
        raise MeasureError(f"{len(frames)} frames for {len(steps)} steps")
    clock_edges = rising_edges(t, clk, threshold)
    figures = {name: [] for name in ("pass", "count", "error_pct", "count_error_clk", "t_zero_ns", "kick_mv")}
    for (count, passed), step in zip(frames, steps):
        clock = clock_edges[clock_edges < step][-1]
        initial = mean_over(t, vod, step - 10e-9, step - 1e-9)
        final = mean_over(t, vod, step + 440e-9, step + 480e-9)
        error = abs(np.interp(step + 100e-9, t, vod) - final) / abs(final - initial)
        zero = crossing_time(t, vod, 0.0, rising=False, after=step) - clock
        enabled = clock_edges[(clock_edges > step - 40e-9) & (clock_edges < clock - 1e-9)]
        kicks = [abs(np.interp(edge + 1e-9, t, wave) - np.interp(edge - 0.2e-9, t, wave))
                 for edge in enabled for wave in (column(table, "v(outp)"), column(table, "v(outn)"))]
        figures["pass"].append(passed)
        figures["count"].append(count)
        figures["error_pct"].append(100 * error)
        figures["count_error_clk"].append(abs(count * CLOCK_PERIOD - zero) / CLOCK_PERIOD)
        figures["t_zero_ns"].append(zero * 1e9)
        figures["kick_mv"].append(1e3 * max(kicks) if kicks else float("nan"))
    result = {"pass": min(figures["pass"]), "count": max(figures["count"])}
    for name in ("error_pct", "count_error_clk", "kick_mv"):
        result[name] = max(figures[name])
    for number, values in enumerate(zip(*figures.values()), start=1):
        for name, value in zip(figures, values):
            result[f"{name}_{number}"] = value
    sample = mean_over(t, vod, t[-1] - 50e-9, t[-1])
    result["mission_error_pct"] = 100 * abs(sample - MISSION_SAMPLE) / MISSION_SAMPLE
    return result


def startup(folder):
    table = read_table(folder / "startup.txt")
    t = column(table, "time")
    common = (column(table, "v(outp)") + column(table, "v(outn)")) / 2
    return {"vocm_error_mv": 1e3 * abs(mean_over(t, common, t[-1] - 50e-9, t[-1]) - OUTPUT_COMMON_MODE),
            "vod_mv": 1e3 * mean_over(t, differential(table), t[-1] - 50e-9, t[-1])}


BENCHES = {"settle": settle, "wake": wake, "pd": pd, "supply": supply, "dcgain": dcgain, "loop": loop,
           "cmloop": cmloop, "ac": ac, "system": system, "startup": startup}


def report(figures):
    lines = []
    for name, value in figures.items():
        for item in value if isinstance(value, list) else [value]:
            if not np.isfinite(item):
                raise MeasureError(f"{name} is not finite")
            lines.append(f"{name} = {item:.6g}")
    return lines


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m measure.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        print("\n".join(report(BENCHES[argv[1]](folder))))
    except MeasureError as error:
        print(f"measure: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
