"""Is a guard ring closed? The cell's tap, merged over its hierarchy, must be one piece with one
hole, and that hole must hold the inner rectangle: a ring cut open anywhere has no hole at all."""
from __future__ import annotations

from pathlib import Path

import gdstk

from polysentry.signoff.kit import Box, check_layout

AREA_TOLERANCE = 1e-6   # um^2: gdstk's booleans return float coordinates


def ring_problem(gds: Path, cell: str, layer: tuple[int, int], inner: Box) -> str | None:
    """None when the tap on layer (flattened) of cell is one closed ring around inner (um, in the
    cell's coordinates); else what is wrong."""
    check_layout(gds, cell)
    top = next(c for c in gdstk.read_gds(str(gds)).cells if c.name == cell)
    tap = gdstk.boolean(top.get_polygons(layer=layer[0], datatype=layer[1]), [], "or")
    if len(tap) != 1:
        return f"the tap is {len(tap)} pieces, not one"
    opening = gdstk.rectangle(inner[:2], inner[2:])
    if gdstk.boolean(tap, opening, "and"):
        return "the tap reaches into the inner rectangle"
    # What the tap leaves of a frame around it: the outside, plus one piece per hole.
    (x0, y0), (x1, y1) = tap[0].bounding_box()
    frame = gdstk.rectangle((x0 - 1, y0 - 1), (x1 + 1, y1 + 1))
    outside = (x0 - 0.5, y0 - 0.5)
    holes = [p for p in gdstk.boolean(frame, tap, "not") if not p.contain(outside)]
    if len(holes) != 1:
        return f"the tap has {len(holes)} holes, not one (a ring cut open has none)"
    held = sum(p.area() for p in gdstk.boolean(holes[0], opening, "and"))
    if held < opening.area() - AREA_TOLERANCE:
        return "the tap's hole does not hold the inner rectangle"
    return None
