# flint12t tap columns

namespace eval flint12t {}

# Place tap columns in every row of the block and return the count of taps
proc flint12t::place_tap_columns {{master flint12t__tap_1} {pitch 60} {prefix TAP}} {
    set block [ord::get_db_block]
    set cell [[ord::get_db] findMaster $master]
    if {$cell eq "NULL"} {
        error "taps: no master $master in the libraries read"
    }
    set rows [$block getRows]
    if {[llength $rows] == 0} {
        error "taps: the block has no rows"
    }

    # align the columns on the leftmost row origin
    set left {}
    foreach row $rows {
        set x [lindex [$row getOrigin] 0]
        if {$left eq "" || $x < $left} {
            set left $x
        }
    }

    # place the columns row by row, each tap FIRM in its row's orientation
    set count 0
    set index 0
    foreach row $rows {
        lassign [$row getOrigin] x y
        set spacing [$row getSpacing]
        set sites [$row getSiteCount]
        if {$spacing != [$cell getWidth]} {
            error "taps: $master is not one site of row [$row getName] wide"
        }

        # take the block's columns in this row, then its first and last site as end caps
        set columns {}
        set step [expr {$pitch * $spacing}]
        set first [expr {($x - $left + $step - 1) / $step}]
        for {set column [expr {$left + $first * $step}]} {$column < $x + $sites * $spacing} {incr column $step} {
            lappend columns $column
        }
        if {[lindex $columns 0] != $x} {
            set columns [linsert $columns 0 $x]
        }
        set last [expr {$x + ($sites - 1) * $spacing}]
        if {[lindex $columns end] != $last} {
            lappend columns $last
        }

        foreach column $columns {
            set inst [odb::dbInst_create $block $cell ${prefix}_${index}_[expr {($column - $left) / $spacing}]]
            $inst setOrient [$row getOrient]
            $inst setLocation $column $y
            $inst setPlacementStatus FIRM
            incr count
        }
        incr index
    }
    return $count
}
