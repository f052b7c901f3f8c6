"""Second-order CIFF modulator of apptj"""

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Loop:
    """Coefficients of the circuit's loop.

    Charges are counted in DAC steps: one step is IADC*T/Cint1 of V1.
    delay is the time from a strobe to the DAC edge it causes, and gap the
    time from the end of PH2 to the next strobe, both in clock periods.
    """

    feedforward: float = 1.0   # Cff/Cf
    sampling: float = 0.5      # Cs/Cf
    delay: float = 0.048       # about 150 ns of 3.125 us
    gap: float = 0.0

    def __post_init__(self):
        for name in ("feedforward", "sampling"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be a positive number, not {value!r}")
        for name in ("delay", "gap"):
            value = getattr(self, name)
            if not np.isfinite(value) or not 0 <= value < 0.5:
                raise ValueError(f"{name} must lie in [0, 0.5) of a period, not {value!r}")


@dataclass(frozen=True)
class Start:
    """State at RST release, phase periods after the last strobe in reset.

    x1 is (V1 - VR) and x2 is (V2 - VR), both in DAC steps, and bs is the
    DAC state then.
    """

    x1: float = 0.0
    x2: float = 0.0
    bs: int = 0
    phase: float = 0.25


@dataclass
class Trace:
    bits: np.ndarray       # decision at each strobe after release
    x1: np.ndarray         # x1 at each strobe, before the decision
    x2: np.ndarray         # x2 at each strobe, before the decision

    @property
    def mu(self):
        return float(self.bits.mean())


def dac_step_volts(iadc, period, cint1):
    """V1 moves by IADC*T/Cint1 in a period of BS = 1 with no ICTAT."""
    for name, value in (("iadc", iadc), ("period", period), ("cint1", cint1)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, not {value!r}")
    return iadc * period / cint1


def run(mu0, cycles, loop=Loop(), start=Start()):
    """Decisions of the loop for a current ratio mu0 = ICTAT/IADC.

    V1 falls while BS = 1 and rises by ICTAT otherwise, so in a span of
    t periods x1 changes by -(bs - mu0)*t. The comparator sets BS = 1
    when V2 < VR, and V2 moves against V1 through Cff and, at the end of
    each PH2, against the sampled V1 - VR through Cs. mu0 is one ratio,
    or one for each cycle, which holds from a strobe to the next.
    """
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a whole number above 0, not {cycles!r}")
    ratios = np.asarray(mu0)
    if ratios.dtype.kind not in "if" or ratios.ndim > 1:
        raise ValueError(f"mu0 must be a number or a sequence of numbers, not {mu0!r}")
    ratios = np.broadcast_to(ratios.astype(float), (int(cycles),)) if ratios.ndim == 0 else ratios.astype(float)
    if ratios.shape != (int(cycles),):
        raise ValueError(f"mu0 must be one ratio or one for each of the {cycles} cycles")
    if not np.all(np.isfinite(ratios)) or not np.all((ratios > 0) & (ratios < 1)):
        raise ValueError("mu0 must lie strictly between 0 and 1")
    if start.bs not in (0, 1):
        raise ValueError(f"the DAC state at release must be 0 or 1, not {start.bs!r}")
    if not np.isfinite(start.phase) or not loop.delay <= start.phase < 0.5 - loop.gap:
        raise ValueError(f"release phase must lie after the DAC edge and before PH2, not {start.phase!r}")
    for name in ("x1", "x2"):
        if not np.isfinite(getattr(start, name)):
            raise ValueError(f"start {name} must be a finite number")

    cycles = int(cycles)
    bits = np.zeros(cycles, dtype=int)
    x1_trace = np.zeros(cycles)
    x2_trace = np.zeros(cycles)

    # run from release to the first strobe
    rest = 1.0 - start.phase
    ratios = ratios.tolist()
    x1_sampled = start.x1 - (start.bs - ratios[0]) * (rest - loop.gap)
    x1 = start.x1 - (start.bs - ratios[0]) * rest
    x2 = start.x2 - loop.feedforward * (x1 - start.x1) - loop.sampling * x1_sampled
    previous = start.bs

    for n, ratio in enumerate(ratios):
        x1_trace[n], x2_trace[n] = x1, x2

        # decide at the strobe
        bs = 1 if x2 < 0 else 0
        bits[n] = bs

        # integrate one period with the re-timed DAC edge
        x1_sampled = x1 - (previous - ratio) * loop.delay - (bs - ratio) * (1 - loop.delay - loop.gap)
        x1_next = x1 - (previous - ratio) * loop.delay - (bs - ratio) * (1 - loop.delay)
        x2 = x2 - loop.feedforward * (x1_next - x1) - loop.sampling * x1_sampled
        x1, previous = x1_next, bs

    return Trace(bits, x1_trace, x2_trace)


def predict(iadc, ictat, cycles=256, loop=Loop(), start=Start()):
    """The model's bitstream average over the counted cycles."""
    for name, value in (("iadc", iadc), ("ictat", ictat)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive current, not {value!r}")
    return run(ictat / iadc, cycles, loop, start).mu
