"""NLDM characterisation of single-stage combinational cells with ngspice.

One ngspice process per (cell, corner) sweeps every arc over the whole slew x load grid with
`alter` in a .control block (loading the models costs about 6 s; a transient well under 0.1 s).
Each transient drives the switching input with a linear ramp (0-100 % = slew / (upper - lower
slew threshold)), up then down, the other inputs held at a sensitising value, and measures:
  delay       input 50 % -> output 50 %                      (cell_rise / cell_fall)
  transition  output 20 % -> 80 %                            (rise_transition / fall_transition)
  energy      supply energy over the edge's window minus the load's 1/2 C V^2 (pJ)
Pin capacitance: charge into the pin during its input ramp (at the SDC input transition and
output load) over V. Leakage: supply power at DC in every input state, with gmin lowered
(ngspice's default 1e-12 S across each junction adds picoamps, as much as the leakage itself).
"""
from __future__ import annotations

import argparse
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from polysentry import spec as spec_module
from polysentry.cells.logic import Logic
from polysentry.signoff.kit import NoKit
from polysentry.signoff.spice import check_ports, model_lines, pick_corners, run_ngspice, run_parallel
from polysentry.spec import Corner, Spec
from polysentry.views.liberty import (NEGATIVE_UNATE, POSITIVE_UNATE, Arc, Cell, InputPin, Leakage, OutputPin,
                                      Table, evaluate, function_pins, liberty_path, parse_function, supply_voltages,
                                      when, write_liberty)

# Window after an input ramp for the output (and the supply current) to settle: a fixed part
# plus a resistance times the load, sized for the weakest single-stage cell at the slow corner.
# Each window's end is checked: the output must be within SETTLED of its rail.
SETTLE_FIXED_S = 0.5e-9
SETTLE_OHMS = 100e3
SETTLED = 0.001             # of the supply
START_S = 0.05e-9           # first input edge
# Max time step: fine against both the input ramp and the output's own edge (which, on a small
# load, is much faster than a slow input's ramp); .meas interpolates linearly between steps.
# Never below 1 ps: a finer step on the fastest ramps, held over the whole window, doubled the
# run time and moved delays by under 0.02 ps (the source's breakpoints still land on the ramp).
STEPS_PER_RAMP = 100
STEP_FLOOR_S = 1e-12
STEP_OHMS = 1e3             # output edge time scale per load, below any of our cells' drive resistance
LEAKAGE_GMIN = 1e-15


@dataclass(frozen=True)
class CellSource:
    """What the characterizer needs of a cell; netlist is None for cells without devices."""
    name: str
    logic: Logic
    area: float
    netlist: Path | None = None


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


def _s(x: float) -> str:
    return f"{x:.6e}"


def _pulse(low: float, high: float, start: float, ramp: float, width: float) -> str:
    """PULSE vector for `alter`: low -> high at start, back after `width` at high."""
    return f"[ {_s(low)} {_s(high)} {_s(start)} {_s(ramp)} {_s(ramp)} {_s(width)} {_s(4 * (width + ramp))} ]"


class _Deck:
    """Builds the .control script; remembers every value it asks ngspice for, and where each
    edge's output must have settled."""

    def __init__(self, corner: Corner, power_pins: tuple[str, ...]):
        self.v = corner.voltage
        self.supplies = {p: v for p, v in supply_voltages(corner).items() if p in power_pins and v != 0.0}
        self.lines: list[str] = []
        self.names: list[str] = []
        self.rails: dict[str, float] = {}     # settled-level measurement -> the rail it must be at

    def meas(self, name: str, what: str) -> None:
        self.lines.append(f"meas tran {name} {what}")
        self.names.append(name)

    def cross(self, node: str, fraction: float, edge: str, after: float) -> str:
        return f"v({node}) val={_s(fraction * self.v)} td={_s(after)} {edge}=1"

    def edge(self, tag: str, pin: str, out: str, in_edge: str, out_edge: str, start: float, stop: float,
             thresholds: tuple[float, float, float]) -> None:
        """Measurements of one input edge: delay, output transition, supply charge, settled level."""
        mid, lo, hi = thresholds
        node_in, node_out = f"n_{pin.lower()}", f"n_{out.lower()}"
        self.meas(f"{tag}_d", f"trig {self.cross(node_in, mid, in_edge, start)} "
                              f"targ {self.cross(node_out, mid, out_edge, start)}")
        first, last = (lo, hi) if out_edge == "rise" else (hi, lo)
        self.meas(f"{tag}_t", f"trig {self.cross(node_out, first, out_edge, start)} "
                              f"targ {self.cross(node_out, last, out_edge, start)}")
        for supply in self.supplies:
            self.meas(f"{tag}_q{supply.lower()}", f"integ i(v_{supply.lower()}) from={_s(start)} to={_s(stop)}")
        self.meas(f"{tag}_v", f"find v({node_out}) at={_s(stop)}")
        self.rails[f"{tag}_v"] = self.v if out_edge == "rise" else 0.0

    def energy_pj(self, values: dict[str, float], tag: str) -> float:
        """Energy the supplies delivered over the edge (a source's current is negative when it delivers)."""
        return -sum(v * values[f"{tag}_q{p.lower()}"] for p, v in self.supplies.items()) * 1e12


