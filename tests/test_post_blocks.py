import numpy as np
import pytest

from measure.post import CM_POINTS, STACK, ac, cmloop, dcgain, loop, margins, otagain
from measure.waves import MeasureError, read_table

FREQ = np.logspace(3, 10, 281)                          # ac dec 40 1k 10g
CI = 0.3e-12                                            # break load on the amplifier side
CS = 2e-12                                              # break load on the network side


# TABLES

def write_table(folder, name, columns):
    names = list(columns)
    data = np.column_stack([np.atleast_1d(columns[key]) for key in names])
    header = " ".join(f"{key:<17}" for key in names)
    np.savetxt(folder / name, data, fmt="% .10e", header=header, comments=" ")
    return folder / name


def rewrite(path, change):
    write_table(path.parent, path.name, change(read_table(path, min_rows=1)))


def drop_column(path, name):
    rewrite(path, lambda table: {key: wave for key, wave in table.items() if key != name})


def garble(path, row):
    lines = path.read_text().splitlines()
    words = lines[row].split()
    lines[row] = " ".join([words[0], words[1] + "x", *words[2:]])
    path.write_text("\n".join(lines) + "\n")


def keep_one_row(path):
    rewrite(path, lambda table: {key: wave[:1] for key, wave in table.items()})


def two_pole(f, dc, p1, p2):
    return dc / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def unity(gain):
    """Frequency where |gain(f)| = 1, by bisection on a log scale over the sweep."""
    low, high = FREQ[0], FREQ[-1]
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return low


def margin(gain):
    return 180 + np.degrees(np.angle(gain(unity(gain))))


# DC GAIN

SWING = 0.4
# V_DS - V_DSAT in V at vod = +0.4 and -0.4; m5 and m7 are PMOS, with negative V_DS and V_DSAT
MARGINS = {"m1": (0.120, 0.060), "m3": (0.210, 0.250), "m5": (0.080, 0.190), "m7": (0.150, 0.110),
           "m9": (0.300, 0.280)}
PMOS = ("m5", "m7")


def margins_table(folder, gain=1000.0, swing_plus=1.0, swing_minus=1.0, vocm_slope=0.025):
    """tanh amplifier whose positive and negative halves saturate at swing_plus and swing_minus."""
    vid = np.linspace(-4 / gain, 4 / gain, 8001)
    swing = np.where(vid >= 0, swing_plus, swing_minus)
    vod = swing * np.tanh(gain * vid / swing)
    vocm = 0.9 + vocm_slope * vod
    columns = {"v(ginp)": 0.9 + vid / 2, "v(ginn)": 0.9 - vid / 2, "v(outp)": vocm + vod / 2, "v(outn)": vocm - vod / 2}
    for name, device in STACK.items():
        plus, minus = MARGINS[name]
        vdsat = 0.15 + 0.05 * vod
        vds = vdsat + (plus + minus) / 2 + (plus - minus) * vod / (2 * SWING)
        sign = -1 if name in PMOS else 1
        columns[f"@m.xamp.xota.{device}[vds]"] = sign * vds
        columns[f"@m.xamp.xota.{device}[vdsat]"] = sign * vdsat
    return write_table(folder, "margins.txt", columns)


def smallest_slope_db(gain, swing):
    # d/dx s tanh(g x / s) = g (1 - tanh^2), with tanh = 0.4 / s at the swing edge
    return 20 * np.log10(gain * (1 - (SWING / swing) ** 2))


def test_margins_of_known_tanh(tmp_path):
    margins_table(tmp_path, swing_plus=0.8, swing_minus=0.8)
    result = margins(tmp_path)
    expected = {"gain_db": pytest.approx(smallest_slope_db(1000, 0.8), abs=0.02),
                "vocm_plus_v": pytest.approx(0.91, abs=1e-6), "vocm_minus_v": pytest.approx(0.89, abs=1e-6)}
    for name, (plus, minus) in MARGINS.items():
        expected[f"{name}_margin_plus_mv"] = pytest.approx(1e3 * plus, abs=1e-3)
        expected[f"{name}_margin_minus_mv"] = pytest.approx(1e3 * minus, abs=1e-3)
    assert result == expected


