# ==============================================================================
# records.py  writes the power-down and follower records
# ==============================================================================

import argparse
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lepif import records  # noqa: E402

BUILD   = ROOT / "build" / "signoff"
LIMITS  = ROOT / "signoff" / "lepif.limits.toml"
OUTPUT  = ROOT / "doc" / "pd_records.rst"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

WIDTHS = records.PD_WIDTHS_NS
CASES  = {
    "high_10us": "PD high, 10 us ramp",
    "high_1us":  "PD high, 1 us ramp",
    "low_10us":  "PD low, 10 us ramp",
    "low_1us":   "PD low, 1 us ramp",
}

# limits borrowed from the rows wakeup, c1_release, follower_line and range_line
WAKEUP_MAX_US   = 2.0
C1_MAX_MV       = records.C1_EMPTY_MV
FOLLOWER_MAX_MV = 10.0
RANGE_MIN_MV    = 0.0
VDD_MIN         = records.VDD_MIN

# The datasheet's rule keeps a margin over the least resetting width, because
# mismatch and the crossings are not run in these records.
PULSE_RULE_NS = 20


class Missing(Exception):
    """A figure that the run did not print, for a reason it gave."""


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def fail(message):
    raise SystemExit(f"doc/records.py: {message}")


def extracted(bench):
    """Check that the run simulated lepif_opamp from its layout."""
    netlist = BUILD / f"lepif.sim.{bench}" / "netlists" / "lepif_opamp.spice"
    if not netlist.is_file():
        fail(f"{netlist.relative_to(ROOT)} is missing: run `make {bench.replace('_', '-')}` first")
    first = netlist.read_text(errors="replace").split("\n", 1)[0]
    if "extracted" not in first:
        fail(f"{netlist.relative_to(ROOT)} is not an extracted netlist ({first!r})")


def read_post(bench, corner):
    """Figures, notes and errors that the bench's post printed at one corner."""
    folder = BUILD / f"lepif.sim.{bench}" / "spec" / bench / corner
    for name in ("run.log", "post.log"):
        if not (folder / name).is_file():
            fail(f"{(folder / name).relative_to(ROOT)} is missing: run `make {bench.replace('_', '-')}`")
    figures, notes, errors = {}, [], []
    for line in (folder / "post.log").read_text(errors="replace").splitlines():
        line = line.strip()
        if not line:
            continue
        match = re.fullmatch(rf"(\w+)\s*=\s*({NUMBER})", line)
        if match:
            if match[1] in figures:
                fail(f"{folder.relative_to(ROOT)}/post.log prints {match[1]} twice")
            figures[match[1]] = float(match[2])
        elif line.startswith("note: "):
            notes.append(line[6:])
        elif line.startswith("error: "):
            errors.append(line[7:])
        else:
            fail(f"{folder.relative_to(ROOT)}/post.log: cannot read {line!r}")
    if not figures and not errors:
        fail(f"{folder.relative_to(ROOT)}/post.log holds no figure and no error")
    return {"figures": figures, "notes": notes, "errors": errors, "folder": folder}


def figure(run, name, absent=None):
    """A printed figure; absent names a note that excuses its lack."""
    if name in run["figures"]:
        return run["figures"][name]
    if absent and any(absent in note for note in run["notes"]):
        raise Missing("not set")
    if run["errors"]:
        raise Missing("failed")
    fail(f"{run['folder'].relative_to(ROOT)}/post.log lacks {name} and gives no reason")


def corner_words():
    try:
        limits = tomllib.loads(LIMITS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"{LIMITS.relative_to(ROOT)}: {error}")
    words = {}
    for corner in limits.get("corner", []):
        passives = f", {corner['res']} passives" if "res" in corner else ", typical passives"
        words[corner["name"]] = f"{corner['process']}, {corner['vdd']:.2f} V, {corner['temp']} C{passives}"
    missing = [name for name in CORNERS if name not in words]
    if missing:
        fail(f"{LIMITS.relative_to(ROOT)} has no corner {', '.join(missing)}")
    return words


# ------------------------------------------------------------------------------
# Table rows
# ------------------------------------------------------------------------------

