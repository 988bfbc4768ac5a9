"""Verilog views of the library's cells, written from a Liberty file.

The model (poly_sentry.v): one module per cell, function as a continuous assignment, and a
specify block whose (rise, fall) delays are the Liberty's tables at the SDC's input transition
and output load. A flop's state comes from its Liberty ff group: an always block captures
next_state on the clock edge and clears at once while clear is true; its arcs are edge-sensitive
paths, (posedge CLK => (Q +: D)) and, for a one-sided clear arc, one delay
(negedge RESET_B => (Q +: RESET_B)) = (fall), as the kit's models write them. A combinational path
has no polarity operator ((A => Y), not (A -=> Y)): Yosys's plain read_verilog takes the `-=` of
`-=>` for a SystemVerilog operator and stops, and polarity does not change what a simulator does
(IEEE 1364-2005 14.2.7).

A flop's monitor output (an output without a Liberty function; its kind, Logic.monitors, is given
beside the Liberty) compares the flop's state with a second one, while the clock is low and the
clear released: ERR = ~CLK & RESET_B & (IQ ^ shadow). The shadow is a latch open while the clock
is high and cleared with the flop; the canary a second flop on a copy of the data late by the
Liberty's guard band (ps_guard_open_rise for a rising data edge, ps_guard_open_fall for a falling
one), so that it takes the data's value from that long before the clock's edge (a continuous
assignment's delay: a data pulse narrower than the band, a glitch, does not reach it).
Its arcs are edge-sensitive paths with one delay each, as one-sided arcs: falling_edge
(negedge CLK => (ERR +: D)) = (rise), rising_edge (posedge CLK => (ERR +: D)) = (fall), and the clear.

A flop's timing checks come from its Liberty constraints at the same input transition:
setup_rising with hold_rising are a $setuphold for each edge of the data pin (rise_constraint the
rising edge), recovery_rising with removal_rising a $recrem of the clear's release, and each side
of a min_pulse_width a $width (rise_constraint the high pulse), and a hold without a setup (the
shadow latch's hold_falling, after the clock's falling edge) a $hold. Every check but those of the
clear pin itself is made only while the clear is released. A failed check toggles `notifier`, and
the state is unknown until the next capture or clear (a check on the clock's falling edge makes
the shadow latch unknown instead, until it next opens or clears). A negative limit (the Liberty's hold and
recovery may be) is written as 0: honouring it needs delayed signals, or the model would take the
new value of a data edge in the last |hold| before the clock where the cell keeps the old one; at
0 the window reaches the clock edge and such an edge makes the state unknown instead. A pair
whose sum is not above 0 has no window and is refused. The same checks are written twice, from
the same numbers: as specify timing checks, and as always blocks with IEEE 1364-2005 15.2's
windows for simulators that do not run those (Icarus parses them and warns it does not). The
file selects the always blocks under Icarus, or wherever POLY_SENTRY_BEHAVIORAL_CHECKS is defined,
and the specify checks otherwise, never both; synthesis (SYNTHESIS) sees neither.

The blackbox file (poly_sentry__blackbox.v): each cell's ports and their directions only, as the
kit ships sky130_fd_sc_hd__blackbox.v beside its models.

Power pins are ports only with USE_POWER_PINS (as in the kit's models); without it they are
supplies. With them, a powered-down or unbiased cell drives X.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from types import MappingProxyType
from typing import Mapping

from polysentry.views import write_atomic
from polysentry.cells.logic import MONITORS, FlipFlop
from polysentry.views.liberty import (CLEAR, COMBINATIONAL, FALLING_EDGE, NEGATIVE_UNATE, POSITIVE_UNATE, RISING_EDGE,
                                      Cell, Library, function_pins, parse_function, single_pin)

# Delays and limits are written to 1 fs so that the file's figures equal the Liberty's
# interpolated values to well under the 0.5 ps the committed-vs-regenerated check allows.
TIMESCALE = "`timescale 1ns / 1fs"
DECIMALS = 6
SUPPLY_NET = {"VPWR": "supply1", "VPB": "supply1", "VGND": "supply0", "VNB": "supply0"}
POWER_GOOD = {"VPWR": "1'b1", "VPB": "1'b1", "VGND": "1'b0", "VNB": "1'b0"}
POLARITY = {NEGATIVE_UNATE: "-", POSITIVE_UNATE: "+"}   # of an edge-sensitive path's data source
BEHAVIORAL = "POLY_SENTRY_BEHAVIORAL_CHECKS"
SETUPHOLD, HOLD, RECREM, WIDTH = "$setuphold", "$hold", "$recrem", "$width"
MIN_PULSE_WIDTH = "min_pulse_width"
# The Liberty's kinds of window check: kind -> (task, side of the clock edge the limit holds).
WINDOW_KINDS = {"setup": (SETUPHOLD, "before"), "hold": (SETUPHOLD, "after"),
                "recovery": (RECREM, "before"), "removal": (RECREM, "after")}
CLOCK_EDGES = {"rising": "posedge", "falling": "negedge"}     # the suffix of a window kind's timing_type
# A constraint table's side: the checked pin's edge (of a $width, the edge that starts the pulse).
PIN_EDGES = {"rise_constraint": "posedge", "fall_constraint": "negedge"}
OPPOSITE = {"posedge": "negedge", "negedge": "posedge"}
RELEASED = "released"       # the wire that is 1 while a flop's clear is certainly released
CLOCK_ARCS = {RISING_EDGE: "posedge", FALLING_EDGE: "negedge"}   # an output's arc from a clock edge
SHADOW, CANARY = MONITORS
NOTIFIER = "notifier"                       # toggled by a failed check of the flop's state
SHADOW_NOTIFIER = f"{SHADOW}_notifier"      # of the shadow latch's (its hold after the clock falls)
NO_MONITORS: Mapping = MappingProxyType({})   # a cell's, or a library's, when none is given
CANARY_DATA = f"{CANARY}_data"              # the data as the canary takes it
# The canary's guard band: how late it takes a rising and a falling data edge, ns.
GUARD = {"rise": "ps_guard_open_rise", "fall": "ps_guard_open_fall"}
NEVER = "-1.0e30"           # the time of an edge that has not come yet, ns


def verilog_expression(tree: tuple) -> str:
    """A parsed Liberty function as a fully parenthesised Verilog expression."""
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "const":
        return "1'b1" if tree[1] else "1'b0"
    if kind == "!":
        return f"~{verilog_expression(tree[1])}"
    return f"({verilog_expression(tree[1])} {kind} {verilog_expression(tree[2])})"


def _edge(rising: bool) -> str:
    return "posedge" if rising else "negedge"


def path_source(cell: Cell, related_pin: str, timing_type: str) -> str:
    """The source of an arc's specify path: the pin ("A"), or the pin's edge ("posedge CLK",
    "negedge RESET_B") for an edge-sensitive one."""
    if timing_type == COMBINATIONAL:
        return related_pin
    if timing_type in CLOCK_ARCS:
        return f"{CLOCK_ARCS[timing_type]} {related_pin}"
    if timing_type == CLEAR:
        return f"{_edge(single_pin(cell.ff.clear, f'{cell.name} clear')[1])} {related_pin}"
    raise ValueError(f"{cell.name} {related_pin}: no Verilog path for timing_type {timing_type!r}")


def path_delays(cell: Cell, slew: float, load: float) -> list[tuple[str, str, str, float | None, float | None]]:
    """(path source, output, timing_sense, rise ns, fall ns) of each arc, read off the Liberty
    tables; a side the arc does not have (a clear arc never rises) is None."""
    return [(path_source(cell, arc.related_pin, arc.timing_type), out.name, arc.timing_sense,
             *(None if t is None else t.at(slew, load) for t in (arc.cell_rise, arc.cell_fall)))
            for out in cell.outputs for arc in out.arcs]


def _level(pin: str, high: bool) -> str:
    """The expression that is 1 while `pin` is at the level."""
    return pin if high else f"~{pin}"


def _register_lines(cell: Cell, state: str, data: str) -> list[str]:
    """A register of the flop's kind: takes `data` (an expression) on the clock edge, clears while
    clear is true."""
    ff = cell.ff
    clock, clock_high = single_pin(ff.clocked_on, f"{cell.name} clocked_on")
    events = [f"{_edge(clock_high)} {clock}"]
    if ff.clear:
        pin, high = single_pin(ff.clear, f"{cell.name} clear")
        events.append(f"{_edge(high)} {pin}")
    return [f"    reg {state};", f"    always @({' or '.join(events)})", *_cleared(ff, state, f"{state} <= {data};")]


def _cleared(ff: FlipFlop, state: str, statement: str) -> list[str]:
    """An always block's body: `statement`, or 0 into `state` while the flop's clear is true."""
    if not ff.clear:
        return [f"        {statement}"]
    clear = verilog_expression(parse_function(ff.clear))
    return [f"        if ({clear}) {state} <= 1'b0;", f"        else {statement}"]


def _state_lines(cell: Cell) -> list[str]:
    """The flop's state register, and its inverse where an output uses it."""
    iq, iq_n = cell.ff.state
    used = set().union(*(function_pins(parse_function(out.function)) for out in cell.outputs if out.function))
    inverted = [f"    wire {iq_n} = ~{iq};"] if iq_n in used else []
    return [*_register_lines(cell, iq, verilog_expression(parse_function(cell.ff.next_state))), *inverted]


