"""Characterisation of a flop's monitor output (Logic.monitors: a shadow latch's ERR, a canary's
WARN) beside its ff group, which polysentry.views.sequential and checks characterise as for any
flop (the monitor loaded as Q is, never raised by their tours).

The monitor is 0 while the clock is high and while the clear is active, and valid from the
clock's fall to its next rise. It is armed by a data edge at MONITOR_ARM_S from a clock rise
(50 % to 50 %, the set-up edges at the SDC transition): the shadow then holds a value Q does
not, or Q one the canary does not. Its arcs, in the kit's form over the slew x load grid, one
transient per grid point (arm, fire, reset, arm again, clear):
  falling_edge  the clock falls after an arm, the monitor rises: cell_rise, rise_transition
  rising_edge   the clock rises, the monitor falls: cell_fall, fall_transition
  clear         the clear falls with the monitor high and the clock low: cell_fall, fall_transition
                (positive_unate)
Its window, at the SDC transition on the clock and the data and the SDC period (50 % duty): the
data edge's offsets u from the clock rise's 50 % point for which the monitor fires, i.e. is
above half the supply just before the next clock rise starts. Each of its two ends, for a rising
and a falling data edge, is one search (checks.find_limit, pass = fires) from the arm offset,
which must fire, outward by half a period, to the checks' resolution. The cell states them,
inward by the spec's [characterization.monitor] margin (outward for a canary's quiet), as
cell-level float attributes in ns (h = half the period, lo < u < hi the window):
  shadow  ps_window_open_E = lo + margin        (after the clock's rise)
          ps_window_close_E = h - hi + margin   (before the clock's fall)
  canary  ps_guard_open_E = -lo - margin        (before the clock's rise)
          ps_guard_close_E = -hi + margin       (before the clock's rise)
          ps_guard_quiet_E = -lo + margin       (no data edge earlier than this fires)
with E rise or fall, the data edge's direction.
"""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass
from pathlib import Path

from polysentry.signoff.spice import run_ngspice
from polysentry.spec import Corner, Spec
from polysentry.views.checks import LEAD_S, SETUP_SETTLE_S, TRANSIENTS, CheckError, Settings, find_limit
from polysentry.views.liberty import CLEAR, FALLING_EDGE, NON_UNATE, POSITIVE_UNATE, RISING_EDGE, Arc, Cell, OutputPin, Table
from polysentry.views.sequential import (SEQ_SETTLE_FIXED_S, SEQ_STEP_FLOOR_S, FlopModel, Timed, schedule,
                                         transient)
from polysentry.views.transient import SETTLE_OHMS, START_S, CellSource, Deck, Plan, max_step, pwl_vector, ramp_of, s

# The arming data edge's offset from the clock rise (s): a shadow's inside the window at the SDC
# period at every corner, past the flop's hold (edff_r's extraction at ss: a falling D's window
# ends 0.43 ns after the rise, the shadow's own path being slow there); a canary's before the
# rise, inside its guard band at every corner.
MONITOR_ARM_S = {"shadow": 0.25e-9, "canary": -0.15e-9}
ARM = "arm"
# A monitor is driven by two pfets in series (a nor2 on the clock): at ss its rise on the largest
# load took more than SETTLE_OHMS x C to come within SETTLED of the rail.
MONITOR_SETTLE_OHMS = 2 * SETTLE_OHMS
# Where a window search reads the monitor: this long before the next clock rise starts.
READ_BEFORE_S = 10e-12


def the_monitor(model: FlopModel) -> tuple[str, str]:
    """The flop's one monitor output and its kind."""
    if len(model.monitors) != 1:
        raise ValueError(f"monitor outputs {model.monitors}: the characterizer takes one")
    [(pin, kind)] = model.monitors.items()
    return pin, kind


def arc_tour(model: FlopModel, ramp: float, setup_ramp: float, load_f: float) -> tuple[list[Timed], list[bool]]:
    """The edges of one arc transient, the measured ones (at `ramp`) tagged fire, reset and clear,
    and the monitor's level at the end of each edge's window."""
    _, kind = the_monitor(model)
    clock, data = model.clock, model.data
    steps: list = [ARM, (clock, False, ramp, "fire"), (clock, True, ramp, "reset")]
    if model.clear:
        pin, active = model.clear
        steps = [(pin, not active, setup_ramp, ""), *steps,
                 (clock, False, setup_ramp, ""), ARM, (clock, False, setup_ramp, ""), (pin, active, ramp, "clear")]
    else:
        steps = [(clock, True, setup_ramp, ""), (clock, False, setup_ramp, ""), *steps]
    state, t, timed, high = model.start(), START_S, [], []
    armed = monitor_high = False
    for step in steps:
        if step == ARM:     # a clock rise and a data edge, their 50 % points MONITOR_ARM_S apart
            offset = MONITOR_ARM_S[kind]
            edges = sorted([(clock, True, setup_ramp, "", t + max(0.0, -offset)),
                            (data, not state.level(data), setup_ramp, "", t + max(0.0, offset))], key=lambda e: e[4])
        else:
            edges = [(*step, t)]
        for k, (pin, level, r, tag, start) in enumerate(edges):
            after = model.step(state, pin, level)
            was_high = monitor_high
            if pin == clock and not level and armed:
                monitor_high, armed = True, False
            elif pin == clock and level or model.cleared(after):
                monitor_high = False
            if k + 1 < len(edges):      # the arm's first edge: its window ends at the second's start
                stop = edges[k + 1][4]
            else:       # an arm flips the comparator's gates on Q: a kick Q's driver restores through the load
                moves = step == ARM or was_high != monitor_high or any(
                    model.output(state, o) != model.output(after, o) for o in model.outputs)
                stop = start + r + SEQ_SETTLE_FIXED_S + (MONITOR_SETTLE_OHMS * load_f if moves else 0.0)
            timed.append(Timed(pin, level, start, r, stop, state, after, tag))
            high.append(monitor_high)
            state, t = after, stop
        armed = armed or step == ARM
    return timed, high


