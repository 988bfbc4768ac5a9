"""Datasheet of a stand-in cell: figures interpolated from a run-time Liberty, kit column from the kit."""
from __future__ import annotations

import dataclasses
from pathlib import Path

import gdstk
import pytest

from polysentry import spec
from polysentry.signoff import kit
from polysentry.views import datasheet, liberty


CELL = "poly_sentry__inv_1"


def linear_table(base: float, per_slew: float, per_load: float) -> liberty.Table:
    grid = spec.load().characterization
    slews, loads = tuple(grid["input_slews"]), tuple(grid["loads"])
    return liberty.Table(slews, loads, tuple(tuple(base + per_slew * s + per_load * c for c in loads) for s in slews))


@pytest.fixture
def standin(tmp_path: Path) -> tuple[Path, Path]:
    """The kit's inv_1 drawing under our name with our prBoundary, and a Liberty whose tables are
    linear, so that the figures at the SDC point are known exactly."""
    cells = {c.name: c for c in gdstk.read_gds(str(kit.hd_gds())).cells}
    cell = cells["sky130_fd_sc_hd__inv_1"].copy(CELL, deep_copy=True)
    cell.add(gdstk.rectangle((0, 0), (1.38, 2.72), layer=235, datatype=4))
    library = gdstk.Library()
    library.add(cell)
    gds = tmp_path / "inv_1.gds"
    library.write_gds(str(gds))
    arc = liberty.Arc("A", liberty.NEGATIVE_UNATE, linear_table(0.02, 0.5, 5), linear_table(0.01, 0.4, 4),
                      linear_table(0.01, 0.3, 3), linear_table(0.005, 0.2, 2), linear_table(0.001, 0, 0),
                      linear_table(0.001, 0, 0))
    inv = liberty.Cell(CELL, 3.7536, ("VGND", "VNB", "VPB", "VPWR"), (liberty.InputPin("A", 0.0023, 0.0022),),
                       (liberty.OutputPin("Y", "!A", (arc,), 0.1105),), (liberty.Leakage("!A", 0.01), liberty.Leakage("A", 0.03)))
    data = spec.load()
    lib = liberty.write_liberty(tmp_path / "tt.lib", data, data.corner("tt_025C_1v80"), [inv])
    return gds, lib


def test_datasheet(standin: tuple[Path, Path], tmp_path: Path) -> None:
    gds, lib = standin
    markdown = datasheet.write_datasheet(CELL, gds, lib, tmp_path / "datasheets")
    text = markdown.read_text()
    assert markdown.name == "inv_1.md" and "![poly_sentry__inv_1 layout](inv_1.svg)" in text
    assert "| Function | Y = !A |" in text
    assert "| Size | 1.380 um x 2.720 um = 3.754 um2 (3 unithd sites) |" in text
    # At 0.05 ns and 0.005 pF: 0.02 + 0.5 * 0.05 + 5 * 0.005 = 0.070 ns; the kit's inv_1 gives 63.4 ps.
    assert "| A to Y rise delay (ps) | 70.0 | 63.4 |" in text
    assert "| A to Y fall delay (ps) | 50.0 | 44.8 |" in text
    assert "| A input capacitance (fF) | 2.25 | 2.30 |" in text
    assert "| Area (um2) | 3.754 | 3.754 |" in text
    svg = (tmp_path / "datasheets" / "inv_1.svg").read_text()
    assert svg.startswith("<?xml") and len(svg) < 20_000 and ' id="0x' not in svg


def test_datasheet_is_repeatable(standin: tuple[Path, Path], tmp_path: Path) -> None:
    gds, lib = standin
    first = datasheet.write_datasheet(CELL, gds, lib, tmp_path / "first")
    second = datasheet.write_datasheet(CELL, gds, lib, tmp_path / "second")
    assert first.read_bytes() == second.read_bytes()
    assert (tmp_path / "first/inv_1.svg").read_bytes() == (tmp_path / "second/inv_1.svg").read_bytes()


