# poly-sentry

Fingered SKY130 device PCells in plain Python and gdstk, and the timing-monitor standard cells
built from them, each signed off the way a library designer signs off a cell: DRC-clean in Magic
and in the kit's KLayout deck, LVS-clean against a hand-written schematic, simulated after
extraction, characterised into Liberty by our own ngspice runs, and placed and routed in a block.

## On a fresh machine

    make            # sets up .venv and builds every cell and its views into build/
    make check      # the tests: DRC, LVS, extracted ngspice, views, the routed block

The tools are used where the machine has them: Magic, netgen, KLayout, ngspice, OpenROAD/OpenSTA,
Icarus Verilog and the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`). `.ci/run` is what CI
runs: it installs what is missing, then `make check`, and prints `UNMET.md`, the one list of
figures not yet met.

## Commands

    poly-sentry pcell nfet --w 0.84 --l 0.15 --nf 4 --device nfet_01v8_lvt
    build/pcells/nfet_w840_l150_nf4_sky130_fd_pr__nfet_01v8_lvt.gds
    poly-sentry pcell pfet --w 0.30 --l 0.15
    error: width 300 is below the minimum 420 (diff width)
    poly-sentry pcell ntap --h 0.51
    poly-sentry cell inv_1          # build/cells/poly_sentry__inv_1.gds

From Python:

    from polysentry import Rules, nfet, ptap
    r = Rules.load("rules/sky130a.toml")
    m = nfet(r, w=0.84, l=0.15, nf=4, device="nfet_01v8_lvt")
    m.terminals   # S, D (li1), G (poly), in dbu; fingers alternate S/D/S

## The chain, one folder each

| step | where | what |
|---|---|---|
| rules | `rules/sky130a.toml`, `polysentry/rules` | layer roles, per-layer and in-device rules, the five MOS devices; every entry cites its SKY130 rule |
| pcells | `polysentry/pcells` | nfet, pfet (W per finger, S/D/S, vertical gates, origin at the active's lower-left), ntap, ptap |
| cells | `spec/library.toml`, `polysentry/cells`, `schematics/` | the hd row template; inv_1, tap_1, fill_1 (names `poly_sentry__*`); hand-written schematics |
| views | `polysentry/views`, `library/` | LEF from the layout, Liberty from ngspice, Verilog with specify, datasheets |
| signoff | `polysentry/signoff`, `blocks/` | Magic and KLayout DRC, Magic extraction + netgen LVS, extracted simulation, OpenROAD block, OpenSTA, kit XOR |

Generated files go to `build/` (never committed); the views a library user needs are committed in
`library/` and CI checks that they equal what the sources regenerate.
