# ============================================================================
# test_spice.py  failure lines of an ngspice log
# ============================================================================

from lepif.spice import failures

CONVERGED = """\
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
No. of Data Rows : 1
"""

FALLBACK = """\
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""


def test_converged_after_a_failed_step():
    assert failures(CONVERGED) == []


def test_transient_fallback_fails():
    assert failures(FALLBACK) == ["Note: Transient op started"]


def test_errors_fail():
    assert failures("Error: no such vector v(x)\n") == ["Error: no such vector v(x)"]
    assert failures("doAnalyses: TRAN:  Timestep too small\n") != []
    assert failures("Warning: singular matrix:  check node vsrc\n") != []
