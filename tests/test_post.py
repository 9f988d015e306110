# ============================================================================
# test_post.py  known-answer tests for the bench figures
# ============================================================================

import math

import numpy as np
import pytest

from lepif import measure, post

VREF     = 0.8
R1       = 10e3
R2       = 1000.0
C1       = 15.9e-12
R2_TOTAL = R2 + 50
TAU      = R1 * C1
GAIN     = R1 / R2_TOTAL
LN100    = math.log(100)

STEP_HOLD  = 4e-6
STEP_IDEAL = GAIN * (0.842 - 0.758)


# ----------------------------------------------------------------------------
# Run folders in ngspice's formats
# ----------------------------------------------------------------------------

def write_wrdata(path, vectors):
    # complex vectors go out as real and imaginary columns under one name
    names, columns = [], []
    for name, values in vectors.items():
        values = np.asarray(values)
        parts = (values.real, values.imag) if np.iscomplexobj(values) else (values,)
        for part in parts:
            names.append(name)
            columns.append(part)
    header = "".join(f" {name:<15}" for name in names)
    rows = ["".join(f"{value: .8e} " for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join([header, *rows]) + "\n")


def write_run_log(folder, r1=R1, r2=R2, c1=C1, skip=()):
    values = {"r1_ohm": r1, "r2_ohm": r2, "c1_f": c1, "tau_ns": r1 * c1 * 1e9}
    printed = "".join(f"{name} = {value:.6e}\n" for name, value in values.items() if name not in skip)
    (folder / "run.log").write_text(
        "\nNote: No compatibility mode selected!\n\n\nCircuit: LEPIF bench\n\n"
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\n"
        "Using SPARSE 1.3 as Direct Linear Solver\n\n"
        "No. of Data Rows : 2\n" + printed +
        "\nNo. of Data Rows : 13001\nNote: Simulation executed from .control section \n")


def function_folder(folder, gain=1.0):
    write_run_log(folder)
    t = np.linspace(0.0, 26e-6, 13001)
    vin = VREF + 0.02 * np.sin(2 * np.pi * 100e3 * t) + 0.02 * np.sin(2 * np.pi * 10e6 * t)
    ideal = measure.ideal_lowpass(t, vin, VREF, R1, R2_TOTAL, C1)

    # output pulled low in power-down, outside the compared window
    vout = np.where(t < 0.5e-6, 0.0, VREF + gain * (ideal - VREF))
    write_wrdata(folder / "function.txt", {"time": t, "v(vsrc)": vin, "v(vout)": vout})
    return folder


def dcgain_folder(folder, slope=-GAIN, vin=(0.78, 0.82)):
    write_run_log(folder)
    vin = np.array(vin)
    write_wrdata(folder / "dcgain.txt", {"v-sweep": vin, "v(vsrc)": vin, "v(vout)": VREF + slope * (vin - VREF)})
    return folder


def ac_folder(folder, ratio=0.95):
    write_run_log(folder)
    freq = 10 ** (4 + np.arange(801) / 200)
    corner = ratio / (2 * np.pi * TAU)
    write_wrdata(folder / "ac.txt", {"frequency": freq, "v(vout)": -GAIN / (1 + 1j * freq / corner)})
    return folder


def step_folder(folder, rise_tau=TAU, fall_tau=TAU, gain=1.0, rise_clip=None, fall_clip=None, stop=12e-6):
    write_run_log(folder)
    t = np.linspace(0.0, stop, round(stop / 1e-9) + 1)
    vin = np.interp(t, [0.0, 4e-6, 4.001e-6, 8e-6, 8.001e-6, 12e-6],
                    [0.842, 0.842, 0.758, 0.758, 0.842, 0.842])

    # wake-up from VREF to the low level
    low = VREF - GAIN * 0.042
    vout = np.where(t < 0.5e-6, VREF, low + (VREF - low) * np.exp(-(t - 0.5e-6) / TAU))

    # rising edge at 4 us
    rise = low + gain * STEP_IDEAL * -np.expm1(-(t - 4e-6) / rise_tau)
    if rise_clip is not None:
        rise = np.minimum(rise, rise_clip)
    vout = np.where(t >= 4e-6, rise, vout)

    # falling edge at 8 us from wherever the rise ended
    high = low + gain * STEP_IDEAL * -math.expm1(-4e-6 / rise_tau)
    if rise_clip is not None:
        high = min(high, rise_clip)
    fall = high - gain * STEP_IDEAL * -np.expm1(-(t - 8e-6) / fall_tau)
    if fall_clip is not None:
        fall = np.maximum(fall, fall_clip)
    vout = np.where(t >= 8e-6, fall, vout)

    write_wrdata(folder / "step.txt", {"time": t, "v(vsrc)": vin, "v(vout)": vout})
    return folder


LATE_ARRIVAL = {"late04": 0.9e-6, "late2": 2.5e-6}
LATE_STOP    = {"late04": 5e-6, "late2": 7e-6}


def wakeup_folder(folder, final=0.419, tau=0.2e-6, tau_line=0.25e-6, tau_late=None, arrival=None, stop=None,
                  unlogged=()):
    t = np.linspace(0.0, 5e-6, 5001)
    for name, constant in (("wakeup.txt", tau), ("wakeup_line.txt", tau_line)):
        vout = np.where(t < 0.5e-6, VREF, final - (final - VREF) * np.exp(-(t - 0.5e-6) / constant))
        write_wrdata(folder / name, {"time": t, "v(vout)": vout})

    # late bias: a dead op-amp lets VOUT sag below VREF until the bias arrives
    arrival = {**LATE_ARRIVAL, **(arrival or {})}
    stop = {**LATE_STOP, **(stop or {})}
    tau_late = {"late04": 0.15e-6, "late2": 0.3e-6, **(tau_late or {})}
    for run, t_arrival in arrival.items():
        t = np.linspace(0.0, stop[run], round(stop[run] / 1e-9) + 1)
        sag = np.where(t < 0.5e-6, VREF, VREF - 0.1 * (1 - np.exp(-(t - 0.5e-6) / 0.2e-6)))
        settle = final - (final - VREF) * np.exp(-(t - t_arrival) / tau_late[run])
        write_wrdata(folder / f"wakeup_{run}.txt", {"time": t, "v(vout)": np.where(t < t_arrival, sag, settle)})
    printed = "".join(f"arrival_{run}_us = {value * 1e6:.6e}\n" for run, value in arrival.items()
                      if run not in unlogged)
    (folder / "run.log").write_text("\nCircuit: LEPIF wakeup\n" + printed)
    return folder


LOOP_A0    = 3000.0
LOOP_POLE1 = 10e3
LOOP_POLE2 = 45e6


LOOP_LEVELS = {"low": 1.0, "mid": 1.0, "high": 1.0}
LOOP_TAGS   = ["", "_1p", "_3p"]


def loop_gain(s, scale=1.0):
    return scale * LOOP_A0 / ((1 + s / (2 * np.pi * LOOP_POLE1)) * (1 + s / (2 * np.pi * LOOP_POLE2)))


def loop_margin(scale=1.0):
    # exact crossing from |T|^2 = 1, a quadratic in w^2
    p1, p2 = 2 * np.pi * LOOP_POLE1, 2 * np.pi * LOOP_POLE2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - (scale * LOOP_A0) ** 2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(omega / p1) + math.atan(omega / p2))
    return margin, omega / (2 * np.pi)


