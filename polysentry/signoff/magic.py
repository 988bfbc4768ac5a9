"""Magic: full DRC and flat extraction of a GDS cell, on a copy of the layout in a run folder."""
from __future__ import annotations

import platform
import re
import shutil
from pathlib import Path

from polysentry.signoff.kit import (Box, ToolError, Violation, check_layout, magicrc, run_tool, tail,
                                    tcl_word)

PROCS = Path(__file__).with_name("magic.tcl")
LAYOUT_COPY = "magic_input.gds"
TIMEOUT_S = 300.0
RULE_NAME = re.compile(r"\(([^()]+)\)\s*$")  # "Local interconnect spacing < 0.17um (li.3)"


def drc(gds: Path, top: str, run_dir: Path) -> list[Violation]:
    """drc(full), euclidean, counted over the whole hierarchy; boxes in um, top-cell coordinates."""
    check_layout(gds, top)
    report = run_dir / "magic_drc.txt"
    report.unlink(missing_ok=True)
    run_magic(gds, run_dir, "magic_drc", f"ps_drc {LAYOUT_COPY} {top} {report.name}")
    if not report.is_file():
        raise ToolError(f"Magic wrote no DRC report {report}")
    return parse_drc_report(report.read_text())


def extract(gds: Path, top: str, run_dir: Path, parasitics: bool = False) -> Path:
    """Flat SPICE netlist of `top` (one subckt named `top`, ports named by the pin labels):
    LVS style, or with R and C when parasitics is True. Returns run_dir/<top>.spice."""
    check_layout(gds, top)
    spice = run_dir / f"{top}.spice"
    spice.unlink(missing_ok=True)  # never mistake an old netlist for this run's
    try:
        # setarch -R: R/C netlist order follows heap addresses; without randomisation, same bytes.
        run_magic(gds, run_dir, "magic_extract",
                  f"ps_extract {LAYOUT_COPY} {top} {spice.name} {int(parasitics)}",
                  prefix=["setarch", platform.machine(), "-R"])
        if not spice.is_file():
            raise ToolError(f"Magic wrote no netlist {spice}")
        subckts = re.findall(r"^\.subckt\s+(\S+)", spice.read_text(),
                             flags=re.MULTILINE | re.IGNORECASE)
        if subckts != [top]:
            raise ToolError(f"{spice}: expected one flat subckt {top}, found {subckts}")
    except ToolError:
        spice.unlink(missing_ok=True)  # no netlist from a run that cannot be trusted
        raise
    return spice


def extract_each(gds: Path, top: str, cells: list[str], run_dir: Path) -> dict[str, Path]:
    """Each of several cells under top, extracted flat, LVS style, in one Magic run: cell ->
    run_dir/<cell>.spice. A cell's ports are its own pin labels (not its subcells')."""
    check_layout(gds, top)
    for cell in cells:
        (run_dir / f"{cell}.spice").unlink(missing_ok=True)
    run_magic(gds, run_dir, "magic_extract_each", f"ps_extract_each {LAYOUT_COPY} {top} {{{' '.join(cells)}}}",
              prefix=["setarch", platform.machine(), "-R"])
    netlists = {cell: run_dir / f"{cell}.spice" for cell in cells}
    missing = [cell for cell, path in netlists.items() if not path.is_file()]
    if missing:
        raise ToolError(f"Magic wrote no netlist for {', '.join(missing)} in {run_dir}")
    return netlists


def run_magic(gds: Path, run_dir: Path, name: str, call: str,
              prefix: list[str] | None = None) -> str:
    """Run one ps_* procedure of magic.tcl on a copy of gds; return the log once it is trusted."""
    rcfile = magicrc()
    run_dir.mkdir(parents=True, exist_ok=True)
    copy = run_dir / LAYOUT_COPY
    if gds.resolve() != copy.resolve():
        shutil.copyfile(gds, copy)
    script = run_dir / f"{name}.tcl"
    script.write_text(f"source {tcl_word(str(PROCS))}\nps_run {{{call}}}\n")
    command = [*(prefix or []), "magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name]
    log = run_tool(command, run_dir, f"{name}.log", TIMEOUT_S)
    problem = log_problem(log)
    if problem:
        raise ToolError(f"Magic {name}: {problem}; see {run_dir / (name + '.log')}\n{tail(log)}")
    return log


def log_problem(log: str) -> str | None:
    """A Tcl error already made Magic exit non-zero (ps_run); these problems do not."""
    if "Unknown layer/datatype" in log:
        return "the layout has a layer Magic does not know (Unknown layer/datatype)"
    if "PS_DONE" not in log:
        # e.g. the kit's magicrc quits at once when the tech it loaded is not sky130A
        return "Magic stopped before the end of the script"
    return None


def parse_drc_report(text: str) -> list[Violation]:
    lines = text.splitlines()
    if not lines or not lines[0].startswith("scale "):
        raise ToolError("Magic DRC report has no scale line")
    um_per_unit = float(lines[0].split()[1])  # [cif scale out]: Magic reports internal units
    boxes: dict[str, list[Box]] = {}
    for line in lines[1:]:
        coords, description = line.split("\t", 1)
        x0, y0, x1, y1 = (round(float(v) * um_per_unit, 4) for v in coords.split())
        boxes.setdefault(" ".join(description.split()), []).append((x0, y0, x1, y1))
    return [Violation(rule_name(description), description, where)
            for description, where in boxes.items()]


def rule_name(description: str) -> str:
    match = RULE_NAME.search(description)
    return match.group(1) if match else description
