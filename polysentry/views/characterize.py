"""Characterisation with ngspice: NLDM tables, pin capacitance, internal power and leakage of
each cell at each corner, into the Liberty data of polysentry.views.liberty.

Combinational cells (here) sweep every arc over the whole slew x load grid with `alter` in one
ngspice process. Each transient drives the switching input with a linear ramp (0-100 % = slew /
(upper - lower slew threshold)), up then down, the other inputs held at a sensitising value, and
measures:
  delay       input 50 % -> output 50 %                      (cell_rise / cell_fall)
  transition  output 20 % -> 80 %                            (rise_transition / fall_transition)
  energy      supply energy over the edge's window minus the load's 1/2 C V^2 (pJ)
Pin capacitance: charge into the pin during its input ramp (at the SDC input transition and
output load) over V. Leakage: supply power at DC in every input state, with gmin lowered
(ngspice's default 1e-12 S across each junction adds picoamps, as much as the leakage itself).
Sequential cells: polysentry.views.sequential, their timing checks polysentry.views.checks, and a
flop's monitor output polysentry.views.monitor.
Each cell at each corner is a Plan of ngspice jobs (one process each, or a search's series of
them); a library's jobs all run side by side, `jobs` at a time.
"""
from __future__ import annotations

import argparse
import dataclasses
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from polysentry import spec as spec_module
from polysentry.cells.logic import FlipFlop, Logic
from polysentry.signoff.kit import NoKit
from polysentry.signoff.spice import check_ports, pick_corners, run_parallel
from polysentry.spec import Corner, Spec
from polysentry.views import checks, monitor, sequential
from polysentry.views.liberty import (NEGATIVE_UNATE, POSITIVE_UNATE, Arc, Cell, InputPin, Leakage, OutputPin,
                                      Table, capacitance_limit, evaluate, function_pins, liberty_path, parse_function, when,
                                      write_liberty)
from polysentry.views.transient import (LEAKAGE_GMIN, SETTLE_FIXED_S, SETTLE_OHMS, START_S, CellSource, Deck, Plan,
                                        check_rails, max_step, pulse_vector, ramp_of, s)

# What the timing-check searches cost, table by table: written beside the runs.
CHECK_REPORT = "check_transients.md"

__all__ = ["CellSource", "characterize_cell", "characterize_library", "write_libraries", "sensitize"]


@dataclass(frozen=True)
class Sensitized:
    """One timing arc: `pin` toggles with the other inputs held so that `output` follows it."""
    pin: str
    output: str
    held: dict[str, bool]
    sense: str


def sensitize(logic: Logic) -> list[Sensitized]:
    """An arc for each (input, output) the input controls; the first sensitising state of the others."""
    arcs = []
    for output, function in logic.outputs.items():
        tree = parse_function(function)
        for pin in logic.inputs:
            others = [p for p in logic.inputs if p != pin]
            senses = {}
            for bits in itertools.product((False, True), repeat=len(others)):
                held = dict(zip(others, bits))
                low, high = evaluate(tree, {**held, pin: False}), evaluate(tree, {**held, pin: True})
                if low != high:
                    senses.setdefault(POSITIVE_UNATE if high else NEGATIVE_UNATE, held)
            if len(senses) > 1:
                raise ValueError(f"{pin}->{output} of {function!r} is non-unate: not supported")
            for sense, held in senses.items():
                arcs.append(Sensitized(pin, output, held, sense))
    return arcs


def _timing(ramp: float, load_f: float) -> tuple[float, float, float]:
    """First edge start, second edge start, stop time."""
    window = ramp + SETTLE_FIXED_S + SETTLE_OHMS * load_f
    return START_S, START_S + window, START_S + 2 * window


