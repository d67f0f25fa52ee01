# flint12t sizing study tests

package require tcltest 2
tcltest::configure -verbose {body pass error} {*}$argv
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root benches sizing.tcl]

set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]

# read a whole file
proc tlfile {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Return the device lines of a CDL file without its junction parameters
proc device_lines {path} {
    set lines [lrange [split [tlfile $path] \n] 1 end]
    return [lmap line $lines {regsub -all { (ad|as|pd|ps)=\S+} $line ""}]
}

# Return the lines of two CDL files that differ, apart from the title line
# and junctions
proc cdl_difference {ours theirs} {
    set result {}
    foreach a [device_lines $ours] b [device_lines $theirs] {
        if {$a ne $b} {
            lappend result [list $a $b]
        }
    }
    return $result
}

# Copy the two-sample run case into a scratch folder and change one log
proc run_case {sample from to} {
    set folder [file join $::base flint12t_sizing_[pid]_[incr ::count]]
    file delete -force $folder
    file copy [file join $::cases sizing_run] $folder
    set log [file join $folder spec flip $sample command.out]
    set channel [open $log]
    set text [read $channel]
    close $channel
    set channel [open $log w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $folder
}

# changes
test sizes-group {a group takes its W and L} -body {
    dict get [lindex [sizing::sizes {pair_n=4.0,0.30}] 0] pair_n
} -result {4.0 0.30}

test sizes-finger {the finger width is a change of its own} -body {
    lindex [sizing::sizes {finger=0.84}] 1
} -result 0.84

test sizes-unknown {an unknown group is refused} -body {
    sizing::sizes {pairs=4.0,0.30}
} -returnCodes error -match glob -result {sizing: unknown group pairs, expected finger or one of *}

test sizes-count {a group given one number for two is refused} -body {
    sizing::sizes {bridge=0.84}
} -returnCodes error -result {sizing: group bridge takes 2 numbers, got '0.84'}

test sizes-garbled {a size that is not a positive number is refused} -body {
    sizing::sizes {footer=12,-0.15}
} -returnCodes error -result {sizing: change 'footer=12,-0.15' has '-0.15', not a positive number}

test sizes-form {a change without = is refused} -body {
    sizing::sizes {footer}
} -returnCodes error -result {sizing: change 'footer' is not KEY=VALUE}

# buffered legs
test buffers-width {the buffer pull-up is one width} -body {
    lindex [sizing::sizes {buffers=0.21}] 7
} -result 0.21

test buffers-two {buffers given two numbers are refused} -body {
    sizing::sizes {buffers=0.21,0.3}
} -returnCodes error -result {sizing: buffers takes one width, got '0.21,0.3'}

test buffers-zero {a pull-up of 0 is refused} -body {
    sizing::sizes {buffers=0}
} -returnCodes error -result {sizing: change 'buffers=0' has '0', not a positive number}

test buffers-gates {every leg and the reference take their own driver} -body {
    set cell [spec::cell [spec::load [file join $::root specs flint12t.cells]] tl3_211t3_1]
    set devices [sizing::point_devices $cell {from=product buffers=0.21} product]
    set gates {}
    foreach device $devices {
        set name [regsub {_[0-9]+$} [dict get $device name] ""]
        if {[regexp {^(ML[A-C]|MREF|MDUM)$} $name]} {
            dict set gates $name [dict get $device g]
        }
    }
    set gates
} -result {MLA gA MLB gB MLC gC MREF gR MDUM VGND}

test buffers-pull-up {each pull-up is per_leg um a finger it drives} -body {
    set cell [spec::cell [spec::load [file join $::root specs flint12t.cells]] tl3_211t3_1]
    set widths {}
    foreach device [sizing::point_devices $cell {from=product buffers=0.21} product] {
        if {[regexp {^MP(G[A-C]|GR)$} [dict get $device name] -> which]} {
            lappend widths $which [expr {[dict get $device w] * [dict get $device nf]}]
        }
    }
    set widths
} -result {GA 0.84 GB 0.42 GC 0.42 GR 1.05}

test buffers-no-leg {a cell whose reference is not on VPWR is refused} -body {
    set cell [spec::cell [spec::load [file join $::root specs flint12t.cells]] tl3_111t2_1]
    set devices [lmap device [devices::of $cell] {
        if {[string match MREF* [dict get $device name]]} {
            dict set device g VGND
        }
        set device
    }]
    sizing::buffered $cell $devices 0.21
} -returnCodes error -result {sizing: flint12t__tl3_111t2_1 has no leg REF to drive}

# starting sizes
test sizes-from {changes start from the first study's sizes unless they name the product} -body {
    lmap changes {{} {from=first} {from=product} {footer=8.0,0.15 from=product}} {
        lassign [sizing::sizes $changes] tl finger - - n_finger start
        list $start [dict get $tl footer] $finger $n_finger
    }
} -result {{first {12.0 0.15} 0.42 1.00} {first {12.0 0.15} 0.42 1.00} {product {6.0 0.15} {} 1.35} {product {8.0 0.15} {} 1.35}}

test sizes-from-argument {the caller can start from the product, and a from= change overrides it} -body {
    list [lindex [sizing::sizes {} product] 5] [lindex [sizing::sizes {from=first} product] 5]
} -result {product first}

test sizes-from-unknown {unknown starting sizes are refused} -body {
    sizing::sizes {from=second}
} -returnCodes error -result {sizing: no sizes named second to start from, expected first or product}

test sizes-first-whole {the first study's sizes name every group of the product} -body {
    lsort [dict keys [dict get $sizing::first tl]]
} -result [lsort [dict keys $devices::tl]]

# layout folding
test sizes-fold {the first study's sizes fold by width alone, the product's as the layout needs, and fold= overrides either} -body {
    lmap {changes start} {{} first {} product {fold=layout} first {fold=off} product} {
        set fold [lindex [sizing::sizes $changes $start] 6]
        expr {$fold eq {} ? "none" : $fold eq $devices::fold ? "layout" : "other"}
    }
} -result {none layout layout none}

test sizes-fold-layout {fold=layout takes the product's folding} -body {
    expr {[lindex [sizing::sizes {fold=layout}] 6] eq $devices::fold && [llength $devices::fold] > 0}
} -result 1

test sizes-fold-garbled {a fold value other than layout or off is refused} -body {
    sizing::sizes {fold=even}
} -returnCodes error -result {sizing: fold=even is not layout or off}

test fold-restored {a point without the layout's folding leaves it in place for the product} -body {
    set cell [spec::cell [spec::load [file join $root specs flint12t.cells]] tl3_111t2_1]
    lmap devices [list [sizing::point_devices $cell {pair_n=3.0,0.30}] [devices::of $cell]] {
        set pair [lsearch -inline -regexp $devices {name MPAIRL\M}]
        list [dict get $pair nf] [dict get $pair w]
    }
} -result {{3 1.000} {4 1.000}}

# mismatch in one group
test sizes-mismatch {a mismatch group is kept apart from the sizes} -body {
    lindex [sizing::sizes {pair_n=4.0,0.30 mismatch=legs}] 2
} -result legs

test sizes-mismatch-unknown {an unknown mismatch group is refused} -body {
    sizing::sizes {mismatch=leg}
} -returnCodes error -match glob -result {sizing: mismatch group leg is not one of legs pair *}

test group-names {every device of a threshold cell falls in one group} -body {
    set cell [spec::cell [spec::load [file join $root specs flint12t.cells]] tl3_211t3_1]
    lsort -unique [lmap device [devices::of $cell] {sizing::group [dict get $device name]}]
} -result {bridge cap footer legs load other pair precharge}

test group-latch-legs {latch devices are not legs, and leg A is} -body {
    list [sizing::group MLNLQA] [sizing::group MLPLQBB] [sizing::group MLA] [sizing::group MLOADR]
} -result {other other legs load}

test group-none {a device in no group fails} -body {
    sizing::group MX1
} -returnCodes error -result {sizing: device MX1 is in no group}

test quiet-legs {mismatch in the legs alone quiets every other finger} -body {
    set devices [list [devices::mos MLA n inl A tail 0.42 2 0.30] [devices::mos MFOOT n tail clkd VGND 1.0 2 0.15]]
    lmap device [sizing::quiet $devices legs] {
        expr {[dict exists $device extra] ? [dict get $device extra] : "none"}
    }
} -result {none {mult=1e12 mult=1e12}}

test sizes-junctions {junctions are on only when asked} -body {
    list [lindex [sizing::sizes {}] 3] [lindex [sizing::sizes {junctions=on}] 3]
} -result {0 1}

test sizes-junctions-garbled {a junctions value other than on or off is refused} -body {
    sizing::sizes {junctions=yes}
} -returnCodes error -result {sizing: junctions=yes is not on or off}

test junctions-missing {a device without junctions for every finger fails} -body {
    sizing::with_junctions [list [devices::mos MLA n inl A tail 0.42 2 0.30]] [dict create MLA {{ad=1 as=1 pd=1 ps=1}}]
} -returnCodes error -result {sizing: the estimate gives no junctions for every finger of MLA}

test quiet-after-junctions {quieting keeps a finger's junctions} -body {
    set devices [sizing::with_junctions [list [devices::mos MFOOT n tail clkd VGND 1.0 1 0.15]] [dict create MFOOT {{ad=0.1 as=0.2 pd=1 ps=2}}]]
    dict get [lindex [sizing::quiet $devices legs,pair] 0] extra
} -result {{ad=0.1 as=0.2 pd=1 ps=2 mult=1e12}}

# gate area
test gate-area {gate area is W L times the finger count, summed} -body {
    sizing::gate_area [list [devices::mos M1 n a b c 0.42 4 0.30] [devices::mos M2 p a b c 1.0 2 0.15]]
} -result 0.804

# statistics
test statistics-hand {mean and sample sigma of 1, 2 and 3 are 2 and 1} -body {
    sizing::statistics {1 2 3}
} -result {2.0 1.0 3}

test statistics-one {one value gives no spread and fails} -body {
    sizing::statistics {0.35}
} -returnCodes error -result {sizing: 1 values, at least 2 are needed for a spread}

# sample logs
test samples-good {every flip figure of every sample is read, in sample order} -body {
    dict get [sizing::samples [file join $cases sizing_run] 2 command.out] high_tl3_211t3_1
} -result {0.4697 0.3330}

test samples-count {a run with fewer logs than samples fails} -body {
    sizing::samples [file join $cases sizing_run] 3 command.out
} -returnCodes error -match glob -result {sizing: * holds 2 sample logs, not 3}

test samples-garbled {a garbled flip figure fails} -body {
    sizing::samples [run_case sample_2 "= 0.3330" "= 0.33.30"] 2 command.out
} -returnCodes error -match glob -result {*high_tl3_211t3_1 = '0.33.30' is not a number}

test samples-missing {a sample log without one figure fails} -body {
    sizing::samples [run_case sample_1 "low_tl5_22111t4_2 = 0.1475" ""] 2 command.out
} -returnCodes error -match glob -result {*sample_1/command.out has 7 flip figures, not 8}

test samples-part {a run of part of the cells must print their figures alone} -body {
    sizing::samples [file join $cases sizing_run] 2 command.out {tl3_111t2_1 tl3_211t3_1}
} -returnCodes error -match glob -result {*has 8 flip figures, not 4}

test run-folder {a run of part of the cells gets a folder of its own} -body {
    list [sizing::run_folder ss_100C_1v60 0.5 {}] [sizing::run_folder tt_025C_1v80 0.01 {tl3_111t2_1 tl3_211t3_1}]
} -result {flip_ss_100C_1v60_0.5 flip_tt_025C_1v80_0.01_tl3_111t2_1_tl3_211t3_1}

test run-unknown-cell {a cell outside the study is refused before any run} -body {
    set folder [sizing::variant test_cells_[pid] {}]
    try {
        sizing::run test_cells_[pid] ss_100C_1v60 0.5 2 tl3_111t2_2
    } finally {
        file delete -force $folder
    }
} -returnCodes error -result {sizing: tl3_111t2_2 is not a threshold cell of the study, expected one of tl3_111t2_1 tl3_211t3_1 tl5_22111t4_1 tl5_22111t4_2}

# variance shares
test correlation-hand {a line and its mirror correlate by 1 and -1} -body {
    list [sizing::correlation {1 2 3} {2 4 6}] [sizing::correlation {1 2 3} {6 4 2}]
} -result {1.0 -1.0}

test correlation-length {lists of unequal length fail} -body {
    sizing::correlation {1 2 3} {1 2}
} -returnCodes error -result {sizing: 3 and 2 values cannot be paired}

test shares-self {a run paired with itself holds the whole variance} -body {
    set run [file join $cases sizing_run]
    lmap value [dict get [sizing::shares $run [dict create all $run] 2 {tl3_211t3_1} command.out] high_tl3_211t3_1 all] {
        format %.4f $value
    }
} -result {1.0000 1.0000}

test shares-half {a group run with half the spread holds a quarter of the variance} -body {
    set run [file join $cases sizing_run]
    set half [run_case sample_2 "high_tl3_211t3_1 = 0.3330" "high_tl3_211t3_1 = 0.40135"]
    format %.4f [lindex [dict get [sizing::shares $run [dict create legs $half] 2 {tl3_211t3_1} command.out] high_tl3_211t3_1 legs] 0]
} -result 0.2500

test shares-missing-sample {a group run short of a sample fails} -body {
    sizing::shares [file join $cases sizing_run] [dict create legs [file join $cases sizing_run]] 3 {tl3_211t3_1} command.out
} -returnCodes error -match glob -result {sizing: * holds 0 logs of sample 3, not 1}

# named study points
test point-chosen {the chosen point has its sizes in the points file} -body {
    lrange [sizing::point_changes second] 0 1
} -result {finger=0.54 leg_aspect=1.317}

test point-every {every point of the points file has sizes that the study takes} -body {
    set channel [open [file join $root benches study_points.txt]]
    set names {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\w+)\s} $line -> name]} {
            sizing::point_changes $name
            lappend names $name
        }
    }
    close $channel
    expr {[llength $names] >= 10 && "second" in $names}
} -result 1

