# ------------------------------------------------------------------------------
# curve_delay.py
# Delay against overdrive, table and plot
# ------------------------------------------------------------------------------

import sys

import numpy as np

# curve_common puts the project root on the path
import curve_common
from measure import curves
from measure.record import CLOCK, INPUT, OUTPUTS, TIME, MeasureError, read_record

BENCH       = "delay_overdrive"
COMPARATORS = (4, 6)


def nanoseconds(value):
    return "n/a" if np.isnan(value) else f"{value * 1e9:.3f}"


def cell(delay, wrong):
    """A delay in ns, 'wrong' where a decision was wrong, '-' where none moved."""
    if wrong:
        return "wrong"
    return "-" if np.isnan(delay) else f"{delay * 1e9:.3f}"


def main(argv=None):
    arguments, plt = curve_common.setup("Delay against overdrive of signoff sim runs.",
                                        "clock to output, extracted core", argv)
    from matplotlib.ticker import FormatStrFormatter, NullFormatter

    fig, axes = plt.subplots(1, len(COMPARATORS), figsize=(9, 3.6), sharey=True)
    rows, spreads, failures, overdrives = [], [], [], []
    runs = curves.unique_runs(arguments.specs, BENCH, failures, arguments.runs)
    for where, run in runs:
        try:
            table = read_record(run.folder / f"{BENCH}.txt", [TIME, CLOCK, INPUT, *OUTPUTS])
            found = {k: curves.delay_table(curves.decisions(table, run.vdd, k))
                     for k in COMPARATORS}
        except MeasureError as error:
            failures.append(f"{run.folder.name}: {error}")
            rows.append([where, "all", "failed", str(error)])
            continue

        # one colour a run, rise solid and fall dashed
        for axis, k in zip(axes, COMPARATORS):
            table_rows = found[k]
            overdrives = [row[0] for row in table_rows]
            line, = axis.semilogx(overdrives, [row[1] * 1e9 for row in table_rows],
                                  marker="o", markersize=3, label=where)
            axis.semilogx(overdrives, [row[2] * 1e9 for row in table_rows], marker="v",
                          markersize=3, linestyle="--", color=line.get_color())
            for edge, column in (("rise", 1), ("fall", 2)):
                rows.append([where, f"t{k}", edge] + [cell(row[column], row[column + 2])
                                                      for row in table_rows])
            edge, total = curves.delay_spread(table_rows)
            spreads.append([where, f"t{k}", nanoseconds(edge), nanoseconds(total)])

    for axis, k in zip(axes, COMPARATORS):
        axis.set_title(f"t{k} (T = {curves.THRESHOLDS_UA[k - 1]:+g} uA)", fontsize=9)
        axis.set_xlabel("overdrive from the ideal threshold (uA)")
        axis.set_xticks(overdrives or [1])
        axis.xaxis.set_major_formatter(FormatStrFormatter("%g"))
        axis.xaxis.set_minor_formatter(NullFormatter())
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("delay (ns), rise solid, fall dashed")
    if axes[-1].get_legend_handles_labels()[0]:
        axes[-1].legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1))
    fig.suptitle(arguments.title, fontsize=10)
    curve_common.save(fig, arguments.png, "curve_delay")

    header = ["corner", "output", "edge"] + [f"{value:g} uA" for value in overdrives]
    rows = [row + [""] * (len(header) - len(row)) for row in rows]
    print("\n".join(curves.rst_table(header, rows)))
    print()
    print("\n".join(curves.rst_table(
        ["corner", "output", "rise-fall (ns)", "range (ns)"], spreads)))
    return curve_common.finish("curve_delay", failures)


if __name__ == "__main__":
    sys.exit(main())
