import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rtl"))
import netlist_spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def convert(text):
    return netlist_spice.to_spice(text, netlist_spice.kit_pin_orders(CASES / "netlist_cells.spice"))


def test_pins_follow_the_kit_order_not_the_netlist():
    spice, used = convert((CASES / "netlist_small.v").read_text())
    lines = spice.splitlines()
    assert ".subckt small A B1 B0 Y Z Q VDD VSS" in lines
    assert "X_1_ _0_ A B1 VDD VSS sg13g2_nand2_1" in lines
    assert "X_2_ Y _0_ VDD VSS sg13g2_inv_1" in lines
    assert used == ["sg13g2_buf_1", "sg13g2_inv_1", "sg13g2_nand2_1"]


def test_port_to_port_wires_become_buffers():
    spice, _ = convert((CASES / "netlist_small.v").read_text())
    assert "Xport_buffer0 Z A VDD VSS sg13g2_buf_1" in spice
    assert "Xport_buffer1 Q Y VDD VSS sg13g2_buf_1" in spice


def test_every_net_but_the_supplies_gets_one_wire_load():
    spice, _ = convert((CASES / "netlist_small.v").read_text())
    loads = [line.split() for line in spice.splitlines() if line.startswith("XCw_")]
    nets = [fields[1] for fields in loads]
    assert sorted(nets) == sorted(set(nets))
    assert {"A", "B1", "_0_", "Y", "Z", "Q"} <= set(nets)
    assert "VDD" not in nets and "VSS" not in nets
    assert all(fields[2] == "VSS" and fields[3] == "cparasitic" and fields[4] == "c=2f" for fields in loads)


def test_unknown_cell_fails():
    text = (CASES / "netlist_small.v").read_text().replace("sg13g2_inv_1", "sg13g2_nokit_1")
    with pytest.raises(ValueError, match="not in the kit"):
        convert(text)


def test_unconnected_pin_fails():
    text = (CASES / "netlist_small.v").read_text().replace("    .B(B[1]),\n", "")
    with pytest.raises(ValueError, match="unconnected"):
        convert(text)


def test_constant_fails():
    text = (CASES / "netlist_small.v").read_text().replace(".B(B[1])", ".B(1'b0)")
    with pytest.raises(ValueError, match="constant"):
        convert(text)


def test_garbled_netlist_fails():
    text = (CASES / "netlist_small.v").read_text().replace("  assign Z = A;", "  always @(A) Z = A;")
    with pytest.raises(ValueError, match="not understood"):
        convert(text)


def test_no_subcircuits_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(ValueError):
        netlist_spice.kit_pin_orders(empty)


def test_unlisted_cells_are_named():
    config = 'cells = ["yerzo_bias", "sg13g2_inv_1",\n  "sg13g2_buf_1"]'
    assert netlist_spice.unlisted(["sg13g2_buf_1", "sg13g2_inv_1", "sg13g2_nand2_1"], config) == ["sg13g2_nand2_1"]
    assert netlist_spice.unlisted(["sg13g2_inv_1"], config) == []
