#!/usr/bin/env python3
"""apptj error and noise model bench"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.measure import MeasureError, read_wrdata  # noqa: E402
from benches.simulate import ngspice, setting  # noqa: E402
from model import accuracy, noise, trim  # noqa: E402
from model.frontend import iadc_ratio  # noqa: E402
from model.reading import RATIO  # noqa: E402

# Every sweep runs this grid, first from 125 C down. ngspice solves a sweep's
# first point from scratch, about 2 s with int1 in the loop, and each step
# after it in tens of iterations. From either end a few samples in a hundred
# found no first point or the zero-current state, or int1's offset jumped, and
# never the same samples, so a sweep that fails from 125 C down runs again
# from -40 C up. Steps of 8.25 C left jumps in 3 of 120 runs. 27 C falls
# between grid points, so the trim reads it from the cubic through the four
# nearest. The tap's reading ends at 27 C on a grid of its own.
START_C, STOP_C, STEP_C = -40.0, 125.0, 4.125
TEMPS = START_C + STEP_C * np.arange(round((STOP_C - START_C) / STEP_C) + 1)
TAP_STEPS = 10

# The trim that the design uses. The alpha trim alone leaves the PTAT shift
# of VBE between crossed resistor and HBT corners, 3.2 C at worst.
DESIGN_TRIM = "vbe"

CORNERS = ("typ", "bcs", "wcs")
SEGMENT = "rhigh w=2u l=36u b=0 m=1"
R1_SEGMENTS = 4
QA_UNITS = 14
QB_UNITS = 2
BAND_HZ = 25
LIMITS = {"dvbe": 0.01, "vbe": 0.3, "offset": 0.02, "bend": 1e-4}

SWEEP = {"vbe": "v(nb)", "dvbe": "v(xcore.e1)", "vg": "v(vg)", "v1": "v(v1)",
         "iptat": "i(vr1)", "iadc": "i(vdac)", "ictat": "i(vint1)"}
UNITS = {"vbe_b": "v(qb_bi)", "base_b": "i(vqb_base)", "vbe_a": "v(qa_bi)", "base_a": "i(vqa_base)", "iptat": "i(vseg)"}
INSTANCES = {"xcore": "core", "xamp": "bias_amp", "xstart": "startup", "xdac": "dac", "xint1": "int1", "xtap": "vbe_tap"}
TAP = {"nb": "v(nb)", "port": "v(tvbe)"}


def front_end(bs):
    """The front end with the DAC and int1 holding VG, IADC into VG while BS is high."""
    return [
        "* supply, BS through 10 kOhm, RST low",
        "vdd vdd 0 {vdd}", bs, "rbs bs_drive bs 10k", "vrst rst 0 0",
        "* front end as in cells/frontend.spice, R1's low end through an ammeter",
        "xcore vdd 0 pg pc nb c1 c2 db iadc c2 r1n core", "vr1 r1n 0 0",
        "xamp vdd 0 pg c1 c2 pg bias_amp", "xstart vdd 0 pg startup",
        "* DAC and int1 meet at VG, each through an ammeter. The bench resistor",
        "* closes int1 at DC beside Cint1 and makes no noise of its own.",
        "xdac vdd 0 iadc bs vg_dac dac", "vdac vg_dac vg 0",
        "xint1 vdd 0 pg pc nb vg_int1 v1 rst int1", "vint1 vg vg_int1 0",
        "rbench v1 vg 200k noisy=0",
        "* VBE tap off, its port on the trim's 10 GOhm meter",
        "vtest test 0 0", "xtap vdd 0 nb test tvbe vbe_tap", "rmeter tvbe 0 10g noisy=0",
        "* Shunt every node with 100 TOhm: without it gmin stepping went singular",
        "* at -40 C, as in the headroom bench. Go straight to gmin stepping, because",
        "* the plain Newton start never converged here and cost 500 iterations a sweep.",
        "* Solve to a reltol of 1e-5 with 10 fS of gmin. At 1e-4 and 1 pS single points",
        "* of a sweep came out up to 0.9 mV off in VG while their neighbours agreed to",
        "* microvolts, and either setting alone left jumps of 0.2 mV to 0.6 mV.",
        ".option rshunt=1e14 noopiter reltol=1e-5 gmin=1e-14"]


def tap_grid(down):
    """Temperatures of the tap's sweep, which ends at the trim's 27 C."""
    return np.linspace(trim.TRIM_C, STOP_C, TAP_STEPS + 1) if down else np.linspace(START_C, trim.TRIM_C, TAP_STEPS + 1)


def sweep_deck(header, netlist, supply, down, tap=False):
    """One sweep over temperature at one supply, from 125 C down or from -40 C up.

    With tap, the tap is on, as in the trim, and the sweep ends at 27 C.
    """
    columns, grid = (TAP, tap_grid(down)) if tap else (SWEEP, TEMPS)
    first, last = (grid[-1], grid[0]) if down else (grid[0], grid[-1])
    step = grid[1] - grid[0]
    vectors = " ".join(columns.values())
    name = "tap" if tap else f"sweep_{supply}"
    lines = ["* model bench: front end and int1 over temperature", f".include {header}", f".include {netlist}",
             *front_end("ebs bs_drive 0 vdd 0 1"), ".control", "set num_threads=1", f"save {vectors}",
             f"alter vdd dc = {supply}"]
    if tap:
        lines.append(f"alter vtest dc = {supply}")
    return lines + [f"dc temp {first:.12g} {last:.12g} {-step if down else step:.12g}", f"wrdata {name}.txt {vectors}",
                    "rusage totiter", ".endc", ".end"]


def noise_deck(header, netlist):
    """.noise at 27 C: each device's part up to 25 Hz, then the spectrum with BS high and with BS low.

    A test current into VG is the input, so the input noise is the current
    noise at the summing node. KLU breaks .noise, so the deck asks for Sparse.
    """
    return ["* model bench: noise of the front end and int1 at 27 C", f".include {header}", f".include {netlist}",
            *front_end("vbs bs_drive 0 {vdd}"), "itest 0 vg dc 0 ac 1", ".option sparse",
            ".control", "set num_threads=1", "option temp=27",
            f"noise v(v1) itest dec 10 {noise.LOWEST_HZ} {BAND_HZ} 1", "print all > contributions.txt",
            "noise v(v1) itest dec 10 0.1 200k", "setplot noise3", "wrdata noise_high.txt inoise_spectrum",
            "alter vbs dc = 0", "noise v(v1) itest dec 10 0.1 200k", "setplot noise5",
            "wrdata noise_low.txt inoise_spectrum", ".endc", ".end"]


def paired_header(text, res, hbt):
    """The run's header with the kit's own resistor and HBT sections of one pairing, without mismatch.

    The units deck holds no MOS, capacitor or diode, so it leaves out their
    sections, which took most of its run time.
    """
    out, found = [], {"RES": 0, "HBT": 0}
    for line in text.splitlines():
        kind = re.match(r"(?i)\.lib\s+\S*corner(RES|HBT)\.lib\s", line)
        if kind:
            kind = kind[1].upper()
            out.append(re.sub(r"\S+\s*$", f"res_{res}" if kind == "RES" else f"hbt_{hbt}", line))
            found[kind] += 1
        elif not re.match(r"(?i)\.(lib|include)\s", line):
            out.append(line)
    if found != {"RES": 1, "HBT": 1}:
        raise SystemExit(f"model: the header has {found['RES']} resistor and {found['HBT']} HBT sections, not one each")
    return out


def unit_deck(header_text, res, hbt, temps, dvbe):
    """One R1 segment at dVBE/4, one QB unit at half and one QA unit at a fourteenth of its current."""
    table = ", ".join(f"{temp:.6g}, {volts / R1_SEGMENTS:.9g}" for temp, volts in zip(temps, dvbe))
    lines = [f"* model bench: units under res_{res} and hbt_{hbt}", *paired_header(header_text, res, hbt),
             "* this sample's dVBE over temperature across one R1 segment",
             f"bseg top 0 v = pwl(temper, {table})", f"xseg top seg 0 {SEGMENT}", "vseg seg 0 0",
             "* each collector 0.6 V above its base, the base through an ammeter"]
    for unit, share in (("qb", QB_UNITS), ("qa", QA_UNITS)):
        lines += [f"f{unit} 0 {unit}_c vseg {1 / share:.12g}", f"v{unit}_cb {unit}_c {unit}_b 0.6",
                  f"v{unit}_base {unit}_b {unit}_bi 0", f"x{unit} {unit}_c {unit}_bi 0 0 npn13G2 Nx=1 selft=0"]
    lines += [".control", "set num_threads=1", f"dc temp {STOP_C} {START_C} {-STEP_C}",
              f"wrdata units_{res}_{hbt}.txt {' '.join(UNITS.values())}", ".endc", ".end"]
    return lines


def read_table(path, columns, grid):
    """Columns of a wrdata table over a sweep in either direction, which must be the given grid."""
    try:
        rows = Path(path).read_text().split("\n")
        descending = float(rows[0].split()[0]) > float(rows[-2].split()[0])
    except (OSError, IndexError, ValueError):
        descending = False
    try:
        scale, values = read_wrdata(path, list(columns.values()), descending)
    except MeasureError as error:
        raise SystemExit(f"model: {error}")
    if scale.size != grid.size or not np.allclose(scale, grid, atol=1e-6):
        raise SystemExit(f"model: {Path(path).name} has {scale.size} points, not the {grid.size} of the sweep")
    return {name: values[vector] for name, vector in columns.items()}


def check_running(table, supply):
    """Refuse a zero-current state, int1 out of regulation, or a jump in int1's offset, at any temperature."""
    faults = []
    offset = table["vg"] - table["vbe"]
    if np.any(table["dvbe"] < LIMITS["dvbe"]) or np.any(table["vbe"] < LIMITS["vbe"]):
        faults.append("the core carries no current")
    if np.any(np.abs(offset) > LIMITS["offset"]):
        faults.append("int1 does not hold VG at NB")
    if np.any(np.abs(np.diff(offset, 2)) > LIMITS["bend"]):
        faults.append("int1's offset jumps between grid points")
    if faults:
        raise SystemExit(f"model: at {supply} V {' and '.join(faults)}")


