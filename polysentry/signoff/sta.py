"""Sign-off STA of a routed block: every corner of the spec, with the RC deck paired with it.
Setup and hold are checked at every corner; the gate reports setup at the spec's setup corner
(slow models, max RC) and hold at its hold corner (fast models, min RC) first.

The SDC is generated from the spec's [sdc] and [limits] and the few values a block's config may
set (a given SDC is refused unless every value in it is those); derates come from [derates]. The
gate fails on a negative slack (pulse widths too), an unconstrained endpoint, a register input (its
clock aside) without a check on both sides, registers without setup, hold or pulse width checks,
an unclocked register, an unannotated net, or a transition, capacitance or fanout violation.
"""
from __future__ import annotations

import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

from polysentry import spec as spec_mod
from polysentry.cells import CELLS
from polysentry.signoff import kit
from polysentry.signoff.kit import ToolError
from polysentry.signoff.pnr import BLOCKS, Layout, instances, load_block, run_openroad

TEMPLATE = Path(__file__).with_name("sta.tcl")
RC_DECK = "libs.tech/openlane/rules.openrcx.sky130A.{rc}.calibre"  # in $PDK_ROOT/sky130A

# What a block's config may set in its own [sdc]; everything else is the spec's, shared by all.
BLOCK_SDC_KEYS = ("clock", "clock_port", "reset_port", "period")
SDC_HEADER = ("# Generated from spec/library.toml [sdc] and [limits] and the block's [sdc] by "
              "polysentry.signoff.sta.")


def sdc_values(spec: spec_mod.Spec, block: dict | None = None) -> dict:
    """The values of a block's SDC: the spec's [sdc] and [limits], the block config's [sdc], and
    the shadow-latch cell its netlist uses, if any (shadow_cell, its data pin shadow_data)."""
    own = (block or {}).get("sdc", {})
    foreign = sorted(set(own) - set(BLOCK_SDC_KEYS))
    if foreign:
        raise ValueError(f"a block's [sdc] may set only {', '.join(BLOCK_SDC_KEYS)}, not "
                         f"{', '.join(foreign)}: shared values live in spec/library.toml")
    return {**spec.sdc, **own, **spec.limits, **(_shadow_values(spec, block) if block else {})}


def _shadow_values(spec: spec_mod.Spec, block: dict) -> dict:
    name = block["design"]["name"]
    used = {cell for cell, _ in instances((BLOCKS / name / block["design"]["verilog"]).read_text()).values()}
    shadows = {spec.cell_name(short): c.logic.ff.next_state for short, c in CELLS.items()
               if "shadow" in c.logic.monitors.values() and spec.cell_name(short) in used}
    if len(shadows) > 1:
        raise ValueError(f"block {name} uses the shadow-latch cells {sorted(shadows)}: its SDC holds the "
                         "short-path exception of one")
    for cell, pin in shadows.items():
        return {"shadow_cell": cell, "shadow_data": pin}
    return {}


