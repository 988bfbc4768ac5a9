"""Standard cells built from the PCells on the spec's row."""
from __future__ import annotations

from pathlib import Path
from types import ModuleType

import gdstk

from .. import spec as spec_mod
from ..pcells import write_gds
from ..rules import Rules
from . import inv_1, tap_1
from .row import Row

# No fill cell: our taps fill the gaps of a row (a rail-only filler would equal the kit's fill_1
# on every drawn layer).
CELLS: dict[str, ModuleType] = {"inv_1": inv_1, "tap_1": tap_1}
RULES_FILE = spec_mod.ROOT / "rules" / "sky130a.toml"


def draw_cell(short: str, rules: Rules | None = None) -> gdstk.Cell:
    """One cell, referencing its PCell variants, drawn from the rule table on the spec's row."""
    if short not in CELLS:
        raise KeyError(f"unknown cell {short!r} (known: {', '.join(CELLS)})")
    spec = spec_mod.load()
    r = rules or Rules.load(RULES_FILE)
    return CELLS[short].build(r, Row(r, spec.row), spec.cell_name(short)).cell


def build_cell(short: str, out_dir: Path, rules: Rules | None = None) -> Path:
    """Generate one cell and write build/cells/<full name>.gds."""
    cell = draw_cell(short, rules)
    return write_gds(cell, out_dir / f"{cell.name}.gds")
