"""Liberty views: the data a Liberty file holds, its writer and reader, table interpolation,
and the committed-vs-regenerated comparison CI runs.

Units are the kit's: time ns, capacitance pF, voltage V, current mA, leakage nW, internal
energy pJ per transition. NLDM tables have index_1 = input slew, index_2 = output load; an input
pin's internal power is 1-D over its own slew; constraint tables have index_1 = the related
(clock) pin's slew, index_2 = the constrained pin's slew.
"""
from __future__ import annotations

import math
import re
from bisect import bisect_right
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterator, Sequence

from polysentry.cells.logic import FlipFlop
from polysentry.spec import Corner, Spec
from polysentry.views import write_atomic

# Table templates: name -> (variable_1, variable_2 or None for a 1-D table).
DELAY_TEMPLATE = "delay_template"
POWER_TEMPLATE = "power_template"
INPUT_POWER_TEMPLATE = "input_power_template"
CONSTRAINT_TEMPLATE = "constraint_template"
WIDTH_TEMPLATE = "width_template"
SCALAR = "scalar"               # Liberty's built-in template of a single value
TEMPLATES = {DELAY_TEMPLATE: ("input_net_transition", "total_output_net_capacitance"),
             POWER_TEMPLATE: ("input_transition_time", "total_output_net_capacitance"),
             INPUT_POWER_TEMPLATE: ("input_transition_time", None),
             CONSTRAINT_TEMPLATE: ("related_pin_transition", "constrained_pin_transition"),
             WIDTH_TEMPLATE: ("related_pin_transition", None)}
# Supply pins by role, named as the kit names them; the Liberty pg_type of each.
PG_TYPES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
BIAS_OF = {"VPWR": "VPB", "VGND": "VNB"}  # related_bias_pin of a rail, when the cell has it
NEGATIVE_UNATE = "negative_unate"
POSITIVE_UNATE = "positive_unate"
NON_UNATE = "non_unate"
COMBINATIONAL = "combinational"
RISING_EDGE = "rising_edge"     # an output's arc from the clock of a positive-edge flop
FALLING_EDGE = "falling_edge"   # an output's arc from the clock's other edge (a monitor output's)
CLEAR = "clear"                 # an output's arc from an asynchronous clear
# Violation criterion of every constraint arc: the related output's delay grown by this much.
VIOLATION_DELAY_DEGRADE_PCT = 10


# --- data -----------------------------------------------------------------------------------

@dataclass(frozen=True)
class Table:
    index_1: tuple[float, ...]              # input slew, ns; () for a scalar
    index_2: tuple[float, ...]              # output load, pF; () for a 1-D table or a scalar
    values: tuple[tuple[float, ...], ...]   # values[slew][load]; a 1-D table has one per row

    def at(self, slew: float, load: float = 0.0) -> float:
        """Bilinear interpolation, linear extrapolation past the grid (as OpenSTA does); a 1-D
        table ignores the load, a scalar both."""
        v = self.values
        if not self.index_1:
            return v[0][0]
        i, u = _segment(self.index_1, slew)
        if not self.index_2:
            return (1 - u) * v[i][0] + u * v[i + 1][0]
        j, w = _segment(self.index_2, load)
        return ((1 - u) * (1 - w) * v[i][j] + u * (1 - w) * v[i + 1][j]
                + (1 - u) * w * v[i][j + 1] + u * w * v[i + 1][j + 1])


def _segment(index: tuple[float, ...], x: float) -> tuple[int, float]:
    k = min(max(bisect_right(index, x) - 1, 0), len(index) - 2)
    return k, (x - index[k]) / (index[k + 1] - index[k])


@dataclass(frozen=True)
class Arc:
    """An output's timing arc from one related pin and the internal power related to that pin;
    a table the arc cannot have is None (a clear arc only falls)."""
    related_pin: str
    timing_sense: str           # negative_unate, positive_unate or non_unate
    cell_rise: Table | None
    cell_fall: Table | None
    rise_transition: Table | None
    fall_transition: Table | None
    rise_power: Table | None    # internal energy of an output rise, pJ
    fall_power: Table | None
    timing_type: str = COMBINATIONAL    # or rising_edge, falling_edge, clear


ARC_DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


@dataclass(frozen=True)
class Constraint:
    """A timing check on an input pin (setup_rising, hold_rising, hold_falling, recovery_rising,
    removal_rising, min_pulse_width), in ns; a side the check does not have is None."""
    related_pin: str
    timing_type: str
    rise_constraint: Table | None
    fall_constraint: Table | None
    related_output_pin: str = ""        # the output whose delay the check degrades (min_pulse_width)


