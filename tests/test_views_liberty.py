"""Liberty and Verilog views: the reader gets back what the writer wrote, tools accept both
files, the Verilog delays are the Liberty's, the committed-vs-regenerated check sits at 1 %, and
the functional check passes the inverter and catches a broken one (three ngspice start-ups)."""
from __future__ import annotations

import dataclasses
import re
import subprocess
import sys
from pathlib import Path

import pytest

from polysentry import spec as spec_module
from polysentry.cells.logic import Logic
from polysentry.signoff import kit, steps
from polysentry.signoff.spice import check_function, logic_value
from polysentry.views import datasheet, liberty
from polysentry.views.characterize import sensitize
from polysentry.cells.logic import FlipFlop
from polysentry.views.liberty import (ARC_DELAY_TABLES, CLEAR, CONSTRAINT_TABLES, FALLING_EDGE, NEGATIVE_UNATE, NON_UNATE, POSITIVE_UNATE, RISING_EDGE, Arc, Cell,
                                      Constraint, InputPin, Leakage, Library, OutputPin, POWER_TABLES, Table,
                                      compare_libraries,
                                      parse_groups, read_liberty, write_liberty)
from polysentry.views.verilog import path_source, read_specify_delays, write_verilog

ROOT = Path(__file__).resolve().parent.parent
SPEC = spec_module.load()
TT = SPEC.corner("tt_025C_1v80")
INV = "poly_sentry__inv_1"
BROKEN = ROOT / "tests" / "cases" / "bench_inv_1_no_pulldown.spice"
INV_LOGIC = Logic(inputs=("A",), outputs={"Y": "!A"})
POWER = ("VGND", "VNB", "VPB", "VPWR")


def grid_table(base: float, per_slew: float, per_load: float, bend: float = 0.0) -> Table:
    """A table on the spec's grid with 7-digit values (so a write/read round trip is exact)."""
    ch = SPEC.characterization
    slews, loads = tuple(ch["input_slews"]), tuple(ch["loads"])
    return Table(slews, loads, tuple(tuple(float(f"{base + per_slew * s + per_load * c + bend * s * c:.7g}")
                                           for c in loads) for s in slews))


def slew_table(base: float, per_slew: float) -> Table:
    """A 1-D table over the spec's slews (an input pin's internal power)."""
    slews = tuple(SPEC.characterization["input_slews"])
    return Table(slews, (), tuple((float(f"{base + per_slew * s:.7g}"),) for s in slews))


def check_table(base: float, per_clock: float, per_data: float) -> Table:
    """A 3 x 3 constraint table over clock slew x data slew, as the kit's vio_3_3_1."""
    index = (0.01, 0.5, 1.5)
    return Table(index, index, tuple(tuple(float(f"{base + per_clock * c + per_data * d:.7g}") for d in index)
                                     for c in index))


def width_table(base: float) -> Table:
    """A 1-D min_pulse_width table over the pin's own slew, as the kit's constraint_3_0_1."""
    return Table((0.01, 0.5, 1.5), (), ((base,), (0.8333,), (2.5,)))


def arc(pin: str, scale: float) -> Arc:
    return Arc(pin, NEGATIVE_UNATE, grid_table(0.02 * scale, 0.5, 5.3, 1.1), grid_table(0.01, 0.4, 4.1 * scale),
               grid_table(0.011, 0.3, 3.7, 0.9), grid_table(0.005, 0.2, 2.2),
               grid_table(0.0054, 0.001, 0.5), grid_table(-0.0026, 0.0007, -1.62))


def sample_cells() -> tuple[Cell, ...]:
    """An inverter, a two-input NAND (two arcs, four leakage states), a tap and a fill."""
    inv = Cell(INV, 1.8768, POWER, (InputPin("A", 0.001818, 0.001692),), (OutputPin("Y", "!A", (arc("A", 1.0),), 0.1105),),
               (Leakage("!A", 0.0002118), Leakage("A", 0.00272)))
    nand = Cell("poly_sentry__nand2_1", 2.5024, POWER, (InputPin("A", 0.00231, 0.00222), InputPin("B", 0.00235, 0.00219)),
                (OutputPin("Y", "!(A&B)", (arc("A", 1.0), arc("B", 1.3)), 0.0921),),
                tuple(Leakage(w, p) for w, p in (("!A&!B", 0.0011), ("!A&B", 0.0023), ("A&!B", 0.0031), ("A&B", 0.0102))))
    return (inv, nand, flop(), Cell("poly_sentry__tap_1", 0.6256, ("VGND", "VPWR")),
            Cell("poly_sentry__fill_1", 0.6256, ("VGND", "VPWR")))


FLOP = "poly_sentry__dffr_1"
FLOP_STATES = ("RESET_B&CLK&D&!Q", "RESET_B&!CLK&!D&!Q", "!RESET_B&CLK&!D&!Q", "RESET_B&CLK&!D&Q",
               "RESET_B&!CLK&D&Q", "!RESET_B&CLK&D&!Q", "RESET_B&!CLK&D&!Q", "RESET_B&CLK&!D&!Q",
               "!RESET_B&!CLK&!D&!Q", "RESET_B&CLK&D&Q", "RESET_B&!CLK&!D&Q", "!RESET_B&!CLK&D&!Q")


