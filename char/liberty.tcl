# flint12t Liberty writer

namespace eval liberty {
    variable supplies {
        VGND {pg_type primary_ground related_bias_pin VNB}
        VNB  {pg_type pwell physical_connection device_layer}
        VPB  {pg_type nwell physical_connection device_layer}
        VPWR {pg_type primary_power related_bias_pin VPB}
    }
}

# Return a number as Liberty writes it
proc liberty::number {value} {
    return [format %.10f $value]
}

# Return a quoted, comma-separated list of numbers
proc liberty::row {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

# Return a table group with its own indices
proc liberty::table {indent kind template slews loads values} {
    set rows {}
    set count [llength $loads]
    for {set first 0} {$first < [llength $values]} {incr first $count} {
        lappend rows [row [lrange $values $first [expr {$first + $count - 1}]]]
    }
    set pad [string repeat " " $indent]
    set lines [list "$pad$kind (\"$template\") \{" \
        "$pad    index_1([row $slews]);" \
        "$pad    index_2([row $loads]);" \
        "$pad    values([join $rows ", \\\n$pad        "]);" \
        "$pad\}"]
    return [join $lines \n]
}

# Return the area of a cell from its LEF, um2
proc liberty::area {lef} {
    if {![file readable $lef]} {
        error "liberty: no LEF $lef"
    }
    set channel [open $lef]
    set text [read $channel]
    close $channel
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "liberty: $lef has no SIZE line"
    }
    return [expr {$width * $height}]
}

# Return the cell group of a combinational cell
proc liberty::cell {name area logic slews loads figures} {
    variable supplies
    set output [dict get $logic output]
    set tables [dict get $figures tables]
    set leakage [dict get $figures leakage]

    set lines [list "    cell (\"$name\") \{"]
    foreach {state when} {1 A 0 !A} {
        lappend lines "        leakage_power () \{" \
            "            value : [number [dict get $leakage $state]];" \
            "            when : \"$when\";" \
            "        \}"
    }
    lappend lines "        area : [number $area];" \
        "        cell_leakage_power : [number [dict get $figures cell_leakage]];" \
        "        driver_waveform_fall : \"ramp\";" \
        "        driver_waveform_rise : \"ramp\";"
    dict for {supply attributes} $supplies {
        lappend lines "        pg_pin (\"$supply\") \{"
        dict for {key value} $attributes {
            lappend lines "            $key : \"$value\";"
        }
        lappend lines "            voltage_name : \"$supply\";" "        \}"
    }

    # input pin
    lappend lines "        pin (\"A\") \{" \
        "            capacitance : [number [dict get $figures capacitance]];" \
        "            direction : \"input\";" \
        "            fall_capacitance : [number [dict get $figures fall_capacitance]];" \
        "            max_transition : [number [lindex $slews end]];" \
        "            related_ground_pin : \"VGND\";" \
        "            related_power_pin : \"VPWR\";" \
        "            rise_capacitance : [number [dict get $figures rise_capacitance]];" \
        "        \}"

    # output pin with its energy and timing
    lappend lines "        pin (\"$output\") \{" \
        "            direction : \"output\";" \
        "            function : \"[dict get $logic function]\";" \
        "            internal_power () \{" \
        [table 16 fall_power power_outputs_1 $slews $loads [dict get $tables fall_power]] \
        "                related_pin : \"A\";" \
        [table 16 rise_power power_outputs_1 $slews $loads [dict get $tables rise_power]] \
        "            \}" \
        "            max_capacitance : [number [lindex $loads end]];" \
        "            max_transition : [number [dict get $figures max_transition]];" \
        "            related_ground_pin : \"VGND\";" \
        "            related_power_pin : \"VPWR\";" \
        "            timing () \{"
    foreach kind {cell_fall cell_rise fall_transition} {
        lappend lines [table 16 $kind del_1_11_7 $slews $loads [dict get $tables $kind]]
    }
    lappend lines "                related_pin : \"A\";" \
        [table 16 rise_transition del_1_11_7 $slews $loads [dict get $tables rise_transition]] \
        "                timing_sense : \"[dict get $logic sense]\";" \
        "                timing_type : \"combinational\";" \
        "            \}" \
        "        \}" \
        "    \}"
    return [join $lines \n]
}

# Return a one-dimensional constraint table over CLK slew
proc liberty::constraint {indent kind slews values} {
    set pad [string repeat " " $indent]
    return [join [list "$pad$kind (\"constraint_3_0_1\") \{" \
        "$pad    index_1([row $slews]);" \
        "$pad    values([row $values]);" \
        "$pad\}"] \n]
}

# Return a one-dimensional energy table over input slew
proc liberty::power_row {indent kind slews values} {
    set pad [string repeat " " $indent]
    return [join [list "$pad$kind (\"power_inputs_7\") \{" \
        "$pad    index_1([row $slews]);" \
        "$pad    values([row $values]);" \
        "$pad\}"] \n]
}

