"""Control logic bench in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "mahlo_ctrl.sv"]
# figure, sources and the number of cases that the bench must run
BENCHES = {
    "failures": ([ROOT / "tb" / "mahlo_ctrl_model.sv", *RTL, ROOT / "tb" / "mahlo_ctrl_tb.sv"], 16),
    "unknown_outputs": ([*RTL, ROOT / "tb" / "mahlo_ctrl_reset_tb.sv"], 64),
}


def run(folder, name, command):
    """Run one step in the work folder, keep its log, and fail on a non-zero exit."""
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"logic: {name} failed with exit {done.returncode}; see {folder / name}.log")
    return done.stdout


def bench(folder, figure, sources, cases):
    """Compile and run one bench, check that it ran every case, and return the figure that it prints."""
    print(f"logic: compiling the {figure} bench", file=sys.stderr)
    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", f"{figure}.vvp", *map(str, sources)]
    run(folder, f"{figure}.compile", compile_command)

    print(f"logic: running the {figure} bench", file=sys.stderr)
    output = run(folder, figure, ["vvp", "-n", f"{figure}.vvp"])
    ran = len(re.findall(r"(?m)^case ", output))
    if ran != cases:
        raise SystemExit(f"logic: the {figure} bench ran {ran} cases, not {cases}; see {folder / figure}.log")
    found = re.findall(rf"(?m)^{figure} = (\d+)\s*$", output)
    if len(found) != 1:
        raise SystemExit(f"logic: the {figure} bench printed no single '{figure} = N' line; see {folder / figure}.log")
    return int(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    # Run both benches before printing
    figures = {figure: bench(folder, figure, *settings) for figure, settings in BENCHES.items()}
    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
