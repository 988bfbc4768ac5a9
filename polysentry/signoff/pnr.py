"""Place and route a check block of our cells with OpenROAD, and merge its GDS with Magic.

What is particular to a block lies in blocks/<name>/config.toml; the row and corners come from
the spec; the Tcl templates beside this file take every value from variables set here. The
router's own DRC count and OpenROAD's antenna check (on the cells' LEF antenna areas) are read
here; sign-off DRC, LVS (check_block) and STA (sta.py) follow.
"""
from __future__ import annotations

import math
import re
import struct
import time
import tomllib
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import gdstk

from polysentry import spec as spec_mod
from polysentry.pcells.draw import GDS_TIMESTAMP
from polysentry.signoff import kit, klayout, magic, netgen
from polysentry.signoff.kit import ToolError, Violation
from polysentry.views.lef import read_lef
from polysentry.views.spice import spice_path

PNR_TCL = Path(__file__).with_name("pnr.tcl")
MERGE_TCL = Path(__file__).with_name("merge.tcl")
PIN_ACCESS_TCL = Path(__file__).with_name("pin_access.tcl")
# A block's rows alternate N and FS; the placer may mirror either in x (FN, S).
ORIENTATIONS = (("R0", "MY"), ("MX", "R180"))
BLOCKS = spec_mod.ROOT / "blocks"
RUN_ROOT = spec_mod.ROOT / "build" / "run"
TIMEOUT_S = 600.0
# A cell instance of a structural netlist, and one of its named connections.
INSTANCE = re.compile(r"\b(\w+)\s+(\w+)\s*\(((?:\s*\.\w+\s*\(\s*\w+\s*\)\s*,?)+)\s*\)\s*;")
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\w+)\s*\)")
# The limit line of check_antennas' verbose report, e.g. "400.00 (Side area) (VIOLATED)".
REQUIRED_RATIO = re.compile(r"(\S+) \(([^)]*)\)\s*(\(VIOLATED\))?")
# GDS record types: BGNLIB and BGNSTR hold two dates (six int16 each, the year from 1900); ENDLIB.
DATED_RECORDS = (0x0102, 0x0502)
ENDLIB = 0x0400

@dataclass(frozen=True)
class CellSet:
    """The cells a block is built from, and where their views lie."""
    names: dict[str, str]       # short -> cell name, e.g. inv_1 -> poly_sentry__inv_1
    lefs: tuple[Path, ...]
    liberty: dict[str, tuple[Path, ...]]    # corner name -> the Liberty files of that corner
    gds: tuple[Path, ...]       # one GDS per cell, named after it
    spice: tuple[Path, ...]     # subcircuits of every cell, the tap's empty (LVS reference)

    def cell(self, short: str) -> str:
        return self.names[short]


@dataclass(frozen=True)
class AntennaCheck:
    """OpenROAD's check_antennas on the routed block: its violation counts, and how many gate
    pins its verbose report lists (none when the LEF gives no ANTENNAGATEAREA: nothing is
    checked) against the input pins the block connects."""
    net_violations: int
    pin_violations: int
    pins_checked: int
    input_pins: int
    worst_share: float          # the largest ratio as a share of its limit (1 is the limit)
    worst_at: str               # where, e.g. "met1 side area, net a1, pin u1_0/A"

    def failures(self) -> list[str]:
        why = [f"antenna: {self.net_violations} net and {self.pin_violations} pin violations"] \
            if self.net_violations or self.pin_violations else []
        if self.pins_checked != self.input_pins:
            why.append(f"antenna: OpenROAD checked {self.pins_checked} gate pins, the block connects "
                       f"{self.input_pins} input pins (an input without ANTENNAGATEAREA is not checked)")
        return why

    def report(self) -> str:
        return (f"antenna: {self.net_violations} net and {self.pin_violations} pin violations, "
                f"{self.pins_checked} gate pins checked, worst ratio {self.worst_share:.3f} of its limit "
                f"on {self.worst_at}")


@dataclass(frozen=True)
class Layout:
    """A placed, routed and merged block."""
    block: str                  # its folder under blocks/
    top: str
    run_dir: Path
    cells: CellSet
    def_: Path
    odb: Path                   # the routed design: extraction and STA read it
    verilog: Path               # routed netlist, logic only
    verilog_pg: Path            # routed netlist with power, taps included (LVS)
    gds: Path                   # merged GDS: the cells' GDS under the routed top cell
    route_drc: int              # violations left in the detailed router's report
    antenna: AntennaCheck
    seconds: dict[str, float]   # wall time of each step


