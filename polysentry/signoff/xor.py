"""Proof that a cell of ours is not a copy of a kit cell: KLayout XOR against every sky130_fd_sc_hd cell."""
from __future__ import annotations

import json
from pathlib import Path

from polysentry.signoff.kit import ToolError, check_layout, hd_gds, run_tool, tail

# Diffusion is layer 65 whole, diff and tap (the kit's difftap rules treat them as one), then poly
# and met1: a tap cell has no 65/20 and no poly, so diff alone would let its rails decide.
XOR_LAYERS = ((65, 20), (65, 44), (66, 20), (68, 20))
SCRIPT = Path(__file__).with_name("xor_klayout.py")
RESULT = "kit_xor.json"
LOG = "klayout_xor.log"
TIMEOUT_S = 300.0


def kit_xor(gds: Path, cell: str, run_dir: Path, layers: tuple[tuple[int, int], ...] = XOR_LAYERS) -> dict:
    """Run the XOR in one KLayout process; returns RESULT (see xor_klayout.py), also left in run_dir."""
    check_layout(gds, cell)
    kit_gds = hd_gds()
    run_dir.mkdir(parents=True, exist_ok=True)
    out = (run_dir / RESULT).resolve()
    out.unlink(missing_ok=True)
    settings = {"gds": gds.resolve(), "cell": cell, "kit": kit_gds,
                "layers": ",".join(f"{n}/{d}" for n, d in layers), "out": out}
    command = ["klayout", "-b", "-r", str(SCRIPT)]
    for name, value in settings.items():
        command += ["-rd", f"{name}={value}"]
    log = run_tool(command, run_dir, LOG, TIMEOUT_S)
    # KLayout can exit 0 after a script error: only a complete result file counts.
    if not out.is_file():
        raise ToolError(f"KLayout XOR wrote no {RESULT}; see {run_dir / LOG}\n{tail(log)}")
    result = json.loads(out.read_text())
    if "error" in result:
        raise ToolError(f"KLayout XOR of {cell} against {kit_gds.name}: {result['error']}")
    if result["kit_cells"] == 0:
        raise ToolError(f"KLayout XOR read no cells from {kit_gds}")
    return result


def kit_equals(gds: Path, cell: str, run_dir: Path, layers: tuple[tuple[int, int], ...] = XOR_LAYERS) -> list[str]:
    """Kit cells whose XOR with our cell is empty on every layer: must be [] for our cells."""
    result = kit_xor(gds, cell, run_dir, layers)
    return sorted(name for name, empty in result["xor_empty"].items() if len(empty) == len(layers))
