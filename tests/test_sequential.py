"""The sequential functional check: a flop's vector sequence on its netlist in ngspice against its
Verilog model in Icarus, at every corner. Magic's extraction of poly_sentry__dffr_1 with R and C
passes against the model the library ships (written from its Liberty), which itself must agree
with the kit's model of sky130_fd_sc_hd__dfrtp_1 on the sequence; a copy of the schematic with its
clock phases exchanged inside the cell (it captures on the falling edge) fails. A flop with a
monitor output has its monitor's steps after the sequence, the output read at every step: the
schematics of edff_r and canary_r pass at tt against a model written from a Liberty made for the
tests (tests/cases/), and a copy whose shadow is not cleared, or whose canary captures on the
falling edge, fails."""
from __future__ import annotations

from pathlib import Path

import pytest

from polysentry import spec as spec_module
from polysentry.cells.logic import FlipFlop, Logic
from polysentry.signoff import kit, steps
from polysentry.cells import DESCRIPTIONS, SCHEMATICS, description
from polysentry.signoff.spice import (FLOP_SEQUENCE, MONITOR_STEPS, check_sequence, flop_pins, flop_vectors,
                                      verilog_outputs)
from polysentry.views.liberty import read_liberty
from polysentry.views.verilog import write_verilog


ROOT = Path(__file__).resolve().parent.parent
SPEC = spec_module.load()
CELL = "poly_sentry__dffr_1"
SCHEMATIC = ROOT / "schematics" / f"{CELL}.spice"
MODEL = steps.LIBRARY / "verilog" / f"{SPEC.library}.v"
LOGIC = Logic(inputs=("CLK", "D", "RESET_B"), outputs={"Q": "IQ"}, kind="seq",
              ff=FlipFlop(clocked_on="CLK", next_state="D", clear="!RESET_B"))
# Q of a positive-edge flop with an asynchronous clear at the end of each step of FLOP_SEQUENCE.
EXPECTED_Q = "000000011100000100011001110"
CLOCK_NETS = {"CLK", "ckb", "ckbb"}
# The damaged copy: the schematic with the gates of the two latches' clocked devices exchanged
# among the clock phases (master ckb <-> ckbb, slave CLK <-> ckb). The master is then open while
# CLK is high and the slave while it is low: the copy captures D on the falling edge of CLK.
MASTER_GATES = {"XT1N": "ckbb", "XT1P": "ckb", "XK1PC": "ckbb", "XK1NC": "ckb"}
SLAVE_GATES = {"XT2N": "ckb", "XT2P": "CLK", "XK2PC": "ckb", "XK2NC": "CLK"}
FALLING_EDGE_GATES = {**MASTER_GATES, **SLAVE_GATES}


def falling_edge_copy(out: Path) -> Path:
    """schematics/poly_sentry__dffr_1.spice with FALLING_EDGE_GATES, written to out."""
    lines = []
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if words and words[0] in FALLING_EDGE_GATES:
            words[2] = FALLING_EDGE_GATES[words[0]]
            line = " ".join(words)
        lines.append(line)
    out.write_text("\n".join(lines) + "\n")
    return out


def test_each_step_changes_one_input() -> None:
    vectors, notes = flop_vectors(LOGIC)
    assert len(vectors) == len(notes) == len(FLOP_SEQUENCE) == len(EXPECTED_Q)
    assert vectors[0] == {"CLK": 0, "D": 0, "RESET_B": 0}   # RESET_B low is the clear
    for before, after in zip(vectors, vectors[1:]):
        assert sum(before[p] != after[p] for p in LOGIC.inputs) == 1, (before, after)


def test_shipped_model_and_kit_model_agree_on_the_sequence(tmp_path: Path) -> None:
    """The kit's model, read where it lies, through a wrapper under our cell's name."""
    verilog = kit.kit_root() / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    wrapper = tmp_path / "kit_dfrtp_1.v"
    wrapper.write_text(
        "`define FUNCTIONAL\n`define UNIT_DELAY #1\n"
        f'`include "{verilog / "primitives.v"}"\n`include "{verilog / "sky130_fd_sc_hd.v"}"\n'
        f"module {CELL} (Q, CLK, D, RESET_B, VGND, VNB, VPB, VPWR);\n"
        "  output Q; input CLK, D, RESET_B, VGND, VNB, VPB, VPWR;\n"
        "  sky130_fd_sc_hd__dfrtp_1 kit (.Q(Q), .CLK(CLK), .D(D), .RESET_B(RESET_B), .VGND(VGND),"
        " .VNB(VNB), .VPB(VPB), .VPWR(VPWR));\nendmodule\n")
    vectors, _ = flop_vectors(LOGIC)
    for name, model in (("shipped", MODEL), ("kit", wrapper)):
        q = "".join(row["Q"] for row in verilog_outputs(CELL, LOGIC, model, vectors, tmp_path / name))
        assert q == EXPECTED_Q, name