def _guard(cell: Cell, edge: str) -> float:
    name = GUARD[edge]
    if name not in cell.attributes:
        raise ValueError(f"{cell.name}: a {CANARY} monitor needs the Liberty's cell attribute {name} (its guard band)")
    return cell.attributes[name]


def _monitor_lines(cell: Cell, kind: str) -> list[str]:
    """The state a monitor compares the flop's with."""
    ff = cell.ff
    data = verilog_expression(parse_function(ff.next_state))
    if kind == SHADOW:
        opened = verilog_expression(parse_function(ff.clocked_on))
        return ["    // the shadow latch: open while the clock is high, it holds the data's last value of that phase",
                f"    reg {SHADOW};", "    always @*", *_cleared(ff, SHADOW, f"if ({opened}) {SHADOW} <= {data};")]
    return [f"    // the canary flop, on the data late by the guard band ({GUARD['rise']}, {GUARD['fall']}):",
            "    // at the clock's edge it takes the data of that long before",
            f"    wire {CANARY_DATA};",
            f"    assign #({_ns(_guard(cell, 'rise'))}, {_ns(_guard(cell, 'fall'))}) {CANARY_DATA} = {data};",
            *_register_lines(cell, CANARY, CANARY_DATA)]


def _monitor_expression(cell: Cell, kind: str) -> str:
    """A monitor output: the flop's state against the monitor's, while the clock is low and the clear released."""
    ff = cell.ff
    clock, clock_high = single_pin(ff.clocked_on, f"{cell.name} clocked_on")
    terms = [_level(clock, not clock_high)]
    if ff.clear:
        pin, asserted = single_pin(ff.clear, f"{cell.name} clear")
        terms.append(_level(pin, not asserted))
    return f"({' & '.join(terms)} & ({ff.state[0]} ^ {kind}))"