@dataclass(frozen=True)
class BlockCheck:
    """Sign-off of a merged block: both DRC decks, and LVS of its extraction against the routed
    netlist."""
    layout: Layout
    magic_drc: list[Violation]
    klayout_drc: list[Violation]
    lvs: netgen.LvsResult
    seconds: dict[str, float]

    def failures(self) -> list[str]:
        why = [f"router: {self.layout.route_drc} violations"] if self.layout.route_drc else []
        why += self.layout.antenna.failures()
        why += [f"{deck} DRC {v.rule}: {v.count}" for deck, found in
                (("Magic", self.magic_drc), ("KLayout", self.klayout_drc)) for v in found]
        return why + [f"LVS: {r}" for r in self.lvs.reasons]

    @property
    def passed(self) -> bool:
        return not self.failures()


def cell_set(spec: spec_mod.Spec, build: Path) -> CellSet:
    """Our cells: the committed views (LEF, Liberty, the library's SPICE netlist), GDS as built
    from source."""
    from . import steps
    names = steps.cell_names()
    return CellSet(
        names,
        tuple(steps.LIBRARY / "lef" / f"{n}.lef" for n in names.values()),
        {c.name: (steps.LIBRARY / "lib" / f"{spec.library}__{c.name}.lib",) for c in spec.corners},
        tuple(steps.cells(build) / f"{n}.gds" for n in names.values()),
        (spice_path(steps.LIBRARY / "spice", spec.library),))


def tcl_script(variables: dict, template: Path) -> str:
    """One `set name value` line a variable (lists as [list ...]), then `source template`."""
    def word(v) -> str:
        if isinstance(v, (list, tuple)):
            return "[list " + " ".join(word(x) for x in v) + "]"
        return kit.tcl_word(str(v))
    lines = [f"set {name} {word(v)}" for name, v in variables.items()]
    return "\n".join(lines + [f"source {kit.tcl_word(str(template))}", ""])


def run_openroad(variables: dict, template: Path, run_dir: Path, name: str) -> str:
    """Write run_dir/<name>.tcl (the variables, then the template) and run it in one thread."""
    script = run_dir / f"{name}.tcl"
    script.write_text(tcl_script(variables, template))
    return kit.run_tool(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", script.name],
                        run_dir, f"{name}.log", TIMEOUT_S)


def load_block(name: str) -> dict:
    with open(BLOCKS / name / "config.toml", "rb") as f:
        return tomllib.load(f)


def floorplan(fp: dict, spec: spec_mod.Spec, cells: CellSet, netlist: str) -> dict:
    """Die and core areas (x0 y0 x1 y1, um): a roughly square core of whole rows and sites that
    the netlist's cells fill to at most fp["utilization"], and the die fp["margin"] larger on
    each side. Sized from the cells' LEF, so a block follows its cells as their layouts change."""
    utilization = fp["utilization"]
    if not 0 < utilization <= 1:
        raise ValueError(f"[floorplan] utilization {utilization} is not in (0, 1]")
    sizes = {name: (m.width / 1000, m.height / 1000)
             for lef in cells.lefs for name, m in read_lef(lef).items()}
    area = sum(math.prod(sizes[cell]) for cell, _ in instances(netlist).values()) / utilization
    height, site = spec.row["height"], spec.row["site_width"]
    rows = math.ceil(math.sqrt(area) / height)
    sites = math.ceil(area / (rows * height) / site)
    mx, my = fp["margin"]
    core = [mx, my, mx + sites * site, my + rows * height]
    return {"die_area": [round(v, 4) for v in (0.0, 0.0, core[2] + mx, core[3] + my)],
            "core_area": [round(v, 4) for v in core]}


def check_cells(netlist: str, cells: CellSet, verilog: Path) -> None:
    """Every cell the netlist instantiates is one of the cell set, or the block cannot be built."""
    missing = sorted({cell for cell, _ in instances(netlist).values()} - set(cells.names.values()))
    if missing:
        raise ValueError(f"{verilog} uses {', '.join(missing)}, not a cell of the library "
                         f"(cells: {', '.join(sorted(cells.names.values()))}): build its layout "
                         f"and views first (make library)")


