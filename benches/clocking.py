#!/usr/bin/env python3
"""apptj clock and comparator bench"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.measure import MeasureError, crossings, logic_at, read_wrdata, value_at  # noqa: E402
from benches.simulate import STDCELLS, clock_and_reset, quiet_before, run_settings, stretches, subckt_nets  # noqa: E402

PERIOD = 3.125e-6
RAMP = 10e-6
FIRST_EDGE = 12.5e-6
CYCLES = 300
RESET_CYCLES = 8
EDGE = 2e-9
COMMON_MODE = 0.9
RESOLUTION = 20e-3            # decisions this close to the comparator's threshold may go either way
OVERDRIVES = (1e-3, 3e-3, 10e-3, 20e-3, 30e-3, 45e-3, 60e-3, 80e-3, 100e-3, 400e-3)
CELLS = {"xshift": "level_shift", "xclock": "clockgen", "xcmp": "comparator"}
STRETCH_CYCLES = 32
DRIVEN = {"vdd", "vddd", "vdrive", "clk_n", "rst_n", "v2_source", "vr_source"}

WAVES = ["clk", "ph1", "ph2", "strobe", "retime", "bs", "bsl", "v2", "vr"]
PROBES = ["v(clk)", "v(ph1)", "v(ph2)", "v(strobe)", "v(retime)", "v(bs)", "v(bsl)", "v(v2)", "v(vr)"]


def overdrives(cycles, seed=1):
    """V2 - VR for each strobe: every size in turn, each with a random sign."""
    signs = np.random.default_rng(seed).choice([-1.0, 1.0], size=cycles)
    sizes = np.resize(np.array(OVERDRIVES), cycles)
    return signs * sizes


def probed_nets(netlist_text):
    """Every net of the three cells as ngspice names it, with the supply it swings to."""
    nets = {"clkl": "vddd", "rstl": "vddd", "bsl": "vddd", "clk_n": "vddd", "rst_n": "vddd"}
    top = {"xshift": ["vdd", "vddd", "0", "clkl", "rstl", "bs", "clk", "rst", "bsl"],
           "xclock": ["vdd", "0", "clk", "rst", "ph1", "ph2", "strobe", "retime"],
           "xcmp": ["vdd", "0", "v2", "vr", "strobe", "retime", "bs"]}
    for instance, cell in CELLS.items():
        ports, inner = subckt_nets(netlist_text, cell)
        low_side = inner_on_vddd(netlist_text, cell) if cell == "level_shift" else set()
        for net in top[instance]:
            if net not in ("vdd", "vddd", "0"):
                nets.setdefault(net, "vdd")
        for net in inner:
            nets[f"{instance}.{net.lower()}"] = "vddd" if net in low_side else "vdd"
    return nets


def inner_on_vddd(netlist_text, cell):
    """Inner nets that a PMOS with its source on VDDD drives."""
    _, inner = subckt_nets(netlist_text, cell)
    driven = set()
    body = netlist_text.split(f".subckt {cell}", 1)[1].split(".ends", 1)[0]
    for line in body.splitlines():
        words = line.split()
        if len(words) > 5 and "pmos" in words[5].lower() and words[3].upper() == "VDDD":
            driven.add(words[1].upper())
    return driven & set(inner)


def v2_points(start):
    """V2's source from a stretch that starts at the given time: VR plus each strobe's overdrive,
    set a quarter period ahead of its strobe."""
    moments, levels = [0.0], [COMMON_MODE]
    for k, overdrive in enumerate(overdrives(CYCLES)):
        settle = FIRST_EDGE + (k - 0.25) * PERIOD
        moments += [settle, settle + 20e-9]
        levels += [levels[-1], COMMON_MODE + overdrive]
    moments, levels = np.array(moments), np.array(levels)
    later = moments > start
    return [(0.0, float(np.interp(start, moments, levels)))] + \
        [(float(moment - start), float(volts)) for moment, volts in zip(moments[later], levels[later])]


def circuit(header, netlist, start):
    """The deck's lines for a stretch that starts at the given time."""
    release = FIRST_EDGE + (RESET_CYCLES - 0.75) * PERIOD
    lines = ["* clocking bench: level shifter, clock generator and comparator",
             f".include {header}", f".include {netlist}", f".include {STDCELLS}"]
    if start == 0:
        lines += [f"vdd vdd 0 pwl(0 0 {RAMP} {{vdd}})", f"vddd vddd 0 pwl(0 0 {RAMP} {{vdd_core}})",
                  f"vdrive vdrive 0 pwl(0 0 {RAMP} {{vdd_core}})"]
    else:
        lines += ["vdd vdd 0 {vdd}", "vddd vddd 0 {vdd_core}", "vdrive vdrive 0 {vdd_core}"]

    lines += clock_and_reset(start, FIRST_EDGE, release, PERIOD, EDGE)
    points = " ".join(f"{moment:.9g} {volts:.6g}" for moment, volts in v2_points(start))
    lines += ["* CLKL and RSTL from kit inverters, BSL into one",
              "xclkl clkl clk_n vdrive 0 sg13g2_inv_1", "xrstl rstl rst_n vdrive 0 sg13g2_inv_1",
              "xload bsl_n bsl vdrive 0 sg13g2_inv_1",
              "xshift vdd vddd 0 clkl rstl bs clk rst bsl level_shift",
              "xclock vdd 0 clk rst ph1 ph2 strobe retime clockgen",
              "xcmp vdd 0 v2 vr strobe retime bs comparator",
              "* VR from int2's reference branch and its 1 pF, V2 from int2's amplifier, which sees",
              "* Cf in series with the summing node",
              f"vvr vr_source 0 {COMMON_MODE}", "rvr vr_source vr 700k", "cvr vr 0 1p",
              f"vv2 v2_source 0 pwl({points})", "rv2 v2_source v2 100k", "cv2 v2 0 100f",
              "* gates of int2's phase and reset inverters and switches, and of the DAC",
              "xph1p ph1_n ph1 vdd vdd sg13_hv_pmos w=1u l=0.45u", "xph1n ph1_n ph1 0 0 sg13_hv_nmos w=0.5u l=0.45u",
              "xph1a 0 ph1 0 0 sg13_hv_nmos w=1.2u l=0.45u",
              "xph2p ph2_n ph2 vdd vdd sg13_hv_pmos w=1u l=0.45u", "xph2n ph2_n ph2 0 0 sg13_hv_nmos w=0.5u l=0.45u",
              "xph2a 0 ph2 0 0 sg13_hv_nmos w=1.2u l=0.45u",
              "xrstp rst_n1 rst vdd vdd sg13_hv_pmos w=1u l=0.45u", "xrstn rst_n1 rst 0 0 sg13_hv_nmos w=0.5u l=0.45u",
              "xbsp bs_n bs vdd vdd sg13_hv_pmos w=1u l=0.5u", "xbsn bs_n bs 0 0 sg13_hv_nmos w=1u l=0.5u",
              "xbsd vdd bs vdd vdd sg13_hv_pmos w=2u l=0.5u"]
    return lines