test point-unknown {an unknown point fails} -body {
    sizing::point_changes e99
} -returnCodes error -match glob -result {sizing: * has no study point e99}

test point-garbled {a point with a garbled change fails naming its line} -body {
    set path [file join $::base flint12t_points_[pid].txt]
    set channel [open $path w]
    puts $channel "# points\nbad finger=0.54 footer=6.0\n"
    close $channel
    sizing::point_changes bad $path
} -returnCodes error -match glob -result {sizing: *line 2: group footer takes 2 numbers, got '6.0'}

test point-twice {a point named twice fails} -body {
    set path [file join $::base flint12t_points_twice_[pid].txt]
    set channel [open $path w]
    puts $channel "twice finger=0.54\ntwice finger=0.84"
    close $channel
    sizing::point_changes twice $path
} -returnCodes error -match glob -result {sizing: *line 2 names twice again}

# Write a named point of the points file under a scratch name
proc point_folder {name} {
    return [sizing::variant test_point_${name}_[pid] [sizing::point_changes $name]]
}

test point-drawn-product {point drawn writes the product's devices for every threshold cell} -body {
    set folder [point_folder drawn]
    set result {}
    foreach cell $sizing::cells {
        set product [file join $folder product_$cell.cdl]
        exec tclsh [file join $root gen cdl.tcl] [file join $root specs flint12t.cells] $cell $product
        set ours [file join $folder flint12t__$cell.cdl]
        lappend result $cell [cdl_difference $ours $product] \
            [expr {[llength [device_lines $ours]] == [llength [device_lines $product]]}]
    }
    file delete -force $folder
    set result
} -result {tl3_111t2_1 {} 1 tl3_211t3_1 {} 1 tl5_22111t4_1 {} 1 tl5_22111t4_2 {} 1}

