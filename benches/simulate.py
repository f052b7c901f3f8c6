"""ngspice runs of the command benches"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Transient settings with their maximum step. Second-order Gear with a loose
# truncation-error bound runs the clocked cycles; first-order Gear takes the
# power-up and any period that ngspice gave up, because the NPNs stall the
# second-order formula near zero current. The reference bounds the truncation
# error at ngspice's default and the step at 20 ns. Every node has 1 fF.
SOLVERS = {"power_up": (".option maxord=1 cshunt=1e-15 trtol=20", "200n"),
           "bridge": (".option maxord=1 cshunt=1e-15 trtol=20", "200n"),
           "run": (".option cshunt=1e-15 trtol=20", "200n"),
           "reference": (".option cshunt=1e-15 trtol=7", "20n")}
FAILED = re.compile(r"(?im)^\s*error|simulation interrupted|timestep too small|no such vector")


def setting(bench, name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{bench}: {name} is not set; run this bench through signoff")
    return value


def run_settings(bench):
    """The run folder, header, netlist, supply and core supply that signoff passes to a command bench."""
    folder = Path(setting(bench, "SIGNOFF_DIR")).resolve()
    header = Path(setting(bench, "SIGNOFF_HEADER")).resolve()
    netlist = Path(setting(bench, "SIGNOFF_NETLIST")).resolve()
    return folder, header, netlist, float(setting(bench, "SIGNOFF_VDD")), float(setting(bench, "SIGNOFF_VDD_CORE"))


STOPPED = re.compile(r"Timestep too small; time = (\S+),")


def ngspice(deck, folder, bench, stops=False):
    """Run one deck on one thread. Returns the log and the CPU seconds.

    Any error stops the bench. With stops, a transient that ngspice gives up
    ('timestep too small') is returned instead, with the time it reached, as
    (log, seconds, time); a clean run then returns None as that time.
    """
    deck, folder = Path(deck), Path(folder)
    log = folder / (deck.stem + ".log")
    started = os.times()
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    finished = os.times()
    text = done.stdout + done.stderr
    log.write_text(text)
    cpu = (finished.children_user - started.children_user) + (finished.children_system - started.children_system)
    stopped = STOPPED.search(text)
    if stops and stopped:
        return text, cpu, float(stopped[1])
    if done.returncode != 0 or FAILED.search(text):
        raise SystemExit(f"{bench}: ngspice failed on {deck.name}; see {log}")
    return (text, cpu, None) if stops else (text, cpu)


def clock_and_reset(start, first_edge, release, period, edge):
    """The sources of CLK_N and RST_N as seen from a stretch that starts at the given time.

    CLKL rises at first_edge and every period after it, and a later stretch
    starts a quarter period in. RSTL falls at the release.
    """
    if start < first_edge:
        lines = [f"vclk clk_n 0 pulse({{vdd_core}} 0 {first_edge - start:.9g} {edge} {edge} {period / 2 - edge} {period})"]
    else:
        lines = [f"vclk clk_n 0 pulse(0 {{vdd_core}} {period / 4:.9g} {edge} {edge} {period / 2 - edge} {period})"]
    if start < release:
        lines.append(f"vrst rst_n 0 pwl(0 0 {release - start:.9g} 0 {release - start + edge:.9g} {{vdd_core}})")
    elif start == release:
        lines.append(f"vrst rst_n 0 pwl(0 0 {edge} {{vdd_core}})")
    else:
        lines.append("vrst rst_n 0 {vdd_core}")
    return lines


def quiet_before(moment, first_edge, period):
    """The last moment in the middle of PH1 at least a quarter period before the given one."""
    cycles = np.floor((moment - first_edge) / period - 0.5)
    return first_edge + (cycles + 0.25) * period


def printed(text, name, bench):
    """The one value that a deck printed as 'name = value'."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise SystemExit(f"{bench}: expected one value of {name}, found {len(found)}")
    return float(found[0])


