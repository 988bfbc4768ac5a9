"""The cell generator's own checks and its input: a description that disagrees with its schematic
is refused by name, with no cell written; the generator's spacing, width and area checks hold at
their limit and fail one grid step past it; a neck between a net's rectangles is filled."""
from __future__ import annotations

import dataclasses
import os
import re
import shutil
import subprocess
import sys

import gdstk
import pytest

from conftest import edit_copy
from polysentry import spec as spec_mod
from polysentry.cells import CELLS, DESCRIPTIONS, RULES_FILE, SCHEMATICS, build_cell, description, generate, tap_1, unprefixed
from polysentry.cells.description import DescriptionError
from polysentry.cells.row import Row
from polysentry.cells.shapes import LayoutError
from polysentry.rules import Rules
from polysentry.signoff import steps

RULES = Rules.load(RULES_FILE)
SPEC = spec_mod.load()
ROW = Row(RULES, SPEC.row)
TAP = SPEC.cell_name(SPEC.tap)
SHORT, NAME = "dffr_1", "poly_sentry__dffr_1"
GRID = RULES.grid


def _load(tmp_path, edit):
    """The dffr_1 description, edited as text, loaded against its schematic."""
    text = (DESCRIPTIONS / f"{SHORT}.toml").read_text()
    changed = edit(text)
    assert changed != text, "the edit found nothing to change"
    path = tmp_path / f"{SHORT}.toml"
    path.write_text(changed)
    return description.load(path, SHORT, NAME, SCHEMATICS / f"{NAME}.spice")


def test_the_description_loads(tmp_path):
    d = _load(tmp_path, lambda t: t + "\n")
    assert d.logic.kind == "seq" and len(d.columns) > 0


BAD = {
    "device missing": (lambda t: t.replace('"XQP/XQN"', '"XQP/-"'), r"missing \['XQN'\]"),
    "device twice": (lambda t: t.replace('"XQP/XQN"', '"XQP/XQN", "-/XQN"'), r"twice \['XQN'\]"),
    "unknown device": (lambda t: t.replace('"XQP/XQN"', '"XQP/XQN", "-/XZZ"'), r"unknown \['XZZ'\]"),
    "wrong row": (lambda t: t.replace('"XQP/XQN"', '"XQN/XQP"'), r"XQN .*is not a pfet"),
    "break at the end": (lambda t: t.replace('"XQP/XQN"', '"XQP/XQN", "|"'), "a break must stand"),
    "unknown met1 net": (lambda t: t.replace('"Q"]', '"Q", "nowhere"]'), r"layout.met1 .*nowhere"),
    "pin missing": (lambda t: re.sub(r"D = \[\d+, \d+\], ", "", t), "exactly the signal pins"),
    "pin off the grid": (lambda t: re.sub(r"D = \[\d+, \d+\]", "D = [-1, 3]", t), r"pins.D is not \[column, track\]"),
    "logic without a port": (lambda t: t.replace('"RESET_B"]', '"RESET_B", "SET_B"]'), "are not the ports"),
}


@pytest.mark.parametrize("case", BAD)
def test_a_bad_description_is_refused_by_name(tmp_path, case):
    edit, message = BAD[case]
    with pytest.raises(DescriptionError, match=message):
        _load(tmp_path, edit)


