import pytest

from measure import samples
from measure.waveform import MeasureError


def write_sample(root, number, text):
    folder = root / "spec" / "image" / f"tt_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_summary_of_known_samples(tmp_path):
    for number, value in ((1, 31.0), (2, 27.0), (3, 29.0)):
        write_sample(tmp_path, number, f"irr_db = {value}\noffset_wanted_mv = 0.1\n")
    result = samples.summary(samples.sample_values(str(tmp_path), "image", "irr_db"))
    assert result == {"samples": 3, "least": 27.0, "mean": pytest.approx(29.0), "sigma": pytest.approx(2.0)}


def test_least_is_found_in_either_order(tmp_path):
    write_sample(tmp_path, 1, "irr_db = 25.5\n")
    write_sample(tmp_path, 2, "irr_db = 30.5\n")
    assert samples.summary(samples.sample_values(str(tmp_path), "image", "irr_db"))["least"] == 25.5
    (tmp_path / "spec" / "image" / "tt_sample_1" / "post.log").write_text("irr_db = 30.5\n")
    (tmp_path / "spec" / "image" / "tt_sample_2" / "post.log").write_text("irr_db = 25.5\n")
    assert samples.summary(samples.sample_values(str(tmp_path), "image", "irr_db"))["least"] == 25.5


def test_sample_without_its_figure_fails(tmp_path):
    write_sample(tmp_path, 1, "irr_db = 29.0\n")
    write_sample(tmp_path, 2, "measure error: no vector\n")
    with pytest.raises(MeasureError):
        samples.sample_values(str(tmp_path), "image", "irr_db")


def test_garbled_figure_fails(tmp_path):
    write_sample(tmp_path, 1, "irr_db = nan-ish\n")
    with pytest.raises(MeasureError):
        samples.sample_values(str(tmp_path), "image", "irr_db")


def test_no_samples_fails(tmp_path):
    with pytest.raises(MeasureError):
        samples.sample_values(str(tmp_path), "image", "irr_db")
