#!/usr/bin/env python3
"""Bitstreams for the decimator bench"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import decimator, modulator  # noqa: E402

LEVELS = {"0p20": 0.20, "0p50": 0.50, "0p85": 0.85}
CONVERSIONS = 3
SEED = 2024

# Assumed front-end noise: white, 3e-4 rms of mu in each clock cycle
NOISE = 3e-4


def bitstream(mu, cycles, rng, loop=modulator.Loop()):
    """Decisions of the model loop with its own noise sample on mu in every cycle."""
    levels = mu + NOISE * rng.standard_normal(cycles)
    return modulator.run(levels, cycles, loop, modulator.Start(phase=loop.delay)).bits


def main():
    rng = np.random.default_rng(SEED)
    for name, mu in LEVELS.items():
        bits = bitstream(mu, CONVERSIONS * decimator.CONVERSION, rng)
        path = ROOT / "tests" / "cases" / f"bitstream_mu{name}.txt"
        lines = [f"# written by tests/cases/make_bitstreams.py: mu {mu}, noise {NOISE} rms a cycle, seed {SEED}"]
        for block in bits.reshape(CONVERSIONS, decimator.CONVERSION):
            lines.append("".join(str(bit) for bit in block))
        path.write_text("\n".join(lines) + "\n")
        print(f"bitstreams: wrote {path.relative_to(ROOT)}, average {bits.mean():.5f}")


if __name__ == "__main__":
    main()
