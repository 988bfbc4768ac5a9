"""The trimmed model file: the same figures as the kit's whole library (tt and ss, a transient and
a leakage operating point of inv_1's schematic), only the devices asked for, and an error for a
device the corner does not define. Two ngspice runs load the whole library (6 s each)."""
from __future__ import annotations

from pathlib import Path

import pytest

from polysentry import spec as spec_module
from polysentry.signoff import kit, models
from polysentry.signoff.spice import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
SPEC = spec_module.load()
INVERTER = ROOT / "schematics" / "poly_sentry__inv_1.spice"
FIGURES = ("fall_delay", "rise_delay", "supply_charge", "leakage")


def _deck(models_line: str, temperature: float, vdd: float) -> str:
    return "\n".join([
        "* inv_1 with a 20 fF load: one transient, one leakage operating point",
        models_line, f".temp {temperature:g}", f'.include "{INVERTER}"',
        f"v_dd vdd 0 {vdd:g}", f"v_a a 0 pwl(0 0 0.1n 0 0.15n {vdd:g} 2n {vdd:g} 2.05n 0)",
        "x_inv a 0 0 vdd vdd y poly_sentry__inv_1", "c_y y 0 20f",
        ".control", "tran 1p 4n",
        f"meas tran fall_delay trig v(a) val={vdd / 2:g} rise=1 targ v(y) val={vdd / 2:g} fall=1",
        f"meas tran rise_delay trig v(a) val={vdd / 2:g} fall=1 targ v(y) val={vdd / 2:g} rise=1",
        "meas tran supply_charge integ i(v_dd) from=0 to=4n",
        "alter @v_a[pwl] = [ 0 0 1n 0 ]", "option gmin=1e-15", "op", "let leakage = i(v_dd)", "print leakage",
        ".endc", ".end", ""])


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
def test_trimmed_models_give_the_figures_of_the_whole_library(corner: str, tmp_path: Path) -> None:
    c = SPEC.corner(corner)
    trimmed = models.trimmed_library(c.process, models.instantiated_devices(INVERTER))
    whole = run_ngspice(_deck(f'.lib "{kit.spice_lib()}" {c.process}', c.temperature, c.voltage),
                        tmp_path / "whole", FIGURES)
    cut = run_ngspice(_deck(f'.include "{trimmed}"', c.temperature, c.voltage), tmp_path / "trimmed", FIGURES)
    assert cut == whole                 # bit for bit, as printed
    assert whole["fall_delay"] > 0 and whole["leakage"] != 0


def test_trimmed_file_holds_only_the_devices_asked_for() -> None:
    devices = models.instantiated_devices(INVERTER)
    assert devices == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}
    text = models.trimmed_library("tt", devices).read_text().lower()
    subckts = sorted(line.split()[1] for line in text.splitlines() if line.startswith(".subckt"))
    assert subckts == sorted(devices)
    assert ".option scale=1.0u" in text
    assert len(text) < 0.5 * kit.spice_lib().parent.joinpath("continuous", "models_fet.spice").stat().st_size


def test_a_device_the_corner_lacks_is_an_error(tmp_path: Path) -> None:
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a y vgnd vnb\nX1 y a vgnd vnb sky130_fd_pr__nfet_nokit w=1 l=0.15\n.ends\n")
    assert models.instantiated_devices(netlist) == {"sky130_fd_pr__nfet_nokit"}
    before = set(models.MODELS_DIR.glob("*.spice"))
    with pytest.raises(ValueError, match="defines no model for sky130_fd_pr__nfet_nokit"):
        models.trimmed_library("tt", models.instantiated_devices(netlist))
    assert set(models.MODELS_DIR.glob("*.spice")) == before


def test_an_unknown_corner_section_is_an_error() -> None:
    with pytest.raises(ValueError, match="no .lib section 'nokit'"):
        models.trimmed_library("nokit", {"sky130_fd_pr__nfet_01v8"})
