"""Bench post-processing: figures from the raw files that the decks write."""

import argparse
import os
import re
import sys
from pathlib import Path

from mahlo import measure, raw

NOISE_BAND = (10.0, 100e3)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("post: SIGNOFF_DIR is not set")
    return Path(folder)


def noise_spectrum(folder):
    """Output noise density of a noise run, and its rms over the specification's band."""
    spectrum = raw.plot(folder / "noise.raw", "Noise Spectral Density")
    freq = spectrum.vectors["frequency"].real
    density = spectrum.vectors["onoise_spectrum"].real
    return freq, density, measure.integrate_noise(freq, density, *NOISE_BAND)


def noise(folder):
    """Integrated output noise in uVrms over the specification's band."""
    freq, _, rms = noise_spectrum(folder)
    print(f"post: integrated {len(freq)} points from {NOISE_BAND[0]:g} to {NOISE_BAND[1]:g} Hz", file=sys.stderr)
    print(f"vout_noise_uvrms = {rms * 1e6:.4f}")


LOOP_LOADS = ("0", "10u", "100u", "1m", "3m", "10m")
LOOP_PROBES = ("fb", "cc")
KICK_WINDOWS = {"before": (2e-6, 4e-6), "early": (4e-6, 6e-6), "late": (12e-6, 14e-6)}
KICK_DECAY = 0.1


def probe_gain(folder, load, probe):
    """Tian's return ratio at one probe and load, with its frequency axis."""
    runs = {}
    for run in ("voltage", "current"):
        vectors = raw.plot(folder / f"loop_{load}_{probe}_{run}.raw", "AC").vectors
        node = next(name for name in vectors if name.startswith("v("))
        source = next(name for name in vectors if name.startswith("i("))
        runs[run] = (vectors["frequency"].real, vectors[node], vectors[source])
    freq = runs["voltage"][0]
    gain = measure.tian_loop_gain(runs["voltage"][1], runs["voltage"][2], runs["current"][1], runs["current"][2])
    return freq, gain


def kick_ratio(folder, load):
    """Late over early peak-to-peak VOUT after a small load step; also the settledness before it."""
    vectors = raw.plot(folder / f"loop_{load}_kick.raw", "Transient").vectors
    time, vout = vectors["time"].real, vectors["v(vout)"].real
    swing = {name: measure.peak_to_peak(time, vout, *window) for name, window in KICK_WINDOWS.items()}
    if swing["early"] <= 0:
        raise ValueError(f"the load kick at {load} moved VOUT by nothing")
    return max(swing["late"], swing["before"]) / swing["early"]


def loop_margins(folder):
    """Signed margins of both probes at every load and crossing, and the main loop's peaking by load."""
    margins, peaking = {}, {}
    for load in LOOP_LOADS:
        for probe in LOOP_PROBES:
            freq, gain = probe_gain(folder, load, probe)
            found = measure.crossings(freq, gain)
            if not found:
                raise ValueError(f"the {probe} loop gain at {load} never crosses 0 dB")
            for number, crossing in enumerate(found):
                margins[f"{probe} {load} crossing {number + 1}"] = crossing.phase_margin
                print(f"post: {probe} at {load}: {crossing.direction} 0 dB at {crossing.frequency:.4g} Hz,"
                      f" signed margin {crossing.phase_margin:.1f} degrees", file=sys.stderr)
            if probe == "fb":
                peaking[load] = measure.gain_peaking_db(freq, gain / (1 + gain))
        ratio = kick_ratio(folder, load)
        print(f"post: kick at {load}: late over early swing {ratio:.3g}", file=sys.stderr)
        if not ratio < KICK_DECAY:
            margins[f"kick {load}"] = 0.0
            print(f"post: ringing after the kick at {load} does not decay, so the margin is taken as 0", file=sys.stderr)
    return margins, peaking


def loop(folder):
    """Least phase margin over both probes, every load and every 0 dB crossing."""
    margins, peaking = loop_margins(folder)
    where, worst = measure.worst_min(margins)
    print(f"post: least margin at {where}", file=sys.stderr)
    print(f"pm_min_deg = {worst:.3f}")
    print(f"peaking_db = {measure.worst_max(peaking)[1]:.3f}")


DC_POINTS = 30
# largest change of VOUT over the last 5 us of a dc point's hold that counts as settled
DC_SETTLE_V = 10e-6


def operating_points(log_text):
    """Count how the dc points converged, from ngspice's notes in the deck's log.

    Returns (points, stepped, transient): the points the deck reported, the
    operating points that needed gmin or source stepping, and those that fell
    back to ngspice's transient operating point.
    """
    points = len(re.findall(r"(?m)^point ", log_text))
    stepped = len(re.findall(r"(?m)^Note: (?:Dynamic gmin|True gmin|Source) stepping completed", log_text))
    transient = len(re.findall(r"(?m)^Note: Transient op started", log_text))
    return points, stepped, transient


def settling(log_text):
    """The dc bench's largest change of VOUT over the last 5 us of a hold, in V, or None if it reported none."""
    match = re.search(r"(?m)^dc settle: (\S+) V", log_text)
    return float(match[1]) if match else None


def dc(folder):
    """Check that every dc point settled, and that the operating point did not come from the transient fallback."""
    log = folder / "run.log"
    if not log.is_file():
        raise SystemExit("post: the dc run left no run.log")
    text = log.read_text()
    points, stepped, transient = operating_points(text)
    if points != DC_POINTS:
        raise SystemExit(f"post: the dc run reported {points} points, not {DC_POINTS}")
    print(f"post: {points} dc points, each started from the point before; "
          f"{stepped} needed gmin or source stepping, {transient} fell back to a transient", file=sys.stderr)
    if transient:
        raise SystemExit("post: a dc point converged only by the transient fallback, so the figures may be unsettled")
    change = settling(text)
    if change is None:
        raise SystemExit("post: the dc run reported no settling")
    print(f"post: VOUT changed by at most {change * 1e6:.3g} uV over the last 5 us of a hold", file=sys.stderr)
    if not change <= DC_SETTLE_V:
        raise SystemExit(f"post: VOUT still changed by {change * 1e6:.3g} uV at the end of a hold, "
                         f"more than {DC_SETTLE_V * 1e6:g} uV, so the figures may be unsettled")
    print(f"dc_transient_points = {transient}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["noise", "loop", "dc"])
    args = parser.parse_args(argv)
    {"noise": noise, "loop": loop, "dc": dc}[args.bench](run_folder())


if __name__ == "__main__":
    main()