@dataclass(frozen=True)
class InputPin:
    name: str
    rise_capacitance: float     # pF
    fall_capacitance: float
    capacitance: float | None = None   # default: the mean of rise and fall, as the kit's Liberty has it
    clock: bool = False
    rise_power: Table | None = None    # internal energy of the pin's own rising edge, 1-D over its slew, pJ
    fall_power: Table | None = None
    constraints: tuple[Constraint, ...] = ()

    def __post_init__(self) -> None:
        if self.capacitance is None:
            object.__setattr__(self, "capacitance", (self.rise_capacitance + self.fall_capacitance) / 2)


@dataclass(frozen=True)
class OutputPin:
    name: str
    function: str               # Liberty syntax, e.g. "!A"; "" for none (a flop's monitor output)
    arcs: tuple[Arc, ...]
    max_capacitance: float | None = None    # pF: where its transition reaches max_transition

    def transition_at(self, load: float) -> float:
        """The slowest output transition at a load (ns): every arc's rise and fall transition
        table at each of its input slews, interpolated in the load as OpenSTA does."""
        tables = [t for arc in self.arcs for t in (arc.rise_transition, arc.fall_transition) if t is not None]
        return max(t.at(slew, load) for t in tables for slew in t.index_1)

    def largest_load(self) -> float:
        return min(t.index_2[-1] for arc in self.arcs for t in (arc.rise_transition, arc.fall_transition) if t)


@dataclass(frozen=True)
class Leakage:
    when: str                   # input state, e.g. "!A"
    power: float                # nW


@dataclass(frozen=True)
class Cell:
    name: str
    area: float                 # um2
    power_pins: tuple[str, ...]
    inputs: tuple[InputPin, ...] = ()
    outputs: tuple[OutputPin, ...] = ()
    leakage: tuple[Leakage, ...] = ()
    cell_leakage_power: float | None = None   # nW; default: the mean over the states, as the kit's has it
    ff: FlipFlop | None = None                # a flop's state (IQ, IQ_N), which its outputs are functions of
    # The cell's float attributes the library declares with `define (name, cell, float)`.
    attributes: dict[str, float] = field(default_factory=dict)

    def __post_init__(self) -> None:
        if self.cell_leakage_power is None and self.leakage:
            object.__setattr__(self, "cell_leakage_power", sum(s.power for s in self.leakage) / len(self.leakage))


@dataclass(frozen=True)
class Library:
    name: str                   # poly_sentry__tt_025C_1v80
    corner: str
    voltage: float
    temperature: float
    cells: tuple[Cell, ...]

    def cell(self, name: str) -> Cell:
        for c in self.cells:
            if c.name == name:
                return c
        raise KeyError(f"{self.name}: no cell {name}")


def supply_voltages(corner: Corner) -> dict[str, float]:
    """Voltage of each supply pin at a corner: rails and wells (VPB with VPWR, VNB with VGND)."""
    return {"VPWR": corner.voltage, "VGND": 0.0, "VPB": corner.voltage, "VNB": 0.0}


def library_name(spec: Spec, corner: Corner) -> str:
    return f"{spec.library}__{corner.name}"


def liberty_path(out_dir: Path, spec: Spec, corner: Corner) -> Path:
    """poly_sentry__tt_025C_1v80.lib, named like the kit's."""
    return Path(out_dir) / f"{library_name(spec, corner)}.lib"


# --- Liberty boolean functions: ! (highest), ^, &, | ------------------------------------------

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def parse_function(text: str) -> tuple:
    """Parse a Liberty function into a tree: ("pin", name) | ("const", b) | ("!", t) | (op, a, b)."""
    tokens = [m.group(1) or m.group(2) or m.group(3) for m in _TOKEN.finditer(text) if m.group(0).strip()]
    pos = 0
    op_names = {"|": "|", "+": "|", "&": "&", "*": "&", "^": "^"}

    def peek() -> str | None:
        return tokens[pos] if pos < len(tokens) else None

    def take() -> str | None:
        nonlocal pos
        pos += 1
        return tokens[pos - 1] if pos <= len(tokens) else None

    def binary(ops: str, operand) -> tuple:
        tree = operand()
        while peek() is not None and peek() in ops:
            tree = (op_names[take()], tree, operand())
        return tree

    def expression() -> tuple:   # | binds loosest, then &, then ^
        return binary("|+", lambda: binary("&*", lambda: binary("^", unary)))

    def unary() -> tuple:
        tok = take()
        if tok == "!":
            return ("!", unary())
        if tok == "(":
            tree = expression()
            if take() != ")":
                raise ValueError(f"function {text!r}: missing ')'")
            return tree
        if tok in ("0", "1"):
            return ("const", tok == "1")
        if tok is None or not re.fullmatch(r"[A-Za-z_]\w*", tok):
            raise ValueError(f"function {text!r}: unexpected {tok!r} (supported: ! ^ & * | + ( ) 0 1)")
        return ("pin", tok)

    tree = expression()
    if pos != len(tokens):
        raise ValueError(f"function {text!r}: unexpected {tokens[pos]!r}")
    return tree


