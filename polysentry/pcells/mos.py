"""Fingered MOS PCells: defaults, check, draw.

Geometry: the gate poly always runs vertically (fixed gate orientation, for matching; no
parameter rotates it); fingers alternate S/D/S from the left; W is per finger; the origin is the
lower-left corner of the diffusion. S columns join on li1 above the diffusion, D columns below.
Every number comes from the rule table.

Dummies (dummies=N): N more fingers at each end, on the same pitch, W and L, that are off: their
gates and outer diffusions are tied to S (a poly head with licon and li1 onto the S bus above).
Each shares its inner diffusion with the active device's end column, which is S, except on the
right of an odd nf, where it is D: that dummy is then an off device between D and S. Magic
extracts every dummy as a device of the same model; the schematic lists them (netgen's sky130A
setup removes no device), and netgen merges those that are parallel (W added, L equal).

Gate contact (gate_contact="top", "bottom" or "both"): a poly head across the active fingers with
a row of licon, npc and li1, beyond the S (top) or D (bottom) bus, so a standalone device can be
wired; the head joins the fingers in place of the poly strap.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import gdstk

from ..rules import Rules
from .draw import Drawing, PCellError, Rect, contact_row, number, whole, within

GATE_CONTACTS = ("none", "top", "bottom", "both")


@dataclass
class Mos:
    name: str                   # variant name in dbu, e.g. nfet_w840_l150_nf4_sky130_fd_pr__nfet_01v8_lvt_d2
    cell: gdstk.Cell            # named prefix + name
    device: str
    w: int                      # per finger, dbu
    l: int
    nf: int                     # active fingers
    dummies: int                # dummy fingers at each end
    gate_contact: str
    diff: Rect
    terminals: dict[str, list[Rect]] = field(default_factory=dict)  # S, D: li1; G: poly, head li1 (dbu)


# Upper limits, each with its reason: the kit's models are binned up to W and L of 100 um
# (wmax, lmax in sky130_fd_pr__*__tt.pm3.spice); a variant stays small enough to draw and check.
MAX_W = 100_000
MAX_L = 100_000
MAX_FINGERS = 100
MAX_DUMMIES = 4
MODEL_BINS = "the largest the kit's models are binned for"
SIZE_LIMIT = "the size limit of one variant"


def _check(r: Rules, kind: str, w, l, nf, device: str, dummies, gate_contact) -> tuple[int, int, int, int]:
    """Refuse, before drawing, any parameter the rules cannot build."""
    if device not in r.devices:
        known = ", ".join(d for d in r.devices if r.devices[d].polarity == kind[0])
        raise PCellError(f"unknown device {device!r} for {kind} (known: {known})")
    dev = r.device(device)
    if dev.polarity != kind[0]:
        raise PCellError(f"device {device} is {dev.polarity}-channel: not for {kind}")
    if gate_contact not in GATE_CONTACTS:
        raise PCellError(f"gate contact {gate_contact!r} is not one of {', '.join(GATE_CONTACTS)}")
    w_dbu = within("width", r.snap(number("width", w)), dev.min_w.value, dev.min_w.what, MAX_W, MODEL_BINS)
    l_dbu = within("length", r.snap(number("length", l)), dev.min_l.value, dev.min_l.what, MAX_L, MODEL_BINS)
    nf = within("fingers", whole("fingers", nf), 1, "one finger", MAX_FINGERS, SIZE_LIMIT)
    dummies = within("dummies", whole("dummies", dummies), 0, "none", MAX_DUMMIES, SIZE_LIMIT)
    return w_dbu, l_dbu, nf, dummies


class _Head:
    """Poly heads with a row of licon, npc and li1 over a span of fingers: licon.8 on the sides,
    licon.8a above and below, li.5 at the ends of the li1 bar, licon.15 npc all round."""

    def __init__(self, r: Rules):
        self.r = r
        self.c = r.layer("poly_contact").min_width.value
        self.enc_x, self.enc_y = r["poly_contact_enc"], r["poly_contact_enc_end"]

    def draw(self, d: Drawing, x0: int, x1: int, licon_y: int) -> dict[str, Rect]:
        r, c = self.r, self.c
        left, right = _wide(x0, x1, c + 2 * self.enc_x, r.grid)
        poly = d.rect("poly", (left, licon_y - self.enc_y, right, licon_y + c + self.enc_y))
        xs = contact_row(poly[0] + self.enc_x, poly[2] - self.enc_x, c,
                         r.layer("poly_contact").min_spacing.value, r.grid)
        for x in xs:
            d.rect("poly_contact", (x, licon_y, x + c, licon_y + c))
        li_end = r["li_contact_enc_end"]
        li1 = d.rect("li1", (xs[0] - li_end, licon_y, xs[-1] + c + li_end, licon_y + c))
        npc = d.enclose("npc", (xs[0], licon_y, xs[-1] + c, licon_y + c), r["npc_contact_enc"])
        return {"poly": poly, "li1": li1, "npc": npc}


def _wide(x0: int, x1: int, width: int, grid: int) -> tuple[int, int]:
    """[x0, x1] grown on both sides (on the grid) to at least width."""
    grow = -(-max(0, width - (x1 - x0)) // (2 * grid)) * grid
    return x0 - grow, x1 + grow


def _draw(r: Rules, kind: str, w: int, l: int, nf: int, device: str, dummies: int, gate_contact: str,
          prefix: str, labels: bool) -> Mos:
    dev = r.device(device)
    name = f"{kind}_w{w}_l{l}_nf{nf}_{dev.model}" + (f"_d{dummies}" if dummies else "") \
        + ("" if gate_contact == "none" else f"_gc{gate_contact}")
    d = Drawing(r, prefix + name)
    c = r.layer("diff_contact").min_width.value
    c_space = r.layer("diff_contact").min_spacing.value
    li_space = r.layer("li1").min_spacing.value
    li_width = r.layer("li1").min_width.value
    gate_space = r["gate_contact_space"]
    sd_outer = max(r["diff_contact_enc_end"] + c + gate_space, r["sd_extension"])
    sd_inner = max(c + 2 * gate_space, r.layer("poly").min_spacing.value)
    fingers_all = nf + 2 * dummies
    length = 2 * sd_outer + fingers_all * l + (fingers_all - 1) * sd_inner

    diff = d.rect("diffusion", (0, 0, length, w))
    gates = [sd_outer + i * (l + sd_inner) for i in range(fingers_all)]
    active = gates[dummies:dummies + nf]
    left_dummies, right_dummies = gates[:dummies], gates[dummies + nf:]
    endcap = r["poly_endcap"]
    heads = _Head(r)
    # Where the heads' licon rows sit: clear of the diffusion (licon.14) and, on a pfet, of its
    # psdm (licon.9); a dummy tie's li1 then reaches the S bus.
    clear = max(r["poly_contact_diff_space"],
                r["implant_enc"] + r["poly_contact_psdm_space"] if dev.polarity == "p" else 0)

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
        # Active columns alternate S/D; a dummy's outer columns are S.
        term = "S" if i < dummies or i > dummies + nf or (i - dummies) % 2 == 0 else "D"
        strips[term].append(d.rect("li1", strip))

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

    # Dummies: fingers from endcap to endcap; each end's gates joined by a head whose li1 lies on
    # the S bus.
    ties = []
    for group in (left_dummies, right_dummies):
        if group:
            ties.append(heads.draw(d, group[0], group[-1] + l, w + clear))
            strips["S"].append(ties[-1]["li1"])
            for x in group:
                d.rect("poly", (x, -endcap, x + l, max(w + endcap, ties[-1]["poly"][1])))

    # Active fingers, reaching the gate heads asked for; a strap joins them when there is none.
    at_top, at_bottom = gate_contact in ("top", "both"), gate_contact in ("bottom", "both")
    g_heads = []
    if at_top:   # beyond everything drawn above: li1 (li.3), the ties' poly (poly.2) and npc (npc.2)
        y = max([w + clear] + [y1 + li_space for *_, y1 in strips["S"]]
                + [t["poly"][3] + r.layer("poly").min_spacing.value + heads.enc_y for t in ties]
                + [t["npc"][3] + r.layer("npc").min_spacing.value + r["npc_contact_enc"] for t in ties])
        g_heads.append(heads.draw(d, active[0], active[-1] + l, y))
    if at_bottom:
        low = min([y0 for _, y0, *_ in strips["D"]] + [0])
        y = min(low - li_space, -clear) - heads.c
        g_heads.append(heads.draw(d, active[0], active[-1] + l, y))
    y_top = g_heads[0]["poly"][1] if at_top else w + endcap
    y_bottom = g_heads[-1]["poly"][3] if at_bottom else -endcap
    fingers = [d.rect("poly", (x, y_bottom, x + l, y_top)) for x in active]
    if nf > 1 and not g_heads:
        d.rect("poly", (active[0], w + endcap, active[-1] + l, w + endcap + r.layer("poly").min_width.value))

    implant = "nimplant" if dev.polarity == "n" else "pimplant"
    d.enclose(implant, diff, r["implant_enc"])
    if dev.polarity == "p":
        d.enclose("nwell", diff, r["nwell_enc"])
    for marker in dev.markers:
        d.enclose(marker, diff, r["marker_enc"])

    gate = [head["li1"] for head in g_heads] + fingers
    if labels:   # on pin shapes, so that Magic makes ports of them
        for term in ("S", "D"):
            d.label("li1", term, strips[term][0], pin=True)
        d.label("li1" if g_heads else "poly", "G", gate[0], pin=True)
    return Mos(name, d.cell, device, w, l, nf, dummies, gate_contact, diff,
               {"S": strips["S"], "D": strips["D"], "G": gate})


def nfet(r: Rules, w: float = 1.0, l: float = 0.15, nf: int = 1, device: str = "nfet_01v8",
         dummies: int = 0, gate_contact: str = "none", prefix: str = "", labels: bool = True) -> Mos:
    """labels=False leaves out the S, D, G labels, for a device inside a cell whose own pins name its nets."""
    w_dbu, l_dbu, nf, dummies = _check(r, "nfet", w, l, nf, device, dummies, gate_contact)
    return _draw(r, "nfet", w_dbu, l_dbu, nf, device, dummies, gate_contact, prefix, labels)


def pfet(r: Rules, w: float = 1.0, l: float = 0.15, nf: int = 1, device: str = "pfet_01v8",
         dummies: int = 0, gate_contact: str = "none", prefix: str = "", labels: bool = True) -> Mos:
    w_dbu, l_dbu, nf, dummies = _check(r, "pfet", w, l, nf, device, dummies, gate_contact)
    return _draw(r, "pfet", w_dbu, l_dbu, nf, device, dummies, gate_contact, prefix, labels)
