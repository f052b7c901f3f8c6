"""Temperature reading from the bitstream average"""

import math

# Fixed linearisation, untrimmed: a least-squares fit of A*alpha/(alpha + X) - 273.15
# to the front end's VBE and dVBE at -40, 27 and 125 C, typical corner, schematic
# operating points. It leaves 0.04 C at those three points. The one-point trim
# at 27 C (model/trim.py) keeps A and sets alpha for each die.
ALPHA = 8.650
GAIN_K = 723.81
RATIO = 25


def temperature_c(mu, alpha=ALPHA, gain=GAIN_K, ratio=RATIO):
    """Reading in Celsius: X = ratio*mu is VBE/dVBE, and mu_lin = alpha/(alpha + X) is PTAT."""
    for name, value in (("mu", mu), ("alpha", alpha), ("gain", gain), ("ratio", ratio)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, not {value!r}")
    if mu >= 1:
        raise ValueError(f"mu must lie below 1, not {mu!r}")
    return gain * alpha / (alpha + ratio * mu) - 273.15
