import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure.logic import (COUNT_MAX, FRAME_LAUNCH, assemble, check_run, controller_failures, crossing_delay,
                           expected_count, intent_failures, expected_pass, read_run, reset_unknowns, word_of)
from measure.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 10e-9
HIGH = 1.8


# EXPECTED COUNT

@pytest.mark.parametrize("delay, count", [
    (3e-9, 1), (7e-9, 1), (13e-9, 2), (25e-9, 3), (38e-9, 4), (45e-9, 5), (57e-9, 6),
    (385e-9, 39), (395e-9, COUNT_MAX), (None, COUNT_MAX), (-30e-9, 0), (-math.inf, 0),
])
def test_count_of_known_crossing(delay, count):
    assert expected_count(delay, PERIOD) == count


@pytest.mark.parametrize("delay", [0.2e-9, 9.8e-9, 10.3e-9, -0.1e-9, 389.8e-9, 390.2e-9])
def test_crossing_at_a_clock_edge_is_undecided(delay):
    with pytest.raises(MeasureError):
        expected_count(delay, PERIOD)


def test_pass_needs_high_before_the_step_and_count_one_to_four():
    assert [expected_pass(True, count) for count in (0, 1, 4, 5, COUNT_MAX)] == [0, 1, 1, 0, 0]
    assert expected_pass(False, 2) == 0


def test_crossing_delay_directions():
    t = np.linspace(0, 100e-9, 1001)
    falling = 0.2 - 0.4 * np.clip((t - 40e-9) / 20e-9, 0, 1)
    assert crossing_delay(t, falling, 30e-9) == pytest.approx(20e-9, abs=1e-12)
    assert crossing_delay(t, falling, 70e-9) == pytest.approx(-20e-9, abs=1e-12)
    assert crossing_delay(t, -falling, 30e-9) == -math.inf
    assert crossing_delay(t, np.full_like(t, 0.2), 30e-9) is None


# SELF-TEST RUNS

def run_table(tests, step_clock=50, spacing=70):
    """Waves of a run with one self-test per (crossing delay, reported word, frame launch clocks)."""
    edges = 5e-9 + PERIOD * np.arange(len(tests) * spacing + step_clock + 20)
    t = np.arange(0, edges[-1] + 5e-9, 0.05e-9)
    clk = np.where(((t - 5e-9) % PERIOD < PERIOD / 2) & (t >= 5e-9), HIGH, 0.0)
    sel1, sel0, vod, frame, data = (np.zeros_like(t) for _ in range(5))
    for number, (delay, word, launch) in enumerate(tests):
        edge = edges[step_clock + number * spacing]
        sel1[(t >= edge - 9.7e-9) & (t < edge + 50 * PERIOD)] = HIGH
        sel0[(t >= edge + 0.3e-9) & (t < edge + 50 * PERIOD)] = HIGH
        vod[(t >= edge - 100e-9) & (t < edge + 50 * PERIOD)] = 0.2
        if delay is not None:
            ramp = (t >= edge + delay - 2e-9) & (t < edge + 50 * PERIOD)
            vod[ramp] = np.maximum(0.2 - 0.1e9 * (t[ramp] - edge - delay + 2e-9), -0.2)
        for bit, value in enumerate(word):
            start = edge + (launch + bit) * PERIOD + 0.3e-9
            inside = (t >= start) & (t < start + PERIOD)
            frame[inside] = HIGH
            data[inside] = HIGH * value
    return {"time": t, "v(clk)": clk, "v(sel1)": sel1, "v(sel0)": sel0, "v(outp)": 0.9 + vod / 2,
            "v(outn)": 0.9 - vod / 2, "v(st_frame)": frame, "v(st_sdo)": data}


def test_known_waves_give_no_failure():
    table = run_table([(13e-9, word_of(2, 1), FRAME_LAUNCH), (57e-9, word_of(6, 0), FRAME_LAUNCH)])
    failures, lines = check_run(table)
    assert failures == []
    assert "expected count 2 pass 1" in lines[0] and "expected count 6 pass 0" in lines[1]


