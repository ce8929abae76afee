# ----------------------------------------------------------------------------
# fit.py : model parameters from the block simulations
# ----------------------------------------------------------------------------

import math

import numpy as np

from measure.data import MeasureError
from measure.timing import first_crossing

BITS   = 8
LAGS   = 4
SHARES = (0.1, 0.5, 0.9)

# Shares of the release that its fit passes through
RELEASE_SHARES = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)

# Gate swing of a bias mirror from off to its nominal current, in units of
# n UT. The turn-on's delay and rise leave it hardly determined, so it is
# held at the 0.7 V that the diodes of nb and pb swing (about 35 mV each).
SWING  = 20.0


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


def passing_time(t, value, start, before, after, share):
    """Time from start until value has moved the given share of the way from before to after."""
    crossing = first_crossing(t, value, before + share * (after - before), start, rising=after > before)
    if crossing is None:
        raise MeasureError(f"the step never moves {share:.0%} of its way")
    return crossing - start


def passing_times(t, value, start, before, after):
    """The 10%, 50% and 90% times of a step from before to after, from start."""
    if after == before:
        raise MeasureError("the step has no height")
    times = np.array([passing_time(t, value, start, before, after, share) for share in SHARES])
    if np.any(np.diff(times) <= 0):
        raise MeasureError("the step's 10%, 50% and 90% times are out of order")
    return times


def logic_level(v, level, width):
    """Smooth logic level of a digital input, as the model reads it."""
    return 0.5 * (1 + np.tanh((np.asarray(v, dtype=float) - level) / width))


def pin_scale(t, source, on, r_pin, c_pin, i_nom, start):
    """Pin current over i_nom as the model's lags see it, from the source's current and EN's level.

    The model's pin conducts on V / r_pin across c_pin, which stands at
    start in power-down, so at EN its charge adds a short pulse to the
    source's current. Each step is solved exactly for its mean source and
    level.
    """
    t = np.asarray(t, dtype=float)
    source = np.asarray(source, dtype=float)
    on = np.asarray(on, dtype=float)
    if min(r_pin, c_pin, i_nom) <= 0:
        raise MeasureError("the pin's resistance, capacitance and nominal current must be positive")
    voltage = np.empty_like(t)
    voltage[0] = start
    for k in range(len(t) - 1):
        current = 0.5 * (source[k] + source[k + 1])
        conductance = 0.5 * (on[k] + on[k + 1]) / r_pin + 1e-12
        settled = current / conductance
        voltage[k + 1] = settled + (voltage[k] - settled) * math.exp(-(t[k + 1] - t[k]) * conductance / c_pin)
    return on * voltage / r_pin / i_nom


# ------------------------------------------------------------------- cascades --

def mirror_lag(t, target, rising_tau, falling_tau, swing, current=0.0):
    """Current of the model's mirror gate node under a sampled target, as in model/illico_dac.va.

    Rising, 1 / (current + residual) lags towards 1 / (target + residual)
    with the time constant (1 + residual) rising_tau / (target + residual),
    which is the diode-connected gate of the model solved exactly for a
    target held over each step. Falling, the gate lags towards the target's
    gate with swing falling_tau.
    """
    residual = 1 / math.expm1(swing)
    values = [float(current)]
    for k in range(len(t) - 1):
        step = t[k + 1] - t[k]
        goal = max(0.5 * (target[k] + target[k + 1]), 0.0)
        now = values[-1]
        if goal > now:
            level = goal + residual
            inverse = 1 / level + (1 / (now + residual) - 1 / level) * math.exp(
                -level * step / ((1 + residual) * rising_tau))
            values.append(1 / inverse - residual)
        else:
            gate = math.log1p(now / residual) / swing
            held = 0.5 * (goal + math.hypot(goal, residual))
            aim = math.log1p(held / residual) / swing
            gate = aim + (gate - aim) * math.exp(-step / (swing * falling_tau))
            values.append(residual * math.expm1(swing * gate))
    return np.array(values)


