# ==============================================================================
# test_des4_release.py   des4 release bench on an ideal des4
# ==============================================================================

import math
from pathlib import Path

import pytest

from hayline import ngspice
from hayline.prbs import prbs7

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench" / "des4_release.sp"
STANDIN = ROOT / "tests" / "cases" / "des4_release_standin.spice"
KIT_CELLS = ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# The stand-in's bridges see a crossing at the next time step, so its runs cap the step
# at the bench's 1 ps grid in place of the 30 ps that the transistors need.
TRAN = "tran $&tick $&finish 0 30p"
TRAN_FINE = "tran $&tick $&finish 0 1p"

# Bench timing, in ns
FIRST = 2.0
PERIOD = 1.0
WFIRST = 3.0
WPERIOD = 16.0 * 257 / 256
RELEASES = 8

# Stand-in delays, in ns. rst crosses half rail after the wclk edge, the bridge, the
# flop, the hold gate and the ramp's half, then buf_2's bridge, gate and ramp. ck250
# crosses after the rclk edge's bridge, both dividers, the buffer, the gate and half
# a ramp. A divider takes an rclk edge that comes after its clear has lifted, 2 ps
# after rst's crossing.
RST_AFTER_WCLK = 0.001 + 0.100 + 0.001 + 0.010 + 0.001 + 0.020 + 0.010
CK250_AFTER_RCLK = 0.001 + 0.100 + 0.100 + 0.020 + 0.001 + 0.010
CLEAR_AFTER_RST = 0.002

# Edge times are read on the bench's 1 ps grid
TOLERANCE_PS = 3.0


def deck(lines, include=True):
    text = BENCH.read_text()
    assert KIT_CELLS in text and TRAN in text
    cells = [f".include {STANDIN}"] if include else []
    body = text.replace(KIT_CELLS, "\n".join(cells + lines)).replace(TRAN, TRAN_FINE)
    title, body = body.split("\n", 1)
    return f"{title}\n.param vdd=1.8\n{body}"


def run(tmp_path, lines=(), include=True):
    log = ngspice.run(deck(list(lines), include), tmp_path, "des4_release", minutes=4)
    return ngspice.figures(log)


def releases(rst_delay=0.0):
    """Each release's rst crossing and the rclk edge index that des4 takes first."""
    found = []
    for r in range(RELEASES):
        fall = WFIRST + (2 * r + 1) * WPERIOD + RST_AFTER_WCLK + rst_delay
        edge = math.floor((fall + CLEAR_AFTER_RST - FIRST) / PERIOD) + 1
        found.append((fall, edge))
    return found


def expected_start_ps(rst_delay=0.0):
    starts = [FIRST + edge * PERIOD + CK250_AFTER_RCLK - fall for fall, edge in releases(rst_delay)]
    return [1000 * start for start in starts]


def test_standin_timing_is_unequal_in_both_orders():
    # The worst start must come last in one run and in the middle of the other
    late = expected_start_ps()
    middle = expected_start_ps(rst_delay=0.27)
    assert max(late) == late[-1] and len(set(round(s) for s in late)) == RELEASES
    assert 0 < middle.index(max(middle)) < RELEASES - 1
    assert abs(max(late) - max(middle)) > 5 * TOLERANCE_PS


@pytest.mark.parametrize("rst_delay", [0.0, 0.27])
def test_known_release(tmp_path, rst_delay):
    found = run(tmp_path, [f".param rst_delay={rst_delay}n"])
    assert found["failures"] == 0
    assert found["releases"] == RELEASES
    assert found["bits"] == 8 * RELEASES
    assert found["errors"] == 0
    assert found["start_ps"] == pytest.approx(max(expected_start_ps(rst_delay)), abs=TOLERANCE_PS)
    assert found["rx_release_edge"] == 2


def test_synchroniser_on_the_falling_edge_reads_third_rise(tmp_path):
    found = run(tmp_path, [".param sync_fall=1"])
    assert found["rx_release_edge"] == 3
    assert found["failures"] == 0


def test_swapped_bits_are_counted(tmp_path):
    bits = prbs7(400)
    wrong = 0
    for _, edge in releases():
        for k in (1, 2):
            word = bits[edge + 4 * k - 2:edge + 4 * k + 2]
            wrong += 2 * int(word[0] != word[3])
    assert wrong > 0
    found = run(tmp_path, [".param swap=1"])
    assert found["errors"] == wrong
    assert found["failures"] > 0


def test_a_clock_that_runs_through_reset_fails_every_release(tmp_path):
    found = run(tmp_path, [".param ck_free=1"])
    assert found["failures"] == RELEASES


def test_a_clock_that_never_starts_fails_every_release(tmp_path):
    found = run(tmp_path, [".param ck_stuck=1"])
    assert found["failures"] == RELEASES


def test_a_reset_that_never_falls_stops_the_bench(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run(tmp_path, [".param hold_stuck=1"])


def test_missing_cells_fail(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run(tmp_path, include=False)