def test_a_bad_description_writes_no_cell(tmp_path):
    """Through the command line, on a copy of the project: a non-zero exit, the fault named on
    stderr, and no build folder."""
    for folder in ("polysentry", "cells", "schematics", "rules", "spec"):
        shutil.copytree(spec_mod.ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    toml = tmp_path / "cells" / f"{SHORT}.toml"
    toml.write_text(toml.read_text().replace('"XQP/XQN"', '"XQP/-"'))
    run = subprocess.run([sys.executable, "-m", "polysentry.cli", "cell", "inv_1"], cwd=tmp_path,
                         env={**os.environ, "PYTHONPATH": str(tmp_path)}, capture_output=True, text=True)
    assert run.returncode == 2, run.stderr
    assert run.stderr.startswith("error: ") and "missing ['XQN']" in run.stderr, run.stderr
    assert not (tmp_path / "build").exists()


def _merged(rects):
    return [[(int(x), int(y)) for x, y in p.points]
            for p in gdstk.boolean([gdstk.rectangle(r[:2], r[2:]) for r in rects], [], "or")]


def _check(metal):
    """The generator's final check on each net's rectangles, merged as the generator merges."""
    generate._check(RULES, ROW, {key: _merged(rects) for key, rects in metal.items()}, 10_000)


LI1 = RULES.layer("li1")
MET1 = RULES.layer("met1")


@pytest.mark.parametrize("layer", [LI1, MET1], ids=["li1", "met1"])
@pytest.mark.parametrize("past", [0, GRID], ids=["at the limit", "one step past"])
def test_spacing_between_nets(layer, past):
    space = layer.min_spacing.value
    a = (1000, 800, 1400, 1600)
    b = (a[2] + space - past, 800, a[2] + space - past + 400, 1600)
    metal = {(layer.name, "a"): [a], (layer.name, "b"): [b]}
    if past:
        with pytest.raises(LayoutError, match=f"{layer.name}: a and b closer than"):
            _check(metal)
    else:
        _check(metal)


def _corner_pair(w: int, ox: int, oy: int) -> list:
    """Two w-wide rectangles meeting corner to corner, overlapping by ox by oy: the neck between
    their inner corners is hypot(ox, oy)."""
    a = (1000, 800, 1000 + w, 800 + 3 * w)
    b = (a[2] - ox, a[3] - oy, a[2] - ox + 3 * w, a[3] - oy + w)
    return [a, b]


# (overlap at the limit, one grid step less) for each layer: li.1 0.17 (125 x 120 is 173.3 nm,
# 120 x 120 is 169.7), m1.1 0.14 (100 x 100 is 141.4, 95 x 100 is 137.9)
NECKS = {"li1": ((125, 120), (120, 120)), "met1": ((100, 100), (95, 100))}


@pytest.mark.parametrize("layer", [LI1, MET1], ids=["li1", "met1"])
@pytest.mark.parametrize("past", [False, True], ids=["at the limit", "one step past"])
def test_a_neck_between_corners(layer, past):
    overlap = NECKS[layer.name][past]
    rects = _corner_pair(layer.min_width.value, *overlap)
    if past:
        with pytest.raises(LayoutError, match=f"{layer.name}: n narrower than .*{layer.min_width.rule}"):
            _check({(layer.name, "n"): rects})
    else:
        _check({(layer.name, "n"): rects})


def test_a_step_is_no_neck():
    """Inner corners looking the same way (a staircase) are no width problem, however close."""
    steps = [(7485, 1245, 7775, 1475), (7520, 1460, 7700, 1600), (7520, 1600, 7660, 1770)]
    _check({("met1", "n"): steps})


def test_the_generator_fills_a_neck():
    class NoDevices:
        shapes = []
    rects = _corner_pair(LI1.min_width.value, *NECKS["li1"][True])
    metal = generate._merge(RULES, NoDevices, {"n": [("li1", r) for r in rects]})
    assert not any(generate._necks(p, LI1.min_width.value) for p in metal[("li1", "n")])
    generate._check(RULES, ROW, metal, 10_000)


@pytest.mark.parametrize("past", [0, GRID], ids=["at the limit", "one step past"])
def test_minimum_area(past):
    w = LI1.min_width.value
    length = -(-int(LI1.min_area * 1e6) // w)
    length += -length % GRID
    rect = (1000, 800, 1000 + w, 800 + length - past)
    if past:
        with pytest.raises(LayoutError, match=f"li1: a piece of n .* < {LI1.min_area}"):
            _check({("li1", "n"): [rect]})
    else:
        _check({("li1", "n"): [rect]})


# --- structure names: every one carries the library's prefix -----------------------------------

@pytest.mark.parametrize("short", SPEC.cells)
def test_every_structure_of_a_built_cell_carries_the_prefix(build, short):
    gds = steps.cells(build) / f"{SPEC.cell_name(short)}.gds"
    assert unprefixed(gdstk.read_rawcells(str(gds)), SPEC.prefix) == []


@pytest.mark.parametrize("short", SPEC.cells)
def test_no_pcell_label_reaches_a_cell(build, short):
    """Every text in a cell, over its hierarchy, names one of its pins: a PCell's own S, D, G or B
    would name a net of the flattened cell (Magic's "S,VGND")."""
    gds = steps.cells(build) / f"{SPEC.cell_name(short)}.gds"
    top = next(c for c in gdstk.read_gds(str(gds)).cells if c.name == SPEC.cell_name(short))
    logic = CELLS[short].logic
    pins = {*logic.inputs, *logic.outputs, *logic.power_pins}
    assert {label.text for label in top.get_labels()} <= pins


@pytest.mark.parametrize("name", ["ptap_h510", SPEC.prefix[:-1] + "ptap_h510"], ids=["no prefix", "one character short"])
def test_a_gds_with_one_unprefixed_structure_is_caught(build, tmp_path, name):
    """A copy of the tap's GDS with one of its PCell variants renamed."""
    gds = steps.cells(build) / f"{TAP}.gds"
    variant = SPEC.prefix + "ptap_h510"
    assert variant in gdstk.read_rawcells(str(gds))
    damaged = edit_copy(gds, tmp_path / "damaged.gds", variant, lambda cell: setattr(cell, "name", name))
    assert unprefixed(gdstk.read_rawcells(str(damaged)), SPEC.prefix) == [name]


def test_a_cell_with_an_unprefixed_structure_is_not_written(tmp_path, monkeypatch):
    """The tap drawn with PCells of no prefix: the cells build refuses it and writes nothing."""
    unprefixed_tap = dataclasses.replace(CELLS[SPEC.tap], draw=lambda r, row: tap_1.build(r, row, TAP, ""))
    monkeypatch.setitem(CELLS, SPEC.tap, unprefixed_tap)
    with pytest.raises(LayoutError, match=f"ntap_h510, ptap_h510 do not start with the library's prefix {SPEC.prefix}"):
        build_cell(SPEC.tap, tmp_path)
    assert list(tmp_path.iterdir()) == []
