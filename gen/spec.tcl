# flint12t spec check

namespace eval spec {
    variable here [file dirname [file normalize [info script]]]
}
source [file join $spec::here .. template flint12t.tcl]

namespace eval spec {
    variable positive {^[1-9][0-9]*$}
    variable integer {^(0|-?[1-9][0-9]*)$}
    variable micron {^(0|[1-9][0-9]*)(\.[0-9]+)?$}

    proc refuse {where text} {
        return -code error -errorcode {FLINT SPEC} "$where: $text"
    }

    proc check_kit {path} {
        set kit [flint12t::get kit]
        if {[info exists ::env(PDK)] && $::env(PDK) ne ""} {
            set kit $::env(PDK)
        }
        set root /opt/pdk
        if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
            set root $::env(PDK_ROOT)
        }
        if {![file isdirectory [file join $root $kit]]} {
            refuse $path "kit $kit is not installed in PDK_ROOT $root"
        }
    }

    proc read_text {path} {
        if {![file exists $path]} {
            refuse $path "no such spec file"
        }
        if {![file isfile $path] || [catch {open $path r} channel]} {
            refuse $path "cannot read the spec file"
        }
        chan configure $channel -encoding utf-8
        set text [read $channel]
        close $channel
        return $text
    }

    proc parse_line {fields where} {
        variable positive
        variable integer
        variable micron

        # split the fields
        if {[llength $fields] < 4 || [llength $fields] > 5} {
            refuse $where "[llength $fields] fields, expected name kind weights;T drive and an optional wf=UM"
        }
        lassign $fields name kind pattern drive extra

        # read the finger width
        set finger [flint12t::get finger_um]
        if {$extra ne ""} {
            if {![regexp {^wf=(.*)$} $extra -> finger]} {
                refuse $where "unknown trailing field $extra, only wf=UM is allowed"
            }
            if {![regexp $micron $finger]} {
                refuse $where "$extra does not give a width in um"
            }
        }

        # check the kind
        set kinds [flint12t::get kinds]
        if {$kind ni $kinds} {
            refuse $where "unknown kind $kind, expected one of $kinds"
        }

        # check weights and threshold
        set weights {}
        set threshold ""
        if {$kind ne "tl"} {
            if {$pattern ne "-"} {
                refuse $where "kind $kind takes no weights, found $pattern"
            }
        } else {
            if {$pattern eq "-"} {
                refuse $where "kind tl needs weights;T, found -"
            }
            if {![regexp {^([^;,]+(?:,[^;,]+)*);([^;,]+)$} $pattern -> weight_text threshold]} {
                refuse $where "weights;T field $pattern does not parse"
            }
            set weights [split $weight_text ,]
            foreach weight $weights {
                if {![regexp $positive $weight]} {
                    refuse $where "weight $weight is not a positive integer"
                }
            }
            set inputs [llength $weights]
            set max_inputs [flint12t::get max_inputs]
            if {$inputs > $max_inputs} {
                refuse $where "$inputs inputs, more than the $max_inputs allowed"
            }
            if {![regexp $integer $threshold]} {
                refuse $where "T $threshold is not an integer"
            }
            if {$threshold < 1} {
                refuse $where "T $threshold is below 1"
            }
            set sum [tcl::mathop::+ {*}$weights]
            if {$threshold > $sum} {
                refuse $where "T $threshold is above the weight sum $sum"
            }

            # each network holds 2 fingers a unit of weight in one leg strip
            set max_sum [flint12t::get max_weight_sum]
            if {$sum > $max_sum} {
                refuse $where "weight sum $sum does not fit the cell, whose leg strip holds at most $max_sum units a network"
            }
        }

        # check the drive or width
        switch -- $kind {
            tap - fill {
                if {![regexp $positive $drive]} {
                    refuse $where "width $drive is not a positive number of sites"
                }
            }
            clkbuf {
                set allowed [flint12t::get clock_drives]
                if {$drive ni $allowed} {
                    refuse $where "drive $drive is not one of $allowed for clkbuf"
                }
            }
            default {
                set allowed [flint12t::get drives]
                if {$drive ni $allowed} {
                    refuse $where "drive $drive is not one of $allowed for $kind"
                }
            }
        }

        # check the finger against the model bins
        set finger_min [flint12t::get nfet_model_min_um]
        if {$finger < $finger_min} {
            refuse $where "weight finger $finger um is under the $finger_min um limit, and libs.tech/combined has no nfet_01v8 model below it"
        }

        # check the name
        if {$kind eq "tl"} {
            set expected tl[llength $weights]_[join $weights ""]t${threshold}_$drive
        } else {
            set expected ${kind}_$drive
        }
        if {$name ne $expected} {
            refuse $where "name $name does not match its kind and values, expected $expected"
        }

        return [dict create \
            name $name \
            cell [flint12t::get library]__$name \
            kind $kind \
            weights $weights \
            threshold $threshold \
            drive $drive \
            finger_um $finger]
    }

    proc load {path} {
        set text [read_text $path]
        check_kit $path

        set specs {}
        set seen [dict create]
        set number 0
        foreach raw [split $text \n] {
            incr number
            set body [string trim [lindex [split $raw #] 0]]
            if {$body eq ""} {
                continue
            }
            set where $path:$number
            set entry [parse_line [regexp -all -inline {\S+} $body] $where]

            # refuse a repeated name
            set name [dict get $entry name]
            if {[dict exists $seen $name]} {
                refuse $where "name $name is already used on line [dict get $seen $name]"
            }
            dict set seen $name $number

            dict set entry file $path
            dict set entry line $number
            lappend specs $entry
        }
        return $specs
    }

    proc cell {specs name} {
        foreach entry $specs {
            if {$name eq [dict get $entry name] || $name eq [dict get $entry cell]} {
                return $entry
            }
        }
        if {[llength $specs] == 0} {
            refuse "empty spec list" "no cell named $name"
        }
        refuse [dict get [lindex $specs 0] file] "no cell named $name"
    }
}

if {[info script] eq $::argv0} {
    if {$argc != 1} {
        puts stderr "usage: tclsh $::argv0 SPECFILE"
        exit 1
    }
    set path [lindex $argv 0]
    try {
        set specs [spec::load $path]
    } trap {FLINT SPEC} {message} {
        puts stderr $message
        exit 1
    }
    puts "spec: $path, [llength $specs] cells, ok"
    exit 0
}