def sdc_commands(values: dict) -> tuple[str, ...]:
    """The block's SDC, one command a line: {name} is a key of values. The same table writes the
    SDC and reads one back, so a value cannot be written in one way and read in another.
    set_units makes OpenSTA warn (STA-0345, an error here) when the Liberty's time or
    capacitance unit is not the spec's ns and pF."""
    if "clock_port" in values:
        # The library has no clock buffer: the clock reaches the flops as a routed net through
        # the netlist's inverters, and its delay and skew are timed as extracted.
        clock = ("create_clock -name {clock} -period {period} [get_ports {clock_port}]",
                 "set_propagated_clock [all_clocks]")
    else:
        clock = ("create_clock -name {clock} -period {period}",)
    # Launched from the falling edge (as by a reset synchroniser on it); this replaces the
    # rising-edge delay the line before sets on the port.
    reset = ("set_input_delay {input_delay} -clock {clock} -clock_fall [get_ports {reset_port}]",
             ) if "reset_port" in values else ()
    # A shadow latch holds D from the clock's rise to its fall: data launched by a rising edge must
    # not reach D before the fall plus the Liberty's hold_falling. OpenSTA checks hold_falling
    # against the fall before the launch unless the hold edge moves one cycle on; only for data
    # launched by a rise, and only through those D pins (other falling-edge captures keep theirs).
    shadow = ('set_multicycle_path -hold -1 -rise_from [get_clocks {clock}] -through [get_pins -of_objects '
              '[get_cells -filter "ref_name == {shadow_cell}"] -filter "lib_pin_name == {shadow_data}"] '
              '-fall_to [get_clocks {clock}]',) if "shadow_cell" in values else ()
    return (
        "set_units -time ns -capacitance pF",
        *clock,
        "set_input_delay {input_delay} -clock {clock} [all_inputs -no_clocks]",
        *reset,
        *shadow,
        "set_output_delay {output_delay} -clock {clock} [all_outputs]",
        "set_input_transition {input_transition} [all_inputs]",
        "set_load {output_load} [all_outputs]",
        "set_max_transition {max_transition} [current_design]",
        "set_max_capacitance {max_capacitance} [current_design]",
        "set_max_fanout {max_fanout} [current_design]",
    )


# What sta.tcl reports. A slack must be finite and not negative; OpenSTA gives 1e30 for "no
# path" or "no limit", so a slack that large fails as well. A count must be 0.
SLACKS = ("setup_slack", "hold_slack", "transition_slack", "capacitance_slack", "fanout_slack")
COUNTS = ("transition_violations", "capacitance_violations", "fanout_violations",
          "unconstrained_endpoints", "unchecked_register_pins", "unclocked_registers")
# How many checks were timed: register inputs (clocks aside) with a setup or recovery slack, and
# with a hold or removal slack. A block with registers must have some of each.
CHECK_COUNTS = ("setup_checks", "hold_checks", "pulse_width_checks")
# A line of OpenSTA's min_pulse_width report: pin (high|low), required, actual, slack (MET|VIOLATED).
PULSE_WIDTH = re.compile(r"^(\S+) \((?:high|low)\)\s+(\S+)\s+(\S+)\s+(\S+) \((?:MET|VIOLATED)\)$", re.M)
NO_PATH = 1e20


@dataclass(frozen=True)
class CornerTiming:
    """Figures of one corner; times in ns, capacitances in pF. The transition, capacitance and
    fanout slacks are margins to the tighter of the spec's limit and the Liberty's."""
    corner: str
    rc: str
    setup_slack: float
    hold_slack: float
    transition_slack: float
    capacitance_slack: float
    fanout_slack: float
    transition_violations: int
    capacitance_violations: int
    fanout_violations: int
    unconstrained_endpoints: int
    unchecked_register_pins: int    # sides (max, min) of register inputs, clock aside, with no check
    unclocked_registers: int
    setup_checks: int
    hold_checks: int
    pulse_width_checks: int     # clock pins' high and low pulses
    pulse_width_slack: float    # the least (ns); NO_PATH without a check
    short_path_checks: int      # paths to a shadow latch's data pin timed against the clock's fall
    short_path_slack: float     # the least (ns); NO_PATH without a check
    registers: int
    unannotated_drivers: int    # drivers the SPEF left without parasitics, fully or partly
    spef: Path
    log: Path

    def failures(self) -> list[str]:
        why = [f"{n} {getattr(self, n):g}" for n in SLACKS if not 0 <= getattr(self, n) < NO_PATH]
        why += [f"{n} {getattr(self, n)}" for n in (*COUNTS, "unannotated_drivers")
                if getattr(self, n)]
        for kind in ("pulse_width", "short_path"):
            if getattr(self, f"{kind}_slack") < 0:
                why.append(f"{kind}_slack {getattr(self, f'{kind}_slack'):g}")
        if self.registers:
            why += [f"{n} 0 with {self.registers} registers" for n in CHECK_COUNTS if not getattr(self, n)]
        return [f"{self.corner}: {w}" for w in why]


