#!/usr/bin/env python3
"""apptj datasheet curves"""

import argparse
import io
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.model import (CORNERS, DESIGN_TRIM, TEMPS, UNITS, errors_by_pairing, mu_spectrum,  # noqa: E402
                           read_table, reading_slope_c, running_table, shifts_and_betas, tap_drop)
from model import accuracy, noise, trim  # noqa: E402

LIMITS_FILE = ROOT / "signoff" / "apptj.limits.toml"
NOMINAL = ("typical", "slow", "fast")
SAMPLES = 40
CONVERSION_MS = (10, 20, 40, 80)
STRETCH_LIMIT_C = 0.5
MU_LIMITS = (0.2, 0.85)
RESOLUTION_LIMIT_MK = 10
SIZE_IN, DPI = (6.0, 4.0), 100


def fail(message):
    raise SystemExit(f"plots: {message}")


def shown(path):
    """A path as the project names it, or whole when it lies outside the project."""
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def corners():
    """Supply, supplies and own resistor and HBT pairing of each locked corner."""
    try:
        found = {corner["name"]: corner for corner in tomllib.loads(LIMITS_FILE.read_text())["corner"]}
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        fail(f"cannot read the corners of {LIMITS_FILE}: {error}")
    settings = {}
    for name in NOMINAL:
        if name not in found:
            fail(f"{LIMITS_FILE.name} has no corner {name}")
        corner = found[name]
        supplies = sorted({float(corner["params"]["vdd_min"]), float(corner["params"]["vdd_max"])})
        own = (corner.get("res", "typ"), corner.get("hbt", "typ"))
        if float(corner["vdd"]) not in supplies or any(part not in CORNERS for part in own):
            fail(f"corner {name} has a supply or a pairing that the model bench refuses")
        settings[name] = (float(corner["vdd"]), supplies, own)
    return settings


class Run:
    """One run folder of the model bench: its sweeps, pairings and beta."""

    def __init__(self, folder, supply, supplies, own):
        if not folder.is_dir():
            fail(f"no run folder {folder}")
        self.folder, self.supply, self.own = folder, supply, own
        try:
            self.read(supplies)
        except SystemExit as error:
            fail(f"{folder}: {error}")

    def read(self, supplies):
        folder, own = self.folder, self.own
        drop = tap_drop(folder / "tap.txt")

        # read the sweeps at both supplies
        self.tables = {level: running_table(folder / f"sweep_{level}.txt", level) for level in supplies}
        self.sweeps = {level: accuracy.Sweep(TEMPS, table["vbe"], table["dvbe"], table["ictat"], table["iadc"], drop)
                       for level, table in self.tables.items()}
        self.drop = drop

        # read the units of every pairing
        units = {(res, hbt): read_table(folder / f"units_{res}_{hbt}.txt", UNITS, TEMPS)
                 for res in CORNERS for hbt in CORNERS}
        self.shifts, self.beta_a, self.beta_b = shifts_and_betas(units, own)

    def errors(self, compensated=True):
        """Errors of every pairing after the design's trim, by supply."""
        sweeps = self.sweeps if compensated else {
            level: sweep.uncompensated(self.beta_a, self.beta_b) for level, sweep in self.sweeps.items()}
        return {pairing: result[0] for pairing, result in
                accuracy.over_pairings(sweeps, self.shifts, self.supply, DESIGN_TRIM).items()}

    def worst(self):
        """The pairing, supply and value of the worst error after the design's trim."""
        pairing, level, _, value = errors_by_pairing(self.sweeps, self.shifts, self.supply, DESIGN_TRIM)[1]
        return pairing, level, value

    def mu(self):
        """mu at the own supply for the own pairing, and its range over every pairing and supply."""
        own = self.sweeps[self.supply].mu
        every = accuracy.mu_by_pairing(self.sweeps, self.shifts)
        return own, every.min(axis=0), every.max(axis=0)


def label(pairing):
    return f"{pairing[0]} R, {pairing[1]} HBT"


def finish(figure, path, run_name):
    figure.text(0.01, 0.01, f"Model on the extracted core, model bench runs in {run_name}", fontsize=7, color="0.3")
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)

    # keep the pictures small: a palette of 256 colours loses nothing visible in line plots
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(256).save(path, optimize=True)
    print(f"plots: wrote {shown(path)} ({path.stat().st_size // 1024} kB)", flush=True)


