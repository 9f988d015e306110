# ==============================================================================
# model_records.py  long records on the op-amp model, tt
# ==============================================================================

import csv
import math
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from lepif import measure, model_bench, records_model

ROOT    = Path(__file__).resolve().parents[1]
CORNER  = "tt"
FIT_OUT = Path("build") / "signoff" / "records.model"
SPEC    = ROOT / FIT_OUT / "spec" / "model" / CORNER
RUNS    = ROOT / "build" / "model_records"
OUTPUT  = ROOT / "doc" / "model_records.rst"
PICTURE = ROOT / "doc" / "model_records.png"
FIT_CMD = ["signoff", "sim", "signoff/lepif.toml", "model", "--corner", CORNER, "--out", str(FIT_OUT)]

VREF       = 0.8
SOURCE_OHM = 50.0
HELD_MV    = 40.0
T_RELEASE  = 0.5e-6
PARALLEL   = 2

# two tones
FREQ_A         = 95_000
FREQ_B         = 105_000
LEVELS_VPP     = (0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6)
GAIN_NOM       = 10e3 / 1050 / math.sqrt(1 + 0.1 ** 2)
T_SETTLED      = 10e-6
GRID_PERIODS   = 1
MARK_WITHIN_DB = 10.0

# one tone, as in the thd bench
FREQ_THD          = 100_000
TONE_THD          = 42.2e-3
THD_PERIODS       = 20
SIGNOFF_VALUES    = ROOT / "build" / "signoff" / "lepif" / "spec" / "values.csv"

# steps
EDGES = (("rising", 4e-6, 12e-6), ("falling", 12e-6, 20e-6))

FIT_FIGURES = (
    ("f3db_ratio",        "f-3dB of the model over that of the transistors, code 32", "{:.4f}"),
    ("f3db_ratio_code0",  "The same at code 0",                                       "{:.4f}"),
    ("f3db_ratio_code63", "The same at code 63",                                      "{:.4f}"),
    ("a0_db",             "Open-loop DC gain (dB)",                                   "{:.1f}"),
    ("gbw_mhz",           "Gain-bandwidth (MHz)",                                     "{:.0f}"),
    ("fp2_mhz",           "Second pole (MHz)",                                        "{:.0f}"),
    ("slew_rise_v_us",    "Slew rate, rising (V/us)",                                 "{:.0f}"),
    ("slew_fall_v_us",    "Slew rate, falling (V/us)",                                "{:.0f}"),
    ("vout_high_v",       "Highest VOUT (V)",                                         "{:.3f}"),
    ("vout_low_v",        "Lowest VOUT (V)",                                          "{:.3f}"),
    ("t_release_ns",      "Release delay of the model (ns)",                          "{:.0f}"),
)