test point-second-simulated {point second keeps the folding it was simulated with} -body {
    set folder [point_folder second]
    set lines [split [tlfile [file join $folder flint12t__tl3_111t2_1.cdl]] \n]
    file delete -force $folder
    set result {}
    foreach name {MPAIRL MFOOT MPREINL MSNSB} {
        set found [lsearch -all -inline $lines "X${name}*"]
        lappend result $name [llength $found] [lsort -unique [regexp -all -inline {w=[0-9.]+} [join $found]]]
    }
    set result
} -result {MPAIRL 3 w=1.335 MFOOT 5 w=1.200 MPREINL 2 w=1.000 MSNSB 1 w=0.840}

test point-second-junctions {point second carries junctions on every finger} -body {
    set folder [point_folder second]
    set lines [lsearch -all -inline [split [tlfile [file join $folder flint12t__tl3_111t2_1.cdl]] \n] X*]
    file delete -force $folder
    list [llength $lines] [llength [lsearch -all -regexp $lines { ad=\S+ as=\S+ pd=\S+ ps=\S+$}]]
} -result {56 56}

test point-base-sizes {point base keeps the first study's footer, legs, bridge and sense inverters} -body {
    set folder [point_folder base]
    set lines [split [tlfile [file join $folder flint12t__tl3_211t3_1.cdl]] \n]
    file delete -force $folder
    set result {}
    foreach pattern {XMFOOT_* XMLA_* XMREF_* XMBRIDGE* XMSNSB* XMPREINL* XMCAP*} {
        set found [lsearch -all -inline $lines $pattern]
        lappend result $pattern [llength $found] [lsort -unique [regexp -all -inline {[wl]=[0-9.]+} [join $found]]]
    }
    set result
} -result {XMFOOT_* 12 {l=0.150 w=1.000} XMLA_* 4 {l=0.300 w=0.420} XMREF_* 5 {l=0.300 w=0.420} XMBRIDGE* 1 {l=4.000 w=0.840} XMSNSB* 1 {l=0.300 w=0.840} XMPREINL* 1 {l=0.300 w=0.840} XMCAP* 0 {}}

