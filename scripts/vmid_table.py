# ------------------------------------------------------------------------------
# vmid_table.py
# Charge and bounce at the vmid pin, table
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import curves, vmid                                     # noqa: E402
from measure.record import MeasureError                              # noqa: E402

FIXTURE_OHM = 50.0
SETTLED_MV  = 1.0     # largest bounce left when the resets begin to open or to close
OFFSET_MV   = 10.0    # largest distance of vmid's mean from vdd/2


def source(run):
    """Source resistance (Ohm) and decoupling (pF) of a run, from its parameters."""
    return run.params.get("rsource", FIXTURE_OHM), run.params.get("cdec", 0.0) * 1e12


def main(argv=None):
    parser = argparse.ArgumentParser(description="Charge and bounce at the vmid pin.")
    parser.add_argument("specs", nargs="+", help="spec folders of signoff sim runs")
    parser.add_argument("--runs", type=int, required=True,
                        help="settings that the spec folders must hold together")
    arguments = parser.parse_args(argv)

    failures, rows = [], []
    for where, run in curves.unique_runs(arguments.specs, "vmid", failures, arguments.runs):
        resistance, capacitance = source(run)
        try:
            figures = vmid.measure(run.folder / "vmid.txt", run.vdd)
        except MeasureError as error:
            failures.append(f"{run.folder}: {error}")
            continue
        # A source that lets vmid's level go is no source for vmid, however quiet.
        settled = (max(abs(figures["residue_fall_mv"]), abs(figures["residue_rise_mv"]))
                   <= SETTLED_MV and abs(figures["level_offset_mv"]) <= OFFSET_MV)
        rows.append([where, resistance, capacitance, f"{resistance:g}", f"{capacitance:g}",
                     f"{figures['level_offset_mv']:.1f}", f"{figures['current_mean_ua']:.1f}",
                     f"{figures['pulse_rise_pc']:.3f}", f"{figures['pulse_rise_worst_pc']:.3f}",
                     f"{figures['pulse_fall_pc']:.3f}", f"{figures['pulse_fall_worst_pc']:.3f}",
                     f"{figures['bounce_rise_mv']:.1f}", f"{figures['bounce_fall_mv']:.1f}",
                     f"{figures['residue_fall_mv']:.2f}", f"{figures['residue_rise_mv']:.2f}",
                     f"{figures['open_spread_mv']:.3f}", "yes" if settled else "no"])
    # corner order as run, then the source resistance and decoupling
    order = {where: index for index, where in enumerate(dict.fromkeys(row[0] for row in rows))}
    rows.sort(key=lambda row: (order[row[0]], row[1], row[2]))
    rows = [[row[0], *row[3:]] for row in rows]
    print("\n".join(curves.rst_table(
        ["corner", "R (Ohm)", "C (pF)", "offset (mV)", "mean (uA)", "rise (pC)", "worst", "fall (pC)",
         "worst", "bounce rise (mV)", "bounce fall (mV)", "left at fall (mV)",
         "left at rise (mV)", "spread (mV)", "settled"], rows)))
    for failure in failures:
        print(f"vmid_table: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
