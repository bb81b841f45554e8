"""Bench post-processing tests."""

import pytest

from mahlo import post

POINT = "point 1.62 V, load 0 A: 1.2047 V\n"
SETTLED = "dc settle: 7.55467E-08 V, the largest change of VOUT over the last 5 us of a hold\n"
STEPPED = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
FALLBACK = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
            "Note: Starting source stepping\nWarning: source stepping failed\n"
            "Note: Transient op started\nNote: Transient op finished successfully\n")


def write_log(folder, text):
    (folder / "run.log").write_text(text)
    return folder


def test_counts_points_stepping_and_fallbacks():
    text = STEPPED * 3 + FALLBACK + POINT * 30
    assert post.operating_points(text) == (30, 3, 1)


def test_clean_dc_run_prints_zero_fallbacks(tmp_path, capsys):
    post.dc(write_log(tmp_path, STEPPED * 30 + POINT * 30 + SETTLED))
    assert "dc_transient_points = 0" in capsys.readouterr().out


def test_reads_the_settling():
    assert post.settling(POINT * 30 + SETTLED) == pytest.approx(7.55467e-8)
    assert post.settling(POINT * 30) is None


@pytest.mark.parametrize("settle", ["", "dc settle: 2.5E-05 V, the largest change of VOUT over the last 5 us of a hold\n",
                                    "dc settle: nan V\n"])
def test_unsettled_or_unreported_hold_fails(tmp_path, settle):
    with pytest.raises(SystemExit):
        post.dc(write_log(tmp_path, STEPPED + POINT * 30 + settle))


def test_transient_fallback_fails(tmp_path):
    with pytest.raises(SystemExit):
        post.dc(write_log(tmp_path, STEPPED * 29 + FALLBACK + POINT * 30 + SETTLED))


@pytest.mark.parametrize("count", [0, 29, 31])
def test_wrong_point_count_fails(tmp_path, count):
    with pytest.raises(SystemExit):
        post.dc(write_log(tmp_path, POINT * count + SETTLED))


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        post.dc(tmp_path)
