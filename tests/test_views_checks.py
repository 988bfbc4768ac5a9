"""The flop's timing-check searches (polysentry.views.checks) without simulation: which checks a
flop with a clear gets and from which state, where each transient puts its two edges, the search
on figures of known root, its refusals at the bracket's ends and at the spec's count, and the
spec's [characterization.checks] read and refused."""
from __future__ import annotations

import copy
import math
from pathlib import Path

import pytest

from polysentry import spec as spec_mod
from polysentry.cells.logic import FlipFlop, Logic
from polysentry.views.checks import CheckError, Settings, find_limit, flop_checks, searches
from polysentry.views.sequential import FlopModel
from polysentry.views.transient import CellSource

DFFR = Logic(inputs=("CLK", "D", "RESET_B"), outputs={"Q": "IQ"}, kind="seq",
             ff=FlipFlop(clocked_on="CLK", next_state="D", clear="!RESET_B"))
SPEC = spec_mod.load()
RESOLUTION = 0.0002


@pytest.fixture
def model() -> FlopModel:
    return FlopModel("poly_sentry__dffr_1", DFFR)


def test_checks_are_the_kit_flops(model: FlopModel) -> None:
    """As dfrtp_1's Liberty has them: setup and hold of D rising and falling, recovery and removal
    of RESET_B rising, all related to CLK rising."""
    found = [(c.timing_type, c.pin, c.table) for c in flop_checks(model)]
    assert found == [("setup_rising", "D", "rise_constraint"), ("setup_rising", "D", "fall_constraint"),
                     ("hold_rising", "D", "rise_constraint"), ("hold_rising", "D", "fall_constraint"),
                     ("recovery_rising", "RESET_B", "rise_constraint"),
                     ("removal_rising", "RESET_B", "rise_constraint")]


@pytest.mark.parametrize("kind,table,q_before,q_after", [
    ("setup_rising", "rise_constraint", False, True), ("setup_rising", "fall_constraint", True, False),
    ("hold_rising", "rise_constraint", True, False), ("hold_rising", "fall_constraint", False, True),
    ("recovery_rising", "rise_constraint", False, True), ("removal_rising", "rise_constraint", False, False)])
def test_each_check_moves_q_as_the_ff_group_says(model: FlopModel, kind: str, table: str, q_before: bool,
                                                 q_after: bool) -> None:
    """Setup takes the value the data edge brings; hold the value it then leaves; the clear's
    release before the clock lets the clock take D = 1, after it leaves Q cleared."""
    [check] = [c for c in flop_checks(model) if (c.timing_type, c.table) == (kind, table)]
    state = check.before
    edges = [("CLK", True), (check.pin, check.level)]
    for pin, level in edges if check.after_clock else edges[::-1]:
        state = model.step(state, pin, level)
    assert (model.output(check.before, "Q"), model.output(state, "Q")) == (q_before, q_after)


def _source() -> CellSource:
    return CellSource("poly_sentry__dffr_1", DFFR, 26.0, Path("unused.spice"))


def test_one_search_per_entry_and_edges_placed_by_the_offset(model: FlopModel) -> None:
    """9 entries a table at the spec's slews; the checked edge's 50 % point lies `offset` before
    (setup) or after (hold) the clock's, and the earlier edge starts after the set-up edges."""
    found = searches(_source(), SPEC.corners[0], SPEC, model)
    slews = SPEC.characterization["checks"]["slews"]
    assert len(found) == 6 * len(slews) ** 2 and len({f.name for f in found}) == len(found)
    for f in found:
        for offset in (-0.3e-9, 0.0, 0.4e-9):
            clock_at = f._clock_at(offset)
            ready = f._preamble()[-1].stop
            pin_at = clock_at + offset if f.check.after_clock else clock_at - offset
            assert min(clock_at - f.clock_ramp / 2, pin_at - f.pin_ramp / 2) >= ready
            deck, _ = f._deck(_source(), SPEC.corners[0], offset, clock_at)
            assert sum(line.startswith("tran ") for line in deck.lines) == 1


def _figure(root: float, fails_without_figure_below: float):
    """A CLK->Q push-out's shape: 0 at root, passing above it, failing below, and below a point
    failing without a figure (Q does not move)."""
    def figure(x: float) -> float | None:
        if x <= fails_without_figure_below:
            return None
        return -0.1 * math.tanh((x - root) / 0.05)
    return figure


@pytest.mark.parametrize("root", [-1.37, 0.0012345, 0.5, 3.9])
def test_search_finds_the_root_within_the_resolution(root: float) -> None:
    offset, count = find_limit(_figure(root, root - 0.05), -2.0, 4.0, RESOLUTION, 24)
    assert root <= offset <= root + RESOLUTION and count <= 24


def test_search_of_a_pass_or_fail_figure_bisects() -> None:
    """A figure with no value on the failing side (removal's): plain bisection, 15 halvings of 6 ns."""
    offset, count = find_limit(lambda x: -1.0 if x >= 0.302 else None, -2.0, 4.0, RESOLUTION, 24)
    assert 0.302 <= offset <= 0.302 + RESOLUTION and count == 16


@pytest.mark.parametrize("steps,refused", [(16, False), (15, True)])
def test_search_count_at_and_one_below_what_it_needs(steps: int, refused: bool) -> None:
    figure = lambda x: -1.0 if x >= 0.302 else None     # noqa: E731
    if refused:
        with pytest.raises(CheckError, match="after 15 transients"):
            find_limit(figure, -2.0, 4.0, RESOLUTION, steps)
    else:
        assert find_limit(figure, -2.0, 4.0, RESOLUTION, steps)[1] == 16


@pytest.mark.parametrize("far_figure", [None, 1e-9])
def test_search_refuses_a_far_end_that_fails(far_figure) -> None:
    with pytest.raises(CheckError, match="far end 4.0 ns"):
        find_limit(lambda x: far_figure, -2.0, 4.0, RESOLUTION, 24)


@pytest.mark.parametrize("root,refused", [(-2.0 + 2 * RESOLUTION, False), (-2.0, True)])
def test_search_refuses_an_answer_at_the_near_end(root: float, refused: bool) -> None:
    figure = lambda x: -1.0 if x >= root else None      # noqa: E731
    if refused:
        with pytest.raises(CheckError, match="near end -2.0 ns"):
            find_limit(figure, -2.0, 4.0, RESOLUTION, 24)
    else:
        assert find_limit(figure, -2.0, 4.0, RESOLUTION, 24)[0] >= root


def _spec_with(**checks) -> spec_mod.Spec:
    data = copy.deepcopy(SPEC.data)
    data["characterization"]["checks"].update(checks)
    return spec_mod.Spec(data)


def test_settings_are_the_specs() -> None:
    raw = SPEC.characterization["checks"]
    s = Settings.of(SPEC)
    assert (s.slews, s.bracket, s.steps, s.resolution, s.glitch) == (
        tuple(raw["slews"]), tuple(raw["bracket"]), raw["steps"], raw["resolution"], raw["glitch"])


@pytest.mark.parametrize("change", [dict(bracket=[4.0, -2.0]), dict(steps=2), dict(resolution=0.0),
                                    dict(glitch=0.5), dict(glitch=0.0), dict(unknown=1)])
def test_settings_off_their_limits_are_refused(change: dict) -> None:
    with pytest.raises(ValueError, match=r"\[characterization.checks\]"):
        Settings.of(_spec_with(**change))