test point-base-first {point base writes the first study's devices for every threshold cell} -body {
    set folder [point_folder base]
    set result {}
    foreach cell $sizing::cells {
        set recorded [file join $cases sizing_first_$cell.cdl]
        set ours [file join $folder flint12t__$cell.cdl]
        lappend result $cell [cdl_difference $ours $recorded] \
            [expr {[llength [device_lines $ours]] == [llength [device_lines $recorded]]}]
    }
    file delete -force $folder
    set result
} -result {tl3_111t2_1 {} 1 tl3_211t3_1 {} 1 tl5_22111t4_1 {} 1 tl5_22111t4_2 {} 1}

# study points
test variant-base {a study point from the product with no change writes the product's CDL} -body {
    set folder [sizing::variant test_base_[pid] {} product]
    set same {}
    foreach cell $sizing::cells {
        set ours [lrange [split [tlfile [file join $folder flint12t__$cell.cdl]] \n] 1 end]
        set built [lrange [split [tlfile [file join $root build views cdl flint12t__$cell.cdl]] \n] 1 end]
        lappend same [expr {$ours eq $built}]
    }
    file delete -force $folder
    set same
} -result {1 1 1 1}

test variant-pair {a study point with a wider sense pair changes only the pair} -body {
    set folder [sizing::variant test_pair_[pid] {pair_n=4.0,0.30} first]
    set pair [lsearch -all -inline [split [tlfile [file join $folder flint12t__tl3_111t2_1.cdl]] \n] XMPAIRL*]
    file delete -force $folder
    set pair
} -result {{XMPAIRL_0 sl sr inl VNB sky130_fd_pr__nfet_01v8 w=1.000 l=0.300} {XMPAIRL_1 sl sr inl VNB sky130_fd_pr__nfet_01v8 w=1.000 l=0.300} {XMPAIRL_2 sl sr inl VNB sky130_fd_pr__nfet_01v8 w=1.000 l=0.300} {XMPAIRL_3 sl sr inl VNB sky130_fd_pr__nfet_01v8 w=1.000 l=0.300}}

