"""The sign-off tool wrappers on stand-in layouts built at run time from the kit's own hd cells:
tap | inv_1 | tap abutted (clean for both DRCs), damaged copies, and LVS against hand netlists."""
from __future__ import annotations

from pathlib import Path

import gdstk
import pytest

from polysentry.signoff import kit, klayout, magic, netgen
from polysentry.signoff.kit import NoKit, ToolError

INV = "sky130_fd_sc_hd__inv_1"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
TOP = "standin"
TAP_WIDTH, INV_WIDTH = 0.46, 1.38
INV_X = TAP_WIDTH  # the inv sits between two taps

# The kit inv's sizes (its CDL: nfet w=0.65, pfet_01v8_hvt w=1.0, l=0.15). In the tapped stand-in
# the taps tie VNB to VGND and VPB to VPWR, so only four pins are left.
STANDIN_REF = """\
.subckt standin A Y VGND VPWR
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
"""
INV_REF = """\
.subckt inv_cell A Y VGND VNB VPB VPWR
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
"""

# Pins of the top cells: (label text, label layer/datatype, pin layer/datatype, box in inv coordinates)
PIN_A = ("A", (67, 5), (67, 16), (0.36, 1.105, 0.53, 1.275))
PIN_Y = ("Y", (67, 5), (67, 16), (0.82, 1.105, 0.99, 1.275))
PIN_VGND = ("VGND", (68, 5), (68, 16), (0.145, -0.085, 0.315, 0.085))
PIN_VPWR = ("VPWR", (68, 5), (68, 16), (0.145, 2.635, 0.315, 2.805))
PIN_VPB = ("VPB", (64, 5), (64, 16), (0.145, 2.635, 0.315, 2.805))
PIN_VNB = ("VNB", (64, 59), (122, 16), (0.145, -0.085, 0.315, 0.085))

LI1, LICON = (67, 20), (66, 44)
A_LI1 = (0.32, 1.075, 0.65, 1.315)      # the inv's input li1 shape
A_LICON = (0.4, 1.075, 0.57, 1.245)     # the only licon of node A (li1 to the gate poly)


def kit_cell(name: str) -> gdstk.Cell:
    cells = {cell.name: cell for cell in gdstk.read_gds(str(kit.hd_gds())).cells}
    return cells[name].copy(name)


def shape_with_box(cell: gdstk.Cell, layer: tuple[int, int], box: tuple) -> gdstk.Polygon:
    for polygon in cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) == layer and all(
                abs(a - b) < 1e-6 for a, b in zip((x0, y0, x1, y1), box)):
            return polygon
    raise LookupError(f"{cell.name} has no {layer} shape {box}: has the kit cell changed?")


def add_pins(top: gdstk.Cell, pins: list[tuple], dx: float) -> None:
    """Label + pin-shape pairs in the top cell itself, as our cells carry them."""
    for text, (label_layer, label_type), (pin_layer, pin_type), (x0, y0, x1, y1) in pins:
        top.add(gdstk.rectangle((x0 + dx, y0), (x1 + dx, y1), layer=pin_layer, datatype=pin_type))
        top.add(gdstk.Label(text, ((x0 + x1) / 2 + dx, (y0 + y1) / 2), layer=label_layer,
                            texttype=label_type))


def write_layout(path: Path, top: gdstk.Cell, *cells: gdstk.Cell) -> Path:
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *cells)
    library.write_gds(str(path))
    return path


def standin(path: Path, damage: str | None = None) -> Path:
    """tap | inv_1 | tap, pins A Y VGND VPWR at the top. damage: 'li1' moves the input li1
    0.1 um towards the output (li.3), 'licon' removes node A's only licon, 'layer73' adds a
    shape on a layer that does not exist."""
    inv, tap = kit_cell(INV), kit_cell(TAP)
    if damage == "li1":
        shape_with_box(inv, LI1, A_LI1).translate(0.1, 0)
    elif damage == "licon":
        inv.remove(shape_with_box(inv, LICON, A_LICON))
    top = gdstk.Cell(TOP)
    top.add(gdstk.Reference(tap, (0, 0)), gdstk.Reference(inv, (INV_X, 0)),
            gdstk.Reference(tap, (INV_X + INV_WIDTH, 0)))
    add_pins(top, [PIN_A, PIN_Y, PIN_VGND, PIN_VPWR], INV_X)
    if damage == "layer73":
        top.add(gdstk.rectangle((0.5, 0.5), (1.0, 1.0), layer=73, datatype=20))
    return write_layout(path, top, inv, tap)


def lone_inv(path: Path) -> Path:
    """The inv alone under a top cell with all six pins, the nwell and pwell ones included."""
    inv = kit_cell(INV)
    top = gdstk.Cell("inv_cell")
    top.add(gdstk.Reference(inv, (0, 0)))
    add_pins(top, [PIN_A, PIN_Y, PIN_VGND, PIN_VPWR, PIN_VPB, PIN_VNB], 0)
    return write_layout(path, top, inv)


