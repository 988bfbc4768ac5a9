"""The check blocks' scripts hold the spec's values and nothing else: the SDC (the spec's shared
values and the few a block sets), the derates and the corner/RC-deck pairs of the STA (setup
reported at the slow corner with max RC, hold at the fast one with min RC), the row and floorplan
of the PnR; a value just past the spec is refused. Then inv_chain itself: routed, DRC and LVS
clean, and timed within the spec at every corner. OpenROAD's antenna check reads the cells' LEF
areas: scaled, its ratios follow; removed, it checks nothing, and the gate fails."""
from __future__ import annotations

import copy
import dataclasses
import math
import re
import subprocess
from pathlib import Path

import pytest

from polysentry import spec as spec_mod
from polysentry.signoff import kit, magic, netgen, pnr, sta, steps
from polysentry.signoff.kit import ToolError, Violation
from polysentry.views import lef
from polysentry.views.spice import empty_subcircuit


SPEC = spec_mod.load()
BUILD = spec_mod.ROOT / "build"
BLOCKS = sorted(p.parent.name for p in pnr.BLOCKS.glob("*/config.toml"))
VALUES = {block: sta.sdc_values(SPEC, pnr.load_block(block)) for block in BLOCKS}
CLOCKED = "johnson16"       # the block with a clock port and a reset port


def tcl_variables(script: str) -> dict[str, str]:
    """The `set name value` lines of a generated script (lists left as written)."""
    found = {}
    for name, value in re.findall(r"^set (\S+) (.*)$", script, flags=re.M):
        found[name] = value[1:-1] if value.startswith("{") else value
    return found


def tcl_list(value: str) -> list[str]:
    """The words of a `[list {a} {b}]` a generated script sets."""
    return re.findall(r"\{([^}]*)\}", value)


def sta_script_errors(script: str, corner: spec_mod.Corner) -> list[str]:
    """Why one corner's STA script is not the spec's: its corner, the Liberty files and RC deck
    paired with it, and the derates."""
    v = tcl_variables(script)
    errors = [] if v.get("corner") == corner.name else [f"corner {v.get('corner')}"]
    libs = tcl_list(v.get("liberty", ""))
    if not libs or not all(Path(lib).name.endswith(f"__{corner.name}.lib") for lib in libs):
        errors.append(f"{corner.name}: Liberty {libs}")
    if Path(v.get("rc_deck", "")).name != f"rules.openrcx.sky130A.{corner.rc}.calibre":
        errors.append(f"{corner.name}: RC deck {v.get('rc_deck')}, the spec pairs {corner.rc}")
    for side in ("early", "late"):
        got = v.get(f"derate_{side}", "nan")
        if not math.isclose(float(got), SPEC.derates[side], rel_tol=1e-9):
            errors.append(f"derate {side} {got}, the spec says {SPEC.derates[side]}")
    return errors


def spec_with(section: str, key: str, value) -> spec_mod.Spec:
    data = copy.deepcopy(SPEC.data)
    data[section][key] = value
    return spec_mod.Spec(data)


def fake_layout(tmp_path: Path, block: str = "inv_chain") -> pnr.Layout:
    """Paths only: enough to write the STA scripts without running anything."""
    cells = pnr.cell_set(SPEC, BUILD)
    p = tmp_path / "b"
    return pnr.Layout(block, block, tmp_path, cells, p.with_suffix(".def"), p.with_suffix(".odb"),
                      p.with_suffix(".v"), p.with_suffix(".pg.v"), p.with_suffix(".gds"), 0,
                      pnr.AntennaCheck(0, 0, 0, 0, 0.0, "none"), {})


def template_names(template: Path) -> set[str]:
    """Variables a template reads and does not set itself."""
    text = template.read_text()
    local = set(re.findall(r"\b(?:set|foreach|incr)\s+(\w+)", text))
    for args in re.findall(r"^proc \w+ \{([^}]*)\}", text, flags=re.M):
        local |= set(args.split())
    return set(re.findall(r"\$(\w+)", text)) - local


# --- SDC -------------------------------------------------------------------------------------

@pytest.mark.parametrize("block", BLOCKS)
def test_generated_sdc_is_the_blocks(block: str) -> None:
    assert sta.sdc_errors(sta.sdc_text(VALUES[block]), VALUES[block]) == []


@pytest.mark.parametrize("block", BLOCKS)
def test_sdc_sets_every_value_of_the_spec_and_the_block(block: str) -> None:
    written = set(re.findall(r"\{(\w+)\}", "\n".join(sta.sdc_commands(VALUES[block]))))
    assert written == VALUES[block].keys() == {*SPEC.sdc, *SPEC.limits, *pnr.load_block(block).get("sdc", {})}


