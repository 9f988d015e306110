# ============================================================================
# trim_bench.py  C1 trim search at test, held at the corner
# ============================================================================

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

from lepif import measure, spice
from lepif.post import NUMBER, column, emit

ROOT      = Path(__file__).resolve().parent.parent
FILTER    = ROOT / "benches" / "trim" / "filter.inc"
PASSIVES  = ROOT / "benches" / "passives.inc"
RUN_LIMIT = 300

BITS      = 6
LOWEST    = 0
HIGHEST   = 2 ** BITS - 1
TARGET_HZ = 1.00e6
TEST_TEMP = 27.0
TEST_VDD  = 1.8

# A part trimmed at 27 C runs 2.8 to 3.0 % fast at -40 C and 5.6 to 5.8 % slow
# at 125 C in this bench's runs at the five corners and six crossings, since R1
# rises with temperature and the MIM has no temperature term. Aiming 0.4 % high
# leaves about 0.8 % to the 2 % test limit and to the 7 % limit at 125 C alike,
# wherever a part's corner falls between two codes (half a step is 0.8 %).
AIM_HZ    = 1.004e6

TEMP_TOLERANCE = 0.01
VDD_TOLERANCE  = 1e-6


class TrimError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def bisect(response, aim, bits=BITS):
    """Successive approximation from the top bit, one run a bit.

    response(code) gives the -3 dB frequency, which falls as the code rises. A
    bit is kept while the frequency stays above the aim, so the code returned
    is the highest one above the aim (0 when even code 1 is below it). Returns
    the code and every frequency measured, by code.
    """
    measured = {}
    code = 0
    for bit in reversed(range(bits)):
        trial = code + 2 ** bit
        measured[trial] = response(trial)
        if measured[trial] > aim:
            code = trial
    return code, measured


def beside(code, lowest=LOWEST, highest=HIGHEST):
    """The code and its neighbours inside the bank's range."""
    if not lowest <= code <= highest:
        raise TrimError(f"code {code} is outside {lowest} to {highest}")
    return [trial for trial in (code - 1, code, code + 1) if lowest <= trial <= highest]


def check_monotonic(measured):
    """Every measured frequency must fall strictly as the code rises."""
    if len(measured) < 2:
        raise TrimError("fewer than two codes measured, so no slope is known")
    codes = sorted(measured)
    for lower, upper in zip(codes, codes[1:]):
        if not measured[upper] < measured[lower]:
            raise TrimError(f"-3 dB frequency does not fall from code {lower} "
                            f"({measured[lower]:.6g} Hz) to code {upper} ({measured[upper]:.6g} Hz)")


def best(measured, aim):
    """The measured code nearest the aim, the lower code on a tie."""
    if not measured:
        raise TrimError("no code measured")
    return min(sorted(measured), key=lambda code: abs(measured[code] - aim))


def search(response, aim, bits=BITS):
    """Bisect, measure the codes beside the one found, keep the best.

    Returns the code and every frequency measured, by code.
    """
    found, measured = bisect(response, aim, bits)
    for code in beside(found, LOWEST, 2 ** bits - 1):
        if code not in measured:
            measured[code] = response(code)
    check_monotonic(measured)
    return best(measured, aim), measured


