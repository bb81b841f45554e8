"""Digital view of the trim search register."""

import argparse
import re
import sys
from pathlib import Path

from mahlo.ctrl_netlist import kit_pins

ROOT = Path(__file__).resolve().parent.parent
CELL_NETLIST = ROOT / "ip" / "mahlo_ctrl.spice"
VIEW = ROOT / "ip" / "mahlo_ctrl_view.spice"
INPUTS = ["EN", "TRIM0", "TRIM1", "TRIM2", "CAL", "CLK", "RDY", "CMP"]
OUTPUTS = ["ENB", "DONE", "CMPON", *[f"FSB{tap}" for tap in range(8)], *[f"CSB{group}" for group in range(4)]]
SUPPLY_PINS = {"VGND", "VNB", "VPB", "VPWR"}
NO_LOGIC = ("sky130_fd_sc_hd__fill_", "sky130_fd_sc_hd__tapvpwrvgnd_")

HEADER = """\
* MAHLO trim search register, digital view, generated
* Written by mahlo/ctrl_view.py from the register's cell netlist (the subcircuit mahlo_ctrl), one
* XSPICE primitive or a few for each logic cell, with the cell's function from the kit's data sheet.
* Run python3 -m mahlo.ctrl_view after the cell netlist changes rather than editing this file.
*
* The analog benches simulate the register through this view, since its 1,078 transistors made every
* transient five to forty times slower. The view keeps the cell netlist's gates and flip-flops, net
* for net. Inputs are read at half VIN. Each output is VIN or VSS behind 2 kOhm, about the on
* resistance of a size-1 cell, so that a high select follows VIN as the cell's pull-up does. The
* flip-flops start in their reset state, which the cells reach at every start-up while RDY is low,
* so that an operating point with EN high finds the register at code 16 with no search running.
* The view draws no supply current; the cell netlist's leakage is read in the whole-IP run.
"""

MODELS = """\
* primitives, 100 ps delays
.model view_sense adc_bridge in_low=0.5 in_high=0.5
.model view_drive dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n
.model view_buffer d_buffer rise_delay=100p fall_delay=100p
.model view_inverter d_inverter rise_delay=100p fall_delay=100p
.model view_and d_and rise_delay=100p fall_delay=100p
.model view_nand d_nand rise_delay=100p fall_delay=100p
.model view_or d_or rise_delay=100p fall_delay=100p
.model view_nor d_nor rise_delay=100p fall_delay=100p
.model view_xor d_xor rise_delay=100p fall_delay=100p
.model view_reset_flop d_dff ic=0 clk_delay=100p set_delay=100p reset_delay=100p
.model view_set_flop d_dff ic=1 clk_delay=100p set_delay=100p reset_delay=100p
"""


def digital(net):
    """Digital net of a cell-netlist net."""
    return "d_" + net


def cell_lines(name, cell, pins):
    """XSPICE lines for one logic cell; pins maps the cell's pin names to digital nets."""
    kind = re.sub(r"^sky130_fd_sc_hd__", "", cell)
    kind = re.sub(r"_\d+$", "", kind)
    a = f"a{name}"
    p = pins

    # plain gates
    if kind in ("inv", "clkinv"):
        return [f"{a} {p['A']} {p['Y']} view_inverter"]
    if kind in ("buf", "clkbuf"):
        return [f"{a} {p['A']} {p['X']} view_buffer"]
    if kind in ("nand2", "nand3", "nand4", "nor2", "nor3", "nor4", "and2", "and3", "and4", "or2", "or3", "or4"):
        inputs = " ".join(p[pin] for pin in "ABCD"[: int(kind[-1])])
        output = p["Y"] if kind.startswith(("nand", "nor")) else p["X"]
        model = {"nand": "view_nand", "nor": "view_nor", "and": "view_and", "or": "view_or"}[kind[:-1]]
        return [f"{a} [{inputs}] {output} {model}"]
    if kind == "xor2":
        return [f"{a} [{p['A']} {p['B']}] {p['X']} view_xor"]

    # and-or and or-and cells
    if kind == "a21oi":
        return [f"{a}_and [{p['A1']} {p['A2']}] d_{name}_n view_and",
                f"{a} [d_{name}_n {p['B1']}] {p['Y']} view_nor"]
    if kind == "a31oi":
        return [f"{a}_and [{p['A1']} {p['A2']} {p['A3']}] d_{name}_n view_and",
                f"{a} [d_{name}_n {p['B1']}] {p['Y']} view_nor"]
    if kind == "a22o":
        return [f"{a}_and1 [{p['A1']} {p['A2']}] d_{name}_n1 view_and",
                f"{a}_and2 [{p['B1']} {p['B2']}] d_{name}_n2 view_and",
                f"{a} [d_{name}_n1 d_{name}_n2] {p['X']} view_or"]
    if kind == "o21ai":
        return [f"{a}_or [{p['A1']} {p['A2']}] d_{name}_n view_or",
                f"{a} [d_{name}_n {p['B1']}] {p['Y']} view_nand"]
    if kind == "mux2":
        return [f"{a}_and0 [{p['A0']} ~{p['S']}] d_{name}_n0 view_and",
                f"{a}_and1 [{p['A1']} {p['S']}] d_{name}_n1 view_and",
                f"{a} [d_{name}_n0 d_{name}_n1] {p['X']} view_or"]
    if kind == "ha":
        return [f"{a}_carry [{p['A']} {p['B']}] {p['COUT']} view_and",
                f"{a} [{p['A']} {p['B']}] {p['SUM']} view_xor"]

    # flip-flops: data clock set reset out inverted-out
    if kind == "dfrtp":
        return [f"{a} {p['D']} {p['CLK']} null ~{p['RESET_B']} {p['Q']} null view_reset_flop"]
    if kind == "dfstp":
        return [f"{a} {p['D']} {p['CLK']} ~{p['SET_B']} null {p['Q']} null view_set_flop"]
    raise SystemExit(f"ctrl_view: no digital view for cell {cell} ({name})")


