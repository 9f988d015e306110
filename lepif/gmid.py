# ==============================================================================
# gmid.py  gm/Id tables and width lookup for sky130
# ==============================================================================

import argparse
import functools
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# ------------------------------------------------------------------------------
# Sweep conditions
# ------------------------------------------------------------------------------

DEVICES      = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")
MODEL_PREFIX = "sky130_fd_pr__"
LENGTHS_UM   = (0.15, 0.18, 0.2, 0.25, 0.28, 0.3, 0.35, 0.4,
                0.5, 0.6, 0.75, 1.0, 1.25, 1.5, 2.0, 3.0, 4.0)
WIDTH_UM     = 5.0
DIFFUSION_UM = 0.29
CORNER       = "tt"
TEMPERATURE  = 27
VDS          = 0.9
VGS_STOP     = 1.8
VGS_STEP     = 0.01
VGS_POINTS   = 181
GM_ID_MIN    = 3.0
GM_ID_MAX    = 28.0
PARALLEL     = 2
TIMEOUT_S    = 600

COLUMNS    = ("L_um", "vgs", "id_per_w", "gm_id", "gm_gds", "ft_hz", "vdsat")
QUANTITIES = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "vdsat")

REPOSITORY = Path(__file__).resolve().parents[1]
TABLE_DIR  = REPOSITORY / "lepif" / "tables"
SCRATCH    = REPOSITORY / "build" / "gmid"

SI_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9}


class SweepError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Names and numbers
# ------------------------------------------------------------------------------

def device_name(device):
    name = str(device).strip().lower()
    if name.startswith(MODEL_PREFIX):
        name = name[len(MODEL_PREFIX):]
    if name not in DEVICES:
        raise ValueError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")
    return name


def parse_si(text):
    """Number with an optional SPICE scale suffix, such as 50u or 1.3m."""
    word = str(text).strip().lower()
    for suffix in sorted(SI_SCALE, key=len, reverse=True):
        if word.endswith(suffix):
            mantissa, scale = word[:-len(suffix)], SI_SCALE[suffix]
            break
    else:
        mantissa, scale = word, 1.0
    try:
        value = float(mantissa) * scale
    except ValueError:
        raise ValueError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text!r}")
    return value


def _positive(name, value):
    number = float(value)
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be a positive number, got {value!r}")
    return number


# ------------------------------------------------------------------------------
# ngspice sweep
# ------------------------------------------------------------------------------

def _vector(index, device, quantity):
    return f"@m.x{index}.m{MODEL_PREFIX}{device}[{quantity}]"


def _deck(device, model_library):
    polarity = -1 if device.startswith("pfet") else 1
    area = WIDTH_UM * DIFFUSION_UM
    perimeter = 2 * (WIDTH_UM + DIFFUSION_UM)
    vectors = [_vector(index, device, quantity)
               for index in range(len(LENGTHS_UM)) for quantity in QUANTITIES]

    lines = [
        f"* gm/Id sweep of {MODEL_PREFIX}{device}",
        f".lib {model_library} {CORNER}",
        f".temp {TEMPERATURE}",
        "",
        f"vd d 0 {polarity * VDS}",
        "vg g 0 0",
        "vb b 0 0",
    ]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"x{index} d g 0 b {MODEL_PREFIX}{device} w={WIDTH_UM:g} l={length:g} nf=1 "
                     f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
    lines += [
        "",
        ".control",
        "save " + " ".join(vectors),
        f"dc vg 0 {polarity * VGS_STOP:g} {polarity * VGS_STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata {device}.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _run(device, model_library):
    deck = SCRATCH / f"{device}.sp"
    log = SCRATCH / f"{device}.log"
    output = SCRATCH / f"{device}.txt"
    deck.write_text(_deck(device, model_library))
    output.unlink(missing_ok=True)

    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=SCRATCH, stdout=stream,
                                stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    if result.returncode != 0:
        raise SweepError(f"ngspice failed on {deck} with exit code {result.returncode}, see {log}")
    if not output.exists():
        raise SweepError(f"ngspice wrote no {output.name} for {device}, see {log}")
    return _parse_sweep(device, output)


def _parse_sweep(device, path):
    lines = path.read_text().splitlines()
    if not lines:
        raise SweepError(f"{path} is empty")
    names = lines[0].split()
    expected = [_vector(index, device, quantity)
                for index in range(len(LENGTHS_UM)) for quantity in QUANTITIES]
    if names[1:] != expected:
        raise SweepError(f"{path} has unexpected columns {names[:3]}...")

    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SweepError(f"{path} has a line that is not numeric: {error}") from None
    if data.shape != (VGS_POINTS, len(names)):
        raise SweepError(f"{path} holds {data.shape} values, expected {(VGS_POINTS, len(names))}")
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path} contains NaN or infinite values")

    vgs = np.abs(data[:, 0])
    if abs(vgs[-1] - VGS_STOP) > VGS_STEP / 2:
        raise SweepError(f"{path} ends at |Vgs| = {vgs[-1]:g} V, expected {VGS_STOP:g} V")
    sweep = {}
    for index, length in enumerate(LENGTHS_UM):
        start = 1 + index * len(QUANTITIES)
        sweep[length] = dict(zip(QUANTITIES, data[:, start:start + len(QUANTITIES)].T))
        sweep[length]["vgs"] = vgs
    return sweep


