# ==============================================================================
# test_devtables.py   device table parsing, math and one ngspice point
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from hayline import devtables

CASE = Path(__file__).parent / "cases" / "devtables_square_law.txt"


# ------------------------------------------------------------------------------
# Square-law case file
# ------------------------------------------------------------------------------

# ID = 1 mA/V^2 (VGS - 0.4)^2 on W = 2 um, gds = 0.05 ID and Cgg = 1 fF, so at
# VGS = 0.6 V: ID/W = 20 uA/um, gm/ID = 10 1/V, fT = 63.66 GHz, ro*W = 1000 kohm*um.

@pytest.fixture
def square_law():
    columns = devtables.read_columns(CASE, devtables.column_names())
    return devtables.device_curves(columns, 0)


def test_gm_over_id_hand_value():
    assert devtables.gm_over_id(2.5e-4, 2.5e-5) == pytest.approx(10.0)
    assert devtables.transit_frequency(4e-4, 1e-15) == pytest.approx(63.66e9, rel=1e-3)


def test_square_law_by_density(square_law):
    assert devtables.at_density(square_law, 20, "gmid") == pytest.approx(10.0, rel=1e-3)
    assert devtables.at_density(square_law, 20, "vgs") == pytest.approx(0.6, abs=1e-4)
    assert devtables.at_density(square_law, 1e4, "gmid") is None


def test_square_law_by_gmid(square_law):
    assert devtables.at_gmid(square_law, 10, "ft") == pytest.approx(63.66e9, rel=1e-3)
    assert devtables.at_gmid(square_law, 10, "gdsid") == pytest.approx(0.05, rel=1e-6)
    assert devtables.at_gmid(square_law, 10, "row") == pytest.approx(1000, rel=1e-3)
    assert devtables.at_gmid(square_law, 12, "density") == pytest.approx(1e3 / 72, rel=1e-2)


def test_square_law_table_row(square_law):
    rows = devtables.density_table([square_law] * 3)
    assert any(row.split()[:3] == ["20", "0.600", "10.0"] for row in rows)


def test_branch_stops_at_local_peak():
    gmid = np.array([20.0, 25.0, 24.0, 26.0, 18.0, 10.0])
    curves = {"vgs": np.arange(6) * 0.1, "gmid": gmid, "density": np.array([0.01, 0.1, 0.2, 1, 5, 20])}
    assert list(devtables.above_peak(curves)["gmid"]) == [26.0, 18.0, 10.0]


# ------------------------------------------------------------------------------
# Beta ratio crossing
# ------------------------------------------------------------------------------

def test_balanced_width_either_order():
    widths, fall, rise = [1.0, 2.0], [60e-12, 70e-12], [75e-12, 68e-12]
    expected = 1.0 + 15 / 17
    assert devtables.balanced_width(widths, fall, rise) == pytest.approx(expected)
    assert devtables.balanced_width(widths[::-1], fall[::-1], rise[::-1]) == pytest.approx(expected)
    assert devtables.balanced_width(widths, rise, fall) == pytest.approx(expected)


def test_balanced_width_without_crossing():
    with pytest.raises(ValueError):
        devtables.balanced_width([1.0, 2.0], [60e-12, 62e-12], [70e-12, 68e-12])


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_unknown_corner():
    with pytest.raises(ValueError):
        devtables.load_corner("xx")
    with pytest.raises(SystemExit):
        devtables.main(["--corner", "xx"])


def test_corners_from_limits():
    slow = devtables.load_corner("ss")
    assert (slow.vdd, slow.temp, slow.res, slow.cap) == (1.71, -40, "high", "high")
    assert devtables.gate_points(slow.vdd) == 172
    with pytest.raises(ValueError):
        devtables.gate_points(1.805)


def test_missing_and_garbled_output(tmp_path):
    with pytest.raises(FileNotFoundError):
        devtables.read_columns(tmp_path / "sweep.txt", devtables.column_names())
    garbled = tmp_path / "garbled.txt"
    text = CASE.read_text().splitlines()
    for bad in ([text[0]], text[:3] + [text[3].rsplit(" ", 1)[0]], text[:2] + [text[2].replace("e-07", "x-07", 1)]):
        garbled.write_text("\n".join(bad) + "\n")
        with pytest.raises(ValueError):
            devtables.read_columns(garbled, devtables.column_names())
    garbled.write_text(text[0].replace("gds_2", "gbs_2") + "\n" + "\n".join(text[1:]) + "\n")
    with pytest.raises(ValueError):
        devtables.read_columns(garbled, devtables.column_names())


def test_parse_figures():
    text = ("tphl_fo4            =  6.41e-11 targ=  2.3e-09 trig=  2.2e-09\n"
            "Error: measure  tplh_fo4  trig(TARG) : out of interval\n"
            " .meas tran tplh_fo4 trig v(a) val=0.9 fall=2 targ v(b) val=0.9 rise=2 failed!\n")
    assert devtables.parse_figures(text, ["tphl_fo4"]) == {"tphl_fo4": 6.41e-11}
    with pytest.raises(ValueError):
        devtables.parse_figures(text, ["tphl_fo4", "tplh_fo4"])
    with pytest.raises(ValueError):
        devtables.parse_figures(text + text, ["tphl_fo4"])


# ------------------------------------------------------------------------------
# One real ngspice point
# ------------------------------------------------------------------------------

# fails, never skips, without ngspice on PATH
def test_nfet_moderate_inversion(tmp_path):
    curves = devtables.sweep_device(devtables.load_corner("tt"), "nfet", tmp_path)
    short = curves[0]
    density = devtables.at_gate(short, 0.7, "density")
    gmid = devtables.at_gate(short, 0.7, "gmid")
    assert 1 < density < 20
    assert 10 < gmid < 20
    assert math.isclose(devtables.at_density(short, density, "gmid"), gmid, rel_tol=0.02)


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        devtables.sweep_device(devtables.load_corner("tt"), "nfet", tmp_path)
