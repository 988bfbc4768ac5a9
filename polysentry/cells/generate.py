"""A described logic cell, from its schematic and description to layout: place, route, draw on the
spec's row, and check the drawn geometry before anyone else sees it."""
from __future__ import annotations

import math
from typing import Callable

import gdstk

from ..pcells.draw import Drawing
from ..pcells.via import via_stack
from ..rules import Rules
from .description import CellDescription
from .place import Placement, Placer, _npc_hull
from .route import Congested, Grid, Router
from .row import Row
from .shapes import LayoutError, Rect, Shape, separation

ROLES = {"diff_n": "diffusion", "diff_p": "diffusion", "poly": "poly", "licon_diff": "diff_contact",
         "licon_poly": "poly_contact", "li1": "li1", "mcon": "mcon", "met1": "met1", "npc": "npc"}
RAILS = ("VGND", "VPWR")
WIDEN_STEP = 40         # dbu a congested gap grows by before the router tries again
WIDEN_ROUNDS = 40


def build(r: Rules, row: Row, desc: CellDescription, draw_part: Callable[[str], Drawing] | None = None) -> Drawing:
    """The cell; one with parts needs draw_part, which draws another cell of ours by short name."""
    if desc.parts:
        if draw_part is None:
            raise LayoutError(f"{desc.name}: a cell with parts ({', '.join(desc.parts)}) needs them drawn")
        return _composed(r, row, desc, draw_part)
    placer = Placer(r, row, desc)
    placement = placer.place()
    requested = {pin: row.pin_point(*at) for pin, at in desc.pins.items()}
    # Where the nets do not fit, the gaps they collide in grow a little, until they do: first
    # without the pins (the description places them on the finished cell), then with them. Then
    # each grown gap gives back what the nets do not need.
    extra = [0] * (len(placement.xs) - 1)
    pins = {}
    for with_pins in (False, True):
        for _ in range(WIDEN_ROUNDS):
            try:
                pins = dict(requested) if with_pins else {}
                wires = _route(r, row, desc, placement, pins)
                break
            except Congested as jam:
                for j in {sum(1 for c in placement.xs[1:-1] if c <= x) for x in jam.xs}:
                    extra[j] += WIDEN_STEP
                placement = placer.widened(extra)
        else:
            raise LayoutError(f"{desc.name}: the nets still do not fit after widening {WIDEN_ROUNDS} times")
    for j in sorted(range(len(extra)), key=lambda j: -extra[j]):
        while extra[j] > 0:
            extra[j] -= WIDEN_STEP
            try:
                trial, trial_pins = placer.widened(extra), dict(requested)
                wires, placement, pins = _route(r, row, desc, trial, trial_pins), trial, trial_pins
            except Congested:
                extra[j] += WIDEN_STEP
                break
    width = placement.width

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
        d.nets.setdefault(net, {})[layer] = polygons
        for poly in polygons:
            d.polygon(layer, poly)
    half = r.layer("li1").min_width.value // 2
    for net, (x, y) in pins.items():
        # Magic makes a port of a label on a pin rectangle; the LEF pin is the li1 and the met1
        # polygon under its labels.
        d.label("li1", net, (x - half, y - half, x + half, y + half), pin=True)
        d.label("met1", net, row.pin_pad(x, y), pin=True)
    for layer, rect in wires.get(None, []):
        d.rect(layer, rect)
    return d