def flop() -> Cell:
    """A flop with reset in the kit's form: the ff group, a clock pin, input-pin internal power,
    a rising_edge and a one-sided clear arc, the timing checks the next step adds, 12 leakage states."""
    clk = InputPin("CLK", 0.001871, 0.001706, clock=True, rise_power=slew_table(0.0162, 0.0001),
                   fall_power=slew_table(0.0248, 0.0008),
                   constraints=(Constraint("CLK", "min_pulse_width", width_table(0.2104), width_table(0.1544), "Q"),))
    d = InputPin("D", 0.002006, 0.001949, rise_power=slew_table(-0.00082, 0.0005), fall_power=slew_table(0.0061, 0.0007),
                 constraints=(Constraint("CLK", "setup_rising", check_table(0.1, 0.2, 0.3), check_table(0.05, 0.1, 0.15)),
                              Constraint("CLK", "hold_rising", check_table(-0.04, -0.2, -0.3), check_table(-0.03, -0.1, -0.1))))
    reset = InputPin("RESET_B", 0.003632, 0.003561, rise_power=slew_table(-0.0054, -0.0002),
                     fall_power=slew_table(0.0048, 0.0001),
                     constraints=(Constraint("CLK", "recovery_rising", check_table(0.2, 0.1, 0.2), None),
                                  Constraint("CLK", "removal_rising", check_table(-0.1, 0.1, -0.2), None),
                                  Constraint("RESET_B", "min_pulse_width", None, width_table(0.31), "Q")))
    clocked = Arc("CLK", NON_UNATE, grid_table(0.32, 0.05, 3.3, 0.2), grid_table(0.28, 0.05, 5.9),
                  grid_table(0.028, 0.01, 4.4), grid_table(0.022, 0.01, 2.7, 0.1),
                  grid_table(0.018, 0.002, 1.6), grid_table(0.017, 0.001, -1.6), RISING_EDGE)
    cleared = Arc("RESET_B", POSITIVE_UNATE, None, grid_table(0.27, 0.3, 5.8), None, grid_table(0.021, 0.01, 2.7),
                  None, grid_table(0.0157, 0.001, -1.6), CLEAR)
    return Cell(FLOP, 25.024, POWER, (clk, d, reset), (OutputPin("Q", "IQ", (clocked, cleared), 0.1178),),
                tuple(Leakage(w, 0.01 + 0.0004 * k) for k, w in enumerate(FLOP_STATES)),
                ff=FlipFlop(clocked_on="CLK", next_state="D", clear="!RESET_B"))


MONITOR_FLOP = "poly_sentry__edff_r"
WINDOW = {"ps_window_close_fall": 0.1595, "ps_window_close_rise": 0.1282, "ps_window_open_fall": -0.06584,
          "ps_window_open_rise": 0.006543}


def monitor_flop() -> Cell:
    """The flop with a monitor output ERR beside Q: no function, a falling_edge arc from CLK (it
    rises), a rising_edge one (it falls) and a clear; D's hold_falling (the shadow's hold); the
    window as cell attributes."""
    base = flop()
    clk, d, reset = base.inputs
    hold_falling = Constraint("CLK", "hold_falling", check_table(-0.05, -0.1, -0.06), check_table(-0.1, 0.1, -0.2))
    d = dataclasses.replace(d, constraints=(*d.constraints, hold_falling))
    fired = Arc("CLK", NON_UNATE, grid_table(0.11, 0.2, 18.0), None, grid_table(0.11, 0.01, 24.0), None, None, None,
                FALLING_EDGE)
    reset_arc = Arc("CLK", NON_UNATE, None, grid_table(0.04, 0.3, 5.3), None, grid_table(0.034, 0.04, 6.7), None,
                    None, RISING_EDGE)
    cleared = Arc("RESET_B", POSITIVE_UNATE, None, grid_table(0.11, 0.4, 5.7), None, grid_table(0.036, 0.01, 6.4),
                  None, None, CLEAR)
    err = OutputPin("ERR", "", (fired, reset_arc, cleared), 0.0637)
    return dataclasses.replace(base, name=MONITOR_FLOP, inputs=(clk, d, reset), outputs=(*base.outputs, err),
                               attributes=WINDOW)


@pytest.fixture
def written(tmp_path: Path) -> Path:
    return write_liberty(liberty.liberty_path(tmp_path, SPEC, TT), SPEC, TT, sample_cells())


def seven_digits(thing):
    """`thing` with every float rounded to the 7 significant digits the writer prints."""
    if isinstance(thing, float):
        return float(f"{thing:.7g}")
    if isinstance(thing, tuple):
        return tuple(seven_digits(x) for x in thing)
    if isinstance(thing, dict):
        return {k: seven_digits(v) for k, v in thing.items()}
    if dataclasses.is_dataclass(thing):
        return dataclasses.replace(thing, **{f.name: seven_digits(getattr(thing, f.name))
                                             for f in dataclasses.fields(thing)})
    return thing


def test_reader_round_trips_what_the_writer_wrote(written: Path) -> None:
    assert written.name == "poly_sentry__tt_025C_1v80.lib"
    lib = read_liberty(written)
    assert lib == seven_digits(Library("poly_sentry__tt_025C_1v80", TT.name, TT.voltage, TT.temperature,
                                       sample_cells()))
    assert compare_libraries(lib, Library(lib.name, TT.name, TT.voltage, TT.temperature, sample_cells())) == []


