"""The committed views (library/) against what the sources regenerate (build/views/): LEF equal,
each Liberty figure within 1 % or 0.5 ps, Verilog delays equal to the Liberty's, datasheets in
step with the committed Liberty; a LEF pin moved off its shape and a Liberty 1.2 % off are caught."""
from __future__ import annotations

import dataclasses
import re

import pytest

from polysentry.signoff import pnr, steps
from polysentry.views import lef
from polysentry.views.datasheet import write_datasheet
from polysentry.views.liberty import compare_libraries, read_liberty
from polysentry.views.verilog import path_delays, read_specify_delays

SPEC = steps.spec()
LIB = steps.LIBRARY


def test_every_view_is_committed(build):
    assert steps.view_files(LIB) == steps.view_files(steps.views(build))


@pytest.mark.parametrize("short", list(steps.cell_names()))
def test_lef_equals_regenerated_and_sits_on_the_layout(build, short):
    name = steps.cell_names()[short]
    committed = LIB / "lef" / f"{name}.lef"
    assert committed.read_text() == (steps.views(build) / "lef" / f"{name}.lef").read_text()
    assert lef.check_lef_pins(committed, steps.cells(build) / f"{name}.gds", name) == []
    assert steps.pin_pad_problems(committed, name) == []       # a block's router reaches every pin from met1


def test_lef_pin_moved_off_its_shape_is_caught(build, tmp_path):
    name = steps.cell_names()["inv_1"]
    text = (LIB / "lef" / f"{name}.lef").read_text()
    # Y's first li1 shape (RECT or POLYGON): one grid step to the right leaves its right edge off
    # the layout's li1.
    layer = text.index("LAYER li1", text.index("PIN Y"))
    start = text.index("\n", layer) + 1
    line_end = text.index(";", start)
    kind, *coords = text[start:line_end].split()
    xy = [float(v) + (0.005 if k % 2 == 0 else 0) for k, v in enumerate(coords)]
    moved = text[:start] + f"        {kind} {' '.join(f'{v:.3f}' for v in xy)} " + text[line_end:]
    bad = tmp_path / f"{name}.lef"
    bad.write_text(moved)
    assert lef.check_lef_pins(bad, steps.cells(build) / f"{name}.gds", name) != []


@pytest.mark.parametrize("corner", [c.name for c in SPEC.corners])
def test_liberty_within_one_percent_of_regenerated(build, corner):
    file = f"{SPEC.library}__{corner}.lib"
    committed = read_liberty(LIB / "lib" / file)
    regenerated = read_liberty(steps.views(build) / "lib" / file)
    assert compare_libraries(committed, regenerated) == []


def _scaled_delays(library, factor):
    """Every cell_rise table times factor."""
    cells = []
    for cell in library.cells:
        outputs = tuple(dataclasses.replace(out, arcs=tuple(
            arc if arc.cell_rise is None else     # a clear arc only falls
            dataclasses.replace(arc, cell_rise=dataclasses.replace(arc.cell_rise, values=tuple(
                tuple(v * factor for v in row) for row in arc.cell_rise.values))) for arc in out.arcs))
            for out in cell.outputs)
        cells.append(dataclasses.replace(cell, outputs=outputs))
    return dataclasses.replace(library, cells=tuple(cells))


@pytest.mark.parametrize("factor,caught", [(1.012, True), (0.988, True), (1.008, False), (0.992, False),
                                           (0.5, True)])
def test_liberty_comparison_limit(factor, caught):
    committed = read_liberty(LIB / "lib" / f"{SPEC.library}__{SPEC.corners[0].name}.lib")
    assert bool(compare_libraries(committed, _scaled_delays(committed, factor))) == caught


def test_verilog_delays_are_the_liberty_delays():
    tt = read_liberty(LIB / "lib" / f"{SPEC.library}__{SPEC.corners[0].name}.lib")
    written = read_specify_delays(LIB / "verilog" / f"{SPEC.library}.v")
    slew, load = SPEC.sdc["input_transition"], SPEC.sdc["output_load"]
    expected = {(cell.name, a, y): tuple(d for d in (rise, fall) if d is not None) for cell in tt.cells
                for a, y, _, rise, fall in path_delays(cell, slew, load)}
    assert set(written) == set(expected) and expected
    for key, delays in expected.items():
        assert written[key] == pytest.approx(delays, abs=1e-6), key


@pytest.mark.parametrize("short", list(steps.cell_names()))
def test_datasheet_follows_the_committed_liberty(build, tmp_path, short):
    name = steps.cell_names()[short]
    tt = LIB / "lib" / f"{SPEC.library}__{SPEC.corners[0].name}.lib"
    write_datasheet(name, steps.cells(build) / f"{name}.gds", tt, tmp_path, steps.CELLS[short].kit_equivalent,
                    steps.summary(short), steps.kit_our_flow(build))
    for suffix in (".md", ".svg"):
        assert (tmp_path / f"{short}{suffix}").read_text() == (LIB / "datasheets" / f"{short}{suffix}").read_text()


def test_openroad_reaches_every_pin_of_every_cell(build):
    """OpenROAD's detailed router finds an access point on every pin, in every orientation."""
    assert steps.router_pin_access(build) == []


def test_pins_without_their_met1_are_caught(tmp_path):
    """A damaged copy of dffr_1's LEF whose pins keep only their li1: the pad check refuses it, and
    OpenROAD's router finds no access point on at least one pin."""
    name = steps.cell_names()["dffr_1"]
    text = (LIB / "lef" / f"{name}.lef").read_text()
    damaged = re.sub(r"(  PIN (?:CLK|D|RESET_B|Q)\n(?:(?!  END).*\n)*?)      LAYER met1 ;\n(?:        (?:RECT|POLYGON) .*\n)+",
                     r"\1", text)
    assert damaged.count("LAYER met1") == text.count("LAYER met1") - 4
    lef_path = tmp_path / f"{name}.lef"
    lef_path.write_text(damaged)
    assert len(steps.pin_pad_problems(lef_path, name)) == 4
    route = pnr.load_block(SPEC.check_blocks[0])["route"]
    assert pnr.pin_access((lef_path,), SPEC, tmp_path, route)
