import sys
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import netlist  # noqa: E402

LIBRARY = "\n".join(p.read_text() for p in sorted((ROOT / "spice").glob("*.sp")))
BEHAVIOURAL = ROOT / "bench" / "behavioural"


def ports(text, name):
    header = [line.split() for line in netlist.logical_lines(text)
              if line.lower().startswith(".subckt ") and line.split()[1].lower() == name]
    assert len(header) == 1, name
    return [w.lower() for w in header[0][2:] if "=" not in w]


def preset_nodes():
    rows = [row.split() for row in (ROOT / "bench" / "loop_presets.txt").read_text().splitlines()
            if row.strip() and not row.startswith("#")]
    return [node[5:] for _, node, _ in rows if node.startswith("xpll.")]


def test_every_loop_preset_names_a_node_of_the_schematic():
    nodes = preset_nodes()
    assert len(nodes) > 10
    assert netlist.missing_nodes(LIBRARY, "pll", nodes) == []


def test_a_preset_on_a_missing_node_is_found():
    assert netlist.missing_nodes(LIBRARY, "pll", ["xdiv6.qa", "xdiv6.nonode"]) == ["xdiv6.nonode"]


@pytest.mark.parametrize("parent", ["pll", "clkout"])
def test_instances_in_the_parents_match_their_ports(parent):
    blocks = netlist.subckts(LIBRARY)
    for line in blocks[parent]:
        if line[0] in "xX" and netlist.instance_target(line) in blocks:
            ports, _ = netlist.block_nodes(LIBRARY, netlist.instance_target(line))
            assert len(netlist.element_nodes(line)) == len(ports), line


@pytest.mark.parametrize("path", sorted(BEHAVIOURAL.glob("*.sp")), ids=lambda p: p.stem)
def test_behavioural_blocks_keep_the_schematic_ports(path):
    assert ports(path.read_text(), path.stem) == ports(LIBRARY, path.stem)
