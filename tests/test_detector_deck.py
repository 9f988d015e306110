# ============================================================================
# test_detector_deck.py  measure lines of the detector_trip deck
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
DECK   = ROOT / "benches" / "detector_trip.sp"
CASE   = ROOT / "tests" / "cases" / "detector" / "trip.cir"
MARKER = "* MEASURE LINES\n"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NAMES  = ("rise_delay_ns", "trip_delay_ns",
          "pbias_rise_mv", "pbias_trip_mv", "pbias_step_mv", "pbias_drift_mv",
          "ibias_rise_mv", "ibias_trip_mv", "ibias_step_mv", "ibias_drift_mv")


def measure_lines():
    """The deck's lines from its tran down to its wrdata."""
    text = DECK.read_text()
    start = text.index("\ntran ") + 1
    end = text.index("wrdata detector_trip.txt", start)
    return text[start:end]


def run_case(tmp_path, lines, case=None):
    case = case or CASE.read_text()
    assert case.count(MARKER) == 1
    (tmp_path / "case.cir").write_text(case.replace(MARKER, lines))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "case.cir"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stderr
    printed = {name: float(value) for name, value in
               re.findall(rf"(?m)^(\w+_(?:ns|mv))\s*=\s*({NUMBER})\s*$", result.stdout)}
    return printed, result.stdout + result.stderr


def test_trip_figures(tmp_path):
    printed, _ = run_case(tmp_path, measure_lines())
    assert set(printed) == set(NAMES)

    # rdy crosses 0.225 V at 1.05 us and hold 0.9 V at 1.1 us, IREF arrives at 0.601 us
    assert printed["rise_delay_ns"] == pytest.approx(449.0, abs=0.5)
    assert printed["trip_delay_ns"] == pytest.approx(499.0, abs=0.5)
    assert printed["pbias_rise_mv"] == pytest.approx(15.0, abs=0.05)
    assert printed["ibias_rise_mv"] == pytest.approx(7.5, abs=0.05)
    assert printed["pbias_trip_mv"] == pytest.approx(10.0, abs=0.05)
    assert printed["ibias_trip_mv"] == pytest.approx(5.0, abs=0.05)
    assert printed["pbias_step_mv"] == pytest.approx(33.0, abs=0.05)
    assert printed["ibias_step_mv"] == pytest.approx(17.0, abs=0.05)
    assert printed["pbias_drift_mv"] == pytest.approx(0.0, abs=1e-3)
    assert printed["ibias_drift_mv"] == pytest.approx(0.0, abs=1e-3)


def test_no_trip_leaves_no_figures(tmp_path):
    # hold stays high
    case = CASE.read_text()
    falling = "pwl(0 1.8 1.09u 1.8 1.11u 0 4u 0)"
    assert case.count(falling) == 1
    printed, output = run_case(tmp_path, measure_lines(), case.replace(falling, "1.8"))
    assert "trip_delay_ns" not in printed
    assert "pbias_trip_mv" not in printed
    assert re.search(r"(?i)error|not available|failed", output)
