"""Independent bench for the timing-monitor flops' monitor outputs (poly_sentry__edff_r's ERR, a
shadow latch; poly_sentry__canary_r's WARN, a canary flop on a delayed D): re-simulate each with a
hand-written deck (tests/cases/bench_monitor_flop.spice) and check the monitor's Liberty entries:
its falling_edge arc from CLK (it rises as CLK falls after an error or a warning was set up),
its rising_edge arc from CLK (it returns to 0 as CLK rises) and its clear arc from RESET_B, delay
and transition at one grid point; and the shadow's hold_falling on D (rise and fall constraint)
at the first point of its table. The flop's own entries are test_flop_bench's and
test_flop_checks' business; the window attributes are the margin test's (test_margin).

Written apart from the characterizer: it imports neither polysentry.views.characterize,
.sequential, .checks nor .monitor, writes its timelines out by hand, finds the hold by its own
bisection and computes every figure in Python from the waveforms ngspice writes. One transient
holds all the arcs of a cell at a corner; the hold is one transient per offset. It runs on
Magic's extraction of each flop with R and C (what the characterizer simulated too) and checks
the Liberty the library ships, at every corner.

The hold's definition is the Liberty's (polysentry/views/checks.py): from D equal to Q with CLK
high (no error to report), CLK falls and D moves x later (50 % to 50 %; negative: before the
fall); the entry is the smallest x at which the monitor stays within 10 % of the supply from
CLK's fall on, and Q where it was: the earliest D edge that raises no false error.
"""
from __future__ import annotations

import dataclasses
import json
from bisect import bisect_right
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest
from benchlib import crossing, deck_fields, near, once, run_deck, waveforms
# The check bench's hold timeline, bisection bracket and glitch limit are this bench's too.
from test_flop_checks import FAR_NS, GLITCH, HALVINGS, NEAR_NS, Timeline, _points

from polysentry import spec as spec_module
from polysentry.signoff import steps
from polysentry.views.liberty import Arc, Cell, Library, Table, read_liberty

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "bench_monitor_flop.spice"
SPEC = spec_module.load()
CORNER = "tt_025C_1v80"      # the mutation tests' corner
MONITOR = {"edff_r": "ERR", "canary_r": "WARN"}
NODE = {"CLK": "clk", "D": "d", "RESET_B": "rb"}
FLOPS = sorted(MONITOR)
GRID_POINT = (2, 3)          # (slew, load) indices of the re-simulated arc point: 0.053 ns, 9.5 fF
# Max time step of the arcs' transient: with the characterizer's 2 ps floor ngspice stopped on
# edff_r's schematic at tt ("timestep too small" as CLK rose with Q = D = 1); 1 ps runs through.
STEP_NS = 0.001
HOLD_STEP_NS = 0.01          # the check bench's step (its searches move by under 2 ps against 5 ps)
FIRST_NS = 1.0               # first edge
# Each window: its edges' ramps and spread, then this, and 200 ns per pF of load: the monitor's
# rise goes through two pfets in series, slower than Q's.
SETTLE_NS = 2.0
SETTLE_NS_PER_PF = 200

# How close the Liberty must be to the bench: as the project allows for delays, transitions and
# constraints.
TIME_REL, TIME_ABS_NS = 0.05, 0.002

# The arm: a D edge the main flop takes and the monitor's other flop does not, so that the
# monitor rises at CLK's next fall. A shadow latch is open while CLK is high: D moves well inside
# the high phase, past the main flop's hold. A canary takes D through a delay line: D moves just
# before CLK rises, inside the main flop's setup and not the canary's.
SHADOW_ARM_NS = 0.5           # D's edge after CLK's rise
CANARY_ARM_NS = 0.15          # D's edge before CLK's rise

