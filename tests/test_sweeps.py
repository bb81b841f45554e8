"""Load-step and ripple sweep measurements."""

import json
import math

import numpy
import pytest

from mahlo import sweeps

TAU = 0.3e-6


def write_ascii_raw(path, plotname, names, columns):
    """An ngspice ASCII raw file with one real plot."""
    lines = ["Title: sweep test", "Date: today", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(columns[0])):
        lines.append(f" {point}\t{columns[0][point]:.12e}")
        lines += [f"\t{column[point]:.12e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")


def step_waveform(t_edge, undershoot, overshoot, regulation=2e-3, t_back=None):
    """VOUT and sink current of a 10 uA to 10 mA step and back, with exponential recoveries."""
    t_back = t_back or sweeps.T_STEP + t_edge + sweeps.T_DWELL
    time = numpy.unique(numpy.concatenate([
        numpy.linspace(0, t_back + t_edge + 40e-6, 20001),
        numpy.linspace(sweeps.T_STEP, sweeps.T_STEP + 3e-6, 3001),
        numpy.linspace(t_back, t_back + 3e-6, 3001), [60e-6]]))
    low, high = 1.2, 1.2 - regulation

    # Start each recovery 1 ns into its edge, so that no sample sits on a jump
    up, down = sweeps.T_STEP + 1e-9, t_back + 1e-9
    time = numpy.unique(numpy.concatenate([time, [up, down]]))
    vout = numpy.full(time.shape, low)
    after_step = time >= up
    vout[after_step] = high - (undershoot - regulation) * numpy.exp(-(time[after_step] - up) / TAU)
    after_back = time >= down
    vout[after_back] = low + (overshoot - regulation) * numpy.exp(-(time[after_back] - down) / TAU)
    ramp = numpy.clip((time - sweeps.T_STEP) / t_edge, 0, 1) - numpy.clip((time - t_back) / t_edge, 0, 1)
    sink = 10e-6 + (10e-3 - 10e-6) * ramp
    return time, vout, sink


# Settling, levels, edges and rejection with known answers

@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_an_exponential(sign):
    time = numpy.linspace(0, 10e-6, 100001)
    values = 1.2 + sign * 20e-3 * numpy.exp(-time / TAU)
    settled = sweeps.settling_time(time, values, 0, 10e-6, 1.2, 1.2e-3)
    assert settled == pytest.approx(TAU * math.log(20 / 1.2), rel=1e-3)


def test_settling_counts_from_the_window_start():
    time = numpy.linspace(0, 10e-6, 100001)
    values = numpy.where(time < 2e-6, 1.2, 1.2 - 20e-3 * numpy.exp(-(time - 2e-6) / TAU))
    assert sweeps.settling_time(time, values, 2e-6, 10e-6, 1.2, 1.2e-3) == pytest.approx(
        TAU * math.log(20 / 1.2), rel=1e-3)


def test_settling_inside_the_band_is_zero():
    time = numpy.linspace(0, 1e-6, 11)
    assert sweeps.settling_time(time, numpy.full(11, 1.2005), 0, 1e-6, 1.2, 1.2e-3) == 0.0


def test_unsettled_waveform_fails():
    time = numpy.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        sweeps.settling_time(time, numpy.linspace(1.2, 1.1, 11), 0, 1e-6, 1.2, 1.2e-3)


def test_level_weighs_time_not_samples():
    time = numpy.concatenate([numpy.linspace(0, 1, 1001), [1.000001, 2]])
    values = numpy.concatenate([numpy.zeros(1001), [1, 1]])
    assert sweeps.level(time, values, 0, 2) == pytest.approx(0.5, abs=1e-3)


def test_rise_time_of_a_ramp():
    time = numpy.linspace(0, 10e-6, 10001)
    values = numpy.clip((time - 2e-6) / 1e-6, 0, 1)
    assert sweeps.rise_time(time, values, 0, 10e-6) == pytest.approx(0.8e-6, rel=1e-3)


def test_falling_waveform_has_no_rise_time():
    time = numpy.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        sweeps.rise_time(time, 1 - time, 0, 1)


def test_rejection_interpolates_in_log_frequency():
    freq = numpy.array([1e3, 1e5])
    vout = numpy.array([1e-3, 1e-1])
    assert sweeps.rejection_at(freq, vout, 1e4) == pytest.approx(40.0)
    with pytest.raises(ValueError):
        sweeps.rejection_at(freq, vout, 1e6)


@pytest.mark.parametrize("start, stop", [(-1, 0.5), (0.5, 2), (0.6, 0.4)])
def test_window_outside_the_run_fails(start, stop):
    with pytest.raises(ValueError):
        sweeps.window(numpy.linspace(0, 1, 11), numpy.zeros(11), start, stop)


