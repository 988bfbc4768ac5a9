"""Margin test and mismatch Monte Carlo of the timing-monitor flops (a Logic with `monitors`: the
shadow flop's ERR, the canary flop's WARN): does the monitor fire where the cell's Liberty says it
does, stay quiet where it says it is quiet, and never let the flop miss data silently?

The stated figures (Liberty, ns, each for a rising and a falling D edge; R is CLK's rising 50 %
point, F its falling one, F' the fall before R):
  shadow  cell attributes ps_window_open_* (the window opens this long after R) and
          ps_window_close_* (closes this long before F); D's setup_rising and, for the shadow
          latch's own hold after CLK falls, hold_falling
  canary  ps_guard_open_* and ps_guard_close_* (the guard band, this long before R),
          ps_guard_quiet_* (the canary never fires for D edges earlier than this before R);
          D's hold_rising (its guard band lies before the flop's setup: "Q right" there says so)
each constraint read at the SDC input transition for CLK and D alike.

The zones they make, as offsets of D's 50 % point from R, and what each demands (both ends of a
zone belong to it; "fires" is the monitor above half the supply at the end of the low phase after
R, "never fires" its peak below half the supply over the whole low phase before R and after R; "Q
right" is Q holding D's value at R):
  shadow  quiet  [F' + hold_falling, R - setup]   never fires, Q right
          edge   between quiet and window          Q right or fires: never a silent miss
          window [R + open, F - close]             fires
          late   [F + hold_falling, F]             never fires after R (a negative hold: the
                                                   shadow closes before D's edge reaches it)
  canary  quiet  [F', R - quiet]                   never fires, Q right
          guard  [R - open, R - close]             fires, Q right
          late   [R + hold_rising, F]              never fires after R
Elsewhere nothing is demanded. Zones that demand firing and quiet must not overlap.

One transient holds many points: after a reset and one clean cycle, each point takes two clock
cycles, its D edge near the first rising edge (A), the second (B) a clean cycle that lets flop and
monitor catch up, so that the next point starts from a settled state; D toggles once a point, so
the points alternate rising and falling D edges. The points are split over a few ngspice
processes, one thread each.

The Monte Carlo runs the same test on the kit's mismatch sections (tt_mm, ss_mm, ff_mm), one seed
a sample: only the first and last sweep point of each zone (both D edges, one transient), then,
for a sample that passes, each window or guard-band edge by bisection (all edges in one transient
an iteration) to the spec's resolution.
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from polysentry import spec as spec_mod
from polysentry.cells import DESCRIPTIONS, SCHEMATICS, description
from polysentry.cells.logic import Logic
from polysentry.errors import InputError
from polysentry.signoff.spice import check_ports, cores, flop_pins, model_lines, run_ngspice, run_parallel
from polysentry.spec import Corner, Spec
from polysentry.views import write_atomic
from polysentry.views.liberty import Constraint, read_liberty, supply_voltages

EDGES = ("rise", "fall")
# Max time step of a margin transient (D's edges are breakpoints whatever it is). On the schematic
# at tt_mm, seed 1, the bisected edges at 10 ps equal those at 1 ps (shadow) or lie within one
# bisection step (1.8 ps, canary) of those at 5 ps; 20 ps moved two edges by a step. 10 ps runs
# 2.4x faster than 5 ps and 7.6x faster than 1 ps.
MAX_STEP_NS = 0.01
# Cell attributes each monitor kind's Liberty states, per D edge (name_rise, name_fall).
ATTRIBUTES = {"shadow": ("ps_window_open", "ps_window_close"),
              "canary": ("ps_guard_open", "ps_guard_close", "ps_guard_quiet")}
# D's hold check each kind is held to: the shadow latch's after CLK falls, the flop's after it rises.
HOLD = {"shadow": "hold_falling", "canary": "hold_rising"}
# What each zone demands of a point, and how a problem says it.
DEMANDS = {
    "quiet": ("never fires, Q right", lambda p: p.silent and p.q_right),
    "edge": ("Q right or fires", lambda p: p.q_right or p.fired),
    "window": ("fires", lambda p: p.fired),
    "guard": ("fires, Q right", lambda p: p.fired and p.q_right),
    "late": ("never fires after R", lambda p: p.peak_after < p.half),
}
FIRING, SILENT = ("window", "guard"), ("quiet", "late")
TOLERANCE_NS = 1e-6         # a stated figure equal to a sweep point, up to its decimals, holds it


def monitor_logic(short: str, spec: Spec) -> Logic:
    """The cell's logic from its description (cells/<short>.toml); it must have one monitor."""
    name = spec.cell_name(short)
    logic = description.load(DESCRIPTIONS / f"{short}.toml", short, name, SCHEMATICS / f"{name}.spice").logic
    if len(logic.monitors) != 1:
        raise InputError(f"{name}: the margin test needs a flop with one monitor output, not {logic.monitors}")
    return logic


