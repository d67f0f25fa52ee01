# flint12t threshold cell benches

namespace eval tlbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable inputs {A B C D E}

    # a closed hold switch, ohm, and an open one
    variable hold_on_ohm 1.0
    variable hold_off_ohm 1e15
}
source [file join $tlbench::root gen spec.tcl]
source [file join $tlbench::root gen view.tcl]
source [file join $tlbench::root gen spice.tcl]

# Stop the bench with a message
proc tlbench::fail {text} {
    return -code error -errorcode {FLINT BENCH} "bench: $text"
}

# Return a setting that signoff passes as SIGNOFF_NAME, or a default when the bench runs outside signoff
proc tlbench::setting {name default} {
    set key SIGNOFF_[string toupper $name]
    if {[info exists ::env($key)] && $::env($key) ne ""} {
        return $::env($key)
    }
    if {$default eq ""} {
        fail "$key is not set"
    }
    return $default
}

# Return a setting that must be a number
proc tlbench::number {name default} {
    set value [setting $name $default]
    if {![view::is_number $value]} {
        fail "SIGNOFF_[string toupper $name] is '$value', not a number"
    }
    return $value
}

# Return the text of a file, or fail naming what it should have been
proc tlbench::read_text {path what} {
    if {![file readable $path]} {
        fail "no $what $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Return every subcircuit of a SPICE or CDL file as name -> {ports lines}
proc tlbench::subckts {path} {
    set text [regsub -all {\n\+} [read_text $path netlist] " "]
    set result [dict create]
    set name ""
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            set name [lindex $fields 1]
            dict set result $name [dict create ports [lrange $fields 2 end] lines {}]
        } elseif {$first eq ".ends"} {
            set name ""
        } elseif {$name ne "" && $first ne "" && ![string match {[*$]*} $first]} {
            dict with result $name {
                lappend lines $line
            }
        }
    }
    return $result
}

# Return the spec entry of a threshold cell from its full name
proc tlbench::cell {name} {
    variable root
    set entry [spec::cell [spec::load [file join $root specs flint12t.cells]] $name]
    if {[dict get $entry kind] ne "tl"} {
        fail "$name is not a threshold cell"
    }
    return $entry
}

# Return every input state as a dict of bits and weighted sum
proc tlbench::minterms {weights} {
    set count [llength $weights]
    set result {}
    for {set state 0} {$state < (1 << $count)} {incr state} {
        set bits {}
        set sum 0
        for {set index 0} {$index < $count} {incr index} {
            set bit [expr {($state >> ($count - 1 - $index)) & 1}]
            lappend bits $bit
            incr sum [expr {$bit * [lindex $weights $index]}]
        }
        lappend result [dict create bits $bits sum $sum]
    }
    return $result
}

# Return the input states whose weighted sum is exactly the given one
proc tlbench::at_sum {weights sum} {
    set result {}
    foreach minterm [minterms $weights] {
        if {[dict get $minterm sum] == $sum} {
            lappend result [dict get $minterm bits]
        }
    }
    return $result
}

# Return the terminals {d g s b} of a device line, and its model
proc tlbench::terminals {line} {
    set fields [regexp -all -inline {\S+} $line]
    if {![string match -nocase {[xm]*} [lindex $fields 0]] || [llength $fields] < 6} {
        return {}
    }
    return [lrange $fields 1 5]
}

