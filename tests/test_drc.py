"""DRC sign-off: Magic drc(full) and the kit's KLayout deck report zero on each logic cell between
taps, on a flipped abutment array, and on the PCell variants; one grid step past a rule, each
kind (spacing, width, enclosure) is caught."""
from __future__ import annotations

import pytest

from conftest import edit_copy, shape
from polysentry.signoff import klayout, magic, steps

LI1, POLY, LICON = (67, 20), (66, 20), (66, 44)
STEP = 0.005


def layouts(build):
    return {layout.name: layout for layout in steps.check_layouts(build)}


@pytest.mark.parametrize("tool", [magic, klayout], ids=["magic", "klayout"])
@pytest.mark.parametrize("layout", ["poly_sentry__inv_1_array_1x1", "poly_sentry__inv_1_array_3x2",
                                    "inv_1_pcells", "pcell_sweep"])
def test_clean(build, tmp_path, tool, layout):
    found = layouts(build)[layout]
    assert tool.drc(found.gds, found.name, tmp_path) == []


def _y_strip_left(cell):
    """inv_1's output strip moves one grid step toward the input pad: li1 spacing 0.165 < 0.17."""
    y = shape(cell, LI1, lambda x0, y0, x1, y1: y1 - y0 > 1.5 and x0 > 0.6)
    y.translate(-STEP, 0)


def _gate_narrow(cell):
    """The nfet's gate finger one grid step narrower than poly.1a."""
    g = shape(cell, POLY, lambda x0, y0, x1, y1: abs(x1 - x0 - 0.15) < 1e-6)
    g.scale(0.145 / 0.15, 1, center=g.bounding_box()[0])


def _pad_short(cell):
    """The gate contact's poly pad one grid step short of licon.8 on its left."""
    pad = shape(cell, POLY, lambda x0, y0, x1, y1: x1 - x0 > 0.3)
    (x0, y0), (x1, y1) = pad.bounding_box()
    cell.remove(pad)
    cell.add(type(pad)([(x0 + STEP, y0), (x1, y0), (x1, y1), (x0 + STEP, y1)], layer=pad.layer, datatype=pad.datatype))


DAMAGES = {
    "li1 spacing": ("poly_sentry__inv_1", _y_strip_left, ("li.3",), ("li.3",)),
    "poly width": (steps.inverter_variants(steps.Rules.load(steps.RULES_FILE))[0].name, _gate_narrow, ("poly.1a",), ("poly.1a",)),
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
