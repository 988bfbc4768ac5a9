"""One-page Markdown datasheet of a cell: a layout picture (SVG), function, pins, size, and the key
Liberty figures at the spec's SDC conditions next to those of the kit's equivalent cell."""
from __future__ import annotations

import itertools
import re
import tempfile
from pathlib import Path

import gdstk

from polysentry import spec
from polysentry.signoff import margin      # the zones the margin test holds a monitor flop to
from polysentry.signoff.kit import hd_lef, kit_root
from polysentry.views import lef, liberty, write_atomic

KIT_LIBRARY = "sky130_fd_sc_hd"

# Layers drawn in the picture, bottom to top, with their SVG style; everything else is left out
# (implants, marker layers) to keep the picture readable and the file small.
PICTURE_LAYERS: dict[tuple[int, int], dict[str, str]] = {
    (64, 20): {"fill": "#f5e9a8", "stroke": "#b59b20", "fill-opacity": "0.6"},   # nwell
    (65, 20): {"fill": "#3cb043", "stroke": "#1e6b22", "fill-opacity": "0.8"},   # diff
    (65, 44): {"fill": "#8c5a2b", "stroke": "#5a3818", "fill-opacity": "0.8"},   # tap
    (66, 20): {"fill": "#e03030", "stroke": "#901010", "fill-opacity": "0.8"},   # poly
    (66, 44): {"fill": "#202020", "stroke": "none"},                             # licon1
    (67, 20): {"fill": "#4a7fd0", "stroke": "#1d4a90", "fill-opacity": "0.55"},  # li1
    (67, 44): {"fill": "#ffffff", "stroke": "#202020", "stroke-width": "0.5"},   # mcon
    (68, 20): {"fill": "#9b59b6", "stroke": "#5b2c6f", "fill-opacity": "0.45"},  # met1
    (235, 4): {"fill": "none", "stroke": "#000000", "stroke-dasharray": "4,3"},  # prBoundary
}
PIN_LABELS = {pin_layer.label for pin_layer in lef.PIN_LAYERS}
PICTURE_SCALE = 100     # SVG units per um


def layout_svg(gds: Path, cell: str) -> str:
    """SVG text of the flattened cell: drawing layers in PICTURE_LAYERS order, pin labels on top."""
    top = lef.load_cell(gds, cell)
    picture = gdstk.Cell(cell)
    for layer, datatype in PICTURE_LAYERS:
        picture.add(*top.get_polygons(layer=layer, datatype=datatype))
    picture.add(*(label for label in top.get_labels(depth=0) if (label.layer, label.texttype) in PIN_LABELS))
    with tempfile.TemporaryDirectory() as scratch:
        svg = Path(scratch) / "picture.svg"
        depth = {layer: i for i, layer in enumerate(PICTURE_LAYERS)}
        picture.write_svg(svg, scaling=PICTURE_SCALE, precision=5, shape_style=PICTURE_LAYERS,
                          label_style={key: {"fill": "#000000", "font-size": "16px"} for key in PIN_LABELS},
                          background="#ffffff", pad="4%",
                          sort_function=lambda a, b: depth[a.layer, a.datatype] < depth[b.layer, b.datatype])
        # gdstk names each polygon by its memory address: drop those ids so the file is repeatable.
        return re.sub(r' id="0x[0-9a-f]+"', "", svg.read_text())


def liberty_cell(path: Path, name: str) -> liberty.Cell | None:
    """One cell of a Liberty file, or None where it has no such cell (the kit has no taps)."""
    return next(iter(liberty.read_liberty(path, {name}).cells), None)


def _figures(cell: liberty.Cell | None, slew: float, load: float) -> dict[str, str]:
    """Datasheet row -> printed value (Liberty ns, pF and nW shown as ps, fF and nW)."""
    if cell is None:
        return {}
    figures: dict[str, str] = {}
    for pin in cell.outputs:
        for arc in pin.arcs:
            for what, table in (("rise delay", arc.cell_rise), ("fall delay", arc.cell_fall),
                                ("rise transition", arc.rise_transition), ("fall transition", arc.fall_transition)):
                if table is not None:
                    figures[f"{arc.related_pin} to {pin.name} {what} (ps)"] = f"{1000 * table.at(slew, load):.1f}"
            if cell.ff is None:
                for what, table in (("rise", arc.rise_power), ("fall", arc.fall_power)):
                    figures[f"{arc.related_pin} to {pin.name} internal energy, output {what} (fJ)"] = \
                        f"{1000 * table.at(slew, load):.2f}"
    for pin in cell.inputs:
        figures[f"{pin.name} input capacitance (fF)"] = f"{1000 * pin.capacitance:.2f}"
    figures.update(_checks(cell, slew))
    if cell.ff is not None:
        figures.update(_clock_energy(cell, slew, load))
    if cell.leakage:
        states = "input states" if cell.ff is None else "states of the inputs and the flop"
        figures[f"Leakage, mean over {states} (nW)"] = f"{cell.cell_leakage_power:.3g}"
    return figures


