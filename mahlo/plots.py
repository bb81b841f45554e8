"""Datasheet plots."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

from mahlo import measure, post, raw, sweeps

OUT = Path("doc")
SIZE = (5, 3.2)
DPI = 100
CORNER_COLOURS = {"tt": "C0", "ss_cold": "C1", "ss_hot": "C3", "ff_hot": "C2"}


def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)
    for each in numpy.atleast_1d(axes):
        each.grid(True, which="both", linewidth=0.3)
        each.tick_params(labelsize=7)
    return figure, axes


def save(figure, name):
    figure.tight_layout(pad=0.4)
    figure.savefig(OUT / name)
    plt.close(figure)
    print(f"plots: wrote {OUT / name}")


def noise_plot(args):
    """Output noise density at 10 mA, transistors against the fitted model, tt."""
    path = args.model / "tt" / "noise_density.csv"
    try:
        rows = list(csv.DictReader(path.read_text().splitlines()))
        freq = numpy.array([float(row["frequency_hz"]) for row in rows])
        curves = {name: numpy.array([float(row[f"{name}_v_per_rthz"]) for row in rows])
                  for name in ("transistors", "model")}
    except OSError:
        raise ValueError(f"{path} is missing; make fit writes it") from None
    except (KeyError, ValueError) as error:
        raise ValueError(f"{path} is garbled ({error})") from None
    figure, axes = new_figure()
    for name, style in (("transistors", "-"), ("model", "--")):
        rms = measure.integrate_noise(freq, curves[name], *post.NOISE_BAND)
        axes.loglog(freq, curves[name] * 1e9, style, label=f"{name}, {rms * 1e6:.1f} uVrms")
    axes.axvspan(*post.NOISE_BAND, color="0.93")
    axes.set_xlabel("frequency (Hz)", fontsize=8)
    axes.set_ylabel("VOUT noise (nV/sqrt(Hz))", fontsize=8)
    axes.set_title("Output noise density at 10 mA, tt, 10 Hz to 100 kHz shaded", fontsize=8)
    axes.legend(fontsize=7)
    save(figure, "noise_tt.png")


def loop_plot(args):
    """Return ratio at both probes, no load and 10 mA, tt."""
    folder = args.signoff / "spec" / "loop" / "tt"
    figure, (magnitude, phase) = new_figure(2, 1, sharex=True)
    for load in ("0", "10m"):
        for probe in post.LOOP_PROBES:
            freq, gain = post.probe_gain(folder, load, probe)
            label = f"{probe.upper()}, {'no load' if load == '0' else '10 mA'}"
            magnitude.semilogx(freq, 20 * numpy.log10(numpy.abs(gain)), label=label, linewidth=1)
            phase.semilogx(freq, measure.unwrapped_phase(gain), label=label, linewidth=1)
    magnitude.axhline(0, color="k", linewidth=0.5)
    magnitude.set_xlim(1e3, 2e8)
    magnitude.set_ylim(-40, 80)
    phase.set_ylim(-400, 120)
    magnitude.set_ylabel("|T| (dB)", fontsize=8)
    magnitude.legend(fontsize=6, ncol=2)
    magnitude.set_title("Loop gain at tt, Tian's probes at FB and CC", fontsize=8)
    phase.set_ylabel("phase (deg)", fontsize=8)
    phase.set_xlabel("frequency (Hz)", fontsize=8)
    save(figure, "loop_tt.png")


def psrr_plot(args):
    """Model's rejection spectrum at 10 mA with the psrr bench's points, every corner."""
    values = args.signoff / "spec" / "values.csv"
    try:
        points = [(row["row"], row["where"], float(row["value"]))
                  for row in csv.DictReader(values.read_text().splitlines())]
    except OSError:
        raise ValueError(f"{values} is missing; it comes from signoff run") from None
    figure, axes = new_figure()
    for corner, colour in CORNER_COLOURS.items():
        vectors = raw.plot(args.sweeps / corner / "ripple_10m", "AC").vectors
        freq = vectors["frequency"].real
        axes.semilogx(freq, -20 * numpy.log10(numpy.abs(vectors["v(vout)"])), color=colour,
                      linewidth=1, label=f"{corner}, model")
        for row, frequency in (("psrr_10k", 10e3), ("psrr_1m", 1e6)):
            for name, where, value in points:
                if name == row and where == corner:
                    axes.plot(frequency, value, "o", color=colour, markersize=4)
    axes.plot([], [], "o", color="0.4", markersize=4, label="transistors, psrr bench")
    axes.set_xlabel("frequency (Hz)", fontsize=8)
    axes.set_ylabel("VIN to VOUT rejection (dB)", fontsize=8)
    axes.set_title("PSRR at 10 mA", fontsize=8)
    axes.legend(fontsize=6)
    save(figure, "psrr.png")


def loadstep_plot(args):
    """Model's VOUT through the 10 uA to 10 mA step and back at each edge, tt."""
    figure, (rise, fall) = new_figure(1, 2, sharey=True)
    for edge in sweeps.EDGES:
        time, vout, _ = sweeps.transient(args.sweeps / "tt", f"loadsteps_{edge}")
        t_edge = sweeps.spice_number(edge)
        t_back = sweeps.T_STEP + t_edge + sweeps.T_DWELL
        before = sweeps.level(time, vout, sweeps.T_STEP - sweeps.LEVEL_WINDOW, sweeps.T_STEP)
        label = sweeps.with_unit(edge, "s")
        # Plot against log time from the edge start, so that the 10 ns and 10 us responses both show
        for axes, start in ((rise, sweeps.T_STEP), (fall, t_back)):
            shown = (time >= start + 1e-9) & (time <= start + 20e-6)
            axes.semilogx((time[shown] - start) * 1e6, (vout[shown] - before) * 1e3, linewidth=1, label=label)
    rise.set_title("10 uA to 10 mA", fontsize=8)
    fall.set_title("10 mA to 10 uA", fontsize=8)
    rise.set_ylabel("VOUT change (mV)", fontsize=8)
    for axes in (rise, fall):
        axes.set_xlabel("time from edge start (us)", fontsize=8)
    rise.legend(fontsize=6, title="edge", title_fontsize=6)
    figure.suptitle("Load steps on the fitted model at tt", fontsize=8)
    save(figure, "loadsteps_tt.png")


