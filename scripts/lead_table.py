# ------------------------------------------------------------------------------
# lead_table.py
# Sampling lead at T4, T1 and T6, table
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import curves, sampling, sampling_outer                 # noqa: E402
from measure.record import MeasureError                              # noqa: E402

COLUMNS = ("t4", "t6", "t1")


def leads(specs, expected):
    """Lead in ns of each column at each corner and temperature, and the failures.

    specs and expected give the spec folders and the number of settings of
    each bench.
    """
    failures, found = [], {}
    for bench in ("sampling", "sampling_outer"):
        for where, run in curves.unique_runs(specs[bench], bench, failures, expected[bench]):
            try:
                if bench == "sampling":
                    figures = sampling.measure(run.folder / "sampling.txt", run.vdd)
                    column, lead = "t4", figures["sampling_lead_ns"]
                else:
                    figures = sampling_outer.measure(run.folder / "sampling_outer.txt", run.vdd)
                    (name, lead), = figures.items()
                    column = name.split("_")[2]
            except MeasureError as error:
                failures.append(f"{run.folder}: {error}")
                continue
            if column in found.setdefault(where, {}):
                failures.append(f"{where}: two runs give the {column} lead")
            found[where][column] = lead
    for where, row in found.items():
        missing = [column for column in COLUMNS if column not in row]
        if missing:
            failures.append(f"{where}: no {', '.join(missing)} lead")
    return found, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sampling lead at T4, T1 and T6.")
    parser.add_argument("--t4", nargs="+", required=True,
                        help="spec folders of signoff sim runs of bench sampling")
    parser.add_argument("--outer", nargs="+", required=True,
                        help="spec folders of signoff sim runs of bench sampling_outer")
    parser.add_argument("--runs", type=int, nargs=2, required=True, metavar=("T4", "OUTER"),
                        help="settings of the sampling and sampling_outer benches")
    arguments = parser.parse_args(argv)

    benches = ("sampling", "sampling_outer")
    found, failures = leads(dict(zip(benches, (arguments.t4, arguments.outer))),
                            dict(zip(benches, arguments.runs)))
    rows = []
    for where, row in found.items():
        cells = [f"{row[column]:.3f}" if column in row else "n/a" for column in COLUMNS]
        if all(column in row for column in COLUMNS):
            values = [row[column] for column in COLUMNS]
            cells.append(f"{max(values) - min(values):.3f}")
        else:
            cells.append("n/a")
        rows.append([where, *cells])
    print("\n".join(curves.rst_table(
        ["corner", "T4, +-5 uA (ns)", "T6, from -35 uA (ns)", "T1, from +35 uA (ns)",
         "spread (ns)"], rows)))
    for failure in failures:
        print(f"lead_table: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