def _max_step(ramp: float, load_f: float) -> float:
    return min(max(ramp / STEPS_PER_RAMP, STEP_FLOOR_S), STEP_FLOOR_S + STEP_OHMS * load_f)


def _timing(ramp: float, load_f: float) -> tuple[float, float, float]:
    """First edge start, second edge start, stop time."""
    window = ramp + SETTLE_FIXED_S + SETTLE_OHMS * load_f
    return START_S, START_S + window, START_S + 2 * window


def _netlist_deck(cell: CellSource, corner: Corner, ports: list[str]) -> list[str]:
    supplies = supply_voltages(corner)
    lines = [f"* characterisation of {cell.name} at {corner.name}", model_lines(corner, cell.netlist).rstrip(),
             f'.include "{Path(cell.netlist).resolve()}"',
             ".option reltol=1e-4"]  # delays to 0.1 ps, supply charge to well under 1 %
    lines += [f"v_{p.lower()} n_{p.lower()} 0 {supplies[p]:g}" for p in cell.logic.power_pins]
    lines += [f"v_{p.lower()} n_{p.lower()} 0 pulse(0 0 0 1p 1p 1n 2n)" for p in cell.logic.inputs]
    lines.append(f"x_dut {' '.join('n_' + p.lower() for p in ports)} {cell.name}")
    lines += [f"c_{p.lower()} n_{p.lower()} 0 1f" for p in cell.logic.outputs]
    return lines


def characterize_cell(cell: CellSource, corner: Corner, spec: Spec, run_dir: Path) -> Cell:
    """Characterise one cell at one corner (one ngspice process); cells without logic get area only."""
    if not cell.area > 0:
        raise ValueError(f"{cell.name}: area {cell.area} um2, must be above 0")
    if cell.logic.kind != "comb":
        return Cell(cell.name, cell.area, cell.logic.power_pins)   # a tap: area and supplies only
    if cell.netlist is None:
        raise ValueError(f"{cell.name}: a combinational cell needs a netlist")
    ports = check_ports(cell.netlist, cell.name, cell.logic)
    ch, sdc = spec.characterization, spec.sdc
    lo, hi = ch["slew_thresholds"]
    thresholds = (ch["delay_threshold"], lo, hi)
    slews, loads = ch["input_slews"], ch["loads"]
    deck = _Deck(corner, cell.logic.power_pins)
    arcs = sensitize(cell.logic)
    add = deck.lines.append

    def set_inputs(arc: Sensitized, ramp: float, first: float, second: float) -> None:
        for other, level in arc.held.items():
            add(f"alter @v_{other.lower()}[pulse] = {_pulse(level * deck.v, level * deck.v, first, ramp, 1e-9)}")
        add(f"alter @v_{arc.pin.lower()}[pulse] = {_pulse(0.0, deck.v, first, ramp, second - first - ramp)}")

    def transient(arc: Sensitized, tag: str, slew: float, load_pf: float) -> None:
        ramp = slew * 1e-9 / (hi - lo)
        first, second, stop = _timing(ramp, load_pf * 1e-12)
        set_inputs(arc, ramp, first, second)
        add(f"alter c_{arc.output.lower()} {_s(load_pf * 1e-12)}")
        step = _max_step(ramp, load_pf * 1e-12)
        add(f"tran {_s(step)} {_s(stop + step)} 0 {_s(step)}")  # past `stop`, which is measured at
        out_first = "rise" if arc.sense == POSITIVE_UNATE else "fall"
        out_second = "fall" if out_first == "rise" else "rise"
        deck.edge(f"{tag}_1", arc.pin, arc.output, "rise", out_first, first, second, thresholds)
        deck.edge(f"{tag}_2", arc.pin, arc.output, "fall", out_second, second, stop, thresholds)
        pin = arc.pin.lower()
        deck.meas(f"{tag}_cr", f"integ i(v_{pin}) from={_s(first)} to={_s(first + ramp)}")
        deck.meas(f"{tag}_cf", f"integ i(v_{pin}) from={_s(second)} to={_s(second + ramp)}")
        add("destroy all")

    for a, arc in enumerate(arcs):
        transient(arc, f"a{a}_ref", sdc["input_transition"], sdc["output_load"])
        for (i, slew), (j, load) in itertools.product(enumerate(slews), enumerate(loads)):
            transient(arc, f"a{a}_{i}_{j}", slew, load)
    states = [dict(zip(cell.logic.inputs, bits))
              for bits in itertools.product((False, True), repeat=len(cell.logic.inputs))]
    add(f"option gmin={LEAKAGE_GMIN:g}")
    for s, state in enumerate(states):
        for pin, level in state.items():
            add(f"alter @v_{pin.lower()}[pulse] = {_pulse(level * deck.v, level * deck.v, 0, 1e-12, 1e-9)}")
        add("op")
        power = " + ".join(f"{v:g} * i(v_{p.lower()})" for p, v in deck.supplies.items())
        add(f"let leak{s} = -({power})")
        add(f"print leak{s}")
        deck.names.append(f"leak{s}")
        add("destroy all")

    text = "\n".join(_netlist_deck(cell, corner, ports) + [".control", *deck.lines, ".endc", ".end", ""])
    values = run_ngspice(text, Path(run_dir) / f"{cell.name}_{corner.name}", deck.names)
    return _assemble(cell, corner, arcs, slews, loads, deck, values, states)


