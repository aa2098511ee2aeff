import numpy as np
import pytest

from measure.figures import (crossing_time, decode_frames, mean_over, min_slope_gain_db, phase_margin, serial_frames,
                             settling_time, tian_loop_gain, unity_gain_frequency)
from measure.waves import MeasureError


# DC GAIN

def tanh_amplifier(gain, swing):
    vin = np.linspace(-4 * swing / gain, 4 * swing / gain, 4001)
    return vin, swing * np.tanh(gain * vin / swing)


def test_gain_of_known_tanh():
    vin, vout = tanh_amplifier(1000.0, 1.0)
    # smallest slope inside +-0.4 V is at the edges: 1000 (1 - tanh^2) with tanh = 0.4
    expected = 20 * np.log10(1000 * (1 - 0.4 ** 2))
    assert min_slope_gain_db(vin, vout, 0.8) == pytest.approx(expected, abs=0.05)


def test_gain_catches_factor_of_two():
    vin, vout = tanh_amplifier(1000.0, 1.0)
    low = min_slope_gain_db(vin, vout, 0.8)
    vin2, vout2 = tanh_amplifier(2000.0, 1.0)
    assert min_slope_gain_db(vin2, vout2, 0.8) - low == pytest.approx(6.02, abs=0.05)


def test_gain_with_swapped_sign_fails():
    vin, vout = tanh_amplifier(1000.0, 1.0)
    with pytest.raises(MeasureError):
        min_slope_gain_db(vin, -vout, 0.8)


def test_gain_sweep_too_short_fails():
    vin, vout = tanh_amplifier(1000.0, 0.3)
    with pytest.raises(MeasureError):
        min_slope_gain_db(vin, vout, 0.8)


def test_gain_unsorted_sweep():
    vin, vout = tanh_amplifier(1000.0, 1.0)
    order = np.random.default_rng(3).permutation(vin.size)
    assert min_slope_gain_db(vin[order], vout[order], 0.8) == pytest.approx(min_slope_gain_db(vin, vout, 0.8))


# TIME DOMAIN

def exponential_step(tau, t_step=10e-9, stop=500e-9):
    t = np.linspace(0, stop, 50001)
    y = np.where(t < t_step, 0.2, -0.2 + 0.4 * np.exp(-(t - t_step) / tau))
    return t, y


def test_settling_of_known_exponential():
    t, y = exponential_step(10e-9)
    # 0.4 exp(-x/tau) = 0.4 mV at x = tau ln 1000
    assert settling_time(t, y, 10e-9, -0.2, 0.4e-3) == pytest.approx(10e-9 * np.log(1000), rel=1e-3)


def test_settling_catches_factor_of_two():
    t, y = exponential_step(20e-9)
    assert settling_time(t, y, 10e-9, -0.2, 0.4e-3) == pytest.approx(20e-9 * np.log(1000), rel=1e-3)


def test_settling_never_settled_fails():
    t, y = exponential_step(200e-9)
    with pytest.raises(MeasureError):
        settling_time(t, y, 10e-9, -0.2, 0.4e-3)


def test_settling_last_excursion_counts():
    t, y = exponential_step(5e-9)
    y = y + np.where((t > 200e-9) & (t < 210e-9), 2e-3, 0)
    assert settling_time(t, y, 10e-9, -0.2, 0.4e-3) == pytest.approx(200e-9, abs=0.1e-9)


def test_crossing_directions():
    t = np.linspace(0, 10, 1001)
    y = np.sin(2 * np.pi * t / 10)
    assert crossing_time(t, y, 0.0, rising=False) == pytest.approx(5.0, abs=1e-3)
    assert crossing_time(t, y, 0.5, rising=True) == pytest.approx(10 / 12, abs=1e-3)
    with pytest.raises(MeasureError):
        crossing_time(t, y, 2.0, rising=True)


def test_mean_over_window():
    t = np.linspace(0, 1, 1001)
    assert mean_over(t, 3 * t, 0.2, 0.4) == pytest.approx(0.9)
    with pytest.raises(MeasureError):
        mean_over(t, t, 0.9, 1.1)


# FREQUENCY DOMAIN