def number(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


class Row:
    def __init__(self, label, name, limit="", low=None, high=None, absent=None, ruled=None):
        self.label, self.name, self.limit = label, name, limit
        self.low, self.high, self.absent = low, high, absent
        self.ruled = ruled or (lambda run: True)

    def cells(self, runs):
        """The cell at each corner, and the corners where the row is missed, within and outside the rules."""
        cells, within, outside = [], [], []
        for corner in CORNERS:
            run = runs[corner]
            try:
                value = figure(run, self.name, self.absent)
            except Missing as reason:
                cells.append(str(reason))
                if str(reason) == "failed":
                    within.append(corner)
                continue
            bad = (self.low is not None and value < self.low) or (self.high is not None and value > self.high)
            cells.append(number(value) + (" (missed)" if bad else ""))
            if bad:
                (within if self.ruled(run) else outside).append(corner)
        return cells, within, outside


def allowed(width):
    """Whether a width is at least the corner's least resetting pulse, so the rules allow it."""
    def check(run):
        try:
            return width >= figure(run, "least_pd_pulse_ns")
        except Missing:
            return True
    return check


def glitch_rows():
    rows = [Row("Least PD pulse that resets the filter (ns)", "least_pd_pulse_ns")]
    rows += [Row(f"C1 when PD falls, {width} ns pulse (mV)", f"vc1_pd_mv_w{width}") for width in WIDTHS]
    rows += [Row(f"PD falling to RELB falling, {width} ns pulse (ns)", f"release_delay_ns_w{width}",
                 absent=f"the {width} ns pulse never set RELB") for width in WIDTHS]
    rows += [Row(f"C1 when RELB falls, {width} ns pulse (mV)", f"vc1_release_mv_w{width}",
                 f"{C1_MAX_MV:g} max", high=C1_MAX_MV, absent=f"the {width} ns pulse never set RELB",
                 ruled=allowed(width)) for width in WIDTHS]
    rows += [Row(f"Recovery of VOUT to 1 %, {width} ns pulse (us)", f"recovery_us_w{width}",
                 f"{WAKEUP_MAX_US:g} max", high=WAKEUP_MAX_US, ruled=allowed(width)) for width in WIDTHS]
    rows += [Row(f"VOUT inside its range, {width} ns pulse (mV)", f"range_mv_w{width}",
                 f"{RANGE_MIN_MV:g} min", low=RANGE_MIN_MV, ruled=allowed(width)) for width in WIDTHS]
    return rows


def ramp_rows():
    rows = []
    for case, words in CASES.items():
        ruled = (lambda run: True) if case.startswith("high") else (lambda run: False)
        rows.append(Row(f"{words}: VDD where RELB first follows it (V)", f"relb_follow_v_{case}"))
        if case.startswith("high"):
            rows += [
                Row(f"{words}: RELB below VDD while PD is high (mV)", f"relb_sag_mv_{case}"),
                Row(f"{words}: C1 while PD is high (mV)", f"vc1_held_mv_{case}", f"{C1_MAX_MV:g} max",
                    high=C1_MAX_MV),
                Row(f"{words}: PD falling to RELB falling (ns)", f"release_delay_ns_{case}"),
                Row(f"{words}: C1 when RELB falls (mV)", f"vc1_release_mv_{case}", f"{C1_MAX_MV:g} max",
                    high=C1_MAX_MV),
                Row(f"{words}: settling after PD falls (us)", f"settle_us_{case}", f"{WAKEUP_MAX_US:g} max",
                    high=WAKEUP_MAX_US),
            ]
        else:
            never = f"{case}, RELB never set during the ramp"
            rows += [
                Row(f"{words}: RELB falling after VDD reaches 1.62 V (us)", f"fire_us_{case}", "0 min",
                    low=0.0, absent=never, ruled=ruled),
                Row(f"{words}: VDD when RELB falls (V)", f"vdd_fire_v_{case}", "1.62 min", low=1.62,
                    absent=never, ruled=ruled),
                Row(f"{words}: C1 when RELB falls (mV)", f"vc1_release_mv_{case}", f"{C1_MAX_MV:g} max",
                    high=C1_MAX_MV, absent=never, ruled=ruled),
                Row(f"{words}: settling after VDD reaches 1.62 V (us)", f"settle_us_{case}",
                    f"{WAKEUP_MAX_US:g} max", high=WAKEUP_MAX_US, ruled=ruled),
            ]
        rows.append(Row(f"{words}: VOUT inside its range (mV)", f"range_mv_{case}", f"{RANGE_MIN_MV:g} min",
                        low=RANGE_MIN_MV, ruled=ruled))
    return rows


def bias_rows():
    return [
        Row("PD falling to RELB falling (us)", "release_us"),
        Row("IBIAS when RELB falls, of its final value (%)", "bias_release_pct"),
        Row("Follower error where RELB starts to fall (mV)", "follower_mv", f"{FOLLOWER_MAX_MV:g} max",
            high=FOLLOWER_MAX_MV),
        Row("C1 when RELB falls (mV)", "vc1_release_mv", f"{C1_MAX_MV:g} max", high=C1_MAX_MV),
        Row("VOUT inside its range (mV)", "range_mv", f"{RANGE_MIN_MV:g} min", low=RANGE_MIN_MV),
        Row("Settling after PD falls (us)", "settle_us"),
    ]


def table(intro, rows, runs):
    lines = [intro, "", ".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Limit",
             *[f"     - {corner}" for corner in CORNERS]]
    within, outside = [], []
    for row in rows:
        cells, inside_rules, outside_rules = row.cells(runs)
        lines += [f"   * - {row.label}", f"     - {row.limit}".rstrip(), *[f"     - {cell}" for cell in cells]]
        if inside_rules:
            within.append(f"* {row.label}: missed at {', '.join(inside_rules)}")
        if outside_rules:
            outside.append(f"* {row.label}: missed at {', '.join(outside_rules)}")
    return lines + [""], within, outside


def failures(bench, runs):
    lines = []
    for corner in CORNERS:
        for error in runs[corner]["errors"]:
            lines.append(f"* {bench} at {corner} failed: {error}")
    return lines


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def worst(runs, name, pick=max):
    values = [runs[corner]["figures"][name] for corner in CORNERS if name in runs[corner]["figures"]]
    return pick(values) if values else None


def main():
    for bench in ("pd_glitch", "supply_ramp", "bias_ramp"):
        extracted(bench)
    glitch = {corner: read_post("pd_glitch", corner) for corner in CORNERS}
    supply = {corner: read_post("supply_ramp", corner) for corner in CORNERS}
    bias = {corner: read_post("bias_ramp", corner) for corner in CORNERS}
    words = corner_words()

    least = worst(glitch, "least_pd_pulse_ns")
    complete = all("least_pd_pulse_ns" in glitch[corner]["figures"] for corner in CORNERS)
    if least is not None and complete:
        below = max((width for width in WIDTHS if width < least), default=None)
        between = f" The {below} ns pulse does not reset it at every corner." if below else ""
        rule = max(PULSE_RULE_NS, least)
        margin = (" The margin is kept because mismatch and the crossings are not run here."
                  if rule > least else "")
        pulse_rule = (f"A PD pulse must last at least {rule:g} ns. The least listed width that resets the "
                      f"filter at every corner is {least:g} ns.{between}{margin}")
    else:
        pulse_rule = "No least PD pulse is given, because the run failed at some corner (see section 5)."

    cases = [case for case in CASES if case.startswith("low")]
    fired = [worst(supply, f"vdd_fire_v_{case}", min) for case in cases]
    fired = [level for level in fired if level is not None]
    left = [worst(supply, f"vc1_release_mv_{case}") for case in cases]
    left = [level for level in left if level is not None]
    ramp_rule = f"PD must be held high from power-up until VDD is at least {VDD_MIN:.2f} V."
    if fired and min(fired) < VDD_MIN:
        ramp_rule += (f" With PD low, RELB opened the C1 switch with VDD as low as {min(fired):.2f} V, and"
                      f" C1 then held up to {max(left):.0f} mV, because the switch, driven from VDD, no longer"
                      " kept it empty.")

    lines = [
        ".. Generated by doc/records.py from `make pd-glitch`, `make supply-ramp` and `make bias-ramp`",
        "   (signoff sim signoff/lepif.toml, lepif_opamp extracted from its layout,",
        "   lepif_network from its schematic). Do not edit.",
        "",
        "LEPIF power-down records",
        "========================",
        "",
        "1 Power-down",
        "------------",
        "",
        "A high level on PD cuts the bias of lepif_opamp and drives RELB high, which closes the C1",
        "switch and shorts VOUT to the summing node. When PD falls, a PMOS timer charges the delay",
        "capacitor and RELB opens the switch after the delay, so the filter starts from VREF with C1",
        "empty. The three records below hold this sequence against a PD pulse that is too short,",
        "against a supply that ramps up with PD low, and against a bias that ramps up slowly after PD",
        "falls. None is a sign-off row. Every figure comes from `signoff sim` at the five corners of",
        "the specification with lepif_opamp extracted from its layout and lepif_network simulated",
        "from its schematic.",
        "",
        "The datasheet states two rules from these records:",
        "",
        *textwrap.wrap(pulse_rule, 100, initial_indent="* ", subsequent_indent="  "),
        *textwrap.wrap(ramp_rule, 100, initial_indent="* ", subsequent_indent="  "),
        "",
        "The corners are listed in the following table.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Process, supply, temperature, passives",
    ]
    for corner in CORNERS:
        lines += [f"   * - {corner}", f"     - {words[corner]}"]
    lines += [
        "",
        "2 Short PD pulses",
        "-----------------",
        "",
        "The bench benches/pd_glitch.sp holds VIN at VREF + 40 mV, so VOUT sits near 0.42 V and C1",
        "holds about 0.38 V, and then applies one PD pulse of each width from 1 to 200 ns with 1 ns",
        "edges. A pulse resets the filter when C1 holds less than 10 mV as PD falls, RELB reaches 90 %",
        "of VDD, and the release delay is at least 90 % of that of the 200 ns pulse. The least pulse is",
        "the shortest width from which every longer width resets. Recovery is counted from PD falling",
        "until VOUT stays within 1 % of its held signal. Where RELB was never set, no release took",
        "place (not set). A miss at a width below the corner's least pulse is listed apart in section 5.",
        "",
    ]
    glitch_table, glitch_within, glitch_outside = table("The figures of each width are given in the following table.",
                                        glitch_rows(), glitch)
    lines += glitch_table
    lines += [
        "3 Supply ramp",
        "-------------",
        "",
        "The bench benches/supply_ramp.sp ramps the macro's supply and its bias mirror, whose",
        "reference current ramps with them, from 0 V to the corner's VDD in 10 us and in 1 us, with",
        "VIN at VREF + 40 mV and VREF present throughout. With PD held high, PD follows the supply and",
        "falls 2 us after the ramp ends, and settling is counted from there. With PD low throughout,",
        "settling is counted from VDD reaching 1.62 V, and RELB should not fall before then. The",
        "first figure of each case is the supply at which RELB first comes within 10 % of VDD. The",
        "PD-low cases break the second rule of section 1 on purpose, so their misses show what that",
        "rule prevents. A VOUT already settled when VDD reaches 1.62 V reads 0 us.",
        "",
    ]
    ramp_table, ramp_within, ramp_outside = table("The figures of each case are given in the following table.",
                                    ramp_rows(), supply)
    lines += ramp_table
    lines += [
        "4 IBIAS ramp",
        "------------",
        "",
        "The bench benches/bias_ramp.sp releases PD while IBIAS ramps from 0 to 10 uA in 10 us,",
        "starting as PD falls, with 5 pF on the bias line and VIN at VREF + 40 mV. The bias-ready",
        "detector compares the PBIAS leg with the IBIAS diode, whatever the bias level, so RELB may",
        "fall well before the bias is complete. The bias at release is the IBIAS pin current when",
        "RELB falls through VDD / 2, over its mean in the last 0.5 us of the run. The follower error",
        "is V(SUM) - V(VREF) where RELB starts to fall (90 % of VDD), as in the follower rows, and",
        "settling is counted from PD falling, so it includes the wait for the bias. The wake-up rows",
        "time their settling from a bias that arrives whole, so the settling has no limit here.",
        "",
    ]
    bias_table, bias_within, bias_outside = table("The figures of each corner are given in the following table.",
                                                  bias_rows(), bias)
    lines += bias_table

    lines += ["5 Failures", "----------", ""]
    within = (failures("pd_glitch", glitch) + failures("supply_ramp", supply) + failures("bias_ramp", bias)
              + glitch_within + ramp_within + bias_within)
    if within:
        lines += ["The runs below failed, or missed a limit within the rules of section 1.", "", *within, ""]
    else:
        lines += ["Every run completed, and within the rules of section 1 every figure met its limit.", ""]
    outside = glitch_outside + ramp_outside + bias_outside
    if outside:
        lines += ["The misses below come from cases that the rules of section 1 exclude, a PD pulse shorter",
                  "than the least pulse at that corner or PD low during the ramp.", "", *outside, ""]

    OUTPUT.write_text("\n".join(lines))
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
    return 0


# ------------------------------------------------------------------------------
# Follower spread over mismatch
# ------------------------------------------------------------------------------

SPREAD_OUTPUT    = ROOT / "doc" / "follower_records.rst"
SPREAD_CORNER    = "ss_hot"
SPREAD_SAMPLES   = 40
SPREAD_RUN       = (f"signoff sim signoff/lepif.toml wakeup --corner {SPREAD_CORNER} "
                    f"--samples {SPREAD_SAMPLES} -j 2")
SETTLED_DRIFT_MV = 0.05
FOLLOWER_RUNS    = {"line": "5 pF on IBIAS", "late04": "IBIAS 0.4 us late", "late2": "IBIAS 2 us late"}

SPREAD = [
    *[(f"follower_{run}_mv", f"Row follower_{run}, {words}") for run, words in FOLLOWER_RUNS.items()],
    ("follower_offset_mv", "Settled follower offset, signed"),
    ("follower_drift_mv", "Change of the offset over its 30 ns window"),
    *[(f"follower_transient_{run}_mv", f"Transient part of follower_{run}, signed")
      for run in FOLLOWER_RUNS],
]


def logged(folder, name):
    """The last value that the deck printed as 'name = number' in run.log."""
    path = folder / "run.log"
    if not path.is_file():
        fail(f"{path.relative_to(ROOT)} is missing: run `{SPREAD_RUN}`")
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(errors="replace"))
    if not found:
        fail(f"{path.relative_to(ROOT)} holds no value of {name}")
    if not re.fullmatch(NUMBER, found[-1]) or not math.isfinite(float(found[-1])):
        fail(f"{path.relative_to(ROOT)}: {name} = {found[-1]!r} is not a number")
    return float(found[-1])