def test_a_clocked_block_has_its_clock_port_and_reset_port() -> None:
    assert VALUES[CLOCKED]["clock_port"] == "CLK" and VALUES[CLOCKED]["reset_port"] == "RESET_B"
    text = sta.sdc_text(VALUES[CLOCKED])
    assert "[get_ports CLK]" in text and "set_propagated_clock [all_clocks]" in text
    assert "-clock_fall [get_ports RESET_B]" in text and "[all_inputs -no_clocks]" in text
    assert "[get_ports" not in sta.sdc_text(VALUES["inv_chain"])   # a virtual clock, no port


@pytest.mark.parametrize("block,key", [(b, k) for b in BLOCKS for k, v in VALUES[b].items()
                                       if not isinstance(v, str)])
@pytest.mark.parametrize("factor", [0.99, 1.01])
def test_sdc_one_percent_off_is_refused(block: str, key: str, factor: float) -> None:
    off = {**VALUES[block], key: VALUES[block][key] * factor}
    errors = sta.sdc_errors(sta.sdc_text(off), VALUES[block])
    assert errors and all(key in e for e in errors)


@pytest.mark.parametrize("block,key", [(b, k) for b in BLOCKS for k, v in VALUES[b].items()
                                       if isinstance(v, str)])
def test_sdc_other_name_is_refused(block: str, key: str) -> None:
    off = {**VALUES[block], key: VALUES[block][key] + "x"}
    assert sta.sdc_errors(sta.sdc_text(off), VALUES[block])


def test_sdc_off_the_spec_is_refused_through_the_spec() -> None:
    off = sta.sdc_values(spec_with("sdc", "period", SPEC.sdc["period"] * 1.01), pnr.load_block(CLOCKED))
    assert sta.sdc_errors(sta.sdc_text(off), VALUES[CLOCKED])


@pytest.mark.parametrize("block,edit", [
    ("inv_chain", lambda t: t.replace("-name vclk", "-name clk")),                 # another clock
    ("inv_chain", lambda t: t.replace("set_load", "# set_load")),                  # a value left out
    ("inv_chain", lambda t: t + "set_false_path -to [all_outputs]\n"),             # a command not in the spec
    ("inv_chain", lambda t: t + t.splitlines()[2] + "\n"),                         # a command twice
    ("inv_chain", lambda t: t.replace("[all_outputs]\nset_max", "[all_outputs]; set_max_fanout 99\nset_max")),
    ("inv_chain", lambda t: t.replace("-time ns", "-time ps")),                    # other units
    (CLOCKED, lambda t: t.replace("set_propagated_clock [all_clocks]", "")),       # an ideal clock
    (CLOCKED, lambda t: t.replace("[all_inputs -no_clocks]", "[all_inputs]")),     # a delay on the clock port
    (CLOCKED, lambda t: t.replace(" -clock_fall", "")),                            # reset from the rising edge
    (CLOCKED, lambda t: t.replace("[get_ports CLK]", "")),                         # a virtual clock
])
def test_sdc_edits_are_refused(block: str, edit) -> None:
    text = sta.sdc_text(VALUES[block])
    assert edit(text) != text and sta.sdc_errors(edit(text), VALUES[block])


@pytest.mark.parametrize("key", ["input_delay", "max_fanout", "clock_period"])
def test_a_block_sets_only_its_own_sdc_values(key: str) -> None:
    with pytest.raises(ValueError, match=f"not {key}: shared values live in spec/library.toml"):
        sta.sdc_values(SPEC, {"sdc": {"clock": "clk", key: 1.0}})


def test_run_sta_refuses_an_sdc_off_the_spec(tmp_path: Path) -> None:
    sdc = tmp_path / "off.sdc"
    sdc.write_text(sta.sdc_text(sta.sdc_values(spec_with("sdc", "period", SPEC.sdc["period"] * 1.01))))
    with pytest.raises(ValueError, match="period"):
        sta.run_sta(fake_layout(tmp_path), SPEC, sdc)  # refused before any tool runs


# --- STA and PnR scripts ---------------------------------------------------------------------

@pytest.mark.parametrize("corner", SPEC.corners, ids=lambda c: c.name)
def test_sta_script_has_the_spec_corner_rc_and_derates(tmp_path: Path, corner) -> None:
    v = sta.sta_variables(fake_layout(tmp_path), corner, SPEC, tmp_path / "x.sdc", tmp_path)
    assert sta_script_errors(pnr.tcl_script(v, sta.TEMPLATE), corner) == []


def test_setup_is_reported_at_ss_with_max_rc_and_hold_at_ff_with_min_rc(tmp_path: Path) -> None:
    assert (SPEC.setup_corner.name, SPEC.setup_corner.rc) == ("ss_100C_1v60", "max")
    assert (SPEC.hold_corner.name, SPEC.hold_corner.rc) == ("ff_n40C_1v95", "min")
    for corner, deck in ((SPEC.setup_corner, "max"), (SPEC.hold_corner, "min")):
        v = sta.sta_variables(fake_layout(tmp_path), corner, SPEC, tmp_path / "x.sdc", tmp_path)
        assert Path(v["rc_deck"]).name == f"rules.openrcx.sky130A.{deck}.calibre"
        assert [p.name for p in v["liberty"]] == [f"{SPEC.library}__{corner.name}.lib"]


