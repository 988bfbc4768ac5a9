"""Rectangles with a layer and a net, and the spacing checks the placer and the router rely on.

The generator never emits a layout it has not checked: every rule it builds to is checked here
again on the finished geometry (euclidean spacing, as Magic's drc(full) measures it), and a
failure names the rule, the nets and the place. Magic and KLayout remain the sign-off.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from ..errors import InputError

Rect = tuple[int, int, int, int]        # x0, y0, x1, y1 in dbu


class LayoutError(InputError):
    """The generator cannot build the cell as described without breaking a rule."""


@dataclass(frozen=True)
class Shape:
    layer: str                  # diff_n, diff_p, poly, licon_diff, licon_poly, li1, met1, mcon, npc
    rect: Rect
    net: str | None = None
    gates: frozenset[int] = field(default=frozenset())   # diffusion: columns whose channel it abuts
    column: int | None = None   # poly: the gate column it belongs to
    field_poly: bool = False    # poly outside its own channel (line extensions, pads)


def shift(rect: Rect, dx: int) -> Rect:
    return rect[0] + dx, rect[1], rect[2] + dx, rect[3]


def separation(a: Rect, b: Rect) -> float:
    """Euclidean distance between two rectangles; negative (the overlap depth) when they overlap,
    0 when they touch."""
    dx = max(a[0] - b[2], b[0] - a[2])
    dy = max(a[1] - b[3], b[1] - a[3])
    if dx < 0 and dy < 0:
        return max(dx, dy)
    return math.hypot(max(dx, 0), max(dy, 0))


@dataclass(frozen=True)
class Spacing:
    a: str
    b: str
    distance: int
    rule: str
    conductor: bool = False     # same layer, touching shapes of different nets are a short


def _exempt(rule: Spacing, s: Shape, t: Shape) -> bool:
    if rule.rule in ("poly.4", "licon.11"):
        poly, other = (s, t) if s.layer == "poly" else (t, s)
        if rule.rule == "poly.4":
            # A gate abuts its own channel and the diffusion on either side of it.
            return not poly.field_poly or poly.column in other.gates
    return False


@dataclass(frozen=True)
class Broken:
    rule: str
    a: Shape
    b: Shape
    distance: float

    @property
    def x(self) -> int:
        """Left edge of the place where the rule is broken."""
        return min(self.a.rect[0], self.b.rect[0])

    def __str__(self) -> str:
        if self.rule == "short":
            return f"{self.a.layer} of {self.a.net} and {self.b.net} touch at {_where(self.a.rect, self.b.rect)} (short)"
        return (f"{self.rule}: {self.a.layer} {self.a.net or ''} to {self.b.layer} {self.b.net or ''} "
                f"{self.distance / 1000:.3f} um at {_where(self.a.rect, self.b.rect)}")


def _near(shapes: list[Shape], left: list[int], right: list[int], reach: int):
    """Index pairs (i from left, j from right, i != j, each unordered pair once when the lists are
    the same) whose rectangles come within reach of each other in x: a sweep over x0."""
    same = left is right
    order = sorted(right, key=lambda j: shapes[j].rect[0])
    starts = [shapes[j].rect[0] for j in order]
    for i in left:
        x0, _, x1, _ = shapes[i].rect
        for j in order:
            if shapes[j].rect[0] > x1 + reach:
                break
            if shapes[j].rect[2] < x0 - reach or j == i or (same and j < i):
                continue
            yield i, j
    del starts


def components(shapes: list[Shape], indices: list[int]) -> dict[int, int]:
    """Shape index -> component id: shapes of one layer that touch, directly or through others,
    are one polygon."""
    parent = {i: i for i in indices}

    def root(i: int) -> int:
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i, j in _near(shapes, indices, indices, 0):
        if separation(shapes[i].rect, shapes[j].rect) <= 0:
            parent[root(i)] = root(j)
    return {i: root(i) for i in indices}


def violations(shapes: list[Shape], rules: list[Spacing], first: bool = False) -> list[Broken]:
    """Every broken spacing among shapes (with first, at most one). Spacing is measured between
    polygons: shapes of one layer that touch are one polygon."""
    by_layer: dict[str, list[int]] = {}
    for i, s in enumerate(shapes):
        by_layer.setdefault(s.layer, []).append(i)
    found: list[Broken] = []
    comps: dict[str, dict[int, int]] = {}
    for rule in rules:
        left, right = by_layer.get(rule.a, []), by_layer.get(rule.b, [])
        if not left or not right:
            continue
        same = rule.a == rule.b
        if same and rule.a not in comps:
            comps[rule.a] = components(shapes, left)
        comp = comps.get(rule.a) if same else None
        for i, j in _near(shapes, left, left if same else right, rule.distance):
            s, t = shapes[i], shapes[j]
            d = separation(s.rect, t.rect)
            if same and d <= 0:
                if rule.conductor and s.net != t.net and s.net is not None and t.net is not None:
                    found.append(Broken("short", s, t, d))
                    if first:
                        return found
                continue
            if same and comp[i] == comp[j]:
                continue        # one polygon: its notches are Magic's to judge
            if d < rule.distance - 1e-6 and not _exempt(rule, s, t):
                found.append(Broken(f"{rule.rule} ({rule.distance / 1000:g} um)", s, t, d))
                if first:
                    return found
    return found


def _where(a: Rect, b: Rect) -> str:
    x0, y0 = min(a[0], b[0]), min(a[1], b[1])
    x1, y1 = max(a[2], b[2]), max(a[3], b[3])
    return f"({x0 / 1000:.3f}, {y0 / 1000:.3f})-({x1 / 1000:.3f}, {y1 / 1000:.3f})"