def test_output_that_never_falls_expects_the_saturated_count():
    table = run_table([(None, word_of(COUNT_MAX, 0), FRAME_LAUNCH)])
    assert check_run(table, self_tests=1)[0] == []


@pytest.mark.parametrize("word, reported", [
    (word_of(3, 1), "count 3"),
    (word_of(1, 1), "count 1"),
    (word_of(2, 0), "pass 0"),
])
def test_wrong_count_or_pass_is_a_failure(word, reported):
    table = run_table([(13e-9, word_of(2, 1), FRAME_LAUNCH), (13e-9, word, FRAME_LAUNCH)])
    failures, _ = check_run(table)
    assert len(failures) == 1 and reported in failures[0] and "expected count 2 pass 1" in failures[0]


def test_swapped_pass_bit_of_a_slow_part_is_a_failure():
    table = run_table([(57e-9, word_of(6, 1), FRAME_LAUNCH), (57e-9, word_of(6, 0), FRAME_LAUNCH)])
    failures, _ = check_run(table)
    assert len(failures) == 1 and "pass 1" in failures[0]


@pytest.mark.parametrize("word, launch", [
    (word_of(2, 1), FRAME_LAUNCH + 1),
    (word_of(2, 1), FRAME_LAUNCH - 1),
    (word_of(2, 1)[:8], FRAME_LAUNCH),
    (word_of(2, 1) + [0], FRAME_LAUNCH),
])
def test_misplaced_or_wrong_width_frame_is_a_failure(word, launch):
    table = run_table([(13e-9, word_of(2, 1), FRAME_LAUNCH), (13e-9, word, launch)])
    failures, _ = check_run(table)
    assert len(failures) == 1 and "frame" in failures[0]


def test_missing_frame_and_missing_step_are_failures():
    table = run_table([(13e-9, [], FRAME_LAUNCH), (13e-9, word_of(2, 1), FRAME_LAUNCH)])
    assert len(check_run(table)[0]) == 1
    table = run_table([(13e-9, word_of(2, 1), FRAME_LAUNCH)])
    assert len(check_run(table)[0]) == 1


def test_crossing_at_a_clock_edge_fails_the_run():
    table = run_table([(20.1e-9, word_of(2, 1), FRAME_LAUNCH), (13e-9, word_of(2, 1), FRAME_LAUNCH)])
    with pytest.raises(MeasureError):
        check_run(table)


# RUN FILES

def write_run(path, table, names=("time", "v(clk)", "v(sel1)")):
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")


def test_missing_truncated_or_garbled_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_run(tmp_path / "logic.txt")
    t = np.linspace(0, 1e-6, 50)
    write_run(tmp_path / "short.txt", {"time": t, "v(clk)": t, "v(sel1)": t})
    with pytest.raises(MeasureError):
        read_run(tmp_path / "short.txt")
    t = np.linspace(0, 2.7e-6, 50)
    path = tmp_path / "garbled.txt"
    write_run(path, {"time": t, "v(clk)": t, "v(sel1)": t})
    assert read_run(path)["time"][-1] == pytest.approx(2.7e-6)
    path.write_text(path.read_text().replace("e-07", "e-0x", 1))
    with pytest.raises(MeasureError):
        read_run(path)


def test_run_without_a_wave_fails():
    table = run_table([(13e-9, word_of(2, 1), FRAME_LAUNCH)])
    del table["v(st_sdo)"]
    with pytest.raises(MeasureError):
        check_run(table, self_tests=1)


# DECK