test variant-quiet {a study point with mismatch in the pair alone writes mult on every other finger} -body {
    set folder [sizing::variant test_quiet_[pid] {mismatch=pair} first]
    set lines [lsearch -all -inline [split [tlfile [file join $folder flint12t__tl3_111t2_1.cdl]] \n] X*]
    file delete -force $folder
    list [llength [lsearch -all $lines *mult=1e12]] [llength [lsearch -all $lines {XMPAIR*mult*}]] [llength $lines]
} -result {53 0 61}

# screen figures
set screen [file join $cases sizing_screen]

# Copy the screen case into a scratch folder and change one log
proc screen_case {log from to} {
    set folder [file join $::base flint12t_screen_[pid]_[incr ::count]]
    file delete -force $folder
    file copy $::screen $folder
    set path [file join $folder $log]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $folder
}

test screen-worst {the worst figures of a cell over every corner and slew} -body {
    set figures [sizing::worst [sizing::screen_figures $screen command.out] tl3_111t2_1]
    lmap key {offset_least latches_least resolves_least leak_high_pA_ss clk_to_q_fall_ps_tt energy_fj_tt} {
        dict get $figures $key
    }
} -result {0.4219 1 1 21.2418 708.9 595.8}

test screen-front-keys {a front run picks only the figures it asked for} -body {
    dict keys [sizing::worst [sizing::screen_figures $screen command.out] tl3_111t2_1 {energy_fj_tt leak_high_pA_tt}]
} -result {energy_fj_tt leak_high_pA_tt}

