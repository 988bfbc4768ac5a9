"""ngspice plumbing shared by characterisation and sign-off, and the functional checks: every
input vector of a combinational cell, or a flop's vector sequence, simulated on a (extracted)
netlist must settle to what the Verilog model says.

ngspice exits 0 when a .meas fails or an analysis aborts, so results are read from its output
and every expected value must be there.
"""
from __future__ import annotations

import itertools
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Iterable, Sequence, TypeVar

from polysentry.cells.logic import Logic
from polysentry.signoff import models
from polysentry.spec import Corner, Spec
from polysentry.views.liberty import evaluate, function_pins, parse_function, supply_voltages

# One thread per run (only a .spiceinit in the run folder sets it); the combined models need hsa.
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
NGSPICE_TIMEOUT_S = 1800
_VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\b", re.I | re.M)

T = TypeVar("T")
R = TypeVar("R")


class NgspiceError(RuntimeError):
    pass


def pick_corners(spec: Spec, names: Sequence[str] | None) -> list[Corner]:
    """The named corners of the spec (all of them for None), refusing unknown names."""
    known = {c.name: c for c in spec.corners}
    unknown = [n for n in names or () if n not in known]
    if unknown:
        raise ValueError(f"unknown corner(s) {unknown}; the spec has {sorted(known)}")
    return [known[n] for n in names] if names else list(known.values())


def model_lines(corner: Corner, netlist: Path) -> str:
    """The corner's models, trimmed to the devices `netlist` instantiates, and its temperature."""
    library = models.trimmed_library(corner.process, models.instantiated_devices(netlist))
    return f'.include "{library}"\n.temp {corner.temperature:g}\n'


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """Port order of `.subckt cell ...` in a SPICE netlist (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    raise ValueError(f"{netlist}: no .subckt {cell}")


def check_ports(netlist: Path, cell: str, logic: Logic) -> list[str]:
    """The subckt's ports, after checking they are exactly the cell's pins."""
    ports = subckt_ports(netlist, cell)
    expected = set(logic.inputs) | set(logic.signal_outputs) | set(logic.power_pins)
    if set(ports) != expected or len(ports) != len(expected):
        raise ValueError(f"{netlist}: .subckt {cell} ports {ports}, expected {sorted(expected)}")
    return ports


def run_ngspice(deck: str, folder: Path, names: Iterable[str], optional: Iterable[str] = ()) -> dict[str, float]:
    """Run one ngspice batch job in its own folder; return the named values it printed, and those
    of `optional` it printed (a .meas whose failure is itself the answer).

    Raises NgspiceError naming every expected value that is missing (failed .meas, aborted run).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.spice").write_text(deck)
    log = folder / "ngspice.log"
    with open(log, "w") as out:
        subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                       stdin=subprocess.DEVNULL, timeout=NGSPICE_TIMEOUT_S, check=False)
    printed = {m.group(1).lower(): float(m.group(2)) for m in _VALUE.finditer(log.read_text())}
    wanted = list(names)
    missing = [n for n in wanted if n not in printed]
    if missing:
        failures = [line for line in log.read_text().splitlines() if re.search(r"error|failed|abort", line, re.I)]
        raise NgspiceError(f"{log}: {len(missing)} of {len(wanted)} values missing (first: {missing[:5]});"
                           f" ngspice said: {failures[:5]}")
    return {n: printed[n] for n in (*wanted, *optional) if n in printed}


def cores() -> int:
    """The cores this process may use (its CPU affinity, as `taskset` sets it)."""
    return len(os.sched_getaffinity(0))


def run_parallel(work: Callable[[T], R], items: Sequence[T], jobs: int) -> list[R]:
    """Map `work` over items with at most `jobs` at a time (each is one single-thread ngspice)."""
    if jobs < 1:
        raise ValueError(f"jobs must be at least 1, got {jobs}")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(work, items))


# --- functional check -----------------------------------------------------------------------