# Return the subcircuit of a threshold cell, instrumented for the benches
# The reference devices (gate on VPWR, or on gR where a study point drives it
# from a pfet, channel between inr and tail) get their
# tail side on a node of their own, sensed by a 0 V source. Two behavioural
# sources add kl and kr times that current to the left and right network
# while CLK is high and the node arm is high, and two switches can hold inl
# and inr at VPWR.
proc tlbench::instrument {name ports lines vdd} {
    set half [expr {$vdd / 2.0}]
    set found 0
    set body {}
    foreach line $lines {
        set terminals [terminals $line]
        if {[llength $terminals] == 5} {
            lassign $terminals d g s
            if {$g in {VPWR gR} && [lsort [list $d $s]] eq {inr tail}} {
                set fields [regexp -all -inline {\S+} $line]
                set position [expr {$d eq "tail" ? 1 : 3}]
                set line [join [lreplace $fields $position $position tailref]]
                incr found
            }
        }
        lappend body $line
    }
    if {$found == 0} {
        fail "$name has no reference device with its gate on VPWR or gR between inr and tail"
    }
    foreach net {inl inr tail CLK VPWR} {
        if {![string match "* $net *" " [join $body { }] [join $ports { }] "]} {
            fail "$name has no net $net"
        }
    }

    lappend body \
        "vsense tailref tail 0" \
        "binjl inl tail i = v(kl) * i(vsense) * (v(CLK) > $half ? 1 : 0) * (v(arm) > 0.5 ? 1 : 0)" \
        "binjr inr tail i = v(kr) * i(vsense) * (v(CLK) > $half ? 1 : 0) * (v(arm) > 0.5 ? 1 : 0)" \
        "vholdl inl heldl 0" \
        "vholdr inr heldr 0" \
        "sholdl heldl VPWR hold 0 flint_hold" \
        "sholdr heldr VPWR hold 0 flint_hold"
    return [join [list ".subckt $name [join $ports] kl kr hold arm" {*}$body ".ends $name"] \n]
}

# Return the model of the hold switches
proc tlbench::hold_model {vdd} {
    variable hold_on_ohm
    variable hold_off_ohm
    return ".model flint_hold sw vt=[expr {$vdd / 2.0}] vh=0 ron=$hold_on_ohm roff=$hold_off_ohm"
}

# Return the points of a CLK ramp lasting slew / 0.6, so that slew is its 20% to 80% time
proc tlbench::ramp {start slew_ns from to} {
    set end [expr {$start + $slew_ns * 1e-9 / 0.6}]
    return [list $start $from $end $to]
}

# Run ngspice on a deck in a folder of its own and return what it printed,
# failing on any error line that did not stop it
proc tlbench::simulate {folder deck} {
    if {[catch {spice::run $folder $deck} text]} {
        fail $text
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y} $line] || [string match "*failed!*" $line]
                || [string match "*Timestep too small*" $line]} {
            fail "ngspice in $folder: [string trim $line]"
        }
    }
    return $text
}

# Return the figures that a deck printed as "figure NAME = VALUE"
proc tlbench::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![string match "figure *" $line]} {
            continue
        }
        if {![regexp {^figure (\w+) =\s*(\S*)$} [string trim $line] -> name value]} {
            fail "unreadable figure line: $line"
        }
        if {$value eq ""} {
            fail "figure $name has no value"
        }
        if {![view::is_number $value]} {
            fail "figure $name = '$value' is not a number"
        }
        if {[dict exists $result $name]} {
            fail "figure $name printed twice"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

# Return a figure, or fail when it is missing
proc tlbench::figure {figures name} {
    if {![dict exists $figures $name]} {
        fail "no figure $name"
    }
    return [dict get $figures $name]
}

# Return the circuit of a bench around one or more threshold cells
# Cell i has inputs in<i>_<pin> from PWL sources vin<i>_<pin>, offset
# controls kl<i> and kr<i>, and output q<i> with a 5 fF load. CLK, hold
# and the supplies are shared, and so is arm, which is high unless a bench
# alters varm to keep the offsets out of a store cycle.
proc tlbench::circuit {header netlist names vdd} {
    variable inputs
    set cells [subckts $netlist]
    set lines [list ".include $header" [hold_model $vdd]]
    foreach name $names {
        if {![dict exists $cells $name]} {
            fail "$netlist has no subcircuit $name"
        }
        lappend lines [instrument $name [dict get $cells $name ports] [dict get $cells $name lines] $vdd]
    }
    lappend lines "" "vgnd vgnd 0 0" "vnb vnb 0 0" "vpwr vpwr 0 $vdd" "vpb vpb 0 $vdd" \
        "vclk clk 0 pwl(0 0 1 0)" "vhold hold 0 0" "varm arm 0 pwl(0 1 1 1)"
    set index 0
    foreach name $names {
        incr index
        set weights [dict get [cell $name] weights]
        set nodes {}
        foreach port [dict get $cells $name ports] {
            switch -regexp -- $port {
                {^[A-E]$} {
                    if {[lsearch -exact [lrange $inputs 0 [llength $weights]-1] $port] < 0} {
                        fail "$name has an input $port past its [llength $weights] weights"
                    }
                    lappend nodes in${index}_$port
                    lappend lines "vin${index}_$port in${index}_$port 0 pwl(0 0 1 0)"
                }
                {^CLK$}  { lappend nodes clk }
                {^Q$}    { lappend nodes q$index }
                {^(VGND|VNB|VPB|VPWR)$} { lappend nodes [string tolower $port] }
                default  { fail "$name has an unknown port $port" }
            }
        }
        lappend lines "x$index [join $nodes] kl$index kr$index hold arm $name" \
            "vkl$index kl$index 0 0" "vkr$index kr$index 0 0" "cq$index q$index 0 5f"
    }
    return [join $lines \n]
}

# Return the instance line of a buffer or inverter cell from an input node to an output node
proc tlbench::driver {instance name ports input output} {
    set nodes {}
    foreach port $ports {
        switch -regexp -- $port {
            {^A$}    { lappend nodes $input }
            {^[XY]$} { lappend nodes $output }
            {^(VGND|VNB|VPB|VPWR)$} { lappend nodes [string tolower $port] }
            default  { fail "$name has a port $port that a driver cannot have" }
        }
    }
    if {$input ni $nodes || $output ni $nodes} {
        fail "$name lacks an input A or an output X or Y"
    }
    return "$instance [join $nodes] $name"
}

# Give each cell of a bench circuit its own VPWR and VPB sources, so that its supply current is its own
proc tlbench::own_supplies {text count vdd} {
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp {^x(\d+) } $line -> index] && $index >= 1 && $index <= $count} {
            set fields [regexp -all -inline {\S+} $line]
            set line [join [lmap field $fields {
                expr {$field in {vpwr vpb} ? "$field$index" : $field}
            }]]
            incr found
        }
        lappend lines $line
    }
    if {$found != $count} {
        fail "the bench circuit has $found cell instances, not $count"
    }
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines "vpwr$index vpwr$index 0 $vdd" "vpb$index vpb$index 0 $vdd"
    }
    return [join $lines \n]
}

