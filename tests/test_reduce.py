# ------------------------------------------------------------------------------
# test_reduce.py
# Finger merging of the extracted core
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import reduce  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def netlist(*lines):
    return "\n".join(["* test", ".subckt core a b c vdd vss", *lines, ".ends"]) + "\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(fields):
    return dict(item.split("=") for item in fields[6:])


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_two_fingers_merge_with_mult():
    text, counts = reduce.reduce_netlist(netlist(
        f"X1 a b vss vss {NFET} ad=1 pd=4 as=2 ps=6 w=2 l=0.5",
        f"X2 a b vss vss {NFET} ad=3 pd=8 as=2 ps=6 w=2 l=0.5"))
    (device,) = devices(text)
    values = params(device)
    assert device[1:6] == ["a", "b", "vss", "vss", NFET]
    assert values["m"] == "2" and values["mult"] == "2"
    assert float(values["ad"]) == pytest.approx(2.0)
    assert float(values["pd"]) == pytest.approx(6.0)
    assert counts == (2, 1, 0)


def test_swapped_finger_keeps_its_junctions():
    # the second finger has drain and source the other way round
    text, _ = reduce.reduce_netlist(netlist(
        f"X1 a b c vss {NFET} ad=1 pd=4 as=5 ps=12 w=2 l=0.5",
        f"X2 c b a vss {NFET} ad=7 pd=16 as=3 ps=8 w=2 l=0.5"))
    (device,) = devices(text)
    values = params(device)
    assert device[1] == "a" and device[3] == "c"
    assert float(values["ad"]) == pytest.approx(2.0)
    assert float(values["as"]) == pytest.approx(6.0)
    assert float(values["ps"]) == pytest.approx(14.0)


def test_existing_multiplier_counts():
    text, _ = reduce.reduce_netlist(netlist(
        f"X1 a b vss vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.5 m=3",
        f"X2 a b vss vss {NFET} ad=5 pd=4 as=1 ps=4 w=2 l=0.5"))
    (device,) = devices(text)
    values = params(device)
    assert values["m"] == "4"
    assert float(values["ad"]) == pytest.approx(2.0)


def test_unlike_devices_stay_apart():
    text, counts = reduce.reduce_netlist(netlist(
        f"X1 a b vss vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.5",
        f"X2 a b vss vss {NFET} ad=1 pd=4 as=1 ps=4 w=4 l=0.5",
        f"X3 a c vss vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.5",
        f"X4 a b vss vdd {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.5",
        f"X5 a b vss vss {NFET}_lvt ad=1 pd=4 as=1 ps=4 w=2 l=0.5"))
    assert len(devices(text)) == 5
    assert all("m=" not in " ".join(device) for device in devices(text))
    assert counts == (5, 5, 0)


def test_shorted_dummy_left_out_and_partial_kept():
    text, counts = reduce.reduce_netlist(netlist(
        f"X1 vdd vdd vdd vdd {PFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.5",
        f"X2 a vdd vdd vdd {PFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.5",
        f"X3 vss vss vss vdd {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.5"))
    kept = devices(text)
    assert [device[0] for device in kept] == ["X2", "X3"]
    assert counts == (3, 2, 1)


def test_other_lines_unchanged():
    source = netlist(f"X1 a b vss vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.5",
                     "X9 a b vss sky130_fd_pr__res_high_po_0p35 l=50",
                     "Cw0 a b 1.5e-16")
    text, _ = reduce.reduce_netlist(source)
    assert "X9 a b vss sky130_fd_pr__res_high_po_0p35 l=50" in text
    assert "Cw0 a b 1.5e-16" in text
    assert text.splitlines()[0].startswith("* reduced by layout/reduce.py")


def test_continuation_and_suffix():
    text, _ = reduce.reduce_netlist(netlist(
        f"X1 a b vss vss {NFET} ad=1.5k pd=4",
        "+ as=1 ps=4 w=2 l=0.5",
        f"X2 a b vss vss {NFET} ad=500 pd=4 as=1 ps=4 w=2 l=0.5"))
    (device,) = devices(text)
    assert float(params(device)["ad"]) == pytest.approx(1000.0)


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "",
    "* no subcircuit\nX1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n",
    netlist(f"X1 a b vss vss {NFET} ad=1 pd=4 as=1 ps=4 l=0.5"),
    netlist(f"X1 a b vss vss {NFET} ad=abc pd=4 as=1 ps=4 w=1 l=0.5"),
    netlist(f"X1 a b vss vss {NFET} ad=1 pd 4 w=1 l=0.5"),
    netlist(f"X1 a b vss vss {NFET} w=1 l=0.5 m=2 mult=3"),
    ".subckt core a b\n" + f"X1 a b vss vss {NFET} w=1 l=0.5\n",
    "+ w=1\n.subckt core a\n.ends\n",
])
def test_garbled_input_fails(text):
    with pytest.raises(reduce.ReduceError):
        reduce.reduce_netlist(text)


def test_missing_file_fails(tmp_path, capsys):
    assert reduce.main(["reduce.py", str(tmp_path / "none.spice"),
                        str(tmp_path / "out.spice")]) == 1
    assert "reduce.py:" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
