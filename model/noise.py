"""Circuit noise of the bitstream average, and the resolution of a conversion"""

import numpy as np

from model import decimator
from model.modulator import Loop, Start, run

CLOCK_HZ = 320e3
CONVERSIONS = 100
LOWEST_HZ = 0.25
SEED = 1


def mu_density(high, low, iadc, mu):
    """One-sided spectral density of mu (1/Hz) from the current noise at VG (A/rtHz).

    high and low are the noise with BS high and low. IADC reaches VG only
    while BS is high, a share mu of the cycles, so the part that BS adds
    counts mu times and the rest counts whole.
    """
    high, low = np.asarray(high, dtype=float), np.asarray(low, dtype=float)
    if high.shape != low.shape or not np.all(np.isfinite(high)) or not np.all(np.isfinite(low)):
        raise ValueError("the noise with BS high and low must be finite and of one length")
    if np.any(high < 0) or np.any(low <= 0):
        raise ValueError("noise densities must be positive")
    if not np.isfinite(iadc) or iadc <= 0 or not 0 < mu < 1:
        raise ValueError(f"IADC must be positive and mu between 0 and 1, not {iadc!r} and {mu!r}")
    dac = np.maximum(high**2 - low**2, 0.0)
    return (mu**2 * dac + low**2) / iadc**2


def shaped(freq, density, count, rate=CLOCK_HZ, seed=SEED, lowest=LOWEST_HZ):
    """A Gaussian sequence of count samples at rate whose one-sided density follows density.

    The density is interpolated on log scales between the given frequencies
    and is zero below lowest, DC included.
    """
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must ascend, each with one density")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise ValueError("densities must be positive and finite")
    if freq[0] > lowest or freq[-1] < rate / 2:
        raise ValueError(f"the density must span {lowest} Hz to {rate / 2:g} Hz, not {freq[0]:g} Hz to {freq[-1]:g} Hz")

    # shape white noise bin by bin
    bins = np.fft.rfftfreq(count, 1 / rate)
    inside = bins >= lowest
    shape = np.zeros(bins.size)
    shape[inside] = np.exp(np.interp(np.log(bins[inside]), np.log(freq), np.log(density)))
    white = np.random.default_rng(seed).standard_normal(count)
    return np.fft.irfft(np.fft.rfft(white) * np.sqrt(shape * rate / 2), count)


def conversions(mu0, deviation=None, loop=Loop(), start=Start(), count=CONVERSIONS, stage=decimator.STAGE):
    """Bitstream averages of consecutive conversions through the modulator and a sinc2 of two stage-long stages."""
    cycles = count * 2 * stage
    ratios = mu0 if deviation is None else mu0 + np.asarray(deviation, dtype=float)
    bits = run(ratios, cycles, loop, start).bits
    return decimator.mu(decimator.convert(bits, stage), stage)


def sigma(values):
    """Standard deviation of a set of conversions."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("a standard deviation needs at least two finite values")
    return float(np.std(values, ddof=1))
