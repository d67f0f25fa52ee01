# flint12t front-end check tests

package require tcltest 2
tcltest::configure -verbose {body pass error} {*}$argv
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root tests feol.tcl]
set folder [file join $root build feol-test [pid]]
file mkdir $folder

# read a report case
proc report {name} {
    return [feol::read_report [pinaccess::slurp [file join $::cases $name] case]]
}

# write the gate case with its diffusion end, and return its items
proc gate {extension} {
    set gds [file join $::folder gate_$extension.gds]
    exec klayout -b -r [file join $::cases feol_gate.py] -rd extension=$extension -rd out=$gds
    return [feol::check $gds $::folder]
}

# deck
test deck-on {the front-end switch is turned on} -body {
    feol::deck "tiles(1000.um)\nFEOL    = false # front-end-of-line checks\nBEOL    = true\n"
} -result "tiles(1000.um)\nFEOL    = true  # front-end-of-line checks\nBEOL    = true\n"

test deck-none {a deck without the switch fails} -body {
    feol::deck "FEOL = true\n"
} -returnCodes error -result {feol: the deck has 0 lines that switch its front-end section off, not 1}

test deck-two {a deck with two switches fails} -body {
    feol::deck "FEOL = false\nFEOL = false\n"
} -returnCodes error -result {feol: the deck has 2 lines that switch its front-end section off, not 1}

test deck-kit {the kit's deck has exactly one switch} -body {
    regexp -line {^FEOL\s*=\s*true } [feol::deck [pinaccess::slurp [file join [feol::kit] $feol::deck_path] deck]]
} -result 1

# reports
test report-clean {a report with no items} -body {
    report feol_clean.lyrdb
} -result {}

test report-items {each item gives its rule, cell, first point and count} -body {
    report feol_items.lyrdb
} -result {{poly.7 flint12t__tl3_111t2_1 18.945 2.39 1} {licon.1 flint12t__inv_1 0.5 1 3} {poly.7 flint12t__tl3_111t2_1 7.515 2.39 1}}

test summary-order {counts add up and the first place is the first listed} -body {
    set items [report feol_items.lyrdb]
    list [feol::summary $items] [feol::summary [lreverse $items]]
} -result {{{poly.7: 2 in flint12t__tl3_111t2_1, first at (18.945, 2.39)} {licon.1: 3 in flint12t__inv_1, first at (0.5, 1)}} {{poly.7: 2 in flint12t__tl3_111t2_1, first at (7.515, 2.39)} {licon.1: 3 in flint12t__inv_1, first at (0.5, 1)}}}

test report-backend {a report without the front-end rules fails} -body {
    report feol_backend.lyrdb
} -returnCodes error -result {feol: the report has no rule poly.7, so the front-end section did not run}

test report-truncated {a cut report fails} -body {
    report feol_truncated.lyrdb
} -returnCodes error -result {feol: not a whole report database}

test report-unknown {an item of an unlisted rule fails} -body {
    report feol_unknown.lyrdb
} -returnCodes error -result {feol: report item of unknown rule poly.9}

test report-text {an item that is no shape fails} -body {
    report feol_text.lyrdb
} -returnCodes error -result {feol: unread report value: text: poly}

test report-no-value {an item without a value fails} -body {
    report feol_novalue.lyrdb
} -returnCodes error -match glob -result {feol: unread report item: *}

test report-missing {a missing report fails} -body {
    report feol_none.lyrdb
} -returnCodes error -match glob -result {pinaccess: no case */feol_none.lyrdb}

# gate geometry through the kit's deck
test gate-short {a diffusion end 0.245 um past the gate is a poly.7 item} -body {
    lmap item [gate 0.245] {lindex $item 0}
} -result {poly.7}

test gate-legal {a diffusion end 0.25 um past the gate gives no item} -body {
    gate 0.25
} -result {}

test gate-missing {a GDS that KLayout can't read fails} -body {
    feol::check [file join $folder none.gds] $folder
} -returnCodes error -match glob -result {feol: KLayout stopped on */none.gds: *}

# rows
test rows-no-boundary {a cell without a boundary fails} -body {
    exec klayout -b -r [file join $cases feol_gate.py] -rd extension=0.3 -rd out=[file join $folder feol_gate.gds]
    exec klayout -b -r [file join $root tests feol_rows.py] -rd folder=$folder -rd cells=feol_gate \
        -rd tap=feol_gate -rd height=4.08 -rd out=[file join $folder rows.gds]
} -returnCodes error -match glob -result {*feol_rows: feol_gate has no boundary on 235/4*}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
