"""Headroom of every transistor: Vds less Vdsat at one operating point."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEVICE = re.compile(r"sky130_fd_pr__([np]fet_01v8(?:_lvt)?)$")
# switches that are meant to sit in triode or off in regulation
SWITCHES = re.compile(r"\.(xmh\d|xmx\d|xmdr|xmdcap|xmd[ci]\w*|xmri|xmrp|xs\w*|xtg\w*|xm_?sw\w*)$")
LOAD_MA = 10.0


def subcircuits():
    """Every subcircuit of ip/ as (ports, instance lines)."""
    found = {}
    for path in sorted((ROOT / "ip").glob("*.spice")):
        text = re.sub(r"\n\+", " ", path.read_text())
        for name, body in re.findall(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text):
            lines = [re.sub(r"\s+\$\s.*", "", line).split() for line in body.split("\n")]
            found[name.lower()] = [words for words in lines if words and words[0][0].lower() == "x"]
    return found


def devices(cells, cell, path):
    """Flattened kit MOSFETs below one instance: (path, model)."""
    for words in cells[cell]:
        masters = [word for word in words[1:] if "=" not in word]
        master = masters[-1].lower()
        if DEVICE.match(master):
            yield f"{path}.{words[0].lower()}", DEVICE.match(master)[1]
        elif master in cells:
            yield from devices(cells, master, f"{path}.{words[0].lower()}")


def device_vector(path, model, key):
    """ngspice's name for an operating-point value of a kit MOSFET."""
    return f"@m.{path}.msky130_fd_pr__{model}[{key}]"


def simulate(folder, name, text):
    """Run a deck in batch in the run folder, keep its log, and return its output; fail on any error."""
    (folder / f"{name}.spice").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^Error|no such vector", done.stdout + done.stderr):
        raise SystemExit(f"{name}: ngspice failed; see {name}.log")
    return done.stdout


def deck(found):
    vectors = [device_vector(path, model, key) for path, model in found for key in ("vds", "vdsat", "id")]
    lines = [
        "* MAHLO headroom",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/ip/mahlo_view.spice",
        f".include {ROOT}/benches/load.spice",
        f".param en0=1 iload={LOAD_MA}m vdd={os.environ['SIGNOFF_VDD']}",
        "vin vin 0 {vdd}",
        "xdut vin 0 vref ibias en trim0 trim1 trim2 vout cal clk done mahlo_view",
        ".control",
        "save " + " ".join(vectors),
        "op",
        "wrdata headroom.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    found = list(devices(subcircuits(), "mahlo_view", "xdut"))
    print(f"headroom: {len(found)} transistors at {os.environ['SIGNOFF_CORNER']}, {os.environ['SIGNOFF_VDD']} V, {LOAD_MA:g} mA",
          file=sys.stderr)
    simulate(folder, "headroom", deck(found))
    numbers = [float(word) for word in (folder / "headroom.txt").read_text().split()]
    width = 2 * 3 * len(found)
    if len(numbers) != width:
        raise SystemExit(f"headroom: expected {width} numbers, read {len(numbers)}")
    worst = None
    for index, (path, model) in enumerate(found):
        vds, vdsat, current = (abs(numbers[2 * (3 * index + k) + 1]) for k in range(3))
        margin = vds - vdsat
        kind = "switch" if SWITCHES.search(path) else ("off" if current < 0.5e-6 else "analog")
        print(f"{path:40s} {model:14s} id {current * 1e6:9.3f} uA  vds-vdsat {margin:7.3f} V  {kind}", file=sys.stderr)
        if kind == "analog" and (worst is None or margin < worst[1]):
            worst = (path, margin)
    if worst is None:
        raise SystemExit("headroom: no analog transistor found")
    print(f"headroom: least margin at {worst[0]}", file=sys.stderr)
    print(f"min_margin_v = {worst[1]:.4f}")


if __name__ == "__main__":
    main()
