# ============================================================================
# fit.py  op-amp model parameters from block responses
# ============================================================================

import math

import numpy as np

from lepif import measure
from lepif.measure import MeasureError, _number, _positive, _record, _spectrum

FIT_FREQUENCY = 1e6
FIT_ROUNDS    = 20
FIT_TOLERANCE = 1e-6


# ----------------------------------------------------------------------------
# Open-loop gain
# ----------------------------------------------------------------------------

def two_pole(freq, a0, gbw, fp2):
    """Open-loop gain a0 / ((1 + jf/fp1) (1 + jf/fp2)) with fp1 = gbw / a0."""
    f = np.asarray(freq, dtype=float)
    return a0 / ((1 + 1j * f * a0 / gbw) * (1 + 1j * f / fp2))


def _unity_crossing(freq, h):
    magnitude = np.abs(h)
    below = np.flatnonzero(magnitude <= 1)
    if below.size == 0 or below[0] == 0:
        raise MeasureError("|A| does not cross 1 inside the sweep")
    upper = below[0]
    log_f = np.log10(freq[upper - 1:upper + 1])
    log_m = np.log10(magnitude[upper - 1:upper + 1])
    fraction = log_m[0] / (log_m[0] - log_m[1])
    f_unity = 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))
    phase = np.unwrap(np.angle(h))
    return float(f_unity), float(np.interp(math.log10(f_unity), np.log10(freq), phase))


def open_loop(freq, h, f_fit=FIT_FREQUENCY):
    """a0, gbw and fp2 of the two-pole gain that matches h.

    a0 is |h| at the lowest frequency, gbw is set so that the fitted |A|
    equals |h| at f_fit, and fp2 so that the fitted phase equals that of h
    where |h| = 1. The phase of h must start near 0 (a non-inverting gain).
    """
    freq, h, magnitude = _spectrum(freq, h)
    f_fit = _positive(f_fit, "f_fit")
    if not freq[0] * 100 <= f_fit <= freq[-1]:
        raise MeasureError(f"f_fit {f_fit:.6g} Hz needs the sweep to start 100 times lower")
    if abs(np.angle(h[0])) > math.radians(10):
        raise MeasureError(f"the gain starts at {math.degrees(np.angle(h[0])):.1f} degrees, "
                           f"not near 0, so its sign is wrong")

    a0 = float(magnitude[0])
    at_fit = float(10 ** np.interp(math.log10(f_fit), np.log10(freq), np.log10(magnitude)))
    if at_fit >= a0:
        raise MeasureError("|A| does not fall between the lowest frequency and f_fit")
    f_unity, phase_unity = _unity_crossing(freq, h)

    fp2 = math.inf
    gbw = f_fit * at_fit
    for _ in range(FIT_ROUNDS):
        second = 1 + (f_fit / fp2) ** 2
        ratio = a0 ** 2 / (at_fit ** 2 * second) - 1
        if ratio <= 0:
            raise MeasureError("the gain at f_fit is too close to a0 for a dominant pole")
        gbw_next = f_fit * a0 / math.sqrt(ratio)

        excess = -phase_unity - math.atan(f_unity * a0 / gbw_next)
        if not 0 < excess < math.pi / 2:
            raise MeasureError(f"the phase at unity gain, {math.degrees(phase_unity):.1f} degrees, "
                               f"leaves no room for a second pole")
        fp2_next = f_unity / math.tan(excess)

        settled = abs(gbw_next - gbw) <= FIT_TOLERANCE * gbw and \
            abs(fp2_next - fp2) <= FIT_TOLERANCE * fp2
        gbw, fp2 = gbw_next, fp2_next
        if settled:
            return a0, gbw, fp2
    raise MeasureError(f"the open-loop fit did not settle in {FIT_ROUNDS} rounds")


# ----------------------------------------------------------------------------
# Large signal
# ----------------------------------------------------------------------------

