# ==============================================================================
# post.py  figures of each LEPIF bench from its run folder
# ==============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from lepif import measure

VREF       = 0.8
SOURCE_OHM = 50.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PostError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def logged(folder, name):
    """The last value that ngspice printed as 'name = number' in run.log."""
    path = folder / "run.log"
    if not path.is_file():
        raise PostError(f"{path} is missing")
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*({NUMBER})\s*$", path.read_text(errors="replace"))
    if not found:
        raise PostError(f"{path} holds no value of {name}")
    return float(found[-1])


def passives(folder):
    r1 = logged(folder, "r1_ohm")
    r2 = logged(folder, "r2_ohm")
    c1 = logged(folder, "c1_f")
    if not (5e3 < r1 < 20e3 and 0.5e3 < r2 < 2e3 and 5e-12 < c1 < 50e-12):
        raise PostError(f"passives out of any corner's range: R1 {r1:g}, R2 {r2:g}, C1 {c1:g}")
    return r1, r2 + SOURCE_OHM, c1


def table(folder, name):
    return measure.read_wrdata(folder / name)


def column(data, name):
    if name not in data:
        raise PostError(f"no column {name} among {sorted(data)}")
    return data[name]


def emit(name, value):
    if not math.isfinite(value):
        raise PostError(f"{name} is not a finite number: {value}")
    print(f"{name} = {value:.6e}")


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def function(folder):
    r1, r2_total, c1 = passives(folder)
    data = table(folder, "function.txt")
    error = measure.rms_error_pct(column(data, "time"), column(data, "v(vsrc)"), column(data, "v(vout)"),
                                  VREF, r1, r2_total, c1, 6e-6, 26e-6)
    emit("error_pct", error)


def dcgain(folder):
    r1, r2_total, _ = passives(folder)
    data = table(folder, "dcgain.txt")
    vin, vout = column(data, "v(vsrc)"), column(data, "v(vout)")
    if len(vin) != 2:
        raise PostError(f"dcgain.txt holds {len(vin)} points, not the two input levels")
    emit("gain_ratio", measure.gain_ratio(vin[0], vout[0], vin[1], vout[1], r1, r2_total))
    emit("gain", -(vout[1] - vout[0]) / (vin[1] - vin[0]))


def ac(folder):
    r1, _, c1 = passives(folder)
    data = table(folder, "ac.txt")
    corner = measure.f3db(column(data, "frequency"), column(data, "v(vout)"))
    emit("f3db_mhz", corner / 1e6)
    emit("f3db_ratio", corner * 2 * math.pi * r1 * c1)


def _edge(t, vin, t_step, r1, r2_total):
    before = measure.average(t, vin, t_step - 100e-9, t_step - 10e-9)
    after = measure.average(t, vin, t_step + 100e-9, t_step + 300e-9)
    return -(r1 / r2_total) * (after - before)


def step(folder):
    r1, r2_total, c1 = passives(folder)
    data = table(folder, "step.txt")
    t, vin, vout = column(data, "time"), column(data, "v(vsrc)"), column(data, "v(vout)")
    if t[-1] < 12e-6 * (1 - 1e-9):
        raise PostError(f"step.txt ends at {t[-1] * 1e6:.3f} us, before the falling step's 4 us hold")
    tau = r1 * c1
    for edge, t_step, t_end in (("rise", 4e-6, 8e-6), ("fall", 8e-6, 12e-6)):
        keep = (t >= t_step - 0.5e-6) & (t <= t_end)
        ideal = _edge(t, vin, t_step, r1, r2_total)
        settle, ratio = measure.step_settling(t[keep], vout[keep], t_step, ideal)
        if math.isinf(settle):
            print(f"note: the {edge} step never entered its 1 % band; its figure is the whole hold, a lower bound")
            settle = t_end - t_step
        emit(f"settle_{edge}_tau", settle / tau)
        emit(f"step_ratio_{edge}", ratio)


RELEASE    = 0.5e-6
LATE_RUNS  = ("late04", "late2")