def plan():
    """Power-up with first-order Gear, then the cycles in stretches that end in the middle of PH1."""
    stop = FIRST_EDGE + (CYCLES - 0.5) * PERIOD
    ends = [FIRST_EDGE - 0.5e-6]
    while ends[-1] + STRETCH_CYCLES * PERIOD < stop - PERIOD / 2:
        ends.append(FIRST_EDGE + (0.25 + STRETCH_CYCLES * (len(ends) - 1)) * PERIOD)
    steps = [(ends[0], "power_up")] + [(end, "run") for end in ends[1:] + [stop]]
    return [step for number, step in enumerate(steps) if number == 0 or step[0] > steps[number - 1][0]]


def analyse(waves, vdd, vdd_core):
    """Timing of the phases and the retime edge, and every decision against its input."""
    time, wave = read_wrdata(waves, WAVES)
    strobes = crossings(time, wave["strobe"], vdd / 2, rising=True)
    strobes = strobes[strobes > FIRST_EDGE + 2 * PERIOD]
    if len(strobes) < CYCLES - 4:
        raise MeasureError(f"found {len(strobes)} strobes, not {CYCLES}")
    counted = strobes[:-1]

    # retime delay after each strobe
    retimes = crossings(time, wave["retime"], vdd / 2, rising=True)
    after = np.searchsorted(retimes, counted)
    if np.any(after >= len(retimes)):
        raise MeasureError("a strobe has no retime edge after it")
    delay = retimes[after] - counted
    if np.any(delay > PERIOD / 2):
        raise MeasureError(f"a retime edge comes {delay.max() * 1e9:.0f} ns after its strobe")

    # gap from the end of PH2 to the strobe, and from the end of PH1 to PH2
    ph2_ends = crossings(time, wave["ph2"], vdd / 2, rising=False)
    before = np.searchsorted(ph2_ends, counted) - 1
    if np.any(before < 0):
        raise MeasureError("a strobe has no end of PH2 before it")
    gap = counted - ph2_ends[before]
    ph1_ends = crossings(time, wave["ph1"], vdd / 2, rising=False)
    ph2_starts = crossings(time, wave["ph2"], vdd / 2, rising=True)
    ph1_ends = ph1_ends[(ph1_ends > counted[0]) & (ph1_ends < counted[-1])]
    overlap = ph2_starts[np.searchsorted(ph2_starts, ph1_ends)] - ph1_ends

    # decisions against V2 - VR just before each strobe
    inputs = np.array([value_at(time, wave["v2"] - wave["vr"], moment - 5e-9) for moment in counted])
    bits = logic_at(time, wave["bsl"], counted + PERIOD / 2, vdd_core)
    bits_high = logic_at(time, wave["bs"], counted + PERIOD / 2, vdd)
    offset, errors = decision_threshold(inputs, bits)
    errors += int(np.sum(bits_high != bits))
    return {"cycles": len(counted), "decision_errors": errors, "decision_offset_mv": offset * 1e3,
            "retime_delay_ns": float(delay.mean() * 1e9), "retime_delay_min_ns": float(delay.min() * 1e9),
            "retime_delay_max_ns": float(delay.max() * 1e9), "gap_ns": float(gap.mean() * 1e9),
            "gap_min_ns": float(gap.min() * 1e9), "nonoverlap_min_ns": float(overlap.min() * 1e9)}