# A timing check's words in its datasheet rows.
CHECK_WORDS = {"setup_rising": "setup", "hold_rising": "hold", "recovery_rising": "recovery",
               "removal_rising": "removal", "min_pulse_width": "min pulse width",
               "hold_falling": "hold after the clock's fall (short path)"}


def _checks(cell: liberty.Cell, slew: float) -> dict[str, str]:
    """Each timing check with both pins at the SDC slew: a check of an edge of the pin, or a pulse
    width, high (rise_constraint) or low."""
    figures = {}
    for pin in cell.inputs:
        for check in pin.constraints:
            for rises, table in ((True, check.rise_constraint), (False, check.fall_constraint)):
                if table is None:
                    continue
                edge = ("high" if rises else "low") if check.timing_type == "min_pulse_width" else \
                    f"{pin.name} {'rising' if rises else 'falling'}"
                figures[f"{pin.name} {CHECK_WORDS[check.timing_type]}, {edge} (ps)"] = f"{1000 * table.at(slew, slew):.1f}"
    return figures


def _clock_energy(cell: liberty.Cell, slew: float, load: float) -> dict[str, str]:
    """A flop's internal energy per clock edge and per cycle that moves its (first) output: the
    output's internal power related to the clock plus the clock's own rise energy, the mean of the
    output rising and falling; the cycle adds the clock's own fall energy."""
    clock = next(p for p in cell.inputs if p.clock)
    arc = next(a for a in cell.outputs[0].arcs if a.timing_type == liberty.RISING_EDGE)
    out = cell.outputs[0].name
    edge = (arc.rise_power.at(slew, load) + arc.fall_power.at(slew, load)) / 2 + clock.rise_power.at(slew)
    return {f"Internal energy, {clock.name} rise that moves {out} (fJ)": f"{1000 * edge:.2f}",
            f"Internal energy, clock cycle that moves {out} (fJ)": f"{1000 * (edge + clock.fall_power.at(slew)):.2f}"}


def _flop_function(cell: liberty.Cell) -> tuple[str, list[str]]:
    """The function row and a function table of a flop, from its ff group."""
    ff = cell.ff
    clock, rising = liberty.single_pin(ff.clocked_on, f"{cell.name} clocked_on")
    data = sorted(liberty.function_pins(liberty.parse_function(ff.next_state)))
    clear = liberty.single_pin(ff.clear, f"{cell.name} clear") if ff.clear else None
    outputs = [(p.name, liberty.parse_function(p.function)) for p in cell.outputs if p.function]

    def values(iq: bool) -> list[str]:
        return [str(int(liberty.evaluate(tree, dict(zip(ff.state, (iq, not iq)))))) for _, tree in outputs]

    edge = "rising" if rising else "falling"
    columns = [*([clear[0]] if clear else []), clock, *data]
    inactive = [str(int(not clear[1]))] if clear else []
    rows = [[str(int(clear[1])), "x", *["x"] * len(data), *values(False)]] if clear else []
    for bits in itertools.product((False, True), repeat=len(data)):
        iq = liberty.evaluate(liberty.parse_function(ff.next_state), dict(zip(data, bits)))
        rows.append([*inactive, edge, *(str(int(b)) for b in bits), *values(iq)])
    rows.append([*inactive, f"0, 1 or {'falling' if rising else 'rising'}", *["x"] * len(data),
                 *["no change"] * len(outputs)])
    header = [*columns, *(name for name, _ in outputs)]
    table = [f"| {' | '.join(header)} |", f"|{'---|' * len(header)}", *(f"| {' | '.join(r)} |" for r in rows)]
    description = (f"{', '.join(f'{p.name} = {p.function}' for p in cell.outputs if p.function)}: flip-flop state {ff.state[0]} "
                   f"takes {ff.next_state} on the {edge} edge of {clock}"
                   + (f" and is 0 while {ff.clear}" if ff.clear else ""))
    return description, table