# --- stated figures and zones -----------------------------------------------------------------

@dataclass(frozen=True)
class Zone:
    name: str               # a key of DEMANDS
    start: float            # ns from R, both ends included
    end: float

    def holds(self, offset: float) -> bool:
        return self.start - TOLERANCE_NS <= offset <= self.end + TOLERANCE_NS


def _constraint(checks: Sequence[Constraint], timing_type: str, edge: str, slew: float, where: str) -> float:
    found = [c for c in checks if c.timing_type == timing_type and c.related_pin == "CLK"]
    table = found and getattr(found[0], f"{edge}_constraint")
    if not table:
        raise InputError(f"{where}: D has no {timing_type} {edge}_constraint related to CLK, a figure the "
                         "margin test needs")
    return table.at(slew, slew)


def stated_zones(short: str, liberty: Path, spec: Spec) -> dict[str, list[Zone]]:
    """Per D edge, the zones the cell's Liberty states (module docstring), first match first."""
    name, logic = spec.cell_name(short), monitor_logic(short, spec)
    kind = next(iter(logic.monitors.values()))
    where = f"{liberty}: {name}"
    try:
        cell = read_liberty(liberty, {name}).cell(name)
    except KeyError:
        raise InputError(f"{liberty}: no cell {name}") from None
    checks = next((p.constraints for p in cell.inputs if p.name == "D"), ())
    slew, half = spec.sdc["input_transition"], spec.sdc["period"] / 2
    zones = {}
    for edge in EDGES:
        wanted = [f"{a}_{edge}" for a in ATTRIBUTES[kind]]
        missing = [a for a in wanted if a not in cell.attributes]
        if missing:
            raise InputError(f"{where}: no cell attribute {', '.join(missing)} (declared with define(name, cell, "
                             "float)), stated figures the margin test checks")
        figure = dict(zip(ATTRIBUTES[kind], (cell.attributes[a] for a in wanted)))
        hold = _constraint(checks, HOLD[kind], edge, slew, where)
        if kind == "shadow":
            setup = _constraint(checks, "setup_rising", edge, slew, where)
            zones[edge] = [Zone("window", figure["ps_window_open"], half - figure["ps_window_close"]),
                           Zone("quiet", -half + hold, -setup), Zone("late", half + hold, half),
                           Zone("edge", -setup, figure["ps_window_open"])]
        else:
            zones[edge] = [Zone("guard", -figure["ps_guard_open"], -figure["ps_guard_close"]),
                           Zone("quiet", -half, -figure["ps_guard_quiet"]), Zone("late", hold, half)]
    return zones


def contradictions(zones: dict[str, list[Zone]]) -> list[str]:
    """Zones that demand firing overlapping zones that demand quiet: figures no cell can meet."""
    return [f"D {edge}: stated {a.name} [{a.start:+.3f}, {a.end:+.3f}] ns overlaps stated {b.name} "
            f"[{b.start:+.3f}, {b.end:+.3f}] ns"
            for edge, found in zones.items() for a in found if a.name in FIRING
            for b in found if b.name in SILENT and a.start <= b.end + TOLERANCE_NS and b.start <= a.end + TOLERANCE_NS]


def sweep_offsets(spec: Spec) -> list[float]:
    """Every multiple of the spec's step from the previous CLK fall to this one (ns from R)."""
    step, half = spec.margin["step"], spec.sdc["period"] / 2
    n = math.floor(half / step + TOLERANCE_NS)
    return [round(k * step, 9) for k in range(-n, n + 1)]


