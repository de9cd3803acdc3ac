# ------------------------------------------------------------------------------
# noise_table.py
# Input-referred noise estimate from the noise benches
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import sndr                        # noqa: E402
from measure.record import MeasureError         # noqa: E402
from measure.run_log import RunLogError, read_figures   # noqa: E402

BOLTZMANN = 1.380649e-23

# comparison pair integration window and record
WINDOW_S      = 0.5 / 300e6
TONE_HZ       = 7 / 128 * 300e6
RECORD_BIN_HZ = 300e6 / 128

# quantizer and full-scale tone
LSB_UA        = 10.0
FULL_SCALE_UA = 35.0

SPOT_HZ         = (1e4, 1e6, TONE_HZ, 1e8, 3e8, 1e9)
GRID_PER_DECADE = 2000
SUM_TOLERANCE   = 0.01
KIT_TOLERANCE   = 0.1
TOP_DEVICES     = 10

BLOCKS = (("xcore.xsump", "summing stages"),
          ("xcore.xsumn", "summing stages"),
          ("xcore.xcmfb", "common-mode amplifier"),
          ("xcore.xfanp", "fan-outs"),
          ("xcore.xfann", "fan-outs"),
          ("xcore.xref",  "references and bias"))
CORE   = "xcore."
SOURCE = "bench source"


class NoiseError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ngspice ASCII raw file, keyed by name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror}") from None
    header = {}
    for line in lines:
        if line.startswith("Variables:") or line.startswith("Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (KeyError, ValueError, IndexError):
        raise NoiseError(f"{path}: not an ngspice ASCII raw file") from None
    if len(values) != points * (count + 1):
        raise NoiseError(f"{path}: {len(values)} values where {points * (count + 1)} belong")
    try:
        table = np.array(values, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise NoiseError(f"{path}: points out of order")
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: a value is not finite")
    vectors = dict(zip(names, table[:, 1:].T))
    frequency = vectors.get("frequency")
    if frequency is None or points < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError(f"{path}: no rising frequency scale")
    return vectors


# ------------------------------------------------------------------------------
# Device contributions
# ------------------------------------------------------------------------------

def device_name(vector):
    """Instance path of an output noise vector, kit primitive and wrapper left out."""
    rest = vector[len("onoise") + 1:]
    if len(rest) > 2 and rest[1] == ".":
        parts = rest[2:].split(".")[:-1]
        if parts and parts[-1] == "x0":
            parts = parts[:-1]     # the kit's resistor wrapper
        return ".".join(parts)
    return rest


def contributions(vectors, path="noise"):
    """Output noise power density of each device, checked against the total."""
    total = vectors.get("onoise_spectrum")
    if total is None:
        raise NoiseError(f"{path}: no onoise_spectrum")
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    present = set(names)

    def generator(name):
        return any(name[:k] in present for k, char in enumerate(name) if char in "._" and k > 6)

    devices = {}
    for name in names:
        if np.any(vectors[name] < 0):
            raise NoiseError(f"{path}: {name} reads negative noise")
        if generator(name):
            continue
        key = device_name(name)
        devices[key] = devices.get(key, 0.0) + vectors[name] ** 2
    if not devices:
        raise NoiseError(f"{path}: no device contributions (run .noise with points per summary)")
    summed = sum(devices.values())
    error = np.max(np.abs(summed - total ** 2) / total ** 2)
    if error > SUM_TOLERANCE:
        raise NoiseError(f"{path}: device contributions add up to {error:.1%} off the total")
    return devices


def block_of(device):
    for prefix, block in BLOCKS:
        if device == prefix or device.startswith(prefix + "."):
            return block
    if not device.startswith(CORE):
        return SOURCE
    return "other core devices"


# ------------------------------------------------------------------------------
# Window integration
# ------------------------------------------------------------------------------

def window_power(frequency, density, window, low=None):
    """Integral of a power density weighted by the sinc^2 of an integration window."""
    low = frequency[0] if low is None else low
    span = math.log10(frequency[-1] / low)
    grid = np.logspace(math.log10(low), math.log10(frequency[-1]),
                       max(int(span * GRID_PER_DECADE), 2))
    floor = np.finfo(float).tiny
    fine = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, floor))))
    weight = np.sinc(grid * window) ** 2
    return float(np.trapezoid(fine * weight, grid))


