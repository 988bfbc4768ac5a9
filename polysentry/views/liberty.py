"""Liberty views: the data a Liberty file holds, its writer and reader, table interpolation,
and the committed-vs-regenerated comparison CI runs.

Units are the kit's: time ns, capacitance pF, voltage V, current mA, leakage nW, internal
energy pJ per transition. NLDM tables have index_1 = input slew, index_2 = output load.
"""
from __future__ import annotations

import math
import re
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path
from typing import Iterator, Sequence

from polysentry.spec import Corner, Spec
from polysentry.views import write_atomic

DELAY_TEMPLATE = "delay_template"
POWER_TEMPLATE = "power_template"
# Supply pins by role, named as the kit names them; the Liberty pg_type of each.
PG_TYPES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
BIAS_OF = {"VPWR": "VPB", "VGND": "VNB"}  # related_bias_pin of a rail, when the cell has it
NEGATIVE_UNATE = "negative_unate"
POSITIVE_UNATE = "positive_unate"


# --- data -----------------------------------------------------------------------------------

@dataclass(frozen=True)
class Table:
    index_1: tuple[float, ...]              # input slew, ns
    index_2: tuple[float, ...]              # output load, pF
    values: tuple[tuple[float, ...], ...]   # values[slew][load]

    def at(self, slew: float, load: float) -> float:
        """Bilinear interpolation, linear extrapolation past the grid (as OpenSTA does)."""
        i, u = _segment(self.index_1, slew)
        j, w = _segment(self.index_2, load)
        v = self.values
        return ((1 - u) * (1 - w) * v[i][j] + u * (1 - w) * v[i + 1][j]
                + (1 - u) * w * v[i][j + 1] + u * w * v[i + 1][j + 1])


def _segment(index: tuple[float, ...], x: float) -> tuple[int, float]:
    k = min(max(bisect_right(index, x) - 1, 0), len(index) - 2)
    return k, (x - index[k]) / (index[k + 1] - index[k])


@dataclass(frozen=True)
class Arc:
    related_pin: str
    timing_sense: str           # negative_unate or positive_unate
    cell_rise: Table
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table
    rise_power: Table           # internal energy of an output rise, pJ
    fall_power: Table


@dataclass(frozen=True)
class InputPin:
    name: str
    rise_capacitance: float     # pF
    fall_capacitance: float
    capacitance: float | None = None   # default: the mean of rise and fall, as the kit's Liberty has it

    def __post_init__(self) -> None:
        if self.capacitance is None:
            object.__setattr__(self, "capacitance", (self.rise_capacitance + self.fall_capacitance) / 2)


@dataclass(frozen=True)
class OutputPin:
    name: str
    function: str               # Liberty syntax, e.g. "!A"
    arcs: tuple[Arc, ...]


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


def _table_lines(kind: str, template: str, t: Table, indent: str) -> list[str]:
    next_row = ", \\\n" + indent + " " * 11     # one row of the table per line, as the kit writes them
    rows = next_row.join(f'"{_csv(r)}"' for r in t.values)
    return [f'{indent}{kind} ("{template}") {{',
            f'{indent}    index_1("{_csv(t.index_1)}");',
            f'{indent}    index_2("{_csv(t.index_2)}");',
            f"{indent}    values({rows});",
            f"{indent}}}"]


def _placeholders(n: int) -> str:
    """A template's index: 1, 2, ..., n (every table gives its own)."""
    return ", ".join(str(k + 1) for k in range(n))