# Timelines from CLK = D = RESET_B = 0: one window each, (its edges as (pin, level, ns after the
# window starts), tag, Q after, monitor after). A tagged window's one edge ramps at the grid
# point's slew and is measured; the others ramp at the SDC input transition.
TIMELINES = {
    "edff_r": [((("RESET_B", 1, 0),), "", 0, 0),
               ((("CLK", 1, 0), ("D", 1, SHADOW_ARM_NS)), "", 0, 0),
               ((("CLK", 0, 0),), "fire", 0, 1),
               ((("CLK", 1, 0),), "reset", 1, 0),
               ((("CLK", 0, 0),), "", 1, 0),
               ((("CLK", 1, 0), ("D", 0, SHADOW_ARM_NS)), "", 1, 0),
               ((("CLK", 0, 0),), "", 1, 1),
               ((("RESET_B", 0, 0),), "clear", 0, 0)],
    "canary_r": [((("RESET_B", 1, 0),), "", 0, 0),
                 ((("D", 1, 0), ("CLK", 1, CANARY_ARM_NS)), "", 1, 0),
                 ((("CLK", 0, 0),), "fire", 1, 1),
                 ((("CLK", 1, 0),), "reset", 1, 0),
                 ((("CLK", 0, 0),), "", 1, 0),
                 ((("D", 0, 0), ("CLK", 1, CANARY_ARM_NS)), "", 0, 0),
                 ((("CLK", 0, 0),), "", 0, 1),
                 ((("RESET_B", 0, 0),), "clear", 0, 0)],
}
# The monitor's arcs: (related pin, timing_type) -> (timing_sense, the timeline's tag, the
# monitor's edge).
ARCS = {("CLK", "falling_edge"): ("non_unate", "fire", "rise"),
        ("CLK", "rising_edge"): ("non_unate", "reset", "fall"),
        ("RESET_B", "clear"): ("positive_unate", "clear", "fall")}
# The shadow's hold, one timeline per D edge (the check bench's form): D and Q at the opposite
# level with CLK high, then CLK falls ("0") and D moves x later ("+x"); Q stays.
HOLDS = {"rise_constraint": Timeline((("RESET_B", 1), ("CLK", 1)), (("CLK", 0, "0"), ("D", 1, "+x")), 0, 0, 0),
         "fall_constraint": Timeline((("RESET_B", 1), ("D", 1), ("CLK", 1)), (("CLK", 0, "0"), ("D", 0, "+x")),
                                     0, 1, 1)}
HOLD_CELLS = ("edff_r",)      # the flops with a shadow latch


def _name(flop: str) -> str:
    return SPEC.cell_name(flop)


def _ramp(slew_ns: float) -> float:
    lo, hi = SPEC.characterization["slew_thresholds"]
    return slew_ns / (hi - lo)


def _point() -> tuple[float, float]:
    """The grid point's slew (ns) and load (pF)."""
    ch = SPEC.characterization
    return ch["input_slews"][GRID_POINT[0]], ch["loads"][GRID_POINT[1]]


def _hold_slew() -> float:
    """The first slew of the check tables: the hold's point, for CLK and D."""
    return SPEC.characterization["checks"]["slews"][0]


def _fields(netlist: Path, flop: str, corner: str, load: float) -> dict:
    nets = {**NODE, "Q": "q", MONITOR[flop]: "mon", "VPWR": "dd", "VPB": "dd", "VGND": "0", "VNB": "0"}
    return {**deck_fields(netlist, _name(flop), SPEC.corner(corner), nets), "vdd": SPEC.corner(corner).voltage,
            "load": f"{load}p"}


# --- the bench ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Measured:
    slew: float                  # ns, of the arcs' measured edges
    load: float                  # pF, on Q and on the monitor
    delay: dict                  # tag -> ns, 50 % to 50 %
    transition: dict             # tag -> ns, the monitor's 20-80 %
    hold: dict                   # rise_constraint | fall_constraint -> ns (shadows only)


def _window(slew: float, load: float) -> float:
    return max(SHADOW_ARM_NS, CANARY_ARM_NS) + _ramp(slew) + SETTLE_NS + SETTLE_NS_PER_PF * load