def test_header_units_thresholds_and_limits_follow_the_kit_and_spec(written: Path) -> None:
    top = parse_groups(written.read_text())
    a = top.attrs
    assert (a["time_unit"], a["voltage_unit"], a["current_unit"], a["leakage_power_unit"],
            a["pulling_resistance_unit"]) == ("1ns", "1V", "1mA", "1nW", "1kohm")
    assert top.complex_attr("capacitive_load_unit") == ["1", "pf"]
    ch, limits = SPEC.characterization, SPEC.limits
    for edge in ("rise", "fall"):
        assert float(a[f"input_threshold_pct_{edge}"]) == float(a[f"output_threshold_pct_{edge}"]) == 100 * ch["delay_threshold"]
        assert [float(a[f"slew_{x}_threshold_pct_{edge}"]) for x in ("lower", "upper")] == [100 * x for x in ch["slew_thresholds"]]
    op = top.one("operating_conditions")
    assert op.args == [TT.name] and float(op.attrs["voltage"]) == TT.voltage and float(op.attrs["temperature"]) == TT.temperature
    cells = {c.args[0]: c for c in top.sub("cell")}
    inv = cells[INV]
    assert {g.args[0]: g.attrs["pg_type"] for g in inv.sub("pg_pin")} == {
        "VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
    pins = {p.args[0]: p for p in inv.sub("pin")}
    assert float(pins["A"].attrs["max_transition"]) == limits["max_transition"]
    assert float(pins["Y"].attrs["max_capacitance"]) == 0.1105
    assert float(a["default_max_transition"]) == limits["max_transition"]
    assert {name: c.attrs["cell_footprint"] for name, c in cells.items()} == {
        INV: "poly_sentry__inv", "poly_sentry__nand2_1": "poly_sentry__nand2", FLOP: "poly_sentry__dffr",
        "poly_sentry__tap_1": "poly_sentry__tap", "poly_sentry__fill_1": "poly_sentry__fill"}
    for name in ("poly_sentry__tap_1", "poly_sentry__fill_1"):
        assert not list(cells[name].sub("pin")) and float(cells[name].attrs["area"]) == 0.6256
        assert cells[name].attrs["dont_use"] == "true"


def test_opensta_reads_the_liberty_and_looks_up_what_the_reader_does(written: Path, tmp_path: Path) -> None:
    """OpenSTA takes the file without a warning, and its delay at the SDC point is Table.at's
    (so index_1 is the slew and index_2 the load for it too)."""
    top = tmp_path / "top.v"
    top.write_text(f"module top (a, y);\n  input a;\n  output y;\n  {INV} u (.A(a), .Y(y));\nendmodule\n")
    slew, load = SPEC.sdc["input_transition"], SPEC.sdc["output_load"]
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {written}\n"
                      "foreach c [get_lib_cells */*] { puts \"CELL [get_name $c]\" }\n"
                      f"read_verilog {top}\nlink_design top\n"
                      f"set_input_transition {slew} [get_ports a]\nset_load {load} [get_ports y]\n"
                      "report_dcalc -from [get_pins u/A] -to [get_pins u/Y] -digits 7\n")
    ran = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    out = ran.stdout + ran.stderr
    assert not re.search(r"warning|error", out, re.I), out
    assert sorted(re.findall(r"^CELL (\S+)", out, re.M)) == sorted(c.name for c in sample_cells())
    arc_a = read_liberty(written).cell(INV).outputs[0].arcs[0]
    fall = re.search(r"A \^ -> Y v.*?Delay = ([-\d.]+)", out, re.S)
    rise = re.search(r"A v -> Y \^.*?Delay = ([-\d.]+)", out, re.S)
    assert fall and rise, out
    assert float(fall.group(1)) == pytest.approx(arc_a.cell_fall.at(slew, load), abs=1e-6)
    assert float(rise.group(1)) == pytest.approx(arc_a.cell_rise.at(slew, load), abs=1e-6)


def _sta(script_text: str, tmp_path: Path) -> str:
    script = tmp_path / "sta.tcl"
    script.write_text(script_text)
    ran = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    return ran.stdout + ran.stderr


FLOP_PORTS = {"CLK": "clk", "D": "d", "RESET_B": "rb", "Q": "q"}


def _sta_on_one_flop(liberty: Path, cell: str, ports: dict[str, str], outputs: tuple[str, ...], commands: str,
                     tmp_path: Path) -> str:
    """OpenSTA on a top holding one instance of `cell` (pin -> port), the SDC input transition on
    its inputs and the SDC load on its output ports, then `commands`."""
    inputs = [port for port in ports.values() if port not in outputs]
    top = tmp_path / "top.v"
    top.write_text(f"module top ({', '.join(ports.values())});\n  input {', '.join(inputs)};\n"
                   f"  output {', '.join(outputs)};\n"
                   f"  {cell} u ({', '.join(f'.{pin}({port})' for pin, port in ports.items())});\nendmodule\n")
    return _sta(f"read_liberty {liberty}\nread_verilog {top}\nlink_design top\n"
                f"set_input_transition {SPEC.sdc['input_transition']} [all_inputs]\n"
                f"set_load {SPEC.sdc['output_load']} [get_ports {{{' '.join(outputs)}}}]\n" + commands, tmp_path)


def test_opensta_sees_the_flop_arcs_the_reader_does(written: Path, tmp_path: Path) -> None:
    """OpenSTA takes the flop without a warning, finds CLK a clock and the ff's register, and its
    CLK->Q (rising_edge) and RESET_B->Q (clear) delays at the SDC point are Table.at's."""
    slew, load = SPEC.sdc["input_transition"], SPEC.sdc["output_load"]
    out = _sta_on_one_flop(written, FLOP, FLOP_PORTS, ("q",),
                           "puts \"REGISTERS [get_full_name [all_registers -cells]]\"\n"
                           "puts \"CLOCK_PINS [get_full_name [all_registers -clock_pins]]\"\n"
                           "report_dcalc -from [get_pins u/CLK] -to [get_pins u/Q] -digits 7\n"
                           "report_dcalc -from [get_pins u/RESET_B] -to [get_pins u/Q] -digits 7\n", tmp_path)
    assert not re.search(r"warning|error", out, re.I), out
    assert "REGISTERS u" in out and "CLOCK_PINS u/CLK" in out, out
    [clocked, cleared] = read_liberty(written).cell(FLOP).outputs[0].arcs
    found = dict(re.findall(r"^(CLK \^ -> Q [\^v]|RESET_B v -> Q v)\n.*?Delay = ([-\d.]+)", out, re.M | re.S))
    assert float(found["CLK ^ -> Q ^"]) == pytest.approx(clocked.cell_rise.at(slew, load), abs=1e-6), out
    assert float(found["CLK ^ -> Q v"]) == pytest.approx(clocked.cell_fall.at(slew, load), abs=1e-6), out
    assert float(found["RESET_B v -> Q v"]) == pytest.approx(cleared.cell_fall.at(slew, load), abs=1e-6), out


