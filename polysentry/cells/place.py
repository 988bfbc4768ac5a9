"""Placement: a described cell's gate columns to x positions, its devices to diffusion, its gates
to poly lines with contacts. The S/D contact strips and the gate contact pads it leaves on li1
are the router's terminals.

Every row is one diffusion chain per run of columns: adjacent devices share diffusion where they
share a net (their orientation is chosen so that they do) and the description does not break
it. Each gap between two columns is the smallest that the rule checker (shapes.py) accepts for
the two columns and the diffusion between them, and each gate contact sits on the track height
that gives the narrowest cell; so no position is worked out by hand.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from itertools import product

from ..rules import Rules
from .description import CellDescription
from .netlist import Transistor
from .row import Row
from .shapes import LayoutError, Rect, Shape, Spacing, separation, violations

RAILS = {"n": "VGND", "p": "VPWR"}
MAX_GAP = 3000           # dbu: a gap the checker still refuses here means the description cannot work
# A strip straight across the channel saves the router an N-to-P connection through a crowded
# channel: worth this much cell width (dbu) to the placement.
THROUGH_WORTH = 200
BEAM = 80                # contact choices of one column carried on to the next (the cheapest)


@dataclass(frozen=True)
class Placed:
    """One transistor in its row: S/D nets facing left and right, diffusion y-range (dbu)."""
    device: Transistor
    row: str             # "n" or "p"
    left: str
    right: str
    w: int
    l: int
    y0: int
    y1: int


@dataclass(frozen=True)
class Region:
    """Diffusion beside a gate: shared by two columns, or the end of a chain (one side None)."""
    row: str
    left: int | None
    right: int | None
    net: str
    contacted: bool


@dataclass(frozen=True)
class Gate:
    """One poly contact: the gate net and the rows whose devices it feeds ("np", "n" or "p")."""
    net: str
    rows: str


@dataclass(frozen=True)
class Terminal:
    net: str
    li1: tuple[Rect, ...]       # a contact's li1: its pad or strip, and any stub on to a track


@dataclass
class Placement:
    width: int
    xs: list[int]                       # gate column centres
    shapes: list[Shape]                 # device geometry, contacts and the terminals' li1
    terminals: list[Terminal]
    contacts: dict[int, tuple[int, ...]]  # column -> licon centre y of each of its gates
    psdm_notches: list[Rect]
    sd_xs: list[int]                    # x of every S/D contact column
    pad_xs: list[int]                   # x of every gate contact


class Placer:
    def __init__(self, r: Rules, row: Row, desc: CellDescription):
        self.r, self.row, self.desc = r, row, desc
        self.c = r.layer("diff_contact").min_width.value
        self.half_c = self.c // 2
        self.devices = {name: self._placed(d) for name, d in desc.schematic.devices.items()}
        self.rows = {"n": [c.n for c in desc.columns], "p": [c.p for c in desc.columns]}
        self.oriented = {row: self._orient(row) for row in ("n", "p")}
        self.regions = self._regions()
        self.gates = [self._column_gates(j) for j in range(len(desc.columns))]
        self.through = self._through()         # the gaps that may take a strip across
        self.rules = self._spacings()
        self._columns: dict = {}
        self._checked: dict = {}
        self.choices = [self._alone(j, self._choices(j)) for j in range(len(desc.columns))]

    # --- devices and their rows ------------------------------------------------------------

    def _placed(self, d: Transistor) -> Placed:
        r = self.r
        dev = next((v for v in r.devices.values() if v.model == d.model), None)
        if dev is None:
            raise LayoutError(f"{d.name}: model {d.model} is not a device of the rule table")
        w, l = r.snap(d.w), r.snap(d.l)
        if w < dev.min_w.value or l < dev.min_l.value:
            raise LayoutError(f"{d.name}: w {w} / l {l} below the minimum {dev.min_w.value} / {dev.min_l.value} "
                              f"({dev.min_w.rule}, {dev.min_l.rule})")
        body = "VNB" if dev.polarity == "n" else "VPB"
        if d.body != body:
            raise LayoutError(f"{d.name}: body {d.body}, the row ties every {dev.polarity}-device to {body}")
        if dev.polarity == "n":
            y0 = self.row.ndiff_bottom
            return Placed(d, "n", d.source, d.drain, w, l, y0, y0 + w)
        y1 = self.row.pdiff_top
        return Placed(d, "p", d.source, d.drain, w, l, y1 - w, y1)

    def _orient(self, row: str) -> list[Placed | None]:
        """Orient each device of the row (swap S and D) so that the most neighbours share diffusion."""
        names = self.rows[row]
        best: dict[str | None, tuple[int, list]] = {None: (0, [])}
        for j, name in enumerate(names):
            if name is None:
                best = {None: (max(v[0] for v in best.values()), max(best.values(), key=lambda v: v[0])[1] + [None])}
                continue
            d = self.devices[name]
            joined = not self.desc.columns[j].break_before
            nxt: dict[str | None, tuple[int, list]] = {}
            for facing, (score, chosen) in sorted(best.items(), key=lambda kv: str(kv[0])):
                for left, right in ((d.left, d.right), (d.right, d.left)):
                    s = score + (joined and facing == left)
                    placed = Placed(d.device, d.row, left, right, d.w, d.l, d.y0, d.y1)
                    if right not in nxt or s > nxt[right][0]:
                        nxt[right] = (s, chosen + [placed])
            best = nxt
        return max(best.values(), key=lambda v: v[0])[1]

    def _shared(self, row: str, j: int) -> bool:
        """Does the device of column j share its left diffusion with column j-1?"""
        devs = self.oriented[row]
        return (j > 0 and devs[j] is not None and devs[j - 1] is not None
                and not self.desc.columns[j].break_before and devs[j - 1].right == devs[j].left)

    def _regions(self) -> list[Region]:
        uses: dict[str, int] = {}
        for j, col in enumerate(self.desc.columns):
            for net in {self.devices[d].device.gate for d in (col.p, col.n) if d}:
                uses[net] = uses.get(net, 0) + 1
        for pin in self.desc.pins:
            uses[pin] = uses.get(pin, 0) + 1
        spans = []
        for row, devs in self.oriented.items():
            for j, d in enumerate(devs):
                if d is None:
                    continue
                if self._shared(row, j):
                    spans.append((row, j - 1, j, d.left))
                else:
                    spans.append((row, None, j, d.left))
                if not (j + 1 < len(devs) and self._shared(row, j + 1)):
                    spans.append((row, j, None, d.right))
        for row, left, right, net in spans:
            uses[net] = uses.get(net, 0) + 1
        return [Region(row, left, right, net, net in RAILS.values() or uses[net] > 1 or left is None or right is None)
                for row, left, right, net in spans]

    def _through(self) -> set[tuple[int, int]]:
        """Gaps between two columns where an N and a P contact of one signal net face each other,
        so that one li1 strip may join them straight across the channel."""
        contacted = {(g.row, g.left, g.right): g.net for g in self.regions
                     if g.contacted and g.left is not None and g.right is not None}
        return {(left, right) for (row, left, right), net in contacted.items()
                if row == "n" and contacted.get(("p", left, right)) == net and net not in RAILS.values()}

    def _column_gates(self, j: int) -> list[Gate]:
        col = self.desc.columns[j]
        p = self.devices[col.p].device.gate if col.p else None
        n = self.devices[col.n].device.gate if col.n else None
        if p is not None and p == n:
            return [Gate(p, "np")]
        return [Gate(net, side) for net, side in ((n, "n"), (p, "p")) if net is not None]

    # --- the rules the placement is checked against -------------------------------------------

    def _spacings(self) -> list[Spacing]:
        r = self.r
        sp = lambda role: r.layer(role).min_spacing
        p_diff = r["poly_contact_psdm_space"] + r["implant_enc"]
        return [
            Spacing("diff_n", "diff_n", sp("diffusion").value, sp("diffusion").rule),
            Spacing("diff_p", "diff_p", sp("diffusion").value, sp("diffusion").rule),
            Spacing("poly", "poly", sp("poly").value, sp("poly").rule, conductor=True),
            Spacing("poly", "diff_n", r["poly_diff_space"], "poly.4"),
            Spacing("poly", "diff_p", r["poly_diff_space"], "poly.4"),
            Spacing("licon_diff", "poly", r["gate_contact_space"], "licon.11"),
            Spacing("licon_poly", "diff_n", r["poly_contact_diff_space"], r.rules["poly_contact_diff_space"].rule),
            Spacing("licon_poly", "diff_p", p_diff, "licon.9 + psdm.5a"),
            Spacing("licon_diff", "licon_diff", sp("diff_contact").value, sp("diff_contact").rule),
            Spacing("licon_poly", "licon_poly", sp("poly_contact").value, sp("poly_contact").rule),
            Spacing("licon_diff", "licon_poly", sp("diff_contact").value, sp("diff_contact").rule),
            Spacing("li1", "li1", sp("li1").value, sp("li1").rule, conductor=True),
            Spacing("npc", "licon_diff", r["npc_diff_contact_space"], r.rules["npc_diff_contact_space"].rule),
            Spacing("psdm_cut", "diff_p", r["implant_enc"], "psd.5a"),
        ]

    # --- contact heights ---------------------------------------------------------------------

    def _choices(self, j: int) -> list[tuple[int, ...]]:
        """Licon centre heights for the column's gate contacts: for each routing track between the
        rows, the height nearest the track that clears the column's own diffusion; a column with
        two gates (P and N) takes the lower for N and the higher for P, a poly spacing apart."""
        r, row = self.r, self.row
        def near(row_name: str) -> list[Placed]:
            """The column's device and the neighbours whose diffusion runs into its own."""
            devs = self.oriented[row_name]
            ks = [j] + ([j - 1] if self._shared(row_name, j) else []) + \
                 ([j + 1] if j + 1 < len(devs) and self._shared(row_name, j + 1) else [])
            return [devs[k] for k in ks if devs[k] is not None]
        tops = [d.y1 for d in near("n")]
        bottoms = [d.y0 for d in near("p")]
        low = max(tops, default=row.ndiff_bottom) + r["poly_contact_diff_space"] + self.half_c
        high = min(bottoms, default=row.pdiff_top) - r["poly_contact_psdm_space"] - r["implant_enc"] - self.half_c
        low, high = r.snap_up(low), high // r.grid * r.grid
        if low > high:
            heights = []
        else:   # the extremes, and the heights nearest each track between the rows whose pad covers it
            reach = r["li_contact_enc_end"]
            heights = sorted({low, high} | {min(max(y + d, low), high) for y in row.tracks[1:-1]
                                            for d in (-reach, reach)})
        gates = self.gates[j]
        # li1 over the licon (its 0.08 end enclosure above and below it, or left and right), on to
        # the nearest track away from the diffusion it must keep clear of
        options = []
        for c, side in product(heights, sorted({g.rows for g in gates})):
            above = min((y for y in row.tracks if y >= c), default=None)
            below = max((y for y in row.tracks if y <= c), default=None)
            track = {"n": above or below, "p": below or above}.get(side, min((above or below, below or above),
                                                                               key=lambda y: abs(y - c)))
            options += [(c, wide, track, shift) for wide in (False, True) for shift in self._shifts(j)
                        if (c, wide, track, shift) not in options]
        if len(gates) == 1:
            choices = [(o,) for o in options]
        else:
            pad = self.half_c + r["poly_contact_enc_end"]
            apart = 2 * pad + r.layer("poly").min_spacing.value
            # the N contact as low as it goes, the P contact as high: two heights each
            lows, highs = sorted({o[0] for o in options})[:2], sorted({o[0] for o in options})[-2:]
            choices = [(n, p) for n, p in product(options, options)
                       if n[0] in lows and p[0] in highs and p[0] - n[0] >= apart and n[3] == p[3]]
        if not choices:
            raise LayoutError(f"column {j + 1} ({'/'.join(g.net for g in gates)}): no track between the rows "
                              f"leaves room for its gate contact{'s' if len(gates) > 1 else ''} "
                              f"(licon.14 to the N diffusion, licon.9 to the P diffusion)")
        return choices

    def _alone(self, j: int, choices: list) -> list:
        """The choices that pass the checker with the column's own chain ends beside it."""
        ends = [g for g in self.regions if {g.left, g.right} == {j, None}]
        shapes = [s for g in ends for s in self.region_shapes(g, {j: 0})]
        kept = [h for h in choices if not violations(self.column_shapes(j, 0, h) + shapes, self.rules, first=True)]
        if not kept:
            raise LayoutError(f"column {j + 1}: no gate contact clears the contacts at the ends of its diffusion")
        return kept

    def _shifts(self, j: int) -> list[int]:
        """Sideways offsets of column j's gate contacts: none, or away from a through strip beside
        it, far enough that their li1 keeps its spacing from the strip at the narrowest gap."""
        r = self.r
        gaps = [g for g in self.through if j in g]
        if not gaps:
            return [0]
        li = r.layer("li1")
        contacted_gap = max(d.l for d in self.devices.values()) + self.c + 2 * r["gate_contact_space"]
        away = li.min_width.value + li.min_spacing.value - contacted_gap // 2
        sides = {1 if g[1] == j else -1 for g in gaps}       # a strip on the left pushes the pad right
        return [0] + [side * away for side in sorted(sides)]

    # --- geometry ----------------------------------------------------------------------------

    def column_shapes(self, j: int, x: int, heights: tuple[tuple[int, bool, int, int], ...]) -> list[Shape]:
        """Channel diffusion, poly line(s) and gate contact(s) of column j at x."""
        r = self.r
        shapes: list[Shape] = []
        endcap = r["poly_endcap"]
        spans = []                       # (net, y0, y1) of poly lines, each ending at its contact
        devs = {row: self.oriented[row][j] for row in ("n", "p")}
        for row, d in devs.items():
            if d is None:
                continue
            half = d.l // 2
            shapes.append(Shape(f"diff_{row}", (x - half, d.y0, x + half, d.y1), gates=frozenset({j})))
            shapes.append(Shape("poly", (x - half, d.y0, x + half, d.y1), d.device.gate, column=j))
        pad_x, pad_y = self.half_c + r["poly_contact_enc"], self.half_c + r["poly_contact_enc_end"]
        npc = self.half_c + r["npc_contact_enc"]
        li_y = self.half_c + r["li_contact_enc_end"]
        li_half = r.layer("li1").min_width.value // 2
        for gate, (c, wide, track, shift) in zip(self.gates[j], heights):
            n, p = (devs["n"] if "n" in gate.rows else None), (devs["p"] if "p" in gate.rows else None)
            d = n or p
            half = d.l // 2
            lo = n.y0 - endcap if n else c
            hi = p.y1 + endcap if p else c
            # field poly: the line outside the channels, from end cap to end cap through the contact
            cuts = sorted([(dv.y0, dv.y1) for dv in (n, p) if dv is not None])
            y = lo
            for y0, y1 in cuts + [(hi, hi)]:
                if y0 > y:
                    shapes.append(Shape("poly", (x - half, y, x + half, y0), gate.net, column=j, field_poly=True))
                y = max(y, y1)
            spans.append((gate.net, lo, hi))
            px = x + shift          # the contact's centre: on the gate, or beside it (see _shifts)
            shapes += [Shape("poly", (px - pad_x, c - pad_y, px + pad_x, c + pad_y), gate.net, column=j, field_poly=True),
                       Shape("licon_poly", (px - self.half_c, c - self.half_c, px + self.half_c, c + self.half_c), gate.net),
                       Shape("npc", (px - npc, c - npc, px + npc, c + npc))]
            psdm_gap = r["poly_contact_psdm_space"]
            if c + self.half_c + psdm_gap > self.row.bands["pimplant"][0]:   # the P implant steps back
                shapes.append(Shape("psdm_cut", (px - self.half_c - psdm_gap, self.row.bands["pimplant"][0],
                                                 px + self.half_c + psdm_gap, c + self.half_c + psdm_gap)))
            ex, ey = (li_y, self.half_c) if wide else (self.half_c, li_y)
            shapes.append(Shape("li1", (px - ex, c - ey, px + ex, c + ey), gate.net))
            if not (c - ey <= track - li_half and track + li_half <= c + ey):    # a stub on to the track
                shapes.append(Shape("li1", (px - li_half, min(c, track - li_half), px + li_half, max(c, track + li_half)),
                                    gate.net))
        return shapes

    def region_shapes(self, reg: Region, xs: dict[int, int], across: frozenset = frozenset()) -> list[Shape] | None:
        """Diffusion (and contact, li1 strip) of one region; None where the gap is too narrow for it."""
        r = self.r
        devs = self.oriented[reg.row]
        layer = f"diff_{reg.row}"
        c, hc = self.c, self.half_c
        gcs = r["gate_contact_space"]
        if reg.left is not None and reg.right is not None:
            a, b = devs[reg.left], devs[reg.right]
            x0, x1 = xs[reg.left] + a.l // 2, xs[reg.right] - b.l // 2
            y0, y1 = max(a.y0, b.y0), min(a.y1, b.y1)
            shapes = [Shape(layer, (x0, y0, x1, y1), gates=frozenset({reg.left, reg.right}))]
            if a.w != b.w:      # the wider device's diffusion runs sd_extension past its gate
                tall, edge, sign = (reg.left, x0, 1) if a.w > b.w else (reg.right, x1, -1)
                t = devs[tall]
                reach = x1 - x0 - r["poly_diff_space"]
                if reach < r["sd_extension"]:
                    return None
                ends = sorted((edge, edge + sign * reach))
                shapes.append(Shape(layer, (ends[0], t.y0, ends[1], t.y1), gates=frozenset({tall})))
            if reg.contacted and x1 - x0 < c + 2 * gcs:
                return None
            xm = (x0 + x1) // 2 // r.grid * r.grid - hc
        else:
            j = reg.left if reg.left is not None else reg.right
            d = devs[j]
            end = gcs + c + r["diff_contact_enc"]
            if reg.left is not None:
                x0 = xs[j] + d.l // 2
                x1 = x0 + max(end, r["sd_extension"])
                xm = x0 + gcs
            else:
                x1 = xs[j] - d.l // 2
                x0 = x1 - max(end, r["sd_extension"])
                xm = x1 - gcs - c
            y0, y1 = d.y0, d.y1
            shapes = [Shape(layer, (x0, y0, x1, y1), gates=frozenset({j}))]
        if reg.contacted:
            # the contact sits an li1 end enclosure outside the first track, so that its strip just
            # covers that track and keeps a spacing from the next one
            enc = r["li_contact_enc_end"]
            yc = self.row.tracks[0] - enc if reg.row == "n" else self.row.tracks[-1] + enc
            shapes.append(Shape("licon_diff", (xm, yc - hc, xm + c, yc + hc), reg.net))
            strip = self._strip(reg, xm, yc)
            if (reg.left, reg.right) in across:     # on across the channel to the other row's contact
                half = hc + r["li_contact_enc_end"]
                strip = (strip[0], self.row.tracks[0] - r["li_contact_enc_end"] - half, strip[2],
                         self.row.tracks[-1] + r["li_contact_enc_end"] + half)
            shapes.append(Shape("li1", strip, reg.net))
        return shapes

    def _strip(self, reg: Region, xm: int, yc: int) -> Rect:
        """The li1 over a diffusion contact; a rail's strip runs on into the rail."""
        half = self.half_c + self.r["li_contact_enc_end"]
        y0, y1 = yc - half, yc + half
        if reg.net == RAILS[reg.row]:
            y0, y1 = (0, y1) if reg.row == "n" else (y0, self.row.height)
        elif reg.net in RAILS.values():
            raise LayoutError(f"{reg.net} on a {reg.row}-device's diffusion: the row only reaches "
                              f"{RAILS[reg.row]} from {reg.row}-devices")
        return xm, y0, xm + self.c, y1

    def _pair_regions(self, a: int, b: int) -> list[Region]:
        """Regions that lie between columns a and b (and the ends that stick out of them)."""
        return [g for g in self.regions if {g.left, g.right} & {a, b} and not ({g.left, g.right} - {a, b, None})]

    def _column_at(self, j: int, x: int, heights) -> list[Shape]:
        key = (j, heights)
        if key not in self._columns:
            self._columns[key] = self.column_shapes(j, 0, heights)
        return [Shape(s.layer, (s.rect[0] + x, s.rect[1], s.rect[2] + x, s.rect[3]), s.net, s.gates, s.column,
                      s.field_poly) for s in self._columns[key]]

    def _regions_at(self, a: int, b: int, gap: int, across: bool) -> dict[int, list[Shape]] | None:
        """The diffusion between columns a (at 0) and b (at gap) and at their outer ends: for each
        column, the pieces between the two and its own outer end."""
        key = ("regions", a, gap, across)
        if key not in self._checked:
            touching: dict[int, list[Shape]] | None = {a: [], b: []}
            for reg in self._pair_regions(a, b):
                extra = self.region_shapes(reg, {a: 0, b: gap}, frozenset({(a, b)} if across else ()))
                if extra is None:
                    touching = None
                    break
                between = (reg.left, reg.right) in ((a, b), (a, None), (None, b))
                for j in (a, b) if between else tuple({reg.left, reg.right} - {None}):
                    touching[j] += extra
            self._checked[key] = touching
        return self._checked[key]

    def _clean(self, key: tuple, shapes, rules: list[Spacing]) -> bool:
        if key not in self._checked:
            self._checked[key] = not violations(shapes(), rules, first=True)
        return self._checked[key]

    def _fits(self, a: int, b: int, ha, hb, gap: int, across: bool) -> bool:
        """Columns a (at 0) and b (at gap) with the diffusion between them pass the checker. The
        check is split so that each part is done once: a with the diffusion, b with it, a with b."""
        regions = self._regions_at(a, b, gap, across)
        if regions is None:
            return False
        left, right = self._column_at(a, 0, ha), self._column_at(b, gap, hb)
        contacts = [sh for sh in regions[a] + regions[b] if sh.layer == "licon_diff"]
        # a's and b's own diffusion join through the diffusion between them, checked with it
        between = [rule for rule in self.rules if not (rule.a == rule.b and rule.a.startswith("diff"))]
        return (self._clean(("a", a, ha, gap, across), lambda: left + regions[a], self.rules)
                and self._clean(("b", b, hb, gap, across), lambda: right + regions[b], self.rules)
                and self._clean(("ab", a, ha, hb, gap, across),
                                lambda: left + right + contacts + _npc_hull(left + right, self.r), between))

    def _search(self, fits, low: int) -> int | None:
        """The smallest gap (on the grid, above low) that fits accepts; more room never breaks a
        spacing rule, so the search halves the interval."""
        grid = self.r.grid
        if not fits(MAX_GAP):
            return None
        lo, hi = low // grid - 1, MAX_GAP // grid
        while hi - lo > 1:
            mid = (lo + hi) // 2
            lo, hi = (lo, mid) if fits(mid * grid) else (mid, hi)
        return hi * grid

    def _side_gap(self, j: int, h, a: int, across: bool) -> int | None:
        """The smallest gap between columns a and a + 1 at which column j (one of them), with
        contact choice h, clears the diffusion between them."""
        key = ("side", j, h, a, across)
        if key not in self._checked:
            def fits(gap: int) -> bool:
                regions = self._regions_at(a, a + 1, gap, across)
                if regions is None:
                    return False
                x = 0 if j == a else gap
                return not violations(self._column_at(j, x, h) + regions[j], self.rules, first=True)
            self._checked[key] = self._search(fits, self._poly_gap(a))
        return self._checked[key]

    def _poly_gap(self, a: int) -> int:
        cols = (self.desc.columns[a], self.desc.columns[a + 1])
        return max(self.devices[d].l for c in cols for d in (c.p, c.n) if d) + self.r.layer("poly").min_spacing.value

    def _column_gap(self, a: int, ha, hb) -> int:
        """The smallest gap at which the shapes of columns a and a + 1 keep every spacing rule
        from each other: for each pair of shapes too close in y, the x distance the rule needs."""
        key = ("cols", a, ha, hb)
        if key not in self._checked:
            left, right = self._column_at(a, 0, ha), self._column_at(a + 1, 0, hb)
            by_layer: dict[str, list[Shape]] = {}
            for sh in right:
                by_layer.setdefault(sh.layer, []).append(sh)
            need = self._poly_gap(a)
            for rule in self.rules:
                if rule.a == rule.b and rule.a.startswith("diff"):
                    continue        # the diffusion between them is checked with each column
                for la, lb in {(rule.a, rule.b), (rule.b, rule.a)}:
                    for s in (sh for sh in left if sh.layer == la):
                        for t in by_layer.get(lb, ()):
                            dy = max(s.rect[1] - t.rect[3], t.rect[1] - s.rect[3])
                            if dy >= rule.distance:
                                continue
                            dx = rule.distance if dy <= 0 else math.sqrt(rule.distance ** 2 - dy ** 2)
                            need = max(need, math.ceil(s.rect[2] - t.rect[0] + dx - 1e-6))
            grid = self.r.grid
            self._checked[key] = -(-need // grid) * grid
        return self._checked[key]

    def _gap(self, a: int, b: int, ha, hb, across: bool) -> int | None:
        """The smallest distance between gate columns a and b that passes the rule checker: the
        largest of what each column needs from the diffusion between them and what the two need
        from each other, confirmed on the whole pair (NPC and implant cut-backs merge across)."""
        parts = [self._side_gap(a, ha, a, across), self._side_gap(b, hb, a, across), self._column_gap(a, ha, hb)]
        if None in parts:
            return None
        gap = max(parts)
        while gap <= MAX_GAP:
            if self._fits(a, b, ha, hb, gap, across):
                return gap
            gap += self.r.grid
        return None

    def place(self) -> Placement:
        n = len(self.desc.columns)
        cache: dict = {}

        def step(a: int, ha, hb) -> tuple[float, int, bool] | None:
            """(cost, gap, across) of the best join of columns a and a + 1."""
            key = (a, ha, hb)
            if key not in cache:
                options = []
                for across in (False, True) if (a, a + 1) in self.through else (False,):
                    g = self._gap(a, a + 1, ha, hb, across)
                    if g is not None:
                        options.append((g - THROUGH_WORTH * across, g, across))
                cache[key] = min(options) if options else None
            return cache[key]

        # The narrowest chain of gaps over every column's contact choices (and strips across).
        best = {h: (0.0, [h], []) for h in self.choices[0]}
        for j in range(1, n):
            nxt = {}
            for h in self.choices[j]:
                options = [(w + st[0], hs + [h], ss + [st]) for hp, (w, hs, ss) in best.items()
                           if (st := step(j - 1, hp, h)) is not None]
                if options:
                    nxt[h] = min(options, key=lambda o: o[0])
            if not nxt:
                raise LayoutError(f"columns {j} and {j + 1}: no spacing up to {MAX_GAP / 1000:g} um passes the rules")
            best = dict(sorted(nxt.items(), key=lambda kv: kv[1][0])[:BEAM])
        _, heights, steps = min(best.values(), key=lambda o: o[0])
        across = frozenset((j, j + 1) for j, st in enumerate(steps) if st[2])
        self.plan = (heights, [st[1] for st in steps], across)
        return self._finish(*self.plan)

    def widened(self, extra: list[int]) -> Placement:
        """The placement again with each gap widened by extra[gap] (room the router asked for)."""
        heights, gaps, across = self.plan
        return self._finish(heights, [g + e for g, e in zip(gaps, extra)], across)

    def _all_shapes(self, xs: dict[int, int], heights: list, across: frozenset) -> list[Shape]:
        shapes = [s for j in range(len(heights)) for s in self.column_shapes(j, xs[j], heights[j])]
        for reg in self.regions:
            extra = self.region_shapes(reg, xs, across)
            if extra is None:
                raise LayoutError(f"region {reg} does not fit")
            shapes += extra
        return shapes

    def _finish(self, heights: list, gaps: list[int], across: frozenset) -> Placement:
        r, grid = self.r, self.r.grid
        # Whole-cell check: a rule broken between columns that are not neighbours widens the gap
        # to the right of the leftmost column it touches, a grid step at a time.
        for _ in range(MAX_GAP // grid):
            xs = {0: 0}
            for j, g in enumerate(gaps, 1):
                xs[j] = xs[j - 1] + g
            shapes = self._all_shapes(xs, heights, across)
            found = violations(shapes + _npc_hull(shapes, r), self.rules)
            if not found:
                break
            left = max(j for j, x in xs.items() if x <= found[0].x + self.r.grid) if found[0].x >= 0 else 0
            if left >= len(gaps):
                raise LayoutError(str(found[0]))
            gaps[left] += grid
        else:
            raise LayoutError(f"placement does not settle: {found[0]}")
        # Half of each layer's spacing between the outermost shape and the cell edge, so that any
        # neighbour that keeps the same margin abuts cleanly; a P-implant cut-back keeps a whole
        # implant width of band between it and the edge.
        half = lambda role: -(-r.layer(role).min_spacing.value // 2)
        margin = {"diff_n": half("diffusion"), "diff_p": half("diffusion"), "poly": half("poly"),
                  "li1": half("li1"), "licon_diff": half("diff_contact"), "licon_poly": half("poly_contact"),
                  "npc": half("npc"), "psdm_cut": r.layer("pimplant").min_width.value}
        need_left = max(margin[s.layer] - s.rect[0] for s in shapes if s.layer in margin)
        right = max(s.rect[2] + margin[s.layer] for s in shapes if s.layer in margin)
        site = self.row.site
        width = -(-(right + need_left) // site) * site
        offset = (need_left + (width - right - need_left) // 2) // grid * grid
        xs = {j: x + offset for j, x in xs.items()}
        shapes = self._all_shapes(xs, heights, across)
        terminals = _terminals([s for s in shapes if s.layer == "li1"])
        notches = self._psdm_notches(shapes, width)
        sd_xs = sorted({s.rect[0] + self.half_c for s in shapes if s.layer == "licon_diff"})
        pad_xs = sorted({s.rect[0] + self.half_c for s in shapes if s.layer == "licon_poly"})
        return Placement(width, [xs[j] for j in range(len(heights))], shapes, terminals,
                         dict(enumerate(heights)), notches, sd_xs, pad_xs)

    def _psdm_notches(self, shapes: list[Shape], width: int) -> list[Rect]:
        """The P-implant band cut back over poly contacts that sit too close below it (licon.9)."""
        r = self.r
        band = self.row.bands["pimplant"]
        psdm = r.layer("pimplant").min_spacing.value
        notches = [s.rect for s in _bridged(shapes, "psdm_cut", psdm)]
        for x0, _, x1, y1 in notches:
            for p in (s for s in shapes if s.layer == "diff_p"):
                if separation(p.rect, (x0, band[0], x1, y1)) < r["implant_enc"]:
                    raise LayoutError(f"the P-implant notch at x {x0 / 1000:.3f} um leaves P diffusion "
                                      f"without its {r['implant_enc'] / 1000:g} um enclosure ({r.rules['implant_enc'].rule})")
        return notches


def _terminals(li1: list[Shape]) -> list[Terminal]:
    """The li1 shapes of one net that touch are one terminal."""
    groups: list[list[Shape]] = []
    for s in li1:
        joined = [g for g in groups if g[0].net == s.net and any(separation(s.rect, t.rect) <= 0 for t in g)]
        for g in joined:
            groups.remove(g)
        groups.append([s] + [t for g in joined for t in g])
    return [Terminal(g[0].net, tuple(t.rect for t in g)) for g in groups]


def _hulls(shapes: list[Shape], layer: str, space: int) -> list[Shape]:
    """Shapes of a layer nearer each other than its spacing are drawn as one: their bounding box."""
    boxes = [s.rect for s in shapes if s.layer == layer]
    merged = True
    while merged:
        merged = False
        for i in range(len(boxes)):
            for k in range(i + 1, len(boxes)):
                if separation(boxes[i], boxes[k]) < space:
                    a, b = boxes[i], boxes.pop(k)
                    boxes[i] = (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))
                    merged = True
                    break
            if merged:
                break
    return [Shape(layer, b) for b in boxes]


def _bridged(shapes: list[Shape], layer: str, space: int) -> list[Shape]:
    """Cut-backs of an implant band nearer each other than its spacing, joined by a bridge as high
    as the lower of the two, so that no sliver of implant narrower than its width is left."""
    cuts = sorted(s.rect for s in shapes if s.layer == layer)
    bridges = [(a[2], a[1], b[0], min(a[3], b[3])) for a, b in zip(cuts, cuts[1:]) if 0 < b[0] - a[2] < space]
    return [Shape(layer, rect) for rect in cuts + bridges]


def _npc_hull(shapes: list[Shape], r: Rules) -> list[Shape]:
    """NPC as drawn (merged where too close) and the P-implant cut-backs as drawn (bridged)."""
    return (_hulls(shapes, "npc", r.layer("npc").min_spacing.value)
            + _bridged(shapes, "psdm_cut", r.layer("pimplant").min_spacing.value))


def place(r: Rules, row: Row, desc: CellDescription) -> Placement:
    return Placer(r, row, desc).place()
