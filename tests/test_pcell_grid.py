"""The PCell grid (polysentry.signoff.grid): a few hundred variants of every kind, each clean in
Magic drc(full) and the kit's KLayout deck; every MOS variant extracted one device per finger
and merged by netgen to the W and L asked for; every ring closed; every via stack one net. The
gates fail one step past their limits: a finger's W one grid step off, a finger missing, the
drain contact column of a one-finger device removed (LVS sees the open drain)."""
from __future__ import annotations

import dataclasses

import pytest

from conftest import edit_copy
from polysentry.cells import RULES_FILE
from polysentry.pcells import nfet, write_gds
from polysentry.rules import DEVICES, Rules
from polysentry.signoff import grid, klayout, magic, steps

R = Rules.load(RULES_FILE)
GROUPS = grid.placed_groups(R)
MOS_GROUPS = [name for name in GROUPS if name not in (grid.RING_GROUP, grid.VIA_GROUP)]
LICON = R.layer("diff_contact").gds


def test_the_grid_covers_every_kind_and_value():
    mos = [p.variant for name in MOS_GROUPS for p in GROUPS[name]]
    assert len(mos) + len(GROUPS[grid.RING_GROUP]) + len(GROUPS[grid.VIA_GROUP]) >= 250
    assert {m.device for m in mos} == set(DEVICES)
    assert {m.nf for m in mos} == set(grid.FINGERS) and {m.dummies for m in mos} == set(grid.DUMMIES)
    assert {m.gate_contact for m in mos} == {"none", "top", "bottom", "both"}
    for device in DEVICES:   # each W and L, from the device's minimum to 5 um and 1 um
        dev = R.device(device)
        found = [m for m in mos if m.device == device]
        assert {m.w for m in found} == {dev.min_w.value, 1000, 5000}
        assert {m.l for m in found} == {dev.min_l.value, 500, 1000}
    assert {(v.kind, v.name.endswith("_m1")) for v in (p.variant for p in GROUPS[grid.RING_GROUP])} \
        == {("ptap", False), ("ptap", True), ("ntap", False), ("ntap", True)}
    stacks = {(p.variant.lower, p.variant.upper) for p in GROUPS[grid.VIA_GROUP]}
    assert len(stacks) == 15     # every pair of li1, met1 ... met5


@pytest.mark.parametrize("tool", [magic, klayout], ids=["magic", "klayout"])
@pytest.mark.parametrize("group", GROUPS)
def test_clean(build, tmp_path, tool, group):
    assert tool.drc(steps.pcell_grid(build)[group], group, tmp_path) == []


@pytest.mark.parametrize("group", MOS_GROUPS)
def test_fingers_merge_to_the_w_and_l_asked_for(build, tmp_path, group):
    assert grid.merged_wl_problems(R, steps.pcell_grid(build)[group], group, GROUPS[group], tmp_path) == []


def test_rings_are_closed(build):
    assert grid.ring_problems(R, steps.pcell_grid(build)[grid.RING_GROUP], GROUPS[grid.RING_GROUP]) == []


def test_via_stacks_are_one_net(build, tmp_path):
    group = grid.VIA_GROUP
    assert grid.connection_problems(steps.pcell_grid(build)[group], group, GROUPS[group], tmp_path) == []


NETLIST = """.subckt cell S D G B
X0 S S S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 S G D B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 S S S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""


def test_finger_count_and_exact_merged_w_and_l():
    m = nfet(R, w=1.0, l=0.15, nf=2, dummies=1)
    assert grid.finger_problems(m, NETLIST) == []
    step = R.grid
    for wrong in (dataclasses.replace(m, w=m.w + step), dataclasses.replace(m, w=m.w - step),
                  dataclasses.replace(m, l=m.l + step), dataclasses.replace(m, nf=3), dataclasses.replace(m, dummies=2)):
        assert grid.finger_problems(wrong, NETLIST), wrong
    missing_finger = NETLIST.replace("X2 S G D B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", "")
    assert grid.finger_problems(m, missing_finger)


def test_open_drain_of_a_one_finger_device_is_caught(tmp_path):
    """The drain contact column removed: netgen finds the layout's D apart from the device."""
    placed = grid.in_ring(R, nfet(R, w=1.0, nf=1, labels=False))
    m = placed.variant
    gds = write_gds(grid.tiled("open_drain", [placed]), tmp_path / "good.gds")
    assert grid.merged_wl_problems(R, gds, "open_drain", [placed], tmp_path / "good") == []
    x0, _, x1, _ = m.terminals["D"][0]

    def drop_drain_contacts(cell):
        column = [p for p in cell.polygons if (p.layer, p.datatype) == LICON
                  and x0 / 1000 - 1e-6 <= p.bounding_box()[0][0] and p.bounding_box()[1][0] <= x1 / 1000 + 1e-6]
        assert column
        for p in column:
            cell.remove(p)
    bad = edit_copy(gds, tmp_path / "bad.gds", m.cell.name, drop_drain_contacts)
    problems = grid.merged_wl_problems(R, bad, "open_drain", [placed], tmp_path / "bad")
    assert any("final result" in p for p in problems), problems
