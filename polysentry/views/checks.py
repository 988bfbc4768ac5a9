"""Timing checks of a positive-edge flop, in the kit's form: setup_rising and hold_rising on its
data pin (a rise and a fall constraint each), recovery_rising and removal_rising on its clear pin
(the releasing edge only), each a table over the clock's slew (index_1) and the checked pin's slew
(index_2) at the spec's [characterization.checks] slews; min_pulse_width on the clock (high pulse:
rise_constraint, low: fall_constraint) and on the clear (its active pulse), 1-D over the pin's own
slew. The output is loaded with the SDC load.

A check is its edges in the order the flop must see them, each placed at -x, 0 or +x from the
first (x the searched offset, signed so that a larger offset is safer: setup and recovery count
the checked edge before the clock, hold and removal after it, a pulse its width between the 50 %
points). An entry is the smallest x at which the flop still does what its ff group says with
CLK->Q (a pulse's: the delay from the edge that moves Q) at most violation_delay_degrade_pct
above its value at the bracket's far end. Removal is judged on the output instead, since its clock
edge must leave Q as it is: Q may move by at most `glitch` of the supply. A pulse narrower than
its ramps is a runt (below), and is measured as such: the kit's tables hold the full ramp instead
wherever that is wider, which flags a slow clock's pulses that the flop takes.

A flop with a shadow monitor (Logic.monitors) also has hold_falling on its data pin, related to
the clock's fall (rise and fall constraint, the same 3 x 3 tables): the shadow latch's hold, the
short path that must not reach it after it closes. From the data equal to Q with the clock high
(so that the monitor has no error to report), the clock falls and the data edge follows at x; the
entry is the smallest x (50 % to 50 %, after the clock's fall; negative: before it) at which the
monitor stays within `glitch` of the supply from the clock's fall to the window's end, and Q
where it was: the earliest data edge that raises no false error. It is judged pass or fail, as
removal is. There is no setup_falling: it would make STA check the half cycle, and the window the
monitor watches is stated in the cell's attributes instead (polysentry.views.monitor).

Setup and hold are searched together, as one moves the other: the hold of the data edge that
leaves a value is searched first, with that value set up long before; the setup of the edge that
brings the value is then searched with the data leaving again at that hold. A setup entry is thus
safe with its data held only as long as the hold table asks. Two edges on one pin make a pulse:
the lower of the two ramps for a high pulse, the higher for a low one, so that edges which overlap
make a runt pulse, or none, instead of a waveform that goes back in time.

A search is at most `steps` transients, each a fresh ngspice run: the far end of the spec's
bracket first (the reference, which must pass), then bisection while the failing end has no
figure and regula falsi (Illinois) once it has one, until the bracket is `resolution` wide; an
entry at the near end, which is taken to fail, is refused. The entry is the bracket's passing
end. A setup search and its hold search are one job of the characterizer, in one folder; each
search reports its transient count.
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
# Set-up edges follow each other this far apart (plus their ramp, and the output's R x C when it
# moves): the flop follows an edge in under 0.45 ns even at ss (its CLK->Q, its pulse widths at
# the fastest slew). The check's first edge comes LEAD_S after the last window at the least, so
# that the state it starts from has had the characterizer's whole SEQ_SETTLE_FIXED_S and more.
# Against SEQ_SETTLE_FIXED_S between all edges, entries moved by under 0.1 ps and the transients
# are a third shorter.
SETUP_SETTLE_S = 0.5e-9
LEAD_S = SEQ_SETTLE_FIXED_S - SETUP_SETTLE_S + 0.1e-9
# A search's value under its name, and its transient count under the name with this suffix.
TRANSIENTS = "#transients"
PULSE = "min_pulse_width"


class CheckError(RuntimeError):
    """A search that cannot give an entry: its bracket or its count is too small."""


@dataclass(frozen=True)
class Edge:
    """One edge of a check, at `sign` times the searched offset from the check's reference time,
    plus the partner check's entry when `pinned`. Its ramp is the table's index_1 slew (the
    related pin's) or, with `checked`, the index_2 slew (the checked pin's)."""
    pin: str
    level: bool
    sign: int
    checked: bool
    pinned: bool = False


@dataclass(frozen=True)
class Check:
    """One constraint table: its edges from the state `before`, in the order the flop must see
    them, and the edge whose delay to the output (or the output's glitch) is measured."""
    timing_type: str        # setup_rising, hold_rising, recovery_rising, removal_rising, min_pulse_width
    pin: str                # the pin the table is on
    level: bool             # rise_constraint: the checked edge rises, or the pulse is high
    before: State
    edges: tuple[Edge, ...]
    measured: int           # index in edges
    partner: int | None = None      # index in flop_checks of the check whose entry pins an edge
    monitor: str = ""       # a monitor output judged as well: it must stay low (hold_falling)

    @property
    def table(self) -> str:
        return "rise_constraint" if self.level else "fall_constraint"

    @property
    def pulse(self) -> bool:
        return self.timing_type == PULSE


def flop_checks(model: FlopModel) -> list[Check]:
    """Setup and hold of each data edge; recovery and removal of the clear's release, with D high
    so that a clock edge the clear does not hold off makes Q rise; the clock's high and low pulse
    and the clear's active pulse, each moving Q."""
    data, clock = model.data, model.clock
    clock_edge, levels = Edge(clock, True, 0, False), (True, False)
    # Hold: the clock takes the value the data edge then leaves, so Q moves away from it.
    holds = [Check("hold_rising", data, level, model.state(level, **{data: not level}),
                   (clock_edge, Edge(data, level, 1, True)), 0) for level in levels]
    # Setup: the data edge brings the value the clock takes, so Q moves to it; the data leaves it
    # again at the hold of the opposite edge, its partner (the holds follow the setups).
    setups = [Check("setup_rising", data, level, model.state(not level, **{data: not level}),
                    (Edge(data, level, -1, True), clock_edge, Edge(data, not level, 0, True, pinned=True)), 1,
                    partner=len(levels) + levels.index(not level)) for level in levels]
    checks = [*setups, *holds]
    checks += [Check(PULSE, clock, True, model.state(False, **{data: True}),
                     (clock_edge, Edge(clock, False, 1, False)), 0),
               Check(PULSE, clock, False, model.state(False, **{clock: True, data: True}),
                     (Edge(clock, False, 0, False), Edge(clock, True, 1, False)), 1)]
    # A shadow's hold: the data edge after the clock's fall that the shadow must not take, from
    # the data equal to Q (no error to report), so that any rise of the monitor is a false error.
    checks += [Check("hold_falling", data, level, model.state(not level, **{clock: True, data: not level}),
                     (Edge(clock, False, 0, False), Edge(data, level, 1, True)), 0, monitor=monitor)
               for monitor, kind in model.monitors.items() if kind == "shadow" for level in levels]
    if model.clear:
        pin, active = model.clear
        held = model.state(False, **{pin: active, data: True})
        checks += [Check("recovery_rising", pin, not active, held, (Edge(pin, not active, -1, True), clock_edge), 1),
                   Check("removal_rising", pin, not active, held, (clock_edge, Edge(pin, not active, 1, True)), 0),
                   Check(PULSE, pin, active, model.state(True, **{data: True}),
                         (Edge(pin, active, 0, False), Edge(pin, not active, 1, False)), 0)]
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


def _ramp_at(t: float, at: float, ramp: float, level: bool, v: float) -> float:
    """A linear edge to `level` with its 50 % point at `at`, at time t."""
    u = min(max((t - at) / ramp + 0.5, 0.0), 1.0)
    return v * u if level else v * (1 - u)


def edge_points(edges: list[tuple[float, float, bool]], v: float) -> list[tuple[float, float]]:
    """PWL points of one pin's checked edges, (50 % time, ramp, level) in the flop's order: one
    edge is a ramp; two are a pulse, the lower of their ramps when high and the higher when low."""
    if len(edges) == 1:
        [(at, ramp, level)] = edges
        return [(at - ramp / 2, (not level) * v), (at + ramp / 2, level * v)]
    if len(edges) != 2 or edges[0][2] == edges[1][2]:
        raise ValueError(f"a check drives a pin with one edge or a pulse of two, not {edges}")
    first, second = (lambda t, e=e: _ramp_at(t, *e, v) for e in edges)
    pick = min if edges[0][2] else max
    knots = sorted({at + side * ramp / 2 for at, ramp, _ in edges for side in (-1, 1)})
    times = set(knots)
    for t0, t1 in zip(knots, knots[1:]):     # where the two ramps cross, the pulse turns
        d0, d1 = first(t0) - second(t0), first(t1) - second(t1)
        if d0 * d1 < 0:
            times.add(t0 + (t1 - t0) * d0 / (d0 - d1))
    return [(t, pick(first(t), second(t))) for t in sorted(times)]


@dataclass(frozen=True)
class Search:
    """One entry of a check's table: a characterizer job (run(cell, corner, folder) gives {name:
    the entry in s, name + TRANSIENTS: its count}); with a partner, the partner's entry first."""
    name: str
    model: FlopModel
    check_index: int        # in flop_checks(model)
    i: int                  # the table's indices: related pin's slew, checked pin's slew (0 if 1-D)
    j: int
    ramps: tuple[float, float]      # s, 0-100 %: of index_1's and index_2's slews
    load_f: float
    setup_ramp: float       # the set-up edges' ramp
    settings: Settings
    spec: Spec
    partner: "Search | None" = None

    @property
    def check(self) -> Check:
        return flop_checks(self.model)[self.check_index]

    def _preamble(self) -> list[Timed]:
        """The set-up edges from the start state to the check's state before its edges."""
        path = self.model.path(self.model.start(), self.check.before)
        return schedule(self.model, [(pin, level, self.setup_ramp, "") for pin, level in path], self.load_f,
                        SETUP_SETTLE_S)

    def placed(self, offset: float, pinned: float = 0.0) -> list[tuple[Edge, float, float]]:
        """The check's edges with their 50 % times and ramps (s) at one offset: the earliest
        starts LEAD_S after the set-up edges' windows end."""
        preamble = self._preamble()
        ready = (preamble[-1].stop if preamble else 0.0) + LEAD_S
        ramps = [self.ramps[e.checked] for e in self.check.edges]
        times = [e.sign * offset + e.pinned * pinned for e in self.check.edges]
        shift = ready - min(t - r / 2 for t, r in zip(times, ramps))
        return [(e, t + shift, r) for e, t, r in zip(self.check.edges, times, ramps)]

    def _deck(self, cell: CellSource, corner: Corner, offset: float, pinned: float) -> tuple[Deck, bool]:
        """The transient at one offset (s): the set-up edges from the start state, then the
        check's edges. Returns the deck and whether Q must move."""
        model, check = self.model, self.check
        deck = Deck(self.name, corner, self.spec, cell.logic.power_pins)
        placed = self.placed(offset, pinned)
        final = check.before
        for edge in check.edges:        # the check's order, whatever the offset's sign
            final = model.step(final, edge.pin, edge.level)
        [out] = model.outputs
        moves = model.output(check.before, out) != model.output(final, out)
        end = max(t + r / 2 for _, t, r in placed) + SEQ_SETTLE_FIXED_S + SETTLE_OHMS * self.load_f
        for pin in model.inputs:
            points = [(0.0, model.start().level(pin) * deck.v)]
            for ev in (e for e in self._preamble() if e.pin == pin):
                points += [(ev.start, (not ev.level) * deck.v), (ev.start + ev.ramp, ev.level * deck.v)]
            mine = [(t, r, e.level) for e, t, r in placed if e.pin == pin]
            if mine:
                points += edge_points(mine, deck.v)
            deck.add(f"alter @v_{pin.lower()}[pwl] = {pwl_vector(points)}")
        for loaded in (out, *model.monitors):
            deck.add(f"alter c_{loaded.lower()} {s(self.load_f)}")
        deck.add(f"tran {s(CHECK_STEP_S)} {s(end + CHECK_STEP_S)} 0 {s(CHECK_STEP_S)}")
        edge, at, ramp = placed[check.measured]
        start = at - ramp / 2
        high = bool(model.output(final, out))
        deck.settled("q_end", out, end, high)
        if moves:
            deck.delay("q_delay", edge.pin, out, "rise" if edge.level else "fall", "rise" if high else "fall", start)
        else:
            deck.meas("q_peak", f"{'min' if high else 'max'} v(n_{out.lower()}) from={s(start)} to={s(end)}")
        if check.monitor:
            deck.meas("monitor_peak", f"max v(n_{check.monitor.lower()}) from={s(start)} to={s(end)}")
        return deck, moves

    def run(self, cell: CellSource, corner: Corner, folder: Path) -> dict[str, float]:
        found = self.partner.run(cell, corner, folder) if self.partner else {}
        pinned = found[self.partner.name] if self.partner else 0.0
        v = corner.voltage
        limit = 1 + VIOLATION_DELAY_DEGRADE_PCT / 100
        reference: list[float] = []

        def figure(offset_ns: float) -> float | None:
            """How far past its limit the flop is at this offset: <= 0 passes; None fails with no
            figure (Q did not move, or did not end where the ff group says)."""
            deck, moves = self._deck(cell, corner, offset_ns * 1e-9, pinned)
            optional = ["q_delay"] if moves else []
            measured = run_ngspice(deck.text(cell, corner), folder, [n for n in deck.names if n not in optional],
                                   optional)
            if not moves:       # how far Q moves does not tell how near the edge is: pass or fail
                excess = abs(measured["q_peak"] - deck.rails["q_end"]) / v - self.settings.glitch
                if self.check.monitor:
                    excess = max(excess, measured["monitor_peak"] / v - self.settings.glitch)
                return excess if excess <= 0 else None
            if abs(measured["q_end"] - deck.rails["q_end"]) > v * self.settings.glitch or "q_delay" not in measured:
                return None
            if not reference:               # the far end comes first
                reference.append(measured["q_delay"])
            return measured["q_delay"] / reference[0] - limit

        try:
            offset, count = find_limit(figure, *self.settings.bracket, self.settings.resolution, self.settings.steps)
        except CheckError as err:
            raise CheckError(f"{cell.name} {corner.name} {self.name}: {err}") from None
        return {**found, self.name: offset * 1e-9, self.name + TRANSIENTS: count}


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
    """Every entry of every check table of the flop at a corner, one job each; a hold that pins a
    setup is searched in the setup's job."""
    settings = Settings.of(spec)
    setup_ramp = ramp_of(spec.sdc["input_transition"], spec)
    load_f = spec.sdc["output_load"] * 1e-12
    slews = settings.slews
    checks = flop_checks(model)

    def search(k: int, i: int, j: int) -> Search:
        check = checks[k]
        partner = search(check.partner, i, j) if check.partner is not None else None
        return Search(f"{cell.name}_{corner.name}_{check.timing_type}_{check.pin}_{check.table}_{i}_{j}", model, k,
                      i, j, (ramp_of(slews[i], spec), ramp_of(slews[j], spec)), load_f, setup_ramp, settings, spec,
                      partner)

    pinning = {c.partner for c in checks}
    return [search(k, i, j) for k, check in enumerate(checks) if k not in pinning
            for i in range(len(slews)) for j in (range(1) if check.pulse else range(len(slews)))]


def entries(found: list[Search]) -> list[Search]:
    """Every search the jobs run: each, and the partners they run first."""
    return [x for f in found for x in ([f] if f.partner is None else [*entries([f.partner]), f])]


def constraints(model: FlopModel, spec: Spec, found: list[Search],
                values: dict[str, float]) -> dict[str, tuple[Constraint, ...]]:
    """The flop's check tables (ns) by checked pin, from the values its searches gave."""
    slews = Settings.of(spec).slews
    values_at = {(f.check_index, f.i, f.j): values[f.name] * 1e9 for f in entries(found)}
    [out] = model.outputs
    tables: dict[tuple[str, str], dict[str, Table]] = {}
    for k, check in enumerate(flop_checks(model)):
        if check.pulse:
            table = Table(slews, (), tuple((values_at[(k, i, 0)],) for i in range(len(slews))))
        else:
            table = Table(slews, slews, tuple(tuple(values_at[(k, i, j)] for j in range(len(slews)))
                                              for i in range(len(slews))))
        tables.setdefault((check.pin, check.timing_type), {})[check.table] = table
    by_pin: dict[str, list[Constraint]] = {}
    for (pin, timing_type), by_edge in tables.items():
        related, output = (pin, out) if timing_type == PULSE else (model.clock, "")
        by_pin.setdefault(pin, []).append(Constraint(related, timing_type, by_edge.get("rise_constraint"),
                                                     by_edge.get("fall_constraint"), output))
    return {pin: tuple(c) for pin, c in by_pin.items()}


def transient_report(values: dict[str, float]) -> str:
    """The transients each check table's searches took (a Markdown table): the table's total,
    its entries' count and the most one entry took."""
    by_table: dict[str, list[int]] = {}
    for key, count in values.items():
        if key.endswith(TRANSIENTS):
            by_table.setdefault(key[:-len(TRANSIENTS)].rsplit("_", 2)[0], []).append(int(count))
    rows = [f"| {name} | {sum(c)} | {len(c)} | {max(c)} |" for name, c in sorted(by_table.items())]
    return "\n".join(["| check table | transients | entries | most in one entry |", "|---|---:|---:|---:|", *rows, ""])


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
