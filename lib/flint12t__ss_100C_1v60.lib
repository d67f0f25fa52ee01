/* written by tclsh char/char.tcl library ss_100C_1v60 */
library ("flint12t__ss_100C_1v60") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : 100.0000000000;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_11_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.6000000000);
    voltage_map("VPWR", 1.6000000000);
    input_threshold_pct_fall : 50.0000000000;
    input_threshold_pct_rise : 50.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 100.0000000000;
    nom_voltage : 1.6000000000;
    output_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    cell ("flint12t__inv_1") {
        leakage_power () {
            value : 0.0039317100;
            when : "A";
        }
        leakage_power () {
            value : 0.0067610700;
            when : "!A";
        }
        area : 5.6304000000;
        cell_leakage_power : 0.0053463900;
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0025198875;
            direction : "input";
            fall_capacitance : 0.0025197437;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0025200312;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("-0.0003098234, -0.0002603056, -0.0002089780, -0.0001719622, -0.0001337841, -0.0000947070, -0.0000300133", \
                        "-0.0004056895, -0.0003392477, -0.0002590381, -0.0001999153, -0.0001672692, -0.0001680327, -0.0000840993", \
                        "-0.0005287407, -0.0004447119, -0.0003350253, -0.0002403075, -0.0001829344, -0.0001497189, -0.0001183930", \
                        "-0.0006628680, -0.0005738672, -0.0004377606, -0.0003040608, -0.0002154257, -0.0001690722, -0.0001364293", \
                        "-0.0007886325, -0.0007085277, -0.0005646721, -0.0003931323, -0.0002643332, -0.0001940437, -0.0001567608", \
                        "-0.0008784234, -0.0008191886, -0.0006957770, -0.0005091452, -0.0003356871, -0.0002296906, -0.0001766938", \
                        "-0.0009127250, -0.0008788772, -0.0007948376, -0.0006326118, -0.0004318747, -0.0002825262, -0.0002028333", \
                        "-0.0008691247, -0.0008601619, -0.0008245164, -0.0007226575, -0.0005387824, -0.0003544299, -0.0002393061", \
                        "-0.0006986766, -0.0007182817, -0.0007378412, -0.0007202933, -0.0006125183, -0.0004339017, -0.0002869359", \
                        "-0.0005369412, -0.0005735583, -0.0006258608, -0.0006598339, -0.0006121509, -0.0004643574, -0.0003115805", \
                        "-0.0002999480, -0.0003561231, -0.0004458496, -0.0005402997, -0.0005679076, -0.0004753471, -0.0003318703");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("0.0060020676, 0.0060734845, 0.0061642573, 0.0062374985, 0.0062680575, 0.0062203526, 0.0062359437", \
                        "0.0058851674, 0.0059680943, 0.0060839571, 0.0061873983, 0.0062543573, 0.0062523524, 0.0061809435", \
                        "0.0057691271, 0.0058498640, 0.0059777568, 0.0061180981, 0.0062110570, 0.0062433521, 0.0061649432", \
                        "0.0056719766, 0.0057377635, 0.0058582563, 0.0060231975, 0.0061610565, 0.0062173516, 0.0061889427", \
                        "0.0056035157, 0.0056504026, 0.0057481554, 0.0059069966, 0.0060798556, 0.0061833507, 0.0061879418", \
                        "0.0055670041, 0.0055979610, 0.0056656539, 0.0057928951, 0.0059749541, 0.0061283492, 0.0061729402", \
                        "0.0055718614, 0.0055863983, 0.0056241511, 0.0057089924, 0.0058619513, 0.0060423465, 0.0061379375", \
                        "0.0056397967, 0.0056373236, 0.0056427464, 0.0056775876, 0.0057748466, 0.0059433417, 0.0060869328", \
                        "0.0058156784, 0.0057928153, 0.0057596381, 0.0057333794, 0.0057538383, 0.0058583335, 0.0060159245", \
                        "0.0059708622, 0.0059350391, 0.0058780319, 0.0058143731, 0.0057847321, 0.0058393272, 0.0059809183", \
                        "0.0061935840, 0.0061415309, 0.0060556237, 0.0059474649, 0.0058585239, 0.0058493190, 0.0059509101");
                }
            }
            max_capacitance : 0.1400000000;
            max_transition : 2.0288500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_11_7") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("0.0205103000, 0.0245310000, 0.0345062000, 0.0595657000, 0.1232820000, 0.2859960000, 0.7019400000", \
                        "0.0233971000, 0.0274757000, 0.0375416000, 0.0626857000, 0.1264590000, 0.2892360000, 0.7052510000", \
                        "0.0286236000, 0.0327357000, 0.0428899000, 0.0681426000, 0.1319930000, 0.2948320000, 0.7109980000", \
                        "0.0369995000, 0.0419796000, 0.0523564000, 0.0777093000, 0.1416570000, 0.3045640000, 0.7208420000", \
                        "0.0476005000, 0.0544857000, 0.0682813000, 0.0945301000, 0.1585580000, 0.3215360000, 0.7378990000", \
                        "0.0607883000, 0.0703195000, 0.0893769000, 0.1234220000, 0.1881700000, 0.3511840000, 0.7676050000", \
                        "0.0764268000, 0.0896963000, 0.1161170000, 0.1630190000, 0.2401660000, 0.4030380000, 0.8194460000", \
                        "0.0932448000, 0.1118770000, 0.1487680000, 0.2137400000, 0.3194280000, 0.4938740000, 0.9100220000", \
                        "0.1077360000, 0.1340440000, 0.1859160000, 0.2765610000, 0.4224330000, 0.6494530000, 1.0684700000", \
                        "0.1119930000, 0.1432330000, 0.2048330000, 0.3121780000, 0.4840190000, 0.7497220000, 1.1879200000", \
                        "0.1124110000, 0.1494460000, 0.2225610000, 0.3498520000, 0.5526690000, 0.8642730000, 1.3461100000");
                }
                cell_rise ("del_1_11_7") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("0.0362964000, 0.0448274000, 0.0658598000, 0.1183440000, 0.2513730000, 0.5908430000, 1.4587300000", \
                        "0.0392354000, 0.0478193000, 0.0690259000, 0.1217550000, 0.2549740000, 0.5945940000, 1.4624300000", \
                        "0.0449969000, 0.0535354000, 0.0748136000, 0.1277870000, 0.2612610000, 0.6010600000, 1.4691900000", \
                        "0.0558140000, 0.0642188000, 0.0854009000, 0.1385090000, 0.2722720000, 0.6123070000, 1.4806600000", \
                        "0.0752061000, 0.0836659000, 0.1046030000, 0.1576220000, 0.2916070000, 0.6319340000, 1.5005300000", \
                        "0.1030930000, 0.1151460000, 0.1389480000, 0.1916460000, 0.3256310000, 0.6662410000, 1.5351100000", \
                        "0.1418680000, 0.1589810000, 0.1926110000, 0.2518860000, 0.3855560000, 0.7262840000, 1.5954500000", \
                        "0.1953220000, 0.2197430000, 0.2675450000, 0.3502350000, 0.4909820000, 0.8314670000, 1.7008400000", \
                        "0.2688760000, 0.3035170000, 0.3715430000, 0.4888020000, 0.6735620000, 1.0157900000, 1.8850100000", \
                        "0.3156870000, 0.3566990000, 0.4376090000, 0.5773900000, 0.7966970000, 1.1547500000, 2.0236800000", \
                        "0.3711440000, 0.4193990000, 0.5152690000, 0.6817570000, 0.9426280000, 1.3385800000, 2.2070600000");
                }
                fall_transition ("del_1_11_7") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("0.0137308000, 0.0187914000, 0.0317556000, 0.0649293000, 0.1497950000, 0.3668620000, 0.9220890000", \
                        "0.0137286000, 0.0187929000, 0.0317549000, 0.0649303000, 0.1497950000, 0.3668660000, 0.9220820000", \
                        "0.0143358000, 0.0189562000, 0.0317543000, 0.0649303000, 0.1497960000, 0.3668650000, 0.9220900000", \
                        "0.0183832000, 0.0219914000, 0.0328862000, 0.0649305000, 0.1497960000, 0.3668630000, 0.9220870000", \
                        "0.0258234000, 0.0301798000, 0.0394131000, 0.0669148000, 0.1497960000, 0.3668690000, 0.9220890000", \
                        "0.0369601000, 0.0425861000, 0.0542262000, 0.0777830000, 0.1513040000, 0.3668690000, 0.9220910000", \
                        "0.0537979000, 0.0612346000, 0.0763452000, 0.1046540000, 0.1660780000, 0.3668920000, 0.9220790000", \
                        "0.0792864000, 0.0893279000, 0.1093500000, 0.1459850000, 0.2104480000, 0.3811440000, 0.9220970000", \
                        "0.1178000000, 0.1316840000, 0.1588220000, 0.2071770000, 0.2901220000, 0.4421250000, 0.9270680000", \
                        "0.1437840000, 0.1603020000, 0.1922060000, 0.2482300000, 0.3429530000, 0.5038730000, 0.9488500000", \
                        "0.1754920000, 0.1952620000, 0.2330830000, 0.2984460000, 0.4071190000, 0.5891050000, 0.9959230000");
                }
                related_pin : "A";
                rise_transition ("del_1_11_7") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("0.0305307000, 0.0416898000, 0.0702327000, 0.1432310000, 0.3299290000, 0.8074530000, 2.0288300000", \
                        "0.0305306000, 0.0416897000, 0.0702333000, 0.1432320000, 0.3299300000, 0.8074540000, 2.0288400000", \
                        "0.0305311000, 0.0416911000, 0.0702333000, 0.1432320000, 0.3299300000, 0.8074540000, 2.0288400000", \
                        "0.0308637000, 0.0416916000, 0.0702339000, 0.1432320000, 0.3299310000, 0.8074540000, 2.0288300000", \
                        "0.0363171000, 0.0450644000, 0.0706681000, 0.1432310000, 0.3299310000, 0.8074540000, 2.0288300000", \
                        "0.0506956000, 0.0579513000, 0.0783976000, 0.1437650000, 0.3299320000, 0.8074550000, 2.0288400000", \
                        "0.0721931000, 0.0821234000, 0.1023520000, 0.1554300000, 0.3299310000, 0.8074530000, 2.0288300000", \
                        "0.1044030000, 0.1178490000, 0.1445430000, 0.1940740000, 0.3415670000, 0.8074520000, 2.0288400000", \
                        "0.1510340000, 0.1701930000, 0.2070750000, 0.2717650000, 0.3960700000, 0.8117860000, 2.0288400000", \
                        "0.1810730000, 0.2042480000, 0.2483960000, 0.3239540000, 0.4520570000, 0.8314800000, 2.0288400000", \
                        "0.2164610000, 0.2445620000, 0.2978540000, 0.3872830000, 0.5328010000, 0.8744850000, 2.0288500000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("flint12t__buf_2") {
        leakage_power () {
            value : 0.0140199000;
            when : "A";
        }
        leakage_power () {
            value : 0.0051198000;
            when : "!A";
        }
        area : 13.1376000000;
        cell_leakage_power : 0.0095698500;
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0019050500;
            direction : "input";
            fall_capacitance : 0.0019047875;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0019053125;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0014354900, 0.0041212900, 0.0118322000, 0.0339700000, 0.0975274000, 0.2800000000");
                    values("0.0138811982, 0.0140643981, 0.0144175977, 0.0149112966, 0.0153102933, 0.0155059840, 0.0156160573", \
                        "0.0138955981, 0.0140564980, 0.0143917976, 0.0148750964, 0.0152851932, 0.0155015839, 0.0155385572", \
                        "0.0138985979, 0.0140412977, 0.0143490973, 0.0148292962, 0.0152399930, 0.0154537837, 0.0155082570", \
                        "0.0138811975, 0.0140023973, 0.0142865970, 0.0147552958, 0.0151747926, 0.0153830833, 0.0154677566", \
                        "0.0138290968, 0.0139384967, 0.0142041963, 0.0146574952, 0.0150788919, 0.0152993826, 0.0153939559", \
                        "0.0137538956, 0.0138560955, 0.0140991951, 0.0145220940, 0.0149497907, 0.0151981814, 0.0153131547", \
                        "0.0136573936, 0.0137417934, 0.0139511930, 0.0143312919, 0.0147745887, 0.0150744794, 0.0152280527", \
                        "0.0135880900, 0.0136507898, 0.0138103895, 0.0141422883, 0.0145911851, 0.0149515758, 0.0151560491", \
                        "0.0136236837, 0.0136546836, 0.0137632832, 0.0140213821, 0.0144449788, 0.0148556695, 0.0151079428", \
                        "0.0136955790, 0.0137119789, 0.0137868785, 0.0140072774, 0.0144029741, 0.0148279648, 0.0151071381", \
                        "0.0138205728, 0.0138187727, 0.0138593723, 0.0140315711, 0.0143926679, 0.0148245586, 0.0151294319");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0014354900, 0.0041212900, 0.0118322000, 0.0339700000, 0.0975274000, 0.2800000000");
                    values("0.0095418951, 0.0096474404, 0.0098880913, 0.0103052586, 0.0107085817, 0.0108998123, 0.0109468832", \
                        "0.0095194948, 0.0096246400, 0.0098648909, 0.0102831582, 0.0106886814, 0.0108598119, 0.0108848828", \
                        "0.0094852942, 0.0095906394, 0.0098299903, 0.0102456576, 0.0106538808, 0.0108478113, 0.0108088822", \
                        "0.0094335931, 0.0095380383, 0.0097731893, 0.0101768566, 0.0105922797, 0.0107938102, 0.0107738812", \
                        "0.0093589913, 0.0094598365, 0.0096799874, 0.0100495547, 0.0104648779, 0.0107038084, 0.0107018793", \
                        "0.0092359880, 0.0093215333, 0.0095095842, 0.0098397515, 0.0102575746, 0.0105618052, 0.0106268761", \
                        "0.0091020824, 0.0091709276, 0.0093274785, 0.0096161459, 0.0100212690, 0.0103817995, 0.0104928704", \
                        "0.0090164726, 0.0090667178, 0.0091891687, 0.0094321360, 0.0098070592, 0.0102047897, 0.0104178606", \
                        "0.0090184554, 0.0090505006, 0.0091368516, 0.0093282189, 0.0096568420, 0.0100627726, 0.0103598435", \
                        "0.0090681425, 0.0090911878, 0.0091582387, 0.0093213060, 0.0096216291, 0.0100207597, 0.0103528306", \
                        "0.0091649255, 0.0091771707, 0.0092240216, 0.0093572890, 0.0096256121, 0.0100107426, 0.0103678135");
                }
            }
            max_capacitance : 0.2800000000;
            max_transition : 2.0263600000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_11_7") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0014354900, 0.0041212900, 0.0118322000, 0.0339700000, 0.0975274000, 0.2800000000");
                    values("0.1611450000, 0.1678510000, 0.1830780000, 0.2144770000, 0.2802030000, 0.4400190000, 0.8854540000", \
                        "0.1644210000, 0.1711270000, 0.1863600000, 0.2177720000, 0.2835130000, 0.4433790000, 0.8887800000", \
                        "0.1702600000, 0.1769640000, 0.1921940000, 0.2236190000, 0.2893750000, 0.4492720000, 0.8949610000", \
                        "0.1807080000, 0.1874050000, 0.2026270000, 0.2340490000, 0.2998190000, 0.4597430000, 0.9055480000", \
                        "0.1994070000, 0.2060980000, 0.2213030000, 0.2526980000, 0.3184820000, 0.4784430000, 0.9243370000", \
                        "0.2327640000, 0.2394440000, 0.2546080000, 0.2859540000, 0.3517630000, 0.5117890000, 0.9577780000", \
                        "0.2917780000, 0.2984280000, 0.3135340000, 0.3448400000, 0.4107170000, 0.5708560000, 1.0169900000", \
                        "0.3904570000, 0.3976020000, 0.4135070000, 0.4455400000, 0.5118970000, 0.6722430000, 1.1184800000", \
                        "0.5297720000, 0.5384500000, 0.5574360000, 0.5940850000, 0.6650220000, 0.8272920000, 1.2733100000", \
                        "0.6174290000, 0.6270940000, 0.6481420000, 0.6881060000, 0.7625490000, 0.9272220000, 1.3732800000", \
                        "0.7193370000, 0.7301460000, 0.7536230000, 0.7976670000, 0.8767490000, 1.0442000000, 1.4909800000");
                }
                cell_rise ("del_1_11_7") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0014354900, 0.0041212900, 0.0118322000, 0.0339700000, 0.0975274000, 0.2800000000");
                    values("0.1126530000, 0.1198220000, 0.1375070000, 0.1808720000, 0.2959200000, 0.6204820000, 1.5494700000", \
                        "0.1157990000, 0.1229680000, 0.1406530000, 0.1840250000, 0.2990950000, 0.6236920000, 1.5527600000", \
                        "0.1213170000, 0.1284860000, 0.1461680000, 0.1895350000, 0.3046280000, 0.6292530000, 1.5584800000", \
                        "0.1310220000, 0.1381890000, 0.1558580000, 0.1991850000, 0.3142920000, 0.6389690000, 1.5683100000", \
                        "0.1481480000, 0.1553020000, 0.1729190000, 0.2161350000, 0.3312350000, 0.6560310000, 1.5854900000", \
                        "0.1783010000, 0.1854070000, 0.2029250000, 0.2460070000, 0.3611070000, 0.6861090000, 1.6157400000", \
                        "0.2271640000, 0.2345480000, 0.2524180000, 0.2955880000, 0.4106310000, 0.7358060000, 1.6656600000", \
                        "0.2934050000, 0.3016600000, 0.3209790000, 0.3655990000, 0.4809820000, 0.8060540000, 1.7360600000", \
                        "0.3795340000, 0.3894050000, 0.4113670000, 0.4585750000, 0.5747360000, 0.8999350000, 1.8298300000", \
                        "0.4306930000, 0.4417330000, 0.4658070000, 0.5152000000, 0.6320640000, 0.9573930000, 1.8870800000", \
                        "0.4873030000, 0.4997510000, 0.5265710000, 0.5791320000, 0.6972290000, 1.0222000000, 1.9520300000");
                }
                fall_transition ("del_1_11_7") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0014354900, 0.0041212900, 0.0118322000, 0.0339700000, 0.0975274000, 0.2800000000");
                    values("0.0321663000, 0.0362263000, 0.0463021000, 0.0712855000, 0.1379580000, 0.3358740000, 0.9266790000", \
                        "0.0321661000, 0.0362264000, 0.0463020000, 0.0712832000, 0.1379570000, 0.3358700000, 0.9266720000", \
                        "0.0321666000, 0.0362270000, 0.0463028000, 0.0712813000, 0.1379550000, 0.3358700000, 0.9266840000", \
                        "0.0321677000, 0.0362289000, 0.0463066000, 0.0712874000, 0.1379510000, 0.3358680000, 0.9266770000", \
                        "0.0321710000, 0.0362339000, 0.0463214000, 0.0713097000, 0.1379620000, 0.3358680000, 0.9266750000", \
                        "0.0321826000, 0.0362550000, 0.0463693000, 0.0713815000, 0.1379900000, 0.3358720000, 0.9266850000", \
                        "0.0323131000, 0.0364122000, 0.0465686000, 0.0715526000, 0.1380640000, 0.3358840000, 0.9266880000", \
                        "0.0369321000, 0.0407536000, 0.0501360000, 0.0737920000, 0.1390010000, 0.3360700000, 0.9266950000", \
                        "0.0485782000, 0.0527629000, 0.0625080000, 0.0854037000, 0.1474230000, 0.3387820000, 0.9267730000", \
                        "0.0564014000, 0.0608702000, 0.0710851000, 0.0939452000, 0.1542840000, 0.3424990000, 0.9272120000", \
                        "0.0657792000, 0.0706633000, 0.0815791000, 0.1048100000, 0.1633540000, 0.3474850000, 0.9286420000");
                }
                related_pin : "A";
                rise_transition ("del_1_11_7") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0014354900, 0.0041212900, 0.0118322000, 0.0339700000, 0.0975274000, 0.2800000000");
                    values("0.0305857000, 0.0370617000, 0.0550881000, 0.1075290000, 0.2639820000, 0.7189210000, 2.0258500000", \
                        "0.0305855000, 0.0370618000, 0.0550876000, 0.1075270000, 0.2639810000, 0.7189200000, 2.0258500000", \
                        "0.0305861000, 0.0370616000, 0.0550893000, 0.1075290000, 0.2639820000, 0.7189210000, 2.0258500000", \
                        "0.0305872000, 0.0370643000, 0.0550941000, 0.1075360000, 0.2639830000, 0.7189210000, 2.0258500000", \
                        "0.0305928000, 0.0370768000, 0.0551206000, 0.1075600000, 0.2639850000, 0.7189210000, 2.0258500000", \
                        "0.0307195000, 0.0372147000, 0.0552484000, 0.1076300000, 0.2639940000, 0.7189200000, 2.0258500000", \
                        "0.0332849000, 0.0394675000, 0.0568081000, 0.1082060000, 0.2640540000, 0.7189210000, 2.0258600000", \
                        "0.0394865000, 0.0454340000, 0.0620325000, 0.1116430000, 0.2649690000, 0.7189310000, 2.0258600000", \
                        "0.0499230000, 0.0556857000, 0.0712248000, 0.1177230000, 0.2675530000, 0.7196630000, 2.0258600000", \
                        "0.0571595000, 0.0631310000, 0.0782632000, 0.1226730000, 0.2693460000, 0.7203590000, 2.0258700000", \
                        "0.0658209000, 0.0722091000, 0.0874298000, 0.1296900000, 0.2720740000, 0.7212650000, 2.0263600000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("flint12t__clkbuf_4") {
        leakage_power () {
            value : 0.0212291000;
            when : "A";
        }
        leakage_power () {
            value : 0.0100151000;
            when : "!A";
        }
        area : 15.0144000000;
        cell_leakage_power : 0.0156221000;
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0022362781;
            direction : "input";
            fall_capacitance : 0.0022366313;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0022359250;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0014981700, 0.0044890500, 0.0134508000, 0.0403032000, 0.1207620000, 0.3618460000");
                    values("0.0206338966, 0.0208072963, 0.0212022957, 0.0219360937, 0.0228227877, 0.0234048699, 0.0236386165", \
                        "0.0206559963, 0.0208123961, 0.0211904954, 0.0219209934, 0.0228139875, 0.0233554697, 0.0235555163", \
                        "0.0206657959, 0.0208069956, 0.0211574950, 0.0218809930, 0.0227781871, 0.0233322692, 0.0235341159", \
                        "0.0206476951, 0.0207730949, 0.0211078942, 0.0218209922, 0.0227192863, 0.0232853685, 0.0235117151", \
                        "0.0205912938, 0.0207101936, 0.0210297929, 0.0217206909, 0.0226122850, 0.0232047672, 0.0234378138", \
                        "0.0205041915, 0.0206171913, 0.0209187906, 0.0215553886, 0.0224232827, 0.0230587649, 0.0233331115", \
                        "0.0203632875, 0.0204588872, 0.0207137866, 0.0212721846, 0.0221060786, 0.0228284608, 0.0231913075", \
                        "0.0202270804, 0.0202981802, 0.0204987796, 0.0209579776, 0.0217433716, 0.0225553538, 0.0230418004", \
                        "0.0202261682, 0.0202659680, 0.0203983673, 0.0207513653, 0.0214391594, 0.0222889416, 0.0229077882", \
                        "0.0202947590, 0.0203212588, 0.0204159581, 0.0207116561, 0.0213302502, 0.0221763323, 0.0228549790", \
                        "0.0204308468, 0.0204390466, 0.0204980459, 0.0207235439, 0.0212714380, 0.0220929202, 0.0228228668");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0014981700, 0.0044890500, 0.0134508000, 0.0403032000, 0.1207620000, 0.3618460000");
                    values("0.0164677927, 0.0165795770, 0.0168440228, 0.0173551386, 0.0179987820, 0.0184382162, 0.0187300631", \
                        "0.0164533922, 0.0165582765, 0.0168126223, 0.0173212381, 0.0179727815, 0.0184012157, 0.0186300626", \
                        "0.0164209912, 0.0165189756, 0.0167646214, 0.0172692372, 0.0179217806, 0.0183502148, 0.0185230616", \
                        "0.0163578896, 0.0164512740, 0.0166900198, 0.0171830356, 0.0178357790, 0.0182702132, 0.0184520600", \
                        "0.0162578868, 0.0163481712, 0.0165800170, 0.0170540328, 0.0176867762, 0.0181362104, 0.0183290572", \
                        "0.0161205819, 0.0162045663, 0.0164156121, 0.0168379279, 0.0174377713, 0.0179382055, 0.0181800523", \
                        "0.0159458734, 0.0160125578, 0.0161836035, 0.0165444193, 0.0171117627, 0.0176711970, 0.0179830438", \
                        "0.0158368585, 0.0158836429, 0.0160121887, 0.0163064045, 0.0168187479, 0.0174101821, 0.0178030289", \
                        "0.0158492326, 0.0158756169, 0.0159579627, 0.0161769785, 0.0166117219, 0.0172001561, 0.0176760030", \
                        "0.0159230130, 0.0159380974, 0.0159949432, 0.0161717590, 0.0165597024, 0.0171301366, 0.0176389834", \
                        "0.0160583873, 0.0160620716, 0.0160921174, 0.0162227332, 0.0165566766, 0.0171001108, 0.0176379577");
                }
            }
            max_capacitance : 0.3618460000;
            max_transition : 1.2851700000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_11_7") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0014981700, 0.0044890500, 0.0134508000, 0.0403032000, 0.1207620000, 0.3618460000");
                    values("0.1597290000, 0.1646140000, 0.1768750000, 0.2047600000, 0.2677250000, 0.4300030000, 0.9043020000", \
                        "0.1634720000, 0.1682910000, 0.1804750000, 0.2083390000, 0.2713180000, 0.4336450000, 0.9078800000", \
                        "0.1698910000, 0.1746550000, 0.1867670000, 0.2146110000, 0.2776020000, 0.4399580000, 0.9144500000", \
                        "0.1809990000, 0.1857310000, 0.1977980000, 0.2256220000, 0.2886220000, 0.4510030000, 0.9256110000", \
                        "0.2004350000, 0.2051560000, 0.2172030000, 0.2449940000, 0.3079890000, 0.4704060000, 0.9450980000", \
                        "0.2346420000, 0.2393560000, 0.2513730000, 0.2790940000, 0.3420640000, 0.5045520000, 0.9793390000", \
                        "0.2947410000, 0.2994310000, 0.3113900000, 0.3390190000, 0.4019810000, 0.5646040000, 1.0395500000", \
                        "0.3954360000, 0.4004050000, 0.4128890000, 0.4410630000, 0.5043700000, 0.6671820000, 1.1422700000", \
                        "0.5390720000, 0.5450510000, 0.5597780000, 0.5916100000, 0.6587490000, 0.8230840000, 1.2979700000", \
                        "0.6299010000, 0.6365520000, 0.6528650000, 0.6874350000, 0.7575250000, 0.9237240000, 1.3985700000", \
                        "0.7358010000, 0.7432300000, 0.7614150000, 0.7994990000, 0.8735910000, 1.0419600000, 1.5172600000");
                }
                cell_rise ("del_1_11_7") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0014981700, 0.0044890500, 0.0134508000, 0.0403032000, 0.1207620000, 0.3618460000");
                    values("0.1426280000, 0.1476190000, 0.1603860000, 0.1904930000, 0.2632640000, 0.4647480000, 1.0628600000", \
                        "0.1457110000, 0.1507000000, 0.1634670000, 0.1935780000, 0.2663630000, 0.4678840000, 1.0660900000", \
                        "0.1511230000, 0.1561110000, 0.1688780000, 0.1989880000, 0.2717860000, 0.4733310000, 1.0717200000", \
                        "0.1606600000, 0.1656470000, 0.1784120000, 0.2085110000, 0.2813110000, 0.4828830000, 1.0813700000", \
                        "0.1775320000, 0.1825180000, 0.1952740000, 0.2253360000, 0.2981120000, 0.4997290000, 1.0982900000", \
                        "0.2074780000, 0.2124520000, 0.2251680000, 0.2551470000, 0.3278750000, 0.5295780000, 1.1282600000", \
                        "0.2598790000, 0.2648650000, 0.2775950000, 0.3075800000, 0.3803150000, 0.5821240000, 1.1809500000", \
                        "0.3377830000, 0.3434640000, 0.3575730000, 0.3893580000, 0.4631290000, 0.6649360000, 1.2638500000", \
                        "0.4402670000, 0.4471990000, 0.4640030000, 0.4997540000, 0.5770020000, 0.7797010000, 1.3782700000", \
                        "0.5020710000, 0.5098440000, 0.5285570000, 0.5673540000, 0.6472880000, 0.8506600000, 1.4491700000", \
                        "0.5715220000, 0.5802600000, 0.6012650000, 0.6440500000, 0.7277490000, 0.9321140000, 1.5306600000");
                }
                fall_transition ("del_1_11_7") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0014981700, 0.0044890500, 0.0134508000, 0.0403032000, 0.1207620000, 0.3618460000");
                    values("0.0330326000, 0.0362024000, 0.0448242000, 0.0679103000, 0.1337140000, 0.3387310000, 0.9732190000", \
                        "0.0330329000, 0.0362028000, 0.0448243000, 0.0679091000, 0.1337120000, 0.3387260000, 0.9732200000", \
                        "0.0330336000, 0.0362028000, 0.0448246000, 0.0679100000, 0.1337100000, 0.3387290000, 0.9732150000", \
                        "0.0330345000, 0.0362043000, 0.0448272000, 0.0679156000, 0.1337120000, 0.3387290000, 0.9732170000", \
                        "0.0330371000, 0.0362070000, 0.0448338000, 0.0679374000, 0.1337250000, 0.3387320000, 0.9732190000", \
                        "0.0330482000, 0.0362218000, 0.0448680000, 0.0679990000, 0.1337700000, 0.3387380000, 0.9732130000", \
                        "0.0331667000, 0.0363595000, 0.0450411000, 0.0681867000, 0.1338720000, 0.3387510000, 0.9732150000", \
                        "0.0371646000, 0.0401669000, 0.0482772000, 0.0703317000, 0.1347650000, 0.3389050000, 0.9732300000", \
                        "0.0482121000, 0.0513576000, 0.0596232000, 0.0808093000, 0.1422200000, 0.3411200000, 0.9732700000", \
                        "0.0557340000, 0.0591399000, 0.0676863000, 0.0886162000, 0.1482440000, 0.3440930000, 0.9735510000", \
                        "0.0648753000, 0.0685636000, 0.0776501000, 0.0988111000, 0.1563660000, 0.3481800000, 0.9746510000");
                }
                related_pin : "A";
                rise_transition ("del_1_11_7") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0014981700, 0.0044890500, 0.0134508000, 0.0403032000, 0.1207620000, 0.3618460000");
                    values("0.0348158000, 0.0384893000, 0.0488248000, 0.0779388000, 0.1661000000, 0.4430380000, 1.2841600000", \
                        "0.0348159000, 0.0384887000, 0.0488242000, 0.0779381000, 0.1661000000, 0.4430400000, 1.2841600000", \
                        "0.0348168000, 0.0384900000, 0.0488256000, 0.0779394000, 0.1660980000, 0.4430410000, 1.2841700000", \
                        "0.0348180000, 0.0384898000, 0.0488274000, 0.0779443000, 0.1661010000, 0.4430390000, 1.2841700000", \
                        "0.0348209000, 0.0384921000, 0.0488353000, 0.0779664000, 0.1661130000, 0.4430410000, 1.2841700000", \
                        "0.0348479000, 0.0385312000, 0.0488933000, 0.0780397000, 0.1661440000, 0.4430400000, 1.2841600000", \
                        "0.0357491000, 0.0393460000, 0.0495387000, 0.0784493000, 0.1662870000, 0.4430550000, 1.2841700000", \
                        "0.0431928000, 0.0465664000, 0.0560322000, 0.0832105000, 0.1681760000, 0.4431990000, 1.2841700000", \
                        "0.0554287000, 0.0588669000, 0.0681060000, 0.0936675000, 0.1746410000, 0.4448400000, 1.2841900000", \
                        "0.0635855000, 0.0672165000, 0.0766896000, 0.1015220000, 0.1796470000, 0.4465430000, 1.2845000000", \
                        "0.0733351000, 0.0772938000, 0.0873872000, 0.1117840000, 0.1865620000, 0.4489030000, 1.2851700000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
