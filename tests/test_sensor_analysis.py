"""Whole-circuit bench analysis tests"""

import numpy as np
import pytest

import benches.sensor as sensor
from benches.measure import MeasureError
from model.modulator import Loop, Start, dac_step_volts, run

PERIOD = sensor.PERIOD
FIRST = 1e-6
BITS = [1, 0, 0, 1, 0, 0, 0, 1, 0, 1, 0, 0, 0, 1, 0, 0]
POINT = {"iadc": 0.5e-6, "v(nb)": 0.63, "r2": 2.52e6, "cint1": 10e-12}
STEP = dac_step_volts(POINT["iadc"], PERIOD, POINT["cint1"])


def write_waves(path, bits=BITS, release=True, release_bs=0, delay=150e-9, gap=20e-9, v1=0.95, v2=0.90, vr=0.90,
                peaks=(), v1_dip=None, bsl_late=0.0):
    """Clock, reset and bitstream with known timing, in the bench's wrdata layout.

    CLKL rises 20 ns before each strobe, and BSL follows BS at once except in
    the second half of the bits, where it lags by bsl_late. peaks holds
    (signal, volts, time) for short collector peaks, and v1_dip (volts, start,
    stop) a stretch of V1 at another level.
    """
    cycles = 8 + len(bits) + 2
    time = np.arange(0, FIRST + cycles * PERIOD, 5e-9)
    phase = (time - FIRST) % PERIOD
    strobe = np.where((time >= FIRST) & (phase < PERIOD / 2), 1.8, 0.0)
    ph2 = np.where((time >= FIRST) & (phase >= PERIOD / 2) & (phase < PERIOD - gap), 1.8, 0.0)
    release_at = FIRST + 7.25 * PERIOD
    rst = np.where(time < release_at, 1.8, 0.0) if release else np.full_like(time, 1.8)

    # the decision at strobe k appears on BS a delay later
    decisions = np.zeros(cycles + 1, dtype=int)
    decisions[7] = release_bs
    decisions[8:8 + len(bits)] = bits
    current = np.floor((time - FIRST - delay) / PERIOD).astype(int)
    bs = 1.8 * decisions[np.clip(current, 0, cycles)] * (time >= FIRST + delay)
    lag = np.where(time > FIRST + (8 + len(bits) // 2) * PERIOD, bsl_late, 0.0)
    lagging = np.floor((time - FIRST - delay - lag) / PERIOD).astype(int)
    bsl = 1.2 * decisions[np.clip(lagging, 0, cycles)] * (time >= FIRST + delay)
    clkl = np.roll(strobe, -4) / 1.8 * 1.2

    columns = {"clkl": clkl, "bsl": bsl, "bs": bs, "rst": rst, "strobe": strobe, "ph2": ph2,
               "v1": np.full_like(time, v1), "v2": np.full_like(time, v2), "vr": np.full_like(time, vr),
               "nb": np.full_like(time, 0.63), "c1": np.full_like(time, 1.10), "e1": np.full_like(time, 0.05),
               "c2": np.where(np.abs(time - 5e-6) < 10e-9, 1.30, 1.12), "replica": np.full_like(time, 1.45),
               "dump": np.full_like(time, 0.57), "charge": 6e-6 * time / sensor.CHARGE_SCALE}
    for name, volts, moment in peaks:
        columns[name] = np.where(np.abs(time - moment) < 10e-9, volts, columns[name])
    if v1_dip:
        volts, start, stop = v1_dip
        columns["v1"] = np.where((time > start) & (time < stop), volts, columns["v1"])
    table = np.column_stack([value for name in sensor.WAVES for value in (time, columns[name])])
    np.savetxt(path, table)


@pytest.fixture
def sixteen(monkeypatch):
    monkeypatch.setattr(sensor, "COUNTED_CYCLES", len(BITS))


def analyse(path):
    return sensor.analyse(path, POINT, 1.8, 1.2)


def test_known_bitstream_and_timing(tmp_path, sixteen):
    write_waves(tmp_path / "waves.txt")
    figures = analyse(tmp_path / "waves.txt")
    assert figures["mu"] == pytest.approx(5 / 16)
    assert figures["delay_ns"] == pytest.approx(150, abs=1)
    assert figures["gap_ns"] == pytest.approx(20, abs=1)
    assert figures["bsl_delay_min_ns"] == pytest.approx(170, abs=6)
    assert figures["bsl_delay_max_ns"] == pytest.approx(170, abs=6)
    assert figures["idd_ua"] == pytest.approx(6.0)
    assert figures["vce_max_v"] == pytest.approx(1.30)
    assert figures["release_x1"] == pytest.approx(0.05 / STEP)
    assert figures["release_x2"] == pytest.approx(0.0)
    assert figures["release_bs"] == 0
    assert figures["mu_error"] == pytest.approx(abs(figures["mu"] - figures["mu_model"]))


def test_bsl_delay_range(tmp_path, sixteen):
    # edges fall on a 5 ns grid, so each delay reads within one sample
    write_waves(tmp_path / "waves.txt", bsl_late=40e-9)
    figures = analyse(tmp_path / "waves.txt")
    assert figures["bsl_delay_min_ns"] == pytest.approx(170, abs=6)
    assert figures["bsl_delay_max_ns"] == pytest.approx(210, abs=6)
    assert figures["mu"] == pytest.approx(5 / 16)


def test_release_state_from_the_model(tmp_path, monkeypatch):
    # the model's own bitstream from a start with BS = 1, x2 off zero and the
    # delay far from the gap; each of the three must reach the model unchanged
    start = Start(x1=0.4, x2=0.35, bs=1, phase=0.25)
    loop = Loop(delay=150e-9 / PERIOD, gap=20e-9 / PERIOD)
    mu0 = 0.46
    point = dict(POINT, r2=POINT["v(nb)"] / (mu0 * POINT["iadc"]))
    bits = run(mu0, 64, loop, start).bits
    assert run(mu0, 64, loop, Start(x1=0.4, x2=0.35, bs=0, phase=0.25)).mu != bits.mean()
    assert run(mu0, 64, Loop(delay=loop.gap, gap=loop.delay), start).mu != bits.mean()
    assert run(mu0, 64, loop, Start(x1=0.4, x2=-0.35 + 0.1, bs=1, phase=0.25)).mu != bits.mean()

    monkeypatch.setattr(sensor, "COUNTED_CYCLES", 64)
    write_waves(tmp_path / "waves.txt", bits=list(bits), release_bs=1, v1=0.90 + 0.4 * STEP, v2=0.90 + 0.35 * STEP)
    figures = sensor.analyse(tmp_path / "waves.txt", point, 1.8, 1.2)
    assert figures["release_x1"] == pytest.approx(0.4)
    assert figures["release_x2"] == pytest.approx(0.35)
    assert figures["release_bs"] == 1
    assert figures["mu"] == pytest.approx(bits.mean())
    assert figures["mu_model"] == pytest.approx(bits.mean())
    assert figures["mu_error"] == pytest.approx(0.0)


def test_worst_vce_of_qa_over_qb(tmp_path, sixteen):
    # QA's VCE is C1 - E1: a 1.45 V collector peak reads 1.40, above QB's 1.30
    write_waves(tmp_path / "waves.txt", peaks=[("c1", 1.45, 9e-6)])
    assert analyse(tmp_path / "waves.txt")["vce_max_v"] == pytest.approx(1.40)


def test_worst_vce_of_the_replicas(tmp_path, sixteen):
    # a replica's VCE is its collector less NB: 2.00 V reads 1.37, above QB's 1.30
    write_waves(tmp_path / "waves.txt", peaks=[("replica", 2.00, 12e-6)])
    assert analyse(tmp_path / "waves.txt")["vce_max_v"] == pytest.approx(1.37)


def test_worst_vce_of_the_dumper(tmp_path, sixteen):
    # the dumper's collector is its base, so DUMP itself is its VCE
    write_waves(tmp_path / "waves.txt", peaks=[("dump", 1.36, 14e-6)])
    assert analyse(tmp_path / "waves.txt")["vce_max_v"] == pytest.approx(1.36)


def test_qb_over_lower_replica_and_dumper(tmp_path, sixteen):
    write_waves(tmp_path / "waves.txt", peaks=[("replica", 1.85, 12e-6), ("dump", 1.25, 14e-6)])
    assert analyse(tmp_path / "waves.txt")["vce_max_v"] == pytest.approx(1.30)


def test_v1_extremes_inside_the_window(tmp_path, sixteen):
    # a dip before the first counted strobe is not counted, one inside is
    write_waves(tmp_path / "waves.txt", v1_dip=(0.40, 5e-6, 8e-6))
    figures = analyse(tmp_path / "waves.txt")
    assert figures["v1_min_v"] == pytest.approx(0.95)
    inside = FIRST + 12.2 * PERIOD
    write_waves(tmp_path / "waves.txt", v1_dip=(0.40, inside, inside + 1e-6))
    figures = analyse(tmp_path / "waves.txt")
    assert figures["v1_min_v"] == pytest.approx(0.40)
    assert figures["v1_max_v"] == pytest.approx(0.95)
    write_waves(tmp_path / "waves.txt", v1_dip=(1.60, inside, inside + 1e-6))
    figures = analyse(tmp_path / "waves.txt")
    assert (figures["v1_min_v"], figures["v1_max_v"]) == pytest.approx((0.95, 1.60))


def test_inverted_bitstream(tmp_path, sixteen):
    write_waves(tmp_path / "waves.txt", bits=[1 - bit for bit in BITS])
    assert analyse(tmp_path / "waves.txt")["mu"] == pytest.approx(11 / 16)


def test_no_release_fails(tmp_path, sixteen):
    write_waves(tmp_path / "waves.txt", release=False)
    with pytest.raises(MeasureError):
        analyse(tmp_path / "waves.txt")


def test_short_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sensor, "COUNTED_CYCLES", 256)
    write_waves(tmp_path / "waves.txt")
    with pytest.raises(MeasureError):
        analyse(tmp_path / "waves.txt")
