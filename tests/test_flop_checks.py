"""Independent bench for the flop's timing checks (poly_sentry__dffr_1, pins as
sky130_fd_sc_hd__dfrtp_1): setup_rising and hold_rising on D (rise and fall), recovery_rising and
removal_rising on RESET_B, re-measured at the first point of their tables (CLK and the checked pin
at the table's first slew) and compared with the Liberty the library ships at every corner, and
with the kit's dfrtp_1 put through our flow (the datasheet's like-for-like column) at tt.

Written apart from the characterizer: it imports neither polysentry.views.characterize,
.sequential nor .checks. Each timeline is written out by hand below, each offset is one run of a
hand-written deck (tests/cases/bench_dffr_1_check.spice), the search is a plain bisection with a
fixed count, and CLK->Q and Q's excursion are computed in Python from the waveforms.

The definitions are the Liberty's (the kit's violation_delay_degrade_pct): an entry is the offset
between the 50 % points of the checked edge and CLK's rising edge, positive on the checked edge's
safe side (before the clock for setup and recovery, after it for hold and removal); it is the
smallest offset at which Q still ends where it must with CLK->Q at most 10 % above its value with
the checked edge far away. Removal leaves Q low: there Q may rise by at most 10 % of the supply.
"""
from __future__ import annotations

import dataclasses
import json
from bisect import bisect_right
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest
from benchlib import crossing, near, once, run_deck, waveforms
# The flop bench's extraction (netlist) and shipped tt Liberty (liberty) are this bench's too.
from test_flop_bench import CELL, CORNER, KIT_CELL, _common, liberty, netlist, shipped  # noqa: F401

from polysentry import spec as spec_module
from polysentry.signoff import steps
from polysentry.views.liberty import Constraint, Library, Table, read_liberty

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "bench_dffr_1_check.spice"
SPEC = spec_module.load()
STEP_NS = 0.005
FIRST_NS, SETUP_GAP_NS = 1.0, 1.5     # set-up edges: the first, and the time between them
SETTLE_NS = 2.0                       # after the later of the two checked edges
FAR_NS, NEAR_NS = 3.0, -2.0           # the checked edge far away (the reference), and the start
HALVINGS = 16                         # bisection steps: 5 ns / 2**16 = 0.08 ps
DEGRADE = 1.10                        # CLK->Q may grow by 10 %
GLITCH = 0.10                         # of the supply, for removal

# How close the Liberty must be to the bench: as the brief sets it for constraint arcs.
TIME_REL, TIME_ABS_NS = 0.05, 0.002


@dataclass(frozen=True)
class Timeline:
    """One check: the set-up edges from CLK = D = RESET_B = 0 (reset), the checked edge before or
    after CLK's rising edge, and Q before and after."""
    setup_edges: tuple[tuple[str, int], ...]
    checked: tuple[str, int]
    after_clock: bool
    q_before: int
    q_after: int


# (Liberty check, its table) -> the timeline, written out by hand.
TIMELINES = {
    ("setup_rising", "rise_constraint"): Timeline((("RESET_B", 1),), ("D", 1), False, 0, 1),
    ("setup_rising", "fall_constraint"): Timeline((("RESET_B", 1), ("D", 1), ("CLK", 1), ("CLK", 0)),
                                                  ("D", 0), False, 1, 0),
    ("hold_rising", "rise_constraint"): Timeline((("RESET_B", 1), ("D", 1), ("CLK", 1), ("CLK", 0), ("D", 0)),
                                                 ("D", 1), True, 1, 0),
    ("hold_rising", "fall_constraint"): Timeline((("RESET_B", 1), ("D", 1)), ("D", 0), True, 0, 1),
    ("recovery_rising", "rise_constraint"): Timeline((("D", 1),), ("RESET_B", 1), False, 0, 1),
    ("removal_rising", "rise_constraint"): Timeline((("D", 1),), ("RESET_B", 1), True, 0, 0),
}
CHECKED_PIN = {"setup_rising": "D", "hold_rising": "D", "recovery_rising": "RESET_B", "removal_rising": "RESET_B"}


