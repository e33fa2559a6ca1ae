# ==============================================================================
# test_frontend.py    edge-term fit at the decoder input
# ==============================================================================

import numpy as np
import pytest

from hayline import frontend, prbs

UI = 0.5e-9
FIRST = 2e-9
BETA = np.array([300e-12, 12e-12, -6e-12, 3e-12, -1e-12, 4e-12, -5e-12, 2e-12])


def streams(bits=96):
    victim = prbs.manchester(prbs.prbs7(bits))
    neighbours = [prbs.manchester(prbs.prbs7(bits, seed=seed)) for seed in frontend.NEIGHBOUR_SEEDS]
    return victim, neighbours


def crossings(victim, neighbours, beta=BETA, noise=0.0):
    boundaries = np.flatnonzero(frontend.transitions(victim))
    boundaries = boundaries[boundaries >= 4]
    times = FIRST + frontend.edge_times(beta, victim, *neighbours, boundaries, UI)
    times = times + np.random.default_rng(3).normal(0.0, noise, times.size)
    senses = frontend.transitions(victim)[boundaries]
    return times, senses, boundaries


# ---- known answers ----

def test_fit_recovers_every_term():
    victim, neighbours = streams()
    times, senses, _ = crossings(victim, neighbours)
    fit = frontend.fit(times, senses, victim, *neighbours, UI, FIRST)
    assert np.allclose(fit.beta, BETA, atol=1e-15)
    assert fit.residual_rms < 1e-15


def test_fit_residual_reads_the_noise():
    victim, neighbours = streams()
    times, senses, _ = crossings(victim, neighbours, noise=2e-12)
    fit = frontend.fit(times, senses, victim, *neighbours, UI, FIRST)
    assert fit.residual_rms == pytest.approx(2e-12, rel=0.25)
    assert np.allclose(fit.beta[1:], BETA[1:], atol=1e-12)


def test_polarity_term_is_half_the_rise_fall_difference():
    victim, neighbours = streams()
    beta = np.zeros(len(frontend.TERMS))
    beta[0], beta[1] = 200e-12, 10e-12
    times, senses, _ = crossings(victim, neighbours, beta)
    rising = times[senses > 0] - FIRST
    falling = times[senses < 0] - FIRST
    assert np.min(np.mod(rising, UI)) == pytest.approx(210e-12)
    assert np.min(np.mod(falling, UI)) == pytest.approx(190e-12)


def test_history_is_taken_against_the_level_left():
    # rising edge after a long low and falling edge after a long high read alike
    symbols = np.array([1, 1, 0, 0, 1, 1, 0, 0, 1], dtype=np.int8)
    quiet = np.zeros_like(symbols)
    matrix = frontend.terms(symbols, quiet, quiet, np.array([4, 6, 8]))
    assert list(matrix[:, 1]) == [1, -1, 1]
    assert list(matrix[:, 2]) == [1, 1, 1]
    assert list(matrix[:, 3]) == [-1, -1, -1]


def test_neighbour_term_follows_the_victim_polarity():
    symbols = np.array([0, 1, 0, 1, 0, 1], dtype=np.int8)
    same = symbols.copy()
    opposite = 1 - symbols
    matrix = frontend.terms(symbols, same, opposite, np.array([4, 5]))
    assert list(matrix[:, 6]) == [1, 1]
    assert list(matrix[:, 7]) == [-1, -1]


def test_assign_finds_a_whole_symbol_of_delay():
    victim, neighbours = streams()
    times, senses, boundaries = crossings(victim, neighbours)
    assert np.array_equal(frontend.assign(times, senses, victim, UI, FIRST), boundaries)
    later = frontend.assign(times + 2 * UI, senses, victim, UI, FIRST)
    assert np.array_equal(later, boundaries)


def test_eye_opening_of_a_clean_grid_is_the_symbol():
    assert frontend.eye_opening(np.arange(20) * UI + 100e-12, UI) == pytest.approx(UI)
    spread = np.arange(20) * UI + np.where(np.arange(20) % 2, 30e-12, 0.0)
    assert frontend.eye_opening(spread, UI) == pytest.approx(UI - 30e-12)


# ---- garbled input fails ----

def test_inverted_trace_is_refused():
    victim, neighbours = streams()
    times, senses, _ = crossings(victim, neighbours)
    with pytest.raises(frontend.FrontEndError):
        frontend.assign(times, -senses, victim, UI, FIRST)


def test_missing_edge_is_refused():
    victim, neighbours = streams()
    times, senses, _ = crossings(victim, neighbours)
    with pytest.raises(frontend.FrontEndError):
        frontend.fit(np.delete(times, 20), np.delete(senses, 20), victim, *neighbours, UI, FIRST)