def liberty_text(spec: Spec, corner: Corner, cells: Sequence[Cell]) -> str:
    ch, limits = spec.characterization, spec.limits
    delay_pct = _num(100 * ch["delay_threshold"])
    lo_pct, hi_pct = (_num(100 * x) for x in ch["slew_thresholds"])
    n_slew, n_load = len(ch["input_slews"]), len(ch["loads"])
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
    out += ['    slew_derate_from_library : 1;',
            f'    lu_table_template ("{DELAY_TEMPLATE}") {{',
            '        variable_1 : "input_net_transition";',
            '        variable_2 : "total_output_net_capacitance";',
            f'        index_1 ("{_placeholders(n_slew)}");',
            f'        index_2 ("{_placeholders(n_load)}");',
            "    }",
            f'    power_lut_template ("{POWER_TEMPLATE}") {{',
            '        variable_1 : "input_transition_time";',
            '        variable_2 : "total_output_net_capacitance";',
            f'        index_1 ("{_placeholders(n_slew)}");',
            f'        index_2 ("{_placeholders(n_load)}");',
            "    }"]
    for cell in cells:
        out += [""] + _cell_lines(cell, limits)
    out.append("}")
    return "\n".join(out) + "\n"


def _cell_lines(cell: Cell, limits: dict) -> list[str]:
    out = [f'    cell ("{cell.name}") {{', f"        area : {_num(cell.area)};"]
    if not cell.inputs and not cell.outputs:
        # A tap: a placement-only master; keep synthesis and resizing away from it.
        out.append("        dont_use : true;")
    if cell.cell_leakage_power is not None:
        out.append(f"        cell_leakage_power : {_num(cell.cell_leakage_power)};")
    for state in cell.leakage:
        out += ["        leakage_power () {",
                f'            when : "{state.when}";',
                f"            value : {_num(state.power)};",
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
    for pin in cell.inputs:
        out += [f'        pin ("{pin.name}") {{', '            direction : "input";',
                f"            capacitance : {_num(pin.capacitance)};",
                f"            rise_capacitance : {_num(pin.rise_capacitance)};",
                f"            fall_capacitance : {_num(pin.fall_capacitance)};",
                f"            max_transition : {_num(limits['max_transition'])};", *rails,
                "        }"]
    for pin in cell.outputs:
        out += [f'        pin ("{pin.name}") {{', '            direction : "output";',
                f'            function : "({pin.function})";',
                f"            max_capacitance : {_num(limits['max_capacitance'])};",
                f"            max_transition : {_num(limits['max_transition'])};",
                '            power_down_function : "(!VPWR + VGND)";', *rails]
        for arc in pin.arcs:
            ind = " " * 16
            out += ["            timing () {", f'{ind}related_pin : "{arc.related_pin}";',
                    f'{ind}timing_sense : "{arc.timing_sense}";', f'{ind}timing_type : "combinational";']
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                out += _table_lines(kind, DELAY_TEMPLATE, getattr(arc, kind), ind)
            out += ["            }", "            internal_power () {", f'{ind}related_pin : "{arc.related_pin}";']
            for kind in ("rise_power", "fall_power"):
                out += _table_lines(kind, POWER_TEMPLATE, getattr(arc, kind), ind)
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
    return Table(_floats(g.complex_attr("index_1")[0]), _floats(g.complex_attr("index_2")[0]),
                 tuple(_floats(row) for row in g.complex_attr("values")))


def _unquote_function(f: str) -> str:
    f = f.strip()
    return f[1:-1] if f.startswith("(") and f.endswith(")") else f


DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


def _has(g: Group, kinds: Sequence[str]) -> bool:
    return all(any(True for _ in g.sub(k)) for k in kinds)


def _arcs(pin: Group) -> tuple[Arc, ...]:
    """The output pin's arcs that have all four delay tables and internal power (so a kit flop's
    one-sided reset arc is left out)."""
    power = {g.attrs.get("related_pin"): g for g in pin.sub("internal_power") if _has(g, POWER_TABLES)}
    return tuple(Arc(t.attrs["related_pin"], t.attrs.get("timing_sense", "non_unate"),
                     *(_table(t.one(k)) for k in DELAY_TABLES),
                     *(_table(power[t.attrs["related_pin"]].one(k)) for k in POWER_TABLES))
                 for t in pin.sub("timing") if _has(t, DELAY_TABLES) and t.attrs["related_pin"] in power)


def read_liberty(path: Path, only: set[str] | None = None) -> Library:
    """Read back a Liberty file (ours, or a kit-style one) into the data the writer takes; with
    `only`, just those cells (the kit's library holds cells this reader has no use for)."""
    top = parse_groups(Path(path).read_text())
    op = top.one("operating_conditions")
    cells = []
    for c in top.sub("cell"):
        if only is not None and c.args[0] not in only:
            continue
        pins = list(c.sub("pin"))
        inputs = tuple(InputPin(p.args[0], *(float(p.attrs[k]) for k in ("rise_capacitance", "fall_capacitance",
                                                                           "capacitance")))
                       for p in pins if p.attrs.get("direction") == "input")
        outputs = tuple(OutputPin(p.args[0], _unquote_function(p.attrs["function"]), _arcs(p))
                        for p in pins if p.attrs.get("direction") == "output")
        cells.append(Cell(c.args[0], float(c.attrs["area"]), tuple(g.args[0] for g in c.sub("pg_pin")), inputs,
                          outputs,
                          tuple(Leakage(g.attrs["when"], float(g.attrs["value"])) for g in c.sub("leakage_power")),
                          float(c.attrs["cell_leakage_power"]) if "cell_leakage_power" in c.attrs else None))
    return Library(top.args[0], op.args[0], float(op.attrs["voltage"]), float(op.attrs["temperature"]), tuple(cells))


# --- committed vs regenerated ---------------------------------------------------------------

# "Within 1 % or the floor, whichever is larger". Time's floor is 0.5 ps; the others are set far
# below any figure of a real cell so that only values near zero (e.g. fall energy) use them.
REL_TOLERANCE = 0.01
ABS_FLOOR = {"time": 0.0005, "capacitance": 1e-6, "energy": 1e-5, "leakage": 1e-6}


def _close(a: float, b: float, quantity: str) -> bool:
    return abs(a - b) <= max(REL_TOLERANCE * max(abs(a), abs(b)), ABS_FLOOR[quantity])


def _shape(cell: Cell) -> tuple:
    """Everything about a cell that is not a measured figure."""
    return (cell.power_pins, [p.name for p in cell.inputs], [s.when for s in cell.leakage],
            cell.cell_leakage_power is None,
            [(p.name, p.function, [(r.related_pin, r.timing_sense) for r in p.arcs]) for p in cell.outputs])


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
            diffs.append(f"{a.name}: pins, functions, arcs or leakage states differ")
            continue
        if a.area != b.area:
            diffs.append(f"{a.name} area: committed {a.area}, regenerated {b.area}")
        for sa, sb in zip(a.leakage, b.leakage):
            figure(f"{a.name} leakage {sa.when}", "leakage", sa.power, sb.power)
        if a.cell_leakage_power is not None:
            figure(f"{a.name} cell_leakage_power", "leakage", a.cell_leakage_power, b.cell_leakage_power)
        for pa, pb in zip(a.inputs, b.inputs):
            figure(f"{a.name}/{pa.name} capacitance", "capacitance", pa.capacitance, pb.capacitance)
            figure(f"{a.name}/{pa.name} rise_capacitance", "capacitance", pa.rise_capacitance, pb.rise_capacitance)
            figure(f"{a.name}/{pa.name} fall_capacitance", "capacitance", pa.fall_capacitance, pb.fall_capacitance)
        for pa, pb in zip(a.outputs, b.outputs):
            for ra, rb in zip(pa.arcs, pb.arcs):
                where = f"{a.name}/{ra.related_pin}->{pa.name}"
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    table(f"{where} {kind}", "time", getattr(ra, kind), getattr(rb, kind))
                for kind in ("rise_power", "fall_power"):
                    table(f"{where} {kind}", "energy", getattr(ra, kind), getattr(rb, kind))
    return diffs