def two_pole(f, dc, p1, p2):
    s = 2j * np.pi * f
    return dc / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def test_phase_margin_of_two_pole_loop():
    f = np.logspace(2, 10, 4001)
    loop = two_pole(f, 1000.0, 1e5, 1e8)
    # crossing near 1e8 / 1.27: phase -90 - atan(fc / p2)
    fc = unity_gain_frequency(f, loop)
    expected = 180 - np.degrees(np.arctan(fc / 1e5) + np.arctan(fc / 1e8))
    assert phase_margin(f, loop) == pytest.approx(expected, abs=0.2)
    assert 45 < expected < 60


def test_unity_gain_frequency_factor_of_two():
    f = np.logspace(2, 10, 4001)
    one = unity_gain_frequency(f, two_pole(f, 1e4, 1e3, 1e12))
    two = unity_gain_frequency(f, two_pole(f, 2e4, 1e3, 1e12))
    assert one == pytest.approx(1e7, rel=0.01)
    assert two / one == pytest.approx(2, rel=0.01)


def test_phase_margin_refuses_inverted_loop():
    f = np.logspace(2, 10, 401)
    with pytest.raises(MeasureError):
        phase_margin(f, -two_pole(f, 1000.0, 1e5, 1e8))


def test_phase_margin_refuses_loop_below_one():
    f = np.logspace(2, 10, 401)
    with pytest.raises(MeasureError):
        phase_margin(f, two_pole(f, 0.5, 1e5, 1e8))


def test_tian_recovers_loop_gain_with_loaded_break():
    # amplifier input impedance zi at the break, network source impedance zs, forward gain a h
    f = np.logspace(3, 9, 61)
    ah = two_pole(f, 500.0, 1e5, 2e8)
    zi = 1 / (2j * np.pi * f * 0.3e-12)
    zs = 1 / (2j * np.pi * f * 2e-12)
    vb = 1.0
    va = -ah * vb - zs * vb / zi
    vx = 1.0
    current_to_amplifier = vx / zi
    current_to_network = (vx + ah * vx) / zs
    loop = tian_loop_gain(va, vb, current_to_network, current_to_amplifier)
    assert np.allclose(loop, ah * zi / (zi + zs))
    # a plain voltage injection would read the loop gain high by zs / zi
    assert not np.allclose(-va / vb, ah * zi / (zi + zs), rtol=0.05)


# SERIAL TEST PORT

def serial_wave(words, period=10e-9):
    t = np.arange(0, (len(words) * 12 + 4) * period, period / 20)
    clk = np.where((t % period) < period / 2, 0.0, 1.8)
    frame = np.zeros_like(t)
    data = np.zeros_like(t)
    cycle = 2
    for count, passed in words:
        bits = [int(b) for b in f"{count:08b}"] + [passed]
        for bit in bits:
            # outputs change just after the rising edge that ends cycle - 1
            start, stop = (cycle + 0.5) * period + 0.5e-9, (cycle + 1.5) * period + 0.5e-9
            inside = (t >= start) & (t < stop)
            frame[inside] = 1.8
            data[inside] = 1.8 * bit
            cycle += 1
        cycle += 3
    return t, clk, frame, data


def test_decode_two_frames():
    t, clk, frame, data = serial_wave([(2, 1), (200, 0)])
    assert decode_frames(t, clk, frame, data, 0.9) == [(2, 1), (200, 0)]


def test_decode_bit_order_msb_first():
    t, clk, frame, data = serial_wave([(1, 0)])
    assert decode_frames(t, clk, frame, data, 0.9) == [(1, 0)]
    t, clk, frame, data = serial_wave([(128, 0)])
    assert decode_frames(t, clk, frame, data, 0.9) == [(128, 0)]


def test_decode_short_frame_fails():
    t, clk, frame, data = serial_wave([(5, 1)])
    frame[t > t[np.flatnonzero(frame)[-1]] - 10e-9] = 0
    with pytest.raises(MeasureError):
        decode_frames(t, clk, frame, data, 0.9)


def test_serial_frames_give_launch_edge_and_every_bit():
    t, clk, frame, data = serial_wave([(2, 1)])
    frame[(t > 115e-9) & (t < 125e-9)] = 1.8
    [(launch, bits)] = serial_frames(t, clk, frame, data, 0.9)
    assert launch == pytest.approx(25e-9, abs=0.5e-9)
    assert bits == [0, 0, 0, 0, 0, 0, 1, 0, 1, 0]


def test_serial_frames_refuse_a_run_that_starts_in_a_frame():
    t, clk, frame, data = serial_wave([(2, 1)])
    frame[t < 6e-9] = 1.8
    with pytest.raises(MeasureError):
        serial_frames(t, clk, frame, data, 0.9)
