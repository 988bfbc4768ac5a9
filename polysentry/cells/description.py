"""A logic cell's description (cells/<short>.toml): what its schematic cannot say.

The schematic (schematics/<cell>.spice) holds the devices, their sizes and nets. The description
holds the rest: the one-line summary, the kit equivalent it is compared with, its logic (for the
views), the order of the gate columns (a P-row device over an N-row device), where the diffusion
is broken, which nets may also run on met1, where each pin sits on the spec's pin grid (the
generator takes the nearest point of the grid that no other net's contact crowds), and the
figures it must meet.
load() checks the two against each other and refuses any disagreement by name.
"""
from __future__ import annotations

import tomllib
import dataclasses
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import InputError
from ..spec import ROOT
from .logic import MONITORS, FlipFlop, Logic
from .netlist import Schematic, read_schematic

BREAK = "|"             # a column list entry: the diffusion of both rows ends here
EMPTY = "-"             # a column half: no device in that row
POWER = ("VGND", "VNB", "VPB", "VPWR")


class DescriptionError(InputError):
    """The description is malformed or does not fit its schematic."""


@dataclass(frozen=True)
class Column:
    p: str | None       # schematic instance in the P row, or None
    n: str | None
    break_before: bool  # the diffusion of both rows is broken between this column and the last


@dataclass(frozen=True)
class Targets:
    """Figures the cell must meet; each one missed is a row of UNMET.md with its measured value."""
    sites: int | None = None        # at most this many sites of the spec's row
    kit_ratio: dict[str, float] = field(default_factory=dict)  # datasheet figure -> at most this
    # times the kit equivalent's through our own flow, at the first corner
    cell_ratio: dict[str, dict[str, float]] = field(default_factory=dict)  # another of our cells ->
    # {datasheet figure -> at most this times that cell's}


@dataclass(frozen=True)
class CellDescription:
    short: str                      # dffr_1
    name: str                       # poly_sentry__dffr_1
    summary: str
    kit_equivalent: str
    logic: Logic
    schematic: Schematic
    columns: tuple[Column, ...]
    met1_nets: frozenset[str]       # nets the router may also put on met1 (all run on li1)
    pins: dict[str, tuple[int, int]]  # signal pin -> (column, track) on the spec's pin grid
    targets: Targets
    parts: tuple[str, ...] = ()     # our cells (short names) drawn as they are, left of the columns
    part_devices: frozenset[str] = frozenset()  # the schematic's devices that are the parts'

    def own(self) -> "CellDescription":
        """The columns' share of a cell with parts: its devices less the parts'."""
        devices = {n: d for n, d in self.schematic.devices.items() if n not in self.part_devices}
        return dataclasses.replace(self, schematic=Schematic(self.schematic.cell, self.schematic.ports, devices),
                                   parts=(), part_devices=frozenset())


def _require(path: Path, table: dict, key: str, kind: type, where: str = ""):
    value = table.get(key)
    if not isinstance(value, kind):
        raise DescriptionError(f"{path}: {where}{key} is missing or not a {kind.__name__}")
    return value


def _logic(path: Path, raw: dict) -> Logic:
    inputs = _require(path, raw, "inputs", list, "logic.")
    outputs = _require(path, raw, "outputs", dict, "logic.")
    ff = raw.get("ff")
    monitors = raw.get("monitors", {})
    if ff is None:
        if monitors:
            raise DescriptionError(f"{path}: logic.monitors needs logic.ff: only a flop has monitor outputs")
        return Logic(tuple(inputs), dict(outputs))
    if not isinstance(ff, dict) or not {"clocked_on", "next_state"} <= set(ff) or set(ff) - {"clocked_on", "next_state", "clear"}:
        raise DescriptionError(f"{path}: logic.ff takes clocked_on, next_state and clear")
    if not isinstance(monitors, dict) or not all(v in MONITORS for v in monitors.values()) or set(monitors) & set(outputs):
        raise DescriptionError(f"{path}: logic.monitors maps output pins apart from logic.outputs to one of "
                               f"{', '.join(MONITORS)}")
    return Logic(tuple(inputs), dict(outputs), "seq", FlipFlop(ff["clocked_on"], ff["next_state"], ff.get("clear", "")),
                 dict(monitors))


def _columns(path: Path, entries: list, schematic: Schematic) -> tuple[Column, ...]:
    columns: list[Column] = []
    pending_break = False
    for entry in entries:
        if entry == BREAK:
            if not columns or pending_break:
                raise DescriptionError(f"{path}: a break must stand between two columns")
            pending_break = True
            continue
        halves = entry.split("/") if isinstance(entry, str) else []
        if len(halves) != 2:
            raise DescriptionError(f"{path}: column {entry!r} is not \"P-device/N-device\"")
        p, n = (None if h.strip() == EMPTY else h.strip() for h in halves)
        if p is None and n is None:
            raise DescriptionError(f"{path}: column {entry!r} has no device")
        columns.append(Column(p, n, pending_break))
        pending_break = False
    if pending_break:
        raise DescriptionError(f"{path}: a break must stand between two columns")
    placed = [d for c in columns for d in (c.p, c.n) if d is not None]
    unknown = sorted(set(placed) - set(schematic.devices))
    twice = sorted({d for d in placed if placed.count(d) > 1})
    missing = sorted(set(schematic.devices) - set(placed))
    if unknown or twice or missing:
        raise DescriptionError(f"{path}: columns do not place each device of {schematic.cell} once: "
                               f"unknown {unknown}, twice {twice}, missing {missing}")
    for c in columns:
        for device, polarity in ((c.p, "pfet"), (c.n, "nfet")):
            if device is not None and polarity not in schematic.devices[device].model:
                raise DescriptionError(f"{path}: {device} ({schematic.devices[device].model}) "
                                       f"is not a {polarity}: wrong row")
    return tuple(columns)


