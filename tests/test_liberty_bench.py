"""Independent bench: re-simulate poly_sentry__inv_1 with a hand-written deck (tests/cases/
bench_inv_1.spice) and check each kind of Liberty entry the characterizer writes.

Written apart from the characterizer: it does not import polysentry.views.characterize (the
Liberty under test comes from running it as a program), drives the cell with PWL sources, and
computes every figure in Python from the waveforms ngspice writes. Two ngspice start-ups in all.
"""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass
from pathlib import Path

import pytest
from benchlib import crossing, integral, near, once, ports, run_deck, waveforms

from polysentry import spec as spec_module
from polysentry.signoff import models, steps
from polysentry.views.liberty import Arc, InputPin, Leakage, Library, read_liberty, write_liberty

ROOT = Path(__file__).resolve().parent.parent
CELL = "poly_sentry__inv_1"
DECK = ROOT / "tests" / "cases" / "bench_inv_1.spice"
CORNER = "tt_025C_1v80"       # the mutation tests' corner; every corner is compared too
GRID_POINT = (2, 3)          # (slew, load) indices of the re-simulated arc point
BENCH_STEP_NS = 0.0005
T_UP_NS, T_DOWN_NS, STOP_NS = 0.1, 5.0, 10.0

# How close the Liberty must be to the bench: delay and transition as the brief sets it; the
# others tight enough to catch a factor of 2, rise/fall swapped (the inverter's rise and fall
# pin capacitances differ by about 7 %), and min or max written for a mean.
TIME_REL, TIME_ABS_NS = 0.05, 0.002
CAP_REL = 0.02
ENERGY_REL, ENERGY_ABS_PJ = 0.03, 1e-4
LEAK_REL = 0.05

SPEC = spec_module.load()


@pytest.fixture(scope="session")
def netlist(build: Path) -> Path:
    """Magic's extraction of the inverter with R and C: what the characterizer simulated too."""
    return steps.extracted(build) / f"{CELL}.pex.spice"


@pytest.fixture(scope="session")
def liberty() -> Library:
    """The Liberty the library ships (library/lib), at tt."""
    return read_liberty(steps.LIBRARY / "lib" / f"{SPEC.library}__{CORNER}.lib")


# --- the bench ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Measured:
    slew: float                  # ns, the grid point
    load: float                  # pF
    output_falls_on_rise: bool   # the output's response to a rising input
    cell_rise: float             # ns
    cell_fall: float
    rise_transition: float
    fall_transition: float
    rise_energy: float           # pJ, internal (supply energy less 1/2 C V^2)
    fall_energy: float
    rise_capacitance: float      # pF
    fall_capacitance: float
    leakage_low: float           # nW, A = 0
    leakage_high: float          # nW, A = 1


def _connect(ports: list[str], copy: str, a_node: str) -> str:
    nets = {"A": a_node, "Y": f"y_{copy}", "VPWR": f"dd_{copy}", "VPB": f"dd_{copy}", "VGND": "0", "VNB": "0"}
    assert sorted(ports) == sorted(nets), f"unexpected ports {ports}"
    return " ".join(nets[p] for p in ports)


def _bench_conditions(corner: str = CORNER) -> tuple[float, float, float, float, float]:
    """vdd, grid-point slew (ns) and load (pF), and the ramps (ns) of the arc and pin-cap copies."""
    ch, sdc = SPEC.characterization, SPEC.sdc
    lo, hi = ch["slew_thresholds"]
    slew, load = ch["input_slews"][GRID_POINT[0]], ch["loads"][GRID_POINT[1]]
    return SPEC.corner(corner).voltage, slew, load, slew / (hi - lo), sdc["input_transition"] / (hi - lo)


def simulate_bench(folder: Path, netlist: Path, cell: str, corner_name: str = CORNER) -> None:
    """Fill in the hand-written deck and run it; the waveforms land in folder/bench.dat."""
    corner = SPEC.corner(corner_name)
    vdd, _, load, arc_ramp, cap_ramp = _bench_conditions(corner_name)
    cell_ports = ports(netlist, cell)
    fields = {
        "models": models.trimmed_library(corner.process, models.instantiated_devices(netlist)),
        "temperature": corner.temperature, "netlist": netlist.resolve(),
        "cell": cell, "vdd": vdd, "t_up": f"{T_UP_NS}n", "t_down": f"{T_DOWN_NS}n",
        "arc_up_end": f"{T_UP_NS + arc_ramp}n", "arc_down_end": f"{T_DOWN_NS + arc_ramp}n",
        "cap_up_end": f"{T_UP_NS + cap_ramp}n", "cap_down_end": f"{T_DOWN_NS + cap_ramp}n",
        "arc_load": f"{load}p", "cap_load": f"{SPEC.sdc['output_load']}p",
        "arc_ports": _connect(cell_ports, "arc", "a_arc"), "cap_ports": _connect(cell_ports, "cap", "a_cap"),
        "lo_ports": _connect(cell_ports, "lo", "0"), "hi_ports": _connect(cell_ports, "hi", "a_hi"),
        "step": f"{BENCH_STEP_NS}n", "stop": f"{STOP_NS}n"}
    run_deck(folder, DECK, fields, timeout_s=600)


