import numpy as np

from measure.waves import MeasureError


# DC GAIN

def min_slope_gain_db(vin, vout, span):
    """Smallest slope of vout against vin, in dB, over vout within +-span/2 of zero."""
    order = np.argsort(vin)
    vin, vout = np.asarray(vin)[order], np.asarray(vout)[order]
    half = span / 2
    if vout.min() > -half or vout.max() < half:
        raise MeasureError(f"sweep reaches {vout.min():.4g} to {vout.max():.4g} V, not +-{half:.4g} V")
    slope = np.gradient(vout, vin)
    inside = np.abs(vout) <= half
    smallest = slope[inside].min()
    if smallest <= 0:
        raise MeasureError(f"slope {smallest:.4g} is not positive inside the span")
    return 20 * np.log10(smallest)


def value_at(x, y, x0):
    x, y = np.asarray(x), np.asarray(y)
    if not x[0] <= x0 <= x[-1]:
        raise MeasureError(f"{x0:.4g} lies outside {x[0]:.4g} to {x[-1]:.4g}")
    return float(np.interp(x0, x, y))


# TIME DOMAIN

def crossing_indices(y, level, rising):
    """Indices i at which y crosses level in the given direction between samples i and i + 1."""
    above = np.asarray(y) > level
    return np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])


def crossing_time(t, y, level, rising, after=None):
    """First time after `after` at which y crosses level in the given direction, interpolated."""
    t, y = np.asarray(t), np.asarray(y)
    start = 0 if after is None else np.searchsorted(t, after)
    edges = crossing_indices(y[start:], level, rising)
    if edges.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g}")
    i = start + edges[0]
    return float(t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i]))


def rising_edges(t, y, level):
    t, y = np.asarray(t), np.asarray(y)
    edges = crossing_indices(y, level, True)
    return t[edges] + (level - y[edges]) * (t[edges + 1] - t[edges]) / (y[edges + 1] - y[edges])


def mean_over(t, y, start, stop):
    t, y = np.asarray(t), np.asarray(y)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        return float(np.interp((start + stop) / 2, t, y))
    return float(np.trapezoid(y[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def settling_time(t, y, start, final, band, stop=None):
    """Time from start until y stays within band of final, up to stop; fails if it never settles."""
    t, y = np.asarray(t), np.asarray(y)
    stop = t[-1] if stop is None else stop
    window = (t >= start) & (t <= stop)
    tw, yw = t[window], y[window]
    if tw.size < 2:
        raise MeasureError("no samples between start and stop")
    outside = np.abs(yw - final) > band
    if outside[-1]:
        raise MeasureError(f"still {abs(yw[-1] - final):.4g} from final at {tw[-1]:.4g} s, band {band:.4g}")
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    error0 = abs(yw[last] - final) - band
    error1 = abs(yw[last + 1] - final) - band
    return float(tw[last] + error0 * (tw[last + 1] - tw[last]) / (error0 - error1) - start)


# FREQUENCY DOMAIN

def tian_loop_gain(va, vb, current_to_network, current_to_amplifier):
    """Loop gain from a voltage injection (va network side, vb amplifier side) and a current injection."""
    voltage_gain = -np.asarray(va) / np.asarray(vb)
    current_gain = np.asarray(current_to_network) / np.asarray(current_to_amplifier)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def unity_crossing(f, gain):
    """Frequency where |gain| first falls through 1, interpolated on log scales, and its index."""
    f, magnitude = np.asarray(f), np.abs(np.asarray(gain))
    if magnitude[0] <= 1:
        raise MeasureError(f"|gain| is {magnitude[0]:.4g} at the lowest frequency")
    below = np.flatnonzero(magnitude <= 1)
    if below.size == 0:
        raise MeasureError("|gain| never falls to 1")
    i = below[0] - 1
    lf, lm = np.log(f[i:i + 2]), np.log(magnitude[i:i + 2])
    share = lm[0] / (lm[0] - lm[1])
    return float(np.exp(lf[0] + share * (lf[1] - lf[0]))), i, share


def unity_gain_frequency(f, gain):
    return unity_crossing(f, gain)[0]


def phase_margin(f, loop_gain):
    """180 degrees plus the loop gain's phase at its unity crossing, with the phase taken from near 0 at DC."""
    loop_gain = np.asarray(loop_gain)
    if abs(np.angle(loop_gain[0], deg=True)) > 45:
        raise MeasureError(f"loop gain phase {np.angle(loop_gain[0], deg=True):.1f} deg at the lowest frequency")
    _, i, share = unity_crossing(f, loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    return float(180 + phase[i] + share * (phase[i + 1] - phase[i]))


# SERIAL TEST PORT

def serial_frames(t, clk, frame, data, threshold):
    """(launch, bits) of each frame, sampling frame and data just before each rising clock edge.
    launch is the clock edge after which the frame rose, the one before its first high sample."""
    edges = rising_edges(t, clk, threshold)
    if edges.size < 2:
        raise MeasureError("fewer than two clock edges")
    before = edges - 0.05 * np.median(np.diff(edges))
    framing = np.interp(before, t, frame) > threshold
    bits = (np.interp(before, t, data) > threshold).astype(int)
    if framing[0]:
        raise MeasureError("the run starts inside a frame")
    if framing[-1]:
        raise MeasureError("the run ends inside a frame")
    starts = np.flatnonzero(framing[1:] & ~framing[:-1]) + 1
    stops = np.flatnonzero(~framing[1:] & framing[:-1]) + 1
    return [(float(edges[start - 1]), [int(bit) for bit in bits[start:stop]]) for start, stop in zip(starts, stops)]


def decode_frames(t, clk, frame, data, threshold):
    """(count, pass) of each frame: count[7:0] MSB first, then pass."""
    decoded = []
    for _, word in serial_frames(t, clk, frame, data, threshold):
        if len(word) != 9:
            raise MeasureError(f"frame of {len(word)} bits, not 9")
        decoded.append((int("".join(map(str, word[:8])), 2), word[8]))
    return decoded
