"""The Verilog views: a flop's timing checks are its Liberty constraints at the SDC's input
transition, in the specify block and as the always blocks Icarus runs; in Icarus an edge just
inside each window makes Q unknown and one just outside does not; the writer refuses a window or
a width it cannot write; Yosys reads the library's Verilog with plain read_verilog and its Liberty
with read_liberty -lib, and a damaged copy of either is caught."""
from __future__ import annotations

import dataclasses
import json
import re
import subprocess
from pathlib import Path

import pytest

from polysentry.signoff import steps
from polysentry.views.liberty import Constraint, Library, Table, read_liberty
from polysentry.views.verilog import (BEHAVIORAL, blackbox_path, blackbox_text, path_delays, verilog_path,
                                      verilog_text, write_verilog)

SPEC = steps.spec()
SLEW, LOAD = SPEC.sdc["input_transition"], SPEC.sdc["output_load"]
TT = steps.LIBRARY / "lib" / f"{SPEC.library}__{SPEC.corners[0].name}.lib"
FLOP = SPEC.cell_name("dffr_1")
# Pulse widths the flop's tests give it (the kit's: CLK high and low, RESET_B low), ns.
WIDTHS = {("CLK", "rise_constraint"): 0.21, ("CLK", "fall_constraint"): 0.17, ("RESET_B", "fall_constraint"): 0.26}
STEP = 0.001        # ns: how far inside or outside a window an edge is put


def flat_table(value: float) -> Table:
    """A 1-D min_pulse_width table over the pin's own slew (as the kit's constraint_3_0_1), one value."""
    return Table((0.01, 0.5, 1.5), (), ((value,),) * 3)


def with_constraint(library: Library, pin: str, constraint: Constraint) -> Library:
    """The library with the flop pin's constraints of the same timing_type replaced by `constraint`."""
    def replaced(p):
        if p.name != pin:
            return p
        kept = tuple(c for c in p.constraints if c.timing_type != constraint.timing_type)
        return dataclasses.replace(p, constraints=kept + (constraint,))
    cells = tuple(dataclasses.replace(c, inputs=tuple(map(replaced, c.inputs))) if c.name == FLOP else c
                  for c in library.cells)
    return dataclasses.replace(library, cells=cells)


def with_widths(library: Library) -> Library:
    """The library with the flop's min_pulse_width constraints those of WIDTHS."""
    for pin in ("CLK", "RESET_B"):
        tables = {side: flat_table(v) for (name, side), v in WIDTHS.items() if name == pin}
        library = with_constraint(library, pin, Constraint(pin, "min_pulse_width", tables.get("rise_constraint"),
                                                           tables.get("fall_constraint"), "Q"))
    return library


def constraint(library: Library, pin: str, timing_type: str) -> Constraint:
    [found] = [c for p in library.cell(FLOP).inputs if p.name == pin for c in p.constraints
               if c.timing_type == timing_type]
    return found


def constraint_value(library: Library, pin: str, timing_type: str, side: str) -> float:
    """A flop constraint at the SDC's input transition for both the clock's and the pin's slew."""
    return getattr(constraint(library, pin, timing_type), side).at(SLEW, SLEW)


# Each limit of the flop's model: (pin, timing_type, table).
LIMITS = {"setup_rise": ("D", "setup_rising", "rise_constraint"),
          "setup_fall": ("D", "setup_rising", "fall_constraint"),
          "hold_rise": ("D", "hold_rising", "rise_constraint"), "hold_fall": ("D", "hold_rising", "fall_constraint"),
          "recovery": ("RESET_B", "recovery_rising", "rise_constraint"),
          "removal": ("RESET_B", "removal_rising", "rise_constraint"),
          "high": ("CLK", "min_pulse_width", "rise_constraint"), "low": ("CLK", "min_pulse_width", "fall_constraint"),
          "reset_low": ("RESET_B", "min_pulse_width", "fall_constraint")}


def limits(library: Library) -> dict[str, float]:
    """Every limit of the flop as the model must write it (a negative one as 0), ns."""
    return {name: max(constraint_value(library, *where), 0.0) for name, where in LIMITS.items()}


@pytest.fixture(scope="module")
def library() -> Library:
    return with_widths(read_liberty(TT))


