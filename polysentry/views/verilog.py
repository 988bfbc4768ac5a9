"""Verilog models of the library's cells, written from a Liberty file: one module per cell,
function as a continuous assignment, and a specify block whose (rise, fall) delays are the
Liberty's tables at the SDC's input transition and output load. A flop's state comes from its
Liberty ff group: an always block captures next_state on the clock edge and clears at once while
clear is true; its arcs are edge-sensitive paths, (posedge CLK => (Q +: D)) and, for a one-sided
clear arc, one delay (negedge RESET_B => (Q +: RESET_B)) = (fall), as the kit's models write them.

Power pins are ports only with USE_POWER_PINS (as in the kit's models); without it they are
supplies. With them, a powered-down or unbiased cell drives X.
"""
from __future__ import annotations

import re
from pathlib import Path

from polysentry.views import write_atomic
from polysentry.cells.logic import FlipFlop
from polysentry.views.liberty import (CLEAR, COMBINATIONAL, NEGATIVE_UNATE, POSITIVE_UNATE, RISING_EDGE, Cell,
                                      Library, function_pins, parse_function, single_pin)

# Delays are written to 1 fs so that the file's figures equal the Liberty's interpolated values
# to well under the 0.5 ps the committed-vs-regenerated check allows.
TIMESCALE = "`timescale 1ns / 1fs"
DECIMALS = 6
SUPPLY_NET = {"VPWR": "supply1", "VPB": "supply1", "VGND": "supply0", "VNB": "supply0"}
POWER_GOOD = {"VPWR": "1'b1", "VPB": "1'b1", "VGND": "1'b0", "VNB": "1'b0"}
POLARITY = {NEGATIVE_UNATE: "-", POSITIVE_UNATE: "+"}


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


def path_delays(cell: Cell, slew: float, load: float) -> list[tuple[str, str, str, float | None, float | None]]:
    """(input, output, timing_sense, rise ns, fall ns) of each arc, read off the Liberty tables;
    a side the arc does not have (a clear arc never rises) is None."""
    return [(arc.related_pin, out.name, arc.timing_sense, *(None if t is None else t.at(slew, load)
                                                             for t in (arc.cell_rise, arc.cell_fall)))
            for out in cell.outputs for arc in out.arcs]


def _edge(rising: bool) -> str:
    return "posedge" if rising else "negedge"


def _state_lines(cell: Cell, ff: FlipFlop) -> list[str]:
    """The flop's state register: capture on the clock edge, clear while clear is true."""
    clock, clock_high = single_pin(ff.clocked_on, f"{cell.name} clocked_on")
    iq, iq_n = ff.state
    events = [f"{_edge(clock_high)} {clock}"]
    capture = f"{iq} <= {verilog_expression(parse_function(ff.next_state))};"
    body = [f"        {capture}"]
    if ff.clear:
        pin, high = single_pin(ff.clear, f"{cell.name} clear")
        events.append(f"{_edge(high)} {pin}")
        body = [f"        if ({verilog_expression(parse_function(ff.clear))}) {iq} <= 1'b0;", f"        else {capture}"]
    used = set().union(*(function_pins(parse_function(out.function)) for out in cell.outputs))
    inverted = [f"    wire {iq_n} = ~{iq};"] if iq_n in used else []
    return [f"    reg {iq};", *inverted, f"    always @({' or '.join(events)})", *body]


def _path_line(cell: Cell, pin: str, out: str, sense: str, rise: float | None, fall: float | None,
               timing_type: str) -> str:
    values = [v for v in (rise, fall) if v is not None]
    if min(values) < 0:
        raise ValueError(f"{cell.name} {pin}->{out}: delay {values} ns is negative; a specify path cannot hold it")
    delays = ", ".join(f"{v:.{DECIMALS}f}" for v in values)
    if timing_type == COMBINATIONAL:
        return f"        ({pin} {POLARITY[sense]}=> {out}) = ({delays});"
    if timing_type == RISING_EDGE:
        return f"        (posedge {pin} => ({out} +: {cell.ff.next_state})) = ({delays});"
    if timing_type == CLEAR:
        _, high = single_pin(cell.ff.clear, f"{cell.name} clear")
        return f"        ({_edge(high)} {pin} => ({out} {POLARITY[sense]}: {pin})) = ({delays});"
    raise ValueError(f"{cell.name} {pin}->{out}: no Verilog path for timing_type {timing_type!r}")


