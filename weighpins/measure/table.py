# ----------------------------------------------------------------------------
# table.py : bilinear NLDM lookup without extrapolation
# ----------------------------------------------------------------------------

import math
from bisect import bisect_right
from dataclasses import dataclass

SLACK = 1e-9                        # share of an axis span accepted beyond its ends as rounding


class TableError(ValueError):
    pass


def named(what, text):
    return TableError(f"{what}: {text}" if what else text)


def number(value):
    return f"{float(value):.12g}"


# ----------------------------------------------------------------------------
# Axes
# ----------------------------------------------------------------------------

def checked_axis(values, axis, what=""):
    try:
        values = tuple(float(value) for value in values)
    except (TypeError, ValueError):
        raise named(what, f"{axis} axis is not a list of numbers: {values!r}") from None
    if len(values) < 2:
        raise named(what, f"{axis} axis has {len(values)} point(s), at least 2 are needed")
    for value in values:
        if not math.isfinite(value):
            raise named(what, f"{axis} axis holds a value that is not finite: {number(value)}")
    for low, high in zip(values, values[1:]):
        if not low < high:
            shown = (number(low), number(high)) if low == high or number(low) != number(high) else (repr(low), repr(high))
            raise named(what, f"{axis}s are not strictly increasing: {shown[0]}, {shown[1]}")
    return values


def place(values, x, axis, what=""):
    """(interval, fraction) of x on an ascending axis. The fraction is exactly 0 or 1 on a grid value."""
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise named(what, f"{axis} {x!r} is not a number") from None
    if not math.isfinite(x):
        raise named(what, f"{axis} {number(x)} is not a finite number")
    first, last = values[0], values[-1]
    slack = SLACK * (last - first)
    if x < first - slack or x > last + slack:
        raise named(what, f"{axis} {number(x)} lies outside the table range {number(first)} to {number(last)}")

    # rounding slack lands on the end value itself
    x = min(max(x, first), last)
    interval = min(bisect_right(values, x) - 1, len(values) - 2)
    low, high = values[interval], values[interval + 1]
    if x == high:
        return interval, 1.0
    return interval, (x - low) / (high - low)


def blend(low, high, fraction):
    # this form returns either end exactly at a fraction of 0 or 1
    return (1 - fraction) * low + fraction * high


def line(axis_values, values, x, axis="x", what=""):
    """Linear interpolation of values over axis_values at x, refusing to extrapolate."""
    axis_values = checked_axis(axis_values, axis, what)
    try:
        values = tuple(float(value) for value in values)
    except (TypeError, ValueError):
        raise named(what, f"values along {axis} are not numbers: {values!r}") from None
    if len(values) != len(axis_values):
        raise named(what, f"{len(values)} values for {len(axis_values)} {axis} points")
    for point, value in zip(axis_values, values):
        if not math.isfinite(value):
            raise named(what, f"value at {axis} {number(point)} is not finite: {number(value)}")
    interval, fraction = place(axis_values, x, axis, what)
    return blend(values[interval], values[interval + 1], fraction)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Table:
    slews: tuple                    # s, input transition
    loads: tuple                    # F, output load
    values: tuple                   # values[i][j] at slews[i], loads[j]
    what: str = ""

    def __post_init__(self):
        slews = checked_axis(self.slews, "slew", self.what)
        loads = checked_axis(self.loads, "load", self.what)
        try:
            rows = [tuple(row) for row in self.values]
        except TypeError:
            raise named(self.what, f"values are not a list of rows: {self.values!r}") from None
        if len(rows) != len(slews):
            raise named(self.what, f"values have {len(rows)} row(s) for {len(slews)} slews")

        values = []
        for slew, row in zip(slews, rows):
            if len(row) != len(loads):
                raise named(self.what, f"values row at slew {number(slew)} has {len(row)} entries for {len(loads)} loads")
            try:
                row = tuple(float(value) for value in row)
            except (TypeError, ValueError):
                raise named(self.what, f"values row at slew {number(slew)} holds a value that is not a number") from None
            for load, value in zip(loads, row):
                if not math.isfinite(value):
                    raise named(self.what, f"value at slew {number(slew)}, load {number(load)} is not finite: {number(value)}")
            values.append(row)

        object.__setattr__(self, "slews", slews)
        object.__setattr__(self, "loads", loads)
        object.__setattr__(self, "values", tuple(values))

    def lookup(self, slew, load):
        i, across = place(self.slews, slew, "slew", self.what)
        j, along = place(self.loads, load, "load", self.what)
        low = blend(self.values[i][j], self.values[i][j + 1], along)
        high = blend(self.values[i + 1][j], self.values[i + 1][j + 1], along)
        return blend(low, high, across)