def plan_arcs(cell: CellSource, corner: Corner, spec: Spec, model: FlopModel) -> list[Deck]:
    """One ngspice process per slew row of the grid, a transient per load."""
    monitor, _ = the_monitor(model)
    ch = spec.characterization
    setup_ramp = ramp_of(spec.sdc["input_transition"], spec)
    decks = []
    for i, slew in enumerate(ch["input_slews"]):
        deck = Deck(f"{cell.name}_{corner.name}_monitor{i}", corner, spec, cell.logic.power_pins)
        ramp = ramp_of(slew, spec)
        for j, load in enumerate(ch["loads"]):
            name = f"m{i}_{j}"
            timed, high = arc_tour(model, ramp, setup_ramp, load * 1e-12)
            untagged = [dataclasses.replace(ev, tag="") for ev in timed]   # measured below, without power
            transient(deck, model, name, untagged, load * 1e-12, max_step(ramp, load * 1e-12, SEQ_STEP_FLOOR_S),
                      raised=high)
            for ev, level in zip(timed, high):
                if ev.tag:
                    out_edge = "rise" if level else "fall"
                    deck.delay(f"{name}_{ev.tag}_d", ev.pin, monitor, "rise" if ev.level else "fall", out_edge,
                               ev.start)
                    deck.transition(f"{name}_{ev.tag}_t", monitor, out_edge, ev.start)
            deck.add("destroy all")
        decks.append(deck)
    return decks


def monitor_pin(model: FlopModel, spec: Spec, values: dict[str, float]) -> OutputPin:
    """The monitor's output pin (no function): its three arcs' delay and transition tables."""
    monitor, _ = the_monitor(model)
    ch = spec.characterization
    slews, loads = tuple(ch["input_slews"]), tuple(ch["loads"])

    def grid(key: str) -> Table:
        return Table(slews, loads, tuple(tuple(values[f"m{i}_{j}_{key}"] * 1e9 for j in range(len(loads)))
                                         for i in range(len(slews))))

    arcs = [Arc(model.clock, NON_UNATE, grid("fire_d"), None, grid("fire_t"), None, None, None, FALLING_EDGE),
            Arc(model.clock, NON_UNATE, None, grid("reset_d"), None, grid("reset_t"), None, None, RISING_EDGE)]
    if model.clear:
        arcs.append(Arc(model.clear[0], POSITIVE_UNATE, None, grid("clear_d"), None, grid("clear_t"), None, None,
                        CLEAR))
    return OutputPin(monitor, "", tuple(arcs))


