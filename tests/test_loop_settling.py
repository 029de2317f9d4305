import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))
import loop_bench  # noqa: E402
import netlist  # noqa: E402
from common import BenchError, Setting  # noqa: E402
from model.loop import LoopParameters  # noqa: E402
from test_setting import arguments, signoff_env  # noqa: E402,F401

CONTROLS = [0.4, 0.5, 0.6, 0.7, 0.8]
CVAR = 0.85e-12


def parameters(gain=150e6):
    bands = {7: [2.4e9 + gain * (v - 0.6) for v in CONTROLS],
             8: [2.3e9 + gain * (v - 0.6) for v in CONTROLS]}
    return LoopParameters(controls=CONTROLS, bands=bands, pump_up=[50e-6], pump_down=[50e-6],
                          pump_controls=[0.6], net_charge=0.0, reset_pulse=150e-12,
                          divider_delay=300e-12, r=21e3, c1=20e-12, c2=1.5e-12)


def table(text):
    """(VCTRL, GHz) pairs of the oscillator's control source."""
    body = text[text.index("pwl(v(VCTRL),") + len("pwl(v(VCTRL),"):]
    body = body[:body.index(")")].replace("+", " ")
    numbers = [float(x) for x in re.split(r"[,\s]+", body) if x]
    return dict(zip(numbers[0::2], numbers[1::2]))


def test_the_oscillator_runs_at_the_band_s_frequency_in_ghz():
    pairs = table(loop_bench.settling_chain(parameters(), 7, CVAR))
    assert pairs[0.6] == pytest.approx(2.4, abs=1e-6)
    assert pairs[0.7] == pytest.approx(2.415, abs=1e-6)
    assert pairs[0.5] == pytest.approx(2.385, abs=1e-6)


def test_the_table_is_of_the_band_asked_for_and_rises():
    pairs = table(loop_bench.settling_chain(parameters(), 8, CVAR))
    assert pairs[0.6] == pytest.approx(2.3, abs=1e-6)
    controls = sorted(pairs)
    assert all(pairs[b] > pairs[a] for a, b in zip(controls, controls[1:]))
    assert controls[0] == 0.0 and controls[-1] == pytest.approx(1.2)


def subckt_header(text, name):
    return next(line for line in netlist.logical_lines(text)
                if line.lower().startswith(f".subckt {name} "))


def test_the_chain_replaces_every_settling_block_with_the_schematic_ports():
    chain = loop_bench.settling_chain(parameters(), 7, CVAR)
    assert sorted(netlist.subckts(chain)) == sorted(loop_bench.SETTLING_BLOCKS)
    for name in netlist.subckts(chain):
        ours = subckt_header(chain, name).split()[2:]
        theirs = netlist.logical_lines((ROOT / "spice" / f"{name}.sp").read_text())
        header = next(line for line in theirs if line.lower().startswith(f".subckt {name} "))
        assert [p.lower() for p in ours] == [p.lower() for p in header.split()[2:]]


def test_the_varactors_load_vctrl_with_the_fitted_capacitance():
    vco = loop_bench.settling_chain(parameters(), 7, CVAR)
    assert [line for line in vco.splitlines() if line.startswith("Cvar ")] == ["Cvar VCTRL VSS 8.5000e-13"]


@pytest.mark.parametrize("cvar", [0.0, -0.85e-12, 0.85e-9, float("nan")])
def test_a_capacitance_that_is_no_fit_fails(cvar):
    with pytest.raises(BenchError, match="capacitance"):
        loop_bench.settling_chain(parameters(), 7, cvar)


def test_a_chain_file_without_a_block_fails(tmp_path, monkeypatch):
    text = (ROOT / "bench" / "settling_chain.sp").read_text()
    start = text.index(".subckt div6")
    (tmp_path / "chain.sp").write_text(text[:start] + text[text.index(".ends div6") + 10:])
    monkeypatch.setattr(loop_bench, "CHAIN_FILE", tmp_path / "chain.sp")
    with pytest.raises(BenchError, match="holds"):
        loop_bench.settling_chain(parameters(), 7, CVAR)


def test_an_oscillator_without_its_control_line_fails(tmp_path, monkeypatch):
    text = (ROOT / "bench" / "settling_chain.sp").read_text()
    (tmp_path / "chain.sp").write_text(text.replace("Bcontrol ", "Bother "))
    monkeypatch.setattr(loop_bench, "CHAIN_FILE", tmp_path / "chain.sp")
    with pytest.raises(BenchError, match="control"):
        loop_bench.settling_chain(parameters(), 7, CVAR)


def test_a_band_outside_the_fit_fails():
    with pytest.raises(Exception, match="band 3"):
        loop_bench.settling_chain(parameters(), 3, CVAR)


def test_the_flat_clkout_gives_way_to_its_schematic(signoff_env):  # noqa: F811
    setting = Setting(arguments(schematic=["div6"]), ["clkout", "div6"], [])
    chain = loop_bench.settling_chain(parameters(), 7, CVAR)
    settling = setting.with_behavioural(loop_bench.SETTLING_BLOCKS, chain)
    blocks = netlist.subckts(settling.cells)
    assert not settling.flat_clkout and setting.flat_clkout
    assert any(netlist.instance_target(line) == "divsym" for line in blocks["clkout"])
    assert "Aff QB CLKN" in settling.cells and "sg13_lv_nmos" not in settling.cells
    assert settling.cells.lower().count(".subckt div6") == 1
    assert settling.behavioural == set(loop_bench.SETTLING_BLOCKS)
    assert setting.behavioural == set()


def test_part_of_the_flat_clkout_alone_fails(signoff_env):  # noqa: F811
    setting = Setting(arguments(schematic=["div6"]), ["clkout", "div6"], [])
    with pytest.raises(BenchError, match="every part"):
        setting.with_behavioural(["divsym"])


def test_an_unknown_block_fails(signoff_env):  # noqa: F811
    setting = Setting(arguments(schematic=["div6"]), ["clkout", "div6"], [])
    with pytest.raises(BenchError, match="no block"):
        setting.with_behavioural(["vco"], ".subckt pll a\n.ends pll\n")


def test_a_block_of_the_own_text_that_is_not_named_fails(signoff_env):  # noqa: F811
    setting = Setting(arguments(schematic=["div6"]), ["clkout", "div6"], [])
    with pytest.raises(BenchError, match="not named"):
        setting.with_behavioural(["vco"], ".subckt div6 VDD VSS IN CNT FB HOLD\n.ends div6\n")