def pnr_variables(cfg: dict, spec: spec_mod.Spec, cells: CellSet, verilog: Path,
                  run_dir: Path) -> dict:
    """Everything pnr.tcl reads: block config, spec row, cell set, output paths."""
    top, fp, pdn, route, row = (cfg["design"]["name"], cfg["floorplan"], cfg["pdn"],
                                cfg["route"], spec.row)
    return {
        "design": top, "verilog": verilog, "tech_lef": kit.hd_techlef(), "cell_lefs": cells.lefs,
        # Placement and routing need no timing: any corner's Liberty links the design.
        "liberty": cells.liberty[spec.corners[0].name],
        "site": row["site"], "rail_layer": row["rail_layer"], "rail_width": row["rail_width"],
        **floorplan(fp, spec, cells, verilog.read_text()),
        "tap_cell": cells.cell(spec.tap), "tap_distance": fp["tap_distance"],
        "fill_cells": [cells.cell(spec.tap)],     # our taps fill the gaps: we have no fill cell
        "strap_layer": pdn["strap_layer"], "strap_width": pdn["strap_width"],
        "strap_pitch": pdn["strap_pitch"], "strap_offset": pdn["strap_offset"],
        "io_hor_layer": route["io_hor_layer"], "io_ver_layer": route["io_ver_layer"],
        "min_layer": route["min_layer"], "max_layer": route["max_layer"],
        "drc_report": run_dir / "route_drc.rpt",
        "antenna_report": run_dir / "antenna.rpt",
        "out_def": run_dir / f"{top}.def", "out_odb": run_dir / f"{top}.odb",
        "out_verilog": run_dir / f"{top}.v", "out_verilog_pg": run_dir / f"{top}.pg.v",
    }


def place_and_route(block: str = "inv_chain", run_dir: Path | None = None,
                    spec: spec_mod.Spec | None = None, build: Path = RUN_ROOT.parent,
                    cells: CellSet | None = None, verilog: Path | None = None) -> Layout:
    """Route blocks/<block> with OpenROAD and merge its GDS with Magic, all in run_dir. The cells
    are the library's (GDS built from source into build/ if need be) unless a cell set is given;
    the netlist is the block's own unless another is given."""
    spec = spec or spec_mod.load()
    cfg = load_block(block)
    top = cfg["design"]["name"]
    t0 = time.monotonic()
    cells = cells or cell_set(spec, build)
    verilog = verilog or BLOCKS / block / cfg["design"]["verilog"]
    netlist = verilog.read_text()
    check_cells(netlist, cells, verilog)
    run_dir = (run_dir or RUN_ROOT / f"block-{block}").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    v = pnr_variables(cfg, spec, cells, verilog, run_dir)
    outputs = [v[k] for k in ("out_def", "out_odb", "out_verilog", "out_verilog_pg")]
    for path in [v["drc_report"], v["antenna_report"], *outputs]:
        path.unlink(missing_ok=True)  # never mistake an old result for this run's
    log = run_openroad(v, PNR_TCL, run_dir, "pnr")
    if "PS_DONE" not in log or not all(p.is_file() for p in outputs):
        raise ToolError(f"OpenROAD stopped before the end: see {run_dir / 'pnr.log'}\n"
                        f"{kit.tail(log)}")
    route_drc = router_violations(v["drc_report"], log)
    # The placer's taps (and fillers, which are taps too) are the only cells it adds.
    routed = instances(v["out_verilog"].read_text(), skip={cells.cell(spec.tap)})
    if routed != instances(netlist):
        raise ToolError(f"the routed netlist {v['out_verilog']} differs from the hand netlist")
    antenna = antenna_check(v["antenna_report"], log, input_pins(routed, cells.lefs))
    seconds = {"pnr": time.monotonic() - t0}

    t0 = time.monotonic()
    gds = merge_gds(top, cells, v["out_def"], run_dir)
    seconds["merge"] = time.monotonic() - t0
    return Layout(block, top, run_dir, cells, v["out_def"], v["out_odb"], v["out_verilog"],
                  v["out_verilog_pg"], gds, route_drc, antenna, seconds)


def router_violations(report: Path, log: str) -> int:
    """Violations the detailed router left: its last count in the log, and its report's entries."""
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise ToolError("the detailed router's log has no violation count")
    listed = len(re.findall(r"^\s*violation type", report.read_text(), flags=re.M)) \
        if report.is_file() else 0
    return max(int(counts[-1]), listed)


