# Procedures magic.py calls. Its run script sources this file and calls one ps_* procedure
# inside ps_run, so that a Tcl error becomes a non-zero exit (Magic itself would exit 0).

proc ps_run {script} {
    if {[catch {uplevel #0 $script} err]} {
        puts "PS_ERROR: $err"
        exit 3
    }
    puts "PS_DONE"
    quit -noprompt
}

proc ps_read_layout {gds top} {
    # A wrong or empty rcfile silently loads a minimal tech that finds no errors.
    if {[tech name] ne "sky130A"} {
        error "tech is '[tech name]', not sky130A"
    }
    # The magicrc adds the kit's cell folders to the search path; clear it so that no cell is
    # ever loaded from there (Magic would write .ext files beside it).
    path search .
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $top] < 0} {
        error "no cell $top in $gds"
    }
}

# The layout flattened into a cell named $top, loaded. The original is renamed first: renaming
# the flattened copy to a name once used is refused.
proc ps_flatten {top} {
    set hier ${top}__ps_hier
    if {[lsearch -exact [cellname list allcells] $hier] >= 0} {
        error "cell name $hier is taken"
    }
    cellname rename $top $hier
    load $hier
    flatten $top
    load $top
    if {[cellname list self] ne $top} {
        error "flattening did not give a cell $top"
    }
}

proc ps_drc {gds top report} {
    ps_read_layout $gds $top
    # Flat: on a hierarchy, Magic's listing missed shapes of the top cell itself (a li.3
    # spacing between two of them) while it listed its subcells' errors.
    ps_flatten $top
    drc style drc(full)
    drc euclidean on
    select top cell
    drc check
    drc catchup
    select top cell
    set why [drc listall why]
    set out [open $report w]
    puts $out "scale [cif scale out]"
    foreach {rule boxes} $why {
        foreach box $boxes {
            puts $out "[join $box { }]\t$rule"
        }
    }
    close $out
}

proc ps_extract {gds top spice parasitics} {
    ps_read_layout $gds $top
    # Flat, so that one flat subckt named $top comes out.
    ps_flatten $top

    select top cell
    if {$parasitics} {
        extract style ngspice()
        extract do local
        extract do capacitance
        extract do coupling
        extract do adjust
        extract do resistance
        extract all
        extresist tolerance 10
        extresist all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice extresist on
    } else {
        extract no capacitance
        extract no coupling
        extract no resistance
        extract no adjust
        extract all
        ext2spice lvs
    }
    ext2spice -o $spice
}

# Each of several cells of one layout into <cell>.spice, flat, LVS style: one Magic start and
# one extraction of the whole layout for many cells (their ports are their own pin labels).
proc ps_extract_each {gds top cells} {
    ps_read_layout $gds $top
    load $top
    select top cell
    extract no capacitance
    extract no coupling
    extract no resistance
    extract no adjust
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    foreach cell $cells {
        if {[lsearch -exact [cellname list allcells] $cell] < 0} {
            error "no cell $cell in $gds"
        }
        ext2spice -o $cell.spice $cell
    }
}
