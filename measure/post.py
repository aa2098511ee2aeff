import os
import sys
from pathlib import Path

import numpy as np

from measure.figures import (crossing_indices, crossing_time, decode_frames, mean_over, min_slope_gain_db, phase_margin,
                             rising_edges, settling_time, tian_loop_gain, unity_gain_frequency, value_at)
from measure.waves import MeasureError, column, read_table

CLOCK_PERIOD = 10e-9
SETTLE_SHARE = 1e-3
MISSION_SAMPLE = 0.2
TEST_STEP = 0.4
STEP_HOLD = 480e-9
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
    initial, final, time = step_settling(t, vod, step, STEP_HOLD)
    if abs(final - initial) < TEST_STEP / 2:
        raise MeasureError(f"step of {final - initial:.4g} V, not the {TEST_STEP:.4g} V test step")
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
        if name.startswith("v(xdut."):
            wave = column(table, name)
            final = mean_over(t, wave, t[-1] - 100e-9, t[-1])
            band = 0.01 * max(abs(final), 1e-3)
            label = name[len("v(xdut."):-1].replace(".", "_")
            result[f"t_bias_{label}_ns"] = settling_time(t, wave, release, final, band) * 1e9
    return result


def source_average(folder, name, labels, start, stop):
    """Mean current in A that each source in labels drives out of its positive terminal."""
    table = read_table(folder / name)
    t = column(table, "time")
    return {label: -mean_over(t, column(table, f"i({label})"), start, stop) for label in labels}


def supply_average(folder, name, start, stop):
    return {label: current * 1e6 for label, current in source_average(folder, name, ("vdda", "vddd"), start, stop).items()}


# The controller's gate passes the clock while rst_n is low, then stops it with the controller in reset.
PD_WINDOW = (100e-9, 200e-9)
RELEASE_EDGES = 2


def controller_settled(folder, start, stop):
    """Fails unless clk runs through the window while the controller's gated clock, having passed the
    release edges before it, stays low, and pd and rst_cf stay high with cmp_en low."""
    table = read_table(folder / "controller.txt")
    t = column(table, "time")
    clk = column(table, "v(clk)")
    level = clk.max() / 2
    inside = (t >= start) & (t <= stop)
    if not inside.any():
        raise MeasureError(f"no samples from {start:.4g} to {stop:.4g} s")
    clock_edges = rising_edges(t, clk, level)
    if np.count_nonzero((clock_edges >= start) & (clock_edges <= stop)) < round((stop - start) / CLOCK_PERIOD) - 1:
        raise MeasureError("clk does not run through the window")
    gated = rising_edges(t, column(table, "v(xctrl.gclk)"), level)
    if np.count_nonzero(gated < start) < RELEASE_EDGES:
        raise MeasureError(f"{np.count_nonzero(gated < start)} gated clock edges before the window, fewer than the release takes")
    if np.any(gated >= start) or column(table, "v(xctrl.gclk)")[inside].max() > level:
        raise MeasureError("the gated clock still runs in the window")
    for name, high in (("v(pd)", True), ("v(rst_cf)", True), ("v(cmp_en)", False)):
        wave = column(table, name)[inside]
        if (wave.min() < level) if high else (wave.max() > level):
            raise MeasureError(f"{name} leaves its power-down level in the window")


# Below this vddd the controller and the bench's clock are off and only the analog side is checked.
VDDD_OFF = 0.1


def analog_held(folder, start, stop):
    """Fails unless pd and rst_cf stay high on the vdda side of the shifters through the window.
    Returns the mean vddd there."""
    table = read_table(folder / "analog.txt")
    t = column(table, "time")
    inside = (t >= start) & (t <= stop)
    if not inside.any():
        raise MeasureError(f"no samples from {start:.4g} to {stop:.4g} s")
    level = column(table, "v(vdda)")[inside].min() / 2
    for name in ("v(xdut.pd_a)", "v(xdut.rst_cf_a)"):
        if column(table, name)[inside].min() < level:
            raise MeasureError(f"{name} leaves its power-down level in the window")
    return mean_over(t, column(table, "v(vddd)"), start, stop)


def pd(folder):
    """Each supply's current and their sum, and the current into the vcm pin (positive into the IP)."""
    if analog_held(folder, *PD_WINDOW) > VDDD_OFF:
        controller_settled(folder, *PD_WINDOW)
    current = source_average(folder, "current.txt", ("vdda", "vddd", "vcm_src"), *PD_WINDOW)
    return {"i_vdda_ua": current["vdda"] * 1e6, "i_vddd_ua": current["vddd"] * 1e6,
            "i_total_ua": (current["vdda"] + current["vddd"]) * 1e6, "i_vcm_na": current["vcm_src"] * 1e9}


