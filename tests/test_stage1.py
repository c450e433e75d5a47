import cmath
import math

import pytest

from measure import pole, stage1
from tests import signals


def stage1_waves(centre_mhz, radius):
    point = radius * cmath.exp(2j * math.pi * centre_mhz * 1e6 / pole.PHASE_RATE_HZ)
    waves = signals.pole_waves([point], [15e-9], length=28e-9)
    return {name: values for name, values in waves.items() if not name.startswith(("v(s2", "v(s3", "v(s4"))}


OPERATING = """ BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xsampler.x202.msky m.xsampler.x185.msky m.xlnta.xinp.msky
      model a b c
        vds    0.0000    1.0420    0.1
      vdsat    0.231    0.487    0.2
         id  2.5e-08  5.2e-05  7e-04
"""


def figures(tmp_path, capsys, waves):
    signals.write(tmp_path / "pole.dat", waves)
    (tmp_path / stage1.OPERATING_FILE).write_text(OPERATING)
    stage1.main(["stage1", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    return float(printed["fc_mhz"]), float(printed["radius"])


def test_stage1_reads_a_known_pole(tmp_path, capsys):
    centre, radius = figures(tmp_path, capsys, stage1_waves(40.7, 0.928))
    assert centre == pytest.approx(40.7, abs=0.05)
    assert radius == pytest.approx(0.928, abs=1e-3)


def test_stage1_reversed_rotation_reads_negative(tmp_path, capsys):
    centre, _ = figures(tmp_path, capsys, stage1_waves(-40.0, 0.93))
    assert centre == pytest.approx(-40.0, abs=0.05)


def test_stage1_prints_the_sampler_margin(tmp_path, capsys):
    signals.write(tmp_path / "pole.dat", stage1_waves(40.0, 0.93))
    (tmp_path / stage1.OPERATING_FILE).write_text(OPERATING)
    stage1.main(["stage1", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["sat_margin_mv"]) == pytest.approx(555.0, abs=0.1)


def test_stage1_without_its_operating_point_fails(tmp_path):
    signals.write(tmp_path / "pole.dat", stage1_waves(40.0, 0.93))
    with pytest.raises(pole.MeasureError):
        stage1.main(["stage1", str(tmp_path)])


def test_stage1_without_its_file_fails(tmp_path):
    with pytest.raises(pole.MeasureError):
        stage1.main(["stage1", str(tmp_path)])
