"""Timing checks of a positive-edge flop, in the kit's form: setup_rising and hold_rising on its
data pin (a rise and a fall constraint each), recovery_rising and removal_rising on its clear pin
(the releasing edge only), each a table over the clock's slew (index_1) and the checked pin's slew
(index_2) at the spec's [characterization.checks] slews, the output loaded with the SDC load.

An entry is the offset between the 50 % points of the checked pin's edge and the clock's rising
edge, signed so that a larger offset is safer: setup and recovery count the checked edge before
the clock, hold and removal after it. It is the smallest offset at which the flop still does what
its ff group says with CLK->Q at most violation_delay_degrade_pct above its value with the checked
edge at the bracket's far end. Removal is judged on the output instead, since its clock edge must
leave Q as it is: Q may move by at most `glitch` of the supply. Setup and hold are searched apart,
each with the other side of the data at the bracket's far end.

A search is one job of the characterizer, at most `steps` transients in its own folder, each a
fresh ngspice run: the far end of the spec's bracket first (the reference, which must pass), then
bisection while the failing end has no figure and regula falsi (Illinois) once it has one, until
the bracket is `resolution` wide; an entry at the near end, which is taken to fail, is refused.
The entry is the bracket's passing end.
"""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from polysentry.signoff.spice import run_ngspice
from polysentry.spec import Corner, Spec
from polysentry.views.liberty import VIOLATION_DELAY_DEGRADE_PCT, Cell, Constraint, Table
from polysentry.views.sequential import SEQ_SETTLE_FIXED_S, FlopModel, State, Timed, schedule
from polysentry.views.transient import SETTLE_OHMS, CellSource, Deck, Plan, pwl_vector, ramp_of, s

# Max time step of a search's transients. ngspice's truncation-error control already shortens the
# step on every edge; against a 2 ps cap a 10 ps cap moved CLK->Q by under 0.01 ps and runs 2.5x
# faster (dffr_1 at tt).
CHECK_STEP_S = 10e-12
# The clock edge comes this long after the set-up edges' windows end, at the least.
LEAD_S = 0.1e-9


class CheckError(RuntimeError):
    """A search that cannot give an entry: its bracket or its count is too small."""


@dataclass(frozen=True)
class Check:
    """One constraint table: the checked pin's edge, before or after the clock's rising edge."""
    timing_type: str        # setup_rising, hold_rising, recovery_rising, removal_rising
    pin: str
    level: bool             # the checked edge: True rises (rise_constraint)
    before: State           # the flop before both edges
    after_clock: bool       # hold and removal: the checked edge follows the clock

    @property
    def table(self) -> str:
        return "rise_constraint" if self.level else "fall_constraint"


def flop_checks(model: FlopModel) -> list[Check]:
    """Setup and hold of each data edge; recovery and removal of the clear's release, with D high
    so that a clock edge the clear does not hold off makes Q rise."""
    data, checks = model.data, []
    for level in (True, False):
        # Setup: the data edge brings the value the clock takes, so Q moves to it.
        checks.append(Check("setup_rising", data, level, model.state(not level, **{data: not level}), False))
    for level in (True, False):
        # Hold: the clock takes the value the data edge then leaves, so Q moves away from it.
        checks.append(Check("hold_rising", data, level, model.state(level, **{data: not level}), True))
    if model.clear:
        pin, active = model.clear
        held = model.state(False, **{pin: active, data: True})
        checks += [Check("recovery_rising", pin, not active, held, False),
                   Check("removal_rising", pin, not active, held, True)]
    return checks


@dataclass(frozen=True)
class Settings:
    """The spec's [characterization.checks]."""
    slews: tuple[float, ...]        # ns
    bracket: tuple[float, float]    # ns: near and far end of every search
    steps: int
    resolution: float               # ns
    glitch: float                   # share of the supply

    @classmethod
    def of(cls, spec: Spec) -> "Settings":
        raw = spec.characterization.get("checks")
        keys = {"slews", "bracket", "steps", "resolution", "glitch"}
        if not isinstance(raw, dict) or set(raw) != keys:
            raise ValueError(f"spec [characterization.checks] must set exactly {sorted(keys)}")
        near, far = raw["bracket"]
        if not (near < far and raw["steps"] >= 3 and raw["resolution"] > 0 and 0 < raw["glitch"] < 0.5):
            raise ValueError("spec [characterization.checks]: bracket near < far, steps >= 3, resolution > 0,"
                             " 0 < glitch < 0.5")
        return cls(tuple(raw["slews"]), (near, far), raw["steps"], raw["resolution"], raw["glitch"])


