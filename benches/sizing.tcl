# flint12t threshold cell sizing study

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cells {tl3_111t2_1 tl3_211t3_1 tl5_22111t4_1 tl5_22111t4_2}
    variable drivers {inv_1 buf_2 clkbuf_4}
    variable results [file join $root build study results.tsv]

    # device groups by name, for mismatch in one group alone
    variable groups {
        legs      {^ML[A-E]$ ^MREF$ ^MDUM$}
        pair      {^MPAIR[LR]$}
        load      {^MLOAD[LR]$}
        precharge {^MPRE}
        cap       {^MCAP}
        bridge    {^MBRIDGE$}
        footer    {^MFOOT$}
        buffers   {^M[NP][IG][A-E]$ ^MPGR$}
        other     {^M[NP]CK ^MS[NP] ^ML[NP]L ^M[NP]O$}
    }

    # mult that takes a device's mismatch out while its AGAUSS draw stays in
    # sequence, so the samples of two points are paired
    variable quiet_mult 1e12

    # first study's chosen sizes, finger width in um
    # Every point of benches/study_points.txt is a change to these, not to
    # gen/devices.tcl, so that a point keeps the devices it was run with
    # after the product moves. The study folded every device by width alone,
    # so these carry no layout folding.
    variable first [dict create \
        finger   0.42 \
        n_finger 1.00 \
        fold     {} \
        tl [dict create \
            leg_aspect     1.4 \
            pair_n         {4.00 0.30} \
            pair_p         {0.84 0.30} \
            precharge      {0.84 0.30} \
            precharge_net  {0.84 0.30} \
            cap_n          {0 0} \
            cap_p          {0 0} \
            bridge         {0.84 4.00} \
            footer         {12.0 0.15} \
            sense_n        {0.84 0.30} \
            sense_p        {0.84 0.30} \
            latch_n        {0.42 0.15} \
            latch_p        {0.84 0.15} \
            clock_first    {0.65 1.00} \
            clock_second   {1.50 3.00} \
        ]]
}
source [file join $sizing::root gen cdl.tcl]

# Stop the study with a message
proc sizing::fail {text} {
    return -code error -errorcode {FLINT SIZING} "sizing: $text"
}

# Return the sizes that study changes start from, by name
proc sizing::base {name} {
    variable first
    switch -- $name {
        first   { return $first }
        product {
            return [dict create finger "" n_finger $devices::n_finger_max_um fold $devices::fold tl $devices::tl]
        }
        default { fail "no sizes named $name to start from, expected first or product" }
    }
}

# Return the device sizes with the changes applied
# A change is KEY=W,L for a group of devices::tl, leg_aspect=W/L, or finger=W.
# The sizes start from the named base, or from the one a from= change names.
# fold=layout folds as the threshold layout needs (devices::fold) and
# fold=off as the first study did, whatever the base. buffers=W drives every
# leg gate from a two-stage buffer of the cell's own, and the reference's
# from a pfet, with W um of pull-up for each finger they drive.
proc sizing::sizes {changes {base first}} {
    variable groups
    foreach change $changes {
        if {[regexp {^from=(.*)$} $change -> base]} {
            break
        }
    }
    set start [base $base]
    set tl [dict get $start tl]
    set finger [dict get $start finger]
    set n_finger [dict get $start n_finger]
    set fold [dict get $start fold]
    set alone ""
    set junctions 0
    set buffers ""
    foreach change $changes {
        if {![regexp {^(\w+)=(.+)$} $change -> key value]} {
            fail "change '$change' is not KEY=VALUE"
        }
        if {$key eq "from"} {
            continue
        }
        if {$key eq "n_finger"} {
            if {![view::is_number $value] || $value <= 0} {
                fail "change '$change' has '$value', not a positive number"
            }
            set n_finger $value
            continue
        }
        if {$key eq "fold"} {
            switch -- $value {
                layout  { set fold $devices::fold }
                off     { set fold {} }
                default { fail "fold=$value is not layout or off" }
            }
            continue
        }
        if {$key eq "junctions"} {
            if {$value ni {on off}} {
                fail "junctions=$value is not on or off"
            }
            set junctions [expr {$value eq "on"}]
            continue
        }
        if {$key eq "mismatch"} {
            foreach group [split $value ,] {
                if {![dict exists $groups $group]} {
                    fail "mismatch group $group is not one of [dict keys $groups]"
                }
            }
            set alone $value
            continue
        }
        set numbers [split $value ,]
        foreach number $numbers {
            if {![view::is_number $number] || $number <= 0} {
                fail "change '$change' has '$number', not a positive number"
            }
        }
        if {$key eq "buffers"} {
            if {[llength $numbers] != 1} {
                fail "buffers takes one width, got '$value'"
            }
            set buffers $value
        } elseif {$key eq "finger"} {
            set finger $value
        } elseif {![dict exists $tl $key]} {
            fail "unknown group $key, expected finger or one of [dict keys $tl]"
        } elseif {[llength $numbers] != [llength [dict get $tl $key]]} {
            fail "group $key takes [llength [dict get $tl $key]] numbers, got '$value'"
        } else {
            dict set tl $key $numbers
        }
    }
    return [list $tl $finger $alone $junctions $n_finger $base $fold $buffers]
}

