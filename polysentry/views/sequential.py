"""Characterisation of a positive-edge flip-flop (a Logic of kind "seq" with a Liberty ff group,
e.g. next_state D, clocked_on CLK, clear !RESET_B) into the kit's Liberty form.

The ff group is run as a small state machine over (input levels, IQ). Each transient is a tour:
the events to measure, each from a stated state, joined by the shortest paths of set-up edges
(at the SDC input transition) that the state machine finds; every window's end is checked
against the state machine's output, so a netlist that does not do what the ff group says is
refused. Definitions (energies in pJ; "internal" = supply energy over the event's window, less
the load's 1/2 C V^2 where an output moves, as the kit's Liberty has it):
  rising_edge  CLK rises with D opposite to Q, CLK low before: cell_rise/fall, transitions (non_unate)
  clear        RESET_B falls with Q = 1, CLK low, D high: the moving output's delay and transition
  pin power    an input's own edges that leave Q as it is, 1-D over that pin's slew, the mean of two
               states: CLK with Q = D = 0 and with Q = D = 1; D (Q = 0) and RESET_B (D = 0, Q = 0)
               with CLK low and with CLK high
  Q power      related CLK: the internal energy of a CLK rise that moves Q, less CLK's own rise
               energy at that slew (so CLK's pin power plus Q's gives the whole edge); related
               RESET_B: the clearing edge less RESET_B's own edge energy (only the moving side)
  capacitance  charge into the pin over its ramp at the SDC transition, over V; the mean over the
               pin-power events of that edge
  leakage      supply power in every reachable state (inputs and Q), `when` in the kit's order
               (clear pin, clock, data, outputs); each state is held until the current stops moving
               (gear integration, gmin lowered), then read: a flop's state cannot be set at DC.
Timing checks (setup/hold, recovery/removal) are searched by polysentry.views.checks on the same
state machine and set-up edges.
A monitor output (Logic.monitors) is loaded as Q is; the state machine does not hold its state
(it compares the flop with a second sample), so the tours and leakage states are reached without
an edge that raises it (FlopModel.raises_monitor) and every window's end checks it is low. Its own
arcs and window are polysentry.views.monitor's.
"""
from __future__ import annotations

import dataclasses
from collections import deque
from dataclasses import dataclass

from polysentry.cells.logic import Logic
from polysentry.spec import Corner, Spec
from polysentry.views.liberty import (CLEAR, NON_UNATE, POSITIVE_UNATE, NEGATIVE_UNATE, RISING_EDGE, Arc, Cell,
                                      InputPin, Leakage, OutputPin, Table, evaluate, function_pins, parse_function,
                                      single_pin, when)
from polysentry.views.transient import (LEAKAGE_GMIN, SETTLE_OHMS, START_S, CellSource, Deck, Plan, max_step,
                                        pwl_vector, ramp_of, s)

# A flop's window after an edge: several stages settle, not one (its outputs' R x C is added when
# they move). Checked at every window's end.
SEQ_SETTLE_FIXED_S = 1.5e-9
# Leakage: each state is held this long (stack nodes between two off devices settle through
# leakage alone, in tens of microseconds at tt and longer cold), then its supply current must
# not have moved by more than LEAK_SETTLED since half the hold.
LEAK_HOLD_S = 10e-3
LEAK_SETTLED = 0.01
LEAK_STEPS_PER_HOLD = 50
# Max time step floor: a flop's windows are long next to its edges, and ngspice's error control
# shortens the step at every edge anyway. Against 0.5 ps, a 2 ps floor moved delays by under
# 0.1 ps and transitions by under 0.4 ps (1 ps: 0.1 and 0.3 ps), and runs 1.5x faster than 1 ps.
SEQ_STEP_FLOOR_S = 2e-12


@dataclass(frozen=True)
class State:
    levels: tuple[tuple[str, bool], ...]    # every input, in the Logic's order
    iq: bool | None                         # None until the flop has been cleared or clocked

    def level(self, pin: str) -> bool:
        return dict(self.levels)[pin]