@pytest.mark.parametrize("key,corner,message", [
    ("setup_corner", "tt_025C_1v80", "paired with the nom RC deck, not max"),
    ("setup_corner", "ff_n40C_1v95", "paired with the min RC deck, not max"),
    ("hold_corner", "ss_100C_1v60", "paired with the max RC deck, not min"),
    ("hold_corner", "ff_n40C_1v80", "unknown corner 'ff_n40C_1v80'"),
])
def test_spec_refuses_an_sta_corner_off_its_rc_deck(key: str, corner: str, message: str) -> None:
    with pytest.raises(ValueError, match=re.escape(message)):
        getattr(spec_with("sta", key, corner), key)


@pytest.mark.parametrize("key", ["early", "late"])
@pytest.mark.parametrize("factor", [0.99, 1.01])
def test_sta_script_with_derate_off_is_refused(tmp_path: Path, key: str, factor: float) -> None:
    off = spec_with("derates", key, SPEC.derates[key] * factor)
    corner = SPEC.corners[0]
    v = sta.sta_variables(fake_layout(tmp_path), corner, off, tmp_path / "x.sdc", tmp_path)
    assert sta_script_errors(pnr.tcl_script(v, sta.TEMPLATE), corner)


@pytest.mark.parametrize("a,b", [(a, b) for a in SPEC.corners for b in SPEC.corners if a != b],
                         ids=lambda c: c.name)
def test_sta_script_with_another_corners_rc_deck_or_liberty_is_refused(tmp_path: Path, a, b) -> None:
    assert a.rc != b.rc
    layout = fake_layout(tmp_path)
    for key, value in (("rc_deck", sta.rc_deck(b.rc)), ("liberty", layout.cells.liberty[b.name])):
        v = sta.sta_variables(layout, a, SPEC, tmp_path / "x.sdc", tmp_path)
        v[key] = value
        assert sta_script_errors(pnr.tcl_script(v, sta.TEMPLATE), a)


def test_sta_template_takes_derates_and_rc_from_variables() -> None:
    text = sta.TEMPLATE.read_text()
    assert "set_timing_derate -early -cell_delay -net_delay $derate_early" in text
    assert "set_timing_derate -late -cell_delay -net_delay $derate_late" in text
    assert "extract_parasitics -ext_model_file $rc_deck" in text
    # No number of its own in the commands that take spec values.
    assert not re.search(r"^\s*(set_timing_derate|extract_parasitics|read_liberty)\b.*\d", text,
                         flags=re.M)


def test_pnr_script_has_the_spec_row(tmp_path: Path) -> None:
    cfg = pnr.load_block("inv_chain")
    cells = pnr.cell_set(SPEC, BUILD)
    variables = pnr.pnr_variables(cfg, SPEC, cells, pnr.BLOCKS / "inv_chain" / "inv_chain.v", tmp_path)
    v = tcl_variables(pnr.tcl_script(variables, pnr.PNR_TCL))
    assert v["site"] == SPEC.row["site"]
    assert v["rail_layer"] == SPEC.row["rail_layer"]
    assert math.isclose(float(v["rail_width"]), SPEC.row["rail_width"], rel_tol=1e-9)
    assert v["tap_cell"] == cells.cell(SPEC.tap)


def utilization(fp: dict, cells: pnr.CellSet, netlist: str) -> float:
    """The share of the core the netlist's cells fill, from the LEF sizes."""
    x0, y0, x1, y1 = fp["core_area"]
    lef = {n: m for f in cells.lefs for n, m in pnr.read_lef(f).items()}
    area = sum(lef[c].width * lef[c].height / 1e6 for c, _ in pnr.instances(netlist).values())
    return area / ((x1 - x0) * (y1 - y0))


def test_floorplan_is_whole_rows_and_sites_filled_to_the_utilization() -> None:
    cfg, cells = pnr.load_block("inv_chain"), pnr.cell_set(SPEC, BUILD)
    netlist = (pnr.BLOCKS / "inv_chain" / "inv_chain.v").read_text()
    fp = pnr.floorplan(cfg["floorplan"], SPEC, cells, netlist)
    x0, y0, x1, y1 = fp["core_area"]
    (mx, my), height, site = cfg["floorplan"]["margin"], SPEC.row["height"], SPEC.row["site_width"]
    assert (x0, y0) == (mx, my) and fp["die_area"] == [0.0, 0.0, round(x1 + mx, 4), round(y1 + my, 4)]
    rows, sites = (y1 - y0) / height, (x1 - x0) / site
    assert rows == pytest.approx(round(rows)) and sites == pytest.approx(round(sites))
    assert utilization(fp, cells, netlist) <= cfg["floorplan"]["utilization"]
    # One site column fewer would fill the core past the utilization: the core is no larger than needed.
    narrower = {"core_area": [x0, y0, x1 - site, y1]}
    assert utilization(narrower, cells, netlist) > cfg["floorplan"]["utilization"]


