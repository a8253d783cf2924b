# Routed wrapper of one cell in OpenROAD; python -m jestile.layout.routed route writes plan.tcl, which sets every
# variable used here, and sources this script
read_lef $tech_lef
read_lef $cell_lef
read_verilog $verilog
link_design $top

initialize_floorplan -die_area [list 0 0 $die_width $die_height] -core_area [list 0 0 $die_width $die_height] \
    -site unithd

# the kit's standard tracks
foreach {layer x_offset x_pitch y_offset y_pitch} $tracks {
    make_tracks $layer -x_offset $x_offset -x_pitch $x_pitch -y_offset $y_offset -y_pitch $y_pitch
}

# the cell
set block [ord::get_db_block]
set instance [$block findInst $instance_name]
$instance setLocation [ord::microns_to_dbu $cell_x] [ord::microns_to_dbu $cell_y]
$instance setPlacementStatus FIRM

# IO pins on the far edge
foreach {name x} $io_pins {
    place_pin -pin_name $name -layer $io_layer -location [list $x $die_height] -pin_size $io_size \
        -force_to_die_boundary
}

# VSS and DUMP: OpenROAD routes signal nets only, so each gets a drawn special wire
set tech [ord::get_db_tech]
foreach {name use boxes vias} $special {
    set net [$block findNet $name]
    $net setSpecial
    $net setSigType $use
    [$block findBTerm $name] setSigType $use
    set wire [odb::dbSWire_create $net ROUTED]
    foreach {layer x0 y0 x1 y1} $boxes {
        odb::dbSBox_create $wire [$tech findLayer $layer] [ord::microns_to_dbu $x0] [ord::microns_to_dbu $y0] \
            [ord::microns_to_dbu $x1] [ord::microns_to_dbu $y1] STRIPE
    }
    foreach {via x y} $vias {
        odb::dbSBox_create $wire [$tech findVia $via] [ord::microns_to_dbu $x] [ord::microns_to_dbu $y] STRIPE
    }
}

# The cell's pins touch its bottom edge a little below a global routing cell boundary, so the router reaches them
# from the cells below; a pin in a cell that lies mostly over the block could be left only across the block.
set_routing_layers -signal $routing_layers
global_route -guide_file $guide
set lines [[$block getGCellGrid] getGridY]
set found 0
foreach line $lines {
    if {$line > [ord::microns_to_dbu $cell_y] && $line <= [ord::microns_to_dbu [expr {$cell_y + $gcell_clearance}]]} {
        set found 1
    }
}
if {!$found} {
    puts "route: no global routing cell boundary lies within $gcell_clearance um above the cell's bottom edge"
    exit 1
}

set_thread_count 1
detailed_route -output_drc $drc_report -droute_end_iter $iterations -verbose 1
write_def $def
exit