def _check_monitors(cell: Cell, monitors: Mapping[str, str]) -> None:
    """The cell's monitor outputs: exactly its outputs without a function, of a flop."""
    if monitors and cell.ff is None:
        raise ValueError(f"{cell.name}: monitor outputs {sorted(monitors)} need a flop (an ff group)")
    unknown = {pin: kind for pin, kind in monitors.items() if kind not in MONITORS}
    if unknown:
        raise ValueError(f"{cell.name}: monitor kinds {unknown}, not of {MONITORS}")
    plain = sorted(out.name for out in cell.outputs if not out.function)
    if sorted(monitors) != plain:
        raise ValueError(f"{cell.name}: outputs without a function {plain}, monitor outputs {sorted(monitors)}: "
                         "each output without a function must be a monitor's, and each monitor's such an output")


def _ns(value: float) -> str:
    return f"{value:.{DECIMALS}f}"


def _path_line(cell: Cell, source: str, out: str, sense: str, rise: float | None, fall: float | None,
               timing_type: str) -> str:
    values = [v for v in (rise, fall) if v is not None]
    if min(values) < 0:
        raise ValueError(f"{cell.name} {source}->{out}: delay {values} ns is negative; a specify path cannot hold it")
    delays = ", ".join(_ns(v) for v in values)
    if timing_type == COMBINATIONAL:
        return f"        ({source} => {out}) = ({delays});"
    if timing_type in CLOCK_ARCS:
        return f"        ({source} => ({out} +: {cell.ff.next_state})) = ({delays});"
    return f"        ({source} => ({out} {POLARITY[sense]}: {source.split()[1]})) = ({delays});"