def rhigh_paths(netlist_text):
    """Every rhigh device of the bench's blocks whose ends differ, as ngspice names it in .noise."""
    paths = []
    for instance, cell in INSTANCES.items():
        body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", netlist_text)
        if not body:
            raise SystemExit(f"model: {cell} is not in the netlist")
        for line in body[0].replace("\n+", " ").splitlines():
            words = line.split()
            if len(words) > 4 and words[0][0] in "Xx" and words[4].lower() == "rhigh" and words[1] != words[2]:
                paths.append(f"n.{instance}.{words[0]}.nr1".lower())
    return paths


def contributions(path):
    """The total and each device's integrated output noise from ngspice's noise summary."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise SystemExit(f"model: no noise summary {path}")
    total = re.findall(r"(?m)^onoise_total = (\S+)$", text)
    found = dict(re.findall(r"(?m)^onoise_total_(\S+) = (\S+)$", text))
    if len(total) != 1 or not found:
        raise SystemExit(f"model: {path} holds no noise summary")
    try:
        total, found = float(total[0]), {name: float(value) for name, value in found.items()}
    except ValueError:
        raise SystemExit(f"model: {path} holds a value that is not a number")

    # keep the devices, not their parts (MODEL_flicker, qnpn13g2_ic and so on)
    devices = {name: value for name, value in found.items()
               if not any(name.startswith(other + "_") for other in found if other != name)}
    return total, devices


def figure(name, value, digits=5):
    if not np.isfinite(value):
        raise SystemExit(f"model: {name} is not finite")
    print(f"{name} = {value:.{digits}g}")


def errors_by_pairing(sweeps, shifts, supply, mode):
    """Errors of every pairing, and the worst of all as (pairing, supply, temperature, value)."""
    found = accuracy.over_pairings(sweeps, shifts, supply, mode)
    points = {pairing: accuracy.worst_point(TEMPS, result[0]) for pairing, result in found.items()}
    pairing, _ = accuracy.worst({pairing: point[1] for pairing, point in points.items()})
    (supply, temp), value = points[pairing]
    return found, (pairing, supply, temp, value)


def solved(folder, header, netlist, supply, tap, check):
    """One sweep, from 125 C down and, if that fails, from -40 C up. Returns what check gives and the CPU seconds."""
    name, cpu = ("tap" if tap else f"sweep_{supply}"), 0.0
    for down in (True, False):
        deck = folder / f"{name}_{'down' if down else 'up'}.sp"
        deck.write_text("\n".join(sweep_deck(header, netlist, supply, down, tap)) + "\n")
        (folder / f"{name}.txt").unlink(missing_ok=True)
        try:
            cpu += ngspice(deck, folder, "model")[1]
            return check(folder / f"{name}.txt"), cpu
        except SystemExit as error:
            if not down:
                raise
            print(f"model: {name} failed from 125 C down ({error}); sweeping it from -40 C up", flush=True)


def sweep_front_end(folder, header, netlist, supplies, own_supply):
    """Tables of the front end over temperature at each supply, the tap's drop at 27 C, and the CPU seconds."""
    tables, cpu = {}, 0.0
    for supply in supplies:
        tables[supply], seconds = solved(folder, header, netlist, supply, False,
                                         lambda path, supply=supply: running_table(path, supply))
        cpu += seconds
    drop, seconds = solved(folder, header, netlist, own_supply, True, tap_drop)
    return tables, drop, cpu + seconds


