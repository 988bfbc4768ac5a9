"""Device PCells drawn from the rule table: nfet, pfet, ntap, ptap, guard rings, via stacks. Each
parameter set is one variant, named in dbu where it has lengths (Mos.name, Tap.name,
GuardRing.name, ViaStack.name); its GDS structure is named `prefix` + that name, the prefix being
the caller's library's (e.g. poly_sentry__), so that merged GDS do not collide."""
from .draw import PCellError, write_gds
from .mos import Mos, nfet, pfet
from .ring import GuardRing, guard_ring
from .tap import Tap, ntap, ptap
from .via import ViaStack, via_stack

__all__ = ["PCellError", "write_gds", "Mos", "nfet", "pfet", "Tap", "ntap", "ptap", "GuardRing", "guard_ring",
           "ViaStack", "via_stack"]
