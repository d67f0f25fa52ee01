/* test case written for tests/verilog.test: two cells with made-up 11x7 delay and slew tables on the char/grid.tcl index */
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
    lu_table_template ("del_1_11_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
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
                cell_fall ("del_1_11_7") {
                    index_1("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.13553, 1.5");
                    index_2("0.0005, 0.00127888, 0.00327107, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values("0.014256, 0.016189, 0.021331, 0.035037, 0.071579, 0.169032, 0.428943", \
                           "0.017010, 0.018942, 0.024085, 0.037790, 0.074333, 0.171785, 0.431697", \
                           "0.023340, 0.025272, 0.030415, 0.044120, 0.080663, 0.178116, 0.438027", \
                           "0.037915, 0.039847, 0.044990, 0.058695, 0.095237, 0.192690, 0.452602", \
                           "0.071493, 0.073426, 0.078569, 0.092274, 0.128816, 0.226269, 0.486180", \
                           "0.148877, 0.150810, 0.155952, 0.169658, 0.206200, 0.303653, 0.563564", \
                           "0.327234, 0.329167, 0.334309, 0.348015, 0.384557, 0.482010, 0.741921", \
                           "0.4419, 0.4445, 0.4514, 0.4699, 0.5193, 0.6508, 1.0017", \
                           "0.5565, 0.5598, 0.5685, 0.5918, 0.6539, 0.8196, 1.2615", \
                           "0.6711, 0.6751, 0.6856, 0.7137, 0.7886, 0.9884, 1.5212", \
                           "0.8530, 0.8581, 0.8714, 0.9071, 1.0022, 1.2560, 1.9326");
                }
                cell_rise ("del_1_11_7") {
                    index_1("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.13553, 1.5");
                    index_2("0.0005, 0.00127888, 0.00327107, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values("0.024437, 0.028003, 0.037504, 0.062832, 0.130374, 0.310508, 0.790944", \
                           "0.028757, 0.032323, 0.041824, 0.067151, 0.134694, 0.314827, 0.795264", \
                           "0.038697, 0.042263, 0.051764, 0.077092, 0.144634, 0.324768, 0.805204", \
                           "0.061592, 0.065159, 0.074659, 0.099987, 0.167529, 0.347663, 0.828099", \
                           "0.114352, 0.117918, 0.127419, 0.152746, 0.220288, 0.400422, 0.880859", \
                           "0.235947, 0.239514, 0.249014, 0.274342, 0.341884, 0.522018, 1.002454", \
                           "0.516215, 0.519781, 0.529282, 0.554610, 0.622152, 0.802286, 1.282722", \
                           "0.6970, 0.7018, 0.7146, 0.7488, 0.8400, 1.0832, 1.7318", \
                           "0.8778, 0.8838, 0.9000, 0.9430, 1.0579, 1.3641, 2.1808", \
                           "1.0585, 1.0659, 1.0853, 1.1373, 1.2757, 1.6450, 2.6299", \
                           "1.3450, 1.3544, 1.3790, 1.4451, 1.6208, 2.0899, 3.3407");
                }
                fall_transition ("del_1_11_7") {
                    index_1("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.13553, 1.5");
                    index_2("0.0005, 0.00127888, 0.00327107, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values("0.009508, 0.012524, 0.020557, 0.041971, 0.099075, 0.251367, 0.657545", \
                           "0.011740, 0.014756, 0.022789, 0.044203, 0.101306, 0.253599, 0.659777", \
                           "0.016867, 0.019883, 0.027916, 0.049330, 0.106433, 0.258726, 0.664904", \
                           "0.028668, 0.031684, 0.039717, 0.061131, 0.118234, 0.270527, 0.676705", \
                           "0.055853, 0.058869, 0.066902, 0.088316, 0.145420, 0.297712, 0.703890", \
                           "0.118499, 0.121516, 0.129549, 0.150963, 0.208066, 0.360358, 0.766536", \
                           "0.262886, 0.265902, 0.273935, 0.295349, 0.352453, 0.504745, 0.910923", \
                           "0.3550, 0.3591, 0.3699, 0.3988, 0.4759, 0.6815, 1.2298", \
                           "0.4471, 0.4522, 0.4659, 0.5023, 0.5994, 0.8583, 1.5488", \
                           "0.5392, 0.5454, 0.5619, 0.6058, 0.7228, 1.0350, 1.8677", \
                           "0.6855, 0.6934, 0.7143, 0.7701, 0.9187, 1.3151, 2.3727");
                }
                rise_transition ("del_1_11_7") {
                    index_1("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.13553, 1.5");
                    index_2("0.0005, 0.00127888, 0.00327107, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values("0.017869, 0.023819, 0.039679, 0.081966, 0.194742, 0.495523, 1.297746", \
                           "0.020884, 0.026834, 0.042693, 0.084981, 0.197757, 0.498538, 1.300761", \
                           "0.027816, 0.033766, 0.049625, 0.091913, 0.204689, 0.505470, 1.307693", \
                           "0.043777, 0.049727, 0.065587, 0.107874, 0.220650, 0.521431, 1.323654", \
                           "0.080553, 0.086503, 0.102362, 0.144650, 0.257426, 0.558207, 1.360430", \
                           "0.165305, 0.171255, 0.187115, 0.229402, 0.342178, 0.642959, 1.445182", \
                           "0.360647, 0.366597, 0.382457, 0.424744, 0.537520, 0.838301, 1.640524", \
                           "0.4870, 0.4950, 0.5164, 0.5735, 0.7258, 1.1318, 2.2148", \
                           "0.6133, 0.6234, 0.6504, 0.7223, 0.9140, 1.4253, 2.7891", \
                           "0.7396, 0.7518, 0.7843, 0.8710, 1.1022, 1.7188, 3.3634", \
                           "0.9400, 0.9555, 0.9968, 1.1069, 1.4005, 2.1836, 4.2722");
                }
            }
        }
    }
    cell ("flint12t__buf_2") {
        area : 3.7536;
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
            capacitance : 0.0017;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            max_capacitance : 0.36;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("del_1_11_7") {
                    index_1("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.13553, 1.5");
                    index_2("0.0005, 0.00143549, 0.00412129, 0.0118322, 0.03397, 0.0975274, 0.28");
                    values("0.064290, 0.065463, 0.068962, 0.079423, 0.110727, 0.204431, 0.484947", \
                           "0.067827, 0.069000, 0.072499, 0.082960, 0.114264, 0.207968, 0.488484", \
                           "0.075962, 0.077135, 0.080634, 0.091095, 0.122399, 0.216103, 0.496619", \
                           "0.094697, 0.095870, 0.099369, 0.109830, 0.141134, 0.234838, 0.515354", \
                           "0.137866, 0.139039, 0.142538, 0.152999, 0.184303, 0.278007, 0.558523", \
                           "0.237356, 0.238529, 0.242028, 0.252489, 0.283793, 0.377497, 0.658013", \
                           "0.466668, 0.467841, 0.471340, 0.481801, 0.513105, 0.606809, 0.887325", \
                           "0.6301, 0.6317, 0.6364, 0.6505, 0.6928, 0.8193, 1.1980", \
                           "0.7935, 0.7955, 0.8015, 0.8193, 0.8725, 1.0318, 1.5087", \
                           "0.9570, 0.9594, 0.9665, 0.9880, 1.0522, 1.2443, 1.8193", \
                           "1.2161, 1.2191, 1.2282, 1.2555, 1.3370, 1.5810, 2.3112");
                }
                cell_rise ("del_1_11_7") {
                    index_1("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.13553, 1.5");
                    index_2("0.0005, 0.00143549, 0.00412129, 0.0118322, 0.03397, 0.0975274, 0.28");
                    values("0.049871, 0.051802, 0.057569, 0.074821, 0.126454, 0.281022, 0.743748", \
                           "0.052364, 0.054295, 0.060062, 0.077313, 0.128947, 0.283514, 0.746241", \
                           "0.058092, 0.060023, 0.065790, 0.083042, 0.134676, 0.289243, 0.751969", \
                           "0.071280, 0.073211, 0.078978, 0.096230, 0.147863, 0.302431, 0.765157", \
                           "0.101662, 0.103593, 0.109360, 0.126612, 0.178245, 0.332813, 0.795539", \
                           "0.171677, 0.173608, 0.179375, 0.196627, 0.248261, 0.402828, 0.865554", \
                           "0.333049, 0.334980, 0.340747, 0.357999, 0.409632, 0.564200, 1.026926", \
                           "0.4497, 0.4523, 0.4601, 0.4834, 0.5531, 0.7618, 1.3865", \
                           "0.5664, 0.5697, 0.5795, 0.6088, 0.6966, 0.9593, 1.7460", \
                           "0.6831, 0.6870, 0.6988, 0.7342, 0.8400, 1.1569, 2.1055", \
                           "0.8682, 0.8732, 0.8882, 0.9331, 1.0675, 1.4700, 2.6747");
                }
                fall_transition ("del_1_11_7") {
                    index_1("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.13553, 1.5");
                    index_2("0.0005, 0.00143549, 0.00412129, 0.0118322, 0.03397, 0.0975274, 0.28");
                    values("0.009712, 0.012122, 0.019321, 0.040862, 0.105335, 0.298342, 0.876149", \
                           "0.010378, 0.012787, 0.019987, 0.041527, 0.106001, 0.299008, 0.876815", \
                           "0.011895, 0.014304, 0.021504, 0.043044, 0.107518, 0.300525, 0.878332", \
                           "0.015375, 0.017784, 0.024984, 0.046524, 0.110998, 0.304005, 0.881812", \
                           "0.023380, 0.025789, 0.032989, 0.054529, 0.119003, 0.312010, 0.889817", \
                           "0.041814, 0.044224, 0.051423, 0.072964, 0.137437, 0.330444, 0.908251", \
                           "0.084290, 0.086700, 0.093899, 0.115440, 0.179913, 0.372920, 0.950727", \
                           "0.1139, 0.1171, 0.1269, 0.1559, 0.2430, 0.5035, 1.2836", \
                           "0.1435, 0.1476, 0.1598, 0.1964, 0.3061, 0.6342, 1.6164", \
                           "0.1731, 0.1780, 0.1928, 0.2370, 0.3691, 0.7648, 1.9493", \
                           "0.2205, 0.2268, 0.2456, 0.3017, 0.4695, 0.9720, 2.4763");
                }
                rise_transition ("del_1_11_7") {
                    index_1("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.13553, 1.5");
                    index_2("0.0005, 0.00143549, 0.00412129, 0.0118322, 0.03397, 0.0975274, 0.28");
                    values("0.017573, 0.021298, 0.032438, 0.065772, 0.165555, 0.464272, 1.358550", \
                           "0.018500, 0.022225, 0.033364, 0.066699, 0.166482, 0.465198, 1.359477", \
                           "0.020618, 0.024344, 0.035483, 0.068817, 0.168600, 0.467317, 1.361595", \
                           "0.025485, 0.029211, 0.040350, 0.073684, 0.173467, 0.472184, 1.366462", \
                           "0.036687, 0.040412, 0.051551, 0.084886, 0.184669, 0.483386, 1.377664", \
                           "0.062490, 0.066215, 0.077355, 0.110689, 0.210472, 0.509189, 1.403467", \
                           "0.121951, 0.125676, 0.136816, 0.170150, 0.269933, 0.568650, 1.462928", \
                           "0.1647, 0.1698, 0.1848, 0.2298, 0.3645, 0.7678, 1.9751", \
                           "0.2075, 0.2138, 0.2328, 0.2895, 0.4591, 0.9669, 2.4872", \
                           "0.2503, 0.2579, 0.2808, 0.3491, 0.5537, 1.1660, 2.9993", \
                           "0.3186, 0.3282, 0.3573, 0.4441, 0.7039, 1.4815, 3.8098");
                }
            }
        }
    }
}
