# ============================================================================
# test_measure.py  known-answer tests for the waveform measurements
# ============================================================================

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lepif.measure import (MeasureError, average, f3db, gain_at, gain_ratio, ideal_lowpass,
                           phase_margin, read_wrdata, rms_error_pct, settling_time,
                           step_settling, thd_db, tian_loop_gain, wakeup_settling)

CASES = Path(__file__).parent / "cases" / "measure"

VREF     = 0.8
R1       = 10e3
R2_TOTAL = 1050.0
C1       = 15.9e-12
TAU      = R1 * C1
GAIN     = R1 / R2_TOTAL
LN100    = math.log(100)


def jittered_grid(start, stop, count, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, count - 1)
    return start + (stop - start) * np.concatenate(([0.0], np.cumsum(steps))) / steps.sum()


def wrdata_text(names, columns, digits=8):
    header = "".join(f" {name:<{digits + 7}}" for name in names) + "\n"
    rows = "".join("".join(f"{value: .{digits}e} " for value in row) + "\n"
                   for row in np.column_stack(columns))
    return header + rows


# ----------------------------------------------------------------------------
# wrdata reader
# ----------------------------------------------------------------------------

def test_read_wrdata_transient_case():
    data = read_wrdata(CASES / "rc_tran.txt")
    assert list(data) == ["time", "v(in)", "v(out)", "i(v1)"]
    assert all(vector.dtype == float and vector.size == 70 for vector in data.values())
    assert data["time"][0] == 0 and data["time"][-1] == pytest.approx(400e-9)

    # V1 delivers the resistor current, so i(v1) is negative
    resistor = (data["v(in)"] - data["v(out)"]) / 1e3
    assert np.allclose(data["i(v1)"], -resistor, rtol=0, atol=1e-10)
    assert data["i(v1)"].min() < -0.5e-3
    assert data["v(out)"][-1] == pytest.approx(1 - math.exp(-(400e-9 - 10.5e-9) / 100e-9), abs=2e-3)


def test_read_wrdata_ac_case():
    data = read_wrdata(CASES / "rc_ac.txt")
    assert list(data) == ["frequency", "v(out)", "vdb(out)", "v(in)"]
    assert data["frequency"].dtype == float and data["vdb(out)"].dtype == float
    assert data["v(out)"].dtype == complex and data["v(in)"].dtype == complex

    response = 1 / (1 + 2j * np.pi * data["frequency"] * 1e3 * 100e-12)
    assert np.allclose(data["v(out)"], response, rtol=0, atol=1e-7)
    assert data["v(out)"][-1].imag < 0
    assert np.allclose(data["vdb(out)"], 20 * np.log10(np.abs(response)), rtol=0, atol=1e-6)
    assert np.all(data["v(in)"] == 1)


def test_read_wrdata_long_and_spaced_names(tmp_path):
    time = np.array([0.0, 1e-9, 2e-9])
    names = ["time", "v(out) - v(in)", "v(xlepif.xamp.vout1)", "v(a)", "v(a)", "i(v1)"]
    columns = [time, [1.0, 2.0, 3.0], [4.0, 5.0, 6.0], [0.1, 0.2, 0.3], [-0.4, -0.5, -0.6], [7.0, 8.0, 9.0]]
    for digits in (8, 15):
        path = tmp_path / f"names{digits}.txt"
        path.write_text(wrdata_text(names, columns, digits))
        data = read_wrdata(path)
        assert list(data) == ["time", "v(out) - v(in)", "v(xlepif.xamp.vout1)", "v(a)", "i(v1)"]
        assert np.array_equal(data["v(out) - v(in)"], [1.0, 2.0, 3.0])
        assert np.array_equal(data["v(xlepif.xamp.vout1)"], [4.0, 5.0, 6.0])
        assert np.allclose(data["v(a)"], [0.1 - 0.4j, 0.2 - 0.5j, 0.3 - 0.6j])
        assert np.array_equal(data["i(v1)"], [7.0, 8.0, 9.0])


