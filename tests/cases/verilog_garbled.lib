/* test case written for tests/verilog.test: verilog_small.lib cut off inside a cell_rise table, which sta refuses */
library ("flint12t__verilog_small") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }

    cell ("flint12t__inv_1") {
        area : 1.8768;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0023;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.18;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00133358, 0.00355689, 0.00948683, 0.025303, 0.0674873, 0.18");
                    values("0.014256, 0.016189, 0.021331, 0.035037, 0.071579, 0.169032, 0.428943", \
                           "0.017010, 0.018942, 0.024085, 0.037790, 0.074333, 0.171785, 0.431697", \
                           "0.023340, 0.025272, 0.030415, 0.044120, 0.080663, 0.178116, 0.438027", \
                           "0.037915, 0.039847, 0.044990, 0.058695, 0.095237, 0.192690, 0.452602", \
                           "0.071493, 0.073426, 0.078569, 0.092274, 0.128816, 0.226269, 0.486180", \
                           "0.148877, 0.150810, 0.155952, 0.169658, 0.206200, 0.303653, 0.563564", \
                           "0.327234, 0.329167, 0.334309, 0.348015, 0.384557, 0.482010, 0.741921");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00133358, 0.00355689, 0.00948683, 0.025303, 0.0674873, 0.18");
                    values("0.024437, 0.028003, 0.037504, 0.062832, 0.130374, 0.310508, 0.790944", \