def _ramp(slew_ns: float) -> float:
    lo, hi = SPEC.characterization["slew_thresholds"]
    return slew_ns / (hi - lo)


def _slew() -> float:
    """The first slew of the check tables: the bench's point, for the clock and the checked pin."""
    return SPEC.characterization["checks"]["slews"][0]


def _points(timeline: Timeline, offset: float, vdd: float) -> tuple[dict[str, str], float, float]:
    """PWL points of each input for one offset (ns), the clock's 50 % time and the stop time."""
    setup, ramp = _ramp(SPEC.sdc["input_transition"]), _ramp(_slew())
    points = {pin: [(0.0, 0.0)] for pin in ("CLK", "D", "RESET_B")}
    for k, (pin, level) in enumerate(timeline.setup_edges):
        start = FIRST_NS + k * SETUP_GAP_NS
        points[pin] += [(start, (1 - level) * vdd), (start + setup, level * vdd)]
    ready = FIRST_NS + len(timeline.setup_edges) * SETUP_GAP_NS
    lead = -offset if timeline.after_clock else offset
    clock = ready + max(0.0, lead) + ramp
    edge = clock + offset if timeline.after_clock else clock - offset
    pin, level = timeline.checked
    for at, name, to in ((clock, "CLK", 1), (edge, pin, level)):      # two pins: each in its own order
        points[name] += [(at - ramp / 2, (1 - to) * vdd), (at + ramp / 2, to * vdd)]
    text = {p: " ".join(f"{t:.6f}n {v:g}" for t, v in pts) for p, pts in points.items()}
    return text, clock, max(clock, edge) + ramp / 2 + SETTLE_NS


def _simulate(folder: Path, common: dict, vdd: float, timeline: Timeline, offset: float) -> tuple[float | None, float]:
    """CLK->Q (ns; None when Q does not end where it must) and Q's largest move off its level
    before the clock (share of the supply) after the clock edge, at one offset."""
    points, clock, stop = _points(timeline, offset, vdd)
    fields = {**common, "vdd": vdd, "clk": points["CLK"], "d": points["D"], "rb": points["RESET_B"],
              "load": f"{SPEC.sdc['output_load']}p", "step": f"{STEP_NS}n", "stop": f"{stop:.6f}n"}
    run_deck(folder, DECK, fields)
    col = waveforms(folder)
    t, clk, q = [x * 1e9 for x in col["time"]], col["v(clk)"], col["v(q)"]
    start = bisect_right(t, clock - _ramp(_slew()))
    excursion = max(abs(v - timeline.q_before * vdd) for v in q[start:]) / vdd
    if abs(q[-1] - timeline.q_after * vdd) > GLITCH * vdd:
        return None, excursion
    if timeline.q_after == timeline.q_before:
        return 0.0, excursion
    t_clk = crossing(t, clk, vdd / 2, True, clock - _ramp(_slew()))
    return crossing(t, q, vdd / 2, bool(timeline.q_after), clock - _ramp(_slew())) - t_clk, excursion


def search(folder: Path, common: dict, vdd: float, timeline: Timeline) -> float:
    """The smallest passing offset (ns), by bisection from [NEAR_NS, FAR_NS]."""
    reference, _ = _simulate(folder, common, vdd, timeline, FAR_NS)
    assert reference is not None, f"{folder}: the flop fails with the checked edge {FAR_NS} ns away"

    def passes(offset: float) -> bool:
        delay, excursion = _simulate(folder, common, vdd, timeline, offset)
        if timeline.q_after == timeline.q_before:
            return delay is not None and excursion <= GLITCH
        return delay is not None and delay <= DEGRADE * reference

    low, high = NEAR_NS, FAR_NS
    for _ in range(HALVINGS):
        middle = (low + high) / 2
        low, high = (low, middle) if passes(middle) else (middle, high)
    assert low > NEAR_NS, f"{folder}: the flop passes at {NEAR_NS} ns"
    return high