def test_margins_bad_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        margins(tmp_path)
    for name in ("v(ginn)", "v(outn)", f"@m.xamp.xota.{STACK['m9']}[vdsat]", f"@m.xamp.xota.{STACK['m5']}[vds]"):
        drop_column(margins_table(tmp_path), name)
        with pytest.raises(MeasureError):
            margins(tmp_path)
    garble(margins_table(tmp_path), 4000)
    with pytest.raises(MeasureError):
        margins(tmp_path)
    keep_one_row(margins_table(tmp_path))
    with pytest.raises(MeasureError):
        margins(tmp_path)


def transfer_columns(gain, swing_plus, swing_minus, vocm_slope):
    """tanh amplifier whose positive and negative halves saturate at swing_plus and swing_minus."""
    vid = np.linspace(-4 / gain, 4 / gain, 8001)
    swing = np.where(vid >= 0, swing_plus, swing_minus)
    vod = swing * np.tanh(gain * vid / swing)
    vocm = 0.9 + vocm_slope * vod
    return vod, {"v(ginp)": 0.9 + vid / 2, "v(ginn)": 0.9 - vid / 2, "v(outp)": vocm + vod / 2,
                 "v(outn)": vocm - vod / 2}


# V_DS in V at vod = +0.4 and -0.4 of the dcgain bench's nodes
VDS = {"m1": (0.170, 0.110), "m3": (0.360, 0.400), "m5": (0.260, 0.370), "m7": (0.300, 0.260), "m9": (0.450, 0.430)}


def dcgain_table(folder, gain=1000.0, swing_plus=1.0, swing_minus=1.0, vocm_slope=0.025):
    vod, columns = transfer_columns(gain, swing_plus, swing_minus, vocm_slope)
    vds = {name: (plus + minus) / 2 + (plus - minus) * vod / (2 * SWING) for name, (plus, minus) in VDS.items()}
    columns["v(vdda)"] = np.full_like(vod, 1.8)
    columns["v(xamp.xota.cs)"] = vds["m9"]
    columns["v(xamp.xota.xn)"] = vds["m9"] + vds["m1"]
    columns["v(xamp.xota.sn)"] = 1.8 - vds["m5"]
    return write_table(folder, "dcgain.txt", columns), vod, vds


def test_dcgain_of_known_tanh(tmp_path):
    _, vod, vds = dcgain_table(tmp_path, swing_plus=0.8, swing_minus=0.8)
    result = dcgain(tmp_path)
    assert result["gain_db"] == pytest.approx(smallest_slope_db(1000, 0.8), abs=0.02)
    assert result["vocm_plus_v"] == pytest.approx(0.91, abs=1e-6)
    assert result["vocm_minus_v"] == pytest.approx(0.89, abs=1e-6)
    for name in ("m1", "m5", "m9"):
        assert result[f"{name}_vds_plus_mv"] == pytest.approx(1e3 * VDS[name][0], abs=1e-3)
        assert result[f"{name}_vds_minus_mv"] == pytest.approx(1e3 * VDS[name][1], abs=1e-3)
    # outn is 0.91 - 0.2 at +0.4 V and 0.89 + 0.2 at -0.4 V
    for label, outn in (("plus", 0.71), ("minus", 1.09)):
        xn = VDS["m9"][label == "minus"] + VDS["m1"][label == "minus"]
        sn = 1.8 - VDS["m5"][label == "minus"]
        assert result[f"m3_vds_{label}_mv"] == pytest.approx(1e3 * (outn - xn), abs=1e-3)
        assert result[f"m7_vds_{label}_mv"] == pytest.approx(1e3 * (sn - outn), abs=1e-3)


def test_dcgain_bad_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        dcgain(tmp_path)
    for name in ("v(ginn)", "v(outn)", "v(xamp.xota.cs)", "v(xamp.xota.sn)"):
        drop_column(dcgain_table(tmp_path)[0], name)
        with pytest.raises(MeasureError):
            dcgain(tmp_path)
    garble(dcgain_table(tmp_path)[0], 4000)
    with pytest.raises(MeasureError):
        dcgain(tmp_path)


