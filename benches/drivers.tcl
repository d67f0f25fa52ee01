# flint12t threshold cell driver bench

source [file join [file dirname [file normalize [info script]]] latch.tcl]

namespace eval drivers {
    variable drivers {flint12t__inv_1 flint12t__buf_2 flint12t__clkbuf_4}
    variable wires_fF {0 5 10 20}
    variable clock_cell flint12t__clkbuf_4

    # cycle, in s from its start
    variable period 6e-9
    variable data_at 0.5e-9
    variable rise_at 3e-9
    variable fall_at 5e-9
    variable read_at 5.9e-9

    # edges and loads
    variable data_edge 50e-12
    variable clk_slew_ns 0.1
    variable q_load 3f

    # CLK carries seven more CLK pins and 10 fF of wire besides the cell's own pin
    variable clk_load 28f

    # Largest transient step. Against 10 ps, 50 ps gave the same wrong cases
    # of all 24 instances at tt and ss and Q levels within 0.2 mV, in about
    # 7 minutes a corner against 21.
    variable step 50p
}

# Return a time in s as the deck writes it
proc drivers::seconds {value} {
    return [format %.6g $value]
}

# Return 1 for a driver cell that inverts and 0 for one that buffers
proc drivers::inverting {name} {
    set entry [spec::cell [spec::load [file join $tlbench::root specs flint12t.cells]] $name]
    switch -- [dict get $entry kind] {
        inv     { return 1 }
        buf     { return 0 }
        clkbuf  { return 0 }
        default { tlbench::fail "$name is neither an inverter nor a buffer, so it cannot drive an input" }
    }
}

# Return the cases of a cell: every minterm at sum T and T - 1, each from both stored values
proc drivers::cases {weights threshold} {
    set result {}
    foreach sum [list $threshold [expr {$threshold - 1}]] {
        foreach bits [tlbench::at_sum $weights $sum] {
            foreach stored {0 1} {
                lappend result [dict create bits $bits stored $stored]
            }
        }
    }
    return $result
}

# Return the input bits of every cycle, a store cycle then an evaluation cycle a case
proc drivers::sequence {weights cases} {
    set result {}
    foreach case $cases {
        lappend result [latch::store_state $weights [dict get $case stored]] [dict get $case bits]
    }
    return $result
}

# Return the PWL points at a driver's input for one pin's bit in each cycle
# An inverting driver takes the inverted bit, so that the pin has the bit's level.
proc drivers::points {bits inverting vdd} {
    variable period
    variable data_at
    variable data_edge
    set levels [lmap bit $bits {expr {($bit ^ $inverting) ? $vdd : 0}}]
    set result [list 0 [lindex $levels 0]]
    for {set cycle 1} {$cycle < [llength $levels]} {incr cycle} {
        set start [expr {$cycle * $period + $data_at}]
        lappend result [seconds $start] [lindex $levels $cycle-1] \
            [seconds [expr {$start + $data_edge}]] [lindex $levels $cycle]
    }
    return $result
}

# Return the PWL points of the ideal ramp into the clock buffers
proc drivers::clock_points {cycles vdd} {
    variable period
    variable rise_at
    variable fall_at
    variable clk_slew_ns
    set result {0 0}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set start [expr {$cycle * $period}]
        foreach {time level} [concat [tlbench::ramp [expr {$start + $rise_at}] $clk_slew_ns 0 $vdd] \
                [tlbench::ramp [expr {$start + $fall_at}] $clk_slew_ns $vdd 0]] {
            lappend result [seconds $time] $level
        }
    }
    return $result
}

# Return every instance of a run: each cell with each driver and each wire load
proc drivers::instances {names} {
    variable drivers
    variable wires_fF
    set result {}
    foreach cell [latch::cells $names drivers::cases] {
        foreach driver $drivers {
            set inverting [inverting $driver]
            foreach wire $wires_fF {
                lappend result [dict merge $cell [dict create driver $driver inverting $inverting wire $wire]]
            }
        }
    }
    return $result
}

# Return the circuit lines of instance i: its cell, a driver on each input
# pin with its wire load, and its own clock buffer and CLK load
proc drivers::circuit {index instance subckts vdd} {
    variable clock_cell
    variable clk_load
    variable q_load
    set name [dict get $instance name]
    set driver [dict get $instance driver]
    set wire [dict get $instance wire]
    set weights [dict get $instance weights]
    set sequence [sequence $weights [dict get $instance cases]]
    set lines {}
    set nodes {}
    foreach port [dict get $subckts $name ports] {
        switch -regexp -- $port {
            {^[A-E]$} {
                set position [lsearch -exact [lrange $tlbench::inputs 0 [llength $weights]-1] $port]
                if {$position < 0} {
                    tlbench::fail "$name has an input $port past its [llength $weights] weights"
                }

                # drive the pin from its own driver cell
                set bits [lmap bits $sequence {lindex $bits $position}]
                set pin in${index}_$port
                lappend nodes $pin
                lappend lines "vd${index}_$port d${index}_$port 0 pwl([join [points $bits [dict get $instance inverting] $vdd]])" \
                    [tlbench::driver xd${index}_$port $driver [dict get $subckts $driver ports] d${index}_$port $pin]
                if {$wire > 0} {
                    lappend lines "cw${index}_$port $pin 0 ${wire}f"
                }
            }
            {^CLK$}  { lappend nodes clk$index }
            {^Q$}    { lappend nodes q$index }
            {^(VGND|VNB|VPB|VPWR)$} { lappend nodes [string tolower $port] }
            default  { tlbench::fail "$name has an unknown port $port" }
        }
    }
    if {[llength $lines] == 0} {
        tlbench::fail "$name has no input pin"
    }
    lappend lines [tlbench::driver xc$index $clock_cell [dict get $subckts $clock_cell ports] ck clk$index] \
        "cc$index clk$index 0 $clk_load" \
        "x$index [join $nodes] $name" \
        "cq$index q$index 0 $q_load"
    return $lines
}