test screen-unknown-key {an unknown screen figure fails} -body {
    sizing::worst [sizing::screen_figures $screen command.out] tl3_111t2_1 {energy_pj_tt}
} -returnCodes error -result {sizing: no screen figure energy_pj_tt}

test extreme-orders {the least and the greatest are picked in both orders} -body {
    set rows {{margin run_a offset_frac 0.30} {margin run_b offset_frac 0.20}}
    list [sizing::extreme $rows min offset_frac] [sizing::extreme [lreverse $rows] min offset_frac] \
        [sizing::extreme $rows max offset_frac] [sizing::extreme [lreverse $rows] max offset_frac]
} -result {0.20 0.20 0.30 0.30}

test extreme-run {a run pattern keeps the other corner out} -body {
    sizing::extreme {{parked tt_025C_1v80_x leak 2.0} {parked ss_100C_1v60_x leak 9.0}} max leak tt_*
} -result 2.0

test screen-garbled {a garbled screen figure fails} -body {
    sizing::screen_figures [screen_case spec/latch/ss_100C_1v60_clk_slew_ns_0.01/command.out "latches_tl3_111t2_1 = 1" "latches_tl3_111t2_1 = 1x"] command.out
} -returnCodes error -match glob -result {*latches_tl3_111t2_1 = '1x' is not a number}

test screen-missing {a figure missing from every run fails} -body {
    set folder [screen_case spec/evaluate/tt_025C_1v80_clk_slew_ns_0.01/command.out "energy_fj_tl3_111t2_1 = 595.8" ""]
    sizing::worst [sizing::screen_figures $folder command.out] tl3_111t2_1
} -returnCodes error -result {sizing: no figure energy_fj_tl3_111t2_1 in runs tt_*_0.01 of *}

test screen-empty {a folder with no screen logs fails} -body {
    sizing::screen_figures [file join $::base flint12t_screen_none_[pid]] command.out
} -returnCodes error -match glob -result {sizing: * holds no screen figures}

# keep the count of failures, because cleanupTests clears it
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
