"""ngspice runs of the command benches"""

import os
import re
import subprocess
from pathlib import Path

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