class RecordFailure(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Model fit
# ------------------------------------------------------------------------------

def fit():
    """Fits the model at tt and returns the fit's printed figures."""
    done = subprocess.run(FIT_CMD, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    sys.stdout.write(done.stdout)
    if done.returncode != 0:
        raise RecordFailure(f"`{' '.join(FIT_CMD)}` exited with {done.returncode}")
    for name in ("lepif_opamp.model", "header.spice", "cells.spice", "command.log"):
        if not (SPEC / name).is_file():
            raise RecordFailure(f"{SPEC / name} is missing after the fit")
    log = (SPEC / "command.log").read_text(errors="replace")
    return {name: model_bench.printed(log, name) for name, _, _ in FIT_FIGURES}


def amp(parameters=""):
    lines = [f".include {SPEC / 'lepif_opamp.model'}"]
    if parameters:
        lines.append(f".param {parameters}")
    lines += [".subckt amp VDD VSS INN INP OUT IBIAS PD",
              "NA VDD VSS INN INP OUT IBIAS PD lepif_va",
              ".ends amp", ""]
    return "\n".join(lines)


def simulate(job):
    """Runs one record deck on the model in a fresh folder of its own."""
    folder, name, deck, parameters = job
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return model_bench.run(folder, name, deck, amp(parameters), SPEC / "header.spice",
                           SPEC / "cells.spice", osdi=model_bench.OSDI)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def tone_parameters(tone_a, tone_b, freq_a, freq_b):
    return f"tone_a={tone_a:.6e} tone_b={tone_b:.6e} freq_a={freq_a} freq_b={freq_b}"


def jobs():
    listed = {}
    for level in LEVELS_VPP:
        tone = level / 4 / GAIN_NOM
        listed[("twotone", level)] = (RUNS / f"twotone_{round(level * 1000):04d}mvpp", "twotone",
                                      "twotone.inc", tone_parameters(tone, tone, FREQ_A, FREQ_B))
    listed[("thd",)] = (RUNS / "thd", "twotone", "twotone.inc",
                        tone_parameters(TONE_THD, 0, FREQ_THD, FREQ_B))
    listed[("wakeup",)] = (RUNS / "long_wakeup", "long_wakeup", "long_wakeup.inc", "")
    listed[("step",)] = (RUNS / "long_step", "long_step", "long_step.inc", "")
    return listed


def waveform(folder, file, *names):
    data = measure.read_wrdata(folder / file)
    for name in ("time", *names):
        if name not in data:
            raise RecordFailure(f"{folder / file} has no column {name}")
    return [data[name] for name in ("time", *names)]


def twotone_figures(folder, level):
    t, vout = waveform(folder, "twotone.txt", "v(vout)")
    t_to = T_SETTLED + GRID_PERIODS / math.gcd(FREQ_A, FREQ_B)
    result = records_model.two_tone(t, vout, FREQ_A, FREQ_B, T_SETTLED, GRID_PERIODS)
    return {
        "level": level,
        "vpp": records_model.peak_to_peak(t, vout, T_SETTLED, t_to),
        "tone_mv": 0.5e3 * (result.amplitude_a + result.amplitude_b),
        "im3_dbc": result.im3_dbc,
        "hd3_dbc": result.hd3_dbc,
        "floor_dbc": result.floor_dbc,
    }


def transistor_thd():
    """The thd row at tt from the last sign-off run, or why there is none."""
    if not SIGNOFF_VALUES.is_file():
        return "not available, no signoff run in build/"
    with SIGNOFF_VALUES.open() as handle:
        for record in csv.DictReader(handle):
            if record["row"] == "thd" and record["where"] == "tt":
                return f"{float(record['value']):.1f}"
    return "not available, the last signoff run has no thd row"


def thd_figures(folder):
    t, vout = waveform(folder, "twotone.txt", "v(vout)")

    # thd_db takes the last periods of the record, so keep a margin before them
    keep = t >= T_SETTLED - 1e-6
    return {
        "thd_db": measure.thd_db(t[keep], vout[keep], FREQ_THD, THD_PERIODS),
        "vpp": float(vout[keep].max() - vout[keep].min()),
    }


def wakeup_figures(folder):
    t, vout, _ = waveform(folder, "long_wakeup.txt", "v(vout)", "v(sum)")
    final = measure.average(t, vout, t[-1] - 0.5e-6, t[-1])
    early = measure.average(t, vout, 4.5e-6, 5e-6)
    return {
        "settle_us": measure.wakeup_settling(t, vout, T_RELEASE, VREF) * 1e6,
        "final_v": final,
        "drift_mv": (final - early) * 1e3,
        "undershoot_mv": max(final - float(vout[t >= T_RELEASE].min()), 0.0) * 1e3,
        "t": t, "vout": vout,
    }


def step_figures(folder, log):
    r1 = model_bench.printed(log, "r1_ohm")
    r2_total = model_bench.printed(log, "r2_ohm") + SOURCE_OHM
    c1 = model_bench.printed(log, "c1_f")
    model_bench.check_codes(log, (32,), "long_step")
    if not (5e3 < r1 < 20e3 and 0.5e3 < r2_total < 2e3 and 5e-12 < c1 < 50e-12):
        raise RecordFailure(f"passives out of any corner's range: R1 {r1:g}, R2 + 50 {r2_total:g}, C1 {c1:g}")
    tau = r1 * c1
    t, vsrc, vout = waveform(folder, "long_step.txt", "v(vsrc)", "v(vout)")
    edges = {}
    for edge, t_step, t_end in EDGES:
        before = measure.average(t, vsrc, t_step - 100e-9, t_step - 10e-9)
        after = measure.average(t, vsrc, t_step + 100e-9, t_step + 300e-9)
        ideal = -(r1 / r2_total) * (after - before)
        keep = (t >= t_step - 0.5e-6) & (t <= t_end)
        settle, ratio = measure.step_settling(t[keep], vout[keep], t_step, ideal)
        edges[edge] = {"ideal_v": ideal, "settle_ns": settle * 1e9, "settle_tau": settle / tau,
                       "ratio": ratio}
    return {"r1": r1, "r2_total": r2_total, "c1": c1, "edges": edges, "t": t, "vout": vout}


def measure_all(logs):
    """Figures of every record, or the reason it has none."""
    results = {}

    def attempt(key, work):
        if isinstance(logs[key], Exception):
            results[key] = logs[key]
            return
        try:
            results[key] = work()
        except (measure.MeasureError, model_bench.BenchError, RecordFailure) as error:
            results[key] = error

    listed = jobs()
    for key, (folder, _, _, _) in listed.items():
        if key[0] == "twotone":
            attempt(key, lambda folder=folder, level=key[1]: twotone_figures(folder, level))
        elif key[0] == "thd":
            attempt(key, lambda folder=folder: thd_figures(folder))
        elif key[0] == "wakeup":
            attempt(key, lambda folder=folder: wakeup_figures(folder))
        else:
            attempt(key, lambda folder=folder, key=key: step_figures(folder, logs[key]))
    return results


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def failed(error):
    return f"FAILED: {error}".replace("\n", " ")


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *[f"     - {cell}" for cell in row[1:]]]
    return lines + [""]


def heading(number, text):
    title = f"{number} {text}"
    return [title, "-" * len(title), ""]


def document(fit_figures, fit_error, results):
    lines = [
        ".. Generated by doc/model_records.py from `make model-records`, on the Verilog-A model",
        "   fitted at tt. Do not edit.",
        "",
        "LEPIF op-amp model records",
        "==========================",
        "",
    ]

    lines += heading(1, "Model")
    lines += [
        "The records below run lepif_opamp_va (model/lepif_opamp.va) in the filter at tt, with",
        "lepif_network from its schematic at code 32 and the shared fixture (50 Ohm source with",
        "1 ns edges, 2 pF load). Its parameters are fitted by",
        f"`{' '.join(FIT_CMD)}` from the extracted lepif_opamp, the two release delays at",
        "code 63 and the rest at code 32. No figure below comes from transistors, except the one",
        "quoted for comparison in section 3.",
        "",
    ]
    if fit_error is not None:
        lines += [f"The fit failed, so no record was run. {failed(fit_error)}", ""]
        return lines
    lines += ["The fitted figures that bear on the records are given in the following table.", ""]
    lines += table(["Figure", "Value"],
                   [[about, style.format(fit_figures[name])] for name, about, style in FIT_FIGURES])

    # two tones
    lines += heading(2, "Two-tone linearity")
    lines += [
        f"Two tones of equal amplitude at {FREQ_A / 1e3:.0f} and {FREQ_B / 1e3:.0f} kHz drive VS (deck",
        "benches/model/twotone.inc, 2 ns fixed step, reltol 1e-6). The FFT window is one whole",
        f"period of the {math.gcd(FREQ_A, FREQ_B) / 1e3:.0f} kHz grid, from {T_SETTLED * 1e6:.0f} us. The level is",
        "the peak-to-peak VOUT of the tone pair over the window. IM3 is the larger of the two",
        "third-order products over the weaker tone, HD3 the larger third harmonic over its own tone,",
        "and the other bins are the median bin up to four times the upper tone, the products of",
        f"order three or less left out. A product within {MARK_WITHIN_DB:.0f} dB of the other bins is marked, since the",
        "run does not then tell it from numerical noise or from products of higher order.",
        "",
        "The results per level are given in the following table.",
        "",
    ]
    rows = []
    for level in LEVELS_VPP:
        result = results[("twotone", level)]
        if isinstance(result, Exception):
            rows.append([f"{level:.1f}", failed(result), "", "", "", ""])
            continue

        def product(value):
            text = f"{value:.1f}"
            return text + " (marked)" if value < result["floor_dbc"] + MARK_WITHIN_DB else text

        rows.append([f"{level:.1f}", f"{result['vpp']:.3f}", f"{result['tone_mv']:.1f}",
                     product(result["im3_dbc"]), product(result["hd3_dbc"]), f"{result['floor_dbc']:.1f}"])
    lines += table(["Target (Vpp)", "VOUT (Vpp)", "Each tone (mV peak)", "IM3 (dBc)", "HD3 (dBc)",
                    "Other bins (dBc)"], rows)
    lines += [
        "The model's input stage is a tanh of an input of a few microvolts and its output limits",
        "are soft knees of 5 mV at the fitted highest and lowest VOUT, so it holds almost none of",
        "the transistors' distortion. Its products below the limits are far beneath any transistor",
        "figure and must not be read as the macro's linearity. The sweep shows where the fitted",
        "output limits begin to clip.",
        "",
    ]

    # one tone
    lines += heading(3, "One-tone THD")
    result = results[("thd",)]
    lines += [
        f"A single {FREQ_THD / 1e3:.0f} kHz tone of {TONE_THD * 1e3:.1f} mV at VS, as in benches/thd.sp, drives the same deck.",
        f"THD is taken over the last {THD_PERIODS} periods, harmonics 2 to 9 (lepif.measure.thd_db). The",
        "transistor figure is the thd row at tt of the last `signoff run signoff/lepif.toml` in build/,",
        "on the extracted op-amp.",
        "",
        "The two are compared in the following table.",
        "",
    ]
    if isinstance(result, Exception):
        model_row = ["Model", failed(result), ""]
    else:
        model_row = ["Model", f"{result['thd_db']:.1f}", f"{result['vpp']:.3f}"]
    lines += table(["Op-amp", "THD (dB)", "VOUT (Vpp)"],
                   [model_row, ["Extracted transistors", transistor_thd(), "0.8"]])

    # wake-up
    lines += heading(4, "Wake-up")
    result = results[("wakeup",)]
    lines += [
        f"PD is released at {T_RELEASE * 1e6:.1f} us with VIN held at VREF + {HELD_MV:.0f} mV, and the record runs to",
        "20 us (benches/model/long_wakeup.inc). Settling is to 1 % of the final signal",
        "(lepif.measure.wakeup_settling), and the drift is the final level less the mean over 4.5",
        "to 5 us.",
        "",
        "The wake-up figures are given in the following table.",
        "",
    ]
    if isinstance(result, Exception):
        lines += table(["Figure", "Value"], [["Wake-up", failed(result)]])
    else:
        lines += table(["Figure", "Value"], [
            ["Settling after release (us)", f"{result['settle_us']:.3f}"],
            ["Final VOUT, mean of the last 0.5 us (V)", f"{result['final_v']:.4f}"],
            ["Drift from 5 to 20 us (mV)", f"{result['drift_mv']:.2g}"],
            ["Least VOUT after release, below the final level (mV)", f"{result['undershoot_mv']:.3f}"],
        ])

    # steps
    lines += heading(5, "Output steps")
    result = results[("step",)]
    lines += [
        "VS steps by 84 mV, so VOUT moves between 0.4 and 1.2 V, rising at 4 us and falling at 12 us",
        "with 8 us holds (benches/model/long_step.inc). R1 and R2 are measured in the same run from",
        "two DC points, and C1 from one AC point at 200 kHz as the capacitance between SUM and VOUT.",
        "Settling is to 1 % of the ideal step (lepif.measure.step_settling), and the ratio is the",
        "step over the ideal step.",
        "",
    ]
    if isinstance(result, Exception):
        lines += ["The step figures are given in the following table.", ""]
        lines += table(["Step", "Result"], [["Both", failed(result)]])
    else:
        lines += [
            f"The run gave R1 = {result['r1'] / 1e3:.4f} kOhm, R2 + 50 Ohm = {result['r2_total']:.1f} Ohm and",
            f"C1 = {result['c1'] * 1e12:.3f} pF, so R1 C1 = {result['r1'] * result['c1'] * 1e9:.1f} ns.",
            "",
            "The step figures are given in the following table.",
            "",
        ]
        rows = []
        for edge, _, _ in EDGES:
            figures = result["edges"][edge]
            settle_tau = ("never" if math.isinf(figures["settle_tau"]) else f"{figures['settle_tau']:.3f}")
            settle_ns = ("never" if math.isinf(figures["settle_ns"]) else f"{figures['settle_ns']:.0f}")
            rows.append([edge.capitalize(), f"{figures['ideal_v']:.4f}", settle_ns, settle_tau,
                         f"{figures['ratio']:.4f}"])
        lines += table(["Step", "Ideal step (V)", "Settling (ns)", "Settling (R1 C1)", "Ratio"], rows)

    lines += heading(6, "Waveforms")
    lines += [
        "The picture shows IM3 and HD3 against the level, the first 3 us of the wake-up and the",
        "whole step record, all on the model at tt.",
        "",
        ".. image:: model_records.png",
        "",
    ]
    return lines


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------

def picture(results):
    figure = plt.figure(figsize=(9, 6), dpi=100)
    grid = figure.add_gridspec(2, 2)
    linearity = figure.add_subplot(grid[0, 0])
    wake = figure.add_subplot(grid[0, 1])
    steps = figure.add_subplot(grid[1, :])

    def failure(axes, text):
        axes.text(0.5, 0.5, text, ha="center", va="center", wrap=True, fontsize=8, transform=axes.transAxes)

    # IM3 against level
    measured = [results[("twotone", level)] for level in LEVELS_VPP]
    good = [result for result in measured if not isinstance(result, Exception)]
    if good:
        vpp = [result["vpp"] for result in good]
        linearity.plot(vpp, [result["im3_dbc"] for result in good], "o-", label="IM3")
        linearity.plot(vpp, [result["hd3_dbc"] for result in good], "s--", label="HD3")
        linearity.plot(vpp, [result["floor_dbc"] for result in good], ":", color="grey", label="other bins")
        linearity.legend(fontsize=8)
    if len(good) < len(measured):
        failure(linearity, f"{len(measured) - len(good)} level(s) failed")
    linearity.set_xlabel("VOUT, tone pair (Vpp)")
    linearity.set_ylabel("dBc")
    linearity.set_title(f"Two tones, {FREQ_A // 1000} and {FREQ_B // 1000} kHz, model, tt", fontsize=9)

    # wake-up
    result = results[("wakeup",)]
    if isinstance(result, Exception):
        failure(wake, failed(result))
    else:
        keep = result["t"] <= 3e-6
        wake.plot(result["t"][keep] * 1e6, result["vout"][keep])
    wake.set_xlabel("time (us)")
    wake.set_ylabel("VOUT (V)")
    wake.set_title(f"Wake-up, VREF + {HELD_MV:.0f} mV held, model, tt", fontsize=9)

    # steps
    result = results[("step",)]
    if isinstance(result, Exception):
        failure(steps, failed(result))
    else:
        steps.plot(result["t"] * 1e6, result["vout"])
    steps.set_xlabel("time (us)")
    steps.set_ylabel("VOUT (V)")
    steps.set_title("0.4 to 1.2 V output steps, model, tt", fontsize=9)

    for axes in (linearity, wake, steps):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(PICTURE)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    start = time.monotonic()
    try:
        fit_figures, fit_error = fit(), None
    except (RecordFailure, model_bench.BenchError) as error:
        fit_figures, fit_error = None, error
    if fit_error is not None:
        OUTPUT.write_text("\n".join(document(None, fit_error, None)))
        print(f"error: {fit_error}", file=sys.stderr)
        return 1

    listed = jobs()

    def guarded(job):
        try:
            return simulate(job)
        except model_bench.BenchError as error:
            return error

    # one ngspice per thread
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        logs = dict(zip(listed, pool.map(guarded, listed.values())))
    results = measure_all(logs)

    OUTPUT.write_text("\n".join(document(fit_figures, None, results)))
    picture(results)
    print(f"wrote {OUTPUT.relative_to(ROOT)} and {PICTURE.relative_to(ROOT)} "
          f"in {time.monotonic() - start:.0f} s")

    failures = [(key, result) for key, result in results.items() if isinstance(result, Exception)]
    for key, error in failures:
        print(f"error: {' '.join(str(part) for part in key)}: {error}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