@pytest.fixture
def models(library: Library, tmp_path: Path) -> Path:
    return write_verilog(tmp_path / "poly_sentry.v", library, SLEW, LOAD)


# --- the checks as written ----------------------------------------------------------------------

_CHECK = re.compile(r"^\s*(\$\w+)\((.*), notifier\);$", re.M)


def specify_checks(text: str) -> set[tuple]:
    """(task, argument, ...) of every timing check, numbers as floats."""
    return {(task, *(float(a) if re.fullmatch(r"[\d.]+", a) else a for a in args.split(", ")))
            for task, args in _CHECK.findall(text)}


def test_specify_checks_are_the_liberty_constraints(library: Library, models: Path) -> None:
    """The kit's conventions: a $setuphold per D edge (rise tables for posedge D), only while
    RESET_B is released; a $recrem of RESET_B's release against CLK; $width of CLK's high and low
    pulse and of RESET_B's low pulse. The flop's hold and recovery are negative and written 0."""
    lim = limits(library)
    assert constraint_value(library, "D", "hold_rising", "rise_constraint") < 0
    assert constraint_value(library, "RESET_B", "recovery_rising", "rise_constraint") < 0
    when = " &&& released"
    expected = {("$setuphold", f"posedge CLK{when}", f"posedge D{when}", lim["setup_rise"], lim["hold_rise"]),
                ("$setuphold", f"posedge CLK{when}", f"negedge D{when}", lim["setup_fall"], lim["hold_fall"]),
                ("$recrem", "posedge RESET_B", "posedge CLK", lim["recovery"], lim["removal"]),
                ("$width", f"posedge CLK{when}", lim["high"], 0.0), ("$width", f"negedge CLK{when}", lim["low"], 0.0),
                ("$width", "negedge RESET_B", lim["reset_low"], 0.0)}
    found = {c[:-2]: c[-2:] for c in specify_checks(models.read_text())}
    assert found.keys() == {c[:-2] for c in expected}
    for check in expected:
        assert found[check[:-2]] == pytest.approx(check[-2:], abs=5e-7), check
    assert "released = ~RESET_B === 1'b0;" in models.read_text()


def test_behavioral_checks_carry_the_same_limits(library: Library, models: Path) -> None:
    """The always blocks compare with the specify checks' own numbers, and only those."""
    text = models.read_text()
    behavioral = text.split(f"`ifdef {BEHAVIORAL}")[1].split("`endif")[0]
    specify = {n for c in specify_checks(text) for n in c[1:] if isinstance(n, float) and n > 0}
    assert {float(n) for n in re.findall(r"< ([\d.]+)\)", behavioral)} == specify


def test_committed_verilog_is_what_the_writer_makes_of_the_committed_liberty() -> None:
    typical = read_liberty(TT)
    assert verilog_path(steps.LIBRARY / "verilog", SPEC.library).read_text() == verilog_text(typical, SLEW, LOAD,
                                                                                             steps.monitors())
    assert blackbox_path(steps.LIBRARY / "verilog", SPEC.library).read_text() == blackbox_text(typical)


# --- the checks in Icarus -------------------------------------------------------------------------

def window_cases(lim: dict[str, float]) -> dict[str, tuple[list[tuple[float, str, int]], str]]:
    """name -> (edges (time ns, signal, value), Q at the end). Every case starts with CLK and D
    low, RESET_B asserted until 1 ns (unless it says otherwise), and checks around CLK's rise at 20."""
    t, s = 20.0, STEP
    released = [(1.0, "rb", 1)]
    one_first = released + [(2.0, "d", 1), (10.0, "clk", 1), (12.0, "clk", 0)]   # Q is 1 before 20
    cases = {}
    for side, before, after in (("inside", +s, -s), ("outside", -s, +s)):
        outside = {   # name -> (edges, Q when the edge is outside)
            "setup of D rising": (released + [(t - lim["setup_rise"] + before, "d", 1), (t, "clk", 1)], "1"),
            "setup of D falling": (one_first + [(t - lim["setup_fall"] + before, "d", 0), (t, "clk", 1)], "0"),
            "hold of D rising": (released + [(t, "clk", 1), (t + lim["hold_rise"] + after, "d", 1)], "0"),
            "hold of D falling": (one_first + [(t, "clk", 1), (t + lim["hold_fall"] + after, "d", 0)], "1"),
            "recovery": ([(2.0, "d", 1), (t - lim["recovery"] + before, "rb", 1), (t, "clk", 1)], "1"),
            "removal": ([(2.0, "d", 1), (t, "clk", 1), (t + lim["removal"] + after, "rb", 1)], "0"),
            "CLK high pulse": (released + [(2.0, "d", 1), (t, "clk", 1), (t + lim["high"] + after, "clk", 0)], "1"),
            "CLK low pulse": (released + [(2.0, "d", 1), (10.0, "clk", 1), (15.0, "d", 0),
                                          (t - lim["low"] + before, "clk", 0), (t, "clk", 1)], "0"),
            "RESET_B low pulse": (one_first + [(t, "rb", 0), (t + lim["reset_low"] + after, "rb", 1)], "0"),
        }
        cases |= {f"{name}, {side}": (edges, "x" if side == "inside" else q) for name, (edges, q) in outside.items()}
    # A D edge inside the setup window while the clear holds the flop is no violation.
    cases["setup of D rising during clear"] = ([(t - lim["setup_rise"] + s, "d", 1), (t, "clk", 1)], "0")
    return cases