def evaluate(tree: tuple, values: dict[str, bool]) -> bool:
    kind = tree[0]
    if kind == "pin":
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "!":
        return not evaluate(tree[1], values)
    a, b = evaluate(tree[1], values), evaluate(tree[2], values)
    return a | b if kind == "|" else a & b if kind == "&" else a ^ b


def function_pins(tree: tuple) -> set[str]:
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(function_pins(t) for t in tree[1:]))


def single_pin(function: str, what: str) -> tuple[str, bool]:
    """The one pin of a function such as "CLK" or "!RESET_B", and the level that makes it true
    (a flop's clock edge and clear level are read this way)."""
    tree = parse_function(function)
    pins = function_pins(tree)
    if len(pins) != 1:
        raise ValueError(f"{what} {function!r} must be a function of one pin")
    [pin] = pins
    if evaluate(tree, {pin: True}) == evaluate(tree, {pin: False}):
        raise ValueError(f"{what} {function!r} does not depend on {pin}")
    return pin, evaluate(tree, {pin: True})


def when(values: dict[str, bool]) -> str:
    """Input state as a Liberty `when` string: {"A": True, "B": False} -> "A&!B"."""
    return "&".join(("" if v else "!") + pin for pin, v in values.items())


# --- writer ---------------------------------------------------------------------------------

def _num(x: float) -> str:
    if not math.isfinite(x):
        raise ValueError(f"not a finite number: {x}")
    return f"{x:.7g}"


def _csv(xs: Sequence[float]) -> str:
    return ", ".join(_num(x) for x in xs)


def _table_lines(kind: str, template: str, t: Table, indent: str, used: dict[str, Table]) -> list[str]:
    """One table group; `used` collects the first table of each template (the header needs its size)."""
    if not t.index_1:
        return [f'{indent}{kind} ("{SCALAR}") {{', f'{indent}    values("{_num(t.values[0][0])}");', f"{indent}}}"]
    used.setdefault(template, t)
    lines = [f'{indent}{kind} ("{template}") {{', f'{indent}    index_1("{_csv(t.index_1)}");']
    if t.index_2:
        next_row = ", \\\n" + indent + " " * 11     # one row of the table per line, as the kit writes them
        rows = next_row.join(f'"{_csv(r)}"' for r in t.values)
        lines.append(f'{indent}    index_2("{_csv(t.index_2)}");')
    else:
        rows = f'"{_csv([r[0] for r in t.values])}"'
    return lines + [f"{indent}    values({rows});", f"{indent}}}"]


def _placeholders(n: int) -> str:
    """A template's index: 1, 2, ..., n (every table gives its own)."""
    return ", ".join(str(k + 1) for k in range(n))


def _template_lines(used: dict[str, Table]) -> list[str]:
    """The templates the tables use, each sized like its first table."""
    out = []
    for name, (var_1, var_2) in TEMPLATES.items():
        if name not in used:
            continue
        kind = "lu_table_template" if name in (DELAY_TEMPLATE, CONSTRAINT_TEMPLATE, WIDTH_TEMPLATE) else "power_lut_template"
        out += [f'    {kind} ("{name}") {{', f'        variable_1 : "{var_1}";']
        if var_2:
            out.append(f'        variable_2 : "{var_2}";')
        out.append(f'        index_1 ("{_placeholders(len(used[name].index_1))}");')
        if var_2:
            out.append(f'        index_2 ("{_placeholders(len(used[name].index_2))}");')
        out.append("    }")
    return out


def _function(function: str) -> str:
    """Quoted as the kit writes it: a bare state or pin name as is, an expression in parentheses."""
    return function if re.fullmatch(r"[A-Za-z_]\w*", function) else f"({function})"


