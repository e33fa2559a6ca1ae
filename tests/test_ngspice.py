# ==============================================================================
# test_ngspice.py     log checks and printed figures of ngspice runs
# ==============================================================================

import pytest

from hayline import ngspice

GOOD = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
No. of Data Rows : 13590
errors = 0
ring_live_error_ps = 5.4
"""


def test_a_clean_log_passes():
    ngspice.check(GOOD, "run")
    assert ngspice.figures(GOOD) == {"errors": 0.0, "ring_live_error_ps": 5.4}


@pytest.mark.parametrize("line", [
    "Error: measure  tx  when(WHEN) : out of interval",
    " meas tran tx when v(a)=5 rise=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 3.5e-09, timestep = 2.5e-23",
    "Warning: True gmin stepping failed",
    "ERROR: the held drivers do not source or sink current",
    "run simulation(s) aborted",
])
def test_a_bad_line_fails(line):
    with pytest.raises(ngspice.SimulationError):
        ngspice.check(GOOD + line + "\n", "run")


def test_later_figures_replace_earlier_ones():
    assert ngspice.figures("tau_ps = 740\ntau_ps = 750\n") == {"tau_ps": 750.0}
    assert ngspice.figures("tau_ps = \n") == {}
