import numpy as np
import pytest

from measure.post import (differential, edge_after, lshift, main, pd, pgood, pgood_vddd, report, settle,
                          startup, step_settling, supply, supply_average, system, vddd_last, wake, start_up)
from measure.waves import MeasureError, read_table

NS = 1e-9
HIGH = 1.8
EDGE = 0.1 * NS


# TABLES

def write_table(folder, name, columns):
    names = list(columns)
    data = np.column_stack([columns[key] for key in names])
    header = " ".join(f"{key:<17}" for key in names)
    np.savetxt(folder / name, data, fmt="% .10e", header=header, comments=" ")


def logic(changes, start=0):
    """Breakpoints of a 0 to 1.8 V wave taking each (time, level) in turn, edges of 100 ps centred on the time."""
    times, volts, level = [0.0], [HIGH * start], start
    for moment, new in changes:
        if new != level:
            times += [moment - EDGE / 2, moment + EDGE / 2]
            volts += [HIGH * level, HIGH * new]
            level = new
    return np.array(times), np.array(volts), level


def grid(stop, step, *extra):
    """Uniform times plus every breakpoint, rounded to 1 ps so that no two rows share a time."""
    times = np.concatenate([np.arange(0, stop + step / 2, step), *extra])
    return np.unique(np.round(times[(times >= 0) & (times <= stop)] * 1e12)) / 1e12


def sample(t, points):
    times, volts, level = points
    return np.interp(t, np.append(times, t[-1] + 1), np.append(volts, HIGH * level))


def garble(path, row):
    lines = path.read_text().splitlines()
    lines[row] = lines[row].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")


def rewrite(path, change):
    write_table(path.parent, path.name, change(read_table(path)))


def swap_outputs(path):
    rewrite(path, lambda table: {**table, "v(outp)": table["v(outn)"], "v(outn)": table["v(outp)"]})


def drop_column(path, name):
    lines = [line.split() for line in path.read_text().splitlines()]
    keep = [index for index, key in enumerate(lines[0]) if key != name]
    path.write_text("\n".join(" ".join(words[index] for index in keep) for words in lines) + "\n")


# HELPERS

def test_differential_is_outp_minus_outn():
    table = {"v(outp)": np.array([1.0, 0.7]), "v(outn)": np.array([0.8, 1.1])}
    assert differential(table) == pytest.approx([0.2, -0.4])
    with pytest.raises(MeasureError):
        differential({"v(outp)": np.array([1.0, 0.7])})


def test_edge_after_takes_the_asked_direction():
    t = grid(500 * NS, 1 * NS)
    wave = sample(t, logic([(100 * NS, 1), (300 * NS, 0), (400 * NS, 1)]))
    table = {"time": t, "v(pd)": wave}
    assert edge_after(table, "v(pd)", 50 * NS) == pytest.approx(100 * NS, abs=1e-12)
    assert edge_after(table, "v(pd)", 50 * NS, rising=False) == pytest.approx(300 * NS, abs=1e-12)
    assert edge_after(table, "v(pd)", 150 * NS) == pytest.approx(400 * NS, abs=1e-12)
    with pytest.raises(MeasureError):
        edge_after(table, "v(pd)", 350 * NS, rising=False)


def test_step_settling_of_known_exponential():
    t = grid(800 * NS, 0.25 * NS)
    vod = np.where(t < 200 * NS, 0.3, 0.1 + 0.2 * np.exp(-(t - 200 * NS) / (15 * NS)))
    initial, final, time = step_settling(t, vod, 200 * NS, 480 * NS)
    assert initial == pytest.approx(0.3, abs=1e-9)
    assert final == pytest.approx(0.1, abs=1e-9)
    # 0.2 exp(-x / tau) falls to 0.2 mV at x = tau ln 1000
    assert time == pytest.approx(15 * NS * np.log(1000), abs=0.05 * NS)


# SETTLING

SETTLE_STEP = 500.05 * NS


def settle_table(folder, tau, glitch=None, stepped=True, noise=0.0):
    sel0 = logic([(300.05 * NS, 0), (SETTLE_STEP, 1)], start=1)
    t = grid(1000 * NS, 0.25 * NS, sel0[0])
    negative = 0.2 * (1 - np.exp(-np.clip(t - 300.05 * NS, 0, None) / (5 * NS)))
    vod = np.where(t < SETTLE_STEP, negative, -0.2 + 0.4 * np.exp(-np.clip(t - SETTLE_STEP, 0, None) / tau))
    if not stepped:
        vod = negative + noise * np.random.default_rng(5).standard_normal(t.size)
    if glitch is not None:
        vod = vod + np.where((t > glitch) & (t < glitch + 5 * NS), 1e-3, 0)
    write_table(folder, "settle.txt", {"time": t, "v(sel0)": sample(t, sel0),
                                       "v(outp)": 0.9 + vod / 2, "v(outn)": 0.9 - vod / 2})
    return folder / "settle.txt"


def test_settle_of_known_exponential(tmp_path):
    settle_table(tmp_path, 10 * NS)
    result = settle(tmp_path)
    assert result["t_settle_ns"] == pytest.approx(10 * np.log(1000), abs=0.05)
    assert result["step_v"] == pytest.approx(-0.4, abs=1e-6)


def test_settle_catches_factor_of_two(tmp_path):
    settle_table(tmp_path, 20 * NS)
    assert settle(tmp_path)["t_settle_ns"] == pytest.approx(20 * np.log(1000), abs=0.05)


def test_settle_last_excursion_inside_hold_counts(tmp_path):
    settle_table(tmp_path, 10 * NS, glitch=SETTLE_STEP + 200 * NS)
    assert settle(tmp_path)["t_settle_ns"] == pytest.approx(205, abs=0.3)


def test_settle_ignores_excursion_after_hold(tmp_path):
    settle_table(tmp_path, 10 * NS, glitch=SETTLE_STEP + 485 * NS)
    assert settle(tmp_path)["t_settle_ns"] == pytest.approx(10 * np.log(1000), abs=0.05)


def test_settle_with_swapped_outputs_reverses_step(tmp_path):
    path = settle_table(tmp_path, 10 * NS)
    swap_outputs(path)
    assert settle(tmp_path)["step_v"] == pytest.approx(0.4, abs=1e-6)


def test_settle_never_settled_fails(tmp_path):
    settle_table(tmp_path, 100 * NS)
    with pytest.raises(MeasureError):
        settle(tmp_path)


def test_settle_output_that_never_steps_fails(tmp_path):
    settle_table(tmp_path, 10 * NS, stepped=False, noise=10e-6)
    with pytest.raises(MeasureError):
        settle(tmp_path)


def test_settle_equal_outputs_fail(tmp_path):
    path = settle_table(tmp_path, 10 * NS)
    rewrite(path, lambda table: {**table, "v(outn)": table["v(outp)"]})
    with pytest.raises(MeasureError):
        settle(tmp_path)


