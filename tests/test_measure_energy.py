# ==============================================================================
# test_measure_energy.py     supply energy per bit and its sign
# ==============================================================================

import numpy as np
import pytest

from hayline.energy import energy_per_bit
from hayline.waveform import read_wrdata

T = np.linspace(0, 10e-9, 11)


def test_constant_current():
    i = np.full(T.size, -2e-3)
    assert energy_per_bit(T, [i], 1.8, 0, 10e-9, 10) == pytest.approx(3.6e-12)


def test_sources_add_and_an_absorbing_one_subtracts():
    assert energy_per_bit(T, [np.full(11, -2e-3), np.full(11, -1e-3)], 1.8, 0, 10e-9, 10) == pytest.approx(5.4e-12)
    assert energy_per_bit(T, [np.full(11, -3e-3), np.full(11, 1e-3)], 1.8, 0, 10e-9, 10) == pytest.approx(3.6e-12)
    assert energy_per_bit(T, [np.full(11, 1e-3), np.full(11, -3e-3)], 1.8, 0, 10e-9, 10) == pytest.approx(3.6e-12)


def test_window_between_samples():
    i = -1e6 * T
    assert energy_per_bit(T, [i], 1.8, 2.5e-9, 6.5e-9, 4) == pytest.approx(8.1e-12)


def test_absorbing_supply_is_refused():
    with pytest.raises(ValueError, match="sign"):
        energy_per_bit(T, [np.full(11, 2e-3)], 1.8, 0, 10e-9, 10)


def test_ngspice_supply_charging_a_capacitor(wrdata_case):
    # 1.8 V through 1k into 100 fF from nearly zero delivers C V (1.8 - v0)
    data = read_wrdata(wrdata_case, ["a", "c", "ivdd"])
    t = data["time"]
    expected = 1.8 * 100e-15 * (1.8 - data["c"][0])
    assert energy_per_bit(t, [data["ivdd"]], 1.8, t[0], t[-1], 1) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize(
    "currents, vdd, start, stop, bits",
    [
        ([np.full(11, -1e-3)], 1.8, 0, 10e-9, 0),
        ([np.full(11, -1e-3)], 1.8, 0, 10e-9, 2.5),
        ([np.full(10, -1e-3)], 1.8, 0, 10e-9, 10),
        (np.full(11, -1e-3), 1.8, 0, 10e-9, 10),
        ([], 1.8, 0, 10e-9, 10),
        ([np.full(11, -1e-3)], 0.0, 0, 10e-9, 10),
        ([np.full(11, -1e-3)], 1.8, 0, 12e-9, 10),
        ([np.full(11, -1e-3)], 1.8, 6e-9, 5e-9, 10),
    ],
)
def test_bad_input(currents, vdd, start, stop, bits):
    with pytest.raises(ValueError):
        energy_per_bit(T, currents, vdd, start, stop, bits)
