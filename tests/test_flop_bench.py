"""Independent bench for the flop (poly_sentry__dffr_1, pins as sky130_fd_sc_hd__dfrtp_1):
re-simulate it with hand-written decks (tests/cases/bench_dffr_1*.spice) and check each kind of
Liberty entry the sequential characterizer writes: the ff group and the clock pin, CLK->Q
(rising_edge) and RESET_B->Q (clear) at a grid point and at the SDC point, Q's internal power
related to CLK and RESET_B, each input's own internal power and capacitances, leakage per `when`.

Written apart from the characterizer: it imports neither polysentry.views.characterize nor
.sequential, writes its timelines out by hand, and computes every figure in Python from the
waveforms ngspice writes. It runs on Magic's extraction of the flop with R and C (what the
characterizer simulated too) and checks the Liberty the library ships, at every corner; the
kit's dfrtp_1 put through our flow (our extraction with R and C, our characterizer: the
datasheet's like-for-like column) is checked by the same bench.
"""
from __future__ import annotations

import dataclasses
import subprocess
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

import pytest
from benchlib import crossing, deck_fields, integral, near, once, run_deck, waveforms

from polysentry import spec as spec_module
from polysentry.cells.logic import FlipFlop, Logic
from polysentry.signoff import steps
from polysentry.views.liberty import Cell, InputPin, Leakage, Library, Table, read_liberty, when

ROOT = Path(__file__).resolve().parent.parent
CELL = "poly_sentry__dffr_1"
KIT_CELL = "sky130_fd_sc_hd__dfrtp_1"
DFFR = Logic(inputs=("CLK", "D", "RESET_B"), outputs={"Q": "IQ"}, kind="seq",
             ff=FlipFlop(clocked_on="CLK", next_state="D", clear="!RESET_B"))
DECK = ROOT / "tests" / "cases" / "bench_dffr_1.spice"
LEAK_DECK = ROOT / "tests" / "cases" / "bench_dffr_1_leakage.spice"
SPEC = spec_module.load()
CORNER = "tt_025C_1v80"      # the mutation tests' corner
GRID_POINT = (2, 3)          # (slew, load) indices of the re-simulated arc point
STEP_NS = 0.002              # the characterizer's floor; against 1 ps every test of this file passes at tt
FIRST_NS = 1.0               # first edge
SETTLE_NS = 2.0              # each window: the edge's ramp, this, and 100 ns per pF of load
LEAK_HOLD_NS = 10e6          # 10 ms: stack nodes settle through leakage alone
LEAK_STEP_NS = 2e5

# How close the Liberty must be to the bench: delay and transition as the brief sets them; the
# others tight enough to catch a factor of 2, rise for fall, min or max written for a mean, and
# two leakage states exchanged. On the extraction RESET_B's rise and fall capacitances differ by
# only 0.56 % (its min lies 0.28 % under the mean), inside the 0.5 % a pin's capacitance is held
# to: the bench's charges run up to 0.12 % above the characterizer's (its 2 ps step floor), an
# offset common to both edges. It cancels in each edge's split from the mean, which the two agree
# on to 0.03 % of the mean: held to 0.1 %, that catches a swap (0.56 %) and min or max for the
# mean (0.28 %). Energies agree to 0.4 %, leakage to 0.9 % (0.1 pW of 10-20 pW).
TIME_REL, TIME_ABS_NS = 0.05, 0.002
ENERGY_REL, ENERGY_ABS_PJ = 0.03, 1e-4
CAP_REL = 0.005             # a pin's capacitance (the mean of its rise and fall)
CAP_SPLIT = 0.001           # rise or fall capacitance less the mean, as a share of the mean
LEAK_REL = 0.02

# Timelines: (pin, level, tag, Q after). Tagged edges ramp at the copy's slew and are measured;
# the others are set-up edges at the SDC input transition. All start with CLK = D = RESET_B = 0.
ARC_TIMELINE = [("RESET_B", 1, "", 0), ("D", 1, "", 0), ("CLK", 1, "q_rise", 1), ("CLK", 0, "", 1),
                ("D", 0, "", 1), ("CLK", 1, "q_fall", 0), ("CLK", 0, "", 0), ("D", 1, "", 0), ("CLK", 1, "", 1),
                ("CLK", 0, "", 1), ("RESET_B", 0, "clear", 0)]
