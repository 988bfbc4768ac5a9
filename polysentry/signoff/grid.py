"""The PCell grid: every PCell kind over a grid of its parameters, each variant placed as a user
places it, for both DRC decks, netgen's merged W/L, the closed-ring and the connectivity checks.

A MOS variant sits inside a guard ring of its body's kind (a ptap ring around an nfet, an ntap
ring and its nwell around a pfet), so that the well-tap rules hold; the cell that places it
labels S, D, G and the ring's B on pin shapes, as a user wires a device. Rings and via stacks
are placed alone. The variants go into one layout per group (a device, the rings, the stacks),
tiled in rows, so that each tool starts once per group.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

import gdstk

from ..pcells import GuardRing, Mos, ViaStack, guard_ring, nfet, pfet, via_stack
from ..pcells.draw import Drawing
from ..pcells.mos import GATE_CONTACTS
from ..pcells.ring import KINDS, min_inner
from ..pcells.via import METALS
from ..rules import Rules
from . import magic, netgen
from .connect import joined
from .rings import ring_problem

# The grid. MOS: every device x every (nf, dummies, gate contact), each such triple at one
# (W, L) of the 3 x 3 below, taken in turn, so that every value meets every other value of
# its own kind.
WIDTHS = ("min", 1.0, 5.0)
LENGTHS = ("min", 0.5, 1.0)
FINGERS = (1, 2, 7, 16)
DUMMIES = (0, 1, 2)
RING_INNERS = ("min", (1.0, 1.0), (6.0, 3.0), (2.5, 10.0))
VIA_ARRAYS = ((1, 1), (2, 1), (3, 2))
MARGIN = 0.3        # um from a device's outline to its ring's inner edge
GAP = 2.0           # um between placed variants (more than nwell.2a between their wells)
ROW_WIDTH = 300.0   # um: a layout's rows wrap past this width
DEVICE_LINE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s.*\bw=(\S+)\s+l=(\S+)", re.MULTILINE)


RING_GROUP, VIA_GROUP = "grid_guardring", "grid_viastack"


@dataclass(frozen=True)
class Placed:
    """One variant as a user places it: `cell` holds it (and its ring), `variant` is the PCell."""
    cell: gdstk.Cell
    variant: Mos | GuardRing | ViaStack


def mos_variants(r: Rules, device: str) -> list[Mos]:
    dev = r.device(device)
    build = nfet if dev.polarity == "n" else pfet
    sizes = list(itertools.product(WIDTHS, LENGTHS))
    variants = []
    for k, (nf, dummies, gate_contact) in enumerate(itertools.product(FINGERS, DUMMIES, GATE_CONTACTS)):
        w, l = sizes[k % len(sizes)]
        variants.append(build(r, w=dev.min_w.value / 1000 if w == "min" else w,
                              l=dev.min_l.value / 1000 if l == "min" else l, nf=nf, device=device,
                              dummies=dummies, gate_contact=gate_contact, labels=False))
    return variants


def ring_variants(r: Rules) -> list[GuardRing]:
    rings = []
    for kind, met1, inner in itertools.product(KINDS, (False, True), RING_INNERS):
        side = min_inner(r, kind, met1)[0] / 1000
        rings.append(guard_ring(r, inner=(side, side) if inner == "min" else inner, kind=kind, met1=met1))
    return rings


def via_variants(r: Rules) -> list[ViaStack]:
    return [via_stack(r, lower, upper, cols=cols, rows=rows)
            for i, lower in enumerate(METALS) for upper in METALS[i + 1:] for cols, rows in VIA_ARRAYS]


def in_ring(r: Rules, m: Mos) -> Placed:
    """The device inside a guard ring of its body's kind, MARGIN clear of its outline all round."""
    (x0, y0), (x1, y1) = m.cell.bounding_box()
    margin = r.snap(MARGIN)
    ring = guard_ring(r, inner=(round(x1 - x0, 3) + 2 * MARGIN, round(y1 - y0, 3) + 2 * MARGIN),
                      kind="ptap" if r.device(m.device).polarity == "n" else "ntap", labels=False)
    d = Drawing(r, f"{m.name}_in_ring")
    dx, dy = margin - r.snap(x0), margin - r.snap(y0)
    d.place(m.cell, dx, dy)
    d.place(ring.cell)
    for term in ("S", "D", "G"):
        x0_, y0_, x1_, y1_ = m.terminals[term][0]
        role = "poly" if term == "G" and m.gate_contact == "none" else "li1"
        d.label(role, term, (x0_ + dx, y0_ + dy, x1_ + dx, y1_ + dy), pin=True)
    d.label("li1", "B", ring.terminals["B"][0], pin=True)
    return Placed(d.cell, m)


