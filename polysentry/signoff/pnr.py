"""Place and route a check block of our cells (OpenROAD) and merge it into one GDS (Magic).

The block's config (blocks/<name>/config.toml) holds what is particular to the design; the row,
rails and corners come from the spec; the Tcl templates beside this file take every value from
variables set here. The router's DRC report is read here; DRC, LVS and STA of the result are the
sign-off wrappers' job (check_block, sta.py).
"""
from __future__ import annotations

import os
import re
import subprocess
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import gdstk

from polysentry import spec as spec_mod

HERE = Path(__file__).resolve().parent
BLOCKS = spec_mod.ROOT / "blocks"
RUN_ROOT = spec_mod.ROOT / "build" / "run"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
SC_HD = KIT / "libs.ref" / "sky130_fd_sc_hd"
TECH_LEF = SC_HD / "techlef" / "sky130_fd_sc_hd__nom.tlef"
MAGICRC = KIT / "libs.tech" / "magic" / "sky130A.magicrc"

# The kit cell that stands in for each of ours while our views are being drawn.
STAND_INS = {
    "inv_1": "sky130_fd_sc_hd__inv_1",
    "tap_1": "sky130_fd_sc_hd__tapvpwrvgnd_1",
    "fill_1": "sky130_fd_sc_hd__fill_1",
}
# Threads spin under load on shared machines (notes): one thread, passive waits.
TOOL_ENV = {**os.environ, "OMP_NUM_THREADS": "1", "OMP_WAIT_POLICY": "PASSIVE"}


@dataclass(frozen=True)
class CellSet:
    """The cells a block is built from, and where their views lie."""
    kind: str                   # "poly_sentry" (ours) or "kit" (stand-ins)
    names: dict[str, str]       # our cell name -> the cell placed for it
    lefs: tuple[Path, ...]
    liberty: dict[str, Path]    # corner name -> Liberty
    gds: tuple[Path, ...]       # one GDS per cell
    spice: tuple[Path, ...]     # subcircuits of the cells with devices (LVS)

    def cell(self, short: str) -> str:
        """inv_1 -> the name of the cell placed for poly_sentry__inv_1."""
        return self.names[f"poly_sentry__{short}"]


@dataclass(frozen=True)
class Layout:
    """A placed, routed and merged block."""
    top: str
    run_dir: Path
    cells: CellSet
    def_: Path
    odb: Path
    verilog: Path               # routed netlist, logic only (STA)
    verilog_pg: Path            # routed netlist with power, taps and fills left out (LVS)
    gds: Path                   # merged GDS: our cells' GDS under the routed top cell
    route_drc: int              # violations in the detailed router's report
    seconds: dict[str, float]   # wall time of each step


def cell_set(kind: str, spec: spec_mod.Spec, run_dir: Path) -> CellSet:
    """Our views, or the kit's stand-ins (their GDS cut out of the kit's file into run_dir)."""
    ours = [spec.cell_name(short) for short in STAND_INS]
    if kind == "poly_sentry":
        lib = spec_mod.ROOT / "library"
        return CellSet(
            kind, {n: n for n in ours},
            tuple(lib / "lef" / f"{n}.lef" for n in ours),
            {c.name: lib / "lib" / f"{spec.library}__{c.name}.lib" for c in spec.corners},
            tuple(spec_mod.ROOT / "build" / "cells" / f"{n}.gds" for n in ours),
            (spec_mod.ROOT / "schematics" / f"{spec.cell_name('inv_1')}.spice",))
    if kind != "kit":
        raise ValueError(f"unknown cell set {kind!r}")
    names = {spec.cell_name(short): kit for short, kit in STAND_INS.items()}
    kit_gds = gdstk.read_rawcells(str(SC_HD / "gds" / "sky130_fd_sc_hd.gds"))
    gds = []
    for kit_name in names.values():
        lib = gdstk.Library(name=kit_name, unit=1e-6, precision=1e-9)
        lib.add(kit_gds[kit_name])
        gds.append(run_dir / "cells" / f"{kit_name}.gds")
        gds[-1].parent.mkdir(parents=True, exist_ok=True)
        lib.write_gds(str(gds[-1]))
    return CellSet(
        kind, names, (SC_HD / "lef" / "sky130_fd_sc_hd.lef",),
        {c.name: SC_HD / "lib" / f"sky130_fd_sc_hd__{c.name}.lib" for c in spec.corners},
        tuple(gds), (SC_HD / "spice" / "sky130_fd_sc_hd.spice",))


def tcl_script(variables: dict, template: Path) -> str:
    """`set name {value}` lines (lists as Tcl lists, arrays as name(key)), then the template."""
    def value(v):
        if isinstance(v, (list, tuple)):
            return "[list " + " ".join(value(x) for x in v) + "]"
        return "{" + str(v) + "}"
    lines = []
    for name, v in variables.items():
        items = v.items() if isinstance(v, dict) else [(None, v)]
        lines += [f"set {name}{'' if k is None else f'({k})'} {value(x)}" for k, x in items]
    return "\n".join(lines + [f"source {{{template}}}", ""])