def supply(folder):
    current = supply_average(folder, "current.txt", 300e-9, 500e-9)
    return {"i_vdda_ua": current["vdda"], "i_vddd_ua": current["vddd"]}


STACK = {"m1": "xm1a.msky130_fd_pr__nfet_01v8_lvt", "m3": "xm3.msky130_fd_pr__nfet_01v8",
         "m5": "xm5.msky130_fd_pr__pfet_01v8", "m7": "xm7.msky130_fd_pr__pfet_01v8_lvt",
         "m9": "xm9.msky130_fd_pr__nfet_01v8"}
# V_DS of one side's stack from the core's labelled nets, which the extracted core keeps
STACK_NODES = {"m1": ("xamp.xota.xn", "xamp.xota.cs"), "m3": ("outn", "xamp.xota.xn"),
               "m5": ("vdda", "xamp.xota.sn"), "m7": ("xamp.xota.sn", "outn"), "m9": ("xamp.xota.cs", None)}
SWING_EDGE = 0.4


def transfer(table):
    """Gate and output differential voltages, sorted by the output, and the smallest gain."""
    vid = column(table, "v(ginp)") - column(table, "v(ginn)")
    vod = differential(table)
    gain = min_slope_gain_db(vid, vod, 2 * SWING_EDGE)
    order = np.argsort(vod)
    if np.any(np.diff(vod[order]) <= 0) or np.any(np.diff(vid[order]) <= 0):
        raise MeasureError("the output does not rise steadily with the input")
    return vod[order], order, gain


def edges(table, vod, order, result, per_device):
    """Output common mode and each stack device's figure at both swing edges."""
    common = (column(table, "v(outp)") + column(table, "v(outn)")) / 2
    for edge, label in ((SWING_EDGE, "plus"), (-SWING_EDGE, "minus")):
        for name, figure in per_device.items():
            result[f"{name}_{label}_mv"] = 1e3 * value_at(vod, figure[order], edge)
        result[f"vocm_{label}_v"] = value_at(vod, common[order], edge)
    return result


def dcgain(folder):
    """Smallest gain over the swing, and V_DS of one side's stack and the output common mode at each
    swing edge."""
    table = read_table(folder / "dcgain.txt")
    vod, order, gain = transfer(table)
    per_device = {}
    for name, (high, low) in STACK_NODES.items():
        vds = column(table, f"v({high})") - (column(table, f"v({low})") if low else 0)
        per_device[f"{name}_vds"] = vds
    return edges(table, vod, order, {"gain_db": gain}, per_device)


def margins(folder):
    """Smallest gain over the swing, and V_DS - V_DSAT of one side's stack and the output common mode
    at each swing edge. Device probes need the schematic."""
    table = read_table(folder / "margins.txt")
    vod, order, gain = transfer(table)
    per_device = {}
    for name, device in STACK.items():
        vds = np.abs(column(table, f"@m.xamp.xota.{device}[vds]"))
        vdsat = np.abs(column(table, f"@m.xamp.xota.{device}[vdsat]"))
        per_device[f"{name}_margin"] = vds - vdsat
    return edges(table, vod, order, {"gain_db": gain}, per_device)


def otagain(folder):
    """Smallest gain of the core alone over the swing, and its output common mode at zero output."""
    table = read_table(folder / "otagain.txt")
    vod, order, gain = transfer(table)
    common = (column(table, "v(outp)") + column(table, "v(outn)")) / 2
    return {"gain_db": gain, "vocm_v": value_at(vod, common[order], 0.0)}


def injection(table, side):
    """Differential or common-mode voltage or current of the probe pair, as complex numbers."""
    def pair(name):
        p = column(table, f"{name}p_re") + 1j * column(table, f"{name}p_im")
        n = column(table, f"{name}n_re") + 1j * column(table, f"{name}n_im")
        return p - n if side == "differential" else (p + n) / 2
    return pair