def _route(r: Rules, row: Row, desc: CellDescription, placement: Placement,
           pins: dict[str, tuple[int, int]]) -> dict[str | None, list[tuple[str, Rect]]]:
    # Vertical lines at the gate columns, the contact columns and the pin grid's columns ...
    pin_columns = range(row.pin_x[0], placement.width, row.pin_x[1])
    xs = sorted(set(placement.xs) | set(placement.sd_xs) | set(placement.pad_xs) | set(pin_columns))
    # and between them where there is room, and halfway between tracks: a wire may pass between
    # two obstacles that a coarser grid would not fit it between
    xs = sorted(set(xs) | {(a + b) // 2 // r.grid * r.grid for a, b in zip(xs, xs[1:])
                           if b - a >= 2 * r.layer("li1").min_width.value})
    ys = sorted(set(row.tracks) | {(a + b) // 2 for a, b in zip(row.tracks, row.tracks[1:])})
    grid = Grid(r, xs, ys, desc.met1_nets)
    fixed = [s for s in placement.shapes if s.layer == "li1"] + _rails(r, row, placement.width)
    terminals: dict[str, list[list[int]]] = {}
    for t in placement.terminals:
        if t.net in RAILS:
            continue
        nodes = [grid.node_id[("li1", i, k)] for i, x in enumerate(xs) for k, y in enumerate(ys)
                 if any(rx0 <= x <= rx1 and ry0 <= y <= ry1 for rx0, ry0, rx1, ry1 in t.li1)]
        if not nodes:
            raise LayoutError(f"a terminal of {t.net} at {t.li1} reaches no routing track")
        terminals.setdefault(t.net, []).append(nodes)
    probe = Router(grid, fixed, {})
    pads: list[Shape] = []
    for pin, at in pins.items():
        x, y = _pin_point(probe, grid, row, placement.width, pin, at, fixed + pads)
        terminals.setdefault(pin, []).append([grid.node_id[("li1", xs.index(x), ys.index(y))]])
        pins[pin] = (x, y)
        pads += _pin_metal(grid, row, pin, x, y)
    terminals = {net: ts for net, ts in terminals.items() if len(ts) > 1}   # one strip may join a net
    router = Router(grid, fixed + pads, terminals)
    used = router.route()
    wires: dict[str | None, list[tuple[str, Rect]]] = {}
    for s in pads:
        wires.setdefault(None if s.layer == "mcon" else s.net, []).append((s.layer, s.rect))
    for net, elements in used.items():
        for e in elements:
            for layer, rect in grid.elements[e].shapes:
                if layer == "mcon":
                    wires.setdefault(None, []).append((layer, rect))   # cuts are drawn as they are
                else:
                    wires.setdefault(net, []).append((layer, rect))
    return wires


def _pin_metal(grid: Grid, row: Row, pin: str, x: int, y: int) -> list[Shape]:
    """What a pin has on its point besides its li1: an mcon and the met1 pad (row.pin_pad) that a
    block's router lands its via on."""
    c = grid.r.layer("mcon").min_width.value // 2
    return [Shape("li1", grid.node_rect("li1", grid.xs.index(x), grid.ys.index(y)), pin),
            Shape("mcon", (x - c, y - c, x + c, y + c), pin), Shape("met1", row.pin_pad(x, y), pin)]


def _pin_point(probe: Router, grid: Grid, row: Row, width: int, pin: str, at: tuple[int, int],
               fixed: list[Shape]) -> tuple[int, int]:
    """The pin-grid point the description asks for, or, where another net's contact is too near
    it or the met1 over it (row.pin_pad) is not clear of the rails and the other pins' pads, the
    nearest one that is clear."""
    x0, y0 = at
    space = grid.space["met1"]
    points = [row.pin_point(i, t) for i in range((width - row.pin_x[0]) // row.pin_x[1] + 1)
              for t in range(row.height // row.pin_y[1] + 1)]
    points = [(x, y) for x, y in points if 0 < x < width and y in row.tracks]
    for x, y in sorted(points, key=lambda p: (abs(p[0] - x0) + abs(p[1] - y0), p)):
        pad = row.pin_pad(x, y)
        if (probe.allowed(grid.node_id[("li1", grid.xs.index(x), grid.ys.index(y))], pin)
                and all(separation(pad, s.rect) >= space for s in fixed if s.layer == "met1" and s.net != pin)):
            return x, y
    raise LayoutError(f"pin {pin}: no point of the pin grid in the cell is clear of other nets' contacts "
                      "with room for a via stack over it")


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
    band = gdstk.rectangle((0, y0), (width, y1))
    notches = [gdstk.rectangle(n[:2], n[2:]) for n in placement.psdm_notches]
    for poly in gdstk.boolean(band, notches, "not"):
        d.polygon("pimplant", [(round(x), round(y)) for x, y in poly.points])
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
    merged = {key: _closed(r, key[0], rs) for key, rs in rects.items()}
    # Where a net's rectangles meet corner to corner, the neck between two inner corners may be
    # narrower than the layer's width: the notch at one of the two corners is filled.
    for (layer, net), rs in rects.items():
        others = [q for (lay, n), ps in merged.items() if lay == layer and n != net for q in ps]
        for points in merged[(layer, net)]:
            for i, j in _necks(points, r.layer(layer).min_width.value):
                fill = _free(r, layer, [_notch(points, i), _notch(points, j)], others)
                if fill is not None:
                    rs.append(fill)
        merged[(layer, net)] = _closed(r, layer, rs)
    # A piece below the layer's minimum area (an mcon's landing, say) grows along the first
    # direction that keeps its spacing to every other net.
    for (layer, net), polys in merged.items():
        area = r.layer(layer).min_area * 1e6
        for poly in [p for p in polys if gdstk.Polygon(p).area() < area - 1e-6]:
            others = [q for (lay, n), ps in merged.items() if lay == layer and n != net for q in ps]
            grown = _grow(r, layer, poly, area, others)
            if grown is not None:
                rects[(layer, net)].append(grown)
        merged[(layer, net)] = _closed(r, layer, rects[(layer, net)])
    return merged


def _closed(r: Rules, layer: str, rects: list[Rect]) -> list[list[tuple[int, int]]]:
    half = r.layer(layer).min_spacing.value / 2
    polys = gdstk.boolean([gdstk.rectangle(rc[:2], rc[2:]) for rc in rects], [], "or")
    closed = gdstk.offset(gdstk.offset(polys, half, join="miter"), -half, join="miter")
    return [[(round(x), round(y)) for x, y in p.points] for p in closed]


def _inner_corners(points) -> list[tuple[int, tuple[int, int]]]:
    """(index, outward quadrant) of each inner corner of a rectilinear polygon: the quadrant,
    as the signs of x and y, that the corner looks into from outside the polygon."""
    n = len(points)
    area2 = sum(points[i - 1][0] * points[i][1] - points[i][0] * points[i - 1][1] for i in range(n))
    corners = []
    for i in range(n):
        d1 = (points[i][0] - points[i - 1][0], points[i][1] - points[i - 1][1])
        d2 = (points[(i + 1) % n][0] - points[i][0], points[(i + 1) % n][1] - points[i][1])
        turn = d1[0] * d2[1] - d1[1] * d2[0]
        if turn and (turn < 0) == (area2 > 0):     # turns against the polygon's orientation
            corners.append((i, tuple(_sign(b) - _sign(a) for a, b in zip(d1, d2))))
    return corners


def _sign(v: float) -> int:
    return int(v > 0) - int(v < 0)


def _necks(points, width: int) -> list[tuple[int, int]]:
    """Pairs of inner corners (vertex indices) facing each other across the polygon closer than
    `width`: the neck where two rectangles meet corner to corner, measured euclidean as the
    sign-off measures width."""
    corners = _inner_corners(points)
    found = []
    for k, (i, out_i) in enumerate(corners):
        for j, out_j in corners[k + 1:]:
            step = (points[j][0] - points[i][0], points[j][1] - points[i][1])
            facing = out_j == (-out_i[0], -out_i[1]) and all(s == 0 or _sign(s) == o for s, o in zip(step, out_j))
            if facing and math.hypot(*step) < width:
                found.append((i, j))
    return found


def _notch(points, i: int) -> Rect:
    """The rectangle outside inner corner i between its two edges: filled, the corner is gone."""
    xs = [points[k % len(points)][0] for k in (i - 1, i, i + 1)]
    ys = [points[k % len(points)][1] for k in (i - 1, i, i + 1)]
    return min(xs), min(ys), max(xs), max(ys)


def _free(r: Rules, layer: str, candidates: list[Rect], others) -> Rect | None:
    """The first candidate that keeps the layer's spacing to every other net's shapes."""
    blockers = gdstk.offset([gdstk.Polygon(q) for q in others], r.layer(layer).min_spacing.value - 1,
                            join="round", tolerance=1)
    for rect in candidates:
        if not gdstk.boolean(gdstk.rectangle(rect[:2], rect[2:]), blockers, "and"):
            return rect
    return None


def _grow(r: Rules, layer: str, poly, area: float, others) -> Rect | None:
    (x0, y0), (x1, y1) = gdstk.Polygon(poly).bounding_box()
    x0, y0, x1, y1 = (round(v) for v in (x0, y0, x1, y1))
    grid = r.grid
    w, h = x1 - x0, y1 - y0
    long_x = -(-int(area / h) // grid) * grid          # the length that gives the area
    long_y = -(-int(area / w) // grid) * grid
    return _free(r, layer, [(x0, y0, x0 + long_x, y1), (x1 - long_x, y0, x1, y1),
                            (x0, y0, x1, y0 + long_y), (x0, y1 - long_y, x1, y1)], others)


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
        width = r.layer(layer).min_width
        for net in nets:
            for p in polys[(layer, net)]:
                for i, j in _necks(p.points, width.value):
                    x, y = (p.points[i] + p.points[j]) / 2
                    problems.append(f"{layer}: {net} narrower than {width.value / 1000:g} um near "
                                    f"({x / 1000:.3f}, {y / 1000:.3f}) ({width.rule})")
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


# A cell with parts: each part drawn as its own cell is, the columns drawn as a cell of their own
# (its pins on the nets the parts share), side by side in that order, one outline over all, and
# each shared pin's met1 pads joined on met2 above the pads: a vertical stub from each pad to the
# net's horizontal run. A run lies above every pad; a net whose pad falls within another's run
# has its run lower, so that no stub crosses a run.
FRAME_ROLES = ("boundary", "areaid_sc")      # drawn once over the whole cell


def _composed(r: Rules, row: Row, desc: CellDescription, draw_part: Callable[[str], Drawing]) -> Drawing:
    d = Drawing(r, desc.name)
    pads: dict[str, list[tuple[int, int]]] = {}
    frame = {r.layer(role).gds for role in FRAME_ROLES}
    pin_label = r.layer("met1").label
    x = 0
    for piece in [draw_part(part) for part in desc.parts] + [build(r, row, desc.own())]:
        piece.cell.flatten()        # a tap's PCells, say: the cell is drawn flat
        [((bx0, _), (bx1, _))] = [p.bounding_box() for p in piece.cell.polygons
                                  if (p.layer, p.datatype) == r.layer("boundary").gds]
        shift = x * r.dbu
        d.cell.add(*(p.copy().translate(shift, 0) for p in piece.cell.polygons if (p.layer, p.datatype) not in frame))
        d.cell.add(*(gdstk.Label(lab.text, (lab.origin[0] + shift, lab.origin[1]), layer=lab.layer,
                                 texttype=lab.texttype) for lab in piece.cell.labels))
        for net, layers in piece.nets.items():
            for layer, polys in layers.items():
                d.nets.setdefault(net, {}).setdefault(layer, []).extend([[(px + x, py) for px, py in poly] for poly in polys])
        for lab in piece.cell.labels:
            if (lab.layer, lab.texttype) == pin_label and lab.text in desc.pins:
                pads.setdefault(lab.text, []).append((round(lab.origin[0] / r.dbu) + x, round(lab.origin[1] / r.dbu)))
        x += round((bx1 - bx0) / r.dbu)
    for role in FRAME_ROLES:
        d.rect(role, (0, 0, x, row.height))
    _straps(d, r, row, {net: points for net, points in pads.items() if len(points) > 1})
    return d


def _straps(d: Drawing, r: Rules, row: Row, pads: dict[str, list[tuple[int, int]]]) -> None:
    span = {net: (min(x for x, _ in pts), max(x for x, _ in pts)) for net, pts in pads.items()}
    # lower[n]: the nets whose runs must lie below n's, as they have a pad within n's run
    lower = {n: {m for m in pads if m != n and any(span[n][0] < x < span[n][1] for x, _ in pads[m])} for n in pads}
    order: list[str] = []
    while len(order) < len(pads):
        ready = [n for n in sorted(pads) if n not in order and lower[n] <= set(order)]
        if not ready:
            left = sorted(set(pads) - set(order))
            raise LayoutError(f"{d.cell.name}: the pads of {', '.join(left)} interleave: their met2 straps would "
                              "cross (order the columns' pins as the parts' are, mirrored)")
        order.append(ready[0])
    width, space = r.layer("met2").min_width.value, r.layer("met2").min_spacing.value
    via = via_stack(r, "met1", "met2", labels=False)
    [(_, (_, via_top))] = [p.bounding_box() for p in via.cell.polygons if (p.layer, p.datatype) == r.layer("met2").gds]
    pitch = width + space + 2 * r.grid * 6          # margin over the spacing: a run is a whole rule clear
    first = max(y for pts in pads.values() for _, y in pts) + round(via_top / r.dbu) + space + width // 2
    for k, net in enumerate(order):
        y = first + k * pitch
        if y + width // 2 > row.height:
            raise LayoutError(f"{d.cell.name}: {len(order)} met2 straps do not fit above the pads "
                              f"({', '.join(f'{n} at {pads[n]}' for n in order)})")
        x0, x1 = span[net]
        strap = [d.rect("met2", (x0 - width // 2, y - width // 2, x1 + width // 2, y + width // 2))]
        for x, py in pads[net]:
            strap.append(d.rect("met2", (x - width // 2, py, x + width // 2, y + width // 2)))
            d.cell.add(*(p.copy().translate(x * r.dbu, py * r.dbu) for p in via.cell.polygons))
        d.nets.setdefault(net, {})["met2"] = [[(a, b), (c, b), (c, e), (a, e)] for a, b, c, e in strap]
