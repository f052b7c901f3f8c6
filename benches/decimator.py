#!/usr/bin/env python3
"""apptj decimator bench"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import decimator  # noqa: E402

CASES = ROOT / "tests" / "cases"
STREAMS = ["bitstream_mu0p20.txt", "bitstream_mu0p50.txt", "bitstream_mu0p85.txt"]
SOURCES = [ROOT / "rtl" / "decimator.sv", ROOT / "benches" / "decimator_tb.sv"]
FIGURES = ("words", "failures", "unknown_outputs")
TIMEOUT = 600

# reset once more midway through the second conversion of the middle stream
RESET_STREAM = "bitstream_mu0p50.txt"
RESET_AT = decimator.CONVERSION + 5003
RESET_CYCLES = 7


class BenchError(RuntimeError):
    pass


def read_bitstream(path):
    """Bits of a bitstream file: comment lines start with #, every other line holds only 0 and 1."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such bitstream")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if set(line) - {"0", "1"}:
            raise BenchError(f"{path}:{number}: a bitstream line holds only 0 and 1")
        rows.append(np.frombuffer(line.encode(), dtype=np.uint8) - ord("0"))
    if not rows:
        raise BenchError(f"{path}: no bits")
    return np.concatenate(rows).astype(int)


def expected_words(bits, reset_at=0):
    """The model's words, counted afresh from the first bit after each release of reset."""
    if reset_at:
        return np.concatenate([decimator.convert(bits[:reset_at]), decimator.convert(bits[reset_at:])])
    return decimator.convert(bits)


def read_results(text):
    """The testbench's figures, each printed once as 'name = count', and its closing line."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match[1] not in FIGURES:
            continue
        name, value = match[1], match[2]
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} = {value!r} is not a count")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"the testbench printed no {', '.join(missing)}")
    if "testbench: done" not in text:
        raise BenchError("the testbench did not finish")
    return found


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def compile_bench(folder):
    image = folder / "decimator_tb.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), "-s", "decimator_tb"] + [str(source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed:\n{result.stderr.strip()}")
    return image


def simulate(image, folder, name, bits, words, reset_at=0):
    """Run the testbench on one stream and return its figures."""
    bits_file = folder / f"{name}.bits"
    words_file = folder / f"{name}.words"
    bits_file.write_text("\n".join(str(bit) for bit in bits) + "\n")
    words_file.write_text("".join(f"{int(word):07x}\n" for word in words))
    command = [tool("vvp"), "-n", str(image), f"+bits={bits_file}", f"+bit_count={bits.size}",
               f"+words={words_file}", f"+word_count={words.size}"]
    if reset_at:
        command += [f"+reset_at={reset_at}", f"+reset_cycles={RESET_CYCLES}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp stopped with code {result.returncode} on {name}:\n{(result.stdout + result.stderr).strip()[-2000:]}")
    for line in result.stdout.splitlines():
        if line.startswith("testbench:") and line != "testbench: done":
            print(f"  {name}: {line[len('testbench:'):].strip()}")
    figures = read_results(result.stdout)
    if figures["words"] < words.size:
        print(f"  {name}: {words.size - figures['words']} words missing")
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "decimator"))
    folder.mkdir(parents=True, exist_ok=True)

    print("decimator: compiling the testbench")
    image = compile_bench(folder)

    runs = [(Path(stream).stem, read_bitstream(CASES / stream), 0) for stream in STREAMS]
    runs.append(("reset_" + Path(RESET_STREAM).stem, read_bitstream(CASES / RESET_STREAM), RESET_AT))

    failures = unknown_outputs = 0
    for name, bits, reset_at in runs:
        words = expected_words(bits, reset_at)
        if words.size == 0:
            raise BenchError(f"{name} is shorter than one conversion")
        figures = simulate(image, folder, name, bits, words, reset_at)
        failures += figures["failures"]
        unknown_outputs += figures["unknown_outputs"]
        print(f"decimator: {name}, {bits.size} bits, {figures['words']} of {words.size} words, "
              f"{figures['failures']} failing, {figures['unknown_outputs']} unknown outputs")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.TimeoutExpired, ValueError) as error:
        print(f"decimator: {error}", file=sys.stderr)
        sys.exit(1)