def loop_gain(folder, prefix, side):
    """Tian's loop gain from the voltage run PREFIX_v.txt and the current run PREFIX_i.txt. Side a
    drives the break (the network at the gates) and side b senses it; in flows into side a, ib into b."""
    voltage_table = read_table(folder / f"{prefix}_v.txt")
    current_table = read_table(folder / f"{prefix}_i.txt")
    f = column(voltage_table, "frequency")
    if not np.array_equal(f, column(current_table, "frequency")):
        raise MeasureError(f"{prefix}: the two runs have different frequencies")
    voltage, current = injection(voltage_table, side), injection(current_table, side)
    return f, tian_loop_gain(voltage("va"), voltage("vb"), current("in"), current("ib"))


def loop(folder):
    result = {}
    for prefix, label in (("half", ""), ("unity", "_unity")):
        f, gain = loop_gain(folder, prefix, "differential")
        result[f"pm{label}_deg"] = phase_margin(f, gain)
        result[f"fc{label}_mhz"] = unity_gain_frequency(f, gain) / 1e6
    return result


CM_POINTS = (("cm0", "_zero", 0.0), ("cm_p04", "_plus", 0.4), ("cm_m04", "_minus", -0.4),
             ("cm_p08", "_plus08", 0.8), ("cm_m08", "_minus08", -0.8))
CM_RANGE = ("cm0", "cm_p04", "cm_m04")
CM_TOLERANCE = 0.05


def cm_point_reached(prefix, vod, target):
    """Points in the range lie within CM_TOLERANCE of their target. A point beyond it may fall short,
    where the output can't reach it, but still lies beyond the swing edge on the target's side."""
    if abs(vod - target) <= CM_TOLERANCE:
        return
    if prefix in CM_RANGE:
        raise MeasureError(f"{prefix}: differential output {vod:.4g} V, not near {target:.4g} V")
    if not SWING_EDGE <= vod * np.sign(target) <= abs(target):
        raise MeasureError(f"{prefix}: differential output {vod:.4g} V, neither near {target:.4g} V "
                           f"nor beyond the {SWING_EDGE:.4g} V swing edge towards it")


def cmloop(folder):
    """Common-mode loop gain at each differential output of CM_POINTS. The phase margin is the
    worst over the output range (zero and the +-0.4 V swing edges). At +-0.8 V, beyond the range,
    the differential output reached, the DC loop gain and the output common mode are printed."""
    result, margins = {}, []
    for prefix, label, target in CM_POINTS:
        op = read_table(folder / f"{prefix}_op.txt", min_rows=1)
        vod = float(column(op, "vod")[0])
        cm_point_reached(prefix, vod, target)
        f, gain = loop_gain(folder, prefix, "common")
        if prefix not in CM_RANGE:
            result[f"vod{label}_v"] = vod
        result[f"dc_gain{label}_db"] = 20 * np.log10(abs(gain[0]))
        result[f"vocm{label}_v"] = float(column(op, "vocm")[0])
        if prefix in CM_RANGE:
            result[f"pm{label}_deg"] = phase_margin(f, gain)
            result[f"fc{label}_mhz"] = unity_gain_frequency(f, gain) / 1e6
            margins.append(result[f"pm{label}_deg"])
    result["pm_deg"] = min(margins)
    result["fc_mhz"] = result["fc_zero_mhz"]
    return result


def ac(folder):
    """Open-loop gain as output over gate voltage, both differential, taken in the closed loop."""
    table = read_table(folder / "ac.txt")
    f = column(table, "frequency")
    output = column(table, "vod_re") + 1j * column(table, "vod_im")
    gate = column(table, "vgd_re") + 1j * column(table, "vgd_im")
    if np.any(gate == 0):
        raise MeasureError("gate voltage is zero")
    gain = output / gate
    if gain[0].real <= 0:
        raise MeasureError(f"open-loop gain {gain[0]:.4g} at the lowest frequency is not positive")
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
        final = mean_over(t, vod, step + 440e-9, step + STEP_HOLD)
        if final - initial > -TEST_STEP / 2:
            raise MeasureError(f"step of {final - initial:.4g} V, not the falling {TEST_STEP:.4g} V test step")
        hold = (t >= step) & (t <= step + STEP_HOLD)
        error = abs(np.interp(step + 100e-9, t, vod) - final) / abs(final - initial)
        zero = crossing_time(t[hold], vod[hold], 0.0, rising=False) - clock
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


# The output common mode is read at the end of the run, which must leave the loop this long after rst_cf falls.
SETTLE_AFTER_HOLD = 500e-9