def otagain_table(folder, gain=1000.0, swing_plus=1.0, swing_minus=1.0, vocm_offset=0.0):
    _, columns = transfer_columns(gain, swing_plus, swing_minus, 0.0)
    columns["v(outp)"] = columns["v(outp)"] + vocm_offset
    columns["v(outn)"] = columns["v(outn)"] + vocm_offset
    return write_table(folder, "otagain.txt", columns)


def test_otagain_of_known_tanh(tmp_path):
    otagain_table(tmp_path, swing_plus=0.8, swing_minus=0.8, vocm_offset=0.012)
    assert otagain(tmp_path) == {"gain_db": pytest.approx(smallest_slope_db(1000, 0.8), abs=0.02),
                                 "vocm_v": pytest.approx(0.912, abs=1e-6)}


def test_otagain_bad_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        otagain(tmp_path)
    drop_column(otagain_table(tmp_path), "v(ginp)")
    with pytest.raises(MeasureError):
        otagain(tmp_path)
    garble(otagain_table(tmp_path), 4000)
    with pytest.raises(MeasureError):
        otagain(tmp_path)


# GAIN OF EVERY DC TRANSFER BENCH

TRANSFERS = {"margins": (lambda folder, **shape: margins_table(folder, **shape), margins),
             "dcgain": (lambda folder, **shape: dcgain_table(folder, **shape)[0], dcgain),
             "otagain": (lambda folder, **shape: otagain_table(folder, **shape), otagain)}


@pytest.mark.parametrize("bench", TRANSFERS)
def test_gain_catches_factor_of_two(tmp_path, bench):
    write, read = TRANSFERS[bench]
    write(tmp_path, gain=2000.0, swing_plus=0.8, swing_minus=0.8)
    assert read(tmp_path)["gain_db"] == pytest.approx(smallest_slope_db(2000, 0.8), abs=0.02)


@pytest.mark.parametrize("swings", [(0.8, 1.2), (1.2, 0.8)], ids=["worst_plus", "worst_minus"])
@pytest.mark.parametrize("bench", TRANSFERS)
def test_gain_takes_smallest_slope(tmp_path, bench, swings):
    write, read = TRANSFERS[bench]
    write(tmp_path, swing_plus=swings[0], swing_minus=swings[1])
    # 0.75 of the gain at the edge of the 0.8 V swing, 0.89 at the edge of the 1.2 V swing
    assert read(tmp_path)["gain_db"] == pytest.approx(smallest_slope_db(1000, 0.8), abs=0.02)


@pytest.mark.parametrize("bench", TRANSFERS)
def test_gain_with_swapped_outputs_fails(tmp_path, bench):
    write, read = TRANSFERS[bench]
    path = write(tmp_path)
    rewrite(path, lambda table: {**table, "v(outp)": table["v(outn)"], "v(outn)": table["v(outp)"]})
    with pytest.raises(MeasureError):
        read(tmp_path)


@pytest.mark.parametrize("bench", TRANSFERS)
def test_gain_short_sweep_fails(tmp_path, bench):
    write, read = TRANSFERS[bench]
    write(tmp_path, swing_plus=1.0, swing_minus=0.35)
    with pytest.raises(MeasureError):
        read(tmp_path)


# LOOP GAIN

# Each pair of halves also carries some of the other mode, a different share in each quantity, which
# p - n or (p + n) / 2 must cancel
OTHER_MODE = {"va": 0.3, "vb": -0.2, "in": 0.1, "ib": 0.25}


