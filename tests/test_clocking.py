"""Clock and comparator bench analysis tests"""

import numpy as np
import pytest

import benches.clocking as clocking
from benches.measure import MeasureError

PERIOD = clocking.PERIOD
CELLS = """
.subckt level_shift VDD VDDD VSS CLKL RSTL BS CLK RST BSL
XM1 CLKL_N CLKL VDDD VDDD sg13_hv_pmos w=0.6u l=0.45u
XM2 CLKL_N CLKL VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XM3 CLK_UP CLKL_N VSS VSS sg13_hv_nmos w=1u l=0.45u
XM4 CLK_UP CLK VDD VDD sg13_hv_pmos w=0.3u l=1u
XC1 CLK VSS cparasitic C=30f
.ends
.subckt clockgen VDD VSS CLK RST PH1 PH2 STROBE RETIME
XM1 CLK_N CLK VDD VDD sg13_hv_pmos w=0.6u l=0.45u
XM2 PH1 CLK_N VSS VSS sg13_hv_nmos w=0.3u l=0.45u
.ends
.subckt comparator VDD VSS V2 VR STROBE RETIME BS
XM1 TAIL STROBE VSS VSS sg13_hv_nmos w=1u l=0.45u
XM2 BS TAIL VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends
"""


def test_nets_and_their_supplies():
    nets = clocking.probed_nets(CELLS)
    assert nets["xshift.clkl_n"] == "vddd"
    assert nets["xshift.clk_up"] == "vdd"
    assert nets["xclock.clk_n"] == "vdd"
    assert nets["xcmp.tail"] == "vdd"
    assert nets["bsl"] == "vddd" and nets["strobe"] == "vdd"
    assert "xcmp.vss" not in nets and "vdd" not in nets


def test_missing_cell_fails():
    with pytest.raises(ValueError):
        clocking.probed_nets(CELLS.replace("comparator", "nocell"))


def test_threshold_and_errors():
    inputs = np.array([-0.1, -0.03, 0.01, 0.02, 0.05, 0.1, 0.4, -0.4])
    bits = (inputs < 0.03).astype(int)
    threshold, errors = clocking.decision_threshold(inputs, bits)
    assert 0.02 < threshold < 0.05
    assert errors == 0
    # a wrong decision far from the threshold counts, one inside the band does not
    wrong = bits.copy()
    wrong[6] = 1
    assert clocking.decision_threshold(inputs, wrong)[1] == 1
    near = bits.copy()
    near[3] = 1 - near[3]
    assert clocking.decision_threshold(inputs, near)[1] == 0


def test_threshold_in_both_orders():
    inputs = np.array([0.4, -0.4, 0.1, -0.1])
    bits = np.array([0, 1, 0, 1])
    assert clocking.decision_threshold(inputs, bits)[0] == pytest.approx(clocking.decision_threshold(inputs[::-1], bits[::-1])[0])


def test_threshold_needs_pairs():
    with pytest.raises(MeasureError):
        clocking.decision_threshold([0.1, 0.2], [1])
    with pytest.raises(MeasureError):
        clocking.decision_threshold([], [])


def test_excursion_picks_the_worst_net_of_its_own_supply():
    time = np.array([0.0, 20e-6, 21e-6, 22e-6])
    nets = {"bsl": "vddd", "xclock.ramp": "vdd", "xcmp.tail": "vdd"}
    columns = {"bsl": np.array([1.5, 1.35, -0.01, 1.2]), "xclock.ramp": np.array([2.5, 1.85, -0.02, 1.8]),
               "xcmp.tail": np.array([-1.0, 1.80, -0.12, 0.0])}
    worst, where = clocking.excursion(time, columns, nets, 1.8, 1.2)
    assert (worst, where) == (pytest.approx(0.15), "bsl")
    columns["bsl"][1] = 1.25
    worst, where = clocking.excursion(time, columns, nets, 1.8, 1.2)
    assert (worst, where) == (pytest.approx(0.12), "xcmp.tail")


def test_excursion_without_its_waveform_fails():
    with pytest.raises(MeasureError):
        clocking.excursion(np.array([0.0, 20e-6]), {}, {"bsl": "vddd"}, 1.8, 1.2)


