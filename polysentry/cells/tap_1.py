"""poly_sentry__tap_1: well tap, one site: a p+ tap to VGND below the nwell, an n+ tap to VPWR in it."""
from __future__ import annotations

from ..pcells import ntap, ptap
from ..pcells.draw import Drawing
from ..rules import Rules
from .row import Row

KIT_EQUIVALENT = "sky130_fd_sc_hd__tapvpwrvgnd_1"
SUMMARY = "well tap, one site: a p+ tap to VGND below the nwell, an n+ tap to VPWR in it"
SITES = 1
TAP_HEIGHT = 0.51


def build(r: Rules, row: Row, name: str, prefix: str) -> Drawing:
    """The cell `name`; its tap subcells' names start with the library's prefix too."""
    d = Drawing(r, name)
    width = row.frame(d, SITES, well_pins=False)
    p, n = ptap(r, TAP_HEIGHT, prefix, labels=False), ntap(r, TAP_HEIGHT, prefix, labels=False)
    x = (width - p.tap[2]) // 2
    # Each tap sits in the middle of its half of the row; its li1 strip runs into the rail.
    y_p = (row.nwell[0] - r["tap_nwell_space"] - p.h) // 2 // r.grid * r.grid
    y_n = (row.nwell[0] + row.height - n.h) // 2 // r.grid * r.grid
    d.place(p.cell, x, y_p)
    d.place(n.cell, x, y_n)
    d.rect("li1", (x, 0, x + p.tap[2], y_p))
    d.rect("li1", (x, y_n + n.h, x + n.tap[2], row.height))
    # Implants edge to edge, as the logic cells draw theirs, so that no two cells of neighbouring
    # (flipped) rows meet at a corner of theirs: each tap's own implant across the cell, the
    # logic cells' bands where they straddle the rails, and the threshold band.
    n_lo, p_hi = row.bands["nimplant"][0], row.bands["pimplant"][1]
    enc = r["tap_implant_enc"]
    d.rect("nimplant", (0, n_lo, width, -n_lo))
    d.rect("pimplant", (0, -n_lo, width, y_p + p.h + enc))
    d.rect("nimplant", (0, y_n - enc, width, 2 * row.height - p_hi))
    d.rect("pimplant", (0, 2 * row.height - p_hi, width, p_hi))
    row.band(d, "hvtp", width)
    return d