def test_cell_missing_from_liberty_writes_nothing(standin: tuple[Path, Path], tmp_path: Path) -> None:
    gds, lib = standin
    gdstk_lib = gdstk.read_gds(str(gds))
    gdstk_lib.cells[0].name = "poly_sentry__other"
    gdstk_lib.write_gds(str(tmp_path / "other.gds"))
    with pytest.raises(ValueError, match="has no cell poly_sentry__other"):
        datasheet.write_datasheet("poly_sentry__other", tmp_path / "other.gds", lib, tmp_path / "out")
    assert not (tmp_path / "out").exists()


FLOP = "poly_sentry__dffr_1"
KIT_FLOP = "sky130_fd_sc_hd__dfrtp_1"


def slew_table(value: float) -> liberty.Table:
    slews = tuple(spec.load().characterization["input_slews"])
    return liberty.Table(slews, (), tuple((value,) for _ in slews))


@pytest.fixture
def flop_standin(tmp_path: Path) -> tuple[Path, Path]:
    """The kit's dfrtp_1 drawing under our name with our prBoundary, and a flop Liberty whose
    tables are linear (or flat), so that the figures at the SDC point are known exactly."""
    cells = {c.name: c for c in gdstk.read_gds(str(kit.hd_gds())).cells}
    cell = cells["sky130_fd_sc_hd__dfrtp_1"].flatten().copy(FLOP, deep_copy=True)
    cell.add(gdstk.rectangle((0, 0), (9.2, 2.72), layer=235, datatype=4))
    library = gdstk.Library()
    library.add(cell)
    gds = tmp_path / "dffr_1.gds"
    library.write_gds(str(gds))
    clocked = liberty.Arc("CLK", liberty.NON_UNATE, linear_table(0.2, 0.5, 5), linear_table(0.15, 0.4, 4),
                          linear_table(0.05, 0.3, 3), linear_table(0.03, 0.2, 2), linear_table(0.02, 0, 0),
                          linear_table(0.004, 0, 0), liberty.RISING_EDGE)
    cleared = liberty.Arc("RESET_B", liberty.POSITIVE_UNATE, None, linear_table(0.17, 0.4, 4), None,
                          linear_table(0.04, 0.2, 2), None, linear_table(0.006, 0, 0), liberty.CLEAR)
    inputs = (liberty.InputPin("CLK", 0.0020, 0.0018, clock=True, rise_power=slew_table(0.0036),
                               fall_power=slew_table(0.0107)),
              liberty.InputPin("D", 0.0011, 0.0009, rise_power=slew_table(0.0038), fall_power=slew_table(0.0066)),
              liberty.InputPin("RESET_B", 0.0014, 0.0013, rise_power=slew_table(-0.0028),
                               fall_power=slew_table(0.0028)))
    dffr = liberty.Cell(FLOP, 25.024, ("VGND", "VNB", "VPB", "VPWR"), inputs,
                        (liberty.OutputPin("Q", "IQ", (clocked, cleared), 0.1178),),
                        (liberty.Leakage("!RESET_B&!CLK&!D&!Q", 0.01), liberty.Leakage("RESET_B&CLK&D&Q", 0.03)),
                        ff=liberty.FlipFlop(clocked_on="CLK", next_state="D", clear="!RESET_B"))
    data = spec.load()
    tt = data.corner("tt_025C_1v80")
    # The kit cell "through our flow": the same figures under the kit's name.
    liberty.write_liberty(tmp_path / "kit_our_flow.lib", data, tt, [dataclasses.replace(dffr, name=KIT_FLOP)])
    return gds, liberty.write_liberty(tmp_path / "tt.lib", data, tt, [dffr])