def plain_lag(t, target, tau):
    """First-order lag of a sampled target, exact for a target linear over each step."""
    values = [float(target[0])]
    for k in range(len(t) - 1):
        step = t[k + 1] - t[k]
        decay = math.exp(-step / tau)
        slope = (target[k + 1] - target[k]) / step
        values.append(target[k + 1] + (values[-1] - target[k]) * decay - slope * tau * (1 - decay))
    return np.array(values)


def cascade(t, target, first, rest, swing, start=0.0):
    """Output of the mirror node and three plain lags, each at start at t[0].

    first and rest are the time constants of the step's own direction,
    which the cascade keeps until it settles.
    """
    t = np.asarray(t, dtype=float)
    target = np.asarray(target, dtype=float)
    if t.size < 2 or t.size != target.size or np.any(np.diff(t) <= 0):
        raise MeasureError("the cascade's times do not increase or differ in length from its target")
    if min(first, rest) <= 0:
        raise MeasureError("a lag's time constant is not positive")
    value = mirror_lag(t, target, first, first, swing, start)
    for _ in range(LAGS - 1):
        value = plain_lag(t, value, rest)
    return value


def square_release(t, start, release_time, knee, floor=1e-9):
    """Current of the model's boost gate node released at start from 1, as in model/illico_dac.va.

    dI/dt = -2 I / (release_time (I^2 + knee^2)^(1/4)), so the root of the
    current falls linearly above the knee and the current decays as a lag
    below it. The time from 1 down to each current is integrated on a
    logarithmic grid and inverted.
    """
    if min(release_time, knee) <= 0:
        raise MeasureError("the release's time and knee must be positive")
    current = np.geomspace(1.0, floor, 4000)
    rate = 0.5 * release_time * (current ** 2 + knee ** 2) ** 0.25
    since = np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * -np.diff(np.log(current)))])
    after = np.asarray(t, dtype=float) - start
    return np.where(after <= 0, 1.0, np.exp(np.interp(after, since, np.log(current), right=math.log(floor))))


def release_cascade(t, start, release_time, knee, rest):
    """The boost's release: the square-law gate node, then three plain lags, from 1 at t[0]."""
    if rest <= 0:
        raise MeasureError("a lag's time constant is not positive")
    value = square_release(t, start, release_time, knee)
    for _ in range(LAGS - 1):
        value = plain_lag(t, value, rest)
    return value


def fit_release(t, times, start, rest):
    """release_time and knee of the release cascade through the block's passing times.

    times are the block's times at RELEASE_SHARES, counted from start, and
    are matched in log (least squares). The three lags keep rest, the time
    constant of the rise, because they are the same nodes. Returns the two
    constants and the cascade's own times at the shares.
    """
    times = np.asarray(times, dtype=float)
    if times.shape != (len(RELEASE_SHARES),) or np.any(times <= 0) or np.any(np.diff(times) <= 0):
        raise MeasureError(f"the release's passing times are not {len(RELEASE_SHARES)} rising positive values")

    def passing(log_constants):
        release_time, knee = np.exp(log_constants)
        value = release_cascade(t, start, release_time, knee, rest)
        return np.array([passing_time(t, value, start, 1.0, 0.0, share) for share in RELEASE_SHARES])

    def cost(log_constants):
        try:
            return float(np.sum(np.log(passing(log_constants) / times) ** 2))
        except MeasureError:
            return 1e3

    # Above the knee the half-way time gives the release's length
    middle = times[RELEASE_SHARES.index(0.5)] / (1 - math.sqrt(0.5))
    starts = [(middle, 0.1), (middle, 0.3), (1.2 * middle, 0.03)]
    found, error = min((simplex(cost, np.log(guess)) for guess in starts), key=lambda result: result[1])
    if error >= 1e3:
        raise MeasureError("no release passes through the block's passing times")
    release_time, knee = np.exp(found)
    return float(release_time), float(knee), passing(found)