def run_cases(models: Path, cases: dict, folder: Path) -> tuple[dict[str, str], str]:
    """Each case on its own instance of the flop in one Icarus run: its Q at 40 ns, and vvp's output."""
    lines = ["`timescale 1ns / 1fs", "module bench;"]
    for n, (edges, _) in enumerate(cases.values()):
        lines += [f"  reg clk{n} = 0, d{n} = 0, rb{n} = 0;", f"  wire q{n};",
                  f"  {FLOP} u{n} (.Q(q{n}), .CLK(clk{n}), .D(d{n}), .RESET_B(rb{n}));",
                  *(f"  initial #{time:.6f} {signal}{n} = 1'b{value};" for time, signal, value in edges),
                  f'  initial #40 $display("Q {n} %b", q{n});']
    (folder / "bench.v").write_text("\n".join(lines + ["endmodule", ""]))
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(folder / "bench.vvp"), str(models),
                    str(folder / "bench.v")], check=True)
    out = subprocess.run(["vvp", "-n", str(folder / "bench.vvp")], capture_output=True, text=True).stdout
    q = dict(re.findall(r"^Q (\d+) (\S)$", out, re.M))
    return {name: q.get(str(n), "?") for n, name in enumerate(cases)}, out


def test_an_edge_inside_a_window_makes_q_unknown_and_one_outside_does_not(library: Library, models: Path,
                                                                        tmp_path: Path) -> None:
    """1 ps either side of each limit, in Icarus (which runs the always blocks by itself); each
    violation is reported once, naming its check."""
    cases = window_cases(limits(library))
    found, out = run_cases(models, cases, tmp_path)
    assert found == {name: q for name, (_, q) in cases.items()}, out
    assert len(re.findall(r"violated at", out)) == sum(q == "x" for _, q in cases.values()), out
    assert "$setuphold(posedge CLK, posedge D) violated at 20.000000 ns" in out


def test_a_zero_delay_shift_register_shifts_without_a_violation(models: Path, tmp_path: Path) -> None:
    """Without -gspecify (no path delays) the second flop's D changes at the clock's instant: with
    a hold of 0 that edge is outside the window (IEEE 1364-2005 15.2), so the register shifts."""
    bench = tmp_path / "shift.v"
    bench.write_text("`timescale 1ns / 1fs\nmodule shift;\n  reg clk, d, rb;\n  wire q1, q2;\n"
                     f"  {FLOP} u1 (.Q(q1), .CLK(clk), .D(d), .RESET_B(rb));\n"
                     f"  {FLOP} u2 (.Q(q2), .CLK(clk), .D(q1), .RESET_B(rb));\n"
                     "  initial begin\n    clk = 0; d = 1; rb = 0;\n    #1 rb = 1;\n    #4 clk = 1;\n"
                     "    #5 clk = 0; d = 0;\n"
                     '    #5 $display("Q %b%b", q1, q2);\n    #5 clk = 1;\n    #5 $display("Q %b%b", q1, q2);\n'
                     "  end\nendmodule\n")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "shift.vvp"), str(models), str(bench)], check=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "shift.vvp")], capture_output=True, text=True).stdout
    assert re.findall(r"^Q (\S+)$", out, re.M) == ["10", "01"] and "violated" not in out, out


