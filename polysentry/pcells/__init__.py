"""Device PCells drawn from the rule table: nfet, pfet, ntap, ptap, via stacks. Each parameter set is one
variant, named in dbu (Mos.name, Tap.name); its GDS structure is named `prefix` + that name, the
prefix being the caller's library's (e.g. poly_sentry__), so that merged GDS do not collide."""
from .draw import PCellError, write_gds
from .mos import Mos, nfet, pfet
from .tap import Tap, ntap, ptap
from .via import ViaStack, via_stack

__all__ = ["PCellError", "write_gds", "Mos", "nfet", "pfet", "Tap", "ntap", "ptap", "ViaStack", "via_stack"]
