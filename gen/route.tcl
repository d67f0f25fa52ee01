# flint12t cell router

# The router works on a grid of half-site columns (x = 0.23 c) and the
# row's twelve tracks (y = 0.17 + 0.34 j), on li1 and met1 with mcon between
# them. A node used by one net keeps the nodes beside it on the same track
# from every other net: at 0.23 um the two wires would be closer than the
# 0.17 um li1 and 0.14 um met1 spacing. Tracks are far enough apart for
# both layers, but the met1 pads of two mcons on neighbouring tracks are not,
# so no two vias sit on neighbouring tracks within one column of each other,
# and mcon spacing keeps two vias on one track two columns apart.

namespace eval route {
    variable columns 0
    variable tracks 12
    variable pitch_x 0.23
    variable first_y 0.17
    variable pitch_y 0.34
    variable owner
    variable guard
    variable used
    variable vias
    variable drops
    variable occupied
    variable via_use
    variable history
    variable paths

    # costs of a step: met1 runs along the tracks and li1 across them, so
    # that a net climbing from a diffusion to its track leaves the tracks free
    variable cost [dict create \
        m1,x 2 m1,y 6 \
        li,x 8 li,y 2 \
        via 4]

    # nets that must stay quiet while the cell decides, and the cost of a
    # step beside a net of the other class, on the next track
    variable quiet {}
    variable coupling 4
}

proc route::x {c} {
    variable pitch_x
    return [expr {$pitch_x * $c}]
}

proc route::y {j} {
    variable first_y
    variable pitch_y
    return [expr {$first_y + $pitch_y * $j}]
}

# Start an empty grid of the given columns, with the rails on the end tracks
proc route::reset {width_columns} {
    variable columns $width_columns
    variable tracks
    variable owner
    variable guard
    variable used
    variable vias
    variable drops
    array unset owner
    array unset guard
    array unset used
    array unset vias
    set drops {}

    # rails
    for {set c 0} {$c <= $columns} {incr c} {
        foreach layer {li m1} {
            set owner($layer,$c,0) VGND
            set owner($layer,$c,[expr {$tracks - 1}]) VPWR
        }
    }

    # the cell's side columns stay empty, so that neighbours abut
    foreach c [list 0 $columns] {
        for {set j 1} {$j < $tracks - 1} {incr j} {
            foreach layer {li m1} {
                set owner($layer,$c,$j) #side
            }
        }
    }
}

proc route::inside {c j} {
    variable columns
    variable tracks
    return [expr {$c >= 0 && $c <= $columns && $j >= 0 && $j < $tracks}]
}

# Give a node to a net and keep its neighbours on the track from the others
proc route::claim {net layer c j {paint 1}} {
    variable owner
    variable guard
    variable used
    if {![inside $c $j]} {
        error "route: node $layer $c $j is off the grid"
    }
    if {[info exists owner($layer,$c,$j)] && $owner($layer,$c,$j) ne $net} {
        error "route: node $layer $c $j of $owner($layer,$c,$j) claimed by $net"
    }
    set owner($layer,$c,$j) $net
    if {$paint} {
        set used($layer,$c,$j) 1
    }
    foreach dc {-1 1} {
        guard $net $layer [expr {$c + $dc}] $j
    }
}

# Keep a node from every net but one
proc route::guard {net layer c j} {
    variable guard
    if {[inside $c $j]} {
        dict incr guard($layer,$c,$j) $net
    }
}

# Return 1 when a net may use a node
proc route::free {net layer c j} {
    variable owner
    variable guard
    if {![inside $c $j]} {
        return 0
    }
    set key $layer,$c,$j
    if {[info exists owner($key)] && $owner($key) ne $net} {
        return 0
    }
    if {[info exists guard($key)]} {
        foreach other [dict keys $guard($key)] {
            if {$other ne $net} {
                return 0
            }
        }
    }
    return 1
}

# Return the nodes of a rail, as a terminal
proc route::rail {net} {
    variable columns
    variable tracks
    set j [expr {$net eq "VGND" ? 0 : $tracks - 1}]
    set nodes {}
    for {set c 1} {$c < $columns} {incr c} {
        lappend nodes [list li $c $j] [list m1 $c $j]
    }
    return $nodes
}

