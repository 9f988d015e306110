# ==============================================================================
# records.py  writes doc/pd_records.rst from the power-down records
# ==============================================================================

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

# limits borrowed from the rows wakeup, c1_release and range_line
WAKEUP_MAX_US = 2.0
C1_MAX_MV     = records.C1_EMPTY_MV
RANGE_MIN_MV  = 0.0
VDD_MIN       = records.VDD_MIN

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
    for bench in ("pd_glitch", "supply_ramp"):
        extracted(bench)
    glitch = {corner: read_post("pd_glitch", corner) for corner in CORNERS}
    supply = {corner: read_post("supply_ramp", corner) for corner in CORNERS}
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
        pulse_rule = "No least PD pulse is given, because the run failed at some corner (see section 4)."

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
        ".. Generated by doc/records.py from `make pd-glitch` and `make supply-ramp`",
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
        "empty. The two records below hold this sequence against a PD pulse that is too short and",
        "against a supply that ramps up with PD low. Neither is a sign-off row. Every figure comes from",
        "`signoff sim` at the five corners of the specification with lepif_opamp extracted from its",
        "layout and lepif_network simulated from its schematic.",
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
        "place (not set). A miss at a width below the corner's least pulse is listed apart in section 4.",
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

    lines += ["4 Failures", "----------", ""]
    within = failures("pd_glitch", glitch) + failures("supply_ramp", supply) + glitch_within + ramp_within
    if within:
        lines += ["The runs below failed, or missed a limit within the rules of section 1.", "", *within, ""]
    else:
        lines += ["Every run completed, and within the rules of section 1 every figure met its limit.", ""]
    outside = glitch_outside + ramp_outside
    if outside:
        lines += ["The misses below come from cases that the rules of section 1 exclude, a PD pulse shorter",
                  "than the least pulse at that corner or PD low during the ramp.", "", *outside, ""]

    OUTPUT.write_text("\n".join(lines))
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
