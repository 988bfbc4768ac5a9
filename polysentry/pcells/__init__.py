"""Device PCells drawn from the rule table: nfet, pfet, ntap, ptap."""
from .draw import PCellError, write_gds
from .mos import Mos, nfet, pfet
from .tap import Tap, ntap, ptap

__all__ = ["PCellError", "write_gds", "Mos", "nfet", "pfet", "Tap", "ntap", "ptap"]
