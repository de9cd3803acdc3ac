# ------------------------------------------------------------------------------
# curve_transfer.py
# Threshold transfer of the mismatch samples
# ------------------------------------------------------------------------------

import sys

import numpy as np

# curve_common puts the project root on the path
import curve_common
from measure import curves
from measure.record import THRESHOLDS_UA, MeasureError, read_cycles
from measure.thresholds import find_thresholds

BENCH = "thresholds"


def transfer(run):
    """Staircase levels, codes and thresholds of one thresholds run."""
    cycles = read_cycles(run.folder / f"{BENCH}.txt", run.vdd)
    return cycles.inputs, cycles.codes, find_thresholds(cycles.inputs, cycles.bits).threshold


def threshold_statistics(samples):
    """Mean, sigma (n - 1), least and greatest of each threshold over the samples."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 2 or len(values) < 2:
        raise MeasureError("at least two samples of six thresholds are needed")
    return values.mean(axis=0), values.std(axis=0, ddof=1), values.min(axis=0), values.max(axis=0)


def main(argv=None):
    arguments, plt = curve_common.setup(
        "Threshold transfer of the nominal run and the mismatch samples.",
        "threshold transfer, tt, extracted core", argv)

    fig, axis = plt.subplots(figsize=(6, 4))
    found, failures = {}, []
    for _, run in curves.unique_runs(arguments.specs, BENCH, failures, arguments.runs):
        name = run.folder.name
        try:
            levels, codes, thresholds = transfer(run)
        except MeasureError as error:
            failures.append(f"{name}: {error}")
            continue
        found[name] = thresholds

        # up ramp of each run, nominal on top
        up = slice(0, int(np.argmax(levels)) + 1)
        nominal = "sample" not in name
        axis.step(levels[up], codes[up], where="post",
                  color="black" if nominal else "tab:blue",
                  linewidth=1.6 if nominal else 0.6, alpha=1 if nominal else 0.6,
                  label="nominal" if nominal else None, zorder=3 if nominal else 2)
    axis.plot([], [], color="tab:blue", linewidth=0.6, label="mismatch samples")

    samples = {name: value for name, value in found.items() if "sample" in name}
    nominal = [value for name, value in found.items() if "sample" not in name]
    rows = []
    try:
        mean, sigma, least, greatest = threshold_statistics(list(samples.values()))
    except MeasureError as error:
        failures.append(str(error))
    else:
        axis.errorbar(mean, np.arange(6) + 0.5, xerr=sigma, fmt="o", markersize=3,
                      color="tab:red", capsize=3, zorder=4, label="sample mean and sigma")
        for k in range(6):
            rows.append([f"t{k + 1}", f"{THRESHOLDS_UA[k]:+g}",
                         f"{nominal[0][k]:+.3f}" if nominal else "n/a",
                         f"{mean[k]:+.3f}", f"{sigma[k]:.3f}", f"{least[k]:+.3f}",
                         f"{greatest[k]:+.3f}"])
        print(f"{len(samples)} samples")
        print("\n".join(curves.rst_table(
            ["output", "ideal (uA)", "nominal (uA)", "mean (uA)", "sigma (uA)", "least (uA)",
             "greatest (uA)"], rows)))
        worst = {int(name.rsplit("_", 1)[-1]): np.abs(value - THRESHOLDS_UA).max()
                 for name, value in samples.items()}
        print("worst error of each sample (uA): "
              + ", ".join(f"{index}: {worst[index]:.3f}" for index in sorted(worst)))

    axis.set_xlabel("differential input I_d (uA), up ramp")
    axis.set_ylabel("code")
    axis.set_title(arguments.title, fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="upper left")
    curve_common.save(fig, arguments.png, "curve_transfer")

    if not nominal:
        failures.append("no nominal run")
    return curve_common.finish("curve_transfer", failures)


if __name__ == "__main__":
    sys.exit(main())
