"""Decimator bench tests"""

import numpy as np
import pytest

from benches.decimator import BenchError, expected_words, read_bitstream, read_results
from model import decimator

GOOD = "testbench: word 1 is 5 against 6\nwords = 3\nfailures = 1\nunknown_outputs = 0\ntestbench: done\n"


def test_results_read_back():
    assert read_results(GOOD) == {"words": 3, "failures": 1, "unknown_outputs": 0}


def test_results_need_every_figure():
    with pytest.raises(BenchError, match="unknown_outputs"):
        read_results(GOOD.replace("unknown_outputs = 0\n", ""))


def test_results_need_the_closing_line():
    with pytest.raises(BenchError, match="finish"):
        read_results(GOOD.replace("testbench: done\n", ""))


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 1.5"])
def test_garbled_count_fails(line):
    with pytest.raises(BenchError):
        read_results(GOOD.replace("failures = 1", line))


def test_figure_printed_twice_fails():
    with pytest.raises(BenchError, match="twice"):
        read_results(GOOD + "failures = 0\n")


def test_bitstream_lines_join(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("# written by a test\n0110\n1000\n")
    assert read_bitstream(path).tolist() == [0, 1, 1, 0, 1, 0, 0, 0]


@pytest.mark.parametrize("text", ["# header only\n", "01201\n", "0 1 1\n"])
def test_bad_bitstream_fails(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_bitstream(path)


def test_missing_bitstream_fails(tmp_path):
    with pytest.raises(BenchError):
        read_bitstream(tmp_path / "none.txt")


def test_words_restart_after_reset():
    bits = np.zeros(3 * decimator.CONVERSION, dtype=int)
    bits[100] = 1                        # weight 101 in the conversion before the reset
    bits[decimator.CONVERSION + 50] = 1  # 40 bits after the release, weight 41
    words = expected_words(bits, reset_at=decimator.CONVERSION + 10)
    assert words.tolist() == [101, 41]


def test_words_without_reset():
    bits = np.zeros(2 * decimator.CONVERSION, dtype=int)
    bits[decimator.CONVERSION + 6399] = 1
    assert expected_words(bits).tolist() == [0, 6400]
