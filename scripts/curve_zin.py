# ------------------------------------------------------------------------------
# curve_zin.py
# Summing-node impedance against frequency, table and plot
# ------------------------------------------------------------------------------

import sys

import numpy as np

# curve_common puts the project root on the path
import curve_common
from measure import curves
from measure.record import MeasureError

BENCH   = "zin_sweep"
LIMIT   = 100.0    # Ohm, up to 100 MHz
STRETCH = 50.0     # Ohm


def main(argv=None):
    arguments, plt = curve_common.setup("Summing-node impedance of signoff sim runs.",
                                        "summing-node impedance, extracted core", argv)

    fig, axis = plt.subplots(figsize=(6, 3.8))
    rows, failures = [], []
    runs = curves.unique_runs(arguments.specs, BENCH, failures, arguments.runs)
    for where, run in runs:
        try:
            frequency, positive, negative, largest = curves.impedance_figures(
                run.folder / f"{BENCH}.txt")
        except MeasureError as error:
            failures.append(f"{run.folder.name}: {error}")
            rows.append([where, "failed", str(error), "", "", "", ""])
            continue
        both = np.maximum(positive, negative)
        apart = np.max(np.abs(positive - negative) / both) * 100
        above = np.flatnonzero(both > LIMIT)
        crossing = f"{frequency[above[0]] / 1e6:.0f}" if len(above) else "none"
        rows.append([where, f"{largest:.1f}", f"{np.interp(1e8, frequency, both):.1f}",
                     crossing, f"{np.interp(1e9, frequency, both):.0f}",
                     f"{both.max():.0f} at {frequency[np.argmax(both)] / 1e6:.0f} MHz",
                     f"{apart:.2f}"])
        line, = axis.loglog(frequency, positive, linewidth=1, label=where)
        axis.loglog(frequency, negative, linestyle="--", linewidth=1, color=line.get_color())

    axis.axhline(LIMIT, color="red", linewidth=0.8)
    axis.axhline(STRETCH, color="red", linewidth=0.8, linestyle=":")
    axis.axvline(1e8, color="black", linewidth=0.8)
    axis.text(1.2e6, LIMIT * 1.08, "limit to 100 MHz", fontsize=7, color="red")
    axis.text(1.2e6, STRETCH * 1.08, "stretch", fontsize=7, color="red")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Z| (Ohm), inp solid, inn dashed")
    axis.set_title(arguments.title, fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    if axis.get_legend_handles_labels()[0]:
        axis.legend(fontsize=7)
    curve_common.save(fig, arguments.png, "curve_zin")

    print("\n".join(curves.rst_table(
        ["corner", "max to 100 MHz (Ohm)", "100 MHz (Ohm)", "over 100 Ohm from (MHz)",
         "1 GHz (Ohm)", "peak (Ohm)",
         "inp to inn (%)"], rows)))
    return curve_common.finish("curve_zin", failures)


if __name__ == "__main__":
    sys.exit(main())
