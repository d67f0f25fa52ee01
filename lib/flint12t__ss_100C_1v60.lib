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
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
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
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("-0.0003098234, -0.0002603056, -0.0002089780, -0.0001719622, -0.0001337841, -0.0000947070, -0.0000300133", \
                        "-0.0004636036, -0.0003878628, -0.0002940142, -0.0002166294, -0.0001708113, -0.0001397088, -0.0000904305", \
                        "-0.0006628680, -0.0005738672, -0.0004377606, -0.0003040608, -0.0002154257, -0.0001690722, -0.0001364293", \
                        "-0.0008395279, -0.0007700501, -0.0006320735, -0.0004483137, -0.0002966736, -0.0002094741, -0.0001665322", \
                        "-0.0009127250, -0.0008788772, -0.0007948376, -0.0006326118, -0.0004318747, -0.0002825262, -0.0002028333", \
                        "-0.0008045338, -0.0008092500, -0.0007999124, -0.0007374686, -0.0005840865, -0.0003949480, -0.0002622952", \
                        "-0.0002999480, -0.0003561231, -0.0004458496, -0.0005402997, -0.0005679076, -0.0004753471, -0.0003318703");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("0.0060020676, 0.0060734845, 0.0061642573, 0.0062374985, 0.0062680575, 0.0062203526, 0.0062359437", \
                        "0.0058257473, 0.0059085842, 0.0060336570, 0.0061560982, 0.0062291572, 0.0062513523, 0.0062109434", \
                        "0.0056719766, 0.0057377635, 0.0058582563, 0.0060231975, 0.0061610565, 0.0062173516, 0.0061889427", \
                        "0.0055808050, 0.0056192819, 0.0057024547, 0.0058472960, 0.0060283549, 0.0061593501, 0.0061749411", \
                        "0.0055718614, 0.0055863983, 0.0056241511, 0.0057089924, 0.0058619513, 0.0060423465, 0.0061379375", \
                        "0.0057093431, 0.0056977900, 0.0056846428, 0.0056912841, 0.0057535430, 0.0058953382, 0.0060549292", \
                        "0.0061935840, 0.0061415309, 0.0060556237, 0.0059474649, 0.0058585239, 0.0058493190, 0.0059509101");
                }
            }
            max_capacitance : 0.1400000000;
            max_transition : 2.0288500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("0.0205103000, 0.0245310000, 0.0345062000, 0.0595657000, 0.1232820000, 0.2859960000, 0.7019400000", \
                        "0.0256240000, 0.0297250000, 0.0398383000, 0.0650345000, 0.1288430000, 0.2916510000, 0.7077410000", \
                        "0.0369995000, 0.0419796000, 0.0523564000, 0.0777093000, 0.1416570000, 0.3045640000, 0.7208420000", \
                        "0.0538622000, 0.0619612000, 0.0781704000, 0.1072680000, 0.1712980000, 0.3343040000, 0.7507010000", \
                        "0.0764268000, 0.0896963000, 0.1161170000, 0.1630190000, 0.2401660000, 0.4030380000, 0.8194460000", \
                        "0.1011330000, 0.1232640000, 0.1669780000, 0.2436490000, 0.3677020000, 0.5624330000, 0.9782260000", \
                        "0.1124110000, 0.1494460000, 0.2225610000, 0.3498520000, 0.5526690000, 0.8642730000, 1.3461100000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("0.0362964000, 0.0448274000, 0.0658598000, 0.1183440000, 0.2513730000, 0.5908430000, 1.4587300000", \
                        "0.0416503000, 0.0502245000, 0.0714854000, 0.1243420000, 0.2576810000, 0.5973840000, 1.4654000000", \
                        "0.0558140000, 0.0642188000, 0.0854009000, 0.1385090000, 0.2722720000, 0.6123070000, 1.4806600000", \
                        "0.0879839000, 0.0981483000, 0.1193230000, 0.1722060000, 0.3062280000, 0.6467060000, 1.5154300000", \
                        "0.1418680000, 0.1589810000, 0.1926110000, 0.2518860000, 0.3855560000, 0.7262840000, 1.5954500000", \
                        "0.2291490000, 0.2582800000, 0.3153320000, 0.4137290000, 0.5705740000, 0.9107900000, 1.7801500000", \
                        "0.3711440000, 0.4193990000, 0.5152690000, 0.6817570000, 0.9426280000, 1.3385800000, 2.2070600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("0.0137308000, 0.0187914000, 0.0317556000, 0.0649293000, 0.1497950000, 0.3668620000, 0.9220890000", \
                        "0.0137291000, 0.0187913000, 0.0317554000, 0.0649280000, 0.1497930000, 0.3668640000, 0.9220880000", \
                        "0.0183832000, 0.0219914000, 0.0328862000, 0.0649305000, 0.1497960000, 0.3668630000, 0.9220870000", \
                        "0.0308156000, 0.0357538000, 0.0460639000, 0.0707709000, 0.1497980000, 0.3668630000, 0.9220920000", \
                        "0.0537979000, 0.0612346000, 0.0763452000, 0.1046540000, 0.1660780000, 0.3668920000, 0.9220790000", \
                        "0.0965754000, 0.1083450000, 0.1315780000, 0.1735670000, 0.2465270000, 0.4034000000, 0.9220970000", \
                        "0.1754920000, 0.1952620000, 0.2330830000, 0.2984460000, 0.4071190000, 0.5891050000, 0.9959230000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("0.0305307000, 0.0416898000, 0.0702327000, 0.1432310000, 0.3299290000, 0.8074530000, 2.0288300000", \
                        "0.0305311000, 0.0416897000, 0.0702337000, 0.1432320000, 0.3299300000, 0.8074540000, 2.0288400000", \
                        "0.0308637000, 0.0416916000, 0.0702339000, 0.1432320000, 0.3299310000, 0.8074540000, 2.0288300000", \
                        "0.0423902000, 0.0499035000, 0.0731544000, 0.1432330000, 0.3299300000, 0.8074540000, 2.0288400000", \
                        "0.0721931000, 0.0821234000, 0.1023520000, 0.1554300000, 0.3299310000, 0.8074530000, 2.0288300000", \
                        "0.1256670000, 0.1416250000, 0.1727830000, 0.2289420000, 0.3612620000, 0.8074570000, 2.0288400000", \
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
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014354900, 0.0041212900, 0.0118322000, 0.0339700000, 0.0975274000, 0.2800000000");
                    values("0.0138811982, 0.0140643981, 0.0144175977, 0.0149112966, 0.0153102933, 0.0155059840, 0.0156160573", \
                        "0.0138981980, 0.0140517979, 0.0143725975, 0.0148545963, 0.0152653931, 0.0154796838, 0.0155836571", \
                        "0.0138811975, 0.0140023973, 0.0142865970, 0.0147552958, 0.0151747926, 0.0153830833, 0.0154677566", \
                        "0.0137924963, 0.0138977962, 0.0141548958, 0.0145946946, 0.0150193914, 0.0152530821, 0.0153472554", \
                        "0.0136573936, 0.0137417934, 0.0139511930, 0.0143312919, 0.0147745887, 0.0150744794, 0.0152280527", \
                        "0.0135908873, 0.0136391871, 0.0137741868, 0.0140706856, 0.0145105824, 0.0148991731, 0.0151301464", \
                        "0.0138205728, 0.0138187727, 0.0138593723, 0.0140315711, 0.0143926679, 0.0148245586, 0.0151294319");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014354900, 0.0041212900, 0.0118322000, 0.0339700000, 0.0975274000, 0.2800000000");
                    values("0.0095418951, 0.0096474404, 0.0098880913, 0.0103052586, 0.0107085817, 0.0108998123, 0.0109468832", \
                        "0.0095041945, 0.0096094397, 0.0098492907, 0.0102668580, 0.0106746811, 0.0108628117, 0.0108368826", \
                        "0.0094335931, 0.0095380383, 0.0097731893, 0.0101768566, 0.0105922797, 0.0107938102, 0.0107738812", \
                        "0.0093058899, 0.0094002351, 0.0096051860, 0.0099540533, 0.0103701765, 0.0106368070, 0.0106708779", \
                        "0.0091020824, 0.0091709276, 0.0093274785, 0.0096161459, 0.0100212690, 0.0103817995, 0.0104928704", \
                        "0.0090029652, 0.0090445104, 0.0091493613, 0.0093676286, 0.0097210518, 0.0101257823, 0.0103838532", \
                        "0.0091649255, 0.0091771707, 0.0092240216, 0.0093572890, 0.0096256121, 0.0100107426, 0.0103678135");
                }
            }
            max_capacitance : 0.2800000000;
            max_transition : 2.0263600000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014354900, 0.0041212900, 0.0118322000, 0.0339700000, 0.0975274000, 0.2800000000");
                    values("0.1611450000, 0.1678510000, 0.1830780000, 0.2144770000, 0.2802030000, 0.4400190000, 0.8854540000", \
                        "0.1669210000, 0.1736250000, 0.1888580000, 0.2202770000, 0.2860260000, 0.4459080000, 0.8915070000", \
                        "0.1807080000, 0.1874050000, 0.2026270000, 0.2340490000, 0.2998190000, 0.4597430000, 0.9055480000", \
                        "0.2137010000, 0.2203880000, 0.2355760000, 0.2669490000, 0.3327420000, 0.4927320000, 0.9386680000", \
                        "0.2917780000, 0.2984280000, 0.3135340000, 0.3448400000, 0.4107170000, 0.5708560000, 1.0169900000", \
                        "0.4546370000, 0.4624720000, 0.4797460000, 0.5138190000, 0.5819510000, 0.7426610000, 1.1888600000", \
                        "0.7193370000, 0.7301460000, 0.7536230000, 0.7976670000, 0.8767490000, 1.0442000000, 1.4909800000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014354900, 0.0041212900, 0.0118322000, 0.0339700000, 0.0975274000, 0.2800000000");
                    values("0.1126530000, 0.1198220000, 0.1375070000, 0.1808720000, 0.2959200000, 0.6204820000, 1.5494700000", \
                        "0.1181720000, 0.1253410000, 0.1430250000, 0.1863980000, 0.3014790000, 0.6260900000, 1.5552600000", \
                        "0.1310220000, 0.1381890000, 0.1558580000, 0.1991850000, 0.3142920000, 0.6389690000, 1.5683100000", \
                        "0.1611300000, 0.1682610000, 0.1858260000, 0.2289680000, 0.3440660000, 0.6689600000, 1.5985200000", \
                        "0.2271640000, 0.2345480000, 0.2524180000, 0.2955880000, 0.4106310000, 0.7358060000, 1.6656600000", \
                        "0.3338270000, 0.3427690000, 0.3631970000, 0.4088870000, 0.5246760000, 0.8497090000, 1.7797100000", \
                        "0.4873030000, 0.4997510000, 0.5265710000, 0.5791320000, 0.6972290000, 1.0222000000, 1.9520300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014354900, 0.0041212900, 0.0118322000, 0.0339700000, 0.0975274000, 0.2800000000");
                    values("0.0321663000, 0.0362263000, 0.0463021000, 0.0712855000, 0.1379580000, 0.3358740000, 0.9266790000", \
                        "0.0321669000, 0.0362270000, 0.0463007000, 0.0712824000, 0.1379540000, 0.3358710000, 0.9266830000", \
                        "0.0321677000, 0.0362289000, 0.0463066000, 0.0712874000, 0.1379510000, 0.3358680000, 0.9266770000", \
                        "0.0321744000, 0.0362415000, 0.0463400000, 0.0713370000, 0.1379740000, 0.3358740000, 0.9266770000", \
                        "0.0323131000, 0.0364122000, 0.0465686000, 0.0715526000, 0.1380640000, 0.3358840000, 0.9266880000", \
                        "0.0421704000, 0.0461056000, 0.0556311000, 0.0788059000, 0.1419640000, 0.3366860000, 0.9267140000", \
                        "0.0657792000, 0.0706633000, 0.0815791000, 0.1048100000, 0.1633540000, 0.3474850000, 0.9286420000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014354900, 0.0041212900, 0.0118322000, 0.0339700000, 0.0975274000, 0.2800000000");
                    values("0.0305857000, 0.0370617000, 0.0550881000, 0.1075290000, 0.2639820000, 0.7189210000, 2.0258500000", \
                        "0.0305861000, 0.0370623000, 0.0550887000, 0.1075280000, 0.2639820000, 0.7189210000, 2.0258500000", \
                        "0.0305872000, 0.0370643000, 0.0550941000, 0.1075360000, 0.2639830000, 0.7189210000, 2.0258500000", \
                        "0.0306197000, 0.0371082000, 0.0551613000, 0.1075860000, 0.2639880000, 0.7189200000, 2.0258500000", \
                        "0.0332849000, 0.0394675000, 0.0568081000, 0.1082060000, 0.2640540000, 0.7189210000, 2.0258600000", \
                        "0.0441008000, 0.0499035000, 0.0659608000, 0.1141830000, 0.2660620000, 0.7191110000, 2.0258500000", \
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
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014981700, 0.0044890500, 0.0134508000, 0.0403032000, 0.1207620000, 0.3618460000");
                    values("0.0206338966, 0.0208072963, 0.0212022957, 0.0219360937, 0.0228227877, 0.0234048699, 0.0236386165", \
                        "0.0206636961, 0.0208107959, 0.0211749952, 0.0218999932, 0.0228010873, 0.0233473695, 0.0236245161", \
                        "0.0206476951, 0.0207730949, 0.0211078942, 0.0218209922, 0.0227192863, 0.0232853685, 0.0235117151", \
                        "0.0205512928, 0.0206668926, 0.0209790919, 0.0216461899, 0.0225328840, 0.0231352662, 0.0233831128", \
                        "0.0203632875, 0.0204588872, 0.0207137866, 0.0212721846, 0.0221060786, 0.0228284608, 0.0231913075", \
                        "0.0202073752, 0.0202637749, 0.0204289743, 0.0208407723, 0.0215797663, 0.0224206485, 0.0229749952", \
                        "0.0204308468, 0.0204390466, 0.0204980459, 0.0207235439, 0.0212714380, 0.0220929202, 0.0228228668");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014981700, 0.0044890500, 0.0134508000, 0.0403032000, 0.1207620000, 0.3618460000");
                    values("0.0164677927, 0.0165795770, 0.0168440228, 0.0173551386, 0.0179987820, 0.0184382162, 0.0187300631", \
                        "0.0164402918, 0.0165420761, 0.0167913219, 0.0172980377, 0.0179487811, 0.0183502153, 0.0185720622", \
                        "0.0163578896, 0.0164512740, 0.0166900198, 0.0171830356, 0.0178357790, 0.0182702132, 0.0184520600", \
                        "0.0161944847, 0.0162835691, 0.0165074149, 0.0169601307, 0.0175777740, 0.0180482083, 0.0182550551", \
                        "0.0159458734, 0.0160125578, 0.0161836035, 0.0165444193, 0.0171117627, 0.0176711970, 0.0179830438", \
                        "0.0158240473, 0.0158611317, 0.0159667775, 0.0162252933, 0.0167007367, 0.0172961709, 0.0177340177", \
                        "0.0160583873, 0.0160620716, 0.0160921174, 0.0162227332, 0.0165566766, 0.0171001108, 0.0176379577");
                }
            }
            max_capacitance : 0.3618460000;
            max_transition : 1.2851700000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014981700, 0.0044890500, 0.0134508000, 0.0403032000, 0.1207620000, 0.3618460000");
                    values("0.1597290000, 0.1646140000, 0.1768750000, 0.2047600000, 0.2677250000, 0.4300030000, 0.9043020000", \
                        "0.1662490000, 0.1710380000, 0.1831840000, 0.2110380000, 0.2740230000, 0.4363650000, 0.9107720000", \
                        "0.1809990000, 0.1857310000, 0.1977980000, 0.2256220000, 0.2886220000, 0.4510030000, 0.9256110000", \
                        "0.2151350000, 0.2198530000, 0.2318890000, 0.2596500000, 0.3226350000, 0.4850810000, 0.9598160000", \
                        "0.2947410000, 0.2994310000, 0.3113900000, 0.3390190000, 0.4019810000, 0.5646040000, 1.0395500000", \
                        "0.4614700000, 0.4668870000, 0.4803460000, 0.5101140000, 0.5749490000, 0.7380250000, 1.2130900000", \
                        "0.7358010000, 0.7432300000, 0.7614150000, 0.7994990000, 0.8735910000, 1.0419600000, 1.5172600000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014981700, 0.0044890500, 0.0134508000, 0.0403032000, 0.1207620000, 0.3618460000");
                    values("0.1426280000, 0.1476190000, 0.1603860000, 0.1904930000, 0.2632640000, 0.4647480000, 1.0628600000", \
                        "0.1480370000, 0.1530260000, 0.1657930000, 0.1959050000, 0.2686960000, 0.4702300000, 1.0685500000", \
                        "0.1606600000, 0.1656470000, 0.1784120000, 0.2085110000, 0.2813110000, 0.4828830000, 1.0813700000", \
                        "0.1903700000, 0.1953530000, 0.2080950000, 0.2381210000, 0.3108720000, 0.5125260000, 1.1111400000", \
                        "0.2598790000, 0.2648650000, 0.2775950000, 0.3075800000, 0.3803150000, 0.5821240000, 1.1809500000", \
                        "0.3856720000, 0.3919120000, 0.4071900000, 0.4406700000, 0.5159680000, 0.7180120000, 1.3168300000", \
                        "0.5715220000, 0.5802600000, 0.6012650000, 0.6440500000, 0.7277490000, 0.9321140000, 1.5306600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014981700, 0.0044890500, 0.0134508000, 0.0403032000, 0.1207620000, 0.3618460000");
                    values("0.0330326000, 0.0362024000, 0.0448242000, 0.0679103000, 0.1337140000, 0.3387310000, 0.9732190000", \
                        "0.0330335000, 0.0362028000, 0.0448248000, 0.0679094000, 0.1337110000, 0.3387280000, 0.9732090000", \
                        "0.0330345000, 0.0362043000, 0.0448272000, 0.0679156000, 0.1337120000, 0.3387290000, 0.9732170000", \
                        "0.0330409000, 0.0362102000, 0.0448470000, 0.0679598000, 0.1337390000, 0.3387330000, 0.9732190000", \
                        "0.0331667000, 0.0363595000, 0.0450411000, 0.0681867000, 0.1338720000, 0.3387510000, 0.9732150000", \
                        "0.0420587000, 0.0451066000, 0.0532276000, 0.0748276000, 0.1374770000, 0.3394030000, 0.9732400000", \
                        "0.0648753000, 0.0685636000, 0.0776501000, 0.0988111000, 0.1563660000, 0.3481800000, 0.9746510000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014981700, 0.0044890500, 0.0134508000, 0.0403032000, 0.1207620000, 0.3618460000");
                    values("0.0348158000, 0.0384893000, 0.0488248000, 0.0779388000, 0.1661000000, 0.4430380000, 1.2841600000", \
                        "0.0348163000, 0.0384893000, 0.0488251000, 0.0779384000, 0.1660980000, 0.4430390000, 1.2841700000", \
                        "0.0348180000, 0.0384898000, 0.0488274000, 0.0779443000, 0.1661010000, 0.4430390000, 1.2841700000", \
                        "0.0348265000, 0.0385025000, 0.0488512000, 0.0779916000, 0.1661260000, 0.4430420000, 1.2841700000", \
                        "0.0357491000, 0.0393460000, 0.0495387000, 0.0784493000, 0.1662870000, 0.4430550000, 1.2841700000", \
                        "0.0486572000, 0.0520247000, 0.0613039000, 0.0877126000, 0.1709370000, 0.4437200000, 1.2841800000", \
                        "0.0733351000, 0.0772938000, 0.0873872000, 0.1117840000, 0.1865620000, 0.4489030000, 1.2851700000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
