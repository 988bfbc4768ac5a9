"""One layout case per entry of the rule table, drawn at the entry's limit and one grid step past
it (test_rule_cases.py runs Magic and KLayout on both). Every length comes from the table, so a
case follows it: clean at the limit and flagged past it means the table and the deck agree.

A case draws only what its rule needs around it (a diffusion its implant, a contact the layers
it joins), with room to spare elsewhere; other rules it may break (a lone device's latch-up
rules, say) are not its business.
"""
from __future__ import annotations

from typing import Callable

from polysentry.pcells.draw import Drawing, Rect
from polysentry.rules import Rules

SPARE = 400     # dbu: room given where a rule is not the one under test (over every enclosure)
Draw = Callable[[Rules, Drawing, int], None]    # (rules, drawing, the value drawn for the entry)

# Entries that are not design rules: nothing to draw past them.
NOT_RULES = {"process.dbu": "the GDS database unit"}


def limit(r: Rules, entry: str) -> int:
    """The entry's value in dbu; for a min_area, the length of a strip of the layer's minimum
    width that has that area."""
    section, *path = entry.split(".")
    if section == "process":
        return r.grid
    if section == "rules":
        return r[path[0]]
    if section == "devices":
        return getattr(r.device(path[0]), path[1]).value
    layer = r.layer(path[0])
    if path[1] == "min_area":
        return r.snap_up(layer.min_area * 1e6 / layer.min_width.value)
    return getattr(layer, path[1]).value


def past(r: Rules, entry: str) -> int:
    """One grid step past the limit; for the grid itself, one dbu off it."""
    return limit(r, entry) - (1 if entry == "process.grid" else r.grid)


# ---- what the cases are drawn with --------------------------------------------------------------

def _c(r: Rules, role: str = "diff_contact") -> int:
    return r.layer(role).min_width.value


def plain(role: str) -> Callable[[Drawing, Rect], None]:
    return lambda d, rect: d.rect(role, rect)


def ndiff(d: Drawing, rect: Rect) -> None:
    d.rect("diffusion", rect)
    d.enclose("nimplant", rect, SPARE)


def pdiff(d: Drawing, rect: Rect) -> None:
    d.rect("diffusion", rect)
    d.enclose("pimplant", rect, SPARE)
    d.enclose("nwell", rect, 2 * SPARE)


def ptap(d: Drawing, rect: Rect) -> None:
    d.rect("tap", rect)
    d.enclose("pimplant", rect, SPARE)


def ntap(d: Drawing, rect: Rect) -> None:
    d.rect("tap", rect)
    d.enclose("nimplant", rect, SPARE)
    d.enclose("nwell", rect, 2 * SPARE)


def diff_contact(d: Drawing, x: int, y: int, enc=None) -> None:
    """A licon at (x, y) on its own diffusion, enclosed by (left, bottom, right, top), with li1."""
    r, c = d.r, _c(d.r)
    left, bottom, right, top = enc or (SPARE,) * 4
    ndiff(d, (x - left, y - bottom, x + c + right, y + c + top))
    d.rect("diff_contact", (x, y, x + c, y + c))
    d.rect("li1", (x, y - r["li_contact_enc_end"], x + c, y + c + r["li_contact_enc_end"]))


def poly_contact(d: Drawing, x: int, y: int, enc=None, npc=None, li=None) -> None:
    """A licon at (x, y) on a poly pad enclosing it by (left, bottom, right, top), npc around it
    by npc, li1 over it by li on its left and right."""
    r, c = d.r, _c(d.r, "poly_contact")
    left, bottom, right, top = enc or (r["poly_contact_enc_end"], r["poly_contact_enc"],
                                       r["poly_contact_enc_end"], r["poly_contact_enc"])
    d.rect("poly", (x - left, y - bottom, x + c + right, y + c + top))
    d.rect("poly_contact", (x, y, x + c, y + c))
    d.enclose("npc", (x, y, x + c, y + c), r["npc_contact_enc"] if npc is None else npc)
    end = r["li_contact_enc_end"] if li is None else li
    d.rect("li1", (x - end, y, x + c + end, y + c))


