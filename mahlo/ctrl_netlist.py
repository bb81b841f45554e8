"""Trim search register netlist from the flow's results."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DESIGN = "mahlo_ctrl"
PORTS = ["VIN", "VSS", "EN", "TRIM0", "TRIM1", "TRIM2", "CAL", "CLK", "RDY", "CMP", "ENB", "DONE", "CMPON",
         *[f"FSB{tap}" for tap in range(8)], *[f"CSB{group}" for group in range(4)]]
# ports on the first line of the subcircuit, the selects on the second
FIRST_LINE_PORTS = 13
SUPPLIES = {"VPWR": "VIN", "VPB": "VIN", "VGND": "VSS", "VNB": "VSS"}
HEADER = """\
* MAHLO trim search register, generated
* Written by mahlo/ctrl_netlist.py from the stock OpenROAD flow's final netlist (6_final.v),
* its fill and tap cells (6_final.def) and its extracted wire capacitance (6_final.spef).
* Change rtl/mahlo_ctrl.sv or flow/ and run make ctrl-netlist rather than editing this file.
"""


def results_folder(work):
    """Results of the flow under its work folder."""
    return Path(work) / "results" / "sky130hd" / DESIGN / "base"


def kit_text():
    """The kit's cell SPICE; a missing file fails."""
    if not KIT_SPICE.is_file():
        raise SystemExit(f"ctrl_netlist: no cell SPICE at {KIT_SPICE}; PDK_ROOT must hold sky130A")
    return KIT_SPICE.read_text()


def kit_pins(text=None):
    """Port order of every cell in the kit's SPICE."""
    text = kit_text() if text is None else text
    return {name: pins.split() for name, pins in re.findall(r"(?im)^\.subckt\s+(\S+)[ \t]+([^\n]*)$", text)}


def kit_transistors(text=None):
    """Number of transistors in every cell of the kit's SPICE."""
    text = kit_text() if text is None else text
    counts = {}
    for name, body in re.findall(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text):
        counts[name] = len(re.findall(r"(?im)^[xm]\S*\s.*\bsky130_fd_pr__\w*fet\w*", body))
    return counts


def node(name):
    """SPICE node or instance name for a Verilog or DEF name."""
    return re.sub(r"[^A-Za-z0-9_]", "_", name.strip().replace("\\", ""))