def test_icarus_parses_every_specify_check_when_not_told_to_run_them_itself(library: Library, models: Path,
                                                                            tmp_path: Path) -> None:
    """A copy without the line that selects the always blocks under Icarus: Icarus then reads the
    specify checks (and says it does not run them), and an edge inside a window changes nothing."""
    copy = tmp_path / "specify_only.v"
    copy.write_text(models.read_text().replace(f"`define {BEHAVIORAL}\n", "", 1))
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "m.vvp"), str(copy)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    warned = re.findall(r"warning: Timing checks are not supported", compiled.stderr)
    assert len(warned) == len(specify_checks(copy.read_text())) == 6, compiled.stderr
    name = "setup of D rising, inside"
    found, _ = run_cases(copy, {name: window_cases(limits(library))[name]}, tmp_path)
    assert found == {name: "1"}


# --- what the writer refuses ----------------------------------------------------------------------

def written_or_refused(library: Library, folder: Path, refusal: str) -> None:
    """The model of `library` is written, or with a `refusal` (a pattern of the error) refused
    with no file left behind."""
    path = folder / "poly_sentry.v"
    if not refusal:
        assert write_verilog(path, library, SLEW, LOAD).exists()
        return
    with pytest.raises(ValueError, match=refusal):
        write_verilog(path, library, SLEW, LOAD)
    assert not list(folder.iterdir())


def negated(table: Table, offset: float) -> Table:
    return Table(table.index_1, table.index_2, tuple(tuple(offset - v for v in row) for row in table.values))


@pytest.mark.parametrize("offset,refused", [(0.0, True), (1e-6, False)])
@pytest.mark.parametrize("pin,changed,other,side", [
    ("D", "hold_rising", "setup_rising", "rise_constraint"),
    ("D", "hold_rising", "setup_rising", "fall_constraint"),
    ("D", "setup_rising", "hold_rising", "rise_constraint"),
    ("RESET_B", "recovery_rising", "removal_rising", "rise_constraint"),
    ("RESET_B", "removal_rising", "recovery_rising", "rise_constraint")])
def test_a_window_of_no_width_is_refused(library: Library, tmp_path: Path, pin: str, changed: str, other: str,
                                         side: str, offset: float, refused: bool) -> None:
    """One limit set to the other's negative plus `offset`: a sum of 0 has no window, 1 fs more does."""
    opposite = getattr(constraint(library, pin, other), side)
    damaged = with_constraint(library, pin, dataclasses.replace(constraint(library, pin, changed),
                                                                **{side: negated(opposite, offset)}))
    written_or_refused(damaged, tmp_path, r"\$(setuphold|recrem)\(posedge .* their sum must be above 0"
                       if refused else "")


@pytest.mark.parametrize("value,refused", [(0.0, True), (1e-6, False)])
@pytest.mark.parametrize("pin,side", [("CLK", "rise_constraint"), ("CLK", "fall_constraint"),
                                      ("RESET_B", "fall_constraint")])
def test_a_pulse_width_not_above_zero_is_refused(library: Library, tmp_path: Path, pin: str, side: str,
                                                 value: float, refused: bool) -> None:
    damaged = with_constraint(library, pin, dataclasses.replace(constraint(library, pin, "min_pulse_width"),
                                                                **{side: flat_table(value)}))
    written_or_refused(damaged, tmp_path, r"\$width\((pos|neg)edge \w+\) limit 0.000000 ns .* must be above 0"
                       if refused else "")


def test_a_constraint_without_a_verilog_check_is_refused(library: Library, tmp_path: Path) -> None:
    skew = dataclasses.replace(constraint(library, "D", "setup_rising"), timing_type="skew_rising")
    written_or_refused(with_constraint(library, "D", skew), tmp_path,
                       "no Verilog timing check for timing_type 'skew_rising'")


# --- Yosys reads the library -----------------------------------------------------------------------

def expected_ports(power: bool) -> dict[str, dict[str, str]]:
    """Each cell's ports and directions as its description in cells/ has them."""
    return {steps.cell_names()[short]: {**{p: "output" for p in cell.logic.outputs},
                                        **{p: "input" for p in cell.logic.inputs},
                                        **({p: "input" for p in cell.logic.power_pins} if power else {})}
            for short, cell in steps.CELLS.items()}


