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


# ---- a run in its own folder ----

RC = """rc step
V1 a 0 pwl(0 0 1n 0 1.1n 1)
R1 a b 1k
C1 b 0 1p
.control
tran 10p 5n
wrdata out.txt v(b)
.endc
.end
"""


def test_a_deck_runs_in_its_own_folder_and_writes_nothing_else(tmp_path):
    folder = tmp_path / "run"
    ngspice.run(RC, folder, "rc")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["run"]
    assert (folder / "rc.log").is_file()
    values = [float(line.split()[1]) for line in (folder / "out.txt").read_text().split("\n") if line.strip()]
    assert abs(values[-1] - 0.981) < 0.003     # 1k into 1p, 3.95 time constants after the step


def test_a_deck_that_fails_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(RC.replace("v(b)", "v(nowhere)"), tmp_path / "run", "rc")
