"""One grid step past every entry of the rule table, each tool flags the rule and, at the entry's
limit, does not (tests/rule_cases.py draws the cases). The test walks the table: an entry added
without a case fails. EXPECTED names the rule as each tool reports it; None where the tool has
no such check, which then must flag nothing new past the limit either (UNMET.md lists the
entries Magic does not flag)."""
from __future__ import annotations

import tomllib
from pathlib import Path

import gdstk
import pytest

import rule_cases
from polysentry.cells import RULES_FILE
from polysentry.pcells import write_gds
from polysentry.pcells.draw import Drawing
from polysentry.rules import Rules
from polysentry.signoff import klayout, magic

R = Rules.load(RULES_FILE)
UNMET = RULES_FILE.parents[1] / "UNMET.md"
PITCH = 30.0    # um between cases: more than any case's size and any rule's reach
TOP = "rule_cases"

# entry -> (Magic's rule name, the KLayout deck's), as each reports it one grid step past.
EXPECTED = {
    'devices.nfet_01v8.min_l': ('poly.1a', 'poly.1a'),
    'devices.nfet_01v8.min_w': ('diff/tap.2', None),
    'devices.nfet_01v8_lvt.min_l': ('poly.1a', 'poly.1a'),
    'devices.nfet_01v8_lvt.min_w': ('diff/tap.2', None),
    'devices.pfet_01v8.min_l': ('poly.1a', 'poly.1a'),
    'devices.pfet_01v8.min_w': ('diff/tap.2', None),
    'devices.pfet_01v8_hvt.min_l': ('poly.1a', 'poly.1a'),
    'devices.pfet_01v8_hvt.min_w': ('diff/tap.2', None),
    'devices.pfet_01v8_lvt.min_l': ('poly.1b', None),
    'devices.pfet_01v8_lvt.min_w': ('diff/tap.2', None),
    'layers.diff_contact.min_spacing': ('licon.2', 'licon.2'),
    'layers.diff_contact.min_width': ('licon.1', 'licon.3'),
    'layers.diffusion.min_spacing': ('diff/tap.3', 'difftap.3'),
    'layers.diffusion.min_width': ('diff/tap.1', 'difftap.1_a'),
    'layers.hvtp.min_spacing': (None, 'hvtp.2'),
    'layers.hvtp.min_width': (None, 'hvtp.1'),
    'layers.li1.min_area': ('li.6', 'li.6'),
    'layers.li1.min_spacing': ('li.3', 'li.3'),
    'layers.li1.min_width': ('li.1', 'li.1'),
    'layers.lvtn.min_spacing': (None, 'lvtn.2'),
    'layers.lvtn.min_width': (None, 'lvtn.1a'),
    'layers.mcon.min_spacing': ('mcon.2', 'ct.2'),
    'layers.mcon.min_width': ('mcon.1', 'ct.1_a'),
    'layers.met1.min_area': ('met1.6', 'm1.6'),
    'layers.met1.min_spacing': ('met1.2', 'm1.2'),
    'layers.met1.min_width': ('met1.1', 'm1.1'),
    'layers.met2.min_area': ('met2.6', 'm2.6'),
    'layers.met2.min_spacing': ('met2.2', 'm2.2'),
    'layers.met2.min_width': ('met2.1', 'm2.1'),
    'layers.met3.min_area': ('met3.6', 'm3.6'),
    'layers.met3.min_spacing': ('met3.2', 'm3.2'),
    'layers.met3.min_width': ('met3.1', 'm3.1'),
    'layers.met4.min_area': ('met4.4a', 'm4.4a'),
    'layers.met4.min_spacing': ('met4.2', 'm4.2'),
    'layers.met4.min_width': ('met4.1', 'm4.1'),
    'layers.met5.min_area': ('met5.4', 'm5.4'),
    'layers.met5.min_spacing': ('met5.2', 'm5.2'),
    'layers.met5.min_width': ('met5.1', 'm5.1'),
    'layers.nimplant.min_area': (None, None),
    'layers.nimplant.min_spacing': (None, 'nsdm.1'),
    'layers.nimplant.min_width': (None, 'nsdm.2'),
    'layers.npc.min_spacing': (None, 'npc.2'),
    'layers.npc.min_width': (None, 'npc.1'),
    'layers.nwell.min_spacing': ('nwell.2a', 'nwell.2a'),
    'layers.nwell.min_width': ('nwell.1', 'nwell.1'),
    'layers.pimplant.min_area': (None, None),
    'layers.pimplant.min_spacing': (None, 'psdm.1'),
    'layers.pimplant.min_width': (None, 'psdm.2'),
    'layers.poly.min_spacing': ('poly.2', 'poly.2'),
    'layers.poly.min_width': ('poly.1a', 'poly.1a'),
    'layers.poly_contact.min_spacing': ('licon.2', 'licon.2'),
    'layers.poly_contact.min_width': ('licon.1', 'licon.3'),
    'layers.tap.min_area': ('psd.10b', None),
    'layers.tap.min_spacing': ('diff/tap.3', 'difftap.3'),
    'layers.tap.min_width': ('diff/tap.1', 'difftap.1_c'),
    'layers.via.min_spacing': ('via.2 - 2 * via.4a', 'via.2'),
    'layers.via.min_width': ('via.1a + 2 * via.4a', 'via.1a_a'),
    'layers.via2.min_spacing': ('via2.2 - 2 * via2.4', 'via2.2'),
    'layers.via2.min_width': ('via2.1a + 2 * via2.4', 'via2.1a_a'),
    'layers.via3.min_spacing': ('via3.2 - 2 * via3.4', 'via3.2'),
    'layers.via3.min_width': ('via3.1 + 2 * via3.4', 'via3.1_a'),
    'layers.via4.min_spacing': ('via4.2 - 2 * via4.4', 'via4.2'),
    'layers.via4.min_width': ('via4.1 + 2 * via4.4', 'via4.1_a'),
    'process.grid': (None, 'poly_OFFGRID'),
    'rules.diff_contact_enc': ('licon.5a', None),
    'rules.diff_contact_enc_end': ('licon.5c', None),
    'rules.diff_nwell_space': ('diff/tap.9', None),
    'rules.gate_contact_space': ('licon.11', None),
    'rules.implant_enc': ('nsd.5a', None),
    'rules.li1_mcon_enc': (None, 'ct.4'),
    'rules.li_contact_enc_end': ('li.5', 'li.5'),
    'rules.marker_enc': (None, None),
    'rules.met1_contact_enc': ('met1.4', '791_m1.4'),
    'rules.met1_contact_enc_end': ('met1.5', 'm1.5'),
    'rules.met1_via_enc': ('via.5a - via.4a', 'via.4a'),
    'rules.met1_via_enc_end': ('via.5a - via.4a', 'via.5a'),
    'rules.met2_via2_enc': ('via2.4a - via2.4', 'via2.4'),
    'rules.met2_via2_enc_end': ('via2.4a - via2.4', 'via2.5'),
    'rules.met2_via_enc': ('met2.5 - met2.4', 'm2.4'),
    'rules.met2_via_enc_end': ('met2.5 - met2.4', 'm2.5'),
    'rules.met3_via2_enc': ('met3.4', 'm3.4'),
    'rules.met3_via3_enc': ('via3.5 - via3.4', 'via3.4'),
    'rules.met3_via3_enc_end': ('via3.5 - via3.4', 'via3.5'),
    'rules.met4_via3_enc': ('met4.3 - via3.4', 'm4.3'),
    'rules.met4_via4_enc': (None, 'via4.4'),
    'rules.met5_via4_enc': ('met5.3 - via4.4', 'm5.3'),
    'rules.npc_contact_enc': (None, None),
    'rules.npc_diff_contact_space': (None, 'licon.4'),
    'rules.nwell_enc': ('diff/tap.8', None),
    'rules.nwell_tap_enc': ('diff/tap.10', None),
    'rules.poly_contact_diff_space': ('licon.14', None),
    'rules.poly_contact_enc': ('licon.8', None),
    'rules.poly_contact_enc_end': ('licon.8a', None),
    'rules.poly_contact_psdm_space': ('licon.9 + psdm.5a', None),
    'rules.poly_diff_space': ('poly.4', None),
    'rules.poly_endcap': ('poly.8', None),
    'rules.sd_extension': ('poly.7', None),
    'rules.tap_contact_enc_end': ('licon.7', None),
    'rules.tap_implant_enc': ('psd.5b', None),
    'rules.tap_nwell_space': (None, None),
}