def measure(folder: Path, corner: str = CORNER) -> tuple[Measured, Measured]:
    """Every figure of the bench, computed from its waveforms: at the grid point (copy x_arc) and
    at the SDC point the datasheet reports (copy x_cap, which also gives the pin capacitance)."""
    vdd, slew, load, _, cap_ramp = _bench_conditions(corner)
    lo, hi = SPEC.characterization["slew_thresholds"]
    mid = SPEC.characterization["delay_threshold"] * vdd
    col = waveforms(folder)
    t = [x * 1e9 for x in col["time"]]                      # ns
    assert t[-1] >= STOP_NS * 0.999, f"transient stopped at {t[-1]} ns"
    i_pin = [i * 1e3 for i in col["i(v_a_cap)"]]            # mA; over ns gives pC
    q_rise = -integral(t, i_pin, T_UP_NS, T_UP_NS + cap_ramp)
    q_fall = integral(t, i_pin, T_DOWN_NS, T_DOWN_NS + cap_ramp)
    static = dict(rise_capacitance=q_rise / vdd, fall_capacitance=q_fall / vdd,
                  leakage_low=-vdd * col["i(v_dd_lo)"][-1] * 1e9, leakage_high=-vdd * col["i(v_dd_hi)"][-1] * 1e9)

    def copy(name: str, slew: float, load: float) -> Measured:
        a, y = col[f"v(a_{name})"], col[f"v(y_{name})"]
        falls = y[max(k for k, x in enumerate(t) if x < T_DOWN_NS)] < mid   # output after the input rose

        def edge(output_rises: bool, after: float) -> tuple[float, float]:
            """Output 50 % time and 20-80 % transition of the output edge after `after`."""
            first, last = (lo, hi) if output_rises else (hi, lo)
            return (crossing(t, y, mid, output_rises, after),
                    crossing(t, y, last * vdd, output_rises, after) - crossing(t, y, first * vdd, output_rises, after))

        (y1, tr1), (y2, tr2) = edge(not falls, T_UP_NS), edge(falls, T_DOWN_NS)
        d1, d2 = y1 - crossing(t, a, mid, True, T_UP_NS), y2 - crossing(t, a, mid, False, T_DOWN_NS)
        supply = [-vdd * i * 1e3 for i in col[f"i(v_dd_{name})"]]   # mW; over ns gives pJ
        half_cv2 = 0.5 * load * vdd * vdd                             # pF V^2 = pJ
        e1 = integral(t, supply, T_UP_NS, T_DOWN_NS) - half_cv2
        e2 = integral(t, supply, T_DOWN_NS, STOP_NS) - half_cv2
        rise, fall = (1, 0) if falls else (0, 1)                      # which edge made the output rise
        return Measured(slew, load, falls, (d1, d2)[rise], (d1, d2)[fall], (tr1, tr2)[rise], (tr1, tr2)[fall],
                        (e1, e2)[rise], (e1, e2)[fall], **static)

    sdc = SPEC.sdc
    return copy("arc", slew, load), copy("cap", sdc["input_transition"], sdc["output_load"])


@pytest.fixture(scope="session")
def bench(tmp_path_factory: pytest.TempPathFactory, netlist: Path) -> tuple[Measured, Measured]:
    return measure(once(tmp_path_factory, "bench_run", lambda folder: simulate_bench(folder, netlist, CELL)))


@pytest.fixture(scope="session")
def measured(bench: tuple[Measured, Measured]) -> Measured:
    """The grid point the mutation tests use."""
    return bench[0]


# --- the comparison -------------------------------------------------------------------------