# Return the supply pins of a cell group
proc liberty::supply_pins {} {
    variable supplies
    set lines {}
    dict for {supply attributes} $supplies {
        lappend lines "        pg_pin (\"$supply\") \{"
        dict for {key value} $attributes {
            lappend lines "            $key : \"$value\";"
        }
        lappend lines "            voltage_name : \"$supply\";" "        \}"
    }
    return $lines
}

# Return the cell group of a clocked threshold cell
# arcs maps rise_slow, rise_fast, fall_slow and fall_fast to the condition
# of their minterm; the figures come from tlchar::figures.
proc liberty::sequential {name area pins function arcs slews loads constraint_slews max_slew figures} {
    set tables [dict get $figures tables]
    set capacitance [dict get $figures capacitance]
    set constraints [dict get $figures constraints]
    set widths [dict get $figures widths]

    set lines [list "    cell (\"$name\") \{"]
    foreach state [dict get $figures leakage] {
        lassign $state when value
        lappend lines "        leakage_power () \{" \
            "            value : [number $value];" \
            "            when : \"$when\";" \
            "        \}"
    }
    lappend lines "        area : [number $area];" \
        "        cell_leakage_power : [number [dict get $figures cell_leakage]];" \
        "        driver_waveform_fall : \"ramp\";" \
        "        driver_waveform_rise : \"ramp\";" \
        "        ff (\"IQ\",\"IQ_N\") \{" \
        "            clocked_on : \"CLK\";" \
        "            next_state : \"$function\";" \
        "        \}" {*}[supply_pins]

    # inputs with their setup and hold
    foreach pin $pins {
        lappend lines "        pin (\"$pin\") \{" \
            "            capacitance : [number [expr {([dict get $capacitance $pin rise] + [dict get $capacitance $pin fall]) / 2.0}]];" \
            "            direction : \"input\";" \
            "            fall_capacitance : [number [dict get $capacitance $pin fall]];" \
            "            max_transition : [number $max_slew];" \
            "            related_ground_pin : \"VGND\";" \
            "            related_power_pin : \"VPWR\";" \
            "            rise_capacitance : [number [dict get $capacitance $pin rise]];"
        foreach kind {hold setup} {
            set values {}
            foreach edge {rise fall} {
                dict set values $edge [lmap position {1 2 3} {dict get $constraints [list $kind $pin $edge $position]}]
            }
            lappend lines "            timing () \{" \
                [constraint 16 fall_constraint $constraint_slews [dict get $values fall]] \
                "                related_pin : \"CLK\";" \
                [constraint 16 rise_constraint $constraint_slews [dict get $values rise]] \
                "                timing_type : \"${kind}_rising\";" \
                "            \}"
        }
        lappend lines "        \}"
    }

    # clock with its least widths
    lappend lines "        pin (\"CLK\") \{" \
        "            capacitance : [number [expr {([dict get $capacitance CLK rise] + [dict get $capacitance CLK fall]) / 2.0}]];" \
        "            clock : \"true\";" \
        "            direction : \"input\";" \
        "            fall_capacitance : [number [dict get $capacitance CLK fall]];" \
        "            max_transition : [number $max_slew];" \
        "            related_ground_pin : \"VGND\";" \
        "            related_power_pin : \"VPWR\";" \
        "            internal_power () \{" \
        [power_row 16 fall_power $slews [dict get $tables clock_fall_power]] \
        [power_row 16 rise_power $slews [dict get $tables clock_rise_power]] \
        "            \}" \
        "            rise_capacitance : [number [dict get $capacitance CLK rise]];" \
        "            timing () \{" \
        [constraint 16 fall_constraint $constraint_slews [lmap position {1 2 3} {dict get $widths [list low $position]}]] \
        "                related_pin : \"CLK\";" \
        [constraint 16 rise_constraint $constraint_slews [lmap position {1 2 3} {dict get $widths [list high $position]}]] \
        "                timing_type : \"min_pulse_width\";" \
        "            \}" \
        "        \}"

    # output with its conditional clk-to-Q arcs
    lappend lines "        pin (\"Q\") \{" \
        "            direction : \"output\";" \
        "            function : \"IQ\";" \
        "            internal_power () \{" \
        [table 16 fall_power power_outputs_7_7 $slews $loads [dict get $tables fall_power]] \
        "                related_pin : \"CLK\";" \
        [table 16 rise_power power_outputs_7_7 $slews $loads [dict get $tables rise_power]] \
        "            \}" \
        "            max_capacitance : [number [lindex $loads end]];" \
        "            max_transition : [number [dict get $figures max_transition]];" \
        "            related_ground_pin : \"VGND\";" \
        "            related_power_pin : \"VPWR\";"
    foreach edge {rise fall} {
        foreach pace {slow fast} {
            lappend lines "            timing () \{" \
                [table 16 cell_$edge del_1_7_7 $slews $loads [dict get $tables cell_${edge}_$pace]] \
                "                related_pin : \"CLK\";" \
                [table 16 ${edge}_transition del_1_7_7 $slews $loads [dict get $tables ${edge}_transition_$pace]] \
                "                timing_sense : \"non_unate\";" \
                "                timing_type : \"rising_edge\";" \
                "                when : \"[dict get $arcs ${edge}_$pace]\";" \
                "            \}"
        }
    }
    lappend lines "        \}" "    \}"
    return [join $lines \n]
}

