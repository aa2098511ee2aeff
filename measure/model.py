import os
import shutil
import sys
from pathlib import Path

import numpy as np

from measure.figures import crossing_time, mean_over, settling_time, unity_crossing, value_at
from measure.model_params import amp_subckt, instance_line, write_params
from measure.post import STEP_HOLD, differential, edge_after, report, step_settling
from measure.spice import fresh, init_folder, inline, run
from measure.waves import MeasureError, column, read_table

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SETTLE_DECK = ROOT / "benches" / "settle.sp"
OSDI = "build/model/bitco_ota.osdi"

# FIT LOADS AND LEVELS
LOADS = (2e-12, 4e-12)
CIN_FREQUENCY = 1e6
WAKE_BAND = 0.01
SLEW_SHARES = (0.2, 0.6)

# WAKE-UP RUN
# Times within each cycle. Power-down, reset and hold end together, the sample switch closes
# after them, and the input moves in between.
CYCLES = 1000
PERIOD = 1300e-9
RELEASE = 100e-9
STEP = 400e-9
CHECK = 500e-9
SETTLED = (1150e-9, 1200e-9)
END = 1250e-9
INPUT_CHANGE = 1252e-9
SAMPLE_CLOSE = 1255e-9
EDGE = 0.2e-9
INPUT_RANGE = (0.05, 0.2)
INPUT_SEED = 1
WAKEUP_SHARE = 1e-3


# FITS

def open_loop(table):
    """Frequency and the complex differential gain, output over gate voltage."""
    f = column(table, "frequency")
    vod = column(table, "vod_re") + 1j * column(table, "vod_im")
    vid = column(table, "vid_re") + 1j * column(table, "vid_im")
    if np.any(np.abs(vid) == 0):
        raise MeasureError("no differential drive at the gates")
    return f, vod / vid


def fit_ac(tables):
    """a0, gm, cout and fp2 from the open-loop gain at the two loads, cin from the first."""
    (f, gain_small), (_, gain_large) = (open_loop(tables[load]) for load in LOADS)
    a0 = float(abs(gain_small[0]))
    u_small, i, share = unity_crossing(f, gain_small)
    u_large = unity_crossing(f, gain_large)[0]
    if not u_large < u_small:
        raise MeasureError(f"unity-gain frequency {u_large:.4g} Hz at the larger load is not below {u_small:.4g} Hz")
    small, large = LOADS
    cout = (u_large * large - u_small * small) / (u_small - u_large)
    if cout <= 0:
        raise MeasureError(f"output capacitance {cout:.4g} F is not positive")
    gm = 2 * np.pi * u_small * (small + cout)
    phase = np.degrees(np.unwrap(np.angle(gain_small)))
    excess = -(phase[i] + share * (phase[i + 1] - phase[i])) - 90
    if not 0 < excess < 60:
        raise MeasureError(f"phase {-90 - excess:.4g} deg at unity gain is not that of a dominant pole")
    fp2 = u_small / np.tan(np.radians(excess))
    table = tables[small]
    vgp = column(table, "vgp_re") + 1j * column(table, "vgp_im")
    igp = column(table, "igp_re") + 1j * column(table, "igp_im")
    admittance = np.interp(CIN_FREQUENCY, f, (igp / vgp).imag)
    cin = admittance / (2 * np.pi * CIN_FREQUENCY)
    if cin <= 0:
        raise MeasureError(f"input capacitance {cin:.4g} F is not positive")
    return {"a0": a0, "gm": float(gm), "fp2": float(fp2), "cin": float(cin), "cout": float(cout)}


def fit_slew(table, load, cout):
    """Largest output current of one side: the mean slope of the differential output between two
    shares of its excursion, halved, times each side's capacitance."""
    t = column(table, "time")
    step = edge_after(table, "v(drive_p)", 0)
    vod = differential(table)
    start = mean_over(t, vod, step - 20e-9, step - 1e-9)
    final = mean_over(t, vod, t[-1] - 20e-9, t[-1])
    excursion = final - start
    if excursion < 0.2:
        raise MeasureError(f"output moved {excursion:.4g} V, not a slewing step")
    low, high = (start + share * excursion for share in SLEW_SHARES)
    t_low = crossing_time(t, vod, low, True, step)
    t_high = crossing_time(t, vod, high, True, step)
    slope = (high - low) / (t_high - t_low)
    return float(slope / 2 * (load + cout))