def search_plot(args):
    """VOUT and the divider's code through one whole search in the circuit, tt."""
    path = args.signoff / "spec" / "searchrun" / "tt" / "quiet.txt"
    try:
        columns = numpy.loadtxt(path)
    except OSError:
        raise ValueError(f"{path} is missing; the searchrun bench writes it") from None
    # wrdata writes time beside every vector: VOUT, DONE, CAL, then FSB0 to FSB7 and CSB0 to CSB3
    if columns.ndim != 2 or columns.shape[1] != 2 * 15:
        raise ValueError(f"{path} has {columns.shape} values, not 30 columns")
    time, vout, done, cal = columns[:, 0] * 1e6, columns[:, 1], columns[:, 3], columns[:, 5]
    selects = columns[:, 7::2]
    supply = max(numpy.max(done), numpy.max(cal))
    low = selects < supply / 2
    fine = numpy.argmax(low[:, :8], axis=1)
    coarse = numpy.argmax(low[:, 8:], axis=1)
    code = 8 * coarse + fine
    start = numpy.argmax(cal > supply / 2)
    shown = time >= time[start] - 5

    figure, (top, bottom) = new_figure(2, 1, sharex=True)
    top.plot(time[shown], vout[shown], linewidth=0.8)
    top.axhline(1.2, color="k", linewidth=0.5)
    top.set_ylabel("VOUT (V)", fontsize=8)
    top.set_title("Trim search at tt, 1 mA, CLK 1 MHz, from CAL to DONE", fontsize=8)
    bottom.step(time[shown], code[shown], where="post", linewidth=0.8, label="code")
    bottom.plot(time[shown], 31 * done[shown] / supply, linewidth=0.8, label="DONE")
    bottom.set_ylabel("code", fontsize=8)
    bottom.set_xlabel("time (us)", fontsize=8)
    bottom.legend(fontsize=7)
    save(figure, "search_tt.png")


PLOTS = {"noise": noise_plot, "loop": loop_plot, "psrr": psrr_plot, "loadsteps": loadstep_plot,
         "search": search_plot}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", help=f"some of {', '.join(PLOTS)}; every plot if none")
    parser.add_argument("--signoff", type=Path, default=Path("build/signoff/mahlo"),
                        help="signoff run with the loop raws and the psrr figures")
    parser.add_argument("--model", type=Path, default=Path("build/model"))
    parser.add_argument("--sweeps", type=Path, default=Path("build/sweeps"))
    args = parser.parse_args(argv)
    unknown = sorted(set(args.plots) - set(PLOTS))
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")

    # Draw each plot on its own, so that one missing input leaves the others
    failed = []
    for name in args.plots or PLOTS:
        try:
            PLOTS[name](args)
        except (OSError, ValueError, KeyError) as error:
            failed.append(name)
            print(f"plots: {name} not drawn: {error}", file=sys.stderr)
    if failed:
        sys.exit(f"plots: {', '.join(failed)} not drawn")


if __name__ == "__main__":
    main()
