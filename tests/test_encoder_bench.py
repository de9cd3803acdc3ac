# ------------------------------------------------------------------------------
# test_encoder_bench.py
# Figures of the encoder testbench logs
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import encoder_bench  # noqa: E402
from eda import ToolError  # noqa: E402

LOG = """mismatch at 16667 ps (model): code 101, expected 3, t 000111, i_ua -40.00
checks = 860
failures = 2
benches/vf_encoder_tb.sv:201: $finish called at 2866667240 (1fs)
"""


def test_known_answer():
    assert encoder_bench.bench_figure(LOG, "failures") == 2


def test_zero_is_a_count():
    assert encoder_bench.bench_figure(LOG.replace("failures = 2", "failures = 0"), "failures") == 0


def test_bench_that_checked_nothing():
    with pytest.raises(ToolError):
        encoder_bench.bench_figure(LOG.replace("checks = 860", "checks = 0"), "failures")


@pytest.mark.parametrize("line", ["checks", "failures"])
def test_missing_line(line):
    text = "\n".join(row for row in LOG.splitlines() if not row.startswith(line))
    with pytest.raises(ToolError):
        encoder_bench.bench_figure(text, "failures")


@pytest.mark.parametrize("value", ["", "x", "-1", "2.5", "2 3"])
def test_garbled_value(value):
    with pytest.raises(ToolError):
        encoder_bench.bench_figure(LOG.replace("failures = 2", f"failures = {value}"), "failures")


def test_repeated_line():
    with pytest.raises(ToolError):
        encoder_bench.bench_figure(LOG + "failures = 0\n", "failures")
