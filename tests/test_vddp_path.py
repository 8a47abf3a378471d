"""VDDP path resistance from the drawn widths and lengths, and the far-end voltage from it."""

import numpy
import pytest

from sitcrl_sim import vddp_path


def test_path_ends():
    # feed 23.82 sq of Metal3, one 2.2625 sq strap segment a column, the riser's Metal1 and
    # Metal2 pair in parallel then 9.375 sq of Metal1, and the rail's 74.875 sq of Metal1
    pair_m1, pair_m2 = 0.135 * 4.06 / 0.3, 0.103 * 4.06 / 0.3
    riser = pair_m1 * pair_m2 / (pair_m1 + pair_m2) + 0.135 * 9.375
    assert vddp_path.riser_ohms() == pytest.approx(riser)
    assert vddp_path.path_ohms(0) == pytest.approx(0.103 * 23.82 + riser + 0.135 * 74.875)
    assert vddp_path.path_ohms(15) - vddp_path.path_ohms(0) == pytest.approx(15 * 0.103 * 2.2625)


def test_no_column_16():
    with pytest.raises(ValueError):
        vddp_path.path_ohms(16)


def test_far_end_drops_with_the_column_current():
    v = numpy.array([1.08, 1.07, 1.08])
    i = numpy.array([0.0, 1e-3, -1e-4])
    far = vddp_path.far_end(v, i, 15)
    r = vddp_path.path_ohms(15)
    assert far == pytest.approx([1.08, 1.07 - r * 1e-3, 1.08 + r * 1e-4])