@dataclass(frozen=True)
class WindowEdge:
    """One end of the monitor's window for one data edge: a characterizer job whose run() gives
    {name: the end's offset u in s, name + TRANSIENTS: its count}."""
    name: str
    model: FlopModel
    level: bool             # the data edge rises
    side: int               # -1: the window's earlier end (lo), +1: its later end (hi)
    ramp: float             # s, 0-100 %: the SDC transition's
    period: float           # s
    load_f: float
    settings: Settings
    spec: Spec

    def _deck(self, cell: CellSource, corner: Corner, offset: float) -> Deck:
        """From the start state to the data equal to Q with the clock low, then a clock cycle with
        the data edge at `offset` from its rise, up to the next rise; the monitor read before it."""
        model = self.model
        monitor, _ = the_monitor(model)
        data, clock = model.data, model.clock
        before = model.state(not self.level, **{data: not self.level})
        preamble = schedule(model, [(p, lv, self.ramp, "") for p, lv in model.path(model.start(), before)],
                            self.load_f, SETUP_SETTLE_S)
        ready = (preamble[-1].stop if preamble else 0.0) + LEAD_S
        rise = ready + self.ramp / 2 + max(0.0, -offset)         # the clock rise's 50 % point
        edges = {clock: [(rise, True), (rise + self.period / 2, False), (rise + self.period, True)],
                 data: [(rise + offset, self.level)]}
        deck = Deck(self.name, corner, self.spec, cell.logic.power_pins)
        for pin in model.inputs:
            points = [(0.0, model.start().level(pin) * deck.v)]
            for ev in (e for e in preamble if e.pin == pin):
                points += [(ev.start, (not ev.level) * deck.v), (ev.start + ev.ramp, ev.level * deck.v)]
            for at, level in edges.get(pin, []):
                points += [(at - self.ramp / 2, (not level) * deck.v), (at + self.ramp / 2, level * deck.v)]
            deck.add(f"alter @v_{pin.lower()}[pwl] = {pwl_vector(points)}")
        for out in (*model.outputs, monitor):
            deck.add(f"alter c_{out.lower()} {s(self.load_f)}")
        read = rise + self.period - self.ramp / 2 - READ_BEFORE_S
        step = max_step(self.ramp, self.load_f, SEQ_STEP_FLOOR_S)
        deck.add(f"tran {s(step)} {s(read + step)} 0 {s(step)}")
        deck.meas("monitor", f"find v(n_{monitor.lower()}) at={s(read)}")
        return deck

    def run(self, cell: CellSource, corner: Corner, folder: Path) -> dict[str, float]:
        _, kind = the_monitor(self.model)
        middle = MONITOR_ARM_S[kind] * 1e9      # ns; fires, so the search's passing end

        def figure(x: float) -> float | None:
            """Fires (passes, -1) or not (fails, no figure): a step, so the search bisects."""
            deck = self._deck(cell, corner, (x if self.side < 0 else -x) * 1e-9)
            volts = run_ngspice(deck.text(cell, corner), folder, deck.names)["monitor"]
            return -1.0 if volts > corner.voltage / 2 else None

        half = self.period / 2 * 1e9
        near, far = (middle - half, middle) if self.side < 0 else (-middle - half, -middle)
        try:
            x, count = find_limit(figure, near, far, self.settings.resolution, self.settings.steps)
        except CheckError as err:
            raise CheckError(f"{cell.name} {corner.name} {self.name}: {err}") from None
        return {self.name: (x if self.side < 0 else -x) * 1e-9, self.name + TRANSIENTS: count}


def window_edges(cell: CellSource, corner: Corner, spec: Spec, model: FlopModel) -> list[WindowEdge]:
    """Both ends of the window for a rising and a falling data edge, one job each."""
    return [WindowEdge(f"{cell.name}_{corner.name}_window_{'rise' if level else 'fall'}_{'lo' if side < 0 else 'hi'}",
                       model, level, side, ramp_of(spec.sdc["input_transition"], spec), spec.sdc["period"] * 1e-9,
                       spec.sdc["output_load"] * 1e-12, Settings.of(spec), spec)
            for level in (True, False) for side in (-1, 1)]


def margin(spec: Spec) -> float:
    """The spec's [characterization.monitor] margin, ns."""
    raw = spec.characterization.get("monitor")
    if not isinstance(raw, dict) or set(raw) != {"margin"} or not raw["margin"] >= 0:
        raise ValueError("spec [characterization.monitor] must set exactly margin, a length >= 0 (ns)")
    return raw["margin"]


def stated(kind: str, edge: str, lo: float, hi: float, half_period: float, margin_ns: float) -> dict[str, float]:
    """The window's attributes for one data edge (`edge` rise or fall), from its found ends (ns)."""
    if kind == "shadow":
        return {f"ps_window_open_{edge}": lo + margin_ns, f"ps_window_close_{edge}": half_period - hi + margin_ns}
    return {f"ps_guard_open_{edge}": -lo - margin_ns, f"ps_guard_close_{edge}": -hi + margin_ns,
            f"ps_guard_quiet_{edge}": -lo + margin_ns}


def with_monitor(plan: Plan, cell: CellSource, corner: Corner, spec: Spec) -> Plan:
    """A flop's plan with its monitor's arc decks and window searches added, and their results:
    the monitor's output pin and the window's attributes."""
    model = FlopModel(cell.name, cell.logic)
    if not model.monitors:
        return plan
    _, kind = the_monitor(model)
    margin_ns = margin(spec)
    edges = window_edges(cell, corner, spec, model)
    arcs = plan_arcs(cell, corner, spec, model)

    def assemble(values: dict[str, float]) -> Cell:
        flop = plan.assemble(values)
        attributes: dict[str, float] = {}
        for level in (True, False):
            lo, hi = (values[e.name] * 1e9 for e in edges if e.level == level)
            attributes |= stated(kind, "rise" if level else "fall", lo, hi, spec.sdc["period"] / 2, margin_ns)
        return dataclasses.replace(flop, outputs=(*flop.outputs, monitor_pin(model, spec, values)),
                                   attributes=attributes)

    return Plan([*plan.decks, *arcs], assemble, [*plan.searches, *edges])
