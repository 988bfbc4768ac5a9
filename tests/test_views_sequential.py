"""The flop's state machine the sequential characterizer drives its transients with: the states
and `when` strings the kit's dfrtp_1 has, shortest set-up paths, tours that visit every measured
edge from its stated state, and flops it refuses. No simulation here."""
from __future__ import annotations

import pytest

from polysentry.cells.logic import FlipFlop, Logic
from polysentry.signoff import kit
from polysentry.views.datasheet import liberty_cell
from polysentry.views.liberty import when
from polysentry import spec as spec_module
from polysentry.views.sequential import FlopModel, Measured, _grid_edges, _pin_edges, schedule, tour, transient
from polysentry.views.transient import Deck

SPEC = spec_module.load()

DFFR = Logic(inputs=("CLK", "D", "RESET_B"), outputs={"Q": "IQ"}, kind="seq",
             ff=FlipFlop(clocked_on="CLK", next_state="D", clear="!RESET_B"))


@pytest.fixture
def model() -> FlopModel:
    return FlopModel("poly_sentry__dffr_1", DFFR)


def test_reachable_states_are_the_kit_flops_leakage_states(model: FlopModel) -> None:
    kit_lib = kit.kit_root() / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    dfrtp = liberty_cell(kit_lib, "sky130_fd_sc_hd__dfrtp_1")
    found = [when(model.when_values(state)) for state in model.reachable()]
    assert sorted(found) == sorted(s.when for s in dfrtp.leakage) and len(found) == 12
    assert found[0] == "!RESET_B&!CLK&!D&!Q" and found[-1] == "RESET_B&CLK&D&Q"


def test_clock_captures_on_its_rising_edge_and_clear_wins(model: FlopModel) -> None:
    state = model.start()
    assert model.output(state, "Q") is False and state.level("RESET_B") is False
    for pin, level in (("RESET_B", True), ("D", True)):
        state = model.step(state, pin, level)
    assert model.output(state, "Q") is False
    state = model.step(state, "CLK", True)
    assert model.output(state, "Q") is True
    state = model.step(model.step(state, "D", False), "CLK", False)
    assert model.output(state, "Q") is True                 # a falling edge takes nothing
    state = model.step(state, "RESET_B", False)
    assert model.output(model.step(model.step(state, "D", True), "CLK", True), "Q") is False


def test_paths_are_shortest_and_reach_their_state(model: FlopModel) -> None:
    target = model.state(True, D=True)                      # Q = 1 with CLK low: D up, capture, CLK down
    path = model.path(model.start(), target)
    assert path == [("D", True), ("RESET_B", True), ("CLK", True), ("CLK", False)]
    state = model.start()
    for pin, level in path:
        state = model.step(state, pin, level)
    assert state == target


def test_a_tour_measures_each_edge_from_its_state_and_windows_follow_each_other(model: FlopModel) -> None:
    items = [Measured("rise", model.state(False, D=True), "CLK", True),
             Measured("clear", model.state(True, D=True), "RESET_B", False),
             Measured("fall", model.state(True), "CLK", True)]
    timed = schedule(model, tour(model, items, 1e-10, 5e-11), 1e-14)
    measured = {ev.tag: ev for ev in timed if ev.tag}
    assert {tag: ev.before for tag, ev in measured.items()} == {m.tag: m.before for m in items}
    assert [model.output(measured[t].after, "Q") for t in ("rise", "clear", "fall")] == [True, False, False]
    assert all(ev.ramp == (1e-10 if ev.tag else 5e-11) for ev in timed)
    assert all(a.stop == b.start and a.start + a.ramp < a.stop for a, b in zip(timed, timed[1:]))


@pytest.mark.parametrize("ff,message", [
    (FlipFlop(clocked_on="!CLK", next_state="D"), "rising-edge"),
    (FlipFlop(clocked_on="CLK", next_state="!D"), "rising-edge"),
    (FlipFlop(clocked_on="CLK&D", next_state="D"), "one pin"),
])
def test_flops_it_cannot_drive_are_refused(ff: FlipFlop, message: str) -> None:
    with pytest.raises(ValueError, match=message):
        FlopModel("poly_sentry__nokit", Logic(inputs=("CLK", "D"), outputs={"Q": "IQ"}, kind="seq", ff=ff))


EDFF = Logic(inputs=("CLK", "D", "RESET_B"), outputs={"Q": "IQ"}, kind="seq",
             ff=FlipFlop(clocked_on="CLK", next_state="D", clear="!RESET_B"), monitors={"ERR": "shadow"})


def test_a_shadow_is_raised_only_by_the_clock_falling_on_data_unlike_q() -> None:
    model = FlopModel("poly_sentry__edff_r", EDFF)
    changed = model.state(False, CLK=True, D=True)          # D rose after the clock took 0
    assert model.raises_monitor(changed, "CLK", False)
    assert not model.raises_monitor(model.state(True, CLK=True, D=True), "CLK", False)
    assert not model.raises_monitor(model.state(False, CLK=True, D=True, RESET_B=False), "CLK", False)
    assert not model.raises_monitor(changed, "D", False)
    canary = FlopModel("poly_sentry__canary_r", Logic(EDFF.inputs, EDFF.outputs, "seq", EDFF.ff, {"WARN": "canary"}))
    assert not canary.raises_monitor(changed, "CLK", False)


def test_tours_and_leakage_states_never_raise_a_shadow() -> None:
    """The same 12 states as a plain flop, each reached without the monitor rising; the grid's and
    the pins' tours take no edge that raises it, and check its window ends low."""
    model = FlopModel("poly_sentry__edff_r", EDFF)
    plain = FlopModel("poly_sentry__dffr_1", DFFR)
    assert model.reachable() == plain.reachable()
    items = [*_grid_edges(model), *[m for ms in _pin_edges(model).values() for m in ms]]
    for target in [*model.reachable(), *(m.before for m in items)]:
        state = model.start()
        for pin, level in model.path(state, target):
            assert not model.raises_monitor(state, pin, level)
            state = model.step(state, pin, level)
    timed = schedule(model, tour(model, items, 1e-10, 5e-11), 1e-14)
    assert not any(model.raises_monitor(ev.before, ev.pin, ev.level) for ev in timed)
    deck = Deck("t", SPEC.corners[0], SPEC, EDFF.power_pins)
    transient(deck, model, "g", timed, 1e-14, 1e-12)
    assert [name for name, rail in deck.rails.items() if name.endswith("_err_v")] == [
        f"g_{k}_err_v" for k in range(len(timed))]
    assert not any(rail for name, rail in deck.rails.items() if name.endswith("_err_v"))
