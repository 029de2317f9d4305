import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))

import stress_bench  # noqa: E402
from common import BenchError  # noqa: E402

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