def simplex(cost, start, spread=0.5, rounds=400, tolerance=1e-6):
    """Nelder-Mead minimum of cost over a vector, from start."""
    points = [np.array(start, dtype=float)]
    for axis in range(len(start)):
        point = np.array(start, dtype=float)
        point[axis] += spread
        points.append(point)
    costs = [cost(point) for point in points]
    for _ in range(rounds):
        order = np.argsort(costs)
        points = [points[i] for i in order]
        costs = [costs[i] for i in order]
        if costs[-1] - costs[0] < tolerance * (abs(costs[0]) + tolerance):
            break
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        reflected_cost = cost(reflected)
        if reflected_cost < costs[0]:
            expanded = centre + 2 * (centre - points[-1])
            expanded_cost = cost(expanded)
            points[-1], costs[-1] = (expanded, expanded_cost) if expanded_cost < reflected_cost \
                else (reflected, reflected_cost)
        elif reflected_cost < costs[-2]:
            points[-1], costs[-1] = reflected, reflected_cost
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_cost = cost(contracted)
            if contracted_cost < costs[-1]:
                points[-1], costs[-1] = contracted, contracted_cost
            else:
                points = [points[0] + 0.5 * (point - points[0]) for point in points]
                costs = [cost(point) for point in points]
    best = int(np.argmin(costs))
    return points[best], costs[best]


def fit_cascade(t, target, times, start, swing, rising=True):
    """first and rest time constants whose cascade passes 10%, 50% and 90% at the given times.

    The target is sampled on t and the times are counted from start. The
    cascade starts from 0 when rising and from 1 when falling, and its
    passing times are matched in log (least squares), so each counts by
    its relative error. Returns first, rest and the cascade's own times.
    """
    times = np.asarray(times, dtype=float)
    if times.shape != (3,) or np.any(times <= 0) or np.any(np.diff(times) <= 0):
        raise MeasureError(f"the block's 10%, 50% and 90% times are not three rising positive values: {times}")
    before, after = (0.0, 1.0) if rising else (1.0, 0.0)

    def passing(log_taus):
        first, rest = np.exp(log_taus)
        value = cascade(t, target, first, rest, swing, before)
        return passing_times(t, value, start, before, after)

    def cost(log_taus):
        try:
            return float(np.sum(np.log(passing(log_taus) / times) ** 2))
        except MeasureError:
            return 1e3

    # Starts with the mirror or the plain lags taking most of the time,
    # because the simplex can settle in the valley of either. Rising, the
    # mirror's delay is about swing times its time constant.
    if rising:
        starts = [(times[0] / swing, (times[2] - times[0]) / (2 * LAGS)),
                  (times[1] / swing, times[0] / (4 * LAGS)),
                  (times[0] / (2 * swing), times[1] / LAGS)]
    else:
        starts = [(times[1] / math.log(2), times[0] / LAGS),
                  (times[1] / (2 * LAGS), times[1] / (2 * LAGS)),
                  (times[0] / LAGS, times[1] / LAGS)]
    found, error = min((simplex(cost, np.log(guess)) for guess in starts), key=lambda result: result[1])
    if error >= 1e3:
        raise MeasureError("no cascade passes through the block's 10%, 50% and 90% times")
    first, rest = np.exp(found)
    return float(first), float(rest), passing(found)


# -------------------------------------------------------------------- buffer --

def tail_node(nominal, boosted, tail_boost, v_pair):
    """v_tail_rest and v_tail_slope of the model's tail node from (V(tail), V(out)) unboosted and boosted.

    The pair's current is i_tail exp((V(tail) - v_low - rest) / slope),
    where v_low lies v_pair ln 2 below both gates at rest.
    """
    if tail_boost <= 1:
        raise MeasureError(f"the boost raises the tail current by {tail_boost:.3g}, not more than 1")
    rest = nominal[0] - nominal[1] + v_pair * math.log(2)
    slope = ((boosted[0] - boosted[1]) - (nominal[0] - nominal[1])) / math.log(tail_boost)
    if slope <= 0:
        raise MeasureError("the tail node does not rise with the tail current")
    return rest, slope