def test_settle_bad_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        settle(tmp_path)
    path = settle_table(tmp_path, 10 * NS)
    drop_column(path, "v(sel0)")
    with pytest.raises(MeasureError):
        settle(tmp_path)
    path = settle_table(tmp_path, 10 * NS)
    garble(path, 1000)
    with pytest.raises(MeasureError):
        settle(tmp_path)


# WAKE-UP

RELEASE = 200 * NS


def wake_table(folder, tau_p, tau_n, bias=True):
    pd_wave = logic([(RELEASE, 0)], start=1)
    t = grid(1200 * NS, 0.5 * NS, pd_wave[0])
    after = np.clip(t - RELEASE, 0, None)
    columns = {"time": t, "v(pd)": sample(t, pd_wave),
               "v(outp)": 0.91 * (1 - np.exp(-after / tau_p)), "v(outn)": 0.89 * (1 - np.exp(-after / tau_n))}
    if bias:
        columns["v(xdut.xamp.vbn_tail)"] = 0.6 * (1 - np.exp(-after / (5 * NS)))
        columns["v(xdut.xamp.xota.vcasn)"] = 1.2 + 0.6 * np.exp(-after / (8 * NS))
    write_table(folder, "wake.txt", columns)
    return folder / "wake.txt"


def test_wake_takes_slower_output_outp(tmp_path):
    wake_table(tmp_path, 20 * NS, 10 * NS, bias=False)
    # 0.91 exp(-x / tau) falls to 1 mV at x = tau ln 910
    assert wake(tmp_path) == {"t_wake_ns": pytest.approx(20 * np.log(910), abs=0.05)}


def test_wake_takes_slower_output_outn(tmp_path):
    wake_table(tmp_path, 10 * NS, 20 * NS, bias=False)
    assert wake(tmp_path)["t_wake_ns"] == pytest.approx(20 * np.log(890), abs=0.05)


def test_wake_bias_nodes_settle_to_one_percent(tmp_path):
    wake_table(tmp_path, 20 * NS, 10 * NS)
    result = wake(tmp_path)
    assert set(result) == {"t_wake_ns", "t_bias_xamp_vbn_tail_ns", "t_bias_xamp_xota_vcasn_ns"}
    # 0.6 V steps into 1% of 0.6 V and of 1.2 V
    assert result["t_bias_xamp_vbn_tail_ns"] == pytest.approx(5 * np.log(100), abs=0.05)
    assert result["t_bias_xamp_xota_vcasn_ns"] == pytest.approx(8 * np.log(50), abs=0.05)


def test_wake_never_settled_fails(tmp_path):
    wake_table(tmp_path, 20 * NS, 300 * NS)
    with pytest.raises(MeasureError):
        wake(tmp_path)


def test_wake_bad_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        wake(tmp_path)
    path = wake_table(tmp_path, 20 * NS, 10 * NS)
    drop_column(path, "v(pd)")
    with pytest.raises(MeasureError):
        wake(tmp_path)
    path = wake_table(tmp_path, 20 * NS, 10 * NS)
    drop_column(path, "v(outn)")
    with pytest.raises(MeasureError):
        wake(tmp_path)
    path = wake_table(tmp_path, 20 * NS, 10 * NS)
    garble(path, 5)
    with pytest.raises(MeasureError):
        wake(tmp_path)


# SUPPLY CURRENT

def current_table(folder, vdda, vddd, stop=500 * NS, surge_ns=20, vcm=None):
    """Currents as ngspice gives them, negative out of each supply's positive terminal, and vcm_src's
    if vcm is given."""
    t = grid(stop, 0.5 * NS)
    surge = 40e-6 * np.exp(-t / (surge_ns * NS))
    ripple = 0.2e-6 * np.sin(2 * np.pi * t / (10 * NS))
    # clock spikes of 20 uA over 1 ns at 5 ns past every 10 ns, 1 uA on average
    spikes = 20e-6 * np.clip(1 - np.abs((t % (10 * NS)) - 5 * NS) / (0.5 * NS), 0, None)
    columns = {"time": t, "i(vdda)": -(vdda + surge + ripple), "i(vddd)": -(vddd + spikes)}
    if vcm is not None:
        # the outputs' clamps draw a decaying surge from vcm as the gates settle
        columns["i(vcm_src)"] = -(vcm + 1e-9 * np.exp(-t / (surge_ns * NS)) + 0.05 * vcm * np.sin(2 * np.pi * t / (10 * NS)))
    write_table(folder, "current.txt", columns)
    return folder / "current.txt"


def controller_table(folder, gated_edges=4, stop=200 * NS, clock_stops=None, changes=None):
    """clk rising 1 ns past every 10 ns, the gated clock following its first edges, power-down levels."""
    edges = [(1 + 10 * k) * NS for k in range(int(stop / (10 * NS)))]
    clock = [(edge, 1) for edge in edges if clock_stops is None or edge < clock_stops]
    clock = [change for edge, _ in clock for change in ((edge, 1), (edge + 5 * NS, 0))]
    waves = {"clk": logic(clock), "xctrl.gclk": logic(clock[:2 * gated_edges]),
             "pd": logic([], start=1), "rst_cf": logic([], start=1), "cmp_en": logic([])}
    for name, change in (changes or {}).items():
        waves[name] = logic(change, start=1 - change[0][1])
    t = grid(stop, 0.25 * NS, *(points[0] for points in waves.values()))
    write_table(folder, "controller.txt", {"time": t, **{f"v({name})": sample(t, points) for name, points in waves.items()}})
    return folder / "controller.txt"


def analog_table(folder, vddd_level=HIGH, stop=200 * NS, changes=None):
    """vdda and vddd steady, pd and rst_cf high on the vdda side unless changed."""
    waves = {"xdut.pd_a": logic([], start=1), "xdut.rst_cf_a": logic([], start=1)}
    for name, change in (changes or {}).items():
        waves[name] = logic(change, start=1 - change[0][1])
    t = grid(stop, 0.25 * NS, *(points[0] for points in waves.values()))
    write_table(folder, "analog.txt", {"time": t, "v(vdda)": np.full_like(t, HIGH), "v(vddd)": np.full_like(t, vddd_level),
                                       **{f"v({name})": sample(t, points) for name, points in waves.items()}})
    return folder / "analog.txt"


def pd_tables(folder, vdda, vddd, stop=200 * NS, vcm=0.085e-9, vddd_level=HIGH, analog=None, **controller):
    controller_table(folder, stop=stop, **controller)
    analog_table(folder, vddd_level, stop=stop, changes=analog)
    return current_table(folder, vdda, vddd, stop=stop, surge_ns=4, vcm=vcm)


