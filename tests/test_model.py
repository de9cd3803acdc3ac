# ------------------------------------------------------------------------------
# test_model.py
# Known answers of the real-number model
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import delay, sndr, thresholds
from measure.record import read_record
from model import bench

IDEAL = {f"THRESHOLD_{k}_UA": value for k, value in
         zip(range(1, 7), [-25.0, -15.0, -5.0, 5.0, 15.0, 25.0])}


def model(tmp_path, **parameters):
    return bench.compile_model(tmp_path, {**IDEAL, "VDD": 1.8, **parameters})


def test_thresholds_read_back_moved_both_ways(tmp_path):
    program = model(tmp_path, THRESHOLD_2_UA=-17.0, THRESHOLD_4_UA=7.5)
    record = bench.run_model(program, "thresholds", tmp_path / "thresholds.txt")
    found = thresholds.measure(record, 1.8)
    assert found["threshold_2"] == pytest.approx(-17.0, abs=0.55)
    assert found["threshold_4"] == pytest.approx(7.5, abs=0.55)
    assert found["threshold_1"] == pytest.approx(-25.0, abs=0.55)
    assert found["error_max_ua"] == pytest.approx(2.5, abs=0.55)


@pytest.mark.parametrize("delay_ns", [0.4, 0.9])
def test_outputs_follow_the_edge_by_the_delay(tmp_path, delay_ns):
    program = model(tmp_path, DELAY_NS=delay_ns)
    record = bench.run_model(program, "thresholds", tmp_path / "thresholds.txt")
    assert delay.measure(record, 1.8)["delay_ns"] == pytest.approx(delay_ns, abs=0.03)


def test_longer_lag_samples_earlier(tmp_path):
    leads = [bench.model_lead(tmp_path, {**IDEAL, "VDD": 1.8, "LAG_NS": lag}, 5.0)
             for lag in (0.2, 0.8)]
    assert 0.85 < leads[0] < leads[1] < 1.7


def test_full_scale_sine_gives_the_seven_level_sndr(tmp_path):
    # An ideal 7-level quantizer on a 35 uA peak gives about 18.3 dB.
    record = bench.run_model(model(tmp_path, LAG_NS=0.05), "sndr", tmp_path / "sndr.txt")
    table = read_record(record, ["time", "v(id)"])
    assert np.max(np.abs(table["v(id)"])) == pytest.approx(35.0, abs=0.01)
    assert sndr.measure(record, 1.8)["sndr_db"] == pytest.approx(18.3, abs=0.5)