def running_table(path, supply):
    table = read_table(path, SWEEP, TEMPS)
    check_running(table, supply)
    return table


def tap_drop(path):
    """How far the port reads below NB with the tap on at 27 C, the end of the tap's sweep either way."""
    for down in (True, False):
        grid = tap_grid(down)
        try:
            table = read_table(path, TAP, grid)
        except SystemExit:
            if not down:
                raise
            continue
        at27 = int(np.argmin(np.abs(grid - trim.TRIM_C)))
        drop = table["nb"][at27] - table["port"][at27]
        if not 0 <= drop < 1e-3:
            raise SystemExit(f"model: the port reads {drop * 1e3:.3f} mV below NB with the tap on")
        return drop


def sweep_units(folder, header, dvbe):
    """Tables of the QB and QA units under every pairing of resistor and HBT corners, and the CPU seconds."""
    header_text, units, cpu = header.read_text(), {}, 0.0
    for res in CORNERS:
        for hbt in CORNERS:
            deck = folder / f"units_{res}_{hbt}.sp"
            deck.write_text("\n".join(unit_deck(header_text, res, hbt, TEMPS, dvbe)) + "\n")
            cpu += ngspice(deck, folder, "model")[1]
            units[(res, hbt)] = read_table(folder / f"units_{res}_{hbt}.txt", UNITS, TEMPS)
    return units, cpu