# Each input's own edges that leave Q as it is: CLK with Q = D = 0 and Q = D = 1; D (Q = 0) and
# RESET_B (D = 0, Q = 0) with CLK low and CLK high. The figure of an edge is the mean of the two.
PIN_TIMELINE = [("RESET_B", 1, "RESET_B rise 0", 0), ("CLK", 1, "CLK rise 0", 0), ("D", 1, "D rise 1", 0),
                ("D", 0, "D fall 1", 0), ("CLK", 0, "CLK fall 0", 0), ("D", 1, "D rise 0", 0),
                ("D", 0, "D fall 0", 0), ("RESET_B", 0, "RESET_B fall 0", 0), ("CLK", 1, "", 0),
                ("RESET_B", 1, "RESET_B rise 1", 0), ("RESET_B", 0, "RESET_B fall 1", 0), ("RESET_B", 1, "", 0),
                ("D", 1, "", 0), ("CLK", 0, "", 0), ("CLK", 1, "", 1), ("CLK", 0, "CLK fall 1", 1),
                ("CLK", 1, "CLK rise 1", 1)]
INPUTS = ("CLK", "D", "RESET_B")
NODE = {"CLK": "clk", "D": "d", "RESET_B": "rb"}


# --- the bench ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Measured:
    slew: float                  # ns
    load: float                  # pF
    clk_q_rise: float            # ns
    clk_q_fall: float
    q_rise_transition: float
    q_fall_transition: float
    clear_fall: float
    clear_transition: float
    q_rise_energy: float         # pJ, internal, less CLK's own rise at this slew
    q_fall_energy: float
    clear_energy: float          # less RESET_B's own fall
    own_energy: dict             # (pin, "rise" | "fall") -> pJ at this slew
    capacitance: dict            # (pin, "rise" | "fall") -> pF at the SDC transition
    leakage: dict                # when -> nW


def _ramp(slew_ns: float) -> float:
    lo, hi = SPEC.characterization["slew_thresholds"]
    return slew_ns / (hi - lo)


def _window(slew_ns: float, load_pf: float) -> float:
    return _ramp(slew_ns) + SETTLE_NS + 100 * load_pf


def _pwl(timeline: list, slew_ns: float, window_ns: float, vdd: float) -> dict[str, str]:
    """Each input's PWL points (ns) for a timeline: an edge starts each window."""
    setup = _ramp(SPEC.sdc["input_transition"])
    points = {pin: [(0.0, 0.0)] for pin in INPUTS}
    for k, (pin, level, tag, _) in enumerate(timeline):
        start = FIRST_NS + k * window_ns
        points[pin] += [(start, (1 - level) * vdd), (start + (_ramp(slew_ns) if tag else setup), level * vdd)]
    return {pin: " ".join(f"{t:.6f}n {v:g}" for t, v in pts) for pin, pts in points.items()}


def _conditions(corner: str) -> tuple[float, float, float, float, float]:
    """vdd, grid slew (ns) and load (pF), SDC slew and load."""
    ch, sdc = SPEC.characterization, SPEC.sdc
    return (SPEC.corner(corner).voltage, ch["input_slews"][GRID_POINT[0]], ch["loads"][GRID_POINT[1]],
            sdc["input_transition"], sdc["output_load"])


def _common(netlist: Path, cell: str, corner: str) -> dict:
    nets = {"CLK": "clk", "D": "d", "RESET_B": "rb", "Q": "q", "VPWR": "dd", "VPB": "dd", "VGND": "0", "VNB": "0"}
    return deck_fields(netlist, cell, SPEC.corner(corner), nets)


def simulate_timing(folder: Path, netlist: Path, cell: str, corner: str) -> None:
    vdd, slew, load, sdc_slew, sdc_load = _conditions(corner)
    copies = {"arc_g": (ARC_TIMELINE, slew, load), "arc_s": (ARC_TIMELINE, sdc_slew, sdc_load),
              "pins_g": (PIN_TIMELINE, slew, sdc_load), "pins_s": (PIN_TIMELINE, sdc_slew, sdc_load)}
    fields = {**_common(netlist, cell, corner), "vdd": vdd, "load_g": f"{load}p", "load_s": f"{sdc_load}p",
              "step": f"{STEP_NS}n"}
    stop = 0.0
    vectors = []
    for name, (timeline, copy_slew, copy_load) in copies.items():
        window = _window(copy_slew, copy_load)
        stop = max(stop, FIRST_NS + len(timeline) * window)
        for pin, points in _pwl(timeline, copy_slew, window, vdd).items():
            fields[f"{NODE[pin]}_{name}"] = points
        vectors += [f"v({n}_{name})" for n in ("clk", "d", "rb", "q")] + [f"i(v_dd_{name})"]
    vectors += [f"i(v_{NODE[pin]}_pins_s)" for pin in INPUTS]
    fields.update(stop=f"{stop:.6f}n", vectors=" ".join(vectors))
    run_deck(folder, DECK, fields)


