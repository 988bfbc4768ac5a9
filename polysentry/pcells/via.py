"""Via stacks: every cut layer from one metal up to another, each cut layer a cols x rows array
at its own size and spacing, and every metal of the stack drawn around the cuts below and above it.

The origin is the centre of the stack: every cut array is centred on it. Each metal takes its
larger enclosure (the rules' "on one of two adjacent sides") on the left and right, its smaller
one above and below; it is then widened to its minimum width and lengthened along its longer
side to its minimum area. With labels, the lower metal carries a pin and a label named after its
layer role (e.g. "li1"), and so does the upper one (e.g. "met3"): Magic makes ports of both.
"""
from __future__ import annotations

from dataclasses import dataclass

import gdstk

from ..rules import Rules
from .draw import Drawing, PCellError, Rect, whole, widen, within
from .mos import SIZE_LIMIT

METALS = ("li1", "met1", "met2", "met3", "met4", "met5")     # bottom to top
# The cut between METALS[i] and METALS[i + 1], with the rule-table names of the enclosure by the
# metal below and by the metal above: (on all sides, on two opposite sides); one name twice where
# SKY130 has no larger variant.
CUTS = (
    ("mcon", ("li1_mcon_enc", "li1_mcon_enc"), ("met1_contact_enc", "met1_contact_enc_end")),
    ("via", ("met1_via_enc", "met1_via_enc_end"), ("met2_via_enc", "met2_via_enc_end")),
    ("via2", ("met2_via2_enc", "met2_via2_enc_end"), ("met3_via2_enc", "met3_via2_enc")),
    ("via3", ("met3_via3_enc", "met3_via3_enc_end"), ("met4_via3_enc", "met4_via3_enc")),
    ("via4", ("met4_via4_enc", "met4_via4_enc"), ("met5_via4_enc", "met5_via4_enc")),
)
MAX_CUTS = 100      # per row and per column


@dataclass
class ViaStack:
    name: str           # viastack_li1_met3_c2_r1
    cell: gdstk.Cell    # named prefix + name
    lower: str          # layer roles of the two ends
    upper: str
    cols: int
    rows: int
    terminals: dict[str, list[Rect]]  # keyed by lower and upper: the end metals (dbu)


def via_stack(r: Rules, lower: str = "li1", upper: str = "met3", cols=1, rows=1, prefix: str = "",
              labels: bool = True) -> ViaStack:
    """A stack from metal `lower` up to metal `upper` (layer roles, li1 to met5), with cols x rows
    cuts on each cut layer between them. labels=False leaves out the two pins and labels, for a
    stack inside a cell whose own pins name its nets."""
    low, high = _metal("lower", lower), _metal("upper", upper)
    if low >= high:
        raise PCellError(f"lower {lower} is not below upper {upper} (a stack goes up: {', '.join(METALS)})")
    cols = within("cols", whole("cols", cols), 1, "one cut", MAX_CUTS, SIZE_LIMIT)
    rows = within("rows", whole("rows", rows), 1, "one cut", MAX_CUTS, SIZE_LIMIT)
    name = f"viastack_{lower}_{upper}_c{cols}_r{rows}"
    d = Drawing(r, prefix + name)
    around: dict[str, Rect] = {}    # metal -> the box its enclosure of every cut asks it to cover
    for i in range(low, high):
        cut, below, above = CUTS[i]
        x0, y0, x1, y1 = _cut_array(d, cut, cols, rows)
        for metal, (enc, enc_end) in ((METALS[i], below), (METALS[i + 1], above)):
            need = (x0 - r[enc_end], y0 - r[enc], x1 + r[enc_end], y1 + r[enc])
            have = around.get(metal, need)
            around[metal] = (min(have[0], need[0]), min(have[1], need[1]),
                             max(have[2], need[2]), max(have[3], need[3]))
    drawn = {metal: d.rect(metal, _min_area(r, metal, widen(box, r.layer(metal).min_width.value, r.grid)))
             for metal, box in around.items()}
    if labels:
        for end in (lower, upper):
            d.label(end, end, drawn[end], pin=True)
    return ViaStack(name, d.cell, lower, upper, cols, rows, {lower: [drawn[lower]], upper: [drawn[upper]]})


def _metal(which: str, role) -> int:
    if role not in METALS:
        raise PCellError(f"{which} {role!r} is not a layer of a via stack (known: {', '.join(METALS)})")
    return METALS.index(role)


def _cut_array(d: Drawing, cut: str, cols: int, rows: int) -> Rect:
    """cols x rows cuts at the layer's size and spacing, centred on the origin; their bounding box."""
    layer = d.r.layer(cut)
    size, space, grid = layer.min_width.value, layer.min_spacing.value, d.r.grid
    pitch = size + space
    x_start = -((cols * pitch - space) // (2 * grid)) * grid
    y_start = -((rows * pitch - space) // (2 * grid)) * grid
    for i in range(cols):
        for j in range(rows):
            x, y = x_start + i * pitch, y_start + j * pitch
            d.rect(cut, (x, y, x + size, y + size))
    return x_start, y_start, x_start + (cols - 1) * pitch + size, y_start + (rows - 1) * pitch + size


def _min_area(r: Rules, role: str, rect: Rect) -> Rect:
    """rect lengthened symmetrically along its longer side (on the grid) to the role's minimum area."""
    area = r.layer(role).min_area
    if area is None:
        return rect
    x0, y0, x1, y1 = rect
    w, h = x1 - x0, y1 - y0
    length = -(-round(area / r.dbu ** 2) // min(w, h))          # dbu, rounded up
    grow = -(-max(0, length - max(w, h)) // (2 * r.grid)) * r.grid
    return (x0 - grow, y0, x1 + grow, y1) if w >= h else (x0, y0 - grow, x1, y1 + grow)