def test_table_interpolates_bilinearly_and_extrapolates_linearly() -> None:
    t = Table((0.0, 1.0, 3.0), (0.0, 2.0), ((0.0, 2.0), (1.0, 5.0), (3.0, 9.0)))
    assert t.at(1.0, 2.0) == 5.0
    assert t.at(0.5, 1.0) == pytest.approx((0.0 + 2.0 + 1.0 + 5.0) / 4)
    assert t.at(5.0, 0.0) == pytest.approx(5.0)       # past the last slew, along the last segment
    assert t.at(-1.0, 4.0) == pytest.approx(-1.0)     # before the first slew, past the last load


def test_functions_parse_and_evaluate() -> None:
    tree = liberty.parse_function("!(A&B)|C^!D")
    assert liberty.function_pins(tree) == {"A", "B", "C", "D"}
    assert liberty.evaluate(tree, {"A": True, "B": True, "C": True, "D": True}) is True
    assert liberty.evaluate(tree, {"A": True, "B": True, "C": False, "D": True}) is False
    with pytest.raises(ValueError, match="unexpected"):
        liberty.parse_function("A & & B")


# --- Verilog ----------------------------------------------------------------------------------

def test_verilog_delays_equal_the_liberty_and_compile(written: Path, tmp_path: Path) -> None:
    lib = read_liberty(written)
    slew, load = SPEC.sdc["input_transition"], SPEC.sdc["output_load"]
    models = write_verilog(tmp_path / "poly_sentry.v", lib, slew, load)
    delays = read_specify_delays(models)
    expected = {(c.name, path_source(c, a.related_pin, a.timing_type), o.name):
                tuple(t.at(slew, load) for t in (a.cell_rise, a.cell_fall) if t)
                for c in lib.cells for o in c.outputs for a in o.arcs}
    assert delays.keys() == expected.keys()
    assert expected[(FLOP, "negedge RESET_B", "Q")] == (lib.cell(FLOP).outputs[0].arcs[1].cell_fall.at(slew, load),)
    for key, values in expected.items():
        assert delays[key] == pytest.approx(values, abs=5e-7), key
    for define in ([], ["-DUSE_POWER_PINS"]):
        compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", *define, "-o", str(tmp_path / "m.vvp"),
                                   str(models)], capture_output=True, text=True)
        assert compiled.returncode == 0 and not compiled.stderr, compiled.stderr


def test_yosys_reads_the_models_with_their_specify_paths(written: Path, tmp_path: Path) -> None:
    """Yosys takes the file with -specify (as OpenLane reads models) and keeps every path: the
    inverter's, the NAND's two, the flop's edge-sensitive clock path and its clear path."""
    models = write_verilog(tmp_path / "poly_sentry.v", read_liberty(written), SPEC.sdc["input_transition"],
                           SPEC.sdc["output_load"])
    ran = subprocess.run(["yosys", "-p", f"read_verilog -specify {models}; select -list t:$specify2 t:$specify3"],
                         capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert ran.returncode == 0 and "ERROR" not in ran.stdout, ran.stdout[-2000:]
    paths = re.findall(r"^(\w+)/\$specify\$\d+$", ran.stdout, re.M)
    assert sorted(paths) == sorted([INV, "poly_sentry__nand2_1", "poly_sentry__nand2_1", FLOP, FLOP]), ran.stdout[-2000:]


def test_verilog_simulates_the_specify_delay(written: Path, tmp_path: Path) -> None:
    lib = read_liberty(written)
    slew, load = SPEC.sdc["input_transition"], SPEC.sdc["output_load"]
    models = write_verilog(tmp_path / "poly_sentry.v", lib, slew, load)
    rise, fall = read_specify_delays(models)[(INV, "A", "Y")]
    bench = tmp_path / "tb.v"
    bench.write_text("`timescale 1ns / 1fs\nmodule tb; reg a; wire y;\n"
                     f"  {INV} dut (.A(a), .Y(y));\n"
                     "  always @(y) $display(\"Y %.6f %b\", $realtime, y);\n"
                     "  initial begin a = 0; #10 a = 1; #10 a = 0; #10 $finish; end\nendmodule\n")
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "tb.vvp"), str(models), str(bench)],
                   check=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True).stdout
    changes = [(float(t), v) for t, v in re.findall(r"^Y (\S+) (\S)", out, re.M)]
    assert changes[1:] == [(pytest.approx(10 + fall, abs=1e-6), "0"), (pytest.approx(20 + rise, abs=1e-6), "1")], out


