# ==============================================================================
# test_network.py  lepif_network.spice against its generator
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[1]
NETLIST    = REPOSITORY / "cells" / "lepif_network.spice"


def units():
    """Top-plate node of every C1 unit, by instance name."""
    found = {}
    for line in NETLIST.read_text().splitlines():
        match = re.match(r"(XC[FB]\d+)\s+(\S+)\s+OUT\s+sky130_fd_pr__cap_mim_m3_1\s+w=9\.82 l=9\.82$", line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def test_netlist_is_current():
    done = subprocess.run([sys.executable, str(REPOSITORY / "cells" / "lepif_network.py"), "--check"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_bank_is_binary():
    nodes = units()
    fixed = [name for name, node in nodes.items() if name.startswith("XCF")]
    assert len(fixed) == 44
    assert all(nodes[name] == "SUM" for name in fixed)
    for bit in range(6):
        members = [name for name, node in nodes.items() if node == f"x{bit}"]
        assert len(members) == 2 ** bit, f"bit {bit} holds {len(members)} units"


def test_code_32_is_fifteen_point_nine():
    # the model's unit at tt, 2 fF/um2 over 9.97 um, and the 9.8 fF that the
    # extraction of the drawn array adds between the plates of every unit
    fixed = sum(1 for node in units().values() if node == "SUM")
    unit = 2e-15 * (9.82 + 0.15) ** 2 + 9.8e-15
    assert abs((fixed + 32) * unit - 15.9e-12) < 0.005 * 15.9e-12
