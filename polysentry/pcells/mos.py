"""Fingered MOS PCells: defaults, check, draw.

Geometry: the gate poly always runs vertically (fixed gate orientation, for matching); fingers
alternate S/D/S from the left; W is per finger; the origin is the lower-left corner of the
active. Every number comes from the rule table.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import gdstk

from ..rules import Rules
from .draw import Drawing, PCellError, Rect, contact_row, number, whole, within


@dataclass
class Mos:
    name: str                   # variant name in dbu, e.g. nfet_w840_l150_nf4_sky130_fd_pr__nfet_01v8_lvt
    cell: gdstk.Cell            # named prefix + name
    device: str
    w: int                      # per finger, dbu
    l: int
    nf: int
    diff: Rect
    terminals: dict[str, list[Rect]] = field(default_factory=dict)  # S, D: li1; G: poly (dbu)


# Upper limits, each with its reason: the kit's models are binned up to W and L of 100 um
# (wmax, lmax in sky130_fd_pr__*__tt.pm3.spice); a variant stays small enough to draw and check.
MAX_W = 100_000
MAX_L = 100_000
MAX_FINGERS = 100
MODEL_BINS = "the largest the kit's models are binned for"
SIZE_LIMIT = "the size limit of one variant"


def _check(r: Rules, kind: str, w, l, nf, device: str) -> tuple[int, int, int]:
    """Refuse, before drawing, any parameter the rules cannot build."""
    if device not in r.devices:
        known = ", ".join(d for d in r.devices if r.devices[d].polarity == kind[0])
        raise PCellError(f"unknown device {device!r} for {kind} (known: {known})")
    dev = r.device(device)
    if dev.polarity != kind[0]:
        raise PCellError(f"device {device} is {dev.polarity}-channel: not for {kind}")
    w_dbu = within("width", r.snap(number("width", w)), dev.min_w.value, dev.min_w.what, MAX_W, MODEL_BINS)
    l_dbu = within("length", r.snap(number("length", l)), dev.min_l.value, dev.min_l.what, MAX_L, MODEL_BINS)
    nf = within("fingers", whole("fingers", nf), 1, "one finger", MAX_FINGERS, SIZE_LIMIT)
    return w_dbu, l_dbu, nf


def _draw(r: Rules, kind: str, w: int, l: int, nf: int, device: str, prefix: str) -> Mos:
    dev = r.device(device)
    name = f"{kind}_w{w}_l{l}_nf{nf}_{dev.model}"
    d = Drawing(r, prefix + name)
    c = r.layer("diff_contact").min_width.value
    c_space = r.layer("diff_contact").min_spacing.value
    li_space = r.layer("li1").min_spacing.value
    li_width = r.layer("li1").min_width.value
    gate_space = r["gate_contact_space"]
    sd_outer = max(r["diff_contact_enc_end"] + c + gate_space, r["sd_extension"])
    sd_inner = max(c + 2 * gate_space, r.layer("poly").min_spacing.value)
    length = 2 * sd_outer + nf * l + (nf - 1) * sd_inner

    diff = d.rect("diffusion", (0, 0, length, w))
    gates = [sd_outer + i * (l + sd_inner) for i in range(nf)]
    endcap = r["poly_endcap"]
    fingers = [d.rect("poly", (x, -endcap, x + l, w + endcap)) for x in gates]
    if nf > 1:   # one gate net: a strap joins the fingers past the top endcap
        strap_top = w + endcap + r.layer("poly").min_width.value
        d.rect("poly", (gates[0], w + endcap, gates[-1] + l, strap_top))

    # S/D contact columns: outer ones at the diff's end enclosure, inner ones centred between gates.
    col_x = [r["diff_contact_enc_end"]] + [x + l + gate_space for x in gates[:-1]] + [length - r["diff_contact_enc_end"] - c]
    # As many contacts as fit with their li1 strip (li.5 end enclosure) inside the diff, centred:
    # the strip then leaves the diff's ends free for the cell's own li1.
    li_end = r["li_contact_enc_end"]
    margin = max(r["diff_contact_enc"], li_end)
    rows = contact_row(margin, w - margin, c, c_space, r.grid)
    strips: dict[str, list[Rect]] = {"S": [], "D": []}
    for i, x in enumerate(col_x):
        for y in rows:
            d.rect("diff_contact", (x, y, x + c, y + c))
        strip = (x, rows[0] - li_end, x + c, rows[-1] + c + li_end)
        strips["S" if i % 2 == 0 else "D"].append(d.rect("li1", strip))

    # Columns of one terminal join on li1: S above the active, D below.
    for term, sign in (("S", 1), ("D", -1)):
        cols = strips[term]
        if len(cols) < 2:
            continue
        y_near = w + li_space if sign > 0 else -li_space - li_width
        bus = (cols[0][0], y_near, cols[-1][2], y_near + li_width)
        d.rect("li1", bus)
        for x0, y0, x1, y1 in cols:
            d.rect("li1", (x0, y1, x1, bus[1]) if sign > 0 else (x0, bus[3], x1, y0))
        strips[term] = cols + [bus]

    implant = "nimplant" if dev.polarity == "n" else "pimplant"
    d.enclose(implant, diff, r["implant_enc"])
    if dev.polarity == "p":
        d.enclose("nwell", diff, r["nwell_enc"])
    for marker in dev.markers:
        d.enclose(marker, diff, r["marker_enc"])

    for term in ("S", "D"):
        d.label("li1", term, strips[term][0])
    d.label("poly", "G", fingers[0])
    return Mos(name, d.cell, device, w, l, nf, diff, {"S": strips["S"], "D": strips["D"], "G": fingers})


def nfet(r: Rules, w: float = 1.0, l: float = 0.15, nf: int = 1, device: str = "nfet_01v8",
         prefix: str = "") -> Mos:
    w_dbu, l_dbu, nf = _check(r, "nfet", w, l, nf, device)
    return _draw(r, "nfet", w_dbu, l_dbu, nf, device, prefix)


def pfet(r: Rules, w: float = 1.0, l: float = 0.15, nf: int = 1, device: str = "pfet_01v8",
         prefix: str = "") -> Mos:
    w_dbu, l_dbu, nf = _check(r, "pfet", w, l, nf, device)
    return _draw(r, "pfet", w_dbu, l_dbu, nf, device, prefix)
