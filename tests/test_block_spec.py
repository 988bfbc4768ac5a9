"""The check block's scripts hold the spec's values and nothing else: the SDC, the derates and the
corner/RC-deck pairs of the STA, the row of the PnR; a value just past the spec is refused. Then
the block itself: routed, DRC and LVS clean, and timed within the spec at every corner."""
from __future__ import annotations

import copy
import dataclasses
import math
import re
from pathlib import Path

import pytest

from polysentry import spec as spec_mod
from polysentry.signoff import pnr, sta
from polysentry.signoff.kit import Violation

SPEC = spec_mod.load()
BUILD = spec_mod.ROOT / "build"
SDC_VALUES = {**SPEC.sdc, **SPEC.limits}


def tcl_variables(script: str) -> dict[str, str]:
    """The `set name value` lines of a generated script (lists left as written)."""
    found = {}
    for name, value in re.findall(r"^set (\S+) (.*)$", script, flags=re.M):
        found[name] = value[1:-1] if value.startswith("{") else value
    return found


def sta_script_errors(script: str, corner: spec_mod.Corner) -> list[str]:
    """Why one corner's STA script is not the spec's: its corner, the Liberty and RC deck paired
    with it, and the derates."""
    v = tcl_variables(script)
    errors = [] if v.get("corner") == corner.name else [f"corner {v.get('corner')}"]
    if not Path(v.get("liberty", "")).name.endswith(f"__{corner.name}.lib"):
        errors.append(f"{corner.name}: Liberty {v.get('liberty')}")
    if Path(v.get("rc_deck", "")).name != f"rules.openrcx.sky130A.{corner.rc}.calibre":
        errors.append(f"{corner.name}: RC deck {v.get('rc_deck')}, the spec pairs {corner.rc}")
    for side in ("early", "late"):
        got = v.get(f"derate_{side}", "nan")
        if not math.isclose(float(got), SPEC.derates[side], rel_tol=1e-9):
            errors.append(f"derate {side} {got}, the spec says {SPEC.derates[side]}")
    return errors


def spec_with(section: str, key: str, value) -> spec_mod.Spec:
    data = copy.deepcopy(SPEC.data)
    data[section][key] = value
    return spec_mod.Spec(data)


def fake_layout(tmp_path: Path) -> pnr.Layout:
    """Paths only: enough to write the STA scripts without running anything."""
    cells = pnr.cell_set(SPEC, BUILD)
    p = tmp_path / "b"
    return pnr.Layout("inv_chain", tmp_path, cells, p.with_suffix(".def"), p.with_suffix(".odb"),
                      p.with_suffix(".v"), p.with_suffix(".pg.v"), p.with_suffix(".gds"), 0, {})


def template_names(template: Path) -> set[str]:
    """Variables a template reads and does not set itself."""
    text = template.read_text()
    local = set(re.findall(r"\b(?:set|foreach|incr)\s+(\w+)", text))
    for args in re.findall(r"^proc \w+ \{([^}]*)\}", text, flags=re.M):
        local |= set(args.split())
    return set(re.findall(r"\$(\w+)", text)) - local


# --- SDC -------------------------------------------------------------------------------------

def test_generated_sdc_is_the_spec() -> None:
    assert sta.sdc_errors(sta.sdc_text(SPEC), SPEC) == []


def test_sdc_sets_every_value_of_the_spec() -> None:
    written = set(re.findall(r"\{(\w+)\}", "\n".join(sta.SDC)))
    assert written == SDC_VALUES.keys()


@pytest.mark.parametrize("key", sorted(k for k, v in SDC_VALUES.items() if not isinstance(v, str)))
@pytest.mark.parametrize("factor", [0.99, 1.01])
def test_sdc_one_percent_off_is_refused(key: str, factor: float) -> None:
    section = "sdc" if key in SPEC.sdc else "limits"
    off = spec_with(section, key, SDC_VALUES[key] * factor)
    errors = sta.sdc_errors(sta.sdc_text(off), SPEC)
    assert errors and all(key in e for e in errors)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("-name vclk", "-name clk"),                      # another clock
    lambda t: t.replace("set_load", "# set_load"),                       # a value left out
    lambda t: t + "set_false_path -to [all_outputs]\n",                  # a command not in the spec
    lambda t: t + t.splitlines()[2] + "\n",                              # a command twice
    lambda t: t.replace("[all_outputs]\nset_max", "[all_outputs]; set_max_fanout 99\nset_max"),
    lambda t: t.replace("-time ns", "-time ps"),                         # other units
])
def test_sdc_edits_are_refused(edit) -> None:
    assert sta.sdc_errors(edit(sta.sdc_text(SPEC)), SPEC)


