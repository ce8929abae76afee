# ----------------------------------------------------------------------------
# fit.py : model parameters from the block simulations
# ----------------------------------------------------------------------------

import math

import numpy as np

from measure.data import MeasureError
from measure.timing import first_crossing

BITS = 8


# -------------------------------------------------------------------- ladder --

def ladder_weights(bits):
    """Bit weights from (vdac, vrefh, vrefl) with each bit alone, in the order d0 to d7."""
    if len(bits) != BITS:
        raise MeasureError(f"{len(bits)} single-bit codes, not {BITS}")
    weights = []
    for bit, (vdac, high, low) in enumerate(bits):
        span = high - low
        if span <= 0:
            raise MeasureError(f"bit {bit}: VREFH does not lie above VREFL")
        weights.append((vdac - low) / span)
    weights = np.array(weights)
    if np.any(weights <= 0) or np.any(weights >= 1):
        raise MeasureError(f"a bit weight lies outside 0 to 1: {weights}")
    return weights


def output_resistance(unloaded, loaded, current):
    """Thevenin resistance from the output with and without a current drawn."""
    if current <= 0:
        raise MeasureError("the probe current must be positive")
    resistance = (unloaded - loaded) / current
    if resistance <= 0:
        raise MeasureError("the ladder output does not fall under load")
    return resistance


# ---------------------------------------------------------------------- bias --

def power_exponent(nominal, boosted, ratio):
    """e in q = q_nominal * s^e, from the values at s = 1 and s = ratio."""
    if nominal <= 0 or boosted <= 0:
        raise MeasureError("a scaled quantity is not positive")
    if ratio <= 1:
        raise MeasureError(f"boost ratio {ratio:.3g} does not exceed 1")
    return math.log(boosted / nominal) / math.log(ratio)


def step_deficit(t, value, start, end):
    """Area between a rising step's final value and its response over [start, end], over the final value.

    A first-order lag of time constant tau adds exactly tau to the area of
    its input, so the difference of two such areas is the lag's time constant.
    """
    t = np.asarray(t, dtype=float)
    value = np.asarray(value, dtype=float)
    if not t[0] <= start < end <= t[-1]:
        raise MeasureError(f"window {start:g} to {end:g} s lies outside the data")
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, value)], value[inside], [np.interp(end, t, value)]))
    final = values[-1]
    if final <= values[0]:
        raise MeasureError("the step does not rise")
    shortfall = 1 - values / final
    return float(np.sum(np.diff(times) * (shortfall[1:] + shortfall[:-1]) / 2))


def passing_time(t, value, start, before, after, share):
    """Time from start until value has moved the given share of the way from before to after."""
    crossing = first_crossing(t, value, before + share * (after - before), start, rising=after > before)
    if crossing is None:
        raise MeasureError(f"the bias never moves {share:.0%} of its step")
    return crossing - start


def decay_time_constant(t, value, start, before, after):
    """Time constant of an exponential decay, from its half-way and 90% times."""
    half = passing_time(t, value, start, before, after, 0.5)
    most = passing_time(t, value, start, before, after, 0.9)
    if most <= half:
        raise MeasureError("the decay reaches 90% before half-way")
    return (most - half) / math.log(5)


# -------------------------------------------------------------------- buffer --

def slew_rate(t, v, start, window=0.2):
    """Steepest mean slope of a falling step over any window of the swing, past its first 15%.

    The first 15% is left out because the input's edge couples into the
    output through the pair before the tail current takes over.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    before = float(np.interp(start, t, v))
    after = float(v[-1])
    swing = before - after
    if swing <= 0:
        raise MeasureError("the output does not fall")
    best = 0.0
    for top in np.arange(0.85, 0.1 + window - 1e-9, -0.05):
        upper = first_crossing(t, v, after + top * swing, start, rising=False)
        lower = first_crossing(t, v, after + (top - window) * swing, start, rising=False)
        if upper is None or lower is None or lower <= upper:
            raise MeasureError("the falling output skips a level")
        best = max(best, window * swing / (lower - upper))
    return best


def unity_gain_frequency(frequency, gain, decade_gain=10.0):
    """Gain-bandwidth |T| f, taken where |T| passes decade_gain on its -20 dB/decade slope."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain, dtype=complex))
    below = np.nonzero(magnitude < decade_gain)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError(f"the loop gain does not fall through {decade_gain:g}")
    index = below[0]
    fraction = math.log(magnitude[index - 1] / decade_gain) / math.log(magnitude[index - 1] / magnitude[index])
    crossing = frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** fraction
    return decade_gain * crossing