# The monitor outputs' words: what the output says, and the stated zones' names in the plot.
MONITOR_WORDS = {
    "shadow": ("Detection window", "is 1 when D changed after the flop sampled it on CLK's rise and before "
               "the shadow latch closed on CLK's fall (a late arrival the flop missed)"),
    "canary": ("Guard band", "is 1 when the flop caught D but the canary, sampling D late by its delay, "
               "missed it (D arrived within that delay of the flop's setup edge: a warning before a failure)"),
}
ZONE_STYLE = {"window": ("#d62728", "fires"), "guard": ("#d62728", "fires"),
              "quiet": ("#2ca02c", "never fires, Q right"), "late": ("#98df8a", "never fires"),
              "edge": ("#ffbb78", "Q right or fires"), None: ("#e0e0e0", "nothing stated")}


def window_svg(zones_by_corner: dict[str, dict[str, list]], half_period: float) -> str:
    """ERR or WARN against the D edge's time over one cycle (CLK's fall to its next fall), as the
    Liberty states it at each corner: a strip per corner and D edge, coloured by what each zone
    demands (polysentry.signoff.margin.stated_zones), the first zone listed winning where they meet."""
    left, width, strip, top = 110, 640, 22, 40

    def x(t: float) -> float:
        return left + (t + half_period) / (2 * half_period) * width
    rows = [(corner, edge, zones) for corner, by_edge in zones_by_corner.items() for edge, zones in by_edge.items()]
    height = top + len(rows) * (strip + 6) + 70
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{left + width + 20}" height="{height}" '
           'font-family="sans-serif" font-size="12">', '<rect width="100%" height="100%" fill="#ffffff"/>']
    for k, (corner, edge, zones) in enumerate(rows):
        y = top + k * (strip + 6)
        out.append(f'<rect x="{left}" y="{y}" width="{width}" height="{strip}" fill="{ZONE_STYLE[None][0]}"/>')
        for zone in reversed(zones):
            a, b = max(zone.start, -half_period), min(zone.end, half_period)
            if b > a:
                out.append(f'<rect x="{x(a):.1f}" y="{y}" width="{x(b) - x(a):.1f}" height="{strip}" '
                           f'fill="{ZONE_STYLE[zone.name][0]}"/>')
        out.append(f'<text x="{left - 8}" y="{y + 15}" text-anchor="end">{corner}, D {edge}s</text>')
    bottom = top + len(rows) * (strip + 6)
    for t in (-half_period, 0.0, half_period):
        label = "CLK rises" if t == 0 else "CLK falls"
        out += [f'<line x1="{x(t):.1f}" y1="{top - 6}" x2="{x(t):.1f}" y2="{bottom}" stroke="#000000"/>',
                f'<text x="{x(t):.1f}" y="{top - 10}" text-anchor="middle">{label}</text>']
    ticks = [round(-half_period + 0.25 * i, 3) for i in range(int(round(8 * half_period)) + 1)]
    out += [f'<text x="{x(t):.1f}" y="{bottom + 16}" text-anchor="middle">{t:+.2f}</text>' for t in ticks]
    out.append(f'<text x="{left + width / 2}" y="{bottom + 34}" text-anchor="middle">'
               'D edge, ns from CLK\'s rise (50 % points)</text>')
    legend = [style for key, style in ZONE_STYLE.items() if key not in ("guard",)]
    for i, (colour, words) in enumerate(legend):
        lx = left + i * (width // len(legend))
        out += [f'<rect x="{lx}" y="{bottom + 46}" width="12" height="12" fill="{colour}"/>',
                f'<text x="{lx + 16}" y="{bottom + 56}">{words}</text>']
    return "\n".join([*out, "</svg>", ""])


def monitor_lines(short: str, pin: str, kind: str, libraries: dict[str, Path], picture: str,
                  mc: dict | None) -> list[str]:
    """The monitor output's section: what it says, when it is valid, the stated window or guard
    band at every corner, its plot, and the mismatch Monte Carlo's count, seeds and worst edges."""
    data = spec.load()
    title, says = MONITOR_WORDS[kind]
    zones = {corner: margin.stated_zones(short, path, data) for corner, path in libraries.items()}
    cells = {corner: liberty.read_liberty(path, {data.cell_name(short)}).cell(data.cell_name(short))
             for corner, path in libraries.items()}
    names = margin.ATTRIBUTES[kind]
    lines = [f"## {title}", "",
             f"{pin} {says}. It is valid from CLK's fall to its next rise, and 0 while CLK is high (when Q and "
             f"the {'shadow' if kind == 'shadow' else 'canary'} move, so that a sticky OR sampling it on CLK's "
             "rise sees no glitch) and while RESET_B is low; RESET_B clears the flop and the second sample alike.",
             "", "Stated in the Liberty as cell attributes (ns), inward of the measured ends by the spec's "
             "[characterization.monitor] margin (outward for the quiet edge); `make margin` holds the "
             "extraction with R and C to them at every corner:", "",
             "| corner | " + " | ".join(f"{n}_{e}" for n in names for e in margin.EDGES) + " |",
             "|---|" + "---:|" * (len(names) * 2)]
    lines += [f"| {corner} | " + " | ".join(f"{cell.attributes[f'{n}_{e}']:.3f}" for n in names for e in margin.EDGES)
              + " |" for corner, cell in cells.items()]
    lines += ["", f"![{pin} against the D edge's time]({picture})", "",
              f"Each strip is one corner and one D edge over a whole cycle (period {data.sdc['period']:g} ns, "
              "50 % duty, SDC transitions): "
              + ("the window (red) from its opening after CLK's rise to its close before CLK's fall; quiet (green) "
                 "from the previous fall plus D's hold_falling (the short-path constraint: a fast path that "
                 "changes D before it raises a false error) to D's setup before the rise; between setup and "
                 "the window, Q is right or ERR fires, never a silent miss."
                 if kind == "shadow" else
                 "the guard band (red) before the flop's setup edge, with Q right; quiet (green) before the "
                 "band's quiet edge, and from D's hold after the rise to the fall.")]
    if mc:
        worst = {corner: {name: f["worst"] for name, f in summary["figures"].items()}
                 for corner, summary in mc["cells"].get(short, {}).items()}
        lines += ["", f"Mismatch Monte Carlo (`make mc`): {mc['count']} samples a corner on the kit's mismatch "
                  f"sections, seeds {mc['seeds'][0]} to {mc['seeds'][1]}, one a sample; failed samples and the "
                  "worst real edges seen (ns, as the attributes):", "",
                  "| corner | failed | " + " | ".join(f"{n}_{e}" for n in names if n in margin.WORST
                                                     for e in margin.EDGES) + " |",
                  "|---|---:|" + "---:|" * sum(2 for n in names if n in margin.WORST)]
        for corner, summary in mc["cells"].get(short, {}).items():
            lines.append(f"| {corner} | {summary['failed']} | " + " | ".join(
                f"{worst[corner].get(f'{n}_{e}', float('nan')):.3f}" for n in names if n in margin.WORST
                for e in margin.EDGES) + " |")
    return lines + [""]


def _area(size: tuple[int, int]) -> str:
    return f"{size[0] * size[1] / 1e6:.3f}"


def _um(nm: int) -> str:
    return f"{nm / 1000:.3f}"


def datasheet_text(cell: str, abstract: lef.Abstract, ours: liberty.Library, kit_cell: str,
                   kit: liberty.Cell | None, kit_size: tuple[int, int] | None, picture: str,
                   summary: str = "", kit_our_flow: liberty.Cell | None = None,
                   monitor: list[str] = ()) -> str:
    data = spec.load()
    row, sdc = data.row, data.sdc
    mine = ours.cell(cell)
    slew, load = sdc["input_transition"], sdc["output_load"]
    width, height = abstract.width, abstract.height
    sites = width // round(row["site_width"] * 1000)
    functions = ", ".join(f"{p.name} = {p.function}" for p in mine.outputs) or "none (no logic)"
    function_table: list[str] = []
    if mine.ff is not None:
        functions, function_table = _flop_function(mine)

    def pins(names: list[str]) -> str:
        return ", ".join(f"{n} ({'/'.join(dict.fromkeys(layer for layer, _ in abstract.pins[n]))})"
                         for n in names) or "-"

    signal = {p.name for p in mine.inputs} | {p.name for p in mine.outputs}
    lines = [f"# {cell}", "", *([summary, ""] if summary else []), f"![{cell} layout]({picture})", "",
             "| | |", "|---|---|",
             f"| Function | {functions} |",
             f"| Size | {_um(width)} um x {_um(height)} um = {_area((width, height))} um2 "
             f"({sites} {row['site']} site{'s' if sites > 1 else ''}) |",
             f"| Inputs | {pins([p.name for p in mine.inputs])} |",
             f"| Outputs | {pins([p.name for p in mine.outputs])} |",
             f"| Supplies | {pins([n for n in abstract.pins if n not in signal])} |",
             "",
             *(["## Function", "", *function_table, ""] if function_table else []),
             *monitor,
             f"## Figures at {ours.corner}",
             "",
             f"Input transition {slew * 1000:g} ps and output load {load * 1000:g} fF (spec [sdc]), "
             f"interpolated in each cell's own Liberty; {kit_cell} is the kit's equivalent. "
             "Its Liberty was characterised elsewhere; the last column is the kit cell put through "
             "our own flow (Magic extraction with R and C, our characterizer), the like-for-like figure.",
             ""]
    our_figures, kit_figures = _figures(mine, slew, load), _figures(kit, slew, load)
    same_flow = _figures(kit_our_flow, slew, load)
    our_figures["Area (um2)"] = _area((width, height))
    if kit_size is not None:
        kit_figures["Area (um2)"] = same_flow["Area (um2)"] = _area(kit_size)
    lines += [f"| Figure | {cell} | {kit_cell}, kit Liberty | {kit_cell}, our flow |", "|---|---:|---:|---:|"]
    lines += [f"| {name} | {value} | {kit_figures.get(name, '-')} | {same_flow.get(name, '-')} |"
              for name, value in our_figures.items()]
    if mine.ff is not None:
        lines += ["", "Setup, hold, recovery and removal are the offsets between the pin's edge and the "
                  "clock's rising edge (50 % points) at which the clock-to-output delay grows by "
                  f"{liberty.VIOLATION_DELAY_DEGRADE_PCT} %, positive before the clock for setup and recovery "
                  "and after it for hold and removal; a setup holds with the data leaving at its hold. A pulse "
                  "width is the narrowest pulse after which the output is right with its delay so bounded."]
        lines += ["", "Internal energy is the supply's energy less the load's 1/2 C V^2, as the Liberty's "
                  "internal power: a clock rise that moves the output is the output's internal power related "
                  "to the clock plus the clock pin's own rise, the mean of the output rising and falling; "
                  "the clock cycle adds the clock pin's own fall, which every cycle spends, so that a flop "
                  "that moves work onto the falling edge does not look cheaper for it."]
    return "\n".join(lines) + "\n"


def write_datasheet(cell: str, gds: Path, liberty_tt: Path, out_dir: Path, kit_cell: str | None = None,
                    summary: str = "", kit_our_flow: Path | None = None,
                    monitors: dict[str, str] | None = None, libraries: dict[str, Path] | None = None,
                    mc: dict | None = None) -> Path:
    """Write out_dir/<short>.md and its picture <short>.svg; returns the Markdown path.
    kit_cell defaults to the kit cell of the same short name (inv_1 -> sky130_fd_sc_hd__inv_1);
    summary is an optional one-line description under the title. A flop with a monitor output
    (monitors: pin -> kind) gets its section, from the Liberty of every corner (libraries: corner
    -> path) and the Monte Carlo report (mc), and its plot <short>_window.svg."""
    short = cell.split("__", 1)[-1]
    kit_cell = kit_cell or f"{KIT_LIBRARY}__{short}"
    abstract = lef.layout_abstract(gds, cell)
    ours = liberty.read_liberty(liberty_tt)
    if cell not in {c.name for c in ours.cells}:
        raise ValueError(f"{liberty_tt} has no cell {cell}")
    kit_ref = kit_root() / "libs.ref" / KIT_LIBRARY
    kit = liberty_cell(kit_ref / "lib" / f"{KIT_LIBRARY}__{ours.corner}.lib", kit_cell)
    same_flow = liberty_cell(kit_our_flow, kit_cell) if kit_our_flow else None
    kit_macro = lef.read_lef(hd_lef()).get(kit_cell)
    kit_size = None if kit_macro is None else (kit_macro.width, kit_macro.height)
    markdown = out_dir / f"{short}.md"
    monitor = []
    for pin, kind in (monitors or {}).items():
        data = spec.load()
        plot = f"{short}_window.svg"
        write_atomic(out_dir / plot, window_svg({c: margin.stated_zones(short, p, data) for c, p in libraries.items()},
                                                data.sdc["period"] / 2))
        monitor = monitor_lines(short, pin, kind, libraries, plot, mc)
    text = datasheet_text(cell, abstract, ours, kit_cell, kit, kit_size, f"{short}.svg", summary, same_flow, monitor)
    write_atomic(out_dir / f"{short}.svg", layout_svg(gds, cell))
    write_atomic(markdown, text)
    return markdown
