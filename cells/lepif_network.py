# ============================================================================
# lepif_network.py  writes lepif_network.spice, the R and C1 network
# ============================================================================

import sys
from pathlib import Path

OUTPUT = Path(__file__).with_name("lepif_network.spice")

RES_UNIT = "sky130_fd_pr__res_high_po  w=2.85 l=7.52"
CAP_UNIT = "sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82"

FIXED_UNITS = 44
BITS        = 6
R1_UNITS    = "ABCDEFGHIJ"

HEADER = """\
* ============================================================================
* lepif_network.spice  input resistor, feedback resistor and C1 bank
* ============================================================================
* Written by cells/lepif_network.py; edit that script, not this file.
*
* R1 is ten units of R2's size in series, so the gain rests on a unit ratio.
* The units are 2.85 um wide, a width that the kit draws, and large enough
* to hold the gain's spread over mismatch near 0.6 %.
*
* C1 is Cfix, 44 units of Cu, and a six-bit bank in which bit i holds 2^i
* units on its own top-plate node x_i. Cu is 0.199 pF (9.82 um) in the
* model, and the extraction of the drawn array adds 9.8 fF between the
* plates of every unit, so code 32 gives 76 units and 15.9 pF on the drawn
* network (15.1 pF here). Every unit is equal, so the code's step scales
* with the corner as C1 does. Bottom plates are on OUT; the extraction gives
* the bottom-plate and wiring loads.

.include lepif_trim.spice

.subckt lepif_network VIN SUM OUT VSS VDD PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
"""

FOOTER = """\
* bank switches and drivers
XTRIM VDD VSS PD SUM OUT x0 x1 x2 x3 x4 x5 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5  lepif_trim

.ends lepif_network
"""


def netlist():
    lines = [HEADER]

    lines.append("* R2, 1 kOhm")
    lines.append(f"XR2   VIN   SUM   VSS   {RES_UNIT}")
    lines.append("")
    lines.append("* R1, 10 kOhm")
    nodes = ["SUM"] + [f"r1{unit.lower()}" for unit in R1_UNITS[:-1]] + ["OUT"]
    for index, unit in enumerate(R1_UNITS):
        lines.append(f"XR1{unit}  {nodes[index]:<5} {nodes[index + 1]:<5} VSS   {RES_UNIT}")
    lines.append("")

    lines.append(f"* Cfix, {FIXED_UNITS} units")
    for unit in range(1, FIXED_UNITS + 1):
        lines.append(f"{'XCF' + str(unit):<6}SUM   OUT   {CAP_UNIT}")
    lines.append("")

    # Bank units are numbered 1 to 63, so that bit i holds units 2^i to 2^(i+1) - 1.
    for bit in range(BITS):
        lines.append(f"* bit {bit}, {2 ** bit} unit{'s' if bit else ''}")
        for unit in range(2 ** bit, 2 ** (bit + 1)):
            lines.append(f"{'XCB' + str(unit):<6}x{bit:<4} OUT   {CAP_UNIT}")
        lines.append("")

    lines.append(FOOTER)
    return "\n".join(lines)


def main():
    text = netlist()
    if "--check" in sys.argv[1:]:
        if OUTPUT.read_text() != text:
            print(f"{OUTPUT} is out of date; run python3 {Path(__file__).name}", file=sys.stderr)
            return 1
        return 0
    OUTPUT.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
