"""Trim search register netlist generator."""

import pytest

from mahlo import ctrl_netlist

VERILOG = """\
module mahlo_ctrl (EN, ENB, TRIM0);
 input EN;
 output ENB;
 input TRIM0;

 sky130_fd_sc_hd__inv_1 _05_ (.A(EN),
    .Y(ENB));
 sky130_fd_sc_hd__nand2_1 _06_ (.A(EN),
    .B(TRIM0),
    .Y(\\inner[0] ));
endmodule
"""

DEF = """\
COMPONENTS 4 ;
    - FILLER_0_0 sky130_fd_sc_hd__fill_8 + SOURCE DIST + PLACED ( 1380 2720 ) N ;
    - TAP_TAPCELL_ROW_0_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 920 2720 ) N ;
    - _05_ sky130_fd_sc_hd__inv_1 + PLACED ( 5000 2720 ) N ;
    - _06_ sky130_fd_sc_hd__nand2_1 + PLACED ( 6000 2720 ) N ;
END COMPONENTS
"""

SPEF = """\
*SPEF "ieee 1481-1999"
*DESIGN "mahlo_ctrl"
*C_UNIT 1 PF

*NAME_MAP
*1 EN
*2 ENB

*D_NET *1 0.016064
*CONN
*P EN I
*END

*D_NET *2 0.0025
*CONN
*P ENB O
*END
"""


def write_results(folder, verilog=VERILOG, def_text=DEF, spef=SPEF):
    results = ctrl_netlist.results_folder(folder)
    results.mkdir(parents=True)
    for name, text in (("6_final.v", verilog), ("6_final.def", def_text), ("6_final.spef", spef)):
        if text is not None:
            (results / name).write_text(text)
    return folder


# Map pins in the kit's order with supplies on VIN and VSS

def test_pins_follow_the_kit_order(tmp_path):
    text = ctrl_netlist.netlist(write_results(tmp_path))
    lines = text.splitlines()
    assert "x_05_ EN VSS VSS VIN VIN ENB sky130_fd_sc_hd__inv_1" in lines
    assert "x_06_ EN TRIM0 VSS VSS VIN VIN inner_0_ sky130_fd_sc_hd__nand2_1" in lines


def test_ports_keep_their_order(tmp_path):
    text = ctrl_netlist.netlist(write_results(tmp_path))
    header = " ".join(line.lstrip("+ ").replace(".subckt mahlo_ctrl ", "") for line in text.splitlines()
                      if line.startswith((".subckt", "+")))
    assert header.split() == ctrl_netlist.PORTS
    assert header.split()[:13] == ["VIN", "VSS", "EN", "TRIM0", "TRIM1", "TRIM2", "CAL", "CLK", "RDY", "CMP",
                                   "ENB", "DONE", "CMPON"]
    assert header.split()[13:] == [*[f"FSB{tap}" for tap in range(8)], *[f"CSB{group}" for group in range(4)]]


# Add fill and tap cells from the placement

def test_fill_and_tap_cells_are_added_once(tmp_path):
    lines = ctrl_netlist.netlist(write_results(tmp_path)).splitlines()
    assert "xFILLER_0_0 VSS VSS VIN VIN sky130_fd_sc_hd__fill_8" in lines
    assert "xTAP_TAPCELL_ROW_0_0 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1" in lines
    assert sum(line.startswith("x_05_ ") for line in lines) == 1


def test_escaped_instance_is_not_added_again(tmp_path):
    verilog = VERILOG.replace("_06_ (", "\\code[0]$_DFF_PN0_  (")
    def_text = DEF.replace("- _06_ ", "- code\\[0\\]$_DFF_PN0_ ")
    lines = ctrl_netlist.netlist(write_results(tmp_path, verilog=verilog, def_text=def_text)).splitlines()
    assert sum(line.startswith("xcode_0___DFF_PN0_ ") for line in lines) == 1


# Count the transistors of the logic cells

def test_transistors_are_counted(tmp_path):
    lines = ctrl_netlist.netlist(write_results(tmp_path)).splitlines()
    assert "* 2 logic cells, 0 of them flip-flops, and 6 transistors in all." in lines


def test_kit_transistors_count_special_devices():
    text = (".subckt cell A Y VGND VNB VPB VPWR\n"
            "X0 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=650000u l=150000u\n"
            "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
            ".ends\n"
            ".subckt empty VGND VNB VPB VPWR\n"
            ".ends\n")
    assert ctrl_netlist.kit_transistors(text) == {"cell": 2, "empty": 0}


# Convert wire capacitance to fF

def test_wire_capacitance_in_femtofarads(tmp_path):
    lines = ctrl_netlist.netlist(write_results(tmp_path)).splitlines()
    assert "cwire_EN EN VSS 16.064f" in lines
    assert "cwire_ENB ENB VSS 2.500f" in lines


def test_escaped_net_names_match(tmp_path):
    spef = SPEF.replace("*2 ENB\n", "*2 ENB\n*3 inner\\[0\\]\n") + "\n*D_NET *3 0.001\n*END\n"
    lines = ctrl_netlist.netlist(write_results(tmp_path, spef=spef)).splitlines()
    assert "cwire_inner_0_ inner_0_ VSS 1.000f" in lines


def test_femtofarad_unit_is_not_scaled(tmp_path):
    spef = SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    lines = ctrl_netlist.netlist(write_results(tmp_path, spef=spef)).splitlines()
    assert "cwire_ENB ENB VSS 0.003f" in lines


# Give the same text twice

def test_output_is_repeatable(tmp_path):
    folder = write_results(tmp_path)
    assert ctrl_netlist.netlist(folder) == ctrl_netlist.netlist(folder)


# Refuse missing or garbled input

@pytest.mark.parametrize("missing", ["verilog", "def_text", "spef"])
def test_missing_file_fails(tmp_path, missing):
    with pytest.raises((SystemExit, FileNotFoundError)):
        ctrl_netlist.netlist(write_results(tmp_path, **{missing: None}))


def test_spef_without_unit_fails(tmp_path):
    with pytest.raises(SystemExit):
        ctrl_netlist.netlist(write_results(tmp_path, spef=SPEF.replace("*C_UNIT 1 PF\n", "")))


def test_unconnected_pin_fails(tmp_path):
    verilog = VERILOG.replace(".B(TRIM0),", "")
    with pytest.raises(SystemExit):
        ctrl_netlist.netlist(write_results(tmp_path, verilog=verilog))


def test_unknown_cell_fails(tmp_path):
    verilog = VERILOG.replace("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_99")
    with pytest.raises(SystemExit):
        ctrl_netlist.netlist(write_results(tmp_path, verilog=verilog))


def test_netlist_without_cells_fails(tmp_path):
    verilog = "module mahlo_ctrl (EN);\n input EN;\nendmodule\n"
    with pytest.raises(SystemExit):
        ctrl_netlist.netlist(write_results(tmp_path, verilog=verilog))