# Leakage: the states of the kit's dfrtp_1, each reached from reset by hand-written edges.
LEAK_STATES = [(rb, clk, d, q) for rb in (0, 1) for clk in (0, 1) for d in (0, 1) for q in (0, 1) if rb or not q]


def _leak_path(rb: int, clk: int, d: int, q: int) -> list[tuple[str, int]]:
    """From reset (all low): load Q = 1 if wanted (D up, release, clock it in, CLK down), release
    reset if wanted, then CLK up (taking D, which is still Q) and D to its level."""
    path = [("D", 1), ("RESET_B", 1), ("CLK", 1), ("CLK", 0)] if q else [("RESET_B", 1)] if rb else []
    levels = {"RESET_B": rb, "CLK": 0, "D": q}
    if clk:
        path.append(("CLK", 1))
    if d != levels["D"]:
        path.append(("D", d))
    return path


def _leak_when(rb: int, clk: int, d: int, q: int) -> str:
    return when({"RESET_B": bool(rb), "CLK": bool(clk), "D": bool(d), "Q": bool(q)})


def simulate_leakage(folder: Path, netlist: Path, cell: str, corner: str) -> None:
    vdd = SPEC.corner(corner).voltage
    setup = _ramp(SPEC.sdc["input_transition"])
    lines = []
    for k, state in enumerate(LEAK_STATES):
        points = {pin: [(0.0, 0.0)] for pin in INPUTS}
        for n, (pin, level) in enumerate(_leak_path(*state)):
            start = FIRST_NS + n * _window(0, 0)
            points[pin] += [(start, (1 - level) * vdd), (start + setup, level * vdd)]
        lines.append(f"v_dd_lk{k} dd_lk{k} 0 {vdd}")
        lines += [f"v_{NODE[pin]}_lk{k} {NODE[pin]}_lk{k} 0 pwl({' '.join(f'{t:.6f}n {v:g}' for t, v in pts)})"
                  for pin, pts in points.items()]
        lines += [f"x_lk{k} clk_lk{k} d_lk{k} rb_lk{k} q_lk{k} dd_lk{k} bench_copy",
                  f"c_lk{k} q_lk{k} 0 {SPEC.sdc['output_load']}p"]
    fields = {**_common(netlist, cell, corner), "copies": "\n".join(lines), "step": f"{LEAK_STEP_NS:g}n",
              "stop": f"{LEAK_HOLD_NS:g}n",
              "vectors": " ".join(f"i(v_dd_lk{k}) v(q_lk{k})" for k in range(len(LEAK_STATES)))}
    run_deck(folder, LEAK_DECK, fields)


def measure(folder: Path, corner: str) -> tuple[Measured, Measured]:
    """Every figure of the bench from its waveforms: at the grid point and at the SDC point."""
    vdd, slew, load, sdc_slew, sdc_load = _conditions(corner)
    col = waveforms(folder)
    t = [x * 1e9 for x in col["time"]]
    mid = SPEC.characterization["delay_threshold"] * vdd
    lo, hi = SPEC.characterization["slew_thresholds"]

    def slots(name: str, timeline: list, copy_slew: float, copy_load: float) -> dict[str, tuple[float, float]]:
        """Each tagged edge's window (ns), after checking Q at the end of every window."""
        window = _window(copy_slew, copy_load)
        found = {}
        for k, (pin, level, tag, q) in enumerate(timeline):
            start = FIRST_NS + k * window
            end = bisect_right(t, start + window) - 1
            assert abs(col[f"v(q_{name})"][end] - q * vdd) < 0.01 * vdd, f"{name}: Q is not {q} after edge {k}"
            found[tag] = (start, start + window)
        return found

    def energy(name: str, window: tuple[float, float]) -> float:
        supply = [-vdd * i * 1e3 for i in col[f"i(v_dd_{name})"]]     # mW; over ns gives pJ
        return integral(t, supply, *window)

    def own_energies(name: str, copy_slew: float) -> dict:
        windows = slots(name, PIN_TIMELINE, copy_slew, sdc_load)
        return {(pin, edge): sum(energy(name, windows[f"{pin} {edge} {k}"]) for k in (0, 1)) / 2
                for pin in INPUTS for edge in ("rise", "fall")}

    def capacitances() -> dict:
        windows = slots("pins_s", PIN_TIMELINE, sdc_slew, sdc_load)
        found = {}
        for pin in INPUTS:
            current = [i * 1e3 for i in col[f"i(v_{NODE[pin]}_pins_s)"]]      # mA; over ns gives pC
            for edge, sign in (("rise", -1), ("fall", 1)):
                charges = [integral(t, current, windows[f"{pin} {edge} {k}"][0],
                                    windows[f"{pin} {edge} {k}"][0] + _ramp(sdc_slew)) for k in (0, 1)]
                found[(pin, edge)] = sign * sum(charges) / 2 / vdd
        return found

    caps = capacitances()

    def arcs(name: str, copy_slew: float, copy_load: float, own: dict) -> Measured:
        windows = slots(name, ARC_TIMELINE, copy_slew, copy_load)
        clk, rb, q = (col[f"v({n}_{name})"] for n in ("clk", "rb", "q"))
        half_cv2 = 0.5 * copy_load * vdd * vdd

        def edge(tag: str, related: list[float], related_rises: bool, q_rises: bool) -> tuple[float, float]:
            start = windows[tag][0]
            first, last = (lo, hi) if q_rises else (hi, lo)
            return (crossing(t, q, mid, q_rises, start) - crossing(t, related, mid, related_rises, start),
                    crossing(t, q, last * vdd, q_rises, start) - crossing(t, q, first * vdd, q_rises, start))

        (d_rise, t_rise), (d_fall, t_fall) = edge("q_rise", clk, True, True), edge("q_fall", clk, True, False)
        d_clear, t_clear = edge("clear", rb, False, False)
        return Measured(copy_slew, copy_load, d_rise, d_fall, t_rise, t_fall, d_clear, t_clear,
                        energy(name, windows["q_rise"]) - half_cv2 - own[("CLK", "rise")],
                        energy(name, windows["q_fall"]) - half_cv2 - own[("CLK", "rise")],
                        energy(name, windows["clear"]) - half_cv2 - own[("RESET_B", "fall")], own, caps, {})

    return (arcs("arc_g", slew, load, own_energies("pins_g", slew)),
            arcs("arc_s", sdc_slew, sdc_load, own_energies("pins_s", sdc_slew)))


