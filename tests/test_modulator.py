"""Modulator model tests"""

import numpy as np
import pytest

from model.modulator import Loop, Start, dac_step_volts, predict, run


def test_half_scale_by_hand():
    # Worked by hand from x1 = x2 = 0: x1 goes 0.5, 0, -0.5, 0 and x2 goes
    # -0.75, -0.25, 0.5, 0 at the strobes, a limit cycle of four
    trace = run(0.5, 16, Loop(delay=0.0), Start(x1=0.0, x2=0.0, bs=0, phase=0.0))
    assert list(trace.bits) == [1, 1, 0, 0] * 4
    assert list(trace.x2[:4]) == [-0.75, -0.25, 0.5, 0.0]
    assert trace.mu == 0.5


def test_charge_balance_over_the_window():
    # Over the cycles between the first and the last strobe V1 moves by the
    # sum of (bs - mu0) with each DAC edge delayed, which must hold exactly.
    loop = Loop(delay=0.05, gap=0.01)
    for mu0 in (0.23, 0.5, 0.81):
        trace = run(mu0, 256, loop, Start(x1=0.3, x2=-0.2, bs=1, phase=0.25))
        bits = trace.bits
        previous = np.concatenate(([1], bits[:-1]))
        moved = -np.sum((previous[:-1] - mu0) * loop.delay + (bits[:-1] - mu0) * (1 - loop.delay))
        assert trace.x1[-1] - trace.x1[0] == pytest.approx(moved, abs=1e-9)


def test_average_follows_the_current_ratio():
    for mu0 in np.linspace(0.2, 0.85, 27):
        assert abs(run(mu0, 256).mu - mu0) <= 2 / 256


def test_x1_stays_within_one_step_of_its_mean():
    for mu0 in np.linspace(0.2, 0.85, 66):
        x1 = run(mu0, 3000).x1[200:]
        assert np.max(np.abs(x1 - x1.mean())) < 1.0, mu0


def test_decision_polarity():
    # V2 below VR must switch the DAC on, which pulls V1 and then V2 back
    trace = run(0.5, 1, Loop(delay=0.0), Start(x1=0.0, x2=-1.0, bs=0, phase=0.0))
    assert trace.bits[0] == 1
    trace = run(0.5, 1, Loop(delay=0.0), Start(x1=0.0, x2=1.0, bs=1, phase=0.0))
    assert trace.bits[0] == 0


def test_start_state_moves_the_window_average():
    low = run(0.5, 256, start=Start(x1=-2.0)).mu
    high = run(0.5, 256, start=Start(x1=2.0)).mu
    assert high - low == pytest.approx(4 / 256, abs=2 / 256)
    assert high > low


def test_predict_takes_the_ratio_not_its_inverse():
    assert predict(1.0e-6, 0.3e-6) == pytest.approx(0.3, abs=2 / 256)
    assert predict(1.0e-6, 0.7e-6) == pytest.approx(0.7, abs=2 / 256)


def test_ratio_for_each_cycle():
    constant = run(0.37, 500)
    assert np.array_equal(run(np.full(500, 0.37), 500).bits, constant.bits)
    step = run(np.r_[np.full(1000, 0.3), np.full(1000, 0.7)], 2000).bits
    assert step[:1000].mean() == pytest.approx(0.3, abs=3 / 1000)
    assert step[1000:].mean() == pytest.approx(0.7, abs=3 / 1000)


def test_dac_step():
    assert dac_step_volts(0.5e-6, 3.125e-6, 10e-12) == pytest.approx(0.15625)


@pytest.mark.parametrize("call", [
    lambda: run(1.2, 10),
    lambda: run(float("nan"), 10),
    lambda: run(0.5, 0),
    lambda: run(0.5, 2.5),
    lambda: run(0.5, 10, start=Start(bs=2)),
    lambda: run(0.5, 10, start=Start(phase=0.6)),
    lambda: run(0.5, 10, start=Start(x1=float("inf"))),
    lambda: run("0.5", 10),
    lambda: run(np.full(9, 0.5), 10),
    lambda: run(np.r_[np.full(9, 0.5), 1.0], 10),
    lambda: Loop(sampling=-0.5),
    lambda: Loop(delay=0.7),
    lambda: predict(-1e-6, 0.5e-6),
    lambda: dac_step_volts(0.5e-6, 3.125e-6, 0.0),
])
def test_garbled_inputs_fail(call):
    with pytest.raises(ValueError):
        call()
