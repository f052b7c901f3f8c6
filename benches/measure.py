"""Waveform measurements of the apptj benches"""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, names, descending=False):
    """Columns of an ngspice wrdata file, one (time, value) pair for each name.

    A sweep written from its high end down is read with descending and
    returned in ascending order.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    width = 2 * len(names)
    if not path.read_text().strip():
        raise MeasureError(f"{path}: no rows")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError:
        table = None

    # find the first bad line for the message
    if table is None or table.shape[1] != width:
        for number, line in enumerate(path.read_text().splitlines(), 1):
            words = line.split()
            if not words:
                continue
            try:
                [float(word) for word in words]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
            if len(words) != width:
                break
        raise MeasureError(f"{path}: expected {width} columns for {', '.join(names)}")
    if descending:
        table = table[::-1]
    time = table[:, 0]
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(table)):
        order = "descending" if descending else "ascending"
        raise MeasureError(f"{path}: time is not {order} or a value is not finite")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def _inside(time, moment, what):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{what} at {moment:.4g} s lies outside the waveform ({time[0]:.4g} s to {time[-1]:.4g} s)")


def value_at(time, signal, moment):
    _inside(time, moment, "a sample")
    return float(np.interp(moment, time, signal))


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level, by linear interpolation."""
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def logic_at(time, signal, moments, high):
    """Logic levels at the given moments; a level between 10 % and 90 % of high is an error."""
    bits = []
    for moment in moments:
        volts = value_at(time, signal, moment)
        if 0.1 * high < volts < 0.9 * high:
            raise MeasureError(f"logic level undecided at {moment:.4g} s: {volts:.3f} V of {high:.3f} V")
        bits.append(1 if volts >= 0.5 * high else 0)
    return np.array(bits, dtype=int)


def mean_between(time, signal, start, stop):
    """Time average of the signal from start to stop (trapezoids on the simulator's own steps)."""
    if not stop > start:
        raise MeasureError(f"an average needs stop after start, not {start:.4g} s to {stop:.4g} s")
    _inside(time, start, "an average's start")
    _inside(time, stop, "an average's stop")
    inner = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inner], [stop]))
    y = np.concatenate(([value_at(time, signal, start)], signal[inner], [value_at(time, signal, stop)]))
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2 / (stop - start))


def worst(values, key=max):
    """The worst of named figures, with its name; every figure must be a finite number."""
    if not values:
        raise MeasureError("no figures to pick the worst of")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"figure {name} is not a finite number: {value!r}")
    name = key(values, key=values.get)
    return name, values[name]


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from a voltage injection (Tv) and a current injection (Ti) at one cut.

    Tv = -v(return)/v(forward) and Ti = -i(return)/i(forward), so that
    1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti).
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape or tv.size == 0 or not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise MeasureError("the two injections need finite ratios at the same frequencies")
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees and the unity-gain frequency of a loop gain.

    The loop must be negative feedback at the lowest frequency (its phase
    within -135 to 45 degrees there) and fall through unity once.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.shape != gain.shape or not np.all(np.isfinite(gain)):
        raise MeasureError("a loop gain needs finite values at two or more frequencies")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if not -135 <= phase[0] <= 45:
        raise MeasureError(f"the loop is not negative feedback at {frequency[0]:.3g} Hz (phase {phase[0]:.1f} degrees)")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is below unity at {frequency[0]:.3g} Hz")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError(f"the loop gain never falls to unity up to {frequency[-1]:.3g} Hz")
    k = below[0]
    share = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    crossing = float(np.exp(np.log(frequency[k - 1]) + share * (np.log(frequency[k]) - np.log(frequency[k - 1]))))
    angle = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return float(180 + angle), crossing


def step_response(time, signal, start, band=0.01):
    """Overshoot, ring and settling time of a step response, as shares of the step and seconds after start.

    The step runs from the mean before start to the mean of the last tenth of the record. The ring is
    the largest swing back past the final value after the first peak.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 10 or time.shape != signal.shape or not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("a step response needs ten or more finite samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not fall")
    before, after = time < start, time > start
    tail = after & (time >= time[-1] - 0.1 * (time[-1] - start))
    if before.sum() < 1 or after.sum() < 10 or tail.sum() < 1:
        raise MeasureError(f"the step at {start:.4g} s needs samples before it and ten after it")
    initial = float(np.mean(signal[before][-max(1, before.sum() // 10):]))
    final = float(np.mean(signal[tail]))
    if abs(final - initial) <= 1e-9 * max(abs(initial), abs(final)):
        raise MeasureError("the signal does not move after the step")
    share = (signal[after] - initial) / (final - initial)
    peak = int(np.argmax(share))
    overshoot = max(0.0, float(share[peak]) - 1)
    ring = max(0.0, 1 - float(np.min(share[peak:]))) if overshoot > 0 else 0.0
    outside = np.nonzero(np.abs(share - 1) > band)[0]
    settle = float(time[after][outside[-1]] - start) if outside.size else 0.0
    return overshoot, ring, settle
