# flint12t drive bench tests

package require tcltest 2
tcltest::configure -verbose {body pass error} {*}$argv
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set bench [file join $root benches drive.tcl]
source $bench

proc case {name} {
    return [file join $::cases $name]
}

# run the bench as a script, return its status, last line and whether it wrote the report
proc run_bench {arguments} {
    set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    set report [file join $base flint12t_drive_[pid].md]
    file delete $report
    set status [catch {exec [info nameofexecutable] $::bench $report {*}$arguments < /dev/null 2>@1} output]
    set written [file exists $report]
    file delete $report
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $status [lindex $lines end] $written]
}

# ngspice output
test parse-good {a complete log gives every figure} -body {
    dict map {name value} [drive::parse [case drive_good.out] $drive::figures] { format %.3f $value }
} -result {ours_up 133.735 ours_down 296.153 kit_up 133.735 kit_down 296.153 bare_ours_n 296.153 bare_ours_p 133.735 bare_kit_n 296.153 bare_kit_p 133.735}

test parse-garbled {a value that is not a number fails} -body {
    drive::parse [case drive_garbled.out] $drive::figures
} -returnCodes error -match glob -result {*ours_down = '296.1.53' is not a number}

test parse-missing-figure {a log without one figure fails} -body {
    drive::parse [case drive_missing_figure.out] $drive::figures
} -returnCodes error -match glob -result {*has no value for kit_down}

test parse-empty {an empty log fails} -body {
    drive::parse [case drive_empty.out] $drive::figures
} -returnCodes error -match glob -result {*drive_empty.out is empty}

test parse-missing-file {a log that was never written fails} -body {
    drive::parse [case drive_never_written.out] $drive::figures
} -returnCodes error -match glob -result {drive: no ngspice output *drive_never_written.out}

test parse-error-line {an error line fails even where the figures look whole} -body {
    drive::parse [case drive_error.out] $drive::figures
} -returnCodes error -match glob -result {*ngspice reported: Error: &bare_kit_p: no such variable.}

test number-words {nan and inf are not figures} -body {
    lmap text {296.153 -1.5e-3 .5 nan inf 1e999 0x10 ""} { drive::is_number $text }
} -result {1 1 1 0 0 0 0 0}

test run-status {an ngspice that exits non-zero fails the run, whatever it printed} -setup {
    set folder [file join [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}] flint12t_drive_stub_[pid]]
    file mkdir [file join $folder bin]
    set channel [open [file join $folder bin ngspice] w]
    puts $channel "#!/bin/sh\necho 'ours_up = 133.735'\nexit 3"
    close $channel
    file attributes [file join $folder bin ngspice] -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) [file join $folder bin]:$saved
} -body {
    drive::run [file join $folder run] "* stub deck\n"
} -cleanup {
    set ::env(PATH) $saved
    file delete -force $folder
} -returnCodes error -match glob -result {drive: ngspice exited with status 3, see *run.log}

# weaker edge
test weaker-up {the pull-up is weaker} -body {
    drive::weaker 0.91 1.02
} -result {pull-up 0.91}

test weaker-down {the pull-down is weaker} -body {
    drive::weaker 1.02 0.91
} -result {pull-down 0.91}

test weaker-equal {equal ratios name both edges} -body {
    drive::weaker 0.97 0.97
} -result {both 0.97}

# bare-transistor limit
test cross-inside-above {9.9% above the bare transistor passes} -body {
    format %.1f [drive::cross_check flint12t__buf_2 pull-down 109.9 100.0]
} -result 9.9

test cross-past-above {10.1% above the bare transistor fails} -body {
    drive::cross_check flint12t__buf_2 pull-down 110.1 100.0
} -returnCodes error -result {drive: flint12t__buf_2 pull-down carries 110.1 uA against 100.0 uA in the bare transistor, +10.1%, past the 10% allowed}

test cross-inside-below {9.9% below the bare transistor passes} -body {
    format %.1f [drive::cross_check flint12t__buf_2 pull-up 90.1 100.0]
} -result -9.9

test cross-past-below {10.1% below the bare transistor fails} -body {
    drive::cross_check flint12t__buf_2 pull-up 89.9 100.0
} -returnCodes error -result {drive: flint12t__buf_2 pull-up carries 89.9 uA against 100.0 uA in the bare transistor, -10.1%, past the 10% allowed}

# kinds
test kind-unknown {a threshold cell has no drive bench} -body {
    drive::polarity [drive::kind_of [file join $root specs flint12t.cells] tl3_111t2_1]
} -returnCodes error -result {drive: kind tl has no drive bench, only inv, buf and clkbuf do}

test kind-not-in-spec {a cell that is not in the spec is refused} -body {
    drive::kind_of [file join $root specs flint12t.cells] nand2_1
} -returnCodes error -match glob -result {drive: nand2_1 is not in *flint12t.cells}

test kind-buffers {buf and clkbuf drive X without inverting} -body {
    lmap kind {inv buf clkbuf} { drive::polarity $kind }
} -result {{output Y inverting 1} {output X inverting 0} {output X inverting 0}}

test bench-unknown-kind {the bench refuses a threshold cell before it runs anything} -body {
    run_bench {inv_1 tl3_111t2_1}
} -result {1 {drive: kind tl has no drive bench, only inv, buf and clkbuf do} 0}

# output stage
test stage-buffer {only the fingers on X count, in either orientation} -body {
    lassign [drive::read_subckt [case drive_buf.cdl] flint12t__buf_2] ports devices
    drive::check_ports buf $ports X
    set stage [drive::output_stage buf $devices X]
    list [format %.3f [dict get $stage n_um]] [dict get $stage n_fingers] [format %.3f [dict get $stage p_um]] [dict get $stage p_fingers]
} -result {1.300 2 2.000 2}

test stage-other-model {an output device of another model is refused} -body {
    lassign [drive::read_subckt [case drive_other_model.cdl] flint12t__inv_1] ports devices
    drive::output_stage other $devices Y
} -returnCodes error -match glob -result {*XMP0 on Y is a sky130_fd_pr__pfet_01v8,*}

test ports-order {a netlist whose ports are in another order is refused} -body {
    drive::check_ports x {A VGND VNB VPB VPWR X} Y
} -returnCodes error -match glob -result {*the bench needs {A VGND VNB VPB VPWR Y}}

test netlist-missing {a missing netlist is refused} -body {
    drive::read_subckt [case drive_never_written.spice] flint12t__inv_1
} -returnCodes error -match glob -result {drive: no netlist *drive_never_written.spice}

# deck
test deck-buffer {a buffer's pull-up input is high and its pull-down input low} -body {
    set stage {n_um 1.3 n_fingers 2 p_um 2.0 p_fingers 2}
    set pair [dict merge [drive::polarity buf] [dict create ours flint12t__buf_2 kit sky130_fd_sc_hd__buf_2 \
        models sky130.lib.spice ours_netlist ours.spice kit_netlist kit.spice ours_stage $stage kit_stage $stage]]
    lsearch -all -inline -regexp [split [drive::deck $pair] \n] {^(vin_|xours_up|xbare_ours)}
} -result {{vin_up in_up 0 1.8} {vin_down in_down 0 0} {xours_up in_up 0 0 vpwr vpwr ours_up flint12t__buf_2} {xbare_ours_n bare_ours_n vpwr 0 0 sky130_fd_pr__nfet_01v8 w=1.3000 l=0.150 nf=2} {xbare_ours_p bare_ours_p 0 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=2.0000 l=0.150 nf=2}}

# keep the count of failures, because cleanupTests clears it
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
