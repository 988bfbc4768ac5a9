"""The CI stages name test modules that exist and cells the library has."""
from pathlib import Path

from conftest import STAGE_MODULES, cell_stage
from polysentry.signoff import steps

TESTS = Path(__file__).resolve().parent


def test_stage_modules_exist() -> None:
    listed = [m for modules in STAGE_MODULES.values() for m in modules]
    assert len(listed) == len(set(listed))
    assert all((TESTS / f"{m}.py").is_file() for m in listed)


def test_central_cells_are_cells_of_the_library() -> None:
    central = steps.spec().central_cells
    assert central and set(central) <= set(steps.CELLS)
    assert all(cell_stage(short) == "central" for short in central)
