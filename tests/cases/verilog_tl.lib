/* test case written for tests/verilog.test: one threshold cell with made-up tables, a negative setup on each input and two arcs to each edge of Q */
library ("flint12t__verilog_tl") {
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
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }

    cell ("flint12t__tl3_111t2_1") {
        leakage_power () {
            value : 0.0150000000;
            when : "CLK&!A&!B&!C&!Q";
        }
        leakage_power () {
            value : 0.0160000000;
            when : "CLK&!A&!B&C&!Q";
        }
        leakage_power () {
            value : 0.0160000000;
            when : "CLK&!A&B&!C&!Q";
        }
        leakage_power () {
            value : 0.0170000000;
            when : "CLK&!A&B&C&!Q";
        }
        leakage_power () {
            value : 0.0160000000;
            when : "CLK&A&!B&!C&!Q";
        }
        leakage_power () {
            value : 0.0170000000;
            when : "CLK&A&!B&C&!Q";
        }
        leakage_power () {
            value : 0.0170000000;
            when : "CLK&A&B&!C&!Q";
        }
        leakage_power () {
            value : 0.0180000000;
            when : "CLK&A&B&C&!Q";
        }
        leakage_power () {
            value : 0.0190000000;
            when : "CLK&!A&!B&!C&Q";
        }
        leakage_power () {
            value : 0.0200000000;
            when : "CLK&!A&!B&C&Q";
        }
        leakage_power () {
            value : 0.0200000000;
            when : "CLK&!A&B&!C&Q";
        }
        leakage_power () {
            value : 0.0210000000;
            when : "CLK&!A&B&C&Q";
        }
        leakage_power () {
            value : 0.0200000000;
            when : "CLK&A&!B&!C&Q";
        }
        leakage_power () {
            value : 0.0210000000;
            when : "CLK&A&!B&C&Q";
        }
        leakage_power () {
            value : 0.0210000000;
            when : "CLK&A&B&!C&Q";
        }
        leakage_power () {
            value : 0.0220000000;
            when : "CLK&A&B&C&Q";
        }
        area : 27.5200000000;
        cell_leakage_power : 0.0165000000;
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(A&B)|(A&C)|(B&C)";
        }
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
            capacitance : 0.0030000000;
            direction : "input";
            fall_capacitance : 0.0030000000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030000000;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1500000000, 0.2000000000, 0.3100000000");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2500000000, 0.3500000000, 0.5000000000");
                }
                timing_type : "hold_rising";
            }
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0400000000, 0.0890000000, 0.1800000000");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.2000000000, -0.1510000000, -0.0600000000");
                }
                timing_type : "setup_rising";
            }
        }
        pin ("B") {
            capacitance : 0.0030000000;
            direction : "input";
            fall_capacitance : 0.0030000000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030000000;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1300000000, 0.1900000000, 0.3300000000");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2000000000, 0.2600000000, 0.4000000000");
                }
                timing_type : "hold_rising";
            }
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0600000000, 0.1000000000, 0.2000000000");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.1200000000, -0.0800000000, 0.0100000000");
                }
                timing_type : "setup_rising";
            }
        }
        pin ("C") {
            capacitance : 0.0030000000;
            direction : "input";
            fall_capacitance : 0.0030000000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030000000;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1100000000, 0.1600000000, 0.2900000000");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1800000000, 0.2300000000, 0.3600000000");
                }
                timing_type : "hold_rising";
            }
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0800000000, 0.1300000000, 0.2300000000");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0500000000, 0.0000000000, 0.1000000000");
                }
                timing_type : "setup_rising";
            }
        }
        pin ("CLK") {
            capacitance : 0.0042000000;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0041000000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0043000000;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2200000000, 0.3300000000, 0.6000000000");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1800000000, 0.2900000000, 0.5500000000");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("0.0037473413, 0.0037551301, 0.0037750520, 0.0038260073, 0.0039563383, 0.0042896953, 0.0051423413", \
                           "0.0037734425, 0.0037812313, 0.0038011532, 0.0038521085, 0.0039824395, 0.0043157965, 0.0051684425", \
                           "0.0038336071, 0.0038413959, 0.0038613178, 0.0039122731, 0.0040426041, 0.0043759611, 0.0052286071", \
                           "0.0039722893, 0.0039800781, 0.0040000000, 0.0040509553, 0.0041812863, 0.0045146433, 0.0053672893", \
                           "0.0042919633, 0.0042997521, 0.0043196740, 0.0043706293, 0.0045009603, 0.0048343173, 0.0056869633", \
                           "0.0050288273, 0.0050366161, 0.0050565380, 0.0051074933, 0.0052378243, 0.0055711813, 0.0064238273", \
                           "0.0067273413, 0.0067351301, 0.0067550520, 0.0068060073, 0.0069363383, 0.0072696953, 0.0081223413");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("0.0047473413, 0.0047551301, 0.0047750520, 0.0048260073, 0.0049563383, 0.0052896953, 0.0061423413", \
                           "0.0047734425, 0.0047812313, 0.0048011532, 0.0048521085, 0.0049824395, 0.0053157965, 0.0061684425", \
                           "0.0048336071, 0.0048413959, 0.0048613178, 0.0049122731, 0.0050426041, 0.0053759611, 0.0062286071", \
                           "0.0049722893, 0.0049800781, 0.0050000000, 0.0050509553, 0.0051812863, 0.0055146433, 0.0063672893", \
                           "0.0052919633, 0.0052997521, 0.0053196740, 0.0053706293, 0.0055009603, 0.0058343173, 0.0066869633", \
                           "0.0060288273, 0.0060366161, 0.0060565380, 0.0061074933, 0.0062378243, 0.0065711813, 0.0074238273", \
                           "0.0077273413, 0.0077351301, 0.0077550520, 0.0078060073, 0.0079363383, 0.0082696953, 0.0091223413");
                }
            }
            max_capacitance : 0.1400000000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("0.2671735200, 0.2702890400, 0.2782578000, 0.2986399200, 0.3507723200, 0.4841151200, 0.8251735200", \
                           "0.2710887000, 0.2742042200, 0.2821729800, 0.3025551000, 0.3546875000, 0.4880303000, 0.8290887000", \
                           "0.2801133900, 0.2832289100, 0.2911976700, 0.3115797900, 0.3637121900, 0.4970549900, 0.8381133900", \
                           "0.3009157200, 0.3040312400, 0.3120000000, 0.3323821200, 0.3845145200, 0.5178573200, 0.8589157200", \
                           "0.3488668200, 0.3519823400, 0.3599511000, 0.3803332200, 0.4324656200, 0.5658084200, 0.9068668200", \
                           "0.4593964200, 0.4625119400, 0.4704807000, 0.4908628200, 0.5429952200, 0.6763380200, 1.0173964200", \
                           "0.7141735200, 0.7172890400, 0.7252578000, 0.7456399200, 0.7977723200, 0.9311151200, 1.2721735200");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("0.0325655700, 0.0395754900, 0.0575052000, 0.1033649700, 0.2206628700, 0.5206841700, 1.2880655700", \
                           "0.0351756900, 0.0421856100, 0.0601153200, 0.1059750900, 0.2232729900, 0.5232942900, 1.2906756900", \
                           "0.0411921500, 0.0482020700, 0.0661317800, 0.1119915500, 0.2292894500, 0.5293107500, 1.2966921500", \
                           "0.0550603700, 0.0620702900, 0.0800000000, 0.1258597700, 0.2431576700, 0.5431789700, 1.3105603700", \
                           "0.0870277700, 0.0940376900, 0.1119674000, 0.1578271700, 0.2751250700, 0.5751463700, 1.3425277700", \
                           "0.1607141700, 0.1677240900, 0.1856538000, 0.2315135700, 0.3488114700, 0.6488327700, 1.4162141700", \
                           "0.3305655700, 0.3375754900, 0.3555052000, 0.4013649700, 0.5186628700, 0.8186841700, 1.5860655700");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                when : "A&B&!C";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("0.2366313800, 0.2413046600, 0.2532578000, 0.2838309800, 0.3620295800, 0.5620437800, 1.0736313800", \
                           "0.2405465600, 0.2452198400, 0.2571729800, 0.2877461600, 0.3659447600, 0.5659589600, 1.0775465600", \
                           "0.2495712500, 0.2542445300, 0.2661976700, 0.2967708500, 0.3749694500, 0.5749836500, 1.0865712500", \
                           "0.2703735800, 0.2750468600, 0.2870000000, 0.3175731800, 0.3957717800, 0.5957859800, 1.1073735800", \
                           "0.3183246800, 0.3229979600, 0.3349511000, 0.3655242800, 0.4437228800, 0.6437370800, 1.1553246800", \
                           "0.4288542800, 0.4335275600, 0.4454807000, 0.4760538800, 0.5542524800, 0.7542666800, 1.2658542800", \
                           "0.6836313800, 0.6883046600, 0.7002578000, 0.7308309800, 0.8090295800, 1.0090437800, 1.5206313800");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("0.0325655700, 0.0395754900, 0.0575052000, 0.1033649700, 0.2206628700, 0.5206841700, 1.2880655700", \
                           "0.0351756900, 0.0421856100, 0.0601153200, 0.1059750900, 0.2232729900, 0.5232942900, 1.2906756900", \
                           "0.0411921500, 0.0482020700, 0.0661317800, 0.1119915500, 0.2292894500, 0.5293107500, 1.2966921500", \
                           "0.0550603700, 0.0620702900, 0.0800000000, 0.1258597700, 0.2431576700, 0.5431789700, 1.3105603700", \
                           "0.0870277700, 0.0940376900, 0.1119674000, 0.1578271700, 0.2751250700, 0.5751463700, 1.3425277700", \
                           "0.1607141700, 0.1677240900, 0.1856538000, 0.2315135700, 0.3488114700, 0.6488327700, 1.4162141700", \
                           "0.3305655700, 0.3375754900, 0.3555052000, 0.4013649700, 0.5186628700, 0.8186841700, 1.5860655700");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                when : "A&!B&C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("0.2174024500, 0.2212968500, 0.2312578000, 0.2567354500, 0.3219009500, 0.4885794500, 0.9149024500", \
                           "0.2213176300, 0.2252120300, 0.2351729800, 0.2606506300, 0.3258161300, 0.4924946300, 0.9188176300", \
                           "0.2303423200, 0.2342367200, 0.2441976700, 0.2696753200, 0.3348408200, 0.5015193200, 0.9278423200", \
                           "0.2511446500, 0.2550390500, 0.2650000000, 0.2904776500, 0.3556431500, 0.5223216500, 0.9486446500", \
                           "0.2990957500, 0.3029901500, 0.3129511000, 0.3384287500, 0.4035942500, 0.5702727500, 0.9965957500", \
                           "0.4096253500, 0.4135197500, 0.4234807000, 0.4489583500, 0.5141238500, 0.6808023500, 1.1071253500", \
                           "0.6644024500, 0.6682968500, 0.6782578000, 0.7037354500, 0.7689009500, 0.9355794500, 1.3619024500");
                }
                related_pin : "CLK";
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("0.0325655700, 0.0395754900, 0.0575052000, 0.1033649700, 0.2206628700, 0.5206841700, 1.2880655700", \
                           "0.0351756900, 0.0421856100, 0.0601153200, 0.1059750900, 0.2232729900, 0.5232942900, 1.2906756900", \
                           "0.0411921500, 0.0482020700, 0.0661317800, 0.1119915500, 0.2292894500, 0.5293107500, 1.2966921500", \
                           "0.0550603700, 0.0620702900, 0.0800000000, 0.1258597700, 0.2431576700, 0.5431789700, 1.3105603700", \
                           "0.0870277700, 0.0940376900, 0.1119674000, 0.1578271700, 0.2751250700, 0.5751463700, 1.3425277700", \
                           "0.1607141700, 0.1677240900, 0.1856538000, 0.2315135700, 0.3488114700, 0.6488327700, 1.4162141700", \
                           "0.3305655700, 0.3375754900, 0.3555052000, 0.4013649700, 0.5186628700, 0.8186841700, 1.5860655700");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                when : "!A&!B&C";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("0.2509445900, 0.2532812300, 0.2592578000, 0.2745443900, 0.3136436900, 0.4136507900, 0.6694445900", \
                           "0.2548597700, 0.2571964100, 0.2631729800, 0.2784595700, 0.3175588700, 0.4175659700, 0.6733597700", \
                           "0.2638844600, 0.2662211000, 0.2721976700, 0.2874842600, 0.3265835600, 0.4265906600, 0.6823844600", \
                           "0.2846867900, 0.2870234300, 0.2930000000, 0.3082865900, 0.3473858900, 0.4473929900, 0.7031867900", \
                           "0.3326378900, 0.3349745300, 0.3409511000, 0.3562376900, 0.3953369900, 0.4953440900, 0.7511378900", \
                           "0.4431674900, 0.4455041300, 0.4514807000, 0.4667672900, 0.5058665900, 0.6058736900, 0.8616674900", \
                           "0.6979445900, 0.7002812300, 0.7062578000, 0.7215443900, 0.7606436900, 0.8606507900, 1.1164445900");
                }
                related_pin : "CLK";
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012788800, 0.0032710700, 0.0083666000, 0.0213997000, 0.0547354000, 0.1400000000");
                    values("0.0325655700, 0.0395754900, 0.0575052000, 0.1033649700, 0.2206628700, 0.5206841700, 1.2880655700", \
                           "0.0351756900, 0.0421856100, 0.0601153200, 0.1059750900, 0.2232729900, 0.5232942900, 1.2906756900", \
                           "0.0411921500, 0.0482020700, 0.0661317800, 0.1119915500, 0.2292894500, 0.5293107500, 1.2966921500", \
                           "0.0550603700, 0.0620702900, 0.0800000000, 0.1258597700, 0.2431576700, 0.5431789700, 1.3105603700", \
                           "0.0870277700, 0.0940376900, 0.1119674000, 0.1578271700, 0.2751250700, 0.5751463700, 1.3425277700", \
                           "0.1607141700, 0.1677240900, 0.1856538000, 0.2315135700, 0.3488114700, 0.6488327700, 1.4162141700", \
                           "0.3305655700, 0.3375754900, 0.3555052000, 0.4013649700, 0.5186628700, 0.8186841700, 1.5860655700");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                when : "!A&B&!C";
            }
        }
    }
}