# Return control lines that set the inputs of cell i to the given levels,
# switching from the first levels to the second at a time in s
proc tlbench::inputs {index weights first {second ""} {switch 0}} {
    variable inputs
    if {$second eq ""} {
        set second $first
    }
    set lines {}
    foreach pin [lrange $inputs 0 [llength $weights]-1] from $first to $second {
        if {$switch == 0} {
            lappend lines "alter @vin${index}_$pin\[pwl\] = \[ 0 $from 1 $from \]"
        } else {
            lappend lines "alter @vin${index}_$pin\[pwl\] = \[ 0 $from $switch $from [expr {$switch + 1e-11}] $to 1 $to \]"
        }
    }
    return $lines
}

# Return levels in V from bits
proc tlbench::levels {bits vdd} {
    return [lmap bit $bits {expr {$bit ? $vdd : 0}}]
}

# Return the timing of two clock cycles, the first storing a value and the
# second evaluating, for a CLK slew in ns
proc tlbench::cycles {slew_ns} {
    set ramp [expr {$slew_ns * 1e-9 / 0.6}]
    set first [expr {0.5e-9}]
    set down [expr {$first + $ramp + 2e-9}]
    set switch [expr {$down + $ramp + 1e-9}]
    set second [expr {$down + $ramp + 2e-9}]
    set sample [expr {$second + $ramp + 2e-9}]
    set clock [concat {0 0} [ramp $first $slew_ns 0 VDD] [ramp $down $slew_ns VDD 0] [ramp $second $slew_ns 0 VDD] [list $sample VDD]]
    return [dict create ramp $ramp first $first down $down switch $switch second $second sample $sample \
        stop [expr {$sample * 1.01}] clock $clock]
}

# Return the control line that sets the CLK waveform, VDD standing for the supply
proc tlbench::clock {points vdd} {
    return "alter @vclk\[pwl\] = \[ [string map [list VDD $vdd] [join $points]] \]"
}

# Return the offset control k of an offset in units of weight
# k times the reference leg's 2T - 1 fingers is u units of two fingers.
proc tlbench::k_of {units threshold} {
    return [expr {2.0 * $units / (2 * $threshold - 1)}]
}