def test_stretches_end_in_the_middle_of_ph1():
    steps = clocking.plan()
    assert steps[0] == (pytest.approx(clocking.FIRST_EDGE - 0.5e-6), "power_up")
    for end, solver in steps[1:-1]:
        assert solver == "run"
        assert ((end - clocking.FIRST_EDGE) / PERIOD) % 1 == pytest.approx(0.25)
    assert steps[-1][0] == pytest.approx(clocking.FIRST_EDGE + (clocking.CYCLES - 0.5) * PERIOD)


def test_restart_continues_the_v2_source():
    whole = clocking.v2_points(0.0)
    moments = np.array([moment for moment, _ in whole])
    levels = np.array([volts for _, volts in whole])
    start = clocking.FIRST_EDGE + 40.25 * PERIOD
    later = clocking.v2_points(start)
    for moment, volts in later:
        assert volts == pytest.approx(float(np.interp(start + moment, moments, levels)))


def write_waves(path, cycles=12, delay=60e-9, gap=3e-9, overlap=2e-9, inputs=None, flip=()):
    """Phases, retime and decisions with known timing, in the bench's wrdata layout."""
    first = clocking.FIRST_EDGE
    time = np.arange(0, first + (cycles + 1) * PERIOD, 1e-9)
    phase = (time - first) % PERIOD
    started = time >= first
    strobe = np.where(started & (phase < PERIOD / 2), 1.8, 0.0)
    ph1 = strobe
    ph2 = np.where(started & (phase >= PERIOD / 2 + overlap) & (phase < PERIOD - gap), 1.8, 0.0)
    retime = np.where(started & (phase >= delay) & (phase < PERIOD / 2), 1.8, 0.0)
    count = int(cycles + 1)
    inputs = np.resize(np.array([0.1, -0.1, 0.4, -0.4] if inputs is None else inputs), count)
    decisions = (inputs < 0).astype(int)
    for k in flip:
        decisions[k] = 1 - decisions[k]
    current = np.floor((time - first - delay) / PERIOD).astype(int)
    bs = np.where(time >= first + delay, 1.8 * decisions[np.clip(current, 0, count - 1)], 0.0)
    now = np.clip(np.floor((time - first + PERIOD / 4) / PERIOD).astype(int), 0, count - 1)
    v2 = 0.9 + inputs[now]
    columns = {"clk": strobe, "ph1": ph1, "ph2": ph2, "strobe": strobe, "retime": retime, "bs": bs,
               "bsl": bs / 1.8 * 1.2, "v2": v2, "vr": np.full_like(time, 0.9)}
    np.savetxt(path, np.column_stack([value for name in clocking.WAVES for value in (time, columns[name])]))


def test_known_timing_and_decisions(tmp_path, monkeypatch):
    monkeypatch.setattr(clocking, "CYCLES", 12)
    write_waves(tmp_path / "waves.txt")
    figures = clocking.analyse(tmp_path / "waves.txt", 1.8, 1.2)
    assert figures["retime_delay_ns"] == pytest.approx(60, abs=1)
    assert figures["retime_delay_max_ns"] == pytest.approx(60, abs=1)
    assert figures["gap_ns"] == pytest.approx(3, abs=1)
    assert figures["nonoverlap_min_ns"] == pytest.approx(2, abs=1)
    assert figures["decision_errors"] == 0
    assert abs(figures["decision_offset_mv"]) < 100


def test_wrong_decision_counts(tmp_path, monkeypatch):
    monkeypatch.setattr(clocking, "CYCLES", 12)
    write_waves(tmp_path / "waves.txt", flip=(6,))
    assert clocking.analyse(tmp_path / "waves.txt", 1.8, 1.2)["decision_errors"] == 1


def test_late_retime_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(clocking, "CYCLES", 12)
    write_waves(tmp_path / "waves.txt", delay=1.7e-6)
    with pytest.raises(MeasureError):
        clocking.analyse(tmp_path / "waves.txt", 1.8, 1.2)


def test_short_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(clocking, "CYCLES", 40)
    write_waves(tmp_path / "waves.txt")
    with pytest.raises(MeasureError):
        clocking.analyse(tmp_path / "waves.txt", 1.8, 1.2)