def test_extraction_matches_the_shipped_model_at_every_corner(build: Path, tmp_path: Path) -> None:
    """What the pex gate runs for the flop: its extraction with R and C, one ngspice at a time."""
    netlist = steps.extracted(build) / f"{CELL}.pex.spice"
    result = check_sequence(CELL, LOGIC, netlist, MODEL, SPEC, tmp_path, jobs=1)
    assert result.corners == tuple(c.name for c in SPEC.corners)
    assert result.vectors == len(FLOP_SEQUENCE)
    assert result.ok, [str(m) for m in result.mismatches]


def test_falling_edge_copy_fails(tmp_path: Path) -> None:
    result = check_sequence(CELL, LOGIC, falling_edge_copy(tmp_path / f"{CELL}.spice"), MODEL, SPEC, tmp_path,
                            corners=["tt_025C_1v80"])
    assert not result.ok
    failed = {m.step for m in result.mismatches}
    assert "step 9 (falling edge with D = 0: no change)" in failed
    assert "step 12 (falling edge with D = 1: no change)" in failed


def devices(netlist: Path) -> dict[str, list[str]]:
    """Instance name -> its words (terminals, model, sizes) in a flat subcircuit."""
    return {w[0]: w[1:] for w in map(str.split, netlist.read_text().splitlines())
            if w and w[0].upper().startswith("X")}


def test_falling_edge_copy_exchanges_each_latchs_clock_phases(tmp_path: Path) -> None:
    """Two transmission gates and two keepers, two devices each: only their gates change, each to
    the other phase of its own latch (the master's ckb and ckbb, the slave's CLK and ckb)."""
    good, bad = devices(SCHEMATIC), devices(falling_edge_copy(tmp_path / "copy.spice"))
    assert good.keys() == bad.keys()
    changed = {name for name in good if good[name] != bad[name]}
    assert changed == set(FALLING_EDGE_GATES)
    for name in changed:
        (d, g, s, b, *rest), (d2, g2, s2, b2, *rest2) = good[name], bad[name]
        latch = {"ckb", "ckbb"} if name in MASTER_GATES else {"CLK", "ckb"}
        assert (d, s, b, rest) == (d2, s2, b2, rest2) and g != g2 and {g, g2} == latch, name


@pytest.mark.parametrize("logic", [
    Logic(inputs=("A",), outputs={"Y": "!A"}),                                            # no flop
    Logic(inputs=("CLK", "D", "R", "S"), outputs={"Q": "IQ"}, kind="seq",                 # clear of two pins
          ff=FlipFlop("CLK", "D", "!R&!S")),
    Logic(inputs=("CLK", "D", "RESET_B", "SE"), outputs={"Q": "IQ"}, kind="seq",          # an input it does not drive
          ff=FlipFlop("CLK", "D", "!RESET_B")),
    Logic(inputs=("CLK", "D"), outputs={"Q": "IQ"}, kind="seq", ff=FlipFlop("CLK", "D")),  # no clear
    Logic(inputs=("CLK", "D", "RESET_B"), outputs={"Q": "IQ"}, kind="seq",                # clock not a pin
          ff=FlipFlop("!CLK", "D", "!RESET_B")),
])
def test_flops_the_sequence_cannot_drive_are_refused(logic: Logic) -> None:
    with pytest.raises(ValueError, match="sequential check needs"):
        flop_pins(logic)


def test_active_high_clear_is_driven_high() -> None:
    logic = Logic(inputs=("CLK", "D", "RESET"), outputs={"Q": "IQ"}, kind="seq", ff=FlipFlop("CLK", "D", "RESET"))
    vectors, _ = flop_vectors(logic)
    assert vectors[0]["RESET"] == 1 and vectors[6]["RESET"] == 0


# --- flops with a monitor output --------------------------------------------------------------

MONITOR_MODEL_LIBERTY = ROOT / "tests" / "cases" / "monitor_flops.lib"
MONITOR_CELLS = ("edff_r", "canary_r")
# The model's monitor output at the end of each step: edff_r's ERR, canary_r's WARN.
EXPECTED_MONITOR = {"edff_r": "000000000100111000100000010" + "01100000100000",
                    "canary_r": "000000000000000000000000000" + "0000000000"}


