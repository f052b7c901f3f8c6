"""Trim and accuracy tests"""

import numpy as np
import pytest

from model import accuracy, trim
from model.reading import GAIN_K, RATIO

TEMPS = -40 + 8.25 * np.arange(21)
KELVIN = TEMPS + trim.ZERO_C
BANDGAP = 1.2
PTAT = 1.7e-4      # dVBE in V/K, near ln 7 kT/q
CURRENT = 0.5e-6   # IADC in A


def ideal(gain=1.0, vbe_shift=0.0):
    """A pure CTAT VBE and PTAT dVBE that the fixed linearisation reads exactly.

    With VBE = Vg - c*T, c = Vg/A and alpha = c/k, alpha/(alpha + X) = T*c/Vg,
    so A*mu_lin - 273.15 is T itself.
    """
    vbe = BANDGAP - BANDGAP / GAIN_K * KELVIN + vbe_shift
    dvbe = PTAT * KELVIN
    ictat = gain * CURRENT * vbe / (RATIO * dvbe)
    return accuracy.Sweep(TEMPS, vbe, dvbe, ictat, np.full(TEMPS.size, CURRENT))


def test_pure_ptat_and_ctat_read_exactly():
    sweep = ideal()
    for mode in trim.MODES:
        found, offset, alpha = accuracy.errors({1.8: sweep}, 1.8, mode, vbe_design=accuracy.at(TEMPS, sweep.vbe, 27))
        assert offset == pytest.approx(0, abs=1e-12)
        assert alpha == pytest.approx(BANDGAP / GAIN_K / PTAT, rel=1e-6)
        assert np.max(np.abs(found[1.8])) < 1e-4


def test_gain_error_of_x_trims_out():
    for gain in (0.96, 1.04):
        found, _, alpha = accuracy.errors({1.8: ideal(gain)}, 1.8, "alpha")
        assert alpha == pytest.approx(gain * BANDGAP / GAIN_K / PTAT, rel=1e-6)
        assert np.max(np.abs(found[1.8])) < 1e-4


def test_ptat_shift_of_vbe_stays_with_alpha_and_goes_with_vbe():
    # 7 mV at 27 C, PTAT: X rises by 7 mV/dVBE(27 C) = 0.137 at every temperature
    shift = 7e-3 * KELVIN / (27 + trim.ZERO_C)
    sweep = ideal().shifted(shift)
    assert sweep.x - ideal().x == pytest.approx(np.full(TEMPS.size, 7e-3 / (PTAT * 300.15)), rel=1e-9)
    design = accuracy.at(TEMPS, ideal().vbe, 27)
    alpha, _, _ = accuracy.errors({1.8: sweep}, 1.8, "alpha")
    vbe, offset, _ = accuracy.errors({1.8: sweep}, 1.8, "vbe", vbe_design=design)

    # a higher X reads cold at 125 C and warm at -40 C after the alpha trim
    assert alpha[1.8][-1] < -1.0 and alpha[1.8][0] > 0.3
    assert offset == pytest.approx(7e-3 / (PTAT * 300.15), rel=1e-4)
    assert np.max(np.abs(vbe[1.8])) < 1e-3


def test_vbe_offset_by_hand():
    # s = 10 mV, X = 12 and VBE = 0.6 V: 0.01*12/0.6 = 0.2
    assert trim.vbe_offset(12.0, 0.6, 0.59) == pytest.approx(0.2)
    assert trim.vbe_offset(12.0, 0.58, 0.59) < 0


def test_alpha_reads_the_trim_temperature():
    alpha = trim.alpha_for(12.28)
    assert trim.reading_c(12.28, alpha) == pytest.approx(27.0, abs=1e-9)
    assert trim.reading_c(7.0, alpha) > 100 > trim.reading_c(18.0, alpha)


def test_slope_matches_a_difference():
    alpha = trim.alpha_for(12.28)
    step = 1e-6
    numeric = (trim.reading_c(12.28 + step, alpha) - trim.reading_c(12.28 - step, alpha)) / (2 * step)
    assert trim.slope_c(12.28, alpha) == pytest.approx(numeric, rel=1e-6)


def test_cubic_is_exact_for_a_cubic():
    values = 0.3 + 2e-3 * TEMPS - 4e-6 * TEMPS**2 + 1e-8 * TEMPS**3
    for temp in (27.0, -40.0, 125.0, 120.1):
        assert accuracy.at(TEMPS, values, temp) == pytest.approx(0.3 + 2e-3 * temp - 4e-6 * temp**2 + 1e-8 * temp**3)


@pytest.mark.parametrize("temp", [-41.0, 126.0])
def test_cubic_outside_the_grid_fails(temp):
    with pytest.raises(ValueError):
        accuracy.at(TEMPS, TEMPS, temp)


def test_bad_trim_inputs_fail():
    with pytest.raises(ValueError):
        trim.trim(12.0, "kelvin")
    with pytest.raises(ValueError):
        trim.trim(12.0, "vbe", vbe_read=None)
    with pytest.raises(ValueError):
        trim.alpha_for(-1.0)


def test_beta_compensation_taken_out():
    # beta 600 (QA) and 700 (QB): the mirror adds (1/600 + 1/700)/2 = 0.1548 % to IADC
    sweep = ideal()
    bare = sweep.uncompensated(np.full(TEMPS.size, 600.0), np.full(TEMPS.size, 700.0))
    assert sweep.iadc / bare.iadc - 1 == pytest.approx(np.full(TEMPS.size, (1 / 600 + 1 / 700) / 2), rel=1e-9)
    assert np.all(bare.mu > sweep.mu)


def test_port_drop_reads_as_a_lower_design_vbe():
    design = accuracy.at(TEMPS, ideal().vbe, 27)
    plain = ideal(vbe_shift=3e-3)
    dropped = accuracy.Sweep(plain.temps, plain.vbe, plain.dvbe, plain.ictat, plain.iadc, read_drop=2e-4)
    with_drop, offset, _ = accuracy.errors({1.8: dropped}, 1.8, "vbe", vbe_design=design - 2e-4)
    without, expected, _ = accuracy.errors({1.8: plain}, 1.8, "vbe", vbe_design=design)
    # the read VBE also divides the shift, so the two agree to the drop over VBE
    assert offset == pytest.approx(expected, rel=1e-3)
    assert np.max(np.abs(with_drop[1.8] - without[1.8])) < 1e-3


@pytest.mark.parametrize("drop", [-1e-5, 2e-3, float("nan")])
def test_port_drop_out_of_range_fails(drop):
    sweep = ideal()
    with pytest.raises(ValueError):
        accuracy.Sweep(sweep.temps, sweep.vbe, sweep.dvbe, sweep.ictat, sweep.iadc, read_drop=drop)
