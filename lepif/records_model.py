# ==============================================================================
# records_model.py  two-tone measurement for the model records
# ==============================================================================

import math
from collections import namedtuple

import numpy as np

from lepif.measure import MeasureError, _number, _positive, _record, _window

MIN_POINTS     = 4096
PRODUCT_ORDER  = 3

TwoTone = namedtuple("TwoTone", "amplitude_a amplitude_b im3_dbc hd3_dbc floor_dbc")


def _whole_hertz(value, name):
    value = _positive(value, name)
    if abs(value - round(value)) > 1e-6 * value:
        raise MeasureError(f"{name} must be a whole number of hertz, got {value:.9g}")
    return int(round(value))


def _dbc(level, carrier):
    # an exact zero only comes from a synthetic record
    return -math.inf if level == 0 else 20 * math.log10(level / carrier)


def two_tone(t, y, freq_a, freq_b, t_from, periods):
    """Tone amplitudes and third-order products of a two-tone record.

    The window starts at t_from and holds periods whole periods of the grid
    frequency, the greatest common divisor of freq_a and freq_b in whole
    hertz, so every tone and product falls on its own FFT bin. im3_dbc is the
    larger of 2 fa - fb and 2 fb - fa over the weaker tone, and hd3_dbc the
    larger of 3 fa over fa and 3 fb over fb. floor_dbc is the median of the
    bins up to 4 fb, DC and the products of order 3 or less left out, over the
    weaker tone. A product at the floor is a bound, not a figure.
    """
    t, y = _record(t, y)
    first = _whole_hertz(freq_a, "freq_a")
    second = _whole_hertz(freq_b, "freq_b")
    if first == second:
        raise MeasureError("the two tones have the same frequency")
    low, high = sorted((first, second))
    if high >= 2 * low:
        raise MeasureError(f"2 x {low} Hz - {high} Hz is not a positive frequency")
    t_from = _number(t_from, "t_from")
    if isinstance(periods, (bool, np.bool_)) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise MeasureError(f"periods must be a positive whole number, got {periods!r}")

    grid = math.gcd(first, second)
    span = periods / grid
    _window(t, t_from, t_from + span)

    # Resample onto a power of two at least as dense as the record. A count
    # close to the record's own puts the beat of the two grids on the 5 kHz
    # grid, where it mixes the tones into the IM3 bins.
    inside = np.count_nonzero((t >= t_from) & (t <= t_from + span))
    count = MIN_POINTS
    while count < inside:
        count *= 2
    if count < 2 * (3 * high // grid * periods) + 2:
        raise MeasureError(f"{count} points cannot resolve {3 * high} Hz")
    samples = np.interp(t_from + span * np.arange(count) / count, t, y)
    spectrum = 2 * np.abs(np.fft.rfft(samples)) / count

    def bin_of(freq):
        return freq // grid * periods

    amplitude_a = spectrum[bin_of(first)]
    amplitude_b = spectrum[bin_of(second)]
    carrier = min(amplitude_a, amplitude_b)
    # rounding alone leaves about 1e-16 of the signal's own scale in every bin
    if carrier <= 1e-6 * max(amplitude_a, amplitude_b) or carrier <= 1e-9 * np.max(np.abs(samples)):
        raise MeasureError(f"no tone at {first if amplitude_a == carrier else second} Hz")

    im3 = max(spectrum[bin_of(2 * low - high)], spectrum[bin_of(2 * high - low)])
    hd3 = max(spectrum[bin_of(3 * first)] / amplitude_a, spectrum[bin_of(3 * second)] / amplitude_b)

    # floor
    products = {abs(m * first + n * second) // grid * periods
                for m in range(-PRODUCT_ORDER, PRODUCT_ORDER + 1)
                for n in range(-PRODUCT_ORDER, PRODUCT_ORDER + 1)
                if abs(m) + abs(n) <= PRODUCT_ORDER}
    band = [index for index in range(1, bin_of(4 * high) + 1) if index not in products]
    floor = float(np.median(spectrum[band]))

    return TwoTone(float(amplitude_a), float(amplitude_b), _dbc(im3, carrier),
                   _dbc(hd3, 1.0), _dbc(floor, carrier))


def peak_to_peak(t, y, t_from, t_to):
    """Peak-to-peak of y over [t_from, t_to], on the record's own samples."""
    t, y = _record(t, y)
    t_from = _number(t_from, "t_from")
    t_to = _number(t_to, "t_to")
    _window(t, t_from, t_to)
    inside = y[(t >= t_from) & (t <= t_to)]
    if inside.size < 2:
        raise MeasureError("fewer than two samples in the window")
    return float(inside.max() - inside.min())
