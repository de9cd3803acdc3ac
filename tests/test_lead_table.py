# ------------------------------------------------------------------------------
# test_lead_table.py
# Lead table of synthetic sampling runs
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

from test_measure_record import VDD, record_text
from test_measure_sampling import sweep_table as t4_sweep
from test_measure_sampling_outer import sweep_table as outer_sweep

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import lead_table  # noqa: E402


def write_run(spec, bench, folder, table, **params):
    folder = spec / bench / folder
    folder.mkdir(parents=True)
    lines = [".temp 27", f".param vdd={VDD}"] + [f".param {name}={value}"
                                                 for name, value in params.items()]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    (folder / f"{bench}.txt").write_text(record_text(table))


def write_corner(spec, t6_lead, t1_lead, sides=(1, -1)):
    write_run(spec, "sampling", "tt", t4_sweep(1.42e-9, 1.62e-9))
    if 1 in sides:
        write_run(spec, "sampling_outer", "tt_side_1", outer_sweep(t6_lead), side=1)
    if -1 in sides:
        write_run(spec, "sampling_outer", "tt_side_-1", outer_sweep(t1_lead, side=-1), side=-1)


def run_table(spec, *runs):
    return lead_table.main(["--t4", str(spec), "--outer", str(spec), "--runs", *runs])


def table_row(capsys):
    rows = [line for line in capsys.readouterr().out.splitlines() if line.startswith("tt")]
    assert len(rows) == 1
    return [float(cell) for cell in rows[0].split()[3:]]


def test_t6_largest(tmp_path, capsys):
    write_corner(tmp_path, 4.52e-9, 2.12e-9)
    assert run_table(tmp_path, "1", "2") == 0
    t4, t6, t1, spread = table_row(capsys)
    assert (t4, t6, t1) == (pytest.approx(1.525, abs=0.03), pytest.approx(4.55, abs=0.011),
                            pytest.approx(2.15, abs=0.011))
    assert spread == pytest.approx(t6 - t4, abs=0.002)


def test_t1_largest(tmp_path, capsys):
    write_corner(tmp_path, 2.12e-9, 5.32e-9)
    assert run_table(tmp_path, "1", "2") == 0
    t4, t6, t1, spread = table_row(capsys)
    assert (t6, t1) == (pytest.approx(2.15, abs=0.011), pytest.approx(5.35, abs=0.011))
    assert spread == pytest.approx(t1 - t4, abs=0.002)


def test_missing_side_fails(tmp_path, capsys):
    write_corner(tmp_path, 4.52e-9, 2.12e-9, sides=(1,))
    assert run_table(tmp_path, "1", "1") == 1
    assert "no t1 lead" in capsys.readouterr().err


def test_fewer_runs_than_asked_fails(tmp_path, capsys):
    write_corner(tmp_path, 4.52e-9, 2.12e-9)
    assert run_table(tmp_path, "1", "4") == 1
    assert "2 settings of bench sampling_outer, 4 expected" in capsys.readouterr().err


def test_outer_runs_in_their_own_folder(tmp_path, capsys):
    write_run(tmp_path / "t4", "sampling", "tt", t4_sweep(1.42e-9, 1.62e-9))
    write_run(tmp_path / "outer", "sampling_outer", "tt_side_1", outer_sweep(4.52e-9), side=1)
    write_run(tmp_path / "outer", "sampling_outer", "tt_side_-1", outer_sweep(2.12e-9, side=-1),
              side=-1)
    assert lead_table.main(["--t4", str(tmp_path / "t4"), "--outer", str(tmp_path / "outer"),
                            "--runs", "1", "2"]) == 0
    assert table_row(capsys)[1] == pytest.approx(4.55, abs=0.011)
