"""Digital view of the trim search register."""

from pathlib import Path

import pytest

from mahlo import ctrl_view
from mahlo.ctrl_netlist import kit_pins

ROOT = Path(__file__).resolve().parent.parent


def test_committed_view_is_current():
    text = ctrl_view.view_text(ctrl_view.CELL_NETLIST.read_text(), kit_pins())
    assert ctrl_view.VIEW.read_text() == text


def test_reset_flip_flop_reads_its_inverted_reset():
    pins = {"CLK": "d_clk", "D": "d_next", "RESET_B": "d_reset_n", "Q": "d_q"}
    assert ctrl_view.cell_lines("_001_", "sky130_fd_sc_hd__dfrtp_1", pins) == [
        "a_001_ d_next d_clk null ~d_reset_n d_q null view_reset_flop"]


def test_and_or_inverter_is_two_primitives():
    pins = {"A1": "d_a", "A2": "d_b", "B1": "d_c", "Y": "d_y"}
    assert ctrl_view.cell_lines("_002_", "sky130_fd_sc_hd__a21oi_1", pins) == [
        "a_002__and [d_a d_b] d__002__n view_and", "a_002_ [d__002__n d_c] d_y view_nor"]


def test_and_gate_drives_its_x_pin():
    pins = {"A": "d_a", "B": "d_b", "X": "d_x"}
    assert ctrl_view.cell_lines("_004_", "sky130_fd_sc_hd__and2_1", pins) == ["a_004_ [d_a d_b] d_x view_and"]


def test_unknown_cell_fails():
    with pytest.raises(SystemExit, match="no digital view"):
        ctrl_view.cell_lines("_003_", "sky130_fd_sc_hd__dlxtp_1", {"D": "d_d", "GATE": "d_g", "Q": "d_q"})


def test_cell_netlist_with_an_unknown_line_fails():
    ports = " ".join(["VIN", "VSS", *ctrl_view.INPUTS, *ctrl_view.OUTPUTS])
    text = f".subckt mahlo_ctrl {ports}\nv1 a b 1\n.ends\n"
    with pytest.raises(SystemExit, match="unexpected line"):
        ctrl_view.view_text(text, {})
