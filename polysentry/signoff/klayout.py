"""KLayout: the kit's sky130A_mr.drc deck (front end, back end, off-grid) on a GDS cell."""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from pathlib import Path

from polysentry.signoff.kit import (Box, ToolError, Violation, check_layout, klayout_drc_deck,
                                    run_tool, tail)

TIMEOUT_S = 600.0
# The deck logs one line per rule group it runs; without feol/beol/offgrid it runs almost nothing.
SECTIONS = ("FEOL section", "BEOL section", "OFFGRID-ANGLES section")
SHAPES = {"box", "polygon", "path", "edge", "edge-pair"}  # report value kinds that are places
NUMBER = re.compile(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")


def drc(gds: Path, top: str, run_dir: Path) -> list[Violation]:
    """All violations of the deck, one box per report item, in um in top-cell coordinates."""
    check_layout(gds, top)
    deck = klayout_drc_deck()
    run_dir.mkdir(parents=True, exist_ok=True)
    # Absolute paths: a relative report lands beside the GDS, and a failed write still exits 0.
    report = (run_dir / f"{top}.lyrdb").resolve()
    report.unlink(missing_ok=True)
    settings = {"input": str(gds.resolve()), "top_cell": top, "report": str(report),
                "feol": "1", "beol": "1", "offgrid": "1", "seal": "0", "floating_met": "0",
                "thr": "1"}
    command = ["klayout", "-b", "-r", str(deck)]
    for name, value in settings.items():
        command += ["-rd", f"{name}={value}"]
    log_name = "klayout_drc.log"
    log = run_tool(command, run_dir, log_name, TIMEOUT_S)
    problem = log_problem(log, report)
    if problem:
        raise ToolError(f"KLayout DRC: {problem}; see {run_dir / log_name}\n{tail(log)}")
    return parse_report(report, top)


def log_problem(log: str, report: Path) -> str | None:
    if "ERROR" in log:
        return "the log has ERROR"
    missing = [section for section in SECTIONS if section not in log]
    if missing:
        return f"the deck did not run {', '.join(missing)}"
    if not report.is_file():
        return f"no report {report}"
    return None


def parse_report(report: Path, top: str) -> list[Violation]:
    root = ET.parse(report).getroot()
    descriptions = {category.findtext("name", ""): category.findtext("description", "")
                    for category in root.iterfind(".//categories/category")}
    if not descriptions:
        raise ToolError(f"{report}: the deck ran no rules")
    parents = cell_parents(root)
    boxes: dict[str, list[Box]] = {}
    for item in root.iterfind("items/item"):
        rule = item.findtext("category", "").strip("'")
        cell = item.findtext("cell", "") or top
        box = item_box([value.text or "" for value in item.iterfind("values/value")])
        boxes.setdefault(rule, []).append(in_top(cell, box, parents, top))
    return [Violation(rule, descriptions.get(rule, rule), where) for rule, where in boxes.items()]


def cell_parents(root: ET.Element) -> dict[str, tuple[str, str]]:
    """For each cell of the report: its parent and KLayout transformation string. The report
    holds one placement per cell, so a violation in a cell placed twice is reported once."""
    return {cell.findtext("name", ""): (ref.findtext("parent", ""), ref.findtext("trans", ""))
            for cell in root.iterfind("cells/cell") for ref in cell.findall("references/ref")[:1]}


def in_top(cell: str, box: Box, parents: dict[str, tuple[str, str]], top: str) -> Box:
    """The box moved from its cell's coordinates to the top cell's."""
    while cell != top:
        if cell not in parents:
            raise ToolError(f"KLayout report: cell {cell} has no placement in {top}")
        cell, trans = parents[cell]
        box = transform(trans, box)
    return box


def item_box(values: list[str]) -> Box:
    """Bounding box of an item's shapes: 'edge-pair: (x,y;x,y)|(x,y;x,y)', 'polygon: (x,y;...)'..."""
    numbers = [float(number) for value in values if value.partition(":")[0] in SHAPES
               for number in NUMBER.findall(value.partition(":")[2])]
    if len(numbers) < 2 or len(numbers) % 2:
        raise ToolError(f"KLayout report: cannot read a place from {values!r}")
    xs, ys = numbers[0::2], numbers[1::2]
    return (min(xs), min(ys), max(xs), max(ys))


# KLayout's fixed-angle transformations: rotation code -> (x, y) -> (x', y').
ORIENTATIONS = {
    "r0": lambda x, y: (x, y), "r90": lambda x, y: (-y, x),
    "r180": lambda x, y: (-x, -y), "r270": lambda x, y: (y, -x),
    "m0": lambda x, y: (x, -y), "m45": lambda x, y: (y, x),
    "m90": lambda x, y: (-x, y), "m135": lambda x, y: (-y, -x),
}


def transform(trans: str, box: Box) -> Box:
    """Apply a placement such as 'r90 *1 0.46,0' (orientation, magnification, displacement)."""
    parts = trans.split()
    if len(parts) != 3 or parts[0] not in ORIENTATIONS or not parts[1].startswith("*"):
        raise ToolError(f"KLayout report: cannot read the placement {trans!r}")
    orient, mag = ORIENTATIONS[parts[0]], float(parts[1][1:])
    dx, dy = (float(v) for v in parts[2].split(","))
    corners = [orient(x * mag, y * mag) for x, y in ((box[0], box[1]), (box[2], box[3]))]
    xs = [round(x + dx, 4) for x, _ in corners]
    ys = [round(y + dy, 4) for _, y in corners]
    return (min(xs), min(ys), max(xs), max(ys))