def tian_runs(freq, scale=1.0):
    # admittances seen from node a (op-amp side) and node b (vout), with a
    # coupling capacitor between them, chosen so (Yab + Yba) / (Yaa + Ybb) = T
    s = 2j * np.pi * freq
    coupling = s * 0.3e-12
    y_aa = 1 / 2e3 + s * 1e-12 + coupling
    y_bb = 1 / R2_TOTAL + 1 / R1 + s * (C1 + 2e-12) + coupling
    y_ba = -coupling
    y_ab = loop_gain(s, scale) * (y_aa + y_bb) - y_ba

    # unknowns v(a), v(b) and the probe current from a to b
    matrix = np.zeros((freq.size, 3, 3), dtype=complex)
    matrix[:, 0, 0], matrix[:, 0, 1], matrix[:, 0, 2] = y_aa, y_ab, 1
    matrix[:, 1, 0], matrix[:, 1, 1], matrix[:, 1, 2] = y_ba, y_bb, -1
    matrix[:, 2, 0], matrix[:, 2, 1] = 1, -1
    voltage = np.linalg.solve(matrix, np.broadcast_to([0, 0, 1], (freq.size, 3))[..., None])[..., 0]
    current = np.linalg.solve(matrix, np.broadcast_to([0, 1, 0], (freq.size, 3))[..., None])[..., 0]
    return voltage, current


def loop_folder(folder, current_freq_scale=1.0, levels=None, loads=None):
    # loads maps a file tag to the levels run with that load on VOUT
    freq = 10 ** (3 + np.arange(351) / 50)
    loads = {tag: LOOP_LEVELS for tag in LOOP_TAGS} if loads is None else loads
    if levels is not None:
        loads = {**loads, "": levels}
    for tag, load_levels in loads.items():
        for level, scale in load_levels.items():
            voltage, current = tian_runs(freq, scale)
            write_wrdata(folder / f"loop_voltage_{level}{tag}.txt",
                         {"frequency": freq, "v(vout)": voltage[:, 1], "i(vprobe)": voltage[:, 2]})
            write_wrdata(folder / f"loop_current_{level}{tag}.txt",
                         {"frequency": freq * current_freq_scale, "v(vout)": current[:, 1],
                          "i(vprobe)": current[:, 2]})
    return folder


def tone(t, harmonics):
    y = VREF + 0.4 * np.sin(2 * np.pi * 100e3 * t)
    for order, level in harmonics.items():
        y = y + 0.4 * level * np.sin(2 * np.pi * order * 100e3 * t + 0.3 * order)
    return y


def thd_folder(folder, harmonics=None):
    harmonics = {2: 0.01, 3: 0.005} if harmonics is None else harmonics
    t = np.linspace(0.0, 60e-6, 12001)

    # output at ground in power-down, outside the measured span
    vout = np.where(t < 0.5e-6, 0.0, tone(t, harmonics))
    write_wrdata(folder / "thd.txt", {"time": t, "v(vout)": vout})
    return folder


OTA_DEVICES = [
    ("xbias.xmb0",   "nfet_01v8",     0.352,  0.118),
    ("xota.xm3",     "pfet_01v8",    -0.412, -0.171),
    ("xota.xm7",     "nfet_01v8",     0.284,  0.139),
    ("xstage2.xm10", "pfet_01v8",    -0.296, -0.205),
]


def opmargin_text(devices):
    # echo > opmargin.txt leaves one empty line ahead of the prints
    lines = [""]
    for device, model, vds, vdsat in devices:
        for quantity, value in (("vds", vds), ("vdsat", vdsat)):
            lines.append(f"@m.xdut.xopamp.{device}.msky130_fd_pr__{model}[{quantity}] = {value:.6e}")
    return "\n".join(lines) + "\n"


def opmargin_folder(folder, devices=OTA_DEVICES):
    (folder / "opmargin.txt").write_text(opmargin_text(devices))
    return folder


BUILDERS = {
    "function": function_folder,
    "dcgain":   dcgain_folder,
    "ac":       ac_folder,
    "step":     step_folder,
    "wakeup":   wakeup_folder,
    "loop":     loop_folder,
    "thd":      thd_folder,
}

