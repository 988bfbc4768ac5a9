"""LEF abstract of a cell, derived from its layout, and a check that a LEF still fits the layout.

A pin is a label on a label purpose sitting on a pin-purpose shape (the way Magic makes ports);
its LEF shapes are the merged drawing-layer polygons under that pin shape. Every other li1/met1
polygon becomes OBS. A signal pin carries the antenna areas of its net, as the kit's LEF does.
Geometry is handled in integer nm so that output is exact and repeatable.
"""
from __future__ import annotations

from dataclasses import dataclass, replace
from pathlib import Path

import gdstk

from polysentry import spec
from polysentry.errors import InputError
from polysentry.views import write_atomic

NM_PER_UM = 1000
GRID_NM = 5                       # x.1b manufacturing grid
PR_BOUNDARY = (235, 4)
CLASSES = ("CORE", "CORE WELLTAP", "CORE SPACER")

Layer = tuple[int, int]
Points = tuple[tuple[int, int], ...]      # a closed polygon in nm, counter-clockwise
Shape = tuple[str, Points]                # (LEF layer name, polygon)


class LefError(InputError):
    """The layout or the LEF breaks a rule the abstract depends on."""


@dataclass(frozen=True)
class PinLayer:
    lef_name: str
    label: Layer
    pin: Layer
    drawing: Layer | None    # None: the kit draws no pwell, so the pin shape itself is the port


# Order here is the order of layers inside a PORT.
PIN_LAYERS = (
    PinLayer("li1", (67, 5), (67, 16), (67, 20)),
    PinLayer("met1", (68, 5), (68, 16), (68, 20)),
    PinLayer("met2", (69, 5), (69, 16), (69, 20)),     # a cell with parts joins their pins on met2
    PinLayer("nwell", (64, 5), (64, 16), (64, 20)),
    PinLayer("pwell", (64, 59), (122, 16), None),
)
OBS_LAYERS = ("li1", "met1", "met2")

# What joins a pin to transistors: source/drain diffusion ("sd", diff outside poly) and poly
# through licon to li1, li1 through mcon to met1.
DIFF, POLY = (65, 20), (66, 20)
CONDUCTORS = {layer.lef_name: layer.drawing for layer in PIN_LAYERS if layer.lef_name in OBS_LAYERS}
CONTACTS = {(66, 44): ("poly", "sd", "li1"), (67, 44): ("li1", "met1"), (68, 44): ("met1", "met2")}


@dataclass(frozen=True)
class PinTable:
    """DIRECTION and USE of each pin; every labelled net of the layout must be listed once."""
    inputs: tuple[str, ...] = ()
    outputs: tuple[str, ...] = ()
    power: tuple[str, ...] = ("VPWR", "VPB")
    ground: tuple[str, ...] = ("VGND", "VNB")

    @property
    def names(self) -> tuple[str, ...]:
        return self.inputs + self.outputs + self.power + self.ground

    def direction_use(self, pin: str) -> tuple[str, str]:
        if pin in self.inputs:
            return "INPUT", "SIGNAL"
        if pin in self.outputs:
            return "OUTPUT", "SIGNAL"
        return "INOUT", "POWER" if pin in self.power else "GROUND"


@dataclass(frozen=True)
class Antenna:
    """A net's antenna areas in nm2: the gates (poly over diffusion) it drives and the source or
    drain diffusion joined to it (LEF ANTENNAGATEAREA, ANTENNADIFFAREA)."""
    gate: int = 0
    diff: int = 0


ANTENNA_KEYWORDS = {"gate": "ANTENNAGATEAREA", "diff": "ANTENNADIFFAREA"}


@dataclass(frozen=True)
class Abstract:
    """What a LEF macro says about a cell: size, each pin's shapes and antenna areas, obstructions."""
    name: str
    width: int                          # nm
    height: int                         # nm
    pins: dict[str, list[Shape]]
    obs: list[Shape]
    antenna: dict[str, Antenna]         # every pin


# ---------------------------------------------------------------- layout side

def _nm(value: float, what: str) -> int:
    nm = round(value * NM_PER_UM)
    if nm % GRID_NM:
        raise LefError(f"{what}: coordinate {value:.4f} um is off the {GRID_NM} nm grid (rule x.1b)")
    return nm


