"""Via stacks: names and cut counts, the two ends one net in Magic's extraction (and not with a cut
layer missing), and each refusal with its message (the PCell grid, test_pcell_grid.py, signs off
every layer pair in both DRC decks)."""
import itertools
import re
from collections import Counter

import pytest

from polysentry import PCellError, Rules, via_stack
from polysentry.cells import RULES_FILE
from polysentry.pcells import write_gds
from polysentry.pcells.via import CUTS, METALS
from polysentry.signoff.connect import one_net
from polysentry.signoff.kit import ToolError

R = Rules.load(RULES_FILE)
PAIRS = list(itertools.combinations(METALS, 2))


@pytest.mark.parametrize("lower,upper", PAIRS)
def test_name_and_cut_counts(lower, upper):
    v = via_stack(R, lower, upper, cols=3, rows=2, prefix="poly_sentry__")
    assert v.name == f"viastack_{lower}_{upper}_c3_r2"
    assert v.cell.name == "poly_sentry__" + v.name
    shapes = Counter((p.layer, p.datatype) for p in v.cell.polygons)
    between = {cut for i, (cut, *_) in enumerate(CUTS) if METALS.index(lower) <= i < METALS.index(upper)}
    for cut, *_ in CUTS:
        assert shapes[R.layer(cut).gds] == (6 if cut in between else 0), cut
    assert set(v.terminals) == {lower, upper}
    assert sorted(label.text for label in v.cell.labels) == sorted([lower, upper])


def test_centred_on_the_origin_and_unlabelled_on_request():
    v = via_stack(R, "li1", "met3", cols=2, rows=1, labels=False)
    assert v.name == "viastack_li1_met3_c2_r1"
    for x0, y0, x1, y1 in (rect for rects in v.terminals.values() for rect in rects):
        assert (x0 + x1, y0 + y1) == (0, 0)
    assert not v.cell.labels


def _gds(tmp_path, v):
    return write_gds(v.cell, tmp_path / f"{v.cell.name}.gds")


def test_good_stack_is_one_net(tmp_path):
    v = via_stack(R, "li1", "met5", cols=2, rows=2)
    assert one_net(_gds(tmp_path, v), v.name, tmp_path / "run", "li1", "met5")


@pytest.mark.parametrize("cut", [cut for cut, *_ in CUTS])
def test_a_missing_cut_layer_breaks_the_net(tmp_path, cut):
    v = via_stack(R, "li1", "met5", cols=2, rows=2)
    v.cell.filter([R.layer(cut).gds], remove=True)
    assert not one_net(_gds(tmp_path, v), v.name, tmp_path / "run", "li1", "met5")


def test_a_missing_label_is_no_verdict(tmp_path):
    # One port on the subckt line would otherwise read as "one net".
    v = via_stack(R, "li1", "met2")
    v.cell.filter([R.layer("met2").label], remove=True)
    with pytest.raises(ToolError, match="Magic made no port of met2"):
        one_net(_gds(tmp_path, v), v.name, tmp_path / "run", "li1", "met2")


@pytest.mark.parametrize("kwargs,message", [
    (dict(lower="met6"), "lower 'met6' is not a layer of a via stack (known: li1, met1, met2, met3, met4, met5)"),
    (dict(upper="poly"), "upper 'poly' is not a layer of a via stack (known: li1, met1, met2, met3, met4, met5)"),
    (dict(lower="met3", upper="met1"), "lower met3 is not below upper met1"),
    (dict(lower="met2", upper="met2"), "lower met2 is not below upper met2"),
    (dict(cols=0), "cols 0 is below the minimum 1 (one cut)"),
    (dict(rows=-3), "rows -3 is below the minimum 1 (one cut)"),
    (dict(cols=101), "cols 101 is above the maximum 100 (the size limit of one variant)"),
    (dict(rows=1.5), "rows 1.5 is not a whole number"),
    (dict(cols="two"), "cols 'two' is not a number"),
    (dict(cols=float("nan")), "cols nan is not a finite number"),
    (dict(rows=float("inf")), "rows inf is not a finite number"),
])
def test_refusals(kwargs, message):
    with pytest.raises(PCellError, match=re.escape(message)):
        via_stack(R, **kwargs)
