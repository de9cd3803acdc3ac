# ------------------------------------------------------------------------------
# test_power_bench.py
# Power bench wiring against the product netlists
# ------------------------------------------------------------------------------
# benches/power.sp rebuilds the quantizer with a supply a block. These tests
# hold its instances and wire loads to cells/vf_core.sp and
# cells/vf_quantizer.sp, so that a change there cannot leave the bench behind.

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# block supplies of the bench, and the bench ground
BENCH_NETS = {"vsum": "vdd", "vcmfb": "vdd", "vref": "vdd", "vcmp": "vdd",
              "vrst": "vdd", "vck": "vdd", "0": "vss"}
# loop ports that vf_quantizer joins at its vf_core instance
CORE_JOINS = {"gcgp": "gp", "gcgn": "gn", "trimo": "trim", "trimi": "trim"}


def elements(text, prefix):
    """Element lines starting with prefix, continuations joined, inside the first subcircuit if any."""
    lines, inside = [], ".subckt" not in text.lower()
    for raw in text.splitlines():
        low = raw.strip().lower()
        if low.startswith(".subckt"):
            inside = True
            continue
        if low.startswith(".ends"):
            break
        if not inside or not raw.strip() or raw.startswith("*"):
            continue
        if raw.startswith("+"):
            if lines and lines[-1]:
                lines[-1] += " " + raw[1:].strip()
        elif raw.split()[0].lower().startswith(prefix):
            lines.append(raw.split("$")[0].strip())
        else:
            lines.append(None)
    return {line.split()[0].lower(): [token.lower() for token in line.split()[1:]]
            for line in lines if line}


def mapped(table, nets):
    return {name: [nets.get(token, token) for token in tokens] for name, tokens in table.items()}


def bench():
    return (ROOT / "benches" / "power.sp").read_text()


def test_core_instances_match_vf_core():
    core = mapped(elements((ROOT / "cells" / "vf_core.sp").read_text(), "x"), CORE_JOINS)
    power = mapped(elements(bench(), "x"), BENCH_NETS)
    for name, tokens in core.items():
        assert power.get(name) == tokens, name


def test_quantizer_instances_match_vf_quantizer():
    quantizer = elements((ROOT / "cells" / "vf_quantizer.sp").read_text(), "x")
    quantizer.pop("xcore")
    power = mapped(elements(bench(), "x"), BENCH_NETS)
    for name, tokens in quantizer.items():
        assert power.get(name) == tokens, name


def test_wire_loads_match_vf_quantizer():
    quantizer = elements((ROOT / "cells" / "vf_quantizer.sp").read_text(), "c")
    power = mapped(elements(bench(), "c"), BENCH_NETS)
    assert quantizer
    for name, tokens in quantizer.items():
        assert power.get(name) == tokens, name


def test_each_block_on_its_own_supply():
    power = elements(bench(), "x")
    supplies = {power[name][-3] for name in ("xsump", "xcmfb", "xref", "xcmp1", "xrst1", "xclk")}
    assert supplies == {"vsum", "vcmfb", "vref", "vcmp", "vrst", "vck"}


# ------------------------------------------------------------------------------
# The comparison itself
# ------------------------------------------------------------------------------

def test_missing_load_is_found():
    quantizer = elements((ROOT / "cells" / "vf_quantizer.sp").read_text(), "c")
    text = "\n".join(line for line in bench().splitlines() if not line.startswith("Cwt3"))
    power = mapped(elements(text, "c"), BENCH_NETS)
    with pytest.raises(AssertionError):
        for name, tokens in quantizer.items():
            assert power.get(name) == tokens, name


def test_swapped_comparator_inputs_are_found():
    quantizer = elements((ROOT / "cells" / "vf_quantizer.sp").read_text(), "x")
    text = bench().replace("Xcmp2   q2n q2p", "Xcmp2   q2p q2n")
    power = mapped(elements(text, "x"), BENCH_NETS)
    assert power["xcmp2"] != quantizer["xcmp2"]