def test_read_wrdata_decreasing_sweep(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(wrdata_text(["v-sweep", "v(out)"], [[0.9, 0.7], [0.2, 1.4]]))
    assert np.array_equal(read_wrdata(path)["v-sweep"], [0.9, 0.7])


GOOD = wrdata_text(["time", "v(out)"], [[0.0, 1e-9, 2e-9], [0.8, 0.9, 1.0]])


@pytest.mark.parametrize("text", [
    "",
    GOOD.splitlines(keepends=True)[0],
    GOOD[:-8],
    GOOD[:-1],
    GOOD.replace(" 9.00000000e-01", " 9.00000000e-01  1.00000000e+00"),
    GOOD.replace(" 9.00000000e-01", ""),
    GOOD.replace(" 9.00000000e-01", " nan           "),
    GOOD.replace(" 9.00000000e-01", " 9.0000000x-01"),
    GOOD.replace(" 2.00000000e-09", " 1.00000000e-09"),
    "".join(GOOD.splitlines(keepends=True)[1:]),
    GOOD + GOOD,
    wrdata_text(["time", "v(out)", "time", "v(in)"], [[0.0, 1e-9], [1.0, 2.0], [0.0, 1e-9], [3.0, 4.0]]),
    wrdata_text(["time"], [[0.0, 1e-9]]),
    wrdata_text(["frequency", "v(out)"], [[1e3, 1e4], [1.0, 0.5], [0.0, -0.1]]),
], ids=["empty", "header-only", "cut-row", "no-newline", "extra-column", "missing-column", "nan",
        "garbled-number", "repeated-time", "no-header", "appended", "no-singlescale", "no-vectors",
        "one-name-complex"])
def test_read_wrdata_rejects_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt")


# ----------------------------------------------------------------------------
# Averages and settling
# ----------------------------------------------------------------------------

def test_average_is_time_weighted():
    t = np.array([0.0, 1.0, 2.0, 3.0, 10.0])
    y = np.array([0.0, 0.0, 10.0, 0.0, 0.0])
    assert average(t, y, 0.0, 10.0) == pytest.approx(1.0, rel=1e-12)
    assert average(t, y, 0.5, 2.5) == pytest.approx(4.375, rel=1e-12)


def test_average_of_a_line_between_samples():
    t = jittered_grid(0.0, 1e-6, 101)
    y = 3e6 * t + 1.0
    assert average(t, y, 0.123e-6, 0.777e-6) == pytest.approx(1.0 + 3e6 * 0.45e-6, rel=1e-12)


@pytest.mark.parametrize("t, y, window", [
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], (-0.5, 1.0)),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], (1.0, 2.5)),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], (1.5, 0.5)),
    ([0.0, 1.0, 2.0], [1.0, math.nan, 1.0], (0.0, 2.0)),
    ([0.0, 1.0, 2.0], [1.0, 1.0], (0.0, 2.0)),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], (0.0, 1.0)),
    ([], [], (0.0, 1.0)),
    ([0.0, 1.0, 2.0], ["a", "b", "c"], (0.0, 1.0)),
])
def test_average_rejects_bad_input(t, y, window):
    with pytest.raises(MeasureError):
        average(t, y, *window)


def test_settling_time_interpolates_the_crossing():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 0.5, 1.0, 1.0])
    assert settling_time(t, y, 0.0, 1.0, 0.1) == pytest.approx(1.8, rel=1e-12)
    assert settling_time(t, y, 0.5, 1.0, 0.1) == pytest.approx(1.3, rel=1e-12)


@pytest.mark.parametrize("y, expected", [
    ([0.0, 1.5, 1.0, 1.0, 0.85, 1.0, 1.0], 4.0 + 0.05 / 0.15),
    ([0.0, 0.85, 1.0, 1.0, 1.5, 1.0, 1.0], 4.0 + 0.4 / 0.5),
    ([0.0, 0.5, 1.0, 1.0, 1.15, 1.0, 1.0], 4.0 + 0.05 / 0.15),
    ([0.0, 1.15, 1.0, 1.0, 0.5, 1.0, 1.0], 4.0 + 0.4 / 0.5),
])
def test_settling_time_takes_the_last_exit(y, expected):
    t = np.arange(7.0)
    assert settling_time(t, y, 0.0, 1.0, 0.1) == pytest.approx(expected, rel=1e-12)


