"""Each cell's targets (cells/<short>.toml [targets]) against its committed datasheet (which
test_views holds equal to the regenerated one): every target missed is a row of UNMET.md with
today's measured figure, and no row stays once its target is met. At the limit a target is met;
one step past it, missed."""
from __future__ import annotations

import pytest

from polysentry.cells.description import DescriptionError, Targets
from polysentry.signoff import steps
from polysentry.views.targets import misses, unmet_rows

UNMET = steps.ROOT / "UNMET.md"
KIT = "sky130_fd_sc_hd__kitcell"


def test_unmet_lists_exactly_the_targets_missed():
    expected = set()
    for short, cell in steps.CELLS.items():
        if cell.targets != Targets():
            datasheet = (steps.LIBRARY / "datasheets" / f"{short}.md").read_text()
            others = {o: (steps.LIBRARY / "datasheets" / f"{o}.md").read_text() for o in cell.targets.cell_ratio}
            expected |= {m.row() for m in misses(short, cell.targets, datasheet, cell.kit_equivalent, others)}
    assert unmet_rows(UNMET.read_text()) == expected


def _datasheet(sites: int, ours: float, kit: float) -> str:
    return (f"| Size | 9.660 um x 2.720 um = 26.275 um2 ({sites} unithd sites) |\n"
            f"| CLK to Q rise delay (ps) | {ours} | 300.0 | {kit} |\n")


@pytest.mark.parametrize("sites,missed", [(18, False), (19, True)], ids=["at the limit", "one past"])
def test_sites(sites, missed):
    found = misses("c", Targets(sites=18), _datasheet(sites, 1.0, 1.0), KIT)
    assert [m.figure for m in found] == (["area (sites)"] if missed else [])


@pytest.mark.parametrize("ours,missed", [(270.0, False), (270.1, True)], ids=["at the limit", "one step past"])
def test_ratio_to_the_kit_cell_through_our_flow(ours, missed):
    targets = Targets(kit_ratio={"CLK to Q rise delay (ps)": 0.9})
    found = misses("c", targets, _datasheet(18, ours, 300.0), KIT)
    assert [m.measured for m in found] == ([f"{ours:g} (0.90x)"] if missed else [])


def test_a_target_the_datasheet_does_not_give_is_refused():
    targets = Targets(kit_ratio={"CLK to Q rise delay (ns)": 0.9})
    with pytest.raises(DescriptionError, match="CLK to Q rise delay \\(ns\\)"):
        misses("c", targets, _datasheet(18, 1.0, 1.0), KIT)


@pytest.mark.parametrize("ours,missed", [(-44.3, False), (-44.2, True)], ids=["at the limit", "one step past"])
def test_a_figure_below_zero_misses_by_its_excess(ours, missed):
    """A hold below zero: at most the kit's is no larger than it; the miss names the excess."""
    datasheet = "| Size | 9.660 um x 2.720 um = 26.275 um2 (18 unithd sites) |\n| D hold, D rising (ps) | " \
                f"{ours} | -35.1 | -44.3 |\n"
    found = misses("c", Targets(kit_ratio={"D hold, D rising (ps)": 1.0}), datasheet, KIT)
    assert [m.measured for m in found] == (["-44.2 (+0.1 over it)"] if missed else [])


@pytest.mark.parametrize("ours,missed", [(330.0, False), (330.1, True)], ids=["at the limit", "one step past"])
def test_ratio_to_another_of_our_cells(ours, missed):
    targets = Targets(cell_ratio={"base": {"CLK to Q rise delay (ps)": 1.1}})
    found = misses("c", targets, _datasheet(18, ours, 1.0), KIT, {"base": _datasheet(18, 300.0, 1.0)})
    assert [(m.target, m.measured) for m in found] == ([("at most 1.1x base (300)", f"{ours:g} (1.10x)")]
                                                      if missed else [])


def test_a_cell_ratio_without_that_cells_datasheet_is_refused():
    with pytest.raises(DescriptionError, match="'base', whose datasheet"):
        misses("c", Targets(cell_ratio={"base": {"CLK to Q rise delay (ps)": 1.1}}), _datasheet(18, 1.0, 1.0), KIT)
