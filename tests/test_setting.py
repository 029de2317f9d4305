import argparse
import sys
import pathlib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
from common import BenchError, Setting  # noqa: E402

FLAT_CLKOUT = """
.subckt clkout VDD VDDQ VSS CK2 OUT QB
XM1 xoutbuf_o1 q VSS VSS sg13_lv_nmos w=2.4u l=0.13u
XM2 xoutbuf_o1 q VDDQ VDDQ sg13_lv_pmos w=4.8u l=0.13u
C1 xoutbuf_o1 VSS 1.2f
.ends clkout
"""


def arguments(schematic=None, behavioural=None):
    return argparse.Namespace(behavioural=behavioural, schematic=schematic, mode="duty",
                              corner="typ", seed=None, out=None)


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(FLAT_CLKOUT)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return cells


def test_flat_clkout_nets_take_underscores(signoff_env):
    setting = Setting(arguments(schematic=["div6"]), ["clkout", "div6"], [])
    assert setting.flat_clkout
    assert setting.net("xclkout.xoutbuf.o1") == "xclkout.xoutbuf_o1"
    assert setting.net("xpll.xclkout.xdivsym.mx") == "xpll.xclkout.xdivsym_mx"
    assert setting.net("xclkout.q") == "xclkout.q"
    assert setting.net("xpll.xdiv6.qa") == "xpll.xdiv6.qa"


def test_schematic_clkout_keeps_its_hierarchy(tmp_path):
    args = arguments()
    args.out = str(tmp_path / "run")
    setting = Setting(args, ["clkout"], [])
    assert not setting.flat_clkout
    assert setting.net("xclkout.xoutbuf.o1") == "xclkout.xoutbuf.o1"
    assert ".subckt divsym" in setting.cells


def test_block_from_signoff_and_schematic_fails(signoff_env):
    with pytest.raises(BenchError, match="clkout"):
        Setting(arguments(schematic=["clkout"]), ["clkout"], [])


def test_missing_block_fails(signoff_env):
    with pytest.raises(BenchError, match="div6"):
        Setting(arguments(), ["clkout", "div6"], [])


def test_behavioural_part_of_flat_clkout_fails(signoff_env):
    with pytest.raises(BenchError, match="behavioural"):
        Setting(arguments(behavioural=["divsym"]), ["clkout"], [])


def test_a_part_named_twice_is_defined_once(tmp_path):
    args = arguments(schematic=["splitter"])
    args.out = str(tmp_path / "run")
    setting = Setting(args, ["clkout", "splitter"], [])
    assert setting.cells.lower().count(".subckt splitter") == 1


def test_flat_clkout_with_the_splitter_from_its_schematic(signoff_env):
    setting = Setting(arguments(schematic=["splitter"]), ["clkout", "splitter"], [])
    assert setting.flat_clkout
    assert ".subckt splitter" in setting.cells


def header_env(tmp_path, monkeypatch, header):
    path = tmp_path / "mismatch_header.spice"
    path.write_text(header)
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))


def test_a_corner_header_is_no_mismatch_sample(signoff_env, tmp_path, monkeypatch):
    header_env(tmp_path, monkeypatch, "* typ\n.lib /kit/cornerMOSlv.lib mos_tt\n"
                                      ".lib /kit/cornerRES.lib res_typ\n.option seed=1\n")
    assert not Setting(arguments(), ["clkout"], []).mismatch


def test_a_mismatch_section_makes_a_sample(signoff_env, tmp_path, monkeypatch):
    header_env(tmp_path, monkeypatch, "* typ sample 3\n.lib /kit/cornerMOSlv.lib mos_tt_mismatch\n"
                                      ".lib /kit/cornerRES.lib res_typ\n")
    assert Setting(arguments(), ["clkout"], []).mismatch


def test_mismatch_in_a_comment_or_a_path_is_no_sample(signoff_env, tmp_path, monkeypatch):
    header_env(tmp_path, monkeypatch, "* typ, no _mismatch here\n"
                                      ".lib /kit_mismatch/cornerMOSlv.lib mos_tt\n")
    assert not Setting(arguments(), ["clkout"], []).mismatch