def test_settling_time_of_exponentials():
    t = jittered_grid(0.0, 10 * TAU, 20001)
    rising = 1 - np.exp(-t / TAU)
    falling = np.exp(-t / TAU)
    assert settling_time(t, rising, 0.0, 1.0, 0.01) == pytest.approx(LN100 * TAU, rel=1e-5)
    assert settling_time(t, falling, 0.0, 0.0, 0.01) == pytest.approx(LN100 * TAU, rel=1e-5)
    assert settling_time(t, falling, 0.0, 0.0, 0.1) == pytest.approx(math.log(10) * TAU, rel=1e-5)


def test_settling_time_edges():
    t = np.arange(4.0)
    assert settling_time(t, [1.0, 1.05, 0.95, 1.0], 0.0, 1.0, 0.1) == 0.0
    assert settling_time(t, [1.0, 1.0, 1.0, 1.2], 0.0, 1.0, 0.1) == math.inf
    with pytest.raises(MeasureError):
        settling_time(t, [1.0, 1.0, 1.0, 1.0], 0.0, 1.0, 0.0)
    with pytest.raises(MeasureError):
        settling_time(t, [1.0, 1.0, 1.0, 1.0], 3.0, 1.0, 0.1)
    with pytest.raises(MeasureError):
        settling_time(t, [1.0, 1.0, math.nan, 1.0], 0.0, 1.0, 0.1)


def output_step(start, step, t_step=1e-6, stop=3e-6, count=30001, clip=None):
    t = jittered_grid(0.0, stop, count)
    rise = np.where(t > t_step, 1 - np.exp(-(t - t_step) / TAU), 0.0)
    y = start + step * rise
    if clip is not None:
        y = np.minimum(y, clip) if step > 0 else np.maximum(y, clip)
    return t, y


@pytest.mark.parametrize("start, step", [(0.4, 0.8), (1.2, -0.8)])
def test_step_settling_rising_and_falling(start, step):
    t, y = output_step(start, step)
    settle, ratio = step_settling(t, y, 1e-6, step)
    assert settle == pytest.approx(LN100 * TAU, rel=1e-4)
    assert ratio == pytest.approx(1.0, abs=1e-4)


def test_step_settling_follows_the_start_level():
    t, y = output_step(0.4, 0.8)
    settle, ratio = step_settling(t, y + 0.02, 1e-6, 0.8)
    assert settle == pytest.approx(LN100 * TAU, rel=1e-4)
    assert ratio == pytest.approx(1.0, abs=1e-4)


def test_step_settling_wrong_sign_never_settles():
    t, y = output_step(0.4, 0.8)
    settle, ratio = step_settling(t, y, 1e-6, -0.8)
    assert settle == math.inf
    assert ratio == pytest.approx(-1.0, abs=1e-4)


@pytest.mark.parametrize("start, step, clip", [(0.4, 0.8, 1.1), (1.2, -0.8, 0.5)])
def test_step_settling_clipped(start, step, clip):
    t, y = output_step(start, step, clip=clip)
    settle, ratio = step_settling(t, y, 1e-6, step)
    assert settle == math.inf
    assert ratio == pytest.approx(0.875, abs=1e-4)


def test_step_settling_gain_error_never_settles():
    t, y = output_step(0.4, 0.8 * 1.03)
    settle, ratio = step_settling(t, y, 1e-6, 0.8)
    assert settle == math.inf
    assert ratio == pytest.approx(1.03, abs=1e-4)


def test_step_settling_rejects_bad_windows():
    t, y = output_step(0.4, 0.8)
    with pytest.raises(MeasureError):
        step_settling(t, y, 20e-9, 0.8, start_window=50e-9)
    with pytest.raises(MeasureError):
        step_settling(t, y, 2.9e-6, 0.8, final_window=200e-9)
    with pytest.raises(MeasureError):
        step_settling(t, y, 1e-6, 0.0)


def wakeup(final, start=VREF, t_release=1e-6, stop=6e-6, count=40001):
    t = jittered_grid(0.0, stop, count)
    approach = np.where(t > t_release, np.exp(-(t - t_release) / TAU), 1.0)
    return t, final - (final - start) * approach


