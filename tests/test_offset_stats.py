# ------------------------------------------------------------------------------
# test_offset_stats.py
# Mean and sigma of the offsets bench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import offset_stats  # noqa: E402


def write_run(root, corner, rows):
    for index, row in enumerate(rows, start=1):
        folder = root / "offsets" / f"{corner}_sample_{index}"
        folder.mkdir(parents=True)
        lines = ["No. of Data Rows : 1", "c1 = -2.5e+01"]
        lines += [f"t{k}_ua = {value:.10e}" for k, value in enumerate(row, start=1)]
        lines.append(f"error_max_ua = {max(abs(value) for value in row):.10e}")
        (folder / "run.log").write_text("\n".join(lines) + "\n")
    return root


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_mean_and_sigma(tmp_path):
    rows = [[1.0, -2.0, 0.5, 0.0, 3.0, -1.0],
            [3.0, -2.0, 1.5, 0.0, 1.0, -3.0],
            [2.0, -2.0, 1.0, 0.0, 2.0, -2.0]]
    run = write_run(tmp_path, "tt", rows)
    table = offset_stats.statistics(offset_stats.collect(run, "tt"))
    assert table["t1_ua"] == pytest.approx((2.0, 1.0))
    assert table["t2_ua"] == pytest.approx((-2.0, 0.0))
    assert table["t3_ua"] == pytest.approx((1.0, 0.5))
    assert table["t5_ua"] == pytest.approx((2.0, 1.0))
    assert table["t6_ua"] == pytest.approx((-2.0, 1.0))
    assert table["error_max_ua"] == pytest.approx((8 / 3, 3 ** -0.5))


def test_corner_is_kept_apart(tmp_path):
    write_run(tmp_path, "tt", [[0.0] * 6, [0.0] * 6])
    write_run(tmp_path / "other", "ss_cold", [[4.0] * 6, [2.0] * 6])
    table = offset_stats.statistics(offset_stats.collect(tmp_path / "other", "ss_cold"))
    assert table["t4_ua"] == pytest.approx((3.0, 2 ** 0.5))


def test_printed_table(tmp_path, capsys):
    write_run(tmp_path, "tt", [[1.0] * 6, [-1.0] * 6])
    assert offset_stats.main([str(tmp_path), "--corner", "tt"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "tt, 2 samples"
    assert lines[2].split() == ["t1_ua", "0.000", "1.414"]


# ------------------------------------------------------------------------------
# Refused input
# ------------------------------------------------------------------------------

def test_missing_run(tmp_path, capsys):
    assert offset_stats.main([str(tmp_path / "none"), "--corner", "tt"]) == 1
    assert "fewer than two" in capsys.readouterr().err


def test_missing_figure(tmp_path, capsys):
    run = write_run(tmp_path, "tt", [[1.0] * 6, [2.0] * 6])
    log = run / "offsets" / "tt_sample_2" / "run.log"
    log.write_text(log.read_text().replace("t3_ua", "t3_xx"))
    assert offset_stats.main([str(run), "--corner", "tt"]) == 1
    assert "no t3_ua" in capsys.readouterr().err


def test_garbled_value(tmp_path, capsys):
    run = write_run(tmp_path, "tt", [[1.0] * 6, [2.0] * 6])
    log = run / "offsets" / "tt_sample_1" / "run.log"
    log.write_text(log.read_text().replace("t5_ua = 1.0", "t5_ua = x1.0"))
    assert offset_stats.main([str(run), "--corner", "tt"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_log(tmp_path, capsys):
    run = write_run(tmp_path, "tt", [[1.0] * 6, [2.0] * 6])
    (run / "offsets" / "tt_sample_2" / "run.log").unlink()
    assert offset_stats.main([str(run), "--corner", "tt"]) == 1
    assert "run.log" in capsys.readouterr().err