def start_sequence(folder, supply):
    """Output common mode at the end of a supply ramp, and the sequence that led there: how often
    pgood rose, the supply at which it rose for the last time, and the controller's wake hold from
    pd's fall after it to rst_cf's. Fails unless pd was still high when pgood rose and the run goes on
    for SETTLE_AFTER_HOLD after the hold."""
    table = read_table(folder / "startup.txt")
    t = column(table, "time")
    good = column(table, "v(pgood)")
    level = good[-1] / 2
    if level < 0.3:
        raise MeasureError(f"pgood ends at {good[-1]:.4g} V, not high")
    rises = rising_edges(t, good, level)
    if rises.size == 0:
        raise MeasureError("pgood never rises")
    rise = rises[-1]
    if np.interp(rise, t, column(table, "v(pd)")) < level:
        raise MeasureError("pd was already low when pgood rose")
    release = crossing_time(t, column(table, "v(pd)"), level, rising=False, after=rise)
    hold_end = crossing_time(t, column(table, "v(rst_cf)"), level, rising=False, after=release)
    if hold_end > t[-1] - SETTLE_AFTER_HOLD:
        raise MeasureError(f"the run ends {1e9 * (t[-1] - hold_end):.4g} ns after the wake hold, under {1e9 * SETTLE_AFTER_HOLD:.4g} ns")
    common = (column(table, "v(outp)") + column(table, "v(outn)")) / 2
    offset = mean_over(t, common, t[-1] - 50e-9, t[-1]) - OUTPUT_COMMON_MODE
    return {"vocm_error_mv": 1e3 * abs(offset), "vocm_offset_mv": 1e3 * offset,
            "vod_mv": 1e3 * mean_over(t, differential(table), t[-1] - 50e-9, t[-1]),
            "pgood_rise_v": float(np.interp(rise, t, column(table, f"v({supply})"))),
            "pgood_edges": rises.size,
            "hold_ns": 1e9 * (hold_end - release)}


def startup(folder):
    return start_sequence(folder, "vdda")


def vddd_last(folder):
    return start_sequence(folder, "vddd")


# Each shifter of the lshift bench: input, output, and the supplies that set their logic levels
SHIFTERS = {"pd": ("pd", "pd_a", "vddd", "vdda"), "rst_cf": ("rst_cf", "rst_cf_a", "vddd", "vdda"),
            "sel1": ("sel1", "sel1_a", "vddd", "vdda"), "sel0": ("sel0", "sel0_a", "vddd", "vdda"),
            "pgood": ("good", "good_d", "vdda", "vddd")}


def edge_delays(t, wave_in, wave_out, level_in, level_out, rising):
    """Delay from each edge of the input at level_in to the output's edge in the same direction at
    level_out. Fails unless the output sits at the other level when the input moves and crosses
    before the input's next edge."""
    edges_in = rising_edges(t, wave_in, level_in) if rising else rising_edges(t, -wave_in, -level_in)
    every_in = np.sort(np.concatenate([rising_edges(t, wave_in, level_in), rising_edges(t, -wave_in, -level_in)]))
    if edges_in.size == 0:
        raise MeasureError(f"the input has no {'rising' if rising else 'falling'} edge")
    delays = []
    for edge in edges_in:
        before = np.interp(edge, t, wave_out)
        if (before > level_out) if rising else (before < level_out):
            raise MeasureError(f"the output is already {'high' if rising else 'low'} at the input's edge at {edge:.4g} s")
        later = every_in[every_in > edge]
        stop = later[0] if later.size else t[-1]
        out = crossing_time(t, wave_out, level_out, rising, after=edge)
        if out > stop:
            raise MeasureError(f"the output does not follow the input's edge at {edge:.4g} s before its next edge")
        delays.append(out - edge)
    return delays


def lshift(folder):
    """Worst delay from input half level to output half level of every shifter, on both edges."""
    table = read_table(folder / "lshift.txt")
    t = column(table, "time")
    result, worst = {}, {True: [], False: []}
    for name, (source, target, supply_in, supply_out) in SHIFTERS.items():
        level_in = column(table, f"v({supply_in})").mean() / 2
        level_out = column(table, f"v({supply_out})").mean() / 2
        for rising, label in ((True, "rise"), (False, "fall")):
            delay = max(edge_delays(t, column(table, f"v({source})"), column(table, f"v({target})"),
                                    level_in, level_out, rising))
            result[f"delay_{name}_{label}_ns"] = delay * 1e9
            worst[rising].append(delay)
    result["delay_rise_ns"] = max(worst[True]) * 1e9
    result["delay_fall_ns"] = max(worst[False]) * 1e9
    result["delay_ns"] = max(result["delay_rise_ns"], result["delay_fall_ns"])
    return result


