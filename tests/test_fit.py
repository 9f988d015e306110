# ============================================================================
# test_fit.py  known-answer tests for the model fit
# ============================================================================

import math

import numpy as np
import pytest

from lepif.fit import crossing, open_loop, release, slew, swing, two_pole
from lepif.model_bench import BenchError, check_codes, trim_codes
from lepif.measure import MeasureError

FREQ = np.logspace(1, 9, 401)
VREF = 0.8


# ----------------------------------------------------------------------------
# Open-loop gain
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("a0, gbw, fp2", [(15e3, 220e6, 100e6), (3e3, 150e6, 400e6)])
def test_open_loop_finds_known_poles(a0, gbw, fp2):
    found = open_loop(FREQ, two_pole(FREQ, a0, gbw, fp2))
    assert found == pytest.approx((a0, gbw, fp2), rel=1e-3)


def test_open_loop_tells_poles_apart():
    slow = open_loop(FREQ, two_pole(FREQ, 15e3, 220e6, 50e6))
    fast = open_loop(FREQ, two_pole(FREQ, 15e3, 220e6, 200e6))
    assert slow[2] == pytest.approx(50e6, rel=1e-3)
    assert fast[2] == pytest.approx(200e6, rel=1e-3)


def test_open_loop_gbw_read_at_fit_frequency():
    # a third pole near 30 MHz leaves the gain at 1 MHz and so the GBW alone
    h = two_pole(FREQ, 15e3, 220e6, 300e6) / (1 + 1j * FREQ / 30e6)
    _, gbw, _ = open_loop(FREQ, h)
    assert gbw == pytest.approx(220e6, rel=0.01)


def test_open_loop_rejects_inverted_gain():
    with pytest.raises(MeasureError, match="sign"):
        open_loop(FREQ, -two_pole(FREQ, 15e3, 220e6, 100e6))


def test_open_loop_needs_unity_crossing():
    short = FREQ[FREQ <= 50e6]
    with pytest.raises(MeasureError, match="cross 1"):
        open_loop(short, two_pole(short, 15e3, 220e6, 100e6))


def test_open_loop_rejects_garbled_input():
    h = two_pole(FREQ, 15e3, 220e6, 100e6)
    h[10] = np.nan
    with pytest.raises(MeasureError):
        open_loop(FREQ, h)
    with pytest.raises(MeasureError):
        open_loop(FREQ[::-1], two_pole(FREQ, 15e3, 220e6, 100e6))
    with pytest.raises(MeasureError):
        open_loop(FREQ[:-1], two_pole(FREQ, 15e3, 220e6, 100e6))


# ----------------------------------------------------------------------------
# Slew and swing
# ----------------------------------------------------------------------------

def ramp(t, t0, start, final, rate):
    return start + np.clip((t - t0) * rate * np.sign(final - start), -abs(final - start),
                           abs(final - start)) * np.sign(final - start) ** 2


def test_slew_of_known_ramps():
    t = np.linspace(0, 700e-9, 7001)
    y = np.where(t < 400e-9, ramp(t, 100e-9, 0.6, 1.0, 80e6), ramp(t, 400e-9, 1.0, 0.6, 120e6))
    assert slew(t, y, 100e-9, 390e-9) == pytest.approx(80e6, rel=1e-3)
    assert slew(t, y, 400e-9, 690e-9) == pytest.approx(-120e6, rel=1e-3)


def test_slew_of_exponential_step():
    # 20 to 80 % of a first-order step takes tau ln 4
    tau = 5e-9
    t = np.linspace(0, 100e-9, 20001)
    y = 0.4 * (1 - np.exp(-t / tau))
    assert slew(t, y, 0, 100e-9) == pytest.approx(0.6 * 0.4 / (tau * math.log(4)), rel=1e-3)


def test_slew_needs_a_step():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError, match="no step"):
        slew(t, np.full(t.size, 0.8), 0, 100e-9)
    with pytest.raises(MeasureError, match="outside"):
        slew(t, np.linspace(0, 1, t.size), 0, 200e-9)


def test_swing_reads_both_ends():
    assert swing([1.79, 1.7902], [0.030, 0.029]) == pytest.approx((1.7901, 0.0295))


def test_swing_rejects_unsaturated_or_swapped_ends():
    with pytest.raises(MeasureError, match="not flat"):
        swing([1.5, 1.7], [0.03, 0.03])
    with pytest.raises(MeasureError, match="moves only"):
        swing([0.03, 0.03], [1.79, 1.79])
    with pytest.raises(MeasureError):
        swing([1.79], [0.03, 0.03])
    with pytest.raises(MeasureError):
        swing([1.79, float("nan")], [0.03, 0.03])


# ----------------------------------------------------------------------------
# Release from power-down
# ----------------------------------------------------------------------------