def input_pins(found: dict[str, tuple[str, frozenset]], lefs: tuple[Path, ...]) -> int:
    """How many input pins the instances connect (DIRECTION INPUT in the cells' LEF)."""
    directions = {name: m.directions for lef in lefs for name, m in read_lef(lef).items()}
    return sum(directions[cell].get(pin) == "INPUT" for cell, pins in found.values() for pin, _ in pins)


def antenna_check(report: Path, log: str, inputs: int) -> AntennaCheck:
    """check_antennas' counts from the log (it exits 0 whatever it finds) and, from its verbose
    report, the gate pins it checked, those marked VIOLATED, and the ratio nearest its limit."""
    counts = {kind: re.findall(rf"Found (\d+) {kind} violations", log) for kind in ("net", "pin")}
    if not all(counts.values()) or not report.is_file():
        raise ToolError("OpenROAD's log has no antenna violation counts or wrote no antenna report")
    net = pin = layer = ""
    pins, violated, worst = set(), set(), (0.0, "none")
    ratio = 0.0
    for line in report.read_text().splitlines():
        key, _, value = (s.strip() for s in line.partition(":"))
        if key == "Net":
            net = value
        elif key == "Pin":
            pin = value.split()[0]
            pins.add((net, pin))
        elif key == "Layer":
            layer = value
        elif key.endswith("area ratio"):
            ratio = float(value)
        elif key == "Required ratio":
            match = REQUIRED_RATIO.fullmatch(value)
            if not match:
                raise ToolError(f"{report}: cannot read the line {line.strip()!r}")
            required, kind, verdict = match.groups()
            if float(required) > 0 and ratio / float(required) > worst[0]:
                worst = (ratio / float(required), f"{layer} {kind.lower()}, net {net}, pin {pin}")
            if verdict:
                violated.add((net, pin))
    return AntennaCheck(int(counts["net"][-1]), max(int(counts["pin"][-1]), len(violated)), len(pins), inputs,
                        *worst)


def instances(verilog: str, skip: set[str] = frozenset()) -> dict[str, tuple[str, frozenset]]:
    """instance -> (cell, {(pin, net)}) of a flat structural netlist, cells in skip left out."""
    found = {}
    for cell, inst, pins in INSTANCE.findall(re.sub(r"//.*", "", verilog)):
        if cell not in skip:
            found[inst] = (cell, frozenset(CONNECTION.findall(pins)))
    return found


def placed_cells(def_: Path) -> Counter:
    """How many instances of each cell a DEF places (taps and fillers included)."""
    text = def_.read_text()
    components = text[text.index("\nCOMPONENTS"):text.index("\nEND COMPONENTS")]
    return Counter(re.findall(r"^\s*- \S+ (\S+)", components, flags=re.M))


def merge_gds(top: str, cells: CellSet, def_: Path, run_dir: Path) -> Path:
    """Magic: the cells' GDS as drawn, the routing and pins (on drawing layers) from the DEF."""
    out = run_dir / f"{top}.gds"
    out.unlink(missing_ok=True)
    script = run_dir / "merge.tcl"
    script.write_text(tcl_script({"design": top, "tech_lef": kit.hd_techlef(),
                                  "cell_gds": cells.gds, "def": def_, "out_gds": out},
                                 MERGE_TCL))
    log = kit.run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()),
                        script.name], run_dir, "merge.log", TIMEOUT_S)
    if "PS_DONE" not in log or "Unknown layer/datatype" in log or not out.is_file():
        raise ToolError(f"Magic did not merge the GDS: see {run_dir / 'merge.log'}\n"
                        f"{kit.tail(log)}")
    fix_dates(out)
    # Nothing but the top cell and what the GDS of the cells it places hold (their own subcells
    # included): Magic writes only the cells in use, and a block need not use every cell.
    found = set(gdstk.read_rawcells(str(out)))
    placed = placed_cells(def_)
    wanted = {top}.union(*(gdstk.read_rawcells(str(g)) for g in cells.gds if g.stem in placed))
    if found != wanted:
        raise ToolError(f"{out} holds cells {sorted(found)}, not {sorted(wanted)}")
    return out