# --- simulation -------------------------------------------------------------------------------

@dataclass(frozen=True)
class Sample:
    """What one D edge did (volts), at offset ns from R."""
    edge: str
    offset: float
    peak_before: float      # the monitor's peak over the low phase before R
    peak_after: float       # ... after R
    end: float              # the monitor at the end of the low phase after R
    q: float                # Q there
    half: float             # half the supply

    @property
    def fired(self) -> bool:
        return self.end > self.half

    @property
    def silent(self) -> bool:
        return max(self.peak_before, self.peak_after) < self.half

    @property
    def q_right(self) -> bool:
        """Q holds D's value at R: the new one for an edge before R, the old one from R on."""
        new = self.edge == "rise"
        return (self.q > self.half) == (new if self.offset < 0 else not new)


@dataclass(frozen=True)
class Bench:
    """A cell and netlist at a corner (its process a mismatch section for Monte Carlo)."""
    short: str
    netlist: Path
    corner: Corner
    spec: Spec
    seed: int | None = None

    @property
    def name(self) -> str:
        return self.spec.cell_name(self.short)

    @property
    def period(self) -> float:
        return self.spec.sdc["period"]

    @property
    def ramp(self) -> float:
        """0-100 % of a ramp at the SDC input transition (ns)."""
        lo, hi = self.spec.characterization["slew_thresholds"]
        return self.spec.sdc["input_transition"] / (hi - lo)

    def rise_time(self, k: int) -> float:
        """R of point k's first cycle (ns): a reset cycle and a clean one come first."""
        return (2 + 2 * k) * self.period

    def deck(self, points: Sequence[tuple[str, float]]) -> tuple[str, list[str]]:
        """One transient over the points (edge, offset), edges alternating, and the names it prints."""
        if any(a[0] == b[0] for a, b in zip(points, points[1:])):
            raise ValueError(f"margin points must alternate rising and falling D edges: {points}")
        logic = monitor_logic(self.short, self.spec)
        clock, data, clear, asserted = flop_pins(logic)
        monitor, (q,) = next(iter(logic.monitors)), logic.outputs
        ports = check_ports(self.netlist, self.name, logic)
        v, p, ramp = self.corner.voltage, self.period, self.ramp
        supplies = supply_voltages(self.corner)
        level = 0.0 if points[0][0] == "rise" else v
        d = [(0.0, level)]
        for k, (_, offset) in enumerate(points):
            at = self.rise_time(k) + offset
            d += [(at - ramp / 2, level), (at + ramp / 2, v - level)]
            level = v - level
        released = p - p / 4            # half a low phase before the clean cycle's R (at one period)
        clear_levels = (v * asserted, v * (1 - asserted))
        lines = [f"* margin test of {self.name} at {self.corner.name}",
                 *([f".option seed={self.seed}"] if self.seed is not None else []),
                 model_lines(self.corner, self.netlist).rstrip(), f'.include "{Path(self.netlist).resolve()}"',
                 *(f"v_{pin.lower()} n_{pin.lower()} 0 {supplies[pin]:g}" for pin in logic.power_pins),
                 f"v_clk n_{clock.lower()} 0 pulse(0 {v:g} {self.period - ramp / 2:.6f}n {ramp:.6f}n {ramp:.6f}n "
                 f"{p / 2 - ramp:.6f}n {p:.6f}n)",
                 f"v_d n_{data.lower()} 0 pwl({' '.join(f'{t:.6f}n {lvl:g}' for t, lvl in d)})",
                 f"v_clear n_{clear.lower()} 0 pwl(0 {clear_levels[0]:g} {released - ramp / 2:.6f}n "
                 f"{clear_levels[0]:g} {released + ramp / 2:.6f}n {clear_levels[1]:g})",
                 f"x_dut {' '.join('n_' + pin.lower() for pin in ports)} {self.name}",
                 *(f"c_{pin.lower()} n_{pin.lower()} 0 {self.spec.sdc['output_load']:g}p" for pin in (q, monitor))]
        names, meas = [], []
        for k in range(len(points)):
            rise = self.rise_time(k)
            end = rise + p - ramp / 2                       # just before B's rising ramp starts
            for tag, what in (("b", f"max v(n_{monitor.lower()}) from={rise - p / 2:.6f}n to={rise - ramp / 2:.6f}n"),
                              ("a", f"max v(n_{monitor.lower()}) from={rise + p / 2:.6f}n to={end:.6f}n"),
                              ("e", f"find v(n_{monitor.lower()}) at={end:.6f}n"),
                              ("q", f"find v(n_{q.lower()}) at={end:.6f}n")):
                names.append(f"p{k}_{tag}")
                meas.append(f"meas tran p{k}_{tag} {what}")
        stop = self.rise_time(len(points) - 1) + p
        lines += [".control", f"tran {MAX_STEP_NS}n {stop:.6f}n 0 {MAX_STEP_NS}n", *meas, ".endc", ".end", ""]
        return "\n".join(lines), names

    def run(self, points: Sequence[tuple[str, float]], folder: Path) -> list[Sample]:
        text, names = self.deck(points)
        got = run_ngspice(text, folder, names)
        return [Sample(edge, offset, *(got[f"p{k}_{t}"] for t in "baeq"), self.corner.voltage / 2)
                for k, (edge, offset) in enumerate(points)]


