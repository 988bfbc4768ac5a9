"""The sign-off tool wrappers themselves, on our built cells: what the gates in test_drc.py and
test_lvs.py rely on (nokit, bad input, tool failures that exit 0, boxes in um, port names,
repeatable netlists, netgen's verdict read past a bare match). Reading cells' SPICE then a
Verilog netlist is shown by the routed block's LVS (test_block_spec.py)."""
from __future__ import annotations

from pathlib import Path

import gdstk
import pytest

from conftest import edit_copy
from polysentry.signoff import kit, klayout, magic, netgen, steps
from polysentry.signoff.kit import NoKit, ToolError

ARRAY = "poly_sentry__inv_1_array_1x1"   # tap | inv_1 | tap
TAP_WIDTH = 0.46                          # inv_1 sits right of one tap


@pytest.fixture(scope="module")
def tapped(build) -> Path:
    return steps.layouts(build) / f"{ARRAY}.gds"


@pytest.fixture(scope="module")
def inv(build, names) -> tuple[Path, str]:
    return steps.cells(build) / f"{names['inv_1']}.gds", names["inv_1"]


def test_every_wrapper_raises_nokit(monkeypatch, tmp_path, tapped, inv) -> None:
    spice = steps.schematic("inv_1")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_such_pdk"))
    for run in (lambda: magic.drc(tapped, ARRAY, tmp_path / "m"),
                lambda: magic.extract(tapped, ARRAY, tmp_path / "e"),
                lambda: klayout.drc(tapped, ARRAY, tmp_path / "k"),
                lambda: netgen.lvs(spice, inv[1], spice, inv[1], tmp_path / "n")):
        with pytest.raises(NoKit, match="^nokit"):
            run()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(NoKit, match="^nokit: PDK_ROOT is not set"):
        kit.kit_root()


def test_bad_input_is_refused_before_any_file(tmp_path, tapped) -> None:
    run_dir = tmp_path / "run"
    with pytest.raises(ValueError, match="no cell 'nosuch'"):
        magic.drc(tapped, "nosuch", run_dir)
    with pytest.raises(ValueError, match="only letters, digits and _"):
        klayout.drc(tapped, "bad name", run_dir)
    with pytest.raises(FileNotFoundError):
        magic.extract(tmp_path / "missing.gds", ARRAY, run_dir)
    with pytest.raises(ValueError, match="netlists must end in"):
        netgen.lvs(tapped, ARRAY, tapped, ARRAY, run_dir)
    assert not run_dir.exists()


# --- Magic -----------------------------------------------------------------------------------

def _facing(cell: gdstk.Cell) -> tuple[gdstk.Polygon, float]:
    """inv_1's input pad (the li1 shape under A's label) and the x (um) of the edge of Y's li1
    that faces it across the pad's height."""
    under = {label.text: next(p for p in cell.polygons if (p.layer, p.datatype) == (67, 20)
                              and p.contain(label.origin)) for label in cell.labels if label.text in ("A", "Y")}
    (_, y0), (x1, y1) = under["A"].bounding_box()
    band = gdstk.rectangle((x1, y0), (x1 + 10, y1))
    return under["A"], min(x for p in gdstk.boolean(under["Y"], band, "and") for x, _ in p.points)


def _pad_toward_output(cell: gdstk.Cell) -> None:
    """inv_1's input pad moved right to one grid step under li.3 from Y's li1 (gap 0.165 < 0.17)."""
    pad, edge = _facing(cell)
    pad.translate(edge - 0.165 - pad.bounding_box()[1][0], 0)


@pytest.mark.parametrize("tool", [magic, klayout], ids=["magic", "klayout"])
def test_boxes_are_in_um_in_top_coordinates(tmp_path, tapped, inv, tool) -> None:
    bad = edit_copy(tapped, tmp_path / "damaged.gds", inv[1], _pad_toward_output)
    li3 = next(v for v in tool.drc(bad, ARRAY, tmp_path / "run") if v.rule == "li.3")
    assert "0.17" in li3.description
    # In the 0.165 gap between the moved pad and Y's li1 (to a grid step), shifted by the tap left of inv_1.
    _, edge = _facing(next(c for c in gdstk.read_gds(str(inv[0])).cells if c.name == inv[1]))
    left, right = TAP_WIDTH + edge - 0.165 - 0.0051, TAP_WIDTH + edge + 0.0051
    assert any(left < x0 and x1 < right for x0, _, x1, _ in li3.where), li3.where