class FlopModel:
    """The ff group as a state machine: IQ takes next_state on the clock's rising edge and is 0
    while clear is true; outputs are functions of IQ and IQ_N."""

    def __init__(self, name: str, logic: Logic):
        ff = logic.ff
        self.inputs = logic.inputs
        self.clock, rising = single_pin(ff.clocked_on, f"{name} clocked_on")
        self.data, plain = single_pin(ff.next_state, f"{name} next_state")
        if not rising or not plain or self.data == self.clock:
            raise ValueError(f"{name}: only a rising-edge flop with next_state an input pin is supported "
                             f"(clocked_on {ff.clocked_on!r}, next_state {ff.next_state!r})")
        self.clear = single_pin(ff.clear, f"{name} clear") if ff.clear else None   # (pin, level that clears)
        others = set(self.inputs) - {self.clock, self.data, *(self.clear[:1] if self.clear else ())}
        if others:
            raise ValueError(f"{name}: inputs {sorted(others)} are neither clock, data nor clear: not supported")
        self.state_names = ff.state
        self.outputs = {out: parse_function(f) for out, f in logic.outputs.items()}
        self.monitors = dict(logic.monitors)
        for out, tree in self.outputs.items():
            if not function_pins(tree) <= set(ff.state):
                raise ValueError(f"{name}: output {out} = {logic.outputs[out]!r} is not a function of {ff.state}")

    def state(self, iq: bool | None, **levels: bool) -> State:
        """Clear inactive, clock and data low, unless given."""
        base = {pin: False for pin in self.inputs}
        if self.clear:
            base[self.clear[0]] = not self.clear[1]
        base.update(levels)
        return State(tuple((pin, bool(base[pin])) for pin in self.inputs), iq)

    def start(self) -> State:
        """The state at t = 0: cleared if the flop can be, so that its state is known."""
        if self.clear:
            return self.state(False, **{self.clear[0]: self.clear[1]})
        return self.state(None)

    def step(self, state: State, pin: str, level: bool) -> State:
        levels = {**dict(state.levels), pin: level}
        iq = state.iq
        if self.clear and levels[self.clear[0]] == self.clear[1]:
            iq = False
        elif pin == self.clock and level and not state.level(pin):
            iq = levels[self.data]
        return State(tuple(levels.items()), iq)

    def raises_monitor(self, state: State, pin: str, level: bool) -> bool:
        """Whether the edge raises a monitor output. The tours never take such an edge: the state
        machine does not hold the monitor's state, and a monitor that moved would be in Q's
        figures. A shadow fires when the clock falls with the data unlike IQ (the shadow took it
        while the clock was high) and the clear inactive; a canary only for a data edge within its
        delay of the clock's rise, and set-up edges are whole windows apart."""
        if "shadow" not in self.monitors.values() or pin != self.clock or level or not state.level(pin):
            return False
        return not self.cleared(state) and state.level(self.data) != state.iq

    def cleared(self, state: State) -> bool:
        return bool(self.clear) and state.level(self.clear[0]) == self.clear[1]

    def output(self, state: State, out: str) -> bool | None:
        if state.iq is None:
            return None
        return evaluate(self.outputs[out], dict(zip(self.state_names, (state.iq, not state.iq))))

    def path(self, start: State, target: State) -> list[tuple[str, bool]]:
        """The shortest list of single-input edges from start to target."""
        came: dict[State, tuple[State, tuple[str, bool]] | None] = {start: None}
        todo = deque([start])
        while todo:
            here = todo.popleft()
            if here == target:
                edges = []
                while came[here] is not None:
                    here, edge = came[here]
                    edges.append(edge)
                return edges[::-1]
            for pin in self.inputs:
                if self.raises_monitor(here, pin, not here.level(pin)):
                    continue
                there = self.step(here, pin, not here.level(pin))
                if there not in came:
                    came[there] = (here, (pin, not here.level(pin)))
                    todo.append(there)
        raise ValueError(f"state {target} cannot be reached from {start}")

    def reachable(self) -> list[State]:
        """Every state with a known IQ that edges can reach, in `when` order (False before True)."""
        found = {self.start()}
        todo = deque(found)
        while todo:
            here = todo.popleft()
            for pin in self.inputs:
                if self.raises_monitor(here, pin, not here.level(pin)):
                    continue
                there = self.step(here, pin, not here.level(pin))
                if there not in found:
                    found.add(there)
                    todo.append(there)
        order = self.when_pins()
        return sorted((st for st in found if st.iq is not None),
                      key=lambda st: [self.when_values(st)[p] for p in order])

    def when_pins(self) -> list[str]:
        """The kit's order: clear pin, clock, data, then the outputs."""
        return [*(self.clear[:1] if self.clear else ()), self.clock, self.data, *self.outputs]

    def when_values(self, state: State) -> dict[str, bool]:
        values = {**dict(state.levels), **{out: self.output(state, out) for out in self.outputs}}
        return {pin: values[pin] for pin in self.when_pins()}


