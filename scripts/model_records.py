# ------------------------------------------------------------------------------
# model_records.py
# Long spectra and linearity ramps on the model
# ------------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import longrecord                     # noqa: E402
from measure.record import MeasureError            # noqa: E402
from measure.run_log import read_figures           # noqa: E402
from model import bench                            # noqa: E402

CLOCK_MHZ    = 300.0
POINTS       = 8192
SETTLE       = 16
RAMP_CYCLES  = 16384
RAMP_START   = 40.0
PARAMETERS   = [f"threshold_{k}_ua" for k in range(1, 7)] + [
    "zin_ohm", "sampling_lead_ns", "delay_ns", "lag_ns"]

# name, peak (uA), bin of POINTS
TONES = [
    ("full scale, low tone",  35.0,   67),
    ("full scale, high tone", 35.0, 2731),
    ("-6 dBFS, low tone",     17.5,   67),
    ("-6 dBFS, high tone",    17.5, 2731),
]


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def corner_figures(run, corner):
    """Figures that the model bench printed at a corner, and that corner's supply."""
    folder = Path(run) / "spec" / "model" / corner
    try:
        header = (folder / "header.spice").read_text()
    except OSError as error:
        raise bench.BenchError(f"{folder}: no model bench run ({error.strerror})") from None
    figures = read_figures(folder / "command.log", PARAMETERS)
    supply = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header, re.MULTILINE)
    if not supply:
        raise bench.BenchError(f"{folder / 'header.spice'}: no vdd parameter")
    figures["vdd"] = float(supply.group(1))
    return figures


def model_codes(program, record, *options):
    command = ["vvp", "-n", str(program), "+format=codes", f"+out={record}", *options]
    result = subprocess.run(command, cwd=Path(program).parent, capture_output=True, text=True)
    if result.returncode != 0 or not Path(record).exists():
        raise bench.BenchError(f"model run failed: {(result.stderr or result.stdout).strip()}")
    table = np.loadtxt(record, skiprows=1, ndmin=2)
    if table.shape[1] != 3:
        raise MeasureError(f"{record}: {table.shape[1]} columns, not cycle, input and code")
    return table[:, 1], table[:, 2].astype(int)


def spectra(program, folder):
    results = []
    for index, (name, peak, signal_bin) in enumerate(TONES):
        _, codes = model_codes(program, folder / f"tone_{index}.txt", "+stimulus=sine",
                               f"+amplitude={peak}", f"+bin={signal_bin}",
                               f"+points={POINTS}", f"+cycles={POINTS + SETTLE}")
        record = codes[SETTLE:]
        results.append((name, signal_bin, record, longrecord.tone_figures(record, signal_bin)))
    return results


def ramp(program, folder):
    inputs, codes = model_codes(program, folder / "ramp.txt", "+stimulus=ramp",
                                f"+start={RAMP_START}", f"+cycles={RAMP_CYCLES}")
    return longrecord.linearity(inputs[SETTLE:], codes[SETTLE:])


# ------------------------------------------------------------------------------
# Plots and tables
# ------------------------------------------------------------------------------

