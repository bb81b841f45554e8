"""Model bench tests."""

import pytest

from mahlo import model, raw


def test_noise_limit_is_the_specification_s():
    assert model.noise_limit() == pytest.approx(80e-6)


def write_log(folder, name, text):
    (folder / f"{name}.log").write_text(text)
    (folder / name).mkdir()


LOG = "load 0\nv(vout) = 1.2049\nrejection_db = 56.9\nload 10m\nv(vout) = 1.2002\nrejection_db = 51.4\n"


def test_missing_noise_raw_fails(tmp_path):
    write_log(tmp_path, "model", LOG)
    with pytest.raises(raw.RawError):
        model.results(tmp_path, "model")


def test_garbled_noise_raw_fails(tmp_path):
    write_log(tmp_path, "model", LOG)
    (tmp_path / "model" / "noise.raw").write_text("Title: noise\nPlotname: Noise Spectral Density Curves\nFlags: real\n")
    with pytest.raises(raw.RawError):
        model.results(tmp_path, "model")


@pytest.mark.parametrize("text", [LOG.replace("load 10m", "load 3m"), LOG.replace("rejection_db = 51.4\n", "")])
def test_missing_load_or_figure_fails(tmp_path, text):
    write_log(tmp_path, "model", text)
    with pytest.raises(SystemExit):
        model.results(tmp_path, "model")