def _normalised(polygon: gdstk.Polygon, what: str) -> Points:
    """Grid-checked nm points, without repeated or collinear vertices, counter-clockwise,
    starting at the lowest-left vertex: one polygon always prints the same way."""
    pts = [(_nm(x, what), _nm(y, what)) for x, y in polygon.points]
    changed = True
    while changed and len(pts) > 3:
        changed = False
        for i in range(len(pts)):
            (ax, ay), (bx, by), (cx, cy) = pts[i - 1], pts[i], pts[(i + 1) % len(pts)]
            if (bx - ax) * (cy - by) == (by - ay) * (cx - bx):
                del pts[i]
                changed = True
                break
    twice_area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(pts, pts[1:] + pts[:1]))
    if twice_area < 0:
        pts.reverse()
    start = pts.index(min(pts, key=lambda p: (p[1], p[0])))
    return tuple(pts[start:] + pts[:start])


def _to_polygon(points: Points) -> gdstk.Polygon:
    return gdstk.Polygon([(x / NM_PER_UM, y / NM_PER_UM) for x, y in points])


def _overlaps(a: list[gdstk.Polygon], b: list[gdstk.Polygon]) -> bool:
    return bool(gdstk.boolean(a, b, "and"))


def load_cell(gds: Path, cell: str) -> gdstk.Cell:
    """The named cell of a GDS file, coordinates in um."""
    if not gds.is_file():
        raise LefError(f"no GDS file {gds}")
    library = gdstk.read_gds(str(gds), unit=1e-6)
    found = [c for c in library.cells if c.name == cell]
    if not found:
        raise LefError(f"cell {cell} is not in {gds}")
    return found[0]


def _boundary(top: gdstk.Cell) -> tuple[int, int]:
    outlines = top.get_polygons(layer=PR_BOUNDARY[0], datatype=PR_BOUNDARY[1])
    if len(outlines) != 1:
        raise LefError(f"{top.name}: needs exactly one prBoundary {PR_BOUNDARY}, found {len(outlines)}")
    points = _normalised(outlines[0], f"{top.name} prBoundary")
    xs, ys = {x for x, _ in points}, {y for _, y in points}
    if len(points) != 4 or min(xs) != 0 or min(ys) != 0:
        raise LefError(f"{top.name}: prBoundary must be a rectangle with its lower-left corner at 0,0")
    return max(xs), max(ys)


def layout_abstract(gds: Path, cell: str) -> Abstract:
    """Read, flatten and cut the layout into pins and obstructions."""
    top = load_cell(gds, cell)
    width, height = _boundary(top)
    pins: dict[str, list[Shape]] = {}
    owner: dict[Shape, str] = {}
    obs: list[Shape] = []
    for layer in PIN_LAYERS:
        pin_shapes = top.get_polygons(layer=layer.pin[0], datatype=layer.pin[1])
        if layer.drawing is None:
            drawn = gdstk.boolean(pin_shapes, [], "or")
        else:
            drawn = gdstk.boolean(top.get_polygons(layer=layer.drawing[0], datatype=layer.drawing[1]), [], "or")
        shapes = [(layer.lef_name, _normalised(p, f"{cell} {layer.lef_name}")) for p in drawn]
        # Only the cell's own labels are ports, as in Magic: labels inside PCell subcells are not.
        for label in top.get_labels(depth=0, layer=layer.label[0], texttype=layer.label[1]):
            net = label.text
            where = f"{cell}: label {net} at ({label.origin[0]:.3f}, {label.origin[1]:.3f}) on {layer.label}"
            holders = [p for p in pin_shapes if gdstk.inside([label.origin], [p])[0]]
            if not holders:
                raise LefError(f"{where} does not sit on a pin shape {layer.pin}: it would not be a port")
            if layer.drawing is not None and gdstk.boolean(holders, drawn, "not"):
                raise LefError(f"{where}: its pin shape {layer.pin} is not all on drawn {layer.drawing}")
            for shape, polygon in zip(shapes, drawn):
                if not _overlaps([polygon], holders):
                    continue
                if owner.setdefault(shape, net) != net:
                    raise LefError(f"{where}: the same {layer.lef_name} shape also carries {owner[shape]} (short)")
                if shape not in pins.setdefault(net, []):
                    pins[net].append(shape)
        if layer.lef_name in OBS_LAYERS:
            obs.extend(s for s in shapes if s not in owner)
    order = [layer.lef_name for layer in PIN_LAYERS]
    return Abstract(
        name=cell, width=width, height=height,
        pins={net: sorted(shapes, key=lambda s: _shape_key(s, order)) for net, shapes in sorted(pins.items())},
        obs=sorted(obs, key=lambda s: _shape_key(s, order)), antenna=_antennas(top, pins))


