# OpenROAD's detailed-router pin access on one instance of each cell in each orientation a block
# can give it. Every value comes from the variables pnr.py sets before sourcing this file.

read_lef $tech_lef
foreach lef $cell_lefs { read_lef $lef }
read_verilog $verilog
link_design $design
initialize_floorplan -site $site -die_area $die_area -core_area $core_area
make_tracks
foreach {inst x y orient} $placements {
  place_inst -name $inst -location [list $x $y] -orientation $orient -status FIRM
}
place_pins -hor_layers $io_hor_layer -ver_layers $io_ver_layer
set_routing_layers -signal $min_layer-$max_layer
pin_access
puts PS_DONE
