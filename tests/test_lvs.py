"""LVS sign-off: Magic's extraction of each logic cell matches its hand-written schematic under
netgen, judged strictly; the only contact of a node removed, or a device size one step past
netgen's tolerance, fails."""
from __future__ import annotations

from conftest import edit_copy, shape
from polysentry.signoff import magic, netgen, steps

LICON, POLY = (66, 44), (66, 20)


def test_matches_schematic(build, tmp_path, names):
    name = names["inv_1"]
    result = netgen.lvs(steps.extracted(build) / f"{name}.spice", name, steps.schematic("inv_1"), name, tmp_path)
    assert result.ok, result.reasons


def test_only_contact_of_a_node_removed_fails(build, tmp_path, names):
    name = names["inv_1"]

    # The one licon between the implant rows is the gate's, on its poly pad: A no longer reaches the gates.
    n_top, p_bottom = steps.spec().row["nimplant"][1], steps.spec().row["pimplant"][0]

    def drop_gate_contact(cell):
        cell.remove(shape(cell, LICON, lambda x0, y0, x1, y1: n_top <= y0 and y1 <= p_bottom))
    bad = edit_copy(steps.cells(build) / f"{name}.gds", tmp_path / "damaged.gds", name, drop_gate_contact)
    netlist = magic.extract(bad, name, tmp_path / "extract")
    result = netgen.lvs(netlist, name, steps.schematic("inv_1"), name, tmp_path / "lvs")
    assert not result.ok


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