def wakeup(folder):
    data = table(folder, "wakeup.txt")
    settle = measure.wakeup_settling(column(data, "time"), column(data, "v(vout)"), RELEASE, VREF)
    emit("settle_us", settle * 1e6)
    line = table(folder, "wakeup_line.txt")
    settle = measure.wakeup_settling(column(line, "time"), column(line, "v(vout)"), RELEASE, VREF)
    emit("settle_line_us", settle * 1e6)

    # late bias, timed from its arrival
    for run in LATE_RUNS:
        arrival = logged(folder, f"arrival_{run}_us") * 1e-6
        if arrival <= RELEASE:
            raise PostError(f"the bias of run {run} arrives at {arrival * 1e6:g} us, not after PD release")
        late = table(folder, f"wakeup_{run}.txt")
        settle = measure.wakeup_settling(column(late, "time"), column(late, "v(vout)"), arrival, VREF)
        emit(f"settle_{run}_us", settle * 1e6)


def wakeup_line(folder):
    line = table(folder, "wakeup_line.txt")
    settle = measure.wakeup_settling(column(line, "time"), column(line, "v(vout)"), RELEASE, VREF)
    emit("settle_line_us", settle * 1e6)


# IREF after the detector bench's step, over its level before
TRIP_STEP    = 0.75
TRIP_DRIFT   = 0.05
TRIP_MOMENTS = ("rise", "trip")


def detector_trip(folder):
    """The PBIAS leg's current where rdy rises and where hold falls, over its
    settled current and over the IBIAS diode's current at that moment, each
    read from its gate voltage. Over the 25 % step of IREF the log of each
    current is taken as linear in its gate voltage."""
    steps = {}
    for net in ("pbias", "ibias"):
        step = logged(folder, f"{net}_step_mv")
        drift = logged(folder, f"{net}_drift_mv")
        if step <= 0:
            raise PostError(f"{net} moves by {step:g} mV over the IREF step, the wrong way or not at all")
        if drift > TRIP_DRIFT * step:
            raise PostError(f"{net} drifts by {drift:g} mV where it should have settled, "
                            f"over {TRIP_DRIFT:.0%} of its {step:g} mV step")
        steps[net] = step
    for moment in TRIP_MOMENTS:
        leg, diode = (TRIP_STEP ** (logged(folder, f"{net}_{moment}_mv") / steps[net]) for net in ("pbias", "ibias"))
        emit(f"leg_at_{moment}", leg)
        emit(f"ratio_at_{moment}", leg / diode)


LOOP_LEVELS = ("low", "mid", "high")

# file tag and figure tag of each load on VOUT; the fixture's 2 pF has none
LOOP_LOADS = {"2 pF": "", "1 pF": "_1p", "3 pF": "_3p"}


def least(figures):
    """Name and value of the smallest of a dict of figures."""
    if not figures:
        raise PostError("no figure to pick the least from")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise PostError(f"{name} is not a finite number: {value}")
    name = min(figures, key=figures.get)
    return name, figures[name]


def loop_margin(folder, run):
    voltage = table(folder, f"loop_voltage_{run}.txt")
    current = table(folder, f"loop_current_{run}.txt")
    freq = column(voltage, "frequency")
    other = column(current, "frequency")
    if len(freq) != len(other) or not np.allclose(freq, other, rtol=1e-9, atol=0):
        raise PostError(f"the two Tian runs {run} have different sweeps")
    gain = measure.tian_loop_gain(column(voltage, "v(vout)"), column(voltage, "i(vprobe)"),
                                  column(current, "v(vout)"), column(current, "i(vprobe)"))
    return measure.phase_margin(freq, gain)


# file tag of each bank code that loop_codes runs
LOOP_CODES = {0: "_c0", 63: "_c63"}


def loop(folder):
    for load, tag in LOOP_LOADS.items():
        margins, crossings = {}, {}
        for level in LOOP_LEVELS:
            margins[level], crossings[level] = loop_margin(folder, level + tag)
            emit(f"phase_margin_{level}{tag}_deg", margins[level])
        level, margin = least(margins)
        print(f"note: least margin with {load} at the {level} output level")
        emit(f"phase_margin{tag}_deg", margin)
        emit(f"crossover{tag}_mhz", crossings[level] / 1e6)


