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
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("-0.0006573910, -0.0005744561, -0.0004827034, -0.0004142052, -0.0003574612, -0.0002942274, -0.0002159456", \
                        "-0.0008059640, -0.0007033052, -0.0005701755, -0.0004626783, -0.0004033753, -0.0003932954, -0.0002865616", \
                        "-0.0009814162, -0.0008629633, -0.0006954216, -0.0005325224, -0.0004335434, -0.0003768066, -0.0003345117", \
                        "-0.0011370614, -0.0010321115, -0.0008481728, -0.0006389626, -0.0004902766, -0.0004088808, -0.0003578250", \
                        "-0.0012587817, -0.0011778318, -0.0010131722, -0.0007776379, -0.0005725660, -0.0004511671, -0.0003872233", \
                        "-0.0013037823, -0.0012578225, -0.0011443528, -0.0009304156, -0.0006841306, -0.0005117427, -0.0004195979", \
                        "-0.0012377634, -0.0012309236, -0.0011850739, -0.0010476447, -0.0008119787, -0.0005924378, -0.0004616250", \
                        "-0.0009807363, -0.0010207755, -0.0010616858, -0.0010457266, -0.0009026606, -0.0006824317, -0.0005134109", \
                        "-0.0003653046, -0.0004729568, -0.0006359801, -0.0007955729, -0.0008431479, -0.0007264820, -0.0005595652", \
                        "0.0001664379, 0.0000147316, -0.0002301326, -0.0005103674, -0.0006972134, -0.0006913415, -0.0005636097", \
                        "0.0009198456, 0.0007168915, 0.0003733561, -0.0000584540, -0.0004249997, -0.0005796638, -0.0005349440");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("0.0072794099, 0.0073977287, 0.0075678331, 0.0077226158, 0.0078054717, 0.0077813033, 0.0078809983", \
                        "0.0071242899, 0.0072360287, 0.0074192331, 0.0076177158, 0.0077655717, 0.0078143033, 0.0078059983", \
                        "0.0069999599, 0.0070901287, 0.0072551331, 0.0074828158, 0.0076757717, 0.0077863033, 0.0077549983", \
                        "0.0069170399, 0.0069802287, 0.0071079331, 0.0073256158, 0.0075674717, 0.0077233033, 0.0077829983", \
                        "0.0068830699, 0.0069194287, 0.0070058330, 0.0071740158, 0.0074211716, 0.0076393032, 0.0077579982", \
                        "0.0069105698, 0.0069239286, 0.0069650330, 0.0070681157, 0.0072701716, 0.0075223032, 0.0076999982", \
                        "0.0070340597, 0.0070224285, 0.0070156329, 0.0070454156, 0.0071609715, 0.0073813031, 0.0076049981", \
                        "0.0073323196, 0.0072890284, 0.0072236328, 0.0071601155, 0.0071576714, 0.0072793030, 0.0074949980", \
                        "0.0079587093, 0.0078665281, 0.0077178325, 0.0075274153, 0.0073571711, 0.0073003027, 0.0074099977", \
                        "0.0084798992, 0.0083521279, 0.0081445323, 0.0078703151, 0.0075870709, 0.0074033025, 0.0074109975", \
                        "0.0092108989, 0.0090369277, 0.0087524321, 0.0083729148, 0.0079521707, 0.0076063023, 0.0074699973");
                }
            }
            max_capacitance : 0.1400000000;
            max_transition : 1.4975000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_11_7") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("0.0140838000, 0.0167671000, 0.0233809000, 0.0399051000, 0.0818281000, 0.1888130000, 0.4623280000", \
                        "0.0167025000, 0.0194077000, 0.0260774000, 0.0426677000, 0.0846400000, 0.1916930000, 0.4652880000", \
                        "0.0207912000, 0.0240650000, 0.0308670000, 0.0475159000, 0.0895448000, 0.1966490000, 0.4703050000", \
                        "0.0254933000, 0.0299516000, 0.0388970000, 0.0560597000, 0.0981277000, 0.2052750000, 0.4790200000", \
                        "0.0306230000, 0.0366905000, 0.0488568000, 0.0707768000, 0.1131880000, 0.2203420000, 0.4941380000", \
                        "0.0354306000, 0.0436999000, 0.0602643000, 0.0899960000, 0.1397110000, 0.2467160000, 0.5204900000", \
                        "0.0381803000, 0.0494782000, 0.0720763000, 0.1125230000, 0.1795660000, 0.2930080000, 0.5665500000", \
                        "0.0354010000, 0.0508120000, 0.0816632000, 0.1368130000, 0.2277590000, 0.3726310000, 0.6472220000", \
                        "0.0205399000, 0.0414502000, 0.0834297000, 0.1586540000, 0.2824630000, 0.4781170000, 0.7889090000", \
                        "0.0051615400, 0.0294241000, 0.0782834000, 0.1660530000, 0.3106240000, 0.5384720000, 0.8946410000", \
                        "-0.0183396000, 0.0097624500, 0.0665036000, 0.1687850000, 0.3375870000, 0.6032180000, 1.0164000000");
                }
                cell_rise ("del_1_11_7") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("0.0257773000, 0.0320491000, 0.0474679000, 0.0856521000, 0.1819610000, 0.4273540000, 1.0544400000", \
                        "0.0286796000, 0.0348975000, 0.0503552000, 0.0887279000, 0.1852440000, 0.4308030000, 1.0579700000", \
                        "0.0343452000, 0.0404404000, 0.0557974000, 0.0942590000, 0.1910020000, 0.4367640000, 1.0641900000", \
                        "0.0448152000, 0.0507461000, 0.0658831000, 0.1042450000, 0.2011500000, 0.4471480000, 1.0748200000", \
                        "0.0599532000, 0.0679950000, 0.0841623000, 0.1222250000, 0.2190960000, 0.4653090000, 1.0932200000", \
                        "0.0809757000, 0.0919635000, 0.1138610000, 0.1543240000, 0.2508770000, 0.4971480000, 1.1253000000", \
                        "0.1101110000, 0.1252380000, 0.1552640000, 0.2086610000, 0.3070660000, 0.5530590000, 1.1813400000", \
                        "0.1509560000, 0.1715630000, 0.2127820000, 0.2858710000, 0.4059730000, 0.6513080000, 1.2793700000", \
                        "0.2099950000, 0.2373480000, 0.2930750000, 0.3932690000, 0.5568500000, 0.8238860000, 1.4510400000", \
                        "0.2496400000, 0.2808360000, 0.3450100000, 0.4618340000, 0.6533650000, 0.9541450000, 1.5804900000", \
                        "0.2986580000, 0.3340210000, 0.4074390000, 0.5429640000, 0.7671770000, 1.1174500000, 1.7518600000");
                }
                fall_transition ("del_1_11_7") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("0.0085097200, 0.0117921000, 0.0201982000, 0.0417187000, 0.0967749000, 0.2375860000, 0.5977750000", \
                        "0.0088752500, 0.0118761000, 0.0201991000, 0.0417213000, 0.0967731000, 0.2375950000, 0.5977620000", \
                        "0.0113885000, 0.0137533000, 0.0208739000, 0.0417214000, 0.0967747000, 0.2375910000, 0.5977660000", \
                        "0.0158056000, 0.0187191000, 0.0248340000, 0.0428817000, 0.0967735000, 0.2375930000, 0.5977660000", \
                        "0.0223399000, 0.0260877000, 0.0338161000, 0.0494132000, 0.0976072000, 0.2375940000, 0.5977800000", \
                        "0.0319930000, 0.0369630000, 0.0469975000, 0.0657234000, 0.1063910000, 0.2375900000, 0.5977750000", \
                        "0.0461368000, 0.0528592000, 0.0662225000, 0.0905422000, 0.1331150000, 0.2457970000, 0.5977870000", \
                        "0.0669769000, 0.0761148000, 0.0941787000, 0.1264560000, 0.1814410000, 0.2821940000, 0.6003250000", \
                        "0.0979842000, 0.1104200000, 0.1349750000, 0.1784720000, 0.2509750000, 0.3713390000, 0.6408280000", \
                        "0.1189220000, 0.1334300000, 0.1620820000, 0.2127420000, 0.2965270000, 0.4337520000, 0.6910030000", \
                        "0.1447530000, 0.1615990000, 0.1950410000, 0.2541130000, 0.3512750000, 0.5085060000, 0.7729500000");
                }
                related_pin : "A";
                rise_transition ("del_1_11_7") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("0.0212481000, 0.0294199000, 0.0503231000, 0.1037750000, 0.2404740000, 0.5901130000, 1.4843900000", \
                        "0.0212467000, 0.0294202000, 0.0503225000, 0.1037740000, 0.2404750000, 0.5901120000, 1.4843900000", \
                        "0.0212730000, 0.0294215000, 0.0503223000, 0.1037740000, 0.2404750000, 0.5901130000, 1.4844000000", \
                        "0.0243613000, 0.0310756000, 0.0503469000, 0.1037750000, 0.2404750000, 0.5901130000, 1.4844000000", \
                        "0.0328687000, 0.0381345000, 0.0542794000, 0.1037890000, 0.2404730000, 0.5901130000, 1.4844000000", \
                        "0.0451067000, 0.0523179000, 0.0671229000, 0.1092630000, 0.2404760000, 0.5901140000, 1.4843900000", \
                        "0.0631549000, 0.0726755000, 0.0918204000, 0.1293970000, 0.2448560000, 0.5901150000, 1.4844000000", \
                        "0.0883285000, 0.1016230000, 0.1275280000, 0.1739780000, 0.2719870000, 0.5907720000, 1.4843900000", \
                        "0.1227450000, 0.1413670000, 0.1777740000, 0.2405410000, 0.3461980000, 0.6188330000, 1.4844100000", \
                        "0.1447620000, 0.1664300000, 0.2095220000, 0.2837320000, 0.4043580000, 0.6574440000, 1.4846300000", \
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
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0014354900, 0.0041212900, 0.0118322000, 0.0339700000, 0.0975274000, 0.2800000000");
                    values("0.0178118981, 0.0179465980, 0.0182724975, 0.0188536963, 0.0193603929, 0.0196119829, 0.0197482544", \
                        "0.0177398980, 0.0178652978, 0.0181937974, 0.0187713962, 0.0192913927, 0.0195639828, 0.0196074543", \
                        "0.0176420977, 0.0177684976, 0.0180895972, 0.0186672960, 0.0191902925, 0.0194614826, 0.0195212541", \
                        "0.0175347973, 0.0176544972, 0.0179671967, 0.0185298955, 0.0190649921, 0.0193354822, 0.0194357536", \
                        "0.0174297966, 0.0175437964, 0.0178379960, 0.0183702948, 0.0189097914, 0.0192079814, 0.0193274529", \
                        "0.0173280953, 0.0174224952, 0.0176768948, 0.0181611936, 0.0187216901, 0.0190839802, 0.0192365517", \
                        "0.0172937931, 0.0173571930, 0.0175456926, 0.0179612914, 0.0185344879, 0.0189739780, 0.0191833495", \
                        "0.0174458893, 0.0174633892, 0.0175736887, 0.0178947875, 0.0184354841, 0.0189374741, 0.0192205456", \
                        "0.0179015826, 0.0178575825, 0.0178605820, 0.0180575808, 0.0185210774, 0.0190585674, 0.0194078389", \
                        "0.0183072776, 0.0182251774, 0.0181596770, 0.0182825758, 0.0186873724, 0.0192217624, 0.0196049339", \
                        "0.0188844709, 0.0187510708, 0.0186105704, 0.0186424692, 0.0189756657, 0.0194978558, 0.0199065273");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0014354900, 0.0041212900, 0.0118322000, 0.0339700000, 0.0975274000, 0.2800000000");
                    values("0.0117175990, 0.0118482113, 0.0121565191, 0.0127198700, 0.0133081961, 0.0136342147, 0.0138639751", \
                        "0.0116767989, 0.0118068112, 0.0121138190, 0.0126733699, 0.0132631960, 0.0135752146, 0.0137539750", \
                        "0.0116161988, 0.0117456111, 0.0120484188, 0.0125914698, 0.0131781959, 0.0135262145, 0.0136279749", \
                        "0.0115270985, 0.0116534109, 0.0119365186, 0.0124344696, 0.0130181957, 0.0134022142, 0.0136249746", \
                        "0.0113847981, 0.0114892105, 0.0117278182, 0.0121659692, 0.0127501953, 0.0132062138, 0.0134419742", \
                        "0.0112446974, 0.0113239098, 0.0115144175, 0.0118943685, 0.0124521946, 0.0129712132, 0.0132229736", \
                        "0.0111771962, 0.0112309086, 0.0113735163, 0.0116836673, 0.0121931934, 0.0127522120, 0.0131099724", \
                        "0.0112540941, 0.0112830065, 0.0113737142, 0.0116075652, 0.0120471913, 0.0126112099, 0.0130489703", \
                        "0.0115860905, 0.0115880028, 0.0116236106, 0.0117722615, 0.0121221876, 0.0126542062, 0.0131509666", \
                        "0.0119079877, 0.0118935001, 0.0118989078, 0.0119999588, 0.0122971849, 0.0127992034, 0.0133139639", \
                        "0.0123831841, 0.0123521964, 0.0123219042, 0.0123725551, 0.0126111812, 0.0130721998, 0.0135959602");
                }
            }
            max_capacitance : 0.2800000000;
            max_transition : 1.4825100000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_11_7") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0014354900, 0.0041212900, 0.0118322000, 0.0339700000, 0.0975274000, 0.2800000000");
                    values("0.1056710000, 0.1103150000, 0.1207710000, 0.1420690000, 0.1861300000, 0.2918210000, 0.5847700000", \
                        "0.1086460000, 0.1132870000, 0.1237420000, 0.1450470000, 0.1891200000, 0.2948480000, 0.5878150000", \
                        "0.1140790000, 0.1187160000, 0.1291620000, 0.1504650000, 0.1945440000, 0.3002960000, 0.5934870000", \
                        "0.1239840000, 0.1286150000, 0.1390470000, 0.1603320000, 0.2044170000, 0.3101870000, 0.6034800000", \
                        "0.1418840000, 0.1465080000, 0.1569190000, 0.1781750000, 0.2222700000, 0.3280690000, 0.6214320000", \
                        "0.1738180000, 0.1784240000, 0.1887980000, 0.2100250000, 0.2541570000, 0.3600160000, 0.6534690000", \
                        "0.2277590000, 0.2326240000, 0.2433920000, 0.2649430000, 0.3093180000, 0.4152970000, 0.7087740000", \
                        "0.3041540000, 0.3099240000, 0.3226040000, 0.3470060000, 0.3939850000, 0.5009560000, 0.7943040000", \
                        "0.4084600000, 0.4153900000, 0.4306430000, 0.4596120000, 0.5116020000, 0.6216560000, 0.9153440000", \
                        "0.4741080000, 0.4816810000, 0.4984560000, 0.5302850000, 0.5860260000, 0.6983580000, 0.9925850000", \
                        "0.5510670000, 0.5593460000, 0.5777350000, 0.6127770000, 0.6731730000, 0.7887170000, 1.0830800000");
                }
                cell_rise ("del_1_11_7") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0014354900, 0.0041212900, 0.0118322000, 0.0339700000, 0.0975274000, 0.2800000000");
                    values("0.0691606000, 0.0739948000, 0.0861173000, 0.1167560000, 0.1997220000, 0.4342880000, 1.1056700000", \
                        "0.0718756000, 0.0767096000, 0.0888305000, 0.1194650000, 0.2024460000, 0.4370500000, 1.1085400000", \
                        "0.0766590000, 0.0814923000, 0.0936054000, 0.1242100000, 0.2071960000, 0.4418450000, 1.1134100000", \
                        "0.0851238000, 0.0899489000, 0.1020270000, 0.1325460000, 0.2155180000, 0.4502590000, 1.1220000000", \
                        "0.0999838000, 0.1047740000, 0.1167750000, 0.1471800000, 0.2301380000, 0.4650280000, 1.1368100000", \
                        "0.1223580000, 0.1273480000, 0.1396130000, 0.1700420000, 0.2529040000, 0.4879160000, 1.1599300000", \
                        "0.1497310000, 0.1552380000, 0.1682330000, 0.1992500000, 0.2821870000, 0.5171400000, 1.1892800000", \
                        "0.1807370000, 0.1872300000, 0.2017540000, 0.2339140000, 0.3168570000, 0.5518660000, 1.2240100000", \
                        "0.2117720000, 0.2197110000, 0.2370000000, 0.2718700000, 0.3551420000, 0.5898830000, 1.2620400000", \
                        "0.2251420000, 0.2339500000, 0.2530690000, 0.2903100000, 0.3741920000, 0.6085690000, 1.2807800000", \
                        "0.2351710000, 0.2449340000, 0.2661660000, 0.3066140000, 0.3917460000, 0.6256970000, 1.2979000000");
                }
                fall_transition ("del_1_11_7") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0014354900, 0.0041212900, 0.0118322000, 0.0339700000, 0.0975274000, 0.2800000000");
                    values("0.0220022000, 0.0247872000, 0.0314889000, 0.0477890000, 0.0909362000, 0.2185180000, 0.6011560000", \
                        "0.0220029000, 0.0247870000, 0.0314886000, 0.0477874000, 0.0909330000, 0.2185180000, 0.6011470000", \
                        "0.0220024000, 0.0247885000, 0.0314926000, 0.0477909000, 0.0909365000, 0.2185120000, 0.6011540000", \
                        "0.0220038000, 0.0247915000, 0.0315005000, 0.0478028000, 0.0909385000, 0.2185220000, 0.6011540000", \
                        "0.0220083000, 0.0248013000, 0.0315270000, 0.0478445000, 0.0909596000, 0.2185220000, 0.6011580000", \
                        "0.0220618000, 0.0248706000, 0.0316306000, 0.0479465000, 0.0910006000, 0.2185250000, 0.6011420000", \
                        "0.0246678000, 0.0273015000, 0.0335857000, 0.0491226000, 0.0915101000, 0.2186360000, 0.6011420000", \
                        "0.0316642000, 0.0346470000, 0.0413288000, 0.0563079000, 0.0963828000, 0.2201450000, 0.6011930000", \
                        "0.0416289000, 0.0450945000, 0.0527766000, 0.0683752000, 0.1062230000, 0.2253820000, 0.6022160000", \
                        "0.0479209000, 0.0516463000, 0.0600119000, 0.0764833000, 0.1135660000, 0.2290810000, 0.6033720000", \
                        "0.0551735000, 0.0591691000, 0.0682841000, 0.0860667000, 0.1229240000, 0.2343420000, 0.6049640000");
                }
                related_pin : "A";
                rise_transition ("del_1_11_7") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0014354900, 0.0041212900, 0.0118322000, 0.0339700000, 0.0975274000, 0.2800000000");
                    values("0.0198484000, 0.0244651000, 0.0375608000, 0.0762862000, 0.1914500000, 0.5246870000, 1.4816100000", \
                        "0.0198476000, 0.0244657000, 0.0375612000, 0.0762874000, 0.1914490000, 0.5246890000, 1.4816100000", \
                        "0.0198477000, 0.0244662000, 0.0375633000, 0.0762912000, 0.1914500000, 0.5246890000, 1.4816000000", \
                        "0.0198528000, 0.0244742000, 0.0375788000, 0.0763035000, 0.1914500000, 0.5246890000, 1.4816100000", \
                        "0.0199810000, 0.0245969000, 0.0376769000, 0.0763460000, 0.1914550000, 0.5246880000, 1.4816100000", \
                        "0.0219114000, 0.0263125000, 0.0388671000, 0.0767709000, 0.1914800000, 0.5246860000, 1.4816100000", \
                        "0.0257607000, 0.0299073000, 0.0417857000, 0.0785029000, 0.1919410000, 0.5246900000, 1.4816000000", \
                        "0.0320042000, 0.0360556000, 0.0471032000, 0.0814529000, 0.1930180000, 0.5250650000, 1.4816200000", \
                        "0.0408285000, 0.0454173000, 0.0563230000, 0.0875799000, 0.1947140000, 0.5257660000, 1.4818400000", \
                        "0.0463206000, 0.0513541000, 0.0627586000, 0.0926397000, 0.1963650000, 0.5261510000, 1.4821500000", \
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
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0014981700, 0.0044890500, 0.0134508000, 0.0403032000, 0.1207620000, 0.3618460000");
                    values("0.0261791973, 0.0263144972, 0.0266922967, 0.0275609951, 0.0287127906, 0.0294954769, 0.0298071359", \
                        "0.0261253972, 0.0262583970, 0.0266363965, 0.0275112950, 0.0286682904, 0.0293939767, 0.0296655357", \
                        "0.0260448968, 0.0261753967, 0.0265460961, 0.0274157946, 0.0285752901, 0.0293237764, 0.0295954354", \
                        "0.0259395962, 0.0260681961, 0.0264352956, 0.0272850940, 0.0284363895, 0.0292085758, 0.0295285348", \
                        "0.0258202952, 0.0259464951, 0.0262923945, 0.0270949930, 0.0282177885, 0.0290426748, 0.0293933338", \
                        "0.0256764935, 0.0257855933, 0.0260919928, 0.0267943913, 0.0278742867, 0.0287933730, 0.0292366320", \
                        "0.0255817904, 0.0256554902, 0.0258816897, 0.0264579882, 0.0274745836, 0.0285008699, 0.0290881289", \
                        "0.0257077850, 0.0257393848, 0.0258736843, 0.0262912828, 0.0271784782, 0.0282692645, 0.0290139235", \
                        "0.0262062756, 0.0261770754, 0.0261956749, 0.0264365734, 0.0271361688, 0.0282045551, 0.0290858141", \
                        "0.0266757685, 0.0266175683, 0.0265567678, 0.0266874663, 0.0272726617, 0.0282935480, 0.0292313070", \
                        "0.0273702591, 0.0272603590, 0.0271084585, 0.0271197569, 0.0275659524, 0.0285176387, 0.0294922977");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0014981700, 0.0044890500, 0.0134508000, 0.0403032000, 0.1207620000, 0.3618460000");
                    values("0.0204300989, 0.0205390281, 0.0208345766, 0.0214906060, 0.0223956282, 0.0230321106, 0.0234589339", \
                        "0.0203721988, 0.0204807280, 0.0207737766, 0.0214289059, 0.0223436281, 0.0229781105, 0.0233189338", \
                        "0.0202853987, 0.0203937278, 0.0206856764, 0.0213326058, 0.0222386280, 0.0228841104, 0.0231389337", \
                        "0.0201628985, 0.0202700276, 0.0205574762, 0.0211720056, 0.0220576277, 0.0227241101, 0.0230089334", \
                        "0.0199977981, 0.0200973272, 0.0203572758, 0.0209093052, 0.0217386273, 0.0224651097, 0.0229089330", \
                        "0.0198114973, 0.0198848265, 0.0200868751, 0.0205488044, 0.0213206266, 0.0221151090, 0.0225389323", \
                        "0.0197245961, 0.0197703252, 0.0199103738, 0.0202713032, 0.0209536253, 0.0217841077, 0.0223389311", \
                        "0.0198261939, 0.0198427230, 0.0199158716, 0.0201641010, 0.0207276231, 0.0215401056, 0.0222089289", \
                        "0.0202538900, 0.0202325192, 0.0202291678, 0.0203474972, 0.0207586193, 0.0214981017, 0.0222389250", \
                        "0.0206642872, 0.0206189163, 0.0205674649, 0.0206121943, 0.0209336164, 0.0216120988, 0.0223689221", \
                        "0.0212701834, 0.0211961125, 0.0210872611, 0.0210468905, 0.0212686126, 0.0218700950, 0.0226289183");
                }
            }
            max_capacitance : 0.3618460000;
            max_transition : 0.9526340000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_11_7") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0014981700, 0.0044890500, 0.0134508000, 0.0403032000, 0.1207620000, 0.3618460000");
                    values("0.1096920000, 0.1130590000, 0.1215060000, 0.1405680000, 0.1827600000, 0.2891970000, 0.5982610000", \
                        "0.1129300000, 0.1162950000, 0.1247430000, 0.1438090000, 0.1860130000, 0.2924870000, 0.6015920000", \
                        "0.1186690000, 0.1220310000, 0.1304780000, 0.1495410000, 0.1917510000, 0.2982510000, 0.6075660000", \
                        "0.1288620000, 0.1322220000, 0.1406630000, 0.1597100000, 0.2019190000, 0.3084420000, 0.6178680000", \
                        "0.1469700000, 0.1503280000, 0.1587560000, 0.1777660000, 0.2199600000, 0.3265210000, 0.6360260000", \
                        "0.1790410000, 0.1823870000, 0.1907820000, 0.2097340000, 0.2519160000, 0.3585510000, 0.6681790000", \
                        "0.2337230000, 0.2372110000, 0.2458250000, 0.2649670000, 0.3072890000, 0.4140360000, 0.7237280000", \
                        "0.3123210000, 0.3164580000, 0.3266090000, 0.3481940000, 0.3927760000, 0.5003080000, 0.8099070000", \
                        "0.4199230000, 0.4249270000, 0.4371930000, 0.4628840000, 0.5121510000, 0.6223080000, 0.9320450000", \
                        "0.4876050000, 0.4931050000, 0.5066310000, 0.5349440000, 0.5878500000, 0.7000660000, 1.0101400000", \
                        "0.5667110000, 0.5727500000, 0.5876430000, 0.6189140000, 0.6764500000, 0.7917120000, 1.1017700000");
                }
                cell_rise ("del_1_11_7") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0014981700, 0.0044890500, 0.0134508000, 0.0403032000, 0.1207620000, 0.3618460000");
                    values("0.0868810000, 0.0901887000, 0.0987093000, 0.1192940000, 0.1712120000, 0.3186990000, 0.7577790000", \
                        "0.0895407000, 0.0928482000, 0.1013690000, 0.1219530000, 0.1738800000, 0.3213980000, 0.7606080000", \
                        "0.0942319000, 0.0975391000, 0.1060580000, 0.1266360000, 0.1785640000, 0.3261070000, 0.7653920000", \
                        "0.1025470000, 0.1058530000, 0.1143680000, 0.1349210000, 0.1868250000, 0.3344040000, 0.7737840000", \
                        "0.1173500000, 0.1206480000, 0.1291360000, 0.1496270000, 0.2014850000, 0.3491270000, 0.7886600000", \
                        "0.1427970000, 0.1461290000, 0.1546550000, 0.1751540000, 0.2269850000, 0.3746870000, 0.8142700000", \
                        "0.1770120000, 0.1808250000, 0.1902660000, 0.2118520000, 0.2642200000, 0.4118410000, 0.8515220000", \
                        "0.2173190000, 0.2218960000, 0.2329970000, 0.2568310000, 0.3106470000, 0.4584950000, 0.8980080000", \
                        "0.2612120000, 0.2668010000, 0.2803030000, 0.3082170000, 0.3651110000, 0.5131080000, 0.9525930000", \
                        "0.2828170000, 0.2889770000, 0.3039220000, 0.3346370000, 0.3942440000, 0.5425540000, 0.9819770000", \
                        "0.3026050000, 0.3093850000, 0.3259230000, 0.3599090000, 0.4233680000, 0.5724030000, 1.0114100000");
                }
                fall_transition ("del_1_11_7") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0014981700, 0.0044890500, 0.0134508000, 0.0403032000, 0.1207620000, 0.3618460000");
                    values("0.0232139000, 0.0253512000, 0.0309950000, 0.0457843000, 0.0876104000, 0.2180060000, 0.6245700000", \
                        "0.0232145000, 0.0253516000, 0.0309946000, 0.0457847000, 0.0876113000, 0.2180080000, 0.6245620000", \
                        "0.0232157000, 0.0253518000, 0.0309970000, 0.0457888000, 0.0876121000, 0.2180000000, 0.6245590000", \
                        "0.0232167000, 0.0253539000, 0.0310003000, 0.0457983000, 0.0876172000, 0.2180070000, 0.6245560000", \
                        "0.0232192000, 0.0253585000, 0.0310130000, 0.0458348000, 0.0876423000, 0.2180080000, 0.6245750000", \
                        "0.0232632000, 0.0254119000, 0.0310943000, 0.0459349000, 0.0877032000, 0.2180180000, 0.6245670000", \
                        "0.0253693000, 0.0273949000, 0.0327419000, 0.0469805000, 0.0881726000, 0.2181100000, 0.6245660000", \
                        "0.0323284000, 0.0345697000, 0.0401964000, 0.0538032000, 0.0926526000, 0.2193570000, 0.6245920000", \
                        "0.0422735000, 0.0449212000, 0.0514246000, 0.0656250000, 0.1020740000, 0.2239070000, 0.6253570000", \
                        "0.0485671000, 0.0514860000, 0.0585970000, 0.0736737000, 0.1092560000, 0.2272520000, 0.6262630000", \
                        "0.0559629000, 0.0591056000, 0.0669382000, 0.0832348000, 0.1186760000, 0.2321100000, 0.6275650000");
                }
                related_pin : "A";
                rise_transition ("del_1_11_7") {
                    index_1("0.0100000000, 0.0174497000, 0.0304492000, 0.0531329000, 0.0927154000, 0.1617850000, 0.2823110000, 0.4926240000, 0.8596140000, 1.1355300000, 1.5000000000");
                    index_2("0.0005000000, 0.0014981700, 0.0044890500, 0.0134508000, 0.0403032000, 0.1207620000, 0.3618460000");
                    values("0.0221935000, 0.0247527000, 0.0320875000, 0.0534167000, 0.1196070000, 0.3264770000, 0.9512800000", \
                        "0.0221930000, 0.0247522000, 0.0320871000, 0.0534162000, 0.1196060000, 0.3264750000, 0.9512760000", \
                        "0.0221949000, 0.0247521000, 0.0320892000, 0.0534209000, 0.1196060000, 0.3264770000, 0.9512830000", \
                        "0.0221964000, 0.0247575000, 0.0320945000, 0.0534307000, 0.1196110000, 0.3264770000, 0.9512780000", \
                        "0.0222130000, 0.0247791000, 0.0321310000, 0.0534751000, 0.1196320000, 0.3264790000, 0.9512840000", \
                        "0.0232704000, 0.0257168000, 0.0328110000, 0.0538487000, 0.1197350000, 0.3264850000, 0.9512780000", \
                        "0.0281127000, 0.0304467000, 0.0370828000, 0.0568903000, 0.1208630000, 0.3265470000, 0.9512880000", \
                        "0.0353665000, 0.0378599000, 0.0443820000, 0.0628199000, 0.1239070000, 0.3272570000, 0.9512820000", \
                        "0.0453229000, 0.0482407000, 0.0555109000, 0.0732034000, 0.1297130000, 0.3287910000, 0.9517590000", \
                        "0.0515521000, 0.0547608000, 0.0627000000, 0.0806983000, 0.1345300000, 0.3299390000, 0.9521500000", \
                        "0.0586640000, 0.0622568000, 0.0710099000, 0.0899048000, 0.1413120000, 0.3317430000, 0.9526340000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
