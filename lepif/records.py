# ==============================================================================
# records.py  figures of the power-down record benches
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np

from lepif import measure
from lepif.post import run_bench

VREF         = 0.8
VDD_MIN      = 1.62
VDD_LIVE     = 0.3
C1_EMPTY_MV  = 10.0
VOUT_LOW     = 0.28
VOUT_HEAD    = 0.3
FULL_DELAY   = 0.9
RELB_HIGH    = 0.9
WAKEUP_HOLD  = 4e-6

PD_WIDTHS_NS = (1, 2, 5, 10, 15, 20, 30, 50, 100, 200)
RAMP_CASES   = ("high_10us", "high_1us", "low_10us", "low_1us")
FINAL_WINDOW = 0.5e-6

# extraction turns the hierarchy's dots into underscores
RELB_NAMES = ("v(xopamp.xpdctl_relb)", "v(xopamp.xpdctl.relb)")


class RecordError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------

def crossings(t, y, level, direction):
    """Interpolated times where y passes level, rising (+1) or falling (-1).

    level may be a number or an array on t's steps.
    """
    difference = np.asarray(y, dtype=float) - level
    if direction > 0:
        found = np.flatnonzero((difference[:-1] < 0) & (difference[1:] >= 0))
    else:
        found = np.flatnonzero((difference[:-1] > 0) & (difference[1:] <= 0))
    fraction = difference[found] / (difference[found] - difference[found + 1])
    return t[found] + fraction * (t[found + 1] - t[found])


def first_after(times, start):
    later = times[times > start]
    return float(later[0]) if later.size else None


def at(t, y, time):
    return float(np.interp(time, t, y))


def c1_mv(t, summing, vout, time):
    return abs(at(t, summing, time) - at(t, vout, time)) * 1e3


def range_mv(vdd, vout):
    """Least distance of VOUT inside VOUT_LOW to VDD - VOUT_HEAD, negative outside."""
    return float(min(np.min(vdd - VOUT_HEAD - vout), np.min(vout - VOUT_LOW))) * 1e3


def relb_events(t, vdd, relb, start):
    """Times after start where RELB rises through and falls back through VDD / 2.

    Either is None if it does not happen. Only the part of the record where
    VDD is above VDD_LIVE counts, because below that both sit near zero and
    their crossings are noise.
    """
    live = vdd >= VDD_LIVE
    if not live.any():
        return None, None
    begin = max(start, float(t[np.argmax(live)]))
    set_time = first_after(crossings(t, relb, vdd / 2, +1), begin)
    if set_time is None and at(t, relb, begin) >= at(t, vdd, begin) / 2:
        set_time = begin
    if set_time is None:
        return None, None
    return set_time, first_after(crossings(t, relb, vdd / 2, -1), set_time)