def limit_lines(axis, limit, style=":", colour="0.5"):
    for value in (-limit, limit):
        axis.axhline(value, linestyle=style, color=colour, linewidth=0.8)


def plot_errors(name, nominal, out, run_name):
    """Error of every pairing at the own supply, with and without beta compensation."""
    figure, axes = plt.subplots(1, 2, figsize=SIZE_IN, sharey=True)
    colours = plt.cm.tab10(np.linspace(0, 0.9, len(nominal.shifts)))
    for axis, compensated in zip(axes, (True, False)):
        for colour, (pairing, by_supply) in zip(colours, nominal.errors(compensated).items()):
            axis.plot(TEMPS, by_supply[nominal.supply], color=colour, linewidth=1, label=label(pairing))
        limit_lines(axis, STRETCH_LIMIT_C)
        axis.set_title("with beta compensation" if compensated else "without beta compensation", fontsize=9)
        axis.set_xlabel("temperature (C)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    axes[0].set_ylabel(f"error after the trim (C), {nominal.supply:g} V", fontsize=8)
    axes[1].legend(fontsize=6, ncol=1, loc="best")
    figure.suptitle(f"Temperature error, {name} corner, every resistor and HBT pairing", fontsize=10)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    finish(figure, out / f"error_{name}.png", run_name)


def plot_mu(nominals, out, run_name):
    """mu of each corner for its own pairing, with the range over every pairing and supply."""
    figure, axis = plt.subplots(figsize=SIZE_IN)
    for (name, nominal), colour in zip(nominals.items(), ("tab:green", "tab:blue", "tab:red")):
        own, low, high = nominal.mu()
        axis.plot(TEMPS, own, color=colour, linewidth=1.2, label=f"{name}, {nominal.supply:g} V")
        axis.fill_between(TEMPS, low, high, color=colour, alpha=0.15, linewidth=0)
    for value in MU_LIMITS:
        axis.axhline(value, linestyle=":", color="0.5", linewidth=0.8)
    axis.set_xlabel("temperature (C)", fontsize=8)
    axis.set_ylabel("mu = ICTAT/IADC", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Bitstream average, own pairing (line) and every pairing and supply (band)", fontsize=9)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    finish(figure, out / "mu.png", run_name)


def plot_samples(samples, expected, out, run_name):
    """Every sample's error curve that holds its worst point, at each corner."""
    figure, axes = plt.subplots(1, len(samples), figsize=SIZE_IN, sharey=True)
    for axis, (name, runs) in zip(axes, samples.items()):
        for sample in runs:
            pairing, level, _ = sample.worst()
            axis.plot(TEMPS, sample.errors()[pairing][level], color="tab:blue", linewidth=0.5)
        limit_lines(axis, STRETCH_LIMIT_C)
        axis.set_title(f"{name}, {len(runs)} of {expected} samples", fontsize=9)
        axis.set_xlabel("temperature (C)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    axes[0].set_ylabel("error after the trim (C)", fontsize=8)
    figure.suptitle("Mismatch samples, each at its worst pairing and supply", fontsize=10)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    finish(figure, out / "samples.png", run_name)


def resolution(nominal):
    """sigma of 100 conversions in mK for each conversion time, with and without the circuit noise."""
    at27 = {name: accuracy.at(TEMPS, values, trim.TRIM_C) for name, values in nominal.tables[nominal.supply].items()}
    try:
        freq, density, mu27 = mu_spectrum(nominal.folder, at27)
    except SystemExit as error:
        fail(str(error))
    slope_mk = reading_slope_c(at27, nominal.drop) * 1e3

    # run the modulator and a sinc2 of two equal stages for each length
    found = {}
    for length in CONVERSION_MS:
        stage = round(length * 1e-3 * noise.CLOCK_HZ / 2)
        cycles = noise.CONVERSIONS * 2 * stage
        deviation = noise.shaped(freq, density, cycles)
        found[length] = tuple(noise.sigma(noise.conversions(mu27, circuit, stage=stage)) * slope_mk
                              for circuit in (deviation, None))
        print(f"plots: {length} ms conversions, sigma {found[length][0]:.2f} mK, "
              f"quantisation alone {found[length][1]:.2g} mK", flush=True)
    return found


def plot_resolution(found, out, run_name):
    figure, axis = plt.subplots(figsize=SIZE_IN)
    lengths = np.array(CONVERSION_MS)
    axis.loglog(lengths, [found[length][0] for length in CONVERSION_MS], "o-", color="tab:blue",
                label="circuit noise and quantisation")
    axis.loglog(lengths, [found[length][1] for length in CONVERSION_MS], "s--", color="tab:gray",
                label="quantisation alone")
    axis.axhline(RESOLUTION_LIMIT_MK, linestyle=":", color="tab:red", linewidth=0.8, label="limit, 10 mK at 40 ms")
    for length in CONVERSION_MS:
        axis.annotate(f"{found[length][0]:.1f}", (length, found[length][0]), textcoords="offset points",
                      xytext=(4, 4), fontsize=7)
    axis.set_xlim(lengths[0] * 0.8, lengths[-1] * 1.4)
    axis.set_xticks(lengths, [str(length) for length in CONVERSION_MS])
    axis.minorticks_off()
    axis.set_xlabel("conversion time (ms), sinc2 of two equal stages", fontsize=8)
    axis.set_ylabel("sigma of 100 conversions (mK)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(linewidth=0.3, which="both")
    axis.legend(fontsize=7)
    axis.set_title("Resolution at 27 C, typical corner, estimated from .noise", fontsize=9)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    finish(figure, out / "resolution.png", run_name)


def refusal(folder):
    """The bench's own error for a run that it stopped, or None for a run that gave its figures."""
    try:
        lines = [line for line in (folder / "command.log").read_text().splitlines() if line.strip()]
    except OSError:
        fail(f"no command log in {folder}")
    if any(line.startswith("model_cpu_s = ") for line in lines):
        return None
    if not lines or not lines[-1].startswith("model: "):
        fail(f"{folder / 'command.log'} neither ends in figures nor in an error of the bench")
    return lines[-1]


def sample_numbers(model, name):
    """The sample numbers of a corner, which must run from 1 without a gap."""
    numbers = sorted(int(match[1]) for path in model.iterdir()
                     if (match := re.fullmatch(rf"{name}_sample_(\d+)", path.name)))
    if numbers != list(range(1, len(numbers) + 1)):
        fail(f"the samples of {name} in {model} are not numbered 1 to {len(numbers)} without a gap")
    return numbers


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="the --out folder of a signoff sim of the model bench")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples expected at each corner")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    runs = arguments.runs.resolve()
    model = runs / "spec" / "model"
    if not model.is_dir():
        fail(f"no model bench runs in {model}")
    run_name = shown(runs)
    settings = corners()

    # read the nominal runs and the samples of each corner
    nominals, samples, refused = {}, {}, []
    for name, (supply, supplies, own) in settings.items():
        print(f"plots: reading {name} from {model}", flush=True)
        if refusal(model / name):
            fail(f"the nominal run of {name} stopped: {refusal(model / name)}")
        nominals[name] = Run(model / name, supply, supplies, own)
        numbers = sample_numbers(model, name)
        if len(numbers) != arguments.samples:
            fail(f"{name} has {len(numbers)} samples, not {arguments.samples}")
        samples[name] = []
        for number in numbers:
            folder = model / f"{name}_sample_{number}"
            reason = refusal(folder)
            if reason:
                print(f"plots: {folder.name} stopped in the bench and is left out: {reason}", flush=True)
                refused.append(folder.name)
            else:
                samples[name].append(Run(folder, supply, supplies, own))

    # report the worst sample of each corner
    for name, runs_of_corner in samples.items():
        worst = [abs(sample.worst()[2]) for sample in runs_of_corner]
        index = int(np.argmax(worst))
        print(f"plots: {name} worst {worst[index]:.3f} C in {runs_of_corner[index].folder.name}, "
              f"{sum(value > STRETCH_LIMIT_C for value in worst)} samples above {STRETCH_LIMIT_C} C; "
              f"nominal {abs(nominals[name].worst()[2]):.3f} C", flush=True)

    # draw the curves
    arguments.out.mkdir(parents=True, exist_ok=True)
    for name, nominal in nominals.items():
        plot_errors(name, nominal, arguments.out, run_name)
    plot_mu(nominals, arguments.out, run_name)
    plot_samples(samples, arguments.samples, arguments.out, run_name)
    plot_resolution(resolution(nominals["typical"]), arguments.out, run_name)

    # stop with an error if the bench stopped in any sample
    if refused:
        fail(f"the curves leave out {len(refused)} samples that stopped in the bench: {', '.join(refused)}")


if __name__ == "__main__":
    main()