# Return a threshold cell's devices with every leg gate driven by the cell's
# own stages: two inverters for each input and a pfet with its gate on VGND
# for the reference, each with per_leg um of pull-up for every finger it drives
proc sizing::buffered {cell devices per_leg} {
    set weights [dict get $cell weights]
    set pins [lrange $devices::inputs 0 [llength $weights]-1]
    set least [flint12t::get nfet_model_min_um]

    # re-gate the legs and the reference
    set result {}
    set found {}
    foreach device $devices {
        set name [regsub {_[0-9]+$} [dict get $device name] ""]
        if {[regexp {^ML([A-E])$} $name -> pin] && [dict get $device g] eq $pin} {
            dict set device g g$pin
            lappend found $pin
        } elseif {$name eq "MREF" && [dict get $device g] eq "VPWR"} {
            dict set device g gR
            lappend found REF
        }
        lappend result $device
    }
    foreach pin [concat $pins REF] {
        if {$pin ni $found} {
            fail "[dict get $cell cell] has no leg $pin to drive"
        }
    }

    # add the buffers and the reference's driver
    foreach weight $weights pin $pins {
        lappend result {*}[devices::stage I$pin $pin b$pin $least $least]
        lappend result {*}[devices::stage G$pin b$pin g$pin $least [expr {$per_leg * 2 * $weight}]]
    }
    set width [devices::share [expr {$per_leg * (2 * [dict get $cell threshold] - 1)}] 1]
    lappend result [devices::mos MPGR p gR VGND VPWR $width 1]
    return $result
}

# Return the devices with the estimate's drain and source areas and perimeters on every finger
proc sizing::with_junctions {devices table} {
    return [lmap device $devices {
        set name [dict get $device name]
        if {![dict exists $table $name] || [llength [dict get $table $name]] != [dict get $device nf]} {
            fail "the estimate gives no junctions for every finger of $name"
        }
        dict set device extra [dict get $table $name]
        set device
    }]
}

# Return the group of a device from its name
proc sizing::group {name} {
    variable groups
    dict for {group patterns} $groups {
        foreach pattern $patterns {
            if {[regexp $pattern $name]} {
                return $group
            }
        }
    }
    fail "device $name is in no group"
}

# Return the devices with mismatch left in one group alone
proc sizing::quiet {devices alone} {
    variable quiet_mult
    if {$alone eq ""} {
        return $devices
    }
    return [lmap device $devices {
        if {[group [dict get $device name]] ni [split $alone ,]} {
            set extra [expr {[dict exists $device extra] ? [dict get $device extra] : [lrepeat [dict get $device nf] ""]}]
            dict set device extra [lmap finger $extra {string trim "$finger mult=$quiet_mult"}]
        }
        set device
    }]
}