def _arc_pwl(flop: str, slew: float, load: float, vdd: float) -> tuple[dict[str, str], float]:
    """Each input's PWL points for the arcs' timeline (edges start at their times), and the stop."""
    setup, window = _ramp(SPEC.sdc["input_transition"]), _window(slew, load)
    points = {pin: [(0.0, 0.0)] for pin in NODE}
    for k, (edges, tag, _, _) in enumerate(TIMELINES[flop]):
        for pin, level, at in edges:
            start = FIRST_NS + k * window + at
            points[pin] += [(start, (1 - level) * vdd), (start + (_ramp(slew) if tag else setup), level * vdd)]
    text = {pin: " ".join(f"{t:.6f}n {v:g}" for t, v in pts) for pin, pts in points.items()}
    return text, FIRST_NS + len(TIMELINES[flop]) * window


def measure_arcs(folder: Path, netlist: Path, flop: str, corner: str) -> tuple[dict, dict]:
    """One transient of the arcs' timeline at the grid point: the delays and the monitor's
    transitions by tag (ns), after checking Q and the monitor at the end of every window."""
    slew, load = _point()
    vdd = SPEC.corner(corner).voltage
    pwl, stop = _arc_pwl(flop, slew, load, vdd)
    run_deck(folder, DECK, {**_fields(netlist, flop, corner, load), "clk": pwl["CLK"], "d": pwl["D"],
                            "rb": pwl["RESET_B"], "step": f"{STEP_NS}n", "stop": f"{stop:.6f}n"})
    col = waveforms(folder)
    t = [x * 1e9 for x in col["time"]]
    lo, hi = SPEC.characterization["slew_thresholds"]
    mid = SPEC.characterization["delay_threshold"] * vdd
    window = _window(slew, load)
    delay, transition = {}, {}
    for k, (edges, tag, q, mon) in enumerate(TIMELINES[flop]):
        start = FIRST_NS + k * window
        end = bisect_right(t, start + window) - 1
        for node, level in (("q", q), ("mon", mon)):
            settled = abs(col[f"v({node})"][end] - level * vdd) < 0.01 * vdd
            assert settled, f"{flop} {corner}: {node} is not {level} at the end of window {k}"
        if tag:
            [(pin, level, _)] = edges
            related = col[f"v({NODE[pin]})"]
            rises = bool(mon)
            first, last = (lo, hi) if rises else (hi, lo)
            delay[tag] = crossing(t, col["v(mon)"], mid, rises, start) - crossing(t, related, mid, bool(level), start)
            transition[tag] = (crossing(t, col["v(mon)"], last * vdd, rises, start)
                               - crossing(t, col["v(mon)"], first * vdd, rises, start))
    return delay, transition


def _hold_passes(folder: Path, fields: dict, timeline: Timeline, offset: float) -> bool:
    """With D's edge `offset` ns after CLK's fall: the monitor stays within GLITCH of 0 and Q
    within GLITCH of its level from CLK's fall on."""
    vdd = fields["vdd"]
    points, times, stop = _points(timeline, offset, 0.0, vdd)
    run_deck(folder, DECK, {**fields, "clk": points["CLK"], "d": points["D"], "rb": points["RESET_B"],
                            "step": f"{HOLD_STEP_NS}n", "stop": f"{stop:.6f}n"})
    col = waveforms(folder)
    t = [x * 1e9 for x in col["time"]]
    after = bisect_right(t, times[timeline.measured] - _ramp(_hold_slew()))
    return (max(col["v(mon)"][after:]) <= GLITCH * vdd
            and max(abs(v - timeline.q_before * vdd) for v in col["v(q)"][after:]) <= GLITCH * vdd)


def search_hold(folder: Path, fields: dict, timeline: Timeline) -> float:
    """The smallest offset (ns) that raises no false error, by bisection between NEAR_NS (D
    moves long before CLK falls: the shadow takes it, an error) and FAR_NS (long after)."""
    assert _hold_passes(folder, fields, timeline, FAR_NS), f"{folder}: a false error with D {FAR_NS} ns after"
    assert not _hold_passes(folder, fields, timeline, NEAR_NS), f"{folder}: no error with D {-NEAR_NS} ns before"
    low, high = NEAR_NS, FAR_NS
    for _ in range(HALVINGS):
        middle = (low + high) / 2
        low, high = (low, middle) if _hold_passes(folder, fields, timeline, middle) else (middle, high)
    return high