# Return the control lines: one transient, and Q read at the end of each cycle
proc drivers::controls {instances cycles} {
    variable step
    variable period
    variable read_at
    set lines [list "tran $step [seconds [expr {$cycles * $period}]]"]
    set index 0
    foreach instance $instances {
        incr index
        set j 0
        foreach case [dict get $instance cases] {
            foreach kind {store eval} cycle [list [expr {2 * $j}] [expr {2 * $j + 1}]] {
                set measure ${kind}_${index}_$j
                lappend lines "meas tran $measure find v(q$index) at=[seconds [expr {$cycle * $period + $read_at}]]" \
                    "echo \"figure $measure = \$&$measure\""
            }
            incr j
        }
    }
    return $lines
}

# Return the deck that runs every instance in one transient
proc drivers::deck {header netlist instances vdd} {
    variable drivers
    variable clock_cell
    set subckts [tlbench::subckts $netlist]
    foreach name [lsort -unique [concat $drivers $clock_cell [lmap instance $instances {dict get $instance name}]]] {
        if {![dict exists $subckts $name]} {
            tlbench::fail "$netlist has no subcircuit $name"
        }
    }
    set cycles [tcl::mathfunc::max {*}[lmap instance $instances {expr {2 * [llength [dict get $instance cases]]}}]]
    set lines [list "* flint12t driver bench" ".include $header" ".include $netlist" \
        "vgnd vgnd 0 0" "vnb vnb 0 0" "vpwr vpwr 0 $vdd" "vpb vpb 0 $vdd" \
        "vck ck 0 pwl([join [clock_points $cycles $vdd]])"]
    set index 0
    foreach instance $instances {
        incr index
        lappend lines {*}[circuit $index $instance $subckts $vdd]
    }
    return [join [list {*}$lines ".control" {*}[controls $instances $cycles] ".endc" ".end"] \n]
}

# Return the wrong cases of every instance, and fail on a missing or unexpected figure
proc drivers::judge {instances figures vdd} {
    set expected 0
    set result {}
    set index 0
    foreach instance $instances {
        incr index
        set wrong {}
        set j 0
        foreach case [dict get $instance cases] {
            set after_store [tlbench::figure $figures store_${index}_$j]
            set after_evaluation [tlbench::figure $figures eval_${index}_$j]
            incr expected 2
            incr j
            set line [latch::wrong_case [dict get $instance weights] [dict get $instance threshold] $case \
                $after_store $after_evaluation $vdd]
            if {$line ne ""} {
                lappend wrong $line
            }
        }
        lappend result $wrong
    }
    if {[dict size $figures] != $expected} {
        tlbench::fail "the run printed [dict size $figures] figures for $expected measurements"
    }
    return $result
}

# Return short cell name -> 1 when every case of every instance of it is
# right, else 0, listing each instance and each wrong case on stderr
proc drivers::verdicts {instances figures vdd} {
    set result {}
    foreach instance $instances wrong [judge $instances $figures $vdd] {
        set name [latch::short [dict get $instance name]]
        set driver [latch::short [dict get $instance driver]]
        set wire [dict get $instance wire]
        foreach line $wrong {
            puts stderr "drivers: $name wrong with $driver and $wire fF, $line"
        }
        puts stderr "drivers: $name with $driver and $wire fF has [llength $wrong] wrong of [llength [dict get $instance cases]] cases"
        set right [expr {[llength $wrong] == 0 ? 1 : 0}]
        if {![dict exists $result $name] || !$right} {
            dict set result $name $right
        }
    }
    return $result
}

# Run every instance in one ngspice run and print whether each cell is always right
proc drivers::main {names} {
    set header [tlbench::setting header ""]
    set netlist [tlbench::setting netlist ""]
    set folder [tlbench::setting dir [file join $tlbench::root build drivers]]
    set vdd [tlbench::number vdd 1.8]
    set instances [instances $names]

    # simulate every instance together
    puts stderr "drivers: [llength $instances] instances of [llength $names] cells at $vdd V"
    set started [clock milliseconds]
    set text [tlbench::simulate $folder [deck $header $netlist $instances $vdd]]
    puts stderr "drivers: ngspice took [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"

    # judge and print
    dict for {name right} [verdicts $instances [tlbench::figures $text] $vdd] {
        puts "right_$name = $right"
    }
}

if {[info script] eq $::argv0} {
    latch::main {drivers::main $argv}
}