@pytest.mark.parametrize("value", [0.0, -0.1, 1.01])
def test_floorplan_refuses_a_utilization_past_its_limits(value: float) -> None:
    fp = {**pnr.load_block("inv_chain")["floorplan"], "utilization": value}
    with pytest.raises(ValueError, match=r"utilization .* is not in \(0, 1\]"):
        pnr.floorplan(fp, SPEC, pnr.cell_set(SPEC, BUILD), "")


@pytest.mark.parametrize("template,variables", [
    (pnr.PNR_TCL, lambda tmp: pnr.pnr_variables(pnr.load_block("inv_chain"), SPEC, pnr.cell_set(SPEC, BUILD),
                                                pnr.BLOCKS / "inv_chain" / "inv_chain.v", tmp)),
    (sta.TEMPLATE, lambda tmp: sta.sta_variables(fake_layout(tmp), SPEC.corners[0], SPEC,
                                                 tmp / "x.sdc", tmp)),
])
def test_templates_read_only_variables_that_are_set(tmp_path: Path, template, variables) -> None:
    assert template_names(template) <= variables(tmp_path).keys()


# --- the blocks' netlists --------------------------------------------------------------------

def block_cells(block: str) -> set[str]:
    cfg = pnr.load_block(block)
    return {cell for cell, _ in pnr.instances((pnr.BLOCKS / block / cfg["design"]["verilog"]).read_text()).values()}


@pytest.mark.parametrize("block", BLOCKS)
def test_a_blocks_tap_distance_is_the_one_the_checks_rows_use(block: str) -> None:
    assert pnr.load_block(block)["floorplan"]["tap_distance"] == SPEC.tap_distance


def test_inv_chain_uses_only_our_inverter() -> None:
    cfg = pnr.load_block("inv_chain")
    found = pnr.instances((pnr.BLOCKS / "inv_chain" / cfg["design"]["verilog"]).read_text())
    assert 20 <= len(found) <= 40
    assert {cell for cell, _ in found.values()} == {SPEC.cell_name("inv_1")}


def test_the_gates_blocks_use_every_cell_of_the_library() -> None:
    """With the taps tapcell places. A new cell fails this until a block of the gate uses it:
    once poly_sentry__dffr_1 is in the library, [signoff] blocks lists johnson16."""
    used = set().union(*(block_cells(b) for b in SPEC.check_blocks)) | {SPEC.cell_name(SPEC.tap)}
    assert used == set(steps.cell_names().values())


def test_johnson16_uses_every_logic_cell_and_only_designed_cells() -> None:
    """Every logic cell of the library, and only cells with a hand-written schematic."""
    used = block_cells(CLOCKED)
    assert {steps.cell_names()[s] for s in steps.logic_cells()} <= used
    assert all((spec_mod.ROOT / "schematics" / f"{cell}.spice").is_file() for cell in used)


def test_johnson16_counts_in_a_twisted_ring(tmp_path: Path) -> None:
    """In Icarus on the cells' Verilog models: reset clears every bit; then each rising edge of
    CLK shifts the inverted last bit in, 32 states before the ring repeats."""
    model = steps.LIBRARY / "verilog" / f"{SPEC.library}.v"
    bits = [f"q{i}" for i in range(16)]
    bench = tmp_path / "bench.v"
    bench.write_text("`timescale 1ns / 1ps\nmodule bench;\n  reg clk = 0, reset_b = 0;\n"
                     f"  wire {', '.join(bits)};\n"
                     f"  {CLOCKED} dut (.CLK(clk), .RESET_B(reset_b), {', '.join(f'.{q}({q})' for q in bits)});\n"
                     "  always #5 clk = ~clk;\n"
                     "  initial begin\n    #12 $display(\"S %b\", {" + ", ".join(reversed(bits)) + "});\n"
                     "    #10 reset_b = 1;\n"
                     "    repeat (33) begin @(posedge clk); #4 $display(\"S %b\", {"
                     + ", ".join(reversed(bits)) + "}); end\n    $finish;\n  end\nendmodule\n")
    run = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(run), str(model),
                    str(pnr.BLOCKS / CLOCKED / f"{CLOCKED}.v"), str(bench)], check=True)
    states = re.findall(r"^S ([01]{16})$", subprocess.run(["vvp", "-n", str(run)], capture_output=True,
                                                          text=True).stdout, flags=re.M)
    ring = [("0" * (16 - k) + "1" * k) if k <= 16 else ("1" * (32 - k) + "0" * (k - 16)) for k in range(33)]
    assert states == ["0" * 16] + ring[1:] + [ring[1]]