def test_pd_currents_of_known_value(tmp_path):
    pd_tables(tmp_path, 0.35e-6, 0.12e-6)
    result = pd(tmp_path)
    assert result["i_vdda_ua"] == pytest.approx(0.35, abs=1e-4)
    assert result["i_vddd_ua"] == pytest.approx(1.12, abs=1e-4)
    assert result["i_total_ua"] == pytest.approx(1.47, abs=1e-4)
    assert result["i_vcm_na"] == pytest.approx(0.085, abs=1e-4)


def test_pd_vcm_current_keeps_its_sign(tmp_path):
    pd_tables(tmp_path, 0.35e-6, 0.12e-6, vcm=-0.2e-9)
    result = pd(tmp_path)
    assert result["i_vcm_na"] == pytest.approx(-0.2, abs=1e-4)
    assert result["i_vdda_ua"] == pytest.approx(0.35, abs=1e-4)


@pytest.mark.parametrize("controller", [
    {"gated_edges": 1},                                   # the gate closed before the release
    {"gated_edges": 12},                                  # gated clock still runs at 111 ns
    {"clock_stops": 150 * NS},                            # clk stopped
    {"changes": {"pd": [(150 * NS, 0)]}},                 # woke up
    {"changes": {"rst_cf": [(120 * NS, 0)]}},
    {"changes": {"cmp_en": [(120 * NS, 1)]}},
])
def test_pd_controller_not_settled_fails(tmp_path, controller):
    pd_tables(tmp_path, 0.35e-6, 0.12e-6, **controller)
    with pytest.raises(MeasureError):
        pd(tmp_path)


def test_pd_with_vddd_off_reads_the_analog_side_alone(tmp_path):
    pd_tables(tmp_path, 0.05e-6, 0.0, vddd_level=0.0, clock_stops=0.0, gated_edges=0)
    result = pd(tmp_path)
    assert result["i_vdda_ua"] == pytest.approx(0.05, abs=1e-4)
    with pytest.raises(MeasureError):
        pd_tables(tmp_path, 0.05e-6, 0.0, vddd_level=HIGH, clock_stops=0.0, gated_edges=0)
        pd(tmp_path)


@pytest.mark.parametrize("vddd_level", [0.0, HIGH])
@pytest.mark.parametrize("analog", [{"xdut.pd_a": [(150 * NS, 0)]}, {"xdut.rst_cf_a": [(120 * NS, 0)]}])
def test_pd_analog_side_released_fails(tmp_path, vddd_level, analog):
    pd_tables(tmp_path, 0.35e-6, 0.12e-6, vddd_level=vddd_level, analog=analog)
    with pytest.raises(MeasureError):
        pd(tmp_path)


def test_pd_short_run_fails(tmp_path):
    pd_tables(tmp_path, 0.35e-6, 0.12e-6, stop=150 * NS)
    with pytest.raises(MeasureError):
        pd(tmp_path)


def test_pd_bad_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        pd(tmp_path)
    pd_tables(tmp_path, 0.35e-6, 0.12e-6)
    drop_column(tmp_path / "controller.txt", "v(xctrl.gclk)")
    with pytest.raises(MeasureError):
        pd(tmp_path)
    path = pd_tables(tmp_path, 0.35e-6, 0.12e-6)
    drop_column(path, "i(vddd)")
    with pytest.raises(MeasureError):
        pd(tmp_path)
    path = pd_tables(tmp_path, 0.35e-6, 0.12e-6)
    drop_column(path, "i(vcm_src)")
    with pytest.raises(MeasureError):
        pd(tmp_path)
    path = pd_tables(tmp_path, 0.35e-6, 0.12e-6)
    garble(path, 300)
    with pytest.raises(MeasureError):
        pd(tmp_path)
    pd_tables(tmp_path, 0.35e-6, 0.12e-6)
    drop_column(tmp_path / "analog.txt", "v(vddd)")
    with pytest.raises(MeasureError):
        pd(tmp_path)


def test_supply_currents_of_known_value(tmp_path):
    current_table(tmp_path, 520e-6, 3.1e-6)
    assert supply(tmp_path) == {"i_vdda_ua": pytest.approx(520, abs=1e-3), "i_vddd_ua": pytest.approx(4.1, abs=1e-3)}


def test_supply_current_sign_follows_ngspice(tmp_path):
    path = current_table(tmp_path, 520e-6, 3.1e-6)
    assert supply_average(tmp_path, "current.txt", 300e-9, 500e-9) == {
        "vdda": pytest.approx(520, abs=1e-3), "vddd": pytest.approx(4.1, abs=1e-3)}
    rewrite(path, lambda table: {name: wave if name == "time" else -wave for name, wave in table.items()})
    assert supply(tmp_path) == {"i_vdda_ua": pytest.approx(-520, abs=1e-3), "i_vddd_ua": pytest.approx(-4.1, abs=1e-3)}


def test_supply_short_run_fails(tmp_path):
    current_table(tmp_path, 520e-6, 3.1e-6, stop=450 * NS)
    with pytest.raises(MeasureError):
        supply(tmp_path)


def test_supply_bad_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        supply(tmp_path)
    path = current_table(tmp_path, 0.35e-6, 0.12e-6)
    drop_column(path, "i(vddd)")
    with pytest.raises(MeasureError):
        supply(tmp_path)
    path = current_table(tmp_path, 0.35e-6, 0.12e-6)
    garble(path, 700)
    with pytest.raises(MeasureError):
        supply(tmp_path)


# START-UP

def startup_table(folder, outp, outn, supply="v(vdda)", good=800, release=830, hold_end=1080, drop=None):
    """A supply ramp over 1 us, pgood rising at `good` ns (and falling again at `drop` ns if given, then
    rising at `good` + 100 ns), pd falling at `release` and rst_cf at `hold_end` ns, outputs rising to
    outp and outn with a bump well before the end."""
    t = grid(2500 * NS, 1 * NS)
    rises = [(good * NS, 1)] if drop is None else [(good * NS, 1), (drop * NS, 0), ((drop + 100) * NS, 1)]
    rise = 1 - np.exp(-t / (100 * NS))
    bump = np.where((t > 1500 * NS) & (t < 1600 * NS), 0.05, 0)
    write_table(folder, "startup.txt", {
        "time": t, supply: np.clip(t / (1000 * NS), 0, 1) * HIGH, "v(pgood)": sample(t, logic(rises)),
        "v(pd)": sample(t, logic([(release * NS, 0)], start=1)),
        "v(rst_cf)": sample(t, logic([(hold_end * NS, 0)], start=1)),
        "v(outp)": outp * rise + bump, "v(outn)": outn * rise})
    return folder / "startup.txt"


def test_startup_common_mode_above(tmp_path):
    startup_table(tmp_path, 0.92, 0.89)
    result = startup(tmp_path)
    assert result["vocm_error_mv"] == pytest.approx(5, abs=1e-3)
    assert result["vocm_offset_mv"] == pytest.approx(5, abs=1e-3)
    assert result["vod_mv"] == pytest.approx(30, abs=1e-3)
    assert result["pgood_rise_v"] == pytest.approx(0.8 * HIGH, abs=2e-3)
    assert result["hold_ns"] == pytest.approx(250, abs=0.1)
    assert result["pgood_edges"] == 1


