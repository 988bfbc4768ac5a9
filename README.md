# poly-sentry

Fingered SKY130 device PCells in plain Python and gdstk, and the timing-monitor standard cells
built from them, each signed off the way a library designer signs off a cell: DRC-clean in Magic
and in the kit's KLayout deck, LVS-clean against a hand-written schematic, simulated after
extraction, characterised into Liberty by our own ngspice runs, and placed and routed in a block.

## On a fresh machine

Two commands, in the clone's top folder:

    make                    # sets up .venv, builds every cell and its views into build/ (tens of CPU-minutes)
    make check              # the tests: DRC, LVS, extracted ngspice, views, the routed blocks

`make` puts the package and its command `poly-sentry` in `.venv`; the examples below call
`poly-sentry` and `python` as on its PATH, so activate it first (`make setup` alone sets it up
without building):

    . .venv/bin/activate

The tools are used where the machine has them: Magic, netgen, KLayout, ngspice, OpenROAD/OpenSTA,
Icarus Verilog and the sky130A kit in `$PDK_ROOT/sky130A` (set `PDK_ROOT` yourself; `.ci/run`
takes `/opt/pdk` when it is unset; without the kit a command says `nokit: ...` and exits 3).
`.ci/run` is what CI runs: it installs what is missing, then `make check`, and prints `UNMET.md`,
the one list of figures not yet met.

`make check` runs the tests in three stages and stops at the first that fails, naming it
(`check: stage central failed`): **central** (the central cells inv_1 and tap_1, and the routed
check blocks), then **sequential** (sequential cells and their Liberty arcs), then **rest**
(everything else). `make check-central` (or `-sequential`, `-rest`) runs one stage.
`tests/conftest.py` gives each test module its stage, and a test run for one cell (a `short`
parameter) that cell's stage; the central cells are listed in `spec/library.toml` [signoff].
CI must end within 60 minutes on 2 cores: `.ci/run` on a fresh clone under `taskset -c 0,1`
(empty HOME, CI=true) took 1690 s on 17 December 2026, with the PCell grid and rule cases of
issue 7 (central 20.2 min, most of it characterising the library at three corners and the kit's
cells through our flow; sequential 5.1 min, its benches; rest 2.6 min); with the monitor code,
on 8 cores (6 jobs), 774 s. It prints its own wall time on its last line. The characterizer runs as many ngspice processes as the process may use cores.

## Make targets

One target per step of the chain; each gate prints its problems and exits non-zero on any.

    make cells          # build every cell's GDS into build/cells/
    make views          # regenerate the views into build/views/ (characterises every cell)
    make drc            # one sign-off gate (the table below); likewise:
    make pcells
    make lvs
    make pex
    make match
    make xor
    make block
    make margin
    make mc             # mismatch Monte Carlo of the monitor flops (MC_SAMPLES ?= 200), report in reports/ (committed; the datasheet states it)
    make check-central  # one CI stage of the tests; likewise check-sequential, check-rest
    make library        # copy the regenerated views into library/
    make benchmark      # time every step from nothing (reported, not tested)

