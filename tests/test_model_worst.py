"""Worst-case picks of the model"""

import numpy as np
import pytest

from benches import model as bench
from model import accuracy

TEMPS = bench.TEMPS


def test_worst_case_in_both_orders():
    for cases in ({"a": 0.4, "b": -1.2, "c": 1.1}, {"c": 1.1, "b": -1.2, "a": 0.4}):
        assert accuracy.worst(cases) == ("b", -1.2)


def test_worst_point_in_both_orders():
    errors = np.zeros(TEMPS.size)
    errors[3], errors[17] = 0.5, -0.7
    other = np.full(TEMPS.size, 0.6)
    for by_supply in ({1.8: errors, 2.2: other}, {2.2: other, 1.8: errors}):
        assert accuracy.worst_point(TEMPS, by_supply) == ((1.8, TEMPS[17]), -0.7)
    for by_supply in ({1.8: errors[::-1], 2.2: other}, {2.2: other, 1.8: errors[::-1]}):
        assert accuracy.worst_point(TEMPS, by_supply) == ((1.8, TEMPS[-18]), -0.7)


def test_supply_sensitivity_picks_the_worst_temperature():
    low = np.zeros(TEMPS.size)
    high = np.zeros(TEMPS.size)
    high[2], high[15] = 0.02, -0.04
    assert accuracy.supply_sensitivity(TEMPS, {1.8: low, 2.2: high}) == (TEMPS[15], pytest.approx(-0.1))
    assert accuracy.supply_sensitivity(TEMPS, {2.2: high[::-1], 1.8: low}) == (TEMPS[-16], pytest.approx(-0.1))


def test_supply_sensitivity_needs_two_supplies():
    with pytest.raises(ValueError):
        accuracy.supply_sensitivity(TEMPS, {1.8: np.zeros(TEMPS.size)})


def sweep():
    kelvin = TEMPS + 273.15
    vbe = 1.2 - 1.2 / 723.81 * kelvin
    dvbe = 1.7e-4 * kelvin
    return accuracy.Sweep(TEMPS, vbe, dvbe, 0.5e-6 * vbe / (25 * dvbe), np.full(TEMPS.size, 0.5e-6))


def test_worst_pairing_in_both_orders():
    # a PTAT shift of VBE that the alpha trim keeps: 9 mV beats 4 mV and -6 mV
    ptat = (TEMPS + 273.15) / 300.15
    shifts = {("typ", "typ"): 0 * ptat, ("bcs", "wcs"): 9e-3 * ptat, ("wcs", "bcs"): -6e-3 * ptat,
              ("bcs", "typ"): 4e-3 * ptat}
    sweeps = {1.8: sweep(), 2.2: sweep()}
    for order in (list(shifts), list(shifts)[::-1]):
        _, found = bench.errors_by_pairing(sweeps, {key: shifts[key] for key in order}, 1.8, "alpha")
        assert found[0] == ("bcs", "wcs")
        assert found[2] == 125.0 and found[3] < -1.0


def test_worst_supply_of_a_pairing():
    worse = sweep()
    worse = accuracy.Sweep(worse.temps, worse.vbe, worse.dvbe, worse.ictat * (1 + 1e-3 * (TEMPS - 27) / 165),
                           worse.iadc)
    shifts = {("typ", "typ"): np.zeros(TEMPS.size)}
    for sweeps in ({1.8: sweep(), 2.2: worse}, {2.2: worse, 1.8: sweep()}):
        _, found = bench.errors_by_pairing(sweeps, shifts, 1.8, "alpha")
        assert found[1] == 2.2
