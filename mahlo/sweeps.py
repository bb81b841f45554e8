"""Load-step and ripple sweeps on the fitted model."""

import argparse
import csv
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy

from mahlo import raw, tables
from mahlo.measure import window

CONFIGURATION = "signoff/mahlo.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
DOCUMENT = Path("doc/sweeps.md")

# Timing of the load-step deck, which the windows below must follow
EDGES = ("10n", "100n", "1u", "10u")
T_STEP = 20e-6
T_DWELL = 40e-6
SETTLE_BAND = 1.2e-3
LEVEL_WINDOW = 5e-6
BENCH_CASE = {"t_step": 20e-6, "t_back": 40e-6, "t_end": 60e-6}
BENCH_EDGES = ("1u", "10n")

LOADS = ("0", "10m")
RIPPLE_POINTS = {"psrr_10_db": 10.0, "psrr_10k_db": 10e3, "psrr_1m_db": 1e6}
RIPPLE_BAND = (10.0, 10e6)

SPICE_SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class SweepError(RuntimeError):
    """A sweep run that failed or left figures that can't be read."""


def spice_number(text):
    if text and text[-1] in SPICE_SUFFIXES:
        return float(text[:-1]) * SPICE_SUFFIXES[text[-1]]
    return float(text)


# Waveform measurements

def level(time, values, start, stop):
    """Time average of a waveform over a window, so that a fine time step weighs no more."""
    time, values = window(time, values, start, stop)
    return float(numpy.trapezoid(values, time) / (time[-1] - time[0]))


