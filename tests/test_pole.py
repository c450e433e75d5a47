import cmath
import math

import numpy as np
import pytest

from measure import pole
from measure.waveform import MeasureError
from tests import signals

KICKS = (46e-9, 34e-9, 22e-9, 10e-9)


def rotating(centre_mhz, radius):
    return radius * cmath.exp(2j * math.pi * centre_mhz * 1e6 / pole.PHASE_RATE_HZ)


def fitted(waves):
    ends = pole.phase_ends(waves)
    return [pole.stage_pole(waves, ends, f"s{stage}", f"v(kick{stage})") for stage in range(1, 5)]


def test_pole_fit_known_stages():
    truth = [rotating(40.0, 0.93), rotating(38.5, 0.95), rotating(41.5, 0.90), rotating(40.0, 0.97)]
    for expected, found in zip(truth, fitted(signals.pole_waves(truth, KICKS))):
        assert pole.centre_mhz(found) == pytest.approx(pole.centre_mhz(expected), abs=0.05)
        assert abs(found) == pytest.approx(abs(expected), abs=1e-3)


def test_pole_reversed_rotation_is_negative():
    truth = [rotating(-40.0, 0.93)] * 4
    found = fitted(signals.pole_waves(truth, KICKS))
    assert pole.centre_mhz(found[0]) == pytest.approx(-40.0, abs=0.05)


def test_pole_swapped_i_and_q_is_caught():
    truth = [rotating(40.0, 0.93)] * 4
    waves = signals.pole_waves(truth, KICKS)
    waves["v(s1ip)"], waves["v(s1qp)"] = waves["v(s1qp)"], waves["v(s1ip)"]
    waves["v(s1in)"], waves["v(s1qn)"] = waves["v(s1qn)"], waves["v(s1in)"]
    found = fitted(waves)
    assert pole.centre_mhz(found[0]) == pytest.approx(-40.0, abs=0.05)


def test_pole_rejects_a_response_that_is_no_pole():
    samples = np.concatenate([np.zeros(20), np.random.default_rng(1).normal(size=40) * 1e-3])
    with pytest.raises(MeasureError):
        pole.fit_pole(samples.astype(complex), 20)


def test_pole_without_kick_fails():
    waves = signals.pole_waves([rotating(40.0, 0.93)] * 4, KICKS)
    waves["v(kick2)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        fitted(waves)


def test_pole_without_clock_fails():
    waves = signals.pole_waves([rotating(40.0, 0.93)] * 4, KICKS)
    waves["v(ph3)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        pole.phase_ends(waves)