# --- timing checks ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Window:
    """A $setuphold or $recrem: the pin's edge may come neither less than `before` ns ahead of the
    clock's edge nor less than `after` ns behind it (limits not negative)."""
    task: str
    clock: str              # an event: "posedge CLK"
    pin: str                # "posedge D"
    before: float           # 0 for a $hold
    after: float
    condition: str          # the wire that enables the check, or ""
    notifier: str = NOTIFIER

    @property
    def reference_data(self) -> tuple[str, str]:
        """The task's two events in its argument order (IEEE 1364-2005 15.2)."""
        return (self.clock, self.pin) if self.task in (SETUPHOLD, HOLD) else (self.pin, self.clock)

    @property
    def simultaneous(self) -> bool:
        """Whether edges at one instant are inside: IEEE 1364-2005 15.2 gives that instant to the
        limit counted from the reference event (hold of a $setuphold or $hold, recovery of a $recrem)."""
        return (self.after if self.task in (SETUPHOLD, HOLD) else self.before) > 0


@dataclass(frozen=True)
class Width:
    """A $width: the pulse from `start` to the pin's next opposite edge lasts at least `limit` ns."""
    start: str              # "posedge CLK": the high pulse
    limit: float
    condition: str
    notifier: str = NOTIFIER

    @property
    def end(self) -> str:
        edge, pin = self.start.split()
        return f"{OPPOSITE[edge]} {pin}"


def timing_checks(cell: Cell, slew: float, monitors: Mapping[str, str] = NO_MONITORS) -> list[Window | Width]:
    """The cell's Liberty constraints as Verilog timing checks, each limit at input transition
    `slew` (a constraint table's index_1 is the related pin's and index_2 the checked pin's); a
    window on the clock's capture edge guards the flop's state, one on its other edge the shadow
    latch of a shadow monitor (`monitors`: output pin -> kind)."""
    constrained = [pin for pin in cell.inputs if pin.constraints]
    if constrained and cell.ff is None:
        raise ValueError(f"{cell.name}: timing checks on {constrained[0].name} need a flop (an ff group) "
                         "whose state they make unknown")
    clear = single_pin(cell.ff.clear, f"{cell.name} clear")[0] if constrained and cell.ff.clear else None
    if constrained:
        clock, clock_high = single_pin(cell.ff.clocked_on, f"{cell.name} clocked_on")
        notifiers = {f"{_edge(clock_high)} {clock}": NOTIFIER,
                     **({f"{_edge(not clock_high)} {clock}": SHADOW_NOTIFIER} if SHADOW in monitors.values() else {})}
    windows, widths = {}, []
    for pin in constrained:
        condition = RELEASED if clear and pin.name != clear else ""
        for constraint in pin.constraints:
            kind, _, clock_edge = constraint.timing_type.partition("_")
            window = kind in WINDOW_KINDS and clock_edge in CLOCK_EDGES
            if constraint.timing_type != MIN_PULSE_WIDTH and not window:
                raise ValueError(f"{cell.name} {pin.name}: no Verilog timing check for timing_type "
                                 f"{constraint.timing_type!r}")
            for attribute, edge in PIN_EDGES.items():
                table = getattr(constraint, attribute)
                if table is None:
                    continue
                event, limit = f"{edge} {pin.name}", table.at(slew, slew)
                if constraint.timing_type == MIN_PULSE_WIDTH:
                    if limit <= 0:
                        raise ValueError(f"{cell.name}: {WIDTH}({event}) limit {_ns(limit)} ns at input transition "
                                         f"{slew:g} ns must be above 0")
                    widths.append(Width(event, limit, condition))
                    continue
                task, side = WINDOW_KINDS[kind]
                clock_event = f"{CLOCK_EDGES[clock_edge]} {constraint.related_pin}"
                if clock_event not in notifiers:
                    raise ValueError(f"{cell.name} {pin.name}: {constraint.timing_type} checks {clock_event}, which "
                                     f"no state of the cell is taken on (its notifiers' edges: {sorted(notifiers)})")
                key = (task, clock_event, event, condition, notifiers[clock_event])
                windows.setdefault(key, {})[side] = limit
    checks = []
    for (task, clock, event, condition, notifier), limits in windows.items():
        if task == SETUPHOLD and "before" not in limits:
            task = HOLD
        before, after = limits.get("before", 0.0), limits.get("after", 0.0)
        if before + after <= 0:
            raise ValueError(f"{cell.name}: {task}({clock}, {event}) limits {_ns(before)} before and {_ns(after)} "
                             f"ns after the clock at input transition {slew:g} ns: their sum must be above 0")
        checks.append(Window(task, clock, event, max(before, 0.0), max(after, 0.0), condition, notifier))
    return checks + widths