def test_flop_model_captures_on_rising_edges_clears_at_once_and_keeps_the_liberty_delays(
        written: Path, tmp_path: Path) -> None:
    """The flop's model from its ff group: D is taken on CLK rising edges only, RESET_B low clears Q
    at once and holds it against the clock, and Q moves the specify delays after the edge."""
    models = write_verilog(tmp_path / "poly_sentry.v", read_liberty(written), SPEC.sdc["input_transition"],
                           SPEC.sdc["output_load"])
    rise, fall = read_specify_delays(models)[(FLOP, "posedge CLK", "Q")]
    [clear] = read_specify_delays(models)[(FLOP, "negedge RESET_B", "Q")]
    # time: 5 release reset, 10 D=1, 15 CLK rises, 20 D=0, 25 CLK falls (no capture), 30 CLK rises
    # (captures 0), 35 D=1 and CLK falls, 40 CLK rises (captures 1), 45 reset, 50/55 clock while in reset
    steps = ["rb = 1;", "d = 1;", "clk = 1;", "d = 0;", "clk = 0;", "clk = 1;", "d = 1; clk = 0;", "clk = 1;",
             "rb = 0;", "clk = 0;", "d = 1; clk = 1;"]
    bench = tmp_path / "tb.v"
    bench.write_text("`timescale 1ns / 1fs\nmodule tb; reg clk, d, rb; wire q;\n"
                     f"  {FLOP} dut (.Q(q), .CLK(clk), .D(d), .RESET_B(rb));\n"
                     "  always @(q) $display(\"Q %.6f %b\", $realtime, q);\n"
                     "  initial begin clk = 0; d = 0; rb = 0;\n"
                     + "".join(f"    #5 {step}\n" for step in steps) + "    #5 $finish;\n  end\nendmodule\n")
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "tb.vvp"), str(models), str(bench)],
                   check=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True).stdout
    changes = [(float(t), v) for t, v in re.findall(r"^Q (\S+) (\S)", out, re.M)]
    assert changes[1:] == [(pytest.approx(15 + rise, abs=1e-6), "1"), (pytest.approx(30 + fall, abs=1e-6), "0"),
                           (pytest.approx(40 + rise, abs=1e-6), "1"), (pytest.approx(45 + clear, abs=1e-6), "0")], out
    assert len({rise, fall, clear}) == 3


# --- committed vs regenerated -----------------------------------------------------------------

def scaled(lib: Library, factor: float) -> Library:
    """Every measured figure of `lib` times factor."""
    def tables(thing, kinds: tuple[str, ...]) -> dict:
        return {k: None if getattr(thing, k) is None else dataclasses.replace(
            getattr(thing, k), values=tuple(tuple(v * factor for v in row) for row in getattr(thing, k).values))
            for k in kinds}

    def cell(c: Cell) -> Cell:
        return dataclasses.replace(
            c, inputs=tuple(dataclasses.replace(
                p, rise_capacitance=p.rise_capacitance * factor, fall_capacitance=p.fall_capacitance * factor,
                capacitance=p.capacitance * factor, **tables(p, POWER_TABLES),
                constraints=tuple(dataclasses.replace(k, **tables(k, CONSTRAINT_TABLES)) for k in p.constraints))
                for p in c.inputs),
            outputs=tuple(dataclasses.replace(o, arcs=tuple(
                dataclasses.replace(a, **tables(a, ARC_DELAY_TABLES + POWER_TABLES)) for a in o.arcs)) for o in c.outputs),
            leakage=tuple(Leakage(s.when, s.power * factor) for s in c.leakage),
            cell_leakage_power=None if c.cell_leakage_power is None else c.cell_leakage_power * factor)

    return dataclasses.replace(lib, cells=tuple(cell(c) for c in lib.cells))


@pytest.mark.parametrize("factor", [1.008, 0.992])
def test_comparison_accepts_0_8_percent(written: Path, factor: float) -> None:
    lib = read_liberty(written)
    assert compare_libraries(lib, scaled(lib, factor)) == []


@pytest.mark.parametrize("factor", [1.012, 0.988])
def test_comparison_refuses_1_2_percent(written: Path, factor: float) -> None:
    lib = read_liberty(written)
    diffs = compare_libraries(lib, scaled(lib, factor))
    for what in ("cell_rise", "fall_transition", "rise_power", "capacitance", "leakage", "CLK->Q cell_fall",
                 "RESET_B->Q fall_transition", "CLK internal_power rise_power", "D internal_power fall_power",
                 "CLK->D setup_rising rise_constraint", "RESET_B->RESET_B min_pulse_width fall_constraint"):
        assert any(what in d for d in diffs), (what, diffs[:5])


@pytest.mark.parametrize("factor", [1.012, 0.988])
def test_comparison_refuses_one_figure_1_2_percent_off(written: Path, factor: float) -> None:
    lib = read_liberty(written)
    inv = lib.cell(INV)
    t = inv.outputs[0].arcs[0].cell_fall
    assert t.values[4][4] * 0.012 > 0.0005, "pick a figure above the 0.5 ps floor"
    rows = [list(r) for r in t.values]
    rows[4][4] *= factor
    changed = dataclasses.replace(inv.outputs[0].arcs[0], cell_fall=dataclasses.replace(t, values=tuple(map(tuple, rows))))
    inv2 = dataclasses.replace(inv, outputs=(dataclasses.replace(inv.outputs[0], arcs=(changed,)),))
    diffs = compare_libraries(lib, dataclasses.replace(lib, cells=(inv2, *lib.cells[1:])))
    assert len(diffs) == 1 and "cell_fall[4][4]" in diffs[0], diffs


