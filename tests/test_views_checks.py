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
from polysentry.views.checks import (CheckError, Settings, edge_points, entries, find_limit, flop_checks, searches,
                                     transient_report)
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
    of RESET_B rising, all related to CLK rising; CLK's high and low pulse, RESET_B's low pulse."""
    found = [(c.timing_type, c.pin, c.table) for c in flop_checks(model)]
    assert found == [("setup_rising", "D", "rise_constraint"), ("setup_rising", "D", "fall_constraint"),
                     ("hold_rising", "D", "rise_constraint"), ("hold_rising", "D", "fall_constraint"),
                     ("min_pulse_width", "CLK", "rise_constraint"), ("min_pulse_width", "CLK", "fall_constraint"),
                     ("recovery_rising", "RESET_B", "rise_constraint"),
                     ("removal_rising", "RESET_B", "rise_constraint"),
                     ("min_pulse_width", "RESET_B", "fall_constraint")]


@pytest.mark.parametrize("kind,pin,table,q_before,q_after", [
    ("setup_rising", "D", "rise_constraint", False, True), ("setup_rising", "D", "fall_constraint", True, False),
    ("hold_rising", "D", "rise_constraint", True, False), ("hold_rising", "D", "fall_constraint", False, True),
    ("min_pulse_width", "CLK", "rise_constraint", False, True),
    ("min_pulse_width", "CLK", "fall_constraint", False, True),
    ("recovery_rising", "RESET_B", "rise_constraint", False, True),
    ("removal_rising", "RESET_B", "rise_constraint", False, False),
    ("min_pulse_width", "RESET_B", "fall_constraint", True, False)])
def test_each_check_moves_q_as_the_ff_group_says(model: FlopModel, kind: str, pin: str, table: str, q_before: bool,
                                                 q_after: bool) -> None:
    """Setup takes the value the data edge brings; hold the value it then leaves; the clear's
    release before the clock lets the clock take D = 1, after it leaves Q cleared; each pulse
    moves Q (CLK's low pulse on its closing rise)."""
    [check] = [c for c in flop_checks(model) if (c.timing_type, c.pin, c.table) == (kind, pin, table)]
    state = check.before
    for edge in check.edges:
        state = model.step(state, edge.pin, edge.level)
    assert (model.output(check.before, "Q"), model.output(state, "Q")) == (q_before, q_after)


def test_setup_is_pinned_by_the_hold_of_the_edge_that_leaves_its_value(model: FlopModel) -> None:
    """Setup of D rising brings a 1 that the falling D's hold then leaves: its partner is the
    hold fall table, and its last edge is that D fall, at the partner's entry."""
    checks = flop_checks(model)
    for check in (c for c in checks if c.timing_type == "setup_rising"):
        partner = checks[check.partner]
        assert (partner.timing_type, partner.level) == ("hold_rising", not check.level)
        back = check.edges[-1]
        assert (back.pin, back.level, back.sign, back.pinned) == ("D", not check.level, 0, True)
        assert partner.before.level("D") == check.level and partner.before.iq == check.before.iq


def _source() -> CellSource:
    return CellSource("poly_sentry__dffr_1", DFFR, 26.0, Path("unused.spice"))


def test_one_job_per_entry_and_edges_placed_by_the_offset(model: FlopModel) -> None:
    """9 entries a 2-D table and 3 a pulse's at the spec's slews; a hold runs in its setup's job.
    Each edge's 50 % point lies `offset` (and the pinned hold) from the clock's, and the earliest
    edge starts after the set-up edges."""
    found = searches(_source(), SPEC.corners[0], SPEC, model)
    slews = SPEC.characterization["checks"]["slews"]
    assert len(found) == 4 * len(slews) ** 2 + 3 * len(slews) and len({f.name for f in found}) == len(found)
    assert len(entries(found)) == 6 * len(slews) ** 2 + 3 * len(slews)
    assert {f.partner.check.timing_type for f in found if f.partner} == {"hold_rising"}
    for f in found:
        for offset in (-0.3e-9, 0.0, 0.4e-9):
            placed = f.placed(offset, pinned=-0.05e-9)
            ready = f._preamble()[-1].stop
            assert min(t - r / 2 for _, t, r in placed) >= ready
            clock = next(t for e, t, _ in placed if e.sign == 0 and not e.pinned)
            for edge, t, _ in placed:
                assert t - clock == pytest.approx(edge.sign * offset + edge.pinned * -0.05e-9, abs=1e-15)
            deck, _ = f._deck(_source(), SPEC.corners[0], offset, -0.05e-9)
            assert sum(line.startswith("tran ") for line in deck.lines) == 1


@pytest.mark.parametrize("second,points", [
    (1.0, [(-0.5, 0.0), (0.5, 1.8), (1.5, 0.0)]),                   # just wide enough: a full triangle
    (3.0, [(-0.5, 0.0), (0.5, 1.8), (2.5, 1.8), (3.5, 0.0)]),
    (0.5, [(-0.5, 0.0), (0.0, 0.9), (0.25, 1.35), (0.5, 0.9), (1.0, 0.0)]),     # overlapping: a runt
    (-2.0, [(-2.5, 0.0), (-1.5, 0.0), (-0.5, 0.0), (0.5, 0.0)])])    # falls before it rises: no pulse
def test_two_edges_on_a_pin_make_a_pulse(second: float, points: list) -> None:
    found = edge_points([(0.0, 1.0, True), (second, 1.0, False)], 1.8)
    assert [x for point in found for x in point] == pytest.approx([x for point in points for x in point])


def test_a_low_pulse_is_the_higher_ramp() -> None:
    found = edge_points([(0.0, 1.0, False), (0.5, 1.0, True)], 1.8)
    assert min(v for _, v in found) == pytest.approx(0.45)


def test_transient_report_sums_each_table() -> None:
    values = {"c_tt_setup_rising_D_rise_constraint_0_0": 1e-10, "c_tt_setup_rising_D_rise_constraint_0_0#transients": 12,
              "c_tt_setup_rising_D_rise_constraint_0_1#transients": 15, "c_tt_min_pulse_width_CLK_rise_constraint_2_0"
              "#transients": 3}
    report = transient_report(values)
    assert "| c_tt_setup_rising_D_rise_constraint | 27 | 2 | 15 |" in report
    assert "| c_tt_min_pulse_width_CLK_rise_constraint | 3 | 1 | 3 |" in report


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


def monitor_logic(kind: str) -> Logic:
    return Logic(DFFR.inputs, DFFR.outputs, "seq", DFFR.ff, {"ERR": kind})


def _monitor_flop(kind: str) -> FlopModel:
    return FlopModel("poly_sentry__edff_r", monitor_logic(kind))


def test_a_shadow_adds_its_hold_on_the_clock_fall_judged_on_the_monitor() -> None:
    """D's hold_falling, rise and fall: from D equal to Q with the clock high (no error to report),
    the clock's fall then the data edge `offset` after it; Q stays. A canary adds no check."""
    model = _monitor_flop("shadow")
    plain = [(c.timing_type, c.pin, c.table) for c in flop_checks(FlopModel("poly_sentry__dffr_1", DFFR))]
    found = flop_checks(model)
    holds = [c for c in found if c.timing_type == "hold_falling"]
    assert [(c.timing_type, c.pin, c.table) for c in found if c not in holds] == plain
    assert [(c.pin, c.table, c.monitor) for c in holds] == [("D", "rise_constraint", "ERR"),
                                                           ("D", "fall_constraint", "ERR")]
    for check in holds:
        before = check.before
        assert before.level("CLK") and before.level("D") == before.iq == (not check.level)
        assert [(e.pin, e.level, e.sign, e.checked) for e in check.edges] == [("CLK", False, 0, False),
                                                                            ("D", check.level, 1, True)]
    assert [(c.timing_type, c.pin, c.table) for c in flop_checks(_monitor_flop("canary"))] == plain


def test_a_hold_falling_transient_loads_and_reads_the_monitor() -> None:
    model = _monitor_flop("shadow")
    source = CellSource("poly_sentry__edff_r", monitor_logic("shadow"), 30.0, Path("unused.spice"))
    [hold] = [f for f in searches(source, SPEC.corners[0], SPEC, model)
              if f.check.timing_type == "hold_falling" and f.check.level and (f.i, f.j) == (0, 0)]
    deck, moves = hold._deck(source, SPEC.corners[0], 0.1e-9, 0.0)
    assert not moves
    assert any(line.startswith("alter c_err ") for line in deck.lines)
    assert "monitor_peak" in deck.names and "q_peak" in deck.names