DATA_FILES = {
    "function": ["function.txt"],
    "dcgain":   ["dcgain.txt"],
    "ac":       ["ac.txt"],
    "step":     ["step.txt"],
    "wakeup":   ["wakeup.txt", "wakeup_line.txt", "wakeup_late04.txt", "wakeup_late2.txt"],
    "loop":     [f"loop_{run}_{level}{tag}.txt" for run in ("voltage", "current") for level in LOOP_LEVELS
                 for tag in LOOP_TAGS],
    "thd":      ["thd.txt"],
}

PASSIVE_BENCHES = ["function", "dcgain", "ac", "step"]


# ----------------------------------------------------------------------------
# Running a bench
# ----------------------------------------------------------------------------

def run(capsys, bench, folder):
    code = post.main([bench, "--dir", str(folder)])
    out, err = capsys.readouterr()
    figures, notes = {}, []
    for line in out.splitlines():
        if line.startswith("note: "):
            notes.append(line)
            continue
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed output line {line!r}"
        figures[name] = float(value)
    return code, figures, notes, err


def figures_of(capsys, bench, folder):
    code, figures, notes, err = run(capsys, bench, folder)
    assert code == 0, err
    assert err == ""
    assert all(math.isfinite(value) for value in figures.values())
    return figures, notes


def assert_fails(capsys, bench, folder):
    code, _, _, err = run(capsys, bench, folder)
    assert code == 1
    assert err.startswith("error: ")


# ----------------------------------------------------------------------------
# Function, DC gain and corner
# ----------------------------------------------------------------------------

def test_function_of_the_ideal_filter(tmp_path, capsys):
    figures, notes = figures_of(capsys, "function", function_folder(tmp_path))
    assert list(figures) == ["error_pct"]
    assert figures["error_pct"] < 1e-3
    assert notes == []


def test_function_with_gain_error(tmp_path, capsys):
    figures, _ = figures_of(capsys, "function", function_folder(tmp_path, gain=1.03))
    assert figures["error_pct"] == pytest.approx(3.0, abs=1e-3)


@pytest.mark.parametrize("factor, ratio", [(-1.0, 1.0), (1.0, -1.0), (-0.5, 0.5)])
def test_dcgain_slope(tmp_path, capsys, factor, ratio):
    figures, _ = figures_of(capsys, "dcgain", dcgain_folder(tmp_path, slope=factor * GAIN))
    assert list(figures) == ["gain_ratio", "gain"]
    assert figures["gain_ratio"] == pytest.approx(ratio, rel=1e-6)
    assert figures["gain"] == pytest.approx(-factor * GAIN, rel=1e-6)


def test_ac_corner(tmp_path, capsys):
    figures, _ = figures_of(capsys, "ac", ac_folder(tmp_path, ratio=0.95))
    assert figures["f3db_ratio"] == pytest.approx(0.95, rel=1e-3)
    assert figures["f3db_mhz"] == pytest.approx(0.95 / (2 * np.pi * TAU) / 1e6, rel=1e-3)


# ----------------------------------------------------------------------------
# Step and wake-up settling
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rise, fall", [(1.0, 1.0), (1.0, 1.5), (1.5, 1.0)])
def test_step_settling_of_each_edge(tmp_path, capsys, rise, fall):
    folder = step_folder(tmp_path, rise_tau=rise * TAU, fall_tau=fall * TAU)
    figures, notes = figures_of(capsys, "step", folder)
    assert notes == []
    assert figures["settle_rise_tau"] == pytest.approx(rise * LN100, rel=1e-3)
    assert figures["settle_fall_tau"] == pytest.approx(fall * LN100, rel=1e-3)
    assert figures["step_ratio_rise"] == pytest.approx(1.0, abs=1e-5)
    assert figures["step_ratio_fall"] == pytest.approx(1.0, abs=1e-5)


def test_step_with_gain_error_inside_the_band(tmp_path, capsys):
    figures, notes = figures_of(capsys, "step", step_folder(tmp_path, gain=1.005))
    assert notes == []

    # 1.005 * (1 - exp(-x)) reaches 0.99 at x = -ln(1 - 0.99 / 1.005)
    expected = -math.log(1 - 0.99 / 1.005)
    for edge in ("rise", "fall"):
        assert figures[f"settle_{edge}_tau"] == pytest.approx(expected, rel=1e-3)
        assert figures[f"step_ratio_{edge}"] == pytest.approx(1.005, abs=1e-5)


@pytest.mark.parametrize("clipped, settled", [("rise", "fall"), ("fall", "rise")])
def test_step_clipped_edge(tmp_path, capsys, clipped, settled):
    low = VREF - GAIN * 0.042
    clips = {"rise_clip": low + 0.9 * STEP_IDEAL} if clipped == "rise" else {"fall_clip": low + 0.1 * STEP_IDEAL}
    figures, notes = figures_of(capsys, "step", step_folder(tmp_path, **clips))
    assert len(notes) == 1
    assert notes[0].startswith(f"note: the {clipped} step never entered its 1 % band")
    assert figures[f"settle_{clipped}_tau"] == pytest.approx(STEP_HOLD / TAU, rel=1e-6)
    assert figures[f"step_ratio_{clipped}"] == pytest.approx(0.9, abs=1e-5)
    assert figures[f"settle_{settled}_tau"] == pytest.approx(LN100, rel=1e-3)
    assert figures[f"step_ratio_{settled}"] == pytest.approx(1.0, abs=1e-5)


def test_step_rejects_a_record_that_stops_early(tmp_path, capsys):
    assert_fails(capsys, "step", step_folder(tmp_path, stop=10e-6))