def charging_capacitance(t, current, voltage, start, end):
    """Capacitance that a current charges by the voltage's rise from start to end."""
    t = np.asarray(t, dtype=float)
    if not t[0] <= start < end <= t[-1]:
        raise MeasureError("the node's charging lies outside the run")

    # The simulator's own points with both ends added, so that a short
    # charge between two steps is integrated all the same
    grid = np.unique(np.concatenate(([start, end], t[(t > start) & (t < end)])))
    rise = float(np.interp(end, t, voltage) - np.interp(start, t, voltage))
    charge = float(np.trapezoid(np.interp(grid, t, np.asarray(current, dtype=float)), grid))
    if rise <= 0 or charge <= 0:
        raise MeasureError("the node does not charge")
    return charge / rise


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


def in_band(frequency, band, where, *phasors):
    """Angular frequencies and phasors inside band, of which there must be four or more."""
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 4:
        raise MeasureError(f"fewer than four frequencies in {where}")
    return [2 * np.pi * frequency[inside], *(np.asarray(phasor, dtype=complex)[inside] for phasor in phasors)]


def output_stage(frequency, v_out, v_x, v_zc, i_inject, cc, load_conductance, load_capacitance, band):
    """gm2 and the output conductance from the output node's currents over a band.

    Every current into OUT is known but the NMOS's and the output conductance:
    the load, Cc (from its two plates) and the injection source.
    """
    w, v_out, v_x, v_zc, i_inject = in_band(frequency, band, "the output stage's band", v_out, v_x, v_zc, i_inject)
    rhs = -v_out * (load_conductance + 1j * w * load_capacitance) - (v_out - v_zc) * 1j * w * cc + i_inject
    gm2, conductance = node_fit([v_x, v_out], rhs)
    if gm2 <= 0:
        raise MeasureError("the second stage's transconductance is not positive")
    return gm2, conductance


def first_stage_node(frequency, v_diff, v_x, v_zc, v_out, cc, band, couplings=(), plates=0.0):
    """Output conductance and capacitance to ground of node X, from its currents over a band.

    couplings are (capacitance, phasor) of X's known capacitances to other
    nodes, whose currents are taken out before the fit. plates is the
    capacitance from the Cc plate to AC ground.
    """
    w, v_diff, v_x, v_zc, v_out, *far = in_band(frequency, band, "the node X band", v_diff, v_x, v_zc, v_out,
                                                *(phasor for _, phasor in couplings))
    known = 1j * w * (cc * (v_zc - v_out) + plates * v_zc)
    for (capacitance, _), phasor in zip(couplings, far):
        known = known + 1j * w * capacitance * (v_x - phasor)
    _, conductance, capacitance = node_fit([v_diff, v_x, 1j * w * v_x], -known)
    if capacitance < 0:
        raise MeasureError("node X has a negative capacitance")
    return conductance, capacitance


def nulling_resistance(frequency, v_x, v_zc, v_out, cc, at, plates=0.0):
    """Resistance from X to the Cc plate, from the current through Cc and the plates to AC ground."""
    frequency = np.asarray(frequency, dtype=float)
    index = int(np.argmin(np.abs(np.log(frequency / at))))
    current = 2j * np.pi * frequency[index] * (cc * (v_zc[index] - v_out[index]) + plates * v_zc[index])
    resistance = ((v_x[index] - v_zc[index]) / current).real
    if resistance <= 0:
        raise MeasureError("the nulling resistance is not positive")
    return resistance


