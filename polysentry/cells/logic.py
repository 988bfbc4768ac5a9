"""What a cell computes, as the views (Liberty, Verilog) and the functional checks need it."""
from __future__ import annotations

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Logic:
    inputs: tuple[str, ...] = ()
    outputs: dict[str, str] = field(default_factory=dict)  # pin -> Liberty function, e.g. {"Y": "!A"}
    kind: str = "comb"   # comb, or tap (well tap: no logic, no devices Magic extracts)

    @property
    def power_pins(self) -> tuple[str, ...]:
        return ("VGND", "VNB", "VPB", "VPWR") if self.kind == "comb" else ("VGND", "VPWR")