def reference(path: Path, text: str) -> Path:
    path.write_text(text)
    return path


def rules(violations: list[kit.Violation]) -> set[str]:
    return {v.rule for v in violations}


# --- kit -------------------------------------------------------------------------------------

def test_missing_kit_raises_nokit(monkeypatch: pytest.MonkeyPatch, tmp_path: Path) -> None:
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_such_pdk"))
    with pytest.raises(NoKit, match="^nokit:.*libs.tech/magic/sky130A.magicrc"):
        kit.kit_root()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(NoKit, match="^nokit: PDK_ROOT is not set"):
        kit.kit_root()


def test_every_wrapper_raises_nokit(monkeypatch: pytest.MonkeyPatch, tmp_path: Path) -> None:
    gds = standin(tmp_path / "standin.gds")
    spice = reference(tmp_path / "ref.spice", STANDIN_REF.format(wn=0.65))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_such_pdk"))
    for run in (lambda: magic.drc(gds, TOP, tmp_path / "m"),
                lambda: magic.extract(gds, TOP, tmp_path / "e"),
                lambda: klayout.drc(gds, TOP, tmp_path / "k"),
                lambda: netgen.lvs(spice, TOP, spice, TOP, tmp_path / "n")):
        with pytest.raises(NoKit, match="^nokit"):
            run()


def test_bad_input_is_refused_before_any_file(tmp_path: Path) -> None:
    gds = standin(tmp_path / "standin.gds")
    run_dir = tmp_path / "run"
    with pytest.raises(ValueError, match="no cell 'nosuch'"):
        magic.drc(gds, "nosuch", run_dir)
    with pytest.raises(ValueError, match="only letters, digits and _"):
        klayout.drc(gds, "bad name", run_dir)
    with pytest.raises(FileNotFoundError):
        magic.extract(tmp_path / "missing.gds", TOP, run_dir)
    with pytest.raises(ValueError, match="netlists must end in"):
        netgen.lvs(gds, TOP, gds, TOP, run_dir)
    assert not run_dir.exists()


# --- Magic -----------------------------------------------------------------------------------

def test_magic_drc_clean_on_tapped_inv(tmp_path: Path) -> None:
    assert magic.drc(standin(tmp_path / "standin.gds"), TOP, tmp_path / "run") == []


def test_magic_drc_finds_moved_li1(tmp_path: Path) -> None:
    violations = magic.drc(standin(tmp_path / "damaged.gds", "li1"), TOP, tmp_path / "run")
    li3 = next(v for v in violations if v.rule == "li.3")
    assert li3.count > 0 and "0.17" in li3.description
    # Boxes are in um in top coordinates: between the moved input li1 and the output li1.
    for x0, y0, x1, y1 in li3.where:
        assert INV_X + 0.6 <= x0 < x1 <= INV_X + 0.95 and 0.8 < y0 < y1 < 1.6


def test_magic_refuses_unknown_layer(tmp_path: Path) -> None:
    gds = standin(tmp_path / "layer73.gds", "layer73")
    with pytest.raises(ToolError, match="Unknown layer/datatype"):
        magic.drc(gds, TOP, tmp_path / "drc")
    with pytest.raises(ToolError, match="Unknown layer/datatype"):
        magic.extract(gds, TOP, tmp_path / "ext")
    assert not (tmp_path / "ext" / f"{TOP}.spice").exists()  # no netlist from a failed run


def test_magic_refuses_wrong_tech(monkeypatch: pytest.MonkeyPatch, tmp_path: Path) -> None:
    empty_rc = tmp_path / "empty.magicrc"
    empty_rc.write_text("")  # Magic then loads its minimal tech, which finds no errors at all
    monkeypatch.setattr(magic, "magicrc", lambda: empty_rc)
    with pytest.raises(ToolError, match="not sky130A"):
        magic.drc(standin(tmp_path / "damaged.gds", "li1"), TOP, tmp_path / "run")


def test_extract_names_ports_by_pin_labels(tmp_path: Path) -> None:
    spice = magic.extract(lone_inv(tmp_path / "inv.gds"), "inv_cell", tmp_path / "run")
    assert spice == tmp_path / "run" / "inv_cell.spice"
    text = spice.read_text()
    ports = next(line.split()[2:] for line in text.splitlines() if line.startswith(".subckt"))
    assert sorted(ports) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert "sky130_fd_pr__nfet_01v8 " in text and "sky130_fd_pr__pfet_01v8_hvt " in text
    # The flat cell was extracted alone: no .ext of the kit cells' copies.
    assert sorted(p.name for p in (tmp_path / "run").glob("*.ext")) == ["inv_cell.ext"]


