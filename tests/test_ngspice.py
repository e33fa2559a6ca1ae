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


# ---- runs reused between benches ----

RC = """rc step
.include {include}
V1 a 0 pwl(0 0 1n 0 1.1n 1)
R1 a b 1k
C1 b 0 {{cap}}
.control
tran 10p 5n
wrdata out.txt v(b)
.endc
.end
"""


def write_include(folder, cap, nested="1p"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "inner.spice").write_text(f".param base={nested}\n")
    (folder / "outer.spice").write_text(f".include inner.spice\n.param cap={cap}\n")
    return folder / "outer.spice"


def test_an_identical_deck_is_reused_without_running(tmp_path, monkeypatch):
    reuse = tmp_path / "reuse"
    deck = RC.format(include=write_include(tmp_path / "a", "1p"))
    first = ngspice.run(deck, tmp_path / "run1", "rc", reuse=reuse)
    expected = (tmp_path / "run1" / "out.txt").read_text()

    other = RC.format(include=write_include(tmp_path / "b", "1p"))
    calls = []
    monkeypatch.setattr(ngspice.subprocess, "run", lambda *a, **k: calls.append(a))
    second = ngspice.run(other, tmp_path / "run2", "rc", reuse=reuse)
    assert calls == []
    assert second == first
    assert (tmp_path / "run2" / "out.txt").read_text() == expected


def test_a_changed_include_changes_the_key(tmp_path):
    base = RC.format(include=write_include(tmp_path / "a", "1p"))
    key = ngspice.deck_key(base, tmp_path)
    assert key == ngspice.deck_key(RC.format(include=write_include(tmp_path / "b", "1p")), tmp_path)
    assert key != ngspice.deck_key(RC.format(include=write_include(tmp_path / "c", "2p")), tmp_path)
    assert key != ngspice.deck_key(RC.format(include=write_include(tmp_path / "d", "1p", "3p")), tmp_path)
    assert key != ngspice.deck_key(base.replace("5n", "6n"), tmp_path)

    commented = tmp_path / "e" / "outer.spice"
    write_include(tmp_path / "e", "1p")
    commented.write_text("* the cells of another bench\n" + commented.read_text())
    assert key == ngspice.deck_key(RC.format(include=commented), tmp_path)


def test_a_missing_include_is_never_reused(tmp_path):
    assert ngspice.deck_key(RC.format(include=tmp_path / "absent.spice"), tmp_path) is None


def test_an_incomplete_entry_is_run_again(tmp_path):
    reuse = tmp_path / "reuse"
    deck = RC.format(include=write_include(tmp_path / "a", "1p"))
    key = ngspice.deck_key(deck, tmp_path / "run")
    (reuse / key).mkdir(parents=True)
    (reuse / key / "rc.log").write_text("stale\n")
    log = ngspice.run(deck, tmp_path / "run", "rc", reuse=reuse)
    assert "stale" not in log
    values = [float(line.split()[1]) for line in (tmp_path / "run" / "out.txt").read_text().split("\n") if line.strip()]
    assert abs(values[-1] - 0.981) < 0.003     # 1k into 1p, 3.95 time constants after the step