def completed(folder):
    """Fail unless ngspice finished the run without an error and its post printed no error."""
    log, post = folder / "run.log", folder / "post.log"
    for path in (log, post):
        if not path.is_file():
            fail(f"{path.relative_to(ROOT)} is missing: run `{SPREAD_RUN}`")
    text = log.read_text(errors="replace")
    if re.search(r"(?im)^\s*error\b", text) or "Simulation executed from .control section" not in text:
        fail(f"{log.relative_to(ROOT)} holds an error or an unfinished run")
    if re.search(r"(?m)^error: ", post.read_text(errors="replace")):
        fail(f"{post.relative_to(ROOT)} holds an error")


def spread_runs():
    """Figures of the nominal run and of every mismatch sample, by seed."""
    extracted("wakeup")
    folder = BUILD / "lepif.sim.wakeup" / "spec" / "wakeup"
    pattern = re.compile(rf"{re.escape(SPREAD_CORNER)}_sample_(\d+)")
    seeds = sorted(int(match[1]) for path in folder.glob(f"{SPREAD_CORNER}_sample_*")
                   if (match := pattern.fullmatch(path.name)))
    if seeds != list(range(1, SPREAD_SAMPLES + 1)):
        fail(f"{folder.relative_to(ROOT)} holds samples {seeds[:3]}...{seeds[-3:]} ({len(seeds)}), "
             f"not 1 to {SPREAD_SAMPLES}: run `{SPREAD_RUN}`")
    runs = [folder / SPREAD_CORNER, *[folder / f"{SPREAD_CORNER}_sample_{seed}" for seed in seeds]]
    for run in runs:
        completed(run)
    names = [name for name, _ in SPREAD]
    nominal = {name: logged(folder / SPREAD_CORNER, name) for name in names}
    samples = {seed: {name: logged(folder / f"{SPREAD_CORNER}_sample_{seed}", name) for name in names}
               for seed in seeds}
    return nominal, samples


