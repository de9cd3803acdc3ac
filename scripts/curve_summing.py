# ------------------------------------------------------------------------------
# curve_summing.py
# Summing-node common mode and clock kick, table and plot
# ------------------------------------------------------------------------------

import sys

import numpy as np

# curve_common puts the project root on the path
import curve_common
from measure import curves
from measure.record import CLOCK, TIME, MeasureError, crossings, read_record

BENCH  = "summing_cm"
WINDOW = (201e-9, 214.33e-9)    # s, four cycles shown


def main(argv=None):
    arguments, plt = curve_common.setup(
        "Summing-node common mode of signoff sim runs.",
        "summing-node common mode, full-scale sine, extracted core", argv)

    fig, axis = plt.subplots(figsize=(6, 3.6))
    rows, failures, marked = [], [], False
    runs = curves.unique_runs(arguments.specs, BENCH, failures, arguments.runs)
    for where, run in runs:
        try:
            table = read_record(run.folder / f"{BENCH}.txt", [TIME, CLOCK, *curves.SUMMING])
            level, rise, fall = curves.edge_disturbance(
                table[TIME], table[CLOCK], *(table[node] for node in curves.SUMMING), run.vdd)
        except MeasureError as error:
            failures.append(f"{run.folder.name}: {error}")
            rows.append([where, "failed", str(error), "", "", ""])
            continue
        rows.append([where, f"{level:.4f}", f"{rise.max() * 1e3:.2f}",
                     f"{np.median(rise) * 1e3:.2f}", f"{fall.max() * 1e3:.2f}",
                     f"{np.median(fall) * 1e3:.2f}"])

        # deviation from the mean over four cycles
        time = table[TIME]
        shown = (time >= WINDOW[0]) & (time <= WINDOW[1])
        common = sum(table[node] for node in curves.SUMMING) / 2
        axis.plot((time[shown] - WINDOW[0]) * 1e9, (common[shown] - level) * 1e3,
                  linewidth=0.8, label=f"{where}, mean {level:.3f} V")
        if not marked:
            edges, rising = crossings(time, table[CLOCK], run.vdd / 2)
            for edge, up in zip(edges, rising):
                if WINDOW[0] <= edge <= WINDOW[1]:
                    axis.axvline((edge - WINDOW[0]) * 1e9, color="grey", linewidth=0.6,
                                 linestyle="-" if up else ":")
            marked = True

    axis.set_xlabel(f"time from {WINDOW[0] * 1e9:g} ns (ns), clock rising solid, falling dotted")
    axis.set_ylabel("(inp + inn)/2 less its mean (mV)")
    axis.set_title(arguments.title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    if axis.get_legend_handles_labels()[0]:
        axis.legend(fontsize=7)
    curve_common.save(fig, arguments.png, "curve_summing")

    print("\n".join(curves.rst_table(
        ["corner", "mean (V)", "after rise, peak (mV)", "median (mV)",
         "after fall, peak (mV)", "median (mV)"], rows)))
    return curve_common.finish("curve_summing", failures)


if __name__ == "__main__":
    sys.exit(main())