def _merged(top: gdstk.Cell, layer: Layer) -> list[gdstk.Polygon]:
    return gdstk.boolean(top.get_polygons(layer=layer[0], datatype=layer[1]), [], "or")


def _touch(a: gdstk.Polygon, b: gdstk.Polygon) -> bool:
    """Whether two polygons share area (the bounding boxes first: most pairs are far apart)."""
    (ax0, ay0), (ax1, ay1) = a.bounding_box()
    (bx0, by0), (bx1, by1) = b.bounding_box()
    return ax0 < bx1 and bx0 < ax1 and ay0 < by1 and by0 < ay1 and _overlaps([a], [b])


def _nm2(polygons: list[gdstk.Polygon]) -> int:
    return round(sum(p.area() for p in polygons) * NM_PER_UM ** 2)


def _antennas(top: gdstk.Cell, pins: dict[str, list[Shape]]) -> dict[str, Antenna]:
    """Each pin's antenna areas: the pieces of poly, source/drain diffusion, li1 and met1 that the
    contacts join into one net with the pin's shapes, summed."""
    diff, poly = _merged(top, DIFF), _merged(top, POLY)
    pieces = {"poly": poly, "sd": gdstk.boolean(diff, poly, "not"),
              **{name: _merged(top, layer) for name, layer in CONDUCTORS.items()}}
    parent = {(kind, i): (kind, i) for kind, found in pieces.items() for i in range(len(found))}

    def root(node: tuple[str, int]) -> tuple[str, int]:
        while parent[node] != node:
            node = parent[node]
        return node

    def join(nodes: list[tuple[str, int]]) -> None:
        for node in nodes[1:]:
            parent[root(node)] = root(nodes[0])

    def touching(polygon: gdstk.Polygon, kinds: tuple[str, ...]) -> list[tuple[str, int]]:
        return [(kind, i) for kind in kinds for i, piece in enumerate(pieces[kind]) if _touch(polygon, piece)]

    for layer, kinds in CONTACTS.items():
        for cut in top.get_polygons(layer=layer[0], datatype=layer[1]):
            join(touching(cut, kinds))
    seeds = {}
    for pin, shapes in pins.items():
        seeds[pin] = [n for layer, points in shapes if layer in CONDUCTORS
                      for n in touching(_to_polygon(points), (layer,))]
        join(seeds[pin])
    nets = {pin: root(nodes[0]) for pin, nodes in seeds.items() if nodes}
    shared = sorted(pin for pin, net in nets.items() if list(nets.values()).count(net) > 1)
    if shared:
        raise LefError(f"{top.name}: pins {', '.join(shared)} are one net through the layout's contacts (a short)")
    members: dict[tuple[str, int], list[tuple[str, int]]] = {}
    for node in parent:
        members.setdefault(root(node), []).append(node)
    areas = {pin: Antenna() for pin in pins}
    for pin, net in nets.items():
        gate = sum(_nm2(gdstk.boolean([poly[i]], diff, "and")) for kind, i in members[net] if kind == "poly")
        areas[pin] = Antenna(gate, sum(_nm2([pieces["sd"][i]]) for kind, i in members[net] if kind == "sd"))
    return areas


def _shape_key(shape: Shape, layer_order: list[str]) -> tuple:
    layer, points = shape
    return layer_order.index(layer), min(y for _, y in points), min(x for x, _ in points), points


# ---------------------------------------------------------------- LEF text

