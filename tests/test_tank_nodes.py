import sys
import pathlib
import types

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import netlist  # noqa: E402
from loop_bench import tank_nodes  # noqa: E402

LIBRARY = "\n".join(p.read_text() for p in sorted((ROOT / "spice").glob("*.sp")))


def test_held_runs_hand_on_the_tank_and_pump_but_not_the_quiet_rail():
    nodes = tank_nodes(types.SimpleNamespace(cells=LIBRARY, behavioural=set()))
    assert {"xpll.lp", "xpll.ln", "xpll.ckv", "xpll.dump", "xpll.xvco.vgp"} <= set(nodes)
    assert any(node.startswith("xpll.xcp.") for node in nodes)
    assert "xpll.vddq" not in nodes
    assert not [node for node in nodes if node.startswith(("xpll.xvreg.", "xpll.xbias."))]
    assert "xpll.xcoil.mid" not in nodes
    assert "xpll.ivco" not in nodes
    assert not [node for node in nodes if node.startswith("xpll.xvco.xtail.")]
    assert netlist.missing_nodes(LIBRARY, "pll", [node[5:] for node in nodes]) == []


def test_a_behavioural_oscillator_hands_on_nothing():
    setting = types.SimpleNamespace(cells=LIBRARY, behavioural={"vco"})
    assert tank_nodes(setting) == []
