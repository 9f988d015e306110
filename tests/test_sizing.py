# ==============================================================================
# test_sizing.py  MOS widths in cells checked against gm/Id tables
# ==============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from lepif import gmid

REPOSITORY = Path(__file__).resolve().parents[1]

CELL_DIR   = REPOSITORY / "cells"
TOLERANCE  = 0.05

MOS_MODEL      = re.compile(r"sky130_fd_pr__\w*fet\w*", re.IGNORECASE)
SIZED_COMMENT  = re.compile(r"gm/id\s+(\S+)\s+id\s+(\S+)\s+id/w\s+(\S+)", re.IGNORECASE)
SWITCH_COMMENT = re.compile(r"switch\s+(\S+(?:\s+\S+)+)", re.IGNORECASE)
UNITS_SUFFIX   = re.compile(r"\s+units\s+(\d+)$", re.IGNORECASE)
LEAST_FINGER   = {"nfet_01v8": 0.42, "nfet_01v8_lvt": 0.42, "pfet_01v8": 0.42}
GEOMETRY       = ("w", "l", "ad", "as", "pd", "ps")


class SizingError(ValueError):
    pass


@dataclass
class Mos:
    name: str
    device: str
    params: dict
    gm_id: float = math.nan
    current: float = math.nan
    per_width: float = math.nan
    reason: str = ""
    units: int = 1


# ------------------------------------------------------------------------------
# Netlist parsing
# ------------------------------------------------------------------------------

def _number(text, what):
    try:
        value = gmid.parse_si(text)
    except ValueError:
        raise SizingError(f"{what} {text!r} is not a number") from None
    if value <= 0:
        raise SizingError(f"{what} {text!r} must be positive")
    return value


def is_mos_line(text):
    body = text.split("$", 1)[0].split()
    return bool(body) and body[0][0] in "xX" and any(MOS_MODEL.fullmatch(word) for word in body)


def parse_mos(text):
    body, dollar, comment = text.partition("$")
    words = body.split()
    if len(words) < 6 or not MOS_MODEL.fullmatch(words[5]):
        raise SizingError("expected Xname d g s b model params")
    try:
        device = gmid.device_name(words[5])
    except ValueError as error:
        raise SizingError(str(error)) from None

    params = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise SizingError(f"parameter {word!r} is not key=value")
        params[key.lower()] = value
    missing = [key for key in GEOMETRY if key not in params]
    if missing:
        raise SizingError(f"missing {', '.join(missing)}")
    geometry = {key: _number(params[key], key) for key in GEOMETRY}

    mos = Mos(name=words[0], device=device, params=geometry)
    comment = comment.strip()
    if not dollar or not comment:
        raise SizingError("no sizing comment or switch reason after $")
    units = UNITS_SUFFIX.search(comment)
    if units:
        mos.units = int(units.group(1))
        if mos.units < 1:
            raise SizingError("units must be 1 or more")
        comment = comment[:units.start()].strip()

    sized = SIZED_COMMENT.fullmatch(comment)
    switch = SWITCH_COMMENT.fullmatch(comment)
    if sized:
        mos.gm_id = _number(sized.group(1), "gm/Id")
        mos.current = _number(sized.group(2), "Id")
        mos.per_width = _number(sized.group(3), "Id/W")
    elif switch:
        mos.reason = switch.group(1)
    else:
        raise SizingError(f"comment {comment!r} is neither 'gm/Id G  Id I  Id/W D' "
                          "nor 'switch' with a reason of two words or more")
    return mos


def finger_problems(mos):
    finger = mos.params["w"] / mos.units
    if finger < LEAST_FINGER[mos.device]:
        return [f"{mos.name}: {mos.units} units of {finger:.3g} um, narrower than "
                f"{LEAST_FINGER[mos.device]} um"]
    return []


def table_problems(mos):
    problems = finger_problems(mos)
    if mos.reason:
        return problems
    try:
        expected = gmid.density(mos.device, mos.gm_id, mos.params["l"])
    except ValueError as error:
        return [f"{mos.name}: no table entry ({error})"]

    if abs(mos.per_width / expected - 1) > TOLERANCE:
        problems.append(f"{mos.name}: Id/W {mos.per_width:.4g} A/um differs from the table "
                        f"{expected:.4g} A/um at gm/Id {mos.gm_id:g}, L {mos.params['l']:g} um")
    target = mos.current / mos.per_width
    if abs(mos.params["w"] / target - 1) > TOLERANCE:
        problems.append(f"{mos.name}: w={mos.params['w']:g} um but Id / (Id/W) is {target:.4g} um")
    return problems


