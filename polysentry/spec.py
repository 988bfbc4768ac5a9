"""The library spec (spec/library.toml): row template, corners, STA corners, check blocks,
characterisation grid, SDC, limits."""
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
        found = [c for c in self.corners if c.name == name]
        if not found:
            raise ValueError(f"unknown corner {name!r}; the spec has {[c.name for c in self.corners]}")
        return found[0]

    @property
    def setup_corner(self) -> Corner:
        """The corner whose setup slack the block gate reports: it must be timed with max RC."""
        return self._sta_corner("setup_corner", "max")

    @property
    def hold_corner(self) -> Corner:
        """The corner whose hold slack the block gate reports: it must be timed with min RC."""
        return self._sta_corner("hold_corner", "min")

    def _sta_corner(self, key: str, rc: str) -> Corner:
        corner = self.corner(self.data["sta"][key])
        if corner.rc != rc:
            raise ValueError(f"[sta] {key} {corner.name} is paired with the {corner.rc} RC deck, "
                             f"not {rc}")
        return corner

    @property
    def check_blocks(self) -> list[str]:
        return self.data["signoff"]["blocks"]

    @property
    def kit_neighbours(self) -> tuple[str, str]:
        """The kit cells each logic cell is checked between (left, right)."""
        left, right = self.data["signoff"]["kit_neighbours"]
        return left, right

    @property
    def central_cells(self) -> list[str]:
        """Short names of the cells CI checks first, with the check blocks."""
        return self.data["signoff"]["central_cells"]

    @property
    def tap_distance(self) -> float:
        """um: the checks' rows have a tap at least every twice this, as a block's tapcell."""
        return float(self.data["signoff"]["tap_distance"])

    @property
    def margin(self) -> dict:
        """The margin test of the timing-monitor flops: its D-edge step and MC resolution (ns)."""
        return self.data["signoff"]["margin"]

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

    @property
    def prefix(self) -> str:
        """poly_sentry__: the start of every cell's name and of every structure in our GDS, so
        that none collides with another library's when merged."""
        return f"{self.library}__"

    def around_sdc_point(self) -> "Spec":
        """This spec with each characterisation grid cut to the two points around the SDC's input
        transition and output load: all a figure at the SDC point interpolates from."""
        ch, sdc = self.characterization, self.sdc

        def around(grid: list[float], x: float) -> list[float]:
            k = min(max(sum(g <= x for g in grid) - 1, 0), len(grid) - 2)
            return grid[k:k + 2]

        slew, load = sdc["input_transition"], sdc["output_load"]
        cut = {**ch, "input_slews": around(ch["input_slews"], slew), "loads": around(ch["loads"], load),
               "checks": {**ch["checks"], "slews": around(ch["checks"]["slews"], slew)}}
        return Spec({**self.data, "characterization": cut})

    def cell_name(self, short: str) -> str:
        """inv_1 -> poly_sentry__inv_1."""
        return f"{self.prefix}{short}"


def load(path: Path = SPEC_FILE) -> Spec:
    with open(path, "rb") as f:
        return Spec(tomllib.load(f))