def tian_tables(folder, prefix, gain, mode):
    """Voltage and current runs of Tian's method for loop gain `gain` at FREQ, the break loaded by CI
    on the amplifier side and CS on the network side. The injection is 2 differential (1 on p, -1 on n)
    or 1 common mode, as the benches drive it."""
    zi, zs = 1 / (2j * np.pi * FREQ * CI), 1 / (2j * np.pi * FREQ * CS)
    forward = gain * (zi + zs) / zi                     # loop gain is forward zi / (zi + zs)
    unit = 2 if mode == "differential" else 1
    vb = unit / (1 + forward + zs / zi)                 # va = -forward vb - zs vb / zi, vb - va = unit
    vx = unit / ((1 + forward) / zs + 1 / zi)           # in + ib = unit
    runs = {"v": {"va": vb - unit, "vb": vb, "in": -vb / zi, "ib": vb / zi},
            "i": {"va": vx, "vb": vx, "in": (1 + forward) * vx / zs, "ib": vx / zi}}
    for run, values in runs.items():
        columns = {"frequency": FREQ}
        for quantity, x in values.items():
            other = OTHER_MODE[quantity] * x
            halves = (x / 2 + other, -x / 2 + other) if mode == "differential" else (x + other, x - other)
            for half, value in zip("pn", halves):
                columns[f"{quantity}{half}_re"], columns[f"{quantity}{half}_im"] = value.real, value.imag
        write_table(folder, f"{prefix}_{run}.txt", columns)
    return folder / f"{prefix}_v.txt", folder / f"{prefix}_i.txt"


def swap_halves(path, quantities):
    def change(table):
        swapped = dict(table)
        for quantity in quantities:
            for part in ("re", "im"):
                p, n = f"{quantity}p_{part}", f"{quantity}n_{part}"
                swapped[p], swapped[n] = table[n], table[p]
        return swapped
    rewrite(path, change)


def half_loop(f):
    return two_pole(f, 1000.0, 1e5, 1e8)


def unity_loop(f):
    return two_pole(f, 2000.0, 1e5, 1e8)


def single_pole(dc):
    return lambda f: two_pole(f, dc, 1e4, 1e12)


def loop_tables(folder, half=half_loop, unity_gain=unity_loop):
    tian_tables(folder, "half", half(FREQ), "differential")
    return tian_tables(folder, "unity", unity_gain(FREQ), "differential")


def expected_loop(half=half_loop, unity_gain=unity_loop):
    return {"pm_deg": pytest.approx(margin(half), abs=0.05), "fc_mhz": pytest.approx(unity(half) / 1e6, rel=1e-3),
            "pm_unity_deg": pytest.approx(margin(unity_gain), abs=0.05),
            "fc_unity_mhz": pytest.approx(unity(unity_gain) / 1e6, rel=1e-3)}


def test_loop_of_known_two_pole(tmp_path):
    loop_tables(tmp_path)
    result = loop(tmp_path)
    assert result == expected_loop()
    # dc p1 = p2 and 2 p2: x^2 (1 + x^2 / p2^2) = (dc p1)^2 gives 79 and 125 MHz, margins of 52 and 39 degrees
    assert unity(half_loop) == pytest.approx(1e8 * np.sqrt((np.sqrt(5) - 1) / 2), rel=1e-6)
    assert unity(unity_loop) == pytest.approx(1e8 * np.sqrt((np.sqrt(17) - 1) / 2), rel=1e-6)


def test_loop_catches_factor_of_two(tmp_path):
    loop_tables(tmp_path, single_pole(1e4), single_pole(2e4))
    result = loop(tmp_path)
    assert result == expected_loop(single_pole(1e4), single_pole(2e4))
    assert result["fc_mhz"] == pytest.approx(100, rel=1e-3)
    assert result["fc_unity_mhz"] == pytest.approx(200, rel=1e-3)


def test_loop_with_all_halves_swapped_is_unchanged(tmp_path):
    for path in loop_tables(tmp_path):
        swap_halves(path, ("va", "vb", "in", "ib"))
    assert loop(tmp_path) == expected_loop()


def test_loop_with_network_halves_swapped_fails(tmp_path):
    # side a's p and n exchanged in both runs, as a break crossed on one side would read
    for path in loop_tables(tmp_path):
        swap_halves(path, ("va", "in"))
    with pytest.raises(MeasureError):
        loop(tmp_path)


def test_loop_with_inverted_sign_fails(tmp_path):
    loop_tables(tmp_path, lambda f: -half_loop(f))
    with pytest.raises(MeasureError):
        loop(tmp_path)