@pytest.mark.parametrize("final", [VREF + 0.381, VREF - 0.381])
def test_wakeup_settling_rising_and_falling(final):
    t, y = wakeup(final)
    assert wakeup_settling(t, y, 1e-6, VREF) == pytest.approx(LN100 * TAU, rel=1e-4)


@pytest.mark.parametrize("final", [VREF + 0.381, VREF - 0.381])
def test_wakeup_settling_with_offset(final):
    # an offset of the part moves its final value, and the band follows it
    t, y = wakeup(final + 0.02)
    assert wakeup_settling(t, y, 1e-6, VREF) == pytest.approx(LN100 * TAU, rel=1e-4)

    # the same offset on the whole waveform keeps the swing and widens or
    # narrows the band by (swing + 20 mV) / swing
    t, y = wakeup(final)
    swing = abs(final - VREF)
    band = 0.01 * abs(final + 0.02 - VREF)
    shifted = wakeup_settling(t, y + 0.02, 1e-6, VREF)
    assert shifted == pytest.approx(TAU * math.log(swing / band), rel=1e-4)
    assert shifted == pytest.approx(LN100 * TAU, rel=0.015)


@pytest.mark.parametrize("t_release", [1e-6, 2.5e-6])
def test_wakeup_settling_ignores_what_precedes_release(t_release):
    # a late bias: VOUT wanders far from both levels before the timing starts
    t, y = wakeup(VREF - 0.381, t_release=t_release, stop=t_release + 4.5e-6)
    wander = np.where(t < t_release, VREF - 0.5 * np.sin(np.pi * t / t_release), y)
    assert wakeup_settling(t, wander, t_release, VREF) == pytest.approx(LN100 * TAU, rel=1e-4)


def test_wakeup_settling_rejects_unsettled_and_short_records():
    t, y = wakeup(VREF + 0.381)
    ringing = y + 0.01 * np.sin(2 * np.pi * 5e6 * t)
    with pytest.raises(MeasureError, match="not settled"):
        wakeup_settling(t, ringing, 1e-6, VREF)
    with pytest.raises(MeasureError):
        wakeup_settling(t, y, 2.5e-6, VREF)
    with pytest.raises(MeasureError):
        wakeup_settling(t, np.full_like(t, VREF), 1e-6, VREF)
    with pytest.raises(MeasureError):
        wakeup_settling(t, y[:-1], 1e-6, VREF)


# ----------------------------------------------------------------------------
# Frequency response and DC gain
# ----------------------------------------------------------------------------

def lowpass_response(corner=1e6, points_per_decade=20):
    freq = np.logspace(3, 9, 6 * points_per_decade + 1)
    return freq, -GAIN / (1 + 1j * freq / corner)


def test_f3db_of_first_order_lowpass():
    freq, h = lowpass_response()
    assert f3db(freq, h) == pytest.approx(1e6, rel=2e-3)
    assert f3db(freq, np.abs(h)) == pytest.approx(1e6, rel=2e-3)
    freq, h = lowpass_response(corner=2e6)
    assert f3db(freq, h) == pytest.approx(2e6, rel=2e-3)


@pytest.mark.parametrize("levels, expected", [
    ([1.0, 1.0, 0.5, 1.0, 0.6, 0.3], 10 ** (1 + (-3.0103 + 0.0) / (20 * math.log10(0.5)))),
    ([1.0, 1.0, 0.6, 1.0, 0.5, 0.3], 10 ** (1 + (-3.0103 + 0.0) / (20 * math.log10(0.6)))),
])
def test_f3db_takes_the_first_crossing(levels, expected):
    freq = np.logspace(0, 5, 6)
    assert f3db(freq, levels) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("freq, h", [
    (np.logspace(3, 5, 5), np.ones(5)),
    (np.logspace(3, 5, 5)[::-1], np.linspace(1, 0.1, 5)),
    (np.linspace(0, 1e5, 5), np.linspace(1, 0.1, 5)),
    (np.logspace(3, 5, 5), [1.0, 0.9, math.nan, 0.5, 0.1]),
    (np.logspace(3, 5, 5), np.linspace(1, 0.1, 4)),
])
def test_f3db_rejects_bad_input(freq, h):
    with pytest.raises(MeasureError):
        f3db(freq, h)