def test_flop_datasheet(flop_standin: tuple[Path, Path], tmp_path: Path) -> None:
    gds, lib = flop_standin
    markdown = datasheet.write_datasheet(FLOP, gds, lib, tmp_path / "datasheets", KIT_FLOP,
                                         kit_our_flow=lib.with_name("kit_our_flow.lib"))
    text = markdown.read_text()
    assert markdown.name == "dffr_1.md" and "![poly_sentry__dffr_1 layout](dffr_1.svg)" in text
    assert ("| Function | Q = IQ: flip-flop state IQ takes D on the rising edge of CLK and is 0 while !RESET_B |"
            in text)
    assert "| Size | 9.200 um x 2.720 um = 25.024 um2 (20 unithd sites) |" in text
    assert "\n".join(["| RESET_B | CLK | D | Q |", "|---|---|---|---|", "| 0 | x | x | 0 |",
                      "| 1 | rising | 0 | 0 |", "| 1 | rising | 1 | 1 |",
                      "| 1 | 0, 1 or falling | x | no change |"]) in text
    # At 0.05 ns and 0.005 pF: 0.2 + 0.5 * 0.05 + 5 * 0.005 = 0.250 ns; the kit's dfrtp_1 gives 331.8 ps.
    assert "| CLK to Q rise delay (ps) | 250.0 | 331.8 | 250.0 |" in text
    assert "| CLK to Q fall delay (ps) | 190.0 | 367.6 | 190.0 |" in text
    assert "| RESET_B to Q fall delay (ps) | 210.0 |" in text and "RESET_B to Q rise delay" not in text
    assert "| RESET_B to Q fall transition (ps) | 60.0 |" in text
    assert "| CLK input capacitance (fF) | 1.90 | 1.79 | 1.90 |" in text
    assert "| RESET_B input capacitance (fF) | 1.35 | 3.60 | 1.35 |" in text
    # (20 + 4) / 2 fJ of Q's power plus CLK's own 3.6 fJ rise; the cycle adds its 10.7 fJ fall.
    assert "| Internal energy, CLK rise that moves Q (fJ) | 15.60 |" in text
    assert "| Internal energy, clock cycle that moves Q (fJ) | 26.30 |" in text
    assert "| Leakage, mean over states of the inputs and the flop (nW) | 0.02 | 0.0117 | 0.02 |" in text
    assert "| Area (um2) | 25.024 | 25.024 | 25.024 |" in text
    assert "clock cycle adds the clock pin's own fall" in text


def test_the_kit_flow_grid_brackets_the_sdc_point() -> None:
    """The kit's cells go through our flow on the grid points around the SDC point only: two
    neighbours of each grid, with the SDC's transition and load between them."""
    data = spec.load()
    full, cut = data.characterization, data.around_sdc_point().characterization
    slew, load = data.sdc["input_transition"], data.sdc["output_load"]
    for grid, part, x in ((full["input_slews"], cut["input_slews"], slew), (full["loads"], cut["loads"], load),
                          (full["checks"]["slews"], cut["checks"]["slews"], slew)):
        k = grid.index(part[0])
        assert part == grid[k:k + 2] and part[0] <= x <= part[1]


MONITOR_CASE = Path(__file__).parent / "cases" / "margin_tt.lib"


@pytest.mark.parametrize("flop,pin,kind,figure", [("edff_r", "ERR", "shadow", "ps_window_open_rise"),
                                                  ("canary_r", "WARN", "canary", "ps_guard_quiet_fall")])
def test_a_monitor_flops_section_states_its_figures_plot_and_monte_carlo(flop, pin, kind, figure) -> None:
    """From the Liberty of each corner (here the margin test's case file for one), and the Monte
    Carlo report: the stated figures, the plot, the count and seeds, the worst edges."""
    cell = spec.load().cell_name(flop)
    value = liberty.read_liberty(MONITOR_CASE, {cell}).cell(cell).attributes[figure]
    mc = {"count": 200, "seeds": [1, 200], "cells": {flop: {"tt_mm": {
        "samples": 200, "failed": 0, "figures": {f"{name}_{e}": {"min": 0.0, "max": 0.0, "worst": 0.0123}
                                                 for name in datasheet.margin.WORST for e in ("rise", "fall")}}}}}
    lines = "\n".join(datasheet.monitor_lines(flop, pin, kind, {"tt_025C_1v80": MONITOR_CASE}, "w.svg", mc))
    assert f"| tt_025C_1v80 | " in lines and f"{value:.3f}" in lines and "![" in lines and "(w.svg)" in lines
    assert "200 samples" in lines and "seeds 1 to 200" in lines and "| tt_mm | 0 | 0.012" in lines
    svg = datasheet.window_svg({"tt": datasheet.margin.stated_zones(flop, MONITOR_CASE, spec.load())}, 1.0)
    assert svg.count("D rises") == 1 and svg.count("D falls") == 1 and svg.startswith("<svg")
