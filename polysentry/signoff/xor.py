"""Proof that a cell of ours is not a copy of a kit cell: KLayout XOR against every sky130_fd_sc_hd cell."""
from __future__ import annotations

import json
import os
import subprocess
from pathlib import Path

KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
XOR_LAYERS = ((65, 20), (66, 20), (68, 20))     # diff, poly, met1 (drawing)
SCRIPT = Path(__file__).with_name("xor_klayout.py")
RESULT = "kit_xor.json"


class XorError(RuntimeError):
    """The XOR run did not produce a usable result."""


def kit_xor(gds: Path, cell: str, run_dir: Path, layers: tuple[tuple[int, int], ...] = XOR_LAYERS,
            kit_gds: Path = KIT_GDS) -> dict:
    """Run the XOR in one KLayout process; returns RESULT (see xor_klayout.py), also left in run_dir."""
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / RESULT
    out.unlink(missing_ok=True)
    command = ["klayout", "-b", "-r", str(SCRIPT), "-rd", f"gds={gds.resolve()}", "-rd", f"cell={cell}",
               "-rd", f"kit={kit_gds.resolve()}", "-rd", f"layers={','.join(f'{n}/{d}' for n, d in layers)}",
               "-rd", f"out={out.resolve()}"]
    run = subprocess.run(command, cwd=run_dir, capture_output=True, text=True, timeout=600)
    (run_dir / "klayout.log").write_text(run.stdout + run.stderr)
    # KLayout can exit 0 after a script error: only the result file counts.
    if not out.is_file():
        raise XorError(f"KLayout wrote no {RESULT} (exit {run.returncode}); see {run_dir / 'klayout.log'}")
    result = json.loads(out.read_text())
    if "error" in result:
        raise XorError(f"XOR of {cell} against the kit failed: {result['error']}")
    if result["kit_cells"] == 0:
        raise XorError(f"no kit cells were read from {kit_gds}")
    return result


def kit_equals(gds: Path, cell: str, run_dir: Path, layers: tuple[tuple[int, int], ...] = XOR_LAYERS) -> list[str]:
    """Kit cells whose XOR with our cell is empty on every layer: must be [] for our cells."""
    result = kit_xor(gds, cell, run_dir, layers)
    return sorted(name for name, empty in result["xor_empty"].items() if len(empty) == len(layers))
