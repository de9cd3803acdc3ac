# ------------------------------------------------------------------------------
# test_noise_table.py
# Noise estimate from synthetic noise spectra
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import noise_table  # noqa: E402

WINDOW    = 0.5 / 300e6
BANDWIDTH = 1 / (2 * WINDOW)      # noise bandwidth of the sinc^2 window
KELVIN    = 300.15

SINK      = "onoise.m.xcore.xsump.xmsnk.msky130_fd_pr__nfet_01v8"
COPY      = "onoise.m.xcore.xfanp.xmb4.msky130_fd_pr__nfet_01v8"
RESISTOR  = "onoise_r.xcore.xref.xrs.x0.rbody"
SOURCE    = "onoise_rsp"


def write_raw(path, frequency, vectors):
    vectors = {name: values for name, values in vectors.items() if name != "frequency"}
    names = ["frequency", *vectors]
    columns = [frequency, *vectors.values()]
    lines = ["Title: synthetic", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(frequency)):
        lines.append(f" {point}\t{columns[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def core_vectors(frequency, densities, gain=1.0):
    """Output vectors of .noise from per-device densities (A/rtHz) and a flat gain."""
    vectors = {"frequency": frequency}
    for name, density in densities.items():
        level = np.full_like(frequency, density)
        vectors[name] = level
        suffix = "_thermal" if name.startswith("onoise_r") else ".id"
        vectors[name + suffix] = level
    total = np.sqrt(sum(np.full_like(frequency, density) ** 2 for density in densities.values()))
    vectors["onoise_spectrum"] = total
    vectors["inoise_spectrum"] = total / gain * 1e6
    return vectors


def frequencies(high=1e11):
    return np.logspace(3, math.log10(high), int(20 * (math.log10(high) - 3)) + 1)


def write_runs(root, densities, gain=1.0, pair=None, ratio=1.0):
    schematic = root / "schematic"
    comparator = root / "comparator"
    schematic.mkdir()
    comparator.mkdir()
    frequency = frequencies()
    write_raw(schematic / "noise_core.raw", frequency, core_vectors(frequency, densities, gain))
    (schematic / "run.log").write_text(f"kelvin = {KELVIN}\nkit_res_noise_ratio = {ratio}\n")
    pair = pair or {"pair_gm_ms": 2.0, "pair_id_ua": 300.0, "gm_area_fs": 80.0,
                    "node_mv_per_ua": 10.0, "phase_one_ps": 60.0}
    (comparator / "run.log").write_text("".join(f"{key} = {value}\n" for key, value in pair.items()))
    pair_frequency = frequencies(1e13)
    write_raw(comparator / "noise_pair.raw", pair_frequency,
              {"inoise_spectrum": np.full_like(pair_frequency, 4e-9),
               "onoise_spectrum": np.full_like(pair_frequency, 8e-12)})
    return schematic, comparator


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_white_noise_in_window():
    frequency = frequencies()
    core = noise_table.core_noise(core_vectors(frequency, {COPY: 10e-12}), WINDOW)
    assert core["core_rms"] == pytest.approx(10e-12 * math.sqrt(BANDWIDTH), rel=2e-3)
    assert core["tone_gain"] == pytest.approx(1.0)


def test_gain_refers_noise_to_input():
    frequency = frequencies()
    core = noise_table.core_noise(core_vectors(frequency, {COPY: 10e-12}, gain=0.5), WINDOW)
    assert core["core_rms"] == pytest.approx(20e-12 * math.sqrt(BANDWIDTH), rel=2e-3)


def test_window_narrows_with_length():
    frequency = frequencies()
    vectors = core_vectors(frequency, {COPY: 10e-12})
    short = noise_table.core_noise(vectors, WINDOW)["core_rms"]
    long = noise_table.core_noise(vectors, 2 * WINDOW)["core_rms"]
    assert short / long == pytest.approx(math.sqrt(2), rel=2e-3)


@pytest.mark.parametrize("sink, copy", [(8e-12, 4e-12), (4e-12, 8e-12)])
def test_blocks_and_ranking(sink, copy):
    frequency = frequencies()
    densities = {SINK: sink, COPY: copy, RESISTOR: 1e-12, SOURCE: 3e-12}
    core = noise_table.core_noise(core_vectors(frequency, densities), WINDOW)
    root = math.sqrt(BANDWIDTH)
    assert core["blocks"]["summing stages"] == pytest.approx(sink * root, rel=2e-3)
    assert core["blocks"]["fan-outs"] == pytest.approx(copy * root, rel=2e-3)
    assert core["blocks"]["references and bias"] == pytest.approx(1e-12 * root, rel=2e-3)
    assert core["blocks"]["bench source"] == pytest.approx(3e-12 * root, rel=2e-3)
    assert core["core_rms"] == pytest.approx(math.sqrt(sink ** 2 + copy ** 2 + 1e-24) * root,
                                             rel=2e-3)
    ranked = sorted(core["devices"], key=lambda name: -core["devices"][name])
    first = "xcore.xsump.xmsnk" if sink > copy else "xcore.xfanp.xmb4"
    assert ranked[0] == first


def test_device_names():
    assert noise_table.device_name(SINK) == "xcore.xsump.xmsnk"
    assert noise_table.device_name(RESISTOR) == "xcore.xref.xrs"
    assert noise_table.device_name(SOURCE) == "rsp"


def test_comparator_window():
    frequency = frequencies(1e13)
    vectors = {"frequency": frequency, "inoise_spectrum": np.full_like(frequency, 4e-9)}
    figures = {"gm_area_fs": 80.0, "pair_gm_ms": 2.0}
    window, rms = noise_table.comparator_noise(vectors, figures)
    assert window == pytest.approx(40e-12)
    assert rms == pytest.approx(4e-9 * math.sqrt(1 / (2 * 40e-12)), rel=2e-3)


def test_reset_noise():
    capacitance, rms = noise_table.reset_noise(10e3, KELVIN, WINDOW)
    assert capacitance == pytest.approx(WINDOW / 10e3)
    assert rms == pytest.approx(math.sqrt(2 * 1.380649e-23 * KELVIN / capacitance) / 10e3)


def test_sndr_penalty():
    quiet = noise_table.sndr_penalty(0.0, 18.0)
    assert quiet["ideal_db"] == pytest.approx(10 * math.log10(35 ** 2 / 2 / (100 / 12)))
    assert quiet["ideal_penalty_db"] == pytest.approx(0.0)
    assert quiet["reference_penalty_db"] == pytest.approx(0.0)
    equal = noise_table.sndr_penalty(10 / math.sqrt(12), 18.0)
    assert equal["ideal_penalty_db"] == pytest.approx(10 * math.log10(2))
    # noise equal to the reference's own error power also halves its SNDR
    reference = noise_table.sndr_penalty(math.sqrt(35 ** 2 / 2 * 10 ** -1.8), 18.0)
    assert reference["reference_penalty_db"] == pytest.approx(10 * math.log10(2))


def test_report(tmp_path, capsys):
    schematic, comparator = write_runs(tmp_path, {SINK: 8e-12, COPY: 4e-12, SOURCE: 3e-12})
    assert noise_table.main([str(schematic), str(comparator)]) == 0
    lines = capsys.readouterr().out.splitlines()
    total = [line for line in lines if line.startswith("total")]
    core = math.sqrt(80e-24 * BANDWIDTH)
    comparator_rms = 4e-9 * math.sqrt(1 / (2 * 40e-12)) / 10e3
    _, reset = noise_table.reset_noise(10e3, KELVIN, WINDOW)
    expected = math.sqrt(core ** 2 + comparator_rms ** 2 + reset ** 2)
    assert float(total[0].split()[1]) == pytest.approx(expected * 1e9, abs=0.1)


# ------------------------------------------------------------------------------
# Refused input
# ------------------------------------------------------------------------------

def test_contributions_must_add_up():
    frequency = frequencies()
    vectors = core_vectors(frequency, {SINK: 8e-12, COPY: 4e-12})
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.1
    with pytest.raises(noise_table.NoiseError, match="add up"):
        noise_table.core_noise(vectors, WINDOW)


def test_negative_contribution():
    frequency = frequencies()
    vectors = core_vectors(frequency, {SINK: 8e-12, COPY: 4e-12})
    vectors[COPY] = -vectors[COPY]
    with pytest.raises(noise_table.NoiseError, match="negative"):
        noise_table.core_noise(vectors, WINDOW)


def test_no_core_device():
    frequency = frequencies()
    with pytest.raises(noise_table.NoiseError, match="no device of the core"):
        noise_table.core_noise(core_vectors(frequency, {SOURCE: 3e-12}), WINDOW)


def test_truncated_raw(tmp_path):
    # a four-point header cut off after two points
    frequency = np.array([1e3, 1e4, 1e5, 1e6])
    vectors = {"inoise_spectrum": np.full(4, 1e-5), "onoise_spectrum": np.full(4, 1e-11)}
    path = write_raw(tmp_path / "noise.raw", frequency, vectors)
    text = path.read_text()
    path.write_text(text[:text.index(" 2\t")])
    with pytest.raises(noise_table.NoiseError, match="values where"):
        noise_table.read_raw(path)


def test_garbled_raw(tmp_path):
    frequency = frequencies()
    path = write_raw(tmp_path / "noise.raw", frequency, core_vectors(frequency, {COPY: 1e-12}))
    path.write_text(path.read_text().replace("1.000000000000000e-12", "1.0x0e-12", 1))
    with pytest.raises(noise_table.NoiseError, match="not a number"):
        noise_table.read_raw(path)


def test_missing_run(tmp_path, capsys):
    assert noise_table.main([str(tmp_path / "none"), str(tmp_path / "none")]) == 1
    assert "noise_core.raw" in capsys.readouterr().err


def test_missing_figure(tmp_path, capsys):
    schematic, comparator = write_runs(tmp_path, {COPY: 4e-12})
    log = comparator / "run.log"
    log.write_text(log.read_text().replace("gm_area_fs", "gm_area_xx"))
    assert noise_table.main([str(schematic), str(comparator)]) == 1
    assert "no gm_area_fs" in capsys.readouterr().err


def test_missing_sndr_record(tmp_path, capsys):
    schematic, comparator = write_runs(tmp_path, {COPY: 4e-12})
    assert noise_table.main([str(schematic), str(comparator), "--sndr", str(tmp_path / "none")]) == 1
    assert "no such record" in capsys.readouterr().err


def test_silent_kit_resistor(tmp_path, capsys):
    schematic, comparator = write_runs(tmp_path, {COPY: 4e-12}, ratio=0.0)
    assert noise_table.main([str(schematic), str(comparator)]) == 1
    assert "4kTR" in capsys.readouterr().err
