"""The clocked block's flow, run now with a stand-in flop: blocks/johnson16 with the kit's
sky130_fd_sc_hd__dfrtp_1 (read where the kit keeps it, under its own name) in place of
poly_sentry__dffr_1, whose layout and views do not exist yet. It proves the code paths a clocked
block takes: the clock port routed as a net and timed propagated, setup at the slow corner with
max RC and hold at the fast one with min RC, every register checked and clocked, DRC and LVS of
the merged GDS. Once dffr_1 is in the library, spec/library.toml [signoff] blocks lists johnson16,
test_block_spec routes it on our own flop, and this stand-in goes."""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import gdstk
import pytest

from polysentry import spec as spec_mod
from polysentry.signoff import kit, pnr, sta


SPEC = spec_mod.load()
BUILD = spec_mod.ROOT / "build"
BLOCK = "johnson16"
STANDIN = "sky130_fd_sc_hd__dfrtp_1"
FLOPS = 16


def standin_cells(folder: Path) -> pnr.CellSet:
    """Our cells, and the kit's flop as dffr_1: its GDS alone in folder, the kit's LEF, Liberty
    (each corner's beside ours) and SPICE where they lie."""
    ours = pnr.cell_set(SPEC, BUILD)
    hd = kit.kit_root() / "libs.ref" / "sky130_fd_sc_hd"
    gds = gdstk.Library()
    gds.add(gdstk.read_rawcells(str(kit.hd_gds()))[STANDIN])
    gds.write_gds(str(folder / f"{STANDIN}.gds"))
    return pnr.CellSet({**ours.names, "dffr_1": STANDIN}, (*ours.lefs, kit.hd_lef()),
                       {c: (*libs, hd / "lib" / f"sky130_fd_sc_hd__{c}.lib") for c, libs in ours.liberty.items()},
                       (*ours.gds, folder / f"{STANDIN}.gds"),
                       (*ours.spice, hd / "spice" / "sky130_fd_sc_hd.spice"))


@pytest.fixture(scope="module")
def layout(tmp_path_factory: pytest.TempPathFactory) -> pnr.Layout:
    folder = tmp_path_factory.mktemp(BLOCK)
    netlist = folder / f"{BLOCK}.v"
    netlist.write_text((pnr.BLOCKS / BLOCK / f"{BLOCK}.v").read_text().replace(SPEC.cell_name("dffr_1"), STANDIN))
    return pnr.place_and_route(BLOCK, folder / "run", SPEC, BUILD, standin_cells(folder), netlist)


@pytest.fixture(scope="module")
def timing(layout: pnr.Layout) -> sta.Timing:
    return sta.run_sta(layout, SPEC)


def test_routes_and_signs_off_with_every_cell(layout: pnr.Layout) -> None:
    check = pnr.check_block(layout)
    assert layout.route_drc == 0 and check.failures() == []
    placed = pnr.placed_cells(layout.def_)
    assert placed[STANDIN] == FLOPS and placed[SPEC.cell_name("inv_1")] and placed[SPEC.cell_name("tap_1")]


def test_clock_net_is_routed(layout: pnr.Layout) -> None:
    """The clock port's net and the tree's nets carry routing in the DEF (not only pins)."""
    nets = layout.def_.read_text().split("\nNETS", 1)[1]
    for net in ("CLK", "ck_n", "ck0", "ck1"):
        block = re.search(rf"^\s*- {net}\b(.*?);\s*$", nets, flags=re.M | re.S)
        assert block and "ROUTED" in block.group(1), net


def test_timing_meets_the_spec_with_setup_at_ss_and_hold_at_ff(timing: sta.Timing) -> None:
    assert timing.failures() == []
    assert (timing.setup_corner, timing.hold_corner) == ("ss_100C_1v60", "ff_n40C_1v95")
    assert timing.corner("ss_100C_1v60").rc == "max" and timing.corner("ff_n40C_1v95").rc == "min"
    assert all(c.registers == FLOPS and c.unconstrained_endpoints == 0 for c in timing.corners)
    assert sta.sdc_errors(timing.sdc.read_text(), sta.sdc_values(SPEC, pnr.load_block(BLOCK))) == []
    assert "[get_ports CLK]" in timing.sdc.read_text()
    for line in timing.report():
        print(line)


def test_a_virtual_clock_leaves_every_register_unclocked(layout: pnr.Layout, tmp_path: Path) -> None:
    """The inv_chain SDC (a virtual clock) on the clocked block: the gate sees 16 unclocked flops."""
    sdc = tmp_path / "virtual.sdc"
    sdc.write_text(sta.sdc_text(sta.sdc_values(SPEC)))
    c = sta.time_corner(layout, SPEC.setup_corner, SPEC, sdc, tmp_path / "virtual")
    assert c.unclocked_registers == FLOPS and c.failures()


def without_checks(liberty: Path, cell: str, out: Path) -> Path:
    """A copy of a Liberty file whose cell has no setup or hold arc."""
    text = liberty.read_text()
    start = text.index(f'cell ("{cell}")')
    end = group_end(text, text.index("{", start))
    body, kept, i = text[start:end], [], 0
    for m in re.finditer(r"timing \(\) \{", body):
        stop = group_end(body, m.end() - 1)
        if re.search(r'timing_type : "(setup|hold)_rising"', body[m.start():stop]):
            kept.append(body[i:m.start()])
            i = stop
    out.write_text(text[:start] + "".join(kept) + body[i:] + text[end:])
    return out


def group_end(text: str, brace: int) -> int:
    """The index just past the brace that closes the one at `brace`."""
    depth = 0
    for i in range(brace, len(text)):
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            return i + 1
    raise ValueError("unbalanced braces")


def test_a_flop_without_setup_and_hold_arcs_is_caught(layout: pnr.Layout, tmp_path: Path) -> None:
    """OpenSTA keeps such a D pin as an endpoint with no slack; the gate counts it."""
    corner = SPEC.hold_corner
    ours, kit_lib = layout.cells.liberty[corner.name]
    damaged = without_checks(kit_lib, STANDIN, tmp_path / kit_lib.name)
    assert "setup_rising" not in damaged.read_text().split(f'cell ("{STANDIN}")')[1].split('cell ("')[0]
    cells = dataclasses.replace(layout.cells, liberty={**layout.cells.liberty, corner.name: (ours, damaged)})
    sdc = tmp_path / "block.sdc"
    sdc.write_text(sta.sdc_text(sta.sdc_values(SPEC, pnr.load_block(BLOCK))))
    c = sta.time_corner(dataclasses.replace(layout, cells=cells), corner, SPEC, sdc, tmp_path / "nochecks")
    assert c.unchecked_register_pins == 2 * FLOPS and c.failures()   # D: no setup, no hold