def shifts_and_betas(units, own):
    """Each pairing's VBE shift against the corner's own pairing, and beta of the QA and QB units."""
    base = units[own]
    shifts = {pairing: table["vbe_b"] - base["vbe_b"] for pairing, table in units.items()}
    beta_a = (base["iptat"] / QA_UNITS - base["base_a"]) / base["base_a"]
    beta_b = (base["iptat"] / QB_UNITS - base["base_b"]) / base["base_b"]
    return shifts, beta_a, beta_b


def accuracy_figures(sweeps, shifts, own_supply, beta_a, beta_b):
    """Temperature error in both trims and without beta compensation, bitstream range and supply sensitivity."""
    found = {mode: errors_by_pairing(sweeps, shifts, own_supply, mode) for mode in trim.MODES}
    worst = {mode: result[1] for mode, result in found.items()}
    uncompensated = {supply: sweep.uncompensated(beta_a, beta_b) for supply, sweep in sweeps.items()}
    worst["uncompensated"] = errors_by_pairing(uncompensated, shifts, own_supply, DESIGN_TRIM)[1]
    for mode, (pairing, supply, temp, value) in worst.items():
        print(f"model: {mode} worst {value:+.3f} C at res_{pairing[0]} with hbt_{pairing[1]}, {temp:g} C, {supply:g} V")
    print(f"model: the design trims with {DESIGN_TRIM}; temp_error_c is that trim's figure")
    figure("temp_error_c", abs(worst[DESIGN_TRIM][3]), 4)
    figure("temp_error_alpha_c", abs(worst["alpha"][3]), 4)
    figure("temp_error_vbe_c", abs(worst["vbe"][3]), 4)
    figure("temp_error_uncompensated_c", abs(worst["uncompensated"][3]), 4)

    # take the range over every pairing
    mu = accuracy.mu_by_pairing(sweeps, shifts)
    figure("mu_min", float(np.min(mu)), 5)
    figure("mu_max", float(np.max(mu)), 5)

    # compare the supplies after the design's trim
    sensitivity = {pairing: accuracy.supply_sensitivity(TEMPS, result[0])
                   for pairing, result in found[DESIGN_TRIM][0].items()}
    pairing, _ = accuracy.worst({pairing: found[1] for pairing, found in sensitivity.items()})
    temp, value = sensitivity[pairing]
    print(f"model: supply sensitivity worst at res_{pairing[0]} with hbt_{pairing[1]}, {temp:g} C")
    figure("supply_sensitivity_c_per_v", abs(value), 4)


