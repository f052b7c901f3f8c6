#!/usr/bin/env python3
"""apptj whole-circuit bench"""

import os
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.measure import MeasureError, crossings, logic_at, read_wrdata, value_at  # noqa: E402
from benches.simulate import STDCELLS, clock_and_reset, ngspice, printed, quiet_before, run_settings, stretches  # noqa: E402
from model.modulator import Loop, Start, dac_step_volts, predict  # noqa: E402
from model.reading import temperature_c  # noqa: E402

PERIOD = 3.125e-6
RAMP = 10e-6                 # supplies rise from 0 V
POWER_UP = 1e-3              # RST held and the clock stopped while the front end starts
FIRST_EDGE = POWER_UP + 1.5e-6
RESET_CYCLES = 8
COUNTED_CYCLES = 256
RELEASE_PHASE = 0.25         # RSTL falls this far into the last reset cycle
EDGE = 2e-9
RAMP_SEGMENTS = 50
SEGMENT = "rhigh w=2u l=36u b=0 m=1"
R1_SEGMENTS = 4
R2_SEGMENTS = 100

SEGMENT_CYCLES = 32
MAX_STOPS = 100
DRIVEN = {"vdd", "vddd", "vdrive", "clk_n", "rst_n"}

WAVES = ["clkl", "bsl", "bs", "rst", "strobe", "ph2", "v1", "v2", "vr", "nb", "c1", "e1", "c2", "replica", "dump", "charge"]
PROBES = ["v(clkl)", "v(bsl)", "v(xdut.bs)", "v(xdut.rst)", "v(xdut.strobe)", "v(xdut.ph2)", "v(xdut.v1)", "v(xdut.v2)",
          "v(xdut.vr)", "v(xdut.nb)", "v(xdut.xfe.c1)", "v(xdut.xfe.xcore.e1)", "v(xdut.xfe.c2)",
          "v(xdut.xfe.xcore.mid_iadc)", "v(xdut.xfe.xdac.dump)", "v(charge)"]
CHARGE_SCALE = 1e-9          # coulombs a volt on the supply-charge integrator


def capacitors(netlist, cell, nodes):
    """Sizes of the cap_cmim instances of a cell that join the two nodes."""
    text = netlist.read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", text)
    if not body:
        raise SystemExit(f"sensor: {cell} is not in {netlist}")
    found = []
    for line in body[0].replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) > 3 and words[0][0] in "Xx" and words[3].lower() == "cap_cmim":
            if {words[1].lower(), words[2].lower()} == {node.lower() for node in nodes}:
                found.append(" ".join(word for word in words[4:] if re.match(r"(?i)[wlm]=", word)))
    if not found:
        raise SystemExit(f"sensor: no cap_cmim between {' and '.join(nodes)} in {cell}")
    return found


def header_lines(header, netlist):
    return [f".include {header}", f".include {netlist}",
            f".include {ROOT}/cells/frontend.spice", f".include {ROOT}/cells/sensor.spice"]


def operating_point(folder, header, netlist):
    """IADC at VG = VBE, VBE itself, and the replicas of R1, R2 and Cint1."""
    cint1 = capacitors(netlist, "int1", ("V1", "VG"))
    lines = ["* sensor bench: front-end operating point", *header_lines(header, netlist),
             "vdd vdd 0 {vdd}", "vbs bs 0 {vdd}", "vvg vg 0 0.6",
             "xfe vdd 0 bs vg pg pc nb frontend",
             "* replicas from the same rhigh segment and cap_cmim units",
             "ir1 0 r1_0 0.5u", "ir2 0 r2_0 0.05u", "vcap cap 0 dc 0 ac 1"]
    lines += [f"xr1_{n} r1_{n} r1_{n + 1} 0 {SEGMENT}" for n in range(R1_SEGMENTS)]
    lines += [f"vr1 r1_{R1_SEGMENTS} 0 0"]
    lines += [f"xr2_{n} r2_{n} r2_{n + 1} 0 {SEGMENT}" for n in range(R2_SEGMENTS)]
    lines += [f"vr2 r2_{R2_SEGMENTS} 0 0"]
    lines += [f"xc_{n} cap 0 cap_cmim {size}" for n, size in enumerate(cint1)]
    lines += [".control", "set num_threads=1", "op",
              "let vbe = v(nb)", "alter vvg dc = $&vbe", "op",
              "print v(nb)", "let iadc = i(vvg)", "print iadc",
              "let r1 = v(r1_0)/0.5u", "let r2 = v(r2_0)/0.05u", "print r1 r2",
              "ac lin 1 1e5 1e5", "let cint1 = -imag(i(vcap))/(2*pi*1e5)", "print cint1",
              ".endc", ".end"]
    deck = folder / "operating_point.sp"
    deck.write_text("\n".join(lines) + "\n")
    text, _ = ngspice(deck, folder, "sensor")
    return {name: printed(text, name, "sensor") for name in ("v(nb)", "iadc", "r1", "r2", "cint1")}


