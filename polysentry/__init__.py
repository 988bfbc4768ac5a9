"""poly-sentry: SKY130 device PCells and the timing-monitor cells built from them."""
from .pcells import PCellError, ViaStack, nfet, ntap, pfet, ptap, via_stack
from .rules import RuleError, Rules

__all__ = ["Rules", "RuleError", "PCellError", "nfet", "pfet", "ntap", "ptap", "ViaStack", "via_stack"]
