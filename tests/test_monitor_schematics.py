"""The monitor flops' hand-written schematics reuse, not retype: each holds poly_sentry__dffr_1's
devices as dffr_1 has them (names, models, nets, sizes), and both hold one comparator and gate,
the same devices on the same nets but for what the second sample passes and the output's name."""
from __future__ import annotations

import dataclasses

import pytest

from polysentry.cells import DESCRIPTIONS, SCHEMATICS, description
from polysentry.cells.description import DescriptionError
from polysentry.cells.netlist import Transistor, read_schematic

MONITORS = {"edff_r": {"xbb": "P1", "xb": "P0", "ERR": "OUT"},      # net -> role in the comparator
            "canary_r": {"csb": "P1", "cq": "P0", "WARN": "OUT"}}
COMPARATOR = ("XCAN", "XCAP", "XCBN", "XCBP", "XENN", "XENR", "XEPN", "XEPR", "XONE", "XONC", "XOPE", "XOPC")


def devices(short: str) -> dict[str, Transistor]:
    name = f"poly_sentry__{short}"
    return read_schematic(SCHEMATICS / f"{name}.spice", name).devices


@pytest.mark.parametrize("flop", MONITORS)
def test_the_main_flop_is_dffr_1(flop: str) -> None:
    mine = devices(flop)
    assert {n: mine.get(n) for n in devices("dffr_1")} == devices("dffr_1")


def comparator(short: str) -> dict[str, Transistor]:
    roles = MONITORS[short]
    return {n: dataclasses.replace(d, **{pin: roles.get(getattr(d, pin), getattr(d, pin))
                                         for pin in ("drain", "gate", "source")})
            for n, d in devices(short).items() if n in COMPARATOR}


def test_the_comparator_and_gate_are_one_design() -> None:
    edff, canary = comparator("edff_r"), comparator("canary_r")
    assert len(edff) == len(COMPARATOR) and edff == canary


def _load_with(tmp_path, old: str, new: str):
    """edff_r's description loaded against a copy of its schematic with one edit."""
    text = (SCHEMATICS / "poly_sentry__edff_r.spice").read_text()
    assert old in text
    path = tmp_path / "poly_sentry__edff_r.spice"
    path.write_text(text.replace(old, new))
    return description.load(DESCRIPTIONS / "edff_r.toml", "edff_r", "poly_sentry__edff_r", path)


def test_a_part_whose_device_differs_is_refused(tmp_path) -> None:
    """The main flop's output nfet one size off: dffr_1's layout would not be this schematic's."""
    with pytest.raises(DescriptionError, match=r"part dffr_1's devices \['XQN'\]"):
        _load_with(tmp_path, "XQN Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65", "XQN Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.66")


def test_a_part_joined_by_a_net_that_is_no_pin_is_refused(tmp_path) -> None:
    """The comparator on the main flop's inner sb: the part's layout has no pin to join it by."""
    with pytest.raises(DescriptionError, match=r"part dffr_1 shares nets \['sb'\]"):
        _load_with(tmp_path, "XCBN xb qb ne", "XCBN xb sb ne")


def test_the_columns_place_only_the_cells_own_devices() -> None:
    d = description.load(DESCRIPTIONS / "edff_r.toml", "edff_r", "poly_sentry__edff_r",
                         SCHEMATICS / "poly_sentry__edff_r.spice")
    placed = {dev for c in d.columns for dev in (c.p, c.n) if dev}
    assert placed == set(d.own().schematic.devices) and not placed & set(devices("dffr_1"))