def _um(nm: int) -> str:
    """Exact 3-decimal text of an nm integer (no float rounding on the way)."""
    sign = "-" if nm < 0 else ""
    return f"{sign}{abs(nm) // NM_PER_UM}.{abs(nm) % NM_PER_UM:03d}"


def um2_text(nm2: int) -> str:
    """Exact 6-decimal text of an area in nm2, as the kit writes antenna areas."""
    return f"{nm2 // NM_PER_UM ** 2}.{nm2 % NM_PER_UM ** 2:06d}"


def _rect(points: Points) -> tuple[int, int, int, int] | None:
    xs, ys = {x for x, _ in points}, {y for _, y in points}
    if len(points) == 4 and len(xs) == 2 and len(ys) == 2:
        return min(xs), min(ys), max(xs), max(ys)
    return None


def _shape_lines(shapes: list[Shape], indent: str) -> list[str]:
    lines: list[str] = []
    current = None
    for layer, points in shapes:
        if layer != current:
            lines.append(f"{indent}LAYER {layer} ;")
            current = layer
        rect = _rect(points)
        if rect:
            lines.append(f"{indent}  RECT {' '.join(_um(v) for v in rect)} ;")
        else:
            lines.append(f"{indent}  POLYGON {' '.join(f'{_um(x)} {_um(y)}' for x, y in points)} ;")
    return lines


def macro_text(abstract: Abstract, pins: PinTable, cls: str = "CORE", site: str = "unithd") -> str:
    """The MACRO ... END block of one cell (a library LEF concatenates these)."""
    if cls not in CLASSES:
        raise LefError(f"{abstract.name}: CLASS {cls!r} is not one of {CLASSES}")
    drawn, listed = set(abstract.pins), set(pins.names)
    if drawn != listed or len(pins.names) != len(listed):
        raise LefError(f"{abstract.name}: pin table {sorted(pins.names)} does not match the layout's "
                       f"labelled pins {sorted(drawn)}")
    name = abstract.name
    lines = [f"MACRO {name}", f"  CLASS {cls} ;", f"  FOREIGN {name} ;", "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {_um(abstract.width)} BY {_um(abstract.height)} ;", "  SYMMETRY X Y ;",
             f"  SITE {site} ;"]
    for pin, shapes in abstract.pins.items():
        direction, use = pins.direction_use(pin)
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        # The met1 rails are what abutting cells share.
        if use != "SIGNAL" and any(layer == "met1" for layer, _ in shapes):
            lines.append("    SHAPE ABUTMENT ;")
        if use == "SIGNAL":
            antenna = abstract.antenna[pin]
            lines += [f"    {keyword} {um2_text(getattr(antenna, field))} ;"
                      for field, keyword in ANTENNA_KEYWORDS.items() if getattr(antenna, field)]
        lines += ["    PORT", *_shape_lines(shapes, "      "), "    END", f"  END {pin}"]
    if abstract.obs:
        lines += ["  OBS", *_shape_lines(abstract.obs, "      "), "  END"]
    lines.append(f"END {name}")
    return "\n".join(lines) + "\n"


def _check_site(abstract: Abstract, site: str) -> None:
    row = spec.load().row
    if site != row["site"]:
        raise LefError(f"{abstract.name}: site {site} is not the library's row site {row['site']}")
    site_width = round(row["site_width"] * NM_PER_UM)
    if abstract.height != round(row["height"] * NM_PER_UM) or abstract.width % site_width:
        raise LefError(f"{abstract.name}: prBoundary {_um(abstract.width)} x {_um(abstract.height)} is not "
                       f"a whole number of {site} sites ({row['site_width']} x {row['height']})")


def write_lef(gds: Path, cell: str, out: Path, pins: PinTable, cls: str = "CORE", site: str = "unithd") -> None:
    """Write the LEF of one cell; the file appears whole or not at all."""
    abstract = layout_abstract(gds, cell)
    _check_site(abstract, site)
    write_atomic(out, 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'
                      + macro_text(abstract, pins, cls, site) + "\nEND LIBRARY\n")


# ---------------------------------------------------------------- LEF reader and check