def liberty_text(spec: Spec, corner: Corner, cells: Sequence[Cell]) -> str:
    ch, limits = spec.characterization, spec.limits
    delay_pct = _num(100 * ch["delay_threshold"])
    lo_pct, hi_pct = (_num(100 * x) for x in ch["slew_thresholds"])
    used: dict[str, Table] = {}
    body: list[str] = []
    for cell in cells:
        body += [""] + _cell_lines(cell, limits, used)
    out = [f'library ("{library_name(spec, corner)}") {{',
           '    technology ("cmos");',
           '    delay_model : "table_lookup";',
           '    time_unit : "1ns";',
           '    voltage_unit : "1V";',
           '    current_unit : "1mA";',
           '    leakage_power_unit : "1nW";',
           '    pulling_resistance_unit : "1kohm";',
           '    capacitive_load_unit (1, "pf");',
           f"    default_max_transition : {_num(limits['max_transition'])};",
           '    default_cell_leakage_power : 0;',
           '    default_fanout_load : 1;',
           '    default_inout_pin_cap : 0;',
           '    default_input_pin_cap : 0;',
           '    default_output_pin_cap : 0;',
           f'    default_operating_conditions : "{corner.name}";',
           f'    operating_conditions ("{corner.name}") {{',
           "        process : 1;",
           f"        voltage : {_num(corner.voltage)};",
           f"        temperature : {_num(corner.temperature)};",
           '        tree_type : "balanced_tree";',
           "    }",
           "    nom_process : 1;",
           f"    nom_voltage : {_num(corner.voltage)};",
           f"    nom_temperature : {_num(corner.temperature)};"]
    out += [f'    voltage_map ("{pin}", {_num(v)});' for pin, v in supply_voltages(corner).items()]
    for kind in ("input", "output"):
        out += [f"    {kind}_threshold_pct_{edge} : {delay_pct};" for edge in ("rise", "fall")]
    for edge in ("rise", "fall"):
        out += [f"    slew_lower_threshold_pct_{edge} : {lo_pct};",
                f"    slew_upper_threshold_pct_{edge} : {hi_pct};"]
    defined = sorted({name for cell in cells for name in cell.attributes})
    out += ['    slew_derate_from_library : 1;', *(f"    define ({name}, cell, float);" for name in defined),
            *_template_lines(used), *body, "}"]
    return "\n".join(out) + "\n"


def footprint(cell: str) -> str:
    """The kit's cell_footprint: the cell's name without its drive (poly_sentry__inv for
    poly_sentry__inv_1), so that a resizer that keeps footprints swaps drives only."""
    return cell.rsplit("_", 1)[0]


def _required(max_capacitance: float | None, cell: str, pin: str) -> float:
    if max_capacitance is None:
        raise ValueError(f"{cell}/{pin} has no max_capacitance: characterise it (capacitance_limit)")
    return max_capacitance


