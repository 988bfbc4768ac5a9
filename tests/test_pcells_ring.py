"""Guard rings: names, geometry, refusals; every variant and a device inside each kind of ring clean in
Magic drc(full) and the KLayout deck (one GDS, one run of each tool); the closed-ring check passes on
every ring and fails on a ring cut open."""
import math
import re

import gdstk
import pytest

from polysentry import GuardRing, PCellError, Rules, guard_ring, nfet, pfet
from polysentry.cells import RULES_FILE
from polysentry.pcells import write_gds
from polysentry.pcells.draw import Drawing
from polysentry.signoff import klayout, magic
from polysentry.signoff.rings import ring_problem

R = Rules.load(RULES_FILE)
TAP = R.layer("tap").gds
INNERS = ((0.63, 0.63), (6.0, 3.0), (1.005, 4.37))
VARIANTS = [(inner, kind, met1) for inner in INNERS for kind in ("ptap", "ntap") for met1 in (False, True)]
GAP = 5_000        # dbu between the variants placed in the one test layout
DEVICE_MARGIN = 500  # dbu from a device's bounding box to the ring around it


def inner_um(ring: GuardRing) -> tuple[float, ...]:
    return tuple(v * R.dbu for v in ring.inner)


def device_in_ring(device, kind: str, met1: bool) -> tuple[Drawing, GuardRing]:
    """A device placed inside a ring as a user would: the ring sized to the device's bounding box."""
    (x0, y0), (x1, y1) = device.cell.bounding_box()
    w, h = R.snap(x1 - x0) + 2 * DEVICE_MARGIN, R.snap(y1 - y0) + 2 * DEVICE_MARGIN
    ring = guard_ring(R, inner=(w * R.dbu, h * R.dbu), kind=kind, met1=met1)
    d = Drawing(R, f"{device.name}_in_{ring.name}")
    d.place(ring.cell)
    d.place(device.cell, DEVICE_MARGIN - R.snap(x0), DEVICE_MARGIN - R.snap(y0))
    return d, ring


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    """Every variant and both devices in rings, side by side in one GDS (and a flat copy), with each
tool's verdict."""
    rings = [guard_ring(R, inner=inner, kind=kind, met1=met1) for inner, kind, met1 in VARIANTS]
    nfet_ring = device_in_ring(nfet(R, w=1.0, l=0.15, nf=2), "ptap", False)
    pfet_ring = device_in_ring(pfet(R, w=1.0, l=0.15, nf=2), "ntap", True)
    top = Drawing(R, "guard_ring_variants")
    x = 0
    for cell, outer in [(g.cell, g.outer) for g in rings] + [(d.cell, g.outer) for d, g in (nfet_ring, pfet_ring)]:
        top.place(cell, x - outer[0], 0)
        x += outer[2] - outer[0] + GAP
    run = tmp_path_factory.mktemp("rings")
    gds = write_gds(top.cell, run / "rings.gds")
    # The tools check a flat copy: on a top cell placing a faulty nfet and a faulty pfet, Magic's
    # hierarchical listing gave the pfet's faults twice (once at its own origin) and left out the
    # nfet's and the top cell's; flat, it gave them all.
    flat = top.cell.copy(top.cell.name + "_flat").flatten()
    flat_gds = write_gds(flat, run / "rings_flat.gds")
    return {"gds": gds, "rings": rings + [nfet_ring[1], pfet_ring[1]],
            "magic": magic.drc(flat_gds, flat.name, run / "magic"),
            "klayout": klayout.drc(flat_gds, flat.name, run / "klayout")}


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


@pytest.mark.parametrize("inner,kind,met1", VARIANTS)
def test_every_variant_is_a_closed_ring(layout, inner, kind, met1):
    ring = guard_ring(R, inner=inner, kind=kind, met1=met1)
    assert ring_problem(layout["gds"], ring.cell.name, TAP, inner_um(ring)) is None


def test_rings_around_devices_are_closed(layout):
    for ring in layout["rings"][-2:]:
        assert ring_problem(layout["gds"], ring.cell.name, TAP, inner_um(ring)) is None


def test_magic_drc_full_is_clean(layout):
    assert layout["magic"] == []


def test_klayout_deck_is_clean(layout):
    assert layout["klayout"] == []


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