def monitor_cell(short: str) -> tuple[str, Logic, Path]:
    """(name, logic, schematic) of a monitor flop, from its description in cells/."""
    name = SPEC.cell_name(short)
    schematic = SCHEMATICS / f"{name}.spice"
    return name, description.load(DESCRIPTIONS / f"{short}.toml", short, name, schematic).logic, schematic


@pytest.fixture(scope="module")
def monitor_model(tmp_path_factory) -> Path:
    monitors = {name: logic.monitors for name, logic, _ in map(monitor_cell, MONITOR_CELLS)}
    return write_verilog(tmp_path_factory.mktemp("model") / "monitors.v", read_liberty(MONITOR_MODEL_LIBERTY),
                         SPEC.sdc["input_transition"], SPEC.sdc["output_load"], monitors)


def test_a_flop_without_a_monitor_keeps_the_sequence() -> None:
    assert flop_vectors(LOGIC)[1] == [what for *_, what in FLOP_SEQUENCE]


@pytest.mark.parametrize("flop", MONITOR_CELLS)
def test_monitor_steps_follow_the_sequence_one_input_at_a_time(flop: str, monitor_model: Path,
                                                              tmp_path: Path) -> None:
    """The monitor's steps after FLOP_SEQUENCE, each changing one input; the model's Q is that of
    any such flop, its monitor output the one listed."""
    name, logic, _ = monitor_cell(flop)
    [(pin, kind)] = logic.monitors.items()
    vectors, notes = flop_vectors(logic)
    assert notes == [what for *_, what in FLOP_SEQUENCE + MONITOR_STEPS[kind]]
    for before, after in zip(vectors, vectors[1:]):
        assert sum(before[p] != after[p] for p in logic.inputs) == 1, (before, after)
    rows = verilog_outputs(name, logic, monitor_model, vectors, tmp_path)
    assert "".join(row["Q"] for row in rows[:len(FLOP_SEQUENCE)]) == EXPECTED_Q
    assert "".join(row[pin] for row in rows) == EXPECTED_MONITOR[flop]


@pytest.mark.parametrize("flop", MONITOR_CELLS)
def test_monitor_schematic_matches_the_model_at_tt(flop: str, monitor_model: Path, tmp_path: Path) -> None:
    name, logic, schematic = monitor_cell(flop)
    result = check_sequence(name, logic, schematic, monitor_model, SPEC, tmp_path, corners=["tt_025C_1v80"])
    assert result.vectors == len(FLOP_SEQUENCE) + len(MONITOR_STEPS[next(iter(logic.monitors.values()))])
    assert result.ok, [str(m) for m in result.mismatches]


# (The parameter is not called `short`: conftest would stage the test by a cell the spec does not
# list yet.) Damaged copies: edff_r's shadow keeper with its RESET_B devices always off (p) and on (n), so
# that the clear leaves the shadow as it was; canary_r's canary latches on the other clock phases
# (it captures on the falling edge), as falling_edge_copy does to dffr_1's flop.
MONITOR_DAMAGE = {"edff_r": {"XSKPR": "VPWR", "XSKNR": "VPWR"},
                  "canary_r": {"XCT1N": "ckbb", "XCT1P": "ckb", "XCK1PC": "ckbb", "XCK1NC": "ckb",
                               "XCT2N": "ckb", "XCT2P": "CLK", "XCK2PC": "ckb", "XCK2NC": "CLK"}}
# Steps at which the damage shows.
MONITOR_DAMAGE_SEEN = {"edff_r": "step 31 (clear released while the clock is low: the shadow was cleared, "
                                 "monitor stays 0)",
                       "canary_r": "step 36 (falling edge after D rose in the high phase: not the canary's, "
                                   "monitor 0)"}


@pytest.mark.parametrize("flop", MONITOR_CELLS)
def test_a_damaged_monitor_fails(flop: str, monitor_model: Path, tmp_path: Path) -> None:
    name, logic, schematic = monitor_cell(flop)
    gates, lines = MONITOR_DAMAGE[flop], []
    for line in schematic.read_text().splitlines():
        words = line.split()
        if words and words[0] in gates:
            line = " ".join([words[0], words[1], gates[words[0]], *words[3:]])
        lines.append(line)
    copy = tmp_path / f"{name}.spice"
    copy.write_text("\n".join(lines) + "\n")
    assert sum(a != b for a, b in zip(lines, schematic.read_text().splitlines())) == len(gates)
    result = check_sequence(name, logic, copy, monitor_model, SPEC, tmp_path, corners=["tt_025C_1v80"])
    assert MONITOR_DAMAGE_SEEN[flop] in {m.step for m in result.mismatches}, [str(m) for m in result.mismatches]