def test_run_sta_refuses_an_sdc_off_the_spec(tmp_path: Path) -> None:
    sdc = tmp_path / "off.sdc"
    sdc.write_text(sta.sdc_text(spec_with("sdc", "period", SPEC.sdc["period"] * 1.01)))
    with pytest.raises(ValueError, match="period"):
        sta.run_sta(fake_layout(tmp_path), SPEC, sdc)  # refused before any tool runs


# --- STA and PnR scripts ---------------------------------------------------------------------

@pytest.mark.parametrize("corner", SPEC.corners, ids=lambda c: c.name)
def test_sta_script_has_the_spec_corner_rc_and_derates(tmp_path: Path, corner) -> None:
    v = sta.sta_variables(fake_layout(tmp_path), corner, SPEC, tmp_path / "x.sdc", tmp_path)
    assert sta_script_errors(pnr.tcl_script(v, sta.TEMPLATE), corner) == []


@pytest.mark.parametrize("key", ["early", "late"])
@pytest.mark.parametrize("factor", [0.99, 1.01])
def test_sta_script_with_derate_off_is_refused(tmp_path: Path, key: str, factor: float) -> None:
    off = spec_with("derates", key, SPEC.derates[key] * factor)
    corner = SPEC.corners[0]
    v = sta.sta_variables(fake_layout(tmp_path), corner, off, tmp_path / "x.sdc", tmp_path)
    assert sta_script_errors(pnr.tcl_script(v, sta.TEMPLATE), corner)


def test_sta_script_with_rc_decks_swapped_is_refused(tmp_path: Path) -> None:
    a, b = SPEC.corners[:2]
    assert a.rc != b.rc
    v = sta.sta_variables(fake_layout(tmp_path), a, SPEC, tmp_path / "x.sdc", tmp_path)
    v["rc_deck"] = sta.rc_deck(b.rc)
    assert sta_script_errors(pnr.tcl_script(v, sta.TEMPLATE), a)


def test_sta_template_takes_derates_and_rc_from_variables() -> None:
    text = sta.TEMPLATE.read_text()
    assert "set_timing_derate -early -cell_delay -net_delay $derate_early" in text
    assert "set_timing_derate -late -cell_delay -net_delay $derate_late" in text
    assert "extract_parasitics -ext_model_file $rc_deck" in text
    # No number of its own in the commands that take spec values.
    assert not re.search(r"^\s*(set_timing_derate|extract_parasitics|read_liberty)\b.*\d", text,
                         flags=re.M)


def test_pnr_script_has_the_spec_row(tmp_path: Path) -> None:
    cfg = pnr.load_block("inv_chain")
    cells = pnr.cell_set(SPEC, BUILD)
    variables = pnr.pnr_variables(cfg, SPEC, cells, tmp_path / "in.v", tmp_path)
    v = tcl_variables(pnr.tcl_script(variables, pnr.PNR_TCL))
    assert v["site"] == SPEC.row["site"]
    assert v["rail_layer"] == SPEC.row["rail_layer"]
    assert math.isclose(float(v["rail_width"]), SPEC.row["rail_width"], rel_tol=1e-9)
    assert v["tap_cell"] == cells.cell("tap_1")


@pytest.mark.parametrize("template,variables", [
    (pnr.PNR_TCL, lambda tmp: pnr.pnr_variables(pnr.load_block("inv_chain"), SPEC,
                                                pnr.cell_set(SPEC, BUILD), tmp / "in.v", tmp)),
    (sta.TEMPLATE, lambda tmp: sta.sta_variables(fake_layout(tmp), SPEC.corners[0], SPEC,
                                                 tmp / "x.sdc", tmp)),
])
def test_templates_read_only_variables_that_are_set(tmp_path: Path, template, variables) -> None:
    assert template_names(template) <= variables(tmp_path).keys()


