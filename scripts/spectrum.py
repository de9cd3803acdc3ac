# ------------------------------------------------------------------------------
# spectrum.py
# Output spectrum plot of an sndr bench record
# ------------------------------------------------------------------------------

import argparse
import sys

import numpy as np

sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parents[1]))

from measure import sndr                           # noqa: E402
from measure.record import MeasureError, read_cycles  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot the code spectrum of an sndr record.")
    parser.add_argument("record")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--png", required=True)
    parser.add_argument("--title", default="valley-flash output spectrum")
    arguments = parser.parse_args()

    try:
        codes = read_cycles(arguments.record, arguments.vdd, with_input=False).codes
        record = codes[sndr.DEFAULT_SKIP:sndr.DEFAULT_SKIP + sndr.RECORD_LENGTH]
        figure = sndr.sndr_db(record)
    except MeasureError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # one-sided power relative to the signal bin
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    power[1:-1] *= 2
    level = 10 * np.log10(np.maximum(power, 1e-30) / power[sndr.SIGNAL_BIN])
    bins = np.arange(len(power))

    fig, (ax_codes, ax_power) = plt.subplots(2, 1, figsize=(6, 5))
    ax_codes.step(np.arange(len(record)), record, where="post", linewidth=1)
    ax_codes.set_xlabel("sample")
    ax_codes.set_ylabel("code")
    ax_codes.set_title(f"{arguments.title}, SNDR {figure:.2f} dB")
    ax_power.stem(bins[1:], level[1:], basefmt=" ", bottom=-60)
    ax_power.set_ylim(-60, 5)
    ax_power.set_xlabel("bin (of 128, clock 300 MHz)")
    ax_power.set_ylabel("dBc")
    fig.tight_layout()
    fig.savefig(arguments.png, dpi=80)
    print(f"sndr_db = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
