# ------------------------------------------------------------------------------
# test_run_log.py
# Figures read from ngspice and command logs
# ------------------------------------------------------------------------------

import pytest

from measure.run_log import RunLogError, read_figures


def log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def test_each_figure_is_read_and_the_last_one_counts(tmp_path):
    path = log(tmp_path, "zin_max_ohm = 7.1e+01\nnoise\nzin_max_ohm = 5.056200e+01\n"
                         "lag_ns = 0.81\n")
    figures = read_figures(path, ["zin_max_ohm", "lag_ns"])
    assert figures == {"zin_max_ohm": pytest.approx(50.562), "lag_ns": pytest.approx(0.81)}


def test_unprinted_figure_fails(tmp_path):
    with pytest.raises(RunLogError, match="no zin_max_ohm"):
        read_figures(log(tmp_path, "zinp = 3\n"), ["zin_max_ohm"])


@pytest.mark.parametrize("value, words", [("abc", "not a number"), ("nan", "not finite")])
def test_garbled_figure_fails(tmp_path, value, words):
    with pytest.raises(RunLogError, match=words):
        read_figures(log(tmp_path, f"zin_max_ohm = {value}\n"), ["zin_max_ohm"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(RunLogError):
        read_figures(tmp_path / "none.log", ["zin_max_ohm"])