def test_startup_common_mode_below_and_negative_vod(tmp_path):
    startup_table(tmp_path, 0.87, 0.88)
    result = startup(tmp_path)
    assert result["vocm_error_mv"] == pytest.approx(25, abs=1e-3)
    assert result["vocm_offset_mv"] == pytest.approx(-25, abs=1e-3)
    assert result["vod_mv"] == pytest.approx(-10, abs=1e-3)


def test_startup_takes_the_last_rise_of_pgood(tmp_path):
    startup_table(tmp_path, 0.9, 0.9, good=500, drop=600, release=730, hold_end=1030)
    result = startup(tmp_path)
    assert result["pgood_rise_v"] == pytest.approx(0.7 * HIGH, abs=2e-3)
    assert result["hold_ns"] == pytest.approx(300, abs=0.1)
    assert result["pgood_edges"] == 2


def test_vddd_last_reads_vddd(tmp_path):
    startup_table(tmp_path, 0.9, 0.9, supply="v(vddd)", good=400, release=430, hold_end=680)
    result = vddd_last(tmp_path)
    assert result["pgood_rise_v"] == pytest.approx(0.4 * HIGH, abs=2e-3)
    assert result["hold_ns"] == pytest.approx(250, abs=0.1)
    with pytest.raises(MeasureError):
        startup(tmp_path)


def test_startup_sequence_out_of_order_fails(tmp_path):
    startup_table(tmp_path, 0.9, 0.9, good=800, release=700)
    with pytest.raises(MeasureError):
        startup(tmp_path)
    startup_table(tmp_path, 0.9, 0.9, good=800, release=830, hold_end=820)
    with pytest.raises(MeasureError):
        startup(tmp_path)


def test_startup_hold_too_near_the_end_fails(tmp_path):
    startup_table(tmp_path, 0.9, 0.9, good=1700, release=1730, hold_end=2100)
    with pytest.raises(MeasureError):
        startup(tmp_path)


def test_startup_without_pgood_fails(tmp_path):
    path = startup_table(tmp_path, 0.9, 0.9)
    rewrite(path, lambda table: {**table, "v(pgood)": np.zeros_like(table["time"])})
    with pytest.raises(MeasureError):
        startup(tmp_path)


def test_startup_bad_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        startup(tmp_path)
    path = startup_table(tmp_path, 0.92, 0.89)
    drop_column(path, "v(outn)")
    with pytest.raises(MeasureError):
        startup(tmp_path)
    path = startup_table(tmp_path, 0.92, 0.89)
    garble(path, 40)
    with pytest.raises(MeasureError):
        startup(tmp_path)


# SELF-TEST

PERIOD = 10 * NS
FIRST_EDGE = 5.15 * NS
OUTPUT_DELAY = 0.2 * NS
MISSION = 200                                           # clock edge after pd_req falls at 2000 ns
MISSION_OUTPUT = 0.203
RESET_OFFSET = -1e-3


def clock_edge(index):
    return FIRST_EDGE + index * PERIOD


def output_change(index):
    return clock_edge(index) + OUTPUT_DELAY


def self_test(count, passed, tau, kick_p, kick_n):
    return {"count": count, "pass": passed, "tau": tau, "kick_p": kick_p, "kick_n": kick_n}


KICK_SHAPE = np.array([0, 0.1, 1.1, 1.2]) * NS


def kick(t, edge, size):
    return size * np.interp(t, edge + KICK_SHAPE, [0, 1, 1, 0])


def system_table(folder, tests, starts=(5, 100), stepped=True):
    """Two self-tests accepted at clock edges `starts`, then the mission wake-up, as the controller runs them."""
    # Phase p of a test is registered at edge start + p and reaches the outputs OUTPUT_DELAY later.
    changes = {"clk": [], "sel1": [], "sel0": [], "st_frame": [], "st_sdo": [], "pd": []}
    for index in range(270):
        changes["clk"] += [(clock_edge(index), 1), (clock_edge(index) + 5 * NS, 0)]
    for test, start in zip(tests, starts):
        bits = [int(bit) for bit in f"{test['count']:08b}"] + [test["pass"]]
        changes["pd"] += [(output_change(start), 0), (output_change(start + 90), 1)]
        changes["sel1"] += [(output_change(start + 30), 1), (output_change(start + 90), 0)]
        changes["sel0"] += [(output_change(start + 30), 0), (output_change(start + 40), 1)]
        changes["st_frame"] += [(output_change(start + 81), 1), (output_change(start + 90), 0)]
        changes["st_sdo"] += [(output_change(start + 81 + index), bit) for index, bit in enumerate(bits)]
        changes["st_sdo"] += [(output_change(start + 90), 0)]
    changes["pd"] += [(output_change(MISSION), 0)]
    changes["sel0"] += [(output_change(MISSION), 0), (output_change(MISSION + 30), 1)]
    first = {"clk": 0, "sel1": 0, "sel0": 1, "st_frame": 0, "st_sdo": 0, "pd": 1}
    waves = {name: logic(changes[name], first[name]) for name in changes}

    # KICKBACK EDGES
    # The latch kicks the outputs on the three enabled edges before the step. A larger common-mode
    # kick on the edges just outside them and on falling edges must be left out of kick_mv.
    kicks = []
    for test, start in zip(tests, starts):
        for phase in (37, 38, 39):
            kicks += [(clock_edge(start + phase), test["kick_p"], test["kick_n"])]
            kicks += [(clock_edge(start + phase) + 5 * NS, 5e-3, 5e-3)]
        kicks += [(clock_edge(start + 36), 5e-3, 5e-3), (clock_edge(start + 40), 5e-3, 5e-3)]

    fine = [np.arange(0, 120 * NS, 0.25 * NS) + output_change(start + 40) for start in starts]
    t = grid(2700 * NS, 2 * NS, *[wave[0] for wave in waves.values()], *fine,
             *[edge + KICK_SHAPE for edge, _, _ in kicks])

    # DIFFERENTIAL OUTPUT
    vod = np.zeros_like(t)
    for test, start in zip(tests, starts):
        negative, step, end = output_change(start + 30), output_change(start + 40), output_change(start + 90)
        level = 0.2 * (1 - np.exp(-(step - negative) / (5 * NS)))
        response = -0.2 + (level + 0.2) * np.exp(-(t - step) / test["tau"]) if stepped else np.full_like(t, level)
        held = np.interp(end, t, response)
        vod = np.where((t >= negative) & (t < step), 0.2 * (1 - np.exp(-(t - negative) / (5 * NS))), vod)
        vod = np.where((t >= step) & (t < end), response, vod)
        reset = RESET_OFFSET + (held - RESET_OFFSET) * np.exp(-(t - end) / (5 * NS))
        vod = np.where((t >= end) & (t < end + 200 * NS), reset, vod)
    sampled = output_change(MISSION + 29)
    vod = np.where(t >= sampled, MISSION_OUTPUT * (1 - np.exp(-(t - sampled) / (5 * NS))), vod)

    outp, outn = 0.9 + vod / 2, 0.9 - vod / 2
    for edge, size_p, size_n in kicks:
        outp = outp + kick(t, edge, size_p)
        outn = outn + kick(t, edge, size_n)
    columns = {"time": t, "v(clk)": sample(t, waves["clk"]), "v(sel1)": sample(t, waves["sel1"]),
               "v(sel0)": sample(t, waves["sel0"]), "v(outp)": outp, "v(outn)": outn}
    columns.update({f"v({name})": sample(t, waves[name]) for name in ("st_frame", "st_sdo", "pd")})
    write_table(folder, "system.txt", columns)
    return folder / "system.txt"


