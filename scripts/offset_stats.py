# ------------------------------------------------------------------------------
# offset_stats.py
# Mean and sigma of the core's threshold offsets
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.run_log import RunLogError, read_figures  # noqa: E402

NAMES = tuple(f"t{k}_ua" for k in range(1, 7)) + ("error_max_ua",)


class OffsetError(Exception):
    pass


def read_sample(log):
    """Figures printed by one offsets run, keyed by name."""
    try:
        return read_figures(log, NAMES)
    except RunLogError as error:
        raise OffsetError(str(error)) from None


def collect(run, corner):
    """Figures of every mismatch sample of one corner in a signoff sim folder."""
    folders = sorted((run / "offsets").glob(f"{corner}_sample_*"))
    if len(folders) < 2:
        raise OffsetError(f"{run}: fewer than two {corner} samples of bench offsets")
    return [read_sample(folder / "run.log") for folder in folders]


def statistics(samples):
    """Mean and sigma (n - 1) of each figure."""
    count = len(samples)
    table = {}
    for name in NAMES:
        values = [sample[name] for sample in samples]
        mean = sum(values) / count
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
        table[name] = (mean, sigma)
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mean and sigma of the offsets bench.")
    parser.add_argument("run", help="spec folder of a signoff sim run")
    parser.add_argument("--corner", required=True)
    arguments = parser.parse_args(argv)

    try:
        samples = collect(Path(arguments.run), arguments.corner)
    except OffsetError as error:
        print(f"offset_stats: {error}", file=sys.stderr)
        return 1

    table = statistics(samples)
    print(f"{arguments.corner}, {len(samples)} samples")
    print(f"{'figure':<14}{'mean':>10}{'sigma':>10}")
    for name, (mean, sigma) in table.items():
        print(f"{name:<14}{mean:>10.3f}{sigma:>10.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
