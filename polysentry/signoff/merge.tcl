# Merge a routed block into one GDS with Magic: the cells' GDS as drawn (read-only, so written
# back verbatim), the routing and the pins from the DEF. Variables come from pnr.py.
source [file join [file dirname [info script]] magic.tcl]

ps_run {
  if {[tech name] ne "sky130A"} { error "tech is '[tech name]', not sky130A" }
  # Only the cells read here: never one from the kit's folders on the magicrc's search path.
  path search .
  gds readonly true
  gds rescale false
  foreach f $cell_gds { gds read $f }
  lef read $tech_lef
  def read $def
  load $design
  select top cell
  # Magic writes the time of writing into the file: pnr.fix_dates replaces it with a fixed one.
  gds write $out_gds
}