@dataclass(frozen=True)
class LefMacro:
    name: str
    cls: str
    width: int                          # nm
    height: int
    pins: dict[str, list[Shape]]
    directions: dict[str, str]
    uses: dict[str, str]
    obs: list[Shape]
    antenna: dict[str, Antenna]         # pins with antenna entries


def _tokens(text: str) -> list[str]:
    lines = (line.split("#", 1)[0] for line in text.splitlines())
    return " ".join(lines).replace(";", " ; ").split()


def _statement(tokens: list[str], i: int) -> tuple[list[str], int]:
    """Tokens up to the next ';', and the index after it."""
    end = tokens.index(";", i)
    return tokens[i:end], end + 1


def _coords(values: list[str]) -> list[int]:
    return [round(float(v) * NM_PER_UM) for v in values]


def _shapes(tokens: list[str], i: int) -> tuple[list[Shape], int]:
    """LAYER/RECT/POLYGON statements up to the closing END of a PORT or OBS."""
    shapes: list[Shape] = []
    layer = ""
    while tokens[i] != "END":
        words, i = _statement(tokens, i)
        if words[0] == "LAYER":
            layer = words[1]
        elif words[0] in ("RECT", "POLYGON"):
            values = _coords(words[3:] if words[1] == "MASK" else words[1:])
            if words[0] == "RECT":
                x0, y0, x1, y1 = values
                values = [x0, y0, x1, y0, x1, y1, x0, y1]
            points = list(zip(values[::2], values[1::2]))
            shapes.append((layer, _normalised(_to_polygon(tuple(points)), f"LEF {layer}")))
        elif words[0] not in ("WIDTH", "SPACING", "DESIGNRULEWIDTH", "CLASS"):
            raise LefError(f"LEF statement {' '.join(words[:2])} ... is not supported by this reader")
    return shapes, i + 1


def _pin(tokens: list[str], i: int, macro: dict) -> int:
    name = tokens[i]
    i += 1
    shapes = macro["pins"].setdefault(name, [])
    while tokens[i:i + 2] != ["END", name]:
        if tokens[i] == "PORT":
            port, i = _shapes(tokens, i + 1)
            shapes.extend(port)
            continue
        words, i = _statement(tokens, i)
        if words[0] == "DIRECTION":
            macro["directions"][name] = words[1]
        elif words[0] == "USE":
            macro["uses"][name] = words[1]
        elif words[0] in ANTENNA_KEYWORDS.values():
            field = next(f for f, keyword in ANTENNA_KEYWORDS.items() if keyword == words[0])
            antenna = macro["antenna"].get(name, Antenna())
            macro["antenna"][name] = replace(antenna, **{field: round(float(words[1]) * NM_PER_UM ** 2)})
    return i + 2


def read_lef(lef: Path) -> dict[str, LefMacro]:
    """The macros of a LEF file: enough to check pins against a layout."""
    tokens = _tokens(lef.read_text())
    macros: dict[str, LefMacro] = {}
    i = 0
    while i < len(tokens):
        if tokens[i] != "MACRO":
            i += 1
            continue
        name = tokens[i + 1]
        macro: dict = {"name": name, "cls": "", "width": 0, "height": 0,
                       "pins": {}, "directions": {}, "uses": {}, "obs": [], "antenna": {}}
        i += 2
        while tokens[i:i + 2] != ["END", name]:
            if tokens[i] == "PIN":
                i = _pin(tokens, i + 1, macro)
            elif tokens[i] == "OBS":
                obs, i = _shapes(tokens, i + 1)
                macro["obs"].extend(obs)
            else:
                words, i = _statement(tokens, i)
                if words[0] == "CLASS":
                    macro["cls"] = " ".join(words[1:])
                elif words[0] == "SIZE":
                    macro["width"], macro["height"] = _coords([words[1], words[3]])
        macros[name] = LefMacro(**macro)
        i += 2
    return macros


def _bbox_text(polygons: list[gdstk.Polygon]) -> str:
    xs = [x for p in polygons for x, _ in p.points]
    ys = [y for p in polygons for _, y in p.points]
    return f"({min(xs):.3f}, {min(ys):.3f})-({max(xs):.3f}, {max(ys):.3f})"