def yosys_problems(command: str, path: Path, power: bool, blackbox: bool, folder: Path,
                   ports: dict[str, dict[str, str]] | None = None) -> list[str]:
    """What is wrong with the modules Yosys makes of `path` with `command`: ports (`ports`, by
    default the library's, with the power pins if `power`), and every module a black box if
    `blackbox`. Yosys exits 0 on some errors: its output and the modules it wrote are what count."""
    expected = expected_ports(power) if ports is None else ports
    written = folder / "read.json"
    written.unlink(missing_ok=True)
    ran = subprocess.run(["yosys", "-q", "-p", f"{command} {path}; proc; write_json {written}"], capture_output=True,
                         text=True, stdin=subprocess.DEVNULL)
    if ran.returncode or "ERROR" in ran.stdout + ran.stderr or not written.exists():
        return [f"yosys {command}: {(ran.stdout + ran.stderr).strip()[-500:]}"]
    modules = json.loads(written.read_text())["modules"]
    found = {name: {p: v["direction"] for p, v in m["ports"].items()} for name, m in modules.items()}
    problems = [f"{name}: ports {found.get(name)}, not {pins}" for name, pins in expected.items() if found.get(name) != pins]
    problems += [f"{name}: not a cell of the library" for name in found.keys() - expected.keys()]
    return problems + [f"{name}: not a black box" for name, m in modules.items()
                       if blackbox and int(m["attributes"].get("blackbox", "0"), 2) != 1]


@pytest.mark.parametrize("power", [False, True])
@pytest.mark.parametrize("which", ["models", "blackbox"])
def test_yosys_reads_the_library_verilog_with_plain_read_verilog(tmp_path: Path, which: str, power: bool) -> None:
    path = (verilog_path if which == "models" else blackbox_path)(steps.LIBRARY / "verilog", SPEC.library)
    command = "read_verilog -DUSE_POWER_PINS" if power else "read_verilog"
    assert yosys_problems(command, path, power, which == "blackbox", tmp_path) == []


@pytest.mark.parametrize("corner", [c.name for c in SPEC.corners])
def test_yosys_reads_each_liberty_with_read_liberty_lib(tmp_path: Path, corner: str) -> None:
    path = steps.LIBRARY / "lib" / f"{SPEC.library}__{corner}.lib"
    assert yosys_problems("read_liberty -lib", path, False, True, tmp_path) == []


@pytest.mark.parametrize("kind,old,new,caught", [
    ("models", "(A => Y)", "(A -=> Y)", "ERROR: syntax error"),      # the polarity plain read_verilog stops at
    ("models", "    input D;\n", "    output D;\n", f"{FLOP}: ports"),
    ("liberty", "}\n", "\n", "ERROR: Syntax error in liberty file"),  # the last brace
    ("liberty", 'direction : "input";', 'direction : "output";', "poly_sentry__inv_1: ports"),  # the first input pin
])
def test_yosys_read_of_a_damaged_copy_is_caught(tmp_path: Path, kind: str, old: str, new: str, caught: str) -> None:
    if kind == "models":
        source, command, blackbox = verilog_path(steps.LIBRARY / "verilog", SPEC.library), "read_verilog", False
    else:
        source, command, blackbox = TT, "read_liberty -lib", True
    text = source.read_text()
    damaged = tmp_path / source.name
    at = text.rindex(old) if old == "}\n" else text.index(old)
    damaged.write_text(text[:at] + new + text[at + len(old):])
    assert caught in " ".join(yosys_problems(command, damaged, False, blackbox, tmp_path))


# --- flops with a monitor output ----------------------------------------------------------------

MONITOR_LIBERTY = Path(__file__).parent / "cases" / "monitor_flops.lib"
EDFF, CANARY = SPEC.cell_name("edff_r"), SPEC.cell_name("canary_r")
MONITORS = {EDFF: {"ERR": "shadow"}, CANARY: {"WARN": "canary"}}


@pytest.fixture(scope="module")
def monitor_library() -> Library:
    return read_liberty(MONITOR_LIBERTY)


@pytest.fixture
def monitor_models(monitor_library: Library, tmp_path: Path) -> Path:
    return write_verilog(tmp_path / "monitors.v", monitor_library, SLEW, LOAD, MONITORS)


def cell_attribute(library: Library, cell: str, name: str) -> float:
    return library.cell(cell).attributes[name]


