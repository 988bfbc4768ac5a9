"""The SKY130A kit files the sign-off tools read, and what every tool wrapper shares:
the two errors, the violation record, input checks and the way a tool is run."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import gdstk

KIT_NAME = "sky130A"

# Every kit file the wrappers use, relative to $PDK_ROOT/sky130A.
MAGICRC = "libs.tech/magic/sky130A.magicrc"
NETGEN_SETUP = "libs.tech/netgen/sky130A_setup.tcl"
KLAYOUT_DRC_DECK = "libs.tech/klayout/drc/sky130A_mr.drc"
SPICE_LIB = "libs.tech/combined/sky130.lib.spice"
HD_GDS = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
HD_TECHLEF = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
HD_LEF = "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
KIT_FILES = (MAGICRC, NETGEN_SETUP, KLAYOUT_DRC_DECK, SPICE_LIB, HD_GDS, HD_TECHLEF, HD_LEF)

# Cell names go into Tcl scripts and file names: keep them plain.
CELL_NAME = re.compile(r"[A-Za-z0-9_]+")


class NoKit(RuntimeError):
    """The kit (or one file of it) is not where $PDK_ROOT says."""

    def __init__(self, detail: str) -> None:
        super().__init__(f"nokit: {detail}")


class ToolError(RuntimeError):
    """A sign-off tool failed, or gave no result we can trust."""


Box = tuple[float, float, float, float]  # x0, y0, x1, y1 in um, top-cell coordinates


@dataclass(frozen=True)
class Violation:
    """One DRC rule broken, with every place it is broken (one box per place)."""

    rule: str          # short rule name, e.g. "li.3"
    description: str   # the tool's full text for the rule
    where: list[Box]

    @property
    def count(self) -> int:
        return len(self.where)


def kit_root() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NoKit("PDK_ROOT is not set")
    root = Path(pdk_root) / KIT_NAME
    missing = [name for name in KIT_FILES if not (root / name).is_file()]
    if missing:
        raise NoKit(f"{root} lacks {', '.join(missing)}")
    return root


def magicrc() -> Path:
    return kit_root() / MAGICRC


def netgen_setup() -> Path:
    return kit_root() / NETGEN_SETUP


def klayout_drc_deck() -> Path:
    return kit_root() / KLAYOUT_DRC_DECK


def spice_lib() -> Path:
    return kit_root() / SPICE_LIB


def hd_gds() -> Path:
    return kit_root() / HD_GDS


def hd_techlef() -> Path:
    return kit_root() / HD_TECHLEF


def hd_lef() -> Path:
    return kit_root() / HD_LEF


def check_cell_name(name: str) -> None:
    if not CELL_NAME.fullmatch(name):
        raise ValueError(f"cell name {name!r}: only letters, digits and _ are allowed")


def check_layout(gds: Path, top: str) -> None:
    """Bad input is refused before any run folder or file is made."""
    check_cell_name(top)
    if not gds.is_file():
        raise FileNotFoundError(f"layout {gds} does not exist")
    cells = gdstk.read_rawcells(str(gds))
    if top not in cells:
        raise ValueError(f"layout {gds} has no cell {top!r} (cells: {', '.join(sorted(cells))})")


def tcl_word(text: str) -> str:
    """Brace-quote text for a Tcl script; braces or backslashes inside cannot be quoted safely."""
    if any(c in text for c in "{}\\\n"):
        raise ValueError(f"{text!r}: braces, backslashes and newlines cannot go into a Tcl script")
    return "{" + text + "}"


def run_tool(command: list[str], run_dir: Path, log_name: str, timeout_s: float) -> str:
    """Run a tool in run_dir with its output in run_dir/log_name; return the log text.
    A non-zero exit is an error, but these tools also exit 0 on failure: callers read the log."""
    if shutil.which(command[0]) is None:
        raise ToolError(f"{command[0]} is not on PATH")
    log = run_dir / log_name
    try:
        with log.open("w") as out:
            done = subprocess.run(command, cwd=run_dir, stdin=subprocess.DEVNULL, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=timeout_s)
    except subprocess.TimeoutExpired as timeout:
        raise ToolError(f"{command[0]} ran over {timeout_s:g} s; see {log}") from timeout
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise ToolError(f"{command[0]} exited {done.returncode}; see {log}\n{tail(text)}")
    return text


def tail(text: str, lines: int = 15) -> str:
    return "\n".join(text.splitlines()[-lines:])
