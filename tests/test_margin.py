"""The margin test and Monte Carlo of the monitor flops (polysentry/signoff/margin.py) on their
schematics at tt, against a hand-written Liberty (tests/cases/margin_tt.lib) whose every stated
figure sits at the edge the sweep finds: it passes there, and fails with any one figure a sweep
step past it, on either side of either zone and for either D edge; a shadow latch clocked on the
wrong phase fails; Monte Carlo repeats itself under a seed and refuses seed 0.

Each cell is swept once (about 25 s on 2 cores); the figures are judged against that sweep.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from polysentry import spec as spec_module
from polysentry.errors import InputError
from polysentry.signoff import margin

ROOT = Path(__file__).resolve().parent.parent
SPEC = spec_module.load()
CORNER = SPEC.corner("tt_025C_1v80")
STATED = ROOT / "tests" / "cases" / "margin_tt.lib"
STEP = SPEC.margin["step"]
JOBS = 2


def schematic(short: str) -> Path:
    return ROOT / "schematics" / f"{SPEC.cell_name(short)}.spice"


def figure_pattern(short: str, figure: str) -> re.Pattern:
    """A figure of the case Liberty: a cell attribute (ps_window_open_rise) or a constraint of D
    (setup_rising/rise, hold_falling/fall); its value is the pattern's group 2."""
    cell = rf"cell \({SPEC.cell_name(short)}\) \{{.*?"
    if "/" in figure:
        check, edge = figure.split("/")
        return re.compile(rf"({cell}timing_type : {check};(?:(?!timing_type).)*?{edge}_constraint \(scalar\) "
                          rf"\{{ values \(\")([-0-9.]+)", re.S)
    return re.compile(rf"({cell}{figure} : )([-0-9.]+)", re.S)


def stated(tmp_path: Path, short: str, changes: dict[str, float]) -> Path:
    """A copy of the case Liberty with some of the cell's figures moved by the given amounts (ns)."""
    text = STATED.read_text()
    for figure, delta in changes.items():
        pattern = figure_pattern(short, figure)
        assert pattern.search(text), figure
        text = pattern.sub(lambda m: f"{m.group(1)}{float(m.group(2)) + delta:g}", text, count=1)
    path = tmp_path / f"{short}_stated.lib"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def swept(tmp_path_factory) -> dict[str, list[margin.Sample]]:
    run = tmp_path_factory.mktemp("margin")
    return {short: margin.sweep(margin.Bench(short, schematic(short), CORNER, SPEC), run / short, JOBS)
            for short in ("edff_r", "canary_r")}


def judged(swept, short: str, liberty: Path) -> margin.MarginResult:
    return margin.judge(SPEC.cell_name(short), CORNER.name, swept[short], margin.stated_zones(short, liberty, SPEC))


@pytest.mark.parametrize("monitor", ["edff_r", "canary_r"])
def test_stated_figures_at_the_real_edges_pass(swept, monitor: str) -> None:
    result = judged(swept, monitor, STATED)
    assert result.ok, result.problems
    assert len(result.points) == 2 * len(margin.sweep_offsets(SPEC)) == 162
    zones = {p.zone for p in result.points}
    assert zones >= ({"window", "quiet", "late"} if monitor == "edff_r" else {"guard", "quiet", "late"})


# Each figure one sweep step past the real edge, the zone it moves made wider: (figure, delta).
PAST_THE_EDGE = {
    "edff_r": [("ps_window_open_rise", -STEP), ("ps_window_open_fall", -STEP),        # window opens earlier
               ("ps_window_close_rise", -STEP), ("ps_window_close_fall", -STEP),      # ... closes later
               ("setup_rising/rise", -STEP), ("setup_rising/fall", -STEP),            # quiet ends later
               ("hold_falling/rise", -STEP), ("hold_falling/fall", -STEP)],           # late zone starts earlier
    "canary_r": [("ps_guard_open_rise", STEP), ("ps_guard_open_fall", STEP),          # guard band opens earlier
                 ("ps_guard_close_rise", -STEP), ("ps_guard_close_fall", -STEP),      # ... closes later
                 ("ps_guard_quiet_rise", -STEP), ("ps_guard_quiet_fall", -STEP),      # quiet ends later
                 ("hold_rising/rise", -STEP), ("hold_rising/fall", -STEP)],           # late zone starts earlier
}


@pytest.mark.parametrize("monitor,figure,delta", [(cell, f, d) for cell, cases in PAST_THE_EDGE.items()
                                                  for f, d in cases])
def test_a_figure_one_step_past_the_real_edge_fails(swept, tmp_path: Path, monitor: str, figure: str,
                                                     delta: float) -> None:
    edge = "rise" if figure.endswith("rise") else "fall"
    result = judged(swept, monitor, stated(tmp_path, monitor, {figure: delta}))
    assert result.problems and all(f"D {edge}" in p for p in result.problems), result.problems


