"""The rule table loads, every entry cites its rule, and a missing or malformed entry is refused by name."""
import re
import tomllib

import pytest

from polysentry.cells import RULES_FILE
from polysentry.rules import DEVICES, IN_DEVICE_RULES, LAYER_ROLES, RuleError, Rules

RULE_NAME = re.compile(r"^[a-zA-Z]+[a-zA-Z0-9]*\.[0-9a-z_.]+|GDS units$")


def _text():
    return RULES_FILE.read_text()


def _write(tmp_path, text):
    p = tmp_path / "rules.toml"
    p.write_text(text)
    return p


def test_loads_and_converts_to_dbu():
    r = Rules.load(RULES_FILE)
    assert r.grid == 5 and r.dbu == 0.001
    assert r.layer("poly").min_width.value == 150 and r.layer("poly").min_width.rule == "poly.1a"
    assert r["poly_endcap"] == 130
    assert r.device("pfet_01v8_lvt").min_l.value == 350
    assert r.layer("met2").pin == (69, 16) and r.layer("via4").min_width.value == 800
    assert r["met5_via4_enc"] == 310 and r.rules["met2_via2_enc_end"].rule == "via2.5"
    assert set(r.devices) == set(DEVICES)


def test_every_entry_cites_a_sky130_rule():
    data = tomllib.loads(_text())
    cited = []

    def walk(node, where):
        if isinstance(node, dict) and "value" in node:
            assert RULE_NAME.match(node.get("rule", "")), f"{where} cites no rule"
            cited.append(where)
        elif isinstance(node, dict):
            for k, v in node.items():
                walk(v, f"{where}.{k}")
    walk(data, "")
    assert len(cited) > 50


@pytest.mark.parametrize("section,key", [("layers", role) for role in LAYER_ROLES]
                         + [("rules", name) for name in IN_DEVICE_RULES]
                         + [("devices", name) for name in DEVICES])
def test_missing_entry_is_refused_by_name(tmp_path, section, key):
    data = tomllib.loads(_text())
    del data[section][key]
    with pytest.raises(RuleError, match=rf"{section}\.{key} is missing"):
        Rules.load(_write(tmp_path, _dump(data)))


@pytest.mark.parametrize("edit,message", [
    (lambda d: d["layers"]["poly"].update(min_width={"value": 0.15}), r"layers\.poly\.min_width: expected"),
    (lambda d: d["layers"]["poly"].update(min_width={"value": 0.15, "rule": ""}), r"no SKY130 rule"),
    (lambda d: d["layers"]["poly"].update(min_width={"value": "wide", "rule": "poly.1a"}), r"not a non-negative number"),
    (lambda d: d["layers"]["poly"].update(min_width={"value": 0.152, "rule": "poly.1a"}), r"off the 5 dbu grid"),
    (lambda d: d["layers"]["poly"].update(gds=[66]), r"layers\.poly\.gds: expected \[layer, datatype\]"),
    (lambda d: d["rules"].update(poly_endcap=0.13), r"rules\.poly_endcap: expected"),
    (lambda d: d["devices"]["nfet_01v8"].update(polarity="x"), r"polarity must be"),
    (lambda d: d["devices"]["nfet_01v8"].update(markers=["nope"]), r"unknown layer role 'nope'"),
    (lambda d: d["layers"]["li1"].pop("min_spacing"), r"layers\.li1\.min_spacing is missing"),
])
def test_malformed_entry_is_refused(tmp_path, edit, message):
    data = tomllib.loads(_text())
    edit(data)
    with pytest.raises(RuleError, match=message):
        Rules.load(_write(tmp_path, _dump(data)))


def test_not_toml_and_missing_file(tmp_path):
    with pytest.raises(RuleError, match="not TOML"):
        Rules.load(_write(tmp_path, "[layers\n"))
    with pytest.raises(RuleError, match="no such rule table"):
        Rules.load(tmp_path / "absent.toml")


def _dump(data, prefix=""):
    """A tiny TOML writer for the table's shapes (tables, inline tables, numbers, strings, lists)."""
    def value(v):
        if isinstance(v, dict):
            return "{ " + ", ".join(f"{k} = {value(x)}" for k, x in v.items()) + " }"
        if isinstance(v, str):
            return '"' + v + '"'
        if isinstance(v, list):
            return "[" + ", ".join(value(x) for x in v) + "]"
        return repr(v)
    lines, tables = [], []
    for k, v in data.items():
        if isinstance(v, dict) and not ("value" in v and "rule" in v):
            tables.append((k, v))
        else:
            lines.append(f"{k} = {value(v)}")
    out = ([f"[{prefix}]"] if prefix and lines else []) + lines
    for k, v in tables:
        out.append(_dump(v, f"{prefix}.{k}" if prefix else k))
    return "\n".join(out) + "\n"
