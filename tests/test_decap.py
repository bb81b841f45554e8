"""Decoupling sweep tests."""

import pytest

from mahlo import decap


def test_reads_decoupling_values():
    assert decap.farads("1p") == pytest.approx(1e-12)
    assert decap.farads("500p") == pytest.approx(5e-10)
    assert decap.farads("0.2n") == pytest.approx(2e-10)


@pytest.mark.parametrize("text", ["", "20", "p20", "20x"])
def test_garbled_decoupling_fails(text):
    with pytest.raises(ValueError):
        decap.farads(text)


@pytest.mark.parametrize("order", [1, -1])
def test_least_by_probe_in_both_orders(order):
    margins = dict(list({"fb 0 crossing 1": 62.0, "fb 10m crossing 1": 48.5,
                         "cc 0 crossing 1": 51.0, "cc 10m crossing 2": 39.5}.items())[::order])
    least = decap.least_by_probe(margins)
    assert least["fb"] == ("fb 10m crossing 1", 48.5)
    assert least["cc"] == ("cc 10m crossing 2", 39.5)
    assert least["both"] == ("cc 10m crossing 2", 39.5)


def test_ringing_counts_for_both_probes():
    least = decap.least_by_probe({"fb 0 crossing 1": 60.0, "cc 0 crossing 1": 55.0, "kick 0": 0.0})
    assert least["fb"][1] == 0.0 and least["cc"][1] == 0.0


def test_missing_run_fails(tmp_path):
    with pytest.raises(ValueError):
        decap.sweep(tmp_path, ["tt"], ["1p"])