def measure(folder: Path, netlist: Path, flop: str, corner: str) -> Measured:
    """The arcs' transient and, for a shadow, its two hold searches, side by side (one ngspice each)."""
    slew, load = _point()
    holds = HOLDS if flop in HOLD_CELLS else {}
    fields = _fields(netlist, flop, corner, SPEC.sdc["output_load"])
    with ThreadPoolExecutor(1 + len(holds)) as pool:
        arcs = pool.submit(measure_arcs, folder / "arcs", netlist, flop, corner)
        hold = dict(zip(holds, pool.map(lambda table: search_hold(folder / table, fields, holds[table]), holds)))
        delay, transition = arcs.result()
    return Measured(slew, load, delay, transition, hold)


def run_bench(tmp_path_factory: pytest.TempPathFactory, netlist: Path, flop: str, corner: str) -> Measured:
    """measure() once per test session (also under xdist), kept as JSON in its folder."""
    folder = once(tmp_path_factory, f"monitor_bench_{flop}_{corner}", lambda f: (f / "values.json").write_text(
        json.dumps(dataclasses.asdict(measure(f, netlist, flop, corner)))))
    return Measured(**json.loads((folder / "values.json").read_text()))


# --- the comparison -------------------------------------------------------------------------

def bench_mismatches(lib: Library, flop: str, m: Measured) -> list[str]:
    """What in the Liberty's monitor entries of the flop disagrees with the bench."""
    cell = lib.cell(_name(flop))
    found = []

    def check(what: str, liberty_value: float, bench_value: float) -> None:
        if not near(liberty_value, bench_value, TIME_REL, TIME_ABS_NS):
            found.append(f"{what}: Liberty {liberty_value:.6g}, bench {bench_value:.6g}")

    monitors = [o for o in cell.outputs if o.name == MONITOR[flop]]
    if len(monitors) != 1 or monitors[0].function:
        return [f"outputs {[(o.name, o.function) for o in cell.outputs]}: expected {MONITOR[flop]}, no function"]
    arcs = {(a.related_pin, a.timing_type): a for a in monitors[0].arcs}
    if sorted(arcs) != sorted(ARCS) or len(monitors[0].arcs) != len(ARCS):
        return [f"{MONITOR[flop]} arcs {[(a.related_pin, a.timing_type) for a in monitors[0].arcs]}, "
                f"the bench's {sorted(ARCS)}"]
    for (related, timing_type), (sense, tag, edge) in ARCS.items():
        arc, what = arcs[(related, timing_type)], f"{related}->{MONITOR[flop]} {timing_type}"
        if arc.timing_sense != sense:
            found.append(f"{what} {arc.timing_sense}, the bench's {sense}")
        delay, slope = f"cell_{edge}", f"{edge}_transition"
        tables = {k for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
                  if getattr(arc, k) is not None}
        if tables != {delay, slope}:
            found.append(f"{what} has {sorted(tables)}, the bench's monitor has a {edge} only")
            continue
        check(f"{what} {delay}", getattr(arc, delay).at(m.slew, m.load), m.delay[tag])
        check(f"{what} {slope}", getattr(arc, slope).at(m.slew, m.load), m.transition[tag])
    holds = [(p.name, c) for p in cell.inputs for c in p.constraints if c.timing_type == "hold_falling"]
    if not m.hold:
        return found + [f"{pin} hold_falling: the bench's flop has no shadow" for pin, _ in holds]
    if [(pin, c.related_pin) for pin, c in holds] != [("D", "CLK")]:
        return found + [f"hold_falling on {[(pin, c.related_pin) for pin, c in holds]}: the bench's on D from CLK"]
    [(_, hold)] = holds
    for table, bench in m.hold.items():
        if getattr(hold, table) is None:
            found.append(f"D hold_falling has no {table}")
        else:
            check(f"D hold_falling {table}", getattr(hold, table).at(_hold_slew(), _hold_slew()), bench)
    return found