VECTOR_HOLD_NS = 5.0        # each input vector is held this long; the output is read at its end
EDGE_NS = 0.05
LOGIC_LEVELS = (0.1, 0.9)   # settled means below 10 % or above 90 % of the supply


def logic_value(volts: float, supply: float) -> str:
    """"0" or "1" once settled near a rail, "x" in between."""
    low, high = (x * supply for x in LOGIC_LEVELS)
    return "1" if volts > high else "0" if volts < low else "x"


@dataclass(frozen=True)
class Mismatch:
    corner: str
    inputs: dict[str, int]
    output: str
    expected: str           # what the Verilog model gives: "0", "1" or "x"
    volts: float            # settled output in the simulation
    step: str = ""          # in a sequence: its number and what it checks

    def __str__(self) -> str:
        vec = " ".join(f"{k}={v}" for k, v in self.inputs.items())
        where = f"{self.step}: " if self.step else ""
        return (f"{self.corner}: {where}{vec}: {self.output} is {self.volts:.3f} V, Verilog model says "
                f"{self.expected}")


@dataclass(frozen=True)
class FunctionalResult:
    cell: str
    corners: tuple[str, ...]
    vectors: int
    mismatches: tuple[Mismatch, ...]

    @property
    def ok(self) -> bool:
        return not self.mismatches


