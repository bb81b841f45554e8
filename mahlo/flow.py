"""Stock OpenROAD flow of the trim search register."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from mahlo import ctrl_netlist, logic

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
FOLDERS = ["logs", "objects", "reports", "results"]
# violations that the flow reports, by stage metrics file and key
METRICS = [
    ("3_4_place_resized.json", "placeopt__timing__drv__floating__nets"),
    ("3_4_place_resized.json", "placeopt__timing__drv__floating__pins"),
    ("3_5_place_dp.json", "detailedplace__design__violations"),
    ("4_1_cts.json", "cts__design__violations"),
    ("5_1_grt.json", "globalroute__design__violations"),
    ("5_2_route.json", "detailedroute__antenna__violating__nets"),
    ("5_3_fillcell.json", "design__violations"),
    ("6_report.json", "finish__timing__drv__max_slew"),
    ("6_report.json", "finish__timing__drv__max_cap"),
    ("6_report.json", "finish__timing__drv__max_fanout"),
    ("6_report.json", "finish__timing__drv__setup_violation_count"),
    ("6_report.json", "finish__timing__drv__hold_violation_count"),
    ("6_report.json", "finish__flow__errors__count"),
]


def make(folder, *targets, log=None):
    """Run the flow's make on the register's configuration, and fail on a non-zero exit."""
    if not os.environ.get("FLOW_HOME"):
        raise SystemExit("flow: FLOW_HOME does not name the OpenROAD flow")
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}", *targets]
    done = subprocess.run(command, capture_output=True, text=True)
    if log:
        (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"flow: make {' '.join(targets)} failed with exit {done.returncode}; see {folder / (log or '')}")
    return done.stdout


def liberty_corners(folder):
    """Liberty files of each corner that the configuration names."""
    printed = make(folder, "-s", "print-CORNERS", "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES")
    values = dict(re.findall(r"(?m)^(\w+): *(.*?)\s*$", printed))
    corners = values.get("CORNERS", "").split()
    if corners != ["slow", "fast"]:
        raise SystemExit(f"flow: the configuration names corners {corners}, not slow and fast")
    return {corner: values[f"{corner.upper()}_LIB_FILES"].split() for corner in corners}


def metric(folder, stage, key):
    """One value from a stage's metrics; a missing file or key fails."""
    path = folder / "logs" / "sky130hd" / ctrl_netlist.DESIGN / "base" / stage
    if not path.is_file():
        raise SystemExit(f"flow: no metrics file {path}")
    values = json.loads(path.read_text())
    if key not in values or not isinstance(values[key], (int, float)):
        raise SystemExit(f"flow: no number for {key} in {path}")
    return values[key]


def violations(folder):
    """Routing DRC markers and every other violation that the flow reports, summed."""
    report = folder / "reports" / "sky130hd" / ctrl_netlist.DESIGN / "base" / "5_route_drc.rpt"
    if not report.is_file():
        raise SystemExit(f"flow: no detailed-route DRC report {report}")
    drc = len(re.findall(r"(?m)^\s*violation type", report.read_text()))
    counted = metric(folder, "5_2_route.json", "detailedroute__route__drc_errors")
    if counted != drc:
        raise SystemExit(f"flow: the DRC report lists {drc} violations and the route metrics {counted}")

    found = {"detailed-route DRC": drc}
    for stage, key in METRICS:
        found[key] = metric(folder, stage, key)
    for name, value in found.items():
        print(f"flow: {name} {value:g}", file=sys.stderr)
    return int(sum(found.values()))


def slack_figures(text, corner):
    """Worst of setup and hold slack from the slack script's output; a missing figure or an untimed port fails."""
    values = {}
    for name in ("untimed_ports", "setup_slack_ns", "hold_slack_ns"):
        found = re.findall(rf"(?m)^{name} = (-?\d+(?:\.\d*)?(?:e-?\d+)?)\s*$", text)
        if len(found) != 1:
            raise SystemExit(f"flow: no {name} at the {corner} corner")
        values[name] = float(found[0])
    if values["untimed_ports"] != 0:
        raise SystemExit(f"flow: {values['untimed_ports']:g} ports have no timed path at the {corner} corner")
    print(f"flow: {corner} corner setup {values['setup_slack_ns']:.3f} ns, hold {values['hold_slack_ns']:.3f} ns",
          file=sys.stderr)
    return min(values["setup_slack_ns"], values["hold_slack_ns"])


def slack(folder, corner, libraries):
    """Worst setup or hold slack with one Liberty corner loaded, from OpenSTA on the final design."""
    if len(libraries) != 1:
        raise SystemExit(f"flow: the {corner} corner has {len(libraries)} Liberty files, not one")
    results = ctrl_netlist.results_folder(folder)
    environment = dict(os.environ, SLACK_LIBERTY=libraries[0], SLACK_NETLIST=str(results / "6_final.v"),
                       SLACK_SPEF=str(results / "6_final.spef"), SLACK_SDC=str(SDC))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SLACK_SCRIPT)], env=environment,
                          capture_output=True, text=True)
    (folder / f"slack_{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^Error", done.stdout + done.stderr):
        raise SystemExit(f"flow: OpenSTA failed at the {corner} corner; see {folder}/slack_{corner}.log")
    return slack_figures(done.stdout, corner)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Start from an empty work folder
    # make would otherwise keep stale stages after a change to the SDC or the configuration.
    for name in FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)

    # Run the flow
    print(f"flow: running the stock OpenROAD flow into {folder}", file=sys.stderr)
    start = time.monotonic()
    make(folder, log="flow.log")
    print(f"flow: finished in {time.monotonic() - start:.0f} s", file=sys.stderr)

    # Collect violations and slack
    figures = {"violations": violations(folder)}
    for corner, libraries in liberty_corners(folder).items():
        figures[f"slack_{corner}_ns"] = slack(folder, corner, libraries)

    # Check the final netlist against the register's model
    results = ctrl_netlist.results_folder(folder)
    design = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v", results / "6_final.v"]
    options = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
    figures.update(logic.run_benches(folder, design, options, prefix="netlist_", netlist=True))

    # Write the transistor netlist
    (folder / "mahlo_ctrl.spice").write_text(ctrl_netlist.netlist(folder))
    print(f"flow: wrote {folder / 'mahlo_ctrl.spice'}", file=sys.stderr)

    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
