"""A cell's targets (its description's [targets]) against its datasheet: the ones it misses, as the
rows UNMET.md must hold, each with its measured figure."""
from __future__ import annotations

import re
from dataclasses import dataclass

from ..cells.description import DescriptionError, Targets

SIZE = re.compile(r"^\| Size \|.*\((\d+) \S+ sites?\) \|$", re.M)
FIGURE = re.compile(r"^\| ([^|]+?) \| ([-\d.]+) \| ([-\d.]+) \| ([-\d.]+) \|$", re.M)
CHECKED_BY = "tests/test_targets.py"


@dataclass(frozen=True)
class Miss:
    cell: str
    figure: str
    target: str
    measured: str

    def row(self) -> str:
        return f"| {self.cell}: {self.figure} | {self.target} | {self.measured} | {CHECKED_BY} |"


def misses(short: str, targets: Targets, datasheet: str, kit_cell: str,
           others: dict[str, str] | None = None) -> list[Miss]:
    """The targets the datasheet (Markdown) shows missed: sites above the limit, a figure above
    its ratio times the kit cell's through our own flow (the datasheet's last column), or above
    its ratio times another of our cells' (the first column of that cell's datasheet, `others`:
    short name -> its Markdown)."""
    found = []
    if targets.sites is not None:
        size = SIZE.search(datasheet)
        if size is None:
            raise DescriptionError(f"{short}: its datasheet gives no size in sites")
        if int(size.group(1)) > targets.sites:
            found.append(Miss(short, "area (sites)", f"at most {targets.sites}", size.group(1)))
    figures = {m.group(1): (float(m.group(2)), float(m.group(4))) for m in FIGURE.finditer(datasheet)}
    for figure, ratio in targets.kit_ratio.items():
        if figure not in figures:
            raise DescriptionError(f"{short}: targets.kit_ratio names {figure!r}, which its datasheet "
                                   f"does not give for both cells")
        ours, kit = figures[figure]
        if ours > ratio * kit:
            # A ratio of two figures below zero (a negative hold) says nothing: say the excess.
            off = f"{ours / kit:.2f}x" if kit > 0 else f"{ours - ratio * kit:+g} over it"
            found.append(Miss(short, figure, f"at most {ratio:g}x {kit_cell} through our flow ({kit:g})",
                              f"{ours:g} ({off})"))
    for other, ratios in targets.cell_ratio.items():
        if other not in (others or {}):
            raise DescriptionError(f"{short}: targets.cell_ratio names {other!r}, whose datasheet is not given")
        theirs = {m.group(1): float(m.group(2)) for m in FIGURE.finditer(others[other])}
        for figure, ratio in ratios.items():
            if figure not in figures or figure not in theirs:
                raise DescriptionError(f"{short}: targets.cell_ratio.{other} names {figure!r}, which the two "
                                       "datasheets do not both give")
            ours, base = figures[figure][0], theirs[figure]
            if ours > ratio * base:
                found.append(Miss(short, figure, f"at most {ratio:g}x {other} ({base:g})",
                                  f"{ours:g} ({ours / base:.2f}x)"))
    return found


def unmet_rows(text: str) -> set[str]:
    """The rows of UNMET.md's table that name this module's check."""
    return {line.strip() for line in text.splitlines() if line.strip().endswith(f"| {CHECKED_BY} |")}
