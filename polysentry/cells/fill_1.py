"""poly_sentry__fill_1: one empty site that carries the rails and the nwell across a gap."""
from __future__ import annotations

from ..pcells.draw import Drawing
from ..rules import Rules
from .logic import Logic
from .row import Row

LOGIC = Logic(kind="fill")
SITES = 1


def build(r: Rules, row: Row, name: str) -> Drawing:
    d = Drawing(r, name)
    row.frame(d, SITES)
    return d
