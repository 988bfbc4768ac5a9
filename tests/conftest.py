"""Shared fixtures: the one build the tests check (build/, made once per source state by
polysentry.signoff.steps, under a lock so parallel workers share it) and damaged copies of it;
and the CI stage of each test (the markers `make check` selects stage by stage)."""
from __future__ import annotations

from pathlib import Path

import gdstk
import pytest

from polysentry.signoff import steps

BUILD = steps.ROOT / "build"

# CI stages (make check runs them in this order and stops at the first that fails): the
# central cells and the routed blocks, then the sequential cells with their Liberty arcs, then
# the rest (every module not listed). A test run for one cell (a `short` parameter) goes to that
# cell's stage whatever its module's.
STAGE_MODULES = {
    "central": ("test_drc", "test_lvs", "test_views", "test_views_liberty", "test_views_verilog", "test_liberty_bench",
                "test_xor", "test_block_spec"),
    "sequential": ("test_sequential", "test_flop_bench", "test_flop_checks", "test_margin",
                   "test_views_monitor"),
}


def cell_stage(short: str) -> str:
    if short in steps.spec().central_cells:
        return "central"
    return "sequential" if steps.CELLS[short].logic.kind == "seq" else "rest"


def pytest_collection_modifyitems(items: list[pytest.Item]) -> None:
    for item in items:
        params = getattr(item, "callspec", None) and item.callspec.params
        if params and params.get("short"):
            stage = cell_stage(params["short"])
        else:
            stage = next((s for s, modules in STAGE_MODULES.items() if item.module.__name__ in modules), "rest")
        if stage != "rest":
            item.add_marker(stage)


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
