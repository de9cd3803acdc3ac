# ------------------------------------------------------------------------------
# curve_zin.py
# Summing-node impedance against frequency, table and plot
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import curves                  # noqa: E402
from measure.record import MeasureError     # noqa: E402

BENCH   = "zin_sweep"
LIMIT   = 100.0    # Ohm, up to 100 MHz
STRETCH = 50.0     # Ohm


def main(argv=None):
    parser = argparse.ArgumentParser(description="Summing-node impedance of signoff sim runs.")
    parser.add_argument("specs", nargs="+", help="spec folders of signoff sim runs")
    parser.add_argument("--png", required=True)
    parser.add_argument("--title", default="summing-node impedance, extracted core")
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axis = plt.subplots(figsize=(6, 3.8))
    rows, seen, failed = [], set(), False
    for spec in arguments.specs:
        try:
            runs = curves.run_folders(spec, BENCH)
        except MeasureError as error:
            print(f"curve_zin: {error}", file=sys.stderr)
            failed = True
            continue
        for name, run in runs.items():
            where = curves.run_label(run)
            if where in seen:
                continue
            seen.add(where)
            try:
                frequency, positive, negative, largest = curves.impedance_figures(
                    run.folder / f"{BENCH}.txt")
            except MeasureError as error:
                print(f"curve_zin: {name}: {error}", file=sys.stderr)
                rows.append([where, "failed", str(error), "", "", ""])
                failed = True
                continue
            both = np.maximum(positive, negative)
            apart = np.max(np.abs(positive - negative) / both) * 100
            rows.append([where, f"{largest:.1f}",
                         f"{np.interp(1e8, frequency, both):.1f}",
                         f"{np.interp(1e9, frequency, both):.0f}",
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
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(arguments.png, dpi=80)

    print("\n".join(curves.rst_table(
        ["corner", "max to 100 MHz (Ohm)", "100 MHz (Ohm)", "1 GHz (Ohm)", "peak (Ohm)",
         "inp to inn (%)"], rows)))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