def _paired(offsets: Sequence[tuple[float, float]]) -> list[tuple[str, float]]:
    """(rise offset, fall offset) pairs as alternating points."""
    return [point for rise, fall in offsets for point in (("rise", rise), ("fall", fall))]


def sweep(bench: Bench, run_dir: Path, jobs: int) -> list[Sample]:
    """Every sweep offset, both D edges, split over `jobs` ngspice processes (one folder each)."""
    pairs = [(o, o) for o in sweep_offsets(bench.spec)]
    size = math.ceil(len(pairs) / jobs)
    chunks = [_paired(pairs[k:k + size]) for k in range(0, len(pairs), size)]
    found = run_parallel(lambda k: bench.run(chunks[k], Path(run_dir) / f"worker{k}"), range(len(chunks)), jobs)
    return [s for samples in found for s in samples]


# --- judgement --------------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    """A judged sample: its zone ("" where nothing is demanded) and whether it met the demand."""
    sample: Sample
    zone: str
    ok: bool

    def problem(self, cell: str, corner: str, zones: Sequence[Zone]) -> str:
        s, z = self.sample, next(z for z in zones if z.name == self.zone)
        return (f"{cell} {corner}: D {s.edge} at R{s.offset:+.3f} ns, {z.name} [{z.start:+.3f}, {z.end:+.3f}] "
                f"demands {DEMANDS[z.name][0]}; seen the monitor {s.end:.2f} V at the end of the low phase after R "
                f"(peak {s.peak_after:.2f} V, before R {s.peak_before:.2f} V), Q {s.q:.2f} V "
                f"(Q {'right' if s.q_right else 'wrong'})")


@dataclass(frozen=True)
class MarginResult:
    cell: str
    corner: str
    points: tuple[Point, ...]
    problems: tuple[str, ...]

    @property
    def ok(self) -> bool:
        return not self.problems


def judge(cell: str, corner: str, samples: Sequence[Sample], zones: dict[str, list[Zone]]) -> MarginResult:
    points = []
    for s in samples:
        zone = next((z.name for z in zones[s.edge] if z.holds(s.offset)), "")
        points.append(Point(s, zone, not zone or DEMANDS[zone][1](s)))
    problems = [f"{cell} {corner}: {c}" for c in contradictions(zones)]
    problems += [p.problem(cell, corner, zones[p.sample.edge]) for p in points if not p.ok]
    return MarginResult(cell, corner, tuple(points), tuple(problems))


def margin_test(short: str, netlist: Path, liberty: Path, corner: Corner, spec: Spec, run_dir: Path,
                jobs: int = 2) -> MarginResult:
    """The sweep of `netlist` at `corner` judged against what `liberty` states for the cell."""
    zones = stated_zones(short, liberty, spec)
    bench = Bench(short, Path(netlist), corner, spec)
    return judge(bench.name, corner.name, sweep(bench, run_dir, jobs), zones)