def mos(d: Drawing, device: str, w: int, l: int, endcap=None, extension=None, space=None) -> None:
    """A one-finger transistor of `device`: diffusion w high from the origin, the gate l wide at
    `extension` from its left end, poly `endcap` past it, a contact `space` from the gate each side."""
    r = d.r
    dev = r.device(device)
    c, enc_end = _c(r), r["diff_contact_enc_end"]
    space = r["gate_contact_space"] if space is None else space
    ext = space + c + enc_end if extension is None else extension
    cap = r["poly_endcap"] if endcap is None else endcap
    diff = (0, 0, 2 * ext + l, max(w, c + 2 * enc_end))
    (ndiff if dev.polarity == "n" else pdiff)(d, (0, 0, 2 * ext + l, w))
    d.rect("poly", (ext, -cap, ext + l, w + cap))
    if ext >= space + c + enc_end and w >= c + 2 * enc_end:
        y = (w - c) // 2 // r.grid * r.grid
        for x in (ext - space - c, ext + l + space):
            d.rect("diff_contact", (x, y, x + c, y + c))
            d.rect("li1", (x, y - r["li_contact_enc_end"], x + c, y + c + r["li_contact_enc_end"]))
    for marker in dev.markers:
        d.enclose(marker, diff, r["marker_enc"] + SPARE)


def metal(d: Drawing, role: str, rect: Rect) -> None:
    """A metal rectangle grown upwards (a side no case tests) to its minimum width and area."""
    r, layer = d.r, d.r.layer(role)
    x0, y0, x1, y1 = rect
    x1 = max(x1, x0 + layer.min_width.value)
    y1 = max(y1, y0 + layer.min_width.value)
    if layer.min_area:
        y1 = max(y1, y0 + r.snap_up(layer.min_area * 1e6 / (x1 - x0)))
    d.rect(role, (x0, y0, x1, y1))


def stack(d: Drawing, cut: str, below: str, above: str, below_enc=None, above_enc=None) -> None:
    """A cut with `below` and `above` around it by (left, bottom, right, top), SPARE where not given."""
    c = _c(d.r, cut)
    d.rect(cut, (0, 0, c, c))
    for role, enc in ((below, below_enc), (above, above_enc)):
        left, bottom, right, top = enc or (SPARE,) * 4
        metal(d, role, (-left, -bottom, c + right, c + top))


# ---- layer entries: width, spacing, area --------------------------------------------------------

CUTS = {   # cut role -> (layer below, layer above)
    "mcon": ("li1", "met1"), "via": ("met1", "met2"), "via2": ("met2", "met3"),
    "via3": ("met3", "met4"), "via4": ("met4", "met5"),
}


def strip_host(role: str) -> Callable[[Drawing, Rect], None]:
    return {"diffusion": ndiff, "tap": ptap}.get(role, plain(role))


def width(role: str) -> Draw:
    """A strip of role v wide and ten minimum widths long; a cut v square between its layers."""
    def draw(r: Rules, d: Drawing, v: int) -> None:
        if role in ("diff_contact", "poly_contact") or role in CUTS:
            _square(r, d, role, v, 1, r.layer(role).min_spacing.value)
        else:
            strip_host(role)(d, (0, 0, v, 10 * r.layer(role).min_width.value))
    return draw


def spacing(role: str) -> Draw:
    """Two strips of role twice its minimum width, v apart; two cuts v apart between their layers."""
    def draw(r: Rules, d: Drawing, v: int) -> None:
        if role in ("diff_contact", "poly_contact") or role in CUTS:
            _square(r, d, role, r.layer(role).min_width.value, 2, v)
            return
        w, length = 2 * r.layer(role).min_width.value, 10 * r.layer(role).min_width.value
        for x0 in (0, w + v):
            strip_host(role)(d, (x0, 0, x0 + w, length))
    return draw


def _square(r: Rules, d: Drawing, role: str, size: int, n: int, space: int) -> None:
    """n square cuts of role, size wide, space apart, in a row, with the layers they join."""
    xs = [i * (size + space) for i in range(n)]
    box = (0, 0, xs[-1] + size, size)
    for x in xs:
        d.rect(role, (x, 0, x + size, size))
    if role == "diff_contact":
        ndiff(d, (-SPARE, -SPARE, box[2] + SPARE, box[3] + SPARE))
        d.rect("li1", (-SPARE, -SPARE, box[2] + SPARE, box[3] + SPARE))
    elif role == "poly_contact":
        d.rect("poly", (-SPARE, -SPARE, box[2] + SPARE, box[3] + SPARE))
        d.enclose("npc", box, SPARE)
        d.rect("li1", (-SPARE, -SPARE, box[2] + SPARE, box[3] + SPARE))
    else:
        for role_ in CUTS[role]:
            metal(d, role_, (-SPARE, -SPARE, box[2] + SPARE, box[3] + SPARE))


def area(role: str) -> Draw:
    """A strip of role its minimum width wide and v long (v: the length that just gives the area)."""
    return lambda r, d, v: strip_host(role)(d, (0, 0, r.layer(role).min_width.value, v))


# ---- in-device entries ----------------------------------------------------------------------------

def _gate_contact_space(r, d, v):
    mos(d, "nfet_01v8", 1000, 150, space=v)


