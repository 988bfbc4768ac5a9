"""The build and sign-off steps, in chain order. Each step writes its products under build/<step>/
and is reused while the sources it was built from are unchanged (a stamp holds their hash), so the
tests and the Makefile targets share one build; a lock keeps parallel test workers from racing.
"""
from __future__ import annotations

import dataclasses
import fcntl
import hashlib
import json
import shutil
import sys
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import gdstk

from .. import spec as spec_mod
from ..cells import CELLS, RULES_FILE, build_cells
from ..cells.row import Row
from ..pcells import write_gds
from ..rules import Rules
from ..views.characterize import CHECK_REPORT, CellSource, characterize_library, write_libraries
from ..views.datasheet import write_datasheet
from ..views.lef import PinTable, check_lef_pins, layout_abstract, pin_access_errors, read_lef, write_lef
from ..views.liberty import capacitance_limit_problems, compare_libraries, read_liberty
from ..views.spice import empty_subcircuit, schematic_subcircuit, spice_path, write_spice
from ..views.verilog import blackbox_path, verilog_path, write_blackbox, write_verilog
from . import grid, klayout, magic, margin, netgen, pnr
from .antenna import antenna_problems
from .kit import hd_gds, hd_lef
from .pnr import BlockCheck, check_block, place_and_route, placed_cells
from .spice import check_function, check_sequence, cores, run_parallel
from .sta import Timing, run_sta
from .layouts import abutment_array, beside_kit, corner_pair
from .xor import kit_equals

ROOT = spec_mod.ROOT
SOURCES = ("polysentry", "rules", "spec", "cells", "schematics", "blocks")


def source_hash() -> str:
    h = hashlib.sha256()
    for top in SOURCES:
        for path in sorted((ROOT / top).rglob("*")):
            if path.is_file() and "__pycache__" not in path.parts:
                h.update(str(path.relative_to(ROOT)).encode())
                h.update(path.read_bytes())
    return h.hexdigest()


