# flint12t generator tests

package require tcltest 2
tcltest::configure -verbose {body pass error} {*}$argv
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root gen spec.tcl]
source [file join $root gen devices.tcl]
source [file join $root gen cdl.tcl]
source [file join $root gen flint.tcl]

set specfile [file join $root specs flint12t.cells]
set library [spec::load $specfile]
set magic [list magic -dnull -noconsole -rcfile \
    [file join $env(PDK_ROOT) $env(PDK) libs.tech magic $env(PDK).magicrc]]

# make an empty scratch folder
proc scratch {} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] flint12t_gen_[pid]_[incr ::count]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# run a generator, return its status and the files it left in its folder
proc generate {how spec name} {
    set folder [scratch]
    set out [file join $folder out]
    switch $how {
        cdl     { set command [list tclsh [file join $::root gen cdl.tcl] $spec $name [file join $out x.cdl]] }
        verilog {
            # timed cells read their delays from a Liberty, here a small test case
            set command [list tclsh [file join $::root gen verilog.tcl] $spec $name [file join $out x.v]]
            if {$name in {inv_1 buf_2}} {
                lappend command [file join $::cases verilog_small.lib]
            }
        }
        paint   { set command [list env FLINT_SPEC=$spec FLINT_CELL=$name FLINT_OUT=$out {*}$::magic [file join $::root gen flint.tcl]] }
    }
    set status [catch {exec {*}$command < /dev/null 2>@1} output]
    set left [glob -nocomplain -directory $folder -tails *]
    file delete -force $folder
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $status $left [lindex $lines end]]
}

# paint a cell of the product's spec in Magic with some groups of
# devices::tl changed, and return what generate returns
proc paint_sized {name sizes} {
    set folder [scratch]
    set out [file join $folder out]
    set script $folder.tcl
    set channel [open $script w]

    # Change the sizes after flint.tcl is sourced and paint the cell here,
    # because flint.tcl reloads devices.tcl before its own run.
    puts $channel [list source [file join $::root gen flint.tcl]]
    dict for {group size} $sizes {
        if {$group eq "n_finger_max_um"} {
            puts $channel [list set devices::n_finger_max_um $size]
        } else {
            puts $channel [list dict set devices::tl $group $size]
        }
    }
    puts $channel [list set spec $::specfile]
    puts $channel [list set name $name]
    puts $channel [list set out $out]
    puts $channel {
        set status 0
        if {[catch {
            set cell [spec::cell [spec::load $spec] $name]
            file mkdir $out.part
            paint::cell $cell $out.part
            file rename $out.part $out
        } message]} {
            puts stderr $message
            set status 1
        }
        file delete -force $out.part
        exit $status
    }
    close $channel
    set status [catch {exec {*}$::magic $script < /dev/null 2>@1} output]
    set left [glob -nocomplain -directory $folder -tails *]
    file delete -force $folder $script
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $status $left [lindex $lines end]]
}

# paint a cell of the product's spec and return the width of its abutment box, um
proc painted_width {name} {
    set folder [scratch]
    set out [file join $folder out]
    exec env FLINT_SPEC=$::specfile FLINT_CELL=$name FLINT_OUT=$out {*}$::magic \
        [file join $::root gen flint.tcl] < /dev/null 2>@1
    set channel [open [file join $out flint12t__$name.mag]]
    set text [read $channel]
    close $channel
    file delete -force $folder
    if {![regexp {string FIXED_BBOX (-?\d+) -?\d+ (-?\d+) -?\d+} $text -> low high]} {
        error "flint12t__$name.mag has no FIXED_BBOX"
    }
    return [format %.2f [expr {($high - $low) * [flint12t::get grid_um]}]]
}

# device list
test devices-inv-1 {inv_1 has one finger a side at the drive 1 sizes} -body {
    set devices [devices::of [spec::cell $library inv_1]]
    lmap device $devices { list [dict get $device name] [dict get $device model] [dict get $device w] [dict get $device nf] }
} -result {{MN0 sky130_fd_pr__nfet_01v8 0.650 1} {MP0 sky130_fd_pr__pfet_01v8_hvt 1.000 1}}

