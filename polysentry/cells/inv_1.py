"""poly_sentry__inv_1: static CMOS inverter on the hd row, three sites wide.

Stack, bottom to top: nfet under the nwell edge, the gate contact between the two devices (offset
to the source side so that A's li1 pad clears the output strip), pfet above; Y is one li1 strip over
both drains. Positions follow from the row and the rule table; only the device sizes are chosen.
"""
from __future__ import annotations

from ..pcells import nfet, pfet
from ..pcells.draw import Drawing
from ..rules import Rules
from .logic import Logic
from .row import Row

LOGIC = Logic(inputs=("A",), outputs={"Y": "!A"})
KIT_EQUIVALENT = "sky130_fd_sc_hd__inv_1"      # what the datasheet compares with
SITES = 3
NMOS = dict(w=0.65, l=0.15, nf=1, device="nfet_01v8")
PMOS = dict(w=1.0, l=0.15, nf=1, device="pfet_01v8_hvt")


def build(r: Rules, row: Row, name: str) -> Drawing:
    d = Drawing(r, name)
    width = row.frame(d, SITES)
    n, p = nfet(r, **NMOS), pfet(r, **PMOS)
    c = r.layer("poly_contact").min_width.value
    li_space = r.layer("li1").min_spacing.value

    # Vertical stack: pfet at the nwell edge, the gate contact below it (clear of the pfet's psdm,
    # licon.9), the nfet a licon.14 space below the contact.
    y_p = row.nwell[0] + r["nwell_enc"]
    assert y_p + p.terminals["D"][0][3] <= row.li_rail_bottom_vpwr - li_space, "pfet too wide for the row"
    to_pdiff = max(r["poly_contact_diff_space"], r["poly_contact_psdm_space"] + r["implant_enc"])
    contact_y = (y_p - to_pdiff - c, y_p - to_pdiff)
    assert row.bands["pimplant"][0] >= contact_y[1] + r["poly_contact_psdm_space"], "psdm band over the gate contact"
    y_n = min(contact_y[0] - r["poly_contact_diff_space"], row.nwell[0] - r["diff_nwell_space"]) - n.w
    assert y_n + n.terminals["D"][0][1] >= row.li_rail_top + li_space, "nfet too wide for the row"

    # Horizontal: A's li1 pad ends a li1 space before the drain strip; the contact sits inside it.
    drain_x = n.terminals["D"][0][0]
    pad_right = drain_x - li_space
    x0 = (width - n.diff[2]) // 2 // r.grid * r.grid
    contact_x = (x0 + pad_right - r["li_contact_enc_end"] - c, x0 + pad_right - r["li_contact_enc_end"])
    d.place(n.cell, x0, y_n)
    d.place(p.cell, x0, y_p)

    # Gate: a poly strip joins both fingers; a pad off its source side carries the contact (npc around it).
    gate_x = x0 + n.terminals["G"][0][0]
    d.rect("poly", (gate_x, y_n + n.terminals["G"][0][3], gate_x + n.l, y_p + p.terminals["G"][0][1]))
    d.rect("poly", (contact_x[0] - r["poly_contact_enc"], contact_y[0] - r["poly_contact_enc_end"],
                    gate_x + n.l, contact_y[1] + r["poly_contact_enc_end"]))
    d.rect("poly_contact", (contact_x[0], contact_y[0], contact_x[1], contact_y[1]))
    d.rect("npc", (contact_x[0] - r["npc_contact_enc"], contact_y[0] - r["npc_contact_enc"],
                   contact_x[1] + r["npc_contact_enc"], contact_y[1] + r["npc_contact_enc"]))
    a_pad = (contact_x[0] - r["li_contact_enc_end"], y_n + n.terminals["S"][0][3] + li_space,
             contact_x[1] + r["li_contact_enc_end"], y_p + p.terminals["S"][0][1] - li_space)
    d.label("li1", "A", d.rect("li1", a_pad), pin=True)

    # Y: the drain strips joined into one li1 strip; sources run to their rails.
    y_strip = (x0 + drain_x, y_n + n.terminals["D"][0][1], x0 + n.terminals["D"][0][2], y_p + p.terminals["D"][0][3])
    d.label("li1", "Y", d.rect("li1", y_strip), pin=True)
    s0, s_bottom, s1, _ = n.terminals["S"][0]
    d.rect("li1", (x0 + s0, 0, x0 + s1, y_n + s_bottom))
    d.rect("li1", (x0 + s0, y_p + p.terminals["S"][0][3], x0 + s1, row.height))

    for role in ("nimplant", "pimplant", "hvtp"):
        row.band(d, role, width)
    return d
