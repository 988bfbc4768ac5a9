"""Guard rings: names, geometry, refusals, and a ring cut open caught by the closed-ring check (the
PCell grid, test_pcell_grid.py, signs off every ring and devices inside them in both DRC decks and
checks each ring closed)."""
import math
import re

import gdstk
import pytest

from polysentry import GuardRing, PCellError, Rules, guard_ring
from polysentry.cells import RULES_FILE
from polysentry.pcells import write_gds
from polysentry.signoff.rings import ring_problem

R = Rules.load(RULES_FILE)
TAP = R.layer("tap").gds


def inner_um(ring: GuardRing) -> tuple[float, ...]:
    return tuple(v * R.dbu for v in ring.inner)


def test_names_in_dbu():
    assert guard_ring(R).name == "guardring_ptap_w6000_h3000"
    assert guard_ring(R, met1=True).name == "guardring_ptap_w6000_h3000_m1"
    ring = guard_ring(R, inner=(1.0051, 2), kind="ntap", prefix="poly_sentry__")
    assert ring.name == "guardring_ntap_w1005_h2000"
    assert ring.cell.name == "poly_sentry__guardring_ntap_w1005_h2000"


@pytest.mark.parametrize("kind,met1", [("ptap", False), ("ntap", True)])
def test_geometry_and_terminal(kind, met1):
    ring = guard_ring(R, inner=(6.0, 3.0), kind=kind, met1=met1)
    assert ring.kind == kind
    assert ring.inner == (0, 0, 6000, 3000)
    assert ring.outer == (-230, -230, 6230, 3230)
    conductor = R.layer("met1" if met1 else "li1")
    assert len(ring.terminals["B"]) == 4
    pins = [p.bounding_box() for p in ring.cell.polygons if (p.layer, p.datatype) == conductor.pin]
    labels = [(lb.text, lb.origin) for lb in ring.cell.labels if (lb.layer, lb.texttype) == conductor.label]
    assert len(pins) == 1 and labels == [("B", (3.0, -0.115))]
    unlabelled = guard_ring(R, met1=met1, labels=False).cell
    assert not unlabelled.labels and not [p for p in unlabelled.polygons if (p.layer, p.datatype) == conductor.pin]


@pytest.mark.parametrize("side", range(4))
def test_a_ring_cut_open_is_caught(tmp_path, side):
    ring = guard_ring(R)
    x0, y0, x1, y1 = ring.terminals["B"][side]
    xm, ym = (x0 + x1) // 2, (y0 + y1) // 2
    cut = gdstk.rectangle(((xm - 300) * R.dbu, (ym - 300) * R.dbu), ((xm + 300) * R.dbu, (ym + 300) * R.dbu))
    cell = gdstk.Cell(ring.cell.name)
    cell.add(*[p for p in ring.cell.polygons if (p.layer, p.datatype) != TAP])
    taps = [p for p in ring.cell.polygons if (p.layer, p.datatype) == TAP]
    cell.add(*gdstk.boolean(taps, cut, "not", layer=TAP[0], datatype=TAP[1]))
    gds = write_gds(cell, tmp_path / "cut.gds")
    assert ring_problem(gds, cell.name, TAP, inner_um(ring)) == "the tap has 0 holes, not one (a ring cut open has none)"


@pytest.mark.parametrize("kind,implant", [("ptap", "psdm spacing across the opening, psd.2"),
                                          ("ntap", "nsdm spacing across the opening, nsd.2")])
def test_minimum_inner_side(kind, implant):
    # The implant ring (psd.5b around the tap) must keep its spacing across the opening.
    assert guard_ring(R, inner=(0.63, 0.63), kind=kind, met1=True).inner == (0, 0, 630, 630)
    with pytest.raises(PCellError, match=re.escape(f"inner width 625 is below the minimum 630 ({implant})")):
        guard_ring(R, inner=(0.625, 3.0), kind=kind)
    with pytest.raises(PCellError, match=re.escape(f"inner height 625 is below the minimum 630 ({implant})")):
        guard_ring(R, inner=(3.0, 0.625), kind=kind, met1=True)


@pytest.mark.parametrize("inner,kind,message", [
    ((6.0,), "ptap", "inner (6.0,) is not a pair of numbers (width, height)"),
    ("6.0x3.0", "ptap", "inner '6.0x3.0' is not a pair of numbers (width, height)"),
    (6.0, "ptap", "inner 6.0 is not a pair of numbers (width, height)"),
    ((6.0, 3.0, 1.0), "ptap", "inner (6.0, 3.0, 1.0) is not a pair of numbers (width, height)"),
    (("wide", 3.0), "ptap", "inner width 'wide' is not a number"),
    ((math.nan, 3.0), "ptap", "inner width nan is not a finite number"),
    ((6.0, math.inf), "ntap", "inner height inf is not a finite number"),
    ((-6.0, 3.0), "ptap", "inner width -6000 is below the minimum 630 (psdm spacing across the opening, psd.2)"),
    ((0, 3.0), "ntap", "inner width 0 is below the minimum 630 (nsdm spacing across the opening, nsd.2)"),
    ((1000.005, 3.0), "ptap", "inner width 1000005 is above the maximum 1000000 (the size limit of one variant)"),
    ((6.0, 3.0), "pwell", "kind 'pwell' is not one of ptap, ntap"),
])
def test_refusals(inner, kind, message):
    with pytest.raises(PCellError, match=re.escape(message)):
        guard_ring(R, inner=inner, kind=kind)
