import math

import pytest

from measure import chain, image
from measure.waveform import MeasureError
from tests import signals


def test_chain_figures_known_answers():
    figures = chain.figures(signals.chain_waves(gain_db=25.0, quad_lag_deg=88.0, port_ohm=150.0, power_w=30e-3))
    assert figures["gain_db"] == pytest.approx(25.0, abs=0.01)
    assert figures["quad_error_deg"] == pytest.approx(2.0, abs=0.01)
    assert figures["rl_db"] == pytest.approx(-20 * math.log10(0.2), abs=0.01)
    assert figures["power_mw"] == pytest.approx(30.0, rel=1e-6)
    assert figures["stage1_cm_v"] == pytest.approx(0.77, abs=1e-6)


def test_chain_catches_reversed_rotation():
    figures = chain.figures(signals.chain_waves(quad_lag_deg=-90.0))
    assert figures["quad_error_deg"] == pytest.approx(180.0, abs=0.01)


def test_chain_needs_power_from_the_supply():
    waves = signals.chain_waves(power_w=-1e-3)
    with pytest.raises(chain.MeasureError):
        chain.figures(waves)


def test_chain_missing_vector():
    waves = signals.chain_waves()
    del waves["v(outqn)"]
    with pytest.raises(chain.MeasureError):
        chain.figures(waves)


def test_image_rejection_both_orders():
    wanted = signals.chain_waves(rf_hz=760e6, gain_db=25.0)
    unwanted = signals.chain_waves(rf_hz=840e6, gain_db=-3.0)
    assert image.figures(wanted, unwanted)["irr_db"] == pytest.approx(28.0, abs=0.01)
    weak = signals.chain_waves(rf_hz=760e6, gain_db=-3.0)
    strong = signals.chain_waves(rf_hz=840e6, gain_db=25.0)
    assert image.figures(weak, strong)["irr_db"] == pytest.approx(-28.0, abs=0.01)


def test_image_command_reads_both_runs(tmp_path, capsys):
    signals.write(tmp_path / "wanted.dat", signals.chain_waves(rf_hz=760e6, gain_db=25.0))
    signals.write(tmp_path / "image.dat", signals.chain_waves(rf_hz=840e6, gain_db=0.0))
    image.main(["image", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["irr_db"]) == pytest.approx(25.0, abs=0.01)


def test_image_code_bench_reads_one_period(tmp_path, capsys):
    signals.write(tmp_path / "wanted.dat", signals.chain_waves(rf_hz=760e6, gain_db=25.0, length=86e-9))
    signals.write(tmp_path / "image.dat", signals.chain_waves(rf_hz=840e6, gain_db=-1.0, length=86e-9))
    image.main(["image", "--one-period", "--code", "11", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["code11_irr_db"]) == pytest.approx(26.0, abs=0.01)
    assert "irr_db" not in printed


def test_image_code_bench_needs_a_code(tmp_path):
    with pytest.raises(MeasureError):
        image.main(["image", "--code", str(tmp_path)])
    with pytest.raises(MeasureError):
        image.main(["image", "--code", "12", str(tmp_path)])


def test_image_short_run_fails_the_long_window(tmp_path):
    signals.write(tmp_path / "wanted.dat", signals.chain_waves(rf_hz=760e6, length=86e-9))
    signals.write(tmp_path / "image.dat", signals.chain_waves(rf_hz=840e6, length=86e-9))
    with pytest.raises(MeasureError):
        image.main(["image", str(tmp_path)])


def test_image_stage1_common_mode_is_the_mean_of_the_i_nodes():
    wanted = signals.chain_waves()
    wanted["v(xdut.s1ip)"] = wanted["v(xdut.s1ip)"] + 0.05
    assert image.figures(wanted, signals.chain_waves(rf_hz=840e6))["stage1_cm_v"] == pytest.approx(0.795, abs=1e-6)