def error_pct(frequency, target=TARGET_HZ):
    return (frequency / target - 1) * 100


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def deck(name, code, header, netlist, condition=None):
    """Deck text for one run at one code.

    condition is (temperature, supply) to override the header's own, or None
    to keep them.
    """
    setup = [f"alterparam code = {code}"]
    if condition:
        temp, vdd = condition
        setup += [f"alterparam vdd = {vdd:g}", "reset",
                  # After reset, because reset brings back the header's .temp and
                  # silently drops an override given before it.
                  f"option temp = {temp:g}"]
    else:
        setup += ["reset"]

    lines = [
        f"LEPIF trim search: {name}",
        f".include {header}",
        f".include {netlist}",
        f".include {FILTER}",
        "",
        ".control", *setup, ".endc",
        "",
        f".include {PASSIVES}",
        "",
        ".control",
        "save v(vout) v(vdd) v(tread)",
        "op",
        "let temp_c = v(tread)",
        "let vdd_v = v(vdd)",
        "print temp_c vdd_v",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac dec 200 10k 100meg",
        f"wrdata {name}.txt v(vout)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def printed(log, name):
    """The last 'name = number' that a log holds."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if not found:
        raise TrimError(f"the log holds no value of {name}")
    if not re.fullmatch(NUMBER, found[-1]):
        raise TrimError(f"{name} = {found[-1]} is not a number")
    value = float(found[-1])
    if not math.isfinite(value):
        raise TrimError(f"{name} = {found[-1]} is not finite")
    return value


def check_run(log, code, temp, vdd):
    """The code, temperature and supply that a run really used must be asked for."""
    read_code = printed(log, "trim_code")
    read_temp = printed(log, "temp_c")
    read_vdd = printed(log, "vdd_v")
    if read_code != code:
        raise TrimError(f"the run read code {read_code:g} back, not {code}")
    if abs(read_temp - temp) > TEMP_TOLERANCE:
        raise TrimError(f"the run was at {read_temp:g} C, not {temp:g} C")
    if abs(read_vdd - vdd) > VDD_TOLERANCE:
        raise TrimError(f"the run was at {read_vdd:g} V, not {vdd:g} V")
    return read_temp, read_vdd


class Runs:
    """Runs of the filter at one corner, each code and condition once."""

    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.done = {}
        self.read = {}

    def f3db(self, code, condition):
        # A corner at 27 C and 1.8 V needs no runs of its own.
        key = (code, condition)
        if key not in self.done:
            tag = "test" if condition == (TEST_TEMP, TEST_VDD) else "corner"
            name = f"code{code:02d}_{tag}"
            override = condition if tag == "test" else None
            log = spice.simulate(self.folder, name, deck(name, code, self.header, self.netlist, override), RUN_LIMIT)
            self.read[tag] = check_run(log, code, *condition)
            data = measure.read_wrdata(self.folder / f"{name}.txt")
            self.done[key] = measure.f3db(column(data, "frequency"), column(data, "v(vout)"))
        return self.done[key]


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def bench(folder, header, netlist, corner):
    started = time.monotonic()
    test = (TEST_TEMP, TEST_VDD)
    runs = Runs(folder, header, netlist)

    code, measured = search(lambda trial: runs.f3db(trial, test), AIM_HZ)
    f3db_test = measured[code]
    f3db_corner = runs.f3db(code, corner)
    ends = {(end, tag): runs.f3db(end, condition)
            for tag, condition in (("test", test), ("corner", corner))
            for end in (LOWEST, HIGHEST)}

    for tag, (temp, vdd) in runs.read.items():
        print(f"note: the {tag} runs read back {temp:.2f} C and {vdd:.4f} V")
    if corner == test:
        print("note: the corner is the test condition, so the test runs serve it")
    searched = ", ".join(f"{trial} ({measured[trial] / 1e6:.4f} MHz)" for trial in sorted(measured))
    print(f"note: {len(runs.done)} runs in {time.monotonic() - started:.0f} s, "
          f"codes measured at the test condition: {searched}")
    if code in (LOWEST, HIGHEST):
        print(f"note: the search ended at code {code}, an end of the bank")

    emit("code", code)
    emit("aim_mhz", AIM_HZ / 1e6)
    emit("f3db_test_mhz", f3db_test / 1e6)
    emit("error_test_pct", error_pct(f3db_test))
    emit("f3db_corner_mhz", f3db_corner / 1e6)
    emit("error_corner_pct", error_pct(f3db_corner))
    for (end, tag), frequency in ends.items():
        emit(f"f3db_code{end}_{tag}_mhz", frequency / 1e6)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lepif.trim_bench")
    parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        corner = (float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        print(f"error: {missing.args[0]} is not set; the bench runs under signoff", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"error: SIGNOFF_TEMP or SIGNOFF_VDD is not a number: {error}", file=sys.stderr)
        return 2
    for path in (header, netlist, FILTER, PASSIVES):
        if not path.is_file():
            print(f"error: {path} is missing", file=sys.stderr)
            return 1
    try:
        bench(folder, header, netlist, corner)
    except (TrimError, measure.MeasureError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