def _conditioned(event: str, condition: str) -> str:
    return f"{event} &&& {condition}" if condition else event


def _specify_check(check: Window | Width) -> str:
    if isinstance(check, Width):
        start = _conditioned(check.start, check.condition)
        return f"        {WIDTH}({start}, {_ns(check.limit)}, 0, {check.notifier});"
    reference, data = (_conditioned(e, check.condition) for e in check.reference_data)
    limits = [check.after] if check.task == HOLD else [check.before, check.after]
    return f"        {check.task}({reference}, {data}, {', '.join(map(_ns, limits))}, {check.notifier});"


def _last(event: str) -> str:
    """The variable holding the time of the event's last edge."""
    return "last_" + event.replace(" ", "_")


def _within(since_event: str, limit: float, simultaneous: bool) -> str:
    """The test that `since_event` came less than `limit` ns ago, this instant included when
    `simultaneous`; "" when nothing can be inside."""
    since = f"$realtime - {_last(since_event)}"
    if limit > 0:
        return f"{since} {'>=' if simultaneous else '>'} 0 && {since} < {_ns(limit)}"
    return f"{since} == 0" if simultaneous else ""


def _behavioral_lines(checks: list[Window | Width]) -> list[str]:
    """The checks as always blocks: each edge a check names records its time, and runs the
    checks whose second edge it is, as the specify checks would, toggling the same notifier."""
    tests = {}                  # event -> [(condition, test, check's name, notifier)]
    for check in checks:
        if isinstance(check, Width):
            tests.setdefault(check.start, [])
            tests.setdefault(check.end, []).append(
                (check.condition, _within(check.start, check.limit, False), f"{WIDTH}({check.start})", check.notifier))
            continue
        name = f"{check.task}({', '.join(check.reference_data)})"
        for event, since_event, limit in ((check.clock, check.pin, check.before),
                                          (check.pin, check.clock, check.after)):
            test = _within(since_event, limit, check.simultaneous)
            tests.setdefault(event, []).append((check.condition, test, name, check.notifier))
    lines = [f"    realtime {_last(event)} = {NEVER};" for event in tests]
    for event, found in tests.items():
        lines += [f"    always @({event}) begin"]
        for condition, test, name, notifier in found:
            if test:
                lines += [f"        if ({f'{condition} && ({test})' if condition else test}) begin",
                          f'            $display("%m: {name} violated at %.6f ns", $realtime);',
                          f"            {notifier} = {notifier} === 1'b0;", "        end"]
        lines += [f"        {_last(event)} = $realtime;", "    end"]
    return lines