def slew(t, y, t_from, t_to, low=0.2, high=0.8):
    """Slope between the low and high fractions of one step in [t_from, t_to].

    The step runs from y at t_from to y at t_to. The result is in V/s and has
    the sign of the step.
    """
    t, y = _record(t, y)
    t_from = _number(t_from, "t_from")
    t_to = _number(t_to, "t_to")
    if not t[0] <= t_from < t_to <= t[-1]:
        raise MeasureError(f"the window {t_from:.6g} s to {t_to:.6g} s is outside the record")
    inside = (t >= t_from) & (t <= t_to)
    times, values = t[inside], y[inside]
    start, final = values[0], values[-1]
    step = final - start
    if abs(step) < 1e-3:
        raise MeasureError(f"no step between {t_from:.6g} s and {t_to:.6g} s")

    progress = (values - start) / step
    crossings = []
    for fraction in (low, high):
        index = np.flatnonzero(progress >= fraction)
        if index.size == 0 or index[0] == 0:
            raise MeasureError(f"the step never reaches {fraction:.0%} of its size")
        k = index[0]
        share = (fraction - progress[k - 1]) / (progress[k] - progress[k - 1])
        crossings.append(times[k - 1] + share * (times[k] - times[k - 1]))
    if crossings[1] <= crossings[0]:
        raise MeasureError("the step passes its high level before its low level")
    return float((high - low) * step / (crossings[1] - crossings[0]))


def swing(high, low):
    """Output limits from two open-loop pairs of points, each pair flat.

    high holds the outputs at two inputs that drive the output up, low at two
    that drive it down. Returns (highest, lowest).
    """
    pairs = []
    for name, pair in (("high", high), ("low", low)):
        pair = measure._vector(pair, name)
        if pair.size != 2:
            raise MeasureError(f"{name} must hold two points, got {pair.size}")
        pairs.append(pair)
    top, bottom = float(pairs[0].mean()), float(pairs[1].mean())
    if top - bottom < 0.2:
        raise MeasureError(f"the output moves only {top - bottom:.4g} V between the ends")
    for name, pair in zip(("high", "low"), pairs):
        if abs(pair[1] - pair[0]) > 0.01 * (top - bottom):
            raise MeasureError(f"the {name} end is not flat, so the output has not reached its limit")
    return top, bottom


def crossing(t, y, level, t_from, last=False):
    """First (or last) time after t_from that y crosses level, interpolated."""
    t, y = _record(t, y)
    level = _number(level, "level")
    t_from = _number(t_from, "t_from")
    inside = t >= t_from
    times, values = t[inside], y[inside] - level
    change = np.flatnonzero(np.sign(values[:-1]) != np.sign(values[1:]))
    if change.size == 0:
        raise MeasureError(f"y never crosses {level:.6g} V after {t_from:.6g} s")
    k = change[-1] if last else change[0]
    share = values[k] / (values[k] - values[k + 1])
    return float(times[k] + share * (times[k + 1] - times[k]))


def release(t, y, t_pd, vref, final_window=0.2e-6):
    """Follower and release times of a filter released from power-down.

    In power-down the output sits at the input level, read in the 20 ns
    ahead of t_pd. After t_pd the op-amp
    first pulls it to vref as a follower, through the shorted C1, and then the
    release lets it move to its final value. Returns (t_follow, t_half) from
    t_pd: the first crossing half-way from the power-down level to vref
    after the output's furthest point from vref, and the last crossing
    half-way from vref to the final value.
    """
    t, y = _record(t, y)
    t_pd = _number(t_pd, "t_pd")
    vref = _number(vref, "vref")
    if not t[0] < t_pd < t[-1]:
        raise MeasureError(f"t_pd {t_pd:.6g} s is not inside the record")
    ahead = (t >= t_pd - 20e-9) & (t <= t_pd - 2e-9)
    if not ahead.any():
        raise MeasureError("the record holds no samples in the 20 ns ahead of t_pd")
    parked = float(np.mean(y[ahead]))
    final = float(np.mean(y[t >= t[-1] - _positive(final_window, "final_window")]))
    for name, level in (("power-down", parked), ("final", final)):
        if abs(level - vref) < 0.01:
            raise MeasureError(f"the {name} level {level:.4g} V lies within 10 mV of vref")

    t_half = crossing(t, y, 0.5 * (vref + final), t_pd, last=True)

    # first crossing after the kick away from vref, so that neither a glitch
    # at the PD edge nor ringing about vref moves it
    held = (t >= t_pd) & (t <= t_half)
    times, values = t[held], y[held]
    peak = int(np.argmax(np.sign(parked - vref) * (values - vref)))
    if peak >= times.size - 1:
        raise MeasureError("the output never turns toward vref before the release")
    t_follow = crossing(times[peak:], values[peak:], 0.5 * (parked + vref), times[peak])
    return t_follow - t_pd, t_half - t_pd