def table_entries() -> dict[str, str]:
    """Every entry of the rule table that cites a rule, with it: {"layers.poly.min_width": "poly.1a", ...}"""
    found = {}

    def walk(node, where):
        if isinstance(node, dict) and "value" in node and "rule" in node:
            found[where] = node["rule"]
        elif isinstance(node, dict):
            for key, child in node.items():
                walk(child, f"{where}.{key}" if where else key)
    walk(tomllib.loads(RULES_FILE.read_text()), "")
    return found


def test_every_entry_of_the_table_has_a_case():
    entries = set(table_entries()) - set(rule_cases.NOT_RULES)
    assert set(rule_cases.draws(R)) == entries
    assert set(EXPECTED) == entries


def unmet_row() -> str:
    """UNMET.md's row for the entries Magic's DRC does not flag past their limit."""
    cited = table_entries()
    missed = sorted(entry for entry, (magic_name, _) in EXPECTED.items() if magic_name is None)
    neither = [entry for entry in missed if EXPECTED[entry][1] is None]
    return (f"| rule table: entries Magic's drc(full) flags one grid step past their limit | all {len(EXPECTED)} "
            f"| {len(EXPECTED) - len(missed)}; not {', '.join(cited[e] for e in missed)}; the KLayout deck "
            f"flags these too, but for {', '.join(cited[e] for e in neither)} | tests/test_rule_cases.py |")