def measure(folder: Path, netlist: Path, cell: str, corner: str) -> dict[tuple[str, str], float]:
    """Every check at the bench's point (ns), six searches side by side (one ngspice each)."""
    common, vdd = _common(netlist, cell, corner), SPEC.corner(corner).voltage
    keys = list(TIMELINES)
    with ThreadPoolExecutor(len(keys)) as pool:
        found = pool.map(lambda key: search(folder / "_".join(key), common, vdd, TIMELINES[key]), keys)
        return dict(zip(keys, found))


def run_bench(tmp_path_factory: pytest.TempPathFactory, name: str, netlist: Path, cell: str,
              corner: str) -> dict[tuple[str, str], float]:
    """measure() once per test session (also under xdist), kept as JSON in its folder."""
    folder = once(tmp_path_factory, name, lambda f: (f / "values.json").write_text(json.dumps(
        {" ".join(key): value for key, value in measure(f, netlist, cell, corner).items()})))
    return {tuple(key.split()): value for key, value in json.loads((folder / "values.json").read_text()).items()}


# --- the comparison -------------------------------------------------------------------------

def check_mismatches(lib: Library, measured: dict[tuple[str, str], float], name: str = CELL) -> list[str]:
    """What in the Liberty's checks disagrees with the bench."""
    cell = lib.cell(name)
    found = []
    checks = {(pin.name, c.timing_type): c for pin in cell.inputs for c in pin.constraints
              if c.timing_type in CHECKED_PIN}
    expected = {(pin, kind) for kind, pin in CHECKED_PIN.items()}
    if sorted(checks) != sorted(expected):
        return [f"checks {sorted(checks)}, the bench's {sorted(expected)}"]
    for (pin, kind), check in checks.items():
        if check.related_pin != "CLK":
            found.append(f"{pin} {kind} related to {check.related_pin}, not CLK")
        tables = {t for t in ("rise_constraint", "fall_constraint") if getattr(check, t) is not None}
        wanted = {t for k, t in TIMELINES if k == kind}
        if tables != wanted:
            found.append(f"{pin} {kind} has {sorted(tables)}, the bench's {sorted(wanted)}")
            continue
        for table in sorted(tables):
            value, bench = getattr(check, table).at(_slew(), _slew()), measured[(kind, table)]
            if not near(value, bench, TIME_REL, TIME_ABS_NS):
                found.append(f"{pin} {kind} {table}: Liberty {value:.6g}, bench {bench:.6g}")
    return found


# --- fixtures -------------------------------------------------------------------------------

@pytest.fixture(scope="session")
def measured(tmp_path_factory: pytest.TempPathFactory, netlist: Path) -> dict[tuple[str, str], float]:
    return run_bench(tmp_path_factory, f"check_bench_{CORNER}", netlist, CELL, CORNER)


# --- mutations of the Liberty the bench must catch ------------------------------------------

def _check(lib: Library, pin: str, kind: str) -> Constraint:
    return next(c for p in lib.cell(CELL).inputs if p.name == pin for c in p.constraints if c.timing_type == kind)


def _with_checks(lib: Library, change) -> Library:
    """Every check of the flop replaced by change(pin, check)."""
    cell = lib.cell(CELL)
    inputs = tuple(dataclasses.replace(p, constraints=tuple(change(p.name, c) for c in p.constraints))
                   for p in cell.inputs)
    return dataclasses.replace(lib, cells=tuple(dataclasses.replace(c, inputs=inputs) if c.name == CELL else c
                                                for c in lib.cells))


def _scaled(table: Table | None, factor: float = 1.0, shift: float = 0.0) -> Table | None:
    if table is None:
        return None
    return dataclasses.replace(table, values=tuple(tuple(v * factor + shift for v in row) for row in table.values))


def _changed(kind: str, **tables):
    """A mutation: the tables of one kind of check replaced by functions of the check."""
    return lambda lib: _with_checks(lib, lambda pin, c: dataclasses.replace(
        c, **{t: f(c) for t, f in tables.items()}) if c.timing_type == kind else c)


def _kinds_exchanged(first: str, second: str):
    swap = {first: second, second: first}
    return lambda lib: _with_checks(lib, lambda pin, c: dataclasses.replace(
        c, timing_type=swap.get(c.timing_type, c.timing_type)))