def run_tool(cmd: list[str], log: Path, cwd: Path) -> str:
    """Run a tool, keep its output in log, and return it (the exit code proves nothing)."""
    with open(log, "w") as f:
        subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT, env=TOOL_ENV,
                       stdin=subprocess.DEVNULL, check=False)
    return log.read_text(errors="replace")


def load_block(name: str) -> dict:
    with open(BLOCKS / name / "config.toml", "rb") as f:
        return tomllib.load(f)


def place_and_route(block: str = "inv_chain", run_dir: Path | None = None,
                    spec: spec_mod.Spec | None = None) -> Layout:
    """Route blocks/<block> with OpenROAD and merge its GDS with Magic, in run_dir."""
    spec = spec or spec_mod.load()
    cfg = load_block(block)
    top = cfg["design"]["name"]
    run_dir = (run_dir or RUN_ROOT / f"block-{block}").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    seconds = {}
    t0 = time.monotonic()
    cells = cell_set(cfg["design"]["cells"], spec, run_dir)

    # Our cell names in the hand netlist become the cells placed for them.
    netlist = (BLOCKS / block / cfg["design"]["verilog"]).read_text()
    for ours, placed in cells.names.items():
        netlist = re.sub(rf"\b{ours}\b", placed, netlist)
    verilog = run_dir / f"{top}.in.v"
    verilog.write_text(netlist)

    out = {k: run_dir / f"{top}{ext}" for k, ext in
           [("def", ".def"), ("odb", ".odb"), ("v", ".v"), ("pg", ".pg.v"), ("gds", ".gds")]}
    drc_report = run_dir / "route_drc.rpt"
    fp, pdn, route, row = cfg["floorplan"], cfg["pdn"], cfg["route"], spec.row
    first_corner = spec.corners[0].name
    variables = {
        "design": top, "verilog": verilog, "tech_lef": TECH_LEF, "cell_lefs": cells.lefs,
        "liberty": cells.liberty[first_corner], "site": row["site"],
        "die_area": fp["die_area"], "core_area": fp["core_area"],
        "tap_cell": cells.cell("tap_1"), "tap_distance": fp["tap_distance"],
        "fill_cells": [cells.cell("fill_1")],
        "rail_layer": row["rail_layer"], "rail_width": row["rail_width"],
        "strap_layer": pdn["strap_layer"], "strap_width": pdn["strap_width"],
        "strap_pitch": pdn["strap_pitch"], "strap_offset": pdn["strap_offset"],
        "io_hor_layer": route["io_hor_layer"], "io_ver_layer": route["io_ver_layer"],
        "min_layer": route["min_layer"], "max_layer": route["max_layer"],
        "lvs_skip_cells": [cells.cell("tap_1"), cells.cell("fill_1")],
        "drc_report": drc_report, "out_def": out["def"], "out_odb": out["odb"],
        "out_verilog": out["v"], "out_verilog_pg": out["pg"],
    }
    script = run_dir / "pnr.tcl"
    script.write_text(tcl_script(variables, HERE / "pnr.tcl"))
    for f in [drc_report, *out.values()]:
        f.unlink(missing_ok=True)
    log = run_tool(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(script)],
                   run_dir / "pnr.log", run_dir)
    seconds["pnr"] = time.monotonic() - t0
    if "poly-sentry: pnr done" not in log or not all(out[k].exists() for k in "def odb v pg".split()):
        raise RuntimeError(f"OpenROAD did not finish: see {run_dir / 'pnr.log'}")
    route_drc = router_violations(drc_report, log)

    t0 = time.monotonic()
    merge_gds(top, cells, out["def"], out["gds"], run_dir)
    seconds["merge"] = time.monotonic() - t0
    return Layout(top, run_dir, cells, out["def"], out["odb"], out["v"], out["pg"], out["gds"],
                  route_drc, seconds)


def router_violations(report: Path, log: str) -> int:
    """Violations the detailed router left: entries in its DRC report, and its last count."""
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise RuntimeError("no violation count in the detailed router's log")
    listed = len(re.findall(r"^\s*violation type", report.read_text(), re.M)) if report.exists() else 0
    return max(int(counts[-1]), listed)


def merge_gds(top: str, cells: CellSet, def_: Path, out_gds: Path, run_dir: Path) -> Path:
    """Magic: the cells' GDS as drawn, the routing from the DEF, pins on drawing layers."""
    script = run_dir / "merge.tcl"
    script.write_text(tcl_script(
        {"design": top, "tech_lef": TECH_LEF, "cell_gds": cells.gds, "def": def_,
         "out_gds": out_gds}, HERE / "merge.tcl"))
    out_gds.unlink(missing_ok=True)
    log = run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                   run_dir / "merge.log", run_dir)
    if "poly-sentry: merge done" not in log or not out_gds.exists():
        raise RuntimeError(f"Magic did not merge the GDS: see {run_dir / 'merge.log'}")
    return out_gds
