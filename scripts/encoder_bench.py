#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# encoder_bench.py
# Icarus runs of both encoder testbenches
# ------------------------------------------------------------------------------

import shutil
import sys

from eda import ROOT, ToolError, counts, main, require, run

BUILD = ROOT / "build" / "encoder"

# top, sources, figure
BENCHES = [
    ("vf_encoder_tb",       ["rtl/vf_encoder.sv", "model/vf_model.sv", "benches/vf_encoder_tb.sv"],
     "failures"),
    ("vf_encoder_reset_tb", ["rtl/vf_encoder.sv", "benches/vf_encoder_reset_tb.sv"],
     "unknown_outputs"),
]


def compile_bench(top, sources):
    image = BUILD / f"{top}.vvp"
    text = run(["iverilog", "-g2012", "-s", top, "-o", image, *sources], BUILD / f"{top}.compile.log")

    # Icarus says 'sorry' for a construct that it builds only in part.
    if "sorry:" in text:
        raise ToolError(f"iverilog cannot fully build {top}, see {BUILD / f'{top}.compile.log'}")
    return image


def bench_figure(text, name):
    """The figure of a bench log; a bench that checked nothing fails."""
    found = counts(text, [name, "checks"])
    if not found["checks"]:
        raise ToolError("the bench checked nothing")
    return found[name]


def figure(top, sources, name):
    image = compile_bench(top, sources)
    log = BUILD / f"{top}.log"
    try:
        return bench_figure(run(["vvp", "-n", image], log), name)
    except ToolError as error:
        raise ToolError(f"{error}, see {log}") from None


def measure():
    require(tools=["iverilog", "vvp"], files=[path for _, sources, _ in BENCHES for path in sources])
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)
    return {name: figure(top, sources, name) for top, sources, name in BENCHES}


if __name__ == "__main__":
    sys.exit(main("encoder_bench.py", measure))
