"""Drawing by layer role in integer dbu: the only place that turns rule-table roles into GDS."""
from __future__ import annotations

import datetime
import math
from numbers import Real
from pathlib import Path

import gdstk

from ..errors import InputError
from ..rules import Rules

Rect = tuple[int, int, int, int]   # x0, y0, x1, y1 in dbu


class PCellError(InputError):
    """Parameters the rule table cannot build."""


class GdsWriteError(OSError):
    """A GDS file could not be written whole (no file is left in its place)."""


# The time every GDS records: a fixed one, so that a rebuild gives the same bytes.
GDS_TIMESTAMP = datetime.datetime(2000, 1, 1)


def number(name: str, value) -> float:
    """A parameter as a finite float, or a refusal that names it."""
    if isinstance(value, bool) or not isinstance(value, Real):
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise PCellError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise PCellError(f"{name} {value} is not a finite number")
    return float(value)


def whole(name: str, value) -> int:
    """A count as an int, or a refusal that names it."""
    v = number(name, value)
    if v != int(v):
        raise PCellError(f"{name} {value!r} is not a whole number")
    return int(v)


def within(name: str, value: int, low: int, low_why: str, high: int, high_why: str) -> int:
    """value itself, or a refusal naming the limit it breaks and why that limit stands."""
    if value < low:
        raise PCellError(f"{name} {value} is below the minimum {low} ({low_why})")
    if value > high:
        raise PCellError(f"{name} {value} is above the maximum {high} ({high_why})")
    return value


def grow(rect: Rect, d: int) -> Rect:
    x0, y0, x1, y1 = rect
    return x0 - d, y0 - d, x1 + d, y1 + d


def widen(rect: Rect, min_width: int, grid: int) -> Rect:
    """Grow a rectangle symmetrically (on the grid) until both sides reach min_width."""
    x0, y0, x1, y1 = rect
    dx = -(-max(0, min_width - (x1 - x0)) // (2 * grid)) * grid
    dy = -(-max(0, min_width - (y1 - y0)) // (2 * grid)) * grid
    return x0 - dx, y0 - dy, x1 + dx, y1 + dy


def contact_row(lo: int, hi: int, size: int, space: int, grid: int) -> list[int]:
    """Lower edges of as many contacts as fit in [lo, hi], centred, on the grid."""
    n = (hi - lo + space) // (size + space)
    if n < 1:
        return []
    span = n * size + (n - 1) * space
    start = lo + (hi - lo - span) // 2 // grid * grid
    return [start + i * (size + space) for i in range(n)]


class Drawing:
    """One gdstk cell, drawn by rule-table role; coordinates in dbu."""

    def __init__(self, rules: Rules, name: str):
        self.r = rules
        self.cell = gdstk.Cell(name)
        self.nets: dict[str, dict[str, list]] = {}    # net -> layer -> polygons (dbu), where known

    def _um(self, v: int) -> float:
        return v * self.r.dbu

    def rect(self, role: str, rect: Rect, purpose: str = "gds") -> Rect:
        layer = self.r.layer(role)
        gds = getattr(layer, purpose)
        x0, y0, x1, y1 = rect
        if not (x0 < x1 and y0 < y1):
            raise ValueError(f"{self.cell.name}: empty {role} rectangle {rect}")   # a drawing bug
        self.cell.add(gdstk.rectangle((self._um(x0), self._um(y0)), (self._um(x1), self._um(y1)),
                                      layer=gds[0], datatype=gds[1]))
        return rect

    def polygon(self, role: str, points: list[tuple[int, int]], purpose: str = "gds") -> None:
        gds = getattr(self.r.layer(role), purpose)
        self.cell.add(gdstk.Polygon([(self._um(x), self._um(y)) for x, y in points], layer=gds[0], datatype=gds[1]))

    def enclose(self, role: str, rect: Rect, enc: int) -> Rect:
        """Draw role around rect by enc, widened to the role's minimum width."""
        return self.rect(role, widen(grow(rect, enc), self.r.layer(role).min_width.value, self.r.grid))

    def label(self, role: str, text: str, rect: Rect, pin: bool = False) -> None:
        """A text on the role's label purpose at the rect's centre; with pin, a pin shape under it
        (Magic makes a port of a label only where it sits on a pin shape)."""
        layer = self.r.layer(role)
        if pin:
            self.rect(role, rect, "pin")
        x = (rect[0] + rect[2]) // 2
        y = (rect[1] + rect[3]) // 2
        self.cell.add(gdstk.Label(text, (self._um(x), self._um(y)), layer=layer.label[0],
                                  texttype=layer.label[1]))

    def place(self, other: gdstk.Cell, x: int = 0, y: int = 0, mirror_y: bool = False) -> None:
        """An instance of another cell; mirror_y flips it about the x axis (a flipped row)."""
        self.cell.add(gdstk.Reference(other, (self._um(x), self._um(y)), x_reflection=mirror_y))


def write_gds(cell: gdstk.Cell | gdstk.RawCell, path: Path) -> Path:
    """The cell and everything below it (a RawCell as read), written whole or not at all: the
    file is read back before it takes its name (gdstk reports no failed write, e.g. on a full
    disk), and the same cell gives the same bytes (GDS_TIMESTAMP)."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell, *cell.dependencies(True))
    tmp = path.with_suffix(".gds.tmp")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        lib.write_gds(tmp, timestamp=GDS_TIMESTAMP)
        if set(gdstk.read_rawcells(str(tmp))) != {c.name for c in lib.cells}:
            raise OSError("the file read back does not hold the cells written")
        tmp.replace(path)
    except (OSError, RuntimeError) as e:     # gdstk raises RuntimeError on a truncated file
        if tmp.exists():                       # not there if its folder could not be made
            tmp.unlink()
        raise GdsWriteError(f"cannot write {path}: {e}") from None
    return path