test devices-inv-4 {inv_4 folds both sides into one finger count within the half rows} -body {
    lmap device [devices::of [spec::cell $library inv_4]] { list [dict get $device nf] [dict get $device w] }
} -result {{3 0.870} {3 1.335}}

test devices-buf-2 {buf_2 is the kit's first stage driving two fingers through an inner net} -body {
    lmap device [devices::of [spec::cell $library buf_2]] {
        list [dict get $device name] [dict get $device d] [dict get $device g] [dict get $device w] [dict get $device nf]
    }
} -result {{MN0 mid A 0.420 1} {MP0 mid A 0.640 1} {MN1 X mid 0.650 2} {MP1 X mid 1.000 2}}

test devices-clkbuf-4 {clkbuf_4 keeps the kit's widths, folded to three fingers by the p side} -body {
    lmap device [devices::of [spec::cell $library clkbuf_4]] { list [dict get $device name] [dict get $device w] [dict get $device nf] }
} -result {{MN0 0.420 1} {MP0 1.000 1} {MN1 0.560 3} {MP1 1.335 3}}

test devices-clkbuf-8 {clkbuf_8 grows its first stage to a quarter of the second} -body {
    lmap device [lrange [devices::of [spec::cell $library clkbuf_8]] 0 1] { list [dict get $device w] [dict get $device nf] }
} -result {{0.420 2} {1.000 2}}

test stage-p-sets-count {the side that needs more fingers sets the count of both} -body {
    lmap device [devices::stage 0 A Y 1.5 2.7] { list [dict get $device w] [dict get $device nf] }
} -result {{0.500 3} {0.900 3}}