CORE_BAND = 1e-3


def sweep_top(t, supply):
    """Times of the second half of the plateau at the top of a 0 V to top to 0 V sweep, and the
    indices of its first and last samples."""
    high = supply.max()
    if supply[0] > 0.1 * high:
        raise MeasureError(f"the sweep starts at {supply[0]:.4g} V, not from 0 V")
    plateau = np.flatnonzero(supply >= high - 1e-3)
    if t[plateau[-1]] - t[plateau[0]] <= 0:
        raise MeasureError("the supply does not stay at the top of the sweep")
    return ((t[plateau[0]] + t[plateau[-1]]) / 2, t[plateau[-1]]), plateau[0], plateau[-1]


def core_min(table):
    """Output common mode against vcm at the top of the vdda sweep, and the lowest vdda on the way up
    from which both outputs stay within CORE_BAND of their values at the top."""
    t, vdda = column(table, "time"), column(table, "v(vdda)")
    outputs = [column(table, "v(outp)"), column(table, "v(outn)")]
    top, first, _ = sweep_top(t, vdda)
    finals = [mean_over(t, wave, *top) for wave in outputs]
    held = (t >= top[0]) & (t <= top[1])
    if any(np.abs(wave[held] - final).max() > CORE_BAND / 10 for wave, final in zip(outputs, finals)):
        raise MeasureError("the outputs still move at the top of the sweep")
    common = (outputs[0] + outputs[1]) / 2 - column(table, "v(vcm)")
    up = slice(0, first + 1)
    outside = np.zeros(first + 1, dtype=bool)
    for wave, final in zip(outputs, finals):
        outside |= np.abs(wave[up] - final) > CORE_BAND
    if not outside.any():
        raise MeasureError("the outputs never leave the band, not even at 0 V")
    last = np.flatnonzero(outside)[-1]
    if last >= first:
        raise MeasureError("the outputs are still outside the band at the top of the sweep")
    return {"vocm_top_mv": 1e3 * mean_over(t, common, *top), "core_min_v": float(vdda[last + 1])}


def at_crossing(sense, out, supply, i):
    """sense interpolated where out crosses half of supply between samples i and i + 1."""
    d0, d1 = out[i] - supply[i] / 2, out[i + 1] - supply[i + 1] / 2
    return float(sense[i] + (sense[i + 1] - sense[i]) * d0 / (d0 - d1))


# A logic output counts as low or high only on a supply of at least this much
LOGIC_SUPPLY = 0.5


def detector_sweep(table):
    """The detector's rising and falling trips on its own copy of the vdda sweep, and its supply
    current over the second half of the top."""
    t, supply, good = column(table, "time"), column(table, "v(vdda_pg)"), column(table, "v(good)")
    current = column(table, "i(vpg)")
    top, first, last = sweep_top(t, supply)
    half = good - supply / 2
    if half[first:last + 1].min() <= 0:
        raise MeasureError("good is not high at the top of the sweep")
    low = np.flatnonzero((half[:first] < 0) & (supply[:first] > LOGIC_SUPPLY))
    if low.size == 0:
        raise MeasureError("good is never low on the way up")
    ups = crossing_indices(half[:first + 1], 0, True)
    ups = ups[ups >= low[0]]
    if ups.size == 0:
        raise MeasureError("good does not rise on the way up")
    trip = at_crossing(supply, good, supply, ups[-1])
    downs = last + crossing_indices(half[last:], 0, False)
    if downs.size == 0 or supply[downs[0]] < LOGIC_SUPPLY:
        raise MeasureError(f"good does not fall on the way down while the supply is above {LOGIC_SUPPLY} V")
    fall = at_crossing(supply, good, supply, downs[0])
    i_top = -mean_over(t, current, *top)
    if i_top <= 0:
        raise MeasureError(f"the detector's supply delivers {i_top:.4g} A at the top, not a positive current")
    return {"trip_v": trip, "fall_v": fall, "hysteresis_mv": 1e3 * (trip - fall), "i_na": 1e9 * i_top}