def supply_ramp(name, node, level):
    """A supply rising from 0 V in straight segments, each a breakpoint for the solver."""
    points = " ".join(f"{RAMP * k / RAMP_SEGMENTS:.6g} {{{level}*{k / RAMP_SEGMENTS:.4g}}}" for k in range(RAMP_SEGMENTS + 1))
    return f"{name} {node} 0 pwl({points})"


def sources(start):
    """Supplies, CLKL and RSTL as seen from a segment that starts at the given time."""
    release = FIRST_EDGE + (RESET_CYCLES - 1 + RELEASE_PHASE) * PERIOD
    if start == 0:
        lines = [supply_ramp("vdd", "vdd", "vdd"), supply_ramp("vddd", "vddd", "vdd_core"),
                 supply_ramp("vdrive", "vdrive", "vdd_core")]
    else:
        lines = ["vdd vdd 0 {vdd}", "vddd vddd 0 {vdd_core}", "vdrive vdrive 0 {vdd_core}"]
    return lines + clock_and_reset(start, FIRST_EDGE, release, PERIOD, EDGE)


def boundaries():
    """Segment starts and the end: power-up, reset cycles, then counted cycles in groups.

    Every restart falls a quarter period after a strobe, in the middle of PH1, where
    no clock edge is near, and one falls at the release itself.
    """
    release = FIRST_EDGE + (RESET_CYCLES - 1 + RELEASE_PHASE) * PERIOD
    stop = FIRST_EDGE + (RESET_CYCLES + COUNTED_CYCLES - 1 + 0.6) * PERIOD
    times = [0.0, FIRST_EDGE - PERIOD, release]
    while times[-1] + SEGMENT_CYCLES * PERIOD < stop - PERIOD / 2:
        times.append(times[-1] + SEGMENT_CYCLES * PERIOD)
    return times + [stop]


def circuit(header, netlist, start):
    """The deck's lines for a stretch that starts at the given time."""
    return [f"* sensor bench: whole circuit from {start:.9g} s", *header_lines(header, netlist),
            f".include {STDCELLS}", *sources(start),
            "* CLKL and RSTL from kit inverters, BSL into one, the VBE tap off and its port grounded",
            "xclk clkl clk_n vdrive 0 sg13g2_inv_1", "xrst rstl rst_n vdrive 0 sg13g2_inv_1",
            "xdut vdd vddd 0 clkl rstl bsl 0 0 sensor", "xload bsl_n bsl vdrive 0 sg13g2_inv_1",
            "* Integrate the charge that both supplies deliver, in the solver's own steps. A",
            "* trapezoid sum over the saved points misses the edge spikes of long steps.",
            "fvdd charge 0 vdd 1", "fvddd charge 0 vddd 1", f"ccharge charge 0 {CHARGE_SCALE}"]


def transient(folder, header, netlist, solver):
    """Power-up with RST held and the clock stopped, then the reset and counted cycles.

    The power-up takes first-order Gear, which ngspice needs while the NPNs
    pass near zero current, and the reset cycles take the run solver in every
    mode, so the counted window starts from one release state whatever solver
    it runs on. The single solver runs the whole transient at once with
    first-order Gear, as the first landing did, and fails at any stop; it shows
    what the restarts change.
    """
    times = boundaries()
    if solver == "single":
        plan = [(times[-1], "power_up")]
    else:
        plan = [(times[1], "power_up"), (times[2], "run")] + [(end, solver) for end in times[3:]]
    table, cpu, stops = stretches(folder, "sensor", plan, lambda start: circuit(header, netlist, start), PROBES,
                                  DRIVEN, lambda moment: quiet_before(moment, FIRST_EDGE, PERIOD), PERIOD,
                                  single=solver == "single", max_stops=MAX_STOPS)
    np.savetxt(folder / "waves.txt", np.column_stack([value for column in table[:, 1:].T for value in (table[:, 0], column)]))
    return cpu, stops


def edges_inside(time, signal, level, window, name):
    """Rising and falling crossings of the level between the window's ends, in order."""
    edges = np.sort(np.concatenate([crossings(time, signal, level, rising) for rising in (True, False)]))
    edges = edges[(edges > window[0]) & (edges < window[1])]
    if len(edges) == 0:
        raise MeasureError(f"{name} never switched in the counted window")
    return edges