def test_gain_at_interpolates_log_log():
    freq = np.logspace(3, 9, 7)
    assert gain_at(freq, 1e6 / freq, 3.3e5) == pytest.approx(1e6 / 3.3e5, rel=1e-12)
    freq, h = lowpass_response()
    assert gain_at(freq, h, 1e3) == pytest.approx(GAIN, rel=1e-6)
    assert gain_at(freq, h, 1e6) == pytest.approx(GAIN / math.sqrt(2), rel=1e-3)
    with pytest.raises(MeasureError):
        gain_at(freq, h, 2e9)


def inverting(vin, slope):
    return VREF + slope * (vin - VREF)


@pytest.mark.parametrize("low, high", [(0.76, 0.84), (0.84, 0.76)])
def test_gain_ratio(low, high):
    exact = gain_ratio(low, inverting(low, -GAIN), high, inverting(high, -GAIN), R1, R2_TOTAL)
    assert exact == pytest.approx(1.0, rel=1e-12)
    double = gain_ratio(low, inverting(low, -2 * GAIN), high, inverting(high, -2 * GAIN), R1, R2_TOTAL)
    assert double == pytest.approx(2.0, rel=1e-12)
    follower = gain_ratio(low, inverting(low, 9.52), high, inverting(high, 9.52), R1, R2_TOTAL)
    assert follower == pytest.approx(-1.0, abs=1e-3)
    assert follower < 0.99


def test_gain_ratio_rejects_bad_input():
    with pytest.raises(MeasureError):
        gain_ratio(0.8, 0.8, 0.8, 0.7, R1, R2_TOTAL)
    with pytest.raises(MeasureError):
        gain_ratio(0.76, math.nan, 0.84, 0.0, R1, R2_TOTAL)
    with pytest.raises(MeasureError):
        gain_ratio(0.76, 1.2, 0.84, 0.4, R1, 0.0)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

LOOP = {
    "a0":   3000.0,
    "pole": 2 * np.pi * 50e3,
    "ro":   2e3,
    "rl":   20e3,
    "cl":   3e-12,
    "cb":   1e-12,
    "r1":   R1,
    "c1":   C1,
    "rx":   R2_TOTAL,
    "cx":   0.8e-12,
}


def loop_elements(s):
    amplifier = LOOP["a0"] / (1 + s / LOOP["pole"])
    load = 1 / LOOP["rl"] + s * LOOP["cl"]
    feedback = 1 / (1 / LOOP["r1"] + s * LOOP["c1"])
    shunt = 1 / (1 / LOOP["rx"] + s * LOOP["cx"])
    return amplifier, load, feedback, shunt


def loop_return_ratio(s):
    amplifier, load, feedback, shunt = loop_elements(s)
    conductance = 1 / LOOP["ro"]
    into_b = s * LOOP["cb"] + 1 / (feedback + shunt)
    return amplifier * conductance / (conductance + load + into_b) * shunt / (feedback + shunt)


def loop_probe_runs(s):
    # nodal analysis, unknowns v(a), v(b), v(x) and i(vprobe) from a to b
    amplifier, load, feedback, shunt = loop_elements(s)
    conductance = 1 / LOOP["ro"]
    matrix = np.array([
        [conductance + load, 0, amplifier * conductance, 1],
        [0, s * LOOP["cb"] + 1 / feedback, -1 / feedback, -1],
        [0, -1 / feedback, 1 / feedback + 1 / shunt, 0],
        [1, -1, 0, 0],
    ], dtype=complex)
    first = np.linalg.solve(matrix, [0, 0, 0, 1])
    second = np.linalg.solve(matrix, [0, 1, 0, 0])
    return first[1], first[3], second[1], second[3]


def test_tian_matches_return_ratio_of_synthetic_loop():
    freq = np.logspace(2, 10, 81)
    runs = np.array([loop_probe_runs(2j * np.pi * f) for f in freq]).T
    loop = tian_loop_gain(*runs)
    expected = np.array([loop_return_ratio(2j * np.pi * f) for f in freq])
    assert np.max(np.abs(loop / expected - 1)) < 1e-6
    assert loop[0].real > 100 and abs(loop[0].imag) < 0.1 * loop[0].real


