import pytest

from measure import gmcell
from measure.waveform import MeasureError

OPERATING = """ BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xsatup.xkna.msky130 m.xsatdown.xknb.msky130 m.xub.xcpsink.msky m.xgm.xkna.msky130
      model a b c d
        vds    0.180    0.150    0.300    0.010
      vdsat    0.100    0.100    0.100    0.200
         id  1.3e-04  1.3e-04  6.0e-05  1.3e-04

 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xub.xsn.msky130 m.xsatup.xsna.msky130
      model e f
        vds    0.000    0.000
      vdsat    0.400    0.040
         id  2.0e-09  1.0e-30
"""


def write(tmp_path, text):
    path = tmp_path / gmcell.OPERATING_FILE
    path.write_text(text)
    return str(path)


def test_least_margin_over_the_cells_and_the_shared_block(tmp_path):
    least, margin = gmcell.least_margin(write(tmp_path, OPERATING))
    assert least == "xsatdown.xknb"
    assert margin == pytest.approx(0.050)


@pytest.mark.parametrize("up, down, device", [(0.130, 0.170, "xsatup.xkna"), (0.170, 0.130, "xsatdown.xknb")])
def test_least_is_the_smaller_in_either_order(tmp_path, capsys, up, down, device):
    text = OPERATING.replace("0.180    0.150", f"{up:.3f}    {down:.3f}")
    gmcell.main(["gmcell", str(write(tmp_path, text).rsplit("/", 1)[0])])
    printed = capsys.readouterr().out
    assert "sat_margin_mv = 30" in printed
    assert device in printed


def test_the_shared_block_can_set_the_least(tmp_path):
    text = OPERATING.replace("0.300    0.010", "0.070    0.010")
    least, margin = gmcell.least_margin(write(tmp_path, text))
    assert least == "xub.xcpsink"
    assert margin == pytest.approx(-0.030)


def test_a_missing_instance_fails(tmp_path):
    text = OPERATING.replace("m.xub.xcpsink.msky", "m.xzz.xcpsink.msky")
    with pytest.raises(MeasureError):
        gmcell.least_margin(write(tmp_path, text))


def test_a_missing_or_garbled_print_fails(tmp_path):
    with pytest.raises(MeasureError):
        gmcell.least_margin(str(tmp_path / "missing.txt"))
    with pytest.raises(MeasureError):
        gmcell.least_margin(write(tmp_path, OPERATING.replace("0.150", "0.1s0")))
