"""netgen LVS with the kit's setup, judged strictly: netgen exits 0 and prints a match even when
device properties differ, so the verdict is read from its report and its JSON."""
from __future__ import annotations

import json
import re
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from polysentry.signoff.kit import ToolError, check_cell_name, netgen_setup, run_tool, tail, tcl_word

PROCS = Path(__file__).with_name("netgen.tcl")
TIMEOUT_S = 300.0
MATCH = "Circuits match uniquely."
NETLIST_FORMATS = {".spice": "spice", ".sp": "spice", ".cir": "spice", ".cdl": "spice",
                   ".v": "verilog"}


@dataclass(frozen=True)
class LvsResult:
    ok: bool
    reasons: list[str]   # why it is not ok; empty when ok
    report: Path         # netgen's comparison report (its JSON sits beside it)


def lvs(layout_netlist: Path, layout_cell: str, schematic_netlist: Path | list[Path],
        schematic_cell: str, run_dir: Path) -> LvsResult:
    """Compare the layout's cell with the schematic's. The schematic may be several files read in
    order into one netlist, e.g. the cells' SPICE and then a routed block's Verilog."""
    schematics = schematic_netlist if isinstance(schematic_netlist, list) else [schematic_netlist]
    check_inputs(layout_netlist, layout_cell, schematics, schematic_cell)
    setup = netgen_setup()
    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir / "lvs.out"
    report_json = report.with_suffix(".json")
    for old in (report, report_json):
        old.unlink(missing_ok=True)
    pairs = " ".join(f"{{{NETLIST_FORMATS[path.suffix.lower()]} {tcl_word(str(path.resolve()))}}}"
                     for path in schematics)
    script = run_dir / "netgen_lvs.tcl"
    script.write_text(
        f"source {tcl_word(str(PROCS))}\n"
        f"ps_run {{ps_lvs {tcl_word(str(layout_netlist.resolve()))} {layout_cell} {{{pairs}}} "
        f"{schematic_cell} {tcl_word(str(setup))} {tcl_word(str(report.resolve()))}}}\n")
    log_name = "netgen_lvs.log"
    log = run_tool(["netgen", "-batch", "source", script.name], run_dir, log_name, TIMEOUT_S)
    # A Tcl error already made netgen exit non-zero (ps_run); a silent stop leaves no report.
    if "PS_DONE" not in log or not report.is_file() or not report_json.is_file():
        raise ToolError(f"netgen LVS wrote no report or no JSON; see {run_dir / log_name}\n{tail(log)}")
    return _verdict(report)


def lvs_each(layout_netlist: Path, schematic_netlist: Path, cells: list[str], run_dir: Path) -> dict[str, LvsResult]:
    """Each cell of the layout netlist against the schematic's cell of the same name, in one
    netgen run: cell -> its verdict, judged as lvs() judges one."""
    for cell in cells:
        check_cell_name(cell)
    check_inputs(layout_netlist, cells[0], [schematic_netlist], cells[0])
    run_dir.mkdir(parents=True, exist_ok=True)
    reports = {cell: (run_dir / f"{cell}.out").resolve() for cell in cells}
    for report in reports.values():
        report.unlink(missing_ok=True)
        report.with_suffix(".json").unlink(missing_ok=True)
    script = run_dir / "netgen_lvs_each.tcl"
    script.write_text(
        f"source {tcl_word(str(PROCS))}\n"
        f"ps_run {{ps_lvs_each {tcl_word(str(layout_netlist.resolve()))} "
        f"{tcl_word(str(schematic_netlist.resolve()))} {{{' '.join(cells)}}} "
        f"{tcl_word(str(netgen_setup()))} {tcl_word(str(run_dir.resolve()))}}}\n")
    log_name = "netgen_lvs_each.log"
    log = run_tool(["netgen", "-batch", "source", script.name], run_dir, log_name, TIMEOUT_S)
    missing = [cell for cell, report in reports.items()
               if not report.is_file() or not report.with_suffix(".json").is_file()]
    if "PS_DONE" not in log or missing:
        raise ToolError(f"netgen LVS wrote no report or no JSON for {', '.join(missing) or 'some cell'}; "
                        f"see {run_dir / log_name}\n{tail(log)}")
    return {cell: _verdict(report) for cell, report in reports.items()}


def _verdict(report: Path) -> LvsResult:
    reasons = report_reasons(report.read_text()) + json_reasons(json.loads(report.with_suffix(".json").read_text()))
    return LvsResult(ok=not reasons, reasons=reasons, report=report)


def check_inputs(layout: Path, layout_cell: str, schematics: list[Path], schematic_cell: str) -> None:
    check_cell_name(layout_cell)
    check_cell_name(schematic_cell)
    if not schematics:
        raise ValueError("no schematic netlist given")
    for path in [layout, *schematics]:
        if not path.is_file():
            raise FileNotFoundError(f"netlist {path} does not exist")
    for path in schematics:
        if path.suffix.lower() not in NETLIST_FORMATS:
            raise ValueError(f"schematic {path}: netlists must end in {', '.join(NETLIST_FORMATS)}")


def report_reasons(report: str) -> list[str]:
    results = re.findall(r"^Final result:\s*(.*)$", report, flags=re.MULTILINE)
    if not results:
        raise ToolError("netgen report has no final result")
    reasons = [] if results[-1].strip() == MATCH else [f"final result: {results[-1].strip()}"]
    if "Property errors were found" in report:
        reasons.append("property errors were found (a device size differs)")
    return reasons


def json_reasons(circuits: list[dict]) -> list[str]:
    """Every compared circuit must have the same devices and nets, nothing bad, every pin matched."""
    reasons = []
    for circuit in circuits:
        name = "/".join(circuit.get("name", ["(device class)"]))
        if "devices" in circuit:
            layout, schematic = (device_counts(devices) for devices in circuit["devices"])
            if layout != schematic:
                reasons.append(f"{name}: devices differ: layout {dict(layout)}, "
                               f"schematic {dict(schematic)}")
        if "nets" in circuit and circuit["nets"][0] != circuit["nets"][1]:
            reasons.append(f"{name}: nets differ: layout {circuit['nets'][0]}, "
                           f"schematic {circuit['nets'][1]}")
        for key in ("badnets", "badelements"):
            if circuit.get(key):
                reasons.append(f"{name}: {key}: {json.dumps(circuit[key])[:300]}")
        unmatched = [pin for side in circuit.get("pins", []) for pin in side if "(no matching pin)" in pin]
        if unmatched:
            reasons.append(f"{name}: pins without a match: {unmatched}")
    return reasons


def device_counts(devices: list[list]) -> Counter:
    counts: Counter = Counter()
    for device_class, count in devices:
        counts[device_class] += count
    return counts
