# ==============================================================================
# test_model_aperture.py  the flops' aperture as the model takes it
# ==============================================================================

from pathlib import Path

import pytest

from hayline import aperture, margin

CASE = Path(__file__).resolve().parent / "cases" / "aperture_known.log"


# ---- reading bench aperture ----

def test_worst_setup_and_hold_are_read_on_their_own_sides():
    found = aperture.read(CASE.read_text())
    assert found["setup_ps"] == pytest.approx(103.61)
    assert found["hold_ps"] == pytest.approx(29.53)
    assert found["tcq_set_ps"] == pytest.approx(178.19)
    assert found["tcq_clear_ps"] == pytest.approx(286.79)
    assert found["code"] == 22


@pytest.mark.parametrize("name", ["setup_ps", "hold_ps", "tcq_clear_ps"])
def test_a_missing_figure_fails(name):
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith(name + " "))
    with pytest.raises(aperture.ApertureError):
        aperture.read(text)


def test_a_garbled_figure_fails():
    text = CASE.read_text().replace("hold_ps = 29.53", "hold_ps = 29.53.1")
    with pytest.raises(aperture.ApertureError):
        aperture.read(text)


def test_an_empty_log_fails():
    with pytest.raises(aperture.ApertureError):
        aperture.read("")


def test_the_deck_is_the_bench_behind_the_corner_files(tmp_path):
    text = aperture.deck(tmp_path / "header.spice", tmp_path / "decoder.spice", 1.71)
    lines = text.splitlines()
    assert lines[0] == aperture.BENCH.read_text().splitlines()[0]
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {tmp_path / 'decoder.spice'}"
    assert lines[3] == ".param vdd=1.71"
    assert text.rstrip().endswith(".end")


def test_a_missing_bench_fails(tmp_path):
    with pytest.raises(aperture.ApertureError):
        aperture.deck(tmp_path / "h", tmp_path / "n", 1.8, bench=tmp_path / "missing.sp")


# ---- margins less the aperture ----

def test_hold_comes_off_the_early_side_and_setup_off_the_late_side():
    early, late = margin.less_aperture(100e-12, 80e-12, setup=30e-12, hold=10e-12)
    assert early == pytest.approx(90e-12)
    assert late == pytest.approx(50e-12)
    early, late = margin.less_aperture(100e-12, 80e-12, setup=10e-12, hold=30e-12)
    assert early == pytest.approx(70e-12)
    assert late == pytest.approx(70e-12)


def test_a_negative_setup_or_hold_adds_no_margin():
    early, late = margin.less_aperture(100e-12, 80e-12, setup=-20e-12, hold=-5e-12)
    assert early == pytest.approx(100e-12)
    assert late == pytest.approx(80e-12)