@pytest.mark.parametrize("final, tau, tau_line", [(0.419, 0.2e-6, 0.3e-6), (1.181, 0.12e-6, 0.08e-6)])
def test_wakeup_settling(tmp_path, capsys, final, tau, tau_line):
    figures, _ = figures_of(capsys, "wakeup", wakeup_folder(tmp_path, final=final, tau=tau, tau_line=tau_line))
    assert list(figures) == ["settle_us", "settle_line_us", "settle_late04_us", "settle_late2_us"]
    assert figures["settle_us"] == pytest.approx(tau * LN100 * 1e6, abs=2e-4)
    assert figures["settle_line_us"] == pytest.approx(tau_line * LN100 * 1e6, abs=2e-4)


@pytest.mark.parametrize("tau_line", [0.12e-6, 0.3e-6])
def test_wakeup_line_settling(tmp_path, capsys, tau_line):
    folder = wakeup_folder(tmp_path, tau=0.2e-6, tau_line=tau_line)
    figures, _ = figures_of(capsys, "wakeup_line", folder)
    assert list(figures) == ["settle_line_us"]
    assert figures["settle_line_us"] == pytest.approx(tau_line * LN100 * 1e6, abs=2e-4)


def test_wakeup_line_without_its_record(tmp_path, capsys):
    folder = wakeup_folder(tmp_path)
    (folder / "wakeup_line.txt").unlink()
    assert_fails(capsys, "wakeup_line", folder)


@pytest.mark.parametrize("final, late04, late2", [(0.419, 0.1e-6, 0.35e-6), (1.181, 0.35e-6, 0.1e-6)])
def test_wakeup_late_bias_timed_from_arrival(tmp_path, capsys, final, late04, late2):
    folder = wakeup_folder(tmp_path, final=final, tau_late={"late04": late04, "late2": late2})
    figures, _ = figures_of(capsys, "wakeup", folder)
    assert figures["settle_late04_us"] == pytest.approx(late04 * LN100 * 1e6, abs=2e-3)
    assert figures["settle_late2_us"] == pytest.approx(late2 * LN100 * 1e6, abs=2e-3)


@pytest.mark.parametrize("run", ["late04", "late2"])
def test_wakeup_late_bias_needs_its_arrival(tmp_path, capsys, run):
    assert_fails(capsys, "wakeup", wakeup_folder(tmp_path, unlogged=(run,)))


@pytest.mark.parametrize("run", ["late04", "late2"])
def test_wakeup_late_bias_before_release(tmp_path, capsys, run):
    assert_fails(capsys, "wakeup", wakeup_folder(tmp_path, arrival={run: 0.3e-6}))


@pytest.mark.parametrize("run", ["late04", "late2"])
def test_wakeup_late_bias_record_too_short(tmp_path, capsys, run):
    # the final value needs a 4 us hold after the arrival
    assert_fails(capsys, "wakeup", wakeup_folder(tmp_path, stop={run: LATE_ARRIVAL[run] + 3.5e-6}))


# ----------------------------------------------------------------------------
# Loop, distortion and saturation margin
# ----------------------------------------------------------------------------

def test_loop_phase_margin(tmp_path, capsys):
    margin, crossing = loop_margin()
    assert margin == pytest.approx(60.0, abs=0.1)
    figures, _ = figures_of(capsys, "loop", loop_folder(tmp_path))
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["crossover_mhz"] == pytest.approx(crossing / 1e6, rel=5e-3)