def interpolate(frequency, values, at):
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(values))))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def core_noise(vectors, window=WINDOW_S, path="noise"):
    """Input-referred rms of the core in the window, by block and by device (A)."""
    frequency = vectors["frequency"]
    gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"] * 1e6
    tone_gain = interpolate(frequency, gain, TONE_HZ)
    devices = contributions(vectors, path)

    def rms(density, low=None):
        return math.sqrt(window_power(frequency, density, window, low)) / tone_gain

    core = sum(density for name, density in devices.items() if name.startswith(CORE))
    if not isinstance(core, np.ndarray):
        raise NoiseError(f"{path}: no device of the core (names under {CORE})")
    blocks = {}
    for name, density in devices.items():
        block = block_of(name)
        blocks[block] = blocks.get(block, 0.0) + density
    return {
        "frequency": frequency,
        "gain": gain,
        "core": core,
        "tone_gain": tone_gain,
        "core_rms": rms(core),
        "core_rms_above_bin": rms(core, RECORD_BIN_HZ),
        "blocks": {block: rms(density) for block, density in blocks.items()},
        "devices": {name: rms(density) for name, density in devices.items()},
    }


def comparator_noise(vectors, figures):
    """Input-referred rms of the comparator pair over its first phase (V)."""
    frequency = vectors["frequency"]
    window = figures["gm_area_fs"] * 1e-15 / (figures["pair_gm_ms"] * 1e-3)
    if window <= 0:
        raise NoiseError("comparator window is not positive")
    density = vectors["inoise_spectrum"] ** 2
    return window, math.sqrt(window_power(frequency, density, window))


def node_gain(figures):
    """Differential comparison-node voltage per ampere of input imbalance."""
    gain = figures["node_mv_per_ua"] * 1e3
    if gain <= 0:
        raise NoiseError(f"node gain of {figures['node_mv_per_ua']} mV/uA is not positive")
    return gain


def reset_noise(gain, kelvin, window=WINDOW_S):
    """Input-referred rms of the kT/C left on both nodes of a pair when reset opens (A)."""
    capacitance = window / gain
    return capacitance, math.sqrt(2 * BOLTZMANN * kelvin / capacitance) / gain