# ------------------------------------------------------------------------------
# Table rows
# ------------------------------------------------------------------------------

def _rows(sweep):
    rows = []
    for length, point in sweep.items():
        drain = point["id"]
        with np.errstate(divide="ignore", invalid="ignore"):
            gm_id = point["gm"] / drain
            gm_gds = point["gm"] / point["gds"]
        gate = point["cgg"] + point["cgso"] + point["cgdo"] + point["cgbo"]
        ft_hz = point["gm"] / (2 * math.pi * gate)
        keep = (drain > 0) & (gm_id >= GM_ID_MIN) & (gm_id <= GM_ID_MAX)
        for row in np.flatnonzero(keep):
            rows.append((length, point["vgs"][row], drain[row] / WIDTH_UM, gm_id[row],
                         gm_gds[row], ft_hz[row], point["vdsat"][row]))
    return rows


def _header(device):
    return [
        "# Generated by python3 -m lepif.gmid. Do not edit.",
        f"# {MODEL_PREFIX}{device} at corner {CORNER}, {TEMPERATURE} C, W {WIDTH_UM:g} um, nf 1, "
        f"|Vds| {VDS:g} V, Vsb 0 V, |Vgs| 0 to {VGS_STOP:g} V in {VGS_STEP * 1000:g} mV steps",
        "# id_per_w in A/um, vgs and vdsat as magnitudes in V, ft_hz from gm and cgg with overlaps",
        f"# Only points with Id > 0 and gm/Id from {GM_ID_MIN:g} to {GM_ID_MAX:g} are kept",
        ",".join(COLUMNS),
    ]


