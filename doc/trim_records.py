# ==============================================================================
# trim_records.py  writes the C1 trim tables of the LEPIF datasheet
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet import list_table, number, printed, write  # noqa: E402

ROOT  = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "signoff"

# Every process and passive set, with the run that holds its trim search.
SETS = [
    ("tt",          "lepif",     "tt, typical passives"),
    ("tt_low",      "crossings", "tt, low passives"),
    ("tt_high",     "crossings", "tt, high passives"),
    ("ss_cold",     "lepif",     "ss, high passives, -40 C, 1.62 V"),
    ("ss_hot_high", "crossings", "ss, high passives, 125 C, 1.62 V"),
    ("ss_cold_low", "crossings", "ss, low passives, -40 C, 1.62 V"),
    ("ss_hot",      "lepif",     "ss, low passives, 125 C, 1.62 V"),
    ("ff_cold",     "lepif",     "ff, low passives, -40 C, 1.98 V"),
    ("ff_cold_lv",  "crossings", "ff, low passives, -40 C, 1.62 V"),
    ("ff_hot",      "lepif",     "ff, high passives, 125 C, 1.98 V"),
    ("ff_hot_lv",   "crossings", "ff, high passives, 125 C, 1.62 V"),
]

TRIM = ["code", "aim_mhz", "f3db_test_mhz", "error_test_pct", "f3db_corner_mhz", "error_corner_pct",
        "f3db_code0_test_mhz", "f3db_code63_test_mhz"]

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CODES   = [0, 63]

AC_RUN     = "signoff sim signoff/lepif.toml ac --corner ... --at code=0,63"
WAKEUP_RUN = "signoff sim signoff/lepif.toml wakeup --corner ... --at code=0,63"
OFF_RUN    = "signoff sim signoff/lepif.toml offswitch --corner ff_hot"


def at_code(bench, corner, code, log):
    return BUILD / f"lepif.sim.{bench}" / "spec" / bench / f"{corner}_code_{code:.1f}" / log


def trim_lines():
    found = {corner: printed(BUILD / run / "spec" / "trim" / corner / "command.log", TRIM)
             for corner, run, _ in SETS}
    aims = {found[corner]["aim_mhz"] for corner, _, _ in SETS}
    if len(aims) != 1:
        raise SystemExit(f"the trim runs aimed at different frequencies: {sorted(aims)}")
    rows = []
    for corner, _, about in SETS:
        values = found[corner]
        rows.append([about, corner, f"{values['code']:.0f}",
                     f"{values['f3db_test_mhz']:.4f}", f"{values['error_test_pct']:+.2f}",
                     f"{values['f3db_corner_mhz']:.4f}", f"{values['error_corner_pct']:+.2f}",
                     f"{values['f3db_code0_test_mhz']:.3f}", f"{values['f3db_code63_test_mhz']:.3f}"])
    lines = [
        "The trim bench of `signoff run signoff/lepif.toml` and `signoff run signoff/crossings.toml` gives the",
        "code, the corner at the test condition (27 C, 1.8 V, with the set's process and passives) and the",
        "same code's corner at the set's own temperature and supply, with lepif_opamp and lepif_network",
        f"extracted. The search aims at {aims.pop():.3f} MHz. Errors are from 1.00 MHz.",
        "",
    ]
    return lines + list_table(["Process and passives, own condition", "Corner", "Code",
                               "f-3dB at test (MHz)", "Error at test (%)", "f-3dB held (MHz)",
                               "Error held (%)", "Code 0 at test (MHz)", "Code 63 at test (MHz)"], rows)


def ends_lines():
    rows = []
    for code in CODES:
        for corner in CORNERS:
            read = printed(at_code("ac", corner, code, "run.log"), ["trim_code"])["trim_code"]
            if round(read) != code:
                raise SystemExit(f"the ac run at {corner} read code {read:g}, not {code}")
            ac = printed(at_code("ac", corner, code, "post.log"), ["f3db_mhz", "f3db_ratio"])
            wakeup = printed(at_code("wakeup", corner, code, "post.log"), ["settle_us", "settle_late2_us"])
            rows.append([str(code), corner, f"{ac['f3db_mhz']:.3f}", f"{ac['f3db_ratio']:.4f}",
                         f"{wakeup['settle_us']:.2f}", f"{wakeup['settle_late2_us']:.2f}"])
    lines = [
        f"The ends of the bank come from `{AC_RUN}` and `{WAKEUP_RUN}` at the",
        "five corners, with lepif_opamp and lepif_network extracted. The f-3dB ratio is",
        "f-3dB times 2 pi R1 C1 with that code's C1. The late-bias wake-up is timed from the bias's arrival,",
        "2 us after PD falls, with 5 pF on the bias line.",
        "",
    ]
    return lines + list_table(["Code", "Corner", "f-3dB (MHz)", "f-3dB ratio", "Wake-up (us)",
                               "Wake-up, bias 2 us late (us)"], rows)


def offset_lines():
    path = BUILD / "lepif.sim.offswitch" / "spec" / "offswitch" / "ff_hot" / "run.log"
    values = printed(path, ["shift_uv_max", "vout_low", "vout_high"])
    return [
        f"The off bank switches leak through R1 and shift VOUT by at most {values['shift_uv_max']:.0f} uV at ff_hot",
        f"over VOUT from {values['vout_low']:.2f} to {values['vout_high']:.2f} V, the difference between code 0",
        f"and code 63 in `{OFF_RUN}` with lepif_opamp and lepif_network",
        "extracted.",
        "",
    ]


def main():
    lines = [
        ".. Generated by doc/trim_records.py from `signoff run` of signoff/lepif.toml and",
        "   signoff/crossings.toml and from the runs of `make trim-records`. Do not edit.",
        "",
    ]
    lines += trim_lines() + ends_lines() + offset_lines()
    write("datasheet_trim.rst", lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