FAST = self_test(count=4, passed=0, tau=20 * NS, kick_p=0.7e-3, kick_n=0.3e-3)
SLOW = self_test(count=1, passed=1, tau=30 * NS, kick_p=0.4e-3, kick_n=0.9e-3)


def expected(test):
    # -0.2 + 0.4 exp(-x / tau) crosses zero at tau ln 2 after the step, which follows its edge by OUTPUT_DELAY
    zero = OUTPUT_DELAY + test["tau"] * np.log(2)
    return {"pass": test["pass"], "count": test["count"], "error_pct": 100 * np.exp(-100 * NS / test["tau"]),
            "count_error_clk": abs(test["count"] * PERIOD - zero) / PERIOD, "t_zero_ns": zero / NS,
            "kick_mv": 1e3 * max(test["kick_p"], test["kick_n"])}


def assert_figures(result, figures, suffix=""):
    for name, value in figures.items():
        tolerance = {"error_pct": 1e-3 * value, "t_zero_ns": 0.01, "count_error_clk": 1e-3, "kick_mv": 1e-3}
        assert result[name + suffix] == pytest.approx(value, abs=tolerance.get(name, 0)), name + suffix


@pytest.mark.parametrize("order", [(FAST, SLOW), (SLOW, FAST)], ids=["fast_first", "slow_first"])
def test_system_reports_each_test_and_the_worst(tmp_path, order):
    system_table(tmp_path, order)
    result = system(tmp_path)
    for number, test in enumerate(order, start=1):
        assert_figures(result, expected(test), f"_{number}")
    # FAST has the lower pass, the higher count and the larger count error, SLOW the larger error and kick
    assert_figures(result, {"pass": 0, "count": 4, "error_pct": expected(SLOW)["error_pct"],
                            "count_error_clk": expected(FAST)["count_error_clk"], "kick_mv": 0.9})
    assert result["mission_error_pct"] == pytest.approx(1.5, abs=1e-3)


def test_system_frame_bits_msb_first(tmp_path):
    system_table(tmp_path, [self_test(128, 1, 20 * NS, 0.5e-3, 0.5e-3), self_test(3, 0, 20 * NS, 0.5e-3, 0.5e-3)])
    result = system(tmp_path)
    assert (result["count_1"], result["pass_1"], result["count_2"], result["pass_2"]) == (128, 1, 3, 0)


def test_system_with_swapped_outputs_fails(tmp_path):
    swap_outputs(system_table(tmp_path, [FAST, SLOW]))
    with pytest.raises(MeasureError):
        system(tmp_path)


def test_system_step_without_frame_fails(tmp_path):
    path = system_table(tmp_path, [FAST, SLOW])
    rewrite(path, lambda table: {**table, "v(st_frame)": np.where(table["time"] > 1000 * NS, 0, table["v(st_frame)"])})
    with pytest.raises(MeasureError):
        system(tmp_path)


def test_system_frame_without_step_fails(tmp_path):
    path = system_table(tmp_path, [FAST, SLOW])
    rewrite(path, lambda table: {**table, "v(sel1)": 0 * table["v(sel1)"]})
    with pytest.raises(MeasureError):
        system(tmp_path)


def test_system_run_ending_inside_frame_fails(tmp_path):
    path = system_table(tmp_path, [FAST, SLOW])
    rewrite(path, lambda table: {name: wave[table["time"] < 1850 * NS] for name, wave in table.items()})
    with pytest.raises(MeasureError):
        system(tmp_path)


def test_system_output_that_never_steps_fails(tmp_path):
    system_table(tmp_path, [self_test(255, 0, 20 * NS, 0.5e-3, 0.3e-3)] * 2, stepped=False)
    with pytest.raises(MeasureError):
        report(system(tmp_path))


def test_system_bad_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        system(tmp_path)
    for name in ("v(clk)", "v(sel1)", "v(sel0)", "v(outn)", "v(st_frame)", "v(st_sdo)"):
        path = system_table(tmp_path, [FAST, SLOW])
        drop_column(path, name)
        with pytest.raises(MeasureError):
            system(tmp_path)
    path = system_table(tmp_path, [FAST, SLOW])
    garble(path, 3000)
    with pytest.raises(MeasureError):
        system(tmp_path)


# LEVEL SHIFTERS

VDDA = 1.98
VDDD = 1.62
SHIFT_EDGES = (10 * NS, 30 * NS, 50 * NS, 70 * NS)
# Delays in ns of the rising and falling output edges of each shifter, first and second pulse
SHIFT_DELAYS = {"pd": ((0.60, 0.65), (0.45, 0.40)), "rst_cf": ((0.40, 0.40), (0.30, 0.30)),
                "sel1": ((0.41, 0.41), (0.31, 0.31)), "sel0": ((0.42, 0.42), (0.32, 0.32)),
                "pgood": ((0.35, 0.35), (0.70, 0.50))}
SHIFT_NODES = {"pd": ("pd", "pd_a", VDDD, VDDA), "rst_cf": ("rst_cf", "rst_cf_a", VDDD, VDDA),
               "sel1": ("sel1", "sel1_a", VDDD, VDDA), "sel0": ("sel0", "sel0_a", VDDD, VDDA),
               "pgood": ("good", "good_d", VDDA, VDDD)}


def ramps(t, high, changes, width):
    """0 to high wave taking each (centre, level) in turn along a straight edge of the given width."""
    times, volts, level = [0.0], [0.0], 0
    for centre, new in changes:
        times += [centre - width / 2, centre + width / 2]
        volts += [high * level, high * new]
        level = new
    return np.interp(t, times + [t[-1] + 1], volts + [high * level])