def test_tian_of_a_general_two_port():
    rng = np.random.default_rng(3)
    for _ in range(5):
        admittance = rng.normal(size=(2, 2)) + 1j * rng.normal(size=(2, 2))
        matrix = np.zeros((3, 3), dtype=complex)
        matrix[:2, :2] = admittance
        matrix[:2, 2] = [1, -1]
        matrix[2, :2] = [1, -1]
        first = np.linalg.solve(matrix, [0, 0, 1])
        second = np.linalg.solve(matrix, [0, 1, 0])
        loop = tian_loop_gain([first[1]], [first[2]], [second[1]], [second[2]])
        expected = (admittance[0, 1] + admittance[1, 0]) / (admittance[0, 0] + admittance[1, 1])
        assert loop[0] == pytest.approx(expected, rel=1e-9)


def test_tian_matches_return_ratio_in_ngspice(tmp_path):
    shutil.copy(CASES / "tian_loop.cir", tmp_path)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
    subprocess.run(["ngspice", "-b", "tian_loop.cir"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    first = read_wrdata(tmp_path / "tian_run1.txt")
    second = read_wrdata(tmp_path / "tian_run2.txt")
    loop = tian_loop_gain(first["v(b)"], first["i(vprobe)"], second["v(b)"], second["i(vprobe)"])

    s = 2j * np.pi * first["frequency"]
    conductance = 1 / 5e3
    load = 1 / 20e3 + s * 2e-12
    feedback = 1 / (1 / 10e3 + s * 15.9e-12)
    shunt = 1 / (1 / 1.05e3 + s * 0.5e-12)
    into_b = s * 1e-12 + 1 / (feedback + shunt)
    expected = 1000 * conductance / (conductance + load + into_b) * shunt / (feedback + shunt)
    assert np.max(np.abs(loop / expected - 1)) < 1e-6


def test_tian_rejects_bad_input():
    with pytest.raises(MeasureError):
        tian_loop_gain([1.0, 2.0], [1.0], [1.0, 2.0], [1.0, 2.0])
    with pytest.raises(MeasureError):
        tian_loop_gain([1.0], [complex(math.nan, 0)], [1.0], [1.0])
    with pytest.raises(MeasureError):
        tian_loop_gain([], [], [], [])


def two_pole_loop(second_pole, a0=1000.0, first_pole=1e3):
    freq = np.logspace(0, 9, 9 * 50 + 1)
    s = 2j * np.pi * freq
    loop = a0 / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))

    # exact crossing from |T|^2 = 1, a quadratic in w^2
    p1, p2 = 2 * np.pi * first_pole, 2 * np.pi * second_pole
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(omega / p1) + math.atan(omega / p2))
    return freq, loop, margin, omega / (2 * np.pi)


@pytest.mark.parametrize("second_pole, nominal", [(1.005e6, 52), (3.874e6, 76)])
def test_phase_margin_of_two_pole_loop(second_pole, nominal):
    freq, loop, margin, crossing = two_pole_loop(second_pole)
    assert margin == pytest.approx(nominal, abs=0.1)
    measured, measured_crossing = phase_margin(freq, loop)
    assert measured == pytest.approx(margin, abs=0.5)
    assert measured_crossing == pytest.approx(crossing, rel=0.01)


def test_phase_margin_rejects_sign_flip():
    freq, loop, _, _ = two_pole_loop(1.005e6)
    with pytest.raises(MeasureError):
        phase_margin(freq, -loop)


@pytest.mark.parametrize("phases, expected", [((-100.0, -140.0), 40.0), ((-140.0, -100.0), 80.0)])
def test_phase_margin_takes_the_last_downward_crossing(phases, expected):
    freq = np.logspace(0, 8, 9)
    magnitude = np.array([100.0, 10.0, 0.1, 0.1, 10.0, 10.0, 0.1, 0.01, 0.01])
    phase = np.array([0.0, -60.0, phases[0] - 20, -150.0, -120.0, -80.0, phases[1] - 20, -170.0, -175.0])
    phase[1], phase[5] = 2 * phases[0] - phase[2], 2 * phases[1] - phase[6]
    loop = magnitude * np.exp(1j * np.radians(phase))
    margin, crossing = phase_margin(freq, loop)
    assert margin == pytest.approx(expected, abs=1e-9)
    assert crossing == pytest.approx(10 ** 5.5, rel=1e-9)


