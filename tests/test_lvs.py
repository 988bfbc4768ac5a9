"""LVS sign-off: Magic's extraction of each logic cell matches its hand-written schematic under
netgen, judged strictly; the only contact of a node removed, an inner node of the flop cut
(master to slave), two inputs exchanged where they enter the flop, or a device size one step past
netgen's tolerance, each fails."""
from __future__ import annotations

import json

import pytest

from conftest import edit_copy, shape
from polysentry.signoff import magic, netgen, steps

LICON = (66, 44)
LAYERS = {"li1": (67, 20), "met1": (68, 20)}
LABEL = (67, 5)


@pytest.mark.parametrize("short", steps.logic_cells())
def test_matches_schematic(build, tmp_path, names, short):
    name = names[short]
    result = netgen.lvs(steps.extracted(build) / f"{name}.spice", name, steps.schematic(short), name, tmp_path)
    assert result.ok, result.reasons


def _damaged_lvs(build, tmp_path, short: str, edit):
    name = steps.cell_names()[short]
    bad = edit_copy(steps.cells(build) / f"{name}.gds", tmp_path / "damaged.gds", name, edit)
    netlist = magic.extract(bad, name, tmp_path / "extract")
    return netgen.lvs(netlist, name, steps.schematic(short), name, tmp_path / "lvs")


def test_only_contact_of_a_node_removed_fails(build, tmp_path):
    # The one licon between the implant rows is the gate's, on its poly pad: A no longer reaches the gates.
    n_top, p_bottom = steps.spec().row["nimplant"][1], steps.spec().row["pimplant"][0]

    def drop_gate_contact(cell):
        cell.remove(shape(cell, LICON, lambda x0, y0, x1, y1: n_top <= y0 and y1 <= p_bottom))
    assert not _damaged_lvs(build, tmp_path, "inv_1", drop_gate_contact).ok


def test_inner_node_cut_fails(build, tmp_path):
    """The master's output mb loses the wire that carries it to the slave: its longest piece of
    routing (from the generator's record of each net's polygons)."""
    name = steps.cell_names()["dffr_1"]
    nets = json.loads((steps.cells(build) / f"{name}.nets.json").read_text())
    layer, points = max(((layer, p) for layer, polys in nets["mb"].items() for p in polys),
                        key=lambda lp: max(x for x, _ in lp[1]) - min(x for x, _ in lp[1]))
    box = [(min(x for x, _ in points) / 1000, min(y for _, y in points) / 1000),
           (max(x for x, _ in points) / 1000, max(y for _, y in points) / 1000)]

    def cut(cell):
        [piece] = [p for p in cell.polygons if (p.layer, p.datatype) == LAYERS[layer]
                   and all(abs(a - b) < 1e-6 for u, v in zip(p.bounding_box(), box) for a, b in zip(u, v))]
        cell.remove(piece)
    assert not _damaged_lvs(build, tmp_path, "dffr_1", cut).ok


def test_clock_and_data_exchanged_fail(build, tmp_path):
    """The CLK and D pin labels trade places: the flop's inputs enter swapped."""
    def swap(cell):
        labels = {lab.text: lab for lab in cell.labels if (lab.layer, lab.texttype) == LABEL}
        labels["CLK"].text, labels["D"].text = "D", "CLK"
    assert not _damaged_lvs(build, tmp_path, "dffr_1", swap).ok


def _schematic_with(tmp_path, old: str, new: str):
    text = steps.schematic("inv_1").read_text()
    assert old in text
    tmp_path.mkdir(parents=True, exist_ok=True)
    path = tmp_path / "schematic.spice"
    path.write_text(text.replace(old, new))
    return path


def test_device_size_past_tolerance_fails(build, tmp_path, names):
    """netgen's sky130A setup allows 1 % on W: 0.65 -> 0.66 (1.5 %) must fail, as must the pfet
    type changed to the standard-Vt device."""
    name = names["inv_1"]
    netlist = steps.extracted(build) / f"{name}.spice"
    for i, (old, new) in enumerate([("w=0.65", "w=0.66"), ("w=0.65", "w=0.64"),
                                    ("pfet_01v8_hvt", "pfet_01v8")]):
        result = netgen.lvs(netlist, name, _schematic_with(tmp_path / str(i), old, new), name, tmp_path / f"lvs{i}")
        assert not result.ok, (old, new)
