"""Noise and resolution tests"""

import numpy as np
import pytest

from model import noise

RATE = noise.CLOCK_HZ
COUNT = 2**18
FREQ = np.logspace(-1, np.log10(RATE), 60)


def test_white_noise_reads_back_its_sigma():
    sigma = 3e-5
    sequence = noise.shaped(FREQ, np.full(FREQ.size, 2 * sigma**2 / RATE), COUNT)
    assert np.std(sequence) == pytest.approx(sigma, rel=0.02)
    assert abs(np.mean(sequence)) < 1e-12


def test_band_limited_noise_has_the_band_power():
    # 1e-10 /Hz from 1 kHz to 10 kHz and almost nothing elsewhere: sigma = sqrt(9e-7) = 9.5e-4
    freq = np.sort(np.concatenate([FREQ, [999.0, 1e3, 1e4, 10001.0]]))
    density = np.where((freq >= 1e3) & (freq <= 1e4), 1e-10, 1e-20)
    sequence = noise.shaped(freq, density, COUNT)
    assert np.std(sequence) == pytest.approx(np.sqrt(9e3 * 1e-10), rel=0.03)


def test_same_seed_same_sequence():
    density = np.full(FREQ.size, 1e-12)
    assert np.array_equal(noise.shaped(FREQ, density, 4096), noise.shaped(FREQ, density, 4096))
    assert not np.array_equal(noise.shaped(FREQ, density, 4096), noise.shaped(FREQ, density, 4096, seed=2))


def test_density_must_cover_the_band():
    with pytest.raises(ValueError):
        noise.shaped(FREQ[FREQ > 1], np.full(np.sum(FREQ > 1), 1e-12), 4096)
    with pytest.raises(ValueError):
        noise.shaped(FREQ, np.zeros(FREQ.size), 4096)


def test_dac_noise_counts_mu_times():
    low = np.array([1e-12, 2e-12])
    assert noise.mu_density(low, low, 0.5e-6, 0.4) == pytest.approx(low**2 / 0.25e-12)
    high = np.sqrt(2) * low
    assert noise.mu_density(high, low, 0.5e-6, 0.4) == pytest.approx(1.16 * low**2 / 0.25e-12)


def test_quiet_conversions_read_the_ratio():
    values = noise.conversions(0.4883, count=3)
    assert values == pytest.approx([0.4883] * 3, abs=2e-6)
    assert noise.sigma(values) < 1e-6


def test_conversion_noise_follows_the_input():
    # white noise of sigma s per cycle, through a sinc2 of 6400 + 6400 weights,
    # leaves about s*sqrt(2/3/6400) = s/98 in each conversion
    cycles = 20 * 12800
    deviation = np.random.default_rng(5).standard_normal(cycles) * 0.01
    values = noise.conversions(0.5, deviation, count=20)
    assert noise.sigma(values) == pytest.approx(0.01 * np.sqrt(2 / 3 / 6400), rel=0.4)


def test_sigma_needs_two_values():
    with pytest.raises(ValueError):
        noise.sigma([0.5])


def test_shorter_stages_give_their_own_words():
    values = noise.conversions(0.25, count=4, stage=400)
    assert values.size == 4
    assert values == pytest.approx([0.25] * 4, abs=2e-4)