def _poly_endcap(r, d, v):
    mos(d, "nfet_01v8", 1000, 150, endcap=v)


def _sd_extension(r, d, v):
    mos(d, "nfet_01v8", 1000, 150, extension=v)


def _facing(d: Drawing, diff_implant: str, tap_implant: str, v: int) -> None:
    """A diffusion and a tap v apart, each implant reaching to the other's edge: an implant's
    enclosure as Magic sees it, a spacing between the two."""
    d.rect("diffusion", (0, 0, 1000, 1000))
    d.rect(diff_implant, (-SPARE, -SPARE, 1000 + v, 1000 + SPARE))
    d.rect("tap", (1000 + v, 0, 2000 + v, 1000))
    d.rect(tap_implant, (1000 + v, -SPARE, 2000 + v + SPARE, 1000 + SPARE))


def _implant_enc(r, d, v):
    """nsd.5a as Magic has it: a p-diffusion and an n-tap (in their nwell) v apart."""
    _facing(d, "pimplant", "nimplant", v)
    d.rect("nwell", (-2 * SPARE, -2 * SPARE, 2000 + v + 2 * SPARE, 1000 + 2 * SPARE))


def _tap_implant_enc(r, d, v):
    """psd.5b as Magic has it: an n-diffusion and a p-tap v apart."""
    _facing(d, "nimplant", "pimplant", v)


def _nwell_enc(r, d, v):
    d.rect("diffusion", (0, 0, 1000, 1000))
    d.enclose("pimplant", (0, 0, 1000, 1000), SPARE)
    d.rect("nwell", (-v, -2 * SPARE, 1000 + 2 * SPARE, 1000 + 2 * SPARE))


def _nwell_tap_enc(r, d, v):
    d.rect("tap", (0, 0, 1000, 1000))
    d.enclose("nimplant", (0, 0, 1000, 1000), SPARE)
    d.rect("nwell", (-v, -2 * SPARE, 1000 + 2 * SPARE, 1000 + 2 * SPARE))


def _diff_nwell_space(r, d, v):
    ndiff(d, (0, 0, 1000, 1000))
    d.rect("nwell", (1000 + v, 0, 1000 + v + 1000, 1000))


def _tap_nwell_space(r, d, v):
    d.rect("tap", (0, 0, 1000, 1000))
    d.rect("pimplant", (-SPARE, -SPARE, 1000 + v, 1000 + SPARE))
    d.rect("nwell", (1000 + v, 0, 1000 + v + 1000, 1000))


def _marker_enc(r, d, v):
    mos(d, "nfet_01v8", 1000, 150)
    d.rect("lvtn", (-v, -SPARE - 200, 1000 + SPARE, 1000 + SPARE + 200))


def _diff_contact_enc(r, d, v):
    e = r["diff_contact_enc_end"]
    diff_contact(d, 0, 0, (v, e, e, e))


def _diff_contact_enc_end(r, d, v):
    e = r["diff_contact_enc"]
    diff_contact(d, 0, 0, (e, v, e, v))


def _tap_contact_enc_end(r, d, v):
    c = _c(r)
    ptap(d, (0, -v, c, c + v))
    d.rect("diff_contact", (0, 0, c, c))
    d.rect("li1", (0, -r["li_contact_enc_end"], c, c + r["li_contact_enc_end"]))


def _poly_contact_enc(r, d, v):
    e_end = r["poly_contact_enc_end"]
    poly_contact(d, 0, 0, (e_end, v, e_end, r["poly_contact_enc"]))


def _poly_contact_enc_end(r, d, v):
    e = r["poly_contact_enc"]
    poly_contact(d, 0, 0, (v, e, v, e))


def _poly_contact_diff_space(r, d, v):
    ndiff(d, (0, 0, 1000, 1000))
    poly_contact(d, 400, 1000 + v)


def _poly_contact_psdm_space(r, d, v):
    """A poly contact v from the psdm that encloses a p-diffusion by implant_enc."""
    enc = r["implant_enc"]
    d.rect("diffusion", (0, 0, 1000, 1000))
    d.rect("pimplant", (-enc, -enc, 1000 + enc, 1000 + enc))
    d.enclose("nwell", (0, 0, 1000, 1000), 2 * SPARE)
    poly_contact(d, 400, 1000 + enc + v)


def _npc_contact_enc(r, d, v):
    poly_contact(d, 0, 0, npc=v)


def _npc_diff_contact_space(r, d, v):
    c = _c(r)
    diff_contact(d, 0, 0)
    d.rect("npc", (c + v, -SPARE, c + v + 600, c + SPARE))


def _poly_diff_space(r, d, v):
    ndiff(d, (0, 0, 1000, 1000))
    d.rect("poly", (1000 + v, 0, 1000 + v + 150, 1000))