def _cell_lines(cell: Cell, limits: dict, used: dict[str, Table]) -> list[str]:
    out = [f'    cell ("{cell.name}") {{', f"        area : {_num(cell.area)};",
           f'        cell_footprint : "{footprint(cell.name)}";']
    if not cell.inputs and not cell.outputs:
        # A tap: a placement-only master; keep synthesis and resizing away from it.
        out.append("        dont_use : true;")
    out += [f"        {name} : {_num(value)};" for name, value in sorted(cell.attributes.items())]
    if cell.cell_leakage_power is not None:
        out.append(f"        cell_leakage_power : {_num(cell.cell_leakage_power)};")
    for state in cell.leakage:
        out += ["        leakage_power () {",
                f'            when : "{state.when}";',
                f"            value : {_num(state.power)};",
                "        }"]
    if cell.ff is not None:
        ff = cell.ff
        out += [f'        ff ("{ff.state[0]}", "{ff.state[1]}") {{',
                *([f'            clear : "{ff.clear}";'] if ff.clear else []),
                f'            clocked_on : "{ff.clocked_on}";',
                f'            next_state : "{ff.next_state}";',
                "        }"]
    for pin in cell.power_pins:
        out += [f'        pg_pin ("{pin}") {{', f'            voltage_name : "{pin}";',
                f'            pg_type : "{PG_TYPES[pin]}";']
        if pin in BIAS_OF and BIAS_OF[pin] in cell.power_pins:
            out.append(f'            related_bias_pin : "{BIAS_OF[pin]}";')
        if pin in ("VPB", "VNB"):
            out.append('            physical_connection : "device_layer";')
        out.append("        }")
    rails = ['            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";']
    ind = " " * 16
    for pin in cell.inputs:
        out += [f'        pin ("{pin.name}") {{', '            direction : "input";',
                *(["            clock : true;"] if pin.clock else []),
                f"            capacitance : {_num(pin.capacitance)};",
                f"            rise_capacitance : {_num(pin.rise_capacitance)};",
                f"            fall_capacitance : {_num(pin.fall_capacitance)};",
                f"            max_transition : {_num(limits['max_transition'])};", *rails]
        if pin.rise_power or pin.fall_power:
            out.append("            internal_power () {")
            for kind in POWER_TABLES:
                if getattr(pin, kind):
                    out += _table_lines(kind, INPUT_POWER_TEMPLATE, getattr(pin, kind), ind, used)
            out.append("            }")
        for check in pin.constraints:
            out += ["            timing () {", f'{ind}related_pin : "{check.related_pin}";',
                    *([f'{ind}related_output_pin : "{check.related_output_pin}";'] if check.related_output_pin else []),
                    f'{ind}timing_type : "{check.timing_type}";',
                    f"{ind}violation_delay_degrade_pct : {VIOLATION_DELAY_DEGRADE_PCT};"]
            for kind in CONSTRAINT_TABLES:
                table = getattr(check, kind)
                if table:
                    template = CONSTRAINT_TEMPLATE if table.index_2 else WIDTH_TEMPLATE
                    out += _table_lines(kind, template, table, ind, used)
            out.append("            }")
        out.append("        }")
    for pin in cell.outputs:
        out += [f'        pin ("{pin.name}") {{', '            direction : "output";',
                *([f'            function : "{_function(pin.function)}";'] if pin.function else []),
                f"            max_capacitance : {_num(_required(pin.max_capacitance, cell.name, pin.name))};",
                f"            max_transition : {_num(limits['max_transition'])};",
                '            power_down_function : "(!VPWR + VGND)";', *rails]
        for arc in pin.arcs:
            out += ["            timing () {", f'{ind}related_pin : "{arc.related_pin}";',
                    f'{ind}timing_sense : "{arc.timing_sense}";', f'{ind}timing_type : "{arc.timing_type}";']
            for kind in ARC_DELAY_TABLES:
                if getattr(arc, kind):
                    out += _table_lines(kind, DELAY_TEMPLATE, getattr(arc, kind), ind, used)
            out.append("            }")
            if arc.rise_power or arc.fall_power:
                out += ["            internal_power () {", f'{ind}related_pin : "{arc.related_pin}";']
                for kind in POWER_TABLES:
                    if getattr(arc, kind):
                        out += _table_lines(kind, POWER_TEMPLATE, getattr(arc, kind), ind, used)
                out.append("            }")
        out.append("        }")
    out.append("    }")
    return out


def write_liberty(path: Path, spec: Spec, corner: Corner, cells: Sequence[Cell]) -> Path:
    """Write one corner's Liberty atomically (temp file, then rename)."""
    path = Path(path)
    write_atomic(path, liberty_text(spec, corner, cells))
    return path


# --- reader ---------------------------------------------------------------------------------

@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict[str, str]                   # simple attributes, last one wins
    complex: list[tuple[str, list[str]]]    # name(args); e.g. index_1, values, voltage_map
    groups: list["Group"]

    def sub(self, kind: str) -> Iterator["Group"]:
        return (g for g in self.groups if g.kind == kind)

    def one(self, kind: str) -> "Group":
        found = list(self.sub(kind))
        if len(found) != 1:
            raise ValueError(f"{self.kind}({', '.join(self.args)}): expected one {kind} group, found {len(found)}")
        return found[0]

    def complex_attr(self, name: str) -> list[str]:
        for n, args in self.complex:
            if n == name:
                return args
        raise ValueError(f"{self.kind}({', '.join(self.args)}): no {name}")


_LEX = re.compile(r'\s+|/\*.*?\*/|\\\n|"((?:[^"\\]|\\.)*)"|([{}();:,])|([^\s{}();:,"]+)', re.S)


def _tokens(text: str) -> Iterator[str]:
    pos = 0
    while pos < len(text):
        m = _LEX.match(text, pos)
        if not m:
            raise ValueError(f"Liberty: cannot read at offset {pos}: {text[pos:pos + 30]!r}")
        pos = m.end()
        if m.group(1) is not None:
            yield '"' + m.group(1)          # quoted: keep a marker so punctuation inside is data
        elif m.group(2) or m.group(3):
            yield m.group(2) or m.group(3)