# --- fixtures -------------------------------------------------------------------------------

def shipped(corner: str) -> Path:
    """The Liberty the library ships (library/lib) at a corner."""
    return steps.LIBRARY / "lib" / f"{SPEC.library}__{corner}.lib"


@pytest.fixture(scope="session")
def liberty() -> Library:
    return read_liberty(shipped(CORNER))


@pytest.fixture(scope="session", params=FLOPS)
def flop(request: pytest.FixtureRequest) -> str:
    return request.param


@pytest.fixture(scope="session")
def netlist(build: Path, flop: str) -> Path:
    """Magic's extraction of the flop with R and C: what the characterizer simulated too."""
    return steps.extracted(build) / f"{_name(flop)}.pex.spice"


@pytest.fixture(scope="session")
def measured(tmp_path_factory: pytest.TempPathFactory, netlist: Path, flop: str) -> Measured:
    return run_bench(tmp_path_factory, netlist, flop, CORNER)


# --- mutations of the Liberty the bench must catch ------------------------------------------

def _cell(lib: Library, flop: str) -> Cell:
    return lib.cell(_name(flop))


def _with_cell(lib: Library, flop: str, **changes) -> Library:
    cell = dataclasses.replace(_cell(lib, flop), **changes)
    return dataclasses.replace(lib, cells=tuple(cell if c.name == cell.name else c for c in lib.cells))


def _with_arcs(lib: Library, flop: str, change) -> Library:
    """Every arc of the monitor replaced by change(arc)."""
    outputs = tuple(dataclasses.replace(o, arcs=tuple(change(a) for a in o.arcs)) if o.name == MONITOR[flop] else o
                    for o in _cell(lib, flop).outputs)
    return _with_cell(lib, flop, outputs=outputs)


def _with_arc(lib: Library, flop: str, which: str, **changes) -> Library:
    """The arc of timing_type `which` changed."""
    return _with_arcs(lib, flop, lambda a: dataclasses.replace(a, **changes) if a.timing_type == which else a)


def _arc(lib: Library, flop: str, timing_type: str) -> Arc:
    [monitor] = [o for o in _cell(lib, flop).outputs if o.name == MONITOR[flop]]
    return next(a for a in monitor.arcs if a.timing_type == timing_type)


def _with_hold(lib: Library, flop: str, change) -> Library:
    """D's hold_falling replaced by change(hold)."""
    inputs = tuple(dataclasses.replace(p, constraints=tuple(change(c) if c.timing_type == "hold_falling" else c
                                                            for c in p.constraints))
                   for p in _cell(lib, flop).inputs)
    return _with_cell(lib, flop, inputs=inputs)


def _scaled(table: Table | None, factor: float = 1.0, shift: float = 0.0) -> Table | None:
    if table is None:
        return None
    return dataclasses.replace(table, values=tuple(tuple(v * factor + shift for v in row) for row in table.values))


def _doubled(timing_type: str, kind: str):
    return lambda lib, flop: _with_arc(lib, flop, timing_type, **{kind: _scaled(getattr(_arc(lib, flop, timing_type),
                                                                                         kind), 2)})


def _edges_swapped(timing_type: str):
    """An arc's rise and fall tables exchanged: the monitor's edge the wrong way."""
    def mutate(lib: Library, flop: str) -> Library:
        a = _arc(lib, flop, timing_type)
        return _with_arc(lib, flop, timing_type, cell_rise=a.cell_fall, cell_fall=a.cell_rise,
                         rise_transition=a.fall_transition, fall_transition=a.rise_transition)
    return mutate


