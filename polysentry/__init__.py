"""poly-sentry: SKY130 device PCells and the timing-monitor cells built from them."""
from .pcells import GuardRing, PCellError, ViaStack, guard_ring, nfet, ntap, pfet, ptap, via_stack
from .rules import RuleError, Rules

__all__ = ["Rules", "RuleError", "PCellError", "nfet", "pfet", "ntap", "ptap", "GuardRing", "guard_ring",
           "ViaStack", "via_stack"]