def settling_time(time, values, start, stop, final, band):
    """Time from start until the waveform stays within band of final, up to stop.

    Returns 0 when it never leaves the band, and raises ValueError when it is
    still outside at stop.
    """
    time, values = window(time, values, start, stop)
    outside = numpy.abs(values - final) > band
    if outside[-1]:
        raise ValueError(f"still {abs(values[-1] - final) * 1e3:.3g} mV from its final value at {stop:g} s")
    if not outside.any():
        return 0.0
    last = int(numpy.nonzero(outside)[0][-1])

    # Interpolate the crossing back into the band
    edge = final + band * numpy.sign(values[last] - final)
    fraction = (values[last] - edge) / (values[last] - values[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def rise_time(time, values, start, stop):
    """10 to 90% time of a rising step between two settled levels inside a window."""
    time, values = window(time, values, start, stop)
    low, high = values[0], values[-1]
    if not high > low:
        raise ValueError("the waveform does not rise across the window")
    crossings = []
    for share in (0.1, 0.9):
        target = low + share * (high - low)
        index = int(numpy.argmax(values >= target))
        fraction = (target - values[index - 1]) / (values[index] - values[index - 1])
        crossings.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return float(crossings[1] - crossings[0])


def rejection_at(freq, vout, frequency):
    """VIN to VOUT rejection in dB at one frequency, interpolated in log frequency."""
    freq = numpy.asarray(freq, dtype=float)
    rejection = -20 * numpy.log10(numpy.abs(numpy.asarray(vout)))
    if not freq[0] <= frequency <= freq[-1]:
        raise ValueError(f"{frequency:g} Hz lies outside the run's {freq[0]:g} to {freq[-1]:g} Hz")
    return float(numpy.interp(math.log10(frequency), numpy.log10(freq), rejection))


# Figures from the raw files of one corner

def transient(folder, name):
    vectors = raw.plot(folder / name, "Transient").vectors
    return vectors["time"].real, vectors["v(vout)"].real, vectors["i(vload_sense)"].real


def loadstep_figures(folder):
    figures = {}
    for edge in EDGES:
        time, vout, sink = transient(folder, f"loadsteps_{edge}")
        t_edge = spice_number(edge)
        t_back = T_STEP + t_edge + T_DWELL
        t_end = time[-1]
        before = level(time, vout, T_STEP - LEVEL_WINDOW, T_STEP)
        loaded = level(time, vout, t_back - LEVEL_WINDOW, t_back)
        after = level(time, vout, t_end - LEVEL_WINDOW, t_end)
        _, up = window(time, vout, T_STEP, t_back)
        _, down = window(time, vout, t_back, t_end)
        figures[edge] = {
            "sink_rise_ns": rise_time(time, sink, T_STEP - 1e-6, t_back) * 1e9,
            "undershoot_mv": (before - up.min()) * 1e3,
            "overshoot_mv": (down.max() - loaded) * 1e3,
            "load_regulation_mv": (before - loaded) * 1e3,
        }
        for key, start, stop, final in (("settle_up_us", T_STEP, t_back, loaded),
                                         ("settle_down_us", t_back, t_end, after)):
            try:
                figures[edge][key] = settling_time(time, vout, start, stop, final, SETTLE_BAND) * 1e6
            except ValueError as error:
                figures[edge][key] = None
                figures[edge].setdefault("notes", []).append(f"{key}: {error}")
        print(f"sweeps: load step at {edge} edges: undershoot {figures[edge]['undershoot_mv']:.2f} mV, "
              f"overshoot {figures[edge]['overshoot_mv']:.2f} mV", file=sys.stderr)

    # Measure the bench's case as the loadstep bench does
    for edge in BENCH_EDGES:
        time, vout, _ = transient(folder, f"loadsteps_bench_{edge}")
        before = level(time, vout, BENCH_CASE["t_step"] - LEVEL_WINDOW, BENCH_CASE["t_step"])
        _, span = window(time, vout, BENCH_CASE["t_step"], BENCH_CASE["t_end"])
        figures[f"bench_{edge}"] = {"peak_dev_mv": max(before - span.min(), span.max() - before) * 1e3}
    return figures


def ripple_figures(folder):
    figures = {}
    for load in LOADS:
        vectors = raw.plot(folder / f"ripple_{load}", "AC").vectors
        freq, vout = vectors["frequency"].real, vectors["v(vout)"]
        rejection = -20 * numpy.log10(numpy.abs(vout))
        inside = (freq >= RIPPLE_BAND[0]) & (freq <= RIPPLE_BAND[1])
        least = int(numpy.argmin(numpy.where(inside, rejection, numpy.inf)))
        figures[load] = {name: rejection_at(freq, vout, point) for name, point in RIPPLE_POINTS.items()}
        figures[load]["least_db"] = float(rejection[least])
        figures[load]["least_hz"] = float(freq[least])
        print(f"sweeps: ripple at {load}A: {figures[load]['psrr_10k_db']:.1f} dB at 10 kHz, "
              f"{figures[load]['psrr_1m_db']:.1f} dB at 1 MHz", file=sys.stderr)
    return figures


FIGURES = {"loadsteps": loadstep_figures, "ripple": ripple_figures}


# Run one sweep at one corner

def corner_header(corner, model_card):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    return "\n".join([
        f"* {corner['name']} corner of the model sweeps, written by mahlo/sweeps.py",
        f".lib {kit} {corner['process']}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".include {model_card.resolve()}",
        "",
    ])


def run(sweep, corner_name, build):
    """Simulate one sweep at one corner and keep its figures or its failure in a JSON record."""
    corners = {corner["name"]: corner for corner in tables.load_configuration(CONFIGURATION)["corner"]}
    folder = build / "sweeps" / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    record = {"sweep": sweep, "corner": corner_name, "status": "failed"}
    try:
        if corner_name not in corners:
            raise SweepError(f"the configuration has no corner {corner_name}")
        model_card = build / "model" / corner_name / "mahlo_fit.lib"
        for needed in (model_card, build / "model" / "mahlo.osdi"):
            if not needed.is_file():
                raise SweepError(f"{needed} is missing, so the model was not fitted at {corner_name} (make fit)")
        (folder / "corner.spice").write_text(corner_header(corners[corner_name], model_card))
        for stale in folder.glob(f"{sweep}_*"):
            stale.unlink()

        # Run the deck from the corner's folder, where its relative paths point
        deck = Path("sweeps") / f"{sweep}.spice"
        print(f"sweeps: {sweep} at {corner_name} in {folder}", file=sys.stderr)
        with open(folder / f"{sweep}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT)
        text = (folder / f"{sweep}.log").read_text(errors="replace")
        errors = [line for line in text.splitlines() if line.lower().startswith("error")]
        if done.returncode or errors:
            reason = errors[0] if errors else f"ngspice exited with {done.returncode}"
            raise SweepError(f"ngspice failed: {reason} (see {folder / f'{sweep}.log'})")
        record["figures"] = FIGURES[sweep](folder)
        record["status"] = "done"
    except (SweepError, raw.RawError, ValueError, KeyError, OSError) as error:
        record["reason"] = str(error)
        print(f"sweeps: {sweep} at {corner_name} failed: {error}", file=sys.stderr)
    (folder / f"{sweep}.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


# Transistor points from signoff sim runs

# label, corner, model figure (sweep, case, key), transistor figure (run folder, row)
COMPARISONS = (
    ("load step peak deviation, 1 us edges (mV)", "tt", ("loadsteps", "bench_1u", "peak_dev_mv"),
     ("loadstep_tt", "load_step")),
    ("load step peak deviation, 1 us edges (mV)", "ss_hot", ("loadsteps", "bench_1u", "peak_dev_mv"),
     ("loadstep_ss_hot", "load_step")),
    ("load step peak deviation, 10 ns edges (mV)", "tt", ("loadsteps", "bench_10n", "peak_dev_mv"),
     ("loadstep_tt_10n", "load_step")),
    ("PSRR at 10 kHz, 10 mA (dB)", "tt", ("ripple", "10m", "psrr_10k_db"), ("psrr_tt", "psrr_10k")),
    ("PSRR at 10 kHz, 10 mA (dB)", "ss_hot", ("ripple", "10m", "psrr_10k_db"), ("psrr_ss_hot", "psrr_10k")),
    ("PSRR at 1 MHz, 10 mA (dB)", "tt", ("ripple", "10m", "psrr_1m_db"), ("psrr_tt", "psrr_1m")),
    ("PSRR at 1 MHz, 10 mA (dB)", "ss_hot", ("ripple", "10m", "psrr_1m_db"), ("psrr_ss_hot", "psrr_1m")),
)


def transistor_value(build, run, row):
    """A row's figure from one signoff sim run of one bench at one corner."""
    path = build / "sweeps" / "transistors" / run / "spec" / "values.csv"
    try:
        found = [float(entry["value"]) for entry in csv.DictReader(path.read_text().splitlines())
                 if entry["row"] == row]
    except OSError:
        raise SweepError(f"{path} is missing, so the transistor run {run} was not made") from None
    except (KeyError, ValueError) as error:
        raise SweepError(f"{path} is garbled ({error})") from None
    if len(found) != 1:
        raise SweepError(f"{path} holds {len(found)} figures of {row}, not one")
    return found[0]


# Report

def read_records(build):
    records = {}
    for path in sorted((build / "sweeps").glob("*/*.json")):
        try:
            record = json.loads(path.read_text())
            records[record["sweep"], record["corner"]] = record
        except (OSError, ValueError, KeyError) as error:
            records[path.stem, path.parent.name] = {"status": "failed", "reason": f"{path}: {error}"}
    return records


def with_unit(text, unit):
    """'10n' and 's' give '10 ns'; a bare number gets the unit alone."""
    if text[-1] in SPICE_SUFFIXES:
        return f"{text[:-1]} {text[-1]}{unit}"
    return f"{text} {unit}"


def number(value, digits=3):
    if value is None:
        return "not settled"
    return f"{value:.{digits}g}" if abs(value) < 10 ** digits else f"{value:.0f}"


def limits():
    specs = {spec["name"]: spec for spec in tables.load_configuration(CONFIGURATION)["spec"]}
    return specs["load_step"]["max"], specs["psrr_1m"]["min"], specs["psrr_10k"]["min"]


def report(build):
    records = read_records(build)
    step_limit, psrr_1m_limit, psrr_10k_limit = limits()
    failures = []
    lines = [
        "# MAHLO model sweeps",
        "",
        "This page is generated by `python3 -m mahlo.sweeps report`, which `make loadsteps` and `make ripple` "
        "call after their runs. Do not edit it by hand. Every figure on it comes from the Verilog-A model "
        "fitted at its corner (build/model/CORNER/mahlo_fit.lib from `make fit`), except the transistor "
        "points, which come from `signoff sim signoff/mahlo.toml` on the extracted core. The decks are "
        "sweeps/loadsteps.spice and sweeps/ripple.spice. They place the model in the surroundings of the "
        "transistor benches, with VREF behind 10 kOhm, the kit's nfet_01v8 load sink driven with real "
        "edges and 50 pF of PLL decoupling behind 2 Ohm.",
        "",
    ]

    # Load steps
    lines += [
        "## Load steps",
        "",
        "The load steps from 10 uA to 10 mA at 20 us and returns 40 us after the edge ends. The undershoot is "
        "taken from the level before the step, and the overshoot from the settled 10 mA level before the "
        "step back. Settling is counted from the start of each edge until VOUT stays within "
        f"{SETTLE_BAND * 1e3:.1f} mV of its next settled level. The sink's own 10 to 90% rise is given "
        "beside the edge set at its reference, since the mirror's gate capacitance slows the shortest edges.",
        "",
        "| corner | edge | sink rise (ns) | undershoot (mV) | settling (us) | overshoot (mV) | settling (us) "
        "| load regulation (mV) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        record = records.get(("loadsteps", corner))
        if not record or record.get("status") != "done":
            reason = record.get("reason", "no record") if record else "not run"
            lines.append(f"| {corner} | - | - | - | - | - | - | - |")
            failures.append(f"load steps at {corner}: {reason}")
            continue
        for edge in EDGES:
            figure = record["figures"][edge]
            lines.append(f"| {corner} | {with_unit(edge, 's')} | {number(figure['sink_rise_ns'])} | {number(figure['undershoot_mv'])} "
                         f"| {number(figure['settle_up_us'])} | {number(figure['overshoot_mv'])} "
                         f"| {number(figure['settle_down_us'])} | {number(figure['load_regulation_mv'])} |")
            for note in figure.get("notes", []):
                failures.append(f"load steps at {corner}, {with_unit(edge, 's')} edges: {note}")
    lines.append("")

    # Ripple
    lines += [
        "## Ripple",
        "",
        "The rejection is -20 log10 |VOUT / VIN| from an AC run with 1 V on VIN, from 10 Hz to 10 MHz at "
        "20 points a decade. The least figure is the lowest rejection over that band.",
        "",
        "| corner | load | 10 Hz (dB) | 10 kHz (dB) | 1 MHz (dB) | least (dB) | at (Hz) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        record = records.get(("ripple", corner))
        if not record or record.get("status") != "done":
            reason = record.get("reason", "no record") if record else "not run"
            lines.append(f"| {corner} | - | - | - | - | - | - |")
            failures.append(f"ripple at {corner}: {reason}")
            continue
        for load in LOADS:
            figure = record["figures"][load]
            lines.append(f"| {corner} | {'none' if load == '0' else with_unit(load, 'A')} | {figure['psrr_10_db']:.1f} | {figure['psrr_10k_db']:.1f} "
                         f"| {figure['psrr_1m_db']:.1f} | {figure['least_db']:.1f} | {figure['least_hz']:.3g} |")
    lines.append("")

    # Model against transistors
    lines += [
        "## Model against transistors",
        "",
        "The model repeats the loadstep bench (0.1 to 10 mA at 20 us and back at 40 us) at its 1 us edges and "
        "at 10 ns edges, and the psrr bench at 10 mA. The transistor figures come from `signoff sim "
        "signoff/mahlo.toml loadstep` and `psrr` at each corner, the 10 ns case with `--at t_edge=10n`, with "
        "mahlo_ea and mahlo_bias from their extraction. The difference is the model's figure less the "
        "transistors'.",
        "",
        "| figure | corner | model | transistors | difference |",
        "|---|---|---|---|---|",
    ]
    for label, corner, (sweep, case, key), (run_name, row) in COMPARISONS:
        record = records.get((sweep, corner), {})
        model = record["figures"][case][key] if record.get("status") == "done" else None
        try:
            transistors = transistor_value(build, run_name, row)
        except SweepError as error:
            transistors = None
            failures.append(f"transistor point {run_name}: {error}")
        cells = [f"{model:.1f}" if model is not None else "not run",
                 f"{transistors:.1f}" if transistors is not None else "not run"]
        if model is not None and transistors is not None:
            share = f", {100 * (model - transistors) / transistors:+.0f}%" if row == "load_step" else ""
            cells.append(f"{model - transistors:+.1f}{share}")
        else:
            cells.append("-")
        lines.append(f"| {label} | {corner} | " + " | ".join(cells) + " |")
    lines.append("")

    # Stretch and binding figures that the model misses
    for corner in CORNERS:
        record = records.get(("loadsteps", corner), {})
        if record.get("status") == "done":
            peak = record["figures"]["bench_1u"]["peak_dev_mv"]
            if peak > step_limit:
                failures.append(f"stretch row load_step missed by the model at {corner}: "
                                f"{peak:.1f} mV against {step_limit:g} mV")
        record = records.get(("ripple", corner), {})
        if record.get("status") == "done":
            loaded = record["figures"]["10m"]
            if loaded["psrr_1m_db"] < psrr_1m_limit:
                failures.append(f"stretch row psrr_1m missed by the model at {corner}: "
                                f"{loaded['psrr_1m_db']:.1f} dB against {psrr_1m_limit:g} dB")
            if loaded["psrr_10k_db"] < psrr_10k_limit:
                failures.append(f"row psrr_10k missed by the model at {corner}: "
                                f"{loaded['psrr_10k_db']:.1f} dB against {psrr_10k_limit:g} dB")

    lines += ["## Failures and missed figures", ""]
    lines += [f"- {failure}" for failure in failures] if failures else ["None in the last runs."]
    lines.append("")
    return "\n".join(lines), failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["loadsteps", "ripple", "report"])
    parser.add_argument("--corner", action="append", help="corners to run, each once; every corner if none")
    parser.add_argument("--build", default="build", type=Path)
    parser.add_argument("--out", default=DOCUMENT, type=Path)
    args = parser.parse_args(argv)

    if args.action == "report":
        text, failures = report(args.build)
        args.out.write_text(text)
        print(f"sweeps: wrote {args.out} with {len(failures)} failures or missed figures", file=sys.stderr)
        return

    results = [run(args.action, corner, args.build) for corner in args.corner or CORNERS]
    failed = [record["corner"] for record in results if record["status"] != "done"]
    if failed:
        sys.exit(f"sweeps: {args.action} failed at {', '.join(failed)}")


if __name__ == "__main__":
    main()