def test_comparison_uses_the_half_picosecond_floor(written: Path) -> None:
    lib = read_liberty(written)
    assert compare_libraries(lib, scaled(lib, 1.0)) == []
    small = Library(lib.name, lib.corner, lib.voltage, lib.temperature, (Cell(INV, 1.0, POWER, (), (OutputPin("Y", "!A", (
        dataclasses.replace(arc("A", 1.0), cell_rise=Table((0.01, 0.02), (0.001, 0.002), ((0.010, 0.011), (0.012, 0.013)))),), 0.1),)),))
    shifted = dataclasses.replace(small, cells=(dataclasses.replace(small.cells[0], outputs=(OutputPin("Y", "!A", (
        dataclasses.replace(arc("A", 1.0), cell_rise=Table((0.01, 0.02), (0.001, 0.002), ((0.0104, 0.0114), (0.0124, 0.0134)))),), 0.1),)),))
    assert compare_libraries(small, shifted) == []      # 0.4 ps on 10 ps: 4 %, but under 0.5 ps


def test_comparison_reports_structure_changes(written: Path) -> None:
    lib = read_liberty(written)
    fewer = dataclasses.replace(lib, cells=lib.cells[:-1])
    assert any(d.startswith("cells:") for d in compare_libraries(lib, fewer))
    hot = dataclasses.replace(lib, corner="ss_100C_1v60")
    assert any(d.startswith("corner:") for d in compare_libraries(lib, hot))
    dff = lib.cell(FLOP)
    [clk, d, reset] = dff.inputs
    [q] = dff.outputs
    changes = {"no ff group": dataclasses.replace(dff, ff=None),
               "CLK not a clock": dataclasses.replace(dff, inputs=(dataclasses.replace(clk, clock=False), d, reset)),
               "clear arc combinational": dataclasses.replace(dff, outputs=(dataclasses.replace(q, arcs=(
                   q.arcs[0], dataclasses.replace(q.arcs[1], timing_type="combinational"))),)),
               "hold check dropped": dataclasses.replace(dff, inputs=(clk, dataclasses.replace(
                   d, constraints=d.constraints[:1]), reset)),
               "D pin power dropped": dataclasses.replace(dff, inputs=(clk, dataclasses.replace(
                   d, rise_power=None, fall_power=None), reset))}
    for what, changed in changes.items():
        other = dataclasses.replace(lib, cells=tuple(changed if c.name == FLOP else c for c in lib.cells))
        assert any("differ" in d for d in compare_libraries(lib, other)), what


def test_a_monitor_flop_round_trips(tmp_path: Path) -> None:
    """The monitor output without a function, its falling_edge, rising_edge and clear arcs, D's
    hold_falling and the window's attributes, each declared once at the library's level."""
    path = write_liberty(tmp_path / "m.lib", SPEC, TT, (monitor_flop(), flop()))
    text = path.read_text()
    top = parse_groups(text)
    assert [args for name, args in top.complex if name == "define"] == [[n, "cell", "float"] for n in sorted(WINDOW)]
    err = next(p for p in next(top.sub("cell")).sub("pin") if p.args == ["ERR"])
    assert "function" not in err.attrs and err.attrs["direction"] == "output"
    lib = read_liberty(path)
    assert lib.cells == seven_digits((monitor_flop(), flop()))
    assert lib.cell(FLOP).attributes == {}
    assert compare_libraries(lib, Library(lib.name, TT.name, TT.voltage, TT.temperature,
                                          (monitor_flop(), flop()))) == []


def test_comparison_checks_the_monitor_window(tmp_path: Path) -> None:
    lib = read_liberty(write_liberty(tmp_path / "m.lib", SPEC, TT, (monitor_flop(),)))
    [cell] = lib.cells
    moved = dataclasses.replace(cell, attributes={**cell.attributes, "ps_window_close_fall": 0.1615})
    dropped = dataclasses.replace(cell, attributes={k: v for k, v in cell.attributes.items() if k != "ps_window_close_fall"})
    assert compare_libraries(lib, dataclasses.replace(lib, cells=(moved,))) == [
        f"{MONITOR_FLOP} ps_window_close_fall: committed 0.1595, regenerated 0.1615"]
    assert any("differ" in d for d in compare_libraries(lib, dataclasses.replace(lib, cells=(dropped,))))


def test_opensta_reads_the_monitor_flop_and_times_both_clock_edges_to_it(tmp_path: Path) -> None:
    """OpenSTA takes the monitor flop without a warning; CLK->ERR on the clock's fall (ERR rises)
    and on its rise (ERR falls) are Table.at's; D has a hold check on CLK's fall."""
    path = write_liberty(tmp_path / "m.lib", SPEC, TT, (monitor_flop(),))
    slew, load = SPEC.sdc["input_transition"], SPEC.sdc["output_load"]
    out = _sta_on_one_flop(path, MONITOR_FLOP, {**FLOP_PORTS, "ERR": "err"}, ("q", "err"),
                           "report_dcalc -from [get_pins u/CLK] -to [get_pins u/ERR] -digits 7\n"
                           "report_edges -from [get_pins u/CLK] -to [get_pins u/D]\n", tmp_path)
    assert not re.search(r"warning|error", out, re.I), out
    fired, reset_arc, _ = read_liberty(path).cell(MONITOR_FLOP).outputs[1].arcs
    found = dict(re.findall(r"^(CLK [\^v] -> ERR [\^v])\n.*?Delay = ([-\d.]+)", out, re.M | re.S))
    assert set(found) == {"CLK v -> ERR ^", "CLK ^ -> ERR v"}, out
    assert float(found["CLK v -> ERR ^"]) == pytest.approx(fired.cell_rise.at(slew, load), abs=1e-6), out
    assert float(found["CLK ^ -> ERR v"]) == pytest.approx(reset_arc.cell_fall.at(slew, load), abs=1e-6), out
    holds = re.findall(r"^CLK -> D hold\n  ([v^]) -> \^ .*\n  \1 -> v ", out, re.M)
    assert sorted(holds) == ["^", "v"], out


