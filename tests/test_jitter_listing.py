import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))

import jitter_bench  # noqa: E402
from common import BenchError  # noqa: E402

# one .noise point: device -> (total, flicker) in V^2/Hz
POINT = {
    "n.xvref.xmb3.nsg13_lv_pmos": (4e-16, 1e-16),
    "n.xvref.xmb1.nsg13_lv_nmos": (1e-16, 0.5e-16),
    "n.xvref.xrl.nr1": (0.5e-16, 0.0),
    "n.xvco.xmt.nsg13_lv_pmos": (9e-16, 2e-16),
    "n.xbias.xmp1.nsg13_lv_pmos": (3e-16, 1e-16),
}


def test_listing_keeps_only_the_block_and_sums_it():
    whole, rows = jitter_bench.block_listing(POINT, "xvref", 6)
    assert whole == pytest.approx(5.5e-16)
    assert [device.split(".")[2] for device, _, _ in rows] == ["xmb3", "xmb1", "xrl"]
    assert sum(share for _, _, share in rows) == pytest.approx(1.0)
    assert rows[0][2] == pytest.approx(4 / 5.5)


def test_listing_orders_by_size_whatever_the_input_order():
    swapped = dict(reversed(list(POINT.items())))
    first = jitter_bench.block_listing(swapped, "xvref", 2)[1]
    second = jitter_bench.block_listing(POINT, "xvref", 2)[1]
    assert [row[0] for row in first] == [row[0] for row in second]
    assert [row[2] for row in first] == pytest.approx([row[2] for row in second])
    _, rows = jitter_bench.block_listing(POINT, "xvref", 2)
    assert len(rows) == 2 and rows[0][1] > rows[1][1]


def test_listing_fails_without_the_block():
    with pytest.raises(BenchError):
        jitter_bench.block_listing(POINT, "xnokit", 6)


def test_listing_fails_on_a_silent_block():
    silent = {"n.xvref.xmb3.nsg13_lv_pmos": (0.0, 0.0)}
    with pytest.raises(BenchError):
        jitter_bench.block_listing(silent, "xvref", 6)