def monitor_cases(library: Library) -> dict[str, tuple[str, list[tuple[float, str, int]], list]]:
    """name -> (cell, edges (time ns, signal, value), the monitor output's changes after 1 ns as
    (time ns, value)), each the Liberty's delay of its edge after it. CLK and D start low, RESET_B is
    asserted from 0.5 ns (its edge clears the flop) until 1 ns. A change at a time of None is only read at the end, 40 ns (an unknown's time is
    the simulator's choice)."""
    err, warn = ({source: rise if rise is not None else fall
                  for source, out, _, rise, fall in path_delays(library.cell(cell), SLEW, LOAD) if out == pin}
                 for cell, pin in ((EDFF, "ERR"), (CANARY, "WARN")))
    hold = {value: constraint_of(library, EDFF, "D", "hold_falling", side).at(SLEW, SLEW)
            for value, side in ((1, "rise_constraint"), (0, "fall_constraint"))}
    guard = {1: cell_attribute(library, CANARY, "ps_guard_open_rise"),
             0: cell_attribute(library, CANARY, "ps_guard_open_fall")}
    released, s = [(1.0, "rb", 1)], STEP
    one_first = released + [(2.0, "d", 1), (10.0, "clk", 1), (12.0, "clk", 0)]    # Q (and the canary) 1 before 20
    cases = {
        # D rises, then falls, in a high phase: ERR in the next low phases; the clock's rise and the
        # clear end them. A clear in the high phase, released there with D = 0, leaves no error.
        "shadow: late D": (EDFF, released + [(10.0, "clk", 1), (12.0, "d", 1), (15.0, "clk", 0), (20.0, "clk", 1),
                                              (22.0, "d", 0), (25.0, "clk", 0), (27.0, "rb", 0), (30.0, "clk", 1),
                                              (32.0, "rb", 1), (35.0, "clk", 0)],
                           [(15 + err["negedge CLK"], "1"), (20 + err["posedge CLK"], "0"),
                            (25 + err["negedge CLK"], "1"), (27 + err["negedge RESET_B"], "0")]),
        "shadow: D steady": (EDFF, released + [(2.0, "d", 1), (10.0, "clk", 1), (15.0, "clk", 0), (20.0, "clk", 1),
                                                (25.0, "clk", 0)], []),
        # D arrives inside the guard band before the rising edge at 20: WARN in the low phase from 25;
        # the clear, and the next rising edge, end it.
        "canary: D rises inside the guard band": (CANARY, released + [(20 - guard[1] + s, "d", 1), (20.0, "clk", 1),
                                                                      (25.0, "clk", 0), (27.0, "rb", 0)],
                                                  [(25 + warn["negedge CLK"], "1"), (27 + warn["negedge RESET_B"], "0")]),
        "canary: D falls inside the guard band": (CANARY, one_first + [(20 - guard[0] + s, "d", 0), (20.0, "clk", 1),
                                                                       (25.0, "clk", 0), (30.0, "clk", 1)],
                                                  [(25 + warn["negedge CLK"], "1"), (30 + warn["posedge CLK"], "0")]),
        "canary: D rises before the guard band": (CANARY, released + [(20 - guard[1] - s, "d", 1), (20.0, "clk", 1),
                                                                      (25.0, "clk", 0)], []),
        "canary: D falls before the guard band": (CANARY, one_first + [(20 - guard[0] - s, "d", 0), (20.0, "clk", 1),
                                                                       (25.0, "clk", 0)], []),
    }
    # The shadow's hold after the clock falls at 15: an edge inside it makes the shadow, and ERR, unknown.
    for value, start in ((1, released), (0, released + [(2.0, "d", 1)])):
        edge = "rises" if value else "falls"
        for side, offset, found in (("inside", -s, [(None, "x")]), ("outside", s, [])):
            cases[f"shadow: D {edge} {side} the hold after the clock falls"] = (
                EDFF, start + [(10.0, "clk", 1), (15.0, "clk", 0), (15 + hold[value] + offset, "d", value)], found)
    return cases


def constraint_of(library: Library, cell: str, pin: str, timing_type: str, side: str) -> Table:
    [found] = [c for p in library.cell(cell).inputs if p.name == pin for c in p.constraints
               if c.timing_type == timing_type]
    return getattr(found, side)