# Return the gate area of a device list, um2
proc sizing::gate_area {devices} {
    set area 0.0
    foreach device $devices {
        set area [expr {$area + [dict get $device w] * [dict get $device l] * [dict get $device nf]}]
    }
    return $area
}

# Return the device list of a cell with study changes, the sizes swapped
# in for this interpreter alone while the list is made
proc sizing::point_devices {cell changes {base first}} {
    lassign [sizes $changes $base] tl finger alone junctions n_finger base fold buffers
    if {$finger ne ""} {
        dict set cell finger_um $finger
    }
    set saved [list $devices::tl $devices::n_finger_max_um $devices::fold]
    set devices::tl $tl
    set devices::n_finger_max_um $n_finger
    set devices::fold $fold
    try {
        set result [devices::of $cell]
        if {$buffers ne ""} {
            set result [buffered $cell $result $buffers]
        }
        return $result
    } finally {
        lassign $saved devices::tl devices::n_finger_max_um devices::fold
    }
}

# Write the CDL of every threshold cell at one size into build/study/NAME
proc sizing::variant {name changes {base first}} {
    variable root
    variable cells
    variable drivers
    lassign [sizes $changes $base] tl finger alone junctions n_finger base
    set folder [file join $root build study $name]
    set specfile [file join $root specs flint12t.cells]
    set library [spec::load $specfile]

    set lines [list "# $name from the $base sizes: [join $changes]"]
    foreach short $cells {
        set cell [spec::cell $library $short]
        set devices [point_devices $cell $changes $base]
        set estimate [estimate::of $devices]
        if {$junctions} {
            set devices [with_junctions $devices [dict get $estimate junctions]]
        }
        view::write [cdl::text $cell "$specfile, sizes of study point $name" [quiet $devices $alone]] \
            [file join $folder [dict get $cell cell].cdl]
        lappend lines [format "%s gate_area_um2 %.2f sites %d" $short [gate_area $devices] [dict get $estimate sites]]
    }

    # write the product's driver cells that the benches put in front of the inputs
    foreach short $drivers {
        set cell [spec::cell $library $short]
        view::write [cdl::text $cell "$specfile, product sizes" [devices::of $cell]] \
            [file join $folder [dict get $cell cell].cdl]
    }
    view::write [join $lines \n]\n [file join $folder sizes.txt]
    puts "sizing: wrote $folder"
    return $folder
}

# Return the changes of a named study point from the points file
proc sizing::point_changes {name {path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root benches study_points.txt]
    }
    if {![file readable $path]} {
        fail "no study points file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set found {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {[lindex $fields 0] eq $name} {
            if {[llength $found]} {
                fail "$path line $number names $name again"
            }
            set found [list [lrange $fields 1 end] $number]
        }
    }
    if {![llength $found]} {
        fail "$path has no study point $name"
    }
    lassign $found changes number

    # check every change before anything is written
    if {[catch {sizes $changes} message]} {
        fail "$path line $number: [string map {{sizing: } {}} $message]"
    }
    return $changes
}

# Return mean, sample sigma and count of a list of numbers
proc sizing::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        fail "$count values, at least 2 are needed for a spread"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}] $count]
}

# Return the flip figures of every sample of a signoff sim run, as
# FIGURE -> list of values, from each sample's log of the given name
proc sizing::samples {folder count {log command.log} {cells ""}} {
    if {$cells eq ""} {
        set cells $sizing::cells
    }
    set logs [lsort -dictionary [glob -nocomplain -directory [file join $folder spec flip] */$log]]
    if {[llength $logs] != $count} {
        fail "$folder holds [llength $logs] sample logs, not $count"
    }
    set result [dict create]
    foreach log $logs {
        set channel [open $log]
        set text [read $channel]
        close $channel
        set found 0
        foreach line [split $text \n] {
            if {[regexp {^((?:high|low)_tl\w+) = (\S+)$} $line -> figure value]} {
                if {![view::is_number $value]} {
                    fail "$log: $figure = '$value' is not a number"
                }
                dict lappend result $figure $value
                incr found
            }
        }
        if {$found != 2 * [llength $cells]} {
            fail "$log has $found flip figures, not [expr {2 * [llength $cells]}]"
        }
    }
    return $result
}

