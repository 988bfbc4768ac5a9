"""Guard rings: a closed ring of tap diffusion around an inner rectangle, contacted all round.

The origin is the inner rectangle's lower-left corner; the ring's inner edge is that rectangle's
edge. Tap, li1 and (met1=True) met1 share one footprint; each side is drawn as one rectangle, the
bottom and top ones spanning the corners. Contacts stay out of the corners: a corner contact would
have its tap enclosure on two adjacent sides, not on two opposite ones (licon.7).
"""
from __future__ import annotations

from collections.abc import Sequence
from dataclasses import dataclass

import gdstk

from ..rules import Rules
from .draw import Drawing, PCellError, Rect, contact_row, grow, number, within
from .mos import SIZE_LIMIT

KINDS = ("ptap", "ntap")
MAX_INNER = 1_000_000   # dbu: 1 mm a side


@dataclass
class GuardRing:
    name: str           # guardring_ptap_w6000_h3000[_m1]
    cell: gdstk.Cell    # named prefix + name
    kind: str           # ptap or ntap
    inner: Rect         # (0, 0, w, h), dbu
    outer: Rect         # the tap ring's outer edge, dbu
    terminals: dict[str, list[Rect]]  # B: the ring's sides on its top conductor (li1, or met1)


def ring_width(r: Rules) -> int:
    """One width for every variant, so that met1 does not move the outline: the tap's minimum
    width (difftap.1), a licon (licon.1), and an mcon with met1 around it on both sides (m1.4)."""
    return max(r.layer("tap").min_width.value, r.layer("diff_contact").min_width.value,
               r.layer("mcon").min_width.value + 2 * r["met1_contact_enc"])


def _sides(inner: Rect, t: int) -> list[Rect]:
    """The ring of width t around inner: bottom and top across the corners, then left and right."""
    x0, y0, x1, y1 = inner
    return [(x0 - t, y0 - t, x1 + t, y0), (x0 - t, y1, x1 + t, y1 + t),
            (x0 - t, y0, x0, y1), (x1, y0, x1 + t, y1)]


def _column_clear(via, t: int) -> int:
    """How far a side's contact column stays from the inner corner: one contact spacing past the
    bottom and top rows, which sit centred across the ring."""
    return via.min_spacing.value - (t - via.min_width.value) // 2


def min_inner(r: Rules, kind: str, met1: bool) -> tuple[int, str]:
    """The smallest inner side, and why: the ring must stay legal across its opening, and each
    side must hold a contact column clear of the bottom and top rows."""
    t = ring_width(r)
    implant = r.layer("pimplant" if kind == "ptap" else "nimplant")
    tap = r.layer("tap")
    candidates = [(tap.min_spacing.value, f"tap spacing across the opening, {tap.min_spacing.rule}"),
                  (implant.min_spacing.value + 2 * r["tap_implant_enc"],
                   f"{implant.name} spacing across the opening, {implant.min_spacing.rule}")]
    for role in ("diff_contact", "mcon") if met1 else ("diff_contact",):
        via = r.layer(role)
        candidates.append((2 * _column_clear(via, t) + via.min_width.value,
                           f"one {via.name} on each side, {via.min_spacing.rule}"))
    return max(candidates)


def _check(r: Rules, inner, kind: str, met1: bool) -> tuple[int, int]:
    if kind not in KINDS:
        raise PCellError(f"kind {kind!r} is not one of {', '.join(KINDS)}")
    if isinstance(inner, str) or not isinstance(inner, Sequence) or len(inner) != 2:
        raise PCellError(f"inner {inner!r} is not a pair of numbers (width, height)")
    low, why = min_inner(r, kind, met1)
    return tuple(within(f"inner {side}", r.snap(number(f"inner {side}", v)), low, why, MAX_INNER, SIZE_LIMIT)
                 for side, v in zip(("width", "height"), inner))


def _contacts(d: Drawing, role: str, inner: Rect, t: int) -> None:
    """Contacts of one layer centred across the ring: rows along the bottom and top span the
    opening; columns along the left and right keep the contact spacing from those rows."""
    via = d.r.layer(role)
    size, space = via.min_width.value, via.min_spacing.value
    off = (t - size) // 2
    w, h = inner[2], inner[3]
    for x in contact_row(0, w, size, space, d.r.grid):
        for y in (-t + off, h + off):
            d.rect(role, (x, y, x + size, y + size))
    clear = _column_clear(via, t)
    for y in contact_row(clear, h - clear, size, space, d.r.grid):
        for x in (-t + off, w + off):
            d.rect(role, (x, y, x + size, y + size))


def _draw(r: Rules, w: int, h: int, kind: str, met1: bool, prefix: str, labels: bool) -> GuardRing:
    t = ring_width(r)
    inner = (0, 0, w, h)
    outer = grow(inner, t)
    name = f"guardring_{kind}_w{w}_h{h}" + ("_m1" if met1 else "")
    d = Drawing(r, prefix + name)
    sides = _sides(inner, t)
    for side in sides:
        d.rect("tap", side)
        d.rect("li1", side)
    _contacts(d, "diff_contact", inner, t)
    if met1:
        for side in sides:
            d.rect("met1", side)
        _contacts(d, "mcon", inner, t)
    # The implant is a ring too: an nfet inside a ptap ring (a pfet inside an ntap ring) has the
    # other implant. The ntap's nwell covers the inside, for the pfet placed there.
    enc = r["tap_implant_enc"]
    for side in _sides(grow(inner, -enc), t + 2 * enc):
        d.rect("pimplant" if kind == "ptap" else "nimplant", side)
    if kind == "ntap":
        d.enclose("nwell", outer, r["nwell_tap_enc"])
    top = "met1" if met1 else "li1"
    if labels:
        d.label(top, "B", sides[0], pin=True)
    return GuardRing(name, d.cell, kind, inner, outer, {"B": sides})


def guard_ring(r: Rules, inner=(6.0, 3.0), kind: str = "ptap", met1: bool = False, prefix: str = "",
               labels: bool = True) -> GuardRing:
    """A closed ptap or ntap ring around inner = (width, height) in um; met1=True adds mcon and
    met1 over the li1. labels=False leaves out the B label and pin, for a ring inside a cell
    whose own pins name its nets."""
    w, h = _check(r, inner, kind, met1)
    return _draw(r, w, h, kind, met1, prefix, labels)
