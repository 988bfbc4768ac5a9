"""Connectivity by Magic's extraction: are two port labels of a layout one net?

ext2spice writes one subckt port per net: two port labels on one net give one port (Magic keeps
one name and logs that the ports are "electrically shorted"), on two nets two ports. A label
that is missing or not on a pin shape gives no port either, so the .ext file beside the netlist
(its `port` lines) must first show that both labels became ports.
"""
from __future__ import annotations

import re
from pathlib import Path

from polysentry.signoff import magic
from polysentry.signoff.kit import ToolError

EXT_PORT = re.compile(r'^port "([^"]+)"', re.MULTILINE)
SUBCKT = re.compile(r"^\.subckt\s+\S+(.*)$", re.MULTILINE | re.IGNORECASE)


def one_net(gds: Path, top: str, run_dir: Path, a: str, b: str) -> bool:
    """True when the port labels a and b of `top` are one net in Magic's extraction."""
    return joined(magic.extract(gds, top, run_dir), a, b)


def joined(spice: Path, a: str, b: str) -> bool:
    """True when the port labels a and b are one net in Magic's netlist `spice` (its .ext beside it)."""
    ports = set(EXT_PORT.findall(spice.with_suffix(".ext").read_text()))
    missing = [name for name in (a, b) if name not in ports]
    if missing:
        raise ToolError(f"{spice.stem}: Magic made no port of {', '.join(missing)} (ports: {', '.join(sorted(ports))})")
    nets = SUBCKT.search(spice.read_text()).group(1).split()
    return (a in nets) != (b in nets)
