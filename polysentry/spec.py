"""The library spec (spec/library.toml): row template, corners, characterisation grid, SDC, limits."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC_FILE = ROOT / "spec" / "library.toml"


@dataclass(frozen=True)
class Corner:
    name: str           # tt_025C_1v80, the kit's Liberty naming
    process: str        # tt, ss, ff: section of sky130.lib.spice
    voltage: float
    temperature: float
    rc: str             # nom, min, max: the openrcx rule deck paired with this corner


@dataclass(frozen=True)
class Spec:
    data: dict

    @property
    def library(self) -> str:
        return self.data["library"]["name"]

    @property
    def cells(self) -> list[str]:
        """The library's cells, in the order CI signs them off (central cells first)."""
        return list(self.data["library"]["cells"])

    @property
    def tap(self) -> str:
        """The cell that ties the wells: PnR's tap and filler."""
        return self.data["library"]["tap"]

    @property
    def row(self) -> dict:
        return self.data["row"]

    @property
    def corners(self) -> list[Corner]:
        return [Corner(name, **c) for name, c in self.data["corners"].items()]

    def corner(self, name: str) -> Corner:
        return next(c for c in self.corners if c.name == name)

    @property
    def characterization(self) -> dict:
        return self.data["characterization"]

    @property
    def sdc(self) -> dict:
        return self.data["sdc"]

    @property
    def derates(self) -> dict:
        return self.data["derates"]

    @property
    def limits(self) -> dict:
        return self.data["limits"]

    def cell_name(self, short: str) -> str:
        """inv_1 -> poly_sentry__inv_1."""
        return f"{self.library}__{short}"


def load(path: Path = SPEC_FILE) -> Spec:
    with open(path, "rb") as f:
        return Spec(tomllib.load(f))