@dataclass(frozen=True)
class Timing:
    corners: tuple[CornerTiming, ...]
    setup_corner: str           # the corners whose setup and hold slacks the gate reports
    hold_corner: str
    sdc: Path
    seconds: float

    def corner(self, name: str) -> CornerTiming:
        return next(c for c in self.corners if c.corner == name)

    @property
    def setup_slack(self) -> float:
        return self.corner(self.setup_corner).setup_slack

    @property
    def hold_slack(self) -> float:
        return self.corner(self.hold_corner).hold_slack

    def report(self) -> list[str]:
        """Setup at the setup corner and hold at the hold corner, then every corner's figures."""
        s, h = self.corner(self.setup_corner), self.corner(self.hold_corner)
        lines = [f"setup slack {s.setup_slack:.4f} ns at {s.corner} ({s.rc} RC)",
                 f"hold slack {h.hold_slack:.4f} ns at {h.corner} ({h.rc} RC)"]
        return lines + [f"{c.corner} ({c.rc} RC): setup {c.setup_slack:.4f} ns, hold "
                        f"{c.hold_slack:.4f} ns, {c.registers} registers, {c.setup_checks} setup and "
                        f"{c.hold_checks} hold checks, {c.pulse_width_checks} pulse widths"
                        + (f" (least slack {c.pulse_width_slack:.4f} ns)" if c.pulse_width_checks else "")
                        + (f", {c.short_path_checks} short-path checks of shadow latches (least slack "
                           f"{c.short_path_slack:.4f} ns)" if c.short_path_checks else "")
                        for c in self.corners]

    def failures(self) -> list[str]:
        return [f for c in self.corners for f in c.failures()]

    @property
    def passed(self) -> bool:
        return not self.failures()


def sdc_text(values: dict) -> str:
    return "\n".join([SDC_HEADER, *(line.format(**values) for line in sdc_commands(values)), ""])


def sdc_errors(text: str, values: dict) -> list[str]:
    """Why an SDC is not the one of these values: each command of sdc_commands exactly once,
    nothing else, and every value equal (numbers to 1e-9 relative)."""
    commands = sdc_commands(values)
    patterns = [re.compile(_placeholders(re.escape(line))) for line in commands]
    expected = values
    errors, seen = [], [0] * len(commands)
    for n, line in enumerate(text.splitlines(), 1):
        line = " ".join(line.split("#", 1)[0].split())
        if not line:
            continue
        hits = [i for i, p in enumerate(patterns) if p.fullmatch(line)]
        if not hits:
            errors.append(f"line {n}: {line!r} is not a command of the block's SDC")
            continue
        seen[hits[0]] += 1
        for key, got in patterns[hits[0]].fullmatch(line).groupdict().items():
            if not same(got, expected[key]):
                errors.append(f"line {n}: {key} is {got}, the spec says {expected[key]}")
    errors += [f"{commands[i]!r} appears {k} times, not once" for i, k in enumerate(seen) if k != 1]
    return errors


def _placeholders(escaped: str) -> str:
    """An escaped command with each {name} a group, a name used twice matching the same text."""
    seen: set[str] = set()

    def group(m: re.Match) -> str:
        name = m.group(1)
        first = name not in seen
        seen.add(name)
        return rf"(?P<{name}>\S+)" if first else f"(?P={name})"
    return re.sub(r"\\\{(\w+)\\\}", group, escaped)


def same(text: str, value) -> bool:
    if isinstance(value, str):
        return text == value
    try:
        return math.isclose(float(text), float(value), rel_tol=1e-9, abs_tol=0.0)
    except ValueError:
        return False


def rc_deck(rc: str) -> Path:
    """The openrcx rule deck of an RC corner: nom, min or max."""
    return kit.kit_root() / RC_DECK.format(rc=rc)


