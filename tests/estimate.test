# flint12t width estimate tests

package require tcltest 2
tcltest::configure -verbose {body pass error} {*}$argv
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches estimate.tcl]

# Return a device dict with the kit's models
proc device {name type d g s w l nf} {
    set model [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8_hvt"}]
    set bulk [expr {$type eq "n" ? "VNB" : "VPB"}]
    return [dict create name $name type $type model $model d $d g $g s $s b $bulk w $w l $l nf $nf]
}

# Return the estimate's sites and both halves' columns
proc width {devices} {
    set result [estimate::of $devices]
    return [list [dict get $result sites] [dict get $result n_columns] [dict get $result p_columns]]
}

# limits
test limits-rows {the n half takes one row of 1.35 um or two of 0.54 um, the p half one of 1.51 um} -body {
    set limits [estimate::limits]
    list [dict get $limits n_row_um] [dict get $limits n_stacked_um] [dict get $limits p_row_um] [dict get $limits gap_columns]
} -result {1.350 0.540 1.510 3}

test limits-pitch {contacted pitch in half-site columns for each gate length} -body {
    lmap l {0.15 0.30 0.60 1.00 4.00} {estimate::pitch $l}
} -result {2 3 4 6 19}

# the 59-site edge
# 57 fingers at 0.15 um take 114 columns, and the edges 4 more: 118
# columns of 0.23 um are 27.14 um, exactly 59 sites.
test sites-full {a list that fills 59 sites reads 59} -body {
    width [list [device MX n out in VGND 0.42 0.15 57]]
} -result {59 118 0}

# 56 fingers at 0.15 um and one at 0.30 um on a shared column take
# 112 + 3 columns, and the edges 4 more: 119 columns, one past 59 sites.
test sites-over {a list one column wider than 59 sites reads 60} -body {
    width [list [device MX n out in VGND 0.42 0.15 56] [device MY n next in VGND 0.42 0.30 1]]
} -result {60 119 0}

# the wider half
# n: 20 fingers, 40 + 4 columns; p: 6 fingers, 12 + 4 columns
test sites-n-wider {the n half sets the width when it is wider} -body {
    width [list [device MX n out in VGND 0.42 0.15 20] [device MY p out in VPWR 0.84 0.15 6]]
} -result {22 44 16}

test sites-p-wider {the p half sets the width when it is wider} -body {
    width [list [device MX n out in VGND 0.42 0.15 6] [device MY p out in VPWR 0.84 0.15 20]]
} -result {22 16 44}

# two single fingers 3 columns apart: 2 + 2 + 3 + 2 + 2 = 11 columns
test sites-gap {two islands on no common net keep a diffusion space apart} -body {
    width [list [device MX n a in VGND 0.42 0.15 1] [device MY n b in c 0.42 0.15 1]]
} -result {6 11 0}

# junctions
# Two fingers of 0.50/0.15 sharing the drain, sources at the ends. The
# contacts are 0.46 um apart, so the drain column spans 0.46 - 0.15 =
# 0.31 um between the gates: area 0.31 x 0.50 = 0.155 um2 and perimeter
# 2 (0.31 + 0.50) = 1.62 um, split between the two fingers, 0.0775 and
# 0.81. Each source runs 0.23 - 0.075 = 0.155 um to its contact and
# 0.145 um past it: 0.30 x 0.50 = 0.15 um2 and 2 (0.30 + 0.50) = 1.6 um.
test junctions-shared-drain {two fingers sharing a drain split its area and perimeter} -body {
    dict get [estimate::of [list [device MX n out in VGND 0.50 0.15 2]]] junctions MX
} -result {{ad=0.0775 as=0.15 pd=0.81 ps=1.6} {ad=0.0775 as=0.15 pd=0.81 ps=1.6}}

# The first drawn tl3_111t2_1's extraction holds ad=0.195 pd=1.9 for its
# 0.65/0.15 output nfet, both ends of one finger.
test junctions-single {one finger's columns match Magic's extraction of the first drawn cells} -body {
    dict get [estimate::of [list [device MNO n Q lqb VGND 0.65 0.15 1]]] junctions MNO
} -result {{ad=0.195 as=0.195 pd=1.9 ps=1.9}}

# Across a shared VGND column a 0.65 um finger meets a 0.50 um one:
# each side keeps its height, 0.155 x 0.65 + 0.155 x 0.50 = 0.17825 um2,
# the perimeter is 2 (0.31) + 2 x 0.65 = 1.92 um, halved for each:
# 0.089125 um2, printed to four figures, and 0.96 um.
test junctions-step {a shared column between two widths keeps each side's height} -body {
    set result [estimate::of [list [device MA n x in VGND 0.65 0.15 1] [device MB n y in VGND 0.50 0.15 1]]]
    list [lindex [dict get $result junctions MA] 0] [lindex [dict get $result junctions MB] 0]
} -result {{ad=0.195 as=0.08913 pd=1.9 ps=0.96} {ad=0.15 as=0.08913 pd=1.6 ps=0.96}}

test junctions-count {every finger of a threshold cell gets its junctions} -body {
    set devices [estimate::cell_devices tl3_211t3_1 {}]
    set result [estimate::of $devices]
    set missing {}
    foreach device $devices {
        if {[llength [dict get $result junctions [dict get $device name]]] != [dict get $device nf]} {
            lappend missing [dict get $device name]
        }
    }
    set missing
} -result {}

# stacking
# Four 0.42 um fingers stack on two lines sharing a drain: 2 x 3 + 4
# columns. At 0.60 um they take one row, four lines: 4 x 3 + 4.
test legs-stacked {narrow leg fingers stack in two rows} -body {
    list [width [list [device MLA n inl A tail 0.42 0.30 4]]] [width [list [device MLA n inl A tail 0.60 0.30 4]]]
} -result {{5 10 0} {8 16 0}}

# refusals
test refuse-tall-n {an n finger taller than the n half is refused} -body {
    estimate::of [list [device MFOOT n tail clkd VGND 1.40 0.15 9]]
} -returnCodes error -result {estimate: MFOOT finger of 1.40 um is taller than the n half's row of 1.350 um}

test refuse-tall-p {a p finger taller than the p half is refused} -body {
    estimate::of [list [device MX p out in VPWR 1.60 0.15 1]]
} -returnCodes error -result {estimate: MX finger of 1.60 um is taller than the p half's row of 1.510 um}

test refuse-tile {a tile whose fingers leave no gate contact track is refused} -body {
    estimate::of [list [device MNO n Q lqb VGND 1.30 0.15 1] [device MPO p Q lqb VPWR 1.50 0.15 1]]
} -returnCodes error -result {estimate: tile MNO: n finger of 1.30 um and p finger of 1.50 um leave no gate contact track between them}

test refuse-type {a device of an unknown type is refused} -body {
    estimate::of [list [device MX q out in VGND 0.42 0.15 1]]
} -returnCodes error -result {estimate: device MX has type 'q', not n or p}

test refuse-no-nf {a device without a finger count is refused} -body {
    estimate::of [list [dict remove [device MX n out in VGND 0.42 0.15 1] nf]]
} -returnCodes error -result {estimate: device MX has no nf}

test refuse-nf {a fractional finger count is refused} -body {
    estimate::of [list [device MX n out in VGND 0.42 0.15 1.5]]
} -returnCodes error -result {estimate: device MX has nf '1.5', not a positive whole number}

test refuse-width {a width that is not a number is refused} -body {
    estimate::of [list [device MX n out in VGND wide 0.15 1]]
} -returnCodes error -result {estimate: device MX has w 'wide', not a positive number}

# command line
test command-line {the command line prints sites, halves and columns} -body {
    set text [exec tclsh [file join $root benches estimate.tcl] tl3_111t2_1 footer=12.0,0.15]
    list [regexp {tl3_111t2_1 \(product sizes, footer=12.0,0.15\): \d+ sites, n half [0-9.]+ um, p half [0-9.]+ um} $text] \
        [regexp {MFOOT +\d+} $text]
} -result {1 1}

test command-first {the command line starts from the first study's sizes on from=first} -body {
    set text [exec tclsh [file join $root benches estimate.tcl] tl3_211t3_1 from=first]
    list [regexp {tl3_211t3_1 \(first study sizes\): 75 sites,} $text] [regexp {MFOOT +\d+} $text]
} -result {1 1}

test command-unknown {an unknown group on the command line fails} -body {
    catch {exec tclsh [file join $root benches estimate.tcl] tl3_111t2_1 footers=12.0,0.15} message
    set message
} -match glob -result {*sizing: unknown group footers*}

# starting sizes
test cell-product {with no change the estimate folds the product's device list} -body {
    set cell [spec::cell [spec::load [file join $root specs flint12t.cells]] tl5_22111t4_2]
    expr {[estimate::cell_devices tl5_22111t4_2 {}] eq [devices::of $cell]}
} -result 1

test cell-first {a study point's changes start from the first study's sizes} -body {
    set devices [estimate::cell_devices tl3_111t2_1 [sizing::point_changes d6] first]
    lmap device $devices {
        if {[dict get $device name] ni {MFOOT MLA MCAPNINL MPREINL}} continue
        dict with device {list $name $w $l $nf}
    }
} -result {{MLA 0.84 0.600 2} {MFOOT 1.000 0.15 12} {MPREINL 1.000 0.15 2} {MCAPNINL 0.960 1.00 7}}

# widths of the threshold cells
test sites-product {the product cells fold into 60, 63, 72 and 73 sites} -body {
    lmap short {tl3_111t2_1 tl3_211t3_1 tl5_22111t4_1 tl5_22111t4_2} {
        dict get [estimate::of [estimate::cell_devices $short {}]] sites
    }
} -result {60 63 72 73}

test sites-first {the cells at the first study's sizes fold into 72, 75, 84 and 85 sites} -body {
    lmap short {tl3_111t2_1 tl3_211t3_1 tl5_22111t4_1 tl5_22111t4_2} {
        dict get [estimate::of [estimate::cell_devices $short {} first]] sites
    }
} -result {72 75 84 85}

test sites-second {the cells of point second, folded as simulated, take 58, 59, 68 and 69 sites} -body {
    lmap short {tl3_111t2_1 tl3_211t3_1 tl5_22111t4_1 tl5_22111t4_2} {
        dict get [estimate::of [estimate::cell_devices $short [sizing::point_changes second] first]] sites
    }
} -result {58 59 68 69}

test sites-drawn {the cells of point drawn take the product's sites} -body {
    lmap short {tl3_111t2_1 tl3_211t3_1 tl5_22111t4_1 tl5_22111t4_2} {
        dict get [estimate::of [estimate::cell_devices $short [sizing::point_changes drawn] first]] sites
    }
} -result {60 63 72 73}

# estimates of the study points, for information
foreach point {base d6 second drawn} {
    set changes [sizing::point_changes $point]
    foreach short {tl3_111t2_1 tl3_211t3_1 tl5_22111t4_1 tl5_22111t4_2} {
        set result [estimate::of [estimate::cell_devices $short $changes first]]
        puts "$point: [lindex [split [estimate::text $short $changes $result first] \n] 0]"
    }
}

# keep the count of failures, because cleanupTests clears it
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
