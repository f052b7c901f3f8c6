"""One-point trim at 27 C"""

import numpy as np

from model.reading import GAIN_K

ZERO_C = 273.15
TRIM_C = 27.0

# VBE read at the test port at 27 C, 1.8 V, typical corner, through the tap
# and a 10 GOhm meter, from the model bench's nominal run on the extracted
# core (vbe_read_27_v). The VBE trim reads its shift from this.
VBE_DESIGN = 0.6285957

# Trim modes: the weight alpha alone, or the PTAT shift of VBE read at NB first
MODES = ("alpha", "vbe")


def _finite(name, value):
    value = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(value)):
        raise ValueError(f"{name} must be finite")
    return value


def reading_c(x, alpha, gain=GAIN_K):
    """Reading in Celsius for X = VBE/dVBE, with mu_lin = alpha/(alpha + X) read as PTAT."""
    x = _finite("x", x)
    if not np.isfinite(alpha) or alpha <= 0:
        raise ValueError(f"alpha must be a positive number, not {alpha!r}")
    if np.any(x <= 0):
        raise ValueError("X must be positive")
    return gain * alpha / (alpha + x) - ZERO_C


def slope_c(x, alpha, gain=GAIN_K):
    """Change of the reading for a unit change of X (negative: X falls as T rises)."""
    x = _finite("x", x)
    return -gain * alpha / (alpha + x) ** 2


def alpha_for(x_trim, trim_c=TRIM_C, gain=GAIN_K):
    """The alpha with which X read at the trim temperature gives exactly that temperature."""
    share = (trim_c + ZERO_C) / gain
    if not isinstance(x_trim, (int, float)) or not np.isfinite(x_trim) or x_trim <= 0:
        raise ValueError(f"X at the trim must be a positive number, not {x_trim!r}")
    if not 0 < share < 1:
        raise ValueError(f"the trim temperature {trim_c} C is outside the reading's span")
    return x_trim * share / (1 - share)


def vbe_offset(x_trim, vbe_read, vbe_design=VBE_DESIGN):
    """The constant offset of X that a PTAT shift of VBE causes, from VBE read at the trim.

    A shift s*T/T_trim of VBE moves X = VBE/dVBE by s/dVBE(T_trim) at every
    temperature, and dVBE(T_trim) = VBE_read/X_trim.
    """
    for name, value in (("x_trim", x_trim), ("vbe_read", vbe_read), ("vbe_design", vbe_design)):
        if not isinstance(value, (int, float)) or not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, not {value!r}")
    return (vbe_read - vbe_design) * x_trim / vbe_read


def trim(x_trim, mode, vbe_read=None, vbe_design=VBE_DESIGN):
    """The offset taken from X and the alpha that the trim at 27 C sets."""
    if mode not in MODES:
        raise ValueError(f"trim mode must be one of {', '.join(MODES)}, not {mode!r}")
    offset = 0.0 if mode == "alpha" else vbe_offset(x_trim, vbe_read, vbe_design)
    return offset, alpha_for(x_trim - offset)
