"""Model bench: fit, then model against transistors."""

import fcntl
import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy

from mahlo import fit, post
from mahlo.headroom import ROOT, simulate

SOURCE = ROOT / "model" / "mahlo.va"
COMPILED = ROOT / "build" / "model" / "mahlo.osdi"
NOISE_LOAD = "10m"
PSRR_LOADS = ("0", "10m")
PSRR_FREQUENCY = 10e3


def noise_limit():
    """The specification's limit on output noise, in V rms, from the locked limits."""
    limits = tomllib.loads((ROOT / "signoff" / "mahlo.limits.toml").read_text())
    rows = [row for row in limits.get("spec", []) if row.get("figure") == "noise.vout_noise_uvrms" and "max" in row]
    if len(rows) != 1:
        raise SystemExit("model: signoff/mahlo.limits.toml holds no single limit on noise.vout_noise_uvrms")
    return rows[0]["max"] * 1e-6


def log(message):
    print(f"model: {message}", file=sys.stderr)


def build_model():
    """Compile model/mahlo.va when the OSDI file is missing or older; corners may run at once."""
    COMPILED.parent.mkdir(parents=True, exist_ok=True)
    with open(COMPILED.parent / "mahlo.osdi.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if COMPILED.exists() and COMPILED.stat().st_mtime >= SOURCE.stat().st_mtime:
            return
        log(f"compiling {SOURCE.relative_to(ROOT)} with OpenVAF")
        temporary = COMPILED.with_name(f"mahlo.{os.getpid()}.osdi")
        done = subprocess.run(["openvaf", str(SOURCE), "-o", str(temporary)], capture_output=True, text=True)
        if done.returncode != 0 or not temporary.exists():
            raise SystemExit(f"model: openvaf failed\n{done.stdout}{done.stderr}")
        os.replace(temporary, COMPILED)


def regulator_deck(title, device, control_head):
    """Closed regulator at 10 mA in the noise bench's surroundings: noise, VOUT, and AC from VIN at 0 and 10 mA."""
    lines = [
        f"* MAHLO model bench: {title}",
        f".include {fit.environment('SIGNOFF_HEADER')}",
    ]
    lines += device
    lines += [
        f".include {ROOT}/benches/load.spice",
        f".param en0=1 iload={NOISE_LOAD} vdd={fit.environment('SIGNOFF_VDD')}",
        "vin vin 0 dc {vdd} ac 0",
        "",
        ".control",
    ]
    lines += control_head
    lines += [
        "* output noise with the reference as input",
        "noise v(vout) vref_src dec 20 5 200k",
        "setplot noise1",
        "write noise.raw onoise_spectrum",
        "",
        "* VOUT and the rejection of VIN at each load",
        f"foreach load {' '.join(PSRR_LOADS)}",
        "  alterparam iload = $load",
        "  reset",
        "  op",
        "  echo \"load $load\"",
        "  print v(vout)",
        "  alter vin acmag = 1",
        f"  ac lin 1 {PSRR_FREQUENCY:g} {PSRR_FREQUENCY:g}",
        "  let rejection_db = -db(v(vout))",
        "  print rejection_db",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transistor_deck():
    return regulator_deck("transistors", [
        f".include {fit.environment('SIGNOFF_NETLIST')}",
        f".include {ROOT}/ip/mahlo_view.spice",
        "xdut vin 0 vref ibias en trim0 trim1 trim2 vout cal clk done mahlo_view",
    ], [])


def model_deck(card):
    return regulator_deck("fitted model", [
        f".include {card}",
        "nldo vin 0 vref vout mahlo_fit",
    ], [f"pre_osdi {COMPILED}", ""])


def results(folder, name):
    """Noise density, its rms over the band, and VOUT and rejection at each load, of one regulator deck."""
    text = (folder / f"{name}.log").read_text()
    points = fit.read_points(text)
    if set(points) != set(PSRR_LOADS):
        raise SystemExit(f"model: the {name} deck reported loads {sorted(points)}, expected {list(PSRR_LOADS)}")
    figures = {}
    for load in PSRR_LOADS:
        for key in ("v(vout)", "rejection_db"):
            if key not in points[load]:
                raise SystemExit(f"model: the {name} deck printed no {key} at {load}")
            figures[f"{key} {load}"] = points[load][key]
    freq, density, rms = post.noise_spectrum(folder / name)
    return freq, density, rms, figures


def run(folder, name, text):
    """Simulate a regulator deck in a folder of its own, so that its raw file keeps its name."""
    place = folder / name
    place.mkdir(exist_ok=True)
    (place / ".spiceinit").write_text((folder / ".spiceinit").read_text())
    simulate(place, "regulator", text)
    shutil.copy(place / "regulator.log", folder / f"{name}.log")


def main():
    folder = Path(fit.environment("SIGNOFF_DIR"))
    corner = fit.environment("SIGNOFF_CORNER")
    temperature = float(fit.environment("SIGNOFF_TEMP"))
    vdd = fit.environment("SIGNOFF_VDD")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    build_model()

    # block benches and the fit
    found = fit.transistors(fit.environment("SIGNOFF_NETLIST"))
    log(f"block benches at {corner}, {vdd} V, {temperature:g} C")
    simulate(folder, "divider", fit.divider_deck())
    simulate(folder, "amplifier", fit.amplifier_deck(found))
    card, ac_error = fit.fit_card(folder, found, temperature)
    card_path = folder / "mahlo_fit.lib"
    fit.write_card(card_path, card, [
        f"MAHLO model card at {corner} ({vdd} V, {temperature:g} C)",
        "Generated by mahlo/fit.py from the block benches of python3 -m mahlo.model; do not edit.",
    ])

    # the closed regulator, transistors and model
    log("closed regulator at 10 mA: transistors")
    run(folder, "transistors", transistor_deck())
    log("closed regulator at 10 mA: model")
    run(folder, "model", model_deck(card_path))
    freq, transistor_density, transistor_rms, transistor_figures = results(folder, "transistors")
    model_freq, model_density, model_rms, model_figures = results(folder, "model")
    if model_freq.shape != freq.shape or not numpy.allclose(model_freq, freq):
        raise SystemExit("model: the two noise runs have different frequencies")

    # keep the card and the densities for the datasheet
    keep = ROOT / "build" / "model" / corner
    keep.mkdir(parents=True, exist_ok=True)
    shutil.copy(card_path, keep / "mahlo_fit.lib")
    table = numpy.column_stack([freq, model_density, transistor_density])
    numpy.savetxt(keep / "noise_density.csv", table, delimiter=",", fmt="%.6e",
                  header="frequency_hz,model_v_per_rthz,transistors_v_per_rthz", comments="")
    log(f"card and noise densities in {keep.relative_to(ROOT)}")

    # bound the flicker corner where the fitted noise would reach the specification's limit at VOUT
    corner_hz = fit.flicker_corner(card["noise_white"], card["noise_flicker"], card["flicker_exponent"])
    reference = 4 * fit.BOLTZMANN * (temperature + fit.CELSIUS) * fit.R_REFERENCE
    limit = noise_limit()
    corner_limit_hz = fit.flicker_corner_limit(card["noise_white"], card["flicker_exponent"],
                                               card["noise_divider"] + reference, card["beta"], limit)
    log(f"flicker corner {corner_hz / 1e3:.1f} kHz, {corner_limit_hz / 1e3:.1f} kHz would reach "
        f"{limit * 1e6:g} uVrms at VOUT")

    # compare the model with the transistors
    for load in PSRR_LOADS:
        log(f"at {load}: VOUT {model_figures[f'v(vout) {load}']:.4f} V against "
            f"{transistor_figures[f'v(vout) {load}']:.4f} V, rejection at {PSRR_FREQUENCY / 1e3:g} kHz "
            f"{model_figures[f'rejection_db {load}']:.2f} dB against {transistor_figures[f'rejection_db {load}']:.2f} dB")
    print(f"model_noise_uvrms = {model_rms * 1e6:.4f}")
    print(f"transistor_noise_uvrms = {transistor_rms * 1e6:.4f}")
    print(f"noise_error_pct = {abs(model_rms - transistor_rms) / transistor_rms * 100:.4f}")
    print(f"flicker_corner_hz = {corner_hz:.1f}")
    print(f"flicker_exponent = {card['flicker_exponent']:.4f}")
    print(f"flicker_corner_limit_hz = {corner_limit_hz:.1f}")
    print(f"flicker_corner_ratio = {corner_hz / corner_limit_hz:.4f}")
    print(f"white_noise_nv = {math.sqrt(card['noise_white']) * 1e9:.3f}")
    print(f"ac_fit_error_pct = {ac_error * 100:.2f}")
    for load in PSRR_LOADS:
        name = "0ma" if load == "0" else "10ma"
        print(f"model_psrr_10k_{name}_db = {model_figures[f'rejection_db {load}']:.3f}")
        print(f"transistor_psrr_10k_{name}_db = {transistor_figures[f'rejection_db {load}']:.3f}")
        print(f"model_vout_{name}_v = {model_figures[f'v(vout) {load}']:.5f}")
        print(f"transistor_vout_{name}_v = {transistor_figures[f'v(vout) {load}']:.5f}")


if __name__ == "__main__":
    main()
