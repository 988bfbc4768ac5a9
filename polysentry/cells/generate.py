"""A described logic cell, from its schematic and description to layout: place, route, draw on the
spec's row, and check the drawn geometry before anyone else sees it."""
from __future__ import annotations

import gdstk

from ..pcells.draw import Drawing
from ..rules import Rules
from .description import CellDescription
from .place import Placement, Placer, _npc_hull
from .route import Grid, Router
from .row import Row
from .shapes import LayoutError, Rect, Shape

ROLES = {"diff_n": "diffusion", "diff_p": "diffusion", "poly": "poly", "licon_diff": "diff_contact",
         "licon_poly": "poly_contact", "li1": "li1", "mcon": "mcon", "met1": "met1", "npc": "npc"}
RAILS = ("VGND", "VPWR")


def build(r: Rules, row: Row, desc: CellDescription) -> Drawing:
    placer = Placer(r, row, desc)
    placement = placer.place()
    width = placement.width
    pins = {pin: row.pin_point(*at) for pin, at in desc.pins.items()}
    for pin, (x, y) in pins.items():
        if not (0 < x < width and y in row.tracks):
            raise LayoutError(f"pin {pin} at ({x / 1000:.3f}, {y / 1000:.3f}) um is outside the cell "
                              f"({width / 1000:.3f} um wide) or off its routing tracks")
    wires = _route(r, row, desc, placement, pins)

    d = Drawing(r, desc.name)
    row.frame(d, width // row.site)
    for s in placement.shapes:
        if s.layer in ROLES and s.layer not in ("li1", "npc"):
            d.rect(ROLES[s.layer], s.rect)
    for s in _npc_hull(placement.shapes, r):
        if s.layer == "npc":
            d.rect("npc", s.rect)
    _implants(d, r, row, desc, placement)
    metal = _merge(r, placement, wires)
    _check(r, row, metal, width)
    for (layer, net), polygons in metal.items():
        for poly in polygons:
            d.polygon(layer, poly)
    half = r.layer("li1").min_width.value // 2
    for net, (x, y) in pins.items():
        # Magic makes a port of a label on a pin rectangle; the LEF pin is the li1 polygon under it.
        d.label("li1", net, (x - half, y - half, x + half, y + half), pin=True)
    for layer, rect in wires.get(None, []):
        d.rect(layer, rect)
    return d


def _route(r: Rules, row: Row, desc: CellDescription, placement: Placement,
           pins: dict[str, tuple[int, int]]) -> dict[str | None, list[tuple[str, Rect]]]:
    xs = sorted(set(placement.xs) | set(placement.sd_xs) | set(placement.pad_xs) | {x for x, _ in pins.values()})
    grid = Grid(r, xs, row.tracks, desc.met1_nets)
    fixed = [s for s in placement.shapes if s.layer == "li1"] + _rails(r, row, placement.width)
    terminals: dict[str, list[list[int]]] = {}
    for t in placement.terminals:
        if t.net in RAILS:
            continue
        nodes = [grid.node_id[("li1", i, k)] for i, x in enumerate(xs) for k, y in enumerate(row.tracks)
                 if any(rx0 <= x <= rx1 and ry0 <= y <= ry1 for rx0, ry0, rx1, ry1 in t.li1)]
        if not nodes:
            raise LayoutError(f"a terminal of {t.net} at {t.li1} reaches no routing track")
        terminals.setdefault(t.net, []).append(nodes)
    for pin, (x, y) in pins.items():
        terminals.setdefault(pin, []).append([grid.node_id[("li1", xs.index(x), row.tracks.index(y))]])
    single = [net for net, ts in terminals.items() if len(ts) < 2]
    if single:
        raise LayoutError(f"nets with a single terminal (nothing to connect): {single}")
    router = Router(grid, fixed, terminals)
    for pin, (x, y) in pins.items():
        if not router.allowed(grid.node_id[("li1", xs.index(x), row.tracks.index(y))], pin):
            free = [[i, t] for i in range((placement.width - row.pin_x[0]) // row.pin_x[1] + 1)
                    for t in range(row.height // row.pin_y[1]) if row.pin_point(i, t)[1] in row.tracks
                    and _free(router, grid, row, pin, *row.pin_point(i, t))]
            raise LayoutError(f"pin {pin} at {list(desc.pins[pin])} of the pin grid sits too near another net's "
                              f"contact; free points: {free}")
    used = router.route()
    wires: dict[str | None, list[tuple[str, Rect]]] = {}
    for net, elements in used.items():
        for e in elements:
            for layer, rect in grid.elements[e].shapes:
                if layer == "mcon":
                    wires.setdefault(None, []).append((layer, rect))   # cuts are drawn as they are
                else:
                    wires.setdefault(net, []).append((layer, rect))
    return wires


def _free(router: Router, grid: Grid, row: Row, net: str, x: int, y: int) -> bool:
    """Is a pin-grid point clear of every other net's li1 (as a node of the grid would be)?"""
    half = grid.half["li1"]
    node = (x - half, y - half, x + half, y + half)
    return not any(sep < grid.space["li1"] for sep in router.distances(node, net))


def _rails(r: Rules, row: Row, width: int) -> list[Shape]:
    """The rails the frame draws, as shapes the router keeps clear of."""
    shapes = []
    mcon = r.layer("mcon").min_width.value
    for net, y in (("VGND", 0), ("VPWR", row.height)):
        shapes.append(Shape("li1", (0, y - row.li_rail_half, width, y + row.li_rail_half), net))
        shapes.append(Shape("met1", (0, y - row.rail_half, width, y + row.rail_half), net))
        for i in range(width // row.site):
            x = i * row.site + (row.site - mcon) // 2
            shapes.append(Shape("mcon", (x, y - mcon // 2, x + mcon, y + mcon // 2), net))
    return shapes


def _implants(d: Drawing, r: Rules, row: Row, desc: CellDescription, placement: Placement) -> None:
    """Implant and threshold bands edge to edge, the P band notched over high poly contacts."""
    width = placement.width
    models = {dev.model for dev in desc.schematic.devices.values()}
    markers = {dev.markers for dev in r.devices.values() if dev.model in models and dev.polarity == "p"}
    if len(markers) > 1:
        raise LayoutError(f"{desc.name}: P devices of different threshold markers {sorted(markers)} in one row")
    row.band(d, "nimplant", width)
    y0, y1 = row.bands["pimplant"]
    x = 0
    for nx0, _, nx1, ny1 in placement.psdm_notches:
        d.rect("pimplant", (x, y0, nx0, y1))
        d.rect("pimplant", (nx0, ny1, nx1, y1))
        x = nx1
    d.rect("pimplant", (x, y0, width, y1))
    for marker in next(iter(markers), ()):
        row.band(d, marker, width)


def _merge(r: Rules, placement: Placement, wires) -> dict[tuple[str, str], list[list[tuple[int, int]]]]:
    """Each net's li1 and met1, merged and closed: gaps and notches narrower than the layer's
    spacing between a net's own shapes are filled (they would break the rule, net or no net)."""
    rects: dict[tuple[str, str], list[Rect]] = {}
    for s in placement.shapes:
        if s.layer == "li1":
            rects.setdefault(("li1", s.net), []).append(s.rect)
    for net, items in wires.items():
        if net is None:
            continue
        for layer, rect in items:
            rects.setdefault((layer, net), []).append(rect)
    merged = {}
    for (layer, net), rs in rects.items():
        half = r.layer(layer).min_spacing.value / 2
        polys = gdstk.boolean([gdstk.rectangle(rc[:2], rc[2:]) for rc in rs], [], "or")
        closed = gdstk.offset(gdstk.offset(polys, half, join="miter"), -half, join="miter")
        merged[(layer, net)] = [[(round(x), round(y)) for x, y in p.points] for p in closed]
    return merged


def _check(r: Rules, row: Row, metal, width: int) -> None:
    """Spacing between nets (euclidean) and minimum area on li1 and met1, rails included."""
    rails = {("li1", net): [gdstk.rectangle((0, y - row.li_rail_half), (width, y + row.li_rail_half))]
             for net, y in (("VGND", 0), ("VPWR", row.height))}
    rails |= {("met1", net): [gdstk.rectangle((0, y - row.rail_half), (width, y + row.rail_half))]
              for net, y in (("VGND", 0), ("VPWR", row.height))}
    polys = {key: [gdstk.Polygon(p) for p in pts] for key, pts in metal.items()}
    for key, extra in rails.items():
        polys[key] = gdstk.boolean(polys.get(key, []) + extra, [], "or")
    problems = []
    for layer in ("li1", "met1"):
        space = r.layer(layer).min_spacing.value
        nets = sorted(net for lay, net in polys if lay == layer)
        grown = {net: gdstk.offset(polys[(layer, net)], space / 2 - 0.5, join="round", tolerance=0.5) for net in nets}
        for i, a in enumerate(nets):
            for b in nets[i + 1:]:
                hit = gdstk.boolean(grown[a], grown[b], "and")
                if hit:
                    (x0, y0), _ = hit[0].bounding_box()
                    problems.append(f"{layer}: {a} and {b} closer than {space / 1000:g} um near "
                                    f"({x0 / 1000:.3f}, {y0 / 1000:.3f})")
        area = r.layer(layer).min_area
        for net in nets:
            if (layer, net) in rails:
                continue
            for p in polys[(layer, net)]:
                if p.area() * 1e-6 < area - 1e-9:
                    (x0, y0), _ = p.bounding_box()
                    problems.append(f"{layer}: a piece of {net} near ({x0 / 1000:.3f}, {y0 / 1000:.3f}) has "
                                    f"{p.area() * 1e-6:.4f} um2 < {area} ({r.layer(layer).min_area_rule})")
    if problems:
        raise LayoutError("the routed cell breaks rules:\n  " + "\n  ".join(problems))
