#!/usr/bin/env python3
"""apptj decimator through the stock OpenROAD flow"""

import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
RESULTS = WORK / "results" / PLATFORM / "decimator" / "base"
REPORTS = WORK / "reports" / PLATFORM / "decimator" / "base"
THREADS = 2
TIMEOUT = 3600
CORNER_LIBS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


class FlowError(RuntimeError):
    pass


def route_violations(text):
    """Markers in the detailed router's report, one 'violation type' line each."""
    markers = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type:"):
            markers += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise FlowError(f"route report line {number} is not a marker: {line[:60]!r}")
    return markers


def drc_markers(text):
    """Items in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC report is not a report database: {error}") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise FlowError("DRC report has no items section")
    return len(root.find("items").findall("item"))


def worst_slack(text, check):
    """The worst slack that slack.tcl printed after 'setup:' or 'hold:', in ns."""
    match = re.search(rf"^{check}:\s*\n\s*worst slack(?: max| min)?\s+(\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise FlowError(f"no worst {check} slack in the timing report")
    try:
        value = float(match[1])
    except ValueError:
        raise FlowError(f"worst {check} slack {match[1]!r} is not a number") from None
    if not abs(value) < 1e6:
        raise FlowError(f"worst {check} slack {match[1]!r} is not a finite time")
    return value


def worst_of(corners):
    """The corner with the least slack, and that slack, from {corner: slack}."""
    if not corners:
        raise FlowError("no corner was timed")
    corner = min(corners, key=corners.get)
    return corner, corners[corner]


def run(command, log, environment=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=ROOT,
                                env=environment, timeout=TIMEOUT)
    if result.returncode != 0:
        tail = "\n".join(Path(log).read_text().splitlines()[-20:])
        raise FlowError(f"{command[0]} stopped with code {result.returncode}, see {log}:\n{tail}")


def read(path):
    if not Path(path).is_file():
        raise FlowError(f"{path}: no such report")
    return Path(path).read_text()


def main():
    for name in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(name) is None:
            raise FlowError(f"{name} is not installed")
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    pdk_root = Path(os.environ.get("PDK_ROOT", ""))
    if not (flow_home / "Makefile").is_file() or not (flow_home / "platforms" / PLATFORM).is_dir():
        raise FlowError("FLOW_HOME does not hold the stock flow with the ihp-sg13g2 platform")
    deck = pdk_root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    if not deck.is_file():
        raise FlowError(f"{deck}: the kit's DRC runner is missing")

    # start from nothing, so that every report is this run's
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    print(f"flow: synthesis to routed GDS in {WORK.relative_to(ROOT)}", flush=True)
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}",
         f"NUM_CORES={THREADS}", "finish"], WORK / "make.log")
    gds = RESULTS / "6_final.gds"
    if not gds.is_file():
        raise FlowError(f"{gds}: the flow wrote no GDS")

    # detailed router and the kit's KLayout deck, density aside
    routed = route_violations(read(REPORTS / "5_route_drc.rpt"))
    print(f"flow: {routed} detailed-routing violations", flush=True)
    print("flow: KLayout DRC of the routed GDS on one thread", flush=True)
    drc_folder = WORK / "drc"
    command = [sys.executable, str(deck), f"--path={gds}", "--topcell=decimator", f"--run_dir={drc_folder}",
               "--mp=1", "--density_thr=1", "--no_density"]
    with open(WORK / "drc.log", "w") as stream:
        subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=ROOT, timeout=TIMEOUT)

    # The runner exits non-zero on markers too, so judge it by its logs and its merged report
    for deck_log, finished in (("main", "run for tables 'main' completed"), ("sg13g2_maximal", "run for maximum ruleSet completed")):
        if finished not in read(drc_folder / f"6_final_decimator_{deck_log}.log"):
            raise FlowError(f"the {deck_log} DRC deck did not finish, see {drc_folder}")
    drc = drc_markers(read(drc_folder / "6_final_decimator_full.lyrdb"))
    print(f"flow: {drc} KLayout DRC markers (main and extra rules)", flush=True)

    # time each corner on its own, on the extracted wiring
    setup, hold = {}, {}
    for corner, library in CORNER_LIBS.items():
        environment = dict(os.environ, CORNER_LIB=str(flow_home / "platforms" / PLATFORM / "lib" / library),
                           RESULTS=str(RESULTS), DECIMATOR_SDC=str(FLOW / "decimator.sdc"))
        log = WORK / f"slack_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(FLOW / "slack.tcl")],
            log, environment)
        text = read(log)
        setup[corner], hold[corner] = worst_slack(text, "setup"), worst_slack(text, "hold")
        size = re.search(r"^block: (.*)$", text, re.MULTILINE)
        if size is None:
            raise FlowError(f"{log}: no size of the block")
        if corner == "slow":
            print(f"flow: {size[1]}", flush=True)
        print(f"flow: {corner}, worst setup slack {setup[corner]:.3f} ns, worst hold slack {hold[corner]:.3f} ns", flush=True)

    print(f"route_violations = {routed + drc}")
    print(f"setup_slack_ns = {worst_of(setup)[1]:.4f}")
    print(f"hold_slack_ns = {worst_of(hold)[1]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