def fix_dates(gds: Path) -> None:
    """Every date in the file set to GDS_TIMESTAMP, so that a rebuild gives the same bytes: Magic
    writes the time of writing as each structure's second date, whatever `gds datestamp` says."""
    t = GDS_TIMESTAMP
    dates = struct.pack(">6h", t.year - 1900, t.month, t.day, t.hour, t.minute, t.second) * 2
    data = bytearray(gds.read_bytes())
    at = 0
    while True:
        size, kind = struct.unpack_from(">HH", data, at) if at + 4 <= len(data) else (0, None)
        if kind == ENDLIB:
            break
        if size < 4:
            raise ToolError(f"{gds}: no GDS record at byte {at} (a truncated file?)")
        if kind in DATED_RECORDS:
            data[at + 4:at + 28] = dates
        at += size
    gds.write_bytes(data)


def check_block(layout: Layout) -> BlockCheck:
    """Magic and KLayout DRC of the merged GDS; LVS of its Magic extraction against the routed
    netlist with power, taps included, as a user runs it: the library's SPICE netlist read first.
    Each in a folder of layout.run_dir/check."""
    run_dir, seconds = layout.run_dir / "check", {}

    def timed(step, work, *args):
        t0 = time.monotonic()
        result = work(*args, run_dir / step)
        seconds[step] = time.monotonic() - t0
        return result

    magic_drc = timed("magic_drc", magic.drc, layout.gds, layout.top)
    klayout_drc = timed("klayout_drc", klayout.drc, layout.gds, layout.top)
    spice = timed("extract", magic.extract, layout.gds, layout.top)
    lvs = timed("lvs", netgen.lvs, spice, layout.top, [*layout.cells.spice, layout.verilog_pg],
                layout.top)
    return BlockCheck(layout, magic_drc, klayout_drc, lvs, seconds)


def pin_access(lefs: tuple[Path, ...], spec: spec_mod.Spec, run_dir: Path, route: dict) -> list[str]:
    """Pins OpenROAD's detailed router finds no access point on: one instance of each cell of the
    LEF files (taps aside) in each orientation, every signal pin tied to a port of its own. `route`
    is a block config's [route] (routing and IO layers)."""
    run_dir = run_dir.resolve()         # OpenROAD runs in it: every path it reads must be absolute
    macros = {name: m for lef in lefs for name, m in read_lef(lef).items() if m.cls == "CORE"}
    row, site = spec.row["height"], spec.row["site_width"]
    width = sum(m.width for m in macros.values()) / 1000 * len(ORIENTATIONS[0])
    ports, cells, placements = [], [], []
    for r, pair in enumerate(ORIENTATIONS):
        x = 2 * site
        for name, m in sorted(macros.items()):
            for orient in pair:
                inst = f"u{len(cells)}"
                pins = [p for p in m.pins if m.uses.get(p) == "SIGNAL"]
                ports += [f"{inst}_{p}" for p in pins]
                cells.append(f"  {name} {inst} ({', '.join(f'.{p}({inst}_{p})' for p in pins)});")
                placements += [inst, round(x, 3), row * (r + 1), orient]
                x += m.width / 1000
    verilog = run_dir / "pin_access.v"
    verilog.write_text(f"module pin_access ({', '.join(ports)});\n  inout {', '.join(ports)};\n"
                       + "\n".join(cells) + "\nendmodule\n")
    core_x = math.ceil((width + 4 * site) / site) * site
    v = {"tech_lef": kit.hd_techlef(), "cell_lefs": lefs, "verilog": verilog, "design": "pin_access",
         "site": spec.row["site"], "die_area": [0, 0, round(core_x + 2 * site, 3), 4 * row],
         "core_area": [0, row, round(core_x, 3), 3 * row], "placements": placements,
         "io_hor_layer": route["io_hor_layer"], "io_ver_layer": route["io_ver_layer"],
         "min_layer": route["min_layer"], "max_layer": route["max_layer"]}
    try:
        log = run_openroad(v, PIN_ACCESS_TCL, run_dir, "pin_access")
    except ToolError:       # an error of the router ends OpenROAD non-zero: its log tells which
        log = (run_dir / "pin_access.log").read_text(errors="replace")
    found = re.findall(r"^\[ERROR DRT-\d+\] (.*)$", log, flags=re.M)
    if not found and ("PS_DONE" not in log or "Complete pin access" not in log):
        raise ToolError(f"OpenROAD's pin access stopped before the end: see {run_dir / 'pin_access.log'}")
    return found