# --- bad input --------------------------------------------------------------------------------

def test_writer_refuses_a_non_number_and_leaves_no_file(tmp_path: Path) -> None:
    inv = sample_cells()[0]
    bad = dataclasses.replace(inv, inputs=(InputPin("A", float("nan"), 0.0017),))
    target = tmp_path / "bad.lib"
    with pytest.raises(ValueError, match="finite"):
        write_liberty(target, SPEC, TT, [bad])
    assert list(tmp_path.iterdir()) == []


def test_characterizer_command_refuses_a_netlist_without_the_cell(tmp_path: Path) -> None:
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt something A Y\n.ends\n")
    ran = subprocess.run([sys.executable, "-m", "polysentry.views.characterize", "--cell", INV, "--netlist",
                          str(netlist), "--output", "Y=!A", "--area", "1", "--out-dir", str(tmp_path / "out"),
                          "--run-dir", str(tmp_path / "run")], capture_output=True, text=True)
    assert ran.returncode != 0 and f"no .subckt {INV}" in ran.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("flop,message", [
    (["--clocked-on", "CLK", "--next-state", "D", "--clear", "!RESET_B"],
     "ports ['A', 'Y'], expected ['CLK', 'D', 'Q', 'RESET_B', 'VGND', 'VNB', 'VPB', 'VPWR']"),
    (["--clear", "!RESET_B"], "a flop needs both --clocked-on and --next-state")])
def test_characterizer_command_reads_a_flop_from_its_ff_options(tmp_path: Path, flop: list[str],
                                                                 message: str) -> None:
    """The flop's inputs come from --clocked-on, --next-state and --clear (checked against the
    netlist's ports before any ngspice run); a clear without a clock is refused."""
    netlist = tmp_path / "other.spice"
    netlist.write_text(f".subckt {FLOP} A Y\n.ends\n")
    ran = subprocess.run([sys.executable, "-m", "polysentry.views.characterize", "--cell", FLOP, "--netlist",
                          str(netlist), "--output", "Q=IQ", *flop, "--area", "1", "--out-dir", str(tmp_path / "out"),
                          "--run-dir", str(tmp_path / "run")], capture_output=True, text=True)
    assert ran.returncode == 1 and message in ran.stderr, ran.stderr
    assert not (tmp_path / "out").exists() and not (tmp_path / "run").exists()


def test_characterizer_command_refuses_an_unknown_corner(tmp_path: Path) -> None:
    ran = subprocess.run([sys.executable, "-m", "polysentry.views.characterize", "--cell", INV, "--netlist",
                          str(ROOT / "schematics" / f"{INV}.spice"), "--output", "Y=!A", "--area", "1", "--corner", "ss_n40C_1v60",
                          "--out-dir", str(tmp_path / "out"), "--run-dir", str(tmp_path / "run")],
                         capture_output=True, text=True)
    assert ran.returncode != 0 and "unknown corner" in ran.stderr and not (tmp_path / "out").exists()


# --- functional check on the netlist ----------------------------------------------------------

@pytest.fixture
def models(written: Path, tmp_path: Path) -> Path:
    return write_verilog(tmp_path / "poly_sentry.v", read_liberty(written), SPEC.sdc["input_transition"],
                         SPEC.sdc["output_load"])


def test_extracted_netlist_matches_the_verilog_model(build: Path, tmp_path: Path) -> None:
    """The shipped Verilog model against ngspice on Magic's extraction with R and C, every corner."""
    netlist = steps.extracted(build) / f"{INV}.pex.spice"
    models = steps.LIBRARY / "verilog" / f"{SPEC.library}.v"
    result = check_function(INV, INV_LOGIC, netlist, models, SPEC, tmp_path / "run", jobs=1)
    assert result.corners == tuple(c.name for c in SPEC.corners) and result.vectors == 3
    assert result.ok, [str(m) for m in result.mismatches]


def test_functional_check_catches_a_missing_pull_down(models: Path, tmp_path: Path) -> None:
    result = check_function(INV, INV_LOGIC, BROKEN, models, SPEC, tmp_path / "run", corners=["tt_025C_1v80"])
    assert not result.ok
    [miss] = result.mismatches
    assert miss.inputs == {"A": 1} and miss.expected == "0" and miss.volts > 0.9 * TT.voltage


# --- reading the kit's Liberty, and the arcs the characterizer would build --------------------

def test_kit_flop_reads_back_whole_and_round_trips(tmp_path: Path) -> None:
    """The kit's dfrtp_1 through our reader: its ff group, the clock pin, both Q arcs, each input's
    internal power and timing checks, twelve leakage states; our writer keeps every figure of it
    (to its 7 digits) and OpenSTA reads what it wrote without a warning."""
    name = "sky130_fd_sc_hd__dfrtp_1"
    cell = datasheet.liberty_cell(kit.kit_root() / "libs.ref" / "sky130_fd_sc_hd" / "lib" /
                                  "sky130_fd_sc_hd__tt_025C_1v80.lib", name)
    assert cell.ff == FlipFlop(clocked_on="CLK", next_state="D", clear="!RESET_B")
    assert [(p.name, p.clock, p.rise_power is not None, [c.timing_type for c in p.constraints]) for p in cell.inputs] == [
        ("CLK", True, True, ["min_pulse_width"]), ("D", False, True, ["setup_rising", "hold_rising"]),
        ("RESET_B", False, True, ["recovery_rising", "removal_rising", "min_pulse_width"])]
    [q] = cell.outputs
    assert q.function == "IQ"
    assert [(a.related_pin, a.timing_sense, a.timing_type, a.cell_rise is None) for a in q.arcs] == [
        ("CLK", NON_UNATE, RISING_EDGE, False), ("RESET_B", POSITIVE_UNATE, CLEAR, True)]
    assert q.arcs[1].rise_power.at(0.05, 0.005) == 0.0            # the kit's "scalar" table
    assert len(cell.leakage) == 12 and cell.leakage[0].when == "RESET_B&CLK&D&!Q"
    assert cell.inputs[0].capacitance == 0.001788
    written = write_liberty(tmp_path / "kit.lib", SPEC, TT, [cell])
    assert read_liberty(written).cell(name) == seven_digits(cell)
    out = _sta(f"read_liberty {written}\n", tmp_path)
    assert not re.search(r"warning|error", out, re.I), out


