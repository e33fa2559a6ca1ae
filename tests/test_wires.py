"""Estimated wire loads are placed inside the named subcircuit, and a bad input fails."""

import pytest

from hayline.wires import insert

SCHEMATIC = """.subckt inner a y
R1 a y 1k
.ends inner
.subckt decoder m q VDD VSS
X1 m q inner
.ends decoder
"""


def test_loads_land_before_the_decoder_ends():
    out = insert(SCHEMATIC, "* note\nCwm m VSS 3f $ 60 um\nCwq q VSS 2f\n", "decoder").splitlines()
    end = out.index(".ends decoder")
    assert out[end - 2:end] == ["Cwm m VSS 3f $ 60 um", "Cwq q VSS 2f"]
    assert out.index(".ends inner") < out.index("Cwm m VSS 3f $ 60 um")


def test_missing_subckt_end_fails():
    with pytest.raises(ValueError, match="found 0 times"):
        insert(SCHEMATIC.replace(".ends decoder", ".ends"), "Cwm m VSS 3f\n", "decoder")


def test_garbled_wires_fail():
    with pytest.raises(ValueError, match="not a capacitor"):
        insert(SCHEMATIC, "Rwm m VSS 3\n", "decoder")
    with pytest.raises(ValueError, match="no element"):
        insert(SCHEMATIC, "* only a comment\n", "decoder")