def measure_leakage(folder: Path, corner: str) -> dict[str, float]:
    """nW per state at the end of the hold (the median of its last tenth: the transient's last,
    shortened step reads the capacitors' current off by about 1 %), after checking it stopped
    moving since the middle of the hold and Q is right."""
    vdd = SPEC.corner(corner).voltage
    col = waveforms(folder, "leakage.dat")
    t = [x * 1e9 for x in col["time"]]

    def median(values: list[float], start: float, stop: float) -> float:
        inside = sorted(v for x, v in zip(t, values) if start <= x < stop)
        return inside[len(inside) // 2]

    found = {}
    for k, state in enumerate(LEAK_STATES):
        assert abs(col[f"v(q_lk{k})"][-1] - state[3] * vdd) < 0.01 * vdd, f"state {state}: Q wrong"
        power = [-vdd * i * 1e9 for i in col[f"i(v_dd_lk{k})"]]
        middle = median(power, 0.45 * LEAK_HOLD_NS, 0.55 * LEAK_HOLD_NS)
        end = median(power, 0.9 * LEAK_HOLD_NS, LEAK_HOLD_NS)
        assert near(middle, end, 0.01), f"state {state}: leakage still moving ({middle} -> {end} nW)"
        found[_leak_when(*state)] = end
    return found


def run_bench(tmp_path_factory: pytest.TempPathFactory, name: str, netlist: Path, cell: str,
              corner: str) -> tuple[Measured, Measured]:
    timing = once(tmp_path_factory, f"{name}_timing", lambda f: simulate_timing(f, netlist, cell, corner))
    leakage = once(tmp_path_factory, f"{name}_leakage", lambda f: simulate_leakage(f, netlist, cell, corner))
    leak = measure_leakage(leakage, corner)
    return tuple(dataclasses.replace(m, leakage=leak) for m in measure(timing, corner))


# --- the comparison -------------------------------------------------------------------------

def bench_mismatches(lib: Library, m: Measured, name: str = CELL) -> list[str]:
    """What in the Liberty's flop disagrees with the bench."""
    cell = lib.cell(name)
    found = []

    def check(what: str, liberty_value: float, bench_value: float, rel: float, floor: float = 0.0) -> None:
        if not near(liberty_value, bench_value, rel, floor):
            found.append(f"{what}: Liberty {liberty_value:.6g}, bench {bench_value:.6g}")

    if cell.ff != DFFR.ff:
        found.append(f"ff group {cell.ff}: the bench's flop takes D on CLK rising and clears while RESET_B is low")
    pins = {p.name: p for p in cell.inputs}
    if sorted(pins) != sorted(INPUTS) or [p.name for p in cell.inputs if p.clock] != ["CLK"]:
        found.append(f"inputs {[(p.name, p.clock) for p in cell.inputs]}: CLK, and only CLK, is the clock")
        return found
    [q] = cell.outputs
    arcs = {a.related_pin: a for a in q.arcs}
    if q.function != "IQ" or sorted(arcs) != ["CLK", "RESET_B"] or len(q.arcs) != 2:
        found.append(f"Q = {q.function} with arcs from {[a.related_pin for a in q.arcs]}: expected IQ, CLK and RESET_B")
        return found
    clocked, cleared = arcs["CLK"], arcs["RESET_B"]
    if (clocked.timing_type, clocked.timing_sense) != ("rising_edge", "non_unate"):
        found.append(f"CLK->Q {clocked.timing_type} {clocked.timing_sense}: the bench's Q rises and falls on CLK rising")
    if (cleared.timing_type, cleared.timing_sense) != ("clear", "positive_unate"):
        found.append(f"RESET_B->Q {cleared.timing_type} {cleared.timing_sense}: the bench's Q falls as RESET_B falls")
    if None in (cleared.cell_fall, cleared.fall_transition, cleared.fall_power) or cleared.cell_rise or cleared.rise_transition:
        found.append("RESET_B->Q: the clear arc has a fall (delay, transition, power) and no rise")
        return found
    at = (m.slew, m.load)
    for kind, value in (("cell_rise", m.clk_q_rise), ("cell_fall", m.clk_q_fall),
                        ("rise_transition", m.q_rise_transition), ("fall_transition", m.q_fall_transition)):
        check(f"CLK->Q {kind}", getattr(clocked, kind).at(*at), value, TIME_REL, TIME_ABS_NS)
    check("RESET_B->Q cell_fall", cleared.cell_fall.at(*at), m.clear_fall, TIME_REL, TIME_ABS_NS)
    check("RESET_B->Q fall_transition", cleared.fall_transition.at(*at), m.clear_transition, TIME_REL, TIME_ABS_NS)
    check("CLK->Q rise_power", clocked.rise_power.at(*at), m.q_rise_energy, ENERGY_REL, ENERGY_ABS_PJ)
    check("CLK->Q fall_power", clocked.fall_power.at(*at), m.q_fall_energy, ENERGY_REL, ENERGY_ABS_PJ)
    check("RESET_B->Q fall_power", cleared.fall_power.at(*at), m.clear_energy, ENERGY_REL, ENERGY_ABS_PJ)
    for pin in INPUTS:
        for edge in ("rise", "fall"):
            check(f"{pin} {edge}_power", getattr(pins[pin], f"{edge}_power").at(m.slew), m.own_energy[(pin, edge)],
                  ENERGY_REL, ENERGY_ABS_PJ)
        mean = (m.capacitance[(pin, "rise")] + m.capacitance[(pin, "fall")]) / 2
        check(f"{pin} capacitance", pins[pin].capacitance, mean, CAP_REL)
        for edge in ("rise", "fall"):
            check(f"{pin} {edge}_capacitance less the capacitance",
                  getattr(pins[pin], f"{edge}_capacitance") - pins[pin].capacitance,
                  m.capacitance[(pin, edge)] - mean, 0.0, CAP_SPLIT * mean)
    leak = {s.when: s.power for s in cell.leakage}
    if sorted(leak) != sorted(m.leakage):
        found.append(f"leakage states {sorted(leak)}, the bench's {sorted(m.leakage)}")
    else:
        for state, power in m.leakage.items():
            check(f"leakage {state}", leak[state], power, LEAK_REL)
    check("cell_leakage_power", cell.cell_leakage_power or 0.0, sum(m.leakage.values()) / len(m.leakage), LEAK_REL)
    return found


# --- fixtures -------------------------------------------------------------------------------

def shipped(corner: str) -> Path:
    """The Liberty the library ships (library/lib) at a corner."""
    return steps.LIBRARY / "lib" / f"{SPEC.library}__{corner}.lib"


@pytest.fixture(scope="session")
def netlist(build: Path) -> Path:
    """Magic's extraction of the flop with R and C: what the characterizer simulated too."""
    return steps.extracted(build) / f"{CELL}.pex.spice"


@pytest.fixture(scope="session")
def liberty() -> Library:
    return read_liberty(shipped(CORNER))


@pytest.fixture(scope="session")
def bench(tmp_path_factory: pytest.TempPathFactory, netlist: Path) -> tuple[Measured, Measured]:
    return run_bench(tmp_path_factory, "flop_bench", netlist, CELL, CORNER)


@pytest.fixture(scope="session")
def measured(bench: tuple[Measured, Measured]) -> Measured:
    """The grid point the mutation tests use."""
    return bench[0]


# --- mutations of the Liberty the bench must catch ------------------------------------------

def _cell(lib: Library) -> Cell:
    return lib.cell(CELL)


def _with_cell(lib: Library, **changes) -> Library:
    cell = dataclasses.replace(_cell(lib), **changes)
    return dataclasses.replace(lib, cells=tuple(cell if c.name == CELL else c for c in lib.cells))


def _arc(lib: Library, related: str):
    return next(a for a in _cell(lib).outputs[0].arcs if a.related_pin == related)


def _with_arc(lib: Library, related: str, **changes) -> Library:
    [q] = _cell(lib).outputs
    arcs = tuple(dataclasses.replace(a, **changes) if a.related_pin == related else a for a in q.arcs)
    return _with_cell(lib, outputs=(dataclasses.replace(q, arcs=arcs),))


def _pin(lib: Library, name: str) -> InputPin:
    return next(p for p in _cell(lib).inputs if p.name == name)


def _with_pin(lib: Library, name: str, **changes) -> Library:
    return _with_cell(lib, inputs=tuple(dataclasses.replace(p, **changes) if p.name == name else p
                                        for p in _cell(lib).inputs))


def _changed(table: Table, factor: float = 1.0, shift: float = 0.0) -> Table:
    return dataclasses.replace(table, values=tuple(tuple(v * factor + shift for v in row) for row in table.values))


def _swapped(lib: Library, owner: str, first: str, second: str) -> Library:
    """Two tables (or capacitances) of an arc (related pin `owner`) or input pin exchanged."""
    if owner.endswith("->Q"):
        arc = _arc(lib, owner[:-3])
        return _with_arc(lib, owner[:-3], **{first: getattr(arc, second), second: getattr(arc, first)})
    pin = _pin(lib, owner)
    return _with_pin(lib, owner, **{first: getattr(pin, second), second: getattr(pin, first)})


def _leak(lib: Library) -> dict[str, float]:
    return {s.when: s.power for s in _cell(lib).leakage}


def _leak_swapped(lib: Library) -> Library:
    """The states of the lowest and the highest leakage exchanged."""
    leak = _leak(lib)
    low, high = min(leak, key=leak.get), max(leak, key=leak.get)
    swap = {low: leak[high], high: leak[low]}
    return _with_cell(lib, leakage=tuple(Leakage(s.when, swap.get(s.when, s.power)) for s in _cell(lib).leakage))


MUTATIONS = {
    "CLK->Q cell_rise/cell_fall swapped": lambda lib: _swapped(lib, "CLK->Q", "cell_rise", "cell_fall"),
    "CLK->Q transitions swapped": lambda lib: _swapped(lib, "CLK->Q", "rise_transition", "fall_transition"),
    "CLK->Q powers swapped": lambda lib: _swapped(lib, "CLK->Q", "rise_power", "fall_power"),
    "CLK->Q sense positive_unate": lambda lib: _with_arc(lib, "CLK", timing_sense="positive_unate"),
    "CLK->Q on the falling edge": lambda lib: _with_arc(lib, "CLK", timing_type="falling_edge"),
    "RESET_B->Q sense negative_unate": lambda lib: _with_arc(lib, "RESET_B", timing_sense="negative_unate"),
    "RESET_B->Q a preset": lambda lib: _with_arc(lib, "RESET_B", timing_type="preset"),
    "RESET_B->Q rising": lambda lib: _swapped(lib, "RESET_B->Q", "cell_rise", "cell_fall"),
    "ff clocked on the falling edge": lambda lib: _with_cell(lib, ff=dataclasses.replace(DFFR.ff, clocked_on="!CLK")),
    "ff cleared by RESET_B high": lambda lib: _with_cell(lib, ff=dataclasses.replace(DFFR.ff, clear="RESET_B")),
    "CLK not a clock": lambda lib: _with_pin(lib, "CLK", clock=False),
    "D a clock": lambda lib: _with_pin(lib, "D", clock=True),
    "CLK->Q rise_power x2": lambda lib: _with_arc(lib, "CLK", rise_power=_changed(_arc(lib, "CLK").rise_power, 2)),
    "CLK->Q fall_power x2": lambda lib: _with_arc(lib, "CLK", fall_power=_changed(_arc(lib, "CLK").fall_power, 2)),
    "RESET_B->Q fall_power x2": lambda lib: _with_arc(lib, "RESET_B",
                                                      fall_power=_changed(_arc(lib, "RESET_B").fall_power, 2)),
    "CLK rise_power x2": lambda lib: _with_pin(lib, "CLK", rise_power=_changed(_pin(lib, "CLK").rise_power, 2)),
    "D fall_power /2": lambda lib: _with_pin(lib, "D", fall_power=_changed(_pin(lib, "D").fall_power, 0.5)),
    "RESET_B rise_power x2": lambda lib: _with_pin(lib, "RESET_B",
                                                   rise_power=_changed(_pin(lib, "RESET_B").rise_power, 2)),
    **{f"{pin} pin powers swapped": (lambda p: lambda lib: _swapped(lib, p, "rise_power", "fall_power"))(pin)
       for pin in INPUTS},
    **{f"{pin} capacitances swapped": (lambda p: lambda lib: _swapped(lib, p, "rise_capacitance", "fall_capacitance"))(pin)
       for pin in INPUTS},
    **{f"{pin} capacitance = {pick.__name__}": (lambda p, f: lambda lib: _with_pin(
        lib, p, capacitance=f(_pin(lib, p).rise_capacitance, _pin(lib, p).fall_capacitance)))(pin, pick)
       for pin in INPUTS for pick in (min, max)},
    "D rise_capacitance x2": lambda lib: _with_pin(lib, "D", rise_capacitance=2 * _pin(lib, "D").rise_capacitance),
    "leakage x2": lambda lib: _with_cell(lib, leakage=tuple(Leakage(s.when, 2 * s.power) for s in _cell(lib).leakage)),
    "leakage states exchanged": _leak_swapped,
    "leakage state dropped": lambda lib: _with_cell(lib, leakage=_cell(lib).leakage[1:]),
    "cell_leakage_power = min": lambda lib: _with_cell(lib, cell_leakage_power=min(_leak(lib).values())),
    "cell_leakage_power = max": lambda lib: _with_cell(lib, cell_leakage_power=max(_leak(lib).values())),
}


def test_liberty_agrees_with_bench(liberty: Library, measured: Measured) -> None:
    assert bench_mismatches(liberty, measured) == []


def test_reported_point_agrees_with_bench(liberty: Library, bench: tuple[Measured, Measured]) -> None:
    """The figures the datasheet prints (Liberty interpolated at the SDC point) against the bench
    simulated at that very point."""
    assert bench_mismatches(liberty, bench[1]) == []


@pytest.mark.parametrize("mutation", sorted(MUTATIONS))
def test_mutated_liberty_fails(liberty: Library, measured: Measured, mutation: str) -> None:
    assert bench_mismatches(MUTATIONS[mutation](liberty), measured), f"bench accepted: {mutation}"


TIME_TABLES = [("CLK", k) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")] + [
    ("RESET_B", "cell_fall"), ("RESET_B", "fall_transition")]


@pytest.mark.parametrize("related,kind", TIME_TABLES)
@pytest.mark.parametrize("factor,caught", [(1.06, True), (0.94, True), (1.04, False), (0.96, False)])
def test_delays_just_past_and_inside_the_limit(liberty: Library, measured: Measured, related: str, kind: str,
                                               factor: float, caught: bool) -> None:
    value = getattr(_arc(liberty, related), kind).at(measured.slew, measured.load)
    assert abs(value * 0.06) > TIME_ABS_NS, "grid point too fast: 6 % is inside the 2 ps floor"
    mutated = _with_arc(liberty, related, **{kind: _changed(getattr(_arc(liberty, related), kind), factor)})
    problems = bench_mismatches(mutated, measured)
    assert bool([p for p in problems if p.startswith(f"{related}->Q {kind}")]) == caught, problems
    assert len(problems) == caught, problems


def _energy_limit(value: float) -> float:
    return max(ENERGY_REL * abs(value), ENERGY_ABS_PJ)


ENERGY_TABLES = [("arc", "CLK", "rise_power"), ("arc", "CLK", "fall_power"), ("arc", "RESET_B", "fall_power")] + [
    ("pin", pin, kind) for pin in INPUTS for kind in ("rise_power", "fall_power")]


@pytest.mark.parametrize("owner,pin,kind", ENERGY_TABLES)
@pytest.mark.parametrize("past,caught", [(1.3, True), (-1.3, True), (0.7, False), (-0.7, False)])
def test_energies_just_past_and_inside_the_limit(liberty: Library, measured: Measured, owner: str, pin: str,
                                                 kind: str, past: float, caught: bool) -> None:
    """Each energy table moved by 1.3 (caught) or 0.7 (passed) times its limit at the point."""
    if owner == "arc":
        table = getattr(_arc(liberty, pin), kind)
        limit = _energy_limit(table.at(measured.slew, measured.load))
        mutated = _with_arc(liberty, pin, **{kind: _changed(table, shift=past * limit)})
        where = f"{pin}->Q {kind}"
    else:
        table = getattr(_pin(liberty, pin), kind)
        limit = _energy_limit(table.at(measured.slew))
        mutated = _with_pin(liberty, pin, **{kind: _changed(table, shift=past * limit)})
        where = f"{pin} {kind}"
    problems = bench_mismatches(mutated, measured)
    assert bool([p for p in problems if p.startswith(where)]) == caught and len(problems) == caught, problems


@pytest.mark.parametrize("pin", INPUTS)
@pytest.mark.parametrize("kind", ["rise_capacitance", "fall_capacitance", "capacitance"])
@pytest.mark.parametrize("past,caught", [(1.4, True), (-1.4, True), (0.6, False), (-0.6, False)])
def test_capacitances_just_past_and_inside_the_limit(liberty: Library, measured: Measured, pin: str, kind: str,
                                                     past: float, caught: bool) -> None:
    """The capacitance (its rise and fall moved with it) put 1.4 or 0.6 times CAP_REL off the bench's
    mean, or one edge's split from the capacitance 1.4 or 0.6 times CAP_SPLIT off the bench's."""
    shipped_pin = _pin(liberty, pin)
    mean = sum(measured.capacitance[(pin, edge)] for edge in ("rise", "fall")) / 2
    if kind == "capacitance":
        level = mean * (1 + past * CAP_REL)
        changes = {edge: level + getattr(shipped_pin, edge) - shipped_pin.capacitance
                   for edge in ("rise_capacitance", "fall_capacitance")} | {"capacitance": level}
    else:
        split = measured.capacitance[(pin, kind.split("_")[0])] - mean
        changes = {kind: shipped_pin.capacitance + split + past * CAP_SPLIT * mean}
    problems = bench_mismatches(_with_pin(liberty, pin, **changes), measured)
    assert bool([p for p in problems if p.startswith(f"{pin} {kind}")]) == caught and len(problems) == caught, problems


@pytest.mark.parametrize("past,caught", [(1.3, True), (-1.3, True), (0.7, False), (-0.7, False)])
def test_leakage_just_past_and_inside_the_limit(liberty: Library, measured: Measured, past: float,
                                                caught: bool) -> None:
    """One state's leakage put 1.3 or 0.7 times the limit off the bench's (the mean kept as it was)."""
    first = _cell(liberty).leakage[0]
    moved = (Leakage(first.when, measured.leakage[first.when] * (1 + past * LEAK_REL)), *_cell(liberty).leakage[1:])
    problems = bench_mismatches(_with_cell(liberty, leakage=moved), measured)
    assert bool([p for p in problems if p.startswith(f"leakage {first.when}")]) == caught, problems
    assert len(problems) == caught, problems


def test_opensta_reads_the_shipped_flop(tmp_path: Path) -> None:
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {shipped(CORNER)}\n"
                      "foreach c [get_lib_cells */*] { puts \"CELL [get_name $c]\" }\n")
    ran = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    out = ran.stdout + ran.stderr
    assert "warning" not in out.lower() and "error" not in out.lower() and f"CELL {CELL}\n" in out, out


