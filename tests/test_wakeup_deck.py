# ============================================================================
# test_wakeup_deck.py  offset lines of the wakeup deck on known waveforms
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
DECK   = ROOT / "benches" / "wakeup.sp"
CASE   = ROOT / "tests" / "cases" / "wakeup" / "follower_offset.cir"
MARKER = "* OFFSET LINES\n"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def offset_lines():
    """The deck's lines from the offset title down to the late run's wrdata."""
    text = DECK.read_text()
    start = text.index("* settled follower offset\n")
    end = text.index("wrdata wakeup_late2.txt", start)
    return text[start:end]


def run_case(tmp_path, lines):
    case = CASE.read_text()
    assert case.count(MARKER) == 1
    (tmp_path / "case.cir").write_text(case.replace(MARKER, lines))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "case.cir"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stderr
    printed = {}
    for name, value in re.findall(rf"(?m)^(follower_\w+)\s*=\s*({NUMBER})\s*$", result.stdout):
        printed[name] = float(value)
    return printed, result.stdout + result.stderr


def test_offset_and_transient_parts(tmp_path):
    printed, _ = run_case(tmp_path, offset_lines())

    # mean of SUM - VREF from 3.061 to 3.091 us, and its rise across that window
    offset = 2.8 + 0.4 * ((0.111 + 0.141) / 2) / 0.15
    assert printed["follower_offset_mv"] == pytest.approx(offset, abs=2e-3)
    assert printed["follower_drift_mv"] == pytest.approx(0.4 * 0.030 / 0.15, abs=2e-3)

    # signed error at the RELB start, 3.101 us, less the offset
    assert printed["follower_transient_late2_mv"] == pytest.approx(1.1 - offset, abs=5e-3)
    assert printed["follower_transient_line_mv"] == pytest.approx(-1.5 - offset, abs=2e-3)
    assert printed["follower_transient_late04_mv"] == pytest.approx(4.25 - offset, abs=2e-3)


def test_offset_lines_need_the_release_time(tmp_path):
    lines = offset_lines()
    assert "t_start_late2" in lines
    printed, output = run_case(tmp_path, lines.replace("t_start_late2", "t_start_missing"))
    assert "follower_offset_mv" not in printed
    assert re.search(r"(?i)error|not available", output)
