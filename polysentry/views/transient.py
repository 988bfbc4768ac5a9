"""What the combinational and the sequential characterizer share: the cell they are given, the
ngspice deck around it, the .control script of measurements (one `Deck` per ngspice process), the
time step and settling windows, and the plan that turns a cell's decks into its Liberty data.

Every value a deck asks ngspice for is named, and every window's end is checked: the output
must have settled to the rail the cell's logic says, or the run is refused.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Protocol

from polysentry.cells.logic import Logic
from polysentry.signoff.spice import check_ports, model_lines, run_ngspice
from polysentry.spec import Corner, Spec
from polysentry.views.liberty import Cell, supply_voltages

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


def s(x: float) -> str:
    """A number for the deck: 12 digits keep a 0.1 ps ramp distinct in a transient 100 ms long."""
    return f"{x:.12e}"


def pulse_vector(low: float, high: float, start: float, ramp: float, width: float) -> str:
    """PULSE vector for `alter`: low -> high at start, back after `width` at high."""
    return f"[ {s(low)} {s(high)} {s(start)} {s(ramp)} {s(ramp)} {s(width)} {s(4 * (width + ramp))} ]"


def pwl_vector(points: list[tuple[float, float]]) -> str:
    """PWL vector for `alter`: (time, volts) pairs in time order."""
    return "[ " + " ".join(f"{s(t)} {s(v)}" for t, v in points) + " ]"


def ramp_of(slew: float, spec: Spec) -> float:
    """Linear-ramp driver: 0-100 % in s for a 20-80 % slew in ns."""
    lo, hi = spec.characterization["slew_thresholds"]
    return slew * 1e-9 / (hi - lo)


def max_step(ramp: float, load_f: float, floor: float = STEP_FLOOR_S) -> float:
    return min(max(ramp / STEPS_PER_RAMP, floor), floor + STEP_OHMS * load_f)


class Deck:
    """The .control script of one ngspice process; remembers every value it asks ngspice for,
    and where each window's output must have settled."""

    def __init__(self, name: str, corner: Corner, spec: Spec, power_pins: tuple[str, ...]):
        self.name = name                    # its run folder
        self.v = corner.voltage
        ch = spec.characterization
        self.thresholds = (ch["delay_threshold"], *ch["slew_thresholds"])
        self.supplies = {p: v for p, v in supply_voltages(corner).items() if p in power_pins and v != 0.0}
        self.lines: list[str] = []
        self.names: list[str] = []
        self.rails: dict[str, float] = {}     # settled-level measurement -> the rail it must be at

    def add(self, line: str) -> None:
        self.lines.append(line)

    def meas(self, name: str, what: str) -> None:
        self.lines.append(f"meas tran {name} {what}")
        self.names.append(name)

    def cross(self, node: str, fraction: float, edge: str, after: float) -> str:
        return f"v({node}) val={s(fraction * self.v)} td={s(after)} {edge}=1"

    def delay(self, name: str, pin: str, out: str, in_edge: str, out_edge: str, after: float) -> None:
        """Input 50 % -> output 50 %, the first such crossings after `after`."""
        mid = self.thresholds[0]
        self.meas(name, f"trig {self.cross(f'n_{pin.lower()}', mid, in_edge, after)} "
                        f"targ {self.cross(f'n_{out.lower()}', mid, out_edge, after)}")

    def transition(self, name: str, out: str, out_edge: str, after: float) -> None:
        """Output 20 % -> 80 % (80 -> 20 falling)."""
        _, lo, hi = self.thresholds
        first, last = (lo, hi) if out_edge == "rise" else (hi, lo)
        node = f"n_{out.lower()}"
        self.meas(name, f"trig {self.cross(node, first, out_edge, after)} targ {self.cross(node, last, out_edge, after)}")

    def supply_charge(self, tag: str, start: float, stop: float) -> None:
        for supply in self.supplies:
            self.meas(f"{tag}_q{supply.lower()}", f"integ i(v_{supply.lower()}) from={s(start)} to={s(stop)}")

    def pin_charge(self, name: str, pin: str, start: float, stop: float) -> None:
        self.meas(name, f"integ i(v_{pin.lower()}) from={s(start)} to={s(stop)}")

    def settled(self, name: str, out: str, at: float, high: bool) -> None:
        self.meas(name, f"find v(n_{out.lower()}) at={s(at)}")
        self.rails[name] = self.v if high else 0.0

    def edge(self, tag: str, pin: str, out: str, in_edge: str, out_edge: str, start: float, stop: float) -> None:
        """Measurements of one input edge: delay, output transition, supply charge, settled level."""
        self.delay(f"{tag}_d", pin, out, in_edge, out_edge, start)
        self.transition(f"{tag}_t", out, out_edge, start)
        self.supply_charge(tag, start, stop)
        self.settled(f"{tag}_v", out, stop, out_edge == "rise")

    def energy_pj(self, values: dict[str, float], tag: str) -> float:
        """Energy the supplies delivered over the window (a source's current is negative when it delivers)."""
        return -sum(v * values[f"{tag}_q{p.lower()}"] for p, v in self.supplies.items()) * 1e12

    def leakage(self, name: str) -> None:
        """Supply power at the operating point just computed (op), or at the transient's end."""
        power = " + ".join(f"{v:g} * i(v_{p.lower()})" for p, v in self.supplies.items())
        self.lines += [f"let {name} = -({power})", f"print {name}"]
        self.names.append(name)

    def text(self, cell: CellSource, corner: Corner) -> str:
        """The whole deck: the cell and its sources, then this .control script."""
        ports = check_ports(cell.netlist, cell.name, cell.logic)
        source = "pulse(0 0 0 1p 1p 1n 2n)" if cell.logic.kind == "comb" else "pwl(0 0 1n 0)"
        return "\n".join(netlist_lines(cell, corner, ports, source) + [".control", *self.lines, ".endc", ".end", ""])

    def run(self, cell: CellSource, corner: Corner, folder: Path) -> dict[str, float]:
        """One ngspice process in folder: every value the deck asks for."""
        return run_ngspice(self.text(cell, corner), folder, self.names)