def analyse(waves, point, vdd, vdd_core):
    """Figures of the whole-circuit run, with the model's prediction from the release state."""
    iadc, ictat = point["iadc"], point["v(nb)"] / point["r2"]
    time, wave = read_wrdata(waves, WAVES)

    # find the strobes and the release
    strobes = crossings(time, wave["strobe"], vdd / 2, rising=True)
    release = crossings(time, wave["rst"], vdd / 2, rising=False)
    if len(release) != 1:
        raise MeasureError(f"expected one RST release, found {len(release)}")
    release = release[0]
    before = strobes[strobes < release]
    counted = strobes[strobes > release][:COUNTED_CYCLES]
    if len(before) == 0 or len(counted) != COUNTED_CYCLES:
        raise MeasureError(f"found {len(counted)} strobes after release, not {COUNTED_CYCLES}")

    # read the bitstream half a period after each strobe
    bits = logic_at(time, wave["bsl"], counted + PERIOD / 2, vdd_core)
    mu = float(bits.mean())

    # time the DAC edges and the end of PH2 against the strobes
    edges = edges_inside(time, wave["bs"], vdd / 2, (counted[0], counted[-1]), "BS")
    delay = float(np.mean(edges - counted[np.searchsorted(counted, edges) - 1])) / PERIOD
    ph2_ends = crossings(time, wave["ph2"], vdd / 2, rising=False)
    ph2_ends = ph2_ends[(ph2_ends > counted[0]) & (ph2_ends < counted[-1])]
    gap = float(np.mean(counted[np.searchsorted(counted, ph2_ends)] - ph2_ends)) / PERIOD

    # time the BSL edges against the rising edges of CLKL, as the decimator sees them
    clock_edges = crossings(time, wave["clkl"], vdd_core / 2, rising=True)
    outputs = edges_inside(time, wave["bsl"], vdd_core / 2, (counted[0], counted[-1]), "BSL")
    bsl_delays = outputs - clock_edges[np.searchsorted(clock_edges, outputs) - 1]

    # state at release, in DAC steps
    step = dac_step_volts(iadc, PERIOD, point["cint1"])
    vr = value_at(time, wave["vr"], release)
    start = Start(x1=(value_at(time, wave["v1"], release) - vr) / step,
                  x2=(value_at(time, wave["v2"], release) - vr) / step,
                  bs=int(logic_at(time, wave["bs"], [release], vdd)[0]),
                  phase=(release - before[-1]) / PERIOD)
    mu_model = predict(iadc, ictat, COUNTED_CYCLES, Loop(delay=delay, gap=gap), start)

    # supply current and collector voltages
    idd = (value_at(time, wave["charge"], counted[-1]) - value_at(time, wave["charge"], counted[0])) \
        * CHARGE_SCALE / (counted[-1] - counted[0])
    vce = np.maximum.reduce([wave["c1"] - wave["e1"], wave["c2"], wave["replica"] - wave["nb"], wave["dump"]])
    v1 = wave["v1"][(time >= counted[0]) & (time <= counted[-1])]
    return {"delay_ns": delay * PERIOD * 1e9, "gap_ns": gap * PERIOD * 1e9,
            "bsl_delay_min_ns": float(bsl_delays.min()) * 1e9, "bsl_delay_max_ns": float(bsl_delays.max()) * 1e9,
            "release_x1": start.x1, "release_x2": start.x2, "release_bs": start.bs,
            "mu": mu, "mu_model": mu_model, "mu_error": abs(mu - mu_model), "reading_c": temperature_c(mu),
            "idd_ua": idd * 1e6, "vce_max_v": float(vce.max()),
            "v1_start_v": value_at(time, wave["v1"], counted[0]), "v1_end_v": value_at(time, wave["v1"], counted[-1]),
            "v1_min_v": float(v1.min()), "v1_max_v": float(v1.max())}


def main():
    folder, header, netlist, vdd, vdd_core = run_settings("sensor")
    solver = os.environ.get("SENSOR_SOLVER", "run")
    if solver not in ("run", "reference", "single"):
        raise SystemExit(f"sensor: SENSOR_SOLVER must be run, reference or single, not {solver!r}")

    print("sensor: front-end operating point", flush=True)
    point = operating_point(folder, header, netlist)
    print(f"iadc_ua = {point['iadc'] * 1e6:.5f}")
    print(f"ictat_ua = {point['v(nb)'] / point['r2'] * 1e6:.5f}")
    print(f"cint1_pf = {point['cint1'] * 1e12:.4f}")

    print(f"sensor: power-up over {POWER_UP * 1e6:.0f} us, then {RESET_CYCLES} reset "
          f"and {COUNTED_CYCLES} counted cycles, {solver} solver", flush=True)
    started = clock.time()
    cpu, stops = transient(folder, header, netlist, solver)
    print(f"sensor: transient took {cpu:.0f} s of CPU, {clock.time() - started:.0f} s of wall time", flush=True)
    print(f"transient_cpu_s = {cpu:.1f}")
    print(f"solver_stops = {stops}")

    try:
        figures = analyse(folder / "waves.txt", point, vdd, vdd_core)
    except (MeasureError, ValueError) as error:
        raise SystemExit(f"sensor: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