# Return the flip figures of the first count samples of a run, as FIGURE
# -> list of values in sample order
proc sizing::first_samples {folder count cells {log command.log}} {
    set result [dict create]
    for {set sample 1} {$sample <= $count} {incr sample} {
        set logs [glob -nocomplain -directory [file join $folder spec flip] "{*_,}sample_$sample/$log"]
        if {[llength $logs] != 1} {
            fail "$folder holds [llength $logs] logs of sample $sample, not 1"
        }
        set channel [open [lindex $logs 0]]
        set text [read $channel]
        close $channel
        foreach cell $cells {
            foreach sense {high low} {
                if {![regexp -line "^${sense}_$cell = (\\S+)$" $text -> value] || ![view::is_number $value]} {
                    fail "[lindex $logs 0] has no number for ${sense}_$cell"
                }
                dict lappend result ${sense}_$cell $value
            }
        }
    }
    return $result
}

# Return each group's share of the variance of every flip figure, from runs
# with mismatch in that group alone, paired sample by sample with the full run
proc sizing::shares {full parts count cells {log command.log}} {
    set total [first_samples $full $count $cells $log]
    set groups [dict create]
    dict for {group folder} $parts {
        dict set groups $group [first_samples $folder $count $cells $log]
    }
    set result [dict create]
    dict for {figure values} $total {
        set variance [expr {[lindex [statistics $values] 1] ** 2}]
        if {$variance <= 0} {
            fail "$figure does not vary over $count samples of $full"
        }
        dict for {group figures} $groups {
            lassign [statistics [dict get $figures $figure]] mean sigma
            dict set result $figure $group [list [expr {$sigma ** 2 / $variance}] \
                [correlation $values [dict get $figures $figure]]]
        }
    }
    return $result
}

# Return the correlation of two lists of equal length
proc sizing::correlation {first second} {
    if {[llength $first] != [llength $second]} {
        fail "[llength $first] and [llength $second] values cannot be paired"
    }
    lassign [statistics $first] mean_a sigma_a count
    lassign [statistics $second] mean_b sigma_b
    set sum 0.0
    foreach a $first b $second {
        set sum [expr {$sum + ($a - $mean_a) * ($b - $mean_b)}]
    }
    if {$sigma_a == 0 || $sigma_b == 0} {
        return 0.0
    }
    return [expr {$sum / ($count - 1) / $sigma_a / $sigma_b}]
}

# Return the folder of a study point, failing when it was never written
proc sizing::point_folder {name} {
    variable root
    set folder [file join $root build study $name]
    if {![file isfile [file join $folder sizes.txt]]} {
        fail "no study point $name, write it with: tclsh benches/sizing.tcl variant $name ..."
    }
    return $folder
}

# Run a signoff sim command whose last argument is its --out folder
# signoff sim exits non-zero when a row is missed, which is a result here;
# a run that did not finish leaves no table.
proc sizing::simulate {command} {
    puts "sizing: [join $command]"
    catch {exec {*}$command 2>@1} output
    if {![string match "*Not a sign-off.*" $output] || ![file isfile [file join [lindex $command end] spec table.md]]} {
        fail "signoff sim did not finish: [lindex [split [string trim $output] \n] end]"
    }
}

# Run the flip bench on one size and record mean and sigma of each figure
proc sizing::run {name corner slew count args} {
    set out [file join [point_folder $name] [run_folder $corner $slew $args]]
    set command [list signoff sim signoff/study.toml flip --schematic --corner $corner --at clk_slew_ns=$slew \
        --samples $count -D cdl=build/study/$name --out $out]

    # a long run can leave cells out of the flip bench
    if {[llength $args]} {
        foreach short $args {
            if {$short ni $sizing::cells} {
                fail "$short is not a threshold cell of the study, expected one of $sizing::cells"
            }
        }
        lappend command -D "flip_cells=[join [lmap short $args {string cat flint12t__ $short}]]"
    }
    set begin [clock seconds]
    simulate $command
    record $name $corner $slew $count [expr {[clock seconds] - $begin}] {*}$args
}

