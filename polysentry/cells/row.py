"""The row every cell of ours sits on (spec [row], the sky130_fd_sc_hd row): outline, rails, wells,
the implant bands a logic cell fills edge to edge, and the routing grid of generated cells."""
from __future__ import annotations

from ..pcells.draw import Drawing, Rect
from ..rules import Rules


class Row:
    def __init__(self, rules: Rules, row: dict):
        self.r = rules
        um = rules.snap
        self.site = um(row["site_width"])
        self.height = um(row["height"])
        self.rail_half = um(row["rail_width"]) // 2
        self.li_rail_half = um(row["li_rail_width"]) // 2
        self.nwell = tuple(um(v) for v in row["nwell"])
        self.nwell_overhang = um(row["nwell_overhang"])
        self.bands = {role: tuple(um(v) for v in row[role]) for role in ("nimplant", "pimplant", "hvtp")}
        self.ndiff_bottom = um(row["ndiff_bottom"])
        self.pdiff_top = um(row["pdiff_top"])
        self.pin_x = tuple(um(v) for v in row["pin_grid_x"])     # offset, pitch
        self.pin_y = tuple(um(v) for v in row["pin_grid_y"])
        self.pin_access = tuple(um(v) for v in row["pin_access"])   # met1 width, height over a pin point

    @property
    def li_rail_top(self) -> int:
        """Top of the VGND li1 rail."""
        return self.li_rail_half

    @property
    def li_rail_bottom_vpwr(self) -> int:
        return self.height - self.li_rail_half

    @property
    def tracks(self) -> list[int]:
        """Heights of the pin grid's horizontal tracks whose li1 (and met1) wire clears both rails."""
        half = self.r.layer("li1").min_width.value // 2
        space = self.r.layer("li1").min_spacing.value
        offset, pitch = self.pin_y
        ys = range(offset, self.height, pitch)
        return [y for y in ys if y - half >= self.li_rail_top + space and y + half <= self.li_rail_bottom_vpwr - space]

    def pin_point(self, column: int, track: int) -> tuple[int, int]:
        """A point of the pin grid: column and track counted from the cell's lower-left corner."""
        return self.pin_x[0] + column * self.pin_x[1], self.pin_y[0] + track * self.pin_y[1]

    def pin_pad(self, x: int, y: int) -> Rect:
        """The met1 a block's via stack needs over the pin point (x, y): no other net comes nearer
        to it than met1's spacing."""
        w, h = self.pin_access
        return x - w // 2, y - h // 2, x + w // 2, y + h // 2

    def frame(self, d: Drawing, sites: int, well_pins: bool = True) -> int:
        """Outline, VGND/VPWR rails on met1 over li1 (mcon every site), the nwell band and the
        well pins VPB/VNB (not in a tap, which ties the wells to the rails). Returns the width."""
        w = sites * self.site
        d.rect("boundary", (0, 0, w, self.height))
        d.rect("areaid_sc", (0, 0, w, self.height))
        mcon = self.r.layer("mcon").min_width.value
        for net, y in (("VGND", 0), ("VPWR", self.height)):
            d.label("met1", net, d.rect("met1", (0, y - self.rail_half, w, y + self.rail_half)), pin=True)
            d.rect("li1", (0, y - self.li_rail_half, w, y + self.li_rail_half))
            for i in range(sites):
                x = i * self.site + (self.site - mcon) // 2
                d.rect("mcon", (x, y - mcon // 2, x + mcon, y + mcon // 2))
        d.rect("nwell", (-self.nwell_overhang, self.nwell[0], w + self.nwell_overhang, self.nwell[1]))
        if not well_pins:
            return w
        # Well pins sit where Magic and the kit expect them: small pin shapes on the rails' axis.
        pin_x = (self.site - mcon) // 2
        d.label("nwell", "VPB", (pin_x, self.height - mcon // 2, pin_x + mcon, self.height + mcon // 2), pin=True)
        d.label("pwell", "VNB", (pin_x, -mcon // 2, pin_x + mcon, mcon // 2), pin=True)
        return w

    def band(self, d: Drawing, role: str, width: int) -> Rect:
        y0, y1 = self.bands[role]
        return d.rect(role, (0, y0, width, y1))