def lshift_table(folder, delays=SHIFT_DELAYS, inverted=()):
    """Inputs with 100 ps edges; outputs with 1 ns edges whose middle lies the given delay after
    the input's middle. An inverted shifter's output falls on the input's rising edge."""
    t = grid(90 * NS, 5e-3 * NS)
    columns = {"time": t, "v(vdda)": np.full(t.size, VDDA), "v(vddd)": np.full(t.size, VDDD)}
    levels = (1, 0, 1, 0)
    for name, (source, target, high_in, high_out) in SHIFT_NODES.items():
        (rise1, rise2), (fall1, fall2) = delays[name]
        late = np.array((rise1, fall1, rise2, fall2)) * NS
        columns[f"v({source})"] = ramps(t, high_in, list(zip(SHIFT_EDGES, levels)), 0.1 * NS)
        columns[f"v({target})"] = ramps(t, high_out, list(zip(np.array(SHIFT_EDGES) + late, levels)), NS)
        if name in inverted:
            columns[f"v({target})"] = high_out - columns[f"v({target})"]
    write_table(folder, "lshift.txt", columns)
    return folder / "lshift.txt"


def test_lshift_delays_of_known_value(tmp_path):
    lshift_table(tmp_path)
    result = lshift(tmp_path)
    for name, ((rise1, rise2), (fall1, fall2)) in SHIFT_DELAYS.items():
        assert result[f"delay_{name}_rise_ns"] == pytest.approx(max(rise1, rise2), abs=2e-3)
        assert result[f"delay_{name}_fall_ns"] == pytest.approx(max(fall1, fall2), abs=2e-3)
    assert result["delay_rise_ns"] == pytest.approx(0.65, abs=2e-3)
    assert result["delay_fall_ns"] == pytest.approx(0.70, abs=2e-3)
    assert result["delay_ns"] == pytest.approx(0.70, abs=2e-3)


def test_lshift_worst_in_either_order(tmp_path):
    delays = {**SHIFT_DELAYS, "pd": ((0.60, 1.30), (0.45, 0.40))}
    lshift_table(tmp_path, delays)
    result = lshift(tmp_path)
    assert result["delay_ns"] == pytest.approx(1.30, abs=2e-3)
    assert result["delay_rise_ns"] == pytest.approx(1.30, abs=2e-3)
    assert result["delay_fall_ns"] == pytest.approx(0.70, abs=2e-3)


def test_lshift_levels_follow_each_side_supply(tmp_path):
    # With the supplies swapped each edge is read at the other side's half level: pd's rising output
    # (1 ns to 1.98 V) crosses 0.81 V 91 ps early and its input (0.1 ns to 1.62 V) 0.99 V 11 ps late;
    # pgood's falling output (to 1.62 V) crosses 0.99 V 111 ps early and its input 0.81 V 9 ps late.
    path = lshift_table(tmp_path)
    rewrite(path, lambda table: {**table, "v(vdda)": table["v(vddd)"], "v(vddd)": table["v(vdda)"]})
    result = lshift(tmp_path)
    assert result["delay_pd_rise_ns"] == pytest.approx(0.65 - (0.5 - 0.81 / 1.98) - 0.1 * (0.99 / 1.62 - 0.5), abs=1e-3)
    assert result["delay_pgood_fall_ns"] == pytest.approx(0.70 - (0.99 / 1.62 - 0.5) - 0.1 * (0.5 - 0.81 / 1.98), abs=1e-3)


@pytest.mark.parametrize("name", ["pd", "pgood"])
def test_lshift_inverted_output_fails(tmp_path, name):
    lshift_table(tmp_path, inverted=(name,))
    with pytest.raises(MeasureError):
        lshift(tmp_path)


def test_lshift_output_later_than_next_edge_fails(tmp_path):
    lshift_table(tmp_path, {**SHIFT_DELAYS, "sel0": ((21.0, 21.0), (21.0, 21.0))})
    with pytest.raises(MeasureError):
        lshift(tmp_path)


def test_lshift_stuck_output_fails(tmp_path):
    path = lshift_table(tmp_path)
    rewrite(path, lambda table: {**table, "v(rst_cf_a)": np.zeros(table["time"].size)})
    with pytest.raises(MeasureError):
        lshift(tmp_path)


def test_lshift_bad_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        lshift(tmp_path)
    path = lshift_table(tmp_path)
    drop_column(path, "v(vddd)")
    with pytest.raises(MeasureError):
        lshift(tmp_path)
    path = lshift_table(tmp_path)
    garble(path, 5000)
    with pytest.raises(MeasureError):
        lshift(tmp_path)


# CORE AND DETECTOR AGAINST THE SUPPLY SWEEP

MS = 1e-3
US = 1e-6
TOP = 1.8
I_TOP = 30e-9


def logic_on(supply, high):
    """A logic output on the given supply: at the supply where high, else at 0 V."""
    return np.where(high, supply, 0.0)


def sweep_table(folder, knee_p, knee_n, slope=0.02, start=0.0, top_error=-2.2e-3, drift=0.0,
                trip=1.53, fall=1.45, current=I_TOP, good=None, ramp_good=(2.0, 60.0)):
    """vdda rises from start to 1.8 V over 1 ms, stays 0.2 ms and falls over 1 ms. Each core output sits
    top_error from vcm at the top and slope times the distance below its knee lower beneath it, and
    moves by drift over the time at the top. The detector's good rises at trip and falls at fall on its
    own copy of the sweep, and draws current; its start-up copies rise at the given times in us after
    1 us and 100 us ramps."""
    t = np.linspace(0, 2.2 * MS, 4401)
    vdda = np.interp(t, [0, MS, 1.2 * MS, 2.2 * MS], [start, TOP, TOP, 0])
    vcm = np.full(t.size, 0.9)
    columns = {"time": t, "v(vdda)": vdda, "v(vcm)": vcm}
    for name, knee in (("v(outp)", knee_p), ("v(outn)", knee_n)):
        columns[name] = (vcm + top_error - slope * np.clip(knee - vdda, 0, None)
                         + drift * np.clip((t - MS) / (0.2 * MS), 0, 1))
    rising = t <= 1.1 * MS
    high = np.where(rising, vdda >= trip, vdda > fall) if good is None else good(t, vdda)
    columns["v(vdda_pg)"] = vdda
    columns["v(good)"] = logic_on(vdda, high)
    columns["i(vpg)"] = -current * vdda / TOP
    for suffix, ramp, at in (("r1", 1 * US, ramp_good[0]), ("r2", 100 * US, ramp_good[1])):
        supply = np.interp(t, [0, ramp], [0, TOP])
        columns[f"v(vdda_{suffix})"] = supply
        columns[f"v(good_{suffix})"] = logic_on(supply, t >= at * US)
    write_table(folder, "pgood.txt", columns)
    return folder / "pgood.txt"


