# ------------------------------------------------------------------------------
# test_vmid_table.py
# vmid table of synthetic runs
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

from test_measure_record import VDD
from test_measure_vmid import vmid_table, write_table

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import vmid_table as script  # noqa: E402


def write_run(spec, folder, residue, level=0.0, **params):
    folder = spec / "vmid" / folder
    folder.mkdir(parents=True)
    lines = [".temp 125", f".param vdd={VDD}"] + [f".param {name}={value}"
                                                  for name, value in params.items()]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    table = vmid_table(0.3e-12, -0.7e-12, residue=residue)
    table["v(vmid)"] = table["v(vmid)"] + level
    write_table(folder / "vmid.txt", table)


def rows(capsys):
    return [line.split() for line in capsys.readouterr().out.splitlines()
            if line.startswith("ff_hot")]


def test_settled_only_within_a_millivolt(tmp_path, capsys):
    write_run(tmp_path, "ff_hot", 0.0004)
    write_run(tmp_path, "ff_hot_rsource_200", 0.0016, rsource=200)
    assert script.main([str(tmp_path), "--runs", "2"]) == 0
    found = rows(capsys)
    assert [(row[3], row[-1]) for row in found] == [("50", "yes"), ("200", "no")]
    assert float(found[0][-4]) == 0.4 and float(found[1][-4]) == 1.6


def test_level_far_from_half_supply_is_not_settled(tmp_path, capsys):
    write_run(tmp_path, "ff_hot_rsource_1000", 0.0002, level=-0.5, rsource=1000)
    assert script.main([str(tmp_path), "--runs", "1"]) == 0
    row, = rows(capsys)
    assert float(row[5]) < -400 and row[-1] == "no"


def test_missing_run_fails(tmp_path, capsys):
    write_run(tmp_path, "ff_hot", 0.0004)
    assert script.main([str(tmp_path), "--runs", "2"]) == 1
    assert "1 settings of bench vmid, 2 expected" in capsys.readouterr().err
