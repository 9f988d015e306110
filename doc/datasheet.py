# ==============================================================================
# datasheet.py  writes the run tables of the LEPIF datasheet
# ==============================================================================

import math
import re
import sys
import textwrap
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from crossings import netlists, read_table, read_values  # noqa: E402
from lepif.post import NOISE_LISTED, PostError, noise_contributors  # noqa: E402

ROOT    = Path(__file__).resolve().parents[1]
BUILD   = ROOT / "build" / "signoff"
RUN     = BUILD / "lepif" / "spec"
DEVICES = BUILD / "schematic.sim.noise" / "spec" / "noise" / "tt" / "noise_devices.txt"
ACTIVE  = BUILD / "lepif.sim.active"
DOC     = ROOT / "doc"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# ------------------------------------------------------------------------------
# Figures printed by benches without rows
# ------------------------------------------------------------------------------

NOISE = [
    ("vn_in_100k_nv", "Input-referred noise density at 100 kHz",  "nV/rtHz"),
    ("vn_in_1meg_nv", "Input-referred noise density at 1 MHz",    "nV/rtHz"),
    ("vn_in_uv",      "Input-referred noise, 1 kHz to 1 MHz",     "uV rms"),
    ("vn_in_10k_1meg_uv", "Input-referred noise, 10 kHz to 1 MHz", "uV rms"),
    ("vn_out_uv",     "Output noise, 1 kHz to 10 MHz",            "uV rms"),
]

PSRR = [
    ("psrr_100k_db", "PSRR from VDD at 100 kHz, input-referred", "dB"),
    ("psrr_1meg_db", "PSRR from VDD at 1 MHz, input-referred",   "dB"),
]

MODEL = [
    ("f3db_ratio",     "Model f-3dB over transistor f-3dB",        ""),
    ("f3db_ratio_code0",  "The same ratio at code 0",              ""),
    ("f3db_ratio_code63", "The same ratio at code 63",             ""),
    ("a0_db",          "a0, open-loop gain at 10 Hz",             "dB"),
    ("gbw_mhz",        "gbw, gain times frequency at 1 MHz",      "MHz"),
    ("fp2_mhz",        "fp2, second pole",                        "MHz"),
    ("vos_mv",         "vos, follower offset",                    "mV"),
    ("slew_rise_v_us", "slew_rise, 20 to 80 %",                   "V/us"),
    ("slew_fall_v_us", "slew_fall, 20 to 80 %",                   "V/us"),
    ("vout_high_v",    "vout_high, R1 to 0.8 V",                  "V"),
    ("vout_low_v",     "vout_low, R1 to 0.8 V",                   "V"),
    ("tau_bias_ns",    "tau_bias, bias ramp",                     "ns"),
    ("t_release_ns",   "t_release, PD to release",                "ns"),
    ("r_on_ohm",       "r_on, C1 switch",                         "Ohm"),
    ("idd_on_ma",      "idd_on, active supply",                   "mA"),
    ("idd_off_ua",     "idd_off, power-down supply, operating point", "uA"),
]


def printed(path, names):
    """The last 'name = number' of each name in a run log."""
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    text = path.read_text(errors="replace")
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*({NUMBER})\s*$", text)
        if not values:
            raise SystemExit(f"{path} holds no value of {name}")
        found[name] = float(values[-1])
    return found


def per_corner(folder, log, names):
    return {corner: printed(folder / corner / log, names) for corner in CORNERS}


# ------------------------------------------------------------------------------
# Active current at every corner
# ------------------------------------------------------------------------------

ACTIVE_ROW    = "active_current"
ACTIVE_BUDGET = 2.0
ACTIVE_RUN    = f"signoff sim signoff/lepif.toml active --corner {','.join(CORNERS)}"


def active_currents(folder):
    """I(VDD) + I(IBIAS) in mA at each corner, from the active bench's own run."""
    values_csv = folder / "spec" / "values.csv"
    netlist = folder / "netlists" / "lepif_opamp.spice"
    for path in (values_csv, netlist):
        if not path.is_file():
            raise SystemExit(f"{path} is missing: run `{ACTIVE_RUN}` first")
    first = netlist.read_text(errors="replace").split("\n", 1)[0]
    if "extracted" not in first:
        raise SystemExit(f"{netlist} is not an extracted netlist ({first!r})")
    values, _ = read_values(values_csv)
    missing = [corner for corner in CORNERS if (ACTIVE_ROW, corner) not in values]
    if missing:
        raise SystemExit(f"{values_csv} has no {ACTIVE_ROW} at {', '.join(missing)}: run `{ACTIVE_RUN}`")
    currents = {corner: values[(ACTIVE_ROW, corner)] for corner in CORNERS}
    bad = [corner for corner, value in currents.items() if not (math.isfinite(value) and value > 0)]
    if bad:
        raise SystemExit(f"{values_csv}: {ACTIVE_ROW} is not a positive current at {', '.join(bad)}")
    return currents


