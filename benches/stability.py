#!/usr/bin/env python3
"""apptj loop stability bench"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.measure import MeasureError, middlebrook, phase_margin, read_wrdata, step_response, worst  # noqa: E402
from benches.simulate import ngspice, setting  # noqa: E402

# A loop is opened at a block's output port in the bench (output), at its
# input port (input), or at one gate inside a copy of a cell (gate). The
# probe goes between the net that drives the cut (the return) and what it
# drove (the forward side). The bias loop opens at the amplifier's output,
# ahead of the Miller capacitor, which stays with PG.
LOOPS = {
    "bias_loop": ("output", "frontend", "xamp", "OUT", 0.1),
    "bias_loop_on": ("output", "frontend_test", "xamp", "OUT", 0.1),
    "follower_off": ("input", "frontend", "xcore", "FG", 0.1),
    "follower_on": ("input", "frontend_test", "xcore", "FG", 0.1),
    "int1": ("gate", "int1", "int1", "XMI1", 10.0),
    "int2": ("gate", "int2", "int2", "XM2", 10.0),
}

# Front-end blocks at their operating point, IADC into a source near VBE,
# int1 in reset on NB, and the VBE tap off with a 10 GOhm meter and 100 pF
# of probe on its port
FRONTEND = """
vdd vdd 0 {vdd}
vbs bs 0 {vdd}
vrst rst 0 {vdd}
vvg vg 0 0.6
xcore vdd 0 pg pc nb c1 c2 db iadc c2 0 core
xamp vdd 0 pg c1 c2 pg bias_amp
xstart vdd 0 pg startup
xdac vdd 0 iadc bs vg dac
xint1 vdd 0 pg pc nb vg1 v1 rst int1
vtest test 0 0
xtap vdd 0 nb test tvbe vbe_tap
cmeter tvbe 0 100p
rmeter tvbe 0 10g
"""

# The same with the tap on, as in the trim at 27 C
TAP_OFF = "vtest test 0 0"
FRONTEND_TEST = FRONTEND.replace(TAP_OFF, "vtest test 0 {vdd}")

# int1 with its DAC current into VG, loaded by int2 in its transfer phase.
# The inductor closes the integrator at DC only, with V1 0.3 V above VG.
INT1 = """
vdd vdd 0 {vdd}
vbs bs 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
.include cells/frontend.spice
xfe vdd 0 bs vg pg pc nb frontend
xint1 vdd 0 pg pc nb vg v1 low int1
ldc v1 dc 1e10
vdc dc vg 0.3
xload vdd 0 pg pc v1 vr_load v2_load low high high int2
"""

# int2 in its transfer phase, Cs and Cff on a V1 source, V2 loaded by the
# comparator's input. The inductor closes it at DC only, onto the summing
# node, which the cut at the amplifier's gate brings out as loop_return.
INT2 = """
vdd vdd 0 {vdd}
vbs bs 0 {vdd}
vvg vg 0 0.6
vlow low 0 0
vhigh high 0 {vdd}
vv1 v1 0 0.9
.include cells/frontend.spice
xfe vdd 0 bs vg pg pc nb frontend
xint2 vdd 0 pg pc v1 vr v2 low high low int2
ccomparator v2 0 20f
ldc v2 loop_return 1e10
"""

CONTEXTS = {"frontend": FRONTEND, "frontend_test": FRONTEND_TEST, "int1": INT1, "int2": INT2}

# Allow the operating point 500 Newton steps and shunt every node with
# 100 TOhm: with the integrators present, gmin stepping can go singular on
# the rhigh devices' inner nodes.
OPERATING_POINT = ".option itl1=500 rshunt=1e14"

# Closed bias loop: the amplifier's offset steps by 1 mV at 100 us, with a
# 1 us edge, and C1 follows it
STEP_START = 100e-6
AMPLIFIER = "xamp vdd 0 pg c1 c2 pg bias_amp"
STEP = """
xamp vdd 0 pg c1 c2_offset pg bias_amp
voffset c2_offset c2 dc 0 pwl(0 0 100u 0 101u 1m)
.option maxord=1
"""


def opened(netlist, cell, device):
    """A copy of the cell whose device takes its gate from a new port LOOP_IN.

    Returns the copy's text, the gate's net, and whether that net had to be
    made a port of the copy (LOOP_RETURN) because it was inside the cell.
    """
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s(.*?)^\.ends[^\n]*", netlist)
    if not match:
        raise SystemExit(f"stability: {cell} is not in the netlist")
    lines = match[0].replace("\n+", " ").splitlines()
    ports = lines[0].split()[2:]
    found = [n for n, line in enumerate(lines) if line.split() and line.split()[0].upper() == device.upper()]
    if len(found) != 1:
        raise SystemExit(f"stability: {cell} has no device {device} to open the loop at")
    words = lines[found[0]].split()
    gate = words[2]
    words[2] = "LOOP_IN"
    lines[found[0]] = " ".join(words)
    inside = gate.upper() not in (port.upper() for port in ports)
    lines[0] = " ".join([".subckt", f"{cell}_open", *ports, "LOOP_IN", *(["LOOP_RETURN"] if inside else [])])
    text = "\n".join(lines[:-1] + [f".ends {cell}_open"])
    if inside:
        text = re.sub(rf"(?m)(?<=\s){re.escape(gate)}(?=\s|$)", "LOOP_RETURN", text)
    return text, gate, inside


def cut_at_port(body, netlist, instance, port, output=True):
    """Move one port of one instance in the bench onto the net loop_return."""
    line = re.search(rf"(?m)^{instance} (.*) (\w+)$", body)
    if not line:
        raise SystemExit(f"stability: the bench has no instance {instance}")
    nodes, cell = line[1].split(), line[2]
    ports = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", netlist)[1].split()
    index = [name.upper() for name in ports].index(port.upper())
    outside = nodes[index]
    nodes[index] = "loop_return"
    body = body.replace(line[0], f"{instance} {' '.join(nodes)} {cell}")
    if output:
        return body, outside, "loop_return", ""
    return body, "loop_return", outside, ""


def cut_at_gate(body, netlist, cell, device):
    """Instantiate an opened copy of the cell in place of the cell."""
    copy, gate, inside = opened(netlist, cell, device)
    instance = re.search(rf"(?m)^(x\w+) (.*) {cell}$", body)
    if not instance:
        raise SystemExit(f"stability: the bench has no {cell}")
    nodes = instance[2].split()
    ports = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", netlist)[1].split()
    if inside:
        driven, extra = "loop_return", "loop_in loop_return"
    else:
        driven, extra = nodes[[port.upper() for port in ports].index(gate.upper())], "loop_in"
    body = body.replace(instance[0], f"{instance[1]} {instance[2]} {extra} {cell}_open")
    return body, "loop_in", driven, copy


def deck(netlist, name):
    kind, context, where, what, start = LOOPS[name]
    body = CONTEXTS[context].replace(".include cells/", f".include {ROOT}/cells/")
    if kind == "gate":
        body, forward, driven, copy = cut_at_gate(body, netlist, where, what)
    else:
        body, forward, driven, copy = cut_at_port(body, netlist, where, what, output=kind == "output")
    lines = [f"* stability bench: {name} loop", f".include {setting('stability', 'SIGNOFF_HEADER')}",
             f".include {setting('stability', 'SIGNOFF_NETLIST')}", copy, body, OPERATING_POINT,
             "* probe: voltage, then current injection",
             f"vprobe {forward} {driven} dc 0 ac 1",
             f"iprobe 0 {driven} dc 0 ac 0",
             ".control", "set num_threads=1",
             f"ac dec 20 {start} 1e9",
             f"let tv = -v({driven})/v({forward})",
             "alter vprobe acmag=0", "alter iprobe acmag=1",
             f"ac dec 20 {start} 1e9",
             "let ix = -i(vprobe)",
             "let ti = -(ix - 1)/ix",
             "let tv_re = real(ac1.tv)", "let tv_im = imag(ac1.tv)",
             "let ti_re = real(ti)", "let ti_im = imag(ti)",
             "set wr_singlescale=false", "set wr_vecnames=false",
             f"wrdata {name}.txt tv_re tv_im ti_re ti_im",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_deck():
    if AMPLIFIER not in FRONTEND:
        raise SystemExit("stability: the front-end context has no bias amplifier to step")
    lines = ["* stability bench: bias loop step", f".include {setting('stability', 'SIGNOFF_HEADER')}",
             f".include {setting('stability', 'SIGNOFF_NETLIST')}", FRONTEND.replace(AMPLIFIER, STEP), OPERATING_POINT,
             ".control", "set num_threads=1",
             "tran 0.1u 600u",
             "if vecmax(time) < 599u", "echo \"error: the transient stopped early\"", "end",
             "set wr_singlescale=false", "set wr_vecnames=false",
             "wrdata bias_step.txt v(c1)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    ngspice(path, folder, "stability")


def main():
    folder = Path(setting("stability", "SIGNOFF_DIR")).resolve()
    netlist = Path(setting("stability", "SIGNOFF_NETLIST")).read_text()
    margins = {}
    for name in LOOPS:
        print(f"stability: {name} loop", flush=True)
        simulate(folder, name, deck(netlist, name))
        try:
            frequency, columns = read_wrdata(folder / f"{name}.txt", ["tv_re", "tv_im", "ti_re", "ti_im"])
            gain = middlebrook(columns["tv_re"] + 1j * columns["tv_im"], columns["ti_re"] + 1j * columns["ti_im"])
            margin, crossing = phase_margin(frequency, gain)
        except MeasureError as error:
            raise SystemExit(f"stability: {name} loop: {error}")
        margins[name] = margin
        print(f"{name}_pm_deg = {margin:.2f}")
        print(f"{name}_crossing_khz = {crossing / 1e3:.3f}")

    # the follower's figure is the worse of the tap's two states, and the
    # bias figure the smaller margin of the two front-end loops
    _, follower = worst({name: margins[name] for name in ("follower_off", "follower_on")}, key=min)
    print(f"follower_pm_deg = {follower:.2f}")
    _, least = worst({"bias_loop": margins["bias_loop"], "bias_loop_on": margins["bias_loop_on"], "follower": follower}, key=min)
    print(f"bias_pm_deg = {least:.2f}")

    # step the closed bias loop's offset and watch C1 follow
    print("stability: bias loop step", flush=True)
    simulate(folder, "bias_step", step_deck())
    try:
        time, columns = read_wrdata(folder / "bias_step.txt", ["c1"])
        overshoot, ring, settle = step_response(time, columns["c1"], STEP_START)
    except MeasureError as error:
        raise SystemExit(f"stability: bias loop step: {error}")
    print(f"bias_step_overshoot_pct = {100 * overshoot:.2f}")
    print(f"bias_step_ring_pct = {100 * ring:.3f}")
    print(f"bias_step_settle_us = {settle * 1e6:.2f}")


if __name__ == "__main__":
    main()
