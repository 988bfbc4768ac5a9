"""Routing of a placed cell on li1 and met1, on the spec's horizontal tracks and on vertical lines
at the gate columns, the contact columns and the pins.

A grid element (a node, a wire between two neighbouring nodes, an mcon between the layers) stands
for the rectangles it draws. Two elements conflict when their rectangles would break a spacing
rule; the router never lets two nets use conflicting elements, nor a net come near a shape of
another net that the placement fixed. Each net is a tree grown from its terminals by shortest
paths; nets that collide are ripped up and routed again with the collision priced higher
(negotiated congestion), until no two nets conflict.
"""
from __future__ import annotations

import heapq
from dataclasses import dataclass, field
from itertools import count

import numpy as np

from ..rules import Rules
from .shapes import LayoutError, Rect, Shape, separation

LAYERS = ("li1", "met1")
ITERATIONS = 60
MET1_FACTOR = 1.5            # met1 costs more than li1 per dbu: it is a shared resource in a block
VIA_COST = 600               # dbu of li1 an mcon is worth
NODE_COST = 100              # a grid point: so that a collision on a point costs like one on a wire
HISTORY_STEP = 200           # added to an element's cost each round it collides


@dataclass
class Element:
    key: tuple
    shapes: list[tuple[str, Rect]]      # (layer, rect)
    ends: tuple[int, ...]               # node ids it joins (one for a node)
    cost: float
    conflicts: list[int] = field(default_factory=list)
    owners: set[str] = field(default_factory=set)


@dataclass
class Routing:
    """Per net, the rectangles the router added (layer, rect)."""
    wires: dict[str, list[tuple[str, Rect]]]