def _check_lines(cell: Cell, checks: list[Window | Width]) -> list[str]:
    """What the checks need beside the specify block: the notifiers, each of which makes its state
    unknown (after a capture at the same instant: #0), the clear's release, and the always-block
    checks."""
    released = [f"    wire {RELEASED} = {verilog_expression(parse_function(cell.ff.clear))} === 1'b0;"]
    guarded = {NOTIFIER: cell.ff.state[0], SHADOW_NOTIFIER: SHADOW}
    notifiers = dict.fromkeys(c.notifier for c in checks)
    return ["`ifndef SYNTHESIS", *(f"    reg {n};   // toggled by a failed check: x -> 0 -> 1 -> 0" for n in notifiers),
            "    // #0: after a capture at the same instant, so that x wins",
            *(f"    always @({n}) #0 {guarded[n]} <= 1'bx;" for n in notifiers),
            *(released if any(c.condition for c in checks) else []),
            f"`ifdef {BEHAVIORAL}", *_behavioral_lines(checks), "`endif", "`endif"]


# --- modules and files ------------------------------------------------------------------------

def _interface(cell: Cell) -> list[str]:
    """The module's header and its ports' directions; power pins are ports with USE_POWER_PINS,
    supplies without."""
    outputs, inputs = [p.name for p in cell.outputs], [p.name for p in cell.inputs]
    signal_ports = outputs + inputs
    power_ports = ", ".join(cell.power_pins)
    lines = [f"module {cell.name} ("]
    if signal_ports:
        lines += [f"    {', '.join(signal_ports)}", "`ifdef USE_POWER_PINS", f"    , {power_ports}", "`endif", ");"]
    else:
        lines += ["`ifdef USE_POWER_PINS", f"    {power_ports}", "`endif", ");"]
    lines += [f"    output {p};" for p in outputs] + [f"    input {p};" for p in inputs]
    return lines + ["`ifdef USE_POWER_PINS", *(f"    input {p};" for p in cell.power_pins), "`else",
                    *(f"    {SUPPLY_NET[p]} {p};" for p in cell.power_pins), "`endif"]


def module_text(cell: Cell, slew: float, load: float, monitors: Mapping[str, str] = NO_MONITORS) -> str:
    """One cell's module; `monitors` (output pin -> kind, as Logic.monitors) names its monitor outputs."""
    _check_monitors(cell, monitors)
    lines = ["`celldefine", *_interface(cell)]
    checks = timing_checks(cell, slew, monitors)
    if cell.outputs:
        powered = " && ".join(f"{p} === {POWER_GOOD[p]}" for p in cell.power_pins)
        lines.append(f"    wire powered = {powered};")
        if cell.ff is not None:
            lines += _state_lines(cell)
        for kind in dict.fromkeys(monitors.values()):
            lines += _monitor_lines(cell, kind)
        if checks:
            lines += _check_lines(cell, checks)
        for out in cell.outputs:
            function = (_monitor_expression(cell, monitors[out.name]) if out.name in monitors
                        else verilog_expression(parse_function(out.function)))
            lines.append(f"    assign {out.name} = powered ? {function} : 1'bx;")
        lines.append("    specify")
        arcs = [arc for out in cell.outputs for arc in out.arcs]
        for arc, (source, out, sense, rise, fall) in zip(arcs, path_delays(cell, slew, load)):
            lines.append(_path_line(cell, source, out, sense, rise, fall, arc.timing_type))
        if checks:
            lines += ["`ifndef SYNTHESIS", f"`ifndef {BEHAVIORAL}", *map(_specify_check, checks), "`endif", "`endif"]
        lines.append("    endspecify")
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def verilog_text(library: Library, slew: float, load: float,
                 monitors: Mapping[str, Mapping[str, str]] = NO_MONITORS) -> str:
    """The model file; `monitors` maps a cell's name to its monitor outputs (Logic.monitors)."""
    unknown = sorted(monitors.keys() - {c.name for c in library.cells})
    if unknown:
        raise ValueError(f"monitor outputs given for {unknown}, which {library.name} has no cell of")
    head = [f"// Verilog models of {library.name}: delays (rise, fall) in ns from its Liberty",
            f"// at input transition {slew:g} ns and output load {load:g} pF; a flop's timing checks",
            "// ($setuphold, $recrem, $width) from its constraint tables at the same transition,",
            "// a negative limit written as 0. A failed check makes the flop's state unknown.",
            "// Icarus parses specify timing checks but does not run them: under Icarus, or wherever",
            f"// {BEHAVIORAL} is defined, the same checks run as always",
            "// blocks instead of the specify ones. Under SYNTHESIS neither is read.",
            "// USE_POWER_PINS makes the power pins ports.",
            TIMESCALE, "`default_nettype none", "`ifdef __ICARUS__", f"`define {BEHAVIORAL}", "`endif", "", ""]
    modules = (module_text(c, slew, load, monitors.get(c.name, NO_MONITORS)) for c in library.cells)
    return "\n".join(head) + "\n".join(modules) + "`default_nettype wire\n"


