# flint12t spec check tests

package require tcltest 2
tcltest::configure -verbose {body pass error} {*}$argv
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set checker [file join $root gen spec.tcl]
set cases [file join $here cases]
source $checker

proc case {name} {
    return [file join $::cases $name]
}

# make an empty scratch folder
proc scratch_folder {} {
    set base [file join / tmp]
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    }
    set folder [file join $base flint12t_spec_[pid]_[incr ::scratch_count]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# run the check as a script from a scratch folder
proc run_check {path} {
    set folder [scratch_folder]
    lassign [chan pipe] errors_in errors_out
    set previous [pwd]
    set status 0
    cd $folder
    try {
        set output [exec [info nameofexecutable] $::checker $path 2>@ $errors_out]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        cd $previous
        close $errors_out
    }
    set errors [read $errors_in]
    close $errors_in

    # count what the run left behind
    set left [lsearch -all -inline -not -regexp \
        [glob -nocomplain -tails -directory $folder * .*] {^\.\.?$}]
    file delete -force $folder

    set output [string map [list "\nchild process exited abnormally" ""] $output]
    return "exit $status, [llength $left] files left: [string trim "$output $errors"]"
}

# limits just crossed
test spec-six-inputs {six inputs are one more than max_inputs} -body {
    run_check [case spec_six_inputs.cells]
} -match glob -result {exit 1, 0 files left: *spec_six_inputs.cells:4: 6 inputs, more than the 5 allowed}

test spec-weight-sum {a weight sum of 11 is one more than fits the cell} -body {
    run_check [case spec_weight_sum.cells]
} -match glob -result {exit 1, 0 files left: *spec_weight_sum.cells:4: weight sum 11 does not fit the cell, whose leg strip holds at most 10 units a network}

test spec-weight-sum-limit {a weight sum of 10 fits} -body {
    spec::parse_line {tl5_32221t5_1 tl 3,2,2,2,1;5 1} test
    dict get [spec::cell [spec::load [case spec_weight_sum_limit.cells]] tl5_32221t5_1] weights
} -result {3 2 2 2 1}

test spec-weight-zero {a weight of 0 is refused} -body {
    run_check [case spec_weight_zero.cells]
} -match glob -result {exit 1, 0 files left: *spec_weight_zero.cells:4: weight 0 is not a positive integer}

test spec-weight-fraction {a weight of 1.5 is refused} -body {
    run_check [case spec_weight_fraction.cells]
} -match glob -result {exit 1, 0 files left: *spec_weight_fraction.cells:4: weight 1.5 is not a positive integer}

test spec-weight-negative {a negative weight is refused} -body {
    run_check [case spec_weight_negative.cells]
} -match glob -result {exit 1, 0 files left: *spec_weight_negative.cells:4: weight -1 is not a positive integer}

test spec-weight-letters {a weight in letters is refused} -body {
    run_check [case spec_weight_letters.cells]
} -match glob -result {exit 1, 0 files left: *spec_weight_letters.cells:4: weight a is not a positive integer}

test spec-t-zero {T 0 is below the floor of 1} -body {
    run_check [case spec_t_zero.cells]
} -match glob -result {exit 1, 0 files left: *spec_t_zero.cells:4: T 0 is below 1}

test spec-t-fraction {a fractional T is refused} -body {
    run_check [case spec_t_fraction.cells]
} -match glob -result {exit 1, 0 files left: *spec_t_fraction.cells:4: T 1.5 is not an integer}

test spec-t-above-sum {T one above the weight sum is refused} -body {
    run_check [case spec_t_above_sum.cells]
} -match glob -result {exit 1, 0 files left: *spec_t_above_sum.cells:4: T 5 is above the weight sum 4}

test spec-drive-three {drive 3 is not a row drive} -body {
    run_check [case spec_drive_three.cells]
} -match glob -result {exit 1, 0 files left: *spec_drive_three.cells:4: drive 3 is not one of 1 2 4 for inv}

test spec-inv-drive-eight {drive 8 is for clkbuf only} -body {
    run_check [case spec_inv_drive_eight.cells]
} -match glob -result {exit 1, 0 files left: *spec_inv_drive_eight.cells:4: drive 8 is not one of 1 2 4 for inv}

test spec-fill-width-zero {a fill of width 0 is refused} -body {
    run_check [case spec_fill_width_zero.cells]
} -match glob -result {exit 1, 0 files left: *spec_fill_width_zero.cells:4: width 0 is not a positive number of sites}

test spec-narrow-finger {a 0.41 um finger has no nfet_01v8 model} -body {
    run_check [case spec_narrow_finger.cells]
} -match glob -result {exit 1, 0 files left: *spec_narrow_finger.cells:4: weight finger 0.41 um is under the 0.42 um limit, and libs.tech/combined has no nfet_01v8 model below it}

test spec-finger-field {wf= without a number is refused} -body {
    run_check [case spec_finger_field.cells]
} -match glob -result {exit 1, 0 files left: *spec_finger_field.cells:4: wf=wide does not give a width in um}

test spec-kit {a kit missing from PDK_ROOT is refused} -setup {
    set saved_kit [array get ::env PDK]
    set ::env(PDK) nokit
} -body {
    run_check [case spec_good.cells]
} -cleanup {
    unset ::env(PDK)
    array set ::env $saved_kit
} -match glob -result {exit 1, 0 files left: *spec_good.cells: kit nokit is not installed in PDK_ROOT *}

# malformed lines and files
test spec-garbled-line {a line with three fields is refused} -body {
    run_check [case spec_garbled_line.cells]
} -match glob -result {exit 1, 0 files left: *spec_garbled_line.cells:4: 3 fields, expected name kind weights;T drive and an optional wf=UM}

test spec-unknown-field {a trailing field other than wf= is refused} -body {
    run_check [case spec_unknown_field.cells]
} -match glob -result {exit 1, 0 files left: *spec_unknown_field.cells:4: unknown trailing field vt=hvt, only wf=UM is allowed}

test spec-weights-field {weights without T do not parse} -body {
    run_check [case spec_weights_field.cells]
} -match glob -result {exit 1, 0 files left: *spec_weights_field.cells:4: weights;T field 2,1,1 does not parse}

test spec-unknown-kind {a kind outside the row is refused} -body {
    run_check [case spec_unknown_kind.cells]
} -match glob -result {exit 1, 0 files left: *spec_unknown_kind.cells:4: unknown kind nand2, expected one of inv buf clkbuf tl tap fill tiehi tielo}

test spec-inv-weights {an inv with weights is refused} -body {
    run_check [case spec_inv_weights.cells]
} -match glob -result {exit 1, 0 files left: *spec_inv_weights.cells:4: kind inv takes no weights, found 1;1}

test spec-tl-without-weights {a tl with - is refused} -body {
    run_check [case spec_tl_without_weights.cells]
} -match glob -result {exit 1, 0 files left: *spec_tl_without_weights.cells:4: kind tl needs weights;T, found -}

test spec-bad-name {a name off the NAME_DRIVE pattern is refused} -body {
    run_check [case spec_bad_name.cells]
} -match glob -result {exit 1, 0 files left: *spec_bad_name.cells:4: name inverter_2 does not match its kind and values, expected inv_2}

test spec-tl-name {a tl name must spell its weights and T} -body {
    run_check [case spec_tl_name.cells]
} -match glob -result {exit 1, 0 files left: *spec_tl_name.cells:4: name tl3_211t2_1 does not match its kind and values, expected tl3_211t3_1}

test spec-duplicate-name {a repeated name is refused} -body {
    run_check [case spec_duplicate_name.cells]
} -match glob -result {exit 1, 0 files left: *spec_duplicate_name.cells:4: name inv_1 is already used on line 3}

test spec-missing-file {a missing spec file is refused} -body {
    run_check [case spec_missing.cells]
} -match glob -result {exit 1, 0 files left: *spec_missing.cells: no such spec file}

test spec-error-code {refusals carry the FLINT SPEC error code} -body {
    catch {spec::load [case spec_t_zero.cells]} message options
    dict get $options -errorcode
} -result {FLINT SPEC}

# limits just inside
set good [spec::load [case spec_good.cells]]

test spec-good-script {the good cases pass as a script} -body {
    run_check [case spec_good.cells]
} -match glob -result {exit 0, 0 files left: spec: *spec_good.cells, 10 cells, ok}

test spec-five-inputs {five inputs are allowed} -body {
    dict get [spec::cell $good tl5_21111t3_1] weights
} -result {2 1 1 1 1}

test spec-t-equal-sum {T equal to the weight sum is allowed} -body {
    set entry [spec::cell $good tl3_211t4_2]
    list [dict get $entry threshold] [dict get $entry drive]
} -result {4 2}

test spec-t-one {T 1 is allowed} -body {
    dict get [spec::cell $good tl3_211t1_4] threshold
} -result 1

test spec-finger-at-limit {wf=0.42 is allowed} -body {
    dict get [spec::cell $good tl3_211t3_1] finger_um
} -result 0.42

test spec-finger-default {a tl line without wf= takes the template's 0.42 um finger} -body {
    dict get [spec::cell $good tl5_21111t3_1] finger_um
} -result 0.42

test spec-clock-drive {clkbuf takes drive 8} -body {
    dict get [spec::cell $good clkbuf_8] drive
} -result 8

# library spec
set library [spec::load [file join $root specs flint12t.cells]]

test spec-library-count {the library spec holds 14 cells} -body {
    llength $library
} -result 14

test spec-library-script {the library spec passes as a script} -body {
    run_check [file join $root specs flint12t.cells]
} -match glob -result {exit 0, 0 files left: spec: *flint12t.cells, 14 cells, ok}

test spec-library-entry {a tl entry carries every field} -body {
    set entry [spec::cell $library flint12t__tl3_211t3_1]
    set fields {}
    foreach key {name cell kind weights threshold drive finger_um line} {
        lappend fields $key [dict get $entry $key]
    }
    lappend fields file [file tail [dict get $entry file]]
} -result {name tl3_211t3_1 cell flint12t__tl3_211t3_1 kind tl weights {2 1 1} threshold 3 drive 1 finger_um 0.54 line 7 file flint12t.cells}

test spec-library-plain {a non-tl entry has no weights or T} -body {
    set entry [spec::cell $library inv_4]
    list [dict get $entry weights] [dict get $entry threshold] [dict get $entry cell]
} -result {{} {} flint12t__inv_4}

test spec-library-absent {an absent cell is refused with the file name} -body {
    spec::cell $library nand2_1
} -returnCodes error -match glob -result {*flint12t.cells: no cell named nand2_1}

# report and fail the run on any failure
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
