"""Loop margin against PLL decoupling."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from mahlo import measure, post, sweeps

PROBES = {"fb": "main loop", "cc": "Miller loop"}


def farads(text):
    """A capacitance written as the bench parameter, such as 20p."""
    text = text.strip().lower()
    if not re.fullmatch(r"[0-9.]+[fpn]", text):
        raise ValueError(f"cannot read the decoupling {text!r}")
    return sweeps.spice_number(text)


def least_by_probe(margins):
    """Least margin of each probe and overall, each with the crossing that sets it."""
    least = {}
    for probe in PROBES:
        named = {name: value for name, value in margins.items() if name.split()[0] in (probe, "kick")}
        least[probe] = measure.worst_min(named)
    least["both"] = measure.worst_min(margins)
    return least


def sweep(folder, corners, values):
    """Margins of every corner and decoupling that the loop bench ran into folder/spec/loop."""
    results = []
    for corner in corners:
        for value in values:
            run = folder / "spec" / "loop" / f"{corner}_cpll_{value}"
            if not run.is_dir():
                raise ValueError(f"{run} is missing; the loop bench did not run at {corner} with {value}")
            print(f"decap: reading {run.name}", file=sys.stderr)
            margins, _ = post.loop_margins(run)
            results.append((corner, value, least_by_probe(margins)))
    return results


def plot(results, corners, path):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.grid(True, which="both", linewidth=0.3)
    axes.tick_params(labelsize=7)
    for number, corner in enumerate(corners):
        rows = [(farads(value) * 1e12, least) for name, value, least in results if name == corner]
        for probe, style in (("fb", "o-"), ("cc", "s--")):
            axes.semilogx([row[0] for row in rows], [row[1][probe][1] for row in rows], style,
                          color=f"C{number}", markersize=3, label=f"{corner}, {PROBES[probe]}")
    axes.axhline(45, color="0.3", linewidth=0.8)
    axes.set_xlabel("PLL decoupling behind 2 Ohm (pF)", fontsize=8)
    axes.set_ylabel("least signed phase margin (deg)", fontsize=8)
    axes.set_title("Least margin over loads 0 to 10 mA, extracted core", fontsize=8)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout(pad=0.4)
    figure.savefig(path)
    plt.close(figure)
    print(f"decap: wrote {path}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the --out folder of the loop bench's sweep")
    parser.add_argument("--corners", default="tt,ff_hot")
    parser.add_argument("--values", default="1p,20p,50p,100p,200p,500p")
    parser.add_argument("--plot", type=Path, help="write the plot here")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    values = args.values.split(",")
    results = sweep(args.folder, corners, values)

    # table of the least margins
    print("| corner | PLL decoupling | main loop, least | Miller loop, least | least of both, at |")
    print("|---|---|---|---|---|")
    for corner, value, least in results:
        print(f"| {corner} | {value}F | {least['fb'][1]:.1f} | {least['cc'][1]:.1f} |"
              f" {least['both'][1]:.1f}, {least['both'][0]} |")
    if args.plot:
        plot(results, corners, args.plot)


if __name__ == "__main__":
    main()
