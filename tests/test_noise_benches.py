# ------------------------------------------------------------------------------
# test_noise_benches.py
# Comparator pair copy against the comparator cell
# ------------------------------------------------------------------------------
# benches/noise_comparator.sp copies the StrongARM input pair and tail to take
# their noise at a frozen bias. These tests hold the copies to
# cells/vf_comparator.sp.

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# copy in the bench, device in the cell
COPIES = {"xc1": "xm1", "xc2": "xm2", "xct": "xmt"}


def devices(path):
    """Model and size of every X line, keyed by instance name."""
    table = {}
    for raw in path.read_text().splitlines():
        tokens = raw.split("$")[0].split()
        if not tokens or not tokens[0].lower().startswith("x"):
            continue
        sizes = dict(token.lower().split("=") for token in tokens if "=" in token)
        models = [token for token in tokens[1:] if token.startswith("sky130_fd_pr__")]
        table[tokens[0].lower()] = (models[0] if models else None, sizes)
    return table


@pytest.mark.parametrize("copy, original", COPIES.items())
def test_pair_copy_matches_comparator(copy, original):
    bench = devices(ROOT / "benches" / "noise_comparator.sp")
    cell = devices(ROOT / "cells" / "vf_comparator.sp")
    assert bench[copy] == cell[original]
    assert set(bench[copy][1]) >= {"w", "l", "ad", "as", "pd", "ps"}