def test_too_few_edges_fail():
    victim, neighbours = streams()
    times, senses, _ = crossings(victim, neighbours)
    with pytest.raises(frontend.FrontEndError):
        frontend.fit(times[:5], senses[:5], victim, *neighbours, UI, FIRST)


def test_boundary_without_a_transition_fails():
    symbols = np.array([0, 1, 1, 0, 1, 0], dtype=np.int8)
    with pytest.raises(frontend.FrontEndError):
        frontend.terms(symbols, symbols, symbols, np.array([5, 2]))


def test_the_fit_never_sees_the_lanes_pattern():
    run = frontend.Run()
    victim, neighbours = frontend.patterns(run)
    again, _ = frontend.patterns(run)
    assert np.array_equal(victim, again)
    lane = prbs.manchester(prbs.prbs7(2 * 127))
    # no stretch of 16 bits of the fit's victim appears anywhere in the lane's PRBS7
    text = "".join(map(str, lane[::2]))
    bits = "".join(map(str, victim[::2]))
    assert not any(bits[start:start + 16] in text for start in range(len(bits) - 16))
    assert len(neighbours) == 2 and not np.array_equal(neighbours[0], victim)


# ---- the decoder's input stage ----

DECODER = """\
* input stage of a small decoder
.subckt decoder m code0 cal q VDD VSS
XP1 mb m VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN1 mb m VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP2 x m VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP3 x sel VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN2 x m mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XN3 mid sel VSS VSS sky130_fd_pr__nfet_01v8
+ w=1 l=0.15
XP4 y mb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN4 y mb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP5 sel cal VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN5 sel cal VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XN6 q y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C1 m VSS 2f
C2 mb y 1f
C3 y VSS 1f
X9 VSS x sky130_fd_pr__cap_mim_m3_1 l=2 w=2
.ends decoder
"""


def test_input_stage_keeps_the_gates_on_m_and_their_stacks():
    stage = frontend.input_stage(DECODER)
    assert [line.split()[0] for line in stage.devices] == ["XP1", "XN1", "XP2", "XP3", "XN2", "XN3"]
    assert stage.ties == ["sel"]
    assert stage.open_ports == ["code0", "cal", "q"]
    assert [load[:3] for load in stage.capacitors] == [("C1", "m", "VSS"), ("C2", "mb", "VSS"),
                                                       ("X9", "VSS", "x")]


def test_input_stage_subcircuit_holds_each_tie_at_its_level():
    stage = frontend.input_stage(DECODER)
    text = frontend.stage_subcircuit(stage, {"sel": 1.8})
    assert text.splitlines()[0] == ".subckt decoder_input m code0 cal q VDD VSS"
    assert "Vtie0 sel VSS 1.8" in text
    assert "Ropen2 q VSS 1G" in text and "C3" not in text and "XN6" not in text


def test_levels_read_from_the_operating_point():
    log = "v(xdec.sel) = 1.800000e+00\nv(xdec.md) = 3.1e-07\n"
    assert frontend.levels(log, ["md", "sel"]) == {"md": pytest.approx(3.1e-7), "sel": pytest.approx(1.8)}


def test_missing_level_fails():
    with pytest.raises(frontend.FrontEndError):
        frontend.levels("v(xdec.sel) = 1.8\n", ["sel", "md"])
    with pytest.raises(frontend.FrontEndError):
        frontend.stage_subcircuit(frontend.input_stage(DECODER), {})


def test_netlist_without_the_decoder_fails():
    with pytest.raises(frontend.FrontEndError):
        frontend.input_stage(DECODER.replace(".subckt decoder", ".subckt decoder_old"))
    with pytest.raises(frontend.FrontEndError):
        frontend.input_stage(DECODER.replace(".ends decoder\n", ""))


def test_unread_element_on_the_stage_fails():
    with pytest.raises(frontend.FrontEndError):
        frontend.input_stage(DECODER.replace("C3 y VSS 1f", "R1 x VSS 10k"))
    with pytest.raises(frontend.FrontEndError):
        frontend.input_stage(DECODER.replace("C3 y VSS 1f", "L1 x VSS 1n"))


def test_no_gate_on_m_fails():
    with pytest.raises(frontend.FrontEndError):
        frontend.input_stage(DECODER.replace(" m VDD VDD", " mm VDD VDD").replace(" m VSS VSS", " mm VSS VSS")
                             .replace("x m mid", "x mm mid"))


def test_a_decoder_of_subcircuits_is_not_flat():
    assert frontend.flat(DECODER)
    hierarchical = DECODER.replace("XN6 q y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15", "Xbuf y q VDD VSS dec_inv") \
        + ".subckt dec_inv a y VDD VSS\nXN1 y a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends dec_inv\n"
    assert not frontend.flat(hierarchical)
