# ------------------------------------------------------------------------------
# test_model_bench.py
# Deck assembly, printed figures and lag of the model bench
# ------------------------------------------------------------------------------

import math

import pytest

from model import bench


def bench_error(function, *arguments):
    with pytest.raises(bench.BenchError) as caught:
        function(*arguments)
    return str(caught.value)


# ------------------------------------------------------------------------------
# Lag
# ------------------------------------------------------------------------------

def test_guess_is_the_delay_past_the_window_middle():
    assert bench.lag_guess(1.526, 1.6667) == pytest.approx(0.6927, abs=1e-4)
    assert bench.lag_guess(0.5, 1.6667) == bench.MINIMUM_LAG_NS


@pytest.mark.parametrize("lead", [-0.1, 0.0, 1.6667, 2.5])
def test_lead_outside_the_window_fails(lead):
    assert "outside" in bench_error(bench.lag_guess, lead, 1.6667)


def fake_model(monkeypatch, lead_of_lag):
    runs = []

    def model_lead(folder, parameters, center):
        runs.append(parameters["LAG_NS"])
        return lead_of_lag(parameters["LAG_NS"])

    monkeypatch.setattr(bench, "model_lead", model_lead)
    return runs


@pytest.mark.parametrize("target", [1.2, 1.526])
def test_fit_finds_the_lag_of_a_known_lead(monkeypatch, target):
    fake_model(monkeypatch, lambda lag: 0.8333 + 1.2 * lag - 0.3 * lag ** 2)
    lag, error = bench.fit_lag("unused", {"LAG_NS": 0.3}, target, 5.0)
    assert 0.8333 + 1.2 * lag - 0.3 * lag ** 2 == pytest.approx(target, abs=0.010)
    assert abs(error) <= 0.010


def test_first_step_on_the_model_slope_lands_at_once(monkeypatch):
    runs = fake_model(monkeypatch, lambda lag: 1.04 + bench.LEAD_SLOPE * lag)
    lag, error = bench.fit_lag("unused", {"LAG_NS": 0.59}, 1.04 + bench.LEAD_SLOPE * 0.65, 5.0)
    assert lag == pytest.approx(0.65, abs=1e-6)
    assert len(runs) == 2


def test_lead_beyond_reach_gets_the_longest_lag(monkeypatch):
    fake_model(monkeypatch, lambda lag: min(1.4, 0.8333 + lag))
    lag, error = bench.fit_lag("unused", {"LAG_NS": 0.7}, 1.526, 5.0)
    assert lag == pytest.approx(bench.MAXIMUM_LAG_NS, abs=0.01)
    assert error == pytest.approx(1.4 - 1.526, abs=1e-6)


def test_lead_between_two_steps_of_the_model_reports_its_miss(monkeypatch):
    runs = fake_model(monkeypatch, lambda lag: 1.0 if lag < 0.7 else 1.6)
    lag, error = bench.fit_lag("unused", {"LAG_NS": 0.5}, 1.35, 5.0)
    assert 0.7 <= lag <= bench.MAXIMUM_LAG_NS
    assert error == pytest.approx(0.25, abs=1e-6)
    assert len(runs) <= bench.LAG_ITERATIONS + 1


def test_lead_past_the_model_peak_gets_the_peak(monkeypatch):
    fake_model(monkeypatch, lambda lag: 1.65 - 0.2 * (lag - 1.4) ** 2)
    lag, error = bench.fit_lag("unused", {"LAG_NS": 0.8}, 1.658, 5.0)
    assert lag == pytest.approx(1.4, abs=0.15)
    assert error == pytest.approx(-0.008, abs=0.005)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def project(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "cells" / "listed.sp").write_text(".subckt listed a b\n.ends\n")
    (tmp_path / "cells" / "upper.sp").write_text(".subckt upper a\nX1 a 0 listed\n.ends\n")
    (tmp_path / "benches" / "fixture.sp").write_text("R1 a 0 1k\n.include drive.sp\n")
    (tmp_path / "benches" / "drive.sp").write_text("V1 a 0 1\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt listed a b\nR1 a b 1\n.ends\n")
    return netlist


def test_listed_cells_are_dropped_and_others_inlined(tmp_path):
    netlist = project(tmp_path)
    deck = tmp_path / "benches" / "probe.sp"
    deck.write_text("probe bench\n.include ../cells/listed.sp\n.include ../cells/upper.sp\n"
                    ".include fixture.sp\n.end\n")
    lines = bench.assemble(deck, "/h/header.spice", netlist).splitlines()
    assert lines[:3] == ["probe bench", ".include /h/header.spice", f".include {netlist}"]
    assert lines[3:] == [".subckt upper a", "X1 a 0 listed", ".ends", "R1 a 0 1k",
                         "V1 a 0 1", ".end"]


def test_missing_include_fails(tmp_path):
    netlist = project(tmp_path)
    deck = tmp_path / "benches" / "probe.sp"
    deck.write_text("probe bench\n.include nothing.sp\n.end\n")
    assert "cannot be included" in bench_error(bench.assemble, deck, "h", netlist)


def test_parameter_replaces_its_own_line(tmp_path):
    netlist = project(tmp_path)
    deck = tmp_path / "benches" / "probe.sp"
    deck.write_text("probe bench\n.param center = 5\n.param centered = 1\n.end\n")
    lines = bench.assemble(deck, "h", netlist, {"center": -1.25}).splitlines()
    assert lines[3:5] == [".param center = -1.25", ".param centered = 1"]


def test_parameter_without_its_line_fails(tmp_path):
    netlist = project(tmp_path)
    deck = tmp_path / "benches" / "probe.sp"
    deck.write_text("probe bench\n.param middle = 5\n.end\n")
    assert "0 .param lines" in bench_error(bench.assemble, deck, "h", netlist, {"center": 1})


def test_missing_netlist_fails(tmp_path):
    project(tmp_path)
    deck = tmp_path / "benches" / "probe.sp"
    deck.write_text("probe bench\n.end\n")
    assert "cannot be read" in bench_error(bench.assemble, deck, "h", tmp_path / "none")