# --- Monte Carlo ------------------------------------------------------------------------------

# Each window or guard-band edge a sample is bisected on, per monitor kind: its Liberty name, the
# zones whose end points bracket it (inside: the firing zone's, outside: the quiet side's), and
# the periods the outside end lies later, and the figure from the offset (ns from R) of the
# edge's firing side. The shadow's window closes before the next cycle's quiet zone starts: the
# outside end is that zone's first point, a period later.
BISECTED = {
    "shadow": (("ps_window_open", ("window", 0), ("quiet", -1), 0, lambda o, half: o),
               ("ps_window_close", ("window", -1), ("quiet", 0), 1, lambda o, half: half - o)),
    "canary": (("ps_guard_open", ("guard", 0), ("quiet", -1), 0, lambda o, half: -o),
               ("ps_guard_close", ("guard", -1), ("late", 0), 0, lambda o, half: -o)),
}


def zone_ends(zones: dict[str, list[Zone]], spec: Spec, where: str) -> dict[tuple[str, str, int], float]:
    """(edge, zone, 0 | -1) -> the first or last sweep offset inside each zone that demands."""
    offsets, found = sweep_offsets(spec), {}
    for edge, listed in zones.items():
        for k, zone in enumerate(listed):
            inside = [o for o in offsets if zone.holds(o) and not any(z.holds(o) for z in listed[:k])]
            if inside:
                found[edge, zone.name, 0], found[edge, zone.name, -1] = inside[0], inside[-1]
            elif zone.name in (*FIRING, "quiet"):       # what the bisection is bracketed by
                raise InputError(f"{where}: D {edge}: stated {zone.name} [{zone.start:+.3f}, {zone.end:+.3f}] ns "
                                 f"holds no sweep point (step {spec.margin['step']} ns)")
    return found


@dataclass(frozen=True)
class McSample:
    seed: int
    points: tuple[Point, ...]       # the zones' end points
    problems: tuple[str, ...]
    edges: dict[str, float]         # Liberty name -> the sample's real figure (ns); empty if it failed


def mc_sample(bench: Bench, zones: dict[str, list[Zone]], folder: Path) -> McSample:
    """One seed: the zones' end points, then (if they pass) each edge bisected."""
    spec, kind = bench.spec, next(iter(monitor_logic(bench.short, bench.spec).monitors.values()))
    half, resolution = bench.period / 2, spec.margin["resolution"]
    ends = zone_ends(zones, spec, f"{bench.name} {bench.corner.name}")
    # one transient of alternating edges: the zone ends both D edges have (the shadow's edge zone,
    # between quiet and window, may have points for one edge only; it bounds nothing)
    keys = sorted({(zone, end) for edge, zone, end in ends if all((e, zone, end) in ends for e in EDGES)})
    samples = bench.run(_paired([(ends["rise", z, e], ends["fall", z, e]) for z, e in keys]), folder / "ends")
    result = judge(bench.name, f"{bench.corner.name} seed {bench.seed}", samples, zones)
    if not result.ok:
        return McSample(bench.seed, result.points, result.problems, {})
    brackets = {}           # (name, edge) -> [inside, outside]
    for name, inside, outside, later, _ in BISECTED[kind]:
        for edge in EDGES:
            brackets[name, edge] = [ends[(edge, *inside)], ends[(edge, *outside)] + later * bench.period]
    width = max(abs(a - b) for a, b in brackets.values())
    for k in range(max(0, math.ceil(math.log2(width / resolution)))):
        mids = {key: (a + b) / 2 for key, (a, b) in brackets.items()}
        order = [(name, edge) for name, *_ in BISECTED[kind] for edge in EDGES]
        fired = bench.run([(edge, mids[name, edge]) for name, edge in order], folder / f"bisect{k}")
        for key, s in zip(order, fired):
            brackets[key][0 if s.fired else 1] = mids[key]
    figure = {name: convert for name, *_, convert in BISECTED[kind]}
    edges = {f"{name}_{edge}": round(figure[name](inside, half), 6) for (name, edge), (inside, _) in brackets.items()}
    return McSample(bench.seed, result.points, (), edges)


