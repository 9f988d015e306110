# ============================================================================
# test_datasheet.py  active-current table of the datasheet generator
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
HEADER  = "row,where,value,unit,netlist\n"


def generator():
    path = Path(__file__).resolve().parents[1] / "doc" / "datasheet.py"
    spec = importlib.util.spec_from_file_location("doc_datasheet", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def active_run(folder, currents, netlist="* lepif_opamp, extracted by Magic\n", row="active_current"):
    (folder / "spec").mkdir(parents=True)
    (folder / "netlists").mkdir()
    lines = [f"{row},{corner},{value},mA,schematic\n" for corner, value in currents.items()]
    (folder / "spec" / "values.csv").write_text(HEADER + "".join(lines))
    (folder / "netlists" / "lepif_opamp.spice").write_text(netlist + ".subckt lepif_opamp VDD VSS\n")
    return folder


CURRENTS = dict(zip(CORNERS, [1.938, 1.777, 1.931, 1.982, 2.095]))


# ----------------------------------------------------------------------------
# Reading the run
# ----------------------------------------------------------------------------

def test_active_currents_of_every_corner(tmp_path):
    module = generator()
    assert module.active_currents(active_run(tmp_path, CURRENTS)) == pytest.approx(CURRENTS)


@pytest.mark.parametrize("damage", ["values", "netlist"])
def test_active_currents_missing_file(tmp_path, damage):
    module = generator()
    folder = active_run(tmp_path, CURRENTS)
    (folder / ("spec/values.csv" if damage == "values" else "netlists/lepif_opamp.spice")).unlink()
    with pytest.raises(SystemExit, match="missing"):
        module.active_currents(folder)


def test_active_currents_missing_corner(tmp_path):
    module = generator()
    currents = {corner: value for corner, value in CURRENTS.items() if corner != "ff_hot"}
    with pytest.raises(SystemExit, match="ff_hot"):
        module.active_currents(active_run(tmp_path, currents))


def test_active_currents_of_another_row(tmp_path):
    with pytest.raises(SystemExit):
        generator().active_currents(active_run(tmp_path, CURRENTS, row="active_budget"))


def test_active_currents_on_the_schematic(tmp_path):
    with pytest.raises(SystemExit, match="not an extracted"):
        generator().active_currents(active_run(tmp_path, CURRENTS, netlist="* lepif_opamp\n"))


@pytest.mark.parametrize("value", ["-1.9", "nan", "abc"])
def test_active_currents_garbled_value(tmp_path, value):
    module = generator()
    folder = active_run(tmp_path, CURRENTS)
    path = folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("1.931", value))
    with pytest.raises((SystemExit, ValueError)):
        module.active_currents(folder)


# ----------------------------------------------------------------------------
# Table text
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("greatest", ["ff_hot", "ss_cold"])
def test_active_lines_name_the_greatest(greatest):
    module = generator()
    currents = {corner: 1.8 for corner in CORNERS}
    currents[greatest] = 2.1
    text = " ".join(module.active_lines(currents))
    assert "The greatest is 2.100 mA at " + greatest + ", above the 2.0 mA budget." in text
    assert text.count("     - 1.8 ") == 4


def test_active_lines_within_the_budget():
    module = generator()
    currents = dict(zip(CORNERS, [1.9, 1.7, 1.8, 1.95, 1.6]))
    assert "The greatest is 1.950 mA at ff_cold, within the 2.0 mA budget." in " ".join(module.active_lines(currents))