@pytest.mark.parametrize("corner", [c.name for c in SPEC.corners if c.name != CORNER])
def test_other_corners_agree_with_bench(netlist: Path, tmp_path_factory: pytest.TempPathFactory, corner: str) -> None:
    """The shipped Liberty of every other corner against the bench run at that corner; the tt
    Liberty must not pass for it (min for max): the bench finds its CLK->Q off."""
    at_grid, at_sdc = run_bench(tmp_path_factory, f"flop_bench_{corner}", netlist, CELL, corner)
    lib = read_liberty(shipped(corner))
    assert bench_mismatches(lib, at_grid) == [] and bench_mismatches(lib, at_sdc) == []
    problems = bench_mismatches(read_liberty(shipped(CORNER)), at_grid)
    assert [p for p in problems if p.startswith("CLK->Q cell_rise")], problems


def test_kit_flop_through_our_flow_agrees_with_bench(build: Path, tmp_path_factory: pytest.TempPathFactory) -> None:
    """The datasheet's like-for-like column: the kit's dfrtp_1, extracted with R and C and
    characterised at tt by our flow, re-simulated by this bench at the grid point and at the
    reported point."""
    reference = steps.kit_our_flow(build)
    netlist = reference.parent / "run" / KIT_CELL / f"{KIT_CELL}.spice"
    at_grid, at_sdc = run_bench(tmp_path_factory, "kit_flop_bench", netlist, KIT_CELL, CORNER)
    lib = read_liberty(reference)
    assert bench_mismatches(lib, at_grid, KIT_CELL) == [] and bench_mismatches(lib, at_sdc, KIT_CELL) == []
