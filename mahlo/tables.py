"""Figures-by-corner tables from a signoff run."""

import argparse
import csv
import hashlib
import json
import math
import re
import sys
import tomllib
from pathlib import Path

from mahlo import measure

# Short row labels for the datasheet; a row missing here falls back to its "about"
LABELS = {
    "main_function_tt": "VOUT at 10 mA, 40 us after EN, tt alone",
    "main_function": "VOUT at 10 mA, 40 us after EN",
    "vout_accuracy": "accuracy over line and load, worst of 30 samples",
    "line_low_supply": "line deviation, 1.62 V against 1.80 V at 10 mA",
    "output_noise": "output noise, 10 Hz to 100 kHz, 10 mA",
    "phase_margin": "least phase margin, both loops, 0 to 10 mA",
    "phase_margin_pll_range": "least phase margin, both loops, with {cpll} of PLL decoupling",
    "phase_margin_crossings": "least phase margin, both loops, with {cpll} of PLL decoupling",
    "psrr_10k": "PSRR at 10 kHz, 10 mA",
    "psrr_1m": "PSRR at 1 MHz, 10 mA",
    "quiescent_current": "quiescent current, no load",
    "startup_overshoot": "start-up overshoot, 10 us VIN ramp",
    "startup_settling": "start-up settling error from 50 us",
    "bias_startup": "bias current over its running value, least case",
    "load_step": "load step 0.1 to 10 mA and back, peak deviation",
    "enable_overshoot": "overshoot after an EN toggle",
    "late_bias_overshoot": "overshoot with IBIAS 100 us late",
    "vout_without_ibias": "VOUT with IBIAS absent",
    "model_noise_match": "model against transistors, integrated noise error",
    "model_flicker_corner": "model's flicker corner over the corner that reaches the noise limit",
    "logic_bench": "control logic bench, failures",
    "logic_reset": "control logic, unknown outputs with EN low",
    "logic_powerup": "control logic, failed power-up cases with EN high",
    "flow_netlist_powerup": "flow's netlist, failed power-up cases with EN high",
    "flow_routed": "flow, routing, DRC and antenna violations",
    "flow_slack_slow": "flow, worst slack at the slow corner",
    "flow_slack_fast": "flow, worst slack at the fast corner",
    "ea_gain": "amplifier alone, DC gain into GATE at 10 mA",
    "bias_startup_alone": "bias block alone, current over its running value",
    "phase_margin_comparator_on": "least phase margin, both loops, comparator biased, {cpll} of PLL decoupling",
    "after_trim_accuracy": "VOUT error over line at 1 mA after a search at 1 mA, 30 samples",
    "after_trim_accuracy_nominal": "VOUT error over line at 1 mA after a search at 1 mA, no mismatch",
    "after_trim_line_load_accuracy": "VOUT error over line and load after a search at 1 mA, 30 samples",
    "search_in_circuit": "whole search with the cell netlist finds another code than the stepped search",
    "iq_after_search": "quiescent current after a search, CLK running",
    "ctrl_view_mismatches": "digital view against the cell netlist, output mismatches",
    "cmp_offset": "comparator offset at its input, 3 sigma of 30 samples",
    "cmp_kickback": "comparator kickback at its input",
    "cmp_off_current": "comparator current with ON low",
    "cmp_delay": "comparator delay from CLK's falling edge, 0.5 mV overdrive",
    "cmp_on_current": "comparator current with ON high",
}

# Sources of command benches that simulate no transistors
BENCH_SOURCES = {"logic": "RTL in Icarus", "flow": "OpenROAD flow", "cmp": "comparator schematic",
                 "ctrlview": "cell netlist against digital view"}

PARAMETER_UNITS = {"cpll": "F"}
SPICE_PREFIXES = {"f": "f", "p": "p", "n": "n", "u": "u", "m": "m", "k": "k", "meg": "M", "g": "G"}


class TableError(ValueError):
    """A signoff run or configuration that can't be read into a table."""


def load_configuration(path):
    """Corners, rows and benches of a configuration, with its included files."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    merged = {"corner": [], "spec": [], "bench": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, entries in load_configuration(include).items():
            merged[key].extend(entries)
    for key in merged:
        merged[key].extend(data.get(key, []))
    return merged


def read_values(folder):
    """Rows of a run's spec/values.csv as (row, where, value, unit, netlist) tuples."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"{path}: cannot be read ({error.strerror})") from None
    reader = csv.DictReader(text.splitlines())
    expected = {"row", "where", "value", "unit", "netlist"}
    if reader.fieldnames is None or not expected <= set(reader.fieldnames):
        raise TableError(f"{path}: the header is not {','.join(sorted(expected))}")
    rows = []
    for number, entry in enumerate(reader, start=2):
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise TableError(f"{path}:{number}: '{entry['value']}' is not a number") from None
        if not math.isfinite(value) or not entry["row"] or not entry["where"]:
            raise TableError(f"{path}:{number}: the line is incomplete or not finite")
        rows.append((entry["row"], entry["where"], value, entry["unit"], entry["netlist"]))
    if not rows:
        raise TableError(f"{path}: holds no values")
    return rows


