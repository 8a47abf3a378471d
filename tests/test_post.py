"""Bench figure helper tests."""

import numpy
import pytest

from sitcrl_sim import post
from sitcrl_sim.measure import MeasureError
from sitcrl_sim.waves import Waves

NS = 1e-9
VDD = 1.2
TIME = numpy.array([0.0, 10.0, 20.0, 30.0, 40.0]) * NS


def cells(template, words, flipped=()):
    """Y of every cell holding the given words, with some cells flipped."""
    columns = {"time": TIME}
    for row, word in enumerate(words):
        for col in range(16):
            bit = (word >> col) & 1 ^ ((row, col) in flipped)
            columns[f"v({template.format(col=col, row=row, net='y')})"] = numpy.full_like(TIME, VDD * bit)
    return Waves(columns, "case")


WORDS = [0x5555, 0xAAAA] * 8


@pytest.mark.parametrize("template", [post.CELL_NODE, post.SCHEMATIC_CELL_NODE])
def test_cell_errors_reads_either_netlist(template):
    assert post.cell_errors(cells(template, WORDS), WORDS, 40 * NS, VDD) == 0
    flipped = cells(template, WORDS, flipped={(3, 0), (15, 15)})
    assert post.cell_errors(flipped, WORDS, 40 * NS, VDD) == 2


def test_cell_errors_missing_cell_raises():
    waves = cells(post.CELL_NODE, WORDS)
    del waves["v(xdut.xcol7.xcell9_y)"]
    with pytest.raises(KeyError, match="xcell9_y"):
        post.cell_errors(waves, WORDS, 40 * NS, VDD)


def ready_waves(levels):
    return Waves({"time": TIME, "v(ready)": numpy.array(levels) * VDD}, "case")


def test_isolation_window_from_ready_fall():
    waves = ready_waves([1, 1, 0, 0, 1])
    assert post.isolation_window(waves, VDD, 0.0) == (pytest.approx(15 * NS), pytest.approx(40 * NS))
    assert post.isolation_window(waves, VDD, 0.0, 35 * NS)[1] == pytest.approx(35 * NS)


def test_isolation_window_without_ready_fall_raises():
    with pytest.raises(MeasureError, match="READY never fell"):
        post.isolation_window(ready_waves([0, 0, 0, 1, 1]), VDD, 0.0)


def test_isolation_window_ending_before_fall_raises():
    with pytest.raises(MeasureError, match="ends before"):
        post.isolation_window(ready_waves([1, 1, 0, 0, 1]), VDD, 0.0, 12 * NS)


def test_first_access_after():
    expect = {"accesses": [{"edge": 5 * NS}, {"edge": 25 * NS}, {"edge": 45 * NS}]}
    assert post.first_access_after(expect, 25 * NS) == pytest.approx(45 * NS)
    with pytest.raises(MeasureError, match="no access"):
        post.first_access_after(expect, 50 * NS)
