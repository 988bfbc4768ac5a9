"""DRC sign-off: Magic drc(full) and the kit's KLayout deck report zero on each logic cell between
taps, on a flipped abutment array, meeting a copy of itself corner to corner across rows, and
between kit cells (the PCells are signed off in test_pcell_grid.py); one grid step past a rule,
each kind (spacing, width, enclosure) is caught."""
from __future__ import annotations

import pytest

from conftest import edit_copy, shape
from polysentry.signoff import klayout, magic, steps
from polysentry.signoff.layouts import tapped

LI1, POLY, LICON = (67, 20), (66, 20), (66, 44)
STEP = 0.005


def layouts(build):
    return {layout.name: layout for layout in steps.check_layouts(build)}


def _check_layouts() -> list[tuple[str, str]]:
    """(cell short name, layout name) of every check layout: each is tested on its own."""
    names = steps.cell_names()
    found = []
    for short in steps.logic_cells():
        base = names[short]
        found += [(short, f"{base}_array_1x1"), (short, f"{base}_array_3x2"), (short, f"{base}_corner"),
                  (short, f"{base}_beside_kit")]
    return found


CHECKS = _check_layouts()


@pytest.mark.parametrize("tool", [magic, klayout], ids=["magic", "klayout"])
@pytest.mark.parametrize("short,layout", [pytest.param(s, l, id=l) for s, l in CHECKS])
def test_clean(build, tmp_path, tool, short, layout):
    found = layouts(build)[layout]
    assert tool.drc(found.gds, found.name, tmp_path) == []


def test_every_check_layout_is_tested(build):
    assert {name for _, name in CHECKS} == set(layouts(build))


def _strip_toward_output(cell):
    """inv_1's VGND strip moved right until it is one grid step under li.3 from Y's N strip."""
    vgnd = shape(cell, LI1, lambda x0, y0, x1, y1: y0 == 0.0 and y1 < 1.0 and x1 - x0 < 0.2)
    y_strip = min(p.bounding_box()[0][0] for p in cell.polygons if (p.layer, p.datatype) == LI1
                  and p.bounding_box()[0][0] > vgnd.bounding_box()[1][0] and p.bounding_box()[0][1] < 0.6)
    vgnd.translate(y_strip - 0.17 + STEP - vgnd.bounding_box()[1][0], 0)


def _gate_narrow(cell):
    """The nfet's gate one grid step narrower than poly.1a."""
    g = shape(cell, POLY, lambda x0, y0, x1, y1: abs(x1 - x0 - 0.15) < 1e-6 and y0 == 0.235)
    g.scale(0.145 / 0.15, 1, center=g.bounding_box()[0])


def _pad_short(cell):
    """The gate contact's poly pad one grid step short of licon.8 on its left."""
    pad = shape(cell, POLY, lambda x0, y0, x1, y1: abs(x1 - x0 - 0.27) < 1e-6)
    (x0, y0), (x1, y1) = pad.bounding_box()
    cell.remove(pad)
    cell.add(type(pad)([(x0 + STEP, y0), (x1, y0), (x1, y1), (x0 + STEP, y1)], layer=pad.layer, datatype=pad.datatype))


DAMAGES = {
    "li1 spacing": ("poly_sentry__inv_1", _strip_toward_output, ("li.3",), ("li.3",)),
    "poly width": ("poly_sentry__inv_1", _gate_narrow, ("poly.1a",), ("poly.1a",)),
    "licon enclosure": ("poly_sentry__inv_1", _pad_short, ("licon.8",), ()),
}


@pytest.mark.parametrize("damage", DAMAGES)
def test_one_grid_step_past_a_rule_is_caught(build, tmp_path, damage):
    cell, edit, magic_rules, klayout_rules = DAMAGES[damage]
    clean = layouts(build)["poly_sentry__inv_1_array_1x1"]
    bad = edit_copy(clean.gds, tmp_path / "damaged.gds", cell, edit)
    magic_found = {v.rule for v in magic.drc(bad, clean.name, tmp_path / "magic")}
    assert set(magic_rules) <= magic_found, magic_found
    if klayout_rules:
        klayout_found = {v.rule for v in klayout.drc(bad, clean.name, tmp_path / "klayout")}
        assert set(klayout_rules) <= klayout_found, klayout_found


@pytest.mark.parametrize("over,taps", [(0.0, 2), (0.01, 3)], ids=["at the limit", "just past it"])
def test_a_row_gets_a_tap_where_its_cells_would_run_past_twice_the_tap_distance(over, taps) -> None:
    """Two cells between taps that together run twice the spec's tap distance abut; 0.01 um
    wider, a tap comes between them, as a block's tapcell would put one."""
    tap, cell = (object(), 0.46), (object(), steps.spec().tap_distance + over / 2)
    row = tapped([tap, cell, cell, tap], tap)
    assert sum(1 for c, _ in row if c is tap[0]) == taps