# Return the folder name of a flip run, with the cells when they are a part
proc sizing::run_folder {corner slew cells} {
    set name flip_${corner}_$slew
    if {[llength $cells]} {
        append name _[join $cells _]
    }
    return $name
}

# Record mean and sigma of each figure of a finished run
proc sizing::record {name corner slew count seconds args} {
    variable root
    variable results
    set out [file join $root build study $name [run_folder $corner $slew $args]]
    set commit [exec git -C $root rev-parse --short HEAD]

    set lines {}
    dict for {figure values} [samples $out $count command.log $args] {
        lassign [statistics $values] mean sigma
        lappend lines [join [list $name $corner $slew $count $figure [format %.4f $mean] [format %.4f $sigma] \
            [format %.3f [expr {$sigma / $mean}]] [format %.4f [tcl::mathfunc::min {*}$values]] $commit $seconds] \t]
        puts [format "sizing: %-22s mean %.4f sigma %.4f sigma/mean %.3f" $figure $mean $sigma [expr {$sigma / $mean}]]
    }
    file mkdir [file dirname $results]
    set channel [open $results a]
    puts $channel [join $lines \n]
    close $channel
}

# Run the margin, latch, parked and evaluate benches on one size at tt and
# ss with both CLK slews, and the mismatch bench with the given samples
proc sizing::screen {name {samples 10}} {
    variable cells
    set out [file join [point_folder $name] screen]
    set benches [concat [lmap cell $cells {string cat margin_ $cell}] latch parked evaluate]
    set commands [list \
        [list signoff sim signoff/study.toml {*}$benches --schematic --at clk_slew_ns=0.01,0.5 \
            -D cdl=build/study/$name --out $out] \
        [list signoff sim signoff/study.toml mismatch --schematic --at clk_slew_ns=0.01,0.5 --samples $samples \
            -D cdl=build/study/$name --out $out/mismatch]]
    set begin [clock seconds]
    foreach command $commands {
        simulate $command
    }
    summary $name [expr {[clock seconds] - $begin}]
}

# Return every figure that the screen's runs printed, as {bench run figure value} rows
proc sizing::screen_figures {folder {log command.log}} {
    set rows {}
    set logs [concat [glob -nocomplain -directory $folder -join spec * * $log] \
        [glob -nocomplain -directory $folder -join mismatch spec * * $log]]
    foreach path [lsort $logs] {
        set run [file tail [file dirname $path]]
        set bench [file tail [file dirname [file dirname $path]]]
        set channel [open $path]
        set text [read $channel]
        close $channel
        foreach line [split $text \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
                if {![view::is_number $value]} {
                    fail "$path: $figure = '$value' is not a number"
                }
                lappend rows [list $bench $run $figure $value]
            }
        }
    }
    if {[llength $rows] == 0} {
        fail "$folder holds no screen figures"
    }
    return $rows
}

# Return the least or greatest of a figure over every run whose name matches
proc sizing::extreme {rows kind figure {run *} {bench *}} {
    set values {}
    foreach row $rows {
        lassign $row source name key value
        if {$key eq $figure && [string match $run $name] && [string match $bench $source]} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        fail "no figure $figure in runs $run of $bench"
    }
    return [tcl::mathfunc::$kind {*}$values]
}

# Run the evaluate and parked benches on one size at tt and ss, for the
# front of width against spread
proc sizing::front {name} {
    set command [list signoff sim signoff/study.toml evaluate parked --schematic --at clk_slew_ns=0.01 \
        -D cdl=build/study/$name --out [file join [point_folder $name] front]]
    set begin [clock seconds]
    simulate $command
    summary $name [expr {[clock seconds] - $begin}] front
}