@pytest.mark.parametrize("loop", [
    [10.0, 5.0, 2.0, 1.5],
    [10.0, 5.0, 0.5],
    [10.0, complex(math.nan, 0), 0.5, 0.1],
    [10.0, 0.0, 0.5, 0.1],
])
def test_phase_margin_rejects_bad_input(loop):
    with pytest.raises(MeasureError):
        phase_margin(np.logspace(0, 3, 4), loop)


# ----------------------------------------------------------------------------
# Comparison with the ideal filter
# ----------------------------------------------------------------------------

def test_ideal_lowpass_is_exact_for_a_ramp():
    t = np.linspace(0.0, 10 * TAU, 21)
    vin = VREF + 1e5 * t
    out = ideal_lowpass(t, vin, VREF, R1, R2_TOTAL, C1, v0=VREF)
    expected = VREF - GAIN * 1e5 * (t - TAU * (1 - np.exp(-t / TAU)))
    assert np.allclose(out, expected, rtol=0, atol=1e-12)


def test_ideal_lowpass_step_and_initial_state():
    t = np.concatenate(([0.0], 1e-15 + jittered_grid(0.0, 10 * TAU, 2001)))
    vin = np.where(t > 0, VREF + 0.04, VREF + 0.01)
    out = ideal_lowpass(t, vin, VREF, R1, R2_TOTAL, C1)
    expected = VREF - GAIN * (0.04 - 0.03 * np.exp(-t / TAU))
    assert np.allclose(out, expected, rtol=0, atol=1e-9)

    held = ideal_lowpass(t, np.full_like(t, VREF + 0.01), VREF, R1, R2_TOTAL, C1, v0=VREF)
    assert np.allclose(held, VREF - GAIN * 0.01 * (1 - np.exp(-t / TAU)), rtol=0, atol=1e-9)


def test_ideal_lowpass_sine_steady_state():
    frequency = 1e6
    t = jittered_grid(0.0, 40 * TAU, 60001)
    out = ideal_lowpass(t, VREF + 0.02 * np.sin(2 * np.pi * frequency * t), VREF, R1, R2_TOTAL, C1)
    response = -GAIN / (1 + 2j * np.pi * frequency * TAU)
    expected = VREF + 0.02 * np.abs(response) * np.sin(2 * np.pi * frequency * t + np.angle(response))
    late = t > 25 * TAU
    assert np.max(np.abs(out[late] - expected[late])) < 1e-4 * 0.02 * abs(response)


def two_tone_record(count=80001):
    t = jittered_grid(0.0, 50 * TAU, count)
    vin = VREF + 0.015 * np.sin(2 * np.pi * 1e6 * t) + 0.01 * np.sin(2 * np.pi * 3e5 * t + 0.3)
    return t, vin


WINDOW = (20 * TAU, 20 * TAU + 10e-6 / 3)


def test_rms_error_of_the_ideal_is_zero():
    t, vin = two_tone_record()
    ideal = ideal_lowpass(t, vin, VREF, R1, R2_TOTAL, C1)
    assert rms_error_pct(t, vin, ideal, VREF, R1, R2_TOTAL, C1, *WINDOW) < 1e-9


def test_rms_error_of_gain_and_inversion():
    t, vin = two_tone_record()
    ideal = ideal_lowpass(t, vin, VREF, R1, R2_TOTAL, C1)
    high = VREF + 1.03 * (ideal - VREF) + 0.01
    inverted = VREF - (ideal - VREF)
    assert rms_error_pct(t, vin, high, VREF, R1, R2_TOTAL, C1, *WINDOW) == pytest.approx(3.0, rel=1e-6)
    assert rms_error_pct(t, vin, inverted, VREF, R1, R2_TOTAL, C1, *WINDOW) == pytest.approx(200.0, rel=1e-6)