def test_reader_gets_the_kit_figures_the_notes_quote() -> None:
    """The kit's inv_1 and dfrtp_1 at 0.05 ns / 5 fF, tt: 63/45 ps and CLK->Q 332/368 ps."""
    kit_lib = kit.kit_root() / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    for name, pin, rise, fall in (("inv_1", "A", 63.4, 44.8), ("dfrtp_1", "CLK", 331.8, 367.6)):
        cell = datasheet.liberty_cell(kit_lib, f"sky130_fd_sc_hd__{name}")
        [arc_k] = [a for o in cell.outputs for a in o.arcs if a.related_pin == pin]
        assert round(1000 * arc_k.cell_rise.at(0.05, 0.005), 1) == rise
        assert round(1000 * arc_k.cell_fall.at(0.05, 0.005), 1) == fall


def test_arcs_of_a_two_input_gate() -> None:
    arcs = sensitize(Logic(inputs=("A", "B"), outputs={"Y": "!(A&B)"}))
    assert [(a.pin, a.output, a.held, a.sense) for a in arcs] == [
        ("A", "Y", {"B": True}, NEGATIVE_UNATE), ("B", "Y", {"A": True}, NEGATIVE_UNATE)]
    with pytest.raises(ValueError, match="non-unate"):
        sensitize(Logic(inputs=("A", "B"), outputs={"Y": "A^B"}))


@pytest.mark.parametrize("fraction,value", [(0.099, "0"), (0.101, "x"), (0.899, "x"), (0.901, "1")])
def test_functional_levels_just_inside_and_past_their_limits(fraction: float, value: str) -> None:
    assert logic_value(fraction * TT.voltage, TT.voltage) == value


# --- output limits: max_capacitance where the transition reaches max_transition -------------

MAX_TRANSITION = SPEC.limits["max_transition"]
CAP_STEP = SPEC.characterization["max_capacitance_step"]


def _output_transition_pin(per_load: float) -> OutputPin:
    """Transition 0.02 ns + per_load x load (+ 0.1 x slew), at every input slew of the grid."""
    return OutputPin("Y", "!A", (dataclasses.replace(arc("A", 1.0), rise_transition=grid_table(0.02, 0.1, per_load),
                                                      fall_transition=grid_table(0.01, 0.05, per_load / 2)),))


def test_capacitance_limit_is_where_the_slowest_transition_reaches_the_limit() -> None:
    """At the 1.5 ns input slew the rise transition is 0.17 + 10 x load: 1.5 ns at 0.133 pF."""
    assert liberty.capacitance_limit(_output_transition_pin(10.0), MAX_TRANSITION, CAP_STEP) == 0.133


def test_capacitance_limit_stops_at_the_tables_largest_load() -> None:
    pin = _output_transition_pin(1.0)
    assert liberty.capacitance_limit(pin, MAX_TRANSITION, CAP_STEP) == SPEC.characterization["loads"][-1]


def test_capacitance_limit_refuses_an_output_past_the_limit_at_the_smallest_load() -> None:
    with pytest.raises(ValueError, match="smallest load .* passes max_transition 0.1 ns"):
        liberty.capacitance_limit(_output_transition_pin(10.0), 0.1, CAP_STEP)


def _committed(corner) -> Library:
    return read_liberty(steps.LIBRARY / "lib" / f"{SPEC.library}__{corner.name}.lib")


def _with_max_capacitance(lib: Library, change) -> Library:
    return dataclasses.replace(lib, cells=tuple(dataclasses.replace(c, outputs=tuple(
        dataclasses.replace(p, max_capacitance=change(p.max_capacitance)) for p in c.outputs)) for c in lib.cells))


@pytest.mark.parametrize("corner", SPEC.corners, ids=lambda c: c.name)
def test_committed_output_limits_agree_with_max_transition(corner) -> None:
    lib = _committed(corner)
    assert liberty.capacitance_limit_problems(lib, MAX_TRANSITION, CAP_STEP) == []
    for cell in lib.cells:
        for pin in cell.outputs:
            assert pin.max_capacitance == liberty.capacitance_limit(pin, MAX_TRANSITION, CAP_STEP)


@pytest.mark.parametrize("corner", SPEC.corners, ids=lambda c: c.name)
@pytest.mark.parametrize("steps_off,why", [(1, "past max_transition"), (-1, "below where")])
def test_output_limits_a_step_off_fail(corner, steps_off: int, why: str) -> None:
    """Every output's max_capacitance one step up lets its transition pass max_transition; one
    step down it is a step below where the transition reaches it."""
    lib = _with_max_capacitance(_committed(corner), lambda cap: round(cap + steps_off * CAP_STEP, 10))
    problems = liberty.capacitance_limit_problems(lib, MAX_TRANSITION, CAP_STEP)
    outputs = [(c.name, p.name) for c in lib.cells for p in c.outputs]
    assert len(problems) == len(outputs) and all(why in p for p in problems), problems
