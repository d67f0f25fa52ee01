# flint12t threshold cell clk-to-Q and energy bench

source [file join [file dirname [file normalize [info script]]] tl.tcl]

namespace eval evaluate {}

# Return the cases of one cell: every minterm at T from a stored 0, where Q
# rises, and every minterm at T - 1 from a stored 1, where Q falls
proc evaluate::cases {cell} {
    set weights [dict get $cell weights]
    set threshold [dict get $cell threshold]
    set zeros [lrepeat [llength $weights] 0]
    set ones [lrepeat [llength $weights] 1]
    set result {}
    foreach bits [tlbench::at_sum $weights $threshold] {
        lappend result [list rise $zeros $bits]
    }
    foreach bits [tlbench::at_sum $weights [expr {$threshold - 1}]] {
        lappend result [list fall $ones $bits]
    }
    return $result
}

# Return the deck: one transient a case, every cell switching together, so
# cell i runs case j of its own list (its last case where it has fewer)
proc evaluate::deck {header netlist names vdd slew_ns} {
    set cells [lmap name $names {tlbench::cell $name}]
    set timing [tlbench::cycles $slew_ns]
    set lists [lmap cell $cells {cases $cell}]
    set count [tcl::mathfunc::max {*}[lmap list $lists {llength $list}]]
    set half [expr {$vdd / 2.0}]
    set lines [list "flint12t clk-to-Q and energy bench" \
        [tlbench::own_supplies [tlbench::circuit $header $netlist $names $vdd] [llength $names] $vdd]]

    lappend lines ".control" [tlbench::clock [dict get $timing clock] $vdd]
    for {set case 0} {$case < $count} {incr case} {
        set index 0
        foreach cell $cells list $lists {
            incr index
            lassign [lindex $list [expr {min($case, [llength $list] - 1)}]] - stored bits
            lappend lines {*}[tlbench::inputs $index [dict get $cell weights] [tlbench::levels $stored $vdd] \
                [tlbench::levels $bits $vdd] [dict get $timing switch]]
        }
        lappend lines "tran 5p [dict get $timing stop]" \
            "meas tran clock when v(clk)=$half rise=2"
        set index 0
        foreach cell $cells list $lists {
            incr index
            lassign [lindex $list [expr {min($case, [llength $list] - 1)}]] edge
            lappend lines "meas tran output$index when v(q$index)=$half $edge=1 from=[dict get $timing switch]" \
                "let delay$index = output$index - clock" \
                "meas tran supply$index integ i(vpwr$index) from=[dict get $timing down] to=[dict get $timing sample]" \
                "meas tran well$index integ i(vpb$index) from=[dict get $timing down] to=[dict get $timing sample]" \
                "let energy$index = -$vdd * (supply$index + well$index)" \
                "echo \"figure delay_${index}_$case = \$&delay$index\"" \
                "echo \"figure energy_${index}_$case = \$&energy$index\""
        }
        lappend lines "destroy all"
    }
    lappend lines "echo \"figure done = 1\"" ".endc" ".end" ""
    return [join $lines \n]
}

# Return the greatest of a list of numbers
proc evaluate::greatest {values} {
    if {[llength $values] == 0} {
        tlbench::fail "no values to take the greatest of"
    }
    return [tcl::mathfunc::max {*}$values]
}

# Return each cell's slowest clk-to-Q of each Q edge, in ps, and its mean
# energy per evaluation, in fJ
proc evaluate::results {figures names} {
    set result {}
    set index 0
    foreach name $names {
        incr index
        set short [regsub {^flint12t__} $name ""]
        set cases [cases [tlbench::cell $name]]
        set delays [dict create rise {} fall {}]
        set energies {}
        for {set case 0} {$case < [llength $cases]} {incr case} {
            set edge [lindex $cases $case 0]
            set delay [tlbench::figure $figures delay_${index}_$case]
            if {$delay <= 0} {
                tlbench::fail "$short case $case: Q moved before CLK rose, $delay s"
            }
            dict lappend delays $edge $delay
            lappend energies [tlbench::figure $figures energy_${index}_$case]
        }
        dict set result clk_to_q_rise_ps_$short [expr {[greatest [dict get $delays rise]] * 1e12}]
        dict set result clk_to_q_fall_ps_$short [expr {[greatest [dict get $delays fall]] * 1e12}]
        dict set result energy_fj_$short [expr {[tcl::mathop::+ {*}$energies] / [llength $energies] * 1e15}]
    }
    tlbench::figure $figures done
    return $result
}

# Run the bench as signoff's command bench
proc evaluate::main {names} {
    if {[llength $names] == 0} {
        tlbench::fail "usage: tclsh benches/evaluate.tcl CELL..."
    }
    set vdd [tlbench::number vdd ""]
    set slew [tlbench::number clk_slew_ns 0.01]
    set folder [file join [tlbench::setting dir ""] evaluate]
    puts stderr "evaluate: [llength $names] cells at [tlbench::setting corner tt] with a $slew ns CLK slew"
    set text [tlbench::simulate $folder [deck [tlbench::setting header ""] [tlbench::setting netlist ""] $names $vdd $slew]]
    dict for {name value} [results [tlbench::figures $text] $names] {
        puts "$name = [format %.4g $value]"
    }
}

if {[info script] eq $::argv0} {
    if {[catch {evaluate::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
