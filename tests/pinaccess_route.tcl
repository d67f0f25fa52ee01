# flint12t pin-access floorplan

source $env(FLINT_SETUP)
source [file join [file dirname [file normalize [info script]]] .. block taps.tcl]

# read the libraries and the netlist
foreach lef $lefs {
    read_lef $lef
}
read_verilog $netlist
link_design $top

# make the rows and tracks
initialize_floorplan -die_area $die -core_area $core -site $site
set block [ord::get_db_block]
set rows [$block getRows]
if {[llength $rows] != $row_count} {
    error "pinaccess: the floorplan has [llength $rows] rows, the plan $row_count"
}
foreach row $rows {
    if {[$row getSiteCount] != $row_sites} {
        error "pinaccess: row [$row getName] has [$row getSiteCount] sites, the plan $row_sites"
    }
}
dict for {layer pitches} $tracks {
    lassign $pitches x_pitch y_pitch
    make_tracks $layer -x_offset [expr {$x_pitch / 2}] -x_pitch $x_pitch \
        -y_offset [expr {$y_pitch / 2}] -y_pitch $y_pitch
}

# place the tap columns, less those under a cell wider than a gap
puts "pinaccess: [flint12t::place_tap_columns $tap $pitch] taps"
foreach spot $cleared {
    lassign $spot index column
    odb::dbInst_destroy [$block findInst TAP_${index}_$column]
}

# place each cell in its row's orientation or that flipped in x
set orients {N R0 FN MY S R180 FS MX}
set row_orient {N R0 FN R0 S MX FS MX}
foreach spot $placements {
    lassign $spot name orient index column
    set row [lindex $rows $index]
    if {[$row getOrient] ne [dict get $row_orient $orient]} {
        error "pinaccess: row $index is [$row getOrient], no row for $name in $orient"
    }
    lassign [$row getOrigin] x y
    set inst [$block findInst $name]
    $inst setOrient [dict get $orients $orient]
    $inst setLocation [expr {$x + $column * [$row getSpacing]}] $y
    $inst setPlacementStatus FIRM
}

# place the ports, fill the gaps and check the placement
place_pins -hor_layers met3 -ver_layers met2
filler_placement $fill
check_placement -verbose

# tie every supply and body pin to VPWR or VGND
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
foreach inst [$block getInsts] {
    foreach term [$inst getITerms] {
        if {[[$term getMTerm] getSigType] in {POWER GROUND} && [$term getNet] eq "NULL"} {
            error "pinaccess: [$inst getName]/[[$term getMTerm] getName] is on no supply"
        }
    }
}

# route with a fixed seed
set_thread_count $threads
set_routing_layers -signal met1-met5
global_route
detailed_route -output_drc $drc -or_seed $seed -droute_end_iter $passes -verbose 1
write_def $def