def test_a_block_with_a_cell_the_library_lacks_is_refused_before_any_run(tmp_path: Path) -> None:
    netlist = tmp_path / "other.v"
    netlist.write_text("module inv_chain (a, y);\n  input a;\n  output y;\n"
                       "  poly_sentry__nocell_1 u0 (.A(a), .Y(y));\nendmodule\n")
    with pytest.raises(ValueError, match="uses poly_sentry__nocell_1, not a cell of the library"):
        pnr.place_and_route("inv_chain", tmp_path / "run", SPEC, BUILD, verilog=netlist)
    assert not (tmp_path / "run").exists()


# --- the STA gate ----------------------------------------------------------------------------

GOOD = sta.CornerTiming("tt", "nom", 0.5, 0.1, 1.0, 0.1, 9.0, 0, 0, 0, 0, 0, 0, 32, 32, 32, 0.06, 1, 0.08, 16, 0,
                        Path("x"), Path("y"))


def test_gate_passes_good_figures() -> None:
    assert GOOD.failures() == []


@pytest.mark.parametrize("name", sta.SLACKS)
@pytest.mark.parametrize("value", [-1e-6, 1e30, math.nan])  # just negative, "no path", garbage
def test_gate_fails_a_bad_slack(name: str, value: float) -> None:
    assert dataclasses.replace(GOOD, **{name: value}).failures()


@pytest.mark.parametrize("name", [*sta.COUNTS, "unannotated_drivers"])
def test_gate_fails_a_single_violation(name: str) -> None:
    assert dataclasses.replace(GOOD, **{name: 1}).failures()


@pytest.mark.parametrize("slack,fails", [(-1e-6, True), (0.0, False)])
def test_gate_fails_a_pulse_just_too_narrow(slack: float, fails: bool) -> None:
    assert bool(dataclasses.replace(GOOD, pulse_width_slack=slack).failures()) == fails


@pytest.mark.parametrize("slack,fails", [(-1e-6, True), (0.0, False)])
def test_gate_fails_a_short_path_just_too_fast(slack: float, fails: bool) -> None:
    """A path that reaches a shadow latch's data pin just before its hold after the clock's fall."""
    assert bool(dataclasses.replace(GOOD, short_path_slack=slack).failures()) == fails


def test_pulse_widths_are_read_from_openstas_report() -> None:
    report = ("                                      Required    Actual\n"
              "Pin                                      Width     Width     Slack\n"
              "------------------------------------------------------------------\n"
              "f15/CLK (high)                          0.7964    0.8565    0.0601 (MET)\n"
              "f8/CLK (low)                            0.4636    0.4435   -0.0201 (VIOLATED)\n")
    assert [float(m[3]) for m in sta.PULSE_WIDTH.findall(report)] == [0.0601, -0.0201]


@pytest.mark.parametrize("name", sta.CHECK_COUNTS)
@pytest.mark.parametrize("registers,fails", [(16, True), (0, False)])
def test_gate_fails_registers_without_checks(name: str, registers: int, fails: bool) -> None:
    """No setup (or hold) check timed: a block with registers fails, one without passes."""
    assert bool(dataclasses.replace(GOOD, registers=registers, **{name: 0}).failures()) == fails


def test_timing_reports_setup_at_the_setup_corner_and_hold_at_the_hold_corner() -> None:
    corners = tuple(dataclasses.replace(GOOD, corner=c.name, rc=c.rc, setup_slack=0.1 * n,
                                        hold_slack=0.01 * n) for n, c in enumerate(SPEC.corners, 1))
    timing = sta.Timing(corners, SPEC.setup_corner.name, SPEC.hold_corner.name, Path("x.sdc"), 1.0)
    n_setup = 1 + [c.name for c in SPEC.corners].index(SPEC.setup_corner.name)
    n_hold = 1 + [c.name for c in SPEC.corners].index(SPEC.hold_corner.name)
    assert timing.setup_slack == pytest.approx(0.1 * n_setup)
    assert timing.hold_slack == pytest.approx(0.01 * n_hold)
    assert timing.report()[:2] == [f"setup slack {0.1 * n_setup:.4f} ns at ss_100C_1v60 (max RC)",
                                   f"hold slack {0.01 * n_hold:.4f} ns at ff_n40C_1v95 (min RC)"]
    # Every corner is still judged: a hold violation at the setup corner fails the gate.
    bad = tuple(dataclasses.replace(c, hold_slack=-0.001) if c.corner == SPEC.setup_corner.name else c
                for c in corners)
    assert dataclasses.replace(timing, corners=bad).failures()


# --- the blocks, routed and checked (tools) --------------------------------------------------

@pytest.fixture(scope="module")
def routed(tmp_path_factory: pytest.TempPathFactory):
    """Each block placed and routed once per test process, on first use."""
    done: dict[str, pnr.Layout] = {}

    def route(block: str) -> pnr.Layout:
        if block not in done:
            done[block] = pnr.place_and_route(block, tmp_path_factory.mktemp(block), SPEC, BUILD)
        return done[block]
    return route


