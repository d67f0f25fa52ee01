# flint12t CDL writer

set here [file dirname [file normalize [info script]]]
source [file join $here spec.tcl]
source [file join $here devices.tcl]
source [file join $here view.tcl]

namespace eval cdl {}

# Return the CDL text of one cell
proc cdl::text {cell specfile {devices ""}} {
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
    if {$devices eq ""} {
        set devices [devices::of $cell]
    }
    if {[llength $devices] == 0} {
        lappend lines "* no devices"
    }
    # one line a finger, so the kit's models see the drawn width
    foreach device $devices {
        dict with device {
            for {set finger 0} {$finger < $nf} {incr finger} {
                set label [expr {$nf > 1 ? "${name}_$finger" : $name}]
                set line [format "X%s %s %s %s %s %s w=%.3f l=%.3f" $label $d $g $s $b $model $w $l]

                # study points carry junctions and mismatch scaling a finger
                if {[dict exists $device extra]} {
                    append line " " [lindex [dict get $device extra] $finger]
                }
                lappend lines $line
            }
        }
    }
    lappend lines ".ENDS $subckt" ""
    return [join $lines \n]
}

if {[info script] eq $::argv0} {
    view::main cdl::text $argv cdl
}