def resolution(folder, header, netlist, at27, drop):
    """Noise of mu from .noise at 27 C, 100 conversions through the modulator and sinc2, and the figure in mK."""
    deck = folder / "noise.sp"
    deck.write_text("\n".join(noise_deck(header, netlist)) + "\n")
    cpu = ngspice(deck, folder, "model")[1]

    # check that every resistor makes noise, and name the largest parts
    total, devices = contributions(folder / "contributions.txt")
    silent = [path for path in rhigh_paths(netlist.read_text()) if devices.get(path, 0.0) <= 0]
    if silent:
        raise SystemExit(f"model: {len(silent)} rhigh devices make no noise in .noise, such as {silent[0]}")
    for name, value in sorted(devices.items(), key=lambda item: -item[1])[:6]:
        print(f"model: {name} gives {100 * value**2 / total**2:.1f} % of the noise power "
              f"from {noise.LOWEST_HZ:g} Hz to {BAND_HZ} Hz, BS high")

    # shape a sequence of mu from both spectra
    freq, density, mu27 = mu_spectrum(folder, at27)
    deviation = noise.shaped(freq, density, noise.CONVERSIONS * noise.decimator.CONVERSION)

    # convert with and without it
    sigma = noise.sigma(noise.conversions(mu27, deviation))
    quantisation = noise.sigma(noise.conversions(mu27))
    figure("sigma_mu", sigma, 4)
    figure("sigma_mu_quantisation", quantisation, 4)
    figure("resolution_mk", sigma * reading_slope_c(at27, drop) * 1e3, 4)
    return cpu


def mu_spectrum(folder, at27):
    """Frequencies and the density of mu from the two .noise spectra at 27 C, and mu there."""
    try:
        freq, high = read_wrdata(folder / "noise_high.txt", ["inoise_spectrum"])
        freq_low, low = read_wrdata(folder / "noise_low.txt", ["inoise_spectrum"])
    except MeasureError as error:
        raise SystemExit(f"model: {error}")
    if freq.size != freq_low.size or not np.allclose(freq, freq_low):
        raise SystemExit("model: the two .noise runs have different frequencies")
    mu27 = at27["ictat"] / at27["iadc"]
    return freq, noise.mu_density(high["inoise_spectrum"], low["inoise_spectrum"], at27["iadc"], mu27), mu27