def vddd_trips(table):
    """vddd at which good rises and falls again, with vdda at the top and vddd rising from 0 V and back."""
    supply, vddd, good = column(table, "v(vdda_v)"), column(table, "v(vddd_v)"), column(table, "v(good_v)")
    peak = int(np.argmax(vddd))
    rise = np.flatnonzero(vddd[:peak + 1] > 1e-3 * vddd[peak])
    if rise.size == 0 or vddd[peak] <= LOGIC_SUPPLY:
        raise MeasureError("vddd does not rise")
    start = rise[0]
    half = good - supply / 2
    if supply[start] < LOGIC_SUPPLY or half[start] >= 0:
        raise MeasureError("good is not low with vdda up and vddd at 0 V")
    if half[peak] <= 0:
        raise MeasureError("good is not high with vddd at its top")
    ups = start + crossing_indices(half[start:peak + 1], 0, True)
    downs = peak + crossing_indices(half[peak:], 0, False)
    if downs.size == 0:
        raise MeasureError("good does not fall as vddd falls")
    return {"vddd_trip_v": at_crossing(vddd, good, supply, ups[-1]),
            "vddd_fall_v": at_crossing(vddd, good, supply, downs[0])}


# vddd levels of the current's steps: each held at least this long, the current read over its last part
VDDD_STEP_HOLD = 50e-6
VDDD_STEP_READ = 0.4
VDDD_STEP_COUNT = 10


def current_over_vddd(table):
    """Largest vdda current of the detector over the settled ends of the vddd steps, and its vddd."""
    t, vddd, current = column(table, "time"), column(table, "v(vddd_s)"), column(table, "i(vps)")
    flat = np.abs(np.diff(vddd)) < 1e-6
    edges = np.flatnonzero(np.diff(np.concatenate([[0], flat.astype(int), [0]])))
    steps = []
    for begin, end in zip(edges[::2], edges[1::2]):
        if t[end] - t[begin] >= VDDD_STEP_HOLD:
            stop = t[end]
            steps.append((float(vddd[begin]), -mean_over(t, current, stop - VDDD_STEP_READ * (stop - t[begin]), stop)))
    if len(steps) < VDDD_STEP_COUNT:
        raise MeasureError(f"{len(steps)} vddd steps held {VDDD_STEP_HOLD * 1e6:.0f} us, not {VDDD_STEP_COUNT} or more")
    level, worst = max(steps, key=lambda step: step[1])
    if min(step[1] for step in steps) <= 0:
        raise MeasureError("the detector's supply delivers no positive current on a step")
    return {"i_vddd_max_na": 1e9 * worst, "vddd_at_i_max_v": level}


def pgood_vddd(folder):
    """The detector's vddd trips, and its largest vdda current with vddd anywhere in its range."""
    table = read_table(folder / "pgood_vddd.txt")
    result = vddd_trips(table)
    result.update(current_over_vddd(table))
    return result


# The start-up copies: a suffix of the deck's nodes and the name of its ramp in the figures
RAMPS = {"r1": "1us", "r2": "100us"}


def start_up(table, trip):
    """Time at which good first rises and vdda at that moment, for each start-up ramp, and its delay after
    the ramp's vdda first reaches trip (negative if good rises before); fails unless good ends high."""
    t = column(table, "time")
    result = {}
    for suffix, label in RAMPS.items():
        supply, good = column(table, f"v(vdda_{suffix})"), column(table, f"v(good_{suffix})")
        half = good - supply / 2
        if half[-1] <= 0:
            raise MeasureError(f"good stays low after the {label} ramp")
        ups = crossing_indices(half, 0, True)
        ups = ups[supply[ups] > LOGIC_SUPPLY]
        if ups.size == 0:
            raise MeasureError(f"good never rises on the {label} ramp")
        result[f"t_start_{label}_us"] = 1e6 * at_crossing(t, good, supply, ups[0])
        result[f"vdda_start_{label}_v"] = at_crossing(supply, good, supply, ups[0])
        t_trip = crossing_time(t, supply, trip, rising=True)
        result[f"delay_{label}_us"] = result[f"t_start_{label}_us"] - 1e6 * t_trip
    return result


def pgood(folder):
    """The core's lowest working vdda on the sweep, the detector's trips, hysteresis, margin and current on
    the same sweep, and its start on two ramps."""
    table = read_table(folder / "pgood.txt")
    result = core_min(table)
    result.update(detector_sweep(table))
    result["margin_mv"] = 1e3 * (result["trip_v"] - result["core_min_v"])
    result.update(start_up(table, result["trip_v"]))
    return result


BENCHES = {"settle": settle, "wake": wake, "pd": pd, "supply": supply, "dcgain": dcgain, "margins": margins, "otagain": otagain, "loop": loop,
           "cmloop": cmloop, "ac": ac, "system": system, "startup": startup,
           "vddd_last": vddd_last, "lshift": lshift, "pgood": pgood, "pgood_vddd": pgood_vddd}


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
