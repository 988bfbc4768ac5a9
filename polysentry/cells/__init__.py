"""Standard cells on the spec's row. Logic cells are generated from their hand-written schematic
(schematics/) and their description (cells/<short>.toml); the well tap, which has no devices, is
drawn by tap_1.py. The spec lists the library's cells and says which one is the tap."""
from __future__ import annotations

import json
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Iterable

import gdstk

from .. import spec as spec_mod
from ..pcells import write_gds
from ..pcells.draw import Drawing
from ..rules import Rules
from . import description, generate, tap_1
from .description import Targets
from .logic import Logic
from .row import Row
from .shapes import LayoutError

RULES_FILE = spec_mod.ROOT / "rules" / "sky130a.toml"
DESCRIPTIONS = spec_mod.ROOT / "cells"
SCHEMATICS = spec_mod.ROOT / "schematics"


@dataclass(frozen=True)
class CellDef:
    short: str
    logic: Logic
    kit_equivalent: str         # the kit cell the datasheet compares with
    summary: str                # one line for the datasheet
    draw: Callable[[Rules, Row], Drawing]
    targets: Targets = Targets()


def _described(short: str, name: str) -> CellDef:
    desc = description.load(DESCRIPTIONS / f"{short}.toml", short, name, SCHEMATICS / f"{name}.spice")
    return CellDef(short, desc.logic, desc.kit_equivalent, desc.summary,
                   lambda r, row: generate.build(r, row, desc, lambda part: CELLS[part].draw(r, row)), desc.targets)


def _cells() -> dict[str, CellDef]:
    spec = spec_mod.load()
    cells = {}
    for short in spec.cells:
        name = spec.cell_name(short)
        if short == spec.tap:
            cells[short] = CellDef(short, Logic(kind="tap"), tap_1.KIT_EQUIVALENT, tap_1.SUMMARY,
                                   lambda r, row, name=name: tap_1.build(r, row, name, spec.prefix))
        else:
            cells[short] = _described(short, name)
    return cells


CELLS: dict[str, CellDef] = _cells()


def _drawing(short: str, rules: Rules | None = None) -> Drawing:
    if short not in CELLS:
        raise KeyError(f"unknown cell {short!r} (known: {', '.join(CELLS)})")
    r = rules or Rules.load(RULES_FILE)
    return CELLS[short].draw(r, Row(r, spec_mod.load().row))


def draw_cell(short: str, rules: Rules | None = None) -> gdstk.Cell:
    """One cell drawn from the rule table on the spec's row."""
    return _drawing(short, rules).cell


def cell_width(cell: gdstk.Cell) -> float:
    """Width (um) of a cell's outline (prBoundary)."""
    [((x0, _), (x1, _))] = [p.bounding_box() for p in cell.get_polygons(layer=235, datatype=4, depth=0)]
    return round(x1 - x0, 3)


def unprefixed(structures: Iterable[str], prefix: str) -> list[str]:
    """The structure names that lack the library's prefix: merged with another library's GDS,
    such a structure (a PCell variant, say) could collide with one of its own."""
    return sorted(name for name in structures if not name.startswith(prefix))


def build_cell(short: str, out_dir: Path, rules: Rules | None = None) -> Path:
    """Generate one cell and write build/cells/<full name>.gds, and beside it, for a generated
    cell, <full name>.nets.json: the li1 and met1 polygons (dbu) of each net, for the checks that
    damage a net on purpose. A cell with a structure not named with the library's prefix is
    refused before anything is written."""
    d = _drawing(short, rules)
    prefix = spec_mod.load().prefix
    foreign = unprefixed([d.cell.name, *(c.name for c in d.cell.dependencies(True))], prefix)
    if foreign:
        raise LayoutError(f"{d.cell.name}: structures {', '.join(foreign)} do not start with the "
                          f"library's prefix {prefix}")
    gds = write_gds(d.cell, out_dir / f"{d.cell.name}.gds")
    if d.nets:
        (out_dir / f"{d.cell.name}.nets.json").write_text(json.dumps(d.nets, sort_keys=True))
    return gds


def build_cells(out_dir: Path, jobs: int) -> list[Path]:
    """Every cell of the spec built as build_cell builds it, `jobs` at a time (each a process: the
    generator is Python, and a large cell takes minutes)."""
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(build_cell, CELLS, [out_dir] * len(CELLS)))