def active_lines(currents):
    greatest = max(CORNERS, key=lambda corner: currents[corner])
    side = "above" if currents[greatest] > ACTIVE_BUDGET else "within"
    text = (f"The active current I(VDD) + I(IBIAS) at each corner comes from `{ACTIVE_RUN}`, with lepif_opamp "
            "and lepif_network extracted, VIN at VREF and the filter idle. The greatest is "
            f"{currents[greatest]:.3f} mA at {greatest}, {side} the {ACTIVE_BUDGET:.1f} mA budget.")
    lines = [*textwrap.wrap(text, 100, break_on_hyphens=False), "", "The active current is given in the following table.", ""]
    return lines + corner_table([("idd_ma", "Active current I(VDD) + I(IBIAS)", "mA")],
                                {corner: {"idd_ma": currents[corner]} for corner in CORNERS}, "Parameter")


def write_active():
    lines = [
        ".. Generated by doc/datasheet.py from `signoff sim signoff/lepif.toml active` at the five",
        "   corners (build/signoff/lepif.sim.active). Do not edit: run `make datasheet`.",
        "",
    ]
    write("datasheet_active.rst", lines + active_lines(active_currents(ACTIVE)))


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def number(value):
    if value is None:
        return "not run"
    if not math.isfinite(value):
        return str(value)
    return f"{value:.4g}"


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def corner_table(figures, table, heading):
    rows = [[about, unit, *[number(table[corner][name]) for corner in CORNERS]]
            for name, about, unit in figures]
    return list_table([heading, "Unit", *CORNERS], rows)


def contributor_table(path):
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run `signoff sim signoff/schematic.toml noise --corner tt` first")
    try:
        total, ranked = noise_contributors(path)
    except PostError as error:
        raise SystemExit(str(error)) from None
    rows = []
    for entry in ranked[:NOISE_LISTED]:
        device = entry["device"]
        device = device[len("xdut."):] if device.startswith("xdut.") else f"{device} (testbench)"
        rows.append([device, *[number(entry[key] * 1e9) for key in ("density", "thermal", "flicker")],
                     f"{entry['share_pct']:.1f}"])
    return total, list_table(["Device", "Noise (nV/rtHz)", "Thermal (nV/rtHz)", "Flicker (nV/rtHz)", "Share (%)"],
                             rows)


def main():
    table_md, values_csv, report = RUN / "table.md", RUN / "values.csv", RUN.parent / "report.json"
    for path in (table_md, values_csv, report):
        if not path.is_file():
            raise SystemExit(f"{path} is missing: run `signoff run signoff/lepif.toml` first")
    rows = read_table(table_md)
    values, _ = read_values(values_csv)
    source = netlists(report)
    names = []
    for name, _ in values:
        if name not in names:
            names.append(name)
    if len(names) != len(rows):
        raise SystemExit(f"{len(rows)} rows in table.md but {len(names)} in values.csv")

    write_active()
    noise = per_corner(BUILD / "lepif.sim.noise" / "spec" / "noise", "run.log", [n for n, _, _ in NOISE])
    psrr = per_corner(BUILD / "lepif.sim.psrr" / "spec" / "psrr", "run.log", [n for n, _, _ in PSRR])
    schematic_total, contributors = contributor_table(DEVICES)
    model = per_corner(RUN / "model", "command.log", [n for n, _, _ in MODEL])

    banner = [
        ".. Generated by doc/datasheet.py from `signoff run signoff/lepif.toml` (build/signoff/lepif),",
        "   `signoff sim signoff/lepif.toml noise` and `psrr`, and `signoff sim signoff/schematic.toml",
        "   noise --corner tt`. Do not edit: run `make datasheet`.",
        "",
    ]

    lines = banner + [
        f"The run simulated {source}.",
        "Least and greatest are taken over the five corners, or over the mismatch samples where the",
        "row has them, and the status repeats the words of the command.",
        "",
    ]
    body = []
    for name, (about, limit, worst, unit, where, least, greatest, status) in zip(names, rows):
        typical = values.get((name, "tt"))
        body.append([about, limit, least, number(typical) if typical is not None else "-",
                     greatest, unit or "-", status])
    lines += list_table(["Parameter", "Limit", "Least", "tt", "Greatest", "Unit", "Status"], body)
    write("datasheet_electrical.rst", lines)

    lines = banner + [
        "The figures below come from `signoff sim signoff/lepif.toml noise` and `psrr` with",
        "lepif_opamp extracted. The noise is an estimate from .noise, with the 50 Ohm source and",
        "the 1 kOhm VREF feed of the testbench made noiseless.",
        "",
    ]
    lines += corner_table(NOISE, noise, "Noise")
    lines += [
        "The five largest contributors at 100 kHz and tt are listed below. They come from",
        "`signoff sim signoff/schematic.toml noise --corner tt` on the schematic, because the extracted",
        f"netlist renumbers its devices, and the schematic's total there is {number(schematic_total * 1e9)} nV/rtHz.",
        "Each density is referred to the input like the figures above, and each share is that of the",
        "output noise power. The thermal part includes the parasitic resistances of each MOS device.",
        "",
    ]
    lines += contributors
    lines += corner_table(PSRR, psrr, "Supply rejection")
    write("datasheet_noise.rst", lines)

    lines = banner + ["The model bench fitted these parameters at each corner in the run above, on the extracted",
                      "op-amp with lepif_network from its SPICE netlist.", ""]
    lines += corner_table(MODEL, model, "Model figure")
    write("datasheet_model.rst", lines)
    return 0


def write(name, lines):
    path = DOC / name
    path.write_text("\n".join(lines).rstrip("\n") + "\n")
    print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
