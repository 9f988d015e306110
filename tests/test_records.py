# ============================================================================
# test_records.py  known-answer tests for the power-down records
# ============================================================================

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from lepif import records

VREF   = 0.8
VDD    = 1.8
HELD   = 0.38
TAU    = 10e3 * 15.9e-12
DELAY  = 150e-9
LN100  = math.log(100)
RELB   = "v(xopamp.xpdctl_relb)"
START  = 1e-6
STOP   = 6.5e-6
LEFT   = 3e-3


# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------

def write_wrdata(path, vectors):
    header = "".join(f" {name:<15}" for name in vectors)
    rows = ["".join(f"{value: .8e} " for value in row) for row in np.column_stack(list(vectors.values()))]
    path.write_text("\n".join([header, *rows]) + "\n")


def edges(t, times, levels):
    # 1 ns edges centred on each switching time
    points, values = [t[0]], [levels[0]]
    for time, (before, after) in zip(times, zip(levels, levels[1:])):
        points += [time - 0.5e-9, time + 0.5e-9]
        values += [before, after]
    points.append(t[-1])
    values.append(levels[-1])
    return np.interp(t, points, values)


def glitch_record(width, tau_switch=2e-9, relb_on=True, delay=DELAY, kick=0.1):
    """C1 emptied through the switch while RELB is high, then refilled with R1 C1."""
    t = np.linspace(0.0, STOP, 13001)
    fall = START + width
    release = fall + delay if relb_on else fall
    pd = edges(t, [START, fall], [0.0, VDD, 0.0])
    relb = edges(t, [START, release], [0.0, VDD, 0.0]) if relb_on else np.zeros_like(t)

    left = HELD * math.exp(-(release - START) / tau_switch)
    draining = HELD * np.exp(-np.clip(t - START, 0, None) / tau_switch)
    refill = HELD - (HELD - left) * np.exp(-np.clip(t - release, 0, None) / TAU)
    c1 = np.where(t < release, draining, refill)

    summing = VREF + kick * np.exp(-((t - fall - 50e-9) / 10e-9) ** 2)
    return dict(t=t, vdd=np.full_like(t, VDD), pd=pd, vout=summing - c1, summing=summing, relb=relb)


def ramp_record(pd_high, tramp=10e-6, fire=None, left=0.0):
    """VDD ramped from 0.1 us; RELB follows VDD until it fires, then C1 fills with R1 C1."""
    stop = 0.1e-6 + tramp + 7e-6
    t = np.linspace(0.0, stop, 17001)
    vdd = np.interp(t, [0.0, 0.1e-6, 0.1e-6 + tramp, stop], [0.0, 0.0, VDD, VDD])
    if pd_high:
        release = 0.1e-6 + tramp + 2e-6
        pd = np.where(t < release, vdd, edges(t, [release], [VDD, 0.0]))
        fire = release + DELAY
    else:
        pd = np.zeros_like(t)
    relb = np.where(t < fire, vdd, edges(t, [fire], [VDD, 0.0]))
    c1 = np.where(t < fire, left, HELD - (HELD - left) * np.exp(-np.clip(t - fire, 0, None) / TAU))
    summing = np.full_like(t, VREF)
    return dict(t=t, vdd=vdd, pd=pd, vout=summing - c1, summing=summing, relb=relb)


def bias_ramp_record(delay=2.5e-6, follower=-2.5e-3, stop=15e-6, relb_falls=True):
    """IBIAS ramps over 10 us from PD falling; RELB falls after delay, then C1 fills with R1 C1."""
    t = np.linspace(0.0, stop, round(stop / 1e-9) + 1)
    fall = 0.5e-6
    release = fall + delay
    pd = edges(t, [fall], [VDD, 0.0])
    relb = edges(t, [release], [VDD, 0.0]) if relb_falls else np.full_like(t, VDD)
    ibias = np.interp(t, [0.0, fall, fall + 10e-6, stop], [0.0, 0.0, 10e-6, 10e-6])
    vref = np.full_like(t, VREF - 0.5e-3)
    summing = vref + follower
    c1 = np.where(t < release, LEFT, HELD - (HELD - LEFT) * np.exp(-np.clip(t - release, 0, None) / TAU))
    return dict(t=t, vdd=np.full_like(t, VDD), pd=pd, vout=summing - c1, vref=vref, summing=summing, relb=relb,
                ibias=ibias)


def in_range_time(tramp):
    return 0.1e-6 + tramp * (records.VDD_MIN - 1e-3) / VDD