# Return how many other nets a routed node of a net would touch: on the node
# itself or beside it on the track
proc route::conflicts {net layer c j} {
    variable occupied
    set count 0
    foreach dc {-1 0 1} {
        set key $layer,[expr {$c + $dc}],$j
        if {[info exists occupied($key)]} {
            foreach other [dict keys $occupied($key)] {
                if {$other ne $net} {
                    incr count
                }
            }
        }
    }
    return $count
}

# Return how many vias of other nets a via would crowd, or -1 where one of
# its own net's vias forbids it
proc route::via_conflicts {net c j} {
    variable via_use
    variable tracks
    if {$j <= 0 || $j >= $tracks - 1} {
        return -1
    }
    set count 0
    foreach {dc dj} {-1 0 1 0 -1 -1 0 -1 1 -1 -1 1 0 1 1 1} {
        set key [expr {$c + $dc}],[expr {$j + $dj}]
        if {[info exists via_use($key)]} {
            foreach other [dict keys $via_use($key)] {
                if {$other eq $net} {
                    return -1
                }
                incr count
            }
        }
    }
    return $count
}

# Return how many nodes on the tracks above and below belong to nets of the
# other class, quiet or noisy
proc route::neighbours {net layer c j} {
    variable occupied
    variable quiet
    set mine [expr {$net in $quiet}]
    set count 0
    foreach dj {-1 1} {
        set key $layer,$c,[expr {$j + $dj}]
        if {[info exists occupied($key)]} {
            foreach other [dict keys $occupied($key)] {
                if {$other ne $net && ($other in $quiet) != $mine} {
                    incr count
                }
            }
        }
    }
    return $count
}

# Connect every terminal of a net, each a list of {layer c j} nodes, into one
# tree, cheapest first; a node that other nets use costs more by pressure
# times their count plus its history
# With a partner net and a mirror sum, a node also costs ten steps more
# unless the partner uses its mirror image (column sum - c), so the two nets
# come out as mirror images wherever the grid allows, and part only where
# they cross.
proc route::connect {net terminals pressure {partner ""} {sum 0}} {
    variable cost
    variable coupling
    variable occupied
    variable via_use
    variable history
    variable tracks
    variable paths

    set tree {}
    foreach node [lindex $terminals 0] {
        dict set tree [join $node ,] 1
    }
    set left [lrange $terminals 1 end]
    set nodes {}
    set vias {}
    set drops {}

    while {[llength $left] > 0} {
        # mark the targets
        set target {}
        set index 0
        foreach terminal $left {
            foreach node $terminal {
                dict set target [join $node ,] $index
            }
            incr index
        }

        # search outward from the tree
        array unset from
        array unset best
        set buckets [dict create]
        dict for {key _} $tree {
            set best($key) 0
            dict lappend buckets 0 $key
        }
        set found ""
        while {$found eq "" && [dict size $buckets] > 0} {
            set level [tcl::mathfunc::min {*}[dict keys $buckets]]
            set queue [dict get $buckets $level]
            dict unset buckets $level
            foreach key $queue {
                if {$best($key) < $level} {
                    continue
                }
                if {[dict exists $target $key]} {
                    set found $key
                    break
                }
                lassign [split $key ,] layer c j
                set steps {}
                foreach {dc dj axis} {-1 0 x 1 0 x 0 -1 y 0 1 y} {
                    lappend steps [list $layer [expr {$c + $dc}] [expr {$j + $dj}] [dict get $cost $layer,$axis] 0]
                }
                set crowd [via_conflicts $net $c $j]
                if {$crowd >= 0} {
                    set other [expr {$layer eq "li" ? "m1" : "li"}]
                    lappend steps [list $other $c $j [expr {[dict get $cost via] + $pressure * $crowd}] 1]
                }
                foreach step $steps {
                    lassign $step next_layer next_c next_j weight via
                    set next $next_layer,$next_c,$next_j
                    # a rail node only ends a path of its own supply
                    if {($next_j == 0 || $next_j == $tracks - 1) && ![dict exists $target $next]} {
                        continue
                    }
                    if {![free $net $next_layer $next_c $next_j]} {
                        continue
                    }
                    if {$via && ![free $net $layer $c $j]} {
                        continue
                    }
                    incr weight [expr {$pressure * [conflicts $net $next_layer $next_c $next_j]}]
                    incr weight [expr {$coupling * [neighbours $net $next_layer $next_c $next_j]}]
                    if {[info exists history($next)]} {
                        incr weight $history($next)
                    }
                    if {$partner ne ""} {
                        set image $next_layer,[expr {$sum - $next_c}],$next_j
                        if {![info exists occupied($image)] || ![dict exists $occupied($image) $partner]} {
                            incr weight 20
                        }
                    }
                    set total [expr {$level + $weight}]
                    if {![info exists best($next)] || $total < $best($next)} {
                        set best($next) $total
                        set from($next) $key
                        dict lappend buckets $total $next
                    }
                }
            }
        }
        if {$found eq ""} {
            return 0
        }

        # take the path back to the tree
        set key $found
        while {1} {
            lassign [split $key ,] layer c j
            if {$j > 0 && $j < $tracks - 1} {
                dict set occupied($key) $net 1
                lappend nodes $key
            }
            if {![info exists from($key)]} {
                break
            }
            set previous $from($key)
            lassign [split $previous ,] previous_layer previous_c previous_j
            if {$layer ne $previous_layer} {
                dict set via_use($c,$j) $net 1
                lappend vias $c,$j
            }
            if {$j == 0 || $j == $tracks - 1} {
                lappend drops [list $net $layer $c $previous_j]
            }
            if {$previous_j == 0 || $previous_j == $tracks - 1} {
                lappend drops [list $net $layer $c $j]
            }
            dict set tree $key 1
            set key $previous
        }

        # the reached terminal joins the tree
        set reached [dict get $target $found]
        foreach node [lindex $left $reached] {
            dict set tree [join $node ,] 1
        }
        set left [lreplace $left $reached $reached]
    }
    set paths($net) [list $nodes $vias $drops]
    return 1
}