def test_non_finite_waveform_fails():
    values = numpy.zeros(11)
    values[3] = numpy.nan
    with pytest.raises(ValueError):
        sweeps.level(numpy.linspace(0, 1, 11), values, 0, 1)


# Figures from raw files

def write_steps(folder, undershoot=30e-3, overshoot=20e-3):
    for edge in sweeps.EDGES:
        time, vout, sink = step_waveform(sweeps.spice_number(edge), undershoot, overshoot)
        write_ascii_raw(folder / f"loadsteps_{edge}", "Transient Analysis",
                        ["time", "v(vout)", "i(vload_sense)"], [time, vout, sink])
    for edge in sweeps.BENCH_EDGES:
        time, vout, sink = step_waveform(sweeps.spice_number(edge), undershoot, overshoot, t_back=40e-6)
        inside = time <= 60e-6
        write_ascii_raw(folder / f"loadsteps_bench_{edge}", "Transient Analysis",
                        ["time", "v(vout)", "i(vload_sense)"], [time[inside], vout[inside], sink[inside]])


def test_load_step_figures_keep_undershoot_and_overshoot_apart(tmp_path):
    write_steps(tmp_path, undershoot=30e-3, overshoot=20e-3)
    figures = sweeps.loadstep_figures(tmp_path)
    for edge in sweeps.EDGES:
        assert figures[edge]["undershoot_mv"] == pytest.approx(30, rel=1e-3)
        assert figures[edge]["overshoot_mv"] == pytest.approx(20, rel=1e-3)
        assert figures[edge]["load_regulation_mv"] == pytest.approx(2, rel=1e-3)
    settle = (1e-9 + TAU * math.log(28 / 1.2)) * 1e6
    assert figures["1u"]["settle_up_us"] == pytest.approx(settle, rel=1e-2)
    assert figures["1u"]["sink_rise_ns"] == pytest.approx(800, rel=1e-2)
    assert figures["bench_1u"]["peak_dev_mv"] == pytest.approx(30, rel=1e-3)
    assert figures["bench_10n"]["peak_dev_mv"] == pytest.approx(30, rel=1e-3)


def test_missing_raw_file_fails(tmp_path):
    write_steps(tmp_path)
    (tmp_path / "loadsteps_10u").unlink()
    with pytest.raises(sweeps.raw.RawError):
        sweeps.loadstep_figures(tmp_path)


def test_garbled_raw_file_fails(tmp_path):
    write_steps(tmp_path)
    path = tmp_path / "loadsteps_1u"
    path.write_text(path.read_text()[:5000])
    with pytest.raises(sweeps.raw.RawError):
        sweeps.loadstep_figures(tmp_path)


# Failures reach the record and the report

def test_run_without_a_fit_is_recorded_as_failed(tmp_path):
    record = sweeps.run("ripple", "tt", tmp_path)
    assert record["status"] == "failed" and "make fit" in record["reason"]
    saved = json.loads((tmp_path / "sweeps" / "tt" / "ripple.json").read_text())
    assert saved["status"] == "failed"


def test_report_lists_failures_and_missed_stretch_figures(tmp_path):
    folder = tmp_path / "sweeps" / "ss_hot"
    folder.mkdir(parents=True)
    loaded = {"psrr_10_db": 60.0, "psrr_10k_db": 45.0, "psrr_1m_db": 12.5, "least_db": 12.0, "least_hz": 2e6}
    record = {"sweep": "ripple", "corner": "ss_hot", "status": "done", "figures": {"0": loaded, "10m": loaded}}
    (folder / "ripple.json").write_text(json.dumps(record))
    (tmp_path / "sweeps" / "tt").mkdir()
    (tmp_path / "sweeps" / "tt" / "loadsteps.json").write_text(
        json.dumps({"sweep": "loadsteps", "corner": "tt", "status": "failed", "reason": "ngspice failed"}))
    text, failures = sweeps.report(tmp_path)
    assert "stretch row psrr_1m missed by the model at ss_hot: 12.5 dB against 20 dB" in failures
    assert "load steps at tt: ngspice failed" in failures
    assert "| ss_hot | 10 mA | 60.0 | 45.0 | 12.5 | 12.0 | 2e+06 |" in text
    assert any("transistor point psrr_tt" in failure and "was not made" in failure for failure in failures)


def test_transistor_value_needs_exactly_one_figure(tmp_path):
    folder = tmp_path / "sweeps" / "transistors" / "psrr_tt" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\npsrr_10k,tt,51.4,dB,schematic\n")
    assert sweeps.transistor_value(tmp_path, "psrr_tt", "psrr_10k") == 51.4
    with pytest.raises(sweeps.SweepError):
        sweeps.transistor_value(tmp_path, "psrr_tt", "psrr_1m")
    (folder / "values.csv").write_text("row,where,value\npsrr_10k,tt,high\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.transistor_value(tmp_path, "psrr_tt", "psrr_10k")