def input_vectors(logic: Logic) -> list[dict[str, int]]:
    """Every input vector in binary order, then the first again so it is also reached by a switch."""
    vectors = [dict(zip(logic.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(logic.inputs))]
    return vectors + vectors[:1]


def verilog_outputs(cell: str, logic: Logic, verilog: Path, vectors: list[dict[str, int]],
                    folder: Path) -> list[dict[str, str]]:
    """Outputs of the Verilog model for each vector, simulated with iverilog (power pins tied)."""
    folder.mkdir(parents=True, exist_ok=True)
    supplies = {"VPWR": "1'b1", "VPB": "1'b1", "VGND": "1'b0", "VNB": "1'b0"}
    conns = [f".{p}({p.lower()}_i)" for p in logic.inputs] + [f".{p}({p.lower()}_o)" for p in logic.outputs]
    conns += [f".{p}({supplies[p]})" for p in logic.power_pins]
    steps = []
    for n, vec in enumerate(vectors):
        steps += [f"    {' '.join(f'{p.lower()}_i = {v};' for p, v in vec.items())}",
                  f"    #{VECTOR_HOLD_NS:g};",
                  f'    $display("VEC {n} {" ".join("%b" for _ in logic.outputs)}", '
                  f'{", ".join(p.lower() + "_o" for p in logic.outputs)});']
    bench = "\n".join([
        "`timescale 1ns / 1ps",
        "module functional_bench;",
        *(f"  reg {p.lower()}_i;" for p in logic.inputs),
        *(f"  wire {p.lower()}_o;" for p in logic.outputs),
        f"  {cell} dut ({', '.join(conns)});",
        "  initial begin",
        *steps,
        "    $finish;",
        "  end",
        "endmodule", ""])
    (folder / "bench.v").write_text(bench)
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-DUSE_POWER_PINS", "-o", "bench.vvp",
                               str(Path(verilog).resolve()), "bench.v"],
                              cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if compiled.returncode != 0 or not (folder / "bench.vvp").exists():
        raise RuntimeError(f"iverilog failed on {verilog}: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    rows = {}
    for line in ran.stdout.splitlines():
        words = line.split()
        if len(words) == 2 + len(logic.outputs) and words[0] == "VEC":
            rows[int(words[1])] = dict(zip(logic.outputs, (w.lower() for w in words[2:])))
    if sorted(rows) != list(range(len(vectors))):
        raise RuntimeError(f"vvp printed {len(rows)} of {len(vectors)} vectors: {ran.stdout[-500:]} {ran.stderr[-500:]}")
    return [rows[n] for n in range(len(vectors))]


def _functional_deck(cell: str, logic: Logic, netlist: Path, ports: list[str], corner: Corner,
                     vectors: list[dict[str, int]], load_pf: float) -> tuple[str, list[str]]:
    v = corner.voltage
    supplies = supply_voltages(corner)
    lines = [f"* functional check of {cell} at {corner.name}", model_lines(corner, netlist).rstrip(),
             f'.include "{Path(netlist).resolve()}"']
    lines += [f"v_{p.lower()} n_{p.lower()} 0 {supplies[p]:g}" for p in logic.power_pins]
    for pin in logic.inputs:
        points = []
        for n, vec in enumerate(vectors):   # hold each vector, switch with a short ramp at the slot start
            level = vec[pin] * v
            start = n * VECTOR_HOLD_NS
            points += [f"{start + (EDGE_NS if n else 0):g}n {level:g}", f"{start + VECTOR_HOLD_NS:g}n {level:g}"]
        lines.append(f"v_{pin.lower()} n_{pin.lower()} 0 pwl({' '.join(points)})")
    lines.append(f"x_dut {' '.join('n_' + p.lower() for p in ports)} {cell}")
    lines += [f"c_{p.lower()} n_{p.lower()} 0 {load_pf:g}p" for p in logic.outputs]
    names, meas = [], []
    for n in range(len(vectors)):
        for out in logic.outputs:
            name = f"v{n}_{out.lower()}"
            names.append(name)
            meas.append(f"meas tran {name} find v(n_{out.lower()}) at={(n + 1) * VECTOR_HOLD_NS - 0.01:g}n")
    stop = len(vectors) * VECTOR_HOLD_NS
    lines += [".control", f"tran 1p {stop:g}n 0 10p", *meas, ".endc", ".end", ""]
    return "\n".join(lines), names


def check_function(cell: str, logic: Logic, netlist: Path, verilog: Path, spec: Spec, run_dir: Path,
                   corners: Sequence[str] | None = None, jobs: int = 2) -> FunctionalResult:
    """Simulate every input vector on `netlist` at each corner (default: all of the spec's) and
    compare the settled outputs with the Verilog model's."""
    if logic.kind != "comb":
        raise ValueError(f"{cell}: functional check needs a combinational cell, not {logic.kind}")
    return compare_with_model(cell, logic, netlist, verilog, spec, run_dir, corners, jobs,
                              input_vectors(logic))


def compare_with_model(cell: str, logic: Logic, netlist: Path, verilog: Path, spec: Spec,
                       run_dir: Path, corners: Sequence[str] | None, jobs: int,
                       vectors: list[dict[str, int]], notes: Sequence[str] = ()) -> FunctionalResult:
    """Apply the vectors one after another, each held VECTOR_HOLD_NS, to `netlist` at each corner
    and to the Verilog model; every output read at the end of every vector must agree."""
    ports = check_ports(netlist, cell, logic)
    chosen = pick_corners(spec, corners)
    run_dir = Path(run_dir)
    expected = verilog_outputs(cell, logic, verilog, vectors, run_dir / f"{cell}_verilog")

    def simulate(corner: Corner) -> list[Mismatch]:
        deck, names = _functional_deck(cell, logic, netlist, ports, corner, vectors, spec.sdc["output_load"])
        volts = run_ngspice(deck, run_dir / f"{cell}_{corner.name}_function", names)
        found = []
        for n, vec in enumerate(vectors):
            for out in logic.outputs:
                v = volts[f"v{n}_{out.lower()}"]
                simulated = logic_value(v, corner.voltage)
                if simulated != expected[n][out] or simulated == "x":
                    step = f"step {n} ({notes[n]})" if notes else ""
                    found.append(Mismatch(corner.name, vec, out, expected[n][out], v, step))
        return found

    per_corner = run_parallel(simulate, chosen, jobs)
    return FunctionalResult(cell, tuple(c.name for c in chosen), len(vectors),
                            tuple(m for found in per_corner for m in found))


# --- sequential check -----------------------------------------------------------------------

# A flop's vector sequence: (clock, data, clear asserted, what the step checks). Each step changes
# one input and holds it VECTOR_HOLD_NS, far from any setup or hold window; the output is compared
# with the Verilog model's at the end of every step. A flop that captured on the falling edge
# fails at the steps marked "falling edge".
FLOP_SEQUENCE = (
    (0, 0, 1, "clear asserted, clock low"),
    (1, 0, 1, "clock rises during clear"),
    (0, 0, 1, "clock falls during clear"),
    (0, 1, 1, "D rises during clear"),
    (1, 1, 1, "clock rises with D = 1 during clear: clear wins"),
    (0, 1, 1, "clock falls during clear"),
    (0, 1, 0, "clear released, clock low"),
    (1, 1, 0, "rising edge captures 1"),
    (1, 0, 0, "D falls while the clock is high: no change"),
    (0, 0, 0, "falling edge with D = 0: no change"),
    (1, 0, 0, "rising edge captures 0"),
    (1, 1, 0, "D rises while the clock is high: no change"),
    (0, 1, 0, "falling edge with D = 1: no change"),
    (0, 0, 0, "D falls while the clock is low: no change"),
    (0, 1, 0, "D rises while the clock is low: no change"),
    (1, 1, 0, "rising edge captures 1"),
    (1, 1, 1, "clear asserted while the clock is high"),
    (1, 1, 0, "clear released while the clock is high: no change"),
    (0, 1, 0, "falling edge: no change"),
    (1, 1, 0, "rising edge captures 1"),
    (0, 1, 0, "falling edge: no change"),
    (0, 1, 1, "clear asserted while the clock is low"),
    (0, 1, 0, "clear released while the clock is low: no change"),
    (1, 1, 0, "rising edge captures 1"),
    (1, 0, 0, "D falls while the clock is high: no change"),
    (0, 0, 0, "falling edge with D = 0: no change"),
    (1, 0, 0, "rising edge captures 0"),
)


def flop_pins(logic: Logic) -> tuple[str, str, str, int]:
    """(clock, data, clear, the level that asserts clear) of a flop whose inputs are exactly its
    ff group's clocked_on and next_state pins and the one pin of its clear function."""
    if logic.ff is None:
        raise ValueError(f"the sequential check needs a flop, not a {logic.kind} cell")
    ff = logic.ff
    clock, data, clear = (parse_function(f) for f in (ff.clocked_on, ff.next_state, ff.clear or "0"))
    clear_pins = sorted(function_pins(clear))
    if (clock[0], data[0], len(clear_pins)) != ("pin", "pin", 1) or \
            sorted([clock[1], data[1], *clear_pins]) != sorted(logic.inputs):
        raise ValueError(f"the sequential check needs a flop whose inputs {logic.inputs} are a clock "
                         f"pin, a data pin and a clear of one pin, not clocked_on {ff.clocked_on!r}, "
                         f"next_state {ff.next_state!r}, clear {ff.clear!r}")
    asserted = next(level for level in (0, 1) if evaluate(clear, {clear_pins[0]: bool(level)}))
    return clock[1], data[1], clear_pins[0], asserted


def flop_vectors(logic: Logic) -> tuple[list[dict[str, int]], list[str]]:
    """FLOP_SEQUENCE on the cell's own pins, and what each step checks."""
    clock, data, clear, asserted = flop_pins(logic)
    vectors = [{clock: c, data: d, clear: asserted if r else 1 - asserted} for c, d, r, _ in FLOP_SEQUENCE]
    return vectors, [what for *_, what in FLOP_SEQUENCE]


def check_sequence(cell: str, logic: Logic, netlist: Path, verilog: Path, spec: Spec, run_dir: Path,
                   corners: Sequence[str] | None = None, jobs: int = 2) -> FunctionalResult:
    """Run FLOP_SEQUENCE on `netlist` at each corner (default: all of the spec's) and on the
    Verilog model: the outputs must agree at the end of every step."""
    vectors, notes = flop_vectors(logic)
    return compare_with_model(cell, logic, netlist, verilog, spec, run_dir, corners, jobs, vectors, notes)