def bench_mismatches(lib: Library, m: Measured, name: str = CELL) -> list[str]:
    """What in the Liberty's inverter disagrees with the bench."""
    cell = lib.cell(name)
    found = []

    def check(name: str, liberty_value: float, bench_value: float, rel: float, floor: float = 0.0) -> None:
        if not near(liberty_value, bench_value, rel, floor):
            found.append(f"{name}: Liberty {liberty_value:.6g}, bench {bench_value:.6g}")

    [out] = cell.outputs
    [arc] = out.arcs
    sense = "negative_unate" if m.output_falls_on_rise else "positive_unate"
    if arc.related_pin != "A" or arc.timing_sense != sense:
        found.append(f"arc {arc.related_pin}->{out.name} {arc.timing_sense}: bench says A->Y {sense}")
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        check(kind, getattr(arc, kind).at(m.slew, m.load), getattr(m, kind), TIME_REL, TIME_ABS_NS)
    check("rise_power", arc.rise_power.at(m.slew, m.load), m.rise_energy, ENERGY_REL, ENERGY_ABS_PJ)
    check("fall_power", arc.fall_power.at(m.slew, m.load), m.fall_energy, ENERGY_REL, ENERGY_ABS_PJ)
    [pin] = cell.inputs
    check("rise_capacitance", pin.rise_capacitance, m.rise_capacitance, CAP_REL)
    check("fall_capacitance", pin.fall_capacitance, m.fall_capacitance, CAP_REL)
    check("capacitance", pin.capacitance, (m.rise_capacitance + m.fall_capacitance) / 2, CAP_REL)
    leak = {s.when: s.power for s in cell.leakage}
    if set(leak) != {"A", "!A"}:
        found.append(f"leakage states {sorted(leak)}, expected A and !A")
    else:
        check("leakage !A", leak["!A"], m.leakage_low, LEAK_REL)
        check("leakage A", leak["A"], m.leakage_high, LEAK_REL)
    check("cell_leakage_power", cell.cell_leakage_power or 0.0, (m.leakage_low + m.leakage_high) / 2, LEAK_REL)
    return found


# --- mutations of the Liberty the bench must catch ------------------------------------------

def _with_cell(lib: Library, **changes) -> Library:
    cell = dataclasses.replace(lib.cell(CELL), **changes)
    return dataclasses.replace(lib, cells=tuple(cell if c.name == CELL else c for c in lib.cells))


def _with_arc(lib: Library, **changes) -> Library:
    [out] = lib.cell(CELL).outputs
    arc = dataclasses.replace(out.arcs[0], **changes)
    return _with_cell(lib, outputs=(dataclasses.replace(out, arcs=(arc,)),))


def _arc(lib: Library) -> Arc:
    return lib.cell(CELL).outputs[0].arcs[0]


def _scaled(lib: Library, kind: str, factor: float) -> Library:
    table = getattr(_arc(lib), kind)
    values = tuple(tuple(v * factor for v in row) for row in table.values)
    return _with_arc(lib, **{kind: dataclasses.replace(table, values=values)})


def _pin(lib: Library) -> InputPin:
    return lib.cell(CELL).inputs[0]


def _with_pin(lib: Library, **changes) -> Library:
    return _with_cell(lib, inputs=(dataclasses.replace(_pin(lib), **changes),))


def _leak(lib: Library) -> dict[str, float]:
    return {s.when: s.power for s in lib.cell(CELL).leakage}


MUTATIONS = {
    "cell_rise/cell_fall swapped": lambda lib: _with_arc(lib, cell_rise=_arc(lib).cell_fall, cell_fall=_arc(lib).cell_rise),
    "transitions swapped": lambda lib: _with_arc(lib, rise_transition=_arc(lib).fall_transition,
                                                 fall_transition=_arc(lib).rise_transition),
    "internal powers swapped": lambda lib: _with_arc(lib, rise_power=_arc(lib).fall_power, fall_power=_arc(lib).rise_power),
    "sense positive_unate": lambda lib: _with_arc(lib, timing_sense="positive_unate"),
    "rise_power x2": lambda lib: _scaled(lib, "rise_power", 2.0),
    "fall_power x2": lambda lib: _scaled(lib, "fall_power", 2.0),
    "pin capacitances swapped": lambda lib: _with_pin(lib, rise_capacitance=_pin(lib).fall_capacitance,
                                                      fall_capacitance=_pin(lib).rise_capacitance),
    "rise_capacitance x2": lambda lib: _with_pin(lib, rise_capacitance=2 * _pin(lib).rise_capacitance),
    "fall_capacitance /2": lambda lib: _with_pin(lib, fall_capacitance=_pin(lib).fall_capacitance / 2),
    "capacitance = min": lambda lib: _with_pin(lib, capacitance=min(_pin(lib).rise_capacitance, _pin(lib).fall_capacitance)),
    "capacitance = max": lambda lib: _with_pin(lib, capacitance=max(_pin(lib).rise_capacitance, _pin(lib).fall_capacitance)),
    "leakage x2": lambda lib: _with_cell(lib, leakage=tuple(Leakage(s.when, 2 * s.power) for s in lib.cell(CELL).leakage)),
    "leakage states swapped": lambda lib: _with_cell(lib, leakage=(Leakage("A", _leak(lib)["!A"]), Leakage("!A", _leak(lib)["A"]))),
    "cell_leakage_power = min": lambda lib: _with_cell(lib, cell_leakage_power=min(_leak(lib).values())),
    "cell_leakage_power = max": lambda lib: _with_cell(lib, cell_leakage_power=max(_leak(lib).values())),
}


