import pytest

from measure import crossed
from measure.waveform import MeasureError

LOG = """noise sf_cold: nf_db=9.1, lnta_nf_db=7.4
noise fs_hot: nf_db=11.2, lnta_nf_db=9.0
row noise_figure, missed on the schematic: 11.2 dB (at most 7) at fs_hot
FAILED chain benches
"""


def test_crossed_keeps_every_corner_row_and_failure():
    figures, rows, failures = crossed.parse(LOG)
    assert figures[("noise", "fs_hot")] == "nf_db=11.2, lnta_nf_db=9.0"
    assert figures[("noise", "sf_cold")].startswith("nf_db=9.1")
    assert rows == ["noise_figure, missed on the schematic: 11.2 dB (at most 7) at fs_hot"]
    assert failures == ["FAILED chain benches"]


def test_crossed_log_without_runs_fails():
    with pytest.raises(MeasureError):
        crossed.parse("Traceback (most recent call last):\n")
