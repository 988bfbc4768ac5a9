"""What a cell computes, as the views (Liberty, Verilog) and the functional checks need it."""
from __future__ import annotations

from dataclasses import dataclass, field

KINDS = ("comb", "seq", "tap")
# A monitor output of a flop: not a function of its state but a comparison of the flop's sample
# with a second one, valid while the clock is low (from its fall to its next rise), 0 while it is
# high and while the flop is cleared.
#   shadow  a latch beside the flop, transparent while the clock is high, holds the data over the
#           low phase: the output is 1 when the data changed after the flop sampled it and before
#           the clock fell (the detection window)
#   canary  a second flop samples the data late by a delay: the output is 1 when the data arrived
#           within that delay of the flop's setup edge (the guard band)
MONITORS = ("shadow", "canary")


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
    monitors: dict[str, str] = field(default_factory=dict)  # output pin -> one of MONITORS

    def __post_init__(self) -> None:
        if self.kind not in KINDS:
            raise ValueError(f"cell kind {self.kind!r} is not one of {KINDS}")
        if (self.kind == "seq") != (self.ff is not None):
            raise ValueError("a seq cell, and only a seq cell, has a flip-flop (ff)")
        if self.monitors and self.ff is None:
            raise ValueError("only a flop has monitor outputs")
        bad = {pin: kind for pin, kind in self.monitors.items() if kind not in MONITORS or pin in self.outputs}
        if bad:
            raise ValueError(f"monitor outputs {bad}: each a pin apart from the outputs, of a kind in {MONITORS}")

    @property
    def signal_outputs(self) -> tuple[str, ...]:
        """Every output pin: the functions' and the monitors'."""
        return (*self.outputs, *self.monitors)

    @property
    def has_devices(self) -> bool:
        """Cells Magic extracts devices from: the ones that get LVS, extraction and timing."""
        return self.kind != "tap"

    @property
    def power_pins(self) -> tuple[str, ...]:
        return ("VGND", "VNB", "VPB", "VPWR") if self.has_devices else ("VGND", "VPWR")
