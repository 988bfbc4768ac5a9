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
from polysentry.views.liberty import (NEGATIVE_UNATE, Arc, Cell, InputPin, Leakage, Library, OutputPin, Table,
                                      compare_libraries, parse_groups, read_liberty, write_liberty)
from polysentry.views.verilog import read_specify_delays, write_verilog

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


def arc(pin: str, scale: float) -> Arc:
    return Arc(pin, NEGATIVE_UNATE, grid_table(0.02 * scale, 0.5, 5.3, 1.1), grid_table(0.01, 0.4, 4.1 * scale),
               grid_table(0.011, 0.3, 3.7, 0.9), grid_table(0.005, 0.2, 2.2),
               grid_table(0.0054, 0.001, 0.5), grid_table(-0.0026, 0.0007, -1.62))


def sample_cells() -> tuple[Cell, ...]:
    """An inverter, a two-input NAND (two arcs, four leakage states), a tap and a fill."""
    inv = Cell(INV, 1.8768, POWER, (InputPin("A", 0.001818, 0.001692),), (OutputPin("Y", "!A", (arc("A", 1.0),)),),
               (Leakage("!A", 0.0002118), Leakage("A", 0.00272)))
    nand = Cell("poly_sentry__nand2_1", 2.5024, POWER, (InputPin("A", 0.00231, 0.00222), InputPin("B", 0.00235, 0.00219)),
                (OutputPin("Y", "!(A&B)", (arc("A", 1.0), arc("B", 1.3))),),
                tuple(Leakage(w, p) for w, p in (("!A&!B", 0.0011), ("!A&B", 0.0023), ("A&!B", 0.0031), ("A&B", 0.0102))))
    return (inv, nand, Cell("poly_sentry__tap_1", 0.6256, ("VGND", "VPWR")),
            Cell("poly_sentry__fill_1", 0.6256, ("VGND", "VPWR")))


@pytest.fixture
def written(tmp_path: Path) -> Path:
    return write_liberty(liberty.liberty_path(tmp_path, SPEC, TT), SPEC, TT, sample_cells())


def seven_digits(thing):
    """`thing` with every float rounded to the 7 significant digits the writer prints."""
    if isinstance(thing, float):
        return float(f"{thing:.7g}")
    if isinstance(thing, tuple):
        return tuple(seven_digits(x) for x in thing)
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
    assert float(pins["Y"].attrs["max_capacitance"]) == limits["max_capacitance"]
    assert float(a["default_max_transition"]) == limits["max_transition"]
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
    expected = {(c.name, a.related_pin, o.name): (a.cell_rise.at(slew, load), a.cell_fall.at(slew, load))
                for c in lib.cells for o in c.outputs for a in o.arcs}
    assert delays.keys() == expected.keys()
    for key, (rise, fall) in expected.items():
        assert delays[key] == (pytest.approx(rise, abs=5e-7), pytest.approx(fall, abs=5e-7)), key
    for define in ([], ["-DUSE_POWER_PINS"]):
        compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", *define, "-o", str(tmp_path / "m.vvp"),
                                   str(models)], capture_output=True, text=True)
        assert compiled.returncode == 0 and not compiled.stderr, compiled.stderr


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


# --- committed vs regenerated -----------------------------------------------------------------

def scaled(lib: Library, factor: float) -> Library:
    """Every measured figure of `lib` times factor."""
    def table(t: Table) -> Table:
        return dataclasses.replace(t, values=tuple(tuple(v * factor for v in row) for row in t.values))

    def cell(c: Cell) -> Cell:
        return dataclasses.replace(
            c, inputs=tuple(InputPin(p.name, p.rise_capacitance * factor, p.fall_capacitance * factor,
                                     p.capacitance * factor) for p in c.inputs),
            outputs=tuple(dataclasses.replace(o, arcs=tuple(
                Arc(a.related_pin, a.timing_sense, *(table(getattr(a, k)) for k in (
                    "cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")))
                for a in o.arcs)) for o in c.outputs),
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
    for what in ("cell_rise", "fall_transition", "rise_power", "capacitance", "leakage"):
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
        dataclasses.replace(arc("A", 1.0), cell_rise=Table((0.01, 0.02), (0.001, 0.002), ((0.010, 0.011), (0.012, 0.013)))),)),)),))
    shifted = dataclasses.replace(small, cells=(dataclasses.replace(small.cells[0], outputs=(OutputPin("Y", "!A", (
        dataclasses.replace(arc("A", 1.0), cell_rise=Table((0.01, 0.02), (0.001, 0.002), ((0.0104, 0.0114), (0.0124, 0.0134)))),)),)),))
    assert compare_libraries(small, shifted) == []      # 0.4 ps on 10 ps: 4 %, but under 0.5 ps


def test_comparison_reports_structure_changes(written: Path) -> None:
    lib = read_liberty(written)
    fewer = dataclasses.replace(lib, cells=lib.cells[:-1])
    assert any(d.startswith("cells:") for d in compare_libraries(lib, fewer))
    hot = dataclasses.replace(lib, corner="ss_100C_1v60")
    assert any(d.startswith("corner:") for d in compare_libraries(lib, hot))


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