def monitor_changes(models: Path, cases: dict, folder: Path) -> dict[str, list[tuple[float, str]]]:
    """Each case on its own instance in one Icarus run: its monitor output's changes after 1 ns."""
    lines = ["`timescale 1ns / 1fs", "module bench;"]
    for n, (cell, edges, _) in enumerate(cases.values()):
        pin = next(iter(MONITORS[cell]))
        lines += [f"  reg clk{n} = 0, d{n} = 0, rb{n} = 1;", f"  wire q{n}, m{n};", f"  initial #0.5 rb{n} = 1'b0;",
                  f"  {cell} u{n} (.Q(q{n}), .{pin}(m{n}), .CLK(clk{n}), .D(d{n}), .RESET_B(rb{n}));",
                  *(f"  initial #{time:.6f} {signal}{n} = 1'b{value};" for time, signal, value in edges),
                  f'  always @(m{n}) if ($realtime >= 1) $display("M {n} %.6f %b", $realtime, m{n});']
    lines += ["  initial #40 $finish;"]
    (folder / "bench.v").write_text("\n".join(lines + ["endmodule", ""]))
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(folder / "bench.vvp"), str(models),
                    str(folder / "bench.v")], check=True)
    out = subprocess.run(["vvp", "-n", str(folder / "bench.vvp")], capture_output=True, text=True).stdout
    found = {name: [] for name in cases}
    names = list(cases)
    for n, time, value in re.findall(r"^M (\d+) (\S+) (\S)$", out, re.M):
        found[names[int(n)]].append((float(time), value))
    return found


def agrees(changes: list[tuple[float, str]], expected: list) -> bool:
    """The changes are the expected ones, at their times to 1 fs; one of time None only as the last value."""
    if expected and expected[-1][0] is None:
        return bool(changes) and changes[-1][1] == expected[-1][1]
    return len(changes) == len(expected) and all(v == w and abs(t - u) < 1e-6 for (t, v), (u, w) in
                                                 zip(changes, expected))


def disagreeing(models: Path, library: Library, folder: Path) -> list[str]:
    cases = monitor_cases(library)
    found = monitor_changes(models, cases, folder)
    return [f"{name}: {found[name]}, not {expected}" for name, (_, _, expected) in cases.items()
            if not agrees(found[name], expected)]


def test_monitor_outputs_in_icarus(monitor_library: Library, monitor_models: Path, tmp_path: Path) -> None:
    """ERR after a late D, for either value of Q, ended by the clock's rise and by the clear, and an
    edge 1 ps either side of the shadow's hold after the clock falls; WARN 1 ps either side of the
    guard band for either D edge, ended by the clear and by the clock's rise; each change the
    specify delay of its edge after it."""
    assert disagreeing(monitor_models, monitor_library, tmp_path) == []


@pytest.mark.parametrize("old,new", [
    ("else if (CLK) shadow <= D;", "else if (~CLK) shadow <= D;"),            # the shadow open in the low phase
    ("(~CLK & RESET_B & (IQ ^ shadow))", "(RESET_B & (IQ ^ shadow))"),          # ERR not held 0 while CLK is high
    ("        if (~RESET_B) shadow <= 1'b0;\n        else if", "        if"),  # the shadow not cleared
    ("#(0.620000, 0.710000) canary_data", "#(0.710000, 0.620000) canary_data"),  # the guard band's edges exchanged
    ("(negedge CLK => (WARN +: D))", "(posedge CLK => (WARN +: D))"),           # WARN's rise on the wrong edge
])
def test_a_damaged_monitor_model_is_caught(monitor_library: Library, monitor_models: Path, tmp_path: Path,
                                           old: str, new: str) -> None:
    text = monitor_models.read_text()
    assert text.count(old) == 1
    damaged = tmp_path / "damaged.v"
    damaged.write_text(text.replace(old, new))
    assert disagreeing(damaged, monitor_library, tmp_path) != []