@pytest.mark.parametrize("levels, worst", [
    ({"low": 1.6, "mid": 1.0, "high": 0.7}, "low"),
    ({"low": 0.7, "mid": 1.0, "high": 1.6}, "high"),
    ({"low": 0.7, "mid": 1.6, "high": 1.0}, "mid"),
])
def test_loop_least_margin_of_three_levels(tmp_path, capsys, levels, worst):
    figures, out = figures_of(capsys, "loop", loop_folder(tmp_path, levels=levels))
    margins = {level: loop_margin(scale)[0] for level, scale in levels.items()}
    for level, margin in margins.items():
        assert figures[f"phase_margin_{level}_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["phase_margin_deg"] == pytest.approx(margins[worst], abs=0.2)
    assert figures["phase_margin_deg"] < max(margins.values()) - 5
    assert figures["crossover_mhz"] == pytest.approx(loop_margin(levels[worst])[1] / 1e6, rel=5e-3)
    assert any(f"at the {worst} output level" in note for note in out)


@pytest.mark.parametrize("light, heavy, worst_light, worst_heavy", [
    ({"low": 0.9, "mid": 0.7, "high": 0.8}, {"low": 1.6, "mid": 2.5, "high": 2.0}, "low", "mid"),
    ({"low": 0.7, "mid": 0.8, "high": 0.9}, {"low": 2.5, "mid": 1.6, "high": 2.0}, "high", "low"),
], ids=["light-low-heavy-mid", "light-high-heavy-low"])
def test_loop_least_margin_of_each_load(tmp_path, capsys, light, heavy, worst_light, worst_heavy):
    loads = {"": LOOP_LEVELS, "_1p": light, "_3p": heavy}
    figures, notes = figures_of(capsys, "loop", loop_folder(tmp_path, loads=loads))
    for tag, levels, worst in (("_1p", light, worst_light), ("_3p", heavy, worst_heavy)):
        margins = {level: loop_margin(scale)[0] for level, scale in levels.items()}
        for level, margin in margins.items():
            assert figures[f"phase_margin_{level}{tag}_deg"] == pytest.approx(margin, abs=0.2)
        assert figures[f"phase_margin{tag}_deg"] == pytest.approx(margins[worst], abs=0.2)
        assert figures[f"phase_margin{tag}_deg"] < max(margins.values()) - 2
        assert figures[f"crossover{tag}_mhz"] == pytest.approx(loop_margin(levels[worst])[1] / 1e6, rel=5e-3)

    # the 2 pF figure keeps its meaning and lies between the two loads
    assert figures["phase_margin_deg"] == pytest.approx(loop_margin()[0], abs=0.2)
    assert figures["phase_margin_3p_deg"] < figures["phase_margin_deg"] < figures["phase_margin_1p_deg"]
    assert f"note: least margin with 1 pF at the {worst_light} output level" in notes
    assert f"note: least margin with 3 pF at the {worst_heavy} output level" in notes


@pytest.mark.parametrize("tag", ["_1p", "_3p"])
def test_loop_without_a_load(tmp_path, capsys, tag):
    loads = {other: LOOP_LEVELS for other in LOOP_TAGS if other != tag}
    assert_fails(capsys, "loop", loop_folder(tmp_path, loads=loads))


def test_loop_without_a_level(tmp_path, capsys):
    folder = loop_folder(tmp_path, levels={"low": 1.0, "mid": 1.0})
    assert_fails(capsys, "loop", folder)


def codes_folder(folder, code0, code63):
    # code0 and code63 map a load tag to the levels run with it at that code
    for code_tag, loads in (("_c0", code0), ("_c63", code63)):
        freq = 10 ** (3 + np.arange(351) / 50)
        for tag, levels in loads.items():
            for level, scale in levels.items():
                voltage, current = tian_runs(freq, scale)
                write_wrdata(folder / f"loop_voltage_{level}{tag}{code_tag}.txt",
                             {"frequency": freq, "v(vout)": voltage[:, 1], "i(vprobe)": voltage[:, 2]})
                write_wrdata(folder / f"loop_current_{level}{tag}{code_tag}.txt",
                             {"frequency": freq, "v(vout)": current[:, 1], "i(vprobe)": current[:, 2]})
    return folder


def even_loads(**changed):
    loads = {tag: dict(LOOP_LEVELS) for tag in LOOP_TAGS}
    for key, scale in changed.items():
        level, tag = key.split("_", 1) if "_" in key else (key, "")
        loads["" if tag == "2p" else f"_{tag}"][level] = scale
    return loads


@pytest.mark.parametrize("code0, code63, worst0, worst63", [
    (even_loads(high_3p=2.5), even_loads(low_1p=1.6), "high_3p_c0", "low_1p_c63"),
    (even_loads(low_1p=1.6), even_loads(high_3p=2.5), "low_1p_c0", "high_3p_c63"),
], ids=["code0-3p-code63-1p", "code0-1p-code63-3p"])
def test_loop_codes_least_margin_of_each_code(tmp_path, capsys, code0, code63, worst0, worst63):
    figures, notes = figures_of(capsys, "loop_codes", codes_folder(tmp_path, code0, code63))
    for code, loads, worst in ((0, code0, worst0), (63, code63, worst63)):
        level, tag, _ = worst.split("_")
        scale = loads[f"_{tag}"][level]
        assert figures[f"phase_margin_code{code}_deg"] == pytest.approx(loop_margin(scale)[0], abs=0.2)
        assert figures[f"phase_margin_code{code}_deg"] < loop_margin()[0] - 5
        assert figures[f"crossover_code{code}_mhz"] == pytest.approx(loop_margin(scale)[1] / 1e6, rel=5e-3)
        assert f"note: least margin at code {code} in run {worst}" in notes


def test_loop_codes_without_code63(tmp_path, capsys):
    folder = codes_folder(tmp_path, even_loads(), {})
    assert_fails(capsys, "loop_codes", folder)


@pytest.mark.parametrize("figures", [{}, {"low": 60.0, "mid": float("nan")}])
def test_least_rejects_empty_or_non_finite(figures):
    with pytest.raises(post.PostError):
        post.least(figures)


def test_loop_rejects_runs_over_different_frequencies(tmp_path, capsys):
    assert_fails(capsys, "loop", loop_folder(tmp_path, current_freq_scale=2.0))


@pytest.mark.parametrize("harmonics", [{2: 0.01, 3: 0.005}, {2: 0.02}])
def test_thd(tmp_path, capsys, harmonics):
    figures, _ = figures_of(capsys, "thd", thd_folder(tmp_path, harmonics))
    expected = 20 * math.log10(math.sqrt(sum(level ** 2 for level in harmonics.values())))
    assert figures["thd_db"] == pytest.approx(expected, abs=0.05)

    # the power-down stretch before 0.5 us is outside the swing
    period = tone(np.linspace(0.0, 10e-6, 100001), harmonics)
    assert figures["vout_pp"] == pytest.approx(period.max() - period.min(), abs=1e-5)


@pytest.mark.parametrize("worst, position", [
    (("xota.xm1", "nfet_01v8_lvt", 0.150, 0.087), 0),
    (("xstage2.xm9", "pfet_01v8", -0.296, -0.241), len(OTA_DEVICES)),
], ids=["nfet-first", "pfet-last"])
def test_opmargin_least_margin(tmp_path, capsys, worst, position):
    devices = list(OTA_DEVICES)
    devices.insert(position, worst)
    figures, notes = figures_of(capsys, "opmargin", opmargin_folder(tmp_path, devices))
    assert figures["sat_margin_mv"] == pytest.approx((abs(worst[2]) - abs(worst[3])) * 1e3, rel=1e-6)
    assert notes == [f"note: least margin at {worst[0]}, {len(devices)} devices"]


# ----------------------------------------------------------------------------
# Run folder checks
# ----------------------------------------------------------------------------

def test_run_folder_from_the_environment(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(wakeup_folder(tmp_path)))
    assert post.main(["wakeup"]) == 0
    assert "settle_us = " in capsys.readouterr().out


def test_no_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["wakeup"]) == 2
    assert capsys.readouterr().err.startswith("error: ")


