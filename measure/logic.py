import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure.figures import crossing_time, rising_edges, serial_frames
from measure.model_params import amp_subckt, read_params
from measure.spice import TIMEOUT, fresh, init_folder, inline, run
from measure.waves import MeasureError, column, read_table

ROOT = Path(__file__).resolve().parents[1]
DECK = "benches/logic.sp"
SETTINGS = "tests/cases/model"
CASES = ("typical", "slow", "stuck", "dead")
CONTROLLER = "build/ctrl.vvp"
MODEL = "build/model/bitco_ota.osdi"
RUN_TIME = 2700e-9
WORKERS = 2

# CONTROLLER TIMING IN CLOCKS FROM THE STEP EDGE
COUNT_WINDOW = 40
COUNT_MAX = 255
PASS_LOW, PASS_HIGH = 1, 4
FRAME_LAUNCH = 41
FRAME_BITS = 9
SELF_TESTS = 2

# DECISION GUARDS
# The latch decides at each rising clock edge. A zero crossing closer to an edge than EDGE_GUARD,
# or a level closer to zero than LEVEL_GUARD, has no certain decision, and the run can't be judged.
EDGE_GUARD = 0.5e-9
LEVEL_GUARD = 0.01


# EXPECTED REPORT

def crossing_delay(t, vod, edge):
    """Time from `edge` to the fall of vod through zero that the latch meets first: the first one
    after the edge, or, with vod already below zero there, the last one before it (negative, or -inf
    if vod was never above zero). None when vod stays above zero."""
    t, vod = np.asarray(t), np.asarray(vod)
    if np.interp(edge, t, vod) > 0:
        try:
            return crossing_time(t, vod, 0.0, rising=False, after=edge) - edge
        except MeasureError:
            return None
    before = (t < edge) & (vod > 0)
    if not before.any():
        return -math.inf
    return crossing_time(t, vod, 0.0, rising=False, after=t[np.flatnonzero(before)[-1]]) - edge


def expected_count(delay, period):
    """Count for a zero crossing `delay` after the step edge. The latch decides at each clock edge and
    the controller reads that decision one clock later, so with the one clock of latency taken off the
    count is the first edge at or after the crossing: count times the period lies within one period
    after the crossing. It saturates at COUNT_MAX when the window ends first."""
    if delay is None or delay > (COUNT_WINDOW - 1) * period + EDGE_GUARD:
        return COUNT_MAX
    if delay > -EDGE_GUARD and abs(delay / period - round(delay / period)) * period < EDGE_GUARD:
        raise MeasureError(f"zero crossing {delay * 1e9:.3g} ns after the step edge lies within "
                           f"{EDGE_GUARD * 1e9:.3g} ns of a clock edge")
    return 0 if delay < 0 else math.ceil(delay / period)


def expected_pass(read_high, count):
    return int(read_high and PASS_LOW <= count <= PASS_HIGH)


def level_high(t, vod, edge):
    """Whether vod is above zero at `edge`, where the latch decides."""
    level = float(np.interp(edge, t, vod))
    if abs(level) < LEVEL_GUARD:
        raise MeasureError(f"output {level * 1e3:.3g} mV at {edge * 1e9:.4g} ns is too close to zero to decide")
    return level > 0


def word_of(count, passed):
    return [int(bit) for bit in f"{count:08b}"] + [passed]


# SELF-TESTS OF ONE RUN

# WHAT EACH SETTING MUST EXERCISE
# The expected report of every self-test, computed from the crossing, must be of its setting's kind,
# or the setting does not test what it is kept for.
INTENT = {
    "typical": ("pass", lambda count, passed: passed == 1),
    "slow": ("a count past 4 within the window, pass 0", lambda count, passed: 4 < count < COUNT_MAX and not passed),
    "stuck": ("no crossing: count 255, pass 0", lambda count, passed: count == COUNT_MAX and not passed),
    "dead": ("low before the step: count 0, pass 0", lambda count, passed: count == 0 and not passed),
}


def intent_failures(case, outcomes):
    """Self-tests whose expected (count, pass) is not of the kind that the setting is kept for."""
    kind, holds = INTENT[case]
    return [f"self-test {number}: expected count {count} pass {passed}, but the {case} setting must give {kind}"
            for number, (count, passed) in enumerate(outcomes, start=1) if not holds(count, passed)]