@pytest.fixture(scope="module", params=SPEC.check_blocks)
def layout(request: pytest.FixtureRequest, routed) -> pnr.Layout:
    return routed(request.param)


@pytest.fixture(scope="module")
def clocked(routed) -> pnr.Layout:
    return routed(CLOCKED)


def test_block_routes_and_signs_off(layout: pnr.Layout) -> None:
    assert layout.route_drc == 0
    check = pnr.check_block(layout)
    assert check.failures() == []
    # Just past each limit of the gate: one router violation, one antenna violation or input pin
    # unchecked, one DRC box in either deck, one LVS reason.
    one = [Violation("li.3", "li1 spacing", [(0.0, 0.0, 0.1, 0.1)])]
    antenna = [dataclasses.replace(layout.antenna, **{k: v}) for k, v in
               (("net_violations", 1), ("pin_violations", 1), ("pins_checked", layout.antenna.input_pins - 1))]
    for bad in (dataclasses.replace(check, layout=dataclasses.replace(layout, route_drc=1)),
                *(dataclasses.replace(check, layout=dataclasses.replace(layout, antenna=a)) for a in antenna),
                dataclasses.replace(check, magic_drc=one), dataclasses.replace(check, klayout_drc=one),
                dataclasses.replace(check, lvs=dataclasses.replace(check.lvs, ok=False, reasons=["net A differs"]))):
        assert bad.failures()


# --- the antenna check: OpenROAD reads our cells' antenna areas -------------------------------

def test_openroad_checks_every_input_pin_of_the_block(layout: pnr.Layout) -> None:
    """check_antennas after detailed routing: no violation, and every input pin the block connects
    checked (it checks a pin only when the LEF gives its gate area)."""
    assert layout.antenna.failures() == []
    assert layout.antenna.pins_checked == layout.antenna.input_pins > 0
    assert 0 < layout.antenna.worst_share < 1


def with_gate_areas(lefs: tuple[Path, ...], factor: float | None, out: Path) -> tuple[Path, ...]:
    """Copies of LEF files with every ANTENNAGATEAREA times factor, or removed (None)."""
    out.mkdir()
    for path in lefs:
        text = path.read_text()
        if factor is None:
            text = re.sub(r" *ANTENNAGATEAREA \S+ ;\n", "", text)
        else:
            text = re.sub(r"ANTENNAGATEAREA (\S+)",
                          lambda m: f"ANTENNAGATEAREA {lef.um2_text(round(float(m[1]) * 1e6 * factor))}", text)
        (out / path.name).write_text(text)
    return tuple(out / path.name for path in lefs)


def routed_with_gate_areas(layout: pnr.Layout, factor: float | None, tmp_path: Path) -> pnr.Layout:
    """The block routed again from LEF files whose gate areas are damaged."""
    cells = dataclasses.replace(layout.cells, lefs=with_gate_areas(layout.cells.lefs, factor, tmp_path / "lef"))
    return pnr.place_and_route(layout.block, tmp_path / "run", SPEC, BUILD, cells=cells)


def nets(def_: Path) -> str:
    text = def_.read_text()
    return text[text.index("\nNETS"):]


def test_openroad_divides_by_our_gate_areas(routed, tmp_path: Path) -> None:
    """Every gate area halved: the same routing, every ratio twice as large."""
    ours = routed("inv_chain")
    half = routed_with_gate_areas(ours, 0.5, tmp_path)
    assert nets(half.def_) == nets(ours.def_)
    assert half.antenna.worst_share == pytest.approx(2 * ours.antenna.worst_share, rel=0.01)
    assert half.antenna.pins_checked == ours.antenna.pins_checked


def test_gate_areas_a_thousand_times_too_small_break_the_limits(routed, tmp_path: Path) -> None:
    damaged = routed_with_gate_areas(routed("inv_chain"), 0.001, tmp_path).antenna
    assert damaged.net_violations > 0 and damaged.pin_violations > 0 and damaged.failures()


def test_without_gate_areas_openroad_checks_nothing_and_the_gate_fails(routed, tmp_path: Path) -> None:
    damaged = routed_with_gate_areas(routed("inv_chain"), None, tmp_path).antenna
    assert (damaged.net_violations, damaged.pin_violations, damaged.pins_checked) == (0, 0, 0)
    assert damaged.failures()