test names-fold-to-port {an inner net that folds to a port's name is refused} -body {
    devices::check_names [spec::cell $library buf_2] [devices::stage 0 A x 0.42 0.64]
} -returnCodes error -result {devices: flint12t__buf_2 inner net x folds to a port's name}

test names-port-itself {a port's own name is not a clash} -body {
    devices::check_names [spec::cell $library buf_2] [devices::stage 0 A X 0.42 0.64]
} -result {}

test fingers-at-limit {a width at the finger limit stays one finger} -body {
    devices::fingers 1.0 1.0
} -result {1 1.000}

test fingers-past-limit {a width just past the limit splits in two} -body {
    devices::fingers 1.005 1.0
} -result {2 0.505}

test devices-narrow-nfet {an nfet finger under 0.42 um is refused} -setup {
    set saved $devices::inv_n_um
    set devices::inv_n_um 0.41
} -body {
    devices::of [spec::cell $library inv_1]
} -cleanup {
    set devices::inv_n_um $saved
} -returnCodes error -match glob -result {*MN0 finger of 0.41 um is under the 0.42 um least nfet width}

test devices-unknown-kind {a kind without a device list is refused} -body {
    devices::of [spec::cell $library tiehi_1]
} -returnCodes error -match glob -result {devices: no device list for kind tiehi*}

# threshold cells
# Return a threshold cell's spec entry from a spec line
proc tl_cell {line} {
    spec::parse_line $line test
}

# Return {name fingers} of the network legs of a threshold cell
proc legs {cell} {
    set result {}
    foreach device [devices::of $cell] {
        if {[dict get $device s] eq "tail" && [dict get $device d] in {inl inr}} {
            lappend result [list [dict get $device name] [dict get $device d] [dict get $device g] [dict get $device nf]]
        }
    }
    return $result
}

test tl-211t3-legs {tl3_211t3_1 has legs of 4, 2 and 2 fingers, a reference of 5 and 3 dummies} -body {
    legs [spec::cell $library tl3_211t3_1]
} -result {{MLA inl A 4} {MLB inl B 2} {MLC inl C 2} {MREF inr VPWR 5} {MDUM inr VGND 3}}

test tl-balanced-networks {both networks of every threshold cell in the spec hold the same finger count} -body {
    set result {}
    foreach entry $library {
        if {[dict get $entry kind] ne "tl"} {
            continue
        }
        set counts [dict create inl 0 inr 0]
        foreach leg [legs $entry] {
            dict incr counts [lindex $leg 1] [lindex $leg 3]
        }
        lappend result [dict get $entry name] [expr {[dict get $counts inl] == [dict get $counts inr]}]
    }
    set result
} -result {tl3_111t2_1 1 tl3_211t3_1 1 tl5_22111t4_1 1 tl5_22111t4_2 1}

test tl-one-finger-width {every leg finger is the spec's finger width} -body {
    lsort -unique [lmap device [devices::of [spec::cell $library tl5_22111t4_1]] {
        expr {[dict get $device s] eq "tail" ? [dict get $device w] : [continue]}
    }]
} -result 0.54

test tl-threshold-one {T = 1 builds, with a one-finger reference and the rest dummies} -body {
    set cell [tl_cell {tl3_111t1_1 tl 1,1,1;1 1}]
    list [lrange [legs $cell] 3 end] [string match "*.ENDS flint12t__tl3_111t1_1*" [cdl::text $cell test]]
} -result {{{MREF inr VPWR 1} {MDUM inr VGND 5}} 1}

test tl-threshold-sum {T = the weight sum builds, with one dummy} -body {
    set cell [tl_cell {tl3_111t3_1 tl 1,1,1;3 1}]
    list [lrange [legs $cell] 3 end] [string match "*.ENDS flint12t__tl3_111t3_1*" [cdl::text $cell test]]
} -result {{{MREF inr VPWR 5} {MDUM inr VGND 1}} 1}

test tl-drive-scales-output {drive 2 doubles the output driver alone} -body {
    lmap name {tl5_22111t4_1 tl5_22111t4_2} {
        lmap device [devices::of [spec::cell $library $name]] {
            expr {[dict get $device d] eq "Q" ? [expr {[dict get $device w] * [dict get $device nf]}] : [continue]}
        }
    }
} -result {{0.65 1.0} {1.3 2.0}}

test tl-internal-nets {the internal nets are the clock, network, sense and latch nets} -body {
    set nets {}
    set cell [spec::cell $library tl3_211t3_1]
    set pins [lmap port [devices::ports $cell] {lindex $port 0}]
    foreach device [devices::of $cell] {
        foreach terminal {d g s} {
            set net [dict get $device $terminal]
            if {$net ni $pins} {
                lappend nets $net
            }
        }
    }
    lsort -unique $nets
} -result {clkd clkn inl inr lq lqb plq plqb rb sb sl sr tail}

test tl-clock-net-folds {an internal net named clk beside the pin CLK is refused} -body {
    devices::check_names [spec::cell $library tl3_111t2_1] [devices::stage 0 CLK clk 0.65 1.0]
} -returnCodes error -result {devices: flint12t__tl3_111t2_1 inner net clk folds to a port's name}

test tl-ports {a threshold cell has its inputs, CLK, Q and the supplies} -body {
    lmap port [devices::ports [spec::cell $library tl5_22111t4_1]] {lindex $port 0}
} -result {A B C CLK D E Q VGND VNB VPB VPWR}

# column placement
test place-buf-2 {buf_2 places its stages sources outermost with one empty column between} -body {
    lmap stage [paint::place [paint::stages [devices::of [spec::cell $library buf_2]]]] {
        list [dict get $stage gate] [dict get $stage first] [dict get $stage nets]
    }
} -result {{A 1 {supply mid}} {mid 4 {supply X supply}}}

test stages-not-a-chain {a stage whose gate the stage before does not drive is refused} -body {
    paint::stages [concat [devices::stage 0 A mid 0.42 0.64] [devices::stage 1 other X 0.65 1.0]]
} -returnCodes error -result {paint: gate other is not driven by the stage before it}

test stages-unequal-fingers {unequal n and p finger counts are refused} -body {
    paint::stages [list [devices::mos MN0 n Y A VGND 0.65 2] [devices::mos MP0 p Y A VPWR 1.0 1]]
} -returnCodes error -result {paint: gate A has 2 n fingers and 1 p fingers}

test stages-no-pair {a gate with an nfet alone is refused} -body {
    paint::stages [list [devices::mos MN0 n Y A VGND 0.65 1]]
} -returnCodes error -result {paint: gate A has no complementary pair}

test stages-not-inverter {a stage whose source is not a rail is refused} -body {
    paint::stages [list [devices::mos MN0 n Y A tail 0.65 1] [devices::mos MP0 p Y A VPWR 1.0 1]]
} -returnCodes error -result {paint: gate A is not an inverter stage}

# CDL
test cdl-inv-1 {the CDL lists ports in the kit's order and one line a finger} -body {
    lrange [split [cdl::text [spec::cell $library inv_1] specs/flint12t.cells] \n] 1 end
} -result [list ".SUBCKT flint12t__inv_1 A VGND VNB VPB VPWR Y" "*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O" \
    "XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.650 l=0.150" \
    "XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.000 l=0.150" ".ENDS flint12t__inv_1" ""]

test cdl-tap {the tap has its rails as ports and no device} -body {
    lrange [split [cdl::text [spec::cell $library tap_1] specs/flint12t.cells] \n] 1 3
} -result {{.SUBCKT flint12t__tap_1 VGND VPWR} {*.PININFO VGND:B VPWR:B} {* no devices}}

# no partial view
foreach how {cdl verilog paint} {
    test $how-bad-spec "a bad spec stops the $how step before it writes" -body {
        generate $how [file join $cases spec_six_inputs.cells] inv_1
    } -result {1 {} {*6 inputs, more than the 5 allowed}} -match glob

    test $how-missing-spec "a missing spec stops the $how step before it writes" -body {
        generate $how [file join $cases spec_missing.cells] inv_1
    } -result {1 {} {*no such spec file}} -match glob

    test $how-no-generator "a cell the $how step cannot make leaves nothing" -body {
        generate $how $specfile tiehi_1
    } -result {1 {} {*tiehi*}} -match glob

    test $how-weight-sum "a threshold cell whose weights do not fit stops the $how step before it writes" -body {
        generate $how [file join $cases spec_weight_sum.cells] tl5_33221t6_1
    } -result {1 {} {*weight sum 11 does not fit the cell*}} -match glob

    test $how-good "the $how step writes its view" -body {
        lrange [generate $how $specfile inv_1] 0 1
    } -result {0 out}
}

# threshold cell painter
test paint-wide-legs {legs wider than the leg strip holds are refused with the spec line, and nothing is written} -body {
    generate paint [file join $cases spec_wide_legs.cells] tl3_111t2_1
} -result {1 {} {paint: */spec_wide_legs.cells:4: legs of 1.05 um do not fit the leg strip's two rows, whose fingers are 0.39 to 0.54 um}} -match glob

test paint-last-weight {a last input weight other than 1 is refused, and nothing is written} -body {
    generate paint [file join $cases spec_last_weight.cells] tl3_112t2_1
} -result {1 {} {paint: flint12t__tl3_112t2_1 needs a last weight of 1 for the strip's half lines}}

test paint-sense-inverter {a sense inverter shorter than the footer is refused, and nothing is written} -body {
    paint_sized tl3_111t2_1 {sense_n {0.84 0.15}}
} -result {1 {} {paint: the footer's 1.000 um fingers and the sense inverter's 0.840 um share a column and must be equal}}

test paint-tall-pair {pair fingers that reach the gate contacts are refused, and nothing is written} -body {
    paint_sized tl3_111t2_1 {n_finger_max_um 1.355 pair_n {5.42 0.30}}
} -result {1 {} {paint: pair fingers of 1.355 um reach the gate contacts}}

test paint-tall-footer {footer fingers that reach the footer's gate bar are refused, and nothing is written} -body {
    paint_sized tl3_111t2_1 {footer {6.3 0.15}}
} -result {1 {} {paint: footer fingers of 1.050 um reach the footer's gate bar}}

test paint-tall-precharge {precharge fingers that reach the clock bar are refused, and nothing is written} -body {
    paint_sized tl3_111t2_1 {precharge_net {2.40 0.15}}
} -result {1 {} {paint: precharge fingers of 0.800 um reach the clock bar}}

test paint-sized-product {the sized run paints the product's sizes} -body {
    lrange [paint_sized tl3_111t2_1 {}] 0 1
} -result {0 out}

test paint-threshold {both tl3 cells are painted 118 columns of 0.23 um wide} -body {
    list [painted_width tl3_111t2_1] [painted_width tl3_211t3_1]
} -result {27.14 27.14}

# keep the count of failures, because cleanupTests clears it
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