def parse_groups(text: str) -> Group:
    """Parse Liberty text into its group tree; returns the top (library) group."""
    toks = list(_tokens(text)) + ["}"]   # the file is the body of an implicit top group
    pos = 0

    def value(tok: str) -> str:
        return tok[1:] if tok.startswith('"') else tok

    def upto(end: str) -> list[str]:
        """Values from pos up to the `end` token; pos moves past it."""
        nonlocal pos
        try:
            stop = toks.index(end, pos)
        except ValueError:
            raise ValueError(f"Liberty: missing {end!r} after {toks[pos - 1]!r}") from None
        found, pos = toks[pos:stop], stop + 1
        return [value(t) for t in found if t != ","]

    def body(g: Group) -> Group:
        nonlocal pos
        while pos < len(toks) and toks[pos] != "}":
            name, sep = toks[pos], toks[pos + 1] if pos + 1 < len(toks) else None
            pos += 2
            if sep == ":":
                g.attrs[name] = " ".join(upto(";"))
            elif sep == "(":
                args = upto(")")
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    g.groups.append(body(Group(name, args, {}, [], [])))
                else:
                    pos += pos < len(toks) and toks[pos] == ";"
                    g.complex.append((name, args))
            else:
                raise ValueError(f"Liberty: unexpected {sep!r} after {name!r}")
        if pos >= len(toks):
            raise ValueError(f"Liberty: group {g.kind}({', '.join(g.args)}) is not closed")
        pos += 1
        return g

    top = body(Group("", [], {}, [], []))
    if pos != len(toks) or [g.kind for g in top.groups] != ["library"]:
        raise ValueError("Liberty: expected exactly one library (...) { } group")
    return top.groups[0]


def _floats(csv: str) -> tuple[float, ...]:
    return tuple(float(x) for x in csv.replace(",", " ").split())


def _table(g: Group) -> Table:
    """A table group: 2-D, 1-D (no index_2) or a scalar (the built-in "scalar" template)."""
    rows = tuple(_floats(row) for row in g.complex_attr("values"))
    if g.args == [SCALAR]:
        return Table((), (), ((rows[0][0],),))
    index_1 = _floats(g.complex_attr("index_1")[0])
    if not any(name == "index_2" for name, _ in g.complex):
        return Table(index_1, (), tuple((v,) for v in rows[0]))
    return Table(index_1, _floats(g.complex_attr("index_2")[0]), rows)


def _tables(g: Group | None, kinds: Sequence[str]) -> list[Table | None]:
    """Each named table of a group, None where the group (or the table) is absent."""
    found = {kind: _table(t) for kind in kinds for t in (g.sub(kind) if g else ())}
    return [found.get(kind) for kind in kinds]


def _unquote_function(f: str) -> str:
    f = f.strip()
    return f[1:-1] if f.startswith("(") and f.endswith(")") else f


def _arcs(pin: Group) -> tuple[Arc, ...]:
    """The output pin's timing arcs, each with the internal power related to the same pin."""
    power = {g.attrs["related_pin"]: g for g in pin.sub("internal_power") if "related_pin" in g.attrs}
    return tuple(Arc(t.attrs["related_pin"], t.attrs.get("timing_sense", NON_UNATE),
                     *_tables(t, ARC_DELAY_TABLES), *_tables(power.get(t.attrs["related_pin"]), POWER_TABLES),
                     t.attrs.get("timing_type", COMBINATIONAL))
                 for t in pin.sub("timing"))


def _input_pin(p: Group) -> InputPin:
    """An input pin: capacitances, its own internal power (the group without a related pin or a
    condition) and its timing checks."""
    own = next((g for g in p.sub("internal_power") if "related_pin" not in g.attrs and "when" not in g.attrs), None)
    checks = tuple(Constraint(t.attrs["related_pin"], t.attrs["timing_type"], *_tables(t, CONSTRAINT_TABLES),
                              t.attrs.get("related_output_pin", "")) for t in p.sub("timing"))
    return InputPin(p.args[0], *(float(p.attrs[k]) for k in ("rise_capacitance", "fall_capacitance", "capacitance")),
                    p.attrs.get("clock") == "true", *_tables(own, POWER_TABLES), checks)