def subckt_nets(netlist_text, cell):
    """Ports and inner nets of one subcircuit of a netlist, each in order of first use."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", netlist_text)
    if not body:
        raise ValueError(f"{cell} is not in the netlist")
    lines = body[0].replace("\n+", " ").splitlines()
    ports = [word.upper() for word in lines[0].split()[2:] if "=" not in word]
    inner = []
    for line in lines[1:]:
        words = line.split()
        if not words or words[0][0] not in "XxMmCcRr":
            continue
        pins = [word for word in words[1:] if "=" not in word][:-1]
        for net in pins:
            if net.upper() not in ports and net.upper() not in inner and net != "0":
                inner.append(net.upper())
    return ports, inner


def read_raw(path, bench):
    """Names and values of an ngspice binary raw file."""
    data = Path(path).read_bytes()
    split = data.find(b"Binary:\n")
    if split < 0:
        raise SystemExit(f"{bench}: {path} is not a binary raw file")
    head = data[:split].decode(errors="replace").splitlines()
    count = int(next(line for line in head if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in head if line.startswith("No. Points:")).split(":")[1])
    first = head.index("Variables:") + 1
    names = [head[first + k].split("\t")[2] for k in range(count)]
    body = data[split + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise SystemExit(f"{bench}: {path} ends early")
    return names, np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)


def stretch(folder, bench, number, circuit, start, stop, solver, state, saved):
    """One ngspice run from a saved state: its table in absolute time, its CPU seconds and where it stopped, if it did.

    It saves the named vectors, or every one of them.
    """
    options, step = SOLVERS[solver]
    lines = [*circuit, options]
    lines += [".save all"] if saved is None else [f".save {' '.join(saved[k:k + 20])}" for k in range(0, len(saved), 20)]
    lines += [f".ic {name}={volts:.10g}" for name, volts in state.items()]
    lines += [".control", "set num_threads=1",
              f"tran 20n {stop - start:.9g} 0 {step}{'' if state else ' uic'}",
              "rusage all", f"write stretch{number}.raw", ".endc", ".end"]
    deck = Path(folder) / f"stretch{number}.sp"
    deck.write_text("\n".join(lines) + "\n")
    _, cpu, stopped = ngspice(deck, folder, bench, stops=True)
    raw = Path(folder) / f"stretch{number}.raw"
    names, table = read_raw(raw, bench)
    raw.unlink()
    if "time" not in names or len(table) < 2:
        raise SystemExit(f"{bench}: stretch {number} saved no time points")
    table = table.copy()
    table[:, names.index("time")] += start
    return names, table, cpu, None if stopped is None else start + stopped


def cut(names, table, moment):
    """The rows up to a moment, the last one interpolated at it."""
    time = table[:, names.index("time")]
    row = np.array([np.interp(moment, time, table[:, column]) for column in range(table.shape[1])])
    return np.vstack([table[time < moment], row])


def stretches(folder, bench, plan, circuit, keep, driven, quiet_before, period, single=False, max_stops=100):
    """A transient run as stretches, each started from every node voltage at the end of the one before.

    plan lists (end, solver) after a start at 0 s, and circuit(start) gives the
    deck's lines for a stretch that starts then, up to its options. A stretch
    that ngspice gives up is cut at the last quiet moment before the stop, the
    next period is rerun from there with first-order Gear, and the stretch goes
    on; each stop is printed. With single, the whole plan is one run and a stop
    fails it. Returns the kept vectors (time first), the CPU seconds and the stops.
    """
    names, pieces, state, saved = None, [], {}, list(keep) if single else None
    cpu, stops, number, moment = 0.0, 0, 0, 0.0

    def collect(names, table):
        missing = [name for name in keep if name not in names]
        if missing:
            raise SystemExit(f"{bench}: the transient saved no {', '.join(missing)}")
        return table[:, [names.index(name) for name in ["time", *keep]]]

    def nodes(names, table):
        return {name: float(table[-1, column]) for column, name in enumerate(names)
                if name.startswith("v(") and "#" not in name and name[2:-1] not in driven}

    for target, solver in plan:
        while target - moment > 1e-12:
            names, table, seconds, stopped = stretch(folder, bench, number, circuit(moment), moment, target,
                                                     solver, state, saved)
            cpu, number, end = cpu + seconds, number + 1, target
            if stopped is not None:
                stops += 1
                if single or solver == "power_up" or stops > max_stops:
                    raise SystemExit(f"{bench}: ngspice stopped at {stopped:.6g} s ({stops} stops)")
                end = max(quiet_before(stopped), moment)
                print(f"{bench}: stop {stops} at {stopped:.6g} s; rerun from {end:.6g} s "
                      f"for one period with first-order Gear", flush=True)
                table = cut(names, table, end)
            pieces.append(collect(names, table)[1 if pieces else 0:])
            state, moment = nodes(names, table), end
            saved = saved or sorted(set(keep) | set(state))
            if stopped is None:
                continue

            # rerun the stopped period with first-order Gear
            bridge = min(end + period, target)
            names, table, seconds, again = stretch(folder, bench, number, circuit(end), end, bridge, "bridge",
                                                   state, saved)
            cpu, number = cpu + seconds, number + 1
            if again is not None:
                raise SystemExit(f"{bench}: ngspice stopped again at {again:.6g} s with first-order Gear")
            pieces.append(collect(names, table)[1:])
            state, moment = nodes(names, table), bridge
    return np.concatenate(pieces), cpu, stops