# Route nets by negotiated congestion: every pass routes all of them, nodes
# that two nets shared cost more in the next pass, and the first pass with no
# shared node is kept
#   nets      net -> terminals, in routing order
#   mirrors   net -> {partner sum}
proc route::negotiate {nets passes {mirrors {}}} {
    variable occupied
    variable via_use
    variable history
    variable paths
    array unset history

    for {set pass 1} {$pass <= $passes} {incr pass} {
        array unset occupied
        array unset via_use
        array unset paths
        set pressure [expr {int(2 * 1.5 ** ($pass - 1))}]
        set unrouted {}
        dict for {net terminals} $nets {
            set mirror {}
            if {[dict exists $mirrors $net]} {
                lassign [dict get $mirrors $net] partner sum
                if {[info exists paths($partner)]} {
                    set mirror [list $partner $sum]
                }
            }
            if {![connect $net $terminals $pressure {*}$mirror]} {
                lappend unrouted $net
            }
        }
        if {[llength $unrouted] > 0} {
            error "route: [join $unrouted {, }] can't reach every terminal"
        }

        # count the shared nodes and vias, and remember them
        set shared 0
        foreach key [array names occupied] {
            lassign [split $key ,] layer c j
            foreach net [dict keys $occupied($key)] {
                if {[conflicts $net $layer $c $j] > 0} {
                    if {$pass == $passes} {
                        puts "route: $net shares $key"
                    }
                    incr shared
                    incr history($key) 4
                    break
                }
            }
        }
        foreach key [array names via_use] {
            lassign [split $key ,] c j
            foreach net [dict keys $via_use($key)] {
                if {[dict size $via_use($key)] > 1 || [via_crowd $c $j] > 0} {
                    if {$pass == $passes} {
                        puts "route: $net via crowded at $key"
                    }
                    incr shared
                    incr history(li,$key) 4
                    incr history(m1,$key) 4
                    break
                }
            }
        }
        if {$shared == 0} {
            commit
            return $pass
        }
    }
    error "route: $shared nodes still shared after $passes passes"
}

# Return how many vias crowd a placed via, its own net's too: two vias of one
# path can land on neighbouring tracks, because the search checks a via only
# against the paths already taken
proc route::via_crowd {c j} {
    variable via_use
    set count 0
    foreach {dc dj} {-1 0 1 0 -1 -1 0 -1 1 -1 -1 1 0 1 1 1} {
        set key [expr {$c + $dc}],[expr {$j + $dj}]
        if {[info exists via_use($key)]} {
            incr count [dict size $via_use($key)]
        }
    }
    return $count
}