def _add_layer_73(cell: gdstk.Cell) -> None:
    cell.add(gdstk.rectangle((0.5, 0.5), (1.0, 1.0), layer=73, datatype=20))


def test_magic_refuses_unknown_layer(tmp_path, tapped) -> None:
    gds = edit_copy(tapped, tmp_path / "layer73.gds", ARRAY, _add_layer_73)
    with pytest.raises(ToolError, match="Unknown layer/datatype"):
        magic.drc(gds, ARRAY, tmp_path / "drc")
    with pytest.raises(ToolError, match="Unknown layer/datatype"):
        magic.extract(gds, ARRAY, tmp_path / "ext")
    assert not (tmp_path / "ext" / f"{ARRAY}.spice").exists()  # no netlist from a failed run


def test_magic_refuses_wrong_tech(monkeypatch, tmp_path, tapped, names) -> None:
    empty_rc = tmp_path / "empty.magicrc"
    empty_rc.write_text("")  # Magic then loads its minimal tech, which finds no errors at all
    monkeypatch.setattr(magic, "magicrc", lambda: empty_rc)
    bad = edit_copy(tapped, tmp_path / "damaged.gds", names["inv_1"], _pad_toward_output)
    with pytest.raises(ToolError, match="not sky130A"):
        magic.drc(bad, ARRAY, tmp_path / "run")


def test_extract_names_ports_by_pin_labels(tmp_path, inv) -> None:
    gds, name = inv
    spice = magic.extract(gds, name, tmp_path / "run")
    assert spice == tmp_path / "run" / f"{name}.spice"
    text = spice.read_text()
    ports = next(line.split()[2:] for line in text.splitlines() if line.startswith(".subckt"))
    assert sorted(ports) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    # Flattened: the PCell variants' labels (S, D, G) name no port, and no subcell is extracted.
    assert sorted(p.name for p in (tmp_path / "run").glob("*.ext")) == [f"{name}.ext"]


def test_extract_with_parasitics_is_repeatable(tmp_path, tapped) -> None:
    first = magic.extract(tapped, ARRAY, tmp_path / "run1", parasitics=True).read_bytes()
    second = magic.extract(tapped, ARRAY, tmp_path / "run2", parasitics=True).read_bytes()
    assert first == second
    lines = first.decode().splitlines()
    assert any(line.startswith("R") for line in lines) and any(line.startswith("C") for line in lines)


# --- KLayout ---------------------------------------------------------------------------------

def test_klayout_refuses_a_deck_that_runs_no_rules(monkeypatch, tmp_path, tapped) -> None:
    idle_deck = tmp_path / "idle.drc"
    idle_deck.write_text('source($input, $top_cell)\nreport("idle", $report)\n')
    monkeypatch.setattr(klayout, "klayout_drc_deck", lambda: idle_deck)
    with pytest.raises(ToolError, match="did not run FEOL section"):
        klayout.drc(tapped, ARRAY, tmp_path / "run")


def test_klayout_log_gate() -> None:
    ran = "FEOL section\nBEOL section\nOFFGRID-ANGLES section\n"
    assert "ERROR" in klayout.log_problem(ran + "ERROR: cannot write\n", Path("/nonexistent"))
    assert "no report" in klayout.log_problem(ran, Path("/nonexistent"))


# --- netgen ----------------------------------------------------------------------------------

def test_netgen_verdict_reads_past_a_match() -> None:
    match_with_property_errors = "Final result: Circuits match uniquely.\nProperty errors were found.\n"
    assert netgen.report_reasons(match_with_property_errors) == [
        "property errors were found (a device size differs)"]
    circuit = {"name": ["a", "a"], "devices": [[["n", 1]], [["n", 1]]], "nets": [3, 3],
               "badnets": [], "badelements": [], "pins": [["A", "B"], ["A", "(no matching pin)"]]}
    assert netgen.json_reasons([circuit]) == ["a/a: pins without a match: ['(no matching pin)']"]