def test_assemble_inlines_project_files_and_moves_the_controller(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/ctrl.spice").write_text('.model ctrl d_cosim sim_args=["$ROOT/build/ctrl.vvp"]\n')
    (tmp_path / "corner.spice").write_text(".temp 27\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include header.spice\n.include benches/ctrl.spice\n.include /kit/cells.spice\n.end\n")
    text = assemble(deck, tmp_path, {"header.spice": tmp_path / "corner.spice"})
    assert text.splitlines() == ["title", ".temp 27", '.model ctrl d_cosim sim_args=["ctrl.vvp"]',
                                 ".include /kit/cells.spice", ".end"]


# RESET TEST
# The reset test must count an output that is unknown or floating after reset.

def reset_copy(tmp_path, change=None):
    root = tmp_path / "project"
    (root / "rtl").mkdir(parents=True)
    (root / "tb").mkdir()
    source = (ROOT / "rtl/bitco_ctrl.sv").read_text()
    if change:
        old, new = change
        assert old in source
        source = source.replace(old, new)
    (root / "rtl/bitco_ctrl.sv").write_text(source)
    shutil.copy(ROOT / "rtl/bitco_clock_gate.sv", root / "rtl/bitco_clock_gate.sv")
    shutil.copy(ROOT / "tb/reset_tb.sv", root / "tb/reset_tb.sv")
    shutil.copy(ROOT / "tb/bitco_ctrl_tb.sv", root / "tb/bitco_ctrl_tb.sv")
    return root


@pytest.mark.parametrize("change, clean", [
    (None, True),
    (("assign cmp_en   = cmp_en_q && chip_rst_n;", "assign cmp_en   = cmp_en_q;"), False),
    (("assign st_frame = st_frame_q && chip_rst_n;", "assign st_frame = st_frame_q && chip_rst_n ? 1'b1 : 1'bz;"), False),
])
def test_reset_test_counts_unknown_outputs(tmp_path, change, clean):
    root = reset_copy(tmp_path, change)
    unknowns = reset_unknowns(tmp_path, root)
    assert (unknowns == 0) == clean


def test_reset_test_that_does_not_compile_fails(tmp_path):
    root = reset_copy(tmp_path, ("endmodule", ""))
    with pytest.raises(MeasureError):
        reset_unknowns(tmp_path, root)


# CONTROLLER TEST
# The self-checking test must count a release that lets the first gated pulse reach the state, a short
# st_start that is lost, and a pgood that does not reset.

@pytest.mark.parametrize("change, clean", [
    (None, True),
    (("assign released = release_sync[1];", "assign released = release_sync[0];"), False),
    (("            if (start_held) begin", "            if (st_start) begin"), False),
    (("assign chip_rst_n = rst_n && pgood;", "assign chip_rst_n = rst_n;"), False),
])
def test_controller_test_counts_failures(tmp_path, change, clean):
    root = reset_copy(tmp_path, change)
    failures, lines = controller_failures(tmp_path, root)
    assert (failures == 0) == clean
    assert len(lines) == failures


def test_controller_test_that_does_not_compile_fails(tmp_path):
    root = reset_copy(tmp_path, ("endmodule", ""))
    with pytest.raises(MeasureError):
        controller_failures(tmp_path, root)


def test_controller_test_without_its_result_fails(tmp_path):
    root = reset_copy(tmp_path)
    bench = root / "tb/bitco_ctrl_tb.sv"
    bench.write_text(bench.read_text().replace('$display("failures = %0d", failures);', ""))
    with pytest.raises(MeasureError):
        controller_failures(tmp_path, root)


# SETTINGS' INTENT

def test_each_setting_must_exercise_its_case():
    assert intent_failures("typical", [(1, 1), (2, 1)]) == []
    assert intent_failures("slow", [(6, 0), (6, 0)]) == []
    assert intent_failures("stuck", [(COUNT_MAX, 0), (COUNT_MAX, 0)]) == []
    assert intent_failures("dead", [(0, 0), (0, 0)]) == []
    assert len(intent_failures("typical", [(1, 1), (6, 0)])) == 1
    assert len(intent_failures("slow", [(3, 1), (COUNT_MAX, 0)])) == 2
    assert len(intent_failures("stuck", [(6, 0), (COUNT_MAX, 0)])) == 1
    assert len(intent_failures("dead", [(0, 0), (1, 1)])) == 1
