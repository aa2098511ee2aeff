import numpy as np
import pytest

from measure import model
from measure.waves import MeasureError

GM, A0, COUT, FP2, CIN = 1.6e-3, 2500.0, 0.2e-12, 4e8, 0.45e-12


def ac_table(load, gm=GM, a0=A0, cout=COUT, fp2=FP2):
    f = np.logspace(1, 10, 721)
    w = 2 * np.pi * f
    gain = gm / (gm / a0 + 1j * w * (load + cout)) / (1 + 1j * f / fp2)
    vid = np.full(f.size, 1.0 + 0j)
    vgp = 0.5 * vid
    igp = 1j * w * CIN * vgp
    return {"frequency": f, "vod_re": gain.real, "vod_im": gain.imag, "vid_re": vid.real, "vid_im": vid.imag,
            "vgp_re": vgp.real, "vgp_im": vgp.imag, "igp_re": igp.real, "igp_im": igp.imag}


# AC FIT

def test_ac_fit_recovers_the_parameters():
    params = model.fit_ac({load: ac_table(load, fp2=1e11) for load in model.LOADS})
    assert params["a0"] == pytest.approx(A0, rel=1e-3)
    assert params["gm"] == pytest.approx(GM, rel=0.01)
    assert params["cout"] == pytest.approx(COUT, rel=0.03)
    assert params["cin"] == pytest.approx(CIN, rel=1e-3)


def test_ac_fit_recovers_the_second_pole():
    params = model.fit_ac({load: ac_table(load) for load in model.LOADS})
    assert params["fp2"] == pytest.approx(FP2, rel=0.05)


def test_ac_fit_needs_the_loads_in_their_order():
    tables = {model.LOADS[0]: ac_table(model.LOADS[1]), model.LOADS[1]: ac_table(model.LOADS[0])}
    with pytest.raises(MeasureError):
        model.fit_ac(tables)


def test_ac_fit_fails_without_a_column():
    tables = {load: ac_table(load) for load in model.LOADS}
    del tables[model.LOADS[1]]["vod_im"]
    with pytest.raises(MeasureError):
        model.fit_ac(tables)


# SLEW, WAKE AND SWING FITS

def slew_table(slope, top=0.8):
    t = np.linspace(0, 200e-9, 4001)
    vod = np.clip((t - 50e-9) * slope, 0, top)
    drive = np.where(t > 50e-9, 0.25, 0.0)
    return {"time": t, "v(drive_p)": drive, "v(outp)": 0.9 + vod / 2, "v(outn)": 0.9 - vod / 2}


def test_slew_fit_gives_the_side_current():
    slope = 60e6
    islew = model.fit_slew(slew_table(slope), 2e-12, COUT)
    assert islew == pytest.approx(slope / 2 * (2e-12 + COUT), rel=0.01)


def test_slew_fit_refuses_a_small_step():
    with pytest.raises(MeasureError):
        model.fit_slew(slew_table(60e6, top=0.05), 2e-12, COUT)


def wake_table(tau, release=200e-9):
    t = np.linspace(0, 1200e-9, 24001)
    current = 280e-6 * np.where(t > release, 1 - np.exp(-(t - release) / tau), 0)
    pd = np.where(t < release, 1.8, 0.0)
    return {"time": t, "v(pd)": pd, "i(vdda)": -current}


def test_wake_fit_recovers_a_first_order_time_constant():
    assert model.fit_wake(wake_table(20e-9)) == pytest.approx(20e-9, rel=0.01)
    assert model.fit_wake(wake_table(40e-9)) == pytest.approx(40e-9, rel=0.01)


def test_wake_fit_fails_on_a_current_that_never_settles():
    table = wake_table(20e-9)
    table["i(vdda)"] = table["i(vdda)"] * (1 + table["time"] * 1e6)
    with pytest.raises(MeasureError):
        model.fit_wake(table)


def transfer_table(upper, lower, soft=0.04, a0=A0):
    """DC transfer whose gain halves at `upper` V per side for positive output, `lower` for negative."""
    vod = np.linspace(-1.5, 1.5, 1201)
    swing = np.where(vod > 0, upper, lower)
    gain = a0 / (1 + np.exp((np.abs(vod) / 2 - swing) / soft))
    vid = np.concatenate(([0], np.cumsum(np.diff(vod) / ((gain[1:] + gain[:-1]) / 2))))
    vid -= np.interp(0, vod, vid)
    return {"v(ginp)": 0.9 + vid / 2, "v(ginn)": 0.9 - vid / 2, "v(outp)": 0.9 + vod / 2, "v(outn)": 0.9 - vod / 2}