def _edges_exchanged(kind: str):
    return _changed(kind, rise_constraint=lambda c: c.fall_constraint, fall_constraint=lambda c: c.rise_constraint)


MUTATIONS = {
    "setup halved": _changed("setup_rising", rise_constraint=lambda c: _scaled(c.rise_constraint, 0.5),
                             fall_constraint=lambda c: _scaled(c.fall_constraint, 0.5)),
    "hold doubled": _changed("hold_rising", rise_constraint=lambda c: _scaled(c.rise_constraint, 2),
                             fall_constraint=lambda c: _scaled(c.fall_constraint, 2)),
    "recovery halved": _changed("recovery_rising", rise_constraint=lambda c: _scaled(c.rise_constraint, 0.5)),
    "removal halved": _changed("removal_rising", rise_constraint=lambda c: _scaled(c.rise_constraint, 0.5)),
    "setup and hold exchanged": _kinds_exchanged("setup_rising", "hold_rising"),
    "recovery and removal exchanged": _kinds_exchanged("recovery_rising", "removal_rising"),
    "setup rise and fall exchanged": _edges_exchanged("setup_rising"),
    "hold rise and fall exchanged": _edges_exchanged("hold_rising"),
    "setup on the falling edge": _kinds_exchanged("setup_rising", "setup_falling"),
    "recovery as a fall constraint": _edges_exchanged("recovery_rising"),
}


def test_liberty_checks_agree_with_bench(liberty: Library, measured: dict) -> None:
    assert check_mismatches(liberty, measured) == []


@pytest.mark.parametrize("mutation", sorted(MUTATIONS))
def test_mutated_checks_fail(liberty: Library, measured: dict, mutation: str) -> None:
    assert check_mismatches(MUTATIONS[mutation](liberty), measured), f"bench accepted: {mutation}"


@pytest.mark.parametrize("kind,table", sorted(TIMELINES))
@pytest.mark.parametrize("past,caught", [(1.3, True), (-1.3, True), (0.7, False), (-0.7, False)])
def test_checks_just_past_and_inside_the_limit(liberty: Library, measured: dict, kind: str, table: str,
                                               past: float, caught: bool) -> None:
    """One table moved so that its value at the bench's point lies 1.3 (caught) or 0.7 (passed)
    times the limit off the bench's."""
    bench = measured[(kind, table)]
    limit = max(TIME_REL * abs(bench), TIME_ABS_NS)
    pin = CHECKED_PIN[kind]
    shift = bench + past * limit - getattr(_check(liberty, pin, kind), table).at(_slew(), _slew())
    mutated = _changed(kind, **{table: lambda c: _scaled(getattr(c, table), shift=shift)})(liberty)
    problems = check_mismatches(mutated, measured)
    assert bool([p for p in problems if p.startswith(f"{pin} {kind} {table}")]) == caught, problems
    assert len(problems) == caught, problems


@pytest.mark.parametrize("corner", [c.name for c in SPEC.corners if c.name != CORNER])
def test_other_corners_agree_with_bench(netlist: Path, tmp_path_factory: pytest.TempPathFactory, corner: str) -> None:
    """The shipped Liberty of every other corner against the bench run at that corner; the tt
    Liberty must not pass for it (min for max)."""
    at_corner = run_bench(tmp_path_factory, f"check_bench_{corner}", netlist, CELL, corner)
    assert check_mismatches(read_liberty(shipped(corner)), at_corner) == []
    assert check_mismatches(read_liberty(shipped(CORNER)), at_corner)


def test_kit_flop_through_our_flow_agrees_with_bench(build: Path, tmp_path_factory: pytest.TempPathFactory) -> None:
    """The kit's dfrtp_1, extracted with R and C and characterised at tt by our flow."""
    reference = steps.kit_our_flow(build)
    netlist = reference.parent / "run" / KIT_CELL / f"{KIT_CELL}.spice"
    measured = run_bench(tmp_path_factory, "kit_check_bench", netlist, KIT_CELL, CORNER)
    assert check_mismatches(read_liberty(reference), measured, KIT_CELL) == []
