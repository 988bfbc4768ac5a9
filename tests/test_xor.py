"""XOR against every kit cell: a kit copy is found, a 5 nm change or a cell of our own is not."""
from __future__ import annotations

from pathlib import Path

import gdstk
import pytest

from polysentry.signoff import kit, steps, xor


def write_cell(path: Path, cell: gdstk.Cell) -> Path:
    library = gdstk.Library("poly_sentry")
    library.add(cell)
    library.write_gds(str(path))
    return path


@pytest.fixture(scope="module")
def kit_inv_1() -> gdstk.Cell:
    cells = {c.name: c for c in gdstk.read_gds(str(kit.hd_gds())).cells}
    return cells["sky130_fd_sc_hd__inv_1"]


def test_kit_copy_is_found(tmp_path: Path, kit_inv_1: gdstk.Cell) -> None:
    gds = write_cell(tmp_path / "copy.gds", kit_inv_1.copy("poly_sentry__copy", deep_copy=True))
    assert xor.kit_equals(gds, "poly_sentry__copy", tmp_path / "run") == ["sky130_fd_sc_hd__inv_1"]


def test_poly_moved_by_one_grid_step_is_not_equal(tmp_path: Path, kit_inv_1: gdstk.Cell) -> None:
    cell = kit_inv_1.copy("poly_sentry__copy", deep_copy=True)
    poly = next(p for p in cell.polygons if (p.layer, p.datatype) == (66, 20))
    poly.translate(0.005, 0)
    gds = write_cell(tmp_path / "moved.gds", cell)
    result = xor.kit_xor(gds, "poly_sentry__copy", tmp_path / "run")
    assert result["xor_empty"]["sky130_fd_sc_hd__inv_1"] == ["65/20", "65/44", "68/20"]   # only poly differs
    assert xor.kit_equals(gds, "poly_sentry__copy", tmp_path / "run") == []


def test_cell_of_our_own_has_no_equal(tmp_path: Path) -> None:
    """A stand-in inverter in our conventions: rails, two diffusions and one gate of our own drawing."""
    cell = gdstk.Cell("poly_sentry__standin")
    for y in (0.0, 2.72):
        cell.add(gdstk.rectangle((0, y - 0.24), (1.38, y + 0.24), layer=68, datatype=20))
    cell.add(gdstk.rectangle((0.25, 0.3), (1.1, 0.95), layer=65, datatype=20),
             gdstk.rectangle((0.25, 1.5), (1.1, 2.48), layer=65, datatype=20),
             gdstk.rectangle((0.6, 0.15), (0.75, 2.6), layer=66, datatype=20))
    gds = write_cell(tmp_path / "standin.gds", cell)
    assert xor.kit_equals(gds, "poly_sentry__standin", tmp_path / "run") == []


def test_rails_only_cell_equals_the_kit_fill(tmp_path: Path) -> None:
    """Why the library has no fill cell: the row's rails alone are the kit's fill_1."""
    cell = gdstk.Cell("poly_sentry__rails")
    for y in (0.0, 2.72):
        cell.add(gdstk.rectangle((0, y - 0.24), (0.46, y + 0.24), layer=68, datatype=20))
    gds = write_cell(tmp_path / "rails.gds", cell)
    assert xor.kit_equals(gds, "poly_sentry__rails", tmp_path / "run") == ["sky130_fd_sc_hd__fill_1"]


@pytest.mark.parametrize("short", list(steps.cell_names()))
def test_our_cells_have_no_equal(build: Path, tmp_path: Path, short: str) -> None:
    name = steps.cell_names()[short]
    assert xor.kit_equals(steps.cells(build) / f"{name}.gds", name, tmp_path) == []


def test_missing_cell_is_refused_before_any_run(tmp_path: Path) -> None:
    gds = write_cell(tmp_path / "other.gds", gdstk.Cell("poly_sentry__other"))
    with pytest.raises(ValueError, match="has no cell 'poly_sentry__absent'"):
        xor.kit_equals(gds, "poly_sentry__absent", tmp_path / "run")
    assert not (tmp_path / "run").exists()