def test_extract_with_parasitics_is_repeatable(tmp_path: Path) -> None:
    gds = standin(tmp_path / "standin.gds")
    first = magic.extract(gds, TOP, tmp_path / "run1", parasitics=True).read_bytes()
    second = magic.extract(gds, TOP, tmp_path / "run2", parasitics=True).read_bytes()
    assert first == second
    lines = first.decode().splitlines()
    assert any(line.startswith("R") for line in lines) and any(line.startswith("C") for line in lines)


# --- KLayout ---------------------------------------------------------------------------------

def test_klayout_drc_clean_on_tapped_inv(tmp_path: Path) -> None:
    assert klayout.drc(standin(tmp_path / "standin.gds"), TOP, tmp_path / "run") == []


def test_klayout_drc_finds_moved_li1(tmp_path: Path) -> None:
    violations = klayout.drc(standin(tmp_path / "damaged.gds", "li1"), TOP, tmp_path / "run")
    assert rules(violations) == {"li.3"}
    (x0, y0, x1, y1), = violations[0].where
    # The gap between the moved input li1 (right edge 0.75) and the output li1 (0.82), in top um.
    assert (x0, x1) == (pytest.approx(INV_X + 0.75), pytest.approx(INV_X + 0.82))


def test_klayout_refuses_a_deck_that_runs_no_rules(monkeypatch: pytest.MonkeyPatch,
                                                   tmp_path: Path) -> None:
    idle_deck = tmp_path / "idle.drc"
    idle_deck.write_text('source($input, $top_cell)\nreport("idle", $report)\n')
    monkeypatch.setattr(klayout, "klayout_drc_deck", lambda: idle_deck)
    with pytest.raises(ToolError, match="did not run FEOL section"):
        klayout.drc(standin(tmp_path / "standin.gds"), TOP, tmp_path / "run")


def test_klayout_log_gate() -> None:
    ran = "FEOL section\nBEOL section\nOFFGRID-ANGLES section\n"
    assert "ERROR" in klayout.log_problem(ran + "ERROR: cannot write\n", Path("/nonexistent"))
    assert "no report" in klayout.log_problem(ran, Path("/nonexistent"))


# --- netgen ----------------------------------------------------------------------------------

def extract_and_compare(tmp_path: Path, damage: str | None, reference_text: str) -> netgen.LvsResult:
    layout = magic.extract(standin(tmp_path / "standin.gds", damage), TOP, tmp_path / "ext")
    schematic = reference(tmp_path / "ref.spice", reference_text)
    return netgen.lvs(layout, TOP, schematic, TOP, tmp_path / "lvs")


def test_lvs_matches_tapped_inv(tmp_path: Path) -> None:
    result = extract_and_compare(tmp_path, None, STANDIN_REF.format(wn=0.65))
    assert result.ok and result.reasons == []


def test_lvs_matches_six_pin_inv(tmp_path: Path) -> None:
    layout = magic.extract(lone_inv(tmp_path / "inv.gds"), "inv_cell", tmp_path / "ext")
    result = netgen.lvs(layout, "inv_cell", reference(tmp_path / "ref.spice", INV_REF), "inv_cell",
                        tmp_path / "lvs")
    assert result.ok, result.reasons


def test_lvs_fails_without_the_only_licon_of_a_node(tmp_path: Path) -> None:
    result = extract_and_compare(tmp_path, "licon", STANDIN_REF.format(wn=0.65))
    assert not result.ok
    assert any(reason.startswith("final result:") for reason in result.reasons), result.reasons


def test_lvs_fails_on_a_changed_width(tmp_path: Path) -> None:
    result = extract_and_compare(tmp_path, None, STANDIN_REF.format(wn=0.55))
    assert not result.ok
    assert any("property errors" in reason for reason in result.reasons), result.reasons


def test_lvs_reads_cells_spice_then_verilog(tmp_path: Path) -> None:
    """A routed block's schematic: the cells' SPICE, then Verilog instantiating them."""
    layout = magic.extract(standin(tmp_path / "standin.gds"), TOP, tmp_path / "ext")
    cells = reference(tmp_path / "cells.spice", INV_REF)
    block = reference(tmp_path / "standin.v", """\
module standin (A, Y, VGND, VPWR);
  input A;
  output Y;
  inout VGND;
  inout VPWR;
  inv_cell u0 (.A(A), .Y(Y), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
endmodule
""")
    result = netgen.lvs(layout, TOP, [cells, block], TOP, tmp_path / "lvs")
    assert result.ok, result.reasons


def test_netgen_verdict_reads_past_a_match() -> None:
    match_with_property_errors = "Final result: Circuits match uniquely.\nProperty errors were found.\n"
    assert netgen.report_reasons(match_with_property_errors) == [
        "property errors were found (a device size differs)"]
    circuit = {"name": ["a", "a"], "devices": [[["n", 1]], [["n", 1]]], "nets": [3, 3],
               "badnets": [], "badelements": [], "pins": [["A", "B"], ["A", "(no matching pin)"]]}
    assert netgen.json_reasons([circuit]) == ["a/a: pins without a match: ['(no matching pin)']"]
