"""Control logic bench in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "mahlo_ctrl.sv"
MODEL = ROOT / "tb" / "mahlo_ctrl_model.sv"
# figure, bench and the number of cases that it must run on the RTL and on the netlist
# The power-up bench forces named flip-flops, which only the RTL has, so the netlist runs its
# unforced cases alone.
BENCHES = {
    "failures": (ROOT / "tb" / "mahlo_ctrl_tb.sv", 32796, 32796),
    "unknown_outputs": (ROOT / "tb" / "mahlo_ctrl_reset_tb.sv", 72, 72),
    "powerup_failures": (ROOT / "tb" / "mahlo_ctrl_powerup_tb.sv", 34, 2),
}


def run(folder, name, command):
    """Run one step in the work folder, keep its log, and fail on a non-zero exit."""
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"logic: {name} failed with exit {done.returncode}; see {folder / name}.log")
    return done.stdout


def bench(folder, name, figure, sources, cases, options=()):
    """Compile and run one bench, check that it ran every case, and return the figure that it prints."""
    print(f"logic: compiling the {name} bench", file=sys.stderr)
    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", *options, "-o", f"{name}.vvp",
                       *map(str, sources)]
    run(folder, f"{name}.compile", compile_command)

    print(f"logic: running the {name} bench", file=sys.stderr)
    output = run(folder, name, ["vvp", "-n", f"{name}.vvp"])
    ran = len(re.findall(r"(?m)^case ", output))
    if ran != cases:
        raise SystemExit(f"logic: {name} ran {ran} cases, not {cases}; see {folder / name}.log")
    found = re.findall(rf"(?m)^{figure} = (\d+)\s*$", output)
    if len(found) != 1:
        raise SystemExit(f"logic: {name} printed no single '{figure} = N' line; see {folder / name}.log")
    return int(found[0])


def run_benches(folder, design, options=(), prefix="", netlist=False):
    """Run every bench on one view of the design, RTL or netlist, and return their figures."""
    figures = {}
    for figure, (testbench, rtl_cases, netlist_cases) in BENCHES.items():
        sources = [*design, testbench] if figure == "unknown_outputs" else [*design, MODEL, testbench]
        cases = netlist_cases if netlist else rtl_cases
        figures[prefix + figure] = bench(folder, prefix + figure, figure, sources, cases, options)
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    # Run every bench before printing
    figures = run_benches(folder, [RTL])
    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
