"""What a cell computes, as the views (Liberty, Verilog) and the functional checks need it."""
from __future__ import annotations

from dataclasses import dataclass, field

KINDS = ("comb", "seq", "tap")


@dataclass(frozen=True)
class FlipFlop:
    """A Liberty ff group: the state (IQ, IQ_N) takes next_state on the rising edge of clocked_on;
    clear (a Liberty function, e.g. "!RESET_B") forces IQ to 0 at once while it is true."""
    clocked_on: str                 # "CLK"
    next_state: str                 # "D"
    clear: str = ""                 # "!RESET_B", or "" for none
    state: tuple[str, str] = ("IQ", "IQ_N")


@dataclass(frozen=True)
class Logic:
    inputs: tuple[str, ...] = ()
    outputs: dict[str, str] = field(default_factory=dict)  # pin -> Liberty function, e.g. {"Y": "!A"}, {"Q": "IQ"}
    kind: str = "comb"   # comb; seq (outputs are functions of ff.state); tap (no logic, no devices Magic extracts)
    ff: FlipFlop | None = None

    def __post_init__(self) -> None:
        if self.kind not in KINDS:
            raise ValueError(f"cell kind {self.kind!r} is not one of {KINDS}")
        if (self.kind == "seq") != (self.ff is not None):
            raise ValueError("a seq cell, and only a seq cell, has a flip-flop (ff)")

    @property
    def has_devices(self) -> bool:
        """Cells Magic extracts devices from: the ones that get LVS, extraction and timing."""
        return self.kind != "tap"

    @property
    def power_pins(self) -> tuple[str, ...]:
        return ("VGND", "VNB", "VPB", "VPWR") if self.has_devices else ("VGND", "VPWR")