@pytest.mark.parametrize("bench", PASSIVE_BENCHES)
def test_missing_run_log(tmp_path, capsys, bench):
    folder = BUILDERS[bench](tmp_path)
    (folder / "run.log").unlink()
    assert_fails(capsys, bench, folder)


@pytest.mark.parametrize("name", ["r1_ohm", "r2_ohm", "c1_f"])
def test_run_log_without_a_passive(tmp_path, capsys, name):
    folder = dcgain_folder(tmp_path)
    write_run_log(folder, skip=(name,))
    assert_fails(capsys, "dcgain", folder)


def test_run_log_last_print_counts(tmp_path, capsys):
    folder = dcgain_folder(tmp_path)
    log = folder / "run.log"
    log.write_text("r1_ohm = 2.000000e+04\n" + log.read_text())
    figures, _ = figures_of(capsys, "dcgain", folder)
    assert figures["gain_ratio"] == pytest.approx(1.0, rel=1e-6)


def test_run_log_with_a_garbled_value(tmp_path, capsys):
    folder = dcgain_folder(tmp_path)
    log = folder / "run.log"
    log.write_text(log.read_text().replace("r1_ohm = 1.000000e+04", "r1_ohm = 1.00000x+04"))
    assert_fails(capsys, "dcgain", folder)


@pytest.mark.parametrize("passives", [
    {"r1": 50e3}, {"r1": 1e3}, {"r2": 100.0}, {"r2": 5e3}, {"c1": 15.9e-15}, {"c1": 159e-12},
], ids=["r1-high", "r1-low", "r2-low", "r2-high", "c1-femto", "c1-high"])
def test_passives_out_of_range(tmp_path, capsys, passives):
    folder = dcgain_folder(tmp_path)
    write_run_log(folder, **passives)
    assert_fails(capsys, "dcgain", folder)


@pytest.mark.parametrize("bench, name", [(bench, name) for bench, names in DATA_FILES.items() for name in names])
def test_missing_data_file(tmp_path, capsys, bench, name):
    folder = BUILDERS[bench](tmp_path)
    (folder / name).unlink()
    assert_fails(capsys, bench, folder)


def garble(path, damage):
    text = path.read_text()
    if damage == "cut":
        path.write_text(text[:-20])
    else:
        lines = text.split("\n")
        lines[2] = lines[2].replace("e", "x", 1)
        path.write_text("\n".join(lines))


@pytest.mark.parametrize("damage", ["cut", "number"])
@pytest.mark.parametrize("bench, name", [(bench, name) for bench, names in DATA_FILES.items() for name in names])
def test_garbled_data_file(tmp_path, capsys, bench, name, damage):
    folder = BUILDERS[bench](tmp_path)
    garble(folder / name, damage)
    assert_fails(capsys, bench, folder)


def test_missing_column(tmp_path, capsys):
    folder = step_folder(tmp_path)
    data = measure.read_wrdata(folder / "step.txt")
    del data["v(vsrc)"]
    write_wrdata(folder / "step.txt", data)
    assert_fails(capsys, "step", folder)


def test_dcgain_with_three_points(tmp_path, capsys):
    assert_fails(capsys, "dcgain", dcgain_folder(tmp_path, vin=(0.78, 0.80, 0.82)))


def test_loop_runs_of_different_length(tmp_path, capsys):
    folder = loop_folder(tmp_path)
    data = measure.read_wrdata(folder / "loop_current_mid.txt")
    write_wrdata(folder / "loop_current_mid.txt", {name: values[:-1] for name, values in data.items()})
    assert_fails(capsys, "loop", folder)


@pytest.mark.parametrize("text", [
    opmargin_text(OTA_DEVICES).replace("= 2.840000e-01", "= 2.840000e"),
    opmargin_text(OTA_DEVICES).replace("= 2.840000e-01", "= nan"),
    opmargin_text(OTA_DEVICES).replace("xota.xm7.", "xota.xm7 "),
    opmargin_text(OTA_DEVICES) + "Error: no such vector @m.xdut.xopamp.xota.xm8\n",
    opmargin_text(OTA_DEVICES).replace("@m.xdut.xopamp.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat] = 1.390000e-01\n", ""),
    opmargin_text(OTA_DEVICES).replace("@m.xdut.xopamp.xota.xm7.msky130_fd_pr__nfet_01v8[vds] = 2.840000e-01\n", ""),
    "\n",
    "",
], ids=["cut-exponent", "nan", "broken-name", "error-line", "no-vdsat", "no-vds",
        "empty-line", "empty"])
def test_opmargin_rejects_garbled(tmp_path, capsys, text):
    (tmp_path / "opmargin.txt").write_text(text)
    assert_fails(capsys, "opmargin", tmp_path)


def test_opmargin_missing_file(tmp_path, capsys):
    assert_fails(capsys, "opmargin", tmp_path)


def test_dcgain_overflow_is_not_a_figure(tmp_path, capsys):
    folder = dcgain_folder(tmp_path)
    vin = np.array([0.78, 0.82])
    write_wrdata(folder / "dcgain.txt", {"v-sweep": vin, "v(vsrc)": vin, "v(vout)": [1.7e308, -1.7e308]})
    code, figures, _, err = run(capsys, "dcgain", folder)
    assert code == 1
    assert "not a finite number" in err
    assert figures == {}


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_emit_rejects_non_finite(capsys, value):
    with pytest.raises(post.PostError):
        post.emit("gain", value)
    assert capsys.readouterr().out == ""


# ----------------------------------------------------------------------------
# Detector trip
# ----------------------------------------------------------------------------

TRIP_LOG = {"rise_delay_ns": 450.0, "trip_delay_ns": 480.0,
            "pbias_rise_mv": 33.0, "pbias_trip_mv": 16.5, "pbias_step_mv": 33.0, "pbias_drift_mv": 1e-4,
            "ibias_rise_mv": 17.2, "ibias_trip_mv": 0.0, "ibias_step_mv": 17.2, "ibias_drift_mv": 1e-4}


