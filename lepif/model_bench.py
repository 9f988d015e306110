# ============================================================================
# model_bench.py  fit the op-amp model at one corner, compare the filters
# ============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

from lepif import fit, measure, spice
from lepif.post import NUMBER, column, emit

ROOT      = Path(__file__).resolve().parent.parent
DECKS     = ROOT / "benches" / "model"
OSDI      = ROOT / "build" / "model" / "lepif_opamp.osdi"
VREF      = 0.8
VIN_HELD  = 0.84
T_PD      = 0.5e-6
RUN_LIMIT = 600
RELEASE_ROUNDS    = 8
RELEASE_TOLERANCE = 0.5e-9
CODES             = (32, 0, 63)
RELEASE_CODE      = 63


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

TRANSISTORS = """\
.subckt amp VDD VSS INN INP OUT IBIAS PD
XA VDD VSS INN INP OUT IBIAS PD lepif_opamp
.ends amp
"""

MODEL = """\
.model lepif_va lepif_opamp_va {parameters}
.subckt amp VDD VSS INN INP OUT IBIAS PD
NA VDD VSS INN INP OUT IBIAS PD lepif_va
.ends amp
"""


def run(folder, name, deck, amp, header, netlist, osdi=None):
    """Run one deck on the transistors or the model; returns its log text."""
    lines = [f"LEPIF model fit: {name}"]
    if osdi:
        lines += [".control", f"pre_osdi {osdi}", ".endc"]
    lines += [f".include {header}", f".include {netlist}", amp, f".include {DECKS / deck}", ".end", ""]
    return spice.simulate(folder, name, "\n".join(lines), RUN_LIMIT)


