"""Model parameters from block simulations of lna, the holds and the level detector."""

import numpy as np
from scipy.linalg import expm
from scipy.optimize import least_squares

from weapex.selftest_value import thermal_voltage

# fixed model values: Cf of two MIM units, the output node, the holds with their sampler
CF = 0.2e-12
COUT = 1.4e-12
A0 = 1e4
SOURCE_RESISTANCE = 10e3
CTB_RESISTANCE = 1e3
SAMPLER = 0.1e-12
HOLD_CAPACITANCE = 8e-12 + SAMPLER
KNEE = 20e-6


def load_columns(path, columns):
    """Rows of a wrdata file with exactly `columns` numbers each."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise ValueError(f"{path}: expected {columns} columns, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    return data


# amplifier

def pair_conductance(i0, temperature):
    """Slope of I0 tanh(V / 2UT) at V = 0."""
    return i0 / (2 * thermal_voltage(temperature))


def amplifier_system(cin, ct, i0, gm, temperature, cf=CF):
    """State-space form of the linearised model: nodes IN, inm, inp, INREF, CTB, AOUT, driven
    by the electrode through Rs and by the test plate through its 1 k source."""
    g = pair_conductance(i0, temperature)
    gin = 1 / SOURCE_RESISTANCE
    gctb = 1 / CTB_RESISTANCE
    capacitance = np.array([
        [cin, -cin, 0, 0, 0, 0],
        [-cin, cin + cf + ct, 0, 0, 0, -cf],
        [0, 0, cin + cf + ct, -cin, -ct, 0],
        [0, 0, -cin, cin, 0, 0],
        [0, 0, -ct, 0, ct, 0],
        [0, -cf, 0, 0, 0, COUT + cf],
    ])
    conductance = np.array([
        [gin, 0, 0, 0, 0, 0],
        [0, g, 0, 0, 0, -g],
        [0, 0, g, 0, 0, 0],
        [0, 0, 0, gin, 0, 0],
        [0, 0, 0, 0, gctb, 0],
        [0, gm - g, -gm, 0, 0, g + gm / A0],
    ])
    drive = np.zeros((6, 2))
    drive[0, 0] = gin
    drive[4, 1] = gctb
    inverse = np.linalg.inv(capacitance)
    return -inverse @ conductance, inverse @ drive


def step_response(time, inputs, cin, ct, i0, gm, temperature, cf=CF):
    """AOUT of the linearised model for piecewise-linear inputs (columns: IN, CTB) on a uniform grid."""
    a, b = amplifier_system(cin, ct, i0, gm, temperature, cf)
    dt = time[1] - time[0]
    # zero-order-hold discretisation is exact enough at 0.5 us against a 20 us rise
    size = a.shape[0]
    block = np.zeros((size + 2, size + 2))
    block[:size, :size] = a * dt
    block[:size, size:] = b * dt
    exponential = expm(block)
    phi = exponential[:size, :size]
    gamma = exponential[:size, size:]
    state = np.zeros(size)
    out = np.empty(len(time))
    for k in range(len(time)):
        out[k] = state[5]
        state = phi @ state + gamma @ inputs[k]
    return out


def fit_amplifier(time, aout, inputs, temperature, guess):
    """Cin, Ct, I0 and gm whose linear response matches AOUT's small steps."""
    scale = np.max(np.abs(aout))

    def residual(x):
        return (step_response(time, inputs, *np.exp(x), temperature) - aout) / scale

    result = least_squares(residual, np.log(guess), xtol=1e-10, ftol=1e-10)
    if not result.success:
        raise RuntimeError(f"amplifier fit: {result.message}")
    cin, ct, i0, gm = np.exp(result.x)
    worst = float(np.max(np.abs(result.fun)) * 100)
    return {"cin": cin, "ct": ct, "i0": i0, "gm": gm}, worst