def trip_folder(folder, **values):
    printed = "".join(f"{name} = {value:.6e}\n" for name, value in {**TRIP_LOG, **values}.items()
                      if value is not None)
    (folder / "run.log").write_text("\nCircuit: LEPIF detector_trip\n" + printed)
    return folder


def test_trip_figures_of_each_moment(tmp_path, capsys):
    figures, _ = figures_of(capsys, "detector_trip", trip_folder(tmp_path))
    assert list(figures) == ["leg_at_rise", "ratio_at_rise", "leg_at_trip", "ratio_at_trip"]

    # a whole step short on both nets at the rise, half the PBIAS step at the trip
    assert figures["leg_at_rise"] == pytest.approx(0.75, rel=1e-6)
    assert figures["ratio_at_rise"] == pytest.approx(1.0, rel=1e-6)
    assert figures["leg_at_trip"] == pytest.approx(math.sqrt(0.75), rel=1e-6)
    assert figures["ratio_at_trip"] == pytest.approx(math.sqrt(0.75), rel=1e-6)


def test_trip_ratio_against_a_diode_still_short(tmp_path, capsys):
    folder = trip_folder(tmp_path, pbias_rise_mv=16.5, ibias_rise_mv=8.6)
    figures, _ = figures_of(capsys, "detector_trip", folder)
    assert figures["leg_at_rise"] == pytest.approx(math.sqrt(0.75), rel=1e-6)
    assert figures["ratio_at_rise"] == pytest.approx(1.0, rel=1e-6)


def test_trip_after_an_overshoot(tmp_path, capsys):
    figures, _ = figures_of(capsys, "detector_trip", trip_folder(tmp_path, pbias_trip_mv=-3.3))
    assert figures["leg_at_trip"] == pytest.approx(0.75 ** -0.1, rel=1e-6)


@pytest.mark.parametrize("values", [
    {"pbias_step_mv": 0.0}, {"ibias_step_mv": -17.2}, {"pbias_drift_mv": 2.0}, {"ibias_drift_mv": 0.9},
    {"pbias_trip_mv": None}, {"ibias_rise_mv": None}, {"ibias_step_mv": None}, {"pbias_drift_mv": None},
], ids=["flat-pbias", "ibias-wrong-way", "pbias-unsettled", "ibias-unsettled", "no-trip", "no-rise", "no-step",
        "no-drift"])
def test_trip_rejects(tmp_path, capsys, values):
    assert_fails(capsys, "detector_trip", trip_folder(tmp_path, **values))


# ----------------------------------------------------------------------------
# Pole listing
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Noise contributors
# ----------------------------------------------------------------------------

NOISE_GAIN = 10.5

# output densities in V/rtHz of each element's sources, in ngspice 45's two
# naming styles: BSIM4 inside the kit's subcircuits, and resistors
NOISE_ELEMENTS = {
    "m.xdut.xopamp.xota.xm7.msky130_fd_pr__nfet_01v8":     ("bsim4", {"id": 40e-9, "1overf": 300e-9, "rd": 3e-9,
                                                                      "igs": 0.0}),
    "m.xdut.xopamp.xota.xm8.msky130_fd_pr__nfet_01v8":     ("bsim4", {"id": 40e-9, "1overf": 200e-9, "rd": 3e-9,
                                                                      "igs": 0.0}),
    "m.xdut.xopamp.xota.xm1.msky130_fd_pr__nfet_01v8_lvt": ("bsim4", {"id": 70e-9, "1overf": 35e-9, "igs": 2e-9}),
    "m.xdut.xopamp.xota.xm3.msky130_fd_pr__pfet_01v8":     ("bsim4", {"id": 45e-9, "1overf": 80e-9}),
    "m.xmr2.msky130_fd_pr__pfet_01v8":                     ("bsim4", {"id": 1e-9, "1overf": 2e-9}),
    "r.xdut.xnetwork.xr2.rbody":                           ("other", {"thermal": 36e-9, "1overf": 0.0}),
    "r.xdut.xnetwork.xr2.rhead":                           ("other", {"thermal": 13e-9, "1overf": 0.0}),
    "r.xdut.xnetwork.xr1a.rbody":                          ("other", {"thermal": 12e-9, "1overf": 0.0}),
    "rpd":                                                 ("other", {"thermal": 1e-19, "1overf": 0.0}),
}


def noise_text(elements=NOISE_ELEMENTS, frequency=100e3, reverse=False, skip=()):
    lines, power = [], 0.0
    for element, (style, sources) in elements.items():
        total = math.sqrt(sum(value ** 2 for value in sources.values()))
        power += total ** 2
        head, joint = ("onoise.", ".") if style == "bsim4" else ("onoise_", "_")
        lines.append(f"{head}{element} = {total:.10e}")
        lines += [f"{head}{element}{joint}{source} = {value:.10e}" for source, value in sources.items()]
    if reverse:
        lines.reverse()
    output = math.sqrt(power)
    lines = [f"frequency = {frequency:.10e}", f"inoise_spectrum = {output / NOISE_GAIN:.10e}", *lines,
             f"onoise_spectrum = {output:.10e}"]
    return "".join(f"{line}\n" for line in lines if line.partition(" = ")[0] not in skip)


def noise_folder(folder, **options):
    (folder / "noise_devices.txt").write_text(noise_text(**options))
    return folder