def single_tone(frequency=1e6):
    t = jittered_grid(0.0, 40 * TAU, 60001)
    return t, VREF + 0.02 * np.sin(2 * np.pi * frequency * t)


TONE_WINDOW = (20 * TAU, 20 * TAU + 3e-6)


def test_rms_error_of_a_corner_10_percent_high():
    t, vin = single_tone()
    fast = ideal_lowpass(t, vin, VREF, R1, R2_TOTAL, C1 / 1.1)
    s_tau = 2j * np.pi * 1e6 * TAU
    expected = 100 * abs((1 + s_tau) / (1 + s_tau / 1.1) - 1)
    assert expected == pytest.approx(6.723, abs=1e-3)
    measured = rms_error_pct(t, vin, fast, VREF, R1, R2_TOTAL, C1, *TONE_WINDOW)
    assert measured == pytest.approx(expected, rel=1e-3)


def test_rms_error_of_a_delayed_output():
    t, vin = single_tone()
    ideal = ideal_lowpass(t, vin, VREF, R1, R2_TOTAL, C1)
    delayed = np.interp(t - 10e-9, t, ideal)
    expected = 100 * 2 * math.sin(math.pi * 1e6 * 10e-9)
    measured = rms_error_pct(t, vin, delayed, VREF, R1, R2_TOTAL, C1, *TONE_WINDOW)
    assert measured == pytest.approx(expected, rel=1e-3)


def test_rms_error_rejects_bad_input():
    t, vin = single_tone()
    ideal = ideal_lowpass(t, vin, VREF, R1, R2_TOTAL, C1)
    with pytest.raises(MeasureError):
        rms_error_pct(t, vin, ideal, VREF, R1, R2_TOTAL, C1, 20 * TAU, 50 * TAU)
    with pytest.raises(MeasureError):
        rms_error_pct(t, vin, ideal[:-1], VREF, R1, R2_TOTAL, C1, *TONE_WINDOW)
    with pytest.raises(MeasureError):
        rms_error_pct(t, vin, np.where(t > TAU, math.nan, ideal), VREF, R1, R2_TOTAL, C1, *TONE_WINDOW)
    flat = np.full_like(t, VREF)
    with pytest.raises(MeasureError):
        rms_error_pct(t, flat, flat, VREF, R1, R2_TOTAL, C1, *TONE_WINDOW)


# ----------------------------------------------------------------------------
# Distortion
# ----------------------------------------------------------------------------

def tone(harmonics, f0=100e3, periods=12, offset=0.8, count=40001):
    t = jittered_grid(0.0, periods / f0, count)
    y = offset + 0.4 * np.sin(2 * np.pi * f0 * t)
    for order, level in harmonics.items():
        y += 0.4 * level * np.sin(2 * np.pi * order * f0 * t + 0.7 * order)
    return t, y


@pytest.mark.parametrize("offset", [0.0, 0.8])
def test_thd_of_second_and_third_harmonic(offset):
    t, y = tone({2: 0.01, 3: 0.005}, offset=offset)
    assert thd_db(t, y, 100e3, 10) == pytest.approx(20 * math.log10(math.sqrt(1e-4 + 2.5e-5)), abs=0.2)
    t, y = tone({2: 0.02}, offset=offset)
    assert thd_db(t, y, 100e3, 10) == pytest.approx(20 * math.log10(0.02), abs=0.2)


def test_thd_of_pure_sine_and_high_harmonic():
    t, y = tone({}, count=120001)
    assert thd_db(t, y, 100e3, 10) < -100
    t, y = tone({10: 0.01}, count=120001)
    assert thd_db(t, y, 100e3, 10) < -70


def test_thd_rejects_bad_input():
    t, y = tone({2: 0.01})
    with pytest.raises(MeasureError):
        thd_db(t, y, 100e3, 13)
    with pytest.raises(MeasureError):
        thd_db(t, y, 100e3, 2.5)
    with pytest.raises(MeasureError):
        thd_db(t, y, 0.0, 10)
    with pytest.raises(MeasureError):
        thd_db(t[::-1], y, 100e3, 10)