def sndr_penalty(noise_ua, reference_db=None):
    """SNDR of the ideal quantizer alone and with the noise, and their penalties (dB)."""
    signal = FULL_SCALE_UA ** 2 / 2
    quantization = LSB_UA ** 2 / 12
    ideal = 10 * math.log10(signal / quantization)
    noisy = 10 * math.log10(signal / (quantization + noise_ua ** 2))
    result = {"ideal_db": ideal, "ideal_noisy_db": noisy, "ideal_penalty_db": ideal - noisy}
    if reference_db is not None:
        reference = 10 * math.log10(1 / (10 ** (-reference_db / 10) + noise_ua ** 2 / signal))
        result.update(reference_db=reference_db, reference_noisy_db=reference,
                      reference_penalty_db=reference_db - reference)
    return result


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def table(title, header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    lines = ["", title]
    for row in (header, *rows):
        cells = [str(row[0]).ljust(widths[0])]
        cells += [str(cell).rjust(width) for cell, width in zip(row[1:], widths[1:])]
        lines.append("  ".join(cells).rstrip())
    return lines


def report(schematic, extracted, comparator_run, reference_db, window=WINDOW_S):
    lines = []
    core = core_noise(read_raw(schematic / "noise_core.raw"), window, str(schematic))
    figures = read_figures(schematic / "run.log", ("kelvin", "kit_res_noise_ratio"))
    if abs(figures["kit_res_noise_ratio"] - 1) > KIT_TOLERANCE:
        raise NoiseError(f"kit resistor noise is {figures['kit_res_noise_ratio']:.3f} of 4kTR")
    flat = None
    if extracted is not None:
        flat = core_noise(read_raw(extracted / "noise_core.raw"), window, str(extracted))

    rows = []
    for spot in SPOT_HZ:
        output = interpolate(core["frequency"], np.sqrt(core["core"]), spot)
        gain = interpolate(core["frequency"], core["gain"], spot)
        row = [f"{spot / 1e6:g}", f"{output * 1e12:.2f}", f"{gain:.3f}", f"{output / gain * 1e12:.2f}"]
        if flat:
            flat_output = interpolate(flat["frequency"], np.sqrt(flat["core"]), spot)
            flat_gain = interpolate(flat["frequency"], flat["gain"], spot)
            row.append(f"{flat_output / flat_gain * 1e12:.2f}")
        rows.append(row)
    header = ["f (MHz)", "pair 4 (pA/rtHz)", "gain", "input (pA/rtHz)"]
    if flat:
        header.append("input, extracted")
    lines += table("Spot noise of the core, schematic", header, rows)

    rows = [[block, f"{value * 1e9:.1f}", f"{(value / core['core_rms']) ** 2 * 100:.1f}"]
            for block, value in sorted(core["blocks"].items(), key=lambda item: -item[1])
            if block != SOURCE]
    rows.append(["core", f"{core['core_rms'] * 1e9:.1f}", "100.0"])
    if SOURCE in core["blocks"]:
        rows.append([f"{SOURCE} (not counted)", f"{core['blocks'][SOURCE] * 1e9:.1f}", ""])
    lines += table(f"Core noise in the {window * 1e9:.3g} ns window, input-referred, schematic",
                   ["block", "rms (nA)", "share (%)"], rows)

    ranked = sorted(((name, value) for name, value in core["devices"].items()
                     if name.startswith(CORE)), key=lambda item: -item[1])
    rows = [[name[len(CORE):], f"{value * 1e9:.1f}", f"{(value / core['core_rms']) ** 2 * 100:.1f}"]
            for name, value in ranked[:TOP_DEVICES]]
    lines += table("Largest devices", ["device", "rms (nA)", "share (%)"], rows)

    pair = read_figures(comparator_run / "run.log",
                        ("pair_gm_ms", "pair_id_ua", "gm_area_fs", "node_mv_per_ua", "phase_one_ps"))
    gain = node_gain(pair)
    phase, comparator_v = comparator_noise(read_raw(comparator_run / "noise_pair.raw"), pair)
    capacitance, reset = reset_noise(gain, figures["kelvin"], window)
    comparator = comparator_v / gain
    rows = [["comparison node gain", f"{pair['node_mv_per_ua']:.2f} mV/uA"],
            ["node capacitance from the gain", f"{capacitance * 1e15:.0f} fF"],
            ["pair copy bias, gm", f"{pair['pair_id_ua']:.0f} uA, {pair['pair_gm_ms']:.2f} mS"],
            ["first phase, effective window", f"{pair['phase_one_ps']:.0f} ps, {phase * 1e12:.1f} ps"],
            ["comparator, at its input", f"{comparator_v * 1e3:.3f} mV"],
            ["comparator, input-referred", f"{comparator * 1e9:.1f} nA"],
            ["reset kT/C, input-referred", f"{reset * 1e9:.1f} nA"]]
    lines += table("Comparator and reset", ["term", "value"], rows)

    core_total = flat["core_rms"] if flat else core["core_rms"]
    total = math.sqrt(core_total ** 2 + comparator ** 2 + reset ** 2)
    rows = [["core, schematic", f"{core['core_rms'] * 1e9:.1f}",
             f"{core['core_rms_above_bin'] * 1e9:.1f}"]]
    if flat:
        rows.append(["core, extracted", f"{flat['core_rms'] * 1e9:.1f}",
                     f"{flat['core_rms_above_bin'] * 1e9:.1f}"])
    rows += [["comparator", f"{comparator * 1e9:.1f}", ""],
             ["reset kT/C", f"{reset * 1e9:.1f}", ""],
             ["total", f"{total * 1e9:.1f}", ""]]
    lines += table("Input-referred rms noise current",
                   ["term", "rms (nA)", f"above {RECORD_BIN_HZ / 1e6:.2f} MHz (nA)"], rows)

    penalty = sndr_penalty(total * 1e6, reference_db)
    rows = [["ideal 7-level quantizer", f"{penalty['ideal_db']:.3f}",
             f"{penalty['ideal_noisy_db']:.3f}", f"{penalty['ideal_penalty_db']:.4f}"]]
    if reference_db is not None:
        rows.append(["transistors, no noise", f"{penalty['reference_db']:.3f}",
                     f"{penalty['reference_noisy_db']:.3f}", f"{penalty['reference_penalty_db']:.4f}"])
    lines += table("SNDR of the full-scale tone",
                   ["case", "without (dB)", "with noise (dB)", "penalty (dB)"], rows)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise estimate from the noise benches.")
    parser.add_argument("schematic", help="run folder of bench noise on the schematic core")
    parser.add_argument("comparator", help="run folder of bench noise_comparator")
    parser.add_argument("--extracted", help="run folder of bench noise on the extracted core")
    parser.add_argument("--sndr", help="record of bench sndr, whose SNDR is the reference")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply of the sndr record")
    arguments = parser.parse_args(argv)

    extracted = Path(arguments.extracted) if arguments.extracted else None
    try:
        reference = sndr.measure(arguments.sndr, arguments.vdd)["sndr_db"] if arguments.sndr else None
        lines = report(Path(arguments.schematic), extracted, Path(arguments.comparator), reference)
    except (NoiseError, MeasureError, RunLogError) as error:
        print(f"noise_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines[1:]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