# Keep the routes of the last pass as painted nodes, vias and drops
proc route::commit {} {
    variable paths
    variable owner
    variable used
    variable vias
    variable drops
    foreach net [array names paths] {
        lassign $paths($net) nodes via_keys net_drops
        foreach key $nodes {
            lassign [split $key ,] layer c j
            if {![info exists owner($key)]} {
                claim $net $layer $c $j
            } else {
                set used($key) 1
            }
        }
        foreach key $via_keys {
            set vias($key) $net
        }
        lappend drops {*}$net_drops
    }
}

# Paint the used nodes, the links between neighbours of one net, the vias and the rail drops
proc route::paint {} {
    variable owner
    variable used
    variable vias
    variable drops
    variable tracks
    set li_half 0.085
    set m1_half 0.07
    set pad_x 0.145
    set pad_y 0.115

    foreach key [array names used] {
        lassign [split $key ,] layer c j
        set net $owner($key)
        set half [expr {$layer eq "li" ? $li_half : $m1_half}]
        set type [expr {$layer eq "li" ? "locali" : "metal1"}]
        paint::rect $type [expr {[x $c] - $half}] [expr {[y $j] - $half}] [expr {[x $c] + $half}] [expr {[y $j] + $half}]

        # join the neighbours to the right and above that the same net uses
        foreach {dc dj} {1 0 0 1} {
            set next $layer,[expr {$c + $dc}],[expr {$j + $dj}]
            if {[info exists used($next)] && $owner($next) eq $net} {
                paint::rect $type [expr {[x $c] - $half}] [expr {[y $j] - $half}] \
                    [expr {[x [expr {$c + $dc}]] + $half}] [expr {[y [expr {$j + $dj}]] + $half}]
            }
        }

        # fill a square of four nodes of one net, which would leave a slit
        set square 1
        foreach {dc dj} {1 0 0 1 1 1} {
            set next $layer,[expr {$c + $dc}],[expr {$j + $dj}]
            if {![info exists used($next)] || $owner($next) ne $net} {
                set square 0
            }
        }
        if {$square} {
            paint::rect $type [expr {[x $c] - $half}] [expr {[y $j] - $half}] \
                [expr {[x [expr {$c + 1}]] + $half}] [expr {[y [expr {$j + 1}]] + $half}]
        }
    }

    foreach key [array names vias] {
        lassign [split $key ,] c j
        paint::rect metal1 [expr {[x $c] - $pad_x}] [expr {[y $j] - $pad_y}] [expr {[x $c] + $pad_x}] [expr {[y $j] + $pad_y}]
        paint::rect viali [expr {[x $c] - $li_half}] [expr {[y $j] - $li_half}] [expr {[x $c] + $li_half}] [expr {[y $j] + $li_half}]

        # fill the notch between the pad and a wire of the same net in the next column
        foreach dc {-1 1} {
            set side [expr {$c + $dc}]
            if {![info exists used(m1,$side,$j)] || $owner(m1,$side,$j) ne $owner(m1,$c,$j)} {
                continue
            }
            set low [expr {[y $j] - $m1_half}]
            set high [expr {[y $j] + $m1_half}]
            foreach {dj edge} [list -1 low 1 high] {
                set next m1,$side,[expr {$j + $dj}]
                if {[info exists used($next)] && $owner($next) eq $owner(m1,$c,$j)} {
                    set $edge [expr {[y $j] + $dj * $pad_y}]
                }
            }
            paint::rect metal1 [expr {min([x $c], [x $side])}] $low [expr {max([x $c], [x $side])}] $high
        }
    }

    # a drop runs from the last node to the rail's centre line
    set height [expr {[y [expr {$tracks - 1}]] + [y 0]}]
    foreach drop $drops {
        lassign $drop net layer c j
        set half [expr {$layer eq "li" ? $li_half : $m1_half}]
        set type [expr {$layer eq "li" ? "locali" : "metal1"}]
        set rail [expr {$net eq "VGND" ? 0 : $height}]
        paint::rect $type [expr {[x $c] - $half}] [expr {min($rail, [y $j])}] [expr {[x $c] + $half}] [expr {max($rail, [y $j])}]

        # fill the slit beside a neighbour of the same supply
        foreach dc {-1 1} {
            set side [expr {$c + $dc}]
            if {[info exists used($layer,$side,$j)] && $owner($layer,$side,$j) eq $net} {
                paint::rect $type [expr {min([x $c], [x $side])}] [expr {min($rail, [y $j])}] \
                    [expr {max([x $c], [x $side])}] [expr {max($rail, [y $j])}]
            }
        }
    }
}