def monte_carlo(short: str, netlist: Path, liberty: Path, corner: Corner, spec: Spec, seeds: Sequence[int],
                run_dir: Path, jobs: int = 2) -> list[McSample]:
    """The margin test's zone ends and bisected edges on the corner's mismatch section, a sample a
    seed (each at least 1: ngspice skips seed 0 with a warning and draws anew every run)."""
    bad = [s for s in seeds if not isinstance(s, int) or s < 1]
    if bad:
        raise InputError(f"Monte Carlo seeds must be integers of at least 1 (ngspice ignores seed 0): {bad}")
    zones = stated_zones(short, liberty, spec)
    mismatch = dataclasses.replace(corner, process=f"{corner.process}_mm")
    return run_parallel(lambda seed: mc_sample(Bench(short, Path(netlist), mismatch, spec, seed), zones,
                                               Path(run_dir) / f"seed{seed}"), list(seeds), jobs)


# Which real figure is the worst: the window or guard band at its narrowest.
WORST = {"ps_window_open": max, "ps_window_close": max, "ps_guard_open": min, "ps_guard_close": max}


def mc_summary(samples: Sequence[McSample]) -> dict:
    """Failed samples and, per figure, the range the passing samples' real edges span and its worst."""
    passed = [s for s in samples if not s.problems]
    figures = {}
    for name in sorted({n for s in passed for n in s.edges}):
        values = [s.edges[name] for s in passed]
        figures[name] = {"min": min(values), "max": max(values), "worst": WORST[name.rsplit("_", 1)[0]](values)}
    return {"samples": len(samples), "failed": len(samples) - len(passed),
            "failed_seeds": [s.seed for s in samples if s.problems],
            "problems": [p for s in samples for p in s.problems], "figures": figures}


def mc_report(results: dict[str, dict[str, dict]], seeds: Sequence[int], seconds: float, out: Path) -> list[Path]:
    """out/mc.json and out/mc.md from {cell: {corner: mc_summary}}."""
    data = {"count": len(seeds), "seeds": [min(seeds), max(seeds)], "seconds": round(seconds, 1), "cells": results}
    lines = ["# Mismatch Monte Carlo of the monitor flops", "",
             f"{len(seeds)} samples (seeds {min(seeds)}..{max(seeds)}) per cell and corner, {seconds:.0f} s.", ""]
    for cell, corners in results.items():
        lines += [f"## {cell}", "", "| corner | failed | figure | min | max | worst |", "|---|---|---|---|---|---|"]
        for corner, summary in corners.items():
            rows = summary["figures"].items() or [("-", {"min": math.nan, "max": math.nan, "worst": math.nan})]
            for name, f in rows:
                lines.append(f"| {corner} | {summary['failed']} / {summary['samples']} | {name} | {f['min']:.3f} | "
                             f"{f['max']:.3f} | {f['worst']:.3f} |")
        lines += ["", *(f"- {p}" for summary in corners.values() for p in summary["problems"][:10]), ""]
    written = [Path(out) / "mc.json", Path(out) / "mc.md"]
    write_atomic(written[0], json.dumps(data, indent=1) + "\n")
    write_atomic(written[1], "\n".join(lines) + "\n")
    return written


def main(argv: Sequence[str] | None = None) -> int:
    from polysentry.signoff import steps     # steps wires this module's gate: import it late
    p = argparse.ArgumentParser(prog="python -m polysentry.signoff.margin",
                                description="mismatch Monte Carlo of the spec's monitor cells on their extraction")
    p.add_argument("--samples", type=int, default=200, help="samples per cell and corner (seeds 1..N)")
    p.add_argument("--out", type=Path, default=steps.MC_REPORT.parent, help="folder of mc.json and mc.md")
    args = p.parse_args(argv)
    if args.samples < 1:
        print(f"error: --samples must be at least 1, got {args.samples}", file=sys.stderr)
        return 2
    start = time.monotonic()
    results = steps.monte_carlo_cells(steps.ROOT / "build", range(1, args.samples + 1))
    for path in mc_report(results, range(1, args.samples + 1), time.monotonic() - start, args.out):
        print(path)
    return 1 if any(s["failed"] for corners in results.values() for s in corners.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
