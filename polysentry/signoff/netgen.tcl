# Procedures netgen.py calls. Its run script sources this file and calls ps_lvs inside ps_run,
# so that a Tcl error becomes a non-zero exit (netgen itself exits 0 whatever happens).

# schematics: a list of {format file} pairs read into one netlist, e.g. cells' SPICE then the
# Verilog of a routed block that instantiates them.
proc ps_lvs {layout layout_cell schematics schematic_cell setup report} {
    set layout_netlist [readnet spice $layout]
    set schematic_netlist -1
    foreach pair $schematics {
        lassign $pair format file
        if {$schematic_netlist < 0} {
            set schematic_netlist [readnet $format $file]
        } else {
            readnet $format $file $schematic_netlist
        }
    }
    lvs [list $layout_netlist $layout_cell] [list $schematic_netlist $schematic_cell] \
        $setup $report -json
}

# Each cell of one layout netlist against the cell of the same name in one schematic netlist:
# one netgen start for many, a report (and its JSON) per cell in report_dir.
proc ps_lvs_each {layout schematic cells setup report_dir} {
    set layout_netlist [readnet spice $layout]
    set schematic_netlist [readnet spice $schematic]
    foreach cell $cells {
        lvs [list $layout_netlist $cell] [list $schematic_netlist $cell] $setup \
            [file join $report_dir $cell.out] -json
    }
}

proc ps_run {script} {
    if {[catch {uplevel #0 $script} err]} {
        puts "PS_ERROR: $err"
        exit 3
    }
    puts "PS_DONE"
}