def test_swing_fit_takes_the_nearer_edge_in_both_orders():
    for upper, lower in ((0.3, 0.25), (0.25, 0.3)):
        fit = model.fit_swing(transfer_table(upper, lower), A0)
        assert fit["swing"] == pytest.approx(0.25, abs=0.005)
        assert fit["soft"] == pytest.approx(0.04, rel=0.1)


def test_offset_fit_gives_the_sign_of_the_input_offset():
    for offset in (2e-4, -2e-4):
        table = transfer_table(0.3, 0.3)
        table["v(ginp)"] = table["v(ginp)"] - offset / 2
        table["v(ginn)"] = table["v(ginn)"] + offset / 2
        assert model.fit_offset(table) == pytest.approx(offset, rel=1e-3)


def test_offset_fit_fails_when_the_output_never_crosses_zero():
    table = transfer_table(0.3, 0.3)
    table["v(outp)"] = table["v(outp)"] + 3
    with pytest.raises(MeasureError):
        model.fit_offset(table)


def test_swing_fit_fails_when_the_gain_never_falls():
    with pytest.raises(MeasureError):
        model.fit_swing(transfer_table(2.0, 2.0), A0)


# COMPARISON AND WAKE-UPS

def test_settle_error_is_relative_and_unsigned():
    assert model.settle_error_pct(36e-9, 30e-9) == pytest.approx(20)
    assert model.settle_error_pct(24e-9, 30e-9) == pytest.approx(20)
    assert model.settle_error_pct(60e-9, 30e-9) == pytest.approx(100)


def wakeup_table(levels, late=()):
    """Outputs that step to twice the input at STEP and settle with 5 ns, or with 40 ns in `late` cycles."""
    t = np.arange(0, len(levels) * model.PERIOD, 1e-9)
    vod = np.zeros_like(t)
    for k, level in enumerate(levels):
        start = k * model.PERIOD
        tau = 40e-9 if k in late else 5e-9
        inside = (t >= start + model.STEP) & (t < start + model.PERIOD - 50e-9)
        vod[inside] = 2 * level * (1 - np.exp(-(t[inside] - start - model.STEP) / tau))
    return {"time": t, "vod": vod}


def test_missed_wakeups_counts_the_slow_cycles():
    levels = model.input_levels(6)
    assert model.missed_wakeups(wakeup_table(levels), count=6) == []
    assert model.missed_wakeups(wakeup_table(levels, late=(1, 4)), count=6) == [1, 4]


def test_missed_wakeups_fails_on_a_short_run():
    levels = model.input_levels(6)
    with pytest.raises(MeasureError):
        model.missed_wakeups(wakeup_table(levels[:5]), count=6)


def test_input_levels_are_seeded_and_in_range():
    first, second = model.input_levels(), model.input_levels()
    assert np.array_equal(first, second)
    assert first.size == model.CYCLES
    assert np.all((np.abs(first) >= model.INPUT_RANGE[0]) & (np.abs(first) <= model.INPUT_RANGE[1]))
    assert (first > 0).any() and (first < 0).any()


def test_cycle_lines_hold_each_level_through_its_cycle():
    levels = [0.1, -0.2, 0.15]
    lines = model.cycle_lines(levels)
    vinp = next(line for line in lines if line.startswith("vinp "))
    assert vinp.startswith("vinp inp_s 0 pwl(0 0.950000 ")
    assert "1252.0n 0.950000 1252.1n 0.800000" in vinp
    assert "2552.0n 0.800000 2552.1n 0.975000" in vinp


def test_settle_deck_is_the_settle_bench_with_the_amplifier_swapped(tmp_path):
    amp = tmp_path / "amp.spice"
    amp.write_text(".subckt bitco_amp model stand-in\n.ends bitco_amp\n")
    transistors = model.settle_deck({}).splitlines()
    on_model = model.settle_deck({"spice/bitco_amp.spice": amp}).splitlines()
    assert transistors[:3] == [model.SETTLE_DECK.read_text().splitlines()[0], ".include header.spice",
                               ".include cells.spice"]
    assert "xbias vdda vss iref pd vbn_tail vbp_load vbp_cas bias" in transistors
    assert "xbias vdda vss iref pd vbn_tail vbp_load vbp_cas bias" not in on_model
    assert ".subckt bitco_amp model stand-in" in on_model
    assert "wrdata settle.txt v(sel0) v(outp) v(outn)" in on_model
