"""The build and sign-off steps, in chain order. Each step writes its products under build/<step>/
and is reused while the sources it was built from are unchanged (a stamp holds their hash), so the
tests and the Makefile targets share one build; a lock keeps parallel test workers from racing.
"""
from __future__ import annotations

import fcntl
import hashlib
import json
import sys
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

from .. import spec as spec_mod
from ..cells import CELLS, RULES_FILE, build_cell
from ..pcells import nfet, pfet, write_gds
from ..rules import Rules
from . import klayout, magic, netgen
from .layouts import abutment_array, pcell_harness

ROOT = spec_mod.ROOT
SOURCES = ("polysentry", "rules", "spec", "schematics", "blocks")


def source_hash() -> str:
    h = hashlib.sha256()
    for top in SOURCES:
        for path in sorted((ROOT / top).rglob("*")):
            if path.is_file() and "__pycache__" not in path.parts:
                h.update(str(path.relative_to(ROOT)).encode())
                h.update(path.read_bytes())
    return h.hexdigest()


@contextmanager
def _locked(build: Path, step: str):
    build.mkdir(parents=True, exist_ok=True)
    with open(build / f".{step}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        yield


def once(build: Path, step: str, make) -> Path:
    """Run make(out_dir) unless out_dir was built from the same sources; return out_dir."""
    out = build / step
    with _locked(build, step):
        stamp = out / ".stamp"
        digest = source_hash()
        if stamp.is_file() and stamp.read_text() == digest:
            return out
        out.mkdir(parents=True, exist_ok=True)
        stamp.unlink(missing_ok=True)
        make(out)
        stamp.write_text(digest)
    return out


# ---- products ---------------------------------------------------------------------------------

def spec() -> spec_mod.Spec:
    return spec_mod.load()


def cell_names() -> dict[str, str]:
    """short -> full name, e.g. inv_1 -> poly_sentry__inv_1."""
    s = spec()
    return {short: s.cell_name(short) for short in CELLS}


def logic_cells() -> list[str]:
    """Cells with devices and logic (the ones that get LVS, extraction and timing)."""
    return [short for short, mod in CELLS.items() if mod.LOGIC.kind == "comb"]


def cells(build: Path) -> Path:
    def make(out: Path) -> None:
        for short in CELLS:
            build_cell(short, out)
    return once(build, "cells", make)


def inverter_variants(r: Rules) -> list:
    """The PCell variants inv_1 is built from."""
    from ..cells import inv_1
    return [nfet(r, **inv_1.NMOS), pfet(r, **inv_1.PMOS)]


def pcell_sweep(r: Rules) -> list:
    """Every device at its minimum W and L and at a wider W, with 1, 2 and 5 fingers."""
    variants = []
    for dev in r.devices.values():
        build = nfet if dev.polarity == "n" else pfet
        for w in (dev.min_w.value, 1300):
            for nf in (1, 2, 5):
                variants.append(build(r, w=w / 1000, l=dev.min_l.value / 1000, nf=nf, device=dev.name))
    return variants


@dataclass(frozen=True)
class CheckLayout:
    name: str       # also the top cell
    gds: Path


def layouts(build: Path) -> Path:
    """Everything DRC signs off: each logic cell between taps and in a flipped abutment array,
    the PCell variants the cells use, and the PCell sweep."""
    def make(out: Path) -> None:
        r = Rules.load(RULES_FILE)
        for short in logic_cells():
            for cols, rows in ((1, 1), (3, 2)):
                top = abutment_array(short, cols, rows)
                write_gds(top, out / f"{top.name}.gds")
        write_gds(pcell_harness(r, inverter_variants(r), "inv_1_pcells"), out / "inv_1_pcells.gds")
        write_gds(pcell_harness(r, pcell_sweep(r), "pcell_sweep"), out / "pcell_sweep.gds")
    return once(build, "layouts", make)


def check_layouts(build: Path) -> list[CheckLayout]:
    out = layouts(build)
    return [CheckLayout(p.stem, p) for p in sorted(out.glob("*.gds"))]


def extracted(build: Path) -> Path:
    """Per logic cell: <name>.spice (LVS) and <name>.pex.spice (with R and C)."""
    def make(out: Path) -> None:
        built = cells(build)
        for short in logic_cells():
            name = spec().cell_name(short)
            gds = built / f"{name}.gds"
            lvs = magic.extract(gds, name, out / "run" / f"{short}_lvs")
            pex = magic.extract(gds, name, out / "run" / f"{short}_pex", parasitics=True)
            (out / f"{name}.spice").write_bytes(lvs.read_bytes())
            (out / f"{name}.pex.spice").write_bytes(pex.read_bytes())
    return once(build, "extracted", make)


def schematic(short: str) -> Path:
    return ROOT / "schematics" / f"{spec().cell_name(short)}.spice"


# ---- gates (what `poly-sentry signoff STEP` and `make STEP` report) -------------------------------

def gate_drc(build: Path) -> list[str]:
    problems = []
    for layout in check_layouts(build):
        for tool in (magic, klayout):
            found = tool.drc(layout.gds, layout.name, build / "run" / f"drc_{tool.__name__.split('.')[-1]}_{layout.name}")
            problems += [f"{layout.name}: {tool.__name__.split('.')[-1]}: {v.rule} x{v.count}" for v in found]
    return problems


def gate_lvs(build: Path) -> list[str]:
    problems = []
    ext = extracted(build)
    for short in logic_cells():
        name = spec().cell_name(short)
        result = netgen.lvs(ext / f"{name}.spice", name, schematic(short), name, build / "run" / f"lvs_{short}")
        problems += [f"{name}: {reason}" for reason in result.reasons]
    return problems


GATES = {"drc": gate_drc, "lvs": gate_lvs}


def run(step: str, build: Path) -> int:
    if step == "cells":
        print(cells(build))
        return 0
    if step not in GATES:
        print(f"error: unknown step {step!r} (known: cells, {', '.join(GATES)})", file=sys.stderr)
        return 2
    problems = GATES[step](build)
    for p in problems:
        print(p)
    print(json.dumps({"step": step, "problems": len(problems)}))
    return 1 if problems else 0