@dataclass(frozen=True)
class Measured:
    """An edge to measure: `pin` goes to `level` from state `before`."""
    tag: str
    before: State
    pin: str
    level: bool


@dataclass(frozen=True)
class Timed:
    """An edge placed in time, with the window it owns (until the next edge) and its states."""
    pin: str
    level: bool
    start: float
    ramp: float
    stop: float
    before: State
    after: State
    tag: str = ""           # measured when not empty


def tour(model: FlopModel, items: list[Measured], ramp: float, setup_ramp: float) -> list[tuple[str, bool, float, str]]:
    """(pin, level, ramp, tag) edges from the start state through every measured edge (at `ramp`),
    nearest first, joined by set-up edges (at `setup_ramp`)."""
    state, remaining, edges = model.start(), list(items), []
    while remaining:
        item = min(remaining, key=lambda it: len(model.path(state, it.before)))
        for pin, level in model.path(state, item.before):
            edges.append((pin, level, setup_ramp, ""))
            state = model.step(state, pin, level)
        edges.append((item.pin, item.level, ramp, item.tag))
        state = model.step(state, item.pin, item.level)
        remaining.remove(item)
    return edges


def schedule(model: FlopModel, edges: list[tuple[str, bool, float, str]], load_f: float,
             settle: float = SEQ_SETTLE_FIXED_S) -> list[Timed]:
    """One edge after another, each window long enough for the flop (and a moving output) to settle."""
    state, t, timed = model.start(), START_S, []
    for pin, level, ramp, tag in edges:
        after = model.step(state, pin, level)
        moves = any(model.output(state, o) != model.output(after, o) for o in model.outputs)
        stop = t + ramp + settle + (SETTLE_OHMS * load_f if moves else 0.0)
        timed.append(Timed(pin, level, t, ramp, stop, state, after, tag))
        state, t = after, stop
    return timed


def _edge(rises: bool) -> str:
    return "rise" if rises else "fall"


def transient(deck: Deck, model: FlopModel, name: str, timed: list[Timed], load_f: float, step: float,
              hold: float = 0.0, raised: list[bool] | None = None) -> float:
    """One transient of timed edges from the start state: sources, load, and for each window its
    settled outputs and, for a measured edge, supply and pin charge and each moving output's delay
    and transition. A monitor output must be low at every window's end, unless `raised` says it is
    high there (the tours never raise it; polysentry.views.monitor does). The last state is held
    `hold` longer and checked again at the end, which is returned. The caller ends it with
    "destroy all" once it has measured what else it needs."""
    start = model.start()
    end = (timed[-1].stop if timed else START_S) + hold
    for pin in model.inputs:
        points = [(0.0, start.level(pin) * deck.v)]
        for ev in (e for e in timed if e.pin == pin):
            points += [(ev.start, (not ev.level) * deck.v), (ev.start + ev.ramp, ev.level * deck.v)]
        deck.add(f"alter @v_{pin.lower()}[pwl] = {pwl_vector(points)}")
    for out in (*model.outputs, *model.monitors):      # a monitor is loaded as Q is
        deck.add(f"alter c_{out.lower()} {s(load_f)}")
    deck.add(f"tran {s(step)} {s(end + step)} 0 {s(step)}")
    final = timed[-1].after if timed else start
    for out in model.outputs:
        for k, ev in enumerate(timed):
            deck.settled(f"{name}_{k}_{out.lower()}_v", out, ev.stop, model.output(ev.after, out))
        if hold:
            deck.settled(f"{name}_end_{out.lower()}_v", out, end, model.output(final, out))
    for monitor in model.monitors:
        for k, ev in enumerate(timed):
            deck.settled(f"{name}_{k}_{monitor.lower()}_v", monitor, ev.stop, bool(raised and raised[k]))
    for ev in (e for e in timed if e.tag):
        deck.supply_charge(ev.tag, ev.start, ev.stop)
        deck.pin_charge(f"{ev.tag}_c", ev.pin, ev.start, ev.start + ev.ramp)
        for out in model.outputs:
            before, after = model.output(ev.before, out), model.output(ev.after, out)
            if before != after:
                deck.delay(f"{ev.tag}_{out.lower()}_d", ev.pin, out, _edge(ev.level), _edge(after), ev.start)
                deck.transition(f"{ev.tag}_{out.lower()}_t", out, _edge(after), ev.start)
    return end