def _clock_edges_exchanged(lib: Library, flop: str) -> Library:
    """falling_edge and rising_edge relabelled: each table on the other edge of CLK."""
    swap = {"falling_edge": "rising_edge", "rising_edge": "falling_edge"}
    return _with_arcs(lib, flop, lambda a: dataclasses.replace(a, timing_type=swap.get(a.timing_type, a.timing_type)))


def _fire_as_reset(lib: Library, flop: str) -> Library:
    """falling_edge's cell_rise holding rising_edge's cell_fall (one arc's figures for the other)."""
    return _with_arc(lib, flop, "falling_edge", cell_rise=_arc(lib, flop, "rising_edge").cell_fall)


ARC_MUTATIONS = {
    **{f"{t} {k} x2": _doubled(t, k) for t, k in (("falling_edge", "cell_rise"), ("falling_edge", "rise_transition"),
                                                  ("rising_edge", "cell_fall"), ("rising_edge", "fall_transition"),
                                                  ("clear", "cell_fall"), ("clear", "fall_transition"))},
    **{f"{t} rise and fall swapped": _edges_swapped(t) for t in ("falling_edge", "rising_edge", "clear")},
    "CLK's edges exchanged": _clock_edges_exchanged,
    "falling_edge delay from rising_edge's": _fire_as_reset,
    "falling_edge positive_unate": lambda lib, flop: _with_arc(lib, flop, "falling_edge", timing_sense="positive_unate"),
    "clear negative_unate": lambda lib, flop: _with_arc(lib, flop, "clear", timing_sense="negative_unate"),
    "clear a preset": lambda lib, flop: _with_arc(lib, flop, "clear", timing_type="preset"),
    "clear from CLK": lambda lib, flop: _with_arc(lib, flop, "clear", related_pin="CLK"),
    "monitor given a function": lambda lib, flop: _with_cell(lib, flop, outputs=tuple(
        dataclasses.replace(o, function="IQ") if o.name == MONITOR[flop] else o for o in _cell(lib, flop).outputs)),
}
HOLD_MUTATIONS = {
    "hold_falling x2": lambda lib, flop: _with_hold(lib, flop, lambda c: dataclasses.replace(
        c, rise_constraint=_scaled(c.rise_constraint, 2), fall_constraint=_scaled(c.fall_constraint, 2))),
    "hold_falling sign flipped": lambda lib, flop: _with_hold(lib, flop, lambda c: dataclasses.replace(
        c, rise_constraint=_scaled(c.rise_constraint, -1), fall_constraint=_scaled(c.fall_constraint, -1))),
    "hold_falling rise and fall swapped": lambda lib, flop: _with_hold(lib, flop, lambda c: dataclasses.replace(
        c, rise_constraint=c.fall_constraint, fall_constraint=c.rise_constraint)),
    "hold_falling as hold_rising": lambda lib, flop: _with_hold(lib, flop, lambda c: dataclasses.replace(
        c, timing_type="hold_rising")),
    "hold_falling from RESET_B": lambda lib, flop: _with_hold(lib, flop, lambda c: dataclasses.replace(
        c, related_pin="RESET_B")),
}


def test_liberty_agrees_with_bench(liberty: Library, flop: str, measured: Measured) -> None:
    assert bench_mismatches(liberty, flop, measured) == []


@pytest.mark.parametrize("mutation", sorted(ARC_MUTATIONS))
def test_mutated_arcs_fail(liberty: Library, flop: str, measured: Measured, mutation: str) -> None:
    assert bench_mismatches(ARC_MUTATIONS[mutation](liberty, flop), flop, measured), f"bench accepted: {mutation}"


@pytest.mark.parametrize("flop", HOLD_CELLS, indirect=True, scope="session")
@pytest.mark.parametrize("mutation", sorted(HOLD_MUTATIONS))
def test_mutated_hold_fails(liberty: Library, flop: str, measured: Measured, mutation: str) -> None:
    assert bench_mismatches(HOLD_MUTATIONS[mutation](liberty, flop), flop, measured), f"bench accepted: {mutation}"