class Job(Protocol):
    """What the characterizer runs side by side: one ngspice process (a Deck) or a series of them
    in one folder (a search); run() gives the named values."""
    name: str

    def run(self, cell: CellSource, corner: Corner, folder: Path) -> dict[str, float]: ...


@dataclass
class Plan:
    """A cell at a corner: the ngspice jobs to run and how their values make its Liberty data. The
    decks' windows are checked against their rails; a search judges its own transients."""
    decks: list[Deck]
    assemble: Callable[[dict[str, float]], Cell]
    searches: list[Job] = field(default_factory=list)

    @property
    def jobs(self) -> list[Job]:
        return [*self.decks, *self.searches]


def netlist_lines(cell: CellSource, corner: Corner, ports: list[str], source: str) -> list[str]:
    """Models, the cell, its supplies, an input source of the given form per input, 1 fF per output
    (a flop's monitor outputs too)."""
    supplies = supply_voltages(corner)
    lines = [f"* characterisation of {cell.name} at {corner.name}", model_lines(corner, cell.netlist).rstrip(),
             f'.include "{Path(cell.netlist).resolve()}"',
             ".option reltol=1e-4"]  # delays to 0.1 ps, supply charge to well under 1 %
    lines += [f"v_{p.lower()} n_{p.lower()} 0 {supplies[p]:g}" for p in cell.logic.power_pins]
    lines += [f"v_{p.lower()} n_{p.lower()} 0 {source}" for p in cell.logic.inputs]
    lines.append(f"x_dut {' '.join('n_' + p.lower() for p in ports)} {cell.name}")
    lines += [f"c_{p.lower()} n_{p.lower()} 0 1f" for p in cell.logic.signal_outputs]
    return lines


def check_rails(cell: str, corner: Corner, decks: list[Deck], values: dict[str, float]) -> None:
    """Every window's output at its rail, or an error naming the window."""
    for deck in decks:
        for name, rail in deck.rails.items():
            if abs(values[name] - rail) > SETTLED * corner.voltage:
                raise RuntimeError(f"{cell} {corner.name}: output {values[name]:.4f} V at the end of window {name},"
                                   f" not within {SETTLED:.1%} of {rail} V: the cell does not do what its logic"
                                   " says, or the window is too short (SETTLE_OHMS)")