def printed(log, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*({NUMBER})\s*$", log)
    if not found:
        raise BenchError(f"the log holds no value of {name}")
    return float(found[-1])


def card(parameters):
    return " ".join(f"{name}={value:.6e}" for name, value in parameters.items())


def trim_codes(log):
    """Every trim_code that the log prints, in order, as whole numbers."""
    codes = []
    for text in re.findall(r"(?m)^trim_code\s*=\s*(\S+)\s*$", log):
        if not re.fullmatch(NUMBER, text):
            raise BenchError(f"trim_code is not a number: {text!r}")
        value = float(text)
        if value != round(value) or not 0 <= value <= 63:
            raise BenchError(f"trim_code {value:g} is not a code of the bank")
        codes.append(int(value))
    return codes


def check_codes(log, expected, name):
    """Fails unless the run set exactly the expected codes, in that order."""
    found = trim_codes(log)
    if found != list(expected):
        shown = ", ".join(str(code) for code in found) or "none"
        raise BenchError(f"{name}: the TRIM pins gave codes {shown}, not "
                         f"{', '.join(str(code) for code in expected)}")


def code_tag(code):
    return "" if code == CODES[0] else f"_code{code}"


# ----------------------------------------------------------------------------
# Fit and comparison
# ----------------------------------------------------------------------------

def bench(folder, header, netlist):
    def transistors(name, deck):
        return run(folder, name, deck, TRANSISTORS, header, netlist)

    # The model's decks write the same files, so they run in a folder of their own.
    behavioural = folder / "model"
    behavioural.mkdir(exist_ok=True)

    def model(name, deck, parameters):
        return run(behavioural, name, deck, MODEL.format(parameters=card(parameters)),
                   header, netlist, osdi=OSDI)

    def records(file):
        return measure.read_wrdata(folder / file)

    def model_records(file):
        return measure.read_wrdata(behavioural / file)

    # open loop
    log = transistors("openloop", "openloop.inc")
    data = records("openloop.txt")
    gain = -column(data, "v(vout)") / column(data, "v(inn)")
    a0, gbw, fp2 = fit.open_loop(column(data, "frequency"), gain)
    parameters = {
        "vos":     printed(log, "vos_v"),
        "a0":      a0,
        "gbw":     gbw,
        "fp2":     fp2,
        "idd_on":  printed(log, "idd_on_a"),
        "r_ibias": printed(log, "ibias_v") / printed(log, "ibias_a"),
    }

    # follower steps
    transistors("follower", "follower.inc")
    data = records("follower.txt")
    t, vout = column(data, "time"), column(data, "v(vout)")
    parameters["slew_rise"] = fit.slew(t, vout, 100e-9, 390e-9)
    parameters["slew_fall"] = -fit.slew(t, vout, 400e-9, 690e-9)

    # swing
    transistors("swing", "swing.inc")
    parameters["vout_high"], parameters["vout_low"] = fit.swing(
        column(records("swing_high.txt"), "v(vout)"),
        column(records("swing_low.txt"), "v(vout)"))

    # power-down
    log = transistors("switch", "switch.inc")
    parameters["r_on"] = printed(log, "r_on_ohm")
    parameters["idd_off"] = printed(log, "idd_off_a")

    # release, transistors, then the model's two delays until both agree
    check_codes(transistors("release", "release.inc"), (RELEASE_CODE,), "release")
    data = records("release.txt")
    follow, half = fit.release(column(data, "time"), column(data, "v(vout)"), T_PD, VREF)
    parameters["tau_bias"] = follow / math.log(2)

    # VOUT passes half-way about ln 2 R1 C1 after the release, 153 ns at code 63
    parameters["t_release"] = max(half - 153e-9, follow)
    for _ in range(RELEASE_ROUNDS):
        check_codes(model("release", "release.inc", parameters), (RELEASE_CODE,), "model release")
        data = model_records("release.txt")
        follow_model, half_model = fit.release(column(data, "time"), column(data, "v(vout)"), T_PD, VREF)
        if abs(follow_model - follow) <= RELEASE_TOLERANCE and abs(half_model - half) <= RELEASE_TOLERANCE:
            break
        parameters["tau_bias"] = max(parameters["tau_bias"] + (follow - follow_model) / math.log(2), 0.1e-9)
        parameters["t_release"] = max(parameters["t_release"] + half - half_model, 1e-9)
    else:
        raise BenchError(f"the release fit did not settle in {RELEASE_ROUNDS} rounds: "
                         f"follower {follow_model * 1e9:.2f} ns against {follow * 1e9:.2f} ns, "
                         f"half-way {half_model * 1e9:.2f} ns against {half * 1e9:.2f} ns")

    # filter at every code, transistors and model, one set of parameters
    def corners(log, read, name):
        check_codes(log, CODES, name)
        found = {}
        for code in CODES:
            data = read(f"filter{code_tag(code)}.txt")
            found[code] = measure.f3db(column(data, "frequency"), column(data, "v(vout)"))
        if not found[0] > found[32] > found[63]:
            raise BenchError(f"{name}: f-3dB does not fall as the code rises "
                             f"({', '.join(f'{found[code] / 1e6:.4f}' for code in (0, 32, 63))} MHz "
                             "at codes 0, 32 and 63)")
        return found

    corner = corners(transistors("filter", "filter.inc"), records, "filter")
    corner_model = corners(model("filter", "filter.inc", parameters), model_records, "model filter")

    (folder / "lepif_opamp.model").write_text(
        "* lepif_opamp.model  fitted by lepif.model_bench, do not edit\n"
        f"* corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}\n"
        f".model lepif_va lepif_opamp_va {card(parameters)}\n")

    for code in CODES:
        emit(f"f3db_ratio{code_tag(code)}", corner_model[code] / corner[code])
    for code in CODES:
        emit(f"f3db_mhz{code_tag(code)}", corner[code] / 1e6)
        emit(f"f3db_model_mhz{code_tag(code)}", corner_model[code] / 1e6)
    emit("a0_db", 20 * math.log10(parameters["a0"]))
    emit("gbw_mhz", parameters["gbw"] / 1e6)
    emit("fp2_mhz", parameters["fp2"] / 1e6)
    emit("vos_mv", parameters["vos"] * 1e3)
    emit("slew_rise_v_us", parameters["slew_rise"] / 1e6)
    emit("slew_fall_v_us", parameters["slew_fall"] / 1e6)
    emit("vout_high_v", parameters["vout_high"])
    emit("vout_low_v", parameters["vout_low"])
    emit("tau_bias_ns", parameters["tau_bias"] * 1e9)
    emit("t_release_ns", parameters["t_release"] * 1e9)
    emit("r_on_ohm", parameters["r_on"])
    emit("idd_on_ma", parameters["idd_on"] * 1e3)
    emit("idd_off_ua", parameters["idd_off"] * 1e6)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lepif.model_bench")
    parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"error: {missing.args[0]} is not set; the bench runs under signoff", file=sys.stderr)
        return 2
    for path in (header, netlist, OSDI):
        if not path.is_file():
            print(f"error: {path} is missing" + (", run make model" if path == OSDI else ""),
                  file=sys.stderr)
            return 1
    try:
        bench(folder, header, netlist)
    except (BenchError, measure.MeasureError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
