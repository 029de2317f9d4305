import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import jitter_bench as jb  # noqa: E402
from common import BenchError  # noqa: E402
from model import phase_noise as pn  # noqa: E402

PHASES = np.linspace(0, 2 * math.pi, 16, endpoint=False)
CURVE = pn.periodic(PHASES, 3e11 + 1e12 * np.cos(PHASES))
TAIL = "onoise.xbias.xmo2"
PAIR = "onoise.xvco.xmn1"


def frozen_points(tail_offset, tail_carrier, pair_white, pair_flicker):
    """Points of a tail source into both tank nodes in phase and a pair source into LP alone."""
    points = {}
    for j in range(len(PHASES)):
        for output, share in (("plus", 1.0), ("minus", 1.0), ("both", 4.0)):
            pair_share = 1.0 if output != "minus" else 0.0
            for frequency in jb.OFFSETS + (jb.CARRIER_POINT,):
                tail = tail_carrier if frequency == jb.CARRIER_POINT else tail_offset(frequency)
                slow = 0.0 if frequency == jb.CARRIER_POINT else pair_flicker * 1e4 / frequency
                points[f"x{j:02d}_{output}_{jb.noise_tag(frequency)}"] = {
                    TAIL: (share * tail, 0.0),
                    PAIR: (pair_share * (pair_white + slow), pair_share * slow),
                }
    return points


def test_white_baseband_noise_of_a_filtered_source_is_counted():
    # the tail: white at every offset, 100 times weaker near the carrier, no flicker at all
    points = frozen_points(lambda f: 1e-22, 1e-24, 0.0, 0.0)
    baseband, harmonics, white, flicker, _ = jb.tank_rates(points, PHASES, CURVE, jb.TANK_GROUPS)
    # in phase into both nodes: the cos term cancels, the DC term doubles
    assert baseband["bias"] == pytest.approx(np.full(len(jb.OFFSETS), (2 * 3e11) ** 2 * 1e-22),
                                             rel=1e-6)
    assert harmonics["bias"] == pytest.approx(0.0, abs=1e-6 * (2 * 3e11) ** 2 * 1e-24)
    assert flicker["bias"] == pytest.approx([0.0, 0.0])
    assert white["bias"] == pytest.approx((2 * 3e11) ** 2 * 1e-24, rel=1e-6)


def test_baseband_follows_each_offset():
    points = frozen_points(lambda f: 1e-22 * (1e6 / f) ** 2, 1e-26, 0.0, 0.0)
    baseband, *_ = jb.tank_rates(points, PHASES, CURVE, jb.TANK_GROUPS)
    expected = [(2 * 3e11) ** 2 * 1e-22 * (1e6 / f) ** 2 for f in jb.OFFSETS]
    assert baseband["bias"] == pytest.approx(expected, rel=1e-6)


def test_tank_source_splits_into_dc_term_and_harmonics():
    # a pair device into LP: white 4e-24 everywhere and flicker 1e-22 at 10 kHz
    points = frozen_points(lambda f: 0.0, 0.0, 4e-24, 1e-22)
    baseband, harmonics, white, flicker, by_device = jb.tank_rates(points, PHASES, CURVE,
                                                                   jb.TANK_GROUPS)
    expected = [9e22 * (4e-24 + 1e-22 * 1e4 / f) for f in jb.OFFSETS]
    assert baseband["tank"] == pytest.approx(expected, rel=1e-6)
    assert harmonics["tank"] == pytest.approx(1e24 / 2 * 4e-24, rel=1e-6)
    assert white["tank"] == pytest.approx((9e22 + 1e24 / 2) * 4e-24, rel=1e-6)
    assert flicker["tank"] == pytest.approx([9e22 * 1e-22, 9e22 * 1e-24], rel=1e-6)
    assert by_device[PAIR] == pytest.approx(9e22 * 1e-22, rel=1e-6)


def test_missing_offset_point_fails():
    points = frozen_points(lambda f: 1e-22, 1e-24, 0.0, 0.0)
    del points[f"x03_both_{jb.noise_tag(1e7)}"]
    with pytest.raises(BenchError):
        jb.tank_rates(points, PHASES, CURVE, jb.TANK_GROUPS)