@dataclass(frozen=True)
class Search:
    """One entry of a check's table: a characterizer job (run(cell, corner, folder) gives
    {name: the offset in s})."""
    name: str
    model: FlopModel
    check_index: int        # in flop_checks(model)
    i: int                  # clock slew, checked pin's slew: indices of the table
    j: int
    clock_ramp: float       # s, 0-100 %
    pin_ramp: float
    load_f: float
    setup_ramp: float       # the set-up edges' ramp
    settings: Settings
    spec: Spec

    @property
    def check(self) -> Check:
        return flop_checks(self.model)[self.check_index]

    def _preamble(self) -> list[Timed]:
        """The set-up edges from the start state to the check's state before its two edges."""
        path = self.model.path(self.model.start(), self.check.before)
        return schedule(self.model, [(pin, level, self.setup_ramp, "") for pin, level in path], self.load_f)

    def _deck(self, cell: CellSource, corner: Corner, offset: float, clock_at: float) -> tuple[Deck, bool]:
        """The transient at one offset (s): the set-up edges from the start state, then the clock
        edge (50 % at clock_at) and the checked edge. Returns the deck and whether Q must move."""
        model, check = self.model, self.check
        deck = Deck(self.name, corner, self.spec, cell.logic.power_pins)
        preamble = self._preamble()
        pin_at = clock_at + offset if check.after_clock else clock_at - offset
        edges = [(clock_at, model.clock, True, self.clock_ramp), (pin_at, check.pin, check.level, self.pin_ramp)]
        # What the flop must do follows the check's order of the two edges, whatever the offset's sign.
        final = check.before
        for _, pin, level, _ in (edges if check.after_clock else edges[::-1]):
            final = model.step(final, pin, level)
        [out] = model.outputs
        moves = model.output(check.before, out) != model.output(final, out)
        end = (max(clock_at + self.clock_ramp / 2, pin_at + self.pin_ramp / 2) + SEQ_SETTLE_FIXED_S
               + SETTLE_OHMS * self.load_f)
        for pin in model.inputs:
            points = [(0.0, model.start().level(pin) * deck.v)]
            for ev in (e for e in preamble if e.pin == pin):
                points += [(ev.start, (not ev.level) * deck.v), (ev.start + ev.ramp, ev.level * deck.v)]
            for at, edge_pin, level, ramp in edges:
                if edge_pin == pin:
                    points += [(at - ramp / 2, (not level) * deck.v), (at + ramp / 2, level * deck.v)]
            deck.add(f"alter @v_{pin.lower()}[pwl] = {pwl_vector(points)}")
        deck.add(f"alter c_{out.lower()} {s(self.load_f)}")
        deck.add(f"tran {s(CHECK_STEP_S)} {s(end + CHECK_STEP_S)} 0 {s(CHECK_STEP_S)}")
        start = clock_at - self.clock_ramp / 2
        deck.settled("q_end", out, end, bool(model.output(final, out)))
        if moves:
            rises = bool(model.output(final, out))
            deck.delay("q_delay", model.clock, out, "rise", "rise" if rises else "fall", start)
        else:
            high = bool(model.output(final, out))
            deck.meas("q_peak", f"{'min' if high else 'max'} v(n_{out.lower()}) from={s(start)} to={s(end)}")
        return deck, moves

    def _clock_at(self, offset: float) -> float:
        """The clock's 50 % time: the earlier of the two edges starts LEAD_S after the set-up
        edges' windows end."""
        preamble = self._preamble()
        ready = (preamble[-1].stop if preamble else 0.0) + LEAD_S
        lead = -offset if self.check.after_clock else offset     # the checked edge's lead on the clock
        return ready + max(self.clock_ramp / 2, lead + self.pin_ramp / 2)

    def run(self, cell: CellSource, corner: Corner, folder: Path) -> dict[str, float]:
        v = corner.voltage
        limit = 1 + VIOLATION_DELAY_DEGRADE_PCT / 100
        reference: list[float] = []

        def figure(offset_ns: float) -> float | None:
            """How far past its limit the flop is at this offset: <= 0 passes; None fails with no
            figure (Q did not move, or did not end where the ff group says)."""
            offset = offset_ns * 1e-9
            deck, moves = self._deck(cell, corner, offset, self._clock_at(offset))
            optional = ["q_delay"] if moves else []
            found = run_ngspice(deck.text(cell, corner), folder, [n for n in deck.names if n not in optional],
                                optional)
            if not moves:       # how far Q moves does not tell how near the edge is: pass or fail
                excess = abs(found["q_peak"] - deck.rails["q_end"]) / v - self.settings.glitch
                return excess if excess <= 0 else None
            if abs(found["q_end"] - deck.rails["q_end"]) > v * self.settings.glitch or "q_delay" not in found:
                return None
            if not reference:               # the far end comes first
                reference.append(found["q_delay"])
            return found["q_delay"] / reference[0] - limit

        try:
            offset, _ = find_limit(figure, *self.settings.bracket, self.settings.resolution, self.settings.steps)
        except CheckError as err:
            raise CheckError(f"{cell.name} {corner.name} {self.name}: {err}") from None
        return {self.name: offset * 1e-9}


