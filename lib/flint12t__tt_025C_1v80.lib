/* written by tclsh char/char.tcl library tt_025C_1v80 */
library ("flint12t__tt_025C_1v80") {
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
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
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
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 50.0000000000;
    input_threshold_pct_rise : 50.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    cell ("flint12t__inv_1") {
        leakage_power () {
            value : 0.0027077800;
            when : "A";
        }
        leakage_power () {
            value : 0.0002049720;
            when : "!A";
        }
        area : 5.6304000000;
        cell_leakage_power : 0.0014563760;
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
            capacitance : 0.0025709944;
            direction : "input";
            fall_capacitance : 0.0025711444;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0025708444;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("-0.0006573910, -0.0005744561, -0.0004827034, -0.0004142052, -0.0003574612, -0.0002942274, -0.0002159456", \
                        "-0.0008895371, -0.0007777332, -0.0006262185, -0.0004939103, -0.0004127573, -0.0003625875, -0.0002849777", \
                        "-0.0011370614, -0.0010321115, -0.0008481728, -0.0006389626, -0.0004902766, -0.0004088808, -0.0003578250", \
                        "-0.0012926120, -0.0012294621, -0.0010866324, -0.0008545582, -0.0006249752, -0.0004773864, -0.0004029706", \
                        "-0.0012377634, -0.0012309236, -0.0011850739, -0.0010476447, -0.0008119787, -0.0005924378, -0.0004616250", \
                        "-0.0007330498, -0.0008037269, -0.0008998492, -0.0009627350, -0.0009020470, -0.0007164552, -0.0005398713", \
                        "0.0009198456, 0.0007168915, 0.0003733561, -0.0000584540, -0.0004249997, -0.0005796638, -0.0005349440");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("0.0072794099, 0.0073977287, 0.0075678331, 0.0077226158, 0.0078054717, 0.0077813033, 0.0078809983", \
                        "0.0070573099, 0.0071584287, 0.0073372331, 0.0075545158, 0.0077177717, 0.0078053033, 0.0078359983", \
                        "0.0069170399, 0.0069802287, 0.0071079331, 0.0073256158, 0.0075674717, 0.0077233033, 0.0077829983", \
                        "0.0068874998, 0.0069119286, 0.0069762330, 0.0071123158, 0.0073417716, 0.0075853032, 0.0077249982", \
                        "0.0070340597, 0.0070224285, 0.0070156329, 0.0070454156, 0.0071609715, 0.0073813031, 0.0076049981", \
                        "0.0075896895, 0.0075255283, 0.0074223327, 0.0073015154, 0.0072235712, 0.0072653029, 0.0074459979", \
                        "0.0092108989, 0.0090369277, 0.0087524321, 0.0083729148, 0.0079521707, 0.0076063023, 0.0074699973");
                }
            }
            max_capacitance : 0.1400000000;
            max_transition : 1.4975000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("0.0140838000, 0.0167671000, 0.0233809000, 0.0399051000, 0.0818281000, 0.1888130000, 0.4623280000", \
                        "0.0186911000, 0.0214435000, 0.0281285000, 0.0447521000, 0.0867525000, 0.1938310000, 0.4673940000", \
                        "0.0254933000, 0.0299516000, 0.0388970000, 0.0560597000, 0.0981277000, 0.2052750000, 0.4790200000", \
                        "0.0331448000, 0.0402260000, 0.0544202000, 0.0799360000, 0.1245780000, 0.2316910000, 0.5054910000", \
                        "0.0381803000, 0.0494782000, 0.0720763000, 0.1125230000, 0.1795660000, 0.2930080000, 0.5665500000", \
                        "0.0300651000, 0.0480301000, 0.0840465000, 0.1484650000, 0.2545370000, 0.4227660000, 0.7081300000", \
                        "-0.0183396000, 0.0097624500, 0.0665036000, 0.1687850000, 0.3375870000, 0.6032180000, 1.0164000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("0.0257773000, 0.0320491000, 0.0474679000, 0.0856521000, 0.1819610000, 0.4273540000, 1.0544400000", \
                        "0.0310648000, 0.0372276000, 0.0526522000, 0.0910885000, 0.1877200000, 0.4333740000, 1.0606700000", \
                        "0.0448152000, 0.0507461000, 0.0658831000, 0.1042450000, 0.2011500000, 0.4471480000, 1.0748200000", \
                        "0.0696078000, 0.0789890000, 0.0977918000, 0.1359830000, 0.2327330000, 0.4790050000, 1.1070400000", \
                        "0.1101110000, 0.1252380000, 0.1552640000, 0.2086610000, 0.3070660000, 0.5530590000, 1.1813400000", \
                        "0.1776320000, 0.2014590000, 0.2495250000, 0.3351620000, 0.4750990000, 0.7255310000, 1.3532500000", \
                        "0.2986580000, 0.3340210000, 0.4074390000, 0.5429640000, 0.7671770000, 1.1174500000, 1.7518600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("0.0085097200, 0.0117921000, 0.0201982000, 0.0417187000, 0.0967749000, 0.2375860000, 0.5977750000", \
                        "0.0097762100, 0.0124931000, 0.0202498000, 0.0417214000, 0.0967736000, 0.2375930000, 0.5977790000", \
                        "0.0158056000, 0.0187191000, 0.0248340000, 0.0428817000, 0.0967735000, 0.2375930000, 0.5977660000", \
                        "0.0267058000, 0.0310077000, 0.0397823000, 0.0563328000, 0.1004860000, 0.2375950000, 0.5977590000", \
                        "0.0461368000, 0.0528592000, 0.0662225000, 0.0905422000, 0.1331150000, 0.2457970000, 0.5977870000", \
                        "0.0809170000, 0.0915896000, 0.1126430000, 0.1500620000, 0.2130400000, 0.3193840000, 0.6129700000", \
                        "0.1447530000, 0.1615990000, 0.1950410000, 0.2541130000, 0.3512750000, 0.5085060000, 0.7729500000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("0.0212481000, 0.0294199000, 0.0503231000, 0.1037750000, 0.2404740000, 0.5901130000, 1.4843900000", \
                        "0.0212488000, 0.0294212000, 0.0503231000, 0.1037740000, 0.2404740000, 0.5901130000, 1.4844000000", \
                        "0.0243613000, 0.0310756000, 0.0503469000, 0.1037750000, 0.2404750000, 0.5901130000, 1.4844000000", \
                        "0.0383468000, 0.0448025000, 0.0591664000, 0.1053160000, 0.2404730000, 0.5901120000, 1.4844000000", \
                        "0.0631549000, 0.0726755000, 0.0918204000, 0.1293970000, 0.2448560000, 0.5901150000, 1.4844000000", \
                        "0.1041810000, 0.1199600000, 0.1506220000, 0.2042280000, 0.3012640000, 0.5985870000, 1.4844000000", \
                        "0.1711920000, 0.1960970000, 0.2465800000, 0.3346660000, 0.4746170000, 0.7223640000, 1.4975000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("flint12t__buf_2") {
        leakage_power () {
            value : 0.0029910400;
            when : "A";
        }
        leakage_power () {
            value : 0.0054690900;
            when : "!A";
        }
        area : 13.1376000000;
        cell_leakage_power : 0.0042300650;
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
            capacitance : 0.0019490750;
            direction : "input";
            fall_capacitance : 0.0019489722;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0019491778;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014354900, 0.0041212900, 0.0118322000, 0.0339700000, 0.0975274000, 0.2800000000");
                    values("0.0178118981, 0.0179465980, 0.0182724975, 0.0188536963, 0.0193603929, 0.0196119829, 0.0197482544", \
                        "0.0176922979, 0.0178203977, 0.0181445973, 0.0187220961, 0.0192445926, 0.0195137827, 0.0196589542", \
                        "0.0175347973, 0.0176544972, 0.0179671967, 0.0185298955, 0.0190649921, 0.0193354822, 0.0194357536", \
                        "0.0173801960, 0.0174865959, 0.0177620955, 0.0182715943, 0.0188213908, 0.0191481809, 0.0192723524", \
                        "0.0172937931, 0.0173571930, 0.0175456926, 0.0179612914, 0.0185344879, 0.0189739780, 0.0191833495", \
                        "0.0176257864, 0.0176141863, 0.0176741859, 0.0179387846, 0.0184436812, 0.0189705713, 0.0192894427", \
                        "0.0188844709, 0.0187510708, 0.0186105704, 0.0186424692, 0.0189756657, 0.0194978558, 0.0199065273");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014354900, 0.0041212900, 0.0118322000, 0.0339700000, 0.0975274000, 0.2800000000");
                    values("0.0117175990, 0.0118482113, 0.0121565191, 0.0127198700, 0.0133081961, 0.0136342147, 0.0138639751", \
                        "0.0116495988, 0.0117793112, 0.0120849189, 0.0126381699, 0.0132291960, 0.0135672145, 0.0136879749", \
                        "0.0115270985, 0.0116534109, 0.0119365186, 0.0124344696, 0.0130181957, 0.0134022142, 0.0136249746", \
                        "0.0113093978, 0.0114013102, 0.0116159179, 0.0120268689, 0.0125991950, 0.0130882135, 0.0132619740", \
                        "0.0111771962, 0.0112309086, 0.0113735163, 0.0116836673, 0.0121931934, 0.0127522120, 0.0131099724", \
                        "0.0113784926, 0.0113940049, 0.0114581127, 0.0116504636, 0.0120481897, 0.0126002083, 0.0130699687", \
                        "0.0123831841, 0.0123521964, 0.0123219042, 0.0123725551, 0.0126111812, 0.0130721998, 0.0135959602");
                }
            }
            max_capacitance : 0.2800000000;
            max_transition : 1.4825100000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014354900, 0.0041212900, 0.0118322000, 0.0339700000, 0.0975274000, 0.2800000000");
                    values("0.1056710000, 0.1103150000, 0.1207710000, 0.1420690000, 0.1861300000, 0.2918210000, 0.5847700000", \
                        "0.1109560000, 0.1155960000, 0.1260460000, 0.1473530000, 0.1914290000, 0.2971680000, 0.5903110000", \
                        "0.1239840000, 0.1286150000, 0.1390470000, 0.1603320000, 0.2044170000, 0.3101870000, 0.6034800000", \
                        "0.1555830000, 0.1602000000, 0.1705930000, 0.1918330000, 0.2359420000, 0.3417650000, 0.6351690000", \
                        "0.2277590000, 0.2326240000, 0.2433920000, 0.2649430000, 0.3093180000, 0.4152970000, 0.7087740000", \
                        "0.3522800000, 0.3585970000, 0.3724900000, 0.3989720000, 0.4480830000, 0.5565390000, 0.8498120000", \
                        "0.5510670000, 0.5593460000, 0.5777350000, 0.6127770000, 0.6731730000, 0.7887170000, 1.0830800000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014354900, 0.0041212900, 0.0118322000, 0.0339700000, 0.0975274000, 0.2800000000");
                    values("0.0691606000, 0.0739948000, 0.0861173000, 0.1167560000, 0.1997220000, 0.4342880000, 1.1056700000", \
                        "0.0739297000, 0.0787636000, 0.0908820000, 0.1215070000, 0.2044920000, 0.4391150000, 1.1105800000", \
                        "0.0851238000, 0.0899489000, 0.1020270000, 0.1325460000, 0.2155180000, 0.4502590000, 1.1220000000", \
                        "0.1104870000, 0.1153070000, 0.1273210000, 0.1576870000, 0.2406160000, 0.4755800000, 1.1474700000", \
                        "0.1497310000, 0.1552380000, 0.1682330000, 0.1992500000, 0.2821870000, 0.5171400000, 1.1892800000", \
                        "0.1966030000, 0.2037690000, 0.2195160000, 0.2527530000, 0.3357630000, 0.5707920000, 1.2428400000", \
                        "0.2351710000, 0.2449340000, 0.2661660000, 0.3066140000, 0.3917460000, 0.6256970000, 1.2979000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014354900, 0.0041212900, 0.0118322000, 0.0339700000, 0.0975274000, 0.2800000000");
                    values("0.0220022000, 0.0247872000, 0.0314889000, 0.0477890000, 0.0909362000, 0.2185180000, 0.6011560000", \
                        "0.0220022000, 0.0247877000, 0.0314903000, 0.0477888000, 0.0909348000, 0.2185150000, 0.6011550000", \
                        "0.0220038000, 0.0247915000, 0.0315005000, 0.0478028000, 0.0909385000, 0.2185220000, 0.6011540000", \
                        "0.0220203000, 0.0248207000, 0.0315630000, 0.0478815000, 0.0909759000, 0.2185250000, 0.6011360000", \
                        "0.0246678000, 0.0273015000, 0.0335857000, 0.0491226000, 0.0915101000, 0.2186360000, 0.6011420000", \
                        "0.0362388000, 0.0394350000, 0.0465746000, 0.0616566000, 0.1006170000, 0.2223140000, 0.6014010000", \
                        "0.0551735000, 0.0591691000, 0.0682841000, 0.0860667000, 0.1229240000, 0.2343420000, 0.6049640000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014354900, 0.0041212900, 0.0118322000, 0.0339700000, 0.0975274000, 0.2800000000");
                    values("0.0198484000, 0.0244651000, 0.0375608000, 0.0762862000, 0.1914500000, 0.5246870000, 1.4816100000", \
                        "0.0198476000, 0.0244665000, 0.0375621000, 0.0762877000, 0.1914500000, 0.5246880000, 1.4816000000", \
                        "0.0198528000, 0.0244742000, 0.0375788000, 0.0763035000, 0.1914500000, 0.5246890000, 1.4816100000", \
                        "0.0206177000, 0.0250977000, 0.0379657000, 0.0764367000, 0.1914590000, 0.5246890000, 1.4816100000", \
                        "0.0257607000, 0.0299073000, 0.0417857000, 0.0785029000, 0.1919410000, 0.5246900000, 1.4816000000", \
                        "0.0360769000, 0.0403256000, 0.0511348000, 0.0839707000, 0.1936640000, 0.5253890000, 1.4816200000", \
                        "0.0526725000, 0.0582239000, 0.0704133000, 0.0995368000, 0.1989870000, 0.5265450000, 1.4825100000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("flint12t__clkbuf_4") {
        leakage_power () {
            value : 0.0031325900;
            when : "A";
        }
        leakage_power () {
            value : 0.0076950500;
            when : "!A";
        }
        area : 15.0144000000;
        cell_leakage_power : 0.0054138200;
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
            capacitance : 0.0022785778;
            direction : "input";
            fall_capacitance : 0.0022790556;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0022781000;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014981700, 0.0044890500, 0.0134508000, 0.0403032000, 0.1207620000, 0.3618460000");
                    values("0.0261791973, 0.0263144972, 0.0266922967, 0.0275609951, 0.0287127906, 0.0294954769, 0.0298071359", \
                        "0.0260882970, 0.0262191968, 0.0265944963, 0.0274655948, 0.0286314902, 0.0293641766, 0.0297646355", \
                        "0.0259395962, 0.0260681961, 0.0264352956, 0.0272850940, 0.0284363895, 0.0292085758, 0.0295285348", \
                        "0.0257579945, 0.0258761943, 0.0262083938, 0.0269587923, 0.0280665877, 0.0289224740, 0.0293122330", \
                        "0.0255817904, 0.0256554902, 0.0258816897, 0.0264579882, 0.0274745836, 0.0285008699, 0.0290881289", \
                        "0.0258923809, 0.0258983807, 0.0259805802, 0.0263153787, 0.0271143741, 0.0282061605, 0.0290245194", \
                        "0.0273702591, 0.0272603590, 0.0271084585, 0.0271197569, 0.0275659524, 0.0285176387, 0.0294922977");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014981700, 0.0044890500, 0.0134508000, 0.0403032000, 0.1207620000, 0.3618460000");
                    values("0.0204300989, 0.0205390281, 0.0208345766, 0.0214906060, 0.0223956282, 0.0230321106, 0.0234589339", \
                        "0.0203331988, 0.0204423279, 0.0207338765, 0.0213860059, 0.0222966280, 0.0229021105, 0.0232589338", \
                        "0.0201628985, 0.0202700276, 0.0205574762, 0.0211720056, 0.0220576277, 0.0227241101, 0.0230089334", \
                        "0.0198971977, 0.0199847269, 0.0202163755, 0.0207253048, 0.0215306270, 0.0222981094, 0.0227489327", \
                        "0.0197245961, 0.0197703252, 0.0199103738, 0.0202713032, 0.0209536253, 0.0217841077, 0.0223389311", \
                        "0.0199865922, 0.0199866214, 0.0200230700, 0.0202087993, 0.0207006215, 0.0214821039, 0.0221989272", \
                        "0.0212701834, 0.0211961125, 0.0210872611, 0.0210468905, 0.0212686126, 0.0218700950, 0.0226289183");
                }
            }
            max_capacitance : 0.3618460000;
            max_transition : 0.9526340000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014981700, 0.0044890500, 0.0134508000, 0.0403032000, 0.1207620000, 0.3618460000");
                    values("0.1096920000, 0.1130590000, 0.1215060000, 0.1405680000, 0.1827600000, 0.2891970000, 0.5982610000", \
                        "0.1153900000, 0.1187540000, 0.1272030000, 0.1462680000, 0.1884760000, 0.2949650000, 0.6042050000", \
                        "0.1288620000, 0.1322220000, 0.1406630000, 0.1597100000, 0.2019190000, 0.3084420000, 0.6178680000", \
                        "0.1607420000, 0.1640950000, 0.1725090000, 0.1914920000, 0.2336770000, 0.3402680000, 0.6498240000", \
                        "0.2337230000, 0.2372110000, 0.2458250000, 0.2649670000, 0.3072890000, 0.4140360000, 0.7237280000", \
                        "0.3619570000, 0.3664980000, 0.3776400000, 0.4010690000, 0.4476220000, 0.5564030000, 0.8658780000", \
                        "0.5667110000, 0.5727500000, 0.5876430000, 0.6189140000, 0.6764500000, 0.7917120000, 1.1017700000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014981700, 0.0044890500, 0.0134508000, 0.0403032000, 0.1207620000, 0.3618460000");
                    values("0.0868810000, 0.0901887000, 0.0987093000, 0.1192940000, 0.1712120000, 0.3186990000, 0.7577790000", \
                        "0.0915546000, 0.0948620000, 0.1033820000, 0.1239640000, 0.1758930000, 0.3234250000, 0.7626220000", \
                        "0.1025470000, 0.1058530000, 0.1143680000, 0.1349210000, 0.1868250000, 0.3344040000, 0.7737840000", \
                        "0.1285630000, 0.1318510000, 0.1403200000, 0.1607800000, 0.2126180000, 0.3602970000, 0.7998520000", \
                        "0.1770120000, 0.1808250000, 0.1902660000, 0.2118520000, 0.2642200000, 0.4118410000, 0.8515220000", \
                        "0.2390860000, 0.2441390000, 0.2563570000, 0.2819720000, 0.3370290000, 0.4849300000, 0.9244190000", \
                        "0.3026050000, 0.3093850000, 0.3259230000, 0.3599090000, 0.4233680000, 0.5724030000, 1.0114100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014981700, 0.0044890500, 0.0134508000, 0.0403032000, 0.1207620000, 0.3618460000");
                    values("0.0232139000, 0.0253512000, 0.0309950000, 0.0457843000, 0.0876104000, 0.2180060000, 0.6245700000", \
                        "0.0232150000, 0.0253522000, 0.0309959000, 0.0457851000, 0.0876109000, 0.2180030000, 0.6245750000", \
                        "0.0232167000, 0.0253539000, 0.0310003000, 0.0457983000, 0.0876172000, 0.2180070000, 0.6245560000", \
                        "0.0232285000, 0.0253719000, 0.0310400000, 0.0458680000, 0.0876647000, 0.2180100000, 0.6245730000", \
                        "0.0253693000, 0.0273949000, 0.0327419000, 0.0469805000, 0.0881726000, 0.2181100000, 0.6245660000", \
                        "0.0368747000, 0.0393171000, 0.0453099000, 0.0590083000, 0.0966648000, 0.2212190000, 0.6247010000", \
                        "0.0559629000, 0.0591056000, 0.0669382000, 0.0832348000, 0.1186760000, 0.2321100000, 0.6275650000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014981700, 0.0044890500, 0.0134508000, 0.0403032000, 0.1207620000, 0.3618460000");
                    values("0.0221935000, 0.0247527000, 0.0320875000, 0.0534167000, 0.1196070000, 0.3264770000, 0.9512800000", \
                        "0.0221921000, 0.0247521000, 0.0320889000, 0.0534190000, 0.1196050000, 0.3264740000, 0.9512790000", \
                        "0.0221964000, 0.0247575000, 0.0320945000, 0.0534307000, 0.1196110000, 0.3264770000, 0.9512780000", \
                        "0.0223392000, 0.0248970000, 0.0322370000, 0.0535484000, 0.1196520000, 0.3264800000, 0.9512820000", \
                        "0.0281127000, 0.0304467000, 0.0370828000, 0.0568903000, 0.1208630000, 0.3265470000, 0.9512880000", \
                        "0.0400015000, 0.0426743000, 0.0494557000, 0.0673479000, 0.1263150000, 0.3279100000, 0.9514380000", \
                        "0.0586640000, 0.0622568000, 0.0710099000, 0.0899048000, 0.1413120000, 0.3317430000, 0.9526340000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
