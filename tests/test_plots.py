"""Inputs of the datasheet's curves"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from benches import model as bench

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "plots.py"
spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

TYPICAL = (1.8, [1.8, 2.2], ("typ", "typ"))


def test_finished_run_is_not_refused(tmp_path):
    (tmp_path / "command.log").write_text("model: front end over -40 to 125 C\ntemp_error_c = 0.07\nmodel_cpu_s = 27.6\n")
    assert plots.refusal(tmp_path) is None


def test_stopped_run_gives_the_bench_error(tmp_path):
    (tmp_path / "command.log").write_text("model: front end over -40 to 125 C\nmodel: ngspice failed on sweep.sp\n")
    assert plots.refusal(tmp_path) == "model: ngspice failed on sweep.sp"


def test_cut_log_fails(tmp_path):
    (tmp_path / "command.log").write_text("temp_error_c = 0.07\n")
    with pytest.raises(SystemExit):
        plots.refusal(tmp_path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        plots.refusal(tmp_path)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="no run folder"):
        plots.Run(tmp_path / "typical", *TYPICAL)


def test_missing_tap_reading_fails(tmp_path):
    with pytest.raises(SystemExit, match="tap.txt"):
        plots.Run(tmp_path, *TYPICAL)


def test_garbled_sweep_fails(tmp_path):
    grid = np.linspace(27, 125, bench.TAP_STEPS + 1)[::-1]
    (tmp_path / "tap.txt").write_text("".join(f"{temp:.6e} 6.29e-01 {temp:.6e} 6.2885e-01\n" for temp in grid))
    rows = [" ".join(f"{temp:.6e} 0.5" for _ in bench.SWEEP) for temp in bench.TEMPS[::-1]]
    rows[4] = "1.0 nan x"
    for supply in TYPICAL[1]:
        (tmp_path / f"sweep_{supply}.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(SystemExit, match="sweep_1.8.txt"):
        plots.Run(tmp_path, *TYPICAL)


def test_gapped_sample_numbers_fail(tmp_path):
    for number in (1, 2, 4):
        (tmp_path / f"slow_sample_{number}").mkdir()
    with pytest.raises(SystemExit, match="without a gap"):
        plots.sample_numbers(tmp_path, "slow")
    assert np.array_equal(plots.sample_numbers(tmp_path, "typical"), [])
