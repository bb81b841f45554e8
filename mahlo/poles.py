"""Miller loop budget from the operating point."""

import math
import os
import re
import sys
from pathlib import Path

from mahlo.headroom import ROOT, device_vector, devices, simulate, subcircuits

LOADS = ("0", "100u", "1m", "10m")
EA = "xdut.xcore.xcore.xea"
PASS = "xdut.xcore.xcore.xpass.xmp"
KEYS = ("id", "gm", "gmbs", "gds", "vds", "vdsat", "cgg", "css", "cgdo", "cgso", "capbd", "capbs")
# devices that the budget reads, by their place in the netlist
ROLES = {
    "input": f"{EA}.xm1", "cascode": f"{EA}.xmcm", "cascode_out": f"{EA}.xmco", "source": f"{EA}.xmfm",
    "mirror": f"{EA}.xmmd", "mirror_out": f"{EA}.xmmo", "stage2": f"{EA}.xm5", "standing": f"{EA}.xms",
    "diode": f"{EA}.xmd", "pass": PASS,
}
NODES = ("vout", "xdut.xcore.xcore.gate", f"{EA}.x", f"{EA}.s2", f"{EA}.sm", f"{EA}.fm", f"{EA}.dm")


def parameter(name, default):
    """A bench parameter from signoff's environment, in SPICE units."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}", default).strip().lower()
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.e]+)([fpnumk]?)\w*", text)
    if not match:
        raise SystemExit(f"poles: cannot read {name} = {text}")
    return float(match[1]) * scale.get(match[2], 1.0)


def deck(found, capacitors, cpll):
    """Operating points at every load, printed as name = value."""
    models = dict(found)
    wanted = [path for path in models if any(path == role or path.startswith(f"{EA}.") for role in ROLES.values())]
    lines = [
        "* MAHLO poles",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/ip/mahlo_view.spice",
        f".include {ROOT}/benches/load.spice",
        f".param en0=1 iload=0 vdd={os.environ['SIGNOFF_VDD']} cpll={cpll}",
        "vin vin 0 {vdd}",
        "xdut vin 0 vref ibias en trim0 trim1 trim2 vout cal clk done mahlo_view",
        ".control",
        f"foreach load {' '.join(LOADS)}",
        "  alterparam iload = $load",
        "  reset",
        "  op",
        "  echo \"load $load\"",
    ]
    for path in wanted:
        lines.append("  print " + " ".join(device_vector(path, models[path], key) for key in KEYS))
    lines.append("  print " + " ".join(f"v({node})" for node in NODES) + " i(vload_sense) i(vin)")
    lines.append("  print " + " ".join(f"@c.{name}.c1[capacitance]" for name in capacitors))
    lines += ["end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_points(text):
    """Values of every load, keyed by the printed name."""
    points, current = {}, None
    for line in text.splitlines():
        head = re.match(r"^load (\S+)$", line.strip())
        if head:
            current = points.setdefault(head[1], {})
            continue
        value = re.match(r"^(\S+)\s+=\s+(\S+)$", line.strip())
        if value and current is not None:
            current[value[1].lower()] = float(value[2])
    return points


def budget(values, found, capacitors, cpll):
    """Poles and crossover of the Miller loop at one load, in Hz."""
    models = dict(found)

    def device(role, key):
        path = ROLES[role] if role in ROLES else role
        return values[device_vector(path, models[path], key).lower()]

    def node(name):
        return values[f"v({name})".lower()]

    def capacitor(name):
        return values[f"@c.{name}.c1[capacitance]".lower()]

    def drain_cap(role):
        return device(role, "cgdo") + device(role, "capbd")

    cc = capacitor(f"{EA}.xcc")
    cx_mim = capacitor(f"{EA}.xcx")
    cout = sum(capacitor(name) for name in capacitors if ".xcout." in name) + cpll

    # transconductances, with the degeneration of stage 2 and the mirror
    r5 = node(f"{EA}.s2") / device("stage2", "id")
    gm5 = device("stage2", "gm") / (1 + (device("stage2", "gm") + device("stage2", "gmbs")) * r5)
    rm = node(f"{EA}.sm") / device("mirror", "id")
    gm_mirror = device("mirror", "gm") / (1 + (device("mirror", "gm") + device("mirror", "gmbs")) * rm)
    gm_cas = device("cascode", "gm") + device("cascode", "gmbs")
    ratio_ac = device("pass", "gm") / device("diode", "gm")

    # node capacitances from the devices on each node
    g_gate = device("diode", "gm") + device("diode", "gds") + device("stage2", "gds") + device("standing", "gds")
    c_x = (cx_mim + device("stage2", "cgg") + device("stage2", "cgdo") * device("stage2", "gm") / g_gate
           + drain_cap("cascode_out") + drain_cap("mirror_out"))
    c_fm = device("cascode", "css") + device("cascode", "capbs") + drain_cap("input") + drain_cap("source")
    c_dm = device("mirror", "cgg") + device("mirror_out", "cgg") + drain_cap("cascode") + drain_cap("mirror")
    c_gate = (device("pass", "cgg") + device("diode", "cgg") + drain_cap("stage2") + drain_cap("standing")
              + 60e-15)

    two_pi = 2 * math.pi
    gm1 = device("input", "gm")
    return {
        "i_pass_ma": device("pass", "id") * 1e3,
        "ratio_dc": device("pass", "id") / device("diode", "id"),
        "ratio_ac": ratio_ac,
        "gm5_ms": gm5 * 1e3,
        "c_x_pf": c_x * 1e12,
        "f_miller_mhz": cc * gm5 * ratio_ac / (c_x * cout) / two_pi / 1e6,
        "f_cascode_mhz": gm_cas / (cc + c_fm) / two_pi / 1e6,
        "f_mirror_mhz": gm_mirror / c_dm / two_pi / 1e6,
        "f_gate_mhz": g_gate / c_gate / two_pi / 1e6,
        "f_unity_mhz": gm1 / cc / two_pi / 1e6,
        "gate_v": node("xdut.xcore.xcore.gate"),
        "x_v": node(f"{EA}.x"),
        "xmco_margin_mv": (abs(device("cascode_out", "vds")) - abs(device("cascode_out", "vdsat"))) * 1e3,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    cpll = parameter("cpll", "50p")
    cells = subcircuits()
    found = list(devices(cells, "mahlo_view", "xdut"))
    capacitors = [f"{EA}.xcc", f"{EA}.xcx"] + [f"xdut.xcore.xcore.xcout.{words[0].lower()}" for words in cells["mahlo_cout"]
                                              if "cap_mim" in " ".join(words)]
    print(f"poles: operating points at {corner}, {os.environ['SIGNOFF_VDD']} V, loads {', '.join(LOADS)}, "
          f"PLL decoupling {cpll * 1e12:g} pF", file=sys.stderr)
    points = read_points(simulate(folder, "poles", deck(found, capacitors, cpll)))
    if set(points) != set(LOADS):
        raise SystemExit(f"poles: read loads {sorted(points)}, expected {list(LOADS)}")

    # print the budget at every load
    rows = {load: budget(points[load], found, capacitors, cpll) for load in LOADS}
    names = list(rows[LOADS[0]])
    print("poles: " + " ".join(f"{name:>15s}" for name in ["load"] + names), file=sys.stderr)
    for load, row in rows.items():
        print("poles: " + f"{load:>15s} " + " ".join(f"{row[name]:15.3f}" for name in names), file=sys.stderr)

    # report the spread of the mirror ratio and the worst pole spacing
    ratios = [row["ratio_dc"] for row in rows.values()]
    spacing = min(min(row["f_cascode_mhz"], row["f_mirror_mhz"], row["f_gate_mhz"]) / row["f_miller_mhz"]
                  for row in rows.values())
    print(f"ratio_min = {min(ratios):.3f}")
    print(f"ratio_max = {max(ratios):.3f}")
    print(f"pole_spacing_min = {spacing:.3f}")
    print(f"xmco_margin_min_mv = {min(row['xmco_margin_mv'] for row in rows.values()):.1f}")


if __name__ == "__main__":
    main()