def find_limit(figure: Callable[[float], float | None], near: float, far: float, resolution: float,
               steps: int) -> tuple[float, int]:
    """The smallest offset in [near, far] where figure(offset) <= 0 (it passes), to `resolution`,
    and the number of figures taken (at most `steps`). A figure > 0 fails with a figure, None
    fails without one. The far end must pass; the near end is taken to fail, and an answer at it
    is refused. Bisection while the failing end has no figure, then regula falsi (Illinois)."""
    count = 0

    def at(x: float) -> float | None:
        nonlocal count
        count += 1
        return figure(x)

    g_far = at(far)
    if g_far is None or g_far > 0:
        raise CheckError(f"fails at the far end {far} ns of the spec's [characterization.checks] bracket: widen it")
    failing: tuple[float, float | None] = (near, None)
    passing: tuple[float, float] = (far, g_far)
    last_moved = ""
    while passing[0] - failing[0] > resolution:
        if count >= steps:
            raise CheckError(f"the bracket is still {(passing[0] - failing[0]) * 1e3:.3f} ps wide after {count} "
                             f"transients, the spec's [characterization.checks] steps (resolution "
                             f"{resolution * 1e3:g} ps)")
        (x0, g0), (x1, g1) = failing, passing
        if g0 is None:
            x = (x0 + x1) / 2
        else:           # never closer to an end than a tenth of the resolution
            x = min(max(x1 - g1 * (x1 - x0) / (g1 - g0), x0 + resolution / 10), x1 - resolution / 10)
        g = at(x)
        if g is not None and g <= 0:
            if last_moved == "passing" and g0 is not None:
                failing = (x0, g0 / 2)
            passing, last_moved = (x, g), "passing"
        else:
            if last_moved == "failing":
                passing = (x1, g1 / 2)
            failing, last_moved = (x, g), "failing"
    if failing[0] == near:
        raise CheckError(f"passes at the near end {near} ns of the spec's [characterization.checks] bracket: "
                         "widen it")
    return passing[0], count


def searches(cell: CellSource, corner: Corner, spec: Spec, model: FlopModel) -> list[Search]:
    """Every entry of every check table of the flop at a corner, one job each."""
    settings = Settings.of(spec)
    setup_ramp = ramp_of(spec.sdc["input_transition"], spec)
    load_f = spec.sdc["output_load"] * 1e-12
    return [Search(f"{cell.name}_{corner.name}_{check.timing_type}_{check.table}_{i}_{j}", model, k, i, j,
                   ramp_of(clock_slew, spec), ramp_of(pin_slew, spec), load_f, setup_ramp, settings, spec)
            for k, check in enumerate(flop_checks(model))
            for i, clock_slew in enumerate(settings.slews) for j, pin_slew in enumerate(settings.slews)]


def constraints(model: FlopModel, spec: Spec, found: list[Search],
                values: dict[str, float]) -> dict[str, tuple[Constraint, ...]]:
    """The flop's check tables (ns) by checked pin, from the values its searches gave."""
    slews = Settings.of(spec).slews
    entries = {(f.check_index, f.i, f.j): values[f.name] * 1e9 for f in found}
    tables: dict[tuple[str, str], dict[str, Table]] = {}
    for k, check in enumerate(flop_checks(model)):
        rows = tuple(tuple(entries[(k, i, j)] for j in range(len(slews))) for i in range(len(slews)))
        tables.setdefault((check.pin, check.timing_type), {})[check.table] = Table(slews, slews, rows)
    out: dict[str, list[Constraint]] = {}
    for (pin, timing_type), by_edge in tables.items():
        out.setdefault(pin, []).append(Constraint(model.clock, timing_type, by_edge.get("rise_constraint"),
                                                  by_edge.get("fall_constraint")))
    return {pin: tuple(c) for pin, c in out.items()}


def with_checks(plan: Plan, cell: CellSource, corner: Corner, spec: Spec) -> Plan:
    """A flop's plan with its check searches added, and their tables on its input pins."""
    model = FlopModel(cell.name, cell.logic)
    found = searches(cell, corner, spec, model)

    def assemble(values: dict[str, float]) -> Cell:
        flop = plan.assemble(values)
        tables = constraints(model, spec, found, values)
        inputs = tuple(dataclasses.replace(p, constraints=tables.get(p.name, ())) for p in flop.inputs)
        return dataclasses.replace(flop, inputs=inputs)

    return Plan(plan.decks, assemble, [*plan.searches, *found])