def blackbox_text(library: Library) -> str:
    head = [f"// Black boxes of the cells of {library.name}: ports and directions only, for",
            "// synthesis and netlist readers. USE_POWER_PINS makes the power pins ports.",
            "`default_nettype none", "", ""]
    modules = ("\n".join(["(* blackbox *)", *_interface(c), "endmodule"]) + "\n" for c in library.cells)
    return "\n".join(head) + "\n".join(modules) + "`default_nettype wire\n"


def verilog_path(out_dir: Path, library_prefix: str) -> Path:
    """poly_sentry.v, named like the kit's sky130_fd_sc_hd.v."""
    return Path(out_dir) / f"{library_prefix}.v"


def blackbox_path(out_dir: Path, library_prefix: str) -> Path:
    """poly_sentry__blackbox.v, named like the kit's sky130_fd_sc_hd__blackbox.v."""
    return Path(out_dir) / f"{library_prefix}__blackbox.v"


def write_verilog(path: Path, library: Library, slew: float, load: float,
                  monitors: Mapping[str, Mapping[str, str]] = NO_MONITORS) -> Path:
    """Write the model file atomically; slew and load are normally spec.sdc's input_transition and
    output_load, monitors each cell's Logic.monitors (by cell name)."""
    path = Path(path)
    write_atomic(path, verilog_text(library, slew, load, monitors))
    return path


def write_blackbox(path: Path, library: Library) -> Path:
    """Write the blackbox file atomically."""
    path = Path(path)
    write_atomic(path, blackbox_text(library))
    return path


# A specify path: "(A => Y)", "(A -=> Y)", "(posedge CLK => (Q +: D))" or "(negedge RESET_B => (Q +: RESET_B))",
# then one or two delays.
_SPECIFY_PATH = re.compile(r"\(\s*((?:(?:pos|neg)edge\s+)?\w+)\s*[-+]?=>\s*\(?\s*(\w+)[^)]*\)?\s*\)\s*=\s*"
                           r"\(\s*([-\d.eE+]+)\s*(?:,\s*([-\d.eE+]+)\s*)?\)")
_MODULE = re.compile(r"\bmodule\s+(\w+)(.*?)\bendmodule\b", re.S)


def read_specify_delays(path: Path) -> dict[tuple[str, str, str], tuple[float, ...]]:
    """{(module, path source, output): delays as written, (rise, fall) or one value} from the
    specify blocks; the source as path_source gives it ("A", "posedge CLK")."""
    found = {}
    for module in _MODULE.finditer(Path(path).read_text()):
        for m in _SPECIFY_PATH.finditer(module.group(2)):
            source = " ".join(m.group(1).split())
            found[(module.group(1), source, m.group(2))] = tuple(float(v) for v in m.group(3, 4) if v is not None)
    return found