def fit_wake(table):
    """Time constant of a first-order build-up that reaches its last 1% when the transistors'
    supply current does, counted from the release of power-down."""
    t = column(table, "time")
    release = edge_after(table, "v(pd)", 50e-9, rising=False)
    current = -column(table, "i(vdda)")
    final = mean_over(t, current, t[-1] - 200e-9, t[-1])
    if final <= 0:
        raise MeasureError(f"supply current {final:.4g} A after the wake-up")
    settle = settling_time(t, current, release, final, WAKE_BAND * final)
    if settle <= 0:
        raise MeasureError("supply current settled at the release itself")
    return float(settle / np.log(1 / WAKE_BAND))


def fit_swing(table, a0):
    """Output excursion from the common mode, per side, where the DC gain has fallen to a half and
    to a quarter of a0, on the side that reaches it first; soft follows from the model's law."""
    vid = column(table, "v(ginp)") - column(table, "v(ginn)")
    vod = column(table, "v(outp)") - column(table, "v(outn)")
    order = np.argsort(vod)
    vod, vid = vod[order], vid[order]
    gain = np.abs(np.gradient(vod, vid))
    centre = int(np.argmin(np.abs(vod)))
    excursions = []
    for share in (0.5, 0.25):
        edges = []
        for side in (slice(centre, None), slice(centre, None, -1)):
            below = np.flatnonzero(gain[side] < share * a0)
            if below.size == 0:
                raise MeasureError(f"the gain stays above {share:g} a0 over the sweep")
            edges.append(abs(vod[side][below[0]]) / 2)
        excursions.append(min(edges))
    half, quarter = excursions
    if not quarter > half:
        raise MeasureError(f"gain falls to a quarter at {quarter:.4g} V, not past its half at {half:.4g} V")
    return {"swing": float(half), "soft": float((quarter - half) / np.log(3))}


def fit_offset(table):
    """Input-referred offset: minus the gate voltage, both differential, where the output crosses zero."""
    vid = column(table, "v(ginp)") - column(table, "v(ginn)")
    vod = column(table, "v(outp)") - column(table, "v(outn)")
    order = np.argsort(vod)
    vod, vid = vod[order], vid[order]
    if not vod[0] < 0 < vod[-1]:
        raise MeasureError(f"output runs from {vod[0]:.4g} to {vod[-1]:.4g} V, not through zero")
    return -float(np.interp(0.0, vod, vid))


# COMPARISON AND WAKE-UPS

def settle_time(table):
    t, vod = column(table, "time"), differential(table)
    step = edge_after(table, "v(sel0)", 400e-9)
    return step_settling(t, vod, step, STEP_HOLD)[2]


def settle_error_pct(model_time, transistor_time):
    if transistor_time <= 0:
        raise MeasureError(f"transistor settling time {transistor_time:.4g} s")
    return 100 * abs(model_time - transistor_time) / transistor_time


def input_levels(count=CYCLES, seed=INPUT_SEED):
    """Differential input of each cycle: a seeded magnitude within INPUT_RANGE and a seeded sign."""
    rng = np.random.default_rng(seed)
    return rng.uniform(*INPUT_RANGE, count) * rng.choice((-1.0, 1.0), count)


def cycle_lines(levels):
    """Sources of the wake-up run: power-down, reset, sample, hold and the seeded input."""
    ns = 1e9

    def pulse(name, first, second, start, stop):
        return (f"v{name} {name}_s 0 pulse({first:g} {second:g} {start * ns:g}n {EDGE * ns:g}n {EDGE * ns:g}n "
                f"{(stop - start - EDGE) * ns:g}n {PERIOD * ns:g}n)")

    lines = [f"* Typed out by measure/model.py: {len(levels)} cycles of {PERIOD * ns:g} ns, input seed {INPUT_SEED}",
             pulse("pd", 1.8, 0, RELEASE, END),
             pulse("rst", 1.8, 0, STEP - 1e-9, END),
             pulse("smp", 1.8, 0, STEP - 0.5e-9, SAMPLE_CLOSE),
             pulse("hld", 0, 1.8, STEP, END),
             "rpd pd_s pd 100", "rrst rst_s rst 100", "rsmp smp_s smp 100", "rhld hld_s hld 100"]
    for name, sign in (("p", 1), ("n", -1)):
        points = [f"0 {0.9 + sign * levels[0] / 2:.6f}"]
        for k in range(1, len(levels)):
            change = (k - 1) * PERIOD + INPUT_CHANGE
            points.append(f"{change * ns:.1f}n {0.9 + sign * levels[k - 1] / 2:.6f}")
            points.append(f"{change * ns + 0.1:.1f}n {0.9 + sign * levels[k] / 2:.6f}")
        lines.append(f"vin{name} in{name}_s 0 pwl(" + " ".join(points) + ")")
        lines.append(f"rin{name} in{name}_s vin{name} 100")
    return lines