def _li_contact_enc_end(r, d, v):
    poly_contact(d, 0, 0, li=v)


def _met1_contact_enc(r, d, v):
    e = r["met1_contact_enc_end"]
    stack(d, "mcon", "li1", "met1", above_enc=(v, e, e, e))


def _met1_contact_enc_end(r, d, v):
    e = r["met1_contact_enc"]
    stack(d, "mcon", "li1", "met1", above_enc=(v, e, v, e))


def _li1_mcon_enc(r, d, v):
    stack(d, "mcon", "li1", "met1", below_enc=(v, SPARE, SPARE, SPARE))


def _cut_enc(cut: str, side: str, end: bool, other: str | None) -> Draw:
    """The metal `side` ("below" or "above") of a cut enclosing it by v on the left (on the left
    and right for an "on two opposite sides" entry), by `other` (an entry) elsewhere."""
    def draw(r: Rules, d: Drawing, v: int) -> None:
        o = r[other] if other else SPARE
        enc = (v, o, v, o) if end else (v, o, o, o)
        below, above = CUTS[cut]
        stack(d, cut, below, above, **{f"{side}_enc": enc})
    return draw


IN_DEVICE: dict[str, Draw] = {
    "gate_contact_space": _gate_contact_space, "poly_endcap": _poly_endcap, "sd_extension": _sd_extension,
    "implant_enc": _implant_enc, "tap_implant_enc": _tap_implant_enc, "nwell_enc": _nwell_enc,
    "nwell_tap_enc": _nwell_tap_enc, "diff_nwell_space": _diff_nwell_space, "tap_nwell_space": _tap_nwell_space,
    "marker_enc": _marker_enc, "diff_contact_enc": _diff_contact_enc, "diff_contact_enc_end": _diff_contact_enc_end,
    "tap_contact_enc_end": _tap_contact_enc_end, "poly_contact_enc": _poly_contact_enc,
    "poly_contact_enc_end": _poly_contact_enc_end, "poly_contact_diff_space": _poly_contact_diff_space,
    "poly_contact_psdm_space": _poly_contact_psdm_space, "npc_contact_enc": _npc_contact_enc,
    "npc_diff_contact_space": _npc_diff_contact_space, "poly_diff_space": _poly_diff_space,
    "li_contact_enc_end": _li_contact_enc_end, "met1_contact_enc": _met1_contact_enc,
    "met1_contact_enc_end": _met1_contact_enc_end, "li1_mcon_enc": _li1_mcon_enc,
    "met1_via_enc": _cut_enc("via", "below", False, "met1_via_enc_end"),
    "met1_via_enc_end": _cut_enc("via", "below", True, "met1_via_enc"),
    "met2_via_enc": _cut_enc("via", "above", False, "met2_via_enc_end"),
    "met2_via_enc_end": _cut_enc("via", "above", True, "met2_via_enc"),
    "met2_via2_enc": _cut_enc("via2", "below", False, "met2_via2_enc_end"),
    "met2_via2_enc_end": _cut_enc("via2", "below", True, "met2_via2_enc"),
    "met3_via2_enc": _cut_enc("via2", "above", False, None),
    "met3_via3_enc": _cut_enc("via3", "below", False, "met3_via3_enc_end"),
    "met3_via3_enc_end": _cut_enc("via3", "below", True, "met3_via3_enc"),
    "met4_via3_enc": _cut_enc("via3", "above", False, None),
    "met4_via4_enc": _cut_enc("via4", "below", False, None),
    "met5_via4_enc": _cut_enc("via4", "above", False, None),
}


def _off_grid(r, d, v):
    """A poly strip whose right edge is v dbu past a grid point: on the grid at v = grid."""
    d.rect("poly", (0, 0, 1000 + r.grid - v, 1000))


def draws(r: Rules) -> dict[str, Draw]:
    """entry -> how to draw its case, for every entry of the table that is a design rule."""
    found: dict[str, Draw] = {"process.grid": _off_grid}
    for role, layer in r.layers.items():
        if layer.min_width:
            found[f"layers.{role}.min_width"] = width(role)
            found[f"layers.{role}.min_spacing"] = spacing(role)
        if layer.min_area:
            found[f"layers.{role}.min_area"] = area(role)
    for name in r.rules:
        if name in IN_DEVICE:
            found[f"rules.{name}"] = IN_DEVICE[name]
    for name, dev in r.devices.items():
        found[f"devices.{name}.min_w"] = lambda r_, d, v, name=name: mos(d, name, v, r_.device(name).min_l.value)
        found[f"devices.{name}.min_l"] = lambda r_, d, v, name=name: mos(d, name, 1000, v)
    return found