def check_lef_pins(lef: Path, gds: Path, cell: str) -> list[str]:
    """Problems where the LEF's pins do not fit the layout: each LEF pin shape must lie on the
    layout's shape of the same net on the same layer; pins and size must agree."""
    macro = read_lef(lef).get(cell)
    if macro is None:
        return [f"{lef}: no MACRO {cell}"]
    layout = layout_abstract(gds, cell)
    problems: list[str] = []
    if (macro.width, macro.height) != (layout.width, layout.height):
        problems.append(f"{cell}: LEF SIZE {_um(macro.width)} BY {_um(macro.height)} is not the prBoundary "
                        f"{_um(layout.width)} BY {_um(layout.height)}")
    for pin in sorted(set(layout.pins) - set(macro.pins)):
        problems.append(f"{cell}: layout pin {pin} is missing from the LEF")
    for pin, shapes in sorted(macro.pins.items()):
        if pin not in layout.pins:
            problems.append(f"{cell}: LEF pin {pin} has no labelled shape in the layout")
            continue
        for layer, points in shapes:
            net_shapes = [_to_polygon(p) for lay, p in layout.pins[pin] if lay == layer]
            uncovered = gdstk.boolean([_to_polygon(points)], net_shapes, "not")
            if uncovered:
                problems.append(f"{cell}: LEF pin {pin} {layer} shape {_bbox_text([_to_polygon(points)])} is off "
                                f"the layout's {pin} {layer} shape (uncovered {_bbox_text(uncovered)})")
    return problems


def pin_access_errors(lef: Path, cell: str, grid_x: tuple[int, int], ys: list[int], pad: tuple[int, int],
                      landing: int, space: int) -> list[str]:
    """Signal pins a block's router cannot land a via on. A pin needs a point of the pin grid (nm:
    columns at offset + k * pitch of grid_x, rows at ys) where a square `landing` wide lies inside
    the pin's met1, with the met1 `pad` (width, height) centred on it `space` or more from every
    met1 shape that is not the pin's (OBS, other pins, the rails). A li1-only pin does not count:
    OpenROAD's router found no access to one among the cell's own met1."""
    macro = read_lef(lef).get(cell)
    if macro is None:
        return [f"{lef}: no MACRO {cell}"]
    points = [(x, y) for x in range(grid_x[0], macro.width, grid_x[1]) for y in ys]
    problems = []
    for pin, shapes in sorted(macro.pins.items()):
        if macro.uses.get(pin) != "SIGNAL":
            continue
        own = [_to_polygon(p) for layer, p in shapes if layer == "met1"]
        others = [_to_polygon(p) for name, ss in macro.pins.items() if name != pin
                  for layer, p in ss if layer == "met1"] + [_to_polygon(p) for layer, p in macro.obs if layer == "met1"]
        if not any(_reachable(x, y, own, others, pad, landing, space) for x, y in points
                   if 0 < x < macro.width and 0 < y < macro.height):
            problems.append(f"{cell}: pin {pin} has no point of the pin grid with met1 for a via and a pad of "
                            f"{_um(pad[0])} x {_um(pad[1])} {_um(space)} clear of other met1")
    return problems


def _reachable(x: int, y: int, own: list[gdstk.Polygon], others: list[gdstk.Polygon], pad: tuple[int, int],
               landing: int, space: int) -> bool:
    """Whether a via lands at (x, y), all in nm (the polygons are in um, as _to_polygon makes them)."""
    def box(half_w: int, half_h: int) -> gdstk.Polygon:
        return gdstk.rectangle(((x - half_w) / NM_PER_UM, (y - half_h) / NM_PER_UM),
                               ((x + half_w) / NM_PER_UM, (y + half_h) / NM_PER_UM))
    if not own or gdstk.boolean([box(landing // 2, landing // 2)], own, "not"):
        return False
    # Euclidean spacing: the pad grown by just under `space`, corners rounded, must touch nothing.
    keepout = gdstk.offset([box(pad[0] // 2, pad[1] // 2)], (space - 1) / NM_PER_UM, join="round", tolerance=1e-4)
    return not gdstk.boolean(keepout, others, "and")