def module_text(cell: Cell, slew: float, load: float) -> str:
    outputs, inputs = [p.name for p in cell.outputs], [p.name for p in cell.inputs]
    signal_ports = outputs + inputs
    power_ports = ", ".join(cell.power_pins)
    lines = ["`celldefine", f"module {cell.name} ("]
    if signal_ports:
        lines += [f"    {', '.join(signal_ports)}", "`ifdef USE_POWER_PINS", f"    , {power_ports}", "`endif", ");"]
    else:
        lines += ["`ifdef USE_POWER_PINS", f"    {power_ports}", "`endif", ");"]
    lines += [f"    output {p};" for p in outputs] + [f"    input {p};" for p in inputs]
    lines += ["`ifdef USE_POWER_PINS", *(f"    input {p};" for p in cell.power_pins), "`else",
              *(f"    {SUPPLY_NET[p]} {p};" for p in cell.power_pins), "`endif"]
    if cell.outputs:
        powered = " && ".join(f"{p} === {POWER_GOOD[p]}" for p in cell.power_pins)
        lines.append(f"    wire powered = {powered};")
        if cell.ff is not None:
            lines += _state_lines(cell, cell.ff)
        for out in cell.outputs:
            lines.append(f"    assign {out.name} = powered ? {verilog_expression(parse_function(out.function))} : 1'bx;")
        lines.append("    specify")
        arcs = [arc for out in cell.outputs for arc in out.arcs]
        for arc, (pin, out, sense, rise, fall) in zip(arcs, path_delays(cell, slew, load)):
            lines.append(_path_line(cell, pin, out, sense, rise, fall, arc.timing_type))
        lines.append("    endspecify")
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def verilog_text(library: Library, slew: float, load: float) -> str:
    head = [f"// Verilog models of {library.name}: delays (rise, fall) in ns from its Liberty",
            f"// at input transition {slew:g} ns and output load {load:g} pF.",
            TIMESCALE, "`default_nettype none", "", ""]
    return "\n".join(head) + "\n".join(module_text(c, slew, load) for c in library.cells) + "`default_nettype wire\n"


def verilog_path(out_dir: Path, library_prefix: str) -> Path:
    """poly_sentry.v, named like the kit's sky130_fd_sc_hd.v."""
    return Path(out_dir) / f"{library_prefix}.v"


def write_verilog(path: Path, library: Library, slew: float, load: float) -> Path:
    """Write the model file atomically; slew and load are normally spec.sdc's input_transition and output_load."""
    path = Path(path)
    write_atomic(path, verilog_text(library, slew, load))
    return path


# A specify path: "(A -=> Y)", "(posedge CLK => (Q +: D))" or "(negedge RESET_B => (Q +: RESET_B))",
# then one or two delays.
_SPECIFY_PATH = re.compile(r"\(\s*(?:(?:pos|neg)edge\s+)?(\w+)\s*[-+]?=>\s*\(?\s*(\w+)[^)]*\)?\s*\)\s*=\s*"
                           r"\(\s*([-\d.eE+]+)\s*(?:,\s*([-\d.eE+]+)\s*)?\)")
_MODULE = re.compile(r"\bmodule\s+(\w+)(.*?)\bendmodule\b", re.S)


def read_specify_delays(path: Path) -> dict[tuple[str, str, str], tuple[float, ...]]:
    """{(module, input, output): delays as written, (rise, fall) or one value} from the specify blocks."""
    found = {}
    for module in _MODULE.finditer(Path(path).read_text()):
        for m in _SPECIFY_PATH.finditer(module.group(2)):
            found[(module.group(1), m.group(1), m.group(2))] = tuple(float(v) for v in m.group(3, 4) if v is not None)
    return found
