"""Layouts that sign-off checks: a cell between our tap cells, an abutment array of rows that flip
and share rails, a cell meeting its copy corner to corner, a cell between kit cells. Magic's
full DRC needs the taps (a lone cell shows nwell.4 / LU faults)."""
from __future__ import annotations

import functools

import gdstk

from .. import spec as spec_mod
from ..cells import cell_width, draw_cell
from ..views.lef import read_lef
from .kit import hd_gds, hd_lef


def rows_of(name: str, rows: list[list[tuple[gdstk.Cell, float]]]) -> gdstk.Cell:
    """Rows of (cell, width) left to right, each row on the one below it, odd rows mirrored about
    their bottom edge so that neighbouring rows share a rail, as a placer lays them."""
    height = spec_mod.load().row["height"]
    top = gdstk.Cell(name)
    for j, row in enumerate(rows):
        flip = j % 2 == 1
        x, y = 0.0, (j + 1) * height if flip else j * height
        for cell, width in row:
            top.add(gdstk.Reference(cell, (round(x, 3), round(y, 3)), x_reflection=flip))
            x += width
    return top


@functools.cache
def _drawn(short: str) -> gdstk.Cell:
    """Each cell drawn once a process: the generator takes tens of seconds on a flop."""
    return draw_cell(short)


def _ours(*shorts: str) -> dict[str, tuple[gdstk.Cell, float]]:
    return {s: (_drawn(s), cell_width(_drawn(s))) for s in shorts}


def tapped(row: list[tuple[gdstk.Cell, float]], tap: tuple[gdstk.Cell, float]) -> list[tuple[gdstk.Cell, float]]:
    """The row (which starts and ends with a tap) with a tap put in wherever the cells since the
    last one would otherwise run longer than twice the spec's tap distance, as a block's tapcell
    spaces its taps: a cell that wide needs taps beside it in any block."""
    run, out, since = 2 * spec_mod.load().tap_distance, [], 0.0
    for cell, width in row:
        if cell is tap[0]:
            since = 0.0
        elif since + width > run:
            out.append(tap)
            since = width
        else:
            since += width
        out.append((cell, width))
    return out


def abutment_array(short: str, columns: int = 2, rows: int = 2) -> gdstk.Cell:
    """rows x (tap, cell * columns, tap), taps put in as tapped() says. rows=1, columns=1 is the
    cell between taps."""
    spec = spec_mod.load()
    c = _ours(spec.tap, short)
    return rows_of(f"{spec.cell_name(short)}_array_{columns}x{rows}",
                   [tapped([c[spec.tap]] + [c[short]] * columns + [c[spec.tap]], c[spec.tap]) for _ in range(rows)])


def corner_pair(short: str) -> gdstk.Cell:
    """Two copies of the cell in neighbouring (mirrored) rows meeting corner to corner, with taps
    around them: where a band that stops short of the cell edge would break a rule."""
    spec = spec_mod.load()
    c = _ours(spec.tap, short)
    taps_before = round(c[short][1] / c[spec.tap][1]) + 1
    return rows_of(f"{spec.cell_name(short)}_corner",
                   [[c[spec.tap], c[short], c[spec.tap], c[spec.tap]],
                    [c[spec.tap]] * taps_before + [c[short], c[spec.tap]]])


def beside_kit(short: str, left: str, right: str) -> gdstk.Cell:
    """tap, a kit cell, the cell, another kit cell, tap (taps put in as tapped() says): the kit's
    cells read from the kit."""
    spec = spec_mod.load()
    c = _ours(spec.tap, short)
    library = gdstk.read_gds(str(hd_gds()))
    sizes = read_lef(hd_lef())
    kit = {name: (next(k for k in library.cells if k.name == name), sizes[name].width / 1000)
           for name in (left, right)}
    return rows_of(f"{spec.cell_name(short)}_beside_kit",
                   [tapped([c[spec.tap], kit[left], c[short], kit[right], c[spec.tap]], c[spec.tap])])
