# flint12t CDL writer

set here [file dirname [file normalize [info script]]]
source [file join $here spec.tcl]
source [file join $here devices.tcl]

namespace eval cdl {}

# Return the CDL text of one cell
proc cdl::text {cell specfile} {
    set subckt [dict get $cell cell]
    set ports {}
    set info {}
    foreach port [devices::ports $cell] {
        lassign $port pin direction
        lappend ports $pin
        lappend info "$pin:[string map {input I output O inout B} $direction]"
    }
    set lines [list "* written by tclsh gen/cdl.tcl from $specfile" \
        ".SUBCKT $subckt [join $ports]" "*.PININFO [join $info]"]
    set devices [devices::of $cell]
    if {[llength $devices] == 0} {
        lappend lines "* no devices"
    }
    # one line a finger, so the kit's models see the drawn width
    foreach device $devices {
        dict with device {
            for {set finger 0} {$finger < $nf} {incr finger} {
                set label [expr {$nf > 1 ? "${name}_$finger" : $name}]
                lappend lines [format "X%s %s %s %s %s %s w=%.3f l=%.3f" \
                    $label $d $g $s $b $model $w $l]
            }
        }
    }
    lappend lines ".ENDS $subckt" ""
    return [join $lines \n]
}

# Write through a temporary file so a failed run leaves nothing
if {[info script] eq $::argv0} {
    lassign $argv specfile name output
    if {[catch {
        set cell [spec::cell [spec::load $specfile] $name]
        set text [cdl::text $cell $specfile]
    } message]} {
        puts stderr $message
        exit 1
    }
    file mkdir [file dirname $output]
    set channel [open $output.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $output.part $output
    puts "cdl: $output"
}
