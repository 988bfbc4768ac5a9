# Merge a routed block into one GDS with Magic: the cells' GDS as drawn (read-only, written
# back verbatim), the routing and pins from the DEF. Variables come from pnr.py.
# A Tcl error does not make Magic exit non-zero: catch it and exit 1.
if {[catch {
  if {[tech name] ne "sky130A"} { error "tech is [tech name], not sky130A: wrong rcfile" }
  gds readonly true
  gds rescale false
  foreach f $cell_gds { gds read $f }
  lef read $tech_lef
  def read $def
  load $design
  select top cell
  gds write $out_gds
} msg]} {
  puts "poly-sentry: merge failed: $msg"
  exit 1
}
puts "poly-sentry: merge done"
exit 0
