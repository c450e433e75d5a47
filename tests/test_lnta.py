import math

import pytest

from measure import lnta
from measure.waveform import MeasureError
from tests.test_saturation import OPERATING

NOISE = """frequency = 7.600000e+08
inoise_spectrum = 1.0e-17
onoise_spectrum = 1.000000e-15
onoise_rsp = 1.5e-16
onoise_rsp_thermal = 1.5e-16
onoise_rsn = 1.5e-16
onoise.m.xdut.xinp.msky130_fd_pr__nfet_01v8_lvt = 2.0e-16
onoise.m.xdut.xinp.msky130_fd_pr__nfet_01v8_lvt.id = 1.9e-16
onoise.m.xdut.xgnp1.msky130_fd_pr__nfet_01v8_lvt = 1.0e-16
onoise.m.xdut.xgnp2.msky130_fd_pr__nfet_01v8_lvt = 1.0e-16
onoise_r.xdut.xrtopp.x0.rbody = 1.5e-16
onoise_r.xdut.xrtopp.x0.rbody_thermal = 1.5e-16
onoise_r.xdut.xrtopp.x0.rhead = 0.5e-16
onoise.m.xhnp1.msky130_fd_pr__nfet_01v8_lvt = 1.0e-16
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_shares_group_matched_units_and_the_source(tmp_path):
    shares = lnta.noise_shares(lnta.read_values(write(tmp_path, "noise.txt", NOISE)))
    assert shares["source"] == pytest.approx(0.30)
    assert shares["xinp"] == pytest.approx(0.20)
    assert shares["xgnp"] == pytest.approx(0.20)
    assert shares["xrtopp"] == pytest.approx(0.20)
    assert shares["bench"] == pytest.approx(0.10)


def test_shares_must_add_up(tmp_path):
    text = NOISE.replace("onoise_spectrum = 1.000000e-15", "onoise_spectrum = 2.000000e-15")
    with pytest.raises(MeasureError):
        lnta.noise_shares(lnta.read_values(write(tmp_path, "noise.txt", text)))


def test_noise_figure_leaves_out_the_hold(tmp_path, capsys):
    write(tmp_path, "lnta_noise.txt", NOISE)
    write(tmp_path, "lnta_op.txt", OPERATING)
    lnta.main(["lnta", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["nf_db"]) == pytest.approx(10 * math.log10(0.9 / 0.3), abs=1e-4)