def _plan_comb(cell: CellSource, corner: Corner, spec: Spec) -> Plan:
    """One ngspice process: every arc over the grid and at the SDC point, then leakage."""
    sdc = spec.sdc
    slews, loads = spec.characterization["input_slews"], spec.characterization["loads"]
    deck = Deck(f"{cell.name}_{corner.name}", corner, spec, cell.logic.power_pins)
    arcs = sensitize(cell.logic)
    add = deck.add

    def set_inputs(arc: Sensitized, ramp: float, first: float, second: float) -> None:
        for other, level in arc.held.items():
            add(f"alter @v_{other.lower()}[pulse] = {pulse_vector(level * deck.v, level * deck.v, first, ramp, 1e-9)}")
        add(f"alter @v_{arc.pin.lower()}[pulse] = {pulse_vector(0.0, deck.v, first, ramp, second - first - ramp)}")

    def transient(arc: Sensitized, tag: str, slew: float, load_pf: float) -> None:
        ramp = ramp_of(slew, spec)
        first, second, stop = _timing(ramp, load_pf * 1e-12)
        set_inputs(arc, ramp, first, second)
        add(f"alter c_{arc.output.lower()} {s(load_pf * 1e-12)}")
        step = max_step(ramp, load_pf * 1e-12)
        add(f"tran {s(step)} {s(stop + step)} 0 {s(step)}")  # past `stop`, which is measured at
        out_first = "rise" if arc.sense == POSITIVE_UNATE else "fall"
        out_second = "fall" if out_first == "rise" else "rise"
        deck.edge(f"{tag}_1", arc.pin, arc.output, "rise", out_first, first, second)
        deck.edge(f"{tag}_2", arc.pin, arc.output, "fall", out_second, second, stop)
        deck.pin_charge(f"{tag}_cr", arc.pin, first, first + ramp)
        deck.pin_charge(f"{tag}_cf", arc.pin, second, second + ramp)
        add("destroy all")

    for a, arc in enumerate(arcs):
        transient(arc, f"a{a}_ref", sdc["input_transition"], sdc["output_load"])
        for (i, slew), (j, load) in itertools.product(enumerate(slews), enumerate(loads)):
            transient(arc, f"a{a}_{i}_{j}", slew, load)
    states = [dict(zip(cell.logic.inputs, bits))
              for bits in itertools.product((False, True), repeat=len(cell.logic.inputs))]
    add(f"option gmin={LEAKAGE_GMIN:g}")
    for k, state in enumerate(states):
        for pin, level in state.items():
            add(f"alter @v_{pin.lower()}[pulse] = {pulse_vector(level * deck.v, level * deck.v, 0, 1e-12, 1e-9)}")
        add("op")
        deck.leakage(f"leak{k}")
        add("destroy all")
    return Plan([deck], lambda values: _assemble_comb(cell, corner, arcs, slews, loads, deck, values, states))


def _assemble_comb(cell: CellSource, corner: Corner, arcs: list[Sensitized], slews: list[float], loads: list[float],
                   deck: Deck, values: dict[str, float], states: list[dict[str, bool]]) -> Cell:
    v = corner.voltage
    caps: dict[str, InputPin] = {}
    outputs: dict[str, list[Arc]] = {o: [] for o in cell.logic.outputs}
    for a, arc in enumerate(arcs):
        ref = f"a{a}_ref"
        caps.setdefault(arc.pin, InputPin(arc.pin, -values[f"{ref}_cr"] / v * 1e12, values[f"{ref}_cf"] / v * 1e12))
        grids: dict[str, list[list[float]]] = {k: [] for k in ("d1", "t1", "e1", "d2", "t2", "e2")}
        for i, _ in enumerate(slews):
            for key in grids:
                grids[key].append([])
            for j, load in enumerate(loads):
                tag = f"a{a}_{i}_{j}"
                half_cv2 = 0.5 * load * v * v          # pF * V^2 = pJ
                for e in ("1", "2"):
                    grids["d" + e][i].append(values[f"{tag}_{e}_d"] * 1e9)
                    grids["t" + e][i].append(values[f"{tag}_{e}_t"] * 1e9)
                    grids["e" + e][i].append(deck.energy_pj(values, f"{tag}_{e}") - half_cv2)
        table = {k: Table(tuple(slews), tuple(loads), tuple(tuple(r) for r in rows)) for k, rows in grids.items()}
        rise, fall = ("1", "2") if arc.sense == POSITIVE_UNATE else ("2", "1")
        outputs[arc.output].append(Arc(arc.pin, arc.sense, table["d" + rise], table["d" + fall],
                                       table["t" + rise], table["t" + fall], table["e" + rise], table["e" + fall]))
    leakage = tuple(Leakage(when(state), values[f"leak{k}"] * 1e9) for k, state in enumerate(states))
    return Cell(cell.name, cell.area, cell.logic.power_pins, tuple(caps[p] for p in cell.logic.inputs if p in caps),
                tuple(OutputPin(o, f, tuple(outputs[o])) for o, f in cell.logic.outputs.items()), leakage)


def plan_cell(cell: CellSource, corner: Corner, spec: Spec) -> Plan:
    """The ngspice processes a cell needs at a corner; cells without logic get area only."""
    if not cell.area > 0:
        raise ValueError(f"{cell.name}: area {cell.area} um2, must be above 0")
    if cell.logic.kind == "tap":
        return Plan([], lambda values: Cell(cell.name, cell.area, cell.logic.power_pins))
    if cell.netlist is None:
        raise ValueError(f"{cell.name}: a {cell.logic.kind} cell needs a netlist")
    check_ports(cell.netlist, cell.name, cell.logic)
    if cell.logic.kind == "comb":
        return _plan_comb(cell, corner, spec)
    return monitor.with_monitor(checks.with_checks(sequential.plan(cell, corner, spec), cell, corner, spec),
                                cell, corner, spec)


