import numpy as np
import pytest

from measure import startup
from measure.waveform import MeasureError


def ramp_waves(delays, length=200e-9, ramp=20e-9):
    time = np.arange(0.0, length, 0.1e-9)
    waves = {"time": time, "supply": np.clip(time / ramp, 0, 1) * 1.8}
    for name, delay in delays.items():
        waves[name] = 0.77 * (1 - np.exp(-np.clip(time - ramp, 0, None) / delay))
    return waves


def operating(waves):
    return {name: np.array([values[-1]]) for name, values in waves.items()}


def test_settle_time_of_an_exponential():
    waves = ramp_waves({"stage1_cm": 10e-9})
    result = startup.figures(waves, operating(waves))
    expected = 10 * np.log(0.77 / 0.01)
    assert result["stage1_cm_settle_ns"] == pytest.approx(expected, abs=0.2)
    assert result["settle_ns"] == pytest.approx(expected, abs=0.2)


def test_worst_node_in_both_orders():
    first = ramp_waves({"slow": 20e-9, "fast": 5e-9})
    second = ramp_waves({"fast": 5e-9, "slow": 20e-9})
    for waves in (first, second):
        assert startup.figures(waves, operating(waves))["settle_ns"] == pytest.approx(20 * np.log(77), abs=0.3)


def test_latched_state_shows_as_shift():
    waves = ramp_waves({"stage1_cm": 10e-9})
    reference = operating(waves)
    reference["stage1_cm"] = reference["stage1_cm"] + 0.3
    assert startup.figures(waves, reference)["op_shift_mv"] == pytest.approx(300, abs=1)


def test_unsettled_node_fails():
    waves = ramp_waves({"stage1_cm": 10e-9})
    waves["stage1_cm"] = waves["stage1_cm"] + 0.05 * np.sin(waves["time"] * 2e8)
    with pytest.raises(MeasureError):
        startup.figures(waves, operating(waves))


def test_operating_point_file_must_hold_one_row(tmp_path):
    path = tmp_path / "op.dat"
    path.write_text(" stage1_cm\n 0.77\n 0.78\n")
    with pytest.raises(MeasureError):
        startup.read_operating_point(path)