def instance_problems(text):
    words = text.split("$", 1)[0].split()
    if not words or words[0][0] not in "xX":
        return []
    positional = [word for word in words[1:] if "=" not in word]
    if not positional or not positional[-1].lower().startswith("lepif_"):
        return []
    if any(word.lower().startswith("m=") for word in words[1:]):
        return [f"{words[0]}: instance of {positional[-1]} must not carry m="]
    return []


def check_files(paths):
    problems = []
    for path in paths:
        previous_mos = False
        for number, text in enumerate(Path(path).read_text().splitlines(), start=1):
            where = f"{path}:{number}"
            stripped = text.strip()
            if not stripped or stripped.startswith("*"):
                previous_mos = False
                continue

            # A continuation would hide geometry from this check, so it is an error.
            if stripped.startswith("+") and previous_mos:
                problems.append(f"{where}: MOS line continues with '+', keep it on one line")
                continue
            problems += [f"{where}: {problem}" for problem in instance_problems(stripped)]

            previous_mos = is_mos_line(stripped)
            if not previous_mos:
                continue
            try:
                mos = parse_mos(stripped)
            except SizingError as error:
                problems.append(f"{where}: {error}")
                continue
            problems += [f"{where}: {problem}" for problem in table_problems(mos)]
    return problems


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def test_tables_present():
    for device in gmid.DEVICES:
        path = gmid.TABLE_DIR / f"{device}.csv"
        assert path.exists(), f"{path} is missing, run python3 -m lepif.gmid tables"


def check_cell_dir(directory):
    paths = sorted(Path(directory).glob("*.spice"))
    assert paths, f"no .spice files in {directory}, so no width can be checked"
    problems = check_files(paths)
    assert not problems, "\n".join(problems)


def test_cells_match_tables():
    check_cell_dir(CELL_DIR)


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

GOOD_PFET = ("XM3  d g s b  sky130_fd_pr__pfet_01v8  w=22.24 l=0.5 ad=6.45 as=6.45 "
             "pd=45.06 ps=45.06  $ gm/Id 10  Id 50u  Id/W 2.248u")
GOOD_LVT = ("xm1 out in tail vss SKY130_FD_PR__NFET_01V8_LVT w=14.77 l=0.5 nf=2 ad=4.28 "
            "as=4.28 pd=30.12 ps=30.12 $ gm/Id 15 Id 50u Id/W 3.386u")
SWITCH = ("XS1 a clk b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 "
          "ps=4.58 $ switch  Ron 1.2k at ss_cold")


@pytest.mark.parametrize("line", [GOOD_PFET, GOOD_LVT, SWITCH])
def test_good_lines_pass(line):
    assert is_mos_line(line)
    assert table_problems(parse_mos(line)) == []


def test_fields():
    mos = parse_mos(GOOD_LVT)
    assert mos.device == "nfet_01v8_lvt"
    assert mos.params["w"] == pytest.approx(14.77)
    assert mos.params["as"] == pytest.approx(4.28)
    assert (mos.gm_id, mos.current, mos.per_width) == pytest.approx((15, 50e-6, 3.386e-6))
    assert parse_mos(SWITCH).reason == "Ron 1.2k at ss_cold"


@pytest.mark.parametrize("width", ["44.48", "11.12"])
def test_width_off_by_two_fails(width):
    problems = table_problems(parse_mos(GOOD_PFET.replace("w=22.24", f"w={width}")))
    assert len(problems) == 1 and "w=" in problems[0]


@pytest.mark.parametrize("density, width", [("4.496u", "11.12"), ("1.124u", "44.48")])
def test_density_off_by_two_fails(density, width):
    line = GOOD_PFET.replace("Id/W 2.248u", f"Id/W {density}").replace("w=22.24", f"w={width}")
    problems = table_problems(parse_mos(line))
    assert len(problems) == 1 and "differs from the table" in problems[0]


@pytest.mark.parametrize("removed", ["ad=6.45 ", "as=6.45 ", "pd=45.06 ", "ps=45.06 ", "w=22.24 "])
def test_missing_geometry_fails(removed):
    with pytest.raises(SizingError, match="missing"):
        parse_mos(GOOD_PFET.replace(removed, ""))


