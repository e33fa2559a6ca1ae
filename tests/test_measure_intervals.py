# ==============================================================================
# test_measure_intervals.py  Manchester intervals with moved edges
# ==============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from hayline.intervals import deviations
from hayline.prbs import prbs7

BIT = 1e-9
EDGE = 40e-12
SENT = 3e-9        # bit 0 leaves the sender here
LATENCY = 0.62e-9  # and reaches the node this much later
BITS = prbs7(40)


def manchester_wave(bits, moved=None, latency=LATENCY, invert=False, drop=None):
    """0 to 1.8 V m upright with linear edges; moved maps (kind, bit) to a shift."""
    moved = moved or {}
    levels = [1, 0] if invert else [0, 1]
    t, v = [0.0], [1.8 * levels[1 - bits[0]]]
    first = SENT + latency
    for k, value in enumerate(bits):
        edges = []
        if k > 0 and bits[k - 1] == value:
            edges.append(("boundary", first + k * BIT, levels[1 - value]))
        edges.append(("mid", first + (k + 0.5) * BIT, levels[value]))
        for kind, when, level in edges:
            if (kind, k) == drop:
                continue
            when += moved.get((kind, k), 0.0)
            t += [when - EDGE / 2, when + EDGE / 2]
            v += [v[-1], 1.8 * level]
    t.append(first + (len(bits) + 2) * BIT)
    v.append(v[-1])
    return np.array(t), np.array(v)


def measure(t, v, bits=BITS, start=8e-9, stop=40e-9):
    return deviations(t, v, 0.9, bits, SENT, BIT, start, stop)


def first_with(kind):
    """Index of a bit inside the window that carries a boundary edge, or one whose neighbours both differ."""
    for k in range(8, 30):
        if kind == "boundary" and BITS[k - 1] == BITS[k]:
            return k
        if kind == "isolated" and BITS[k - 1] != BITS[k] and BITS[k + 1] != BITS[k]:
            return k
    raise AssertionError(f"no {kind} bit in the test pattern")


def test_clean_wave_is_nominal():
    boundary, mid = measure(*manchester_wave(BITS))
    assert boundary == pytest.approx(0.0, abs=1e-15)
    assert mid == pytest.approx(0.0, abs=1e-15)


def test_latency_is_found_anywhere_within_two_bits():
    for latency in (0.05e-9, 1.3e-9, 1.9e-9):
        boundary, mid = measure(*manchester_wave(BITS, latency=latency))
        assert boundary < 1e-15 and mid < 1e-15


def test_boundary_edge_moves_the_boundary_kind_only():
    k = first_with("boundary")
    boundary, mid = measure(*manchester_wave(BITS, {("boundary", k): 30e-12}))
    assert boundary == pytest.approx(30e-12, abs=1e-15)
    assert mid == pytest.approx(0.0, abs=1e-15)


def test_mid_edge_moves_both_kinds_it_touches():
    k = first_with("boundary") - 1
    shift = -20e-12
    boundary, mid = measure(*manchester_wave(BITS, {("mid", k): shift}))
    # mid-bit k starts a boundary interval, and is an end of a mid interval if a neighbour differs
    assert BITS[k] == BITS[k + 1]
    assert boundary == pytest.approx(20e-12, abs=1e-15)
    touches_mid = BITS[k - 1] != BITS[k]
    assert mid == pytest.approx(20e-12 if touches_mid else 0.0, abs=1e-15)

    k = first_with("isolated")
    boundary, mid = measure(*manchester_wave(BITS, {("mid", k): 25e-12}))
    assert mid == pytest.approx(25e-12, abs=1e-15)
    assert boundary == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("first, second", [(35e-12, -12e-12), (-12e-12, 35e-12)])
def test_worst_of_unequal_deviations_in_both_orders(first, second):
    bits = [k for k in range(8, 32) if BITS[k - 1] == BITS[k]]
    early, late = bits[0], bits[-1]
    boundary, mid = measure(*manchester_wave(BITS, {("boundary", early): first, ("boundary", late): second}))
    assert boundary == pytest.approx(35e-12, abs=1e-15)
    assert mid == pytest.approx(0.0, abs=1e-15)

    isolated = [k for k in range(8, 32) if BITS[k - 1] != BITS[k] != BITS[k + 1]]
    early, late = isolated[0], isolated[-1]
    boundary, mid = measure(*manchester_wave(BITS, {("mid", early): first, ("mid", late): second}))
    assert mid == pytest.approx(35e-12, abs=1e-15)