def test_loop_runs_at_different_frequencies_fail(tmp_path):
    _, path = loop_tables(tmp_path)
    rewrite(path, lambda table: {**table, "frequency": table["frequency"] * 1.01})
    with pytest.raises(MeasureError):
        loop(tmp_path)


def test_loop_bad_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        loop(tmp_path)
    loop_tables(tmp_path)
    (tmp_path / "unity_i.txt").unlink()
    with pytest.raises(MeasureError):
        loop(tmp_path)
    # the current run's voltages are not read
    for run, name in ((1, "frequency"), (0, "vbn_im"), (1, "ibp_re")):
        drop_column(loop_tables(tmp_path)[run], name)
        with pytest.raises(MeasureError):
            loop(tmp_path)
    garble(loop_tables(tmp_path)[0], 100)
    with pytest.raises(MeasureError):
        loop(tmp_path)
    keep_one_row(loop_tables(tmp_path)[0])
    with pytest.raises(MeasureError):
        loop(tmp_path)


# COMMON-MODE LOOP GAIN

def cm_point(dc, p2, vod, vocm):
    return {"gain": lambda f: two_pole(f, dc, 1e5, p2), "vod": vod, "vocm": vocm}


# +-0.8 V lies beyond the sense pairs' range: the loop gain there is below 1 and has no margin
CM_RANGE = ("cm0", "cm_p04", "cm_m04")
CM_LOOPS = {"cm0": cm_point(300.0, 3e7, 0.0, 0.9), "cm_p04": cm_point(250.0, 2e7, 0.4, 0.895),
            "cm_m04": cm_point(180.0, 4e7, -0.4, 0.905), "cm_p08": cm_point(0.5, 1e7, 0.8, 0.85),
            "cm_m08": cm_point(0.3, 1e7, -0.8, 0.95)}


def cmloop_tables(folder, points=CM_LOOPS):
    for prefix, point in points.items():
        tian_tables(folder, prefix, point["gain"](FREQ), "common")
        write_table(folder, f"{prefix}_op.txt", {"outp": point["vocm"] + point["vod"] / 2, "vod": point["vod"],
                                                 "vocm": point["vocm"]})


def expected_cmloop(points=CM_LOOPS):
    result = {}
    for prefix, label, _ in CM_POINTS:
        gain = points[prefix]["gain"]
        if prefix not in CM_RANGE:
            result[f"vod{label}_v"] = pytest.approx(points[prefix]["vod"], abs=1e-9)
        result[f"dc_gain{label}_db"] = pytest.approx(20 * np.log10(abs(gain(FREQ[0]))), abs=1e-6)
        result[f"vocm{label}_v"] = pytest.approx(points[prefix]["vocm"], abs=1e-9)
        if prefix in CM_RANGE:
            result[f"pm{label}_deg"] = pytest.approx(margin(gain), abs=0.05)
            result[f"fc{label}_mhz"] = pytest.approx(unity(gain) / 1e6, rel=1e-3)
    result["fc_mhz"] = result["fc_zero_mhz"]
    return result


def test_cmloop_of_known_loops(tmp_path):
    cmloop_tables(tmp_path)
    expected = expected_cmloop()
    # margins of 52, 48 and 68 degrees at zero, +0.4 and -0.4 V
    assert cmloop(tmp_path) == {**expected, "pm_deg": expected["pm_plus_deg"]}
    assert expected["dc_gain_plus08_db"] == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("worst, other", [("cm_p04", "cm_m04"), ("cm_m04", "cm_p04")])
def test_cmloop_takes_worst_margin(tmp_path, worst, other):
    points = {**CM_LOOPS, worst: cm_point(400.0, 1e7, CM_LOOPS[worst]["vod"], CM_LOOPS[worst]["vocm"]),
              other: cm_point(100.0, 1e8, CM_LOOPS[other]["vod"], CM_LOOPS[other]["vocm"])}
    cmloop_tables(tmp_path, points)
    result = cmloop(tmp_path)
    label = {prefix: label for prefix, label, _ in CM_POINTS}[worst]
    assert result["pm_deg"] == result[f"pm{label}_deg"] == pytest.approx(margin(points[worst]["gain"]), abs=0.05)
    assert result["pm_deg"] < min(margin(points[name]["gain"]) for name in ("cm0", other)) - 10
    assert result["fc_mhz"] == pytest.approx(unity(points["cm0"]["gain"]) / 1e6, rel=1e-3)