def fit_feedback(time, aout, inputs, temperature, linear):
    """The feedback capacitance that one direction's small steps see, with the other parameters
    of the linear fit held: the charge term of that sign, as Cf plus whatever the pairs add."""
    scale = np.max(np.abs(aout))
    fixed = (linear["cin"], linear["ct"], linear["i0"], linear["gm"])

    def residual(x):
        return (step_response(time, inputs, *fixed, temperature, np.exp(x[0])) - aout) / scale

    result = least_squares(residual, [np.log(CF)], xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise RuntimeError(f"feedback fit: {result.message}")
    return float(np.exp(result.x[0]))


def fit_slew(time, aout, vdd, start, stop):
    """OTA current limit from AOUT's fastest rise, and the headroom under VDD where it stops."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 10:
        raise ValueError("slew window holds too few points")
    t = time[window]
    v = aout[window]
    slope = np.max(np.gradient(v, t))
    if slope <= 0:
        raise ValueError("AOUT does not rise in the slew window")
    return {"slew_current": slope * (COUT + CF), "headroom_high": float(vdd - np.max(v))}


# holds and level detector

def settle_level(time, value, start, stop):
    window = (time >= start) & (time <= stop)
    if window.sum() < 3:
        raise ValueError(f"no points from {start} to {stop}")
    return float(np.mean(value[window]))


def value_at(time, value, at):
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"{at} lies outside the run")
    return float(np.interp(at, time, value))


def rise_time(time, value, start, stop):
    """10 to 90 % time of a monotonic move between two settled ends."""
    window = (time >= start) & (time <= stop)
    t = time[window]
    v = value[window]
    move = (v - v[0]) / (v[-1] - v[0])
    if not abs(v[-1] - v[0]) > 1e-3:
        raise ValueError("the hold does not move")
    t10 = t[np.argmax(move >= 0.1)]
    t90 = t[np.argmax(move >= 0.9)]
    if not t90 > t10:
        raise ValueError("no 10 to 90 % rise")
    return float(t90 - t10)


def knee_error(droop, g_track):
    """Rectifier error at rest, where the knee's current balances the droop."""
    if droop <= 0:
        raise ValueError("the hold does not droop toward its input, so it has no rest point")
    return KNEE * np.log(np.expm1(droop / (g_track * KNEE)))


def crossing(time, value, level, start, rising):
    """First time after `start` that `value` crosses `level`."""
    after = time >= start
    t = time[after]
    v = value[after] - level
    if rising:
        hits = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        hits = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    if len(hits) == 0:
        raise ValueError(f"no crossing of {level} after {start}")
    k = hits[0]
    return float(t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def fit_detectors(data, vdd, threshold=10e-3):
    """Hold and level-detector parameters from the det_tran run (time, aout, vcm, peak, trough, lvl)."""
    time, aout, vcm, peak, trough, lvl = data.T
    ch = HOLD_CAPACITANCE

    # tracking, from the 20 mV steps at 100 and 600 us
    g_peak = ch * np.log(9) / rise_time(time, peak, 95e-6, 395e-6)
    g_trough = ch * np.log(9) / rise_time(time, trough, 595e-6, 895e-6)

    # droop, from 1.0 to 1.95 ms
    span = 0.95e-3
    droop_peak = ch * (value_at(time, peak, 1.0e-3) - value_at(time, peak, 1.95e-3)) / span
    droop_trough = ch * (value_at(time, trough, 1.95e-3) - value_at(time, trough, 1.0e-3)) / span

    # offsets at rest, less the knee's own error
    rest_peak = settle_level(time, peak - aout, 350e-6, 395e-6)
    rest_trough = settle_level(time, trough - aout, 850e-6, 895e-6)
    offset_peak = rest_peak + knee_error(droop_peak, g_peak)
    offset_trough = rest_trough - knee_error(droop_trough, g_trough)

    # clear levels, 15 us into the 20 us clear
    clear_peak = value_at(time, peak - vcm, 2.015e-3)
    clear_trough = value_at(time, trough - vcm, 2.015e-3)

    # level detector on the slow triangle
    up = crossing(time, lvl, vdd / 2, 2.1e-3, rising=True)
    down = crossing(time, lvl, vdd / 2, 3.1e-3, rising=False)
    level_up = value_at(time, aout - vcm, up) - threshold
    level_down = value_at(time, aout - vcm, down) - threshold

    return {
        "offset_peak": offset_peak, "offset_trough": offset_trough,
        "g_track_peak": g_peak, "g_track_trough": g_trough,
        "droop_peak": droop_peak, "droop_trough": droop_trough,
        "clear_peak": clear_peak, "clear_trough": clear_trough,
        "offset_level": 0.5 * (level_up + level_down),
        "hysteresis": max(level_up - level_down, 0.0),
    }