def characterize_library(cells: Sequence[CellSource], spec: Spec, run_dir: Path, jobs: int = 2,
                         corners: Sequence[str] | None = None) -> dict[str, list[Cell]]:
    """Every cell at every corner (default: the spec's), up to `jobs` ngspice processes at once;
    the transients of the timing checks' searches are reported in run_dir/CHECK_REPORT."""
    chosen = pick_corners(spec, corners)
    plans = [(corner, cell, plan_cell(cell, corner, spec)) for corner, cell in itertools.product(chosen, cells)]
    # Searches first: each is a long series of runs, so they start before the single runs.
    work = [(cell, corner, job) for kind in ("searches", "decks")
            for corner, cell, plan in plans for job in getattr(plan, kind)]
    done = run_parallel(lambda w: w[2].run(w[0], w[1], Path(run_dir) / w[2].name), work, jobs)
    values = {id(job): found for (_, _, job), found in zip(work, done)}
    Path(run_dir).mkdir(parents=True, exist_ok=True)
    (Path(run_dir) / CHECK_REPORT).write_text(checks.transient_report({k: v for d in done for k, v in d.items()}))
    by_corner: dict[str, list[Cell]] = {c.name: [] for c in chosen}
    for corner, cell, plan in plans:
        merged = {k: v for job in plan.jobs for k, v in values[id(job)].items()}
        check_rails(cell.name, corner, plan.decks, merged)
        by_corner[corner.name].append(with_capacitance_limits(plan.assemble(merged), spec))
    return by_corner


def with_capacitance_limits(cell: Cell, spec: Spec) -> Cell:
    """Each output's max_capacitance: where its transition reaches the spec's max_transition."""
    step = spec.characterization["max_capacitance_step"]
    return dataclasses.replace(cell, outputs=tuple(
        dataclasses.replace(pin, max_capacitance=capacitance_limit(pin, spec.limits["max_transition"], step))
        for pin in cell.outputs))


def characterize_cell(cell: CellSource, corner: Corner, spec: Spec, run_dir: Path, jobs: int = 1) -> Cell:
    """Characterise one cell at one corner."""
    return characterize_library([cell], spec, run_dir, jobs, [corner.name])[corner.name][0]


def write_libraries(out_dir: Path, spec: Spec, by_corner: dict[str, list[Cell]]) -> list[Path]:
    """One Liberty per corner, named like the kit's (poly_sentry__tt_025C_1v80.lib)."""
    corners = {c.name: c for c in spec.corners}
    return [write_liberty(liberty_path(out_dir, spec, corners[name]), spec, corners[name], cells)
            for name, cells in by_corner.items()]


def _logic(outputs: dict[str, str], ff: FlipFlop | None, monitors: dict[str, str]) -> Logic:
    """Inputs are the pins the functions (or the ff group) name, sorted; a flop's outputs name its
    state, its monitors are outputs beside them."""
    functions = [*outputs.values()] if ff is None else [ff.clocked_on, ff.next_state, *([ff.clear] if ff.clear else [])]
    pins = sorted(set().union(*(function_pins(parse_function(f)) for f in functions)))
    return Logic(inputs=tuple(pins), outputs=outputs) if ff is None else Logic(tuple(pins), outputs, "seq", ff, monitors)


def main(argv: Sequence[str] | None = None) -> int:
    """Characterise one cell into a Liberty per corner (quick runs and tests): combinational from
    its output functions, or a flop from its ff group (--clocked-on, --next-state, --clear)."""
    parser = argparse.ArgumentParser(prog="python -m polysentry.views.characterize", description=main.__doc__)
    parser.add_argument("--cell", required=True, help="full cell name, e.g. poly_sentry__inv_1")
    parser.add_argument("--netlist", required=True, type=Path)
    parser.add_argument("--output", required=True, action="append", help="PIN=FUNCTION, e.g. Y=!A or Q=IQ")
    parser.add_argument("--clocked-on", help="a flop's clock, e.g. CLK")
    parser.add_argument("--next-state", help="a flop's data, e.g. D")
    parser.add_argument("--clear", default="", help="a flop's asynchronous clear, e.g. !RESET_B")
    parser.add_argument("--monitor", action="append", default=[],
                        help="a flop's monitor output PIN=KIND, e.g. ERR=shadow or WARN=canary")
    parser.add_argument("--area", required=True, type=float, help="um2")
    parser.add_argument("--corner", action="append", help="default: every corner of the spec")
    parser.add_argument("--out-dir", required=True, type=Path)
    parser.add_argument("--run-dir", required=True, type=Path)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        if any("=" not in o for o in args.output):
            raise ValueError(f"--output takes PIN=FUNCTION, got {args.output}")
        if any("=" not in m for m in args.monitor):
            raise ValueError(f"--monitor takes PIN=KIND, got {args.monitor}")
        if bool(args.clocked_on) != bool(args.next_state) or (args.clear and not args.clocked_on):
            raise ValueError("a flop needs both --clocked-on and --next-state (and --clear only with them)")
        ff = FlipFlop(args.clocked_on, args.next_state, args.clear) if args.clocked_on else None
        logic = _logic(dict(o.split("=", 1) for o in args.output), ff, dict(m.split("=", 1) for m in args.monitor))
        spec = spec_module.load()
        by_corner = characterize_library([CellSource(args.cell, logic, args.area, args.netlist)], spec,
                                         args.run_dir, args.jobs, args.corner)
        for path in write_libraries(args.out_dir, spec, by_corner):
            print(path)
    except NoKit as err:        # its message starts with "nokit:", as the project's command reports it
        print(err, file=sys.stderr)
        return 3
    except (ValueError, RuntimeError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