def test_cmloop_catches_factor_of_two(tmp_path):
    points = {**CM_LOOPS, "cm0": cm_point(600.0, 3e7, 0.0, 0.9)}
    cmloop_tables(tmp_path, points)
    result = cmloop(tmp_path)
    worst = min(margin(points[prefix]["gain"]) for prefix in CM_RANGE)
    assert result == {**expected_cmloop(points), "pm_deg": pytest.approx(worst, abs=0.05)}
    zero = 20 * np.log10(abs(CM_LOOPS["cm0"]["gain"](FREQ[0])))
    assert result["dc_gain_zero_db"] - zero == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("prefix, vod", [("cm_p04", 0.44), ("cm_m04", -0.36), ("cm_p08", 0.76)])
def test_cmloop_op_within_50_mv_passes(tmp_path, prefix, vod):
    cmloop_tables(tmp_path, {**CM_LOOPS, prefix: {**CM_LOOPS[prefix], "vod": vod}})
    assert cmloop(tmp_path)["pm_deg"] == pytest.approx(margin(CM_LOOPS["cm_p04"]["gain"]), abs=0.05)


@pytest.mark.parametrize("prefix, vod", [("cm_p08", 0.7261), ("cm_m08", -0.7302), ("cm_p08", 0.41), ("cm_m08", -0.4)])
def test_cmloop_prints_what_a_point_beyond_the_range_reached(tmp_path, prefix, vod):
    # ff_hot_low_supply reaches about 0.73 V of the 0.8 V asked for
    points = {**CM_LOOPS, prefix: {**CM_LOOPS[prefix], "vod": vod}}
    cmloop_tables(tmp_path, points)
    result = cmloop(tmp_path)
    assert result == {**expected_cmloop(points), "pm_deg": pytest.approx(margin(CM_LOOPS["cm_p04"]["gain"]), abs=0.05)}
    label = {"cm_p08": "_plus08", "cm_m08": "_minus08"}[prefix]
    assert result[f"vod{label}_v"] == pytest.approx(vod, abs=1e-9)
    other = {"cm_p08": "_minus08", "cm_m08": "_plus08"}[prefix]
    assert result[f"vod{other}_v"] == pytest.approx(-CM_LOOPS[prefix]["vod"], abs=1e-9)


@pytest.mark.parametrize("prefix, vod", [("cm0", 0.06), ("cm_p04", 0.46), ("cm_p04", 0.34), ("cm_p04", -0.4),
                                         ("cm_m04", -0.34), ("cm_m04", -0.46), ("cm_m08", 0.8), ("cm_m08", 0.73),
                                         ("cm_p08", -0.73), ("cm_p08", 0.39), ("cm_m08", -0.39), ("cm_p08", 0.86),
                                         ("cm_m08", -0.86), ("cm_p08", float("nan"))])
def test_cmloop_op_off_target_fails(tmp_path, prefix, vod):
    cmloop_tables(tmp_path, {**CM_LOOPS, prefix: {**CM_LOOPS[prefix], "vod": vod}})
    with pytest.raises(MeasureError):
        cmloop(tmp_path)


def test_cmloop_with_inverted_sign_fails(tmp_path):
    point = CM_LOOPS["cm_m04"]
    cmloop_tables(tmp_path, {**CM_LOOPS, "cm_m04": {**point, "gain": lambda f: -point["gain"](f)}})
    with pytest.raises(MeasureError):
        cmloop(tmp_path)


