"""Figures-by-corner tables."""

import json

import pytest

from mahlo import tables

LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "ss_hot"

[[spec]]
name = "main_function"
figure = "regulate.vout_v"
min = 1.176
max = 1.224
unit = "V"

[[spec]]
name = "output_noise"
figure = "noise.vout_noise_uvrms"
max = 80
unit = "uVrms"

[[spec]]
name = "phase_margin_pll_range"
figure = "loop.pm_min_deg"
min = 45
unit = "deg"

[[spec]]
name = "model_noise_match"
figure = "model.noise_error_pct"
max = 20
unit = "%"
"""

VALUES = """row,where,value,unit,netlist
main_function,tt,1.2010,V,schematic
main_function,ss_hot,1.1900,V,schematic
output_noise,tt sample 1,61.0,uVrms,schematic
output_noise,tt sample 2,66.5,uVrms,schematic
output_noise,ss_hot sample 1,83.0,uVrms,schematic
output_noise,ss_hot sample 2,70.0,uVrms,schematic
phase_margin_pll_range,tt cpll=30p,41.8,deg,schematic
phase_margin_pll_range,tt cpll=70p,49.0,deg,schematic
phase_margin_pll_range,ss_hot cpll=30p,43.2,deg,schematic
phase_margin_pll_range,ss_hot cpll=70p,50.3,deg,schematic
"""


def make_run(folder, values=VALUES, extracted=True, pending=True):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values)
    (folder / "netlists").mkdir()
    (folder / "netlists" / "mahlo_pass.schematic.spice").write_text("* mahlo_pass\n")
    if extracted:
        (folder / "netlists" / "mahlo_ea.spice").write_text("* mahlo_ea, extracted by Magic\n")
    items = [{"name": "phase_margin_pll_range", "status": "fail", "text": ""}]
    if pending:
        items[0]["pending"] = "range open"
        items.append({"name": "model_noise_match", "status": "fail", "text": "", "pending": "model not built"})
    report = {"name": "demo", "verdict": "OPEN", "checks": {"spec": {"items": items}}, "inputs": {"a": "1"}}
    (folder / "report.json").write_text(json.dumps(report))
    (folder / "limits.toml").write_text(LIMITS)
    (folder / "demo.toml").write_text(f'include = "{folder / "limits.toml"}"\n')
    return folder


def rows_by_label(folder):
    run = tables.Run(folder, folder / "demo.toml")
    return {row["label"]: row for row in run.rows()}


# Pick the worst in both orders

@pytest.mark.parametrize("values", [[61.0, 66.5, 64.0], [66.5, 64.0, 61.0]])
def test_worst_of_a_max_row_is_the_greatest(values):
    assert tables.worst(values, high=80) == 66.5


@pytest.mark.parametrize("values", [[41.8, 49.0], [49.0, 41.8]])
def test_worst_of_a_min_row_is_the_least(values):
    assert tables.worst(values, low=45) == 41.8


@pytest.mark.parametrize("values", [[1.201, 1.190, 1.215], [1.215, 1.190, 1.201]])
def test_worst_of_a_window_row_is_nearest_a_bound(values):
    assert tables.worst(values, low=1.176, high=1.224) == 1.215


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        tables.worst([], high=80)


# Collapse samples, split parameters

def test_samples_collapse_to_the_worst_at_each_corner(tmp_path):
    row = rows_by_label(make_run(tmp_path))["output noise, 10 Hz to 100 kHz, 10 mA (uVrms)"]
    assert row["corners"] == {"tt": 66.5, "ss_hot": 83.0}
    assert row["worst"] == 83.0 and row["where"] == "ss_hot"
    assert row["status"] == "missed"


def test_parameters_split_into_rows(tmp_path):
    rows = rows_by_label(make_run(tmp_path))
    low = rows["least phase margin, both loops, with 30 pF of PLL decoupling (deg)"]
    high = rows["least phase margin, both loops, with 70 pF of PLL decoupling (deg)"]
    assert low["corners"] == {"tt": 41.8, "ss_hot": 43.2}
    assert high["corners"] == {"tt": 49.0, "ss_hot": 50.3}
    assert low["status"] == "open" and high["status"] == "met"


def test_sources_and_unmeasured_rows(tmp_path):
    rows = rows_by_label(make_run(tmp_path))
    assert rows["VOUT at 10 mA, 40 us after EN (V)"]["source"] == "extracted core"
    model = rows["model against transistors, integrated noise error (%)"]
    assert model["source"] == "model against extracted core"
    assert model["status"] == "open, not measured"


def test_schematic_run_is_labelled_schematic(tmp_path):
    rows = rows_by_label(make_run(tmp_path, extracted=False))
    assert rows["VOUT at 10 mA, 40 us after EN (V)"]["source"] == "schematic"


def test_corner_table_prints_each_corner(tmp_path):
    folder = make_run(tmp_path)
    text = tables.corner_table(tables.Run(folder, folder / "demo.toml"), "a test")
    assert "| output noise, 10 Hz to 100 kHz, 10 mA (uVrms) | at most 80 | 66.50 | 83.00 | extracted core | missed |" in text
    assert "which ended SIGNOFF OPEN" in text


# Refuse missing or garbled input

def test_missing_values_fail(tmp_path):
    folder = make_run(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(tables.TableError):
        tables.Run(folder, folder / "demo.toml")


@pytest.mark.parametrize("values", [
    "row,where,value,unit,netlist\nmain_function,tt,1.2x,V,schematic\n",
    "row,where,value,unit,netlist\nmain_function,tt,nan,V,schematic\n",
    "row,place,value\nmain_function,tt,1.2\n",
    "row,where,value,unit,netlist\n",
])
def test_garbled_values_fail(tmp_path, values):
    folder = make_run(tmp_path, values=values)
    with pytest.raises(tables.TableError):
        tables.Run(folder, folder / "demo.toml")


def test_garbled_report_fails(tmp_path):
    folder = make_run(tmp_path)
    (folder / "report.json").write_text('{"name": "demo", "verdict": ')
    with pytest.raises(tables.TableError):
        tables.Run(folder, folder / "demo.toml")


def test_unknown_corner_fails(tmp_path):
    folder = make_run(tmp_path, values="row,where,value,unit,netlist\nmain_function,ff_cold,1.2,V,schematic\n")
    with pytest.raises(tables.TableError):
        tables.Run(folder, folder / "demo.toml").rows()


def test_command_line_exits_on_a_bad_run(tmp_path):
    with pytest.raises(SystemExit) as raised:
        tables.main([str(tmp_path / "absent")])
    assert "tables:" in str(raised.value)


def test_statistic_location_is_its_corner():
    assert tables.split_where("ff_hot, 3sigma of 30 samples") == ("ff_hot", "")