# Return the library text of one corner around its cell groups
proc liberty::library {corner settings cells command} {
    set name flint12t__$corner
    set vdd [dict get $settings vdd]
    set temp [dict get $settings temp]
    set lines [list "/* written by $command */" \
        "library (\"$name\") \{" \
        "    technology(\"cmos\");" \
        "    delay_model : \"table_lookup\";" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    leakage_power_unit : \"1nW\";" \
        "    current_unit : \"1mA\";" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    capacitive_load_unit(1.0000000000, \"pf\");" \
        "    default_cell_leakage_power : 0.0000000000;" \
        "    default_fanout_load : 1.0000000000;" \
        "    default_inout_pin_cap : 0.0000000000;" \
        "    default_input_pin_cap : 0.0000000000;" \
        "    default_max_transition : 1.5000000000;" \
        "    default_output_pin_cap : 0.0000000000;" \
        "    default_operating_conditions : \"$corner\";" \
        "    operating_conditions (\"$corner\") \{" \
        "        voltage : [number $vdd];" \
        "        process : 1.0000000000;" \
        "        temperature : [number $temp];" \
        "        tree_type : \"balanced_tree\";" \
        "    \}" \
        "    power_lut_template (\"power_outputs_1\") \{" \
        "        variable_1 : \"input_transition_time\";" \
        "        variable_2 : \"total_output_net_capacitance\";" \
        "        index_1(\"1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11\");" \
        "        index_2(\"1, 2, 3, 4, 5, 6, 7\");" \
        "    \}" \
        "    power_lut_template (\"power_inputs_7\") \{" \
        "        variable_1 : \"input_transition_time\";" \
        "        index_1(\"1, 2, 3, 4, 5, 6, 7\");" \
        "    \}" \
        "    power_lut_template (\"power_outputs_7_7\") \{" \
        "        variable_1 : \"input_transition_time\";" \
        "        variable_2 : \"total_output_net_capacitance\";" \
        "        index_1(\"1, 2, 3, 4, 5, 6, 7\");" \
        "        index_2(\"1, 2, 3, 4, 5, 6, 7\");" \
        "    \}" \
        "    lu_table_template (\"constraint_3_0_1\") \{" \
        "        variable_1 : \"related_pin_transition\";" \
        "        index_1(\"1, 2, 3\");" \
        "    \}" \
        "    lu_table_template (\"del_1_7_7\") \{" \
        "        variable_1 : \"input_net_transition\";" \
        "        variable_2 : \"total_output_net_capacitance\";" \
        "        index_1(\"1, 2, 3, 4, 5, 6, 7\");" \
        "        index_2(\"1, 2, 3, 4, 5, 6, 7\");" \
        "    \}" \
        "    lu_table_template (\"del_1_11_7\") \{" \
        "        variable_1 : \"input_net_transition\";" \
        "        variable_2 : \"total_output_net_capacitance\";" \
        "        index_1(\"1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11\");" \
        "        index_2(\"1, 2, 3, 4, 5, 6, 7\");" \
        "    \}" \
        "    voltage_map(\"VGND\", 0.0000000000);" \
        "    voltage_map(\"VNB\", 0.0000000000);" \
        "    voltage_map(\"VPB\", [number $vdd]);" \
        "    voltage_map(\"VPWR\", [number $vdd]);" \
        "    input_threshold_pct_fall : 50.0000000000;" \
        "    input_threshold_pct_rise : 50.0000000000;" \
        "    nom_process : 1.0000000000;" \
        "    nom_temperature : [number $temp];" \
        "    nom_voltage : [number $vdd];" \
        "    output_threshold_pct_fall : 50.0000000000;" \
        "    output_threshold_pct_rise : 50.0000000000;" \
        "    slew_derate_from_library : 1.0000000000;" \
        "    slew_lower_threshold_pct_fall : 20.0000000000;" \
        "    slew_lower_threshold_pct_rise : 20.0000000000;" \
        "    slew_upper_threshold_pct_fall : 80.0000000000;" \
        "    slew_upper_threshold_pct_rise : 80.0000000000;"]
    lappend lines {*}$cells "\}" ""
    return [join $lines \n]
}