def missed_wakeups(table, count=CYCLES):
    """Cycles whose differential output at CHECK is not within WAKEUP_SHARE of its settled value."""
    t, vod = column(table, "time"), column(table, "vod")
    if t[-1] < count * PERIOD - 1e-9:
        raise MeasureError(f"run ends at {t[-1]:.4g} s, before {count} cycles")
    missed = []
    for k in range(count):
        start = k * PERIOD
        settled = mean_over(t, vod, start + SETTLED[0], start + SETTLED[1])
        before = value_at(t, vod, start + STEP - 5e-9)
        if abs(settled - before) < INPUT_RANGE[0]:
            raise MeasureError(f"cycle {k} steps by {settled - before:.4g} V, not by its input")
        if abs(value_at(t, vod, start + CHECK) - settled) > WAKEUP_SHARE * abs(settled):
            missed.append(k)
    return missed


# RUNS

def settle_deck(files):
    """The settle bench's deck with the corner's header and cells, its includes inlined from FILES
    or the project."""
    title, body = inline(SETTLE_DECK, ROOT, files).split("\n", 1)
    return f"{title}\n.include header.spice\n.include cells.spice\n{body}\n"


def run_deck(folder, name):
    shutil.copy(DECKS / f"{name}.sp", folder / f"{name}.sp")
    run(folder, f"{name}.sp", f"{name}.log")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    for variable, name in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        source = Path(os.environ[variable])
        if source.resolve() != (folder / name).resolve():
            shutil.copy(source, folder / name)
    for source in (ROOT / "spice" / "bitco_amp.spice", ROOT / "benches" / "common.spice"):
        shutil.copy(source, folder / source.name)
    init_folder(folder, fresh(OSDI, "model/bitco_ota.va"))
    # The kit's standard cells that the netlist lacks; those it has are defined twice, identically.
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    (folder / "kit.spice").write_text(f".include {kit}\n")

    # FIT ON TRANSISTORS
    for name in ("ac", "slew", "wake", "dc"):
        run_deck(folder, name)
    params = fit_ac({load: read_table(folder / f"ac_{load * 1e12:g}p.txt") for load in LOADS})
    params["islew"] = fit_slew(read_table(folder / "slew.txt"), LOADS[0], params["cout"])
    params["tau_wake"] = fit_wake(read_table(folder / "wake.txt"))
    transfer = read_table(folder / "dc.txt")
    params.update(fit_swing(transfer, params["a0"]))
    params["vos"] = fit_offset(transfer)
    write_params(folder / "bitco_ota.params", params, f"bitco_ota fitted at {corner} by measure/model.py")

    # SETTLING: THE SETTLE BENCH'S DECK ON THE TRANSISTORS, THEN ON THE MODEL
    (folder / "amp_model.spice").write_text(amp_subckt(params))
    times = {}
    for variant, files in (("transistors", {}), ("model", {"spice/bitco_amp.spice": folder / "amp_model.spice"})):
        (folder / f"settle_{variant}.sp").write_text(settle_deck(files))
        run(folder, f"settle_{variant}.sp", f"settle_{variant}.log")
        shutil.move(folder / "settle.txt", folder / f"settle_{variant}.txt")
        times[variant] = settle_time(read_table(folder / f"settle_{variant}.txt"))

    # WAKE-UPS ON THE MODEL
    (folder / "amp.spice").write_text(
        instance_line("namp", ["ginp", "ginn", "outp", "outn", "vcm", "pd"], "bitco_ota_fit", params))
    (folder / "cycles.spice").write_text("\n".join(cycle_lines(input_levels())) + "\n")
    run_deck(folder, "wakeups")
    missed = missed_wakeups(read_table(folder / "wakeups.txt"))

    figures = {"settle_error_pct": settle_error_pct(times["model"], times["transistors"]),
               "missed_wakeups": len(missed),
               "t_settle_transistors_ns": times["transistors"] * 1e9,
               "t_settle_model_ns": times["model"] * 1e9,
               "a0_db": 20 * np.log10(params["a0"]), "vos_uv": params["vos"] * 1e6, "gm_ms": params["gm"] * 1e3,
               "fp2_mhz": params["fp2"] / 1e6, "cin_ff": params["cin"] * 1e15, "cout_ff": params["cout"] * 1e15,
               "islew_ua": params["islew"] * 1e6, "swing_mv": params["swing"] * 1e3,
               "soft_mv": params["soft"] * 1e3, "tau_wake_ns": params["tau_wake"] * 1e9}
    print("\n".join(report(figures)))
    if missed:
        print(f"missed cycles: {' '.join(map(str, missed[:20]))}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"measure: model: {error}", file=sys.stderr)
        sys.exit(1)