def checked(t, columns):
    """The record's arrays, each the length of t and finite."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 3 or np.any(np.diff(t) <= 0):
        raise RecordError("time must be a strictly increasing vector of at least 3 samples")
    arrays = []
    for name, values in columns.items():
        values = np.asarray(values, dtype=float)
        if values.shape != t.shape:
            raise RecordError(f"{name} has shape {values.shape}, time has {t.shape}")
        if not np.all(np.isfinite(values)):
            raise RecordError(f"{name} holds NaN or infinite samples")
        arrays.append(values)
    return t, arrays


# ------------------------------------------------------------------------------
# Short PD pulse
# ------------------------------------------------------------------------------

def glitch(t, vdd, pd, vout, summing, relb):
    """Figures of one PD pulse on a running filter."""
    t, (vdd, pd, vout, summing, relb) = checked(
        t, {"vdd": vdd, "pd": pd, "vout": vout, "sum": summing, "relb": relb})
    rise = first_after(crossings(t, pd, vdd / 2, +1), t[0])
    if rise is None:
        raise RecordError("PD never rises through VDD / 2")
    fall = first_after(crossings(t, pd, vdd / 2, -1), rise)
    if fall is None:
        raise RecordError("PD never falls back through VDD / 2")

    after = t >= rise
    figures = {
        "vc1_pd_mv":     c1_mv(t, summing, vout, fall),
        "relb_peak_pct": float(np.max(relb[after] / vdd[after])) * 100,
        "range_mv":      range_mv(vdd[after], vout[after]),
    }
    set_time, release = relb_events(t, vdd, relb, rise)
    if set_time is not None:
        if release is None:
            raise RecordError("RELB rose in the pulse and never fell again")
        figures["release_delay_ns"] = (release - fall) * 1e9
        figures["vc1_release_mv"] = c1_mv(t, summing, vout, release)
    try:
        figures["recovery_us"] = measure.wakeup_settling(t, vout, fall, VREF, hold=WAKEUP_HOLD) * 1e6
    except measure.MeasureError as error:
        raise RecordError(f"recovery after the pulse: {error}") from None
    return figures


def resets(figures, full_delay_ns):
    """Whether a pulse emptied C1 before PD fell and set off a full release."""
    return (figures["vc1_pd_mv"] < C1_EMPTY_MV
            and figures["relb_peak_pct"] >= RELB_HIGH * 100
            and figures.get("release_delay_ns", 0.0) >= FULL_DELAY * full_delay_ns)


def least_pulse(by_width):
    """Least width from which on every listed width resets the filter.

    The longest pulse's release delay is the full one. None if even the
    longest width does not reset.
    """
    if not by_width:
        raise RecordError("no pulse width to judge")
    widths = sorted(by_width)
    full = by_width[widths[-1]].get("release_delay_ns")
    if full is None or full <= 0:
        raise RecordError(f"the {widths[-1]} ns pulse gives no release delay to compare with")
    least = None
    for width in reversed(widths):
        if not resets(by_width[width], full):
            break
        least = width
    return least


# ------------------------------------------------------------------------------
# Supply ramp
# ------------------------------------------------------------------------------

def ramp(t, vdd, pd, vout, summing, relb, pd_high):
    """Figures of one power-up, with PD held high until after the ramp or low throughout."""
    t, (vdd, pd, vout, summing, relb) = checked(
        t, {"vdd": vdd, "pd": pd, "vout": vout, "sum": summing, "relb": relb})
    in_range = first_after(crossings(t, vdd, VDD_MIN - 1e-3, +1), t[0])
    if in_range is None:
        raise RecordError(f"VDD never reaches {VDD_MIN} V")
    figures = {"vdd_ok_us": in_range * 1e6}

    follows = np.flatnonzero((vdd >= VDD_LIVE) & (relb >= RELB_HIGH * vdd))
    if follows.size:
        figures["relb_follow_v"] = float(vdd[follows[0]])
    set_time, _ = relb_events(t, vdd, relb, t[0])

    if pd_high:
        fall = first_after(crossings(t, pd, vdd / 2, -1), in_range)
        if fall is None:
            raise RecordError("PD is never released after VDD is in range")
        if at(t, pd, in_range) < at(t, vdd, in_range) / 2:
            raise RecordError("PD is low when VDD comes into range, not held high")
        held = (t >= in_range) & (t <= fall)
        figures["relb_sag_mv"] = float(np.max(vdd[held] - relb[held])) * 1e3
        figures["vc1_held_mv"] = float(np.max(np.abs(summing[held] - vout[held]))) * 1e3
        release = first_after(crossings(t, relb, vdd / 2, -1), fall)
        if set_time is None or set_time > in_range or release is None:
            raise RecordError("RELB is not high when VDD comes into range, or never falls after release")
        figures["release_delay_ns"] = (release - fall) * 1e9
        figures["vc1_release_mv"] = c1_mv(t, summing, vout, release)
        start = fall
    else:
        if np.max(pd / np.maximum(vdd, VDD_LIVE)) >= 0.5:
            raise RecordError("PD rises during a run that holds it low")
        if set_time is not None:
            falls = crossings(t, relb, vdd / 2, -1)
            falls = falls[falls > set_time]
            if not falls.size:
                raise RecordError("RELB rose during the ramp and never fell")
            if falls.size > 1:
                print(f"note: RELB fell {falls.size} times during the ramp, the last is taken")
            release = float(falls[-1])
            figures["fire_us"] = (release - in_range) * 1e6
            figures["vdd_fire_v"] = at(t, vdd, release)
            figures["vc1_release_mv"] = c1_mv(t, summing, vout, release)
        start = in_range

    figures["range_mv"] = range_mv(vdd[t >= start], vout[t >= start])
    try:
        figures["settle_us"] = measure.wakeup_settling(t, vout, start, VREF, hold=WAKEUP_HOLD) * 1e6
    except measure.MeasureError as error:
        raise RecordError(f"settling after power-up: {error}") from None
    return figures


# ------------------------------------------------------------------------------
# IBIAS ramp
# ------------------------------------------------------------------------------

def ibias_ramp(t, vdd, pd, vout, vref, summing, relb, ibias):
    """Figures of one release while IBIAS is still ramping up."""
    t, (vdd, pd, vout, vref, summing, relb, ibias) = checked(
        t, {"vdd": vdd, "pd": pd, "vout": vout, "vref": vref, "sum": summing, "relb": relb, "ibias": ibias})
    fall = first_after(crossings(t, pd, vdd / 2, -1), t[0])
    if fall is None:
        raise RecordError("PD never falls through VDD / 2")
    if at(t, relb, fall) < RELB_HIGH * at(t, vdd, fall):
        raise RecordError("RELB is not high when PD falls")
    start = first_after(crossings(t, relb, RELB_HIGH * vdd, -1), fall)
    release = first_after(crossings(t, relb, vdd / 2, -1), fall)
    if start is None or release is None:
        raise RecordError("RELB never falls after PD")
    if t[-1] - FINAL_WINDOW <= release:
        raise RecordError("the record ends before the final bias can be read")

    final = measure.average(t, ibias, t[-1] - FINAL_WINDOW, t[-1])
    if final <= 0:
        raise RecordError(f"the final IBIAS is {final:.3g} A, not a current into the pin")
    after = t >= fall
    figures = {
        "release_us":       (release - fall) * 1e6,
        "bias_release_pct": at(t, ibias, release) / final * 100,
        "follower_mv":      abs(at(t, summing, start) - at(t, vref, start)) * 1e3,
        "vc1_release_mv":   c1_mv(t, summing, vout, release),
        "range_mv":         range_mv(vdd[after], vout[after]),
    }
    try:
        figures["settle_us"] = measure.wakeup_settling(t, vout, fall, VREF, hold=WAKEUP_HOLD) * 1e6
    except measure.MeasureError as error:
        raise RecordError(f"settling after release: {error}") from None
    return figures


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def recorded(path):
    """The columns of a wrdata file and the name of its RELB column."""
    try:
        data = measure.read_wrdata(path)
    except measure.MeasureError as error:
        raise RecordError(str(error)) from None
    relb = [name for name in RELB_NAMES if name in data]
    if not relb:
        raise RecordError(f"{path} holds no RELB column among {sorted(data)}")
    return data, relb[0]


def waveforms(path):
    data, relb = recorded(path)
    names = {"t": "time", "pd": "v(pd)", "vout": "v(vout)", "summing": "v(sum)", "relb": relb}
    supply = [name for name in ("v(vdd)", "v(vdda)") if name in data]
    if len(supply) != 1:
        raise RecordError(f"{path} must hold exactly one of v(vdd) and v(vdda)")
    names["vdd"] = supply[0]
    for key, name in names.items():
        if name not in data:
            raise RecordError(f"{path} has no column {name}")
    return {key: data[name] for key, name in names.items()}


def expect_files(folder, prefix, keys):
    """Paths of the records that the deck must have written, and no others."""
    wanted = {folder / f"{prefix}_{key}.txt": key for key in keys}
    present = set(folder.glob(f"{prefix}_*.txt"))
    missing = sorted(str(path) for path in wanted if path not in present)
    if missing:
        raise RecordError(f"records missing: {', '.join(missing)}")
    extra = sorted(path.name for path in present - set(wanted))
    if extra:
        raise RecordError(f"records not listed here: {', '.join(extra)}; widen the lists together")
    return wanted


def emit(name, value):
    if not math.isfinite(value):
        raise RecordError(f"{name} is not a finite number: {value}")
    print(f"{name} = {value:.6e}")


def pd_glitch(folder):
    by_width = {}
    for path, width in expect_files(folder, "pd_glitch", PD_WIDTHS_NS).items():
        try:
            by_width[width] = glitch(**waveforms(path))
        except RecordError as error:
            raise RecordError(f"{width} ns pulse: {error}") from None
    full = by_width[max(by_width)].get("release_delay_ns", 0.0)
    for width in sorted(by_width):
        figures = by_width[width]
        if "release_delay_ns" not in figures:
            print(f"note: the {width} ns pulse never set RELB")
        for name, value in figures.items():
            emit(f"{name}_w{width}", value)
        emit(f"reset_w{width}", float(resets(figures, full)))
    least = least_pulse(by_width)
    if least is None:
        raise RecordError(f"no listed width up to {max(by_width)} ns resets the filter")
    emit("least_pd_pulse_ns", least)


def supply_ramp(folder):
    for path, case in expect_files(folder, "supply_ramp", RAMP_CASES).items():
        try:
            figures = ramp(**waveforms(path), pd_high=case.startswith("high"))
        except RecordError as error:
            raise RecordError(f"{case}: {error}") from None
        if case.startswith("low") and "fire_us" not in figures:
            print(f"note: {case}, RELB never set during the ramp")
        for name, value in figures.items():
            emit(f"{name}_{case}", value)


def bias_ramp(folder):
    path = folder / "bias_ramp.txt"
    data, relb = recorded(path)
    names = {"t": "time", "vdd": "v(vdd)", "pd": "v(pd)", "vout": "v(vout)", "vref": "v(vref)",
             "summing": "v(sum)", "relb": relb, "ibias": "i(vib)"}
    missing = [name for name in names.values() if name not in data]
    if missing:
        raise RecordError(f"{path} has no column {', '.join(missing)}")
    for name, value in ibias_ramp(**{key: data[name] for key, name in names.items()}).items():
        emit(name, value)


BENCHES = {"pd_glitch": pd_glitch, "supply_ramp": supply_ramp, "bias_ramp": bias_ramp}


def main(argv=None):
    return run_bench("python3 -m lepif.records", BENCHES, RecordError, argv)


if __name__ == "__main__":
    sys.exit(main())
