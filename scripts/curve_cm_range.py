# ------------------------------------------------------------------------------
# curve_cm_range.py
# Input common-mode current range, table and plot
# ------------------------------------------------------------------------------

import sys

# curve_common puts the project root on the path
import curve_common
from measure import curves
from measure.record import MeasureError

BENCH = "cm_range"


def main(argv=None):
    arguments, plt = curve_common.setup(
        "Common-mode current range of signoff sim runs.",
        "input common-mode current range, extracted core", argv)

    fig, axis = plt.subplots(figsize=(6, 3.8))
    rows, failures, series = [], [], {}
    runs = curves.unique_runs(arguments.specs, BENCH, failures, arguments.runs)
    for corner, run in runs:
        current = run.params.get("icm")
        try:
            if current is None:
                raise MeasureError("no .param icm in the deck")
            figures = curves.range_figures(run.folder / f"{BENCH}.txt", run.vdd)
        except MeasureError as error:
            failures.append(f"{run.folder.name}: {error}")
            rows.append([corner, "?" if current is None else f"{current:g}", "failed",
                         str(error), "", "", ""])
            continue
        errors = figures["code_errors"]
        good = errors == 0 and figures["q_low_room_v"] >= 0 and figures["q_high_room_v"] >= 0
        series.setdefault(corner, []).append((current, figures, good))
        rows.append([corner, f"{current:g}",
                     "undecided" if errors is None else f"{errors} of {figures['cycles']}",
                     f"{figures['q_low_room_v']:.3f}", f"{figures['q_high_room_v']:.3f}",
                     f"{figures['trim_v']:.3f}", "yes" if good else "no"])

    # one curve a corner, in order of current
    for corner, points in series.items():
        points.sort(key=lambda point: point[0])
        current = [point[0] for point in points]
        line, = axis.plot(current, [point[1]["q_low_room_v"] for point in points],
                          marker="o", markersize=3, label=f"{corner}, low room")
        axis.plot(current, [point[1]["q_high_room_v"] for point in points], marker="^",
                  markersize=3, linestyle="--", color=line.get_color(),
                  label=f"{corner}, high room")
        bad = [point for point in points if not point[2]]
        axis.plot([point[0] for point in bad],
                  [min(point[1]["q_low_room_v"], point[1]["q_high_room_v"]) for point in bad],
                  linestyle="none", marker="x", color="red", markersize=7)

    axis.axhline(0, color="black", linewidth=0.8)
    axis.set_xlabel("common-mode current into each summing node (uA)")
    axis.set_ylabel("comparison-node room (V)")
    axis.set_title(arguments.title + ", x: codes wrong or room < 0", fontsize=9)
    axis.grid(True, linewidth=0.3)
    if axis.get_legend_handles_labels()[0]:
        axis.legend(fontsize=7)
    curve_common.save(fig, arguments.png, "curve_cm_range")

    corners = list(dict.fromkeys(row[0] for row in rows))
    rows.sort(key=lambda row: (corners.index(row[0]),
                               float(row[1]) if row[1] != "?" else float("inf")))
    print("\n".join(curves.rst_table(
        ["corner", "icm (uA)", "wrong codes", "low room (V)", "high room (V)", "trim gate (V)",
         "converts"], rows)))
    return curve_common.finish("curve_cm_range", failures)


if __name__ == "__main__":
    sys.exit(main())
