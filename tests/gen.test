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
        verilog { set command [list tclsh [file join $::root gen verilog.tcl] $spec $name [file join $out x.v]] }
        paint   { set command [list env FLINT_SPEC=$spec FLINT_CELL=$name FLINT_OUT=$out {*}$::magic [file join $::root gen flint.tcl]] }
    }
    set status [catch {exec {*}$command < /dev/null 2>@1} output]
    set left [glob -nocomplain -directory $folder -tails *]
    file delete -force $folder
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $status $left [lindex $lines end]]
}

# device list
test devices-inv-1 {inv_1 has one finger a side at the drive 1 sizes} -body {
    set devices [devices::of [spec::cell $library inv_1]]
    lmap device $devices { list [dict get $device name] [dict get $device model] [dict get $device w] [dict get $device nf] }
} -result {{MN0 sky130_fd_pr__nfet_01v8 0.650 1} {MP0 sky130_fd_pr__pfet_01v8_hvt 1.000 1}}

test devices-inv-4 {inv_4 folds into fingers within the half rows} -body {
    lmap device [devices::of [spec::cell $library inv_4]] { list [dict get $device nf] [dict get $device w] }
} -result {{3 0.870} {4 1.000}}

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
    devices::of [spec::cell $library buf_2]
} -returnCodes error -match glob -result {devices: no device list for kind buf*}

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
        generate $how $specfile buf_2
    } -result {1 {} {*buf*}} -match glob

    test $how-good "the $how step writes its view" -body {
        lrange [generate $how $specfile inv_1] 0 1
    } -result {0 out}
}

tcltest::cleanupTests
if {$tcltest::numTests(Failed) > 0} {
    exit 1
}