@pytest.mark.parametrize("knees", [(1.50, 1.40), (1.40, 1.50)])
def test_pgood_core_min_takes_later_output(tmp_path, knees):
    # 20 mV/V below the knee leaves the 1 mV band 50 mV under the later knee
    sweep_table(tmp_path, *knees)
    result = pgood(tmp_path)
    assert result["core_min_v"] == pytest.approx(1.45, abs=1e-3)
    assert result["vocm_top_mv"] == pytest.approx(-2.2, abs=1e-6)


def test_pgood_core_min_catches_factor_of_two(tmp_path):
    sweep_table(tmp_path, 1.5, 1.4, slope=0.01)
    assert pgood(tmp_path)["core_min_v"] == pytest.approx(1.40, abs=1e-3)


def test_pgood_common_mode_sign(tmp_path):
    sweep_table(tmp_path, 1.5, 1.4, top_error=3e-3)
    assert pgood(tmp_path)["vocm_top_mv"] == pytest.approx(3.0, abs=1e-6)


def test_pgood_detector_figures_of_known_value(tmp_path):
    # The sweep moves 0.36 mV a sample; good steps to the supply between samples
    sweep_table(tmp_path, 1.5, 1.4, trip=1.53, fall=1.45, current=30e-9)
    result = pgood(tmp_path)
    assert result["trip_v"] == pytest.approx(1.53, abs=1e-3)
    assert result["fall_v"] == pytest.approx(1.45, abs=1e-3)
    assert result["hysteresis_mv"] == pytest.approx(80, abs=1)
    assert result["margin_mv"] == pytest.approx(1e3 * (1.53 - 1.45), abs=1)
    assert result["i_na"] == pytest.approx(30, rel=1e-4)


def test_pgood_margin_sign_and_trip_below_core(tmp_path):
    # A trip under the core's lowest working vdda gives a negative margin
    sweep_table(tmp_path, 1.70, 1.60, trip=1.50, fall=1.40)
    result = pgood(tmp_path)
    assert result["core_min_v"] == pytest.approx(1.65, abs=1e-3)
    assert result["margin_mv"] == pytest.approx(-150, abs=1)


def test_pgood_current_catches_factor_of_two(tmp_path):
    sweep_table(tmp_path, 1.5, 1.4, current=15e-9)
    assert pgood(tmp_path)["i_na"] == pytest.approx(15, rel=1e-4)


def test_pgood_trip_is_the_last_rise_and_fall_the_first(tmp_path):
    # good rises at 1.2 V, drops again at 1.3 V and rises for good at 1.53 V; on the way down it
    # drops at 1.45 V, comes back at 1.40 V and drops again at 1.30 V
    def good(t, vdda):
        up = (vdda >= 1.2) & ~((vdda >= 1.3) & (vdda < 1.53))
        down = (vdda > 1.45) | ((vdda > 1.30) & (vdda <= 1.40))
        return np.where(t <= 1.1 * MS, up, down)
    sweep_table(tmp_path, 1.5, 1.4, good=good)
    result = pgood(tmp_path)
    assert result["trip_v"] == pytest.approx(1.53, abs=1e-3)
    assert result["fall_v"] == pytest.approx(1.45, abs=1e-3)


def test_pgood_start_up_of_known_value(tmp_path):
    sweep_table(tmp_path, 1.5, 1.4, ramp_good=(40.0, 85.0))
    result = pgood(tmp_path)
    assert result["t_start_1us_us"] == pytest.approx(40.0, abs=0.6)
    assert result["vdda_start_1us_v"] == pytest.approx(TOP, abs=1e-6)
    assert result["t_start_100us_us"] == pytest.approx(85.0, abs=0.6)
    assert result["vdda_start_100us_v"] == pytest.approx(0.85 * TOP, abs=0.02)


@pytest.mark.parametrize("ramp_good, delays", [((40.0, 95.0), (39.15, 10.0)), ((95.0, 40.0), (94.15, -45.0))])
def test_pgood_start_up_delay_after_the_trip(tmp_path, ramp_good, delays):
    # vdda reaches the 1.53 V trip 0.85 us into the 1 us ramp and 85 us into the 100 us ramp
    sweep_table(tmp_path, 1.5, 1.4, trip=1.53, ramp_good=ramp_good)
    result = pgood(tmp_path)
    assert result["delay_1us_us"] == pytest.approx(delays[0], abs=0.6)
    assert result["delay_100us_us"] == pytest.approx(delays[1], abs=0.6)


def test_pgood_start_up_delay_needs_the_trip_on_the_ramp(tmp_path):
    sweep_table(tmp_path, 1.5, 1.4)
    with pytest.raises(MeasureError):
        start_up(read_table(tmp_path / "pgood.txt"), 1.9)


@pytest.mark.parametrize("name, change", [
    ("good never low", lambda t, v: v > 0.3),
    ("good never high", lambda t, v: np.zeros(t.size, dtype=bool)),
    ("good stays high on the way down", lambda t, v: np.where(t <= 1.1 * MS, v >= 1.53, True)),
    ("good low at the top", lambda t, v: (v >= 1.53) & ~((t > 1.0 * MS) & (t < 1.15 * MS))),
])
def test_pgood_detector_that_does_not_switch_fails(tmp_path, name, change):
    sweep_table(tmp_path, 1.5, 1.4, good=change)
    with pytest.raises(MeasureError):
        pgood(tmp_path)


def test_pgood_current_of_wrong_sign_fails(tmp_path):
    sweep_table(tmp_path, 1.5, 1.4, current=-30e-9)
    with pytest.raises(MeasureError):
        pgood(tmp_path)


def test_pgood_detector_that_never_starts_fails(tmp_path):
    sweep_table(tmp_path, 1.5, 1.4, ramp_good=(2.0, 5000.0))
    with pytest.raises(MeasureError):
        pgood(tmp_path)


def test_pgood_outputs_still_settling_at_the_top_fail(tmp_path):
    sweep_table(tmp_path, 1.5, 1.4, drift=1e-3)
    with pytest.raises(MeasureError):
        pgood(tmp_path)


def test_pgood_outputs_outside_the_band_up_to_the_top_fail(tmp_path):
    sweep_table(tmp_path, 1.8, 1.4, slope=20.0)
    with pytest.raises(MeasureError):
        pgood(tmp_path)


def test_pgood_outputs_that_never_move_fail(tmp_path):
    sweep_table(tmp_path, 0.0, 0.0)
    with pytest.raises(MeasureError):
        pgood(tmp_path)


def test_pgood_sweep_not_from_zero_fails(tmp_path):
    sweep_table(tmp_path, 1.5, 1.4, start=1.0)
    with pytest.raises(MeasureError):
        pgood(tmp_path)


@pytest.mark.parametrize("name", ["v(vcm)", "v(good)", "i(vpg)", "v(vdda_pg)", "v(good_r2)"])
def test_pgood_missing_column_fails(tmp_path, name):
    path = sweep_table(tmp_path, 1.5, 1.4)
    drop_column(path, name)
    with pytest.raises(MeasureError):
        pgood(tmp_path)