def decision_threshold(inputs, bits, band=RESOLUTION):
    """The threshold on V2 - VR that explains the most decisions (BS = 1 below it), and the
    decisions it leaves wrong among inputs farther than the band from it."""
    inputs, bits = np.asarray(inputs, dtype=float), np.asarray(bits, dtype=int)
    if inputs.size == 0 or inputs.shape != bits.shape:
        raise MeasureError("decisions and inputs must pair up")
    levels = np.unique(inputs)
    cuts = np.concatenate(([levels[0] - 1e-3], (levels[1:] + levels[:-1]) / 2, [levels[-1] + 1e-3]))
    misses = np.array([np.sum((inputs < cut).astype(int) != bits) for cut in cuts])
    best = np.nonzero(misses == misses.min())[0]
    threshold = float((cuts[best[0]] + cuts[best[-1]]) / 2)
    outside = np.abs(inputs - threshold) > band
    return threshold, int(np.sum((inputs[outside] < threshold).astype(int) != bits[outside]))


def excursion(time, columns, nets, vdd, vdd_core):
    """Worst excursion of any net beyond the rails of its own supply after the first clock edge, and the net."""
    after = time >= FIRST_EDGE
    if not np.any(after):
        raise MeasureError("the run ends before the first clock edge")
    worst, where = -np.inf, ""
    for net, supply in nets.items():
        if net not in columns:
            raise MeasureError(f"no waveform of {net}")
        rail = vdd_core if supply == "vddd" else vdd
        values = columns[net][after]
        for beyond in (values.max() - rail, -values.min()):
            if beyond > worst:
                worst, where = float(beyond), net
    return worst, where


def main():
    folder, header, netlist, vdd, vdd_core = run_settings("clocking")

    nets = probed_nets(netlist.read_text())
    keep = PROBES + [f"v({net})" for net in nets if f"v({net})" not in PROBES]
    print(f"clocking: {CYCLES} cycles of the clock cells and the comparator, {len(nets)} nets watched", flush=True)
    table, cpu, stops = stretches(folder, "clocking", plan(), lambda start: circuit(header, netlist, start), keep,
                                  DRIVEN, lambda moment: quiet_before(moment, FIRST_EDGE, PERIOD), PERIOD)
    print(f"clocking: transient took {cpu:.0f} s of CPU", flush=True)
    np.savetxt(folder / "waves.txt", np.column_stack([value for column in table[:, 1:len(PROBES) + 1].T
                                                      for value in (table[:, 0], column)]))
    columns = {name[2:-1]: table[:, 1 + index] for index, name in enumerate(keep)}

    try:
        figures = analyse(folder / "waves.txt", vdd, vdd_core)
        worst, where = excursion(table[:, 0], columns, nets, vdd, vdd_core)
    except MeasureError as error:
        raise SystemExit(f"clocking: {error}")
    print(f"clocking: worst excursion beyond a rail at {where}")
    figures["excursion_mv"] = worst * 1e3
    figures["transient_cpu_s"] = cpu
    figures["solver_stops"] = stops
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
