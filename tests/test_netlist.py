import sys
import pathlib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import netlist  # noqa: E402
from netlist import NetlistError  # noqa: E402

LIBRARY = """
* two levels
.subckt inv A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=1u
+ l=0.13u
XM2 Y A VDD VDD sg13_lv_pmos w=2u l=0.13u $ 2 um for equal edges
.ends inv
.subckt buf A Y VDD VSS
X1 A n VDD VSS inv
X2 n Y VDD VSS inv ; second stage
C1 n VSS 1f
.ends
.subckt ring A VDD VSS
X1 A b VDD VSS buf
X2 b c VDD VSS inv
XR1 c A VSS rppd w=1u l=2u
.ends ring
"""


def test_count_through_the_hierarchy():
    assert netlist.count_devices(LIBRARY, ["X1 a b vdd 0 inv"]) == 2
    assert netlist.count_devices(LIBRARY, ["X1 a b vdd 0 buf"]) == 4
    assert netlist.count_devices(LIBRARY, ["X1 a vdd 0 ring", "X2 a vdd 0 ring"]) == 12


def test_unknown_subcircuit_fails():
    with pytest.raises(NetlistError):
        netlist.count_devices(LIBRARY, ["X1 a b vdd 0 nand"])


def test_unclosed_subcircuit_fails():
    with pytest.raises(NetlistError):
        netlist.subckts(".subckt a x\nR1 x 0 1\n")


def test_strip_subckts_keeps_the_rest():
    text = netlist.strip_subckts(LIBRARY, ["buf"])
    blocks = netlist.subckts(text)
    assert set(blocks) == {"inv", "ring"}
    assert len(blocks["inv"]) == 2


def test_block_nodes_split_ports_from_inner_nodes():
    ports, internal = netlist.block_nodes(LIBRARY, "buf")
    assert ports == ["a", "y", "vdd", "vss"]
    assert internal == ["n"]


def test_block_nodes_of_a_missing_subcircuit_fail():
    with pytest.raises(NetlistError, match="nand"):
        netlist.block_nodes(LIBRARY, "nand")


def test_has_node_walks_the_instances():
    assert netlist.has_node(LIBRARY, "ring", "x1.n")
    assert netlist.has_node(LIBRARY, "ring", "c")
    assert netlist.has_node(LIBRARY, "ring", "X1.N")
    assert not netlist.has_node(LIBRARY, "ring", "x2.n")
    assert not netlist.has_node(LIBRARY, "ring", "x1.m")
    assert not netlist.has_node(LIBRARY, "ring", "x3.n")


def test_element_without_a_node_rule_fails():
    with pytest.raises(NetlistError, match="E1"):
        netlist.element_nodes("E1 a b c d 2")


def test_missing_nodes_lists_only_the_absent_paths():
    paths = ["x1.n", "x2.n", "c", "x1.m"]
    assert netlist.missing_nodes(LIBRARY, "ring", paths) == ["x2.n", "x1.m"]
    assert netlist.missing_nodes(LIBRARY, "ring", []) == []