def write_record(path, record, supply="v(vdd)"):
    write_wrdata(path, {"time": record["t"], supply: record["vdd"], "v(pd)": record["pd"],
                        "v(vout)": record["vout"], "v(sum)": record["summing"], RELB: record["relb"]})


def glitch_folder(folder, widths=records.PD_WIDTHS_NS, **options):
    for width in widths:
        write_record(folder / f"pd_glitch_{width}.txt", glitch_record(width * 1e-9, **options))
    return folder


def bias_ramp_folder(folder, **options):
    record = bias_ramp_record(**options)
    write_wrdata(folder / "bias_ramp.txt",
                 {"time": record["t"], "v(vdd)": record["vdd"], "v(pd)": record["pd"], "v(vout)": record["vout"],
                  "v(vref)": record["vref"], "v(sum)": record["summing"], RELB: record["relb"],
                  "i(vib)": record["ibias"]})
    return folder


def ramp_folder(folder):
    cases = {"high_10us": ramp_record(True, 10e-6), "high_1us": ramp_record(True, 1e-6),
             "low_10us": ramp_record(False, 10e-6, fire=7e-6, left=0.15),
             "low_1us": ramp_record(False, 1e-6, fire=1.1e-6)}
    for case, record in cases.items():
        write_record(folder / f"supply_ramp_{case}.txt", record, supply="v(vdda)")
    return folder


