"""Substrate and well taps: one contact column of tap diffusion, its implant and (ntap) its nwell.
The origin is the lower-left corner of the tap diffusion."""
from __future__ import annotations

from dataclasses import dataclass

import gdstk

from ..rules import Rules
from .draw import Drawing, Rect, contact_row, number, within
from .mos import MAX_W, MODEL_BINS


@dataclass
class Tap:
    name: str           # ntap_h1000
    cell: gdstk.Cell    # named prefix + name
    h: int              # dbu
    tap: Rect
    terminals: dict[str, list[Rect]]  # B: li1


def _tap(r: Rules, kind: str, h, prefix: str, labels: bool) -> Tap:
    c = r.layer("diff_contact").min_width.value
    tap_layer = r.layer("tap")
    h_dbu = r.snap(number("height", h))
    # A tap is one contact wide (licon.7 asks for enclosure only along the column).
    by_contact = c + 2 * r["tap_contact_enc_end"]
    by_area = r.snap_up(tap_layer.min_area / (c * r.dbu) / r.dbu)
    h_min, why = max((by_contact, f"tap contact, {r.rules['tap_contact_enc_end'].rule}"),
                     (by_area, f"tap area, {tap_layer.min_area_rule}"))
    # No taller than the widest device it serves.
    within("height", h_dbu, h_min, why, MAX_W, MODEL_BINS)
    name = f"{kind}_h{h_dbu}"
    d = Drawing(r, prefix + name)
    tap = d.rect("tap", (0, 0, c, h_dbu))
    for y in contact_row(r["tap_contact_enc_end"], h_dbu - r["tap_contact_enc_end"], c,
                         r.layer("diff_contact").min_spacing.value, r.grid):
        d.rect("diff_contact", (0, y, c, y + c))
    strip = d.rect("li1", (0, 0, c, h_dbu))
    if kind == "ntap":
        d.enclose("nimplant", tap, r["tap_implant_enc"])
        d.enclose("nwell", tap, r["nwell_tap_enc"])
    else:
        d.enclose("pimplant", tap, r["tap_implant_enc"])
    if labels:
        d.label("li1", "B", strip, pin=True)   # a port in Magic
    return Tap(name, d.cell, h_dbu, tap, {"B": [strip]})


def ntap(r: Rules, h: float = 1.0, prefix: str = "", labels: bool = True) -> Tap:
    """labels=False leaves out the B label, for a tap inside a cell whose own pins name its nets."""
    return _tap(r, "ntap", h, prefix, labels)


def ptap(r: Rules, h: float = 1.0, prefix: str = "", labels: bool = True) -> Tap:
    return _tap(r, "ptap", h, prefix, labels)
