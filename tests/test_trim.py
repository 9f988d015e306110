# ============================================================================
# test_trim.py  trim search on synthetic responses, run logs
# ============================================================================

from pathlib import Path

import pytest

from lepif import measure, trim_bench
from lepif.spice import SpiceError
from lepif.trim_bench import (TrimError, beside, best, bisect, check_monotonic, check_run, deck,
                              error_pct, printed, search)

CASES    = Path(__file__).parent / "cases" / "trim"
AIM      = 1.004e6
FIXED    = 48
TEST     = (27.0, 1.8)
SS_COLD  = (-40.0, 1.62)


# ----------------------------------------------------------------------------
# Synthetic banks
# ----------------------------------------------------------------------------

class Bank:
    """f-3dB of Cfix + code Cu, with the aim met exactly at a fractional code."""

    def __init__(self, crossing, aim=AIM):
        self.scale = aim * (FIXED + crossing)
        self.calls = []

    def __call__(self, code):
        if not 0 <= code <= 63:
            raise AssertionError(f"code {code} run outside the bank")
        self.calls.append(code)
        return self.scale / (FIXED + code)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("crossing, expected", [(32.3, 32), (32.7, 33), (10.2, 10), (54.8, 55)])
def test_search_finds_nearest_code(crossing, expected):
    bank = Bank(crossing)
    code, measured = search(bank, AIM)
    assert code == expected
    assert measured == {trial: bank(trial) for trial in measured}


def test_search_runs_six_bisections_and_one_neighbour():
    bank = Bank(32.3)
    search(bank, AIM)
    assert bank.calls == [32, 48, 40, 36, 34, 33, 31]


def test_bisect_keeps_bits_above_the_aim():
    code, measured = bisect(Bank(20.5), AIM)
    assert code == 20
    assert measured[20] > AIM > measured[21]


def test_search_at_top_of_bank():
    # even code 63 stays above the aim
    bank = Bank(80.0)
    code, measured = search(bank, AIM)
    assert code == 63
    assert set(measured) >= {62, 63}
    assert max(bank.calls) == 63


def test_search_at_bottom_of_bank():
    # even code 0 sits below the aim
    bank = Bank(-5.0)
    code, measured = search(bank, AIM)
    assert code == 0
    assert set(measured) >= {0, 1}
    assert min(bank.calls) == 0


def test_search_rejects_flat_response():
    with pytest.raises(TrimError, match="does not fall"):
        search(lambda code: 1.0e6, AIM)


def test_search_rejects_rising_response():
    with pytest.raises(TrimError, match="does not fall"):
        search(lambda code: AIM * (FIXED + code) / (FIXED + 32), AIM)


def test_search_rejects_step_back_beside_found_code():
    # codes from 34 up lose 3 % of their capacitance, so code 33 is slower than 34
    bank = Bank(32.3)

    def response(code):
        return bank(code) * (1.03 if code >= 34 else 1.0)

    with pytest.raises(TrimError, match="from code 33"):
        search(response, AIM)
    assert bank.calls == [32, 48, 40, 36, 34, 35, 33]


@pytest.mark.parametrize("measured, expected", [
    ({10: 1.010e6, 11: 0.995e6}, 11),
    ({11: 0.995e6, 10: 1.010e6}, 11),
    ({10: 1.005e6, 11: 0.990e6}, 10),
    ({11: 0.990e6, 10: 1.005e6}, 10),
])
def test_best_takes_nearest_in_either_order(measured, expected):
    assert best(measured, 1.0e6) == expected


def test_best_needs_a_code():
    with pytest.raises(TrimError):
        best({}, AIM)


def test_check_monotonic_needs_two_codes():
    with pytest.raises(TrimError):
        check_monotonic({5: 1.0e6})


def test_beside_clips_to_bank():
    assert beside(0) == [0, 1]
    assert beside(40) == [39, 40, 41]
    assert beside(63) == [62, 63]
    with pytest.raises(TrimError):
        beside(64)


def test_error_sign():
    assert error_pct(1.02e6) == pytest.approx(2.0)
    assert error_pct(0.95e6) == pytest.approx(-5.0)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_test_deck_overrides_after_reset():
    lines = deck("code28_test", 28, "h.spice", "n.spice", TEST).splitlines()
    assert lines[0].startswith("LEPIF trim search")
    assert lines.index("alterparam code = 28") < lines.index("alterparam vdd = 1.8") < lines.index("reset")
    assert lines.index("reset") < lines.index("option temp = 27")
    assert "wrdata code28_test.txt v(vout)" in lines


def test_corner_deck_keeps_header_condition():
    lines = deck("code28_corner", 28, "h.spice", "n.spice").splitlines()
    assert "reset" in lines
    assert not any(line.startswith(("option temp", "alterparam vdd")) for line in lines)


# ----------------------------------------------------------------------------
# Run logs
# ----------------------------------------------------------------------------

def run_log():
    return (CASES / "code11_test.log").read_text()


def test_case_log_reads_test_condition():
    assert check_run(run_log(), 11, *TEST) == (pytest.approx(27.0), pytest.approx(1.8))


@pytest.mark.parametrize("code, condition", [(12, TEST), (11, SS_COLD), (11, (27.0, 1.62))])
def test_case_log_rejects_other_run(code, condition):
    with pytest.raises(TrimError):
        check_run(run_log(), code, *condition)


def test_printed_takes_last_value():
    assert printed("temp_c = 1.0e+00\ntemp_c = 2.7e+01\n", "temp_c") == 27.0


@pytest.mark.parametrize("log", [
    "",
    "vdd_v = 1.8\n",
    "temp_c = nan\n",
    "temp_c = 2.7e+0x\n",
    "temp_c =\n",
])
def test_printed_rejects_missing_or_garbled(log):
    with pytest.raises(TrimError):
        printed(log, "temp_c")


def test_truncated_log_fails():
    text = run_log()
    with pytest.raises(TrimError):
        check_run(text[:text.index("temp_c")], 11, *TEST)


# ----------------------------------------------------------------------------
# Runs without ngspice
# ----------------------------------------------------------------------------

def test_run_without_response_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(trim_bench.spice, "simulate", lambda folder, name, text, limit: run_log())
    runs = trim_bench.Runs(tmp_path, "h.spice", "n.spice")
    with pytest.raises(measure.MeasureError):
        runs.f3db(11, TEST)


def test_run_with_dropped_override_fails(tmp_path, monkeypatch):
    log = run_log().replace("temp_c = 2.7000000000e+01", "temp_c = -4.000000000e+01")
    monkeypatch.setattr(trim_bench.spice, "simulate", lambda folder, name, text, limit: log)
    runs = trim_bench.Runs(tmp_path, "h.spice", "n.spice")
    with pytest.raises(TrimError, match="-40 C"):
        runs.f3db(11, TEST)


def test_main_fails_when_a_run_fails(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")

    def failing(folder, name, text, limit):
        raise SpiceError(f"{name}: ngspice failed (exit 1)")

    monkeypatch.setattr(trim_bench.spice, "simulate", failing)
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist,
                        "SIGNOFF_TEMP": "-40", "SIGNOFF_VDD": "1.62"}.items():
        monkeypatch.setenv(name, str(value))
    assert trim_bench.main([]) == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_main_fails_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim_bench.main([]) == 2