def placed_groups(r: Rules) -> dict[str, list[Placed]]:
    """group name -> its placed variants: one group per device, then the rings, then the stacks."""
    groups = {f"grid_{device}": [in_ring(r, m) for m in mos_variants(r, device)] for device in r.devices}
    groups[RING_GROUP] = [Placed(ring.cell, ring) for ring in ring_variants(r)]
    groups[VIA_GROUP] = [Placed(stack.cell, stack) for stack in via_variants(r)]
    return groups


def tiled(name: str, placed: list[Placed]) -> gdstk.Cell:
    """The placed variants in rows left to right, GAP apart, each row above the last."""
    top = gdstk.Cell(name)
    x = y = row_height = 0.0
    for p in placed:
        (x0, y0), (x1, y1) = p.cell.bounding_box()
        if x > 0 and x + x1 - x0 > ROW_WIDTH:
            x, y, row_height = 0.0, y + row_height + GAP, 0.0
        top.add(gdstk.Reference(p.cell, (round(x - x0, 3), round(y - y0, 3))))
        x += x1 - x0 + GAP
        row_height = max(row_height, y1 - y0)
    return top


def mos_schematic(r: Rules, m: Mos, name: str) -> str:
    """The subcircuit the request asks for, written from the PCell's parameters (not from its
    layout): the active fingers as one device of the merged W, and the dummies as listed in
    mos.py (gate and outer diffusion on S; the one right of an odd nf has D on its inner side)."""
    model = r.device(m.device).model
    w, l = m.w / 1000, m.l / 1000
    lines = [f".subckt {name} S D G B", f"XA D G S B {model} w={w * m.nf:g} l={l:g}"]
    for side in ("L", "R"):
        for k in range(m.dummies):
            inner = "D" if side == "R" and k == 0 and m.nf % 2 else "S"
            lines.append(f"XD{side}{k} {inner} S S B {model} w={w:g} l={l:g}")
    return "\n".join(lines) + "\n.ends\n"


def finger_problems(m: Mos, netlist: str) -> list[str]:
    """Magic's extraction of one placed MOS: one device per finger, and the active fingers' W
    summed and their L equal to the request, exactly (netgen's own tolerance is 1 %)."""
    devices = DEVICE_LINE.findall(netlist)
    problems = []
    if len(devices) != m.nf + 2 * m.dummies:
        problems.append(f"{len(devices)} devices extracted, not one per finger ({m.nf} + 2 x {m.dummies})")
    active = [(float(w), float(l)) for _, gate, *_, w, l in devices if gate == "G"]
    w_sum = round(sum(w for w, _ in active) * 1000)
    if len(active) != m.nf or w_sum != m.nf * m.w or any(round(l * 1000) != m.l for _, l in active):
        problems.append(f"active fingers {len(active)}, W {w_sum} nm, L {sorted({l for _, l in active})} um: "
                        f"asked {m.nf} fingers, W {m.nf * m.w} nm, L {m.l / 1000} um")
    return problems


def merged_wl_problems(r: Rules, gds: Path, top: str, placed: list[Placed], run_dir: Path) -> list[str]:
    """Each placed MOS of the layout extracted by Magic, compared by netgen with its schematic
    (mos_schematic: netgen merges the fingers), and its fingers counted and summed
    (finger_problems)."""
    cells = {p.cell.name: p.variant for p in placed}
    netlists = magic.extract_each(gds, top, list(cells), run_dir / "extract")
    layout, schematic = run_dir / "layout.spice", run_dir / "schematic.spice"
    layout.write_text("".join(path.read_text() for path in netlists.values()))
    schematic.write_text("".join(mos_schematic(r, m, cell) for cell, m in cells.items()))
    verdicts = netgen.lvs_each(layout, schematic, list(cells), run_dir / "lvs")
    return [f"{cell}: {problem}" for cell, m in cells.items()
            for problem in verdicts[cell].reasons + finger_problems(m, netlists[cell].read_text())]


def connection_problems(gds: Path, top: str, placed: list[Placed], run_dir: Path) -> list[str]:
    """Each via stack's two ends one net in Magic's extraction."""
    netlists = magic.extract_each(gds, top, [p.cell.name for p in placed], run_dir)
    return [f"{p.cell.name}: {p.variant.lower} and {p.variant.upper} are not one net" for p in placed
            if not joined(netlists[p.cell.name], p.variant.lower, p.variant.upper)]


def ring_problems(r: Rules, gds: Path, placed: list[Placed]) -> list[str]:
    """Each guard ring's tap one closed ring around its inner rectangle."""
    tap = r.layer("tap").gds
    found = ((p.cell.name, ring_problem(gds, p.cell.name, tap, tuple(v / 1000 for v in p.variant.inner)))
             for p in placed)
    return [f"{cell}: {problem}" for cell, problem in found if problem]