def test_unmet_lists_the_entries_magic_does_not_flag():
    rows = [line.strip() for line in UNMET.read_text().splitlines() if line.strip().endswith("| tests/test_rule_cases.py |")]
    assert rows == [unmet_row()]


def cases_layout(out: Path) -> tuple[Path, dict[tuple[str, str], tuple[float, ...]]]:
    """Every case at its limit and past it, one row each; (entry, "at" or "past") -> its box (um)."""
    top = gdstk.Cell(TOP)
    boxes = {}
    for row, (entry, draw) in enumerate(sorted(rule_cases.draws(R).items())):
        for column, (side, value) in enumerate((("at", rule_cases.limit(R, entry)), ("past", rule_cases.past(R, entry)))):
            d = Drawing(R, f"{entry.replace('.', '__')}__{side}")
            draw(R, d, value)
            x, y = column * PITCH, row * PITCH
            top.add(gdstk.Reference(d.cell, (x, y)))
            (x0, y0), (x1, y1) = d.cell.bounding_box()
            boxes[(entry, side)] = (x + x0 - 1, y + y0 - 1, x + x1 + 1, y + y1 + 1)
    return write_gds(top, out / f"{TOP}.gds"), boxes


@pytest.mark.parametrize("tool", [magic, klayout], ids=["magic", "klayout"])
def test_each_entry_is_flagged_past_its_limit_and_not_at_it(tmp_path, tool):
    gds, boxes = cases_layout(tmp_path)
    flagged: dict[tuple[str, str], set[str]] = {key: set() for key in boxes}
    for violation in tool.drc(gds, TOP, tmp_path / "run"):
        for where in violation.where:
            for key, (x0, y0, x1, y1) in boxes.items():
                if x0 <= where[0] and where[2] <= x1 and y0 <= where[1] and where[3] <= y1:
                    flagged[key].add(violation.rule)
    column = 0 if tool is magic else 1
    wrong = []
    for entry, names in sorted(EXPECTED.items()):
        at, new = flagged[(entry, "at")], flagged[(entry, "past")] - flagged[(entry, "at")]
        name = names[column]
        if name is None and new:
            wrong.append(f"{entry}: no check expected, but {sorted(new)} flagged past the limit")
        elif name is not None and (name not in new or name in at):
            wrong.append(f"{entry}: {name} expected past the limit only; at it {sorted(at)}, past it {sorted(new)}")
    assert not wrong, "\n".join(wrong)
