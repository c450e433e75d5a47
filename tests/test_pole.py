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


NARROWEST = 0.93
LOSS = {"01": 0.0065, "10": 0.013, "11": 1 - (1 - 0.0065) * (1 - 0.013)}


def code_poles(centres=(40.0, 39.0, 41.0, 40.5)):
    return {
        code: {stage: rotating(centre, NARROWEST * math.sqrt(1 - loss)) for stage, centre in enumerate(centres, start=1)}
        for code, loss in LOSS.items()
    }


def expected_widening(code):
    return (math.log(NARROWEST * math.sqrt(1 - LOSS[code])) / math.log(NARROWEST) - 1) * 100


def run_codes(folder, capsys):
    pole.main(["pole", "--codes", str(folder)])
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed.setdefault(name, []).append(float(value))
    return printed


def test_codes_known_answer(tmp_path, capsys):
    poles = code_poles()
    poles["10"][3] = rotating(-40.0, abs(poles["10"][3]))
    for code, stages in poles.items():
        truth = [stages[stage] for stage in range(1, 5)]
        signals.write(tmp_path / f"pole{code}.dat", signals.pole_waves(truth, KICKS, step=5e-12))
    printed = run_codes(tmp_path, capsys)

    assert expected_widening("11") == pytest.approx(13.51, abs=0.01)
    for code in pole.CODES:
        assert printed[f"code{code}_stage2_fc_mhz"][0] == pytest.approx(39.0, abs=0.05)
        assert printed[f"code{code}_stage1_radius"][0] == pytest.approx(abs(poles[code][1]), abs=1e-3)
        assert printed[f"code{code}_stage4_widening_pct"][0] == pytest.approx(expected_widening(code), abs=0.5)
        assert len(printed[f"code{code}_fc_mhz"]) == 4
        assert len(printed[f"code{code}_radius"]) == 4
    assert printed["code10_stage3_fc_mhz"][0] == pytest.approx(-40.0, abs=0.05)
    assert printed["code11_widening_pct"][0] == pytest.approx(expected_widening("11"), abs=0.5)


def test_codes_widest_stage_in_both_orders():
    assert pole.widest([3.0, 12.0]) == 12.0
    assert pole.widest([12.0, 3.0]) == 12.0
    for wide_stage in (1, 4):
        poles = code_poles()
        poles["11"][wide_stage] = rotating(40.0, 0.90)
        figures = dict(pole.code_figures(poles))
        assert figures["code11_widening_pct"] == pytest.approx(figures[f"code11_stage{wide_stage}_widening_pct"])
        assert figures["code11_widening_pct"] > expected_widening("11") + 10


def test_codes_missing_run_fails(tmp_path):
    truth = [rotating(40.0, 0.92)] * 4
    signals.write(tmp_path / "pole01.dat", signals.pole_waves(truth, KICKS, step=5e-12))
    signals.write(tmp_path / "pole11.dat", signals.pole_waves(truth, KICKS, step=5e-12))
    with pytest.raises(MeasureError):
        pole.main(["pole", "--codes", str(tmp_path)])
    poles = code_poles()
    del poles["10"]
    with pytest.raises(MeasureError):
        pole.code_figures(poles)


def test_codes_garbled_run_fails(tmp_path):
    truth = [rotating(40.0, 0.92)] * 4
    for code in pole.CODES:
        signals.write(tmp_path / f"pole{code}.dat", signals.pole_waves(truth, KICKS, step=5e-12))
    (tmp_path / "pole10.dat").write_text(" time v(ph1)\n 0 nan\n 1e-12 oops\n")
    with pytest.raises(MeasureError):
        pole.main(["pole", "--codes", str(tmp_path)])


def test_codes_radius_outside_unit_circle_fails():
    poles = code_poles()
    poles["11"][2] = rotating(40.0, 1.01)
    with pytest.raises(MeasureError):
        pole.code_figures(poles)
