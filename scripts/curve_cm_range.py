# ------------------------------------------------------------------------------
# curve_cm_range.py
# Input common-mode current range, table and plot
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import curves                  # noqa: E402
from measure.record import MeasureError     # noqa: E402

BENCH = "cm_range"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Common-mode current range of signoff sim runs.")
    parser.add_argument("specs", nargs="+", help="spec folders of signoff sim runs")
    parser.add_argument("--png", required=True)
    parser.add_argument("--title", default="input common-mode current range, extracted core")
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axis = plt.subplots(figsize=(6, 3.8))
    rows, failed = [], False
    for spec in arguments.specs:
        try:
            runs = curves.run_folders(spec, BENCH)
        except MeasureError as error:
            print(f"curve_cm_range: {error}", file=sys.stderr)
            failed = True
            continue

        # one curve a corner, in order of current
        series = {}
        for name, run in runs.items():
            corner = curves.run_label(run)
            current = run.params.get("icm")
            try:
                if current is None:
                    raise MeasureError("no .param icm in the deck")
                figures = curves.range_figures(run.folder / f"{BENCH}.txt", run.vdd)
            except MeasureError as error:
                print(f"curve_cm_range: {name}: {error}", file=sys.stderr)
                rows.append([corner, "?" if current is None else f"{current:g}", "failed",
                             str(error), "", "", ""])
                failed = True
                continue
            errors = figures["code_errors"]
            good = errors == 0 and figures["q_low_room_v"] >= 0 and figures["q_high_room_v"] >= 0
            series.setdefault(corner, []).append((current, figures, good))
            rows.append([corner, f"{current:g}",
                         "undecided" if errors is None else f"{errors} of {figures['cycles']}",
                         f"{figures['q_low_room_v']:.3f}", f"{figures['q_high_room_v']:.3f}",
                         f"{figures['trim_v']:.3f}", "yes" if good else "no"])

        for corner, points in series.items():
            points.sort(key=lambda point: point[0])
            current = [point[0] for point in points]
            line, = axis.plot(current, [point[1]["q_low_room_v"] for point in points],
                              marker="o", markersize=3, label=f"{corner}, low room")
            axis.plot(current, [point[1]["q_high_room_v"] for point in points], marker="^",
                      markersize=3, linestyle="--", color=line.get_color(),
                      label=f"{corner}, high room")
            bad = [point for point in points if not point[2]]
            axis.plot([point[0] for point in bad], [min(point[1]["q_low_room_v"],
                                                        point[1]["q_high_room_v"])
                                                    for point in bad],
                      linestyle="none", marker="x", color="red", markersize=7)

    axis.axhline(0, color="black", linewidth=0.8)
    axis.set_xlabel("common-mode current into each summing node (uA)")
    axis.set_ylabel("comparison-node room (V)")
    axis.set_title(arguments.title + ", x: codes wrong or room < 0", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(arguments.png, dpi=80)

    print("\n".join(curves.rst_table(
        ["corner", "icm (uA)", "wrong codes", "low room (V)", "high room (V)", "trim gate (V)",
         "converts"],
        rows)))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
