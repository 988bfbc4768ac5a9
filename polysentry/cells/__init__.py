"""Standard cells built from the PCells on the spec's row."""
from __future__ import annotations

from pathlib import Path
from types import ModuleType

from .. import spec as spec_mod
from ..pcells import write_gds
from ..rules import Rules
from . import inv_1, tap_1
from .logic import Logic
from .row import Row

# No fill cell: our taps fill the gaps of a row (a rail-only filler would equal the kit's fill_1
# on every drawn layer).
CELLS: dict[str, ModuleType] = {"inv_1": inv_1, "tap_1": tap_1}
RULES_FILE = spec_mod.ROOT / "rules" / "sky130a.toml"


def logic(short: str) -> Logic:
    return CELLS[short].LOGIC


def build_cell(short: str, out_dir: Path, rules: Rules | None = None) -> Path:
    """Generate one cell (with its PCell variants) and write build/cells/<full name>.gds."""
    if short not in CELLS:
        raise KeyError(f"unknown cell {short!r} (known: {', '.join(CELLS)})")
    spec = spec_mod.load()
    r = rules or Rules.load(RULES_FILE)
    name = spec.cell_name(short)
    d = CELLS[short].build(r, Row(r, spec.row), name)
    return write_gds(d.cell, out_dir / f"{name}.gds")
