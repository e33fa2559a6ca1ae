# ==============================================================================
# test_logic_calibrate.py  the logic's calibration entry point
# ==============================================================================

import math

import pytest

from tb.calibrate import calibrate
from tb.ring import CODES, LANES, Ring, allowed_codes, count, nominal_table

TARGET = 160


def test_codes_land_where_the_table_says(tmp_path):
    table = nominal_table()
    result = calibrate(table, tmp_path / "run", target=TARGET)
    allowed = [allowed_codes(lane, target=TARGET) for lane in table]
    assert all(result["done"]) and not any(result["fail"])
    for lane in range(LANES):
        assert result["codes"][lane] in allowed[lane], (lane, result["codes"][lane], allowed[lane])
    assert 0 < result["cal_wordclocks"] <= 2048
    last = {}
    for wclk, lane, code in result["trace"]:
        last[lane] = code
    assert [last[lane] for lane in range(LANES)] == result["codes"]


def test_garbled_table_fails(tmp_path):
    table = nominal_table()
    with pytest.raises(ValueError):
        calibrate(table[:15], tmp_path)
    table[3][7] = math.nan
    with pytest.raises(ValueError):
        calibrate(table, tmp_path)
    with pytest.raises(ValueError):
        calibrate([[750.0] * CODES] * LANES, tmp_path)


def test_ring_toggles_every_32_half_periods():
    table = [[500e-12] * CODES] * LANES
    ring = Ring(table)
    ring.update(0.0, 0b1, [0] * LANES)
    assert ring.time_to_next() == pytest.approx(32 * 500.0)
    ring.update(16000.0, 0b1, [0] * LANES)
    assert ring.levels == 0b1
    ring.update(16000.0, 0b0, [0] * LANES)
    assert ring.levels == 0 and ring.time_to_next() is None


def test_allowed_codes_of_a_known_line():
    line = [700e-12 + 30e-12 * code for code in range(CODES)]
    assert allowed_codes(line) == {2}
    close = [700e-12 + 20e-12 * code for code in range(CODES)]
    assert allowed_codes(close) == {2, 3}
    assert allowed_codes([300e-12] * CODES) == set()
    assert allowed_codes([900e-12] * CODES) == set()


def test_window_count_of_the_target_line():
    assert count(757.4e-12, 1e-9) == pytest.approx(169.0, abs=0.05)
    assert count(750e-12, 1e-9) == pytest.approx(170.67, abs=0.01)
