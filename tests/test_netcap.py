# ============================================================================
# test_netcap.py  extracted capacitance on the loop nets
# ============================================================================

import pytest

from lepif.netcap import NetcapError, loads, subcircuits

NETLIST = """\
.subckt lepif_opamp VDD VSS INN INP OUT IBIAS PD
Cw0 IBIAS INN 9e-15
Cw1 INN VSS 2e-15
Cw2 OUT VSS 30f
Cw3 VDD OUT
+ 1p
X1 OUT INN VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends lepif_opamp
.subckt lepif_network VIN SUM OUT VSS VDD PD
C0 SUM VSS 40e-15
C1 SUM OUT 5e-15
X2 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=9.82 l=9.82
.ends lepif_network
.subckt lepif_schematic A B
X3 A B sky130_fd_pr__cap_mim_m3_1 w=9.82 l=9.82
.ends lepif_schematic
"""


def test_sums_both_cells():
    figures = loads(subcircuits(NETLIST), ["lepif_opamp", "lepif_network"])
    assert figures["sum_cap_ff"] == pytest.approx(9 + 2 + 40 + 5)
    assert figures["sum_ground_ff"] == pytest.approx(2 + 40)
    assert figures["vout_cap_ff"] == pytest.approx(30 + 1000 + 5)
    assert figures["vout_ground_ff"] == pytest.approx(30)
    assert figures["sum_vout_ff"] == pytest.approx(5)


def test_one_cell():
    figures = loads(subcircuits(NETLIST), ["lepif_network"])
    assert figures["sum_cap_ff"] == pytest.approx(45)
    assert figures["vout_cap_ff"] == pytest.approx(5)


def test_missing_cell_fails():
    with pytest.raises(NetcapError):
        loads(subcircuits(NETLIST), ["lepif_trim"])


def test_schematic_fails():
    with pytest.raises(NetcapError):
        loads(subcircuits(NETLIST), ["lepif_schematic"])


def test_garbled_value_fails():
    with pytest.raises(NetcapError):
        subcircuits(".subckt a X Y\nC0 X Y abc\n.ends a\n")