def test_canary_has_no_hold_falling(liberty: Library, tmp_path_factory: pytest.TempPathFactory, build: Path) -> None:
    """A hold_falling written on a flop without a shadow is caught (edff_r's on canary_r)."""
    netlist = steps.extracted(build) / f"{_name('canary_r')}.pex.spice"
    hold = next(c for p in _cell(liberty, "edff_r").inputs for c in p.constraints if c.timing_type == "hold_falling")
    mutated = _with_cell(liberty, "canary_r", inputs=tuple(
        dataclasses.replace(p, constraints=(*p.constraints, hold)) if p.name == "D" else p
        for p in _cell(liberty, "canary_r").inputs))
    assert bench_mismatches(mutated, "canary_r", run_bench(tmp_path_factory, netlist, "canary_r", CORNER))


TIME_TABLES = [("falling_edge", "cell_rise"), ("falling_edge", "rise_transition"), ("rising_edge", "cell_fall"),
               ("rising_edge", "fall_transition"), ("clear", "cell_fall"), ("clear", "fall_transition")]


PAST_AND_INSIDE = [(1.3, True), (-1.3, True), (0.7, False), (-0.7, False)]


def _caught_alone(mutated: Library, flop: str, measured: Measured, where: str, caught: bool) -> None:
    problems = bench_mismatches(mutated, flop, measured)
    assert bool([p for p in problems if p.startswith(where)]) == caught and len(problems) == caught, problems


def _moved(table: Table, at: tuple[float, float], bench: float, past: float) -> Table:
    """The table shifted so that its value at `at` lies `past` times the limit off the bench's."""
    return _scaled(table, shift=bench + past * max(TIME_REL * abs(bench), TIME_ABS_NS) - table.at(*at))


@pytest.mark.parametrize("timing_type,kind", TIME_TABLES)
@pytest.mark.parametrize("past,caught", PAST_AND_INSIDE)
def test_arcs_just_past_and_inside_the_limit(liberty: Library, flop: str, measured: Measured, timing_type: str,
                                             kind: str, past: float, caught: bool) -> None:
    """One table moved 1.3 (caught) or 0.7 (passed) times the limit off the bench's value."""
    _, tag, _ = next(v for (_, t), v in ARCS.items() if t == timing_type)
    arc = _arc(liberty, flop, timing_type)
    bench = (measured.delay if kind.startswith("cell") else measured.transition)[tag]
    mutated = _with_arc(liberty, flop, timing_type,
                        **{kind: _moved(getattr(arc, kind), (measured.slew, measured.load), bench, past)})
    _caught_alone(mutated, flop, measured, f"{arc.related_pin}->{MONITOR[flop]} {timing_type} {kind}", caught)


@pytest.mark.parametrize("flop", HOLD_CELLS, indirect=True, scope="session")
@pytest.mark.parametrize("kind", sorted(HOLDS))
@pytest.mark.parametrize("past,caught", PAST_AND_INSIDE)
def test_hold_just_past_and_inside_the_limit(liberty: Library, flop: str, measured: Measured, kind: str,
                                             past: float, caught: bool) -> None:
    at, bench = (_hold_slew(), _hold_slew()), measured.hold[kind]
    mutated = _with_hold(liberty, flop, lambda c: dataclasses.replace(
        c, **{kind: _moved(getattr(c, kind), at, bench, past)}))
    _caught_alone(mutated, flop, measured, f"D hold_falling {kind}", caught)


@pytest.mark.parametrize("corner", [c.name for c in SPEC.corners if c.name != CORNER])
def test_other_corners_agree_with_bench(netlist: Path, flop: str, tmp_path_factory: pytest.TempPathFactory,
                                        corner: str) -> None:
    """The shipped Liberty of every other corner against the bench run at that corner; the tt
    Liberty must not pass for it (min for max)."""
    at_corner = run_bench(tmp_path_factory, netlist, flop, corner)
    assert bench_mismatches(read_liberty(shipped(corner)), flop, at_corner) == []
    assert bench_mismatches(read_liberty(shipped(CORNER)), flop, at_corner)