def test_pgood_bad_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        pgood(tmp_path)
    path = sweep_table(tmp_path, 1.5, 1.4)
    garble(path, 2000)
    with pytest.raises(MeasureError):
        pgood(tmp_path)


# DETECTOR AGAINST VDDD

VDDD_TOP = 1.98
LEVELS = (0, 0.4, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.6, 1.8, 1.98)


def vddd_table(folder, trip=1.2, fall=1.05, currents=None, good_top=True):
    """vdda at 1.8 V after 10 us. One copy's vddd rises from 0 to 1.98 V over 0.1 to 1.1 ms and falls
    over 1.2 to 2.2 ms, good rising at trip and falling at fall; the other's vddd steps through LEVELS and
    back, 0.1 ms each from 0.2 ms, drawing currents[level] nA (20 nA where not given)."""
    currents = currents or {}
    t = np.unique(np.round(np.concatenate([np.arange(0, 2.4 * MS, 1 * US), [2.4 * MS]]) * 1e12)) / 1e12
    supply = np.interp(t, [0, 10 * US], [0, TOP])
    vddd = np.interp(t, [0, 0.1 * MS, 1.1 * MS, 1.2 * MS, 2.2 * MS], [0, 0, VDDD_TOP, VDDD_TOP, 0])
    up = t <= 1.15 * MS
    columns = {"time": t, "v(vdda_v)": supply, "v(vddd_v)": vddd,
               "v(good_v)": logic_on(supply, np.where(up, vddd >= trip, vddd > fall) & (good_top | (vddd < 1.9)))}
    sequence = list(LEVELS) + list(LEVELS[-2::-1])
    times, volts, amps = [0.0], [0.0], [currents.get((0, "up"), currents.get(0, 20)) * 1e-9]
    for index, level in enumerate(sequence):
        begin = 0.2 * MS + index * 0.1 * MS
        key = (level, "down" if index >= len(LEVELS) else "up")
        amp = currents.get(key, currents.get(level, 20)) * 1e-9
        times += [begin + 1 * US, begin + 0.1 * MS]
        volts += [level, level]
        amps += [amp, amp]
    columns["v(vdda_s)"] = supply
    columns["v(vddd_s)"] = np.interp(t, times, volts)
    columns["v(good_s)"] = logic_on(supply, columns["v(vddd_s)"] >= trip)
    columns["i(vps)"] = -np.interp(t, times, amps)
    write_table(folder, "pgood_vddd.txt", columns)
    return folder / "pgood_vddd.txt"


def test_pgood_vddd_trips_of_known_value(tmp_path):
    vddd_table(tmp_path, trip=1.2, fall=1.05)
    result = pgood_vddd(tmp_path)
    assert result["vddd_trip_v"] == pytest.approx(1.2, abs=3e-3)
    assert result["vddd_fall_v"] == pytest.approx(1.05, abs=3e-3)


@pytest.mark.parametrize("leg", ["up", "down"])
def test_pgood_vddd_current_takes_the_largest_step_on_either_leg(tmp_path, leg):
    vddd_table(tmp_path, currents={(1.1, leg): 39, 1.98: 29})
    result = pgood_vddd(tmp_path)
    assert result["i_vddd_max_na"] == pytest.approx(39, rel=1e-4)
    assert result["vddd_at_i_max_v"] == pytest.approx(1.1, abs=1e-6)


def test_pgood_vddd_current_catches_factor_of_two(tmp_path):
    vddd_table(tmp_path, currents={level: 10 for level in LEVELS})
    assert pgood_vddd(tmp_path)["i_vddd_max_na"] == pytest.approx(10, rel=1e-4)


def test_pgood_vddd_sense_that_does_not_switch_fails(tmp_path):
    vddd_table(tmp_path, trip=2.5)
    with pytest.raises(MeasureError):
        pgood_vddd(tmp_path)
    path = vddd_table(tmp_path)
    rewrite(path, lambda table: {**table, "v(good_v)": table["v(vdda_v)"]})
    with pytest.raises(MeasureError):
        pgood_vddd(tmp_path)
    vddd_table(tmp_path, good_top=False)
    with pytest.raises(MeasureError):
        pgood_vddd(tmp_path)


def test_pgood_vddd_current_of_wrong_sign_fails(tmp_path):
    vddd_table(tmp_path, currents={0.9: -5})
    with pytest.raises(MeasureError):
        pgood_vddd(tmp_path)


def test_pgood_vddd_too_few_steps_fail(tmp_path):
    path = vddd_table(tmp_path)
    rewrite(path, lambda table: {**table, "v(vddd_s)": np.linspace(0, VDDD_TOP, table["time"].size)})
    with pytest.raises(MeasureError):
        pgood_vddd(tmp_path)


@pytest.mark.parametrize("name", ["v(vddd_v)", "v(good_v)", "v(vddd_s)", "i(vps)"])
def test_pgood_vddd_missing_column_fails(tmp_path, name):
    path = vddd_table(tmp_path)
    drop_column(path, name)
    with pytest.raises(MeasureError):
        pgood_vddd(tmp_path)


def test_pgood_vddd_bad_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        pgood_vddd(tmp_path)
    path = vddd_table(tmp_path)
    garble(path, 1000)
    with pytest.raises(MeasureError):
        pgood_vddd(tmp_path)


# REPORT

def test_report_lines_and_lists():
    assert report({"t_settle_ns": 69.0775527898, "pass": 1, "counts": [3, 255]}) == [
        "t_settle_ns = 69.0776", "pass = 1", "counts = 3", "counts = 255"]


@pytest.mark.parametrize("value", [float("nan"), float("inf"), [1.0, float("nan")]])
def test_report_refuses_value_that_is_not_finite(value):
    with pytest.raises(MeasureError):
        report({"t_settle_ns": 1.0, "kick_mv": value})


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    settle_table(tmp_path, 10 * NS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["post", "settle"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(lines) == {"t_settle_ns", "step_v"}
    assert float(lines["t_settle_ns"]) == pytest.approx(10 * np.log(1000), abs=0.05)


def test_main_fails_on_missing_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for bench in ("settle", "wake", "pd", "supply", "system", "startup", "lshift", "pgood", "pgood_vddd"):
        assert main(["post", bench]) == 1
        output = capsys.readouterr()
        assert output.out == ""
        assert f"measure: {bench}:" in output.err


def test_main_fails_on_garbled_table(tmp_path, monkeypatch):
    garble(pd_tables(tmp_path, 0.35e-6, 0.12e-6), 300)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["post", "pd"]) == 1


def test_main_usage(capsys):
    assert main(["post"]) == 2
    assert main(["post", "nonsense"]) == 2
    assert main(["post", "settle", "extra"]) == 2
    assert "usage" in capsys.readouterr().err
