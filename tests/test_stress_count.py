import pathlib
import re
import sys
import types

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))

import stress_bench  # noqa: E402
from common import T_REF, BenchError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SENTINEL = "OSDI(debug) n.xsentinel.nsg13_lv_nmos: PSP103VA: Vgb=1.7 has exceeded Vgb_max=1.6"


def window(*lines):
    return "\n".join(["before", stress_bench.MARK, *lines, stress_bench.END, "after"])


# known lines

def test_counts_devices_and_limits_inside_the_window():
    report = stress_bench.read_exceedances((CASES / "stress_window.log").read_text())
    assert report.exceedances == 3
    assert report.lines == 4
    assert report.sentinel == 2
    assert report.worst[("xvco.xms3", "Vgd")] == pytest.approx(1.652)
    assert report.worst[("xvco.xms3", "Vds")] == pytest.approx(1.631)
    assert ("xclkout.xoutbuf.xmn4", "Vdb") in report.worst
    # lines before the window (operating point) and after it are not counted
    assert ("xvco.xmp2", "Vgs") not in report.worst
    assert ("xvco.xmn1", "Vgd") not in report.worst


def test_zero_only_with_the_sentinel_seen():
    report = stress_bench.read_exceedances(window("Doing analysis", SENTINEL))
    assert report.exceedances == 0
    assert report.lines == 0


def test_merge_keeps_the_worst_of_each():
    low = stress_bench.read_exceedances(window(
        "OSDI(debug) n.xvco.xms0.nsg13_lv_nmos: PSP103VA: Vds=1.61 has exceeded Vds_max=1.6", SENTINEL))
    high = stress_bench.read_exceedances(window(
        "OSDI(debug) n.xvco.xms0.nsg13_lv_nmos: PSP103VA: Vds=-1.70 has exceeded Vds_max=1.6",
        "OSDI(debug) n.xtspc.xm2.nsg13_lv_pmos: PSP103VA: Vgs=-1.62 has exceeded Vgs_max=1.6", SENTINEL))
    for order in ((low, high), (high, low)):
        total = stress_bench.merge(order)
        assert total.exceedances == 2
        assert total.worst[("xvco.xms0", "Vds")] == pytest.approx(1.70)
        assert total.lines == 3


# a check that cannot be read fails

def test_check_off_fails():
    with pytest.raises(BenchError, match="sentinel"):
        stress_bench.read_exceedances(window("Doing analysis"))


@pytest.mark.parametrize("line", [
    "OSDI(debug) n.xvco.xms3.nsg13_lv_nmos: PSP103VA: Vgd=-1.6x4 has exceeded Vgd_max=1.6",
    "OSDI(debug) n.xvco.xms3.nsg13_lv_nmos: PSP103VA: Vgd=-1.614 has exceeded",
    "OSDI(debug) n.xvco.xms3.nsg13_lv_nmos: PSP103VA: Vgd=-1.614 has exceeded Vds_max=1.6",
    "OSDI(debug) n.xvco.xms3.nsg13_lv_nmos: PSP103VA: Vgd=-1.2 has exceeded Vgd_max=1.6",
    "PSP103VA: Vgd=-1.614 has exceeded Vgd_max=1.6",
])
def test_garbled_line_fails(line):
    with pytest.raises(BenchError):
        stress_bench.read_exceedances(window(line, SENTINEL))


@pytest.mark.parametrize("log", [
    "no marks at all\n" + SENTINEL,
    "\n".join([stress_bench.MARK, SENTINEL]),
    "\n".join([stress_bench.MARK, SENTINEL, stress_bench.END, stress_bench.MARK, SENTINEL, stress_bench.END]),
    "",
])
def test_missing_window_fails(log):
    with pytest.raises(BenchError):
        stress_bench.read_exceedances(log)


# the deck

DIV6 = ".subckt div6 VDD VSS IN CNT FB HOLD\n.ends div6\n"


def divider(cells, vdd=1.26):
    return stress_bench.divider_line(types.SimpleNamespace(cells=cells, vdd=vdd))


def hold_wave(line):
    found = re.search(r"^Vrelease hold 0 pwl\((.+)\)$", line, re.MULTILINE)
    values = [float(word) for word in found[1].split()]
    return values[0::2], values[1::2]


def test_divider_is_held_until_the_release():
    line = divider(DIV6, vdd=1.14)
    assert "Xdiv6 vdd 0 qb cnt fb hold div6" in line.splitlines()
    times, levels = hold_wave(line)
    release = stress_bench.RELEASE
    assert np.interp(0.0, times, levels) == pytest.approx(1.14)
    assert np.interp(0.99 * release, times, levels) == pytest.approx(1.14)
    assert np.interp(release + 2 * stress_bench.RELEASE_EDGE, times, levels) == 0.0
    assert levels[-1] == 0.0


def test_count_runs_before_the_window():
    # held over a whole CNT period after the chain's first edges (about 1 ns), and FB's
    # first edge at most four CNT periods after the release
    cnt_period = T_REF / 3
    assert stress_bench.RELEASE - 1e-9 > cnt_period
    assert stress_bench.RELEASE + stress_bench.RELEASE_EDGE + 4 * cnt_period < stress_bench.SETTLE


def test_later_control_ports_tied_low():
    line = divider(".subckt div6 VDD VSS IN CNT FB HOLD SPARE\n")
    assert "Xdiv6 vdd 0 qb cnt fb hold 0 div6" in line.splitlines()


@pytest.mark.parametrize("cells", [".subckt div6 VDD VSS IN CNT FB\n", ".subckt tspc VDD VSS CK Q\n", ""])
def test_divider_without_a_hold_fails(cells):
    with pytest.raises(BenchError):
        divider(cells)


def test_deck_checks_after_the_models_with_every_node_shunted():
    deck = stress_bench.stress_deck("oscillator_0_040", "Vdd vdd 0 1.26", 20e-9, 35e-9, ["v(lp)"])
    lines = deck.splitlines()
    assert lines.index(".param SWSOA=1") == lines.index(".include header.spice") + 1
    assert ".options rshunt=1e12" in lines
    assert "Xsentinel sentinel_mid sentinel_gate sentinel_mid 0 sg13_lv_nmos w=0.5u l=0.13u" in lines
    assert lines.index(f"echo {stress_bench.MARK}") < lines.index(f"echo {stress_bench.END}")


def test_an_unheld_divider_ties_every_port_past_the_fifth_low():
    cells = ".subckt div6 VDD VSS IN CNT FB HOLD\n.ends\n"
    line = stress_bench.divider_line(types.SimpleNamespace(cells=cells, vdd=1.2), held=False)
    assert line == "Xdiv6 vdd 0 qb cnt fb 0 div6"