def _assemble(cell: CellSource, corner: Corner, arcs: list[Sensitized], slews: list[float], loads: list[float],
              deck: _Deck, values: dict[str, float], states: list[dict[str, bool]]) -> Cell:
    v = corner.voltage
    for name, rail in deck.rails.items():
        if abs(values[name] - rail) > SETTLED * v:
            raise RuntimeError(f"{cell.name} {corner.name}: output {values[name]:.4f} V at the end of window {name},"
                               f" not within {SETTLED:.1%} of {rail} V: raise SETTLE_OHMS")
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
    leakage = tuple(Leakage(when(state), values[f"leak{s}"] * 1e9) for s, state in enumerate(states))
    return Cell(cell.name, cell.area, cell.logic.power_pins, tuple(caps[p] for p in cell.logic.inputs if p in caps),
                tuple(OutputPin(o, f, tuple(outputs[o])) for o, f in cell.logic.outputs.items()), leakage)


def characterize_library(cells: Sequence[CellSource], spec: Spec, run_dir: Path, jobs: int = 2,
                         corners: Sequence[str] | None = None) -> dict[str, list[Cell]]:
    """Every cell at every corner (default: the spec's), up to `jobs` ngspice processes at once."""
    chosen = pick_corners(spec, corners)
    work = list(itertools.product(chosen, cells))
    done = run_parallel(lambda job: characterize_cell(job[1], job[0], spec, run_dir), work, jobs)
    by_corner: dict[str, list[Cell]] = {c.name: [] for c in chosen}
    for (corner, _), cell in zip(work, done):
        by_corner[corner.name].append(cell)
    return by_corner


def write_libraries(out_dir: Path, spec: Spec, by_corner: dict[str, list[Cell]]) -> list[Path]:
    """One Liberty per corner, named like the kit's (poly_sentry__tt_025C_1v80.lib)."""
    corners = {c.name: c for c in spec.corners}
    return [write_liberty(liberty_path(out_dir, spec, corners[name]), spec, corners[name], cells)
            for name, cells in by_corner.items()]


def main(argv: Sequence[str] | None = None) -> int:
    """Characterise one combinational cell into a Liberty per corner (quick runs and tests)."""
    parser = argparse.ArgumentParser(prog="python -m polysentry.views.characterize", description=main.__doc__)
    parser.add_argument("--cell", required=True, help="full cell name, e.g. poly_sentry__inv_1")
    parser.add_argument("--netlist", required=True, type=Path)
    parser.add_argument("--output", required=True, action="append", help="PIN=FUNCTION, e.g. Y=!A")
    parser.add_argument("--area", required=True, type=float, help="um2")
    parser.add_argument("--corner", action="append", help="default: every corner of the spec")
    parser.add_argument("--out-dir", required=True, type=Path)
    parser.add_argument("--run-dir", required=True, type=Path)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        if any("=" not in o for o in args.output):
            raise ValueError(f"--output takes PIN=FUNCTION, got {args.output}")
        outputs = dict(o.split("=", 1) for o in args.output)
        pins = sorted(set().union(*(function_pins(parse_function(f)) for f in outputs.values())))
        logic = Logic(inputs=tuple(pins), outputs=outputs)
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