# Record the worst figures of each cell from a screen or a front run
proc sizing::summary {name seconds {kind screen}} {
    variable root
    variable cells
    set keys [expr {$kind eq "front" ? {leak_high_pA_tt leak_high_pA_ss leak_low_pA_tt leak_low_pA_ss
        clk_to_q_fall_ps_tt clk_to_q_rise_ps_tt energy_fj_tt} : ""}]
    set rows [screen_figures [file join $root build study $name $kind]]
    set commit [exec git -C $root rev-parse --short HEAD]
    set lines {}
    foreach cell $cells {
        set figures [worst $rows $cell $keys]
        set text [join [lmap {key value} $figures {format "%s %.4g" $key $value}] "  "]
        puts "sizing: $name $cell $text"
        lappend lines [join [list $name $cell {*}[dict map {key value} $figures {format %.4g $value}] $commit $seconds] \t]
    }
    set channel [open [file join $root build study ${kind}s.tsv] a]
    puts $channel [join $lines \n]
    close $channel
}

# Return the worst screen figures of one cell, all of them or the named ones
# Each figure is {least or greatest, bench figure, runs, bench, scale}.
proc sizing::worst {rows cell {keys ""}} {
    set table [dict create \
        offset_least [list min offset_frac * margin_$cell 1] \
        gap_least [list min gap_frac * margin_$cell 1] \
        latches_least [list min latches_$cell * * 1] \
        resolves_least [list min resolves_$cell * * 1] \
        holds_least [list min holds_$cell * * 1] \
        parked_worst [list max worst_over_idle_$cell * * 1] \
        leak_high_pA_tt [list max leak_high_nA_$cell tt_* * 1e3] \
        leak_high_pA_ss [list max leak_high_nA_$cell ss_* * 1e3] \
        leak_low_pA_tt [list max leak_low_nA_$cell tt_* * 1e3] \
        leak_low_pA_ss [list max leak_low_nA_$cell ss_* * 1e3] \
        clk_to_q_fall_ps_tt [list max clk_to_q_fall_ps_$cell tt_*_0.01 * 1] \
        clk_to_q_rise_ps_tt [list max clk_to_q_rise_ps_$cell tt_*_0.01 * 1] \
        energy_fj_tt [list max energy_fj_$cell tt_*_0.01 * 1]]
    if {$keys eq ""} {
        set keys [dict keys $table]
    }
    set result [dict create]
    foreach key $keys {
        if {![dict exists $table $key]} {
            fail "no screen figure $key"
        }
        lassign [dict get $table $key] kind figure run bench scale
        dict set result $key [expr {$scale * [extreme $rows $kind $figure $run $bench]}]
    }
    return $result
}

if {![namespace exists ::estimate]} {
    source [file join $sizing::root benches estimate.tcl]
}

if {[info script] eq $::argv0} {
    if {[catch {
        switch -- [lindex $argv 0] {
            variant { sizing::variant [lindex $argv 1] [lrange $argv 2 end] }
            point   { sizing::variant [lindex $argv 1] [sizing::point_changes [lindex $argv 1]] }
            run     { sizing::run {*}[lrange $argv 1 end] }
            record  { sizing::record {*}[lrange $argv 1 end] }
            screen  { sizing::screen {*}[lrange $argv 1 end] }
            summary { sizing::summary [lindex $argv 1] 0 {*}[lrange $argv 2 end] }
            front   { sizing::front [lindex $argv 1] }
            shares  {
                lassign [lrange $argv 1 4] full count cells parts
                set root $sizing::root
                set shares [sizing::shares [file join $root $full] [dict map {group folder} $parts {file join $root $folder}] $count $cells]
                dict for {figure groups} $shares {
                    puts "sizing: $figure [join [lmap {group pair} $groups {format "%s %.3f (r %.2f)" $group {*}$pair}] {, }]"
                }
            }
            default { sizing::fail "usage: tclsh benches/sizing.tcl variant NAME \[from=first|product\] \[fold=layout|off\] KEY=W,L... | point NAME | run NAME CORNER SLEW SAMPLES \[CELL...\] | record NAME CORNER SLEW SAMPLES SECONDS \[CELL...\] | screen NAME \[SAMPLES\] | front NAME | summary NAME \[screen|front\] | shares RUN COUNT CELLS {GROUP RUN ...}" }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
