"""Gate-level netlist conversion tests"""

import importlib.util
from pathlib import Path

import pytest

from assaysense import stimulus

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("verilog_to_spice", ROOT / "scripts" / "verilog_to_spice.py")
converter = importlib.util.module_from_spec(spec)
spec.loader.exec_module(converter)

PORTS = {
    "sky130_fd_sc_hd__nand2_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__dfrtp_1": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
}
HEADER = ", ".join(sorted({port.split("[")[0] for port in stimulus.logic_ports()}))


def netlist(body):
    return f"module column_ctrl ({HEADER});\n input clk;\n{body}\nendmodule\n"


def test_known_answer():
    body = """ sky130_fd_sc_hd__nand2_1 _12_ (.A(\\addr_q[1] ),
    .B(wl_in),
    .Y(wl_b[3]));
 sky130_fd_sc_hd__dfrtp_1 \\q$_DFF_PN0_  (.CLK(clk), .D(dout), .RESET_B(rst_n), .Q());
 sky130_fd_sc_hd__fill_1 FILLER_0 ();"""
    lines, counts, skipped = converter.convert(netlist(body), PORTS)
    print("\n".join(lines))
    assert lines[0].startswith(".subckt column_ctrl clk rst_n ") and lines[0].endswith(" q VPWR VGND")
    assert lines[1] == "X0 addr_q_1 wl_in VGND VGND VPWR VPWR wl_b_3 sky130_fd_sc_hd__nand2_1"
    assert lines[2] == "X1 clk dout rst_n VGND VGND VPWR VPWR open_1_q sky130_fd_sc_hd__dfrtp_1"
    assert lines[-1] == ".ends column_ctrl"
    assert counts == {"sky130_fd_sc_hd__nand2_1": 1, "sky130_fd_sc_hd__dfrtp_1": 1}
    assert skipped == {"sky130_fd_sc_hd__fill_1": 1}


@pytest.mark.parametrize("text, message", [
    (netlist(" sky130_fd_sc_hd__nor9_1 _1_ (.A(clk), .Y(pre));"), "not in the kit"),
    (netlist(" sky130_fd_sc_hd__nand2_1 _1_ (.A(clk), .C(cs), .Y(pre));"), "has no pin C"),
    (netlist(" assign pre = clk;"), "assign"),
    (netlist(" wire x;"), "no cells"),
    ("module other (a);\nendmodule\n", "no module column_ctrl"),
    ("module column_ctrl (clk, pre);\n sky130_fd_sc_hd__nand2_1 _1_ (.A(clk), .Y(pre));\nendmodule\n",
     "has ports clk pre"),
    (netlist(" sky130_fd_sc_hd__nand2_1 _1_ (.A({a, b}), .Y(pre));"), "not a single net"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(converter.ConvertError, match=message):
        converter.convert(text, PORTS)


def test_kit_ports_are_read_with_continuations(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB\n+ VPB VPWR Y\n.ends\n")
    assert converter.kit_ports(library) == {"sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]}