def plot_spectra(results, corner, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(8, 5), sharex=True, sharey=True)
    frequency = np.arange(1, POINTS // 2 + 1) * CLOCK_MHZ / POINTS
    for axis, (name, _, record, figures) in zip(axes.ravel(), results):
        axis.plot(frequency, longrecord.spectrum_dbfs(record), linewidth=0.4)
        axis.set_title(f"{name}: SNDR {figures['sndr_db']:.2f} dB", fontsize=9)
        axis.grid(alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("frequency (MHz)")
    for axis in axes[:, 0]:
        axis.set_ylabel("dBFS")
    axes[0, 0].set_ylim(-120, 5)
    figure.suptitle(f"Model output spectra, {POINTS} points, {corner}", fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


def plot_linearity(results, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (inl, dnl) = plt.subplots(1, 2, figsize=(8, 3))
    width = 0.8 / len(results)
    for index, (corner, found) in enumerate(results.items()):
        inl.bar(np.arange(1, 7) + (index - 1) * width, found["inl_lsb"], width, label=corner)
        dnl.bar(np.arange(1, 6) + (index - 1) * width, found["dnl_lsb"], width, label=corner)
    inl.set_xlabel("threshold")
    inl.set_ylabel("INL (LSB)")
    dnl.set_xlabel("code")
    dnl.set_ylabel("DNL (LSB)")
    for axis in (inl, dnl):
        axis.axhline(0, color="black", linewidth=0.5)
        axis.grid(alpha=0.3)
    inl.legend(fontsize=8)
    figure.suptitle(f"Model ramp, {RAMP_CYCLES} cycles, thresholds from transistors "
                    f"without mismatch", fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


def rst_table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(),
             rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
              for row in rows[1:]]
    return "\n".join(lines + [rule])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Run long records on the model.")
    parser.add_argument("record", choices=["spectra", "linearity"])
    parser.add_argument("--run", required=True, help="output folder of signoff sim ... model")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--work", default="build/records")
    parser.add_argument("--table", required=True, help="results table (rst)")
    parser.add_argument("--png", required=True)
    parser.add_argument("--source", default="", help="the run named in the table")
    arguments = parser.parse_args()

    def record(corner):
        folder = Path(arguments.work).resolve() / corner
        figures = corner_figures(arguments.run, corner)
        parameters = bench.model_parameters(figures)
        parameters["LAG_NS"] = figures["lag_ns"]
        program = bench.compile_model(folder, parameters)
        return (spectra if arguments.record == "spectra" else ramp)(program, folder)

    corners = arguments.corners.split(",")
    rows, failures, results = [], [], {}
    with ThreadPoolExecutor(len(corners)) as pool:
        runs = {corner: pool.submit(record, corner) for corner in corners}
    for corner, run in runs.items():
        try:
            results[corner] = run.result()
        except (bench.BenchError, MeasureError, OSError, ValueError) as error:
            failures.append(f"{corner}: {error}")
            print(f"model_records {corner}: {error}", file=sys.stderr)

    if arguments.record == "spectra":
        rows.append(["corner", "record", "bin", "tone (dBFS)", "SNDR (dB)", "SFDR (dB)"])
        for corner, found in results.items():
            for name, signal_bin, _, figures in found:
                rows.append([corner, name, str(signal_bin), f"{figures['tone_dbfs']:.2f}",
                             f"{figures['sndr_db']:.2f}", f"{figures['sfdr_db']:.2f}"])
        if "tt" in results:
            plot_spectra(results["tt"], "tt", arguments.png)
        title = "Model spectra"
        sentence = (f"Each record holds {POINTS} decisions after {SETTLE} settling cycles, and "
                    f"the tone sits on a bin prime to the length, so no window is applied.")
    else:
        rows.append(["corner", "threshold (uA)", "INL (LSB)", "DNL (LSB)"])
        for corner, found in results.items():
            for k in range(6):
                dnl = f"{round(found['dnl_lsb'][k - 1], 3) + 0.0:+.3f}" if k else ""
                rows.append([corner, f"{found['thresholds_ua'][k]:+.3f}",
                             f"{round(found['inl_lsb'][k], 3) + 0.0:+.3f}", dnl])
        if results:
            plot_linearity(results, arguments.png)
        title = "Model linearity"
        sentence = (f"The ramp runs from -{RAMP_START:g} to +{RAMP_START:g} uA over "
                    f"{RAMP_CYCLES} cycles, the first {SETTLE} left out. The DNL of code k is the width between "
                    f"thresholds k and k + 1 less one LSB.")

    source = arguments.source or arguments.run
    paragraph = (f"{sentence} The model takes its parameters from the model bench of "
                 f"{source}, so every figure comes from the model, with thresholds, delay, "
                 f"lag and impedance from the extracted core and the schematic comparators "
                 f"at each corner.")
    text = [f".. Generated by scripts/model_records.py; do not edit.", "", title,
            "=" * len(title), "", textwrap.fill(paragraph, 78), ""]
    if len(rows) > 1:
        text += ["The model gave these figures.", "", rst_table(rows), ""]
    if failures:
        text += ["These corners gave no figure.", ""] + [f"* {line}" for line in failures] + [""]
    Path(arguments.table).write_text("\n".join(text))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