@pytest.mark.parametrize("comment", [
    "",
    "$",
    "$ gm/Id 10  Id fifty  Id/W 2.248u",
    "$ gm/Id ten  Id 50u  Id/W 2.248u",
    "$ gm/Id 10  Id 50u",
    "$ gm/Id 10  Id/W 2.248u  Id 50u",
    "$ gm/Id 10  Id 50u  Id/W 2.248u  L 0.5",
    "$ gm/Id 10  Id -50u  Id/W 2.248u",
    "$ switch",
    "$ switch Ron",
    "$ sized by hand",
])
def test_garbled_comment_fails(comment):
    line = GOOD_PFET.split("$")[0] + comment
    with pytest.raises(SizingError):
        parse_mos(line)


@pytest.mark.parametrize("line", [
    "XM3 d g s sky130_fd_pr__pfet_01v8 w=22.24 l=0.5 ad=6.45 as=6.45 pd=45.06 ps=45.06 $ switch a b",
    "XM3 d g s b sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch a b",
    "XM3 d g s b sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad 0.58 as=0.58 pd=4.58 ps=4.58 $ switch a b",
    "XM3 d g s b sky130_fd_pr__pfet_01v8 w=2u0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch a b",
])
def test_malformed_line_fails(line):
    assert is_mos_line(line)
    with pytest.raises(SizingError):
        parse_mos(line)


def test_lepif_instance_with_m_fails():
    assert instance_problems("Xamp in out vdd vss lepif_ota m=2")
    assert instance_problems("XAMP in out vdd vss LEPIF_OTA M=2 $ two in parallel")
    assert not instance_problems("Xamp in out vdd vss lepif_ota")
    assert not instance_problems("Xres a b vss sky130_fd_pr__res_xhigh_po_0p35 l=20 m=2")


def test_files_report_every_problem(tmp_path):
    netlist = tmp_path / "scan.spice"
    netlist.write_text("\n".join([
        "* scan test",
        ".subckt lepif_scan in out vdd vss",
        "* XM9 d g s b sky130_fd_pr__pfet_01v8 w=1 l=1",
        GOOD_PFET,
        GOOD_PFET.replace("w=22.24", "w=44.48"),
        GOOD_LVT.replace("ad=4.28 ", ""),
        SWITCH,
        "XM7 d g s b sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58",
        "+ pd=4.58 ps=4.58 $ switch Ron 1.2k",
        "Xstage in out vdd vss lepif_scan_stage m=4",
        ".ends",
    ]) + "\n")

    problems = check_files([netlist])
    lines = sorted(int(problem.split(":")[1]) for problem in problems)
    assert lines == [5, 6, 8, 9, 10], "\n".join(problems)


def test_empty_cell_dir_fails(tmp_path):
    with pytest.raises(AssertionError, match="no .spice files"):
        check_cell_dir(tmp_path)


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("device", gmid.DEVICES)
@pytest.mark.parametrize("length", [0.15, 0.5, 2.0])
def test_density_falls_with_gm_id(device, length):
    values = [gmid.density(device, gm_id, length) for gm_id in (4, 6, 8, 10, 12, 14)]
    assert all(high > low for high, low in zip(values, values[1:]))


# The 0.15 um devices carry less current than 0.18 um ones at high gm/Id
# (reverse short-channel effect), so the check starts at 0.2 um.
@pytest.mark.parametrize("device", gmid.DEVICES)
@pytest.mark.parametrize("gm_id", [8, 10, 12])
def test_density_falls_with_length(device, gm_id):
    lengths = [0.2, 0.25, 0.3, 0.4, 0.5, 0.75, 1.0, 1.5, 2.0]
    values = [gmid.density(device, gm_id, length) for length in lengths]
    assert all(short > long for short, long in zip(values, values[1:]))


def test_density_known_point():
    # Operating point of a 5 um wide nfet_01v8 (L 0.5 um, Vgs 0.76 V, Vds 0.9 V)
    # gives Id/W 5.785 uA/um at gm/Id 11.99.
    assert gmid.density("nfet_01v8", 11.99, 0.5) == pytest.approx(5.785e-6, rel=0.02)
    assert gmid.density("sky130_fd_pr__NFET_01V8", 11.99, 0.5) == gmid.density("nfet_01v8", 11.99, 0.5)


