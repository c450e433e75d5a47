import pytest

from measure import saturation
from measure.waveform import MeasureError

OPERATING = """ BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xdut.xinp.msky130 m.xdut.xipp.msky130 m.xhnp1.msky130_fd_p
      model a b c
        vds    0.6   -0.30    0.7
      vdsat    0.1    0.35    0.2

 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xdut.xgpcopycas1.ms
      model d
        vds    0.5
      vdsat    0.2
"""

NESTED = """ BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xgm.xkna.msky130 m.xout.xkna.msky130 m.xbias.xrcn.msky130 m.xvn0.msky130
      model a b c d
        vds    0.30    0.25    0.40    0.05
      vdsat    0.20    0.20    0.10    0.30
         id  1e-04  1e-04  2e-05  1e-05
"""


def write(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    return str(path)


def test_margins_take_magnitudes_and_skip_the_bench(tmp_path):
    margins = saturation.read_margins(write(tmp_path, OPERATING))
    assert set(margins) == {"xdut.xinp", "xdut.xipp", "xdut.xgpcopycas1"}
    assert margins["xdut.xipp"] == pytest.approx(-0.05)
    assert min(margins, key=margins.get) == "xdut.xipp"


def test_margins_skip_devices_without_current(tmp_path):
    text = """ BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xdut.xinp.msky130 m.xdut.xsgnp.msky130 m.xdut.xstartinvn.m
      model a b c
        vds    0.6    0.0    0.0
      vdsat    0.1    0.2    0.3
         id  7e-04  1e-12  -2e-11
"""
    margins = saturation.read_margins(write(tmp_path, text))
    assert set(margins) == {"xdut.xinp"}
    assert margins["xdut.xinp"] == pytest.approx(0.5)


def test_margins_of_several_instances_keep_their_paths(tmp_path):
    margins = saturation.read_margins(write(tmp_path, NESTED), duts=("xgm", "xout", "xbias"))
    assert set(margins) == {"xgm.xkna", "xout.xkna", "xbias.xrcn"}
    assert margins["xout.xkna"] == pytest.approx(0.05)
    assert margins["xgm.xkna"] == pytest.approx(0.10)


@pytest.mark.parametrize("first, second", [(0.30, 0.25), (0.25, 0.30)])
def test_least_is_the_smaller_in_either_order(tmp_path, capsys, first, second):
    text = NESTED.replace("0.30    0.25", f"{first:.2f}    {second:.2f}")
    saturation.emit_least(write(tmp_path, text), duts=("xgm", "xout"))
    printed = capsys.readouterr().out
    assert "sat_margin_mv = 50" in printed
    assert ("xout.xkna" if second < first else "xgm.xkna") in printed


def test_margins_reject_a_short_row(tmp_path):
    text = """ BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xdut.xinp.msky130 m.xdut.xipp.msky130
      model a b
        vds    0.6    0.2
      vdsat    0.1
"""
    with pytest.raises(MeasureError):
        saturation.read_margins(write(tmp_path, text))


def test_margins_reject_a_garbled_number(tmp_path):
    with pytest.raises(MeasureError):
        saturation.read_margins(write(tmp_path, OPERATING.replace("0.35", "0.3x")))


def test_margins_need_a_file_and_a_device(tmp_path):
    with pytest.raises(MeasureError):
        saturation.read_margins(str(tmp_path / "missing.txt"))
    with pytest.raises(MeasureError):
        saturation.read_margins(write(tmp_path, OPERATING), duts=("xnone",))


SWITCHED = """ BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xsampler.x202.msky m.xsampler.x185.msky m.xsampler.x172.msky
      model a b c
        vds    0.0000    1.0420   -0.7522
      vdsat    0.231    0.487    0.224
         id  2.5e-08  5.2e-05  -5.2e-05
"""


def test_closed_switches_are_left_out_only_when_asked(tmp_path):
    path = write(tmp_path, SWITCHED)
    every = saturation.read_margins(path, duts=("xsampler",))
    assert min(every, key=every.get) == "xsampler.x202"
    held = saturation.read_margins(path, duts=("xsampler",), closed_v=0.01)
    assert set(held) == {"xsampler.x185", "xsampler.x172"}
    assert held["xsampler.x172"] == pytest.approx(0.5282)
