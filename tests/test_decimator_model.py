"""sinc2 reference tests"""

import numpy as np
import pytest

from model import decimator


def test_weights_by_hand():
    assert decimator.weights(3).tolist() == [1, 2, 3, 2, 1, 0]
    assert decimator.weights().sum() == 6400**2


def test_full_scale_fits_the_word():
    assert decimator.convert(np.ones(12800, dtype=int))[0] == 40_960_000 < 2**decimator.WIDTH


def test_constant_average_reads_back():
    bits = np.tile([1, 0, 0, 0], 12800 // 4 * 3)
    assert decimator.mu(decimator.convert(bits)) == pytest.approx([0.25] * 3, abs=1e-4)


def test_late_bit_weighs_less_than_middle_bit():
    early, middle = np.zeros(12800, dtype=int), np.zeros(12800, dtype=int)
    early[12797], middle[6399] = 1, 1
    assert decimator.convert(early)[0] == 2
    assert decimator.convert(middle)[0] == 6400


def test_partial_conversion_gives_no_word():
    assert decimator.convert(np.ones(12799, dtype=int)).size == 0


@pytest.mark.parametrize("bits", [[0, 2, 1], [[0, 1], [1, 0]], [0.5, 1]])
def test_bad_bits_fail(bits):
    with pytest.raises(ValueError):
        decimator.convert(bits)
