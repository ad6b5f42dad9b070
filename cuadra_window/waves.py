"""Waveform tables written by ngspice's wrdata, and level crossings on them."""

import bisect
import math


class MeasureError(Exception):
    pass


class Table:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns under one name. The first is kept
    under the name and the second under the name with '.imag' added. Names
    are kept in lower case, as ngspice matches them.
    """

    def __init__(self, names, rows, source):
        self.source = source
        self.names = names
        self.columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
        self.scale = self.columns[names[0]]

    def __len__(self):
        return len(self.scale)

    def column(self, name):
        name = name.lower()
        if name not in self.columns:
            raise MeasureError(f"{self.source}: no column {name} (found {' '.join(self.names)})")
        return self.columns[name]


def read_table(path):
    try:
        with open(path) as file:
            lines = [line.split() for line in file if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: a header and at least two rows are needed")

    names = []
    for word in (word.lower() for word in lines[0]):
        names.append(word + ".imag" if names and names[-1] == word else word)
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names in the header")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(words)} values under {len(names)} names")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}, line {number}: not a number") from None
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}, line {number}: a value is not finite")
        rows.append(row)

    scale = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise MeasureError(f"{path}: the scale {names[0]} runs backwards")
    return Table(names, rows, path)


def value_at(times, values, time):
    """Linear interpolation, held flat beyond the ends."""
    if time <= times[0]:
        return values[0]
    if time >= times[-1]:
        return values[-1]
    index = bisect.bisect_right(times, time)
    start, end = times[index - 1], times[index]
    if end == start:
        return values[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (time - start) / (end - start)


def span(times, values, start, end):
    """Least and greatest value of the interpolated waveform between two instants."""
    first = bisect.bisect_right(times, start)
    last = bisect.bisect_left(times, end)
    inside = values[first:last] + [value_at(times, values, start), value_at(times, values, end)]
    return min(inside), max(inside)


def crossing(time_a, value_a, time_b, value_b, level):
    """The instant between two samples at which the straight line through them meets level."""
    if value_b == value_a:
        return time_b
    share = (level - value_a) / (value_b - value_a)
    return time_a + min(max(share, 0.0), 1.0) * (time_b - time_a)
