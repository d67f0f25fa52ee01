# flint12t abstracts

set here [file dirname [file normalize [info script]]]
source [file join $here .. template flint12t.tcl]
source [file join $here view.tcl]

namespace eval lef {}

# Return the site LEF text from the template
proc lef::site {} {
    set name [flint12t::get site]
    return [join [list \
        "# written by tclsh gen/lef.tcl site from template/flint12t.tcl" \
        "VERSION 5.7 ;" \
        "SITE $name" \
        "  CLASS [flint12t::get site_class] ;" \
        "  SYMMETRY [flint12t::get site_symmetry] ;" \
        [format "  SIZE %.3f BY %.3f ;" [flint12t::get site_width_um] [flint12t::get height_um]] \
        "END $name" \
        "END LIBRARY" ""] \n]
}

# Write a cell's abstract from its layout, extracted first for the antenna areas
proc lef::cell {mag output} {
    set name [file rootname [file tail $mag]]
    set work [file join [file dirname $output] .$name.work]
    file delete -force $work
    file mkdir $work
    set start [pwd]
    cd $work

    # leave no scratch folder behind, whatever Magic does
    try {
        drc off
        load [file normalize [file join $start $mag]]
        select top cell
        extract all
        lef write $name.lef
        set channel [open $name.lef]
        set text [read $channel]
        close $channel
    } finally {
        cd $start
        file delete -force $work
    }
    view::write "# written by magic gen/lef.tcl from $mag\n$text" $output
    puts "lef: $output"
}

if {[info exists env(FLINT_MAG)]} {
    set status [catch {lef::cell $env(FLINT_MAG) $env(FLINT_OUT)} message]
    if {$status} {
        puts stderr $message
    }
    exit $status
} elseif {[info script] eq $::argv0 && [lindex $argv 0] eq "site"} {
    view::write [lef::site] [lindex $argv 1]
    puts "lef: [lindex $argv 1]"
}
