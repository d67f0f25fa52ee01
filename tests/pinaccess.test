# flint12t pin-access test tests

package require tcltest 2
tcltest::configure -verbose {body pass error} {*}$argv
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root tests pinaccess.tcl]

# return the text of a case
proc case {name} {
    return [pinaccess::slurp [file join $::cases $name] case]
}

set inv [pinaccess::read_lef [case pinaccess_inv_1.lef]]
set abstracts [dict create flint12t__inv_1 $inv]
set expected {
    {inv_1_FS_A inv_1_FS A} {inv_1_FS_Y inv_1_FS Y}
    {inv_1_N_A inv_1_N A} {inv_1_N_Y inv_1_N Y}
}

# judge a round from its case files
proc judge {log drc def {status 0}} {
    return [pinaccess::judge $status [pinaccess::read_log [case $log]] \
        [file join $::cases $drc] [file join $::cases $def] $::expected $::abstracts]
}

# library and abstracts
test library-signoff {the cells and the tap come from the signoff configuration} -body {
    set library [pinaccess::library [pinaccess::slurp [file join $root signoff flint12t.toml] toml]]
    list [llength [dict get $library cells]] [dict get $library tap]
} -result {7 flint12t__tap_1}

test library-no-tap {a configuration without a tap fails} -body {
    pinaccess::library "cells = \[\"flint12t__inv_1\"\]\n"
} -returnCodes error -result {pinaccess: the signoff configuration names no tap}

test lef-inv {the abstract gives the class, size and signal pins} -body {
    list [dict get $inv class] [dict get $inv width] [pinaccess::signals $inv] \
        [dict get $inv pins VPB use] [llength [dict get $inv pins Y rects]]
} -result {CORE 1.380 {A Y} POWER 3}

# floorplan
test fit-tap {a cell never starts on a tap column} -body {
    pinaccess::fit 60 3 60 241
} -result 61

test plan-gap {a 59-site cell fills a gap and clears no tap} -body {
    set plan [pinaccess::plan {inv_1 wide} {3 59} 60]
    list [dict get $plan rows] [dict get $plan sites] [dict get $plan cleared] \
        [lmap spot [dict get $plan placements] {lrange $spot 2 4}]
} -result {2 241 {} {{N 0 1} {S 1 1} {FN 0 4} {FS 1 4} {N 0 61} {S 1 61} {FN 0 121} {FS 1 121}}}

test plan-wide {a cell wider than a gap clears the taps under it} -body {
    dict get [pinaccess::plan {wide} {88} 60] cleared
} -result {{0 60} {1 60} {0 180} {1 180}}

test netlist-dropped {a pin left off has no port} -body {
    set text [pinaccess::netlist top {{inv_1_N flint12t__inv_1 N 0 1}} $abstracts {{inv_1_N A}}]
    list [string match "// written by *" $text] [regexp {inv_1_N_A} $text] \
        [regexp {flint12t__inv_1 inv_1_N \(\.Y\(inv_1_N_Y\)\);} $text]
} -result {1 0 1}

# router log
test log-no-access {each pin with no access point is read} -body {
    set log [pinaccess::read_log [case pinaccess_no_access.out]]
    list [dict get $log no_access] [llength [dict get $log errors]] [dict get $log warnings]
} -result {{{tl3_111t2_1_FS C} {tl3_111t2_1_FN C}} 1 {}}

test log-clean {a clean log gives both counts at zero and the end of routing} -body {
    set log [pinaccess::read_log [case pinaccess_clean.out]]
    dict remove $log warnings errors no_access
} -result {unparsed {} violations 0 no_ap 0 complete 1}

test log-garbled {a count line that does not read is kept as unparsed} -body {
    dict get [pinaccess::read_log [case pinaccess_garbled.out]] unparsed
} -result {{[INFO DRT-0199]   Number of violations = O.}}

test log-warning {a DRT warning that is not known to be harmless is kept} -body {
    dict get [pinaccess::read_log "\[WARNING DRT-0418\] Term A has no pins on routing grid\n"] warnings
} -result {{[WARNING DRT-0418] Term A has no pins on routing grid}}

# DRC report
test drc-one {one violation is counted} -body {
    pinaccess::read_drc [case pinaccess_one.drc.out]
} -result 1

test drc-garbled {a line of no known kind fails} -body {
    pinaccess::read_drc [case pinaccess_garbled.drc.out]
} -returnCodes error -result {pinaccess: unknown line in the DRC report: violation ty}

# judgement of a round
test judge-clean {a clean round passes} -body {
    judge pinaccess_clean.out pinaccess_clean.drc.out pinaccess_clean.def.out
} -result {{} 1}

test judge-no-access {a round that stopped in pin access fails} -body {
    lindex [judge pinaccess_no_access.out pinaccess_clean.drc.out pinaccess_clean.def.out 1] 0
} -result {{{} {} {OpenROAD exited with status 1}} {{} {} {OpenROAD: Error: pinaccess_route.tcl, 77 DRT-0073}} {{} {} {detailed routing did not complete}} {{} {} {the log gives no count of pins with no access point}} {{} {} {the log gives no count of detailed-routing violations}}}

test judge-one-violation {one violation left fails} -body {
    judge pinaccess_one_violation.out pinaccess_one.drc.out pinaccess_clean.def.out
} -result {{{{} {} {the log counts 1 detailed-routing violations}}} 1}

test judge-report-differs {a DRC report that disagrees with the log fails} -body {
    lindex [judge pinaccess_clean.out pinaccess_one.drc.out pinaccess_clean.def.out] 0
} -result {{{} {} {the DRC report holds 1 violations, the log 0}}}

test judge-garbled-log {an unparsed count fails} -body {
    lindex [judge pinaccess_garbled.out pinaccess_clean.drc.out pinaccess_clean.def.out] 0
} -result {{{} {} {unreadable log line: [INFO DRT-0199]   Number of violations = O.}} {{} {} {the log gives no count of detailed-routing violations}}}

test judge-unconnected {a pin left off its net fails} -body {
    judge pinaccess_clean.out pinaccess_clean.drc.out pinaccess_unconnected.def.out
} -result {{{inv_1_FS Y {net inv_1_FS_Y joins PIN inv_1_FS_Y}}} 1}

test judge-open {a wire that stops short of the pin fails} -body {
    judge pinaccess_clean.out pinaccess_clean.drc.out pinaccess_open.def.out
} -result {{{inv_1_N Y {net inv_1_N_Y is open between port and pin}}} 1}

test judge-garbled-def {a DEF cut short fails and checks no pin} -body {
    judge pinaccess_clean.out pinaccess_clean.drc.out pinaccess_garbled.def.out
} -result {{{{} {} {pinaccess: the DEF does not end with END DESIGN}}} 0}

test judge-missing-def {a missing DEF fails and checks no pin} -body {
    lindex [judge pinaccess_clean.out pinaccess_clean.drc.out nokit.def] 0 0 2
} -match glob -result {pinaccess: no routed DEF */tests/cases/nokit.def}

# OpenROAD
test route-no-tool {a router that does not run fails} -setup {
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] flint12t_pinaccess_[pid]]
    file mkdir $scratch
    set saved $pinaccess::openroad
    set pinaccess::openroad [file join $scratch nokit]
} -body {
    pinaccess::route $root $scratch
} -cleanup {
    set pinaccess::openroad $saved
    file delete -force $scratch
} -returnCodes error -match glob -result {pinaccess: OpenROAD did not run: *}

# keep the count of failures, because cleanupTests clears it
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