def _grid_edges(model: FlopModel) -> list[Measured]:
    """The arcs: clock rises moving IQ up and down, and (with a clear) the clearing edge from IQ = 1."""
    clock, data = model.clock, model.data
    items = [Measured("rise", model.state(False, **{data: True}), clock, True),
             Measured("fall", model.state(True), clock, True)]
    if model.clear:
        pin, level = model.clear
        items.append(Measured("clear", model.state(True, **{data: True}), pin, level))
    return items


def _pin_edges(model: FlopModel) -> dict[tuple[str, bool], list[Measured]]:
    """Each input's own edges that leave IQ as it is, in the two states their power is the mean of."""
    clock, data = model.clock, model.data
    found: dict[tuple[str, bool], list[Measured]] = {}

    def add(pin: str, level: bool, variants: list[State]) -> None:
        found[(pin, level)] = [Measured(f"{pin.lower()}_{_edge(level)}{k}", st, pin, level)
                               for k, st in enumerate(variants)]

    for level in (True, False):
        add(clock, level, [model.state(False, **{clock: not level}),
                           model.state(True, **{clock: not level, data: True})])
        add(data, level, [model.state(False, **{data: not level, clock: c}) for c in (False, True)])
        if model.clear:
            pin = model.clear[0]
            add(pin, level, [model.state(False, **{pin: not level, clock: c}) for c in (False, True)])
    return found


def plan(cell: CellSource, corner: Corner, spec: Spec) -> Plan:
    """One ngspice process per slew row of the arc grid, one for the pins' own edges at every
    slew and at the SDC transition, one for leakage."""
    model = FlopModel(cell.name, cell.logic)
    ch, sdc = spec.characterization, spec.sdc
    setup_ramp = ramp_of(sdc["input_transition"], spec)
    prefix = f"{cell.name}_{corner.name}"

    def run(deck: Deck, name: str, items: list[Measured], slew: float, load_f: float) -> None:
        ramp = ramp_of(slew, spec)
        tagged = [dataclasses.replace(m, tag=f"{name}_{m.tag}") for m in items]
        transient(deck, model, name, schedule(model, tour(model, tagged, ramp, setup_ramp), load_f), load_f,
                  max_step(ramp, load_f, SEQ_STEP_FLOOR_S))
        deck.add("destroy all")

    decks = []
    for i, slew in enumerate(ch["input_slews"]):
        decks.append(Deck(f"{prefix}_row{i}", corner, spec, cell.logic.power_pins))
        for j, load in enumerate(ch["loads"]):
            run(decks[-1], f"g{i}_{j}", _grid_edges(model), slew, load * 1e-12)
    pins = Deck(f"{prefix}_pins", corner, spec, cell.logic.power_pins)
    pin_slews = {f"p{i}": slew for i, slew in enumerate(ch["input_slews"])} | {"pref": sdc["input_transition"]}
    for name, slew in pin_slews.items():
        run(pins, name, [m for ms in _pin_edges(model).values() for m in ms], slew, sdc["output_load"] * 1e-12)
    leak = Deck(f"{prefix}_leakage", corner, spec, cell.logic.power_pins)
    states = model.reachable()
    _leakage(leak, model, states, setup_ramp, sdc["output_load"] * 1e-12)
    return Plan([*decks, pins, leak], lambda values: _assemble(cell, corner, spec, model, states, pins, values))


def _leakage(deck: Deck, model: FlopModel, states: list[State], setup_ramp: float, load_f: float) -> None:
    """A transient per state: the state reached from the start, held LEAK_HOLD_S, its supply current
    read at half and at the end of the hold. (Each from t = 0: ngspice's .meas places `at` in
    single precision, too coarse to tell a nanosecond window apart a few milliseconds in.)"""
    deck.add(f"option method=gear gmin={LEAKAGE_GMIN:g}")
    for k, target in enumerate(states):
        edges = [(pin, level, setup_ramp, "") for pin, level in model.path(model.start(), target)]
        end = transient(deck, model, f"leak{k}", schedule(model, edges, load_f), load_f,
                        LEAK_HOLD_S / LEAK_STEPS_PER_HOLD, LEAK_HOLD_S)
        for at, name in ((end - LEAK_HOLD_S / 2, f"leak{k}_mid"), (end, f"leak{k}")):
            for supply in deck.supplies:
                deck.meas(f"{name}_i{supply.lower()}", f"find i(v_{supply.lower()}) at={s(at)}")
        deck.add("destroy all")