def sta_variables(layout: Layout, corner: spec_mod.Corner, spec: spec_mod.Spec, sdc: Path,
                  run_dir: Path) -> dict:
    """Everything sta.tcl reads for one corner."""
    shadow = sdc_values(spec, load_block(layout.block))
    return {
        "corner": corner.name, "odb": layout.odb, "liberty": layout.cells.liberty[corner.name],
        "rc_deck": rc_deck(corner.rc), "spef": run_dir / f"{layout.top}.{corner.name}.spef",
        "sdc": sdc, "derate_early": spec.derates["early"], "derate_late": spec.derates["late"],
        "shadow_cell": shadow.get("shadow_cell", ""), "shadow_data": shadow.get("shadow_data", ""),
    }


def run_sta(layout: Layout, spec: spec_mod.Spec | None = None, sdc: Path | None = None) -> Timing:
    """Time a routed block at every corner of the spec. Without sdc, the block's is written."""
    spec = spec or spec_mod.load()
    t0 = time.monotonic()
    run_dir = layout.run_dir / "sta"
    run_dir.mkdir(parents=True, exist_ok=True)
    values = sdc_values(spec, load_block(layout.block))
    if sdc is None:
        sdc = run_dir / f"{layout.top}.sdc"
        sdc.write_text(sdc_text(values))
    errors = sdc_errors(sdc.read_text(), values)
    if errors:
        raise ValueError(f"{sdc} is not the block's SDC:\n" + "\n".join(errors))
    corners = tuple(time_corner(layout, c, spec, sdc, run_dir / c.name) for c in spec.corners)
    return Timing(corners, spec.setup_corner.name, spec.hold_corner.name, sdc,
                  time.monotonic() - t0)


def time_corner(layout: Layout, corner: spec_mod.Corner, spec: spec_mod.Spec, sdc: Path,
                run_dir: Path) -> CornerTiming:
    """Extract and time one corner in run_dir, with whatever SDC it is given."""
    run_dir.mkdir(parents=True, exist_ok=True)
    v = sta_variables(layout, corner, spec, sdc.resolve(), run_dir)
    v["spef"].unlink(missing_ok=True)
    log = run_openroad(v, TEMPLATE, run_dir, "sta")
    return corner_timing(corner, log, v["spef"], run_dir / "sta.log")


def corner_timing(corner: spec_mod.Corner, log: str, spef: Path, log_path: Path) -> CornerTiming:
    """The figures sta.tcl printed, once the log shows a complete and trustworthy run."""
    problems = re.findall(r"^\[(?:ERROR|WARNING STA-0345)\b.*$", log, flags=re.M)
    if "PS_DONE" not in log or problems or not spef.is_file():
        raise ToolError(f"STA at {corner.name} failed: see {log_path}\n" + "\n".join(problems))
    results = dict(re.findall(r"^PS_RESULT (\w+) (\S+)$", log, flags=re.M))
    unannotated = re.findall(r"^Found (\d+) (?:partially )?unannotated drivers\.$", log, flags=re.M)
    missing = [n for n in (*SLACKS, *COUNTS, "setup_checks", "hold_checks", "registers", "short_path_checks",
                           "short_path_slack") if n not in results]
    widths = [float(slack) for _, _, _, slack in PULSE_WIDTH.findall(log)]
    if missing or len(unannotated) != 2:
        raise ToolError(f"STA at {corner.name}: no {missing or 'annotation report'} in {log_path}")
    return CornerTiming(corner.name, corner.rc, **{n: float(results[n]) for n in SLACKS},
                        **{n: int(results[n]) for n in (*COUNTS, "setup_checks", "hold_checks")},
                        pulse_width_checks=len(widths), pulse_width_slack=min(widths, default=NO_PATH),
                        short_path_checks=int(results["short_path_checks"]),
                        short_path_slack=min(float(results["short_path_slack"]), NO_PATH),
                        registers=int(results["registers"]),
                        unannotated_drivers=sum(int(n) for n in unannotated), spef=spef,
                        log=log_path)
