"""Mismatch corners (the kit's tt_mm, ss_mm, ff_mm sections, MC_MM_SWITCH=1): the trimmed file gives
the draws of the whole library bit for bit under the same `.option seed`, the same seed repeats
them, another seed changes them, and each device instance inside a cell subcircuit draws its own
value. One ngspice run loads the whole library (about 5 s)."""
from __future__ import annotations

from pathlib import Path

import pytest

from polysentry.signoff import kit, models
from polysentry.signoff.spice import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
INVERTER = ROOT / "schematics" / "poly_sentry__inv_1.spice"
DEVICES = {"xmn": "sky130_fd_pr__nfet_01v8", "xmp": "sky130_fd_pr__pfet_01v8_hvt"}
# per-instance threshold shift of both devices of two inv_1 instances, and each one's crowbar current
FIGURES = tuple(f"{m[1:]}{k}" for k in (1, 2) for m in DEVICES) + ("idd1", "idd2")


def _deck(models_line: str, seed: int) -> str:
    lets = [f"let {m[1:]}{k} = @m.xi{k}.{m}.m{d}[delvto]" for k in (1, 2) for m, d in DEVICES.items()]
    return "\n".join([
        "* two inv_1 instances at mid-rail input: mismatch draws", f".option seed={seed}", models_line,
        ".temp 25", f'.include "{INVERTER}"', "v_a a 0 0.9",
        "v_dd1 vdd1 0 1.8", "xi1 a 0 0 vdd1 vdd1 y1 poly_sentry__inv_1",
        "v_dd2 vdd2 0 1.8", "xi2 a 0 0 vdd2 vdd2 y2 poly_sentry__inv_1",
        ".control", "set numdgt=16", "op", *lets, "let idd1 = i(v_dd1)", "let idd2 = i(v_dd2)",
        "print " + " ".join(FIGURES), ".endc", ".end", ""])


@pytest.mark.parametrize("process", ["tt_mm", "ss_mm", "ff_mm"])
def test_mismatch_sections_trim_with_the_switch_on(process: str) -> None:
    text = models.trimmed_library(process, models.instantiated_devices(INVERTER)).read_text().lower()
    assert ".param mc_mm_switch=1" in text and "agauss(" in text


def test_a_seed_fixes_every_instance_draw_and_trimming_keeps_them(tmp_path: Path) -> None:
    devices = models.instantiated_devices(INVERTER)
    trimmed = f'.include "{models.trimmed_library("tt_mm", devices)}"'
    whole = run_ngspice(_deck(f'.lib "{kit.spice_lib()}" tt_mm', 1), tmp_path / "whole", FIGURES)
    first = run_ngspice(_deck(trimmed, 1), tmp_path / "seed1", FIGURES)
    again = run_ngspice(_deck(trimmed, 1), tmp_path / "seed1_again", FIGURES)
    other = run_ngspice(_deck(trimmed, 2), tmp_path / "seed2", FIGURES)
    assert first == whole                    # bit for bit, as printed
    assert again == first                    # the seed alone fixes the draws
    assert all(other[f] != first[f] for f in FIGURES)
    # each instance of the cell subcircuit draws its own shift, nMOS and pMOS alike
    assert first["mn1"] != first["mn2"] and first["mp1"] != first["mp2"] and first["idd1"] != first["idd2"]
    nominal = run_ngspice(_deck(f'.include "{models.trimmed_library("tt", devices)}"', 1), tmp_path / "tt", FIGURES)
    assert nominal["mn1"] == nominal["mn2"] == 0 and nominal["idd1"] == nominal["idd2"]
