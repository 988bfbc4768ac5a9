"""A flop's monitor output (polysentry.views.monitor): the arc transient's edges and the levels the
monitor must have, the window's attributes from its found ends, the spec's margin; and (with
ngspice, on the committed schematics at tt) that a found window end is where the monitor starts
firing and that the arc transient does what it says."""
from __future__ import annotations

import copy
from pathlib import Path

import pytest

from polysentry import spec as spec_module
from polysentry.cells.logic import FlipFlop, Logic
from polysentry.signoff.spice import run_ngspice
from polysentry.views import monitor
from polysentry.views.monitor import MONITOR_ARM_S, arc_tour, margin, stated, window_edges
from polysentry.views.sequential import FlopModel
from polysentry.views.transient import CellSource, check_rails

ROOT = Path(__file__).resolve().parent.parent
SPEC = spec_module.load()
TT = SPEC.corner("tt_025C_1v80")
CELLS = {"shadow": ("poly_sentry__edff_r", "ERR"), "canary": ("poly_sentry__canary_r", "WARN")}


def source(kind: str) -> CellSource:
    name, pin = CELLS[kind]
    logic = Logic(("CLK", "D", "RESET_B"), {"Q": "IQ"}, "seq", FlipFlop("CLK", "D", "!RESET_B"), {pin: kind})
    return CellSource(name, logic, 30.0, ROOT / "schematics" / f"{name}.spice")


def model(kind: str) -> FlopModel:
    return FlopModel(source(kind).name, source(kind).logic)


@pytest.mark.parametrize("kind", CELLS)
def test_the_arc_transient_arms_fires_resets_and_clears(kind: str) -> None:
    """The measured edges at the grid's ramp, each from the state its arc needs: the clock falls
    on an armed monitor (it rises), rises (it falls), the clear falls on an armed monitor with
    the clock low (it falls). An arm's data edge lies MONITOR_ARM_S from its clock rise."""
    flop = model(kind)
    timed, high = arc_tour(flop, 1e-10, 5e-11, 1e-14)
    tags = [ev.tag for ev in timed if ev.tag]
    assert tags == ["fire", "reset", "clear"]
    measured = {ev.tag: (k, ev) for k, ev in enumerate(timed) if ev.tag}
    assert [(ev.pin, ev.level, ev.ramp) for _, ev in measured.values()] == [
        ("CLK", False, 1e-10), ("CLK", True, 1e-10), ("RESET_B", False, 1e-10)]
    assert [(high[k - 1], high[k]) for k, _ in measured.values()] == [(False, True), (True, False), (True, False)]
    assert sum(high) == 2 and all(ev.ramp == 5e-11 for ev in timed if not ev.tag)
    assert not measured["clear"][1].before.level("CLK")
    arms = [(a, b) for a, b in zip(timed, timed[1:]) if {a.pin, b.pin} == {"CLK", "D"} and a.stop == b.start
            and (a.level if a.pin == "CLK" else b.level)]
    assert len(arms) == 2
    for a, b in arms:
        clock, data = (a, b) if a.pin == "CLK" else (b, a)
        assert (data.start - clock.start) == pytest.approx(MONITOR_ARM_S[kind], abs=1e-18)
    assert all(a.stop == b.start and a.start < a.stop for a, b in zip(timed, timed[1:]))


def test_window_attributes_from_the_found_ends() -> None:
    """lo < u < hi, the data edge's offset from the clock rise that fires, ns; h half the period."""
    assert stated("shadow", "rise", -0.04, 0.92, 1.0, 0.05) == pytest.approx(
        {"ps_window_open_rise": 0.01, "ps_window_close_rise": 0.13})
    assert stated("canary", "fall", -0.35, -0.07, 1.0, 0.05) == pytest.approx(
        {"ps_guard_open_fall": 0.30, "ps_guard_close_fall": 0.12, "ps_guard_quiet_fall": 0.40})


@pytest.mark.parametrize("change", [{}, {"margin": -0.01}, {"margin": 0.05, "spare": 1}])
def test_margin_is_the_specs_and_refused_off_it(change: dict) -> None:
    assert margin(SPEC) == 0.05
    data = copy.deepcopy(SPEC.data)
    data["characterization"]["monitor"] = change
    with pytest.raises(ValueError, match=r"\[characterization.monitor\]"):
        margin(spec_module.Spec(data))


def test_a_flop_with_two_monitors_is_refused() -> None:
    logic = Logic(("CLK", "D"), {"Q": "IQ"}, "seq", FlipFlop("CLK", "D"), {"ERR": "shadow", "WARN": "canary"})
    with pytest.raises(ValueError, match="takes one"):
        arc_tour(FlopModel("poly_sentry__nokit", logic), 1e-10, 5e-11, 1e-14)


def test_window_edges_place_the_data_edge_by_the_offset_and_read_before_the_next_rise() -> None:
    edges = window_edges(source("shadow"), TT, SPEC, model("shadow"))
    assert [(e.level, e.side) for e in edges] == [(True, -1), (True, 1), (False, -1), (False, 1)]
    assert edges[0].period == SPEC.sdc["period"] * 1e-9
    deck = edges[0]._deck(source("shadow"), TT, 0.3e-9)
    assert deck.names == ["monitor"] and any(line.startswith("alter c_err ") for line in deck.lines)


# --- with ngspice -------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", CELLS)
def test_a_window_end_is_where_the_monitor_starts_firing(kind: str, tmp_path: Path) -> None:
    """The earlier end for a rising data edge, searched, then checked with two runs of its deck:
    the monitor fires at the end and not a resolution outside it."""
    cell = source(kind)
    edge = window_edges(cell, TT, SPEC, model(kind))[0]
    found = edge.run(cell, TT, tmp_path / "search")[edge.name]
    resolution = SPEC.characterization["checks"]["resolution"] * 1e-9

    def fires(offset: float) -> bool:
        deck = edge._deck(cell, TT, offset)
        return run_ngspice(deck.text(cell, TT), tmp_path / "check", deck.names)["monitor"] > TT.voltage / 2

    assert fires(found) and not fires(found - resolution)


@pytest.mark.parametrize("kind", CELLS)
def test_the_arc_transient_runs_as_its_levels_say(kind: str, tmp_path: Path) -> None:
    """One grid point (the SDC slew and load): every window's end at its rail, Q and the monitor,
    and each measured delay positive and under a nanosecond."""
    cell = source(kind)
    ch = {**SPEC.characterization, "input_slews": [SPEC.sdc["input_transition"]], "loads": [SPEC.sdc["output_load"]]}
    spec = spec_module.Spec({**SPEC.data, "characterization": ch})
    [deck] = monitor.plan_arcs(cell, TT, spec, model(kind))
    values = deck.run(cell, TT, tmp_path)
    check_rails(cell.name, TT, [deck], values)
    for tag in ("fire", "reset", "clear"):
        assert 0 < values[f"m0_0_{tag}_d"] < 1e-9 and 0 < values[f"m0_0_{tag}_t"] < 1e-9
