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


def in_range_time(tramp):
    return 0.1e-6 + tramp * (records.VDD_MIN - 1e-3) / VDD


def write_record(path, record, supply="v(vdd)"):
    write_wrdata(path, {"time": record["t"], supply: record["vdd"], "v(pd)": record["pd"],
                        "v(vout)": record["vout"], "v(sum)": record["summing"], RELB: record["relb"]})


def glitch_folder(folder, widths=records.PD_WIDTHS_NS, **options):
    for width in widths:
        write_record(folder / f"pd_glitch_{width}.txt", glitch_record(width * 1e-9, **options))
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