def test_inverted_wave_is_refused():
    with pytest.raises(ValueError, match="latency"):
        measure(*manchester_wave(BITS, invert=True))


def test_missing_edge_is_refused():
    k = first_with("boundary")
    with pytest.raises(ValueError):
        measure(*manchester_wave(BITS, drop=("boundary", k)))
    with pytest.raises(ValueError):
        measure(*manchester_wave(BITS, drop=("mid", 20)))


def test_edge_moved_past_half_a_symbol_is_refused():
    k = first_with("boundary")
    with pytest.raises(ValueError):
        measure(*manchester_wave(BITS, {("boundary", k): 300e-12}))


def test_extra_pulse_is_refused():
    t, v = manchester_wave(BITS)
    glitch = 20.3e-9
    level = np.interp(glitch, t, v)
    spike = 1.8 - level
    keep = (t < glitch - 30e-12) | (t > glitch + 30e-12)
    t = np.concatenate((t[keep], [glitch - 20e-12, glitch - 10e-12, glitch + 10e-12, glitch + 20e-12]))
    v = np.concatenate((v[keep], [level, spike, spike, level]))
    order = np.argsort(t)
    with pytest.raises(ValueError):
        measure(t[order], v[order])


def test_window_without_a_kind_is_refused():
    # a run of ones also fits a latency one bit later, so it is refused before the kinds are counted
    ones = np.ones(30, dtype=int)
    with pytest.raises(ValueError, match="latencies"):
        measure(*manchester_wave(ones), bits=ones, stop=30e-9)
    alternate = np.arange(30) % 2
    with pytest.raises(ValueError, match="boundary"):
        measure(*manchester_wave(alternate), bits=alternate, stop=30e-9)


def test_garbled_input_is_refused():
    t, v = manchester_wave(BITS)
    with pytest.raises(ValueError):
        measure(t[::-1], v)
    bad = v.copy()
    bad[40] = np.nan
    with pytest.raises(ValueError):
        measure(t, bad)
    with pytest.raises(ValueError):
        measure(t, v[:-1])
    with pytest.raises(ValueError, match="crossings"):
        measure(t, np.zeros_like(v))
    with pytest.raises(ValueError, match="window"):
        measure(t, v, stop=99e-9)
    with pytest.raises(ValueError):
        measure(t, v, bits=[0, 2, 1])


# ---- rxfront_tb's interval script ----

def load_script():
    path = Path(__file__).resolve().parent.parent / "bench" / "rxfront_intervals.py"
    spec = importlib.util.spec_from_file_location("rxfront_intervals", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_run(folder, bits=BITS, settings=None, wave=None):
    settings = settings or {"first_symbol": SENT, "bit": BIT, "start": 8e-9, "stop": 40e-9, "threshold": 0.9}
    lines = [f"{name} = {value:.6e}" for name, value in settings.items()] + [str(int(b)) for b in bits]
    (folder / "rxfront_bits.txt").write_text("\n".join(lines) + "\n")
    t, v = wave if wave is not None else manchester_wave(BITS, {("boundary", first_with("boundary")): 30e-12})
    np.savetxt(folder / "rxfront_wave.txt", np.column_stack((t, v)))


def test_script_prints_both_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert load_script().main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["interval_boundary_ps"]) == pytest.approx(30.0, abs=1e-3)
    assert float(printed["interval_mid_ps"]) == pytest.approx(0.0, abs=1e-3)


def test_script_fails_on_bad_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    script = load_script()
    assert script.main() == 2

    write_run(tmp_path, settings={"first_symbol": SENT, "bit": BIT, "start": 8e-9, "stop": 40e-9})
    assert script.main() == 2
    assert "threshold" in capsys.readouterr().err

    write_run(tmp_path, bits=list(BITS[:10]) + [2] + list(BITS[11:]))
    assert script.main() == 2
    assert ":16:" in capsys.readouterr().err

    write_run(tmp_path)
    (tmp_path / "rxfront_wave.txt").write_text("1e-9 0.0\n2e-9 oops\n")
    assert script.main() == 2
