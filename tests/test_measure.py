"""Waveform measurement tests"""

import numpy as np
import pytest

from benches.measure import (MeasureError, crossings, logic_at, mean_between, middlebrook, phase_margin, read_wrdata,
                             value_at, worst)


def square(period=1.0, duty=0.25, cycles=8, high=1.8, points=400):
    time = np.linspace(0, period * cycles, points * cycles + 1)
    return time, np.where((time % period) < duty * period, high, 0.0)


def test_mean_of_a_square_wave():
    time, wave = square(duty=0.25)
    assert mean_between(time, wave, 0.0, 8.0) == pytest.approx(0.25 * 1.8, rel=2e-3)


def test_mean_of_a_ramp_over_a_part():
    time = np.linspace(0, 10, 11)
    assert mean_between(time, 2 * time, 2.5, 7.5) == pytest.approx(10.0)


def test_rising_and_falling_edges_differ():
    time, wave = square(duty=0.25)
    rising = crossings(time, wave, 0.9, rising=True)
    falling = crossings(time, wave, 0.9, rising=False)
    assert rising[0] == pytest.approx(1.0, abs=0.01)
    assert falling[0] == pytest.approx(0.25, abs=0.01)


def test_logic_samples():
    time, wave = square(duty=0.5)
    assert list(logic_at(time, wave, [0.25, 0.75, 1.25], 1.8)) == [1, 0, 1]


def test_undecided_logic_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasureError):
        logic_at(time, np.array([0.0, 1.8]), [0.5], 1.8)


def test_sample_outside_the_waveform_fails():
    with pytest.raises(MeasureError):
        value_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


def test_worst_in_both_orders():
    assert worst({"a": 1.2, "b": 1.4}) == ("b", 1.4)
    assert worst({"b": 1.4, "a": 1.2}) == ("b", 1.4)
    assert worst({"a": 1.2, "b": 1.4}, key=min) == ("a", 1.2)


def test_worst_of_garbled_figures_fails():
    with pytest.raises(MeasureError):
        worst({"a": float("nan"), "b": 1.0})
    with pytest.raises(MeasureError):
        worst({})


def test_read_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1e-6 1.5 1e-6 2.5\n")
    time, columns = read_wrdata(path, ["a", "b"])
    assert list(time) == [0.0, 1e-6]
    assert list(columns["b"]) == [2.0, 2.5]


@pytest.mark.parametrize("text", ["", " 0.0 1.0\n", " 0.0 1.0 0.0 x\n", " 1.0 1 1.0 1\n 0.0 1 0.0 1\n"])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, ["a", "b"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.txt", ["a"])


def test_middlebrook_on_a_bilateral_cut():
    # a VCVS of gain -10 behind 1 ohm into a 2 ohm input: T = 10*2/3,
    # while Tv = A + Ro/Ri = 10.5 and Ti = (A + 1)*Ri/Ro = 22
    assert middlebrook(np.array([10.5]), np.array([22.0]))[0].real == pytest.approx(20 / 3)
    assert middlebrook(np.array([22.0]), np.array([10.5]))[0].real == pytest.approx(20 / 3)


def test_middlebrook_on_a_unilateral_cut():
    assert middlebrook(np.array([40.0 + 3j]), np.array([1e12]))[0] == pytest.approx(40.0 + 3j, rel=1e-9)


def integrator_with_pole(frequency, unity=1e6, pole=1e6):
    return unity / (1j * frequency) / (1 + 1j * frequency / pole)


def test_phase_margin_of_an_integrator_with_a_pole():
    # |T| = 1 where x^2 (1 + x^2) = 1, x = 0.786, so PM = 90 - atan(0.786) = 51.83
    frequency = np.logspace(1, 9, 801)
    margin, crossing = phase_margin(frequency, integrator_with_pole(frequency))
    assert margin == pytest.approx(51.83, abs=0.1)
    assert crossing == pytest.approx(0.786e6, rel=0.01)


def test_phase_margin_of_a_two_pole_loop():
    # two poles at 1 kHz and 1 MHz with a gain of 1000: unity at about 786 kHz
    frequency = np.logspace(0, 9, 901)
    gain = 1000 / (1 + 1j * frequency / 1e3) / (1 + 1j * frequency / 1e6)
    margin, crossing = phase_margin(frequency, gain)
    x = crossing / 1e6
    assert margin == pytest.approx(180 - np.degrees(np.arctan(crossing / 1e3) + np.arctan(x)), abs=0.2)
    assert margin == pytest.approx(52, abs=1.5)


def test_positive_feedback_fails():
    frequency = np.logspace(1, 9, 81)
    with pytest.raises(MeasureError):
        phase_margin(frequency, -integrator_with_pole(frequency) * 1j)


def test_loop_that_never_crosses_fails():
    frequency = np.logspace(1, 3, 21)
    with pytest.raises(MeasureError):
        phase_margin(frequency, integrator_with_pole(frequency))


def test_garbled_loop_gain_fails():
    with pytest.raises(MeasureError):
        phase_margin(np.array([1.0, 2.0]), np.array([10.0, np.nan]))
    with pytest.raises(MeasureError):
        middlebrook(np.array([1.0, 2.0]), np.array([1.0]))


def test_descending_sweep_reads_in_ascending_order(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("125 1.0\n27 2.0\n-40 3.0\n")
    scale, columns = read_wrdata(path, ["v"], descending=True)
    assert scale.tolist() == [-40, 27, 125]
    assert columns["v"].tolist() == [3.0, 2.0, 1.0]
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v"])
    rising = tmp_path / "rising.txt"
    rising.write_text("-40 3\n125 1\n")
    with pytest.raises(MeasureError):
        read_wrdata(rising, ["v"], descending=True)
