"""Verilog models of the library's cells, written from a Liberty file: one module per cell,
function as a continuous assignment, and a specify block whose (rise, fall) delays are the
Liberty's tables at the SDC's input transition and output load.

Power pins are ports only with USE_POWER_PINS (as in the kit's models); without it they are
supplies. With them, a powered-down or unbiased cell drives X.
"""
from __future__ import annotations

import re
from pathlib import Path

from polysentry.views import write_atomic
from polysentry.views.liberty import (NEGATIVE_UNATE, POSITIVE_UNATE, Cell, Library,
                                      parse_function)

# Delays are written to 1 fs so that the file's figures equal the Liberty's interpolated values
# to well under the 0.5 ps the committed-vs-regenerated check allows.
TIMESCALE = "`timescale 1ns / 1fs"
DECIMALS = 6
SUPPLY_NET = {"VPWR": "supply1", "VPB": "supply1", "VGND": "supply0", "VNB": "supply0"}
POWER_GOOD = {"VPWR": "1'b1", "VPB": "1'b1", "VGND": "1'b0", "VNB": "1'b0"}
POLARITY = {NEGATIVE_UNATE: "-=>", POSITIVE_UNATE: "+=>"}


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


def path_delays(cell: Cell, slew: float, load: float) -> list[tuple[str, str, str, float, float]]:
    """(input, output, timing_sense, rise ns, fall ns) of each arc, read off the Liberty tables."""
    return [(arc.related_pin, out.name, arc.timing_sense, arc.cell_rise.at(slew, load), arc.cell_fall.at(slew, load))
            for out in cell.outputs for arc in out.arcs]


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
        for out in cell.outputs:
            lines.append(f"    assign {out.name} = powered ? {verilog_expression(parse_function(out.function))} : 1'bx;")
        lines.append("    specify")
        for pin, out, sense, rise, fall in path_delays(cell, slew, load):
            if min(rise, fall) < 0:
                raise ValueError(f"{cell.name} {pin}->{out}: delay ({rise:.4f}, {fall:.4f}) ns at slew {slew} ns,"
                                 f" load {load} pF is negative; a specify path cannot hold it")
            lines.append(f"        ({pin} {POLARITY[sense]} {out}) = ({rise:.{DECIMALS}f}, {fall:.{DECIMALS}f});")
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


_SPECIFY_PATH = re.compile(r"\(\s*(\w+)\s*[-+]?=>\s*(\w+)\s*\)\s*=\s*\(\s*([-\d.eE+]+)\s*,\s*([-\d.eE+]+)\s*\)")
_MODULE = re.compile(r"\bmodule\s+(\w+)(.*?)\bendmodule\b", re.S)


def read_specify_delays(path: Path) -> dict[tuple[str, str, str], tuple[float, float]]:
    """{(module, input, output): (rise, fall)} from the specify blocks of a model file."""
    found = {}
    for module in _MODULE.finditer(Path(path).read_text()):
        for m in _SPECIFY_PATH.finditer(module.group(2)):
            found[(module.group(1), m.group(1), m.group(2))] = (float(m.group(3)), float(m.group(4)))
    return found