def _flip_flop(c: Group) -> FlipFlop | None:
    if not any(True for _ in c.sub("ff")):
        return None
    ff = c.one("ff")
    return FlipFlop(ff.attrs["clocked_on"], ff.attrs["next_state"], ff.attrs.get("clear", ""), tuple(ff.args))


def read_liberty(path: Path, only: set[str] | None = None) -> Library:
    """Read back a Liberty file (ours, or a kit-style one) into the data the writer takes; with
    `only`, just those cells (the kit's library holds cells this reader has no use for)."""
    top = parse_groups(Path(path).read_text())
    op = top.one("operating_conditions")
    floats = {args[0] for name, args in top.complex if name == "define" and args[1:] == ["cell", "float"]}
    cells = []
    for c in top.sub("cell"):
        if only is not None and c.args[0] not in only:
            continue
        pins = list(c.sub("pin"))
        inputs = tuple(_input_pin(p) for p in pins if p.attrs.get("direction") == "input")
        outputs = tuple(OutputPin(p.args[0], _unquote_function(p.attrs.get("function", "")), _arcs(p),
                                  float(p.attrs["max_capacitance"]) if "max_capacitance" in p.attrs else None)
                        for p in pins if p.attrs.get("direction") == "output")
        cells.append(Cell(c.args[0], float(c.attrs["area"]), tuple(g.args[0] for g in c.sub("pg_pin")), inputs,
                          outputs,
                          tuple(Leakage(g.attrs["when"], float(g.attrs["value"])) for g in c.sub("leakage_power")),
                          float(c.attrs["cell_leakage_power"]) if "cell_leakage_power" in c.attrs else None,
                          _flip_flop(c), {k: float(v) for k, v in c.attrs.items() if k in floats}))
    return Library(top.args[0], op.args[0], float(op.attrs["voltage"]), float(op.attrs["temperature"]), tuple(cells))


# --- output limits ----------------------------------------------------------------------------

def capacitance_limit(pin: OutputPin, max_transition: float, step: float) -> float:
    """The largest load, in whole `step`s (pF), at which no transition table of the pin passes
    max_transition at any of its input slews, the table linear in the load between its loads; the
    tables' largest load if none reaches max_transition below it (the tables say nothing past it)."""
    limit = pin.largest_load()
    for arc in pin.arcs:
        for table in (t for t in (arc.rise_transition, arc.fall_transition) if t is not None):
            for row in table.values:
                if row[0] > max_transition:
                    raise ValueError(f"{pin.name}: transition {row[0]:g} ns at the smallest load {table.index_2[0]:g}"
                                     f" pF passes max_transition {max_transition:g} ns")
                for (c0, t0), (c1, t1) in zip(zip(table.index_2, row), zip(table.index_2[1:], row[1:])):
                    if t1 > max_transition:
                        limit = min(limit, c0 + (max_transition - t0) * (c1 - c0) / (t1 - t0))
                        break
    return round(math.floor(limit / step + 1e-9) * step, 10)


def capacitance_limit_problems(lib: Library, max_transition: float, step: float) -> list[str]:
    """Outputs whose max_capacitance lets the transition pass max_transition, or is a whole step
    below where it reaches it (within the tables' loads)."""
    problems = []
    for cell in lib.cells:
        for pin in cell.outputs:
            where, cap = f"{lib.corner} {cell.name}/{pin.name}", pin.max_capacitance
            if cap is None:
                problems.append(f"{where}: no max_capacitance")
            elif pin.transition_at(cap) > max_transition * (1 + 1e-9):
                problems.append(f"{where}: at max_capacitance {cap:g} pF the transition is "
                                f"{pin.transition_at(cap):.4g} ns, past max_transition {max_transition:g} ns")
            elif cap + step <= pin.largest_load() * (1 + 1e-9) and pin.transition_at(cap + step) <= max_transition:
                problems.append(f"{where}: max_capacitance {cap:g} pF is a step ({step:g} pF) or more below where "
                                f"the transition reaches max_transition {max_transition:g} ns")
    return problems


# --- committed vs regenerated ---------------------------------------------------------------

# "Within 1 % or the floor, whichever is larger". Time's floor is 0.5 ps; the others are set far
# below any figure of a real cell so that only values near zero (e.g. fall energy) use them.
REL_TOLERANCE = 0.01
ABS_FLOOR = {"time": 0.0005, "capacitance": 1e-6, "energy": 1e-5, "leakage": 1e-6}


def _close(a: float, b: float, quantity: str) -> bool:
    return abs(a - b) <= max(REL_TOLERANCE * max(abs(a), abs(b)), ABS_FLOOR[quantity])


