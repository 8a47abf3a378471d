"""ngspice wrdata reader."""

from pathlib import Path

import numpy


class WaveError(ValueError):
    """A wrdata file that cannot be read as one transient table."""


class MissingWaveError(WaveError, KeyError):
    """A vector that the wrdata file does not hold."""

    def __str__(self):
        return str(self.args[0])


class Waves(dict):
    """Columns of one wrdata file by lower-case vector name."""

    def __init__(self, columns, source):
        super().__init__(columns)
        self.source = source

    def __missing__(self, name):
        key = str(name).lower()
        if key != name and key in self:
            return self[key]
        raise MissingWaveError(
            f"{self.source}: no vector {name!r}, the file holds {', '.join(self)}")


def read_wrdata(path, names=()):
    """Read an ngspice wrdata table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveError(f"{path}: empty file")

    # check the header line
    header = [name.lower() for name in lines[0].split()]
    if not _is_name(header[0]):
        raise WaveError(f"{path}: no header line of vector names (set wr_vecnames)")
    if header[0] != "time":
        raise WaveError(f"{path}: first column is {header[0]!r}, not the transient scale time")
    bad = [name for name in header if not _is_name(name)]
    if bad:
        raise WaveError(f"{path}: header holds a number {bad[0]!r}, not a vector name")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise WaveError(
            f"{path}: vector {repeated[0]!r} appears twice in the header "
            "(a second time column means wr_singlescale was not set)")

    # check every row
    rows = [line.split() for line in lines[1:]]
    if len(rows) < 2:
        raise WaveError(f"{path}: {len(rows)} rows of data, at least 2 are needed")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise WaveError(
                f"{path}, line {number}: {len(row)} columns, the header names {len(header)}")
    try:
        table = numpy.array(rows, dtype=float)
    except ValueError:
        number, token = _first_bad_token(rows)
        raise WaveError(f"{path}, line {number}: {token!r} is not a number") from None
    finite = numpy.isfinite(table)
    if not finite.all():
        row, column = numpy.argwhere(~finite)[0]
        raise WaveError(
            f"{path}, line {row + 2}: {header[column]} is {rows[row][column]}")
    steps = numpy.diff(table[:, 0])
    if (steps <= 0).any():
        row = int(numpy.argmax(steps <= 0)) + 1
        raise WaveError(
            f"{path}, line {row + 2}: time {rows[row][0]} does not follow "
            f"{rows[row - 1][0]}, time must rise strictly")

    waves = Waves({name: table[:, index] for index, name in enumerate(header)}, path)
    absent = [name for name in names if name.lower() not in waves]
    if absent:
        raise MissingWaveError(
            f"{path}: no vector {absent[0]!r}, the file holds {', '.join(waves)}")
    return waves


def _is_name(token):
    try:
        float(token)
    except ValueError:
        return True
    return False


def _first_bad_token(rows):
    for number, row in enumerate(rows, start=2):
        for token in row:
            try:
                float(token)
            except ValueError:
                return number, token
    raise AssertionError("no bad token found")