def released(t, t_pd, follow, hold, tau=159e-9, parked=0.84, final=0.42, glitch=0.0, ring=0.0):
    """Parked level, follower step to VREF, then a first-order release step."""
    y = np.full(t.size, parked)
    following = t >= t_pd + follow
    elapsed = t[following] - t_pd - follow
    y[following] = VREF + (parked - VREF) * np.exp(-elapsed / 2e-9) \
        - ring * np.sin(2 * np.pi * elapsed / 8e-9) * np.exp(-elapsed / 20e-9)
    free = t >= t_pd + hold
    y[free] = final + (y[free][0] - final) * np.exp(-(t[free] - t_pd - hold) / tau)
    y[(t >= t_pd) & (t < t_pd + 1e-9)] -= glitch
    return y


def test_release_times_known_steps():
    t = np.linspace(0, 3e-6, 30001)
    y = released(t, 0.5e-6, follow=30e-9, hold=150e-9)
    follow, half = release(t, y, 0.5e-6, VREF)
    assert follow == pytest.approx(30e-9 + 2e-9 * math.log(2), abs=0.2e-9)
    assert half == pytest.approx(150e-9 + 159e-9 * math.log(2), abs=0.5e-9)


def test_release_skips_glitch_at_pd_edge():
    t = np.linspace(0, 3e-6, 30001)
    y = released(t, 0.5e-6, follow=60e-9, hold=150e-9, glitch=0.1)
    follow, _ = release(t, y, 0.5e-6, VREF)
    assert follow == pytest.approx(60e-9 + 2e-9 * math.log(2), abs=0.2e-9)


def test_release_ignores_ringing_about_vref():
    t = np.linspace(0, 3e-6, 60001)
    y = released(t, 0.5e-6, follow=30e-9, hold=150e-9, ring=0.05)
    assert np.sum(np.diff(np.sign(y - 0.82)) != 0) > 2
    follow, _ = release(t, y, 0.5e-6, VREF)
    assert 30e-9 < follow < 32e-9


def test_release_rising_output():
    t = np.linspace(0, 3e-6, 30001)
    y = released(t, 0.5e-6, follow=20e-9, hold=100e-9, parked=0.76, final=1.18)
    follow, half = release(t, y, 0.5e-6, VREF)
    assert follow == pytest.approx(20e-9 + 2e-9 * math.log(2), abs=0.2e-9)
    assert half == pytest.approx(100e-9 + 159e-9 * math.log(2), abs=0.5e-9)


def test_release_needs_a_move():
    t = np.linspace(0, 3e-6, 30001)
    with pytest.raises(MeasureError, match="within 10 mV"):
        release(t, np.full(t.size, VREF), 0.5e-6, VREF)
    with pytest.raises(MeasureError, match="not inside"):
        release(t, released(t, 0.5e-6, 30e-9, 150e-9), 4e-6, VREF)


def test_crossing_first_and_last():
    t = np.linspace(0, 4, 401)
    y = np.sin(np.pi * t)
    assert crossing(t, y, 0.0, 0.5) == pytest.approx(1.0, abs=1e-6)
    assert crossing(t, y, 0.0, 0.5, last=True) == pytest.approx(3.0, abs=1e-6)
    with pytest.raises(MeasureError):
        crossing(t, y, 2.0, 0.0)


# ----------------------------------------------------------------------------
# Codes in the model bench's logs
# ----------------------------------------------------------------------------

LOG_OF_CODES = """\
Circuit: LEPIF model fit: filter
trim_code = 3.200000e+01
No. of Data Rows : 801
trim_code = 0.000000e+00
No. of Data Rows : 801
trim_code = 6.300000e+01
"""


def test_trim_codes_read_in_order():
    assert trim_codes(LOG_OF_CODES) == [32, 0, 63]
    check_codes(LOG_OF_CODES, (32, 0, 63), "filter")


def test_check_codes_catches_a_code_that_did_not_take():
    stuck = LOG_OF_CODES.replace("0.000000e+00", "3.200000e+01")
    with pytest.raises(BenchError, match="32, 32, 63"):
        check_codes(stuck, (32, 0, 63), "filter")
    with pytest.raises(BenchError):
        check_codes(LOG_OF_CODES, (32, 63, 0), "filter")


def test_check_codes_needs_every_code():
    with pytest.raises(BenchError, match="none"):
        check_codes("Circuit: LEPIF model fit: filter\n", (32, 0, 63), "filter")
    with pytest.raises(BenchError):
        check_codes(LOG_OF_CODES.replace("trim_code = 6.300000e+01\n", ""), (32, 0, 63), "filter")


def test_trim_codes_rejects_garbled_values():
    with pytest.raises(BenchError, match="not a number"):
        trim_codes("trim_code = nan\n")
    with pytest.raises(BenchError, match="not a code"):
        trim_codes("trim_code = 3.150000e+01\n")
    with pytest.raises(BenchError, match="not a code"):
        trim_codes("trim_code = 6.400000e+01\n")
