"""Shared fixtures: the one build the tests check (build/, made once per source state by
polysentry.signoff.steps, under a lock so parallel workers share it) and damaged copies of it."""
from __future__ import annotations

from pathlib import Path

import gdstk
import pytest

from polysentry.signoff import steps

BUILD = steps.ROOT / "build"


@pytest.fixture(scope="session")
def build() -> Path:
    return BUILD


@pytest.fixture(scope="session")
def names() -> dict[str, str]:
    return steps.cell_names()


def edit_copy(gds: Path, out: Path, cell: str, edit) -> Path:
    """A copy of gds in which edit(cell) changed one cell (the damage); the rest untouched."""
    lib = gdstk.read_gds(str(gds))
    target = next(c for c in lib.cells if c.name == cell)
    edit(target)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out


def shape(cell: gdstk.Cell, layer: tuple[int, int], pick) -> gdstk.Polygon:
    """The one polygon on layer whose bounding box (um) satisfies pick(x0, y0, x1, y1)."""
    found = [p for p in cell.polygons if (p.layer, p.datatype) == layer
             and pick(*[round(v, 4) for v in (*p.bounding_box()[0], *p.bounding_box()[1])])]
    assert len(found) == 1, f"{cell.name}: expected one {layer} shape, found {len(found)}"
    return found[0]