def test_liberty_agrees_with_bench(liberty: Library, measured: Measured) -> None:
    assert bench_mismatches(liberty, measured) == []


@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
@pytest.mark.parametrize("factor", [1.06, 0.94])
def test_arc_6_percent_off_fails(liberty: Library, measured: Measured, kind: str, factor: float) -> None:
    value = getattr(_arc(liberty), kind).at(measured.slew, measured.load)
    assert abs(value * 0.06) > TIME_ABS_NS, "grid point too fast: 6 % is inside the 2 ps floor"
    problems = bench_mismatches(_scaled(liberty, kind, factor), measured)
    assert [p for p in problems if p.startswith(kind)], problems


@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
@pytest.mark.parametrize("factor", [1.04, 0.96])
def test_arc_4_percent_off_passes(liberty: Library, measured: Measured, kind: str, factor: float) -> None:
    assert bench_mismatches(_scaled(liberty, kind, factor), measured) == []


def test_liberty_file_with_halved_delay_fails(liberty: Library, measured: Measured, tmp_path: Path) -> None:
    corner = SPEC.corner(CORNER)
    halved = write_liberty(tmp_path / "halved.lib", SPEC, corner, _scaled(liberty, "cell_fall", 0.5).cells)
    problems = bench_mismatches(read_liberty(halved), measured)
    assert [p for p in problems if p.startswith("cell_fall")], problems


@pytest.mark.parametrize("mutation", sorted(MUTATIONS))
def test_mutated_liberty_fails(liberty: Library, measured: Measured, mutation: str) -> None:
    assert bench_mismatches(MUTATIONS[mutation](liberty), measured), f"bench accepted: {mutation}"


def test_reported_point_agrees_with_bench(liberty: Library, bench: tuple[Measured, Measured]) -> None:
    """The figures the datasheet prints (Liberty interpolated at the SDC point) against the bench
    simulated at that very point."""
    assert bench_mismatches(liberty, bench[1]) == []


def test_kit_cell_through_our_flow_agrees_with_bench(build: Path, tmp_path_factory: pytest.TempPathFactory) -> None:
    """The datasheet's like-for-like column: the kit's inverter, extracted and characterised by our
    flow, re-simulated by this bench at the grid point and at the reported point."""
    reference = steps.kit_our_flow(build)
    kit_cell = steps.CELLS["inv_1"].kit_equivalent
    netlist = reference.parent / "run" / kit_cell / f"{kit_cell}.spice"
    at_grid, at_sdc = measure(once(tmp_path_factory, "bench_kit_run",
                                    lambda folder: simulate_bench(folder, netlist, kit_cell)))
    lib = read_liberty(reference)
    assert bench_mismatches(lib, at_grid, kit_cell) == [] and bench_mismatches(lib, at_sdc, kit_cell) == []


@pytest.mark.parametrize("corner", [c.name for c in SPEC.corners if c.name != CORNER])
def test_other_corners_agree_with_bench(netlist: Path, tmp_path_factory: pytest.TempPathFactory, corner: str) -> None:
    """The shipped Liberty of every other corner (ss) against the bench run at that corner."""
    lib = read_liberty(steps.LIBRARY / "lib" / f"{SPEC.library}__{corner}.lib")
    at_grid, at_sdc = measure(once(tmp_path_factory, f"bench_run_{corner}",
                                    lambda folder: simulate_bench(folder, netlist, CELL, corner)), corner)
    assert bench_mismatches(lib, at_grid) == [] and bench_mismatches(lib, at_sdc) == []
    # min for max: the tt Liberty must not pass for this corner's
    assert bench_mismatches(read_liberty(steps.LIBRARY / "lib" / f"{SPEC.library}__{CORNER}.lib"), at_grid)
