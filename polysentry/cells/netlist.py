"""A cell's hand-written SPICE schematic (schematics/<cell>.spice): the only place its devices,
their sizes and their nets are written. Read here for the layout generator; LVS reads the same
file to judge the layout."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import InputError


class SchematicError(InputError):
    """The schematic is not one flat subcircuit of X-instances of kit devices with w and l."""


@dataclass(frozen=True)
class Transistor:
    name: str           # instance name, e.g. XI1N
    model: str          # sky130_fd_pr__nfet_01v8
    drain: str
    gate: str
    source: str
    body: str
    w: float            # um, one finger
    l: float            # um

    @property
    def diffusion_nets(self) -> tuple[str, str]:
        return self.drain, self.source


@dataclass(frozen=True)
class Schematic:
    cell: str
    ports: tuple[str, ...]
    devices: dict[str, Transistor]

    @property
    def nets(self) -> set[str]:
        return {n for d in self.devices.values() for n in (d.drain, d.gate, d.source)}


_PARAM = re.compile(r"^(\w+)=([-+0-9.eE]+)$")


def read_schematic(path: Path, cell: str) -> Schematic:
    """The subcircuit `cell` of a SPICE file: its port order and its transistors (X-instances of
    the kit's device models, drain gate source body, w= and l= in um)."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    lines = [line.split("*", 1)[0].split(";", 1)[0].split() for line in text.splitlines()]
    lines = [words for words in lines if words]
    starts = [i for i, words in enumerate(lines) if words[0].lower() == ".subckt" and words[1:2] == [cell]]
    if len(starts) != 1:
        raise SchematicError(f"{path}: expected one .subckt {cell}, found {len(starts)}")
    ports = tuple(lines[starts[0]][2:])
    devices: dict[str, Transistor] = {}
    for words in lines[starts[0] + 1:]:
        if words[0].lower() == ".ends":
            break
        if not words[0].upper().startswith("X") or len(words) < 6:
            raise SchematicError(f"{path}: {' '.join(words)!r} is not an X-instance of a device")
        name, (drain, gate, source, body), model = words[0], words[1:5], words[5]
        params = {}
        for word in words[6:]:
            match = _PARAM.match(word)
            if not match:
                raise SchematicError(f"{path}: {name}: parameter {word!r} is not name=number")
            params[match.group(1).lower()] = float(match.group(2))
        if "w" not in params or "l" not in params:
            raise SchematicError(f"{path}: {name} needs w= and l= (um)")
        if name in devices:
            raise SchematicError(f"{path}: {name} appears twice")
        devices[name] = Transistor(name, model, drain, gate, source, body, params["w"], params["l"])
    else:
        raise SchematicError(f"{path}: .subckt {cell} has no .ends")
    if not devices:
        raise SchematicError(f"{path}: .subckt {cell} has no devices")
    return Schematic(cell, ports, devices)
