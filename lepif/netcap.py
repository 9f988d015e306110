# ============================================================================
# netcap.py  extracted wiring capacitance on SUM and VOUT
# ============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

from lepif.post import emit

# The macro's two loop nets, by each cell's own port name.
NETS = {
    "sum":  {"lepif_opamp": "INN", "lepif_network": "SUM"},
    "vout": {"lepif_opamp": "OUT", "lepif_network": "OUT"},
}
GROUND = "VSS"

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(f|p|n|u|m|)f?", re.IGNORECASE)


class NetcapError(RuntimeError):
    pass


def subcircuits(text):
    """Capacitor lines of every subcircuit, as (node, node, farad), by name."""
    cells, name, lines = {}, None, []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1]
            cells[name] = []
        elif head == ".ends":
            name = None
        elif name and head.startswith("c"):
            if len(words) < 4:
                raise NetcapError(f"capacitor line without a value: {line}")
            match = VALUE.fullmatch(words[3])
            if not match:
                raise NetcapError(f"capacitor value not read: {line}")
            cells[name].append((words[1], words[2], float(match[1]) * SCALE[match[2].lower()]))
    return cells


def loads(cells, listed):
    """Capacitance on each loop net, in fF: its total, its part to VSS and its
    part to the other loop net, summed over the listed cells."""
    figures = {}
    for key in NETS:
        figures.update({f"{key}_cap_ff": 0.0, f"{key}_ground_ff": 0.0})
    figures["sum_vout_ff"] = 0.0
    for cell in listed:
        if cell not in cells:
            raise NetcapError(f"{cell} is not in the netlist")
        if not cells[cell]:
            raise NetcapError(f"{cell} has no capacitor: it is not an extraction")
        own = {key: names[cell] for key, names in NETS.items()}
        for a, b, farad in cells[cell]:
            for key, net in own.items():
                if net in (a, b) and a != b:
                    other = b if a == net else a
                    figures[f"{key}_cap_ff"] += farad * 1e15
                    if other == GROUND:
                        figures[f"{key}_ground_ff"] += farad * 1e15
            if {a, b} == set(own.values()):
                figures["sum_vout_ff"] += farad * 1e15
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lepif.netcap")
    parser.add_argument("cells", nargs="+", help="extracted cells whose loop nets are summed")
    args = parser.parse_args(argv)
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError:
        print("error: SIGNOFF_NETLIST is not set; the bench runs under signoff", file=sys.stderr)
        return 2
    try:
        figures = loads(subcircuits(netlist.read_text()), args.cells)
        for name, value in figures.items():
            emit(name, value)
    except (OSError, NetcapError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