def test_block_netlist_uses_only_our_inverter() -> None:
    cfg = pnr.load_block("inv_chain")
    found = pnr.instances((pnr.BLOCKS / "inv_chain" / cfg["design"]["verilog"]).read_text())
    assert 20 <= len(found) <= 40
    assert {cell for cell, _ in found.values()} == {SPEC.cell_name("inv_1")}


# --- the STA gate ----------------------------------------------------------------------------

GOOD = sta.CornerTiming("tt", "nom", 0.5, 0.1, 1.0, 0.1, 9.0, 0, 0, 0, 0, 0, Path("x"), Path("y"))


def test_gate_passes_good_figures() -> None:
    assert GOOD.failures() == []


@pytest.mark.parametrize("name", sta.SLACKS)
@pytest.mark.parametrize("value", [-1e-6, 1e30, math.nan])  # just negative, "no path", garbage
def test_gate_fails_a_bad_slack(name: str, value: float) -> None:
    assert dataclasses.replace(GOOD, **{name: value}).failures()


@pytest.mark.parametrize("name", [*sta.COUNTS, "unannotated_drivers"])
def test_gate_fails_a_single_violation(name: str) -> None:
    assert dataclasses.replace(GOOD, **{name: 1}).failures()


# --- the block, routed and checked (tools) ---------------------------------------------------

@pytest.fixture(scope="module")
def layout(tmp_path_factory: pytest.TempPathFactory) -> pnr.Layout:
    return pnr.place_and_route("inv_chain", tmp_path_factory.mktemp("inv_chain"), SPEC, BUILD)


def test_block_routes_and_signs_off(layout: pnr.Layout) -> None:
    assert layout.route_drc == 0
    check = pnr.check_block(layout)
    assert check.failures() == []
    # Just past each limit of the gate: one router violation, one DRC box in either deck, one LVS reason.
    one = [Violation("li.3", "li1 spacing", [(0.0, 0.0, 0.1, 0.1)])]
    for bad in (dataclasses.replace(check, layout=dataclasses.replace(layout, route_drc=1)),
                dataclasses.replace(check, magic_drc=one), dataclasses.replace(check, klayout_drc=one),
                dataclasses.replace(check, lvs=dataclasses.replace(check.lvs, ok=False, reasons=["net A differs"]))):
        assert bad.failures()


def test_block_timing_meets_the_spec(layout: pnr.Layout) -> None:
    timing = sta.run_sta(layout, SPEC)
    assert timing.failures() == []
    assert [c.corner for c in timing.corners] == [c.name for c in SPEC.corners]
    assert sta.sdc_errors(timing.sdc.read_text(), SPEC) == []
    for c in SPEC.corners:  # the scripts that ran, not only the ones the unit tests write
        assert sta_script_errors((timing.sdc.parent / c.name / "sta.tcl").read_text(), c) == []


def test_sta_counts_what_breaks_the_spec(layout: pnr.Layout, tmp_path: Path) -> None:
    """A spec the block cannot meet: each figure of the gate must see it."""
    tight = spec_mod.Spec({**SPEC.data, "sdc": {**SPEC.sdc, "period": 0.3},
                           "limits": {"max_transition": 0.01, "max_capacitance": 0.0001,
                                      "max_fanout": 0.5}})
    sdc = tmp_path / "tight.sdc"
    sdc.write_text(sta.sdc_text(tight))
    c = sta.time_corner(layout, SPEC.corners[0], tight, sdc, tmp_path / "tight")
    assert c.setup_slack < 0
    assert c.transition_violations and c.capacitance_violations and c.fanout_violations
    # No output delay: every output is an unconstrained endpoint.
    sdc.write_text("\n".join(l for l in sta.sdc_text(SPEC).splitlines() if "output_delay" not in l))
    c = sta.time_corner(layout, SPEC.corners[0], SPEC, sdc, tmp_path / "open")
    assert c.unconstrained_endpoints == 4