@pytest.mark.parametrize("monitor,changes", [
    ("edff_r", {"setup_rising/rise": -0.15, "ps_window_open_rise": 0.15}),   # quiet to R + 0.1, window after it
    ("canary_r", {"ps_guard_quiet_fall": -0.25, "ps_guard_open_fall": -0.25}),  # quiet to R - 0.1, guard at R - 0.075
])
def test_a_quiet_zone_pushed_into_the_real_window_fails(swept, tmp_path: Path, monitor: str, changes) -> None:
    liberty = stated(tmp_path, monitor, changes)
    assert not margin.contradictions(margin.stated_zones(monitor, liberty, SPEC))
    result = judged(swept, monitor, liberty)
    assert any("quiet" in p and "demands never fires" in p for p in result.problems), result.problems


def test_stated_zones_that_contradict_each_other_fail(swept, tmp_path: Path) -> None:
    result = judged(swept, "edff_r", stated(tmp_path, "edff_r", {"ps_window_open_rise": -0.5}))
    assert any("overlaps stated quiet" in p for p in result.problems)


def test_a_missing_figure_is_refused(tmp_path: Path) -> None:
    liberty = tmp_path / "stated.lib"
    liberty.write_text(STATED.read_text().replace("ps_window_close_fall : 0.125;", ""))
    with pytest.raises(InputError, match="no cell attribute ps_window_close_fall"):
        margin.stated_zones("edff_r", liberty, SPEC)


def test_a_shadow_latch_clocked_on_the_wrong_phase_fails(tmp_path: Path) -> None:
    """The shadow's pass gate and keeper on the other clock phase (transparent while CLK is low)."""
    other_phase = {"CLK": "sckb", "sckb": "CLK"}
    lines = []
    for line in schematic("edff_r").read_text().splitlines():
        words = line.split()
        if words and words[0] in ("XS1N", "XS1P", "XSKPC", "XSKNC"):
            words[2] = other_phase[words[2]]
            line = " ".join(words)
        lines.append(line)
    damaged = tmp_path / "edff_r_shadow_on_low_phase.spice"
    damaged.write_text("\n".join(lines) + "\n")
    result = margin.margin_test("edff_r", damaged, STATED, CORNER, SPEC, tmp_path / "run", JOBS)
    assert not result.ok and len(result.points) == 162
    print(f"{len(result.problems)} problems, the first: {result.problems[0]}")


# The case figures moved two steps inside their zones' real edges: every tt_mm sample the test
# draws passes them, so that the bisection runs.
RELAXED = {"ps_window_open_rise": 2 * STEP, "ps_window_open_fall": 2 * STEP, "ps_window_close_rise": 2 * STEP,
           "ps_window_close_fall": 2 * STEP, "setup_rising/rise": 2 * STEP, "setup_rising/fall": 2 * STEP,
           "hold_falling/rise": 2 * STEP, "hold_falling/fall": 2 * STEP}


def test_monte_carlo_repeats_under_a_seed(tmp_path: Path) -> None:
    liberty = stated(tmp_path, "edff_r", RELAXED)
    netlist = schematic("edff_r")
    first = margin.monte_carlo("edff_r", netlist, liberty, CORNER, SPEC, [1, 2], tmp_path / "first", JOBS)
    again = margin.monte_carlo("edff_r", netlist, liberty, CORNER, SPEC, [2], tmp_path / "again", 1)
    assert [s.seed for s in first] == [1, 2] and all(not s.problems for s in first), [s.problems for s in first]
    assert again[0] == first[1]                     # points, problems and bisected edges alike
    assert first[0].edges != first[1].edges         # each seed its own draw
    assert set(first[0].edges) == {f"ps_window_{side}_{edge}" for side in ("open", "close") for edge in ("rise", "fall")}
    written = margin.mc_report({"edff_r": {"tt_mm": margin.mc_summary(first)}}, [1, 2], 1.0, tmp_path / "out")
    data = json.loads(written[0].read_text())
    assert data["count"] == 2 and data["cells"]["edff_r"]["tt_mm"]["failed"] == 0
    assert "ps_window_open_rise" in written[1].read_text()


@pytest.mark.parametrize("seeds", [[0], [1, 0], [-3]])
def test_monte_carlo_refuses_seeds_below_one(tmp_path: Path, seeds) -> None:
    with pytest.raises(InputError, match="at least 1"):
        margin.monte_carlo("edff_r", schematic("edff_r"), STATED, CORNER, SPEC, seeds, tmp_path, 1)
    assert not any(tmp_path.iterdir())