def pwl(points: list[tuple[float, float]], x: float) -> float:
    (x0, y0), (x1, y1) = next((a, b) for a, b in zip(points, points[1:]) if a[0] <= x <= b[0])
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def test_openroad_allows_for_our_drain_areas(routed) -> None:
    """On met1, a net that a cell's output drives may carry the side-area ratio the tech LEF's
    ANTENNADIFFSIDEAREARATIO gives at that output's ANTENNADIFFAREA; a net from an input port
    (no diffusion) only the plain limit (400)."""
    layout = routed("inv_chain")
    inv = SPEC.cell_name("inv_1")
    diff = pnr.read_lef(next(p for p in layout.cells.lefs if p.stem == inv))[inv].antenna["Y"].diff / 1e6
    tech = kit.hd_techlef().read_text()
    met1 = tech[tech.index("LAYER met1\n"):tech.index("END met1\n")]
    points = re.search(r"ANTENNADIFFSIDEAREARATIO PWL \(((?:\s*\(\s*\S+\s+\S+\s*\))+)\s*\)", met1)[1]
    limit = pwl([tuple(map(float, p)) for p in re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", points)], diff)
    required, layer = set(), ""
    for line in (layout.run_dir / "antenna.rpt").read_text().splitlines():
        if line.strip().startswith("Layer:"):
            layer = line.split()[1]
        elif "(Side area)" in line and layer == "met1":
            required.add(line.split()[2])
    assert required == {"400.00", f"{limit:.2f}"}


def test_antenna_report_damaged_is_read_as_failing(routed, tmp_path: Path) -> None:
    """The real report and log of a routed block, damaged: one limit line marked VIOLATED (the log
    still says 0) is a pin violation; a log without the counts or an unreadable limit line is an
    error, never a pass."""
    layout = routed("inv_chain")
    report, log = layout.run_dir / "antenna.rpt", (layout.run_dir / "pnr.log").read_text()
    text, inputs = report.read_text(), layout.antenna.input_pins
    assert pnr.antenna_check(report, log, inputs) == layout.antenna
    damaged = tmp_path / "antenna.rpt"
    damaged.write_text(text.replace("(Side area) \n", "(Side area) (VIOLATED)\n", 1))
    check = pnr.antenna_check(damaged, log, inputs)
    assert check.pin_violations == 1 and check.failures()
    with pytest.raises(ToolError, match="no antenna violation counts"):
        pnr.antenna_check(report, log.replace("Found 0 net violations", "Found no net violations"), inputs)
    damaged.write_text(text.replace("(Side area)", "[Side area]", 1))
    with pytest.raises(ToolError, match="cannot read the line"):
        pnr.antenna_check(damaged, log, inputs)


def test_block_lvs_reads_the_library_netlist_and_keeps_the_taps(layout: pnr.Layout, tmp_path: Path) -> None:
    """LVS as a user runs it: the routed netlist keeps every tap the DEF places, and the library's
    SPICE netlist is the one cell netlist read. Its empty tap subcircuit is what lets the taps
    pass: a copy without it, or with a device in it, fails."""
    netlist = steps.LIBRARY / "spice" / f"{SPEC.library}.spice"
    assert layout.cells.spice == (netlist,)
    tap = SPEC.cell_name(SPEC.tap)
    taps = [cell for cell, _ in pnr.instances(layout.verilog_pg.read_text()).values() if cell == tap]
    assert len(taps) == pnr.placed_cells(layout.def_)[tap] > 0
    extraction = magic.extract(layout.gds, layout.top, tmp_path / "extract")
    empty = empty_subcircuit(tap, steps.CELLS[SPEC.tap].logic.power_pins)
    device = empty.replace("\n", "\nXD VPWR VGND VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n", 1)
    text = netlist.read_text()
    assert empty in text
    for case, copy in (("committed", text), ("no_tap", text.replace(empty, "")),
                       ("device_in_tap", text.replace(empty, device))):
        path = tmp_path / case / netlist.name
        path.parent.mkdir()
        path.write_text(copy)
        result = netgen.lvs(extraction, layout.top, [path, layout.verilog_pg], layout.top, tmp_path / case)
        assert result.ok == (case == "committed"), (case, result.reasons)


def test_block_timing_meets_the_spec(layout: pnr.Layout) -> None:
    timing = sta.run_sta(layout, SPEC)
    assert timing.failures() == []
    assert [c.corner for c in timing.corners] == [c.name for c in SPEC.corners]
    assert (timing.setup_corner, timing.hold_corner) == (SPEC.setup_corner.name, SPEC.hold_corner.name)
    assert timing.corner(timing.setup_corner).rc == "max" and timing.corner(timing.hold_corner).rc == "min"
    assert sta.sdc_errors(timing.sdc.read_text(), VALUES[layout.block]) == []
    for c in SPEC.corners:  # the scripts that ran, not only the ones the unit tests write
        assert sta_script_errors((timing.sdc.parent / c.name / "sta.tcl").read_text(), c) == []


def test_sta_counts_what_breaks_the_spec(layout: pnr.Layout, tmp_path: Path) -> None:
    """A spec the block cannot meet: each figure of the gate must see it."""
    tight = spec_mod.Spec({**SPEC.data, "sdc": {**SPEC.sdc, "period": 0.3},
                           "limits": {"max_transition": 0.01, "max_capacitance": 0.0001,
                                      "max_fanout": 0.5}})
    sdc = tmp_path / "tight.sdc"
    sdc.write_text(sta.sdc_text(sta.sdc_values(tight, pnr.load_block(layout.block))))
    c = sta.time_corner(layout, SPEC.corners[0], tight, sdc, tmp_path / "tight")
    assert c.setup_slack < 0
    assert c.transition_violations and c.capacitance_violations and c.fanout_violations
    # No output delay: every output is an unconstrained endpoint.
    sdc.write_text("\n".join(l for l in sta.sdc_text(VALUES[layout.block]).splitlines() if "output_delay" not in l))
    c = sta.time_corner(layout, SPEC.corners[0], SPEC, sdc, tmp_path / "open")
    outputs = [port for ports in re.findall(r"^\s*output\s+([^;]*);", layout.verilog.read_text(), flags=re.M)
               for port in ports.split(",")]
    assert c.unconstrained_endpoints == len(outputs) > 0


# --- the clocked block: its clock and its flops' checks --------------------------------------

def test_clock_net_is_routed(clocked: pnr.Layout) -> None:
    """The clock port's net and the tree's nets carry routing in the DEF (not only pins)."""
    nets = clocked.def_.read_text().split("\nNETS", 1)[1]
    for net in ("CLK", "ck_n", "ck0", "ck1"):
        block = re.search(rf"^\s*- {net}\b(.*?);\s*$", nets, flags=re.M | re.S)
        assert block and "ROUTED" in block.group(1), net


def test_clocked_block_checks_every_flop_at_every_corner(clocked: pnr.Layout) -> None:
    timing = sta.run_sta(clocked, SPEC)
    flops = sum(n for cell, n in pnr.placed_cells(clocked.def_).items() if cell == SPEC.cell_name("dffr_1"))
    assert flops == 16 and timing.failures() == []
    assert all(c.registers == flops and c.unconstrained_endpoints == 0 and c.unchecked_register_pins == 0
               for c in timing.corners)
    assert f"[get_ports {VALUES[CLOCKED]['clock_port']}]" in timing.sdc.read_text()


def test_a_virtual_clock_leaves_every_register_unclocked(clocked: pnr.Layout, tmp_path: Path) -> None:
    """The inv_chain SDC (a virtual clock) on the clocked block: the gate sees 16 unclocked flops."""
    sdc = tmp_path / "virtual.sdc"
    sdc.write_text(sta.sdc_text(sta.sdc_values(SPEC)))
    c = sta.time_corner(clocked, SPEC.setup_corner, SPEC, sdc, tmp_path / "virtual")
    assert c.unclocked_registers == 16 and c.failures()


def without_checks(liberty: Path, cell: str, kinds: tuple[str, ...], out: Path) -> Path:
    """A copy of a Liberty file whose cell has no timing group of these timing types."""
    text = liberty.read_text()
    start = text.index(f'cell ("{cell}")')
    end = group_end(text, text.index("{", start))
    body, kept, i = text[start:end], [], 0
    for m in re.finditer(r"timing \(\) \{", body):
        stop = group_end(body, m.end() - 1)
        if re.search(rf'timing_type : "({"|".join(kinds)})";', body[m.start():stop]):
            kept.append(body[i:m.start()])
            i = stop
    out.write_text(text[:start] + "".join(kept) + body[i:] + text[end:])
    return out


def group_end(text: str, brace: int) -> int:
    """The index just past the brace that closes the one at `brace`."""
    depth = 0
    for i in range(brace, len(text)):
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            return i + 1
    raise ValueError("unbalanced braces")


@pytest.mark.parametrize("kinds,pins", [(("setup_rising", "hold_rising"), 2), (("removal_rising",), 1)],
                         ids=["no setup and hold on D", "no removal on RESET_B"])
def test_a_flop_without_its_checks_is_caught(clocked: pnr.Layout, tmp_path: Path, kinds, pins: int) -> None:
    """OpenSTA keeps such a pin as an endpoint with no slack; the gate counts each side missing."""
    corner = SPEC.hold_corner
    [ours] = clocked.cells.liberty[corner.name]
    flop = SPEC.cell_name("dffr_1")
    damaged = without_checks(ours, flop, kinds, tmp_path / ours.name)
    cell_text = damaged.read_text().split(f'cell ("{flop}")')[1].split('cell ("')[0]
    assert not any(kind in cell_text for kind in kinds)
    cells = dataclasses.replace(clocked.cells, liberty={**clocked.cells.liberty, corner.name: (damaged,)})
    sdc = tmp_path / "block.sdc"
    sdc.write_text(sta.sdc_text(VALUES[CLOCKED]))
    c = sta.time_corner(dataclasses.replace(clocked, cells=cells), corner, SPEC, sdc, tmp_path / "nochecks")
    assert c.unchecked_register_pins == pins * 16 and c.failures()