def test_length_interpolation_is_linear():
    short, long = gmid.density("pfet_01v8", 10, 0.4), gmid.density("pfet_01v8", 10, 0.5)
    assert gmid.density("pfet_01v8", 10, 0.42) == pytest.approx(0.8 * short + 0.2 * long, rel=1e-9)
    assert gmid.density("pfet_01v8", 10, 0.48) == pytest.approx(0.2 * short + 0.8 * long, rel=1e-9)


def test_width_scales_with_current():
    single = gmid.width("nfet_01v8_lvt", 15, 0.5, 50e-6)
    assert gmid.width("nfet_01v8_lvt", 15, 0.5, 100e-6) == pytest.approx(2 * single, rel=1e-12)
    assert single == pytest.approx(50e-6 / gmid.density("nfet_01v8_lvt", 15, 0.5), rel=1e-12)


def test_gain_and_speed_trends():
    assert gmid.gm_gds("nfet_01v8", 12, 1.0) > gmid.gm_gds("nfet_01v8", 12, 0.18)
    assert gmid.ft("nfet_01v8", 10, 0.15) > gmid.ft("nfet_01v8", 10, 1.0)
    assert gmid.ft("pfet_01v8", 6, 0.5) > gmid.ft("pfet_01v8", 12, 0.5)
    assert 1e9 < gmid.ft("nfet_01v8", 10, 0.5) < 1e11


@pytest.mark.parametrize("call", [
    lambda: gmid.density("nfet_01v8", 40, 0.5),
    lambda: gmid.density("nfet_01v8", 1, 0.5),
    lambda: gmid.density("nfet_01v8", 10, 0.1),
    lambda: gmid.density("nfet_01v8", 10, 5.0),
    lambda: gmid.density("nfet_01v8", math.nan, 0.5),
    lambda: gmid.density("nfet_03v3_nvt", 10, 0.5),
    lambda: gmid.width("nfet_01v8", 10, 0.5, -1e-6),
    lambda: gmid.gm_gds("pfet_01v8", 25, 0.15),
    lambda: gmid.density("pfet_01v8", 20, 2.0),
    lambda: gmid.ft("pfet_01v8", 2, 0.5),
])
def test_out_of_range_raises(call):
    with pytest.raises(ValueError):
        call()


# ------------------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------------------

@pytest.fixture
def table_dir(tmp_path, monkeypatch):
    monkeypatch.setattr(gmid, "TABLE_DIR", tmp_path)
    gmid._read_table.cache_clear()
    gmid._branch.cache_clear()
    yield tmp_path
    gmid._read_table.cache_clear()
    gmid._branch.cache_clear()


def test_missing_table_raises(table_dir):
    with pytest.raises(FileNotFoundError, match="lepif.gmid tables"):
        gmid.load("nfet_01v8")


@pytest.mark.parametrize("body", [
    "",
    "L_um,vgs,id_per_w,gm_id,gm_gds,ft_hz\n0.5,0.7,1e-6,12,100,1e9\n",
    "L_um,vgs,id_per_w,gm_id,gm_gds,ft_hz,vdsat\n0.5,0.7,1e-6,12,100,1e9\n",
    "L_um,vgs,id_per_w,gm_id,gm_gds,ft_hz,vdsat\n0.5,0.7,1e-6,twelve,100,1e9,0.1\n",
    "L_um,vgs,id_per_w,gm_id,gm_gds,ft_hz,vdsat\n0.5,0.7,1e-6,nan,100,1e9,0.1\n",
    "L_um,vgs,id_per_w,gm_id,gm_gds,ft_hz,vdsat\n",
])
def test_garbled_table_raises(table_dir, body):
    (table_dir / "nfet_01v8.csv").write_text("# Generated by python3 -m lepif.gmid.\n" + body)
    with pytest.raises(ValueError):
        gmid.load("nfet_01v8")


@pytest.mark.parametrize("units, narrow", [(4, False), (60, True)])
def test_units_suffix(units, narrow):
    mos = parse_mos(GOOD_PFET + f"  units {units}")
    assert mos.units == units
    assert mos.gm_id == pytest.approx(10)
    assert bool(finger_problems(mos)) == narrow


def test_switch_with_units():
    mos = parse_mos(SWITCH + "  units 2")
    assert mos.units == 2
    assert mos.reason == "Ron 1.2k at ss_cold"