def triode_conductance(points):
    """beta and v_threshold of g = beta (V(zg) - V(mean) - v_threshold), least squares over (g, V(zg) - V(mean)).

    The nulling MOS sits in triode at VDS = 0, where its conductance is
    linear in the gate's overdrive over the mean of its two ends.
    """
    if len(points) < 2:
        raise MeasureError("fewer than two points of the nulling MOS")
    conductance, overdrive = (np.array(column, dtype=float) for column in zip(*points))
    if np.ptp(overdrive) <= 0:
        raise MeasureError("the nulling MOS's points share one overdrive")
    slope, offset = np.polyfit(overdrive, conductance, 1)
    if slope <= 0:
        raise MeasureError("the nulling MOS's conductance does not rise with its gate")
    return float(slope), float(-offset / slope)


def replica_share(v_gate, rest, threshold, slope, thermal):
    """Current of the replica's stack over its value at rest, as in model/illico_dac.va."""
    width = 2 * slope * thermal

    def softplus(u):
        return np.maximum(u, 0) + np.log1p(np.exp(-np.abs(u)))

    return (softplus((np.asarray(v_gate, dtype=float) - threshold) / width) / softplus((rest - threshold) / width)) ** 2


def replica_gate(t, scale, start, rate, share):
    """zg of the model under a sampled source scale: dzg/dt = rate (scale - share(zg)), by midpoint steps."""
    gate = np.empty(len(t))
    gate[0] = start
    for k in range(len(t) - 1):
        step = t[k + 1] - t[k]
        drive = 0.5 * (scale[k] + scale[k + 1])
        middle = gate[k] + 0.5 * step * rate * (drive - share(gate[k]))
        gate[k + 1] = gate[k] + step * rate * (drive - share(middle))
    return gate


def fit_replica_rate(t, scale, gate, start, share):
    """zg_rate whose zg passes 10%, 50% and 90% of the block's rise at its times from start (log least squares)."""
    t = np.asarray(t, dtype=float)
    gate = np.asarray(gate, dtype=float)
    before, after = float(gate[0]), float(gate[-1])
    times = passing_times(t, gate, start, before, after)

    def cost(log_rate):
        try:
            model = replica_gate(t, scale, before, math.exp(log_rate[0]), share)
            return float(np.sum(np.log(passing_times(t, model, start, before, after) / times) ** 2))
        except MeasureError:
            return 1e3

    guess = (after - before) / (times[2] - times[0])
    found, error = simplex(cost, [math.log(guess)], spread=0.5, rounds=60, tolerance=1e-4)
    if error >= 1e3:
        raise MeasureError("no replica rate lets zg pass through the block's times")
    return math.exp(found[0])


# --------------------------------------------------------- second-stage NMOS --

def ekv_current(v_gate, specific, threshold, slope, thermal):
    """Drain current of the EKV curve in saturation at a gate voltage."""
    u = (v_gate - threshold) / (2 * slope * thermal)
    return specific * (max(u, 0.0) + math.log1p(math.exp(-abs(u)))) ** 2


def sink_saturation(points):
    """v_sat in I = I_sat tanh(V_out / v_sat), from (V_out, g_ds, I_sat) at low outputs.

    g_ds is the output conductance that the saturation must give at V_out.
    Of the two widths that give it, the narrower is taken, where the device
    is closer to saturation than to the linear region (V_out / v_sat above
    0.77, where x sech(x)^2 peaks). Each point gives its own value, and the
    result is their geometric mean.
    """
    found = []
    for v_out, conductance, saturated in points:
        target = conductance * v_out / saturated if saturated > 0 and v_out > 0 else -1.0
        if not 0 < target < 0.448:
            raise MeasureError(f"no saturation width gives {conductance * 1e6:.3g} uS at {v_out:.3g} V "
                               f"from {saturated * 1e6:.3g} uA")
        low, high = 0.77, 40.0
        for _ in range(100):
            middle = 0.5 * (low + high)
            if middle / math.cosh(middle) ** 2 > target:
                low = middle
            else:
                high = middle
        found.append(v_out / (0.5 * (low + high)))
    return float(np.exp(np.mean(np.log(found)))), found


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
        raise MeasureError("the gate voltage and the current do not both rise from the first point to the second")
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