def printed(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_crossings_interpolate_each_direction():
    t = np.linspace(0.0, 4.0, 5)
    y = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert records.crossings(t, y, 0.5, +1) == pytest.approx([0.25, 2.25])
    assert records.crossings(t, y, 0.5, -1) == pytest.approx([1.75, 3.75])


def test_crossings_against_a_moving_level():
    t = np.linspace(0.0, 1.0, 11)
    assert records.crossings(t, t, 1.0 - t, +1) == pytest.approx([0.5])


# ----------------------------------------------------------------------------
# Short PD pulse
# ----------------------------------------------------------------------------

def test_glitch_known_answers():
    width = 6e-9
    figures = records.glitch(**glitch_record(width))
    assert figures["vc1_pd_mv"] == pytest.approx(HELD * math.exp(-width / 2e-9) * 1e3, rel=0.02)
    assert figures["release_delay_ns"] == pytest.approx(DELAY * 1e9, abs=0.5)
    assert figures["vc1_release_mv"] < 1e-3
    assert figures["relb_peak_pct"] == pytest.approx(100, abs=0.1)
    assert figures["recovery_us"] == pytest.approx((DELAY + TAU * LN100) * 1e6, rel=0.01)
    assert figures["range_mv"] == pytest.approx((VREF - HELD - 0.28) * 1e3, abs=0.5)


@pytest.mark.parametrize("kick, margin", [(0.1, (VREF - HELD - 0.28) * 1e3), (1.4, (VDD - 0.3 - VREF - 1.4) * 1e3)])
def test_glitch_output_range(kick, margin):
    figures = records.glitch(**glitch_record(20e-9, kick=kick))
    assert figures["range_mv"] == pytest.approx(margin, abs=1)


def test_glitch_without_relb_recovers_from_a_partial_discharge():
    width = 2e-9
    figures = records.glitch(**glitch_record(width, relb_on=False))
    left = HELD * math.exp(-width / 2e-9)
    assert "release_delay_ns" not in figures
    assert figures["relb_peak_pct"] == 0
    assert figures["vc1_pd_mv"] == pytest.approx(left * 1e3, rel=0.02)
    expected = TAU * math.log((HELD - left) / (0.01 * HELD))
    assert figures["recovery_us"] == pytest.approx(expected * 1e6, rel=0.01)
    assert not records.resets(figures, DELAY * 1e9)


def test_glitch_rejects_a_record_without_a_pulse():
    record = glitch_record(20e-9)
    record["pd"] = np.zeros_like(record["t"])
    with pytest.raises(records.RecordError, match="never rises"):
        records.glitch(**record)


def test_glitch_rejects_relb_stuck_high():
    record = glitch_record(20e-9)
    record["relb"] = np.where(record["t"] > START, VDD, 0.0)
    with pytest.raises(records.RecordError, match="never fell"):
        records.glitch(**record)


@pytest.mark.parametrize("damage", ["nan", "short"])
def test_glitch_rejects_bad_arrays(damage):
    record = glitch_record(20e-9)
    if damage == "nan":
        record["vout"][100] = np.nan
    else:
        record["relb"] = record["relb"][:-1]
    with pytest.raises(records.RecordError):
        records.glitch(**record)


@pytest.mark.parametrize("tau_switch, least", [(2e-9, 10), (4e-9, 15)])
def test_least_pulse_from_the_discharge(tau_switch, least):
    by_width = {width: records.glitch(**glitch_record(width * 1e-9, tau_switch=tau_switch))
                for width in records.PD_WIDTHS_NS}
    assert records.least_pulse(by_width) == least


def test_least_pulse_needs_every_longer_width():
    good = {"vc1_pd_mv": 1.0, "relb_peak_pct": 100.0, "release_delay_ns": 150.0}
    short_delay = dict(good, release_delay_ns=100.0)
    by_width = {5: good, 10: short_delay, 20: good, 50: good}
    assert records.least_pulse(by_width) == 20


def test_least_pulse_none_when_the_longest_fails():
    by_width = {5: {"vc1_pd_mv": 1.0, "relb_peak_pct": 100.0, "release_delay_ns": 150.0},
                10: {"vc1_pd_mv": 20.0, "relb_peak_pct": 100.0, "release_delay_ns": 150.0}}
    assert records.least_pulse(by_width) is None


def test_least_pulse_rejects_a_longest_pulse_without_release():
    with pytest.raises(records.RecordError):
        records.least_pulse({5: {"vc1_pd_mv": 1.0, "relb_peak_pct": 100.0}})


# ----------------------------------------------------------------------------
# Supply ramp
# ----------------------------------------------------------------------------

def test_ramp_with_pd_held_high():
    figures = records.ramp(**ramp_record(True, 10e-6), pd_high=True)
    assert figures["vdd_ok_us"] == pytest.approx(in_range_time(10e-6) * 1e6, abs=2e-3)
    assert figures["relb_sag_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["vc1_held_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["release_delay_ns"] == pytest.approx(DELAY * 1e9, abs=1)
    assert figures["settle_us"] == pytest.approx((DELAY + TAU * LN100) * 1e6, rel=0.01)
    assert figures["relb_follow_v"] == pytest.approx(records.VDD_LIVE, abs=0.01)
    assert figures["range_mv"] == pytest.approx((VREF - HELD - 0.28) * 1e3, abs=0.5)


@pytest.mark.parametrize("fire", [7e-6, 9.8e-6])
def test_ramp_with_pd_low(fire):
    figures = records.ramp(**ramp_record(False, 10e-6, fire=fire, left=0.15), pd_high=False)
    in_range = in_range_time(10e-6)
    assert figures["fire_us"] == pytest.approx((fire - in_range) * 1e6, abs=2e-3)
    assert figures["vdd_fire_v"] == pytest.approx(VDD * (fire - 0.1e-6) / 10e-6, abs=0.01)
    assert figures["vc1_release_mv"] == pytest.approx(150, rel=0.01)
    settle = TAU * math.log((HELD - 0.15) / (0.01 * HELD)) - (in_range - fire)
    assert figures["settle_us"] == pytest.approx(max(settle, 0) * 1e6, abs=5e-3)


def test_ramp_rejects_pd_low_when_held_high_is_expected():
    with pytest.raises(records.RecordError, match="not held high|never released"):
        records.ramp(**ramp_record(False, 10e-6, fire=7e-6), pd_high=True)


def test_ramp_rejects_a_supply_that_stays_low():
    record = ramp_record(True, 10e-6)
    record["vdd"] = record["vdd"] * 0.8
    with pytest.raises(records.RecordError, match="never reaches"):
        records.ramp(**record, pd_high=True)


# ----------------------------------------------------------------------------
# IBIAS ramp
# ----------------------------------------------------------------------------

def bias_ramp_settling(delay, follower):
    final = VREF - 0.5e-3 + follower - HELD
    return delay + TAU * math.log((HELD - LEFT) / (0.01 * abs(final - VREF)))


@pytest.mark.parametrize("delay, follower", [(2.5e-6, -2.5e-3), (1.2e-6, 5e-3)])
def test_bias_ramp_known_answers(delay, follower):
    figures = records.ibias_ramp(**bias_ramp_record(delay=delay, follower=follower))
    assert figures["release_us"] == pytest.approx(delay * 1e6, abs=2e-3)
    assert figures["bias_release_pct"] == pytest.approx(delay / 10e-6 * 100, abs=0.05)
    assert figures["follower_mv"] == pytest.approx(abs(follower) * 1e3, abs=1e-3)
    assert figures["vc1_release_mv"] == pytest.approx(LEFT * 1e3, abs=1e-3)
    assert figures["range_mv"] == pytest.approx((VREF - 0.5e-3 + follower - HELD - 0.28) * 1e3, abs=0.5)
    assert figures["settle_us"] == pytest.approx(bias_ramp_settling(delay, follower) * 1e6, rel=0.01)


def test_bias_ramp_rejects_relb_that_never_falls():
    with pytest.raises(records.RecordError, match="never falls"):
        records.ibias_ramp(**bias_ramp_record(relb_falls=False))


def test_bias_ramp_rejects_relb_low_at_release():
    record = bias_ramp_record()
    record["relb"] = np.zeros_like(record["t"])
    with pytest.raises(records.RecordError, match="not high"):
        records.ibias_ramp(**record)


def test_bias_ramp_rejects_a_record_that_ends_at_release():
    with pytest.raises(records.RecordError):
        records.ibias_ramp(**bias_ramp_record(delay=2.5e-6, stop=3.2e-6))


def test_bias_ramp_folder(tmp_path, capsys):
    assert records.main(["bias_ramp", "--dir", str(bias_ramp_folder(tmp_path))]) == 0
    values = printed(capsys.readouterr().out)
    assert values["bias_release_pct"] == pytest.approx(25, abs=0.05)
    assert values["follower_mv"] == pytest.approx(2.5, abs=1e-3)


@pytest.mark.parametrize("damage", ["missing", "column", "truncate"])
def test_bias_ramp_folder_damaged(tmp_path, capsys, damage):
    path = bias_ramp_folder(tmp_path) / "bias_ramp.txt"
    if damage == "missing":
        path.unlink()
    elif damage == "column":
        path.write_text(path.read_text().replace("i(vib)", "i(vx) "))
    else:
        path.write_text(path.read_text()[:-30])
    assert records.main(["bias_ramp", "--dir", str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def test_pd_glitch_folder(tmp_path, capsys):
    assert records.main(["pd_glitch", "--dir", str(glitch_folder(tmp_path))]) == 0
    values = printed(capsys.readouterr().out)
    assert values["least_pd_pulse_ns"] == 10
    assert values["reset_w5"] == 0 and values["reset_w10"] == 1
    assert values["release_delay_ns_w200"] == pytest.approx(150, abs=0.5)


def test_supply_ramp_folder(tmp_path, capsys):
    assert records.main(["supply_ramp", "--dir", str(ramp_folder(tmp_path))]) == 0
    values = printed(capsys.readouterr().out)
    assert values["fire_us_low_10us"] < 0 < values["fire_us_low_1us"]
    assert values["vc1_release_mv_low_10us"] == pytest.approx(150, rel=0.01)
    assert values["settle_us_high_1us"] == pytest.approx((DELAY + TAU * LN100) * 1e6, rel=0.01)


def test_pd_glitch_missing_width(tmp_path, capsys):
    glitch_folder(tmp_path, widths=records.PD_WIDTHS_NS[1:])
    assert records.main(["pd_glitch", "--dir", str(tmp_path)]) == 1
    assert "pd_glitch_1.txt" in capsys.readouterr().err


def test_pd_glitch_unlisted_width(tmp_path, capsys):
    glitch_folder(tmp_path, widths=(*records.PD_WIDTHS_NS, 500))
    assert records.main(["pd_glitch", "--dir", str(tmp_path)]) == 1
    assert "pd_glitch_500.txt" in capsys.readouterr().err


@pytest.mark.parametrize("damage", ["truncate", "text", "column"])
def test_garbled_record(tmp_path, capsys, damage):
    ramp_folder(tmp_path)
    path = tmp_path / "supply_ramp_low_1us.txt"
    text = path.read_text()
    if damage == "truncate":
        path.write_text(text[:-30])
    elif damage == "text":
        lines = text.splitlines()
        lines[50] = lines[50].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    else:
        path.write_text(text.replace(RELB, "v(relb)" + " " * (len(RELB) - 7)))
    assert records.main(["supply_ramp", "--dir", str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().err


def test_no_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert records.main(["pd_glitch"]) == 2


def test_run_folder_from_the_environment(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(ramp_folder(tmp_path)))
    assert records.main(["supply_ramp"]) == 0


# ----------------------------------------------------------------------------
# Datasheet record generator
# ----------------------------------------------------------------------------

def generator(tmp_path, monkeypatch):
    path = Path(__file__).resolve().parents[1] / "doc" / "records.py"
    spec = importlib.util.spec_from_file_location("doc_records", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setattr(module, "ROOT", tmp_path)
    monkeypatch.setattr(module, "BUILD", tmp_path / "build")
    return module


def post_log(tmp_path, text, bench="pd_glitch", corner="tt"):
    folder = tmp_path / "build" / f"lepif.sim.{bench}" / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("No. of Data Rows : 13001\n")
    (folder / "post.log").write_text(text)
    return folder


def test_generator_reads_figures_and_reasons(tmp_path, monkeypatch):
    module = generator(tmp_path, monkeypatch)
    post_log(tmp_path, "note: the 1 ns pulse never set RELB\nvc1_pd_mv_w1 = 3.78e+02\n")
    run = module.read_post("pd_glitch", "tt")
    assert module.figure(run, "vc1_pd_mv_w1") == pytest.approx(378)
    with pytest.raises(module.Missing, match="not set"):
        module.figure(run, "release_delay_ns_w1", absent="the 1 ns pulse never set RELB")
    with pytest.raises(SystemExit):
        module.figure(run, "recovery_us_w1")


def test_generator_keeps_a_failed_run_as_a_failure(tmp_path, monkeypatch):
    module = generator(tmp_path, monkeypatch)
    post_log(tmp_path, "vc1_pd_mv_w1 = 3.78e+02\nerror: no listed width up to 200 ns resets the filter\n")
    run = module.read_post("pd_glitch", "tt")
    with pytest.raises(module.Missing, match="failed"):
        module.figure(run, "least_pd_pulse_ns")


@pytest.mark.parametrize("text", ["vc1_pd_mv_w1 = 3.78e+02\nTraceback (most recent call last):\n",
                                  "vc1_pd_mv_w1 = abc\n", "", "a = 1\na = 2\n"])
def test_generator_rejects_a_garbled_post_log(tmp_path, monkeypatch, text):
    module = generator(tmp_path, monkeypatch)
    post_log(tmp_path, text)
    with pytest.raises(SystemExit):
        module.read_post("pd_glitch", "tt")


def test_generator_rejects_a_missing_run(tmp_path, monkeypatch):
    module = generator(tmp_path, monkeypatch)
    with pytest.raises(SystemExit, match="missing"):
        module.read_post("supply_ramp", "ss_cold")
    with pytest.raises(SystemExit, match="missing"):
        module.extracted("pd_glitch")


# ----------------------------------------------------------------------------
# Follower spread generator
# ----------------------------------------------------------------------------

SPREAD_NAMES = ["follower_line_mv", "follower_late04_mv", "follower_late2_mv", "follower_offset_mv",
                "follower_drift_mv", "follower_transient_line_mv", "follower_transient_late04_mv",
                "follower_transient_late2_mv"]


def sample_figures(offset, transient=-2.0):
    figures = {"follower_offset_mv": offset, "follower_drift_mv": 0.004}
    for run in ("line", "late04", "late2"):
        figures[f"follower_transient_{run}_mv"] = transient
        figures[f"follower_{run}_mv"] = abs(offset + transient)
    return figures


def spread_folder(tmp_path, offsets, skip_log=(), post_error=(), netlist="* lepif_opamp, extracted by Magic\n"):
    """A wakeup run at ss_hot with one sample per offset, seeds from 1, and the nominal run."""
    spec = tmp_path / "build" / "lepif.sim.wakeup" / "spec"
    runs = {"ss_hot": sample_figures(0.0)}
    runs.update({f"ss_hot_sample_{seed}": sample_figures(offset) for seed, offset in enumerate(offsets, 1)})
    for where, figures in runs.items():
        folder = spec / "wakeup" / where
        folder.mkdir(parents=True)
        if where in skip_log:
            continue
        printed_lines = "".join(f"{name} = {value:.10e}\n" for name, value in figures.items())
        (folder / "run.log").write_text("No. of Data Rows : 10001\n" + printed_lines
                                        + "Note: Simulation executed from .control section\n")
        (folder / "post.log").write_text("settle_us = 8.4e-01\n" if where not in post_error
                                         else "error: not settled\n")
    netlists = tmp_path / "build" / "lepif.sim.wakeup" / "netlists"
    netlists.mkdir(parents=True)
    (netlists / "lepif_opamp.spice").write_text(netlist)
    return spec


def spread_generator(tmp_path, monkeypatch, samples):
    module = generator(tmp_path, monkeypatch)
    monkeypatch.setattr(module, "SPREAD_SAMPLES", samples)
    monkeypatch.setattr(module, "SPREAD_OUTPUT", tmp_path / "follower_records.rst")
    return module


@pytest.mark.parametrize("values, least, most", [({1: 2.0, 2: -1.0, 3: 5.0}, (-1.0, 2), (5.0, 3)),
                                                 ({1: 5.0, 2: 2.0, 3: -1.0}, (-1.0, 3), (5.0, 1))])
def test_statistics_known_answers(tmp_path, monkeypatch, values, least, most):
    module = generator(tmp_path, monkeypatch)
    stats = module.statistics(values)
    assert stats["mean"] == pytest.approx(2.0)
    assert stats["sigma"] == pytest.approx(3.0)
    assert stats["least"] == (pytest.approx(least[0]), least[1])
    assert stats["most"] == (pytest.approx(most[0]), most[1])


def test_statistics_needs_two_samples(tmp_path, monkeypatch):
    with pytest.raises(SystemExit):
        generator(tmp_path, monkeypatch).statistics({1: 2.0})


@pytest.mark.parametrize("offset_mean, transient, sigmas", [(0.0, -2.0, 4.0), (-1.0, -2.0, 3.5), (1.0, -2.0, 4.5), (0.0, 2.0, 4.0)])
def test_limit_sigmas(tmp_path, monkeypatch, offset_mean, transient, sigmas):
    module = generator(tmp_path, monkeypatch)
    offset = {"mean": offset_mean, "sigma": 2.0}
    assert module.limit_sigmas(offset, {"mean": transient}) == pytest.approx(sigmas)


def test_spread_reads_every_sample(tmp_path, monkeypatch):
    module = spread_generator(tmp_path, monkeypatch, 3)
    spread_folder(tmp_path, [1.5, -3.0, 0.5])
    nominal, samples = module.spread_runs()
    assert sorted(samples) == [1, 2, 3]
    assert samples[2]["follower_offset_mv"] == pytest.approx(-3.0)
    assert samples[2]["follower_late2_mv"] == pytest.approx(5.0)
    assert nominal["follower_line_mv"] == pytest.approx(2.0)
    assert set(samples[1]) == set(SPREAD_NAMES)


def test_spread_document(tmp_path, monkeypatch):
    module = spread_generator(tmp_path, monkeypatch, 3)
    spread_folder(tmp_path, [1.5, -3.0, 0.5])
    assert module.spread_main() == 0
    text = (tmp_path / "follower_records.rst").read_text()
    assert "The largest row figure is 5.00 mV (follower_line, seed 2)" in text
    assert "-3.000 (2)" in text and "1.500 (1)" in text


@pytest.mark.parametrize("damage", ["missing sample", "extra sample", "no log", "no value", "ngspice error",
                                    "post error", "schematic"])
def test_spread_rejects_an_incomplete_run(tmp_path, monkeypatch, damage):
    module = spread_generator(tmp_path, monkeypatch, 3)
    offsets = [1.5, -3.0] if damage == "missing sample" else [1.5, -3.0, 0.5, 0.2] if damage == "extra sample" \
        else [1.5, -3.0, 0.5]
    options = {"no log": {"skip_log": ("ss_hot_sample_2",)}, "post error": {"post_error": ("ss_hot_sample_3",)},
               "schematic": {"netlist": "* lepif_opamp\n"}}.get(damage, {})
    spec = spread_folder(tmp_path, offsets, **options)
    if damage == "no value":
        log = spec / "wakeup" / "ss_hot_sample_1" / "run.log"
        log.write_text(log.read_text().replace("follower_offset_mv = ", "follower_offset = "))
    if damage == "ngspice error":
        log = spec / "wakeup" / "ss_hot" / "run.log"
        log.write_text("Error: no such vector t_start_late2\n" + log.read_text())
    with pytest.raises(SystemExit):
        module.spread_runs()


@pytest.mark.parametrize("text", ["follower_offset_mv = 1.2x-03\n", "follower_offset_mv = nan\n"])
def test_spread_rejects_a_garbled_value(tmp_path, monkeypatch, text):
    module = spread_generator(tmp_path, monkeypatch, 3)
    spec = spread_folder(tmp_path, [1.5, -3.0, 0.5])
    log = spec / "wakeup" / "ss_hot_sample_3" / "run.log"
    log.write_text(log.read_text() + text)
    with pytest.raises(SystemExit):
        module.spread_runs()