@contextmanager
def _locked(build: Path, step: str):
    build.mkdir(parents=True, exist_ok=True)
    with open(build / f".{step}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        yield


def once(build: Path, step: str, make) -> Path:
    """Run make(out_dir) unless out_dir was built from the same sources; return out_dir."""
    out = build / step
    with _locked(build, step):
        stamp = out / ".stamp"
        digest = source_hash()
        if stamp.is_file() and stamp.read_text() == digest:
            return out
        shutil.rmtree(out, ignore_errors=True)     # nothing of an older build stays (a cell removed)
        out.mkdir(parents=True)
        make(out)
        stamp.write_text(digest)
    return out


# ---- products ---------------------------------------------------------------------------------

def spec() -> spec_mod.Spec:
    return spec_mod.load()


def cell_names() -> dict[str, str]:
    """short -> full name, e.g. inv_1 -> poly_sentry__inv_1."""
    s = spec()
    return {short: s.cell_name(short) for short in CELLS}


def monitors() -> dict[str, dict[str, str]]:
    """Each cell's monitor outputs (Logic.monitors) by its full name, for the cells that have them:
    what the Verilog model needs beside the Liberty."""
    return {spec().cell_name(short): cell.logic.monitors for short, cell in CELLS.items() if cell.logic.monitors}


def logic_cells() -> list[str]:
    """Cells with devices and logic (the ones that get LVS, extraction and timing)."""
    return [short for short, cell in CELLS.items() if cell.logic.has_devices]


def cells(build: Path) -> Path:
    def make(out: Path) -> None:
        build_cells(out, cores())
    return once(build, "cells", make)


@dataclass(frozen=True)
class CheckLayout:
    name: str       # also the top cell
    gds: Path


def layouts(build: Path) -> Path:
    """Every cell layout DRC signs off: each logic cell between taps, in a flipped abutment array,
    meeting a copy of itself corner to corner in the next row, and between two kit cells."""
    def make(out: Path) -> None:
        for short in logic_cells():
            for top in (abutment_array(short, 1, 1), abutment_array(short, 3, 2), corner_pair(short),
                        beside_kit(short, *spec().kit_neighbours)):
                write_gds(top, out / f"{top.name}.gds")
    return once(build, "layouts", make)


def pcell_grid(build: Path) -> dict[str, Path]:
    """The PCell grid (grid.py), one layout per group: group -> build/grid/<group>.gds."""
    groups = grid.placed_groups(Rules.load(RULES_FILE))

    def make(out: Path) -> None:
        for name, placed in groups.items():
            write_gds(grid.tiled(name, placed), out / f"{name}.gds")
    out = once(build, "grid", make)
    return {name: out / f"{name}.gds" for name in groups}


def check_layouts(build: Path) -> list[CheckLayout]:
    out = layouts(build)
    return [CheckLayout(p.stem, p) for p in sorted(out.glob("*.gds"))]


def extracted(build: Path) -> Path:
    """Per logic cell: <name>.spice (LVS) and <name>.pex.spice (with R and C)."""
    def make(out: Path) -> None:
        built = cells(build)
        for short in logic_cells():
            name = spec().cell_name(short)
            gds = built / f"{name}.gds"
            lvs = magic.extract(gds, name, out / "run" / f"{short}_lvs")
            pex = magic.extract(gds, name, out / "run" / f"{short}_pex", parasitics=True)
            (out / f"{name}.spice").write_bytes(lvs.read_bytes())
            (out / f"{name}.pex.spice").write_bytes(pex.read_bytes())
    return once(build, "extracted", make)


def lvs_netlist(build: Path, short: str) -> Path | None:
    """Magic's LVS netlist of a cell; None for a cell without devices (Magic extracts none)."""
    return extracted(build) / f"{spec().cell_name(short)}.spice" if short in logic_cells() else None


def schematic(short: str) -> Path:
    return ROOT / "schematics" / f"{spec().cell_name(short)}.spice"


def kit_cell_gds(name: str, out: Path) -> Path:
    """A copy of the kit's cell `name` in out/<name>.gds (Magic writes beside what it reads),
    the same bytes on every run."""
    return write_gds(gdstk.read_rawcells(str(hd_gds()))[name], out / f"{name}.gds")


def extract_kit_cell(name: str, logic, out: Path) -> CellSource:
    """The kit's cell `name` extracted with R and C by our flow into out/ (a copy of its layout in
    out/<name>.gds, the netlist in out/run/<name>/<name>.spice), as the characterizer takes it."""
    netlist = magic.extract(kit_cell_gds(name, out), name, out / "run" / name, parasitics=True)
    macro = read_lef(hd_lef())[name]
    return CellSource(name, logic, round(macro.width * macro.height / 1e6, 4), netlist)


def kit_our_flow(build: Path) -> Path:
    """The kit's equivalent of each logic cell put through our own flow (Magic extraction with R
    and C, our characterizer, tt only, on the grid points around the SDC point): the like-for-like
    figures the datasheets compare with. Returns the Liberty file (library name ours, cells the
    kit's)."""
    def make(out: Path) -> None:
        s, tt = spec().around_sdc_point(), spec().corners[0]
        # each kit cell once, as its function: a monitor flop's equivalent is the kit's plain flop
        equivalents = {CELLS[short].kit_equivalent: dataclasses.replace(CELLS[short].logic, monitors={})
                       for short in logic_cells()}
        sources = [extract_kit_cell(name, logic, out) for name, logic in equivalents.items()]
        write_libraries(out, s, characterize_library(sources, s, out / "run", cores(), [tt.name]))
    return once(build, "kit_our_flow", make) / f"{spec().library}__{spec().corners[0].name}.lib"


LIBRARY = ROOT / "library"          # the committed views
MC_REPORT = ROOT / "reports" / "mc.json"    # the committed Monte Carlo of the monitor flops (make mc)
VIEW_KINDS = ("lef", "lib", "verilog", "spice", "datasheets")


def _pin_table(logic) -> PinTable:
    return PinTable(inputs=logic.inputs, outputs=logic.signal_outputs,
                    power=tuple(p for p in ("VPWR", "VPB") if p in logic.power_pins),
                    ground=tuple(p for p in ("VGND", "VNB") if p in logic.power_pins))


def write_library_spice(folder: Path) -> Path:
    """folder/spice/<library>.spice: every cell's subcircuit in the spec's order, the tap's empty."""
    return write_spice(spice_path(folder / "spice", spec().library), spec().library, [
        schematic_subcircuit(schematic(short), name) if CELLS[short].logic.has_devices
        else empty_subcircuit(name, CELLS[short].logic.power_pins) for short, name in cell_names().items()])


def views(build: Path) -> Path:
    """The views a library user gets, regenerated from the sources into build/views/ with the
    layout of library/: lef/<cell>.lef, lib/<library>__<corner>.lib, verilog/<library>.v (models)
    and <library>__blackbox.v, spice/<library>.spice, datasheets/<short>.md + .svg. Liberty comes
    from ngspice on the extracted netlists with R and C; what the timing checks' searches cost is
    reported beside them (CHECK_REPORT, not a view)."""
    def make(out: Path) -> None:
        s = spec()
        built, ext = cells(build), extracted(build)
        sources = []
        for short, cell in CELLS.items():
            name = s.cell_name(short)
            gds = built / f"{name}.gds"
            cls = "CORE" if cell.logic.has_devices else "CORE WELLTAP"
            write_lef(gds, name, out / "lef" / f"{name}.lef", _pin_table(cell.logic), cls, s.row["site"])
            outline = layout_abstract(gds, name)
            area = outline.width * outline.height / 1e6
            netlist = ext / f"{name}.pex.spice" if cell.logic.has_devices else None
            sources.append(CellSource(name, cell.logic, round(area, 4), netlist))
        run = build / "run" / "characterize"
        by_corner = characterize_library(sources, s, run, jobs=cores())
        (out / CHECK_REPORT).write_bytes((run / CHECK_REPORT).read_bytes())
        libs = write_libraries(out / "lib", s, by_corner)
        tt = next(p for p in libs if s.corners[0].name in p.name)
        typical = read_liberty(tt)
        write_verilog(verilog_path(out / "verilog", s.library), typical, s.sdc["input_transition"],
                      s.sdc["output_load"], monitors())
        write_blackbox(blackbox_path(out / "verilog", s.library), typical)
        write_library_spice(out)
        mc = json.loads(MC_REPORT.read_text()) if MC_REPORT.is_file() else None
        for short, cell in CELLS.items():
            name = s.cell_name(short)
            write_datasheet(name, built / f"{name}.gds", tt, out / "datasheets", cell.kit_equivalent,
                            summary(short), kit_our_flow(build), cell.logic.monitors,
                            {c.name: next(p for p in libs if c.name in p.name) for c in s.corners}, mc)
    return once(build, "views", make)


def summary(short: str) -> str:
    """The one-line description under a datasheet's title."""
    return CELLS[short].summary


def view_files(root: Path) -> list[Path]:
    """Every view file under a views folder (library/ or build/views/), relative to it."""
    return sorted(p.relative_to(root) for kind in VIEW_KINDS for p in (root / kind).glob("*") if p.is_file())


# ---- gates (what `poly-sentry signoff STEP` and `make STEP` report) -------------------------------

def gate_drc(build: Path) -> list[str]:
    problems = []
    for layout in check_layouts(build):
        for tool in (magic, klayout):
            found = tool.drc(layout.gds, layout.name, build / "run" / f"drc_{tool.__name__.split('.')[-1]}_{layout.name}")
            problems += [f"{layout.name}: {tool.__name__.split('.')[-1]}: {v.rule} x{v.count}" for v in found]
    return problems


def gate_pcells(build: Path) -> list[str]:
    """The PCell grid: every layout clean in both decks; every MOS variant's fingers extracted one
    device each and merged by netgen to the W and L asked for; every ring closed; every via
    stack's ends one net. One tool run at a time per core."""
    r, run = Rules.load(RULES_FILE), build / "run" / "pcells"
    groups, layouts = grid.placed_groups(r), pcell_grid(build)

    def drc(job: tuple[str, object]) -> list[str]:
        name, tool = job
        tool_name = tool.__name__.split(".")[-1]
        return [f"{name}: {tool_name}: {v.rule} x{v.count}"
                for v in tool.drc(layouts[name], name, run / f"drc_{tool_name}_{name}")]

    def connectivity(name: str) -> list[str]:
        if name == grid.RING_GROUP:
            return grid.ring_problems(r, layouts[name], groups[name])
        if name == grid.VIA_GROUP:
            return grid.connection_problems(layouts[name], name, groups[name], run / f"connect_{name}")
        return grid.merged_wl_problems(r, layouts[name], name, groups[name], run / f"lvs_{name}")
    found = run_parallel(drc, [(name, tool) for name in layouts for tool in (magic, klayout)], cores())
    found += run_parallel(connectivity, list(layouts), cores())
    return [problem for problems in found for problem in problems]


def gate_lvs(build: Path) -> list[str]:
    problems = []
    ext = extracted(build)
    for short in logic_cells():
        name = spec().cell_name(short)
        result = netgen.lvs(ext / f"{name}.spice", name, schematic(short), name, build / "run" / f"lvs_{short}")
        problems += [f"{name}: {reason}" for reason in result.reasons]
    return problems


# The functional check of each kind of logic cell: every input vector, or a flop's sequence.
FUNCTIONAL_CHECKS = {"comb": check_function, "seq": check_sequence}


def gate_pex(build: Path) -> list[str]:
    """ngspice on the extraction with R and C against the committed Verilog model, every corner."""
    s, ext = spec(), extracted(build)
    models = LIBRARY / "verilog" / f"{s.library}.v"
    problems = []
    for short in logic_cells():
        name, logic = s.cell_name(short), CELLS[short].logic
        result = FUNCTIONAL_CHECKS[logic.kind](name, logic, ext / f"{name}.pex.spice", models, s,
                                               build / "run" / f"pex_{short}")
        problems += [f"{name}: {m}" for m in result.mismatches]
    return problems


def pin_pad_problems(lef: Path, name: str) -> list[str]:
    """Pins of a cell's LEF without a met1 pad, on the spec's pin grid, that a block's router can
    land a via on (views.lef.pin_access_errors)."""
    r = Rules.load(RULES_FILE)
    row = Row(r, spec().row)
    return pin_access_errors(lef, name, row.pin_x, row.tracks, row.pin_access, r.layer("mcon").min_width.value,
                             r.layer("met1").min_spacing.value)


def router_pin_access(build: Path) -> list[str]:
    """OpenROAD's detailed router on the committed LEF of every cell, in every orientation: the
    pins it finds no access point on (the routing layers of the spec's first check block)."""
    run_dir = build / "run" / "pin_access"
    run_dir.mkdir(parents=True, exist_ok=True)
    lefs = tuple(LIBRARY / "lef" / f"{name}.lef" for name in cell_names().values())
    return pnr.pin_access(lefs, spec(), run_dir, pnr.load_block(spec().check_blocks[0])["route"])


def gate_match(build: Path) -> list[str]:
    """The committed views against the regenerated ones."""
    out, s = views(build), spec()
    problems = [f"not committed or not regenerated: {p}" for p in set(view_files(LIBRARY)) ^ set(view_files(out))]
    for short, name in cell_names().items():
        lef = f"lef/{name}.lef"
        if (LIBRARY / lef).read_text() != (out / lef).read_text():
            problems.append(f"{lef} differs from the regenerated one")
        problems += [f"{lef}: {p}" for p in check_lef_pins(LIBRARY / lef, cells(build) / f"{name}.gds", name)]
        problems += [f"{lef}: {p}" for p in pin_pad_problems(LIBRARY / lef, name)]
        problems += [f"{lef}: {p}" for p in antenna_problems(LIBRARY / lef, name, lvs_netlist(build, short))]
    problems += router_pin_access(build)
    netlist = spice_path(Path("spice"), s.library)
    if (LIBRARY / netlist).read_text() != (out / netlist).read_text():
        problems.append(f"{netlist} differs from the regenerated one")
    for corner in s.corners:
        lib = f"lib/{s.library}__{corner.name}.lib"
        committed = read_liberty(LIBRARY / lib)
        problems += [f"{lib}: {d}" for d in compare_libraries(committed, read_liberty(out / lib))]
        problems += [f"{lib}: {p}" for p in capacitance_limit_problems(
            committed, s.limits["max_transition"], s.characterization["max_capacitance_step"])]
    return problems


def gate_xor(build: Path) -> list[str]:
    return [f"{name} equals {kit_cell}" for name in cell_names().values()
            for kit_cell in kit_equals(cells(build) / f"{name}.gds", name, build / "run" / f"xor_{name}")]


def gate_block(build: Path) -> list[str]:
    """Each check block of the spec routed, signed off and timed; its figures printed."""
    problems = []
    for block in spec().check_blocks:
        layout = place_and_route(block, build / "run" / f"block_{block}", build=build)
        check, timing = check_block(layout), run_sta(layout)
        for line in block_report(check, timing):
            print(f"{block}: {line}")
        problems += [f"{block}: {p}" for p in check.failures() + timing.failures()]
    return problems


def block_report(check: BlockCheck, timing: Timing) -> list[str]:
    """The figures of a routed block: its cells, antenna check, setup and hold slacks, and run times."""
    layout = check.layout
    placed = placed_cells(layout.def_)
    taps = placed.pop(layout.cells.cell(spec().tap), 0)
    seconds = {**layout.seconds, **check.seconds, "sta": timing.seconds}
    return [f"{placed.total()} cells ({', '.join(f'{n} {c}' for c, n in sorted(placed.items()))})"
            f" and {taps} taps", layout.antenna.report(), *timing.report(),
            " ".join(f"{step} {s:.1f} s" for step, s in seconds.items())]


def monitor_cells() -> list[str]:
    """The library's timing-monitor flops (a Logic with monitor outputs)."""
    return [short for short, cell in CELLS.items() if cell.logic.monitors]


def gate_margin(build: Path) -> list[str]:
    """Each monitor flop's extraction with R and C swept at every corner against its committed
    Liberty's stated windows, guard bands and quiet zones (margin.py)."""
    s, problems = spec(), []
    if not monitor_cells():
        print("margin: no monitor flop among the spec's [library] cells: nothing to check")
    for short in monitor_cells():
        netlist = extracted(build) / f"{s.cell_name(short)}.pex.spice"
        for corner in s.corners:
            liberty = LIBRARY / "lib" / f"{s.library}__{corner.name}.lib"
            result = margin.margin_test(short, netlist, liberty, corner, s,
                                        build / "run" / f"margin_{short}_{corner.name}", cores())
            problems += result.problems
    return problems


def monte_carlo_cells(build: Path, seeds) -> dict[str, dict[str, dict]]:
    """The margin Monte Carlo (margin.monte_carlo) of each monitor flop's extraction with R and C
    on every corner's mismatch section: {cell: {tt_mm: summary, ...}}."""
    s = spec()
    return {short: {f"{corner.process}_mm": margin.mc_summary(margin.monte_carlo(
                short, extracted(build) / f"{s.cell_name(short)}.pex.spice", LIBRARY / "lib" / f"{s.library}__{corner.name}.lib",
                corner, s, list(seeds), build / "run" / f"mc_{short}_{corner.process}_mm", cores()))
                    for corner in s.corners}
            for short in monitor_cells()}


GATES = {"drc": gate_drc, "pcells": gate_pcells, "lvs": gate_lvs, "pex": gate_pex, "match": gate_match, "xor": gate_xor,
         "block": gate_block, "margin": gate_margin}


def copy_views_to_library(build: Path) -> None:
    """Make library/ what the sources regenerate (the maintainer commits the result)."""
    out = views(build)
    for old in view_files(LIBRARY):
        (LIBRARY / old).unlink()
    for rel in view_files(out):
        (LIBRARY / rel).parent.mkdir(parents=True, exist_ok=True)
        (LIBRARY / rel).write_bytes((out / rel).read_bytes())
        print(LIBRARY / rel)


BUILDS = {"cells": cells, "layouts": layouts, "grid": pcell_grid, "extracted": extracted, "views": views}


def run(step: str, build: Path) -> int:
    if step in BUILDS:
        print(BUILDS[step](build))
        return 0
    if step == "library":
        copy_views_to_library(build)
        return 0
    if step not in GATES:
        print(f"error: unknown step {step!r} (known: {', '.join([*BUILDS, 'library', *GATES])})", file=sys.stderr)
        return 2
    problems = GATES[step](build)
    for p in problems:
        print(p)
    print(json.dumps({"step": step, "problems": len(problems)}))
    return 1 if problems else 0
