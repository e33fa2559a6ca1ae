"""hayline.netcap: each net's wiring capacitance from an extracted netlist."""

import pathlib

import pytest

from hayline.netcap import net_caps

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_known_answer_counts_coupling_on_both_nets():
    caps = net_caps((CASES / "netcap_known.spice").read_text())
    assert caps["a"] == pytest.approx(2.5)
    assert caps["b"] == pytest.approx(0.8)
    assert caps["VSS"] == pytest.approx(2.3)


def test_a_capacitor_outside_the_subcircuit_is_not_counted():
    text = (CASES / "netcap_known.spice").read_text() + "C9 a VSS 1p\n"
    assert net_caps(text)["a"] == pytest.approx(2.5)


@pytest.mark.parametrize("text, words", [
    ("", "no complete subcircuit"),
    (".subckt x a\nC0 a VSS 1f\n", "no complete subcircuit"),
    (".subckt x a\nC0 a VSS one\n.ends\n", "unreadable"),
    (".subckt x a\nC0 a VSS\n.ends\n", "too few fields"),
    (".subckt x a\nR0 a VSS 1k\n.ends\n", "no capacitor"),
])
def test_garbled_or_missing_input_fails(text, words):
    with pytest.raises(ValueError, match=words):
        net_caps(text)