def logic_cells(verilog):
    """Cells of the final netlist as (instance, master, pin to net) in file order."""
    text = re.sub(r"//[^\n]*", "", verilog.read_text())
    module = re.search(rf"(?s)\bmodule\s+{DESIGN}\b(.*?)\bendmodule\b", text)
    if not module:
        raise SystemExit(f"ctrl_netlist: no module {DESIGN} in {verilog}")
    cells = []
    for master, instance, body in re.findall(r"(?s)\b(sky130_fd_sc_hd__\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;", module[1]):
        connections = dict(re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", body))
        cells.append((instance, master, connections))
    if not cells:
        raise SystemExit(f"ctrl_netlist: no kit cell in {verilog}")
    return cells


def plain_name(name):
    """Instance name without the escapes of Verilog (a leading backslash) and of DEF (before brackets)."""
    return name.strip().replace("\\", "")


def physical_cells(def_file, instances_in_netlist):
    """Fill, tap and decap cells of the placed design, which the final netlist leaves out."""
    text = def_file.read_text()
    section = re.search(r"(?s)^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, re.M)
    if not section:
        raise SystemExit(f"ctrl_netlist: no COMPONENTS in {def_file}")
    placed = re.findall(r"(?m)^\s*-\s+(\S+)\s+(\S+)", section[1])
    known = {plain_name(instance) for instance in instances_in_netlist}
    return [(instance, master) for instance, master in placed if plain_name(instance) not in known]


def wire_capacitance(spef):
    """Total capacitance of every routed net in fF, from the D_NET lines."""
    text = spef.read_text()
    units = re.search(r"(?m)^\*C_UNIT\s+([\d.]+)\s+(PF|FF)\s*$", text)
    if not units:
        raise SystemExit(f"ctrl_netlist: no C_UNIT in {spef}")
    scale = float(units[1]) * (1000.0 if units[2] == "PF" else 1.0)
    names = dict(re.findall(r"(?m)^\*(\d+)\s+(\S+)\s*$", text.split("*PORTS")[0].split("*D_NET")[0]))
    nets = re.findall(r"(?m)^\*D_NET\s+(\S+)\s+(\S+)\s*$", text)
    if not nets:
        raise SystemExit(f"ctrl_netlist: no D_NET in {spef}")
    return [(names.get(net.lstrip("*"), net) if net.startswith("*") else net, float(value) * scale)
            for net, value in nets]


def instance_line(instance, master, connections, pins):
    """One kit cell instance with its pins in the kit's order."""
    nodes = []
    for pin in pins:
        if pin in SUPPLIES:
            nodes.append(SUPPLIES[pin])
        elif pin in connections and connections[pin]:
            nodes.append(node(connections[pin]))
        else:
            raise SystemExit(f"ctrl_netlist: pin {pin} of {instance} ({master}) is not connected")
    return f"x{node(instance)} {' '.join(nodes)} {master}"


def netlist(work):
    """The generated subcircuit as text."""
    folder = results_folder(work)
    text = kit_text()
    pins = kit_pins(text)
    devices = kit_transistors(text)
    cells = logic_cells(folder / "6_final.v")
    extra = physical_cells(folder / "6_final.def", {instance for instance, _, _ in cells})
    capacitance = wire_capacitance(folder / "6_final.spef")

    # Check masters against the kit
    for instance, master, _ in cells:
        if master not in pins:
            raise SystemExit(f"ctrl_netlist: {master} of {instance} has no subcircuit in the kit's SPICE")
    missing = sorted({master for _, master in extra if master not in pins})
    if missing:
        print(f"ctrl_netlist: left out cells without a kit subcircuit: {' '.join(missing)}", file=sys.stderr)

    # Count the transistors that every analog run simulates
    transistors = sum(devices[master] for _, master, _ in cells)
    transistors += sum(devices[master] for _, master in extra if master in pins)
    flip_flops = sum(1 for _, master, _ in cells if re.match(r"sky130_fd_sc_hd__df", master))

    lines = [HEADER.rstrip("\n"),
             f"* {len(cells)} logic cells, {flip_flops} of them flip-flops, and {transistors} transistors in all.",
             f".subckt {DESIGN} {' '.join(PORTS[:FIRST_LINE_PORTS])}", f"+ {' '.join(PORTS[FIRST_LINE_PORTS:])}", ""]

    lines.append("* logic cells")
    lines += [instance_line(instance, master, connections, pins[master]) for instance, master, connections in cells]
    lines.append("")

    lines.append("* fill and tap cells")
    lines += [instance_line(instance, master, {}, pins[master]) for instance, master in extra if master in pins]
    lines.append("")

    lines.append("* routed wire capacitance, coupling included, to VSS")
    lines += [f"cwire_{node(net)} {node(net)} VSS {value:.3f}f" for net, value in capacitance]
    lines.append(f".ends {DESIGN}")
    print(f"ctrl_netlist: {len(cells)} logic cells ({flip_flops} flip-flops), {len(extra)} fill and tap cells, "
          f"{len(capacitance)} wires, {transistors} transistors", file=sys.stderr)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", nargs="?", default=ROOT / "build" / "flow", help="the flow's work folder")
    parser.add_argument("--install", action="store_true", help="copy the netlist over ip/mahlo_ctrl.spice")
    arguments = parser.parse_args()

    # Write beside the flow's results
    text = netlist(arguments.work)
    output = Path(arguments.work) / "mahlo_ctrl.spice"
    output.write_text(text)
    print(f"ctrl_netlist: wrote {output}", file=sys.stderr)

    # Install over the committed netlist
    if arguments.install:
        (ROOT / "ip" / "mahlo_ctrl.spice").write_text(text)
        print("ctrl_netlist: installed ip/mahlo_ctrl.spice", file=sys.stderr)


if __name__ == "__main__":
    main()