def check_run(table, self_tests=SELF_TESTS, outcomes=None):
    """Failures of the self-tests in one run, and a line on each. Each self-test is a step of sel to
    test positive; its report is the one frame that follows it, launched FRAME_LAUNCH clocks after
    the step edge, with count and pass as the zero crossing of that step sets them. The expected
    (count, pass) of each self-test is appended to `outcomes` when one is given."""
    t = column(table, "time")
    clk = column(table, "v(clk)")
    threshold = clk.max() / 2
    vod = column(table, "v(outp)") - column(table, "v(outn)")
    edges = rising_edges(t, clk, threshold)
    if edges.size < 2:
        raise MeasureError("fewer than two clock edges")
    period = float(np.median(np.diff(edges)))
    sel1 = column(table, "v(sel1)")
    steps = [edge for edge in rising_edges(t, column(table, "v(sel0)"), threshold)
             if np.interp(edge, t, sel1) > threshold]
    frames = serial_frames(t, clk, column(table, "v(st_frame)"), column(table, "v(st_sdo)"), threshold)

    failures, lines = [], []
    if len(steps) != self_tests:
        failures.append(f"{len(steps)} steps to test positive, not {self_tests}")
    orphans = [launch for launch, _ in frames if not steps or launch < steps[0]]
    failures += [f"frame launched at {launch * 1e9:.4g} ns before any step" for launch in orphans]

    for number, step in enumerate(steps, start=1):
        index = np.flatnonzero(edges < step)[-1]
        if step - edges[index] > period / 2 or index < 1 or index + COUNT_WINDOW >= edges.size:
            raise MeasureError(f"step at {step * 1e9:.4g} ns does not follow a clock edge inside the run")
        step_edge = edges[index]
        read_high = level_high(t, vod, edges[index - 1])
        delay = crossing_delay(t, vod, step_edge)
        count = expected_count(delay, period)
        passed = expected_pass(read_high, count)
        if outcomes is not None:
            outcomes.append((count, passed))
        stop = steps[number] if number < len(steps) else t[-1]
        mine = [(launch, bits) for launch, bits in frames if step < launch < stop]
        crossing = "no crossing" if delay is None else f"crossing {delay * 1e9:.3g} ns"
        expected = f"expected count {count} pass {passed} ({crossing})"
        name = f"self-test {number}"
        if len(mine) != 1:
            failures.append(f"{name}: {len(mine)} frames, {expected}")
            continue
        launch, bits = mine[0]
        clocks = round((launch - step_edge) / period)
        if clocks != FRAME_LAUNCH or len(bits) != FRAME_BITS:
            failures.append(f"{name}: frame of {len(bits)} bits launched {clocks} clocks after the step, "
                            f"not {FRAME_BITS} bits after {FRAME_LAUNCH}")
            continue
        reported_count = int("".join(map(str, bits[:8])), 2)
        reported_pass = bits[8]
        if reported_count != count:
            failures.append(f"{name}: count {reported_count}, {expected}")
        if reported_pass != passed:
            failures.append(f"{name}: pass {reported_pass}, {expected}")
        lines.append(f"{name}: count {reported_count} pass {reported_pass}, {expected}")
    return failures, lines


# DECK

def assemble(deck, root, files):
    """Deck text with its project includes inlined, the controller read as ctrl.vvp in the run folder."""
    return inline(deck, root, files).replace("$ROOT/" + CONTROLLER, "ctrl.vvp")


def run_case(case, params, folder, header, netlist):
    """Simulates one model setting in folder/case and reads its waves."""
    work = Path(folder, case)
    work.mkdir(parents=True, exist_ok=True)
    (work / "amp.spice").write_text(amp_subckt(params))
    shutil.copy(fresh(CONTROLLER, "rtl/*.sv"), work / "ctrl.vvp")
    shutil.copy(fresh(MODEL, "model/bitco_ota.va"), work / "bitco_ota.osdi")
    init_folder(work)
    deck = assemble(ROOT / DECK, ROOT, {"header.spice": header, "cells.spice": netlist,
                                        "amp.spice": work / "amp.spice"})
    if "ctrl.vvp" not in deck:
        raise MeasureError(f"{DECK} does not load the controller")
    (work / "logic.sp").write_text(deck + "\n")
    try:
        run(work, "logic.sp", "ngspice.log")
    except MeasureError as error:
        raise MeasureError(f"{case}: {error}") from None
    return read_run(work / "logic.txt")


def read_run(path):
    table = read_table(path)
    end = column(table, "time")[-1]
    if end < RUN_TIME * (1 - 1e-6):
        raise MeasureError(f"{path}: the run stops at {end * 1e9:.4g} ns, not {RUN_TIME * 1e9:.4g} ns")
    return table


# ICARUS TESTS

def icarus(folder, bench, root=ROOT):
    """Output of tb/BENCH.sv run on the RTL in Icarus; its log is kept in the folder."""
    sources = sorted(Path(root, "rtl").glob("*.sv")) + [Path(root, f"tb/{bench}.sv")]
    program = Path(folder, f"{bench}.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, sources)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"{bench} does not compile: {build.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=TIMEOUT)
    Path(folder, f"{bench}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{bench} stopped with exit {result.returncode}")
    return result.stdout


def reset_unknowns(folder, root=ROOT):
    """Unknown output bits that tb/reset_tb.sv counts around reset."""
    output = icarus(folder, "reset_tb", root)
    samples = re.findall(r"^samples = (\d+)$", output, re.M)
    unknowns = re.findall(r"^reset_unknowns = (\d+)$", output, re.M)
    if len(unknowns) != 1 or len(samples) != 1 or int(samples[0]) == 0:
        raise MeasureError("reset test ended without one reset_unknowns and its samples")
    return int(unknowns[0])


def controller_failures(folder, root=ROOT):
    """Failures that the self-checking tb/bitco_ctrl_tb.sv counts, with their lines: resets, wakes and
    self-tests, pd_req and st_start moved through every phase of clk."""
    output = icarus(folder, "bitco_ctrl_tb", root)
    failures = re.findall(r"^failures = (\d+)$", output, re.M)
    if len(failures) != 1:
        raise MeasureError("controller test ended without one failures line")
    return int(failures[0]), re.findall(r"^FAIL .*$", output, re.M)


# BENCH

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"logic: {missing} is not set; run through signoff", file=sys.stderr)
        return 2
    try:
        settings = {case: read_params(ROOT / SETTINGS / f"{case}.params") for case in CASES}
        unknowns = reset_unknowns(folder)
        failures, lines = controller_failures(folder)
        for line in lines:
            print(f"bitco_ctrl_tb {line}", file=sys.stderr)
        with ThreadPoolExecutor(WORKERS) as pool:
            tables = list(pool.map(lambda case: run_case(case, settings[case], folder, header, netlist), CASES))
        for case, table in zip(CASES, tables):
            outcomes = []
            found, lines = check_run(table, outcomes=outcomes)
            found += intent_failures(case, outcomes)
            for line in lines + [f"FAIL {text}" for text in found]:
                print(f"{case} {line}", file=sys.stderr)
            failures += len(found)
    except MeasureError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
