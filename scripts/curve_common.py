# ------------------------------------------------------------------------------
# curve_common.py
# Command line and plotting set-up of the curve scripts
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


def setup(description, title, argv):
    """Arguments (spec folders, png, runs, title) and pyplot on the Agg backend."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("specs", nargs="+", help="spec folders of signoff sim runs")
    parser.add_argument("--png", required=True)
    parser.add_argument("--runs", type=int, required=True,
                        help="settings that the spec folders must hold together")
    parser.add_argument("--title", default=title)
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return arguments, plt


def save(fig, png, name):
    """Write the figure, naming the script that made it in the PNG's metadata."""
    fig.tight_layout()
    fig.savefig(png, dpi=80, metadata={"Software": f"scripts/{name}.py, make curves"})


def finish(name, failures):
    """Print every failure and give the exit status."""
    for failure in failures:
        print(f"{name}: {failure}", file=sys.stderr)
    return 1 if failures else 0