def write_table(device, rows):
    lines = _header(device)
    for length, vgs, density_a, gm_id, gm_gds_ratio, ft_hz, vdsat in rows:
        lines.append(f"{length:g},{vgs:.2f},{density_a:.5e},{gm_id:.5g},"
                     f"{gm_gds_ratio:.5g},{ft_hz:.5e},{vdsat:.5g}")
    path = TABLE_DIR / f"{device}.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def build_tables():
    if shutil.which("ngspice") is None:
        raise SweepError("ngspice is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SweepError("PDK_ROOT is not set")
    model_library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not model_library.exists():
        raise SweepError(f"model library {model_library} not found")

    SCRATCH.mkdir(parents=True, exist_ok=True)
    TABLE_DIR.mkdir(parents=True, exist_ok=True)
    (SCRATCH / ".spiceinit").write_text(
        "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        sweeps = list(pool.map(lambda device: _run(device, model_library), DEVICES))

    paths = []
    for device, sweep in zip(DEVICES, sweeps):
        rows = _rows(sweep)
        if not rows:
            raise SweepError(f"no point of {device} has gm/Id between {GM_ID_MIN:g} and {GM_ID_MAX:g}")
        paths.append(write_table(device, rows))
    _read_table.cache_clear()
    return paths


# ------------------------------------------------------------------------------
# Table access
# ------------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def _read_table(device):
    path = TABLE_DIR / f"{device}.csv"
    if not path.exists():
        raise FileNotFoundError(f"table {path} is missing, run python3 -m lepif.gmid tables")

    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not lines or tuple(lines[0].split(",")) != COLUMNS:
        raise ValueError(f"{path} does not start with the columns {','.join(COLUMNS)}")
    try:
        data = np.array([[float(word) for word in line.split(",")] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path} has a line that is not numeric: {error}") from None
    if data.ndim != 2 or data.shape[0] == 0 or data.shape[1] != len(COLUMNS):
        raise ValueError(f"{path} has no rows or rows of the wrong length")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} contains NaN or infinite values")

    table = dict(zip(COLUMNS, data.T))
    for array in table.values():
        array.setflags(write=False)
    return table


def load(device):
    """Table of one device as a dict of numpy arrays keyed by column name."""
    return {column: array.copy() for column, array in _read_table(device_name(device)).items()}


@functools.lru_cache(maxsize=None)
def _branch(device, length):
    table = _read_table(device)
    rows = np.flatnonzero(table["L_um"] == length)
    order = rows[np.argsort(table["vgs"][rows])[::-1]]
    gm_id = table["gm_id"][order]

    # Walk down from the highest Vgs and stop where gm/Id stops rising. Deep in
    # weak inversion gm/Id is flat to the last printed digit, and beyond that
    # point it would map to more than one bias.
    stop = 1
    while stop < len(order) and gm_id[stop] > gm_id[stop - 1]:
        stop += 1
    if stop < 2:
        raise ValueError(f"{device} at L {length:g} um has no monotonic gm/Id range")
    return order[:stop]


def _at_length(device, column, gm_id, length):
    table = _read_table(device)
    rows = _branch(device, length)
    curve = table["gm_id"][rows]
    if not curve[0] <= gm_id <= curve[-1]:
        raise ValueError(f"gm/Id {gm_id:g} is outside the monotonic range {curve[0]:.3g} to "
                         f"{curve[-1]:.3g} of {device} at L {length:g} um")
    values = table[column][rows]
    if column in ("id_per_w", "ft_hz"):
        return float(np.exp(np.interp(gm_id, curve, np.log(values))))
    return float(np.interp(gm_id, curve, values))


def _lookup(device, column, gm_id, length):
    name = device_name(device)
    gm_id = _positive("gm/Id", gm_id)
    length = _positive("L", length)
    lengths = np.unique(_read_table(name)["L_um"])
    if not lengths[0] <= length <= lengths[-1]:
        raise ValueError(f"L {length:g} um is outside {lengths[0]:g} to {lengths[-1]:g} um for {name}")

    upper = int(np.searchsorted(lengths, length))
    if lengths[upper] == length:
        return _at_length(name, column, gm_id, float(lengths[upper]))
    short, long = float(lengths[upper - 1]), float(lengths[upper])
    weight = (length - short) / (long - short)
    return ((1 - weight) * _at_length(name, column, gm_id, short)
            + weight * _at_length(name, column, gm_id, long))


def density(device, gm_id, l):
    """Drain current per width in A/um."""
    return _lookup(device, "id_per_w", gm_id, l)


def width(device, gm_id, l, i_d):
    """Width in um that carries i_d (A) at this gm/Id and L."""
    return _positive("Id", i_d) / density(device, gm_id, l)


def gm_gds(device, gm_id, l):
    return _lookup(device, "gm_gds", gm_id, l)


def ft(device, gm_id, l):
    """Transit frequency in Hz."""
    return _lookup(device, "ft_hz", gm_id, l)


def vgs(device, gm_id, l):
    """Gate-source voltage magnitude in V."""
    return _lookup(device, "vgs", gm_id, l)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _report(device, gm_id, length, current):
    name = device_name(device)
    per_width = density(name, gm_id, length)
    rows = [
        ("Id/W",   f"{per_width * 1e6:.4g} uA/um"),
        ("W",      f"{current / per_width:.4g} um"),
        ("gm/gds", f"{gm_gds(name, gm_id, length):.4g}"),
        ("ft",     f"{ft(name, gm_id, length) / 1e9:.4g} GHz"),
        ("|Vgs|",  f"{vgs(name, gm_id, length):.3f} V"),
    ]
    lines = [f"{name}  gm/Id {gm_id:g}  L {length:g} um  Id {current * 1e6:.4g} uA"]
    lines += [f"  {label:<8}{value}" for label, value in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lepif.gmid",
                                     description="sky130 gm/Id tables and width lookup")
    commands = parser.add_subparsers(dest="command")
    commands.add_parser("tables", help="run ngspice and write lepif/tables/*.csv")
    lookup = commands.add_parser("lookup", help="size one device from the tables")
    lookup.add_argument("device")
    lookup.add_argument("gm_id", type=float)
    lookup.add_argument("length", type=float, metavar="l_um")
    lookup.add_argument("current", type=parse_si, metavar="id")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "lookup":
            print(_report(arguments.device, arguments.gm_id, arguments.length, arguments.current))
        else:
            for path in build_tables():
                print(f"wrote {path.relative_to(REPOSITORY)} ({path.stat().st_size} bytes)")
    except (SweepError, ValueError, FileNotFoundError, subprocess.TimeoutExpired) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