def reading_slope_c(at27, drop):
    """How far the reading moves for a unit change of mu at 27 C, after the design's trim."""
    x27 = RATIO * at27["ictat"] / at27["iadc"]
    offset, alpha = trim.trim(x27, DESIGN_TRIM, at27["vbe"] - drop)
    return abs(RATIO * trim.slope_c(x27 - offset, alpha))


def main():
    folder = Path(setting("model", "SIGNOFF_DIR")).resolve()
    header = Path(setting("model", "SIGNOFF_HEADER")).resolve()
    netlist = Path(setting("model", "SIGNOFF_NETLIST")).resolve()
    own_supply = float(setting("model", "SIGNOFF_VDD"))
    supplies = sorted({float(setting("model", "SIGNOFF_VDD_MIN")), float(setting("model", "SIGNOFF_VDD_MAX"))})
    own = (setting("model", "SIGNOFF_RES"), setting("model", "SIGNOFF_HBT"))
    if own_supply not in supplies or len(supplies) != 2:
        raise SystemExit(f"model: the corner's supply {own_supply} V must be vdd_min or vdd_max")
    if any(corner not in CORNERS for corner in own):
        raise SystemExit(f"model: unknown resistor or HBT corner {own}")

    # sweep the front end
    print(f"model: front end over {START_C:g} to {STOP_C:g} C at {supplies[0]:g} V and {supplies[1]:g} V", flush=True)
    tables, drop, cpu = sweep_front_end(folder, header, netlist, supplies, own_supply)
    sweeps = {supply: accuracy.Sweep(TEMPS, table["vbe"], table["dvbe"], table["ictat"], table["iadc"], drop)
              for supply, table in tables.items()}

    # sweep the units of every pairing
    print("model: QB and QA units under every pairing of resistor and HBT corners", flush=True)
    units, seconds = sweep_units(folder, header, tables[own_supply]["dvbe"])
    cpu += seconds
    shifts, beta_a, beta_b = shifts_and_betas(units, own)

    # judge the trimmed reading
    accuracy_figures(sweeps, shifts, own_supply, beta_a, beta_b)

    # report the operating point at 27 C
    table = tables[own_supply]
    at27 = {name: accuracy.at(TEMPS, values, trim.TRIM_C) for name, values in table.items()}
    figure("vbe_27_v", at27["vbe"], 7)
    figure("vbe_read_27_v", at27["vbe"] - drop, 7)
    figure("dvbe_27_mv", at27["dvbe"] * 1e3, 6)
    figure("int1_offset_27_mv", (at27["vg"] - at27["vbe"]) * 1e3, 4)
    figure("mu_27", at27["ictat"] / at27["iadc"], 6)
    figure("iadc_error_125_pct", (table["iadc"][-1] / table["iptat"][-1] - 1) * 100, 4)
    figure("beta_a_27", accuracy.at(TEMPS, beta_a, trim.TRIM_C), 4)
    figure("beta_b_27", accuracy.at(TEMPS, beta_b, trim.TRIM_C), 4)
    figure("beta_residual_125_pct", (iadc_ratio(beta_a[-1], beta_b[-1]) - 1) * 100, 3)
    figure("vbe_shift_max_mv", max(abs(shift).max() for shift in shifts.values()) * 1e3, 4)

    # estimate the resolution in nominal runs
    if not os.environ.get("SIGNOFF_SEED"):
        print("model: .noise at 27 C with BS high and low; resolution is an estimate from .noise", flush=True)
        cpu += resolution(folder, header, netlist, at27, drop)
    else:
        print("model: no .noise in a mismatch sample; the resolution row holds at the nominal run")

    cpu += sum(os.times()[:2])
    figure("model_cpu_s", cpu, 3)


if __name__ == "__main__":
    main()
