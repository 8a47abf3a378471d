"""VDDP path resistance from the drawn and planned widths, and the far-end voltage from it."""

import numpy
import pytest

from sitcrl_sim import vddp_path


def test_path_ends():
    # feed 15 sq of Metal2, rail 62.875 sq of Metal1, one 2.2625 sq strap segment a column
    assert vddp_path.path_ohms(0) == pytest.approx(0.103 * 15 + 0.135 * 62.875)
    assert vddp_path.path_ohms(15) - vddp_path.path_ohms(0) == pytest.approx(15 * 0.103 * 2.2625)
    assert vddp_path.path_ohms(15) == pytest.approx(13.53, abs=0.005)


def test_no_column_16():
    with pytest.raises(ValueError):
        vddp_path.path_ohms(16)


def test_far_end_drops_with_the_column_current():
    v = numpy.array([1.08, 1.07, 1.08])
    i = numpy.array([0.0, 1e-3, -1e-4])
    far = vddp_path.far_end(v, i, 15)
    r = vddp_path.path_ohms(15)
    assert far == pytest.approx([1.08, 1.07 - r * 1e-3, 1.08 + r * 1e-4])
