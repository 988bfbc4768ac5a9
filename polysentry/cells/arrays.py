"""Check placements: a cell between our tap cells, and an abutment array of rows that flip and
share rails. Magic's full DRC needs the taps (a lone cell shows nwell.4 / LU faults)."""
from __future__ import annotations

import gdstk

from .. import spec as spec_mod
from ..rules import Rules
from . import CELLS, RULES_FILE
from .row import Row


def _cells(shorts: list[str]) -> dict[str, gdstk.Cell]:
    spec = spec_mod.load()
    r = Rules.load(RULES_FILE)
    row = Row(r, spec.row)
    return {s: CELLS[s].build(r, row, spec.cell_name(s)).cell for s in shorts}


def abutment_array(short: str, columns: int = 2, rows: int = 2) -> gdstk.Cell:
    """rows x (tap, cell * columns, tap); odd rows mirrored about their bottom edge so that
    neighbouring rows share a rail, as a placer lays them. rows=1, columns=1 is the cell between taps."""
    cells = _cells(["tap_1", short])
    spec = spec_mod.load()
    site, height = spec.row["site_width"], spec.row["height"]
    top = gdstk.Cell(f"{spec.cell_name(short)}_array_{columns}x{rows}")
    widths = {"tap_1": CELLS["tap_1"].SITES * site, short: CELLS[short].SITES * site}
    for j in range(rows):
        x = 0.0
        flip = j % 2 == 1
        y = (j + 1) * height if flip else j * height
        for s in ["tap_1"] + [short] * columns + ["tap_1"]:
            top.add(gdstk.Reference(cells[s], (round(x, 3), round(y, 3)), x_reflection=flip))
            x += widths[s]
    return top