def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise TableError(f"{path}: cannot be read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    for key in ("name", "verdict", "checks", "inputs"):
        if key not in report:
            raise TableError(f"{path}: has no '{key}'")
    return report


def extracted_cells(folder):
    """Cells that the run simulated from their extraction, from its netlists folder."""
    netlists = Path(folder) / "netlists"
    return sorted(path.stem for path in netlists.glob("*.spice") if not path.name.endswith(".schematic.spice"))


def split_where(where):
    """Corner and variant of a values.csv location: 'tt sample 3', 'ff_hot cpll=30p' or 'tt, 3sigma of 30 samples'.

    A statistic's bounds are read as the corner's values, so the part after the comma is dropped.
    """
    words = where.split(",")[0].split()
    rest = []
    index = 1
    while index < len(words):
        if words[index] == "sample" and index + 1 < len(words):
            index += 2
            continue
        rest.append(words[index])
        index += 1
    return words[0], " ".join(rest)


def worst(values, low=None, high=None):
    """The value with least margin to its limits; the least or greatest for a one-sided row."""
    named = {str(index): value for index, value in enumerate(values)}
    if low is not None and high is not None:
        margins = {name: min(value - low, high - value) for name, value in measure.checked_figures(named)}
        return named[measure.worst_min(margins)[0]]
    if high is not None:
        return measure.worst_max(named)[1]
    if low is not None:
        return measure.worst_min(named)[1]
    raise TableError("a row without a limit has no worst value")


def within(value, low=None, high=None):
    return (low is None or value >= low) and (high is None or value <= high)


def format_number(value):
    text = f"{value:#.4g}"
    return text.rstrip(".") if "e" not in text else text


def format_limit(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    return f"at least {low:g}"


def format_parameter(name, value):
    match = re.fullmatch(r"([-+.\d]+)(meg|[fpnumkg])?", value.lower())
    if not match or name not in PARAMETER_UNITS:
        return f"{name} = {value}"
    prefix = SPICE_PREFIXES.get(match.group(2) or "", "")
    return f"{match.group(1)} {prefix}{PARAMETER_UNITS[name]}"


def row_label(spec, variant):
    label = LABELS.get(spec["name"], spec.get("about", spec["name"]))
    parameters = dict(word.split("=", 1) for word in variant.split() if "=" in word)
    fields = re.findall(r"{(\w+)}", label)
    if fields and set(fields) <= set(parameters):
        label = label.format(**{name: format_parameter(name, parameters[name]) for name in fields})
    elif variant:
        label = f"{label}, {variant}"
    return f"{label} ({spec['unit']})" if spec.get("unit") else label


class Run:
    """One signoff run folder, read with its configuration."""

    def __init__(self, folder, configuration=None):
        self.folder = Path(folder)
        self.report = read_report(self.folder)
        self.values = read_values(self.folder)
        self.configuration = load_configuration(configuration or f"signoff/{self.report['name']}.toml")
        self.corners = [corner["name"] for corner in self.configuration["corner"]]
        self.extracted = extracted_cells(self.folder)
        self.benches = {bench["name"]: bench for bench in self.configuration["bench"]}
        self.items = {item["name"]: item for item in self.report["checks"].get("spec", {}).get("items", [])}
        print(f"tables: read {len(self.values)} values of {self.report['name']} from {self.folder}, "
              f"verdict {self.report['verdict']}", file=sys.stderr)

    @property
    def digest(self):
        inputs = json.dumps(self.report["inputs"], sort_keys=True).encode()
        return hashlib.sha256(inputs).hexdigest()[:12]

    def source(self, spec, netlists):
        bench = spec["figure"].split(".")[0]
        if bench in BENCH_SOURCES:
            return BENCH_SOURCES[bench]
        if bench == "model":
            return "model against extracted core" if self.extracted else "model against schematic"
        if netlists and netlists <= {"layout"}:
            return "extracted block"
        if self.extracted:
            return "extracted core"
        return "schematic"

    def status(self, spec, entries):
        item = self.items.get(spec["name"], {})
        stretch = " (stretch)" if spec.get("stretch") else ""
        if not entries:
            return "open, not measured" if item.get("pending") else "not measured"
        if all(within(value, spec.get("min"), spec.get("max")) for _, value in entries):
            return "met" + stretch
        if item.get("pending"):
            return "open" + stretch
        return "missed" + stretch

    def rows(self):
        """Table rows in the configuration's order: label, limit, per-corner worst, source, status."""
        grouped = {}
        for row, where, value, _unit, netlist in self.values:
            corner, variant = split_where(where)
            if corner not in self.corners:
                raise TableError(f"{self.folder}: row {row} names an unknown corner '{corner}'")
            grouped.setdefault((row, variant), []).append((corner, value, netlist))
        known = {spec["name"] for spec in self.configuration["spec"]}
        unknown = sorted({row for row, _ in grouped} - known)
        if unknown:
            raise TableError(f"{self.folder}: rows {', '.join(unknown)} are not in the configuration")
        table = []
        for spec in self.configuration["spec"]:
            variants = sorted(variant for row, variant in grouped if row == spec["name"]) or [""]
            for variant in variants:
                entries = grouped.get((spec["name"], variant), [])
                low, high = spec.get("min"), spec.get("max")
                by_corner = {}
                for corner in self.corners:
                    found = [value for name, value, _ in entries if name == corner]
                    by_corner[corner] = worst(found, low, high) if found else None
                overall = worst([value for _, value, _ in entries], low, high) if entries else None
                where = [corner for corner in self.corners if by_corner[corner] == overall and overall is not None]
                table.append({
                    "name": spec["name"], "label": row_label(spec, variant), "limit": format_limit(spec),
                    "corners": by_corner, "worst": overall, "where": where[0] if where else "",
                    "variant": variant, "source": self.source(spec, {netlist for _, _, netlist in entries}),
                    "status": self.status(spec, [(corner, value) for corner, value, _ in entries]),
                    "no_corners": "no_corners" in self.benches.get(spec["figure"].split(".")[0], {}),
                })
        return table

    def caption(self, description):
        verdict = f"SIGNOFF {self.report['verdict']}"
        text = (f"Generated by `python3 -m mahlo.tables` from the report and values of the `signoff run` of "
                f"signoff/{self.report['name']}.toml")
        if description:
            text += f" made by {description}"
        return f"{text}, which ended {verdict} (inputs digest {self.digest})."


def corner_table(run, description=""):
    rows = run.rows()
    lines = [run.caption(description), ""]
    lines.append("| figure | limit | " + " | ".join(run.corners) + " | source | status |")
    lines.append("|---|---|" + "---|" * len(run.corners) + "---|---|")
    for row in rows:
        if row["no_corners"]:
            cells = [format_number(row["worst"]) if row["worst"] is not None else "-"] + ["-"] * (len(run.corners) - 1)
        else:
            cells = [format_number(value) if value is not None else "-" for value in row["corners"].values()]
        lines.append(f"| {row['label']} | {row['limit']} | " + " | ".join(cells)
                     + f" | {row['source']} | {row['status']} |")
    if any(row["no_corners"] for row in rows):
        lines += ["", "Rows of the logic and the flow run once, with no transistor corner, and stand in the tt column."]
    return "\n".join(lines) + "\n"


def worst_table(run, description=""):
    lines = [run.caption(description), ""]
    lines.append("| figure | limit | worst | where | source | status |")
    lines.append("|---|---|---|---|---|---|")
    for row in run.rows():
        value = format_number(row["worst"]) if row["worst"] is not None else "-"
        where = " ".join(part for part in (row["where"], row["variant"]) if part) if not row["no_corners"] else ""
        lines.append(f"| {row['label']} | {row['limit']} | {value} | {where} | {row['source']} | {row['status']} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="signoff run folders, such as build/signoff/mahlo")
    parser.add_argument("--worst", action="store_true", help="one worst figure a row, for the README")
    parser.add_argument("--run", default="", help="how the run was made, for the caption")
    parser.add_argument("--out", help="write the tables here instead of to stdout")
    args = parser.parse_args(argv)

    # Read every run before writing, so that a bad one leaves no partial file
    try:
        runs = [Run(folder) for folder in args.runs]
        write = worst_table if args.worst else corner_table
        text = "\n".join(write(run, args.run) for run in runs)
    except TableError as error:
        sys.exit(f"tables: {error}")

    if args.out:
        Path(args.out).write_text(text)
        print(f"tables: wrote {args.out}", file=sys.stderr)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
