"""Layouts that sign-off checks: a cell between our tap cells, an abutment array of rows that flip
and share rails, and PCell variants each beside a tap. Magic's full DRC needs the taps (a lone
device shows nwell.4 / LU faults)."""
from __future__ import annotations

import gdstk

from .. import spec as spec_mod
from ..cells import cell_width, draw_cell
from ..pcells import Mos, ntap, ptap
from ..pcells.draw import Drawing
from ..rules import Rules


def abutment_array(short: str, columns: int = 2, rows: int = 2) -> gdstk.Cell:
    """rows x (tap, cell * columns, tap); odd rows mirrored about their bottom edge so that
    neighbouring rows share a rail, as a placer lays them. rows=1, columns=1 is the cell between taps."""
    spec = spec_mod.load()
    cells = {s: draw_cell(s) for s in (spec.tap, short)}
    height = spec.row["height"]
    top = gdstk.Cell(f"{spec.cell_name(short)}_array_{columns}x{rows}")
    widths = {s: cell_width(c) for s, c in cells.items()}
    for j in range(rows):
        x = 0.0
        flip = j % 2 == 1
        y = (j + 1) * height if flip else j * height
        for s in [spec.tap] + [short] * columns + [spec.tap]:
            top.add(gdstk.Reference(cells[s], (round(x, 3), round(y, 3)), x_reflection=flip))
            x += widths[s]
    return top


def pcell_harness(r: Rules, variants: list[Mos], name: str = "pcell_harness", gap: float = 4.0) -> gdstk.Cell:
    """Each variant in a column of its own with a tap of its body type on its left: a ptap in the
    substrate for an nfet, an ntap sharing one nwell with a pfet."""
    d = Drawing(r, name)
    space = r.layer("li1").min_spacing.value + r.layer("diffusion").min_spacing.value
    x = 0
    for m in variants:
        tap = (ntap if m.cell.name.startswith("pfet") else ptap)(r, max(m.w, 415) / 1000)
        tap_x = x - space - tap.tap[2] - r["implant_enc"] - r["tap_implant_enc"]
        d.place(m.cell, x, 0)
        d.place(tap.cell, tap_x, 0)
        if m.cell.name.startswith("pfet"):   # one nwell over both: the box around theirs
            boxes = [_box(m.cell, r.layer("nwell").gds, x), _box(tap.cell, r.layer("nwell").gds, tap_x)]
            d.rect("nwell", (min(b[0] for b in boxes), min(b[1] for b in boxes),
                             max(b[2] for b in boxes), max(b[3] for b in boxes)))
        x += m.diff[2] + r.snap(gap)
    return d.cell


def _box(cell: gdstk.Cell, gds: tuple[int, int], dx: int) -> tuple[int, int, int, int]:
    """Bounding box (dbu) of one layer of a cell placed dx to the right."""
    pts = [p for poly in cell.get_polygons(layer=gds[0], datatype=gds[1]) for p in poly.points]
    xs, ys = [round(x * 1000) for x, _ in pts], [round(y * 1000) for _, y in pts]
    return min(xs) + dx, min(ys), max(xs) + dx, max(ys)