| gate | what it checks |
|---|---|
| drc | Magic drc(full) on a flat copy (on a hierarchy Magic's listing missed errors between shapes of the top cell itself) and the kit's KLayout deck (feol, beol, offgrid): each logic cell between our taps, a 3 x 2 abutment array with flipped rows, a cell meeting its copy corner to corner, a cell between kit cells |
| pcells | the PCell grid (`polysentry/signoff/grid.py`, 297 variants): every device x W (minimum, 1, 5 um) x L (minimum, 0.5, 1 um) x nf (1, 2, 7, 16) x dummies (0, 1, 2) x gate contact (none, top, bottom, both), each (nf, dummies, gate contact) at one (W, L) in turn, each inside a guard ring of its body's kind; guard rings of both kinds, with and without met1, from the smallest inner size; via stacks over every pair of li1 ... met5 at 1 x 1, 2 x 1 and 3 x 2 cuts. Both DRC decks on every layout; Magic's extraction of every MOS variant (one device per finger, W summed and L exactly as asked) against a schematic written from its parameters, netgen merging the fingers; every ring's tap one closed ring; every via stack's two ends one net |
| lvs | Magic extraction against the hand-written schematic in `schematics/`, netgen judged strictly |
| pex | ngspice on the extraction with R and C against the Verilog model (Icarus) at tt, ss and ff: every input vector of a combinational cell; for a flop, a 27-step sequence (clear while the clock runs and while it is high or low, capture of 0 and 1 on rising edges, no change on falling edges or while the clock is steady), Q read at the end of every step; a flop with a monitor output has its monitor's steps after it (a shadow's output raised by D changing in the high phase and cleared; a canary's kept 0 by D changing well before the edge), read with Q |
| match | committed LEF and SPICE netlist equal to the regenerated ones, the LEF on the layout, its antenna areas (ANTENNAGATEAREA on inputs, ANTENNADIFFAREA on outputs, written from the layout's nets) equal to those of Magic's extraction; every Liberty figure within 1 % or 0.5 ps, each output's max_capacitance where its transition reaches max_transition |
| xor | KLayout XOR of diffusion (diff and tap), poly and met1 against every sky130_fd_sc_hd cell: no equal |
| margin | each timing-monitor flop (a Logic with monitors: edff_r's shadow ERR, canary_r's WARN) on its extraction with R and C at every corner, against its committed Liberty: D edges every `[signoff.margin] step` (25 ps) from the previous CLK fall to this one, both edges, many to a transient after a reset; the monitor must fire across the stated window (ps_window_open/close_*) or guard band (ps_guard_open/close_*), never fire in the quiet zones (from the previous fall plus the shadow's hold_falling to R less D's setup; the canary's before ps_guard_quiet_* and from D's hold_rising to the fall), Q right where stated; between the shadow's quiet zone and window Q right or ERR (no silent miss). `make mc` runs the zones' end points and bisects each sample's real edges to 2 ps on tt_mm, ss_mm, ff_mm, seeds 1..N (`polysentry/signoff/margin.py`) |
| block | each block of `spec/library.toml` [signoff] blocks placed and routed by OpenROAD, then its `check_antennas` on the cells' antenna areas; its merged GDS through both DRC decks and LVS as a user runs it: Magic's extraction against the routed netlist with its taps, read after the library's SPICE netlist (`library/spice/`); OpenSTA at every corner with its RC deck, the SDC generated from the spec and the block's config, the spec's derates; reports the cell count, antenna violations, gate pins checked and the worst ratio, setup slack at ss_100C_1v60 (max RC), hold slack at ff_n40C_1v95 (min RC), the setup, hold and pulse width checks timed, and run times; fails on an antenna violation or an input pin left unchecked, a negative slack at any corner (pulse widths too), an unconstrained endpoint, a register input without a check on both sides, registers without setup, hold or pulse width checks, an unclocked register, an unannotated net, or a limit broken |

Every entry of the rule table has a case drawn at its limit and one grid step past it
(`tests/rule_cases.py`; the test walks the table, so an entry without a case fails): Magic's
drc(full) and the KLayout deck must flag the rule past the limit and not at it, under the name each
tool gives it (`tests/test_rule_cases.py`). Magic flags 81 of the 100 entries; the other 19
(implant, threshold-marker and npc widths and spacings, the grid, ct.4, via4.4, licon.4, licon.15,
lvtn.4b, difftap.11) are a row of UNMET.md: the KLayout deck flags 14 of them, neither tool
nsd.10a, psd.10a, lvtn.4b, licon.15, difftap.11.

Three corners, each with the RC deck the spec pairs with it: tt_025C_1v80 (nom), ss_100C_1v60
(max), ff_n40C_1v95 (min). Every cell has a Liberty file at each (`library/lib/`); `[sta]` in the
spec names the corner whose setup slack and the one whose hold slack the block gate reports.

### Check blocks

One folder per design under `blocks/`, each with a small `config.toml` (floorplan utilization
and margin, PDN straps, routing layers, and the few SDC values particular to it) and a
hand-written structural netlist. The core is sized from the cells' LEF areas, so a block follows
its cells as their layouts change.

- `inv_chain`: four chains of inv_1 between input and output ports, timed on a virtual clock.
- `johnson16`: a 16-bit Johnson counter of dffr_1 with an active-low reset, its feedback, clock
  tree and reset tree built from inv_1 (the library has no buffer, so no net drives more than
  eight pins). CLK is a real clock port, routed as a net and timed propagated; RESET_B is
  launched from the falling clock edge so that its release is checked for recovery and removal
  mid-cycle. With the taps it uses every cell of the library; every flop's D is checked for
  setup and hold and its RESET_B for recovery and removal at every corner.

Each signal pin of a generated cell is drawn on li1 and, on one point of the pin grid, on met1: an
mcon and a met1 pad (spec [row] `pin_access`, the kit tech LEF's M1M2_PR pad) that no other net's
met1 comes nearer than met1's spacing, so that a block's router can land a via on it. OpenROAD's
router found no access point to a li1-only pin among the cell's own met1 routing. `make match`
checks every committed LEF for such a pad and runs OpenROAD's pin access on one instance of each
cell in every orientation a block gives it.

## Commands

What you type follows `$ `; the other lines are what it prints.

    $ poly-sentry pcell nfet --w 0.84 --l 0.15 --nf 4 --device nfet_01v8_lvt
    build/pcells/nfet_w840_l150_nf4_sky130_fd_pr__nfet_01v8_lvt.gds
    $ poly-sentry pcell pfet --w 0.30 --l 0.15
    error: width 300 is below the minimum 420 (diff width)
    $ poly-sentry pcell nfet --w 0.84 --nf 3 --dummies 2 --gate-contact both
    build/pcells/nfet_w840_l150_nf3_sky130_fd_pr__nfet_01v8_d2_gcboth.gds
    $ poly-sentry pcell guardring --inner 6.0x3.0 --kind ptap
    build/pcells/guardring_ptap_w6000_h3000.gds
    $ poly-sentry pcell viastack --from li1 --to met3 --cols 2
    build/pcells/viastack_li1_met3_c2_r1.gds
    $ poly-sentry pcell ntap --h 0.51
    build/pcells/ntap_h510.gds
    $ poly-sentry pcell ntap --h 0.51 --out taps
    taps/ntap_h510.gds
    $ poly-sentry pcell ntap --w 0.51
    error: poly-sentry pcell ntap: unrecognized arguments: --w 0.51
    $ poly-sentry cell inv_1
    build/cells/poly_sentry__inv_1.gds

Each PCell kind takes its own options (`poly-sentry pcell KIND --help` lists them), and
`--out DIR` (default `build/pcells`); lengths are in um, defaults in brackets:

| kind | options |
|---|---|
| nfet, pfet | `--w` width per finger [1.0], `--l` [0.15], `--nf` fingers [1], `--device` [nfet_01v8, pfet_01v8], `--dummies N` [0], `--gate-contact none\|top\|bottom\|both` [none] |
| ntap, ptap | `--h` height [1.0] |
| guardring | `--inner WxH` opening (e.g. `6.0x3.0`), `--kind ptap\|ntap` [ptap], `--met1` |
| viastack | `--from LAYER`, `--to LAYER`, `--cols N` [1], `--rows N` [1] |

The exit code is 0 when the file is written (its path is the last line printed), 2 for bad input,
3 without the PDK, 4 when the GDS cannot be written (a folder that cannot be made, a full disk);
after an error no file is left behind. The same sources give the same bytes: every GDS the project
writes, the merged GDS of a block included, records the same fixed time.

A file is named after its variant; every structure in the GDS of a cell or of a PCell the command
writes starts with the library's prefix `poly_sentry__` (the nfet above is the structure
`poly_sentry__nfet_w840_l150_nf4_...`), so that none collides with another generator's when GDS
are merged. Building a cell refuses a structure without it.

From Python:

    $ python
    >>> from polysentry import Rules, nfet, ptap
    >>> r = Rules.load("rules/sky130a.toml")
    >>> m = nfet(r, w=0.84, l=0.15, nf=4, device="nfet_01v8_lvt")
    >>> m.terminals   # S, D (li1), G (poly), in dbu; fingers alternate S/D/S
    >>> from polysentry import guard_ring, via_stack
    >>> ring = guard_ring(r, inner=(6.0, 3.0), kind="ptap")     # ring.terminals["B"]
    >>> stack = via_stack(r, "li1", "met3", cols=2)

What the PCells draw (each module's docstring has the whole of it):

- **nfet, pfet**: gates always vertical (no parameter turns them); W per finger; the origin at the
  diffusion's lower-left; S columns joined on li1 above the diffusion, D below. `dummies=N` adds N
  fingers at each end on the same pitch, W and L, off: gate and outer diffusion tied to S by a poly
  head onto the S bus (right of an odd nf the dummy's inner side is the active D column). Magic
  extracts each dummy as a device; the schematic lists them and netgen merges the parallel ones.
  `gate_contact` puts a poly head with licon, npc and li1 across the fingers above the S bus,
  below the D bus, or both.
- **guard_ring**: a closed tap ring around an opening whose lower-left corner is the origin,
  licon all round at the rules' pitch, li1 over it (met1 and mcon with `met1=True`); an ntap
  ring's nwell covers its inside.
- **via_stack**: every cut from one metal up to another (li1, met1 ... met5), each a cols x rows
  array at its own size and spacing, each metal enclosing the cuts below and above it; centred on
  the origin, its two ends labelled with their layer names.
- Upper limits, each with its reason: W and L up to 100 um (the largest the kit's models are
  binned for); 100 fingers, 4 dummies, 100 cuts a side, 1 mm ring openings (the size of one
  variant).
- Inside a cell, a PCell carries no label (`labels=False`): only the cell's pins name its nets.

## The chain, one folder each

| step | where | what |
|---|---|---|
| rules | `rules/sky130a.toml`, `polysentry/rules` | layer roles, per-layer and in-device rules, the five MOS devices; every entry cites its SKY130 rule |
| pcells | `polysentry/pcells` | nfet, pfet (W per finger, S/D/S, vertical gates, origin at the diffusion's lower-left, dummies, gate contacts), ntap, ptap, guard_ring (a closed ptap or ntap ring around an opening at the origin, li1 or met1 on top; an ntap ring's nwell covers its inside), via_stack (li1 to met5) |
| cells | `spec/library.toml`, `polysentry/cells`, `schematics/` | the hd row template; inv_1, tap_1, dffr_1 (names `poly_sentry__*`), generated by a shared placer and router from a schematic and a description (`cells/`), a cell with parts drawn from our other cells' layouts joined on met2; hand-written schematics |
| views | `polysentry/views`, `library/` | LEF from the layout, Liberty from ngspice (combinational cells in `characterize.py`, flops in `sequential.py`), Verilog with specify, the library's SPICE netlist (the schematics, and the tap as an empty subcircuit, as the kit ships its taps), datasheets |
| signoff | `polysentry/signoff`, `blocks/` | Magic and KLayout DRC, Magic extraction + netgen LVS, extracted simulation, OpenROAD block, OpenSTA, kit XOR, the PCell grid (`grid.py`), closed guard rings (`rings.py`), connectivity (`connect.py`); `models.py` trims the kit's SPICE models for every deck |

## Characterisation

Every ngspice deck the project writes (characterizer, functional check, benches) includes the
corner's kit models trimmed to the devices its netlist instantiates: `polysentry/signoff/models.py`
follows the corner's `.lib`/`.include` chain of `libs.tech/combined/sky130.lib.spice` and keeps the
statements those devices need (build/models/, never committed; a device the corner lacks is an
error). It loads in 0.06 s instead of 6 s and gives the same figures bit for bit.

Flops (a `Logic` of kind `seq` with a Liberty `ff` group) are characterised in the kit's form: the
`ff` group, a clock pin, CLK->Q `rising_edge` and RESET_B->Q `clear` arcs over the 7 x 7 grid, each
input's own internal power (1-D, edges that leave Q as it is), Q's internal power less the related
pin's own edge, capacitances, and leakage with `when` in every reachable state. The definitions
are in `polysentry/views/sequential.py`; `tests/test_flop_bench.py` re-simulates every entry type
with a hand-written deck on the flop's extraction with R and C, at every corner, against the
Liberty the library ships.

Their timing checks (`polysentry/views/checks.py`) are the kit's: `setup_rising` and
`hold_rising` on D (rise and fall constraints), `recovery_rising` and `removal_rising` on RESET_B,
3 x 3 tables over the clock's and the checked pin's slew (spec [characterization.checks]), and
`min_pulse_width` on CLK (high and low) and RESET_B (low), 1-D over the pin's own slew. An entry
is the offset between the two edges' 50 % points at which CLK->Q has grown by 10 % over its value
with the checked edge far away (removal: at which Q, which the clock must leave cleared, moves by
no more than 10 % of the supply); a pulse width is the narrowest pulse after which Q is right with
its delay so bounded (a pulse narrower than its ramps is a runt, and measured as one). Setup and
hold are searched together: the hold of the data edge that leaves a value first, then the setup
of the edge that brings it with the data leaving again at that hold, so that a setup and hold
pair is a window the flop meets (searched apart, setup came out 80 to 170 ps optimistic at tt).
Each entry is one search: at most `steps` transients (the bracket's far end, then bisection and
regula falsi) until the bracket is 0.2 ps wide, 11 to 18 transients in practice; the views step
reports the count per table in `build/views/check_transients.md`. `tests/test_flop_checks.py`
re-measures every check at the tables' first point with its own deck and bisection, at every
corner and on the kit's dfrtp_1 through our flow.

A flop with a monitor output (`Logic.monitors`: edff_r's ERR, a shadow latch; canary_r's WARN, a
canary flop on a delayed D) is characterised as above for Q, the monitor loaded as Q is and never
raised by the tours (every window checks it low; leakage `when` names the ff group's pins only),
and beside it (`polysentry/views/monitor.py`): the monitor pin, without a `function` (Yosys reads
it with `read_liberty -lib` only), with `falling_edge` (cell_rise: it rises at CLK's fall after an
error or warning set up in the cycle before), `rising_edge` (cell_fall: it returns to 0 at CLK's
rise) and `clear` (positive_unate, cell_fall) arcs over the 7 x 7 grid; a shadow's D gets
`hold_falling` (the earliest D edge after CLK's fall that raises no false ERR, judged on ERR's
glitch); and the window, found by bisection at the SDC transition and period (50 % duty) to the
checks' resolution, stated inward by spec [characterization.monitor] `margin` as cell attributes
in ns, declared with `define (name, cell, float)`: edff_r's `ps_window_open_rise|fall` (ERR
fires for a D edge from this long after CLK's rise) and `ps_window_close_rise|fall` (until this
long before CLK's fall); canary_r's `ps_guard_open_*` and `ps_guard_close_*` (the guard band,
before CLK's rise) and `ps_guard_quiet_*` (WARN never fires for earlier D edges; stated outward).
The characterizer takes them with `--monitor ERR=shadow` or `--monitor WARN=canary`. Measured at
tt on the schematic netlists (December 2026, 2 cores): edff_r 1329 transients (the monitor's 393:
hold_falling 288, window 56, arcs 49), canary_r 1061 (the monitor's 105), 2081 CPU-s for the two
(1084 s wall). `tests/test_monitor_bench.py` re-simulates the monitor's three arcs at one grid
point (one transient a cell and corner) and the shadow's `hold_falling` at its table's first point
(its own bisection) with a hand-written deck on each flop's extraction with R and C, at every
corner, against the Liberty the library ships.

Each output's `max_capacitance`, at each corner, is the load at which its transition at the
slowest input slew reaches `max_transition` (1.5 ns), in 0.1 fF steps: inv_1's Y 0.1105 pF at tt,
0.0850 at ss, 0.1232 at ff. Every cell carries the kit's `cell_footprint` (its name without the
drive), so that a resizer that keeps footprints swaps only drives of one cell.

The Verilog model (`library/verilog/poly_sentry.v`) carries the Liberty's checks at the SDC
transition as `$setuphold`, `$recrem` and `$width` with a notifier that makes Q unknown; a
negative hold or recovery is written as 0 (honouring it needs delayed signals). Icarus parses
specify checks but does not run them, so the same limits are also written as plain always blocks,
selected under Icarus (`__ICARUS__`) or by defining `POLY_SENTRY_BEHAVIORAL_CHECKS`.
`library/verilog/poly_sentry__blackbox.v` has the ports only, for tools that need no function;
plain `yosys read_verilog` reads both.

A flop's monitor output (edff_r's ERR, canary_r's WARN: in the Liberty without a function; its kind
comes from the cell's `Logic.monitors`) is modelled as the cell makes it: `~CLK & RESET_B & (IQ ^
shadow)`, the shadow a latch open while CLK is high and cleared with the flop, or the same with a
canary flop that takes D late by the Liberty's guard band (`ps_guard_open_rise` / `_fall`). Its
arcs are edge-sensitive paths (`(negedge CLK => (ERR +: D))` for `falling_edge`, posedge for
`rising_edge`, `negedge RESET_B` for `clear`), and the shadow's `hold_falling` a `$hold` on CLK's
falling edge that makes the shadow unknown.

`python -m polysentry.views.characterize` characterises one netlist, e.g. inv_1's extraction at
one corner (a flop adds `--clocked-on CLK --next-state D --clear '!RESET_B'` with `--output Q=IQ`):

    $ poly-sentry signoff extracted
    $ python -m polysentry.views.characterize --cell poly_sentry__inv_1 --output 'Y=!A' \
        --netlist build/extracted/poly_sentry__inv_1.pex.spice --area 3.7536 \
        --corner tt_025C_1v80 --out-dir build/char --run-dir build/char/run

In the views step the characterizer runs as many ngspice processes at once as the process has
cores (`os.sched_getaffinity`). Measured in December
2026 on 2 cores: the views step takes 32.6 minutes, the timing checks about two thirds of it
(63 searches a flop and corner, 2571 transients for dffr_1 at three corners, 0.6 to 0.9 CPU-s a
transient), and the kit's cells through our flow 5.6 minutes (426 transients).

Generated files go to `build/` (never committed); the views a library user needs are committed in
`library/` and CI checks that they equal what the sources regenerate.

## Timing monitors (not yet in the library)

The error-detecting flops of issue 8 are in the tree but not yet among spec [library] cells:
their schematics (`schematics/poly_sentry__edff_r.spice`, `poly_sentry__canary_r.spice`, header
comments say how they work), descriptions (`cells/edff_r.toml`, `cells/canary_r.toml`), and the
code every view and gate needs for them; the branch `edff` holds edff_r in the library.

- **edff_r**: dffr_1 device for device (its description lists dffr_1 as a *part*, drawn as
  dffr_1's own layout is, and refuses a schematic whose copy of it differs); a shadow latch,
  transparent while CLK is high, with its own input and clock inverters; a comparator of two
  transmission gates, the main flop on their gates (Q and an inverter of it) and the shadow on
  their diffusion; ERR = !CLK & (Q xor shadow) & RESET_B (a nand2, then a nor2 on CLK itself), so
  ERR is 0 while CLK is high (when Q and the shadow move: a sticky OR sampling it on CLK's rise sees
  no glitch) and during reset, and valid from CLK's fall to its next rise. The comparator's main
  and shadow inputs exchanged compute the same XOR; netgen tells the two circuits apart (main on
  gates, shadow on diffusion).
- **canary_r**: dffr_1 with a second flop on D delayed by three inverters (two long-channel), the
  same comparator and gate; WARN is 1 when the main flop caught D and the canary missed it.
- **Layout**: a cell with `[layout] parts` is our other cells drawn as they are, then its own
  columns generated as a cell of their own; shared nets are pins of both, joined over their met1
  pads on met2 (the LEF lists met2 as OBS). edff_r built this way is clean in both DRC decks and
  LVS, 58 sites wide (the columns widen from 20 to 36 sites while the router converges; the whole
  flop as one set of columns never converged). So wide a cell needs a tap on each side: the DRC
  gate's rows put a tap in wherever the cells since the last would run longer than twice spec
  [signoff] `tap_distance`, as a block's tapcell spaces them.
- **Characterisation** (`polysentry/views/monitor.py`, below), **margin test and Monte Carlo**
  (`polysentry/signoff/margin.py`, `make margin`, `make mc` into `reports/`), the Verilog model,
  the datasheet's window section and plot, the STA's short-path exception (`set_multicycle_path
  -hold -1 -rise_from ... -through <shadow cell>/D -fall_to ...`, written only for a block that
  uses a shadow cell, its checks reported apart) are tested on the schematics and hand-written
  Liberty cases (`tests/cases/margin_tt.lib`, `tests/cases/monitor_flops.lib`).

## Packages

Python 3.11 with `gdstk` (drawing), `pytest` and `pytest-xdist` (tests), all from PyPI into `.venv`;
TOML is read with the standard library's `tomllib`. Every package the request names is served.

## How our cells compare

`library/datasheets/inv_1.md` puts `poly_sentry__inv_1` next to `sky130_fd_sc_hd__inv_1` twice, and
`dffr_1.md` puts `poly_sentry__dffr_1` next to `sky130_fd_sc_hd__dfrtp_1` the same way: as
the kit's Liberty gives it, and as our own flow (Magic extraction with R and C, our characterizer)
gives the kit's cell (at tt, on the grid points around the SDC point, all the figures need). Only the second is like for like: the kit's Liberty was characterised
elsewhere, and our flow puts the kit's own inverter some 30 % slower on the rising edge than it.