def loop_codes(folder):
    """Least margin of each bank end over every level and load."""
    for code, code_tag in LOOP_CODES.items():
        margins, crossings = {}, {}
        for tag in LOOP_LOADS.values():
            for level in LOOP_LEVELS:
                run = f"{level}{tag}{code_tag}"
                margins[run], crossings[run] = loop_margin(folder, run)
        run, margin = least(margins)
        print(f"note: least margin at code {code} in run {run}")
        emit(f"phase_margin_code{code}_deg", margin)
        emit(f"crossover_code{code}_mhz", crossings[run] / 1e6)


def thd(folder):
    data = table(folder, "thd.txt")
    t, vout = column(data, "time"), column(data, "v(vout)")
    keep = t >= 9e-6
    emit("thd_db", measure.thd_db(t[keep], vout[keep], 100e3, 5))
    emit("vout_pp", float(vout[keep].max() - vout[keep].min()))


def opmargin(folder):
    path = folder / "opmargin.txt"
    if not path.is_file():
        raise PostError(f"{path} is missing")
    values = {}
    for line in path.read_text().split("\n"):
        if not line.strip():
            continue
        match = re.fullmatch(rf"@m\.xdut\.xopamp\.(\S+)\.msky130_fd_pr__\w+\[(vds|vdsat)\]\s*=\s*({NUMBER})", line.strip())
        if not match:
            raise PostError(f"{path}: cannot read {line!r}")
        values.setdefault(match[1], {})[match[2]] = float(match[3])
    if not values:
        raise PostError(f"{path} lists no device")
    margins = {}
    for device, pair in values.items():
        if set(pair) != {"vds", "vdsat"}:
            raise PostError(f"{device} lacks vds or vdsat")
        margins[device] = abs(pair["vds"]) - abs(pair["vdsat"])
    worst = min(margins, key=margins.get)
    print(f"note: least margin at {worst}, {len(margins)} devices")
    emit("sat_margin_mv", margins[worst] * 1e3)


# ------------------------------------------------------------------------------
# Noise contributors
# ------------------------------------------------------------------------------

NOISE_FREQUENCY = 100e3
NOISE_LISTED    = 5

# ngspice 45 names BSIM4 sources onoise.<element>.<source> and those of other
# devices (resistors, diodes) onoise_<element>_<source>; the bare name is the
# element's total
BSIM4_SOURCES = {
    "id": "thermal", "rd": "thermal", "rs": "thermal", "rg": "thermal",
    "rbps": "thermal", "rbpd": "thermal", "rbpb": "thermal", "rbsb": "thermal", "rbdb": "thermal",
    "1overf": "flicker",
    "igs": "other", "igd": "other", "igb": "other",
}
OTHER_SOURCES = {"thermal": "thermal", "1overf": "flicker", "rs": "thermal", "id": "other"}

# elements inside the kit's device subcircuits, named after their instance
KIT_ELEMENT = re.compile(r"msky130_fd_pr__\w+|rbody|rhead")


def printed_vectors(path):
    """Vectors of one point that 'print all' wrote as 'name = number' lines."""
    if not path.is_file():
        raise PostError(f"{path} is missing")
    vectors = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"(\S+) = ({NUMBER})", line.strip())
        if not match:
            raise PostError(f"{path}: cannot read {line!r}")
        if match[1] in vectors:
            raise PostError(f"{path}: {match[1]} is printed twice")
        value = float(match[2])
        if not math.isfinite(value) or value < 0:
            raise PostError(f"{path}: {match[1]} is {value}, not a noise density")
        vectors[match[1]] = value
    return vectors


def noise_elements(vectors):
    """Total and thermal, flicker and other power of each noisy element."""
    totals, parts = {}, {}
    for name, value in vectors.items():
        head, rest = name[:len("onoise.")], name[len("onoise."):]
        if head == "onoise.":
            element, _, source = rest.rpartition(".")
            kind = BSIM4_SOURCES.get(source)
        elif head == "onoise_" and name != "onoise_spectrum":
            element, _, source = rest.rpartition("_")
            kind = OTHER_SOURCES.get(source)
        else:
            continue
        if kind is None:
            totals[rest] = value
        else:
            power = parts.setdefault(element, {"thermal": 0.0, "flicker": 0.0, "other": 0.0})
            power[kind] += value ** 2
    for element in parts:
        if element not in totals:
            raise PostError(f"noise sources of {element} without its total")
    elements = {}
    for element, total in totals.items():
        power = parts.get(element, {"thermal": 0.0, "flicker": 0.0, "other": total ** 2})
        if not math.isclose(sum(power.values()), total ** 2, rel_tol=1e-3, abs_tol=1e-40):
            raise PostError(f"the noise sources of {element} do not add up to its total")
        elements[element] = power
    if not elements:
        raise PostError("no device noise vector")
    return elements


