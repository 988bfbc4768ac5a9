"""What the independent benches share: a run made once per test session (also under xdist), a
hand-written deck filled in and run by ngspice, its wrdata waveforms read back, and crossings and
integrals computed from them. Nothing here comes from the characterizer."""
from __future__ import annotations

import fcntl
import os
from bisect import bisect_right
import re
import subprocess
from pathlib import Path
from string import Template

import pytest

from polysentry.signoff import models
from polysentry.spec import Corner

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def once(tmp_path_factory: pytest.TempPathFactory, name: str, make) -> Path:
    """Build `name` once in a folder shared by all xdist workers; later callers reuse it."""
    shared = tmp_path_factory.getbasetemp()
    if os.environ.get("PYTEST_XDIST_WORKER"):
        shared = shared.parent
    folder = shared / name
    with open(shared / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (folder / "done").exists():
            folder.mkdir(parents=True, exist_ok=True)
            make(folder)
            (folder / "done").write_text("")
    return folder


def ports(netlist: Path, cell: str) -> list[str]:
    text = re.sub(r"\n\+", " ", netlist.read_text())
    found = re.search(rf"^\s*\.subckt\s+{cell}\s+([^\n]*)", text, re.I | re.M)
    assert found, f"{netlist} has no .subckt {cell}"
    return [p for p in found.group(1).split() if "=" not in p]


def deck_fields(netlist: Path, cell: str, corner: Corner, nets: dict[str, str]) -> dict:
    """What every bench deck fills in about its cell: the corner's kit models trimmed to the
    netlist's devices, its temperature, the netlist, and the cell's ports (in the netlist's own
    order) mapped to the bench's nets, which must name every port."""
    cell_ports = ports(netlist, cell)
    assert sorted(cell_ports) == sorted(nets), f"{cell}: unexpected ports {cell_ports}"
    return {"models": models.trimmed_library(corner.process, models.instantiated_devices(netlist)),
            "temperature": corner.temperature, "netlist": netlist.resolve(), "cell": cell,
            "dut_ports": " ".join(nets[p] for p in cell_ports)}


def run_deck(folder: Path, template: Path, fields: dict, timeout_s: float = 900) -> None:
    """Fill in a hand-written deck (string.Template) and run it in `folder` (one thread)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "bench.spice").write_text(Template(template.read_text()).substitute(fields))
    with open(folder / "ngspice.log", "w") as log:
        subprocess.run(["ngspice", "-b", "bench.spice"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                       stdin=subprocess.DEVNULL, timeout=timeout_s)


def waveforms(folder: Path, data: str = "bench.dat") -> dict[str, list[float]]:
    """The columns wrdata wrote (with wr_singlescale and wr_vecnames), by lower-case name."""
    path = folder / data
    assert path.exists(), (folder / "ngspice.log").read_text()[-2000:]
    rows = path.read_text().splitlines()
    names = [n.lower() for n in rows[0].split()]
    columns = list(zip(*(map(float, r.split()) for r in rows[1:] if r.strip())))
    assert len(columns) == len(names), f"{path}: {len(columns)} columns for {names}"
    return {n: list(c) for n, c in zip(names, columns)}


def crossing(t: list[float], v: list[float], level: float, rising: bool, after: float) -> float:
    for k in range(1, len(t)):
        if t[k] <= after:
            continue
        below_before, below_now = v[k - 1] < level, v[k] < level
        if below_before != below_now and below_before == rising:
            return t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])
    raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level} V after {after}")


def integral(t: list[float], y: list[float], start: float, stop: float) -> float:
    """Trapezoids of y over [start, stop], the first and last cut at the bounds (y linear between points)."""
    total = 0.0
    for k in range(bisect_right(t, start), len(t)):
        a, b = max(t[k - 1], start), min(t[k], stop)
        if b > a:
            slope = (y[k] - y[k - 1]) / (t[k] - t[k - 1])
            total += (b - a) * (y[k - 1] + slope * ((a + b) / 2 - t[k - 1]))
        if t[k] >= stop:
            break
    return total


def near(value: float, reference: float, rel: float, floor: float = 0.0) -> bool:
    return abs(value - reference) <= max(rel * abs(reference), floor)
