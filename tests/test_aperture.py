# ==============================================================================
# test_aperture.py    aperture bench on an ideal decoder
# ==============================================================================

from pathlib import Path

import pytest

from hayline import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench" / "aperture.sp"
STANDIN = ROOT / "tests" / "cases" / "aperture_standin.spice"

# The stand-in's samplers and latch take a few picoseconds to decide, so its thresholds sit
# up to 10 ps from its delays. A factor of 2, a swapped edge or a swapped sign moves a figure
# by 60 ps or more.
TOLERANCE = 12.0


def deck(lines, include=True):
    title, body = BENCH.read_text().split("\n", 1)
    head = [title, ".param vdd=1.8"]
    if include:
        head.append(f".include {STANDIN}")
    return "\n".join(head + lines) + "\n" + body


def run(tmp_path, lines, include=True):
    log = ngspice.run(deck(lines, include), tmp_path, "aperture", minutes=2)
    return ngspice.figures(log)


@pytest.mark.parametrize("t_set, t_clr", [(120, 60), (60, 120)])
def test_known_setup_and_hold(tmp_path, t_set, t_clr):
    found = run(tmp_path, [f".param t_set={t_set}p t_clr={t_clr}p"])
    expected = {
        "setup_set_rise_ps": -t_set,
        "hold_set_rise_ps": t_set,
        "setup_set_fall_ps": -t_set,
        "setup_clear_fall_ps": -t_clr,
        "hold_clear_fall_ps": t_clr,
        "setup_clear_rise_ps": -t_clr,
        "setup_ps": -min(t_set, t_clr),
        "hold_ps": max(t_set, t_clr),
    }
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=TOLERANCE), name
    assert found["aperture_ps"] == pytest.approx(found["setup_ps"] + found["hold_ps"], abs=0.01)
    assert found["resolution_ps"] == pytest.approx(500 / 2**8, abs=0.01)
    assert found["code"] == 31
    assert found["tau_ps"] == pytest.approx(900, abs=2)


def test_a_line_that_never_moves_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run(tmp_path, [".param t_set=120p t_clr=60p", ".param md_stuck=1"])


def test_a_latch_that_never_flips_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run(tmp_path, [".param t_set=120p t_clr=60p", ".param q_stuck=1"])


def test_a_missing_decoder_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run(tmp_path, [".param t_set=120p t_clr=60p"], include=False)
