"""KLayout batch script, run by polysentry.signoff.xor (not imported by Python):

    klayout -b -r xor_klayout.py -rd gds=OURS.gds -rd cell=CELL -rd kit=KIT.gds \
        -rd layers=65/20,66/20,68/20 -rd out=RESULT.json

XORs the flattened layers of one cell against every cell of the kit library, in one process.
RESULT.json: {"kit_cells": N, "seconds": s, "xor_empty": {kit cell: [layers whose XOR is empty]}}
or {"error": text}. Written to a temporary name and renamed, so a crash leaves no result.
"""
import json
import os
import time

import pya

# Each -rd name=value arrives as a global string variable of this script.
SETTINGS = {name: globals()[name] for name in ("gds", "cell", "kit", "layers", "out")}


def flat_regions(layout: pya.Layout, top: pya.Cell, layers: list, scale: float) -> list:
    """One region per layer, flattened, in the kit's database units."""
    regions = []
    for number, datatype in layers:
        index = layout.find_layer(number, datatype)
        region = pya.Region() if index is None else pya.Region(top.begin_shapes_rec(index))
        regions.append(region.transformed(pya.ICplxTrans(scale)))
    return regions


def compare(gds: str, cell: str, kit: str, layers: str) -> dict:
    started = time.monotonic()
    wanted = [tuple(int(v) for v in pair.split("/")) for pair in layers.split(",")]
    ours = pya.Layout()
    ours.read(gds)
    if not ours.has_cell(cell):
        return {"error": f"cell {cell} is not in {gds}"}
    library = pya.Layout()
    library.read(kit)
    mine = flat_regions(ours, ours.cell(cell), wanted, ours.dbu / library.dbu)
    xor_empty = {}
    for kit_cell in library.each_cell():
        theirs = flat_regions(library, kit_cell, wanted, 1.0)
        xor_empty[kit_cell.name] = [f"{n}/{d}" for (n, d), a, b in zip(wanted, mine, theirs) if (a ^ b).is_empty()]
    return {"kit_cells": len(xor_empty), "seconds": round(time.monotonic() - started, 3), "xor_empty": xor_empty}


try:
    result = compare(SETTINGS["gds"], SETTINGS["cell"], SETTINGS["kit"], SETTINGS["layers"])
except Exception as error:  # any failure must reach the caller as a result, not a silent exit 0
    result = {"error": f"{type(error).__name__}: {error}"}
with open(SETTINGS["out"] + ".tmp", "w") as f:
    json.dump(result, f, indent=1, sort_keys=True)
os.replace(SETTINGS["out"] + ".tmp", SETTINGS["out"])