def test_cmloop_bad_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        cmloop(tmp_path)
    for name in ("cm_m08_op.txt", "cm_p04_v.txt", "cm_m04_i.txt"):
        cmloop_tables(tmp_path)
        (tmp_path / name).unlink()
        with pytest.raises(MeasureError):
            cmloop(tmp_path)
    for name, column in (("cm0_op.txt", "vod"), ("cm_p08_op.txt", "vocm"), ("cm_m04_i.txt", "inn_re")):
        cmloop_tables(tmp_path)
        drop_column(tmp_path / name, column)
        with pytest.raises(MeasureError):
            cmloop(tmp_path)
    for name, row in (("cm_p04_op.txt", 1), ("cm0_v.txt", 200)):
        cmloop_tables(tmp_path)
        garble(tmp_path / name, row)
        with pytest.raises(MeasureError):
            cmloop(tmp_path)
    for name in ("cm_m04_v.txt", "cm_p08_i.txt"):
        cmloop_tables(tmp_path)
        keep_one_row(tmp_path / name)
        with pytest.raises(MeasureError):
            cmloop(tmp_path)
    cmloop_tables(tmp_path)
    (tmp_path / "cm0_op.txt").write_text(" outp vod vocm\n")
    with pytest.raises(MeasureError):
        cmloop(tmp_path)


# OPEN-LOOP GAIN

def ac_table(folder, gain):
    """Output over gate voltage `gain`, with the gate voltage of a closed loop at feedback factor 0.5."""
    gate = 1 / (1 + 0.5 * gain(FREQ))
    return write_table(folder, "ac.txt", {"frequency": FREQ, "vod_re": (gain(FREQ) * gate).real,
                                          "vod_im": (gain(FREQ) * gate).imag, "vgd_re": gate.real, "vgd_im": gate.imag})


def open_loop(f, dc=3000.0):
    return two_pole(f, dc, 5e4, 4e8)


def test_ac_of_known_two_pole(tmp_path):
    ac_table(tmp_path, open_loop)
    assert ac(tmp_path) == {"ugf_mhz": pytest.approx(unity(open_loop) / 1e6, rel=1e-3),
                            "a0_db": pytest.approx(20 * np.log10(abs(open_loop(FREQ[0]))), abs=1e-6)}
    # with dc p1 = 3 p2 / 8 the crossing solves x^2 (1 + x^2 / p2^2) = (3 p2 / 8)^2: x = p2 / sqrt(8)
    assert unity(open_loop) == pytest.approx(4e8 / np.sqrt(8), rel=1e-6)


def test_ac_catches_factor_of_two(tmp_path):
    def double(f):
        return open_loop(f, 6000.0)
    ac_table(tmp_path, double)
    result = ac(tmp_path)
    assert result["ugf_mhz"] == pytest.approx(unity(double) / 1e6, rel=1e-3)
    assert result["a0_db"] == pytest.approx(20 * np.log10(abs(double(FREQ[0]))), abs=1e-6)
    assert result["a0_db"] - 20 * np.log10(abs(open_loop(FREQ[0]))) == pytest.approx(6.02, abs=0.01)


def test_ac_with_swapped_outputs_fails(tmp_path):
    path = ac_table(tmp_path, open_loop)
    rewrite(path, lambda table: {**table, "vod_re": -table["vod_re"], "vod_im": -table["vod_im"]})
    with pytest.raises(MeasureError):
        ac(tmp_path)


def test_ac_zero_gate_fails(tmp_path):
    path = ac_table(tmp_path, open_loop)
    # at 316 kHz, below the crossing, where an infinite gain would pass unseen
    rewrite(path, lambda table: {**table, "vgd_re": np.where(np.arange(FREQ.size) == 100, 0, table["vgd_re"]),
                                 "vgd_im": np.where(np.arange(FREQ.size) == 100, 0, table["vgd_im"])})
    with pytest.raises(MeasureError):
        ac(tmp_path)


def test_ac_bad_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        ac(tmp_path)
    for name in ("frequency", "vod_im", "vgd_re"):
        drop_column(ac_table(tmp_path, open_loop), name)
        with pytest.raises(MeasureError):
            ac(tmp_path)
    garble(ac_table(tmp_path, open_loop), 150)
    with pytest.raises(MeasureError):
        ac(tmp_path)
    keep_one_row(ac_table(tmp_path, open_loop))
    with pytest.raises(MeasureError):
        ac(tmp_path)