class Grid:
    def __init__(self, r: Rules, xs: list[int], ys: list[int], met1_nets: frozenset[str]):
        self.r = r
        self.xs, self.ys = xs, ys
        self.met1_nets = met1_nets
        self.half = {"li1": r.layer("li1").min_width.value // 2, "met1": r.layer("met1").min_width.value // 2}
        self.space = {"li1": r.layer("li1").min_spacing.value, "met1": r.layer("met1").min_spacing.value,
                      "mcon": r.layer("mcon").min_spacing.value}
        self.elements: list[Element] = []
        self.node_id: dict[tuple, int] = {}
        self.at_node: dict[int, list[int]] = {}      # node element -> elements that touch it
        self._build()

    def node_rect(self, layer: str, i: int, k: int) -> Rect:
        h = self.half[layer]
        return self.xs[i] - h, self.ys[k] - h, self.xs[i] + h, self.ys[k] + h

    def _add(self, key, shapes, ends, cost) -> int:
        self.elements.append(Element(key, shapes, ends, cost))
        e = len(self.elements) - 1
        for n in ends:
            self.at_node.setdefault(n, []).append(e)
        return e

    def _build(self) -> None:
        r = self.r
        for layer in LAYERS:
            for i in range(len(self.xs)):
                for k in range(len(self.ys)):
                    e = len(self.elements)
                    self.node_id[(layer, i, k)] = e
                    self._add(("node", layer, i, k), [(layer, self.node_rect(layer, i, k))], (e,), NODE_COST)
        factor = {"li1": 1.0, "met1": MET1_FACTOR}
        for layer in LAYERS:
            for i in range(len(self.xs)):
                for k in range(len(self.ys)):
                    a = self.node_id[(layer, i, k)]
                    ra = self.node_rect(layer, i, k)
                    for di, dk in ((1, 0), (0, 1)):
                        if i + di >= len(self.xs) or k + dk >= len(self.ys):
                            continue
                        b = self.node_id[(layer, i + di, k + dk)]
                        rb = self.node_rect(layer, i + di, k + dk)
                        rect = (ra[0], ra[1], rb[2], rb[3])
                        length = (self.xs[i + di] - self.xs[i]) + (self.ys[k + dk] - self.ys[k])
                        self._add(("wire", layer, i, k, di, dk), [(layer, rect)], (a, b), length * factor[layer])
        c = r.layer("mcon").min_width.value // 2
        enc, enc_end = r["met1_contact_enc"], r["met1_contact_enc_end"]
        for i, x in enumerate(self.xs):
            for k, y in enumerate(self.ys):
                shapes = [("mcon", (x - c, y - c, x + c, y + c)),
                          ("met1", (x - c - enc_end, y - c - enc, x + c + enc_end, y + c + enc)),
                          ("li1", self.node_rect("li1", i, k))]
                self._add(("via", i, k), shapes, (self.node_id[("li1", i, k)], self.node_id[("met1", i, k)]), VIA_COST)
        self._conflicts()

    def _conflicts(self) -> None:
        """Element pairs whose rectangles would break a spacing rule (or touch) if two nets used
        them: per layer, each rectangle against all the others at once."""
        for layer, space in self.space.items():
            owners, rects = [], []
            for e, el in enumerate(self.elements):
                for lay, rect in el.shapes:
                    if lay == layer:
                        owners.append(e)
                        rects.append(rect)
            if not rects:
                continue
            owner, box = np.array(owners), np.array(rects, dtype=float)
            for i in range(len(box)):
                dx = np.maximum(np.maximum(box[i, 0] - box[:, 2], box[:, 0] - box[i, 2]), 0)
                dy = np.maximum(np.maximum(box[i, 1] - box[:, 3], box[:, 1] - box[i, 3]), 0)
                near = owner[(dx * dx + dy * dy < space * space) & (owner != owner[i])]
                self.elements[owner[i]].conflicts.extend(int(e) for e in near)
        for el in self.elements:
            el.conflicts = sorted(set(el.conflicts))

    def usable(self, e: int, net: str) -> bool:
        el = self.elements[e]
        return all(layer != "met1" and layer != "mcon" or net in self.met1_nets for layer, _ in el.shapes)


class Congested(LayoutError):
    """The nets do not fit: after every round some still collide: the x (dbu) of each colliding
    grid element."""

    def __init__(self, message: str, xs: list[int]):
        super().__init__(message)
        self.xs = xs


class Router:
    def __init__(self, grid: Grid, fixed: list[Shape], terminals: dict[str, list[list[int]]]):
        self.g = grid
        self.terminals = terminals            # net -> list of terminals, each a list of node elements
        self.fixed = fixed
        self.blocked = self._blocked(fixed)   # element -> nets it may not be used by
        self._ok: dict[str, list[bool]] = {}
        self.history = [0.0] * len(grid.elements)
        self.used: dict[str, set[int]] = {net: set() for net in terminals}
        # near[e][net]: elements net uses that are e or conflict with it; vias_near[e]: used mcons
        # that conflict with e (mcons keep their spacing within a net as well)
        self.near: list[dict[str, int]] = [{} for _ in grid.elements]
        self.vias_near = [0] * len(grid.elements)

    def distances(self, rect: Rect, net: str) -> list[float]:
        """Distances from rect to the fixed li1 of every other net."""
        return [separation(rect, s.rect) for s in self.fixed if s.layer == "li1" and s.net != net]

    def _blocked(self, fixed: list[Shape]) -> dict[int, set[str | None]]:
        """Elements too near a fixed shape are barred to every net but the shape's own (a rail or a
        terminal); an mcon too near a fixed mcon is barred to all."""
        blocked: dict[int, set[str | None]] = {}
        space = self.g.space
        for e, el in enumerate(self.g.elements):
            for layer, rect in el.shapes:
                for s in fixed:
                    if s.layer != layer or separation(rect, s.rect) >= space.get(layer, 0):
                        continue
                    blocked.setdefault(e, set()).add(s.net if layer != "mcon" else "*")
        return blocked

    def allowed(self, e: int, net: str) -> bool:
        ok = self._ok.get(net)
        if ok is None:
            ok = self._ok[net] = [self._allowed(e, net) for e in range(len(self.g.elements))]
        return ok[e]

    def _allowed(self, e: int, net: str) -> bool:
        bad = self.blocked.get(e)
        if bad and ("*" in bad or None in bad or bad - {net}):
            return False
        return self.g.usable(e, net)

    def _cost(self, e: int, net: str, pressure: float) -> float:
        el = self.g.elements[e]
        near = self.near[e]
        others = sum(near.values()) - near.get(net, 0)
        if el.key[0] == "via":
            others += self.vias_near[e]
        return (el.cost + self.history[e]) * (1.0 + pressure * others)

    def _own(self, net: str, elements: set[int], sign: int) -> None:
        """Take (sign 1) or give up (sign -1) elements for net, keeping the counts of _cost."""
        g = self.g
        for e in elements:
            el = g.elements[e]
            (el.owners.add if sign > 0 else el.owners.discard)(net)
            for c in [e] + el.conflicts:
                self.near[c][net] = self.near[c].get(net, 0) + sign
                if el.key[0] == "via" and c != e:
                    self.vias_near[c] += sign

    def _path(self, net: str, tree: set[int], targets: set[int], pressure: float) -> list[int]:
        """Cheapest run of elements from the tree's nodes to any target node (Dijkstra)."""
        g = self.g
        dist: dict[int, float] = {}
        prev: dict[int, tuple[int, int] | None] = {}
        heap, tick = [], count()
        for n in tree:
            if len(g.elements[n].ends) == 1 and self.allowed(n, net):
                dist[n], prev[n] = 0.0, None
                heapq.heappush(heap, (0.0, next(tick), n))
        while heap:
            d, _, n = heapq.heappop(heap)
            if d > dist.get(n, float("inf")):
                continue
            if n in targets:
                path, cur = [n], n
                while prev[cur] is not None:
                    e, cur = prev[cur]
                    path += [e, cur]
                return path
            for e in g.at_node[n]:
                el = g.elements[e]
                if len(el.ends) < 2 or not self.allowed(e, net):
                    continue
                m = el.ends[1] if el.ends[0] == n else el.ends[0]
                if not self.allowed(m, net):
                    continue
                nd = d + self._cost(e, net, pressure) + self._cost(m, net, pressure)
                if nd < dist.get(m, float("inf")):
                    dist[m], prev[m] = nd, (e, n)
                    heapq.heappush(heap, (nd, next(tick), m))
        return []

    def _route_net(self, net: str, pressure: float) -> bool:
        self._own(net, self.used[net], -1)
        terms = [set(t) for t in self.terminals[net]]
        tree, used = set(terms[0]), set()
        left = terms[1:]
        while left:
            path = self._path(net, tree, set().union(*left), pressure)
            if not path:
                self.used[net] = set()
                return False
            used |= set(path)
            tree |= set(path)
            for t in [t for t in left if t & tree]:
                tree |= t          # a terminal's own li1 joins all of its access nodes
                left.remove(t)
        self.used[net] = used
        self._own(net, used, 1)
        return True

    def _collisions(self) -> set[int]:
        bad = set()
        for net, elements in self.used.items():
            for e in elements:
                el = self.g.elements[e]
                for c in el.conflicts:
                    owners = self.g.elements[c].owners
                    if owners - {net} or (el.key[0] == "via" and self.g.elements[c].key[0] == "via" and owners):
                        bad |= {e, c}
                if el.owners - {net}:
                    bad.add(e)
        return bad

    def route(self) -> dict[str, set[int]]:
        nets = sorted(self.terminals, key=lambda n: (-len(self.terminals[n]), n))
        pressure = 0.5
        for _ in range(ITERATIONS):
            for net in nets:
                if not self._route_net(net, pressure):
                    raise LayoutError(f"net {net} cannot be routed: its terminals are walled in")
            bad = self._collisions()
            if not bad:
                return self.used
            for e in bad:
                self.history[e] += HISTORY_STEP
            pressure *= 1.4
        xs = sorted((rect[0] + rect[2]) // 2 for e in bad for _, rect in self.g.elements[e].shapes[:1])
        raise Congested(f"routing does not converge after {ITERATIONS} rounds: {len(bad)} grid elements "
                        f"still collide, between x {xs[0] / 1000:.3f} and {xs[-1] / 1000:.3f} um", xs)