def statistics(by_seed):
    """Mean, sample sigma, and the least and most value with their seeds."""
    if len(by_seed) < 2:
        fail("a spread needs at least two samples")
    values = list(by_seed.values())
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    least = min(by_seed, key=by_seed.get)
    most = max(by_seed, key=by_seed.get)
    return {"mean": mean, "sigma": sigma, "least": (by_seed[least], least), "most": (by_seed[most], most)}


def limit_sigmas(offset, transient, limit=FOLLOWER_MAX_MV):
    """How many offset sigmas from the mean offset a row reaches its limit, given its mean transient part."""
    if offset["sigma"] <= 0:
        fail("the offset has no spread")
    reach = min(abs(-limit - transient["mean"] - offset["mean"]), abs(limit - transient["mean"] - offset["mean"]))
    return reach / offset["sigma"]


def spread_main():
    nominal, samples = spread_runs()
    stats = {name: statistics({seed: figures[name] for seed, figures in samples.items()}) for name, _ in SPREAD}

    def cell(value):
        return f"{value:.3f}"

    run = (f"The run `{SPREAD_RUN}` gives {SPREAD_SAMPLES} mismatch samples at {SPREAD_CORNER} (ss, 1.62 V, "
           "125 C, low passives), each with its own fixed seed, and the nominal run without mismatch. Sigma is "
           "the sample standard deviation, and the seed of the least and the most value is given in parentheses.")
    lines = [
        ".. Generated by doc/records.py from `make follower-spread` (signoff sim signoff/lepif.toml",
        f"   wakeup --corner {SPREAD_CORNER} --samples {SPREAD_SAMPLES}, lepif_opamp extracted from its layout,",
        "   lepif_network from its schematic). Do not edit.",
        "",
        "LEPIF follower records",
        "======================",
        "",
        "1 Follower error at release",
        "---------------------------",
        "",
        "The rows follower_line, follower_late04 and follower_late2 read V(SUM) - V(VREF) where RELB",
        "starts to fall (90 % of VDD), with 5 pF on the bias line. That error holds the op-amp's offset",
        "beside what the follower has not yet settled and the charge that the start of the RELB edge",
        "couples through the C1 switch. The wakeup bench therefore also prints the settled follower",
        "offset, the mean of V(SUM) - V(VREF) over 30 ns that end 10 ns before RELB starts to fall in",
        "the run with IBIAS 2 us late, where the follower has had the bias for over 400 ns. The drift",
        "is the change of V(SUM) - V(VREF) across that window. Each transient part is a row's signed",
        "error less the offset of the same sample, so a row's figure is the magnitude of the sum of",
        "the two.",
        "",
        "2 Spread over mismatch",
        "----------------------",
        "",
        *textwrap.wrap(run, 100, break_on_hyphens=False),
        "",
        "The figures are given in the following table.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure (mV)",
        "     - Nominal",
        "     - Mean",
        "     - Sigma",
        "     - Least",
        "     - Most",
    ]
    for name, about in SPREAD:
        entry = stats[name]
        lines += [f"   * - {about}", f"     - {cell(nominal[name])}", f"     - {cell(entry['mean'])}",
                  f"     - {cell(entry['sigma'])}",
                  f"     - {cell(entry['least'][0])} ({entry['least'][1]})",
                  f"     - {cell(entry['most'][0])} ({entry['most'][1]})"]
    lines.append("")

    offset = stats["follower_offset_mv"]
    worst_row = max(FOLLOWER_RUNS, key=lambda run: stats[f"follower_{run}_mv"]["most"][0])
    worst = stats[f"follower_{worst_row}_mv"]["most"]
    drift = max(abs(stats["follower_drift_mv"]["least"][0]), abs(stats["follower_drift_mv"]["most"][0]))
    summary = (f"The largest row figure is {worst[0]:.2f} mV (follower_{worst_row}, seed {worst[1]}) against the "
               f"{FOLLOWER_MAX_MV:g} mV limit. The offset has a sigma of {offset['sigma']:.2f} mV, and no sample's "
               f"offset drifts by more than {drift:.3f} mV across its window.")
    if drift < SETTLED_DRIFT_MV:
        summary += (" The follower of the 2 us late run has therefore settled before RELB falls, and the "
                    f"transient part of follower_late2, {stats['follower_transient_late2_mv']['mean']:.2f} mV on "
                    "average, is the step that the start of the RELB edge couples through the C1 switch.")
    lines += [*textwrap.wrap(summary, 100), ""]
    lines += [
        "A row reaches its limit where the offset plus the row's transient part reaches 10 mV in",
        "either direction. The distance of that offset from the mean offset, in sigmas of the offset,",
        "is given in the following table, with each row's mean transient part.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Mean transient part (mV)",
        "     - Offset at the limit (sigma)",
    ]
    for run in FOLLOWER_RUNS:
        transient = stats[f"follower_transient_{run}_mv"]
        lines += [f"   * - follower_{run}", f"     - {cell(transient['mean'])}",
                  f"     - {limit_sigmas(offset, transient):.2f}"]
    lines.append("")
    SPREAD_OUTPUT.write_text("\n".join(lines))
    print(f"wrote {SPREAD_OUTPUT.relative_to(ROOT)}")
    return 0


def cli(argv=None):
    parser = argparse.ArgumentParser(prog="doc/records.py")
    parser.add_argument("record", nargs="?", choices=("power-down", "follower"), default="power-down")
    arguments = parser.parse_args(argv)
    return spread_main() if arguments.record == "follower" else main()


if __name__ == "__main__":
    sys.exit(cli())