def node_fit(columns, rhs):
    """Real least squares of sum(columns * unknowns) = rhs over complex samples."""
    matrix = np.stack(columns, axis=1)
    rhs = np.asarray(rhs, dtype=complex)
    stacked = np.vstack([matrix.real, matrix.imag])
    target = np.concatenate([rhs.real, rhs.imag])
    solution, _, rank, _ = np.linalg.lstsq(stacked, target, rcond=None)
    if rank < len(columns):
        raise MeasureError("the node fit is singular")
    return solution


def output_stage(frequency, v_out, v_x, v_zc, i_inject, cc, load_conductance, load_capacitance, band):
    """gm2 and the output conductance from the output node's currents over a band.

    Every current into OUT is known but the NMOS's and the output conductance:
    the load, Cc (from its two plates) and the injection source.
    """
    w = 2 * np.pi * np.asarray(frequency, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 4:
        raise MeasureError("fewer than four frequencies in the output stage's band")
    v_out, v_x, v_zc, i_inject = (np.asarray(a, dtype=complex)[inside] for a in (v_out, v_x, v_zc, i_inject))
    w = w[inside]
    rhs = -v_out * (load_conductance + 1j * w * load_capacitance) - (v_out - v_zc) * 1j * w * cc + i_inject
    gm2, conductance = node_fit([v_x, v_out], rhs)
    if gm2 <= 0:
        raise MeasureError("the second stage's transconductance is not positive")
    return gm2, conductance


def first_stage_node(frequency, v_diff, v_x, v_zc, v_out, cc, band):
    """Output conductance and capacitance of node X, from its currents over a band."""
    w = 2 * np.pi * np.asarray(frequency, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 4:
        raise MeasureError("fewer than four frequencies in the node X band")
    v_diff, v_x, v_zc, v_out = (np.asarray(a, dtype=complex)[inside] for a in (v_diff, v_x, v_zc, v_out))
    w = w[inside]
    compensation = 1j * w * cc * (v_zc - v_out)
    _, conductance, capacitance = node_fit([v_diff, v_x, 1j * w * v_x], -compensation)
    if capacitance < 0:
        raise MeasureError("node X has a negative capacitance")
    return conductance, capacitance


def nulling_resistance(frequency, v_x, v_zc, v_out, cc, at):
    """Resistance from X to the Cc plate, from the current through Cc."""
    frequency = np.asarray(frequency, dtype=float)
    index = int(np.argmin(np.abs(np.log(frequency / at))))
    current = 2j * np.pi * frequency[index] * cc * (v_zc[index] - v_out[index])
    resistance = ((v_x[index] - v_zc[index]) / current).real
    if resistance <= 0:
        raise MeasureError("the nulling resistance is not positive")
    return resistance


# --------------------------------------------------------- second-stage NMOS --

def _inverse_softplus(q):
    """ln(exp(q) - 1), written so that it holds for large q."""
    return q + math.log(-math.expm1(-q))


def ekv_gm(current, specific, slope, thermal):
    """Transconductance of the EKV curve at a drain current."""
    q = math.sqrt(current / specific)
    return specific * q * (1 - math.exp(-q)) / (slope * thermal)


def ekv_fit(nominal, boosted, thermal, slopes=np.linspace(1.0, 3.0, 201)):
    """I = Is * ln(1 + exp((V - Vt) / (2 n UT)))^2 through two (V, I, gm) points.

    Both (V, I) are met exactly for each slope factor n, and n is the one
    whose gm is closest to both measured values.
    """
    (v1, i1, g1), (v2, i2, g2) = nominal, boosted
    if not (v2 > v1 and i2 > i1 > 0 and g1 > 0 and g2 > 0):
        raise MeasureError("the second stage's gate voltage and current do not both rise with the bias")
    ratio = math.sqrt(i2 / i1)

    def q_nominal(slope):
        def step(q):
            return 2 * slope * thermal * (_inverse_softplus(ratio * q) - _inverse_softplus(q)) - (v2 - v1)
        low, high = 1e-4, 200.0
        if step(low) * step(high) > 0:
            return None
        for _ in range(100):
            middle = math.sqrt(low * high)
            if step(low) * step(middle) <= 0:
                high = middle
            else:
                low = middle
        return math.sqrt(low * high)

    best = None
    for slope in slopes:
        q = q_nominal(slope)
        if q is None:
            continue
        specific = i1 / q ** 2
        error = sum(math.log(ekv_gm(current, specific, slope, thermal) / gm) ** 2
                    for current, gm in ((i1, g1), (i2, g2)))
        if best is None or error < best[0]:
            threshold = v1 - 2 * slope * thermal * _inverse_softplus(q)
            best = (error, specific, threshold, float(slope))
    if best is None:
        raise MeasureError("no slope factor puts the EKV curve through both points")
    return best[1:]