def device_of(element):
    """Instance path of the device that holds an element, without its type letter."""
    parts = element.split(".")
    if len(parts) < 2:
        return element
    parts = parts[1:]
    if len(parts) > 1 and KIT_ELEMENT.fullmatch(parts[-1]):
        parts = parts[:-1]
    return ".".join(parts)


def noise_contributors(path):
    """Input-referred noise density and the devices ranked by output noise power.

    Each device comes with its name, input-referred density, share of the
    output noise power and its thermal, flicker and other densities, every
    density in V/rtHz at the input source.
    """
    vectors = printed_vectors(path)
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise PostError(f"{path} holds no {name}")
    if not math.isclose(vectors["frequency"], NOISE_FREQUENCY, rel_tol=1e-6):
        raise PostError(f"{path} is at {vectors['frequency']:g} Hz, not {NOISE_FREQUENCY:g} Hz")
    output, referred = vectors["onoise_spectrum"], vectors["inoise_spectrum"]
    if output <= 0 or referred <= 0:
        raise PostError(f"{path}: no output noise")
    gain = output / referred

    devices = {}
    for element, power in noise_elements(vectors).items():
        total = devices.setdefault(device_of(element), {"thermal": 0.0, "flicker": 0.0, "other": 0.0})
        for kind, value in power.items():
            total[kind] += value
    covered = sum(sum(power.values()) for power in devices.values())
    if not math.isclose(covered, output ** 2, rel_tol=1e-3):
        raise PostError(f"the devices add up to {100 * covered / output ** 2:.2f} % of the output noise power")

    ranked = []
    for device, power in devices.items():
        whole = sum(power.values())
        ranked.append({"device": device, "density": math.sqrt(whole) / gain,
                       "share_pct": 100 * whole / output ** 2,
                       **{kind: math.sqrt(value) / gain for kind, value in power.items()}})
    ranked.sort(key=lambda entry: entry["share_pct"], reverse=True)
    return referred, ranked


def noise(folder):
    referred, ranked = noise_contributors(folder / "noise_devices.txt")
    print(f"note: {NOISE_LISTED} largest of {len(ranked)} noise contributors at 100 kHz, macro alone, "
          f"referred to VS ({referred * 1e9:.2f} nV/rtHz in all)")
    print(f"note: {'device':<32} {'nV/rtHz':>8} {'share %':>8} {'thermal':>8} {'flicker':>8} {'other':>8}")
    for entry in ranked[:NOISE_LISTED]:
        print(f"note: {entry['device']:<32} {entry['density'] * 1e9:8.2f} {entry['share_pct']:8.1f} "
              f"{entry['thermal'] * 1e9:8.2f} {entry['flicker'] * 1e9:8.2f} {entry['other'] * 1e9:8.2f}")
    if any(re.fullmatch(r"x\d+", entry["device"].rpartition(".")[2]) for entry in ranked[:NOISE_LISTED]):
        print("note: devices named x<number> are those of the extracted netlist, renumbered by Magic")
    emit("noise_top_share_pct", ranked[0]["share_pct"])


BENCHES = {name: globals()[name] for name in
           ("function", "dcgain", "ac", "step", "wakeup", "wakeup_line", "detector_trip", "loop", "loop_codes", "thd",
            "opmargin", "noise")}


def run_bench(prog, benches, errors, argv=None):
    """Command line of a post script: one bench's figures from its run folder."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("bench", choices=sorted(benches))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no run folder, set SIGNOFF_DIR or --dir", file=sys.stderr)
        return 2
    try:
        benches[arguments.bench](Path(folder))
    except errors as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    return run_bench("python3 -m lepif.post", BENCHES, (PostError, measure.MeasureError), argv)


if __name__ == "__main__":
    sys.exit(main())