def test_noise_contributors_known_answer(tmp_path):
    referred, ranked = post.noise_contributors(noise_folder(tmp_path) / "noise_devices.txt")
    assert [entry["device"] for entry in ranked] == ["xdut.xopamp.xota.xm7", "xdut.xopamp.xota.xm8",
                                                     "xdut.xopamp.xota.xm3", "xdut.xopamp.xota.xm1",
                                                     "xdut.xnetwork.xr2", "xdut.xnetwork.xr1a", "xmr2", "rpd"]
    total = sum(sum(value ** 2 for value in sources.values()) for _, sources in NOISE_ELEMENTS.values())
    assert referred == pytest.approx(math.sqrt(total) / NOISE_GAIN, rel=1e-9)
    assert sum(entry["share_pct"] for entry in ranked) == pytest.approx(100.0, rel=1e-9)

    first = ranked[0]
    assert first["density"] == pytest.approx(math.sqrt(40e-9 ** 2 + 300e-9 ** 2 + 3e-9 ** 2) / NOISE_GAIN, rel=1e-6)
    assert first["thermal"] == pytest.approx(math.hypot(40e-9, 3e-9) / NOISE_GAIN, rel=1e-6)
    assert first["flicker"] == pytest.approx(300e-9 / NOISE_GAIN, rel=1e-6)
    assert first["other"] == 0.0
    assert first["share_pct"] == pytest.approx(100 * (40e-9 ** 2 + 300e-9 ** 2 + 3e-9 ** 2) / total, rel=1e-6)

    # gate shot noise is neither thermal nor flicker
    pair = next(entry for entry in ranked if entry["device"] == "xdut.xopamp.xota.xm1")
    assert pair["other"] == pytest.approx(2e-9 / NOISE_GAIN, rel=1e-6)

    # body and head of one kit resistor are one device
    resistor = next(entry for entry in ranked if entry["device"] == "xdut.xnetwork.xr2")
    assert resistor["thermal"] == pytest.approx(math.hypot(36e-9, 13e-9) / NOISE_GAIN, rel=1e-6)
    assert resistor["flicker"] == 0.0


def test_noise_ranking_in_either_order(tmp_path):
    swapped = dict(NOISE_ELEMENTS)
    swapped["m.xdut.xopamp.xota.xm7.msky130_fd_pr__nfet_01v8"] = NOISE_ELEMENTS[
        "m.xdut.xopamp.xota.xm8.msky130_fd_pr__nfet_01v8"]
    swapped["m.xdut.xopamp.xota.xm8.msky130_fd_pr__nfet_01v8"] = NOISE_ELEMENTS[
        "m.xdut.xopamp.xota.xm7.msky130_fd_pr__nfet_01v8"]
    for elements, first in ((NOISE_ELEMENTS, "xm7"), (swapped, "xm8")):
        for reverse in (False, True):
            path = noise_folder(tmp_path, elements=elements, reverse=reverse) / "noise_devices.txt"
            _, ranked = post.noise_contributors(path)
            assert ranked[0]["device"] == f"xdut.xopamp.xota.{first}"
            assert ranked[0]["share_pct"] > ranked[1]["share_pct"]


def test_noise_lists_five_devices(tmp_path, capsys):
    figures, notes = figures_of(capsys, "noise", noise_folder(tmp_path))
    rows = [note.split() for note in notes[2:]]
    assert [row[1] for row in rows] == ["xdut.xopamp.xota.xm7", "xdut.xopamp.xota.xm8", "xdut.xopamp.xota.xm3",
                                        "xdut.xopamp.xota.xm1", "xdut.xnetwork.xr2"]
    assert float(rows[0][2]) == pytest.approx(math.sqrt(40 ** 2 + 300 ** 2 + 3 ** 2) / NOISE_GAIN, abs=0.01)
    assert float(rows[0][5]) == pytest.approx(300 / NOISE_GAIN, abs=0.01)
    assert figures["noise_top_share_pct"] == pytest.approx(float(rows[0][3]), abs=0.05)
    assert not any("extracted" in note for note in notes)


def test_noise_extracted_names(tmp_path, capsys):
    elements = {name.replace("xota.xm7", "x12"): value for name, value in NOISE_ELEMENTS.items()}
    _, notes = figures_of(capsys, "noise", noise_folder(tmp_path, elements=elements))
    assert notes[2].split()[1] == "xdut.xopamp.x12"
    assert "extracted netlist" in notes[-1]


@pytest.mark.parametrize("text", [
    noise_text(frequency=1e6),
    noise_text(skip=("onoise.m.xdut.xopamp.xota.xm7.msky130_fd_pr__nfet_01v8",)),
    noise_text(skip=("onoise.m.xdut.xopamp.xota.xm7.msky130_fd_pr__nfet_01v8.1overf",)),
    noise_text(skip=("onoise_r.xdut.xnetwork.xr2.rbody", "onoise_r.xdut.xnetwork.xr2.rbody_thermal",
                     "onoise_r.xdut.xnetwork.xr2.rbody_1overf")),
    noise_text(skip=("onoise_spectrum",)),
    noise_text(skip=("frequency",)),
    noise_text().replace("inoise_spectrum = ", "inoise_total = "),
    noise_text().replace("onoise_rpd_thermal = 1.0000000000e-19", "onoise_rpd_thermal = 1.0000000000e"),
    noise_text().replace("onoise_rpd_thermal = 1.0000000000e-19", "onoise_rpd_thermal = nan"),
    noise_text() + "Error: no such vector all\n",
    noise_text() + noise_text().splitlines()[3] + "\n",
    "",
], ids=["frequency", "no-total", "lost-source", "lost-device", "no-output", "no-frequency", "integrated",
        "cut-exponent", "nan", "error-line", "twice", "empty"])
def test_noise_rejects(tmp_path, capsys, text):
    (tmp_path / "noise_devices.txt").write_text(text)
    assert_fails(capsys, "noise", tmp_path)


def test_noise_missing_file(tmp_path, capsys):
    assert_fails(capsys, "noise", tmp_path)
