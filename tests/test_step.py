"""Step-response measurement tests"""

import math

import numpy as np
import pytest

from benches.measure import MeasureError, step_response


def second_order(zeta, amplitude=1e-3, start=1e-4, natural=2 * math.pi * 50e3, stop=1.1e-3, points=20001):
    time = np.linspace(0, stop, points)
    after = np.clip(time - start, 0, None)
    damped = natural * math.sqrt(1 - zeta**2)
    shape = 1 - np.exp(-zeta * natural * after) * (np.cos(damped * after) + zeta / math.sqrt(1 - zeta**2) * np.sin(damped * after))
    return time, 0.9 + amplitude * shape


def test_first_order_step():
    time = np.linspace(0, 1e-3, 10001)
    tau = 20e-6
    signal = 1.2 + 2e-3 * (1 - np.exp(-np.clip(time - 1e-4, 0, None) / tau))
    overshoot, ring, settle = step_response(time, signal, 1e-4)
    assert overshoot == 0 and ring == 0
    assert settle == pytest.approx(tau * math.log(100), rel=0.01)


def test_underdamped_step():
    time, signal = second_order(0.5)
    overshoot, ring, settle = step_response(time, signal, 1e-4)
    expected = math.exp(-math.pi * 0.5 / math.sqrt(0.75))
    assert overshoot == pytest.approx(expected, rel=0.01)
    assert ring == pytest.approx(expected**2, rel=0.02)
    assert 0 < settle < 1e-3


@pytest.mark.parametrize("amplitude", [1e-3, -1e-3])
def test_sign_of_the_step_does_not_matter(amplitude):
    time, signal = second_order(0.3, amplitude=amplitude)
    overshoot, ring, _ = step_response(time, signal, 1e-4)
    expected = math.exp(-math.pi * 0.3 / math.sqrt(1 - 0.09))
    assert overshoot == pytest.approx(expected, rel=0.01)
    assert ring == pytest.approx(expected**2, rel=0.03)


def test_heavier_damping_rings_less():
    time, light = second_order(0.2)
    _, heavy = second_order(0.6)
    assert step_response(time, light, 1e-4)[1] > step_response(time, heavy, 1e-4)[1]


@pytest.mark.parametrize("case", ["nan", "flat", "late", "short"])
def test_garbled_step_fails(case):
    time, signal = second_order(0.5)
    start = 1e-4
    if case == "nan":
        signal[500] = np.nan
    elif case == "flat":
        signal = np.full_like(time, 0.9)
    elif case == "late":
        start = 2e-3
    elif case == "short":
        time, signal = time[:5], signal[:5]
    with pytest.raises(MeasureError):
        step_response(time, signal, start)