def logical_lines(text):
    """Lines of the subcircuit mahlo_ctrl with continuations joined."""
    body = re.search(r"(?ims)^\.subckt\s+mahlo_ctrl\b(.*?)^\.ends", text)
    if not body:
        raise SystemExit("ctrl_view: no subcircuit mahlo_ctrl in the cell netlist")
    lines = []
    for line in body.group(1).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def view_text(text, pin_order):
    """The view's netlist from the cell netlist's text."""
    lines = logical_lines(text)
    ports = lines[0].split()
    if ports != ["VIN", "VSS", *INPUTS, *OUTPUTS]:
        raise SystemExit(f"ctrl_view: unexpected ports {ports}")
    cells = 0
    body = []
    for line in lines[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "cC":
            continue
        if words[0][0] not in "xX":
            raise SystemExit(f"ctrl_view: unexpected line in the cell netlist: {line}")
        cell = words[-1]
        if cell.startswith(NO_LOGIC):
            continue
        if cell not in pin_order:
            raise SystemExit(f"ctrl_view: cell {cell} is not in the kit")
        nets = words[1:-1]
        names = pin_order[cell]
        if len(nets) != len(names):
            raise SystemExit(f"ctrl_view: {words[0]} has {len(nets)} nets for {len(names)} pins")
        pins = {pin: digital(net) for pin, net in zip(names, nets) if pin not in SUPPLY_PINS}
        body += cell_lines(words[0][1:], cell, pins)
        cells += 1

    out = [HEADER.rstrip("\n"), f"* {cells} logic cells.",
           ".subckt mahlo_ctrl_view VIN VSS " + " ".join(INPUTS),
           "+ " + " ".join(OUTPUTS), "", MODELS.rstrip("\n"), ""]

    # inputs at half VIN
    out.append("* inputs, each as a share of VIN")
    for port in INPUTS:
        out.append(f"bsense_{port} share_{port} 0 V = v({port},VSS) / max(v(VIN,VSS), 0.1)")
    out.append("asense [" + " ".join(f"share_{port}" for port in INPUTS) + "] ["
               + " ".join(digital(port) for port in INPUTS) + "] view_sense")
    out.append("")

    # cells
    out.append("* logic cells")
    out += body
    out.append("")

    # outputs from VIN
    out.append("* outputs, VIN or VSS behind 2 kOhm")
    out.append("adrive [" + " ".join(digital(port) for port in OUTPUTS) + "] ["
               + " ".join(f"level_{port}" for port in OUTPUTS) + "] view_drive")
    for port in OUTPUTS:
        out.append(f"bdrive_{port} drive_{port} VSS V = v(VIN,VSS) * v(level_{port})")
        out.append(f"rdrive_{port} drive_{port} {port} 2k")
    out.append(".ends mahlo_ctrl_view")
    return "\n".join(out) + "\n"


def main(argv=None):
    """Write the view, or check that the committed one is current."""
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="fail if the committed view differs")
    args = parser.parse_args(argv)
    text = view_text(CELL_NETLIST.read_text(), kit_pins())
    if args.check:
        if not VIEW.is_file() or VIEW.read_text() != text:
            print(f"ctrl_view: {VIEW.relative_to(ROOT)} is not what the cell netlist gives; run python3 -m mahlo.ctrl_view")
            return 1
        print(f"ctrl_view: {VIEW.relative_to(ROOT)} is current")
        return 0
    VIEW.write_text(text)
    print(f"ctrl_view: wrote {VIEW.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
