"""poly-sentry: the command line.

  poly-sentry pcell nfet --w 0.84 --l 0.15 --nf 4 --device nfet_01v8_lvt [--dummies 1] [--gate-contact top]
  poly-sentry pcell pfet ...                       (the same options as nfet)
  poly-sentry pcell ntap --h 0.51                  (ptap likewise)
  poly-sentry pcell guardring --inner 6.0x3.0 [--kind ntap] [--met1]
  poly-sentry pcell viastack --from li1 --to met2 [--cols 2] [--rows 2]
  poly-sentry cell inv_1
  poly-sentry signoff STEP         (drc, pcells, lvs, pex, match, xor, block, margin; see `make help`)

Each PCell kind takes only its own options, and --out DIR (default build/pcells). Each generator
prints the path of the GDS it wrote as its last line; the same sources give the same bytes.

Exit codes: 0 done; 2 bad input (`error: ...` on stderr naming the parameter and its limit, an
option the kind does not take included); 3 no PDK (`nokit: ...`); 4 a GDS that could not be
written (`error: cannot write ...`). On an error no file is left behind.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .errors import InputError
from .pcells.draw import GdsWriteError
from .pcells.mos import GATE_CONTACTS
from .pcells.ring import KINDS as RING_TAPS
from .signoff.kit import NoKit

BUILD = Path("build")


class Parser(argparse.ArgumentParser):
    """argparse refusing as the rest of the command does (an InputError: `error: ...`, exit 2),
    and without abbreviations: `nfet --h` must not pass for `--help`."""

    def __init__(self, **kwargs):
        super().__init__(allow_abbrev=False, **kwargs)

    def error(self, message: str):
        raise InputError(f"{self.prog}: {message}")


def inner_size(text: str) -> tuple[str, str]:
    """--inner WxH as its two numbers, still strings (the guard ring reports a non-number)."""
    size = text.split("x")
    if len(size) != 2 or not all(size):
        raise InputError(f"--inner {text!r} is not WIDTHxHEIGHT in um (e.g. 6.0x3.0)")
    return size[0], size[1]


def _draw_pcell(args: argparse.Namespace, rules, prefix: str):
    from . import pcells
    if args.pcell in ("nfet", "pfet"):
        return getattr(pcells, args.pcell)(
            rules, w=args.w, l=args.l, nf=args.nf, device=args.device or f"{args.pcell}_01v8",
            dummies=args.dummies, gate_contact=args.gate_contact, prefix=prefix)
    if args.pcell in ("ntap", "ptap"):
        return getattr(pcells, args.pcell)(rules, h=args.h, prefix=prefix)
    if args.pcell == "guardring":
        return pcells.guard_ring(rules, inner=inner_size(args.inner), kind=args.tap, met1=args.met1, prefix=prefix)
    return pcells.via_stack(rules, args.lower, args.upper, cols=args.cols, rows=args.rows, prefix=prefix)


def _pcell(args: argparse.Namespace) -> int:
    from . import spec
    from .pcells import write_gds
    from .rules import Rules
    # The file is named after the variant; its structure also carries the library's prefix.
    variant = _draw_pcell(args, Rules.load(args.rules), spec.load().prefix)
    print(write_gds(variant.cell, Path(args.out) / f"{variant.name}.gds"))
    return 0


def _cell(args: argparse.Namespace) -> int:
    from .cells import build_cell
    from .rules import Rules
    print(build_cell(args.name, BUILD / "cells", Rules.load(args.rules)))
    return 0


def _signoff(args: argparse.Namespace) -> int:
    from .signoff import steps
    return steps.run(args.step, BUILD.resolve())   # tools run in their own folders


def main(argv: list[str] | None = None) -> int:
    try:
        return _main(argv)
    except InputError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    except NoKit as e:          # its message starts with "nokit:"
        print(e, file=sys.stderr)
        return 3
    except GdsWriteError as e:  # its message starts with "cannot write"
        print(f"error: {e}", file=sys.stderr)
        return 4


def _pcell_parsers(pc: argparse.ArgumentParser) -> None:
    kinds = pc.add_subparsers(dest="pcell", required=True, metavar="KIND")
    out = Parser(add_help=False)
    out.add_argument("--out", default=str(BUILD / "pcells"), metavar="DIR",
                     help="folder of the GDS (default %(default)s)")

    def kind(name: str, summary: str) -> argparse.ArgumentParser:
        k = kinds.add_parser(name, help=summary, parents=[out])
        k.set_defaults(func=_pcell, parser=k)
        return k

    # Strings, not numbers: the PCell reports a non-number by name, as it does every refusal.
    for name in ("nfet", "pfet"):
        mos = kind(name, f"fingered {name}")
        mos.add_argument("--w", default="1.0", help="width per finger, um")
        mos.add_argument("--l", default="0.15", help="gate length, um")
        mos.add_argument("--nf", default="1", help="fingers")
        mos.add_argument("--device", help=f"default {name}_01v8; nfet_01v8, nfet_01v8_lvt, pfet_01v8, "
                                          "pfet_01v8_hvt, pfet_01v8_lvt")
        mos.add_argument("--dummies", default="0", help="dummy fingers at each end")
        mos.add_argument("--gate-contact", choices=GATE_CONTACTS, default="none",
                         help="where the gate gets its contacts")
    for name in ("ntap", "ptap"):
        kind(name, f"{name} column").add_argument("--h", default="1.0", help="tap height, um")
    ring = kind("guardring", "guard ring around a rectangle")
    ring.add_argument("--inner", required=True, help="inner opening WIDTHxHEIGHT, um (e.g. 6.0x3.0)")
    ring.add_argument("--kind", dest="tap", choices=RING_TAPS, default="ptap", help="tap of the ring")
    ring.add_argument("--met1", action="store_true", help="met1 over the ring")
    via = kind("viastack", "via stack between two layers")
    via.add_argument("--from", dest="lower", required=True, metavar="LAYER", help="lower layer")
    via.add_argument("--to", dest="upper", required=True, metavar="LAYER", help="upper layer")
    via.add_argument("--cols", default="1", help="via columns")
    via.add_argument("--rows", default="1", help="via rows")


def _main(argv: list[str] | None) -> int:
    # The cells are read from their descriptions on import: a bad one is an input error too.
    from .cells import CELLS, RULES_FILE
    p = Parser(prog="poly-sentry", description=__doc__.splitlines()[0])
    p.add_argument("--rules", default=str(RULES_FILE), help="rule table (TOML)")
    sub = p.add_subparsers(dest="command", required=True)

    _pcell_parsers(sub.add_parser("pcell", help="generate one PCell variant"))

    c = sub.add_parser("cell", help="generate one standard cell")
    c.add_argument("name", choices=sorted(CELLS))
    c.set_defaults(func=_cell, parser=c)

    s = sub.add_parser("signoff", help="run one sign-off step on the built cells")
    s.add_argument("step")
    s.set_defaults(func=_signoff, parser=s)

    args, unknown = p.parse_known_args(argv)
    if unknown:     # named by the command that does not take them (`pcell nfet --h 3`)
        args.parser.error(f"unrecognized arguments: {' '.join(unknown)}")
    return args.func(args)


if __name__ == "__main__":
    sys.exit(main())