def _part_devices(path: Path, short, cell_short: str, cell_name: str, schematic: Schematic,
                  pins: set[str]) -> set[str]:
    """A part's devices: another cell of ours whose devices the cell's schematic holds as the
    part's own does (names, models, nets, sizes), so that its layout serves as it is; every net it
    shares with the rest of the cell is a pin of both (a part is joined to the rest through its
    pins). A cell of ours without a description (the spec's tap) has no devices."""
    if not isinstance(short, str) or short == cell_short:
        raise DescriptionError(f"{path}: layout.parts lists our other cells by short name, not {short!r}")
    if not (ROOT / "cells" / f"{short}.toml").is_file():
        return set()
    name = cell_name.replace(cell_short, short)
    part = load(ROOT / "cells" / f"{short}.toml", short, name, ROOT / "schematics" / f"{name}.spice")
    differ = sorted(n for n, d in part.schematic.devices.items() if schematic.devices.get(n) != d)
    if differ:
        raise DescriptionError(f"{path}: part {short}'s devices {differ} are not in {cell_name}'s schematic as "
                               f"in {short}'s")
    inside = {n for d in part.schematic.devices.values() for n in (d.drain, d.gate, d.source)}
    outside = {n for name_, d in schematic.devices.items() if name_ not in part.schematic.devices
               for n in (d.drain, d.gate, d.source)}
    shared = (inside & outside) - set(POWER)
    if not shared <= pins & set(part.logic.inputs) | pins & set(part.logic.signal_outputs):
        raise DescriptionError(f"{path}: part {short} shares nets {sorted(shared - pins)} with the rest of "
                               f"{cell_name} that are not pins of both")
    return set(part.schematic.devices)


def _ratios(table) -> bool:
    return isinstance(table, dict) and all(isinstance(v, (int, float)) and v > 0 for v in table.values())


def _targets(path: Path, raw: dict) -> Targets:
    targets = raw.get("targets", {})
    sites, ratios, cells = targets.get("sites"), targets.get("kit_ratio", {}), targets.get("cell_ratio", {})
    if (not isinstance(targets, dict) or set(targets) - {"sites", "kit_ratio", "cell_ratio"}
            or not (sites is None or isinstance(sites, int) and sites > 0)
            or not _ratios(ratios) or not isinstance(cells, dict) or not all(_ratios(t) for t in cells.values())):
        raise DescriptionError(f"{path}: targets takes sites (a positive count), kit_ratio (datasheet figure = "
                               "a positive ratio) and cell_ratio (a table of those for each cell of ours compared)")
    return Targets(sites, {name: float(v) for name, v in ratios.items()},
                   {cell: {name: float(v) for name, v in t.items()} for cell, t in cells.items()})


def load(path: Path, short: str, cell_name: str, schematic_path: Path) -> CellDescription:
    try:
        with open(path, "rb") as f:
            raw = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise DescriptionError(f"{path}: {e}") from None
    schematic = read_schematic(schematic_path, cell_name)
    logic = _logic(path, _require(path, raw, "logic", dict))
    signal = set(logic.inputs) | set(logic.signal_outputs)
    if set(schematic.ports) != signal | set(POWER) or len(schematic.ports) != len(signal) + len(POWER):
        raise DescriptionError(f"{path}: logic pins {sorted(signal)} and the supplies are not the ports "
                               f"{list(schematic.ports)} of {schematic_path}")
    layout = _require(path, raw, "layout", dict)
    parts = layout.get("parts", [])
    theirs = {d for p in parts for d in _part_devices(path, p, short, cell_name, schematic,
                                                      set(logic.inputs) | set(logic.signal_outputs))}
    own = Schematic(schematic.cell, schematic.ports, {n: d for n, d in schematic.devices.items() if n not in theirs})
    columns = _columns(path, _require(path, layout, "columns", list, "layout."), own)
    met1 = layout.get("met1", [])
    if not isinstance(met1, list) or set(met1) - schematic.nets:
        raise DescriptionError(f"{path}: layout.met1 names nets the schematic does not have: "
                               f"{sorted(set(met1) - schematic.nets) if isinstance(met1, list) else met1}")
    pins = _require(path, layout, "pins", dict, "layout.")
    if set(pins) != signal:
        raise DescriptionError(f"{path}: layout.pins must place exactly the signal pins {sorted(signal)}")
    for pin, at in pins.items():
        if not (isinstance(at, list) and len(at) == 2 and all(isinstance(v, int) and v >= 0 for v in at)):
            raise DescriptionError(f"{path}: layout.pins.{pin} is not [column, track] on the pin grid")
    return CellDescription(short, cell_name, _require(path, raw, "summary", str),
                           _require(path, raw, "kit_equivalent", str), logic, schematic, columns,
                           frozenset(met1), {p: (at[0], at[1]) for p, at in pins.items()},
                           _targets(path, raw), tuple(parts), frozenset(theirs))
