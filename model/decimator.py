"""sinc2 decimator of apptj"""

import numpy as np

STAGE = 6400
CONVERSION = 2 * STAGE
WIDTH = 26


def weights(stage=STAGE):
    """Weights of one conversion: two stage-long boxcars convolved, 1 up to stage and back to 0."""
    if int(stage) != stage or stage < 1:
        raise ValueError(f"stage must be a whole number above 0, not {stage!r}")
    ramp = np.arange(1, stage + 1, dtype=np.int64)
    return np.concatenate([ramp, ramp[::-1] - 1])


def convert(bits, stage=STAGE):
    """Output words, one for each whole conversion of 2*stage bits from the first bit.

    A word counts its own conversion's bits only, so every word is settled.
    Full scale is stage**2, which fits 26 bits for stages of 6400.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a sequence of 0 and 1")
    window = weights(stage)
    count = bits.size // window.size
    blocks = bits[:count * window.size].astype(np.int64).reshape(count, window.size)
    return blocks @ window


def mu(words, stage=STAGE):
    """Bitstream average of each word."""
    return np.asarray(words, dtype=float) / stage**2
