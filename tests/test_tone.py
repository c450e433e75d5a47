import math
import subprocess
import sys

import numpy as np
import pytest

from measure import tone
from measure.waveform import MeasureError

IF_HZ = 40e6


def uneven_time(length, step=5e-12, seed=3):
    random = np.random.default_rng(seed)
    steps = random.uniform(0.3, 1.0, int(2 * length / step)) * step
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= length] if time[-1] > length else time


def test_phasor_amplitude_and_phase():
    time = uneven_time(110e-9)
    signal = 0.3 * np.cos(2 * np.pi * IF_HZ * time + math.radians(40)) + 0.05
    start, length = tone.last_window(time, 100e-9)
    value = tone.phasor(time, signal, IF_HZ, start, length)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert math.degrees(np.angle(value)) == pytest.approx(40, abs=0.1)


def test_phasor_ignores_other_coherent_tones():
    time = uneven_time(110e-9, step=1e-12)
    signal = 0.1 * np.cos(2 * np.pi * IF_HZ * time) + 1.0 * np.cos(2 * np.pi * 760e6 * time)
    value = tone.phasor(time, signal, IF_HZ, *tone.last_window(time, 100e-9))
    assert abs(value) == pytest.approx(0.1, rel=5e-3)


def test_phasor_refuses_incoherent_window():
    time = uneven_time(110e-9)
    with pytest.raises(MeasureError):
        tone.phasor(time, np.cos(time), IF_HZ, *tone.last_window(time, 90e-9))


def test_window_longer_than_waveform_fails():
    with pytest.raises(MeasureError):
        tone.last_window(uneven_time(50e-9), 100e-9)


def test_quadrature_error_sign_and_size():
    lagging = tone.quadrature_error_deg(1.0, np.exp(-1j * math.radians(87)))
    assert lagging == pytest.approx(3.0, abs=1e-9)
    assert tone.quadrature_error_deg(1.0, np.exp(-1j * math.radians(93))) == pytest.approx(3.0, abs=1e-9)
    assert tone.quadrature_error_deg(1.0, np.exp(1j * math.radians(90))) == pytest.approx(180.0, abs=1e-9)
    assert tone.quadrature_error_deg(np.exp(-1j * math.radians(90)), 1.0) == pytest.approx(180.0, abs=1e-9)


def test_return_loss_known_loads():
    assert tone.return_loss_db(150.0, 1.0, 100.0) == pytest.approx(-20 * math.log10(0.2))
    assert tone.return_loss_db(50.0, 1.0, 100.0) == pytest.approx(-20 * math.log10(1 / 3))
    assert tone.return_loss_db(-150.0, 1.0, 100.0) < 0


def test_ratio_db():
    assert tone.ratio_db(10.0, 1.0) == pytest.approx(20.0)
    assert tone.ratio_db(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(MeasureError):
        tone.ratio_db(1.0, 0.0)


def test_average_is_time_weighted():
    time = np.array([0.0, 1e-9, 1.001e-9, 10e-9])
    signal = np.array([1.0, 1.0, 0.0, 0.0])
    assert tone.average(time, signal, 0.0, 10e-9) == pytest.approx(0.1, abs=1e-3)


def test_waveform_reader_rejects_bad_files(tmp_path):
    from measure import waveform

    with pytest.raises(MeasureError):
        waveform.read(tmp_path / "none.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time v(a)\n 0 1\n 1e-9 abc\n")
    with pytest.raises(MeasureError):
        waveform.read(garbled)
    short = tmp_path / "short.dat"
    short.write_text(" time v(a)\n 0 1\n 1e-9\n")
    with pytest.raises(MeasureError):
        waveform.read(short)
    headless = tmp_path / "headless.dat"
    headless.write_text(" 0 1\n 1e-9 2\n")
    with pytest.raises(MeasureError):
        waveform.read(headless)


@pytest.mark.parametrize("module", ["chain", "image", "pole", "startup"])
def test_command_fails_without_data(tmp_path, module):
    result = subprocess.run([sys.executable, "-m", f"measure.{module}", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "measure error" in result.stderr