def _assemble(cell: CellSource, corner: Corner, spec: Spec, model: FlopModel, states: list[State], pins: Deck,
              values: dict[str, float]) -> Cell:
    v = corner.voltage
    ch = spec.characterization
    slews, loads = tuple(ch["input_slews"]), tuple(ch["loads"])
    energy = pins.energy_pj           # every deck has the same supplies
    own_edges = {key: [m.tag for m in ms] for key, ms in _pin_edges(model).items()}

    def own(run: str, pin: str, level: bool) -> float:
        """The mean internal energy of the pin's own edges in one pin run."""
        tags = own_edges[(pin, level)]
        return sum(energy(values, f"{run}_{t}") for t in tags) / len(tags)

    def pin_table(pin: str, level: bool) -> Table:
        return Table(slews, (), tuple((own(f"p{i}", pin, level),) for i in range(len(slews))))

    def capacitance(pin: str, level: bool) -> float:
        tags = own_edges[(pin, level)]
        charge = sum(values[f"pref_{t}_c"] for t in tags) / len(tags)
        return (-charge if level else charge) / v * 1e12     # the source delivers (negative) while rising

    inputs = [InputPin(pin, capacitance(pin, True), capacitance(pin, False), clock=pin == model.clock,
                       rise_power=pin_table(pin, True), fall_power=pin_table(pin, False)) for pin in cell.logic.inputs]

    def grid(value) -> Table:
        return Table(slews, loads, tuple(tuple(value(i, j, load) for j, load in enumerate(loads))
                                         for i in range(len(slews))))

    def arc_tables(kind: str, out: str, own_pin: str, own_level: bool) -> tuple[Table, Table, Table]:
        """Delay, transition and internal energy of the output over the grid for one measured edge;
        the energy leaves out the load's 1/2 C V^2 and the related pin's own edge."""
        o = out.lower()
        return (grid(lambda i, j, load: values[f"g{i}_{j}_{kind}_{o}_d"] * 1e9),
                grid(lambda i, j, load: values[f"g{i}_{j}_{kind}_{o}_t"] * 1e9),
                grid(lambda i, j, load: energy(values, f"g{i}_{j}_{kind}") - 0.5 * load * v * v
                     - own(f"p{i}", own_pin, own_level)))

    outputs = []
    for out in model.outputs:
        rises = {m.tag: model.output(model.step(m.before, m.pin, m.level), out) for m in _grid_edges(model)}
        up, down = ("rise", "fall") if rises["rise"] else ("fall", "rise")
        (d_up, t_up, e_up), (d_down, t_down, e_down) = (arc_tables(k, out, model.clock, True) for k in (up, down))
        arcs = [Arc(model.clock, NON_UNATE, d_up, d_down, t_up, t_down, e_up, e_down, RISING_EDGE)]
        if model.clear:
            pin, level = model.clear
            d, t, e = arc_tables("clear", out, pin, level)
            sense = POSITIVE_UNATE if rises["clear"] == level else NEGATIVE_UNATE
            one_sided = (d, None, t, None, e, None) if rises["clear"] else (None, d, None, t, None, e)
            arcs.append(Arc(pin, sense, *one_sided, CLEAR))
        outputs.append(OutputPin(out, cell.logic.outputs[out], tuple(arcs)))

    leakage = []
    for k, state in enumerate(states):
        readings = [-sum(volts * values[f"{name}_i{p.lower()}"] for p, volts in pins.supplies.items()) * 1e9
                    for name in (f"leak{k}_mid", f"leak{k}")]
        condition = when(model.when_values(state))
        if abs(readings[1] - readings[0]) > LEAK_SETTLED * abs(readings[1]):
            raise RuntimeError(f"{cell.name} {corner.name}: leakage in state {condition} moved from"
                               f" {readings[0]:.4g} to {readings[1]:.4g} nW over the last half of its"
                               f" {LEAK_HOLD_S:g} s hold: raise LEAK_HOLD_S")
        leakage.append(Leakage(condition, readings[1]))
    return Cell(cell.name, cell.area, cell.logic.power_pins, tuple(inputs), tuple(outputs), tuple(leakage),
                ff=cell.logic.ff)
