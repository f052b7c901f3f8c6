"""Temperature error of the trimmed reading"""

from dataclasses import dataclass, replace

import numpy as np

from model import trim as trimming
from model.frontend import iadc_ratio
from model.reading import RATIO


def at(temps, values, temp):
    """Value at a temperature inside the grid, from the cubic through the four nearest grid points."""
    temps, values = np.asarray(temps, dtype=float), np.asarray(values, dtype=float)
    if temps.ndim != 1 or temps.shape != values.shape or temps.size < 4:
        raise ValueError("a cubic needs at least four temperatures, each with one value")
    if np.any(np.diff(temps) <= 0) or not np.all(np.isfinite(values)):
        raise ValueError("temperatures must ascend and every value must be finite")
    if not temps[0] <= temp <= temps[-1]:
        raise ValueError(f"{temp} C lies outside the grid, {temps[0]} C to {temps[-1]} C")
    first = int(np.clip(np.searchsorted(temps, temp) - 2, 0, temps.size - 4))
    near, known = temps[first:first + 4], values[first:first + 4]
    total = 0.0
    for k in range(4):
        others = np.delete(near, k)
        total += known[k] * np.prod((temp - others) / (near[k] - others))
    return float(total)


@dataclass(frozen=True)
class Sweep:
    """The front end over temperature at one supply, with int1 holding VG."""

    temps: np.ndarray   # C
    vbe: np.ndarray     # V at NB
    dvbe: np.ndarray    # V across R1
    ictat: np.ndarray   # A through R2
    iadc: np.ndarray    # A into VG with BS high
    read_drop: float = 0.0  # V, how far the test port reads below NB in the trim

    def __post_init__(self):
        size = np.shape(self.temps)
        for name in ("vbe", "dvbe", "ictat", "iadc"):
            values = np.asarray(getattr(self, name), dtype=float)
            if values.shape != size or not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise ValueError(f"{name} must hold one positive value for each temperature")
        if not np.isfinite(self.read_drop) or not 0 <= self.read_drop < 1e-3:
            raise ValueError(f"the port's drop must lie from 0 to 1 mV, not {self.read_drop!r}")

    @property
    def mu(self):
        return np.asarray(self.ictat) / np.asarray(self.iadc)

    @property
    def x(self):
        return RATIO * self.mu

    def shifted(self, vbe_shift):
        """The same front end with VBE moved by vbe_shift at each temperature.

        R2/R1 cancels, so X moves by the shift over dVBE.
        """
        shift = np.asarray(vbe_shift, dtype=float)
        return replace(self, vbe=self.vbe + shift, ictat=self.ictat + shift * self.iadc / (RATIO * self.dvbe))

    def uncompensated(self, beta_a, beta_b):
        """The same front end with the mirror's half of the base currents taken out of IADC."""
        ratio = np.array([iadc_ratio(a, b, compensated=False) / iadc_ratio(a, b)
                          for a, b in zip(np.atleast_1d(beta_a), np.atleast_1d(beta_b))])
        return replace(self, iadc=self.iadc * ratio)


def errors(sweeps, trim_supply, mode, vbe_design=trimming.VBE_DESIGN):
    """Error of the trimmed reading at each supply over temperature, and the trim's offset and alpha.

    The trim reads X, and VBE in the vbe mode, at 27 C at trim_supply.
    """
    if trim_supply not in sweeps:
        raise ValueError(f"no sweep at the trim supply {trim_supply} V")
    trimmed = sweeps[trim_supply]
    x_trim = at(trimmed.temps, trimmed.x, trimming.TRIM_C)
    vbe_read = at(trimmed.temps, trimmed.vbe, trimming.TRIM_C) - trimmed.read_drop if mode == "vbe" else None
    offset, alpha = trimming.trim(x_trim, mode, vbe_read, vbe_design)
    found = {supply: trimming.reading_c(sweep.x - offset, alpha) - sweep.temps for supply, sweep in sweeps.items()}
    return found, offset, alpha


def worst(cases):
    """The key and value of largest magnitude; the first of equals."""
    if not cases:
        raise ValueError("no cases to pick from")
    if not all(np.isfinite(value) for value in cases.values()):
        raise ValueError("every case must have a finite value")
    key = max(cases, key=lambda name: abs(cases[name]))
    return key, cases[key]


def worst_point(temps, by_supply):
    """Worst value over supplies and temperatures, as ((supply, temperature), value)."""
    return worst({(supply, float(temp)): float(value)
                  for supply, values in by_supply.items() for temp, value in zip(temps, values)})


def supply_sensitivity(temps, by_supply):
    """Worst change of the reading from the lowest to the highest supply over temperature, in C/V.

    Returns (temperature, value).
    """
    low, high = min(by_supply), max(by_supply)
    if not high > low:
        raise ValueError("supply sensitivity needs two supplies")
    change = (np.asarray(by_supply[high]) - np.asarray(by_supply[low])) / (high - low)
    return worst({float(temp): float(value) for temp, value in zip(temps, change)})


def over_pairings(sweeps, shifts, trim_supply, mode, vbe_design=trimming.VBE_DESIGN):
    """Errors of every pairing of process corners, each a VBE shift applied to the sweeps.

    Returns {pairing: (errors by supply, offset, alpha)}.
    """
    return {pairing: errors({supply: sweep.shifted(shift) for supply, sweep in sweeps.items()},
                            trim_supply, mode, vbe_design)
            for pairing, shift in shifts.items()}


def mu_by_pairing(sweeps, shifts):
    """mu over temperature for every supply and every pairing's VBE shift, one row each."""
    return np.array([sweep.shifted(shift).mu for sweep in sweeps.values() for shift in shifts.values()])