def test_monitor_paths_and_hold_are_the_liberty_figures(monitor_library: Library, monitor_models: Path) -> None:
    """falling_edge (cell_rise) on negedge CLK, rising_edge (cell_fall) on posedge CLK, clear
    (cell_fall) on negedge RESET_B; the shadow's hold_falling a $hold on negedge CLK with its own
    notifier, which makes the shadow unknown."""
    text = monitor_models.read_text()
    for cell, pin in ((EDFF, "ERR"), (CANARY, "WARN")):
        module = text.split(f"module {cell} (")[1].split("endmodule")[0]
        arcs = {a.timing_type: a for o in monitor_library.cell(cell).outputs if o.name == pin for a in o.arcs}
        for line, table in ((f"(negedge CLK => ({pin} +: D))", arcs["falling_edge"].cell_rise),
                            (f"(posedge CLK => ({pin} +: D))", arcs["rising_edge"].cell_fall),
                            (f"(negedge RESET_B => ({pin} +: RESET_B))", arcs["clear"].cell_fall)):
            assert f"        {line} = ({table.at(SLEW, LOAD):.6f});" in module
        assert arcs["falling_edge"].cell_fall is None and arcs["rising_edge"].cell_rise is None
    edff = text.split(f"module {EDFF} (")[1].split("endmodule")[0]
    for edge, side in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
        limit = constraint_of(monitor_library, EDFF, "D", "hold_falling", side).at(SLEW, SLEW)
        assert (f"$hold(negedge CLK &&& released, {edge} D &&& released, {limit:.6f}, shadow_notifier);"
                in edff)
    assert "always @(shadow_notifier) #0 shadow <= 1'bx;" in edff
    assert "$hold" not in text.split(f"module {CANARY} (")[1]


def monitor_ports(power: bool) -> dict[str, dict[str, str]]:
    inputs = ("CLK", "D", "RESET_B", *(("VGND", "VNB", "VPB", "VPWR") if power else ()))
    return {cell: {"Q": "output", **{p: "output" for p in pins}, **{p: "input" for p in inputs}}
            for cell, pins in MONITORS.items()}


@pytest.mark.parametrize("power", [False, True])
def test_yosys_reads_the_monitor_models_and_blackboxes(monitor_library: Library, monitor_models: Path,
                                                       tmp_path: Path, power: bool) -> None:
    command = "read_verilog -DUSE_POWER_PINS" if power else "read_verilog"
    blackbox = tmp_path / "blackbox.v"
    blackbox.write_text(blackbox_text(monitor_library))
    assert yosys_problems(command, monitor_models, power, False, tmp_path, monitor_ports(power)) == []
    assert yosys_problems(command, blackbox, power, True, tmp_path, monitor_ports(power)) == []


def without(library: Library, cell: str, **changes) -> Library:
    """The library with `cell` changed by dataclasses.replace."""
    return dataclasses.replace(library, cells=tuple(dataclasses.replace(c, **changes) if c.name == cell else c
                                                     for c in library.cells))


@pytest.mark.parametrize("case,refusal", [
    ("no monitors given", r"outputs without a function \['ERR'\], monitor outputs \[\]"),
    ("a monitor on Q", r"outputs without a function \['ERR'\], monitor outputs \['ERR', 'Q'\]"),
    ("an unknown kind", r"monitor kinds \{'ERR': 'razor'\}"),
    ("a canary without its guard band", "needs the Liberty's cell attribute ps_guard_open_rise"),
    ("a hold after the clock falls without a shadow", "hold_falling checks negedge CLK, which no state"),
    ("monitors of a cell the library lacks", r"monitor outputs given for \['poly_sentry__nocell'\]"),
])
def test_what_the_monitor_writer_refuses(monitor_library: Library, tmp_path: Path, case: str, refusal: str) -> None:
    library, monitors = monitor_library, dict(MONITORS)
    if case == "no monitors given":
        monitors.pop(EDFF)
    elif case == "a monitor on Q":
        monitors[EDFF] = {"ERR": "shadow", "Q": "shadow"}
    elif case == "an unknown kind":
        monitors[EDFF] = {"ERR": "razor"}
    elif case == "a canary without its guard band":
        library = without(library, CANARY, attributes={})
    elif case == "a hold after the clock falls without a shadow":
        monitors[EDFF] = {"ERR": "canary"}
        library = without(library, EDFF, attributes=library.cell(CANARY).attributes)
    else:
        monitors["poly_sentry__nocell"] = {"ERR": "shadow"}
    with pytest.raises(ValueError, match=refusal):
        write_verilog(tmp_path / "poly_sentry.v", library, SLEW, LOAD, monitors)
    assert not list(tmp_path.iterdir())