def _present(thing, kinds: Sequence[str]) -> tuple[str, ...]:
    return tuple(k for k in kinds if getattr(thing, k) is not None)


def _shape(cell: Cell) -> tuple:
    """Everything about a cell that is not a measured figure."""
    return (cell.power_pins, cell.ff, [s.when for s in cell.leakage], cell.cell_leakage_power is None,
            sorted(cell.attributes),
            [(p.name, p.clock, _present(p, POWER_TABLES),
              [(c.related_pin, c.timing_type, c.related_output_pin, _present(c, CONSTRAINT_TABLES))
               for c in p.constraints]) for p in cell.inputs],
            [(p.name, p.function, [(r.related_pin, r.timing_sense, r.timing_type,
                                    _present(r, ARC_DELAY_TABLES + POWER_TABLES)) for r in p.arcs])
             for p in cell.outputs])


def compare_libraries(committed: Library, regenerated: Library) -> list[str]:
    """Every figure of `regenerated` within 1 % (or its floor) of `committed`; returns the differences."""
    diffs: list[str] = []

    def figure(where: str, quantity: str, a: float, b: float) -> None:
        if not _close(a, b, quantity):
            diffs.append(f"{where}: committed {a:.7g}, regenerated {b:.7g}")

    def table(where: str, quantity: str, a: Table, b: Table) -> None:
        if a.index_1 != b.index_1 or a.index_2 != b.index_2:
            diffs.append(f"{where}: index differs")
            return
        for i, (ra, rb) in enumerate(zip(a.values, b.values)):
            for j, (x, y) in enumerate(zip(ra, rb)):
                figure(f"{where}[{i}][{j}]", quantity, x, y)

    def tables(where: str, a, b, kinds: Sequence[str], quantity: str) -> None:
        for kind in _present(a, kinds):
            table(f"{where} {kind}", quantity, getattr(a, kind), getattr(b, kind))

    for name in ("corner", "voltage", "temperature"):
        if getattr(committed, name) != getattr(regenerated, name):
            diffs.append(f"{name}: committed {getattr(committed, name)}, regenerated {getattr(regenerated, name)}")
    names_a, names_b = [c.name for c in committed.cells], [c.name for c in regenerated.cells]
    if names_a != names_b:
        diffs.append(f"cells: committed {names_a}, regenerated {names_b}")
    for a in committed.cells:
        if a.name not in names_b:
            continue
        b = regenerated.cell(a.name)
        if _shape(a) != _shape(b):
            diffs.append(f"{a.name}: pins, functions, arcs, checks, flip-flop or leakage states differ")
            continue
        if a.area != b.area:
            diffs.append(f"{a.name} area: committed {a.area}, regenerated {b.area}")
        for sa, sb in zip(a.leakage, b.leakage):
            figure(f"{a.name} leakage {sa.when}", "leakage", sa.power, sb.power)
        if a.cell_leakage_power is not None:
            figure(f"{a.name} cell_leakage_power", "leakage", a.cell_leakage_power, b.cell_leakage_power)
        for name in sorted(a.attributes):
            figure(f"{a.name} {name}", "time", a.attributes[name], b.attributes[name])
        for pa, pb in zip(a.inputs, b.inputs):
            figure(f"{a.name}/{pa.name} capacitance", "capacitance", pa.capacitance, pb.capacitance)
            figure(f"{a.name}/{pa.name} rise_capacitance", "capacitance", pa.rise_capacitance, pb.rise_capacitance)
            figure(f"{a.name}/{pa.name} fall_capacitance", "capacitance", pa.fall_capacitance, pb.fall_capacitance)
            tables(f"{a.name}/{pa.name} internal_power", pa, pb, POWER_TABLES, "energy")
            for ca, cb in zip(pa.constraints, pb.constraints):
                tables(f"{a.name}/{ca.related_pin}->{pa.name} {ca.timing_type}", ca, cb, CONSTRAINT_TABLES, "time")
        for pa, pb in zip(a.outputs, b.outputs):
            figure(f"{a.name}/{pa.name} max_capacitance", "capacitance", pa.max_capacitance, pb.max_capacitance)
            for ra, rb in zip(pa.arcs, pb.arcs):
                where = f"{a.name}/{ra.related_pin}->{pa.name}"
                tables(where, ra, rb, ARC_DELAY_TABLES, "time")
                tables(where, ra, rb, POWER_TABLES, "energy")
    return diffs
