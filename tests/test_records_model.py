# ============================================================================
# test_records_model.py  known-answer tests for the two-tone measurement
# ============================================================================

import math

import numpy as np
import pytest

from lepif.measure import MeasureError
from lepif.records_model import peak_to_peak, two_tone

FREQ_A  = 95e3
FREQ_B  = 105e3
GRID    = 5e3
T_FROM  = 10e-6
PERIODS = 2
STOP    = T_FROM + PERIODS / GRID + 1e-6


def jittered_grid(start, stop, count, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, count - 1)
    return start + (stop - start) * np.concatenate(([0.0], np.cumsum(steps))) / steps.sum()


def tone(t, freq, amplitude, phase=0.0):
    return amplitude * np.cos(2 * math.pi * freq * t + phase)


def db(ratio):
    return 20 * math.log10(ratio)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_planted_products():
    t = np.linspace(0, STOP, 200_001)
    y = (0.8 + tone(t, FREQ_A, 0.2) + tone(t, FREQ_B, 0.2, 1.0)
         + tone(t, 2 * FREQ_A - FREQ_B, 2e-4) + tone(t, 2 * FREQ_B - FREQ_A, 2e-3, 0.3)
         + tone(t, 3 * FREQ_A, 4e-4))
    result = two_tone(t, y, FREQ_A, FREQ_B, T_FROM, PERIODS)
    assert result.amplitude_a == pytest.approx(0.2, rel=1e-4)
    assert result.amplitude_b == pytest.approx(0.2, rel=1e-4)

    # the upper product is the larger, at -40 dBc
    assert result.im3_dbc == pytest.approx(db(2e-3 / 0.2), abs=0.05)
    assert result.hd3_dbc == pytest.approx(db(4e-4 / 0.2), abs=0.05)
    assert result.floor_dbc < -100


def test_cubic_gives_textbook_im3():
    # y = x + k x^3 with two tones of A: IM3 = 3/4 k A^3 over A + 9/4 k A^3
    t = jittered_grid(0, STOP, 150_000)
    amplitude, k = 0.1, -2.0
    x = tone(t, FREQ_A, amplitude) + tone(t, FREQ_B, amplitude)
    result = two_tone(t, 0.8 + x + k * x ** 3, FREQ_A, FREQ_B, T_FROM, PERIODS)
    fundamental = amplitude + 2.25 * k * amplitude ** 3
    assert result.im3_dbc == pytest.approx(db(0.75 * abs(k) * amplitude ** 3 / abs(fundamental)), abs=0.05)
    assert result.hd3_dbc == pytest.approx(db(0.25 * abs(k) * amplitude ** 3 / abs(fundamental)), abs=0.05)


def test_im3_follows_the_weaker_tone():
    t = np.linspace(0, STOP, 200_001)
    y = tone(t, FREQ_A, 0.1) + tone(t, FREQ_B, 0.2) + tone(t, 2 * FREQ_A - FREQ_B, 1e-3)
    result = two_tone(t, y, FREQ_B, FREQ_A, T_FROM, PERIODS)
    assert result.amplitude_a == pytest.approx(0.2, rel=1e-4)
    assert result.im3_dbc == pytest.approx(-40, abs=0.05)


def test_simulator_grid_adds_no_products():
    # a fixed 2 ns step with one early breakpoint, as ngspice writes it
    t = np.concatenate(([0.0, 1e-11], 2e-9 * np.arange(1, 105_001)))
    y = 0.8 + tone(t, FREQ_A, 0.2) + tone(t, FREQ_B, 0.2, 1.0)
    result = two_tone(t, y, FREQ_A, FREQ_B, T_FROM, 1)
    assert result.im3_dbc < -200
    assert result.hd3_dbc < -200


def test_peak_to_peak():
    t = np.linspace(0, STOP, 100_001)
    y = 0.8 + tone(t, FREQ_A, 0.2) + tone(t, FREQ_B, 0.2)
    assert peak_to_peak(t, y, T_FROM, T_FROM + PERIODS / GRID) == pytest.approx(0.8, rel=1e-3)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def good_record():
    t = np.linspace(0, STOP, 50_001)
    return t, tone(t, FREQ_A, 0.2) + tone(t, FREQ_B, 0.2)


def test_garbled_samples_fail():
    t, y = good_record()
    y[1000] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        two_tone(t, y, FREQ_A, FREQ_B, T_FROM, PERIODS)
    with pytest.raises(MeasureError, match="real numbers"):
        two_tone(t, np.array(["0.1"] * t.size), FREQ_A, FREQ_B, T_FROM, PERIODS)
    with pytest.raises(MeasureError, match="samples"):
        two_tone(t, y[:-1], FREQ_A, FREQ_B, T_FROM, PERIODS)


def test_window_past_the_record_fails():
    t, y = good_record()
    with pytest.raises(MeasureError, match="not inside"):
        two_tone(t, y, FREQ_A, FREQ_B, T_FROM, PERIODS + 1)


def test_missing_tone_fails():
    t, _ = good_record()
    with pytest.raises(MeasureError, match="no tone at 105000 Hz"):
        two_tone(t, 0.8 + tone(t, FREQ_A, 0.2), FREQ_A, FREQ_B, T_FROM, PERIODS)
    with pytest.raises(MeasureError, match="no tone"):
        two_tone(t, np.full(t.size, 0.8), FREQ_A, FREQ_B, T_FROM, PERIODS)
    with pytest.raises(MeasureError, match="no tone"):
        two_tone(t, np.zeros(t.size), FREQ_A, FREQ_B, T_FROM, PERIODS)


def test_bad_frequencies_fail():
    t, y = good_record()
    with pytest.raises(MeasureError, match="whole number of hertz"):
        two_tone(t, y, 95e3 + 0.5, FREQ_B, T_FROM, PERIODS)
    with pytest.raises(MeasureError, match="same frequency"):
        two_tone(t, y, FREQ_A, FREQ_A, T_FROM, PERIODS)
    with pytest.raises(MeasureError, match="not a positive frequency"):
        two_tone(t, y, FREQ_A, 200e3, T_FROM, PERIODS)
    with pytest.raises(MeasureError, match="periods"):
        two_tone(t, y, FREQ_A, FREQ_B, T_FROM, 1.5)
